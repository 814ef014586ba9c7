#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/ from the committed records in doc/records/: make plots."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
OUT = ROOT / "doc"
SETTINGS = {"5m": "5 MHz setting", "1m": "1 MHz setting"}

# record, its text columns, its number columns
SWEEP = ("model_sweep.csv", ("setting", "corner"), ("offset_hz", "gain_db", "s11_db"))
BLOCKER = ("model_blocker.csv", ("setting", "corner"), ("offset_hz", "blocker_dbm", "gain_db"))
PHASES = ("lo_phases.csv", (), ("time_ps", "ph0", "ph1", "ph2", "ph3"))

# picture, record, where its data comes from, what it shows
FIGURES = [
    ("datasheet_gain.png", SWEEP[0], "model",
     "Conversion gain against offset from the LO, both bandwidth settings, at each corner of the record"),
    ("datasheet_s11.png", SWEEP[0], "model",
     "S11 against offset from the LO, both bandwidth settings, at each corner of the record"),
    ("datasheet_blocker.png", BLOCKER[0], "model",
     "Gain of the wanted tone against blocker power at fLO+10 and fLO+50 MHz, each bandwidth setting, "
     "one colour a corner"),
    ("datasheet_lo_phases.png", PHASES[0], "transistor simulation with the extracted core",
     "The four LO phases at the switch gates over one LO period"),
]


def read_record(path, text_columns, number_columns):
    """(comment lines, rows) of a record: '#' lines naming its generator and commit, a header, then data."""
    if not path.is_file():
        sys.exit(f"plots.py: {path} is missing")
    lines = path.read_text().splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    if not any(comments):
        sys.exit(f"plots.py: {path} has no '#' lines naming its generator and commit")

    reader = csv.DictReader(lines)
    missing = [column for column in (*text_columns, *number_columns) if column not in (reader.fieldnames or [])]
    if missing:
        sys.exit(f"plots.py: {path} lacks the columns {missing}")

    rows = []
    for line, record in enumerate(reader, start=len(comments) + 2):
        if None in record or None in record.values():
            sys.exit(f"plots.py: {path}:{line}: the row does not have one cell a column")
        row = {}
        for column in text_columns:
            row[column] = record[column].strip()
            if not row[column]:
                sys.exit(f"plots.py: {path}:{line}: {column} is empty")
        for column in number_columns:
            try:
                row[column] = float(record[column])
            except ValueError:
                sys.exit(f"plots.py: {path}:{line}: {column} {record[column]!r} is not a number")
            if not math.isfinite(row[column]):
                sys.exit(f"plots.py: {path}:{line}: {column} {row[column]} is not finite")
        rows.append(row)
    if not rows:
        sys.exit(f"plots.py: {path} holds no data")
    return comments, rows


def read_records(folder):
    """{record name: (comments, rows)}, every setting known."""
    records = {name: read_record(folder / name, texts, numbers) for name, texts, numbers in (SWEEP, BLOCKER, PHASES)}
    for row in records[SWEEP[0]][1]:
        if row["setting"] not in SETTINGS:
            sys.exit(f"plots.py: {folder / SWEEP[0]}: setting {row['setting']!r} is neither of {sorted(SETTINGS)}")
    return records


def lines_by(rows, keys, x, y):
    """{key values: (xs, ys)} sorted along x, keys in the order they first appear."""
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[key] for key in keys), []).append((row[x], row[y]))
    return {key: tuple(zip(*sorted(points))) for key, points in groups.items()}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(plt, figure, axes, path, record, comments):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, f"{record}: {comments[0]}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def sweep(plt, comments, rows, column, label, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    styles = {"5m": "-", "1m": "--"}
    for (setting, corner), (offsets, figures) in lines_by(rows, ("setting", "corner"), "offset_hz", column).items():
        axes.plot([offset / 1e6 for offset in offsets], figures, styles[setting], color=colours[corner],
                  label=f"{corner}, {SETTINGS[setting]}")
    axes.set_xlabel("Offset from the LO (MHz)")
    axes.set_ylabel(label)
    axes.set_title(f"{label.split(' (')[0]}, model")
    axes.legend(fontsize=7)
    save(plt, figure, axes, path, SWEEP[0], comments)


def blocker(plt, comments, rows, path):
    figure, panels = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    offsets = sorted({row["offset_hz"] for row in rows})
    styles = dict(zip(offsets, ("-", "--", ":")))
    for axes, setting in zip(panels, SETTINGS):
        chosen = [row for row in rows if row["setting"] == setting]
        if not chosen:
            sys.exit(f"plots.py: {BLOCKER[0]} has no rows of the {SETTINGS[setting]}")
        for offset in offsets:
            at_offset = [row for row in chosen if row["offset_hz"] == offset]
            for (corner,), (powers, gains) in lines_by(at_offset, ("corner",), "blocker_dbm", "gain_db").items():
                axes.plot(powers, gains, styles[offset], color=colours[corner],
                          label=f"{corner}, fLO+{offset / 1e6:g} MHz")
        axes.set_xlabel("Blocker power (dBm)")
        axes.set_title(f"{SETTINGS[setting]}, model")
        axes.legend(fontsize=6)
    panels[0].set_ylabel("Gain of the wanted tone (dB)")
    save(plt, figure, panels[0], path, BLOCKER[0], comments)


def phases(plt, comments, rows, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    rows = sorted(rows, key=lambda row: row["time_ps"])
    for phase in range(4):
        axes.plot([row["time_ps"] for row in rows], [row[f"ph{phase}"] for row in rows], label=f"phase {phase}")
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Switch gate (V)")
    axes.set_title("LO phases at the switch gates, transistors, extracted core")
    axes.legend(fontsize=7)
    save(plt, figure, axes, path, PHASES[0], comments)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    # every record is read before matplotlib is loaded, so a bad record fails without it
    records = read_records(args.records)
    plt = pyplot()
    args.out.mkdir(parents=True, exist_ok=True)

    comments, rows = records[SWEEP[0]]
    sweep(plt, comments, rows, "gain_db", "Conversion gain (dB)", args.out / "datasheet_gain.png")
    sweep(plt, comments, rows, "s11_db", "S11 (dB)", args.out / "datasheet_s11.png")
    blocker(plt, *records[BLOCKER[0]], args.out / "datasheet_blocker.png")
    phases(plt, *records[PHASES[0]], args.out / "datasheet_lo_phases.png")


if __name__ == "__main__":
    main()
