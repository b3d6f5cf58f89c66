"""Runs an ngspice deck in a folder of its own, with one thread and the kit's compiled models."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from .freq import MeasureError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


# Attempts in turn: print step, step limit and whether to use the careful settings. A time
# point where the SG13G2 models stop converging ('Timestep too small') has been passed at
# another step pattern, and the careful settings (reltol 1e-4) stall least.
ATTEMPTS = (("1n", "2n", False), ("1n", "1n", False), ("1n", "1n", True), ("0.7n", "0.7n", True))

# A wake-up from power-down slews every node, and both loose runs of a typical wake stalled at the
# 2 ns limit (25 and 45 us), so wake runs start at 1 ns. So does the locked run that checks CLK_OUT
# (design notes, Sign-off time and presets).
START_ATTEMPTS = ATTEMPTS[1:]


class Stalled(MeasureError):
    pass


def cpu_minutes():
    """CPU time of every simulator run that this process has waited for, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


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
    check_log(text, folder / "run.log")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode})")
    return text


PAUSED = ("tran simulation interrupted", "simulation interrupted")


def check_log(text, path):
    """Raises where an ngspice log shows a stall or an error.

    A 'stop when' condition pauses the transient, and ngspice then prints 'doAnalyses:' with the
    message of the last Newton failure that a smaller step had already passed, or 'pause
    requested' after a resume, followed by '(tran) simulation interrupted'. That pause is the one
    'doAnalyses:' line that is not an error.
    """
    if "Timestep too small" in text:
        raise Stalled(f"ngspice stopped converging in {path}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for number, line in enumerate(lines):
        if "doAnalyses:" in line:
            paused = number + 1 < len(lines) and lines[number + 1] in PAUSED
            if not paused:
                raise MeasureError(f"ngspice reported 'doAnalyses:' in {path}")
    for marker in ("Error:", "error:", "mismatched XSPICE"):
        if marker in text:
            raise MeasureError(f"ngspice reported '{marker}' in {path}")


def run_deck(folder, deck, circuit, condition):
    """Runs a plain deck of benches/ in folder, with the circuit and condition includes it names.

    The deck is copied unchanged. It includes circuit.inc (the header, the cells and the
    macro of this run) and condition.inc (the .param, .csparam, .ic and .options lines of one
    condition), which are written beside it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.inc").write_text(circuit)
    (folder / "condition.inc").write_text(condition)
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error.strerror}")
    return run(folder, text)


def run_stepped(folder, make_deck, attempts=ATTEMPTS):
    """Runs the deck that make_deck(step, limit, careful) writes for each attempt in turn, and returns the folder that converged."""
    for attempt, (step, limit, careful) in enumerate(attempts):
        try:
            run(Path(folder) / f"step{attempt}", make_deck(step, limit, careful))
            return Path(folder) / f"step{attempt}"
        except Stalled as error:
            print(f"note: {error}; trying the next attempt", file=sys.stderr)
    raise MeasureError(f"ngspice stopped converging at every attempt in {folder}")
