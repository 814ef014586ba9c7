#!/usr/bin/env python3
"""Third-harmonic folding of the mixer, driven stiffly at P, from fold.txt."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.dft import db20, phasor, sideband
from measure.waveform import MeasureError, Waveforms

WINDOW = 200e-9

# Fundamental tones at fLO + these offsets, on the odd 5 MHz bins either side of the
# harmonics' bins. With P driven stiffly the banks' bandwidth is near 100 MHz, so the
# response at -f is taken as that at +f.
REFERENCES = (5e6, 15e6, 25e6)
WANTED = 10e6
IMAGE = 20e6


def measure(waves, span, flo):
    start = waves.times(span)[0]

    def tone(name, freq):
        return phasor(waves.column(name, span), start, waves.step, freq)

    # Every tone is driven at one level, so one far below the first fundamental is missing
    # and only leakage of the others is there.
    level = abs(tone("vp", flo + REFERENCES[0]))

    # |z at baseband| per volt at P, sign picks the sideband
    def conversion(freq, baseband):
        drive = abs(tone("vp", freq))
        if not drive > 0.01 * level:
            raise MeasureError(f"vp holds no tone at {freq:.9g} Hz")
        offset = abs(baseband)
        out = abs(sideband(tone("outi", offset), tone("outq", offset), baseband))
        if out == 0:
            raise MeasureError(f"z is exactly zero at {baseband:.9g} Hz")
        return out / drive

    # each harmonic against the fundamental interpolated in dB to its own bin
    fundamental = {offset: conversion(flo + offset, +offset) for offset in REFERENCES}
    first = REFERENCES[0]
    if not fundamental[first] > conversion(flo + first, -first):
        raise MeasureError("the fundamental lands on the image sideband (I and Q swapped?)")

    def reference(offset):
        return np.sqrt(fundamental[offset - 5e6] * fundamental[offset + 5e6])

    wanted = conversion(3 * flo - WANTED, +WANTED)
    image = conversion(3 * flo + IMAGE, -IMAGE)
    return {
        "fold3_wanted_db": db20(reference(WANTED) / wanted),
        "fold3_image_db": db20(reference(IMAGE) / image),
    }


def main():
    parser = cli.parser("Measure fold.txt from the mixer folding bench.")
    parser.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"),
                        help="analysis window [T0, T1) in s (default: the last 200 ns)")
    args = parser.parse_args()

    waves = Waveforms(cli.folder(args) / "fold.txt")
    waves.require("vp", "outi", "outq")
    span = waves.window(*args.window) if args.window else waves.last(WINDOW)
    cli.report(measure(waves, span, args.flo))


if __name__ == "__main__":
    cli.run(main)
