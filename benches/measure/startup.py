#!/usr/bin/env python3
"""Start-up settling time from the startup bench's two runs (5 MHz and 1 MHz setting)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.waveform import MeasureError, Waveforms

SIGNALS = ("ivdd", "gp", "va", "vcm", "vg", "bb0", "bb1", "bb2", "bb3", "outcm")
# ngspice reads a dot after $bw as part of the name, so the files have no extension
RUNS = {"bw0": "startup_bw0", "bw1": "startup_bw1"}
TOLERANCE = 0.02
FINAL = 100e-9


def settle_time(times, signal, average, ramp):
    """Time after the ramp's end from which the signal, averaged over `average` samples,
    stays within TOLERANCE of its mean over the last FINAL seconds."""
    if average < 1 or len(signal) < 2 * average:
        raise MeasureError("the run is too short for the averaging window")
    smooth = np.convolve(signal, np.ones(average) / average, mode="valid")
    ends = times[average - 1:]
    last = ends >= ends[-1] - FINAL
    if last.sum() < 2:
        raise MeasureError("the run holds too few samples for its final value")
    final = smooth[last].mean()
    outside = np.abs(smooth - final) > TOLERANCE * abs(final)
    if not outside.any():
        return 0.0
    settled = ends[np.nonzero(outside)[0][-1]]
    return max(settled - ramp, 0.0)


def measure(folder, flo, ramp, periods):
    figures = {}
    for run, name in RUNS.items():
        waves = Waveforms(folder / name)
        waves.require(*SIGNALS)
        if waves.end < ramp + 2 * FINAL:
            raise MeasureError(f"{name} ends at {waves.end:.3g} s, too soon after the {ramp:.3g} s ramp")
        average = int(round(periods / flo / waves.step))
        times = waves.times()
        settled = {signal: settle_time(times, waves.column(signal), average, ramp) for signal in SIGNALS}
        worst = max(settled, key=settled.get)
        figures[f"settle_{run}_us"] = settled[worst] * 1e6
        print(f"{run}: last to settle is {worst}", file=sys.stderr)
    figures["settle_us"] = max(figures[f"settle_{run}_us"] for run in RUNS)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Settling time from startup_bw0 and startup_bw1.")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency, Hz")
    parser.add_argument("--ramp", type=float, default=1e-6, help="supply ramp time, s")
    parser.add_argument("--periods", type=int, default=16, help="LO periods in the moving average")
    parser.add_argument("--dir", help="folder of the waveform files when SIGNOFF_DIR is unset")
    args = parser.parse_args()
    cli.report(measure(cli.folder(args), args.flo, args.ramp, args.periods))


if __name__ == "__main__":
    cli.run(main)
