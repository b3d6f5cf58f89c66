"""Locked-frequency measurement from a simulated clock waveform."""

import argparse
import math
import sys

import numpy as np

AGREEMENT = 2e-4        # successive windows must agree within 0.02 %
MIN_CYCLES = 5          # whole cycles a window must hold, so a 4 us window still reads the VCO's 1.5 MHz offset


class MeasureError(Exception):
    pass


def finite(word, where):
    """The number that a field holds, or MeasureError naming where it was read."""
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: {word!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {word} is not finite")
    return value


def load_wrdata(path, column=1):
    """Time and one signal from an ngspice wrdata file (pairs of columns)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} holds no samples")

    width = len(lines[0])
    if width < 2 * column:
        raise MeasureError(f"{path} has {width} columns, column {column} is missing")
    try:
        table = np.array([[float(word) for word in words] for words in lines])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers")
    if table.ndim != 2 or table.shape[1] != width:
        raise MeasureError(f"{path} has lines of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    time = table[:, 2 * (column - 1)]
    value = table[:, 2 * column - 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has time that does not increase")
    return time, value


def mid_swing(value):
    """Half-way between the lowest and highest sample, the crossing level of a rail-to-rail clock."""
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.1:
        raise MeasureError(f"signal swings only {high - low:.3f} V, no clock")
    return (low + high) / 2


def rising_edges(time, value, level):
    """Times where the signal crosses level upwards, linearly interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_frequency(edges, start, stop):
    """Average frequency over the whole cycles between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < MIN_CYCLES + 1:
        raise MeasureError(
            f"{len(inside)} rising edges in {start * 1e6:.3f} to {stop * 1e6:.3f} us, "
            f"fewer than {MIN_CYCLES + 1}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settled_frequency(time, value, level, stop, window):
    """Frequency of the last window, accepted only where the window before it agrees."""
    if time[-1] < stop * (1 - 1e-9):      # the run's end, written by ngspice, may round below stop
        raise MeasureError(
            f"waveform ends at {time[-1] * 1e6:.3f} us, before the window end {stop * 1e6:.3f} us")
    if time[0] > stop - 2 * window:
        raise MeasureError("waveform starts after the first window")

    edges = rising_edges(time, value, level)
    earlier = window_frequency(edges, stop - 2 * window, stop - window)
    later = window_frequency(edges, stop - window, stop)
    change = abs(later - earlier) / later
    if change > AGREEMENT:
        raise MeasureError(
            f"not settled: {earlier / 1e6:.5f} then {later / 1e6:.5f} MHz "
            f"({change * 100:.3f} % apart, limit {AGREEMENT * 100:.2f} %)")
    return later


def window_series(time, value, level, start, stop, window):
    """Frequencies of successive windows from start to stop."""
    edges = rising_edges(time, value, level)
    count = int(math.floor((stop - start) / window + 1e-9))
    return [window_frequency(edges, start + k * window, start + (k + 1) * window)
            for k in range(count)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ngspice wrdata file: time, signal")
    parser.add_argument("--level", type=float, help="crossing level, V (default: mid-swing)")
    parser.add_argument("--stop", type=float, required=True, help="end of the last window, s")
    parser.add_argument("--window", type=float, default=10e-6, help="window length, s")
    parser.add_argument("--column", type=int, default=1, help="signal column pair")
    parser.add_argument("--name", default="freq_mhz", help="figure name")
    parser.add_argument("--series", type=float, metavar="START",
                        help="also print each window's frequency from START")
    args = parser.parse_args(argv)

    try:
        time, value = load_wrdata(args.file, args.column)
        level = mid_swing(value) if args.level is None else args.level
        if args.series is not None:
            for k, freq in enumerate(window_series(time, value, level,
                                                   args.series, args.stop, args.window)):
                print(f"{args.name}_window{k} = {freq / 1e6:.6f}")
        freq = settled_frequency(time, value, level, args.stop, args.window)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {freq / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
