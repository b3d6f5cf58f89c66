"""Self-checking Icarus testbench of the ready sequencer, run as a sign-off command."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .freq import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ribflo_seq.sv", ROOT / "tests" / "seq" / "ribflo_seq_tb.sv"]
FAILURES = re.compile(r"failures = (\d+)")


def read_failures(path):
    """Failure count from the log of a bench that ran to its end."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no bench log: {error}")

    found = [line.strip() for line in lines if line.strip().startswith("failures")]
    if not found:
        raise MeasureError(f"{path} has no failures line, so the bench did not finish")
    if len(found) > 1:
        raise MeasureError(f"{path} has {len(found)} failures lines")
    match = FAILURES.fullmatch(found[0])
    if not match:
        raise MeasureError(f"unreadable line in {path}: {found[0]!r}")
    if not any("$finish" in line for line in lines):
        raise MeasureError(f"{path} does not reach $finish")
    return int(match.group(1))


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "ribflo_seq_tb.vvp"
    log = folder / "ribflo_seq_tb.log"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *map(str, SOURCES)],
                           capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog stopped with code {build.returncode}")

    with open(log, "w") as out:
        bench = subprocess.run(["vvp", "-n", str(compiled)], stdout=out, stderr=subprocess.STDOUT)
    for line in log.read_text().splitlines():
        if line.startswith("mismatch"):
            print(line, file=sys.stderr)
    if bench.returncode != 0:
        raise MeasureError(f"vvp stopped with code {bench.returncode}")
    return read_failures(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    try:
        failures = run(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
