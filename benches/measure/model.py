#!/usr/bin/env python3
"""The model bench: block simulations at the corner, then the Verilator model's figures.

No parameter is fitted to a chain figure. Each comes from a block simulated at this
corner through the run's header and cells and measured at the block's ports: M1's
drain current against source voltage from a DC sweep, the LNA's admittances from AC
runs, the switch conductance from two drops across it, the bank admittances from AC
runs, the switch gates from a transient with the LO generator running, and the
baseband amplifier's DC transfer and pole.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import blocks, cli, rf
from measure.waveform import MeasureError, Waveforms

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
STEPS = 256

# antenna of the chain benches: 50 ohm, 52 nH with Q 10 at 902.5 MHz and 1 ohm at DC
RS = 50.0
L_ANT = 52e-9
R_LDC = 1.0
R_Q = 10 * 2 * math.pi * 902.5e6 * L_ANT

# tone amplitude (EMF) of the small-signal runs, as in the chain benches
SMALL = 2e-3


def simulate(deck, folder, parameters):
    """Runs one block deck with its .param values set; returns its output."""
    def prepare(text):
        for name, value in parameters.items():
            text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value:.10g}", text)
            if count != 1:
                raise MeasureError(f"{deck} has no .param {name}")
        return text
    return blocks.run_block(deck, folder, prepare)


def columns(path, names):
    waves = Waveforms(path)
    return [waves.column(name) for name in names]


def ac_magnitude(path):
    """Frequency and magnitude from a wrdata file of one complex vector."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "gain", "gain"]:
        raise MeasureError(f"{path}: header is not 'frequency gain gain'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.isfinite(data).all():
        raise MeasureError(f"{path}: not a sweep of finite complex values")
    return data[:, 0], np.hypot(data[:, 1], data[:, 2])


def interpolate(table_x, table_y, x):
    """The same straight-line interpolation as the model's tables."""
    return float(np.interp(x, table_x, table_y))


# ---------------------------------------------------------------- LNA

def lna_admittances(runs, omega):
    """Cc, C1, C2, the bias resistor's conductance and the 3x3 core admittance on rf_in, g
    and A, from the three AC runs (p, rf_in and g driven) of model_lna.sp."""
    order = ["p", "rf_in", "g"]

    # Cc from its current, the divider from the current it hands to M1's gate
    cc = np.mean([(runs[d]["ip"] / (1j * omega * (runs[d]["vp"] - runs[d]["va"]))).real for d in order])
    rows, right = [], []
    for d in order:
        run = runs[d]
        terms = [1j * omega * (run["va"] - run["vg"]), -1j * omega * run["vg"], -run["vg"]]
        rows += [[t.real for t in terms], [t.imag for t in terms]]
        right += [run["ig"].real, run["ig"].imag]
    c1, c2, g_rg = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)[0]
    if not (c1 > 0 and c2 > 0 and cc > 0):
        raise MeasureError(f"the LNA's capacitors came out as C1 {c1:.3g}, C2 {c2:.3g}, Cc {cc:.3g} F")

    # core admittance on rf_in, g and A: everything at those nodes but C1, C2, Cc and the antenna
    voltages = np.array([[runs[d][n] for d in order] for n in ("vs", "vg", "va")])
    currents = np.array([
        [runs[d]["is"] for d in order],
        [runs[d]["ig"] + (1.0 if d == "g" else 0.0) for d in order],
        [runs[d]["ip"] - 1j * omega * c1 * (runs[d]["va"] - runs[d]["vg"]) for d in order],
    ])
    core = currents @ np.linalg.inv(voltages)
    if not (core[0, 0].real > 0 and core[2, 1].real > 0 and core[2, 2].real > 0
            and (np.diag(core).imag > 0).all()):
        raise MeasureError("the LNA's core admittance has the wrong sign of gm, load or capacitance")

    # M1's gate draws no current at DC. The small real part of its current at fLO comes
    # from the transcapacitances, and kept as a conductance it turned the divider
    # negative at low frequency, a false positive feedback that grew in 100 ns.
    core[1] = 1j * core[1].imag
    return cc, c1, c2, g_rg, core


def lna_parameters(folder, op, flo):
    text = simulate("model_lna.sp", folder, {"vs0": op["vs0"], "vcm0": op["vcm0"], "flo": flo})
    vs, current = columns(folder / "lna_curve.txt", ["v-sweep", "id"])
    step = (vs[-1] - vs[0]) / (len(vs) - 1)
    if not np.allclose(np.diff(vs), step, rtol=1e-6, atol=1e-9):
        raise MeasureError("lna_curve.txt is not on an even grid")
    slope = (interpolate(vs, current, op["vs0"] + 0.5e-3)
             - interpolate(vs, current, op["vs0"] - 0.5e-3)) / 1e-3
    if not slope < 0:
        raise MeasureError(f"M1's current rises with its source voltage ({slope:.4g} S)")
    gm_gate = blocks.printed(text, "gm_gate")

    # three AC runs: p, rf_in and g driven in turn
    runs = {}
    for drive, name, real, imag in re.findall(
            r"(?m)^(p|rf_in|g) (ip|is|ig|va|vg|vs|vp) (\S+) (\S+)\s*$", text):
        runs.setdefault(drive, {})[name] = complex(float(real), float(imag))
    if sorted(runs) != ["g", "p", "rf_in"] or any(len(run) != 7 for run in runs.values()):
        raise MeasureError("model_lna.sp did not print every AC phasor of its three runs")
    cc, c1, c2, g_rg, core = lna_admittances(runs, 2 * math.pi * flo)
    return {
        "curve": current, "curve_start": vs[0], "curve_step": step,
        "curve_slope": slope, "gate_ratio": gm_gate / -slope, "gm_source": -slope,
        "gm_gate": gm_gate, "cc": cc, "c1": c1, "c2": c2, "g_rg": g_rg,
        "g_core": core.real, "c_core": core.imag / (2 * math.pi * flo),
        "n": c1 / (c1 + c2),
    }


# ---------------------------------------------------------------- mixer core

def wide_bank(added_low, added_high, low, high):
    """Select resistance, capacitance and shunt conductance of a series R, C || G branch
    from the admittance it adds at a low and a high frequency."""
    resistance = (1 / added_high).real
    for _ in range(4):
        bank = 1 / (1 / added_low - resistance)
        conductance, capacitance = bank.real, bank.imag / (2 * math.pi * low)
        resistance = (1 / added_high - 1 / (conductance + 2j * math.pi * high * capacitance)).real
    if not (resistance > 0 and capacitance > 0):
        raise MeasureError(f"the 1 MHz bank came out as {resistance:.3g} ohm and {capacitance:.3g} F")

    # the fit uses the high frequency's real part only, so its imaginary part checks it
    fitted = 1 / (resistance + 1 / (conductance + 2j * math.pi * high * capacitance))
    if abs(fitted - added_high) > 0.01 * abs(added_high):
        raise MeasureError("the 1 MHz bank's admittance is not a resistor in series with a capacitor")
    return resistance, capacitance, conductance


def one_period(time, phases, flo, count=8):
    """Each phase over one LO period in STEPS points, averaged over the last count periods."""
    period = 1 / flo
    start = time[-1] - count * period
    if start < 3 * count * period:
        raise MeasureError("the LO transient is too short to have settled")
    sample = start + np.arange(count)[:, None] * period + np.arange(STEPS)[None, :] * period / STEPS
    return [np.interp(sample, time, phase).mean(axis=0) for phase in phases]


def pole_frequency(frequency, magnitude):
    """The -3 dB frequency of an AC sweep, interpolated on a log scale."""
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the gain does not fall 3 dB inside the AC sweep")
    i = below[0]
    return math.exp(np.interp(-magnitude[0] / math.sqrt(2), [-magnitude[i - 1], -magnitude[i]],
                              [math.log(frequency[i - 1]), math.log(frequency[i])]))


def core_parameters(folder, op, flo):
    simulate("model_switch.sp", folder, {"vcm0": op["vcm0"]})
    gate, conductance = columns(folder / "switch_curve.txt", ["ph", "conductance"])
    order = np.argsort(gate)
    gate, conductance = gate[order], conductance[order]
    keep = np.concatenate(([True], np.diff(gate) > 1e-6))
    grid = np.arange(0.0, op["vdd"] + 1e-9, 5e-3)
    switch = np.interp(grid, gate[keep], conductance[keep])
    if not switch[-1] > 1e-3:
        raise MeasureError(f"switch 0 conducts only {switch[-1]:.3g} S with its gate at the supply")

    text = simulate("model_core.sp", folder, {"vcm0": op["vcm0"], "flo": flo})

    banks = {}
    for setting, drive, sense, frequency, real, imag in re.findall(
            r"(?m)^bank ([01]) ([0-3]) ([0-3]) (\S+) (\S+) (\S+)\s*$", text):
        banks[int(setting), int(drive), int(sense), float(frequency)] = complex(float(real), float(imag))
    low, high = 100e3, 30e6
    if len(banks) != 64:
        raise MeasureError(f"model_core.sp printed {len(banks)} bank admittances, not 64")

    def matrix(setting, frequency):
        return np.array([[banks[setting, drive, sense, frequency] for drive in range(4)] for sense in range(4)])

    g_bank = matrix(0, low).real
    c_bank = matrix(0, high).imag / (2 * math.pi * high)

    # the 1 MHz bank: select resistance, capacitance and its resistor to vcm
    select, wide_c, wide_g = [], [], []
    for k in range(4):
        resistance, capacitance, conductance = wide_bank(
            matrix(1, low)[k, k] - matrix(0, low)[k, k], matrix(1, high)[k, k] - matrix(0, high)[k, k],
            low, high)
        select.append(1 / resistance)
        wide_c.append(capacitance)
        wide_g.append(conductance)

    # the four gates over one LO period, averaged over the last eight
    time, *phases = columns(folder / "lo_phases.txt", ["time", "ph0", "ph1", "ph2", "ph3"])
    gates = one_period(time, phases, flo)
    return {
        "switch_start": grid[0], "switch_step": grid[1] - grid[0], "switch": switch,
        "c_p": blocks.printed(text, "c_p"), "g_p": blocks.printed(text, "g_p"),
        "g_bank": g_bank, "c_bank": c_bank,
        "g_select": select, "c_wide": wide_c, "g_wide": wide_g, "gates": gates,
        "ron": 1 / switch[-1],
    }


# ---------------------------------------------------------------- baseband amplifier

def bbamp_parameters(folder, op, step):
    text = simulate("model_bbamp.sp", folder, {"vcm0": op["vcm0"]})
    vin, vout = columns(folder / "bbamp_curve.txt", ["vin", "vout"])
    spacing = (vin[-1] - vin[0]) / (len(vin) - 1)
    frequency, magnitude = ac_magnitude(folder / "bbamp_ac.txt")
    pole = pole_frequency(frequency, magnitude)
    return {
        "amp_curve": vout, "amp_start": vin[0], "amp_step": spacing,
        "amp_zero": interpolate(vin, vout, 0.0), "amp_gain": magnitude[0], "amp_pole": pole,
        "amp_decay": math.exp(-2 * math.pi * pole * step),
        "amp_current": blocks.printed(text, "amp_current"),
    }


# ---------------------------------------------------------------- the model

def sv_real(value):
    return f"{float(value):.12e}"


def sv_array(values):
    return "'{" + ", ".join(sv_real(v) for v in values) + "}"


def sv_matrix(rows):
    return "'{" + ", ".join(sv_array(row) for row in rows) + "}"


def write_package(path, flo, lna, core, amp):
    points = len(lna["curve"])
    lines = [
        "// Generated by the model bench (benches/measure/model.py) from this corner's block simulations; do not edit.",
        "package rio_parameters;",
        f"  localparam int  STEPS = {STEPS};",
        f"  localparam real STEP = {sv_real(1 / (flo * STEPS))};",
        f"  localparam real RS = {sv_real(RS)};",
        f"  localparam real L_ANT = {sv_real(L_ANT)};",
        f"  localparam real R_LDC = {sv_real(R_LDC)};",
        f"  localparam real R_Q = {sv_real(R_Q)};",
        f"  localparam int  CURVE_POINTS = {points};",
        f"  localparam real CURVE_START = {sv_real(lna['curve_start'])};",
        f"  localparam real CURVE_STEP = {sv_real(lna['curve_step'])};",
        f"  localparam real CURVE [{points}] = {sv_array(lna['curve'])};",
        f"  localparam real CURVE_SLOPE = {sv_real(lna['curve_slope'])};",
        f"  localparam real VS0 = {sv_real(lna['vs0'])};",
        f"  localparam real GATE_RATIO = {sv_real(lna['gate_ratio'])};",
        f"  localparam real G_CORE [3][3] = {sv_matrix(lna['g_core'])};",
        f"  localparam real C_CORE [3][3] = {sv_matrix(lna['c_core'])};",
        f"  localparam real CC = {sv_real(lna['cc'])};",
        f"  localparam real C1 = {sv_real(lna['c1'])};",
        f"  localparam real C2 = {sv_real(lna['c2'])};",
        f"  localparam real G_RG = {sv_real(lna['g_rg'])};",
        f"  localparam int  SWITCH_POINTS = {len(core['switch'])};",
        f"  localparam real SWITCH_START = {sv_real(core['switch_start'])};",
        f"  localparam real SWITCH_STEP = {sv_real(core['switch_step'])};",
        f"  localparam real SWITCH_G [{len(core['switch'])}] = {sv_array(core['switch'])};",
        f"  localparam real GATE [4][STEPS] = {sv_matrix(core['gates'])};",
        f"  localparam real C_P = {sv_real(core['c_p'])};",
        f"  localparam real G_P = {sv_real(core['g_p'])};",
        f"  localparam real G_BANK [4][4] = {sv_matrix(core['g_bank'])};",
        f"  localparam real C_BANK [4][4] = {sv_matrix(core['c_bank'])};",
        f"  localparam real G_SELECT [4] = {sv_array(core['g_select'])};",
        f"  localparam real C_WIDE [4] = {sv_array(core['c_wide'])};",
        f"  localparam real G_WIDE [4] = {sv_array(core['g_wide'])};",
        f"  localparam int  AMP_POINTS = {len(amp['amp_curve'])};",
        f"  localparam real AMP_START = {sv_real(amp['amp_start'])};",
        f"  localparam real AMP_STEP = {sv_real(amp['amp_step'])};",
        f"  localparam real AMP_CURVE [{len(amp['amp_curve'])}] = {sv_array(amp['amp_curve'])};",
        f"  localparam real AMP_CURVE_ZERO = {sv_real(amp['amp_zero'])};",
        f"  localparam real AMP_DECAY = {sv_real(amp['amp_decay'])};",
        "endpackage",
    ]
    path.write_text("\n".join(lines) + "\n")


def build(folder):
    package = folder / "rio_parameters.sv"
    build_dir = folder / "verilator"
    shutil.rmtree(build_dir, ignore_errors=True)
    command = ["verilator", "--binary", "-O2", "--build-jobs", "1", "-Wno-fatal", "--Mdir", str(build_dir),
               "--top-module", "testbench", "-o", "model", str(package),
               str(MODEL / "rio_fourpath.sv"), str(MODEL / "testbench.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "MAKEFLAGS": "-j1"})
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (build_dir / "model").is_file():
        raise MeasureError("the model did not build; see verilator.log")
    return build_dir / "model"


class Model:
    """Runs the built model with up to three tones (offset from fLO in Hz, EMF in V)."""

    def __init__(self, binary, folder, flo):
        self.binary, self.folder, self.flo = binary, folder, flo
        self.count = 0

    def run(self, setting, tones, settle, window, extra=()):
        arguments = [str(self.binary), f"+setting={setting}", f"+settle={settle}", f"+window={window}"]
        for k, (offset, amplitude) in enumerate(tones, start=1):
            arguments += [f"+offset{k}={offset:.10g}", f"+amplitude{k}={amplitude:.10g}"]
        for k, offset in enumerate(extra, start=1):
            arguments.append(f"+extra{k}={offset:.10g}")
        done = subprocess.run(arguments, cwd=self.folder, capture_output=True, text=True)
        self.count += 1
        log = self.folder / f"model_run_{self.count:03d}.log"
        log.write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError(f"the model stopped with status {done.returncode}; see {log.name}")
        return rf.read_phasors("\n".join(line for line in done.stdout.splitlines()
                                         if line.startswith("phasor ")))


# blocker runs: setting (1 for the 1 MHz one) to its gain row's tone, settling time and
# window, the same as those rows' runs; and the blocker offsets
BLOCKER_WANTED = {1: (250e3, 3.2e-6, 4e-6), 0: (2.5e6, 800e-9, 400e-9)}
BLOCKER_OFFSETS = (10e6, 50e6)


def desense_point(gain_at, reference_db, start=-36.0, stop=12.0, step=3.0):
    """1 dB desensitization point: a rising walk on a coarse grid to the first level at
    or below the line, then four levels about the crossing."""
    levels, gains = [], []
    for level in np.arange(start, stop + step / 2, step):
        levels.append(float(level))
        gains.append(gain_at(float(level)))
        if gains[-1] <= reference_db - 1.0:
            break
    if len(levels) == 1:
        raise MeasureError(f"the sweep starts too high: the gain is already {gains[0]:.4g} dB at "
                           f"{start:.6g} dBm, at or below {reference_db - 1.0:.4g} dB")
    point = rf.desense_point_dbm(levels, gains, reference_db)
    fine = [point - 1.2, point - 0.4, point + 0.4, point + 1.2]
    return rf.desense_point_dbm(levels + fine, gains + [gain_at(level) for level in fine], reference_db)


def periods(flo, seconds):
    count = flo * seconds
    if abs(count - round(count)) > 1e-6:
        raise MeasureError(f"{seconds:.6g} s is not a whole number of LO periods at {flo:.9g} Hz")
    return int(round(count))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--flo", type=float, required=True, help="LO frequency, Hz")
    args = parser.parse_args()
    folder = blocks.run_folder("model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    flo = args.flo

    # block simulations
    text = simulate("model_lna_op.sp", folder, {})
    op = {name: blocks.printed(text, name) for name in ("vs0", "vg0", "vcm0", "ilna", "bias_w")}
    op["vdd"] = vdd
    lna = lna_parameters(folder, op, flo)
    lna["vs0"] = op["vs0"]
    lo_text = simulate("model_lo.sp", folder, {"flo": flo})
    core = core_parameters(folder, op, flo)
    amp = bbamp_parameters(folder, op, 1 / (flo * STEPS))
    write_package(folder / "rio_parameters.sv", flo, lna, core, amp)
    model = Model(build(folder), folder, flo)

    # 5 MHz setting at fLO+2.5 MHz: 400 ns window after 800 ns
    short = periods(flo, 400e-9)
    settle = 2 * short
    run = model.run(0, [(2.5e6, SMALL)], settle, short)
    cg_5m = rf.conversion_gain_db(run, flo + 2.5e6, flo)
    s11_5m = rf.s11_db(run, flo + 2.5e6)

    # 1 MHz setting at fLO+250 kHz (4 us window) and fLO+625 kHz (1.6 us), after 3.2 us
    long_settle = periods(flo, 3.2e-6)
    reference = model.run(1, [(250e3, SMALL)], long_settle, periods(flo, 4e-6))
    cg_1m = rf.conversion_gain_db(reference, flo + 250e3, flo)
    inband = model.run(1, [(625e3, SMALL)], long_settle, periods(flo, 1.6e-6))
    cg_1m_inband = rf.conversion_gain_db(inband, flo + 625e3, flo)

    # blocker desensitization in both settings: the wanted tone is the one of each
    # setting's gain row, the blocker at fLO+10 and fLO+50 MHz
    def desensitized(setting, offset, level):
        tone, settling, window = BLOCKER_WANTED[setting]
        run = model.run(setting, [(tone, SMALL), (offset, rf.emf_for_dbm(level))],
                        periods(flo, settling), periods(flo, window))
        return rf.conversion_gain_db(run, flo + tone, flo)

    unblocked = {1: cg_1m, 0: cg_5m}
    blockers = {(setting, offset): desense_point(
                    lambda level, setting=setting, offset=offset: desensitized(setting, offset, level),
                    unblocked[setting])
                for setting in BLOCKER_WANTED for offset in BLOCKER_OFFSETS}

    # two in-band tones at +1.5 and +2 MHz, 5 MHz setting; products at +1 and +2.5 MHz
    two_tone = []
    for level in (-40.0, -34.0):
        amplitude = rf.emf_for_dbm(level)
        run = model.run(0, [(1.5e6, amplitude), (2.0e6, amplitude)], settle, periods(flo, 2e-6),
                        extra=(1.0e6,))
        wanted = abs(rf.phasor_at(run, "outi", 1.5e6))
        product = abs(rf.phasor_at(run, "outi", 1.0e6))
        two_tone.append((level, 20 * math.log10(wanted), 20 * math.log10(product)))
    iip3 = rf.iip3_dbm(two_tone)

    cli.report({
        "cg_5m_db": cg_5m,
        "cg_1m_db": cg_1m,
        "cg_1m_inband_db": cg_1m_inband,
        "blocker_p1db_dbm": blockers[1, 10e6],
        "blocker_1m_50m_dbm": blockers[1, 50e6],
        "blocker_5m_10m_dbm": blockers[0, 10e6],
        "blocker_5m_50m_dbm": blockers[0, 50e6],
        "iip3_dbm": iip3,
        "s11_5m_db": s11_5m,
        "gm_source_ms": lna["gm_source"] * 1e3,
        "gm_gate_ms": lna["gm_gate"] * 1e3,
        "n": lna["n"],
        "cc_pf": lna["cc"] * 1e12,
        "c_p_pf": core["c_p"] * 1e12,
        "ron_ohm": core["ron"],
        "cb5_pf": float(np.mean(np.diag(core["c_bank"]))) * 1e12,
        "cb1_pf": float(np.mean(core["c_wide"])) * 1e12,
        "select_ohm": 1 / float(np.mean(core["g_select"])),
        "bbamp_gain": amp["amp_gain"],
        "bbamp_pole_mhz": amp["amp_pole"] / 1e6,
        "power_bias_mw": op["bias_w"] * 1e3,
        "power_lna_mw": op["ilna"] * vdd * 1e3,
        "power_lo_mw": blocks.printed(lo_text, "lo_current") * vdd * 1e3,
        "power_core_mw": blocks.printed(lo_text, "core_current") * vdd * 1e3,
        "power_bbamp_mw": 2 * amp["amp_current"] * vdd * 1e3,
    })


if __name__ == "__main__":
    cli.run(main)
