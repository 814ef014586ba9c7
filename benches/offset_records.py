#!/usr/bin/env python3
"""The running-LO offset bench in its longer forms, recorded in doc/records/: make offset-records."""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from record import commit

BUILD = ROOT / "build" / "records"
OUT = BUILD / "offset"
RECORDS = ROOT / "doc" / "records"
SAMPLES = 2
FLO = 915e6
FIGURES = ("offset_i_mv", "offset_q_mv", "bank0_mv", "bank1_mv", "bank2_mv", "bank3_mv")

LONG = (r"let stop = 19 \* period", "let stop = 100 * period")
# bench: deck, edits, what it is, whether it also runs without mismatch
FORMS = {
    "offset_run": ("benches/offset_run.sp", [], "the bench as signed off, 14 LO periods", True),
    "offset_long": ("benches/offset_run.sp", [LONG], "the bench's own start, 100 LO periods", False),
    "offset_static": ("benches/offset_run.sp", [(r"\.param kre=0\.06 kim=-0\.45", ".param kre=1 kim=0"), LONG],
                      "banks started at their static differences (K = 1), 100 LO periods", False),
    "offset_1m": ("benches/offset_run.sp", [(r"\.param flo=915e6 bwsel=0", ".param flo=915e6 bwsel=1"),
                                            (r"let stop = 19 \* period", "let stop = 400 * period")],
                  "1 MHz setting, 400 LO periods", False),
    "offset_lo": ("benches/offset_run_lo.sp", [], "lo_gen in place of the ideal phases, 137 LO periods", True),
}
# the settling picture's forms
SETTLING = ("offset_static", "offset_long")


def config(names):
    text = ['include = "signoff/rio_fourpath.toml"\n']
    for name in names:
        text.append(f'[[bench]]\nname = "record_{name}"\ndeck = "benches/record_{name}.sp"\n'
                    f'post = "python3 benches/measure/offset_run.py --flo 915e6"\nminutes = 60\n'
                    f'as_printed = {list(FIGURES) + ["offset_mv", "bank_mv"]}\n'.replace("'", '"'))
        text.append(f'[[spec]]\nname = "record_{name}_mismatch"\nfigure = "record_{name}.offset_mv"\n'
                    f'samples = {SAMPLES}\ncorners = ["tt"]\nreason = "a record"\nstretch = true\n')
        if FORMS[name][3]:
            text.append(f'[[spec]]\nname = "record_{name}_nominal"\nfigure = "record_{name}.offset_mv"\n'
                        f'corners = ["tt"]\nreason = "a record"\nstretch = true\n')
    return "\n".join(text)


def figures(folder):
    """Figures that the post script printed in one run folder, or None where it failed."""
    log = folder / "post.log"
    if not log.is_file():
        return None
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), flags=re.M))
    if any(name not in found for name in FIGURES):
        return None
    return {name: float(found[name]) for name in FIGURES}


def start_line(folder):
    """(common level, vcm, static I, static Q) in V from the deck's start line in run.log, or None."""
    log = folder / "run.log"
    found = re.search(r"^start: common (\S+), vcm (\S+), static I (\S+), static Q (\S+),", log.read_text(), re.M) \
        if log.is_file() else None
    return tuple(float(value) for value in found.groups()) if found else None


def period_means(path):
    """Mean outi and outq in mV over each whole LO period of a run's offset_run.txt."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    names = path.read_text().split("\n", 1)[0].split()
    per = 64
    count = (len(data) - 1) // per
    result = {}
    for name in ("outi", "outq"):
        column = data[: count * per, names.index(name)]
        result[name] = 1e3 * column.reshape(count, per).mean(axis=1)
    return result


def time_constant(values, final):
    """Decay time of |value - final|, in ns, fitted from its log over periods 10 to 60."""
    spread = np.abs(values[10:60] - final)
    if spread.min() <= 0:
        return float("nan")
    slope = np.polyfit(np.arange(10, 60), np.log(spread), 1)[0]
    return -1e9 / (FLO * slope)


def main():
    revision = commit()
    BUILD.mkdir(parents=True, exist_ok=True)
    RECORDS.mkdir(parents=True, exist_ok=True)

    copies = []
    for name, (deck, edits, _, _) in FORMS.items():
        text = (ROOT / deck).read_text()
        for pattern, replacement in edits:
            text, count = re.subn(pattern, replacement, text)
            if count != 1:
                sys.exit(f"offset_records.py: {deck} has {count} lines matching {pattern!r}")
        copy = ROOT / "benches" / f"record_{name}.sp"
        copy.write_text(text)
        copies.append(copy)
    path = BUILD / "offset.toml"
    path.write_text(config(FORMS))
    try:
        done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), *(f"record_{name}" for name in FORMS),
                               "--corner", "tt", "--samples", str(SAMPLES), "-j", "2",
                               "--out", str(OUT.relative_to(ROOT))],
                              cwd=ROOT, capture_output=True, text=True)
    finally:
        for copy in copies:
            copy.unlink()
    print((done.stdout + done.stderr).strip())

    runs = ["tt"] + [f"tt_sample_{number}" for number in range(1, SAMPLES + 1)]
    lines = ["| Form | Run | " + " | ".join(FIGURES) + " |", "|---|---|" + "---|" * len(FIGURES)]
    for name, (_, _, what, nominal) in FORMS.items():
        for run in runs if nominal else runs[1:]:
            values = figures(OUT / "spec" / f"record_{name}" / run)
            cells = [f"{values[figure]:.3f}" for figure in FIGURES] if values else ["failed"] * len(FIGURES)
            lines.append(f"| {name}: {what} | {run.replace('_', ' ')} | " + " | ".join(cells) + " |")

    # the approach of each output from both starts, a row a period
    rows, constants = [], []
    for run in runs[1:]:
        means = {}
        for name in SETTLING:
            wave = OUT / "spec" / f"record_{name}" / run / "offset_run.txt"
            if not wave.is_file():
                sys.exit(f"offset_records.py: {wave} is missing")
            means[name] = period_means(wave)
        for output in ("outi", "outq"):
            final = means["offset_long"][output][-5:].mean()
            constants.append(f"{run.replace('_', ' ')}, {output}: "
                             f"{time_constant(means['offset_static'][output], final):.1f} ns")
        for name in SETTLING:
            for period, (outi, outq) in enumerate(zip(means[name]["outi"], means[name]["outq"])):
                rows.append([name, run, period, f"{(period + 0.5) / FLO * 1e9:.3f}", f"{outi:.5f}", f"{outq:.5f}"])
    with open(RECORDS / "offset_settling.csv", "w", newline="") as out:
        out.write(f"# Generated by make offset-records (benches/offset_records.py) at commit {revision}; "
                  f"do not edit.\n# Mean I and Q outputs over each LO period, offset_static and offset_long "
                  f"forms of benches/offset_run.sp, tt, mismatch samples, mixer core extracted (capacitance only).\n")
        writer = csv.writer(out)
        writer.writerow(["form", "run", "period", "time_ns", "outi_mv", "outq_mv"])
        writer.writerows(rows)

    # running against static bank differences, and the common level, from the long form
    ratios = ["| Run | static I, Q (mV) | running I, Q (mV) | K | static common (mV) | running common (mV) |",
              "|---|---|---|---|---|---|"]
    for run in runs[1:]:
        folder = OUT / "spec" / "record_offset_long" / run
        start, values = start_line(folder), figures(folder)
        if not start or not values:
            ratios.append(f"| {run.replace('_', ' ')} | failed | | | | |")
            continue
        common, vcm, static_i, static_q = start
        static = complex(static_i, static_q) * 1e3
        running = complex(values["bank0_mv"] - values["bank2_mv"], values["bank3_mv"] - values["bank1_mv"])
        ratio = running / static
        banks = np.mean([values[f"bank{number}_mv"] for number in range(4)])
        ratios.append(f"| {run.replace('_', ' ')} | {static.real:.3f}, {static.imag:.3f} | "
                      f"{running.real:.3f}, {running.imag:.3f} | {ratio.real:.3f} {ratio.imag:+.3f}j | "
                      f"{(common - vcm) * 1e3:.3f} | {banks:.3f} |")

    forms = "\n".join(f"- {name}: {what}" for name, (_, _, what, _) in FORMS.items())
    text = (f"# Record: offset-records\n\nGenerated by `make offset-records` (benches/offset_records.py); do not edit.\n"
            f"Run: `signoff sim` of the forms of benches/offset_run.sp below at tt, with the mixer core extracted "
            f"(capacitance only) and the other blocks as schematics, at commit {revision}. Samples 1 and 2 are "
            f"the sign-off's first two mismatch draws. offset_lo places lo_gen last in its netlist, so the "
            f"other blocks draw alike in every form.\nExit status: {done.returncode}.\n\n"
            f"{forms}\n\n" + "\n".join(lines) + "\n\n"
            f"Decay time of the outputs from the static start, periods 10 to 60:\n\n"
            + "\n".join(f"- {line}" for line in constants) + "\n\n"
            f"Bank differences (I = bb0 - bb2, Q = bb3 - bb1) and common level against vcm, static in the "
            f"operating point with switch 0 on, running over the last 5 of 100 LO periods (offset_long):\n\n"
            + "\n".join(ratios) + "\n")
    (RECORDS / "offset_run.md").write_text(text)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
