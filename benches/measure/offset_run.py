#!/usr/bin/env python3
"""Output DC offset and bank levels with the LO running, from offset_run.txt."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cli
from measure.waveform import MeasureError, Waveforms

BANKS = ("bb0", "bb1", "bb2", "bb3")
# averaging window, in LO periods
PERIODS = 5
# Largest move of an output from the window before to the last one. The outputs
# settle with the banks' 19 ns, so what is left is about three times the move
# over 5 periods, at most 0.15 mV.
SETTLE_MV = 0.05
# The same for a bank. The banks' common level relaxes through their resistors
# (about 0.5 us) from a start within 0.3 mV, so it moves slowly but is not final.
BANK_SETTLE_MV = 0.2


def levels(waves, span):
    """Mean outputs and bank levels over span, in mV."""
    vcm = waves.column("vcm", span)
    result = {
        "offset_i_mv": 1e3 * np.mean(waves.column("outi", span)),
        "offset_q_mv": 1e3 * np.mean(waves.column("outq", span)),
    }
    for number, bank in enumerate(BANKS):
        result[f"bank{number}_mv"] = 1e3 * np.mean(waves.column(bank, span) - vcm)
    return result


def measure(waves, flo, periods=PERIODS, settle_mv=SETTLE_MV, bank_settle_mv=BANK_SETTLE_MV):
    window = periods / flo
    last = waves.last(window)
    end = waves.end + waves.step
    before = waves.window(end - 2 * window, end - window)
    final = levels(waves, last)
    earlier = levels(waves, before)
    limits = {name: bank_settle_mv if name.startswith("bank") else settle_mv for name in final}
    moving = {name: final[name] - earlier[name] for name in final
              if not abs(final[name] - earlier[name]) <= limits[name]}
    if moving:
        text = ", ".join(f"{name} by {move:+.3f} mV" for name, move in moving.items())
        raise MeasureError(f"{waves.path}: not settled, over the last {periods} LO periods {text}")

    figures = dict(final)
    figures["offset_mv"] = max(abs(final["offset_i_mv"]), abs(final["offset_q_mv"]))
    figures["bank_mv"] = max(abs(final[f"bank{number}_mv"]) for number in range(len(BANKS)))
    return figures


def main():
    parser = cli.parser("Measure offset_run.txt from the running-LO offset bench.")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"averaging window in LO periods (default {PERIODS})")
    parser.add_argument("--settle", type=float, default=SETTLE_MV,
                        help=f"largest move of an output between the last two windows, mV "
                             f"(default {SETTLE_MV})")
    parser.add_argument("--bank-settle", type=float, default=BANK_SETTLE_MV,
                        help=f"the same for a bank, mV (default {BANK_SETTLE_MV})")
    args = parser.parse_args()
    if args.periods < 1:
        raise MeasureError("--periods must be at least 1")

    waves = Waveforms(cli.folder(args) / "offset_run.txt")
    waves.require("outi", "outq", "vcm", *BANKS)
    cli.report(measure(waves, args.flo, args.periods, args.settle, args.bank_settle))


if __name__ == "__main__":
    cli.run(main)
