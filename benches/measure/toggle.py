#!/usr/bin/env python3
"""Settling after the en and bw_sel steps of the toggle bench, from toggle.txt."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.startup import SIGNALS, settle_each
from measure.waveform import MeasureError, Waveforms

# steps of the deck that should settle back to a running state, each with its window
EVENTS = {"en_high": (3.5e-6, 6e-6), "bw_sel": (6e-6, 9e-6)}


def measure(waves, flo, periods):
    average = int(round(periods / flo / waves.step))
    times = waves.times()
    figures = {}
    for event, (start, end) in EVENTS.items():
        if waves.end < end - waves.step:
            raise MeasureError(f"toggle.txt ends at {waves.end:.3g} s, before {event}'s window ends")
        span = (times >= start) & (times < end)
        try:
            settled = settle_each(times[span], lambda signal: waves.column(signal)[span], average, start)
        except MeasureError as error:
            raise MeasureError(f"{event}, {error}") from None
        worst = max(settled, key=settled.get)
        figures[f"settle_{event}_us"] = settled[worst] * 1e6
        print(f"{event}: last to settle is {worst}", file=sys.stderr)
    offset = waves.column("outi")[times >= EVENTS["bw_sel"][1] - 100e-9]
    figures["outi_offset_after_bw_sel_mv"] = float(np.mean(offset)) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="Settling after the toggle bench's steps.")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency, Hz")
    parser.add_argument("--periods", type=int, default=16, help="LO periods in the moving average")
    parser.add_argument("--dir", help="folder of toggle.txt when SIGNOFF_DIR is unset")
    args = parser.parse_args()
    waves = Waveforms(cli.folder(args) / "toggle.txt")
    waves.require(*SIGNALS, "outi")
    cli.report(measure(waves, args.flo, args.periods))


if __name__ == "__main__":
    cli.run(main)
