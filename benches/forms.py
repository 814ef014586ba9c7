#!/usr/bin/env python3
"""Runs benches in their old form (a commit) and as they are now, at tt and ss_hot, and
writes the figures side by side to doc/records/bench_forms.md: make bench-forms."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

from ci_time import collect, minutes
from results import require_commit

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rio_fourpath.toml"
BUILD = ROOT / "build" / "forms"
RECORD = ROOT / "doc" / "records" / "bench_forms.md"

# How far a figure may move when only the run's length, solver or form changes, in the
# row's unit. Windows of one chain run that differ only in their start read the gains,
# rejection and band centre up to 0.06 dB apart, and the sidebands of over 40 dB, set by
# the simulator's timing of the LO edges, a few tenths of a dB apart. The rows in no
# unit are gains in dB.
TOLERANCE = {
    "dB": 0.1, "": 0.1, "mW": 0.05, "mA": 0.01, "V": 0.005, "us": 0.01, "%": 0.01, "ps": 0.05, "deg": 0.1,
}
SIDEBAND_TOLERANCE = 1.0
SIDEBAND_ROWS = ("function_tt", "function_corners", "image_890", "function_1m")

# What a reader needs to read a bench's table, where its old form differs in more than length
NOTES = {
    "lo": "The old form simulated two copies of the LO generator and core side by side, one for each "
          "divider start state, and in a mismatch sample each copy drew its own mismatch, so a sample's "
          "figure was the worse of two circuits. The new form runs one circuit, the first copy's, once in "
          "a sample and once for each start state at a corner. Its sample figures equal the old first "
          "copy's (within 0.0002 deg and 0.0002 ps in the runs of this record); the samples past their "
          "tolerance are those where the old second copy's circuit was the worse one.",
}


def tolerance(row, unit):
    if row in SIDEBAND_ROWS:
        return SIDEBAND_TOLERANCE
    if unit not in TOLERANCE:
        sys.exit(f"forms.py: no tolerance for the unit {unit!r} of {row}")
    return TOLERANCE[unit]


def read_values(path):
    """{(row, where): (value, unit)} from a signoff sim's spec/values.csv."""
    if not path.is_file():
        sys.exit(f"forms.py: {path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            sys.exit(f"forms.py: {path} is not a values.csv")
        try:
            return {(line["row"], line["where"]): (float(line["value"]), line["unit"]) for line in reader}
        except ValueError as error:
            sys.exit(f"forms.py: {path}: {error}")


def longest_minutes(spec):
    """Longest run of a signoff sim's spec folder, in minutes."""
    return max(minutes(span) for corners in collect(spec).values() for spans in corners.values() for span in spans)


def compare(old, new):
    """Table lines for the figures of both runs, and the rows that moved past their tolerance."""
    if not old or set(old) != set(new):
        sys.exit(f"forms.py: the two runs judge different rows: {sorted(set(old) ^ set(new))}")
    lines, moved = [], []
    for (row, where), (before, unit) in sorted(old.items()):
        after = new[(row, where)][0]
        allowed = tolerance(row, unit)
        within = abs(after - before) <= allowed
        if not within:
            moved.append(f"{row} at {where}")
        lines.append(f"| {row} | {where} | {before:.6g} | {after:.6g} | {after - before:+.3g} | {allowed:g} {unit} "
                     f"| {'yes' if within else 'no'} |")
    return lines, moved


def start(tree, bench, corners, folder, samples):
    """A signoff sim of one bench, started; None where --reuse finds its values already."""
    if (folder / "spec" / "values.csv").is_file():
        return None
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(folder),
               "--samples", str(samples), "-j", str(len(corners))]
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = open(folder.parent / f"{folder.name}.log", "w")
    return subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder):
    # signoff sim exits 1 when a row misses its limit, which here is just a figure, and 2 on an error
    code = process.wait() if process is not None else 0
    if code not in (0, 1) or not (folder / "spec" / "values.csv").is_file():
        sys.exit(f"forms.py: signoff sim failed in {folder}; see {folder.parent / f'{folder.name}.log'}")
    return folder / "spec"


def old_tree(commit):
    tree = BUILD / f"tree-{commit}"
    if not tree.is_dir():
        subprocess.run(["git", "worktree", "add", "--detach", str(tree), commit], cwd=ROOT, check=True,
                       capture_output=True)
        (tree / "build").mkdir(exist_ok=True)
        # before c079002 make layout also wrote the core's joined netlist
        target = "core-netlist" if "\ncore-netlist:" in (tree / "Makefile").read_text() else "layout"
        subprocess.run(["make", target], cwd=tree, check=True, capture_output=True)
    return tree


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--old", required=True, help="the commit of the old forms")
    parser.add_argument("--new", required=True, help="the commit of the forms as they are now (the clean tree)")
    parser.add_argument("--bench", nargs="+", required=True)
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the rows that have them")
    parser.add_argument("--sampled", nargs="*", default=[], help="the benches run with --samples; the others with none")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs already in build/forms whose values.csv exists")
    parser.add_argument("--out", type=Path, default=RECORD)
    args = parser.parse_args()

    for commit in (args.old, args.new):
        require_commit(commit)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout
    if not args.new.startswith(head.strip()) and not head.strip().startswith(args.new) or dirty:
        sys.exit(f"forms.py: the tree must be commit {args.new}, clean")
    corners = args.corners.split(",")

    if not args.reuse:
        for side in ("old", "new"):
            subprocess.run(["rm", "-rf", str(BUILD / side)], check=True)
    # every run at once, so that both forms share the machine alike
    tree = old_tree(args.old)
    started = {(bench, side): start(where, bench, corners, BUILD / side / bench,
                                    args.samples if bench in args.sampled else 0)
               for bench in args.bench for side, where in (("old", tree), ("new", ROOT))}
    specs = {key: finish(process, BUILD / key[1] / key[0]) for key, process in started.items()}

    sections, missed = [], []
    for bench in args.bench:
        old_spec, new_spec = specs[(bench, "old")], specs[(bench, "new")]
        lines, moved = compare(read_values(old_spec / "values.csv"), read_values(new_spec / "values.csv"))
        missed += moved
        sections.append(f"## {bench}\n\nLongest run {longest_minutes(old_spec):.1f} minutes in the old form and "
                        f"{longest_minutes(new_spec):.1f} in the new.\n\n"
                        "| Row | Where | Old | New | Change | Tolerance | Within |\n|---|---|---|---|---|---|---|\n"
                        + "\n".join(lines) + (f"\n\n{NOTES[bench]}" if bench in NOTES else ""))
    how = ("Runs already in build/forms were kept (--reuse), so the runs did not all go at once and their "
           "times compare runs under unequal load; a kept run of the new side may come from an earlier commit, "
           "and its deck must equal this commit's but for comments." if args.reuse
           else "Every run went at once on one machine.")
    verdict = ("Every figure is within its tolerance." if not missed
               else f"Past their tolerance: {', '.join(missed)}.")
    args.out.write_text(
        "# Benches against their old forms\n\n"
        f"Generated by `make bench-forms` (benches/forms.py): `signoff sim` of each bench at {', '.join(corners)} "
        f"in its old form at commit {args.old} and in its new form at commit {args.new}, on the schematic "
        f"blocks and the capacitance-only extraction of the mixer core; do not edit. {how} {verdict}\n\n"
        + "\n\n".join(sections) + "\n")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
