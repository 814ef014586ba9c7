#!/usr/bin/env python3
"""Writes doc/datasheet.md from a whole sign-off run, the mixer core's report and the plots: make results."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plots
import results
from results import entries_of

TOP = ROOT / "cells" / "rio_fourpath.sp"
README = ROOT / "README.md"
CORE = "mixer_core"

# block, line of the model bench's command.log
BLOCK_POWER = [
    ("bias", "power_bias_mw"),
    ("lna", "power_lna_mw"),
    ("lo_gen", "power_lo_mw"),
    ("mixer_core", "power_core_mw"),
    ("bbamp", "power_bbamp_mw"),
]

SOURCE_TEXT = {
    "model": "from the model",
    "extracted core": "on transistors with the extracted mixer core",
    "schematic": "on the schematic",
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.IGNORECASE)


def fail(message):
    sys.exit(f"datasheet.py: {message}")


def run_path(path):
    """A run's file as named inside its clone: from its build folder on, wherever the clone was."""
    parts = Path(path).resolve().parts
    if "build" in parts:
        return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))
    return shown(path)


def shown(path):
    """A path as the datasheet names it: from the repository's top when inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------- configuration

def core_extraction(config):
    """The parasitics of the drawn mixer core, or None while the core is a schematic."""
    for cell in entries_of(config, "cell"):
        if cell.get("name") == CORE and cell.get("netlist"):
            # make core-netlist's netlist: signoff extract with capacitance only, fingers joined
            return "c, fingers joined"
        if cell.get("name") == CORE and cell.get("layout"):
            return cell.get("parasitics", "")
    return None


def deck_holds_core(path, title=True):
    """True when a deck, or a .inc file it includes, places the mixer core or the top level."""
    if not path.is_file():
        fail(f"{shown(path)} is missing")
    lines = path.read_text().splitlines()[1 if title else 0:]
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        code = re.split(r"\s[;$]", line)[0]
        if re.search(rf"\b{CORE}\b", code):
            return True
        include = INCLUDE.match(code)
        if include:
            target = (path.parent / include[1]).resolve()
            if target == TOP.resolve():
                return True
            if target.suffix == ".inc" and deck_holds_core(target, title=False):
                return True
    return False


def bench_holds_core(bench):
    if "deck" in bench:
        return deck_holds_core(ROOT / bench["deck"])
    return CORE in bench.get("cell", [])


def sources_of(config, rows):
    """{row: model, extracted core or schematic}, by the bench behind each row's figure."""
    benches = {bench["name"]: bench for bench in entries_of(config, "bench")}
    extracted = core_extraction(config) is not None
    sources = {}
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench == "model":
            sources[name] = "model"
        elif bench not in benches:
            fail(f"row {name}'s figure {row['figure']} names no bench of {shown(config)}")
        elif extracted and bench_holds_core(benches[bench]):
            sources[name] = "extracted core"
        else:
            sources[name] = "schematic"
    return sources


def lo_of(bench):
    """The LO frequencies, in Hz, that a bench's post script or command is given."""
    text = " ".join(str(bench.get(key, "")) for key in ("post", "command"))
    return [float(value) for value in re.findall(r"--flo\s+(\S+)", text)]


def limit_of(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " ".join([", ".join(parts) or "no limit", row.get("unit", "")]).strip()


# ---------------------------------------------------------------- README

def readme_parts(path=README):
    """(block diagram, ports table lines, {port: (direction, level, function)}) from the README."""
    text = path.read_text()
    diagram = re.search(r"^```\n(.*?)^```$", text, re.DOTALL | re.MULTILINE)
    if not diagram:
        fail(f"{shown(path)} holds no text block diagram")
    section = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", text, re.DOTALL | re.MULTILINE)
    if not section:
        fail(f"{shown(path)} has no Ports section")
    table = [line for line in section[1].splitlines() if line.startswith("|")]
    ports = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 4:
            fail(f"{shown(path)}: cannot read the port row {line!r}")
        for port in cells[0].split(","):
            ports[port.strip()] = tuple(cells[1:])
    if not ports:
        fail(f"{shown(path)}: the Ports section holds no table")
    return diagram[1].rstrip(), table, ports


def operating_range(config, ports):
    corners = entries_of(config, "corner")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    los = [lo for bench in entries_of(config, "bench") for lo in lo_of(bench)]
    if not corners or not los:
        fail(f"{shown(config)} has no corners or no bench given an LO")
    for port in ("clk2x", "ibias", "bw_sel", "out_ip"):
        if port not in ports:
            fail(f"the README's ports table has no {port}")
    load = re.search(r"\d[\d.]*\s*pF", ports["out_ip"][2])
    if not load:
        fail("the README's ports table gives no load for out_ip")
    return [
        ("Supply, vdd", f"{min(supplies):g} to {max(supplies):g} V"),
        ("Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"),
        ("LO", f"{min(los) / 1e6:g} to {max(los) / 1e6:g} MHz, from clk2x at "
               f"{2 * min(los) / 1e9:g} to {2 * max(los) / 1e9:g} GHz"),
        ("clk2x drive", ports["clk2x"][1]),
        ("ibias", ports["ibias"][1]),
        ("bw_sel", ports["bw_sel"][2]),
        ("Output load", f"{load[0]} on each output"),
    ]


# ---------------------------------------------------------------- run

def typical(values, name):
    found = [value for where, value, _ in values.get(name, []) if where == "tt"]
    if len(found) != 1:
        fail(f"row {name} has {len(found)} figures at tt in values.csv, not one")
    return found[0]


def spread(values, name, row, corners):
    """[(where, value)] of a row at every corner it is judged at; a missing corner fails."""
    found = {where: value for where, value, _ in values.get(name, []) if "sample" not in where}
    wanted = row.get("corners", corners)
    missing = [corner for corner in wanted if corner not in found]
    if missing:
        fail(f"row {name} has no figure at {', '.join(missing)} in values.csv")
    return [(corner, found[corner]) for corner in wanted]


def samples(values, name, row):
    found = [(where, value) for where, value, _ in values.get(name, []) if "sample" in where]
    if not found or len(found) != row.get("samples"):
        fail(f"row {name} has {len(found)} mismatch samples in values.csv, not {row.get('samples')}")
    return found


def worst(row, figures):
    if "max" in row and "min" not in row:
        return max(figures, key=lambda figure: figure[1])
    if "min" in row and "max" not in row:
        return min(figures, key=lambda figure: figure[1])
    fail(f"row {row['name']} has no one-sided limit to find its worst figure by")


def block_power(log):
    """{command.log line: mW} for every block; a missing log or line fails."""
    if not log.is_file():
        fail(f"{shown(log)} is missing; the model bench did not run at tt")
    printed = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match[1]] = match[2]
    powers = {}
    for _, key in BLOCK_POWER:
        if key not in printed:
            fail(f"{shown(log)} has no line {key} = ...")
        try:
            powers[key] = float(printed[key])
        except ValueError:
            fail(f"{shown(log)}: {key} {printed[key]!r} is not a number")
        if not math.isfinite(powers[key]) or powers[key] <= 0:
            fail(f"{shown(log)}: {key} = {powers[key]} is not a power")
    return powers


def core_area(report):
    """(mm2, verdict, layout hash) of the drawn mixer core from its sign-off report."""
    if report is None:
        fail("--core-report is not given; the area comes from the mixer core's sign-off report")
    if not report.is_file():
        fail(f"{shown(report)} is missing; run signoff run signoff/mixer_core.toml first")
    data = json.loads(report.read_text())
    area = data.get("figures", {}).get(f"{CORE}.area_um2")
    if not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        fail(f"{shown(report)} has no figure {CORE}.area_um2")
    layout = next((digest for path, digest in data.get("inputs", {}).items() if path.endswith(".gds")), "")
    return area / 1e6, data.get("verdict", "not given"), layout[:12]


# ---------------------------------------------------------------- sections

def performance(rows, values, judged, pending, sources):
    lines = ["| Row | Figure | Limit | tt | Worst (where) | Status | Source |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        about = row.get("about", "")
        found = [value for where, value, _ in values.get(name, []) if where == "tt"]
        at_typical = number(found[0]) if len(found) == 1 else ""
        verdict = judged.get(name)
        if verdict is None:
            limit, worst_text = limit_of(row), ""
            status = "pending" if name in pending else "not run"
        else:
            limit, worst_figure, unit, where, status = verdict
            limit = f"{limit} {unit}".strip()
            worst_text = f"{worst_figure} ({where})" if worst_figure else ""
            if name in pending:
                status += " (pending)"
        figure = about.replace("|", "\\|")
        lines.append(f"| {name} | {figure} | {limit} | {at_typical} | {worst_text} | {status} | {sources[name]} |")
    return "\n".join(lines)


def errors(config, rows, values, sources):
    benches = {bench["name"]: bench for bench in entries_of(config, "bench")}
    corners = [corner["name"] for corner in entries_of(config, "corner")]

    def lo_text(name):
        los = lo_of(benches[rows[name]["figure"].split(".")[0]])
        return f", LO {los[0] / 1e6:g} MHz" if len(los) == 1 else ""

    def unit(name):
        return rows[name].get("unit", "")

    lines = ["| Row | Figure | Value | Where | Source |", "|---|---|---|---|---|"]
    phase = samples(values, "iq_phase", rows["iq_phase"])
    where, value = worst(rows["iq_phase"], phase)
    lines.append(f"| iq_phase | I/Q phase error at the switch gates, worst of {len(phase)} mismatch samples | "
                 f"{number(value)} {unit('iq_phase')} | {where} | {sources['iq_phase']} |")
    for name in ("function_corners", "image_890"):
        figures = spread(values, name, rows[name], corners)
        where, value = worst(rows[name], figures)
        lines.append(f"| {name} | Wanted over image sideband{lo_text(name)}, worst of {len(figures)} corners | "
                     f"{number(value)} {unit(name)} | {where} | {sources[name]} |")
    gains = spread(values, "cg_915", rows["cg_915"], corners)
    least = min(gains, key=lambda figure: figure[1])
    greatest = max(gains, key=lambda figure: figure[1])
    for word, (where, value) in (("least", least), ("greatest", greatest)):
        lines.append(f"| cg_915 | Conversion gain{lo_text('cg_915')}, {word} of {len(gains)} corners | "
                     f"{number(value)} {unit('cg_915')} | {where} | {sources['cg_915']} |")
    lines.append(f"| cg_915 | Conversion gain spread across the corners | "
                 f"{number(greatest[1] - least[1])} {unit('cg_915')} | {greatest[0]} over {least[0]} | "
                 f"{sources['cg_915']} |")
    return "\n".join(lines)


# row, bandwidth setting, blocker offset
BLOCKER_ROWS = [
    ("blocker_p1db", "1 MHz", "10 MHz"),
    ("blocker_1m_50m", "1 MHz", "50 MHz"),
    ("blocker_5m_10m", "5 MHz", "10 MHz"),
    ("blocker_5m_50m", "5 MHz", "50 MHz"),
]


def blocker(config, rows, values, sources):
    corners = [corner["name"] for corner in entries_of(config, "corner")]
    s11 = typical(values, "s11_out_of_band_915")
    reflected = 10 ** (s11 / 10)
    lines = [
        "The blocker is rated in each bandwidth setting as its 1 dB desensitization point, the blocker power "
        "at which the gain of the setting's wanted tone (fLO+250 kHz in the 1 MHz setting, fLO+2.5 MHz in the "
        "5 MHz setting) has fallen by 1 dB. The specification's row is the 1 MHz setting at fLO+10 MHz. "
        "The 5 MHz setting passes a blocker at fLO+10 MHz to the baseband amplifiers with little loss, so "
        f"it tolerates {number(typical(values, 'blocker_p1db') - typical(values, 'blocker_5m_10m'))} dB less "
        "there at tt. "
        f"Out of band the input is not an open circuit: S11 at fLO+50 MHz reads {number(s11)} dB at tt "
        f"(row s11_out_of_band_915), so {reflected:.0%} of a blocker's power is reflected and the rest "
        "reaches the LNA.",
        "",
        "| Row | Setting | Blocker offset | tt (dBm) | Least (where) | Source |",
        "|---|---|---|---|---|---|",
    ]
    for name, setting, offset in BLOCKER_ROWS:
        where, value = min(spread(values, name, rows[name], corners), key=lambda figure: figure[1])
        lines.append(f"| {name} | {setting} | {offset} | {number(typical(values, name))} | "
                     f"{number(value)} ({where}) | {sources[name]} |")
    return "\n".join(lines)


def noise(rows, values, judged, sources):
    row = rows["nf"]
    verdict = judged.get("nf")
    limit = f"{verdict[0]} {verdict[2]}".strip() if verdict else limit_of(row)
    status = verdict[4] if verdict else "not judged"
    what = row.get("about", "").split(":")[0].strip()
    what = what[:1].lower() + what[1:]
    return ("The noise figure is an estimate composed from .noise analyses with four-phase folding, because "
            "ngspice has no periodic noise analysis. "
            f"The nf row ({what}) gives {number(typical(values, 'nf'))} {row.get('unit', '')} at tt "
            f"{SOURCE_TEXT[sources['nf']]}, against the specification's limit of {limit}. "
            f"The sign-off's status is '{status}'.")


def power(rows, values, sources, log):
    powers = block_power(log)
    total = typical(values, "power")
    bench = rows["power"]["figure"].split(".")[0]
    lines = [f"The block figures are those of the model bench's block simulations at tt, as it printed them in "
             f"spec/model/tt/command.log of the run. The whole IP's figure is the power row, from the {bench} "
             f"bench at tt {SOURCE_TEXT[sources['power']]}.", "",
             "| Block | Power at tt (mW) |", "|---|---|"]
    lines += [f"| {block} | {number(powers[key])} |" for block, key in BLOCK_POWER]
    lines.append(f"| Sum of the blocks | {number(sum(powers.values()))} |")
    lines.append(f"| Whole IP, power row | {number(total)} |")
    return "\n".join(lines)


def area(config, report):
    square_mm, verdict, layout = core_area(report)
    drawn = {cell["name"] for cell in entries_of(config, "cell") if cell.get("layout")}
    library = tomllib.loads(config.read_text()).get("library", {}).get("cells", [])
    undrawn = [cell for cell in library if cell not in drawn]
    text = (f"The drawn mixer core covers {number(square_mm)} mm2. The figure is {CORE}.area_um2 of the drawn "
            f"layout, from the report {run_path(report)} of `signoff run signoff/mixer_core.toml`, verdict {verdict}")
    text += f", on the layout whose SHA-256 begins {layout}." if layout else "."
    if undrawn:
        text += (f" The blocks {', '.join(undrawn[:-1])} and {undrawn[-1]} are not drawn yet, so no area is given "
                 "for the whole IP." if len(undrawn) > 1 else
                 f" The block {undrawn[0]} is not drawn yet, so no area is given for the whole IP.")
    return text


def pictures(folder, records, out):
    """The plots with their captions; a missing picture or record fails."""
    found = plots.read_records(records)
    named = {}
    for record, (comments, _) in found.items():
        first = comments[0].removesuffix("; do not edit.").rstrip(".")
        named[record] = first[:1].lower() + first[1:] if first[1:2].islower() else first
    entries = [(png, f"{what}. From the {kind}, drawn by benches/plots.py from {shown(records / record)} "
                     f"({named[record]}).")
               for png, record, kind, what in plots.FIGURES]
    entries.append((f"{CORE}_layout.png", "The drawn mixer core, a layout and not a simulation, pictured by "
                                          "layout/plot.py (`make layout-png`) from build/layout/mixer_core.gds."))
    lines = []
    for png, caption in entries:
        path = folder / png
        if not path.is_file() or not path.read_bytes().startswith(b"\x89PNG"):
            fail(f"{shown(path)} is missing or not a PNG; run make plots (or make layout-png) first")
        lines += [f"![{png}]({os.path.relpath(path, out.parent)})", "", f"*{caption}*", ""]
    return "\n".join(lines).rstrip()


# ---------------------------------------------------------------- document

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a whole signoff run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--run", required=True, help="what made the values, e.g. '.ci/run on a clean clone'")
    parser.add_argument("--core-report", type=Path, help="report.json of signoff run signoff/mixer_core.toml")
    parser.add_argument("--config", type=Path, default=results.CONFIG)
    parser.add_argument("--plots", type=Path, default=ROOT / "doc", help="folder of the PNG plots")
    parser.add_argument("--records", type=Path, default=plots.RECORDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)

    results.require_commit(args.commit)
    rows = results.rows_of(args.config)
    values = results.read_values(args.values)
    spec = args.values.parent
    judged = results.verdicts(rows, results.read_table(spec / "table.md"))
    unknown = sorted(set(values) - set(rows))
    if unknown:
        fail(f"{args.values} has rows that the configuration lacks: {unknown}")
    sources = sources_of(args.config, rows)
    diagram, ports_table, ports = readme_parts()
    extraction = core_extraction(args.config)
    parasitics = {"c": "capacitance only",
                  "c, fingers joined": "capacitance only, each transistor's fingers joined into one device"
                  }.get(extraction, f"parasitics '{extraction}'")
    run = f"`signoff run {shown(args.config)}` at commit {args.commit} ({args.run})"

    sections = [
        "# rio-fourpath datasheet",
        f"Generated by `make results` (benches/datasheet.py) from {run}; do not edit.",
        "rio-fourpath is a receive front end for the 900 MHz band in SKY130, built to tolerate blockers "
        "outside its channel. "
        "A common-gate LNA with capacitive feedback drives a four-phase passive mixer. Seen through the "
        "switches, the mixer's baseband capacitors make a bandpass impedance that follows the LO, so the "
        "input is matched to 50 ohm in band and falls towards the LNA's 1/gm out of band, where part of a "
        "blocker is reflected before it can compress the LNA.",
        f"```\n{diagram}\n```",
        "## Pins",
        "\n".join(ports_table),
        "## Operating range",
        "The operating range is the one the sign-off covers. Its corners span the supply and the temperature, "
        "and its benches the LO. The other conditions are those of the pin table.",
        "\n".join(["| Condition | Range |", "|---|---|"]
                  + [f"| {condition} | {value} |" for condition, value in operating_range(args.config, ports)]),
        "## Performance",
        f"Figures of {run}. The limits, the worst figure with its corner or sample, and the status are the "
        "sign-off's own. The tt column is the figure at the typical corner. The source is the model, "
        + (f"transistors with the extracted mixer core ({parasitics}) and the other blocks as schematics, "
           if extraction is not None else "")
        + "or transistors with every block a schematic. The sign-off's status says 'on the schematic' while "
        "any block of a bench is a schematic. Open rows are listed with their reasons on the pending list, "
        "signoff/pending.",
        performance(rows, values, judged, results.pending_rows(results.PENDING), sources),
        "## Untrimmed I/Q and gain errors",
        "The IP has no trim. The I/Q phase error, the sideband ratios and the gain spread below are the "
        "untrimmed figures of the same run.",
        errors(args.config, rows, values, sources),
        "## Blocker tolerance",
        blocker(args.config, rows, values, sources),
        "## Noise figure",
        noise(rows, values, judged, sources),
        "## Power by block",
        power(rows, values, sources, spec / "model" / "tt" / "command.log"),
        "## Area",
        area(args.config, args.core_report),
        "## Plots",
        pictures(args.plots, args.records, args.out),
    ]
    args.out.write_text("\n\n".join(sections) + "\n")


if __name__ == "__main__":
    main()
