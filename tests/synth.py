"""Synthetic waveforms for the measurement tests, written the way wrdata writes them."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FLO = 915e6
PERIOD = 1 / FLO


def write_wrdata(path, time, columns):
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as out:
        out.write(" ".join(f" {name:<15}" for name in ["time", *columns]) + "\n")
        np.savetxt(out, data, fmt="% .8e", delimiter="  ", newline=" \n")


def write_ac(path, frequency, vectors):
    """Complex vectors the way wrdata writes an AC run: a real and an imaginary column each."""
    lines = [" ".join(["frequency"] + [name for name in vectors for _ in range(2)])]
    for k, value in enumerate(frequency):
        fields = [value] + [part for vector in vectors.values() for part in (vector[k].real, vector[k].imag)]
        lines.append(" ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def charge(times, current):
    """Running integral of a current, as ngspice's integ() gives it."""
    steps = np.diff(times) * (current[1:] + current[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def run(script, *args, folder=None, vdd=1.8):
    """Run a post script as the sign-off does; returns (exit status, figures, stderr)."""
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure" / script), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# RF side

def tones(time, phasors):
    """Sum of Re{A exp(j 2 pi f t)} over a {frequency: phasor} map."""
    return sum(np.real(a * np.exp(2j * np.pi * f * time)) for f, a in phasors.items())


def rf_grid(quarter=16, duration=800e-9):
    """Time grid with a whole number of samples in each quarter LO period, from t = 0."""
    step = PERIOD / (4 * quarter)
    return step * np.arange(round(duration / step))


def four_phase(rf, quarter=16, sampler=False):
    """Ideal 25% four-phase mixer: banks bb0..bb3 as arrays.

    Each bank holds the mean of the RF over its own quarter period (or, as a sampler, the
    value at the middle of it) until its next quarter ends, then sees a one-period average.
    """
    periods = len(rf) // (4 * quarter)
    windows = rf[:periods * 4 * quarter].reshape(periods, 4, quarter)
    held = windows[:, :, quarter // 2] if sampler else windows.mean(axis=2)
    index = np.arange(len(rf))
    kernel = np.ones(4 * quarter) / (4 * quarter)
    banks = []
    for k in range(4):
        latest = (index - (k + 1) * quarter) // (4 * quarter)
        bank = np.where(latest >= 0, held[np.clip(latest, 0, periods - 1), k], 0.0)
        banks.append(np.convolve(bank, kernel)[:len(rf)])
    return banks


# LO side

def pulses(time, rise, fall, edge=20e-12, level=1.8):
    """Periodic trapezoid crossing level/2 at rise and fall (mod PERIOD), linear edges."""
    x = (time - rise) % PERIOD
    width = (fall - rise) % PERIOD

    def ramp(t):
        return np.clip(t / edge + 0.5, 0.0, 1.0)

    return level * (ramp(x) - ramp(x - width) + ramp(x - PERIOD))


def lo_file(path, rise=None, fall=None, clkb_fall=0.0, clkb_rise=0.0, periods=30,
            offset=0.3e-9, step=2e-12, level=1.8, edit=None):
    """Four phases plus the 2fLO clock; rise and fall shift each phase's edges, in s."""
    rise = rise or {}
    fall = fall or {}
    time = step * np.arange(round(periods * PERIOD / step))
    columns = {}
    for k in range(4):
        columns[f"ph{k}"] = pulses(time, offset + k * PERIOD / 4 + rise.get(k, 0.0),
                                   offset + (k + 1) * PERIOD / 4 + fall.get(k, 0.0),
                                   level=level)
    half = PERIOD / 2
    clk = np.zeros_like(time)
    for start in (0.0, half):
        clk += pulses(time, offset + start, offset + start + half / 2, level=level)
    clkb = np.zeros_like(time)
    for start in (0.0, half):
        clkb += pulses(time, offset + start - half / 2 + clkb_rise, offset + start + clkb_fall,
                       level=level)
    columns["clk"] = clk
    columns["clkb"] = clkb
    if edit:
        edit(time, columns)
    write_wrdata(path, time, columns)
    return path
