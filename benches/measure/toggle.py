#!/usr/bin/env python3
"""Settling after the en and bw_sel steps of the toggle bench, in both channel settings."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.reenable import EDGE_SLACK, check_schedule, precharge_time
from measure.startup import SIGNALS, settle_each
from measure.waveform import MeasureError, Waveforms

RUNS = {"bw0": "toggle_bw0", "bw1": "toggle_bw1"}
# en's fall, its rise and the end of the window after the rise, s
EN_EVENTS = {"0u2": (0.5e-6, 0.7e-6, 3.2e-6), "1u": (3.2e-6, 4.2e-6, 6.7e-6), "3u": (6.7e-6, 9.7e-6, 12.2e-6)}
# only the 5 MHz run steps bw_sel, after its last en window
BW_SEL = (12.2e-6, 14.7e-6)
WINDOWS = (*EN_EVENTS, "bw_sel")


def settle_window(waves, start, end, average):
    """Settling time after start of every signal, within [start, end); returns the worst and its name."""
    times = waves.times()
    span = (times >= start) & (times < end)
    settled = settle_each(times[span], lambda signal: waves.column(signal)[span], average, start)
    worst = max(settled, key=settled.get)
    return settled[worst], worst


def measure_run(run, waves, flo, periods, vdd, windows=WINDOWS):
    """Figures of one run's windows, and the failures of those that could not be judged.
    A run cut short for a record holds only its first windows."""
    if run == "bw1":
        windows = [window for window in windows if window != "bw_sel"]
    if not windows:
        raise MeasureError(f"no window of {RUNS[run]} was chosen")
    end = max(BW_SEL[1] if window == "bw_sel" else EN_EVENTS[window][2] for window in windows)
    if waves.end < end - waves.step:
        raise MeasureError(f"{RUNS[run]} ends at {waves.end:.3g} s, before its last window ends at {end:.3g} s")
    average = int(round(periods / flo / waves.step))
    times = waves.times()
    # every en edge in the file is checked, judged windows or not
    held = {event: edges for event, edges in EN_EVENTS.items() if edges[0] + EDGE_SLACK < waves.end}
    rises = dict(zip(held, check_schedule(times, waves.column("en"), vdd, held)))

    figures, failures = {}, []
    spans = [(f"en_{event}", rises[event], EN_EVENTS[event][2]) for event in EN_EVENTS if event in windows]
    if "bw_sel" in windows:
        spans.append(("bw_sel", *BW_SEL))
    for name, start, stop in spans:
        if name.startswith("en_"):
            try:
                figures[f"precharge_{run}_{name[3:]}_ns"] = precharge_time(
                    times, waves.column("pre"), start, stop, vdd) * 1e9
            except MeasureError as error:
                failures.append(f"{run} {name}: {error}")
        try:
            settled, worst = settle_window(waves, start, stop, average)
        except MeasureError as error:
            failures.append(f"{run} {name}, {error}")
            continue
        figures[f"settle_{run}_{name}_us"] = settled * 1e6
        print(f"{run} {name}: last to settle is {worst}", file=sys.stderr)
    if "bw_sel" in windows:
        offset = waves.column("outi")[times >= BW_SEL[1] - 100e-9]
        figures["outi_offset_after_bw_sel_mv"] = float(np.mean(offset)) * 1e3
    return figures, failures


def measure(folder, flo, periods, vdd, runs=tuple(RUNS), windows=WINDOWS):
    figures, failures = {}, []
    for run in runs:
        try:
            waves = Waveforms(folder / RUNS[run])
            waves.require(*SIGNALS, "en", "pre", "outi")
            found, failed = measure_run(run, waves, flo, periods, vdd, windows)
        except MeasureError as error:
            failures.append(f"{run}: {error}")
            continue
        figures.update(found)
        failures += failed

    # the worst of every window, only when no window failed
    settles = [value for name, value in figures.items() if name.startswith("settle_") and "_en_" in name]
    precharges = [value for name, value in figures.items() if name.startswith("precharge_")]
    if not failures and settles:
        figures["settle_en_us"] = max(settles)
        figures["precharge_min_ns"] = min(precharges)
    return figures, failures


def names(text, known):
    chosen = text.split(",")
    unknown = [name for name in chosen if name not in known]
    if unknown or not chosen:
        raise argparse.ArgumentTypeError(f"choose from {', '.join(known)}")
    return tuple(chosen)


def main():
    parser = cli.parser("Settling after the toggle bench's steps, both channel settings.")
    parser.add_argument("--periods", type=int, default=16, help="LO periods in the moving average")
    parser.add_argument("--runs", type=lambda text: names(text, RUNS), default=tuple(RUNS),
                        help="runs to read, with commas between them")
    parser.add_argument("--windows", type=lambda text: names(text, WINDOWS), default=WINDOWS,
                        help="windows to judge, the first ones of the schedule, with commas between them")
    args = parser.parse_args()
    figures, failures = measure(cli.folder(args), args.flo, args.periods, cli.supply(args),
                                args.runs, args.windows)
    # The figures of the windows that could be judged are printed even when others failed,
    # because the record lists both.
    cli.report(figures)
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    cli.run(main)
