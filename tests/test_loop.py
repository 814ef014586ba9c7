import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.waveform import MeasureError
from synth import write_ac

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "loop.py"


def injections(gm, r_out, r_in):
    """Both runs for a loop of a VCCS (-gm from the gate side into the divider side),
    r_in on the gate side and r_out on the divider side. Its true return ratio is gm*(r_out || r_in)."""
    vg = 1.0 / (1.0 + r_out * (gm + 1.0 / r_in))
    vfb = vg - 1.0
    common = 1.0 / (gm + 1.0 / r_out + 1.0 / r_in)
    ivinj = 1.0 - common / r_in
    return vg, vfb, ivinj


def test_known_return_ratio():
    for gm, r_out, r_in in ((1e-3, 2e3, 5e3), (40e-3, 300.0, 80.0), (2e-3 * np.exp(-1j), 1e3, 1e3 - 500j)):
        truth = gm * (r_out * r_in / (r_out + r_in))
        assert loop.loop_gain(*injections(gm, r_out, r_in)) == pytest.approx(truth, rel=1e-9)


def test_voltage_run_alone_is_not_enough():
    # a low gate-side impedance makes the voltage ratio alone read far too high
    vg, vfb, ivinj = injections(10e-3, 1e3, 50.0)
    assert abs(-vfb / vg) > 2 * abs(loop.loop_gain(vg, vfb, ivinj))


def make_folder(folder, gain_on, gain_off):
    frequency = np.logspace(6, 10, 9)
    for state, gm in (("on", gain_on), ("off", gain_off)):
        vg, vfb, ivinj = injections(gm * np.exp(-1j * frequency / 3e9), 1e3, 1e3)
        write_ac(folder / f"loop_{state}_v.txt", frequency, {"vg": vg, "vfb": vfb})
        write_ac(folder / f"loop_{state}_i.txt", frequency, {"ivinj": ivinj})


def test_margin_picks_the_worse_state_in_either_order(tmp_path):
    for on, off in ((1e-3, 2.5e-3), (2.5e-3, 1e-3)):
        make_folder(tmp_path, on, off)
        figures = loop.measure(tmp_path)
        assert figures["vector_margin"] == pytest.approx(min(figures["vector_margin_on"], figures["vector_margin_off"]))
        assert figures["vector_margin_on" if on > off else "vector_margin_off"] == figures["vector_margin"]


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True, text=True)


def test_command_prints_margin(tmp_path):
    make_folder(tmp_path, 1e-3, 2e-3)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "vector_margin = " in done.stdout


def test_missing_file_fails(tmp_path):
    make_folder(tmp_path, 1e-3, 2e-3)
    (tmp_path / "loop_off_i.txt").unlink()
    done = run(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    make_folder(tmp_path, 1e-3, 2e-3)
    path = tmp_path / "loop_on_v.txt"
    path.write_text(path.read_text().replace("e+06", "e+O6", 1))
    assert run(tmp_path).returncode != 0
    with pytest.raises(MeasureError):
        loop.read_ac(path)


def test_single_named_state(tmp_path):
    make_folder(tmp_path, 1e-3, 2e-3)
    for suffix in ("v", "i"):
        (tmp_path / f"loop_on_{suffix}.txt").rename(tmp_path / f"loop_bias_{suffix}.txt")
    done = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), "--states", "bias"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["vector_margin"]) == pytest.approx(float(figures["vector_margin_bias"]))
    assert run(tmp_path).returncode != 0
