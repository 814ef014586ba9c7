#!/usr/bin/env python3
"""Runs too long for CI, recorded in doc/records/: make lo-margin, toggle, startup-full, chain-rc."""

import re
import resource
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
        # signoff's default 30 minutes ran out at 83e9459
        "minutes": 120,
    },
    # Both settings, en low for 0.2, 1 and 3 us, then bw_sel 0 to 1, with the clock
    # running. The two settings run side by side: the whole bench is 26.9 us of transient with
    # the clock running, an estimated two hours or more in one run.
    "toggle": {
        "deck": "benches/toggle.sp",
        "parts": [("1 MHz setting", "tt", [(r"foreach bw 0 1", "foreach bw 1")],
                   "python3 benches/measure/toggle.py --flo 915e6 --runs bw1"),
                  ("5 MHz setting", "tt", [(r"foreach bw 0 1", "foreach bw 0")],
                   "python3 benches/measure/toggle.py --flo 915e6 --runs bw0")],
        "what": "toggle bench: in each channel setting en low for 0.2, 1 and 3 us from 0.5, 3.2 and 6.7 us, "
                "then in the 5 MHz setting bw_sel high at 12.2 us, at tt",
        "minutes": 300,
    },
    # chain_915 on the core extracted with resistance, which CI leaves out for its run time
    "chain-rc": {
        "bench": "chain_915",
        "config_edit": [(r'netlist = "build/extracted/mixer_core_joined.spice"',
                         'layout = "build/layout/mixer_core.gds"\nparasitics = "rc"'),
                        (r'(name = "chain_915"\n[^\[]*?minutes = )35\b', r"\g<1>240")],
        "parts": [("tt", "tt", [], None), ("ss_hot", "ss_hot", [], None)],
        "extraction": "resistance and capacitance",
        "what": "chain_915 bench at tt and ss_hot",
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


def edited(text, edits, source):
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            sys.exit(f"record.py: {source} has {count} places matching {pattern!r}")
    return text


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        sys.exit(f"usage: record.py {'|'.join(RUNS)}")
    name = sys.argv[1]
    run = RUNS[name]
    revision = commit()
    BUILD.mkdir(parents=True, exist_ok=True)
    RECORDS.mkdir(parents=True, exist_ok=True)
    stem = name.replace("-", "_")

    # one configuration holds every part's bench; a part with no deck edit runs the bench itself
    config_text = edited((ROOT / "signoff" / "rio_fourpath.toml").read_text(), run.get("config_edit", []),
                         "signoff/rio_fourpath.toml")
    parts = run.get("parts", [(None, run.get("corner"), run.get("edit", []), run.get("post"))])
    benches, copies = [], []
    for index, (_, _, edits, post) in enumerate(parts):
        if "bench" in run:
            benches.append(run["bench"])
            continue
        bench = f"record_{stem}_{index}"
        copy = ROOT / "benches" / f"{bench}.sp"
        copy.write_text(edited((ROOT / run["deck"]).read_text(), edits, run["deck"]))
        copies.append(copy)
        benches.append(bench)
        config_text += (f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\npost = "{post}"\n'
                        + (f'minutes = {run["minutes"]}\n' if "minutes" in run else ""))
    config = BUILD / f"{stem}.toml"
    config.write_text(config_text)

    def simulate(index):
        corner = parts[index][1]
        started = time.monotonic()
        done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), benches[index], "--corner", corner,
                               "--out", str((BUILD / f"{stem}_{index}").relative_to(ROOT))],
                              cwd=ROOT, capture_output=True, text=True)
        return done.returncode, (done.stdout + done.stderr).strip(), (time.monotonic() - started) / 60

    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            finished = list(pool.map(simulate, range(len(parts))))
    finally:
        for copy in copies:
            copy.unlink()
    wall = (time.monotonic() - started) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60

    # signoff sim extracts the core itself only where the record asks for resistance; the
    # capacitance-only netlist with its fingers joined comes from make core-netlist
    extraction = run.get("extraction", "capacitance only, each transistor's fingers joined by make core-netlist")
    extracted_here = "extraction" in run
    text = [f"# Record: {name}\n\nGenerated by `make {name}` (benches/record.py); do not edit.\n"
            f"Run: `signoff sim` of the {run['what']}, with the mixer core extracted ({extraction}) and the "
            f"other blocks as schematics, at commit {revision}.\n"
            f"Run time: {wall:.1f} minutes, {cpu:.1f} CPU-minutes"
            + (" with the extraction of the core" if extracted_here else "")
            + (f", {len(parts)} runs side by side" if len(parts) > 1 else "") + ".\n"]
    for (label, corner, _, _), (status, output, minutes) in zip(parts, finished):
        print(output)
        if label is not None:
            text.append(f"\n## {label}\n\n")
        text.append(f"Exit status: {status}. Run time: {minutes:.1f} minutes at {corner}.\n\n```\n{output}\n```\n")
    (RECORDS / f"{name}.md").write_text("".join(text))
    sys.exit(max(status for status, _, _ in finished))


if __name__ == "__main__":
    main()
