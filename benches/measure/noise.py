#!/usr/bin/env python3
"""Spot DSB noise figure estimate at 1 MHz, composed from .noise of the blocks.

ngspice has no periodic noise analysis, so the mixer's folding is added by hand. The
LNA's output noise at fLO, 3fLO and 5fLO converts to baseband with weights 1, 1/9 and
1/25; the switches add 4kT*Ron at P with the same weights; the baseband noise at the I
banks (the amplifier's input noise, the centring transconductors and the bank
resistors) is referred back to node A through the mixer's conversion 2*sinc(pi/4),
and is halved because the noise at A arrives from both sidebands.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import blocks, cli
from measure.waveform import MeasureError

BOLTZMANN = 1.380649e-23
HARMONICS = (1, 3, 5)
MIXER_GAIN = 2 * math.sin(math.pi / 4) / (math.pi / 4)


def compose(lna_total, lna_source, ron, bbamp, kelvin):
    """Noise factor from densities in V/sqrt(Hz): lna_total and lna_source map each harmonic
    to the LNA's output noise at node A (all of it, and the source's part); ron is the
    switch resistance and bbamp the differential noise at the I banks from everything on
    the baseband side (the amplifier's input noise, the centring transconductors and the
    bank resistors)."""
    weights = {harmonic: 1.0 / harmonic**2 for harmonic in HARMONICS}
    if set(lna_total) != set(weights) or set(lna_source) != set(weights):
        raise MeasureError(f"the LNA noise needs harmonics {HARMONICS}")
    source = sum(weights[k] * lna_source[k] ** 2 for k in HARMONICS)
    if not source > 0:
        raise MeasureError("the source contributes no noise at node A")
    total = sum(weights[k] * lna_total[k] ** 2 for k in HARMONICS)
    total += 4 * BOLTZMANN * kelvin * ron * sum(weights.values())
    total += bbamp**2 / (2 * MIXER_GAIN**2)
    return total / source


def figures_of(text, names):
    found = {name: blocks.printed(text, name) for name in names}
    for name, value in found.items():
        if value < 0:
            raise MeasureError(f"{name} = {value} is not a noise density or resistance")
    return found


def simulate(deck, folder, flo):
    """Run one of the noise decks with the run's header and cells, and return its output."""
    return blocks.run_block(deck, folder, lambda text: text.replace("let flo = 915e6", f"let flo = {flo:.10g}"))


def main():
    parser = argparse.ArgumentParser(description="Spot DSB noise figure estimate from .noise of the blocks.")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency, Hz")
    args = parser.parse_args()
    folder = blocks.run_folder("noise", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"))

    names = [f"s_{part}_{k}" for part in ("total", "source") for k in HARMONICS]
    lna = figures_of(simulate("noise_lna.sp", folder, args.flo), names)
    ron = figures_of(simulate("noise_switch.sp", folder, args.flo), ["ron"])["ron"]
    bbamp = figures_of(simulate("noise_bbamp.sp", folder, args.flo), ["s_bbamp"])["s_bbamp"]
    centre = figures_of(simulate("noise_centre.sp", folder, args.flo), ["s_centre"])["s_centre"]
    baseband = math.hypot(bbamp, centre)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    total = {k: lna[f"s_total_{k}"] for k in HARMONICS}
    source = {k: lna[f"s_source_{k}"] for k in HARMONICS}
    factor = compose(total, source, ron, baseband, kelvin)
    lna_only = compose(total, source, 0.0, 0.0, kelvin)
    cli.report({
        "nf_dsb_db": 10 * math.log10(factor),
        "nf_lna_db": 10 * math.log10(lna_only),
        "ron_ohm": ron,
        "bbamp_nv": bbamp * 1e9,
        "centre_nv": centre * 1e9,
    })


if __name__ == "__main__":
    cli.run(main)
