#!/usr/bin/env python3
"""Third-harmonic folding of the mixer, driven stiffly at P, from fold.txt."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.dft import db20, phasor, sideband
from measure.waveform import MeasureError, Waveforms

WINDOW = 400e-9


def measure(waves, span, flo):
    start = waves.times(span)[0]

    def tone(name, freq):
        return phasor(waves.column(name, span), start, waves.step, freq)

    # |z at baseband| per volt at P, sign picks the sideband
    def conversion(freq, baseband):
        drive = abs(tone("vp", freq))
        if drive == 0:
            raise MeasureError(f"vp holds no tone at {freq:.9g} Hz")
        offset = abs(baseband)
        out = sideband(tone("outi", offset), tone("outq", offset), baseband)
        return abs(out) / drive

    fundamental = conversion(flo + 2.5e6, +2.5e6)
    wanted = conversion(3 * flo - 5e6, +5e6)
    image = conversion(3 * flo + 7.5e6, -7.5e6)
    if wanted == 0 or image == 0:
        raise MeasureError("a third-harmonic conversion is exactly zero")
    return {
        "fold3_wanted_db": db20(fundamental / wanted),
        "fold3_image_db": db20(fundamental / image),
    }


def main():
    parser = cli.parser("Measure fold.txt from the mixer folding bench.")
    parser.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"),
                        help="analysis window [T0, T1) in s (default: the last 400 ns)")
    args = parser.parse_args()

    waves = Waveforms(cli.folder(args) / "fold.txt")
    waves.require("vp", "outi", "outq")
    span = waves.window(*args.window) if args.window else waves.last(WINDOW)
    cli.report(measure(waves, span, args.flo))


if __name__ == "__main__":
    cli.run(main)
