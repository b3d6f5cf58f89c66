"""The sequencer through the stock OpenROAD flow on sg13g2_stdcell, run as a sign-off command."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .freq import MeasureError
from .spice import cpu_minutes

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.sh"
SLACKS = ["setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"]
COUNTS = ["route_drc", "antenna"]
NAMES = SLACKS + COUNTS + ["leakage_w"]
LINE = re.compile(r"(\w+) = (\S+)")
UNTIMED = 1e6         # OpenSTA gives a huge slack where no path is constrained


def read_figures(path):
    """Slack, violations and leakage from the report of flow/figures.tcl."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no flow report: {error}")

    found = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line.strip())
        if match and match.group(1) in NAMES:
            name, value = match.groups()
            if name in found:
                raise MeasureError(f"{name} is given twice in {path}")
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable {name} in {path}: {value!r}")
            if not math.isfinite(found[name]):
                raise MeasureError(f"{name} is {value} in {path}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    for name in SLACKS:
        if abs(found[name]) >= UNTIMED:
            raise MeasureError(f"{name} is {found[name]:g}, so no path was timed")
    for name in COUNTS:
        if found[name] < 0 or found[name] != int(found[name]):
            raise MeasureError(f"{name} is not a count: {found[name]:g}")
    if found["leakage_w"] <= 0:
        raise MeasureError(f"leakage of {found['leakage_w']:g} W")

    figures = {name: found[name] for name in SLACKS}
    figures["slack_ns"] = min(found[name] for name in SLACKS)
    figures["violations"] = int(found["route_drc"] + found["antenna"])
    figures["leakage_nw"] = found["leakage_w"] * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "flow.log", "w") as log:
            flow = subprocess.run([str(SCRIPT), str(folder)], stdout=log, stderr=subprocess.STDOUT)
        if flow.returncode != 0:
            raise MeasureError(f"the flow stopped with code {flow.returncode}, see {folder / 'flow.log'}")
        figures = read_figures(folder / "figures.log")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in SLACKS + ["slack_ns"]:
        print(f"{name} = {figures[name]:.3f}")
    print(f"violations = {figures['violations']}")
    print(f"leakage_nw = {figures['leakage_nw']:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
