#!/usr/bin/env python3
"""Bank precharge after each en off-time of the reenable bench, from reenable.txt."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.waveform import MeasureError, Waveforms

# the deck's en schedule: fall, rise and the end of the window after the rise, s
EVENTS = {"0u2": (0.3e-6, 0.5e-6, 2.8e-6), "1u": (2.8e-6, 3.8e-6, 6.1e-6), "3u": (6.1e-6, 9.1e-6, 11.4e-6)}
# the settled levels, ahead of the first fall
REFERENCE = (0.1e-6, 0.3e-6)
TOLERANCE = 0.02
# en's crossings may sit this far from the schedule (its 2 ns edges and the grid)
EDGE_SLACK = 10e-9


def crossings(times, signal, level):
    """Interpolated times at which the signal crosses level, each with +1 rising or -1 falling."""
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((times[index] + fraction * (times[index + 1] - times[index]),
                      1 if above[index + 1] else -1))
    return found


def check_schedule(times, enable, vdd, events=EVENTS):
    """Times at which en rises, once its edges are found where the events put them."""
    expected = []
    for fall, rise, _ in events.values():
        expected += [(fall, -1), (rise, 1)]
    found = crossings(times, enable, vdd / 2)
    if len(found) != len(expected) or any(
            direction != want or abs(time - (edge + 1e-9)) > EDGE_SLACK
            for (time, direction), (edge, want) in zip(found, expected)):
        seen = ", ".join(f"{'up' if d > 0 else 'down'} at {t * 1e6:.3f} us" for t, d in found)
        raise MeasureError(f"en does not follow the deck's schedule (found: {seen or 'no edge'})")
    return [time for time, direction in found if direction > 0]


def precharge_time(times, pre, rise, end, vdd):
    """How long pre stays high after en rises: 0 when it is low at the rise."""
    span = (times >= rise) & (times < end)
    level = vdd / 2
    if np.interp(rise, times, pre) <= level:
        return 0.0
    falls = [time for time, direction in crossings(times[span], pre[span], level) if direction < 0]
    if not falls:
        raise MeasureError(f"pre is still high {(end - rise) * 1e6:.2f} us after en rose, so the banks "
                           f"are never released")
    return falls[0] - rise


def settle_time(times, signal, reference, rise, end, name):
    """Time after the rise from which the signal stays within TOLERANCE of its reference."""
    span = (times >= rise) & (times < end)
    outside = np.abs(signal[span] - reference) > TOLERANCE * abs(reference)
    if not outside.any():
        return 0.0
    if outside[-1]:
        print(f"{name} is still outside the {100 * TOLERANCE:.0f}% band at the end of its window, "
              f"so its figure is the window's length, a lower bound", file=sys.stderr)
        return end - rise
    return times[span][np.nonzero(outside)[0][-1]] - rise


def measure(waves, vdd):
    last = max(end for _, _, end in EVENTS.values())
    if waves.end < last - waves.step:
        raise MeasureError(f"reenable.txt ends at {waves.end:.3g} s, before the last window ends at {last:.3g} s")
    times = waves.times()
    rises = check_schedule(times, waves.column("en"), vdd)

    reference = {}
    window = waves.window(*REFERENCE)
    for name in ("vcm", "bank"):
        values = waves.column(name, window)
        if np.ptp(values) > TOLERANCE / 4 * abs(values.mean()):
            raise MeasureError(f"{name} moves by {np.ptp(values) * 1e3:.2f} mV before en first falls, "
                               f"so it gives no settled reference")
        reference[name] = values.mean()

    figures = {}
    for (event, (_, _, end)), rise in zip(EVENTS.items(), rises):
        figures[f"precharge_{event}_ns"] = precharge_time(times, waves.column("pre"), rise, end, vdd) * 1e9
    for name in ("vcm", "bank"):
        for (event, (_, _, end)), rise in zip(EVENTS.items(), rises):
            figures[f"{name}_settle_{event}_us"] = settle_time(
                times, waves.column(name), reference[name], rise, end, f"{name} after {event}") * 1e6
    figures["precharge_min_ns"] = min(figures[f"precharge_{event}_ns"] for event in EVENTS)
    figures["vcm_settle_us"] = max(figures[f"vcm_settle_{event}_us"] for event in EVENTS)
    figures["bank_settle_us"] = max(figures[f"bank_settle_{event}_us"] for event in EVENTS)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Bank precharge after the reenable bench's off-times.")
    parser.add_argument("--dir", help="folder of reenable.txt when SIGNOFF_DIR is unset")
    parser.add_argument("--vdd", type=float, help="supply, V, when SIGNOFF_VDD is unset")
    args = parser.parse_args()
    waves = Waveforms(cli.folder(args) / "reenable.txt")
    waves.require("en", "pre", "vcm", "bank")
    cli.report(measure(waves, cli.supply(args)))


if __name__ == "__main__":
    cli.run(main)
