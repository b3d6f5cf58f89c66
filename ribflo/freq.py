"""Locked-frequency measurement from a simulated clock waveform."""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

AGREEMENT = 2e-4        # windows compared must agree within 0.02 %
DISTANCE = 3e-4         # a settled figure may lie at most 0.03 % from its final value
MIN_CYCLES = 5          # whole cycles a window must hold, so a 4 us window still reads the VCO's 1.5 MHz offset
COVERAGE = 1.5          # median periods allowed between a window's ends and its outer edges

# A missing pulse doubles a period and a counted glitch splits one, while the loop's cycle-to-cycle
# scatter (0.23 ns of 250 ns) and a 0.2 % frequency modulation stay far inside 25 %.
SPREAD = 0.25

LOW_SHARE = 0.3         # share of the swing a clock must fall below between edges
HIGH_SHARE = 0.7        # share of the swing a clock must reach after an edge


class MeasureError(Exception):
    pass


class Settled(NamedTuple):
    freq: float         # last window, Hz
    earlier: float      # earlier window, Hz
    gap: float          # |freq / earlier - 1|
    bound: float        # largest distance of freq from the final value, relative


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


def swing(value):
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.1:
        raise MeasureError(f"signal swings only {high - low:.3f} V, no clock")
    return low, high


def mid_swing(value):
    """Half-way between the lowest and highest sample, the crossing level of a rail-to-rail clock."""
    low, high = swing(value)
    return (low + high) / 2


def rising_edges(time, value, level):
    """Times where the signal crosses level upwards, linearly interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, value):
    """Mid-swing rising crossings of full clock swings only, so a runt or a glitch is no edge."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    low, high = swing(value)
    middle = (low + high) / 2
    lower = low + LOW_SHARE * (high - low)
    upper = low + HIGH_SHARE * (high - low)

    # crossings and the samples that qualify them
    crossing = np.nonzero((value[:-1] < middle) & (value[1:] >= middle))[0]
    below_middle = np.nonzero(value < middle)[0]
    dips = np.concatenate([[0], np.cumsum(value < lower)])
    peaks = np.concatenate([[0], np.cumsum(value > upper)])

    # A crossing counts once the clock has dipped below LOW_SHARE since the last counted edge and
    # only where it reaches HIGH_SHARE before it next falls below mid-swing.
    counted = []
    armed_from = 0
    for index in crossing:
        if dips[index + 1] - dips[armed_from] == 0:
            continue
        after = np.searchsorted(below_middle, index + 1)
        fall = below_middle[after] if after < len(below_middle) else len(value)
        if peaks[fall] - peaks[index + 1] == 0:
            continue
        counted.append(index)
        armed_from = index + 1

    index = np.array(counted, dtype=int)
    fraction = (middle - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_frequency(edges, start, stop):
    """Average frequency over the whole cycles between start and stop, from regular edges that span them."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    where = f"{start * 1e6:.3f} to {stop * 1e6:.3f} us"
    if len(inside) < MIN_CYCLES + 1:
        raise MeasureError(f"{len(inside)} rising edges in {where}, fewer than {MIN_CYCLES + 1}")

    periods = np.diff(inside)
    median = float(np.median(periods))
    if inside[0] - start > COVERAGE * median or stop - inside[-1] > COVERAGE * median:
        raise MeasureError(
            f"edges cover only {inside[0] * 1e6:.3f} to {inside[-1] * 1e6:.3f} us of the window {where}, "
            f"more than {COVERAGE:g} periods short")

    worst = periods[np.argmax(np.abs(periods / median - 1))]
    if abs(worst / median - 1) > SPREAD:
        raise MeasureError(
            f"period spread: {worst * 1e9:.2f} ns against a median of {median * 1e9:.2f} ns in {where}, "
            f"more than {SPREAD * 100:.0f} % apart")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def check_span(time, start, stop):
    if time[-1] < stop * (1 - 1e-9):      # the run's end, written by ngspice, may round below stop
        raise MeasureError(
            f"waveform ends at {time[-1] * 1e6:.3f} us, before the window end {stop * 1e6:.3f} us")
    if time[0] > start:
        raise MeasureError(
            f"waveform starts at {time[0] * 1e6:.3f} us, after the earlier window starts at {start * 1e6:.3f} us")


def check_positive(**figures):
    for name, figure in figures.items():
        if not figure > 0:
            raise MeasureError(f"{name} must be positive, not {figure}")


def check_agreement(earlier, freq, gap):
    if gap > AGREEMENT:
        raise MeasureError(
            f"not settled: {earlier / 1e6:.5f} then {freq / 1e6:.5f} MHz "
            f"({gap * 100:.4f} % apart, limit {AGREEMENT * 100:.2f} %)")


def check_distance(freq, bound):
    if bound > DISTANCE:
        raise MeasureError(
            f"not settled: {freq / 1e6:.5f} MHz may still be {bound * 100:.4f} % from its final value "
            f"(limit {DISTANCE * 100:.2f} %)")


def settled_frequency(time, value, stop, window, separation, tau):
    """Frequency of the last window, with a bound on its distance from the final value.

    Where the tail decays with the loop's slowest time constant tau, the last window lies
    gap / (exp(separation / tau) - 1) from the final value.
    """
    check_positive(window=window, separation=separation, tau=tau)
    check_span(time, stop - separation - window, stop)

    edges = clock_edges(time, value)
    earlier = window_frequency(edges, stop - separation - window, stop - separation)
    freq = window_frequency(edges, stop - window, stop)
    gap = abs(freq / earlier - 1)
    check_agreement(earlier, freq, gap)
    bound = gap / math.expm1(separation / tau)
    check_distance(freq, bound)
    return Settled(freq, earlier, gap, bound)


def exact_frequency(time, value, stop, window, stored, stored_bound, tau):
    """Frequency of a run that starts at t = 0 from a stored lock state.

    A state that is not at lock relaxes away from the stored frequency at the loop's rate, so the
    move seen by the middle of the last window is scaled up by 1 / (1 - exp(-elapsed / tau)).
    """
    check_positive(window=window, stored=stored, tau=tau)
    if not stored_bound >= 0:
        raise MeasureError(f"stored bound must not be negative, not {stored_bound}")
    check_span(time, stop - 2 * window, stop)

    edges = clock_edges(time, value)
    earlier = window_frequency(edges, stop - 2 * window, stop - window)
    freq = window_frequency(edges, stop - window, stop)
    gap = abs(freq / earlier - 1)
    check_agreement(earlier, freq, gap)
    moved = abs(freq / stored - 1)
    if moved > AGREEMENT:
        raise MeasureError(
            f"not settled: {freq / 1e6:.5f} MHz against {stored / 1e6:.5f} MHz stored with the state "
            f"({moved * 100:.4f} % apart, limit {AGREEMENT * 100:.2f} %)")

    elapsed = stop - window / 2
    bound = stored_bound + moved / -math.expm1(-elapsed / tau)
    check_distance(freq, bound)
    return Settled(freq, earlier, gap, bound)


def window_series(edges, start, stop, window):
    """Frequencies of successive windows from start to stop."""
    count = int(math.floor((stop - start) / window + 1e-9))
    return [window_frequency(edges, start + k * window, start + (k + 1) * window)
            for k in range(count)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ngspice wrdata file: time, signal")
    parser.add_argument("--stop", type=float, required=True, help="end of the last window, s")
    parser.add_argument("--window", type=float, default=10e-6, help="window length, s")
    parser.add_argument("--separation", type=float, help="start-to-start distance of the windows, s "
                                                         "(default: one window)")
    parser.add_argument("--tau", type=float, required=True, help="slowest time constant of the loop, s")
    parser.add_argument("--column", type=int, default=1, help="signal column pair")
    parser.add_argument("--name", default="freq_mhz", help="figure name")
    parser.add_argument("--series", type=float, metavar="START",
                        help="also print each window's frequency from START")
    args = parser.parse_args(argv)
    separation = args.window if args.separation is None else args.separation

    try:
        time, value = load_wrdata(args.file, args.column)
        series = []
        if args.series is not None:
            series = window_series(clock_edges(time, value), args.series, args.stop, args.window)
        settled = settled_frequency(time, value, args.stop, args.window, separation, args.tau)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for k, freq in enumerate(series):
        print(f"{args.name}_window{k} = {freq / 1e6:.6f}")
    print(f"{args.name} = {settled.freq / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
