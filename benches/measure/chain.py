#!/usr/bin/env python3
"""Figures of the whole receive chain from chain.txt."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.dft import db20, phasor, sideband
from measure.waveform import MeasureError, Waveforms

WINDOW = 400e-9
BASEBAND = 2.5e6


def measure(waves, span, flo, rs, vdd):
    start = waves.times(span)[0]

    def tone(name, freq):
        return phasor(waves.column(name, span), start, waves.step, freq)

    wanted = flo + BASEBAND
    blocker = flo + 50e6

    # input match
    def gamma(freq):
        emf, port = tone("emf", freq), tone("vport", freq)
        current = (emf - port) / rs
        if abs(current) == 0:
            raise MeasureError(f"no port current at {freq:.9g} Hz")
        impedance = port / current
        return abs((impedance - rs) / (impedance + rs))

    # emf to mixer node P
    def transfer(freq):
        emf = tone("emf", freq)
        if abs(emf) == 0:
            raise MeasureError(f"emf holds no tone at {freq:.9g} Hz")
        return abs(tone("vp", freq)) / abs(emf)

    out_i = tone("outi", BASEBAND)
    out_q = tone("outq", BASEBAND)
    image = abs(sideband(out_i, out_q, -1))
    if image == 0:
        raise MeasureError("the image sideband is exactly zero")

    margin = (waves.column("va", span) - waves.column("vs", span)
              - waves.column("vdsat", span))

    return {
        "s11_db": db20(gamma(wanted)),
        "s11_oob_db": db20(gamma(blocker)),
        "cg_db": db20(abs(out_i) / (abs(tone("emf", wanted)) / 2)),
        "sideband_db": db20(abs(sideband(out_i, out_q, +1)) / image),
        "rej_db": db20(transfer(wanted) / transfer(blocker)),
        "centre_db": db20(transfer(flo + 5e6) / transfer(flo - 5e6)),
        "power_mw": np.mean(waves.column("ivdd", span)) * vdd * 1e3,
        "m1_ma": np.mean(waves.column("il", span)) * 1e3,
        "va_margin_v": np.min(margin),
        "bb_margin_v": np.min(waves.column("bbmargin", span)),
    }


def main():
    parser = cli.parser("Measure chain.txt from the receive chain bench.")
    parser.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"),
                        help="analysis window [T0, T1) in s (default: the last 400 ns)")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    args = parser.parse_args()

    vdd = cli.supply(args)
    waves = Waveforms(cli.folder(args) / "chain.txt")
    waves.require("emf", "vport", "vp", "outi", "outq", "ivdd", "il", "va", "vs", "vdsat", "bbmargin")
    span = waves.window(*args.window) if args.window else waves.last(WINDOW)
    cli.report(measure(waves, span, args.flo, args.rs, vdd))


if __name__ == "__main__":
    cli.run(main)
