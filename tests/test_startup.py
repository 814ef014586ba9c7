import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError
from synth import charge

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "startup.py"
FLO = 915e6
STEP = 100e-12
RAMP = 1e-6


def exponential(times, final, tau, start=RAMP):
    return final * (1 - np.exp(-np.clip(times - start, 0, None) / tau)) * (times > 0)


def write_run(path, slow_signal, tau, wander=0.0):
    times = np.arange(0, 4e-6 + STEP / 2, STEP)
    columns = {signal: exponential(times, 0.5, 50e-9) for signal in startup.SIGNALS}
    # LO ripple that the averaging must remove
    current = exponential(times, 20e-3, tau if slow_signal == "ivdd" else 50e-9)
    current = current * (1 + wander * np.sin(2 * np.pi * 2e6 * times)) + 2e-3 * np.sin(2 * np.pi * FLO * times)
    columns["qvdd"] = charge(times, current)
    if slow_signal != "ivdd":
        columns[slow_signal] = exponential(times, 0.5, tau)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(times, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


def test_known_time_constant(tmp_path):
    # an exponential enters the 2% band ln(50) time constants after the ramp
    for slow, tau in (("bb2", 200e-9), ("gp", 400e-9), ("ivdd", 300e-9)):
        write_run(tmp_path / "startup_bw0", slow, tau)
        write_run(tmp_path / "startup_bw1", "vcm", 100e-9)
        figures = startup.measure(tmp_path, FLO, RAMP, 16)
        assert figures["settle_bw0_us"] == pytest.approx(tau * np.log(50) * 1e6, rel=0.05)


def test_worse_run_in_either_order(tmp_path):
    for first, second in ((150e-9, 300e-9), (300e-9, 150e-9)):
        write_run(tmp_path / "startup_bw0", "bb0", first)
        write_run(tmp_path / "startup_bw1", "bb1", second)
        figures = startup.measure(tmp_path, FLO, RAMP, 16)
        assert figures["settle_us"] == pytest.approx(max(first, second) * np.log(50) * 1e6, rel=0.05)


def test_slow_settling_passes(tmp_path):
    # enters the band 1.9 us after the ramp, still creeping at the end of a 4 us run
    tau = 1.9e-6 / np.log(50)
    write_run(tmp_path / "startup_bw0", "bb3", tau)
    write_run(tmp_path / "startup_bw1", "bb3", 100e-9)
    figures = startup.measure(tmp_path, FLO, RAMP, 16)
    assert figures["settle_us"] == pytest.approx(1.9, rel=0.05)


def test_slow_wander_passes(tmp_path):
    # 0.3% of 2 MHz wander on a settled supply current stays inside the drift allowance
    write_run(tmp_path / "startup_bw0", "va", 100e-9)
    write_run(tmp_path / "startup_bw1", "va", 100e-9, wander=0.003)
    figures = startup.measure(tmp_path, FLO, RAMP, 16)
    assert figures["settle_us"] == pytest.approx(100e-9 * np.log(50) * 1e6, rel=0.05)


def test_supply_current_comes_from_charge(tmp_path):
    # a supply current creeping at the end is read through the charge and refused
    write_run(tmp_path / "startup_bw0", "ivdd", 3e-6)
    write_run(tmp_path / "startup_bw1", "va", 100e-9)
    with pytest.raises(MeasureError, match="startup_bw0, ivdd: still moving"):
        startup.measure(tmp_path, FLO, RAMP, 16)


def test_still_moving_at_the_end_fails(tmp_path):
    # bank creeping with a 3.8 us time constant: its last 100 ns are not its final value
    write_run(tmp_path / "startup_bw0", "va", 100e-9)
    write_run(tmp_path / "startup_bw1", "bb1", 3.8e-6)
    with pytest.raises(MeasureError, match="startup_bw1, bb1: still moving"):
        startup.measure(tmp_path, FLO, RAMP, 16)


def test_ramp_is_subtracted(tmp_path):
    write_run(tmp_path / "startup_bw0", "va", 100e-9)
    write_run(tmp_path / "startup_bw1", "va", 100e-9)
    late = startup.measure(tmp_path, FLO, RAMP, 16)["settle_us"]
    early = startup.measure(tmp_path, FLO, RAMP / 2, 16)["settle_us"]
    assert early - late == pytest.approx(0.5, abs=0.01)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--flo", str(FLO), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "startup_bw0", "va", 100e-9)
    done = run(tmp_path)
    assert done.returncode != 0 and "startup_bw1" in done.stderr


def test_missing_signal_fails(tmp_path):
    write_run(tmp_path / "startup_bw0", "va", 100e-9)
    path = tmp_path / "startup_bw1"
    write_run(path, "va", 100e-9)
    path.write_text(path.read_text().replace("outcm", "other", 1))
    done = run(tmp_path)
    assert done.returncode != 0 and "outcm" in done.stderr


def test_short_run_fails(tmp_path):
    times = np.arange(0, 1.1e-6, STEP)
    lines = [" ".join(["time", *startup.SIGNALS])]
    lines += [" ".join(f"{value:.10e}" for value in [t] + [0.5] * len(startup.SIGNALS)) for t in times]
    for name in startup.RUNS.values():
        (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup.measure(tmp_path, FLO, RAMP, 16)
