#!/usr/bin/env python3
"""CPU minutes of a sign-off run: each configuration as timed, and each command bench as it reports."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes = ([0-9.]+)$", re.M)


def configuration_minutes(path):
    """User plus system seconds from GNU time's '%U %S' line, in minutes."""
    words = Path(path).read_text().split()
    if len(words) < 2:
        raise ValueError(f"{path}: no CPU times")
    try:
        user, system = float(words[-2]), float(words[-1])
    except ValueError:
        raise ValueError(f"{path}: unreadable CPU times {words[-2:]}")
    return (user + system) / 60


def bench_minutes(spec):
    """Sum of the cpu_minutes figures under each bench folder of a run."""
    totals = defaultdict(float)
    for log in sorted(Path(spec).glob("*/**/command.log")):
        bench = log.relative_to(spec).parts[0]
        found = FIGURE.findall(log.read_text(errors="replace"))
        if found:
            totals[bench] += float(found[-1])
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("times", help="folder of NAME.time files")
    parser.add_argument("runs", help="sign-off output folder")
    args = parser.parse_args(argv)
    try:
        files = sorted(Path(args.times).glob("*.time"))
        if not files:
            raise ValueError(f"no .time files in {args.times}")
        total = 0.0
        print("| Configuration or bench | CPU minutes |")
        print("|---|---|")
        for path in files:
            minutes = configuration_minutes(path)
            total += minutes
            print(f"| {path.stem} | {minutes:.1f} |")
            for bench, bench_total in sorted(bench_minutes(Path(args.runs) / path.stem / "spec").items()):
                print(f"| {path.stem} {bench} (ngspice of the command) | {bench_total:.1f} |")
        print(f"| all configurations | {total:.1f} |")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
