#!/usr/bin/env python3
"""Runs too long for CI, recorded in doc/records/: make lo-margin, toggle, startup-full, chain-rc."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"

RUNS = {
    # lo with clk2x at 2.2 GHz (LO 1.1 GHz) at ss_hot: the divider's margin
    "lo-margin": {
        "deck": "benches/lo.sp",
        "edit": [(r"sin\(0 0\.632 1\.83e9\)", "sin(0 0.632 2.2e9)")],
        "post": "python3 benches/measure/lo.py --flo 1.1e9 @lo_states.txt",
        "corner": "ss_hot",
        "what": "lo bench with clk2x at 2.2 GHz instead of 1.83 GHz, at ss_hot",
    },
    # the start-up bench with 4.1 us transients and no early end, as it was before CI shortened it
    "startup-full": {
        "deck": "benches/startup.sp",
        "edit": [(r"tran 50p 2\.8u ", "tran 50p 4.1u "), (r"let check = 1\.8u", "let check = 4.2u"),
                 (r"if last > 2\.79u", "if last > 4.09u")],
        "post": "python3 benches/measure/startup.py --flo 915e6",
        "corner": "ss_hot",
        "what": "startup bench with 4.1 us transients instead of 2.8 us, at ss_hot, the slowest corner to settle",
    },
    # en off and on, then bw_sel 0 to 1, with the clock running
    "toggle": {
        "deck": "benches/toggle.sp",
        "edit": [],
        "post": "python3 benches/measure/toggle.py --flo 915e6",
        "corner": "tt",
        "what": "toggle bench: en low at 2.5 us and high at 3.5 us, bw_sel high at 6 us, at tt",
        # the run on the extracted core had not finished after the default 30 minutes
        "minutes": 120,
    },
    # chain_915 on the core extracted with resistance, which CI leaves out for its run time
    "chain-rc": {
        "bench": "chain_915",
        "config_edit": [(r'parasitics = "c"', 'parasitics = "rc"'),
                        (r'(name = "chain_915"\n[^\[]*?minutes = )35\b', r"\g<1>240")],
        "corners": ["tt", "ss_hot"],
        "extraction": "resistance and capacitance",
        "what": "chain_915 bench",
    },
}


def commit():
    """The commit that a record stands for; refuses a tree whose circuits or benches differ from it."""
    # the deck copies of records running beside this one are ignored by git
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    if changed:
        sys.exit(f"record.py: cells/, benches/ or signoff/ differ from the last commit:\n{changed}")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        sys.exit(f"usage: record.py {'|'.join(RUNS)}")
    name = sys.argv[1]
    run = RUNS[name]
    revision = commit()
    BUILD.mkdir(parents=True, exist_ok=True)
    RECORDS.mkdir(parents=True, exist_ok=True)

    config_text = (ROOT / "signoff" / "rio_fourpath.toml").read_text()
    for pattern, replacement in run.get("config_edit", []):
        config_text, count = re.subn(pattern, replacement, config_text)
        if count != 1:
            sys.exit(f"record.py: signoff/rio_fourpath.toml has {count} places matching {pattern!r}")
    bench, copy = run.get("bench"), None
    if bench is None:
        bench = "record_" + name.replace("-", "_")
        deck = (ROOT / run["deck"]).read_text()
        for pattern, replacement in run["edit"]:
            deck, count = re.subn(pattern, replacement, deck)
            if count != 1:
                sys.exit(f"record.py: {run['deck']} has {count} lines matching {pattern!r}")
        copy = ROOT / "benches" / f"{bench}.sp"
        copy.write_text(deck)
        config_text += (f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\npost = "{run["post"]}"\n'
                        + (f'minutes = {run["minutes"]}\n' if "minutes" in run else ""))
    config = BUILD / f"{name.replace('-', '_')}.toml"
    config.write_text(config_text)
    corners = run.get("corners", [run.get("corner")])

    def simulate(corner):
        start = time.monotonic()
        done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                               "--out", str((BUILD / f"{name}.{corner}").relative_to(ROOT))],
                              cwd=ROOT, capture_output=True, text=True)
        return done.returncode, (done.stdout + done.stderr).strip(), (time.monotonic() - start) / 60

    try:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            finished = list(pool.map(simulate, corners))
    finally:
        if copy is not None:
            copy.unlink()
    extraction = run.get("extraction", "capacitance only")
    parts = [f"# Record: {name}\n\nGenerated by `make {name}` (benches/record.py); do not edit.\n"
             f"Run: `signoff sim` of the {run['what']}, with the mixer core extracted ({extraction}) and the "
             f"other blocks as schematics, at commit {revision}.\n"]
    for corner, (status, output, minutes) in zip(corners, finished):
        print(output)
        if len(corners) > 1:
            parts.append(f"\n## {corner}\n")
        parts.append(f"\nExit status: {status}. Run time: {minutes:.1f} minutes, extraction included"
                     + (f", beside {len(corners) - 1} more run(s) of this record" if len(corners) > 1 else "")
                     + f".\n\n```\n{output}\n```\n")
    (RECORDS / f"{name}.md").write_text("".join(parts))
    sys.exit(max(status for status, _, _ in finished))


if __name__ == "__main__":
    main()
