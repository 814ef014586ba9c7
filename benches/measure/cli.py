"""Arguments, output and error handling shared by the post scripts."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError


def parser(description):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--flo", type=float, required=True, help="LO frequency, Hz")
    result.add_argument("--dir", help="folder of the waveform files when SIGNOFF_DIR is unset")
    result.add_argument("--vdd", type=float, help="supply, V, when SIGNOFF_VDD is unset")
    return result


def folder(args):
    value = os.environ.get("SIGNOFF_DIR") or args.dir
    if not value:
        raise MeasureError("no waveform folder: set SIGNOFF_DIR or pass --dir")
    return Path(value)


def supply(args):
    value = os.environ.get("SIGNOFF_VDD")
    if value:
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD={value!r} is not a number") from None
    else:
        value = args.vdd
    if value is None or not value > 0:
        raise MeasureError("no supply: set SIGNOFF_VDD or pass --vdd")
    return value


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        text = np.format_float_positional(
            float(value), precision=6, unique=False, fractional=False, trim="-")
        print(f"{name} = {text}")


def run(main):
    """Run main(), turning a measurement error into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)
