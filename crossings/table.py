#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# table.py    Crossing results as a Markdown table
# ------------------------------------------------------------------------------
"""Collects the row lines that `signoff sim` printed for each crossing run.

Usage: table.py DIR OUT. DIR holds one BENCH.CORNER.log for each run. The
table is written even when a run failed or missed a row; the exit status is
then 1.
"""

import os
import re
import sys

ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^(\s]+))? "
                 r"\((?P<limit>[^)]*)\) at (?P<where>[^;]+)")


def runs(folder):
    """(bench, corner, text) of every log in the folder, sorted by corner and bench."""
    found = []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".log") and name.count(".") == 2:
            bench, corner, _ = name.split(".")
            with open(os.path.join(folder, name)) as handle:
                found.append((corner, bench, handle.read()))
    return [(bench, corner, text) for corner, bench, text in sorted(found)]


def lines(bench, corner, text):
    """Table lines of one run, and whether every row of it was met."""
    rows, good = [], True
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            rows.append(f"| {bench} | {corner} | | | | {line[4:].strip()} |")
            good = False
            continue
        unit = match["unit"] or ""
        rows.append(f"| {bench} | {corner} | {match['row']} | {match['value']} {unit} | {match['limit']} | {match['status']} |")
        good = good and match["status"].startswith("met")
    if not rows:
        reason = next((line.strip() for line in text.splitlines() if line.startswith(f"{bench} ")), "no row was printed")
        rows.append(f"| {bench} | {corner} | | | | failed: {reason} |")
        good = False
    return rows, good


def main(arguments):
    if len(arguments) != 2:
        print("usage: table.py DIR OUT", file=sys.stderr)
        return 2
    folder, out = arguments
    found = runs(folder)
    if not found:
        print(f"table.py: no crossing logs in {folder}", file=sys.stderr)
        return 1
    table = ["| Bench | Crossing | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    all_good = True
    for bench, corner, text in found:
        rows, good = lines(bench, corner, text)
        table += rows
        all_good = all_good and good
    with open(out, "w") as handle:
        handle.write("\n".join(table) + "\n")
    return 0 if all_good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
