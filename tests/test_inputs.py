import shutil

import numpy as np
import pytest

from measure.dft import phasor
from measure.waveform import Waveforms
from synth import CASES, FLO, rf_grid, run, write_wrdata


def fold_case(folder, case):
    shutil.copy(CASES / case, folder / "fold.txt")


def fold_sines(folder, duration):
    time = rf_grid(duration=duration)
    wave = np.cos(2 * np.pi * 2.5e6 * time)
    write_wrdata(folder / "fold.txt", time, {"vp": wave, "outi": wave, "outq": wave})


def test_reads_ngspice_output():
    # 0.5 V sine at 20 MHz with a 30 degree phase, from wrdata after linearize
    waves = Waveforms(CASES / "ngspice_sample.txt")
    assert waves.names == ["time", "vp", "outi", "outq"]
    assert waves.step == pytest.approx(1e-9, rel=1e-9)
    value = phasor(waves.column("vp", waves.window(0, 100e-9)), waves.start, waves.step, 20e6)
    assert abs(value) == pytest.approx(0.5, abs=0.005)
    assert np.degrees(np.angle(value)) == pytest.approx(-60.0, abs=0.05)


def assert_fails(result, message):
    status, figures, errors = result
    assert status != 0
    assert not figures
    assert message in errors


@pytest.mark.parametrize("case, message", [
    ("fold_header_only.txt", "fewer than two rows"),
    ("fold_no_outq.txt", "no column outq"),
    ("fold_garbled.txt", "line 5: '3.0000x000e-01' is not a number"),
    ("fold_short_row.txt", "line 4 has 3 fields"),
    ("fold_truncated.txt", "truncated"),
    ("fold_nan.txt", "outi is not finite at line 6"),
    ("fold_uneven_step.txt", "not uniform"),
    ("fold_backwards.txt", "time does not increase at line 6"),
])
def test_bad_file_fails(tmp_path, case, message):
    fold_case(tmp_path, case)
    assert_fails(run("fold.py", "--flo", str(FLO), folder=tmp_path), message)


def test_missing_file_fails(tmp_path):
    assert_fails(run("fold.py", "--flo", str(FLO), folder=tmp_path), "fold.txt: no such file")


def test_missing_chain_column_fails(tmp_path):
    shutil.copy(CASES / "chain_no_vdsat.txt", tmp_path / "chain.txt")
    assert_fails(run("chain.py", "--flo", str(FLO), folder=tmp_path), "no column vdsat")


def test_no_folder_fails():
    assert_fails(run("fold.py", "--flo", str(FLO)), "SIGNOFF_DIR")


def test_no_supply_fails(tmp_path):
    assert_fails(run("chain.py", "--flo", str(FLO), folder=tmp_path, vdd=None), "SIGNOFF_VDD")


def test_file_shorter_than_window_fails(tmp_path):
    fold_sines(tmp_path, 300e-9)
    assert_fails(run("fold.py", "--flo", str(FLO), folder=tmp_path), "shorter than the 4e-07 s window")


def test_window_past_the_end_fails(tmp_path):
    fold_sines(tmp_path, 600e-9)
    assert_fails(run("fold.py", "--flo", str(FLO), "--window", "400e-9", "800e-9", folder=tmp_path),
                 "does not fit")


def test_window_of_partial_cycles_fails(tmp_path):
    fold_sines(tmp_path, 600e-9)
    assert_fails(run("fold.py", "--flo", str(FLO), "--window", "0", "300e-9", folder=tmp_path),
                 "not a whole number")

