#!/usr/bin/env python3
"""Loop gain and vector margin of lo_gen's duty loop from the four runs of lo_loop."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.dft import phasor
from measure.loop import read_ac
from measure.waveform import MeasureError, Waveforms

# clk periods averaged at the end of each window
PERIODS = 8
# dcc samples closer than this to the plateau's value belong to it
PLATEAU_V = 1e-4
STEPS = 3
# the closed-loop run must have settled this far over the two halves of its window
DRIFT_V = 5e-3
# tones at fclk/128 times these, over the last 256 clk periods
TONES = (1, 2, 4, 8)
TONE_PERIODS = 256
# 1 + T from the tones and from the loop gain may lie this far apart, as a share of it
AGREEMENT = 0.15
# Straight-line fit of the three steps: the middle one may miss it by this share of the
# change over one step, or the steps are too large for a small-signal gain.
LINEARITY = 0.05


def clock_average(waves, stop, periods, period):
    """Mean of clk - clkb over whole clock periods ending at stop, resampled onto an exact grid."""
    count = periods * 256
    start = stop - periods * period
    if start < waves.start:
        raise MeasureError(f"{waves.path}: fewer than {periods} clock periods before {stop:.6g} s")
    grid = start + (np.arange(count) + 0.5) * (period * periods / count)
    time = waves.times()
    difference = waves.column("clk") - waves.column("clkb")
    return float(np.mean(np.interp(grid, time, difference)))


def plateaus(dcc):
    """Index spans of the forced dcc levels, in order."""
    moves = np.flatnonzero(np.abs(np.diff(dcc)) > PLATEAU_V)
    edges = np.concatenate(([0], moves + 1, [len(dcc)]))
    spans = []
    for first, stop in zip(edges[:-1], edges[1:]):
        if stop - first > 1:
            spans.append(slice(first, stop))
    return spans


def clock_gain(waves, period):
    """Slope of the clock-average difference against the forced dcc, V/V, and the levels."""
    waves.require("dcc", "clk", "clkb")
    dcc = waves.column("dcc")
    spans = plateaus(dcc)
    if len(spans) != STEPS:
        raise MeasureError(f"{waves.path}: dcc holds {len(spans)} levels, expected {STEPS}")
    levels, averages = [], []
    time = waves.times()
    for span in spans:
        stop = time[span.stop - 1]
        levels.append(float(np.mean(dcc[span])))
        averages.append(clock_average(waves, stop, PERIODS, period))
    levels, averages = np.array(levels), np.array(averages)
    if not (np.diff(levels) > 0).all():
        raise MeasureError(f"{waves.path}: the dcc levels {levels} do not rise")
    slope, intercept = np.polyfit(levels, averages, 1)
    miss = np.max(np.abs(averages - (slope * levels + intercept)))
    if miss > LINEARITY * abs(slope) * np.min(np.diff(levels)):
        raise MeasureError(f"{waves.path}: the clock averages {averages} are not linear in dcc {levels}")
    return float(slope), levels


def closed_loop(waves, period, tone):
    """Settled dcc, and the closed-loop impedance at dcc at each tone, {frequency: ohm}."""
    waves.require("dcc")
    start = waves.end - TONE_PERIODS * period
    if start < waves.start:
        raise MeasureError(f"{waves.path}: the run is shorter than {TONE_PERIODS} clock periods")
    count = TONE_PERIODS * 64
    step = TONE_PERIODS * period / count
    grid = start + np.arange(count) * step
    dcc = np.interp(grid, waves.times(), waves.column("dcc"))
    halves = dcc[:count // 2].mean(), dcc[count // 2:].mean()
    if abs(halves[1] - halves[0]) > DRIFT_V:
        raise MeasureError(f"{waves.path}: dcc still moves ({halves[0]:.4f} V, then {halves[1]:.4f} V)")

    # itone is 0 A at t = 0 and rising, so its phasor is -j times its amplitude
    impedance = {}
    for multiple in TONES:
        frequency = multiple / (TONE_PERIODS / 2 * period)
        impedance[frequency] = phasor(dcc, start, step, frequency) / (-1j * tone)
    return float(dcc.mean()), impedance


def open_impedance(path, frequencies):
    """Open-loop impedance at dcc at each of frequencies, from the AC run into dcc."""
    frequency, vectors = read_ac(path)
    if "vdcc" not in vectors:
        raise MeasureError(f"{path}: no vector vdcc")
    impedance = {}
    for wanted in frequencies:
        match = np.flatnonzero(np.abs(frequency - wanted) <= 1e-6 * wanted)
        if len(match) != 1:
            raise MeasureError(f"{path}: no point at the tone {wanted:.7g} Hz")
        impedance[wanted] = vectors["vdcc"][match[0]]
    return impedance


def unity(frequency, gain):
    """First frequency where |gain| falls through 1, interpolated in log-log."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasureError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1]))), k


def loop_gain(frequency, input_gate, clock_difference, gain, delay):
    """Return ratio of the duty loop, positive at low frequency for negative feedback.

    input_gate over clock_difference is the AC transfer from the clock-average difference
    to the input gate; gain is the clock path's slope from the gate (dcc at DC) back to
    that difference, delayed by delay seconds.
    """
    return -gain * input_gate / clock_difference * np.exp(-2j * np.pi * frequency * delay)


def interpolate(frequency, values, wanted):
    """Complex values at wanted, linear in log frequency."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:.4g} Hz lies outside the AC sweep")
    position = np.log(wanted)
    return complex(np.interp(position, np.log(frequency), values.real),
                   np.interp(position, np.log(frequency), values.imag))


def measure(folder, flo, tone):
    period = 1.0 / (2.0 * flo)
    dcc, closed = closed_loop(Waveforms(folder / "loop_closed.txt"), period, tone)
    gain, levels = clock_gain(Waveforms(folder / "loop_forced.txt"), period)
    if not levels[0] < dcc < levels[-1]:
        raise MeasureError(f"the settled dcc {dcc:.4f} V lies outside the forced levels {levels}")

    frequency, vectors = read_ac(folder / "loop_ac.txt")
    for name in ("vin", "vclk", "vclkb"):
        if name not in vectors:
            raise MeasureError(f"loop_ac: no vector {name}")
    clock_difference = vectors["vclk"] - vectors["vclkb"]
    if (np.abs(clock_difference) == 0).any():
        raise MeasureError("loop_ac: clk and clkb are not driven apart")

    # The duty follows the input gate at the next clock edge, so the clocked path is taken
    # as a hold of half a clock period. At ff_cold the tones read |1 + T| = 0.64 at 57 MHz,
    # against 0.66 with no delay, 0.61 with this one and 0.56 with a whole period.
    ratio = loop_gain(frequency, vectors["vin"], clock_difference, gain, period / 2)
    if ratio[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {ratio[0]:.3g}: positive feedback")
    crossing, k = unity(frequency, ratio)
    phase = np.unwrap(np.angle(ratio))
    margin = 180.0 + np.degrees(np.interp(np.log(crossing), np.log(frequency[k - 1:k + 1]), phase[k - 1:k + 1]))

    # Check at the tones. With the loop cut at the clocks, the return difference 1 + T is
    # the open-loop impedance at dcc over the closed-loop one that the tones measured.
    opened = open_impedance(folder / "loop_z.txt", closed)
    tone_margins, tone_errors = [], []
    for wanted, impedance in closed.items():
        measured = opened[wanted] / impedance
        modelled = 1.0 + interpolate(frequency, ratio, wanted)
        error = abs(measured - modelled) / abs(measured)
        if error > AGREEMENT:
            raise MeasureError(f"at {wanted / 1e6:.4g} MHz the tones give 1 + T = {measured:.3f} "
                               f"and the loop gain {modelled:.3f}")
        tone_margins.append(abs(measured))
        tone_errors.append(error)

    return {
        "vector_margin": float(np.min(np.abs(1.0 + ratio))),
        "phase_margin_deg": float(margin),
        "unity_mhz": crossing / 1e6,
        "loop_gain_db": float(20 * np.log10(np.abs(ratio[0]))),
        "tone_margin": min(tone_margins),
        "tone_error": max(tone_errors),
        "clock_gain": gain,
        "dcc_v": dcc,
    }


def main():
    parser = argparse.ArgumentParser(description="Vector margin of lo_gen's duty loop from lo_loop's four files.")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency, Hz (the clock runs at twice it)")
    parser.add_argument("--tone", type=float, default=1e-6, help="amplitude of each tone into dcc, A")
    parser.add_argument("--dir", help="folder of the files when SIGNOFF_DIR is unset")
    args = parser.parse_args()
    if not args.flo > 0 or not args.tone > 0:
        raise MeasureError("--flo and --tone must be positive")
    cli.report(measure(cli.folder(args), args.flo, args.tone))


if __name__ == "__main__":
    cli.run(main)
