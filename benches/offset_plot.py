#!/usr/bin/env python3
"""Draws doc/offset_run_settling.png from doc/records/offset_settling.csv: make offset-plot."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import plots

RECORD = ("offset_settling.csv", ("form", "run"), ("period", "time_ns", "outi_mv", "outq_mv"))
STARTS = {"offset_static": ("--", "from the static differences"), "offset_long": ("-", "from the bench's start")}
OUTPUTS = {"outi_mv": ("C0", "I"), "outq_mv": ("C1", "Q")}
# the bench's run and its last window, in LO periods
BENCH = (14, 5)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=plots.RECORDS)
    parser.add_argument("--out", type=Path, default=plots.OUT)
    parser.add_argument("--run", default="tt_sample_1", help="run of the record to draw")
    args = parser.parse_args(argv)

    comments, rows = plots.read_record(args.records / RECORD[0], *RECORD[1:])
    lines = {}
    for row in rows:
        if row["run"] == args.run:
            lines.setdefault(row["form"], []).append(row)
    missing = [form for form in STARTS if len(lines.get(form, [])) < 2]
    if missing:
        sys.exit(f"offset_plot.py: {RECORD[0]} holds no {args.run} of {', '.join(missing)}")

    plt = plots.pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for form, (style, start) in STARTS.items():
        points = sorted(lines[form], key=lambda row: row["time_ns"])
        for column, (colour, output) in OUTPUTS.items():
            axes.plot([row["time_ns"] for row in points], [row[column] for row in points], style,
                      color=colour, label=f"{output}, {start}")
    period_ns = points[1]["time_ns"] - points[0]["time_ns"]
    axes.axvspan((BENCH[0] - BENCH[1]) * period_ns, BENCH[0] * period_ns, color="0.85",
                 label="the bench's window")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output DC over each LO period (mV)")
    axes.set_title(f"Output offset with the LO running, {args.run.replace('_', ' ')}, extracted core",
                   fontsize=9)
    axes.legend(fontsize=7)
    plots.save(plt, figure, axes, args.out / "offset_run_settling.png", RECORD[0], comments)


if __name__ == "__main__":
    main()
