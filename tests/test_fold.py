import numpy as np
import pytest

from synth import FLO, four_phase, rf_grid, run, tones, write_wrdata


def fold_file(folder, sampler=False):
    time = rf_grid(duration=600e-9)
    vp = tones(time, {FLO + 2.5e6: 0.1, 3 * FLO - 5e6: 0.05j, 3 * FLO + 7.5e6: 0.07 * np.exp(2j)})
    banks = four_phase(vp, sampler=sampler)
    write_wrdata(folder / "fold.txt", time,
                 {"vp": vp, "outi": banks[0] - banks[2], "outq": banks[3] - banks[1]})


def test_ideal_mixer_folds_at_one_third(tmp_path):
    fold_file(tmp_path)
    status, figures, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    assert figures["fold3_wanted_db"] == pytest.approx(20 * np.log10(3), abs=0.5)
    assert figures["fold3_image_db"] == pytest.approx(20 * np.log10(3), abs=0.5)


def test_sampler_folds_at_full_strength(tmp_path):
    fold_file(tmp_path, sampler=True)
    status, figures, errors = run("fold.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    assert figures["fold3_wanted_db"] == pytest.approx(0.0, abs=0.5)
    assert figures["fold3_image_db"] == pytest.approx(0.0, abs=0.5)
