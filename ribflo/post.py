"""Figures printed after each RIBFLO bench run, from the waveforms it wrote in SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

from . import measure
from .freq import (MeasureError, load_wrdata, mid_swing, rising_edges, settled_frequency,
                   window_frequency, window_series)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def clock(path, column=1):
    time, value = load_wrdata(path, column)
    return time, value, mid_swing(value)


def locked(args, folder):
    time, value, level = clock(folder / "clk.txt")
    for k, freq in enumerate(window_series(time, value, level, 0, args.stop, 5e-6)):
        print(f"window_{k:02d}_mhz = {freq / 1e6:.6f}")
    settled = settled_frequency(time, value, level, args.stop, args.window)

    # the same frequency must reach CLK_OUT once READY has risen
    time, value, level = clock(folder / "clk_out.txt")
    output = window_frequency(rising_edges(time, value, level), args.stop - args.window, args.stop)
    if abs(output / settled - 1) > 1e-4:
        raise MeasureError(f"CLK_OUT runs at {output / 1e6:.5f} MHz, CLK at {settled / 1e6:.5f} MHz")
    print(f"freq_mhz = {output / 1e6:.6f}")


def supply(args, folder):
    time, value, level = clock(folder / "clk.txt")
    freqs = [settled_frequency(time, value, level, stop, args.window)
             for stop in (args.step, args.stop)]
    print(f"freq_low_mhz = {freqs[0] / 1e6:.6f}")
    print(f"freq_high_mhz = {freqs[1] / 1e6:.6f}")
    print(f"change_pct = {measure.change_pct(freqs):.5f}")


def step(args, folder):
    time, value, level = clock(folder / "clk.txt")
    edges = rising_edges(time, value, level)
    before = settled_frequency(time, value, level, args.step, args.window)
    final = settled_frequency(time, value, level, args.stop, args.window)
    print(f"freq_before_mhz = {before / 1e6:.6f}")
    print(f"freq_after_mhz = {final / 1e6:.6f}")
    print(f"overshoot_pct = {measure.overshoot_pct(edges, args.step, before, final):.3f}")


BENCHES = {"locked": locked, "supply": supply, "step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--stop", type=float, required=True, help="end of the last window, s")
    parser.add_argument("--window", type=float, default=10e-6, help="averaging window, s")
    parser.add_argument("--step", type=float, default=0.0, help="supply or trim step time, s")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args, run_folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
