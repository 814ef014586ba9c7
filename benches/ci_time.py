#!/usr/bin/env python3
"""Writes doc/ci_time.md, the simulation minutes of a whole sign-off by configuration, bench and
corner, fault reruns included: make ci-time."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from results import entries_of, require_commit

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")
# signoff's own limit for a bench that sets no minutes
DEFAULT_MINUTES = 30
BUDGET_MINUTES = 200
RUN_LIMIT_MINUTES = 20
LIMIT_RATIO = 3


def run_span(folder):
    """(start, end) of one run in seconds: from its deck being written to its last file. Each
    run is one ngspice thread, so with no more runs than cores its length is its CPU time."""
    files = [path for path in folder.iterdir() if path.is_file()]
    if not files:
        raise ValueError(f"{folder} holds no files")
    times = [path.stat().st_mtime for path in files]
    return min(times), max(times)


def spec_folders(top):
    """[(stage, spec folder)] of one configuration's run: its own runs, then each fault's."""
    found = [("clean", top / "spec")] if (top / "spec").is_dir() else []
    faults = top / "faults"
    if faults.is_dir():
        found += [(f"fault {folder.name}", folder / "run" / "spec")
                  for folder in sorted(faults.iterdir()) if (folder / "run" / "spec").is_dir()]
    return found


def collect(spec):
    """{bench: {where: [(start, end), ...]}}, samples grouped under their corner."""
    if not spec.is_dir():
        sys.exit(f"ci_time.py: {spec} is missing; run the whole sign-off first")
    found = defaultdict(lambda: defaultdict(list))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = SAMPLE.match(run.name)
            where = f"{match['corner']}, samples" if match else run.name
            try:
                found[bench.name][where].append(run_span(run))
            except ValueError as error:
                sys.exit(f"ci_time.py: {error}")
    if not found:
        sys.exit(f"ci_time.py: {spec} holds no runs")
    return found


def limits_of(config):
    """{bench: time limit in minutes} of a configuration."""
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in entries_of(config, "bench")}


def minutes(span):
    return (span[1] - span[0]) / 60


def table(stages):
    """stages: [(configuration, stage, {bench: limit}, collected)]. Returns the table's text, the
    total CPU-minutes, the longest run (minutes, label) and the smallest limit ratio (ratio, label)."""
    lines = ["| Configuration | Stage | Bench | Corner | Runs | Longest run (min) | CPU-minutes | Time limit (min) "
             "| Limit over longest |", "|---|---|---|---|---|---|---|---|---|"]
    total, runs = 0.0, 0
    longest, tightest = (0.0, ""), (float("inf"), "")
    for config, stage, limits, found in stages:
        for bench, corners in found.items():
            if bench not in limits:
                sys.exit(f"ci_time.py: {config} has no bench {bench}")
            for where, spans in corners.items():
                each = [minutes(span) for span in spans]
                label = f"{bench} at {where} ({config}, {stage})"
                total += sum(each)
                runs += len(each)
                if max(each) > longest[0]:
                    longest = (max(each), label)
                ratio = limits[bench] / max(each) if max(each) > 0 else float("inf")
                if ratio < tightest[0]:
                    tightest = (ratio, label)
                ratio_text = f"{ratio:.1f}" if ratio != float("inf") else "-"
                lines.append(f"| {config} | {stage} | {bench} | {where} | {len(each)} | {max(each):.1f} | "
                             f"{sum(each):.1f} | {limits[bench]} | {ratio_text} |")
    lines.append(f"| all | | | | {runs} | {longest[0]:.1f} | {total:.1f} | | {tightest[0]:.1f} |")
    return "\n".join(lines), total, longest, tightest


def last_to_end(found):
    """(label, minutes from the first run's start to the last run's end) of one stage."""
    spans = [(span, f"{bench} at {where}") for bench, corners in found.items()
             for where, each in corners.items() for span in each]
    first = min(span[0] for span, _ in spans)
    span, label = max(spans, key=lambda item: item[0][1])
    return label, (span[1] - first) / 60, minutes(span)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff",
                        help="the folder that holds each configuration's run folder")
    parser.add_argument("--config", type=Path, nargs="+",
                        default=[ROOT / "signoff/rio_fourpath.toml", ROOT / "signoff/mixer_core.toml"])
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--run", required=True, help="what made the run, e.g. '.ci/run on a clean clone'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ci_time.md")
    args = parser.parse_args()

    require_commit(args.commit)
    stages, endings = [], []
    for config in args.config:
        name = config.stem
        folders = spec_folders(args.signoff / name)
        if not folders or folders[0][0] != "clean":
            sys.exit(f"ci_time.py: {args.signoff / name} holds no whole run")
        limits = limits_of(config)
        spans = []
        for stage, folder in folders:
            found = collect(folder)
            stages.append((name, stage, limits, found))
            spans += [span for corners in found.values() for each in corners.values() for span in each]
            if stage == "clean":
                clean = found
        whole = (max(end for _, end in spans) - min(start for start, _ in spans)) / 60
        endings.append((name, *last_to_end(clean), whole))
    text, total, longest, tightest = table(stages)

    verdicts = [f"{total:.0f} CPU-minutes against the budget of {BUDGET_MINUTES}, "
                f"{'within' if total <= BUDGET_MINUTES else 'over'} it",
                f"the longest run {longest[0]:.1f} minutes ({longest[1]}) against {RUN_LIMIT_MINUTES}, "
                f"{'within' if longest[0] <= RUN_LIMIT_MINUTES else 'over'} it",
                f"the tightest time limit {tightest[0]:.1f} times its longest run ({tightest[1]}) against "
                f"at least {LIMIT_RATIO}, {'met' if tightest[0] >= LIMIT_RATIO else 'missed'}"]
    ends = " ".join(f"In {name}, the run that ends the whole is {label}, {length:.1f} minutes long, which ends "
                    f"{after:.1f} minutes after the first run started; with the fault stages the runs span "
                    f"{whole:.1f} minutes." for name, label, after, length, whole in endings)
    args.out.write_text(
        f"# Simulation time in CI\n\nGenerated by `make ci-time` (benches/ci_time.py) from the run folders of "
        f"`signoff run` on {', '.join(config.name for config in args.config)} at commit {args.commit} "
        f"({args.run}); do not edit.\n"
        "Each run is one ngspice thread, timed from its deck to its last file, so the minutes of a run "
        "are its CPU-minutes when no more runs than cores go at once. A fault stage is the sign-off's "
        "rerun of one row in a copy of the project with the fault planted. The time limit is the "
        f"bench's own minutes in its configuration, or signoff's {DEFAULT_MINUTES}.\n\n{text}\n\n"
        f"In all, {'; '.join(verdicts)}. {ends}\n")


if __name__ == "__main__":
    main()
