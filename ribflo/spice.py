"""Runs an ngspice deck in a folder of its own, with one thread and the kit's compiled models."""

import os
import subprocess
from pathlib import Path

from .freq import MeasureError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(folder, deck):
    """Writes deck into folder, runs ngspice there and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode})")
    for marker in ("Error:", "error:", "Timestep too small", "doAnalyses:", "mismatched XSPICE"):
        if marker in text:
            raise MeasureError(f"ngspice reported '{marker}' in {folder / 'run.log'}")
    return text
