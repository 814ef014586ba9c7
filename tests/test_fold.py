import numpy as np
import pytest

from synth import FLO, rf_grid, run, tones, write_wrdata, four_phase

TONES = {FLO + 5e6: 0.1, FLO + 15e6: 0.1j, FLO + 25e6: -0.1,
         3 * FLO - 10e6: 0.05j, 3 * FLO + 20e6: 0.07 * np.exp(2j)}


def fold_file(folder, sampler=False, drop=None):
    time = rf_grid(duration=300e-9)
    vp = tones(time, {f: a for f, a in TONES.items() if f != drop})
    banks = four_phase(vp, sampler=sampler)
    write_wrdata(folder / "fold.txt", time,
                 {"vp": vp, "outi": banks[0] - banks[2], "outq": banks[3] - banks[1]})


def window_gain(freq):
    """A bank's average over a quarter of the period passes a tone at freq by this much."""
    return abs(np.sinc(freq / (4 * FLO)))


def test_ideal_mixer_folds_at_one_third(tmp_path):
    fold_file(tmp_path)
    status, figures, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    wanted = 20 * np.log10(window_gain(FLO + 10e6) / window_gain(3 * FLO - 10e6))
    image = 20 * np.log10(window_gain(FLO + 20e6) / window_gain(3 * FLO + 20e6))
    assert figures["fold3_wanted_db"] == pytest.approx(wanted, abs=0.05)
    assert figures["fold3_image_db"] == pytest.approx(image, abs=0.05)
    assert figures["fold3_wanted_db"] == pytest.approx(20 * np.log10(3), abs=0.3)


def test_sampler_folds_at_full_strength(tmp_path):
    fold_file(tmp_path, sampler=True)
    status, figures, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    assert figures["fold3_wanted_db"] == pytest.approx(0.0, abs=0.1)
    assert figures["fold3_image_db"] == pytest.approx(0.0, abs=0.1)


def test_swapped_q_fails(tmp_path):
    # with Q turned the fundamental lands on -5 MHz, and every figure would be leakage
    fold_file(tmp_path)
    path = tmp_path / "fold.txt"
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    column = header.index("outq")
    data[:, column] = -data[:, column]
    write_wrdata(path, data[:, 0], {name: data[:, k] for k, name in enumerate(header) if k})
    status, _, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status != 0
    assert "image sideband" in errors


def test_missing_tone_fails(tmp_path):
    fold_file(tmp_path, drop=3 * FLO + 20e6)
    status, _, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status != 0
    assert "no tone" in errors


def test_missing_file_and_column_fail(tmp_path):
    status, _, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status != 0
    assert "no such file" in errors

    time = rf_grid(duration=300e-9)
    write_wrdata(tmp_path / "fold.txt", time, {"vp": time, "outi": time})
    status, _, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status != 0
    assert "outq" in errors


def test_window_not_whole_cycles_fails(tmp_path):
    fold_file(tmp_path)
    status, _, errors = run("fold.py", "--flo", str(FLO), "--window", "50e-9", "200e-9",
                            folder=tmp_path)
    assert status != 0
    assert "whole number" in errors
