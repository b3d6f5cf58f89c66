#!/usr/bin/env python3
"""Writes the results table of a sign-off run into README.md and doc/datasheet.rst, between markers."""

import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/results.py from {run} -->"
END = "<!-- end of results -->"


def markdown(table, run):
    return "\n".join([BEGIN.format(run=run), "", table.strip(), "", END])


def rst(table, run):
    lines = [line for line in table.strip().splitlines() if not set(line) <= set("|-")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    out = [f".. Written by tools/results.py from {run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out + ["", ".. end of results"])


def splice(path, text, pattern):
    content = path.read_text()
    if not re.search(pattern, content, flags=re.S):
        raise SystemExit(f"{path}: no results marker")
    path.write_text(re.sub(pattern, lambda _: text, content, count=1, flags=re.S))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="spec/table.md of the sign-off run")
    parser.add_argument("--run", required=True, help="how the run is named in the documents")
    args = parser.parse_args()
    table = args.table.read_text()
    if "| Row |" not in table:
        raise SystemExit(f"{args.table} is not a sign-off results table")

    splice(Path("README.md"), markdown(table, args.run),
           r"(<!-- results:.*?-->.*?<!-- end of results -->|RESULTS_TABLE)")
    splice(Path("doc/datasheet.rst"), rst(table, args.run),
           r"(\.\. Written by tools/results\.py.*?\.\. end of results|RESULTS_TABLE)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
