#!/usr/bin/env python3
"""Loop gain and vector margin of the LNA from the double-injection runs of lna_loop."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.waveform import MeasureError

STATES = ("on", "off")


def read_ac(path):
    """Complex vectors of an ngspice wrdata file from an AC run, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if len(header) < 3 or len(header) % 2 == 0:
        raise MeasureError(f"{path}: header {header!r} is not a frequency and real, imaginary pairs")
    names = [name.lower() for name in header[1::2]]
    if names != [name.lower() for name in header[2::2]]:
        raise MeasureError(f"{path}: header {header!r} does not pair each name with itself")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} fields, header names {len(header)}")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if (np.diff(frequency) <= 0).any():
        raise MeasureError(f"{path}: frequency does not increase")
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


def loop_gain(vg, vfb, ivinj):
    """Middlebrook's combination of the voltage and current return ratios.

    vg and vfb are the two sides of the break with the voltage injected; ivinj is the
    current that flows from the gate side into the divider side with 1 A injected at the gate.
    """
    voltage_ratio = -vfb / vg
    current_ratio = ivinj / (1.0 - ivinj)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def measure(folder, states=STATES):
    figures = {}
    for state in states:
        frequency, voltages = read_ac(folder / f"loop_{state}_v.txt")
        frequency_i, currents = read_ac(folder / f"loop_{state}_i.txt")
        if not np.array_equal(frequency, frequency_i):
            raise MeasureError(f"loop_{state}: the two runs have different frequencies")
        for name, vectors in (("vg", voltages), ("vfb", voltages), ("ivinj", currents)):
            if name not in vectors:
                raise MeasureError(f"loop_{state}: no vector {name}")
        gain = loop_gain(voltages["vg"], voltages["vfb"], currents["ivinj"])
        figures[f"vector_margin_{state}"] = float(np.min(np.abs(1.0 + gain)))
        figures[f"loop_gain_peak_{state}_db"] = float(20 * np.log10(np.max(np.abs(gain))))
    figures["vector_margin"] = min(figures[f"vector_margin_{state}"] for state in states)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Vector margin from the loop_STATE_v.txt and loop_STATE_i.txt files.")
    parser.add_argument("--dir", help="folder of the AC files when SIGNOFF_DIR is unset")
    parser.add_argument("--states", nargs="+", default=list(STATES), help="states of the loop (default: on off)")
    args = parser.parse_args()
    cli.report(measure(cli.folder(args), args.states))


if __name__ == "__main__":
    cli.run(main)
