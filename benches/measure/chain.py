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
# 2.5 MHz times the bank ratio (15 + 91)/15, rounded to whole cycles in 400 ns: the
# 5 MHz setting's gain here is what the 1 MHz setting's should be at 2.5 MHz
FAR = 17.5e6


def measure(waves, span, flo, rs, vdd, inband=None):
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

    # wanted over image sideband of I + jQ at a baseband offset
    def sideband_db(offset, label):
        out_i, out_q = tone("outi", offset), tone("outq", offset)
        image = abs(sideband(out_i, out_q, -1))
        if image == 0:
            raise MeasureError(f"{label} image sideband is exactly zero")
        return db20(abs(sideband(out_i, out_q, +1)) / image)

    def gain(freq):
        return db20(abs(tone("outi", freq - flo)) / (abs(tone("emf", freq)) / 2))

    margin = (waves.column("va", span) - waves.column("vs", span)
              - waves.column("vdsat", span))

    figures = {
        "s11_db": db20(gamma(wanted)),
        "s11_oob_db": db20(gamma(blocker)),
        "cg_db": gain(wanted),
        "cg_far_db": gain(flo + FAR),
        "sideband_db": sideband_db(BASEBAND, "the"),
        "rej_db": db20(transfer(wanted) / transfer(blocker)),
        "centre_db": db20(transfer(flo + 5e6) / transfer(flo - 5e6)),
        "power_mw": np.mean(waves.column("ivdd", span)) * vdd * 1e3,
        "m1_ma": np.mean(waves.column("il", span)) * 1e3,
        "va_margin_v": np.min(margin),
        "bb_margin_v": np.min(waves.column("bbmargin", span)),
    }

    # the 1 MHz channel's own tone
    if inband is not None:
        figures["sideband_inband_db"] = sideband_db(inband, "the in-band tone's")
        figures["cg_inband_db"] = gain(flo + inband)
    return figures


def main():
    parser = cli.parser("Measure chain.txt from the receive chain bench.")
    parser.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"),
                        help="analysis window [T0, T1) in s (default: the last 400 ns)")
    parser.add_argument("--length", type=float, default=WINDOW,
                        help="length of the window that ends the run, s (default 400 ns)")
    parser.add_argument("--inband", type=float,
                        help="offset of an in-band tone for sideband_inband_db and cg_inband_db, Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    args = parser.parse_args()

    vdd = cli.supply(args)
    waves = Waveforms(cli.folder(args) / "chain.txt")
    waves.require("emf", "vport", "vp", "outi", "outq", "ivdd", "il", "va", "vs", "vdsat", "bbmargin")
    span = waves.window(*args.window) if args.window else waves.last(args.length)
    cli.report(measure(waves, span, args.flo, args.rs, vdd, args.inband))


if __name__ == "__main__":
    cli.run(main)
