"""Block decks run by a command bench through the run's header and cells."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"


def run_block(deck, folder, prepare=None):
    """Writes benches/deck into folder with the run's header and cells, edited by prepare, runs
    it in ngspice and returns its output; a failed run raises."""
    text = (BENCHES / deck).read_text()
    text = text.replace(".include header.spice", f'.include "{os.environ["SIGNOFF_HEADER"]}"')
    text = text.replace(".include cells.spice", f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    text = text.replace(".include ../cells/", f".include {ROOT}/cells/")
    if prepare:
        text = prepare(text)
    path = folder / deck
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{path.stem}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise MeasureError(f"{deck} failed in ngspice; see {path.stem}.log")
    return done.stdout


def printed(text, name):
    """The one finite number that a deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"a block deck printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[0]} is not finite")
    return value


def run_folder(bench, names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The run folder of a command bench, once the sign-off's variables that it needs are set."""
    for name in names:
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run this through the {bench} bench")
    return Path(os.environ["SIGNOFF_DIR"])
