#!/usr/bin/env python3
"""Start-up settling time from the startup bench's two runs (5 MHz and 1 MHz setting)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.waveform import MeasureError, Waveforms

# qvdd is the supply charge, integrated by ngspice on its own time points. Its
# differences give the supply current exactly, where interpolated current samples
# of the LO's spikes wandered by up to 1% between 100 ns windows.
SIGNALS = ("qvdd", "gp", "va", "vcm", "vg", "bb0", "bb1", "bb2", "bb3", "outcm")
CHARGE = "qvdd"
# ngspice reads a dot after $bw as part of the name, so the files have no extension
RUNS = {"bw0": "startup_bw0", "bw1": "startup_bw1"}
TOLERANCE = 0.02
FINAL = 200e-9
# The final value only counts once the signal has stopped moving: it must be within
# half the tolerance of where it was this long before the end.
DRIFT_SPAN = 400e-9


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
    before = (ends >= ends[-1] - DRIFT_SPAN - FINAL) & (ends <= ends[-1] - DRIFT_SPAN)
    if before.sum() < 2:
        raise MeasureError("the run is too short to see whether it has settled")
    drift = final - smooth[before].mean()
    if abs(drift) > TOLERANCE / 2 * abs(final):
        raise MeasureError(f"still moving at the end of the run ({100 * drift / abs(final):+.2f}% of "
                           f"its final value {final:.4g} in the last {DRIFT_SPAN * 1e9:.0f} ns)")
    outside = np.abs(smooth - final) > TOLERANCE * abs(final)
    if not outside.any():
        return 0.0
    settled = ends[np.nonzero(outside)[0][-1]]
    return max(settled - ramp, 0.0)


def settle_each(times, column, average, start):
    """Settling time of every signal after start, the supply current read from its charge."""
    settled = {}
    for signal in SIGNALS:
        values, signal_times, label = column(signal), times, signal
        if signal == CHARGE:
            values, signal_times, label = np.diff(values) / np.diff(times), times[1:], "ivdd"
        try:
            settled[label] = settle_time(signal_times, values, average, start)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
    return settled


def measure(folder, flo, ramp, periods):
    figures = {}
    for run, name in RUNS.items():
        waves = Waveforms(folder / name)
        waves.require(*SIGNALS)
        if waves.end < ramp + 2 * FINAL + DRIFT_SPAN:
            raise MeasureError(f"{name} ends at {waves.end:.3g} s, too soon after the {ramp:.3g} s ramp")
        average = int(round(periods / flo / waves.step))
        try:
            settled = settle_each(waves.times(), waves.column, average, ramp)
        except MeasureError as error:
            raise MeasureError(f"{name}, {error}") from None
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
