import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ci_time


def make_run(folder, minutes):
    folder.mkdir(parents=True)
    for name, offset in (("run.sp", 0.0), ("cells.spice", 1.0), ("run.log", minutes * 60)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (1000.0 + offset, 1000.0 + offset))


@pytest.mark.parametrize("order", [1, -1])
def test_minutes_longest_and_total(tmp_path, order):
    runs = [("chain_915/tt", 8.0), ("chain_915/ff_cold", 12.0), ("lo/tt_sample_1", 2.0), ("lo/tt_sample_2", 3.0)]
    for name, minutes in runs[::order]:
        make_run(tmp_path / name, minutes)
    text, total, longest = ci_time.table(ci_time.collect(tmp_path))
    assert total == pytest.approx(25.0)
    assert longest == (pytest.approx(12.0), "chain_915 at ff_cold")
    assert "| lo | tt, samples | 2 | 3.0 | 5.0 |" in text


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        ci_time.collect(tmp_path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_time.collect(tmp_path / "none")
