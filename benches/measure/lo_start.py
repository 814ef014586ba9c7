#!/usr/bin/env python3
"""Start-up time of lo_gen's duty loop from dcc at either rail, read on the duty of clk."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.lo import crossings
from measure.waveform import MeasureError, Waveforms

STARTS = {"low": "clk_low", "high": "clk_high"}
# band around the final duty, in points of clk duty (half of it on the LO phases)
BAND_PCT = 1.0
# final duty from the last FINAL periods; the FINAL before must agree within half the band
FINAL = 16


def duties(time, clk, level, period):
    """Start time and duty in percent of each whole clk period, rising edge to rising edge.

    A period longer than one and a half clock periods is a stall and reads as 0% duty.
    """
    rises, falls = crossings(time, clk, level)
    starts, values = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        length = second - first
        if len(inside) != 1 or length > 1.5 * period:
            values.append(0.0)
        else:
            values.append(100.0 * (inside[0] - first) / length)
        starts.append(first)
    return np.array(starts), np.array(values), rises


def start_time(waves, name, vdd, period):
    """Time from t = 0 until every later clk period's duty lies within BAND_PCT of the final
    duty, the final duty, and the time of the first rising edge."""
    time = waves.times()
    starts, values, rises = duties(time, waves.column(name), vdd / 2, period)
    if len(values) < 3 * FINAL:
        raise MeasureError(f"{waves.path}: {name} runs for {len(values)} periods, fewer than {3 * FINAL}")
    if waves.end - rises[-1] > 1.5 * period:
        raise MeasureError(f"{waves.path}: {name} stops before the end of the run")
    final = values[-FINAL:].mean()
    before = values[-2 * FINAL:-FINAL].mean()
    if abs(final - before) > BAND_PCT / 2:
        raise MeasureError(f"{waves.path}: the duty of {name} still moves at the end "
                           f"({before:.2f}%, then {final:.2f}%)")
    outside = np.flatnonzero(np.abs(values - final) > BAND_PCT)
    settled = rises[outside[-1] + 1] if len(outside) else rises[0]
    return settled, final, rises[0]


def measure(waves, vdd, flo):
    period = 1.0 / (2.0 * flo)
    waves.require(*STARTS.values())
    figures = {}
    for start, name in STARTS.items():
        settled, final, first = start_time(waves, name, vdd, period)
        figures[f"still_{start}_ns"] = first * 1e9
        figures[f"start_{start}_ns"] = settled * 1e9
        figures[f"duty_{start}_pct"] = final
    figures["start_ns"] = max(figures[f"start_{start}_ns"] for start in STARTS)
    return figures


def main():
    parser = cli.parser("Start-up time of the duty loop from lo_start's file.")
    parser.add_argument("file", nargs="?", default="lo_start.txt")
    args = parser.parse_args()
    vdd = cli.supply(args)
    cli.report(measure(Waveforms(cli.folder(args) / args.file), vdd, args.flo))


if __name__ == "__main__":
    cli.run(main)
