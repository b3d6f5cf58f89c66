#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder: locked settling at typical and wake-up at each corner."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ribflo.freq import load_wrdata, mid_swing, rising_edges  # noqa: E402
from ribflo.measure import smoothed_frequency  # noqa: E402


def trajectory(path, column=1, cycles=8):
    time, value = load_wrdata(path, column)
    middle, freq = smoothed_frequency(rising_edges(time, value, mid_swing(value)), cycles)
    return middle * 1e6, freq / 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    # LOCKED SETTLING
    fig, axis = plt.subplots(figsize=(5, 3), dpi=100)
    time, freq = trajectory(args.run / "locked" / "typical" / "clk.txt")
    axis.plot(time, freq)
    axis.axhspan(3.88, 4.12, color="0.9")
    axis.set(xlabel="time (us)", ylabel="f, 8-cycle average (MHz)", title="Locked run from the preset, typical")
    fig.tight_layout()
    fig.savefig(args.out / "locked_settling.png")

    # WAKE-UP
    fig, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in ("slow_cold", "typical", "fast_hot"):
        path = args.run / "wake" / corner / "mid" / "step0" / "wake.txt"
        if path.exists():
            time, freq = trajectory(path, column=2)
            axis.plot(time, freq, label=corner)
    axis.set(xlabel="time (us), PD released at 2 us", ylabel="f, 8-cycle average (MHz)",
             title="Wake-up at the mid code")
    axis.legend()
    fig.tight_layout()
    fig.savefig(args.out / "wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
