#!/usr/bin/env python3
"""LO phase figures at the switch gates, worst over one or more wrdata files."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.dft import phasor
from measure.waveform import MeasureError, Waveforms

PHASES = ("ph0", "ph1", "ph2", "ph3")


def crossings(time, samples, level):
    """Rising and falling times through level, linearly interpolated."""
    above = samples >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - samples[index]) / (samples[index + 1] - samples[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def nearest(edges, targets):
    """For each target, the signed time to the nearest of edges."""
    after = np.clip(np.searchsorted(edges, targets), 1, len(edges) - 1)
    before = after - 1
    pick = np.where(np.abs(edges[after] - targets) < np.abs(edges[before] - targets),
                    after, before)
    return edges[pick] - targets


def inside(edges, start, stop):
    return edges[(edges >= start) & (edges < stop)]


def measure(waves, flo, periods, vdd):
    waves.require(*PHASES, "clk", "clkb")
    period = 1.0 / flo
    level = vdd / 2
    time = waves.times()
    edges = {name: crossings(time, waves.column(name), level)
             for name in PHASES + ("clk", "clkb")}

    # window of whole periods
    # Start it an eighth of a period after a ph0 rising edge, so no nominal edge sits on
    # either end, and keep an eighth of a period clear before the end of the file.
    rise0 = edges["ph0"][0]
    if len(rise0) == 0:
        raise MeasureError(f"{waves.path}: ph0 never crosses {level:.4g} V")
    fits = rise0[rise0 + period / 4 + periods * period <= waves.end]
    if len(fits) == 0:
        raise MeasureError(
            f"{waves.path}: the file holds fewer than {periods} LO periods after ph0 rises")
    start = fits[-1] + period / 8
    stop = start + periods * period

    for name in PHASES + ("clk", "clkb"):
        expected = periods if name in PHASES else 2 * periods
        rises, falls = (len(inside(e, start, stop)) for e in edges[name])
        if rises == 0 and falls == 0:
            raise MeasureError(
                f"{waves.path}: {name} never crosses {level:.4g} V in the window")
        if rises != expected or falls != expected:
            raise MeasureError(
                f"{waves.path}: {name} has {rises} rising and {falls} falling edges in "
                f"{periods} LO periods, expected {expected} each")

    # duty and non-overlap
    duties, gaps = [], []
    for k, name in enumerate(PHASES):
        rises, falls = edges[name]
        falls_in = inside(falls, start, stop)
        before = np.searchsorted(rises, falls_in) - 1
        if before[0] < 0:
            raise MeasureError(f"{waves.path}: {name} falls before it has risen")
        duties.append(np.mean(falls_in - rises[before]) / period * 100)
        gaps.append(np.min(nearest(edges[PHASES[(k + 1) % 4]][0], falls_in)))

    # I/Q phase of the fundamentals
    # The window is rarely a whole number of file steps, so the phases are resampled
    # onto a grid of exactly whole periods before the DFT.
    per_period = max(1024, math.ceil(period / waves.step))
    grid = start + np.arange(periods * per_period) * (period / per_period)

    def fundamental(positive, negative):
        samples = (np.interp(grid, time, waves.column(positive))
                   - np.interp(grid, time, waves.column(negative)))
        value = phasor(samples, start, period / per_period, flo)
        if abs(value) == 0:
            raise MeasureError(f"{waves.path}: {positive} - {negative} has no fundamental")
        return value

    lo_i = fundamental("ph0", "ph2")
    lo_q = fundamental("ph3", "ph1")
    error = np.degrees(np.angle(lo_q) - np.angle(lo_i)) - 90.0
    error = 180.0 - (180.0 - error) % 360.0

    # clock skew, clkb edge minus clk edge
    clk_rise, clk_fall = (inside(e, start, stop) for e in edges["clk"])
    clkb_rise, clkb_fall = edges["clkb"]
    skew = np.mean(np.concatenate([nearest(clkb_fall, clk_rise),
                                   nearest(clkb_rise, clk_fall)]))

    return {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "gap_min_ps": min(gaps) * 1e12,
        "iq_phase_err_deg": abs(error),
        "skew_ps": skew * 1e12,
    }


def file_names(folder, names):
    """The wrdata files to read: each name, or for @LIST the names that the deck wrote into LIST."""
    found = []
    for name in names:
        if not name.startswith("@"):
            found.append(name)
            continue
        listing = folder / name[1:]
        if not listing.is_file():
            raise MeasureError(f"{listing}: no such file")
        listed = listing.read_text().split()
        if not listed:
            raise MeasureError(f"{listing} names no file")
        found += listed
    return found


def main():
    parser = cli.parser("Measure the LO phases and divider clock from wrdata files.")
    parser.add_argument("--periods", type=int, default=20, help="LO periods analysed, at the end")
    parser.add_argument("files", nargs="+", metavar="FILE", help="a wrdata file, or @LIST for those named in LIST")
    args = parser.parse_args()
    if args.periods < 1:
        raise MeasureError("--periods must be at least 1")

    vdd = cli.supply(args)
    folder = cli.folder(args)
    results = [measure(Waveforms(folder / name), args.flo, args.periods, vdd)
               for name in file_names(folder, args.files)]

    skews = [result["skew_ps"] for result in results]
    cli.report({
        "duty_min_pct": min(result["duty_min_pct"] for result in results),
        "duty_max_pct": max(result["duty_max_pct"] for result in results),
        "gap_min_ps": min(result["gap_min_ps"] for result in results),
        "iq_phase_err_deg": max(result["iq_phase_err_deg"] for result in results),
        "skew_ps": max(skews, key=abs),
    })


if __name__ == "__main__":
    cli.run(main)
