#!/usr/bin/env python3
"""Writes doc/results.md from the spec/values.csv of a whole sign-off run: make results."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rio_fourpath.toml"
PENDING = ROOT / "signoff" / "pending"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(rows_of(ROOT / include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def pending_rows(path):
    """Row names that the pending list keeps open (keys NAME:spec:ROW)."""
    names = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[0].count(":") == 2:
            name, check, item = fields[0].split(":")
            if check == "spec":
                names.add(item)
    return names


def require_commit(commit):
    """Stops unless commit names a commit of this repository."""
    known = subprocess.run(["git", "cat-file", "-e", f"{commit}^{{commit}}"], cwd=ROOT, capture_output=True)
    if known.returncode != 0:
        sys.exit(f"{Path(sys.argv[0]).name}: {commit} is not a commit of this repository")


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    if not path.is_file():
        sys.exit(f"results.py: {path} is missing; run the whole sign-off first")
    values = defaultdict(list)
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        needed = {"row", "where", "value", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            sys.exit(f"results.py: {path} has columns {reader.fieldnames}, not {sorted(needed)}")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"results.py: {path}:{line}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                sys.exit(f"results.py: {path}:{line}: value {value} is not finite")
            values[record["row"]].append((record["where"], value, record["netlist"]))
    if not values:
        sys.exit(f"results.py: {path} holds no values")
    return values


def read_table(path):
    """{about: (limit, worst, unit, where, status)} from the sign-off's own spec/table.md."""
    if not path.is_file():
        sys.exit(f"results.py: {path} is missing; run the whole sign-off first")
    rows = {}
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        sys.exit(f"results.py: {path} does not start with the sign-off's table header")
    for line in lines[2:]:
        # a cell may hold an escaped pipe, \|
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            sys.exit(f"results.py: {path}: cannot read {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        rows[about] = (limit, worst, unit, where, status)
    return rows


def table(rows, values, judged, pending):
    """The results table: figures from values.csv, limits and verdicts as the sign-off gave them."""
    lines = ["| Row | Limit | tt | Worst (where) | Status |", "|---|---|---|---|---|"]
    for name, row in rows.items():
        verdict = judged.get(row.get("about", ""))
        found = values.get(name, [])
        typical = [value for where, value, _ in found if where == "tt"]
        typical_text = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        if verdict is None:
            status = "pending" if name in pending else "not run"
            lines.append(f"| {name} | | {typical_text} | | {status} |")
            continue
        limit, worst, unit, where, status = verdict
        if name in pending:
            status += " (pending)"
        lines.append(f"| {name} | {limit} {unit} | {typical_text} | {worst} ({where}) | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole signoff run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--run", required=True, help="what made the values, e.g. '.ci/run on a clean clone'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results.md")
    args = parser.parse_args()

    require_commit(args.commit)
    rows = rows_of(CONFIG)
    values = read_values(args.values)
    judged = read_table(args.values.parent / "table.md")
    unknown = sorted(set(values) - set(rows))
    if unknown:
        sys.exit(f"results.py: {args.values} has rows that the configuration lacks: {unknown}")

    text = (f"# Results\n\nGenerated by `make results` (benches/results.py) from the spec/values.csv of "
            f"`signoff run signoff/rio_fourpath.toml` at commit {args.commit} ({args.run}); do not edit.\n"
            "The limits, the worst figure and its corner or sample, and the status are the sign-off's own, "
            "from its spec/table.md; tt is the figure at the typical corner. The sign-off says 'on the "
            "schematic' while any block of a bench is a schematic: every bench that holds the mixer core "
            "simulates its capacitance-only extraction, and the other blocks as schematics. Open rows are "
            "listed with their reasons in signoff/pending.\n\n"
            + table(rows, values, judged, pending_rows(PENDING)) + "\n")
    args.out.write_text(text)


if __name__ == "__main__":
    main()
