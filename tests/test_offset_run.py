import numpy as np
import pytest

from synth import FLO, PERIOD, run, write_wrdata

VCM = 0.52


def offset_file(folder, outi=0.0, outq=0.0, banks=(0.0, 0.0, 0.0, 0.0), periods=14, drift=None,
                edit=None):
    """offset_run.txt with DC levels in V under a large LO ripple, on a 64-point grid."""
    step = PERIOD / 64
    time = step * np.arange(periods * 64 + 1)
    ripple = 0.05 * np.cos(2 * np.pi * FLO * time + 0.3) + 0.02 * np.sin(4 * np.pi * FLO * time)
    columns = {"outi": outi + ripple, "outq": outq - ripple}
    for number, level in enumerate(banks):
        columns[f"bb{number}"] = VCM + level + 0.5 * ripple
    columns["vcm"] = VCM + 0.1 * ripple
    if drift:
        for name, wave in drift.items():
            columns[name] = columns[name] + wave(time)
    if edit:
        edit(columns)
    write_wrdata(folder / "offset_run.txt", time, columns)


def measure(folder, *args):
    return run("offset_run.py", "--flo", str(FLO), *args, folder=folder)


def test_levels_are_read_over_whole_periods(tmp_path):
    offset_file(tmp_path, outi=3.2e-3, outq=-1.1e-3, banks=(-4.0e-3, 2.5e-3, 0.7e-3, -0.3e-3))
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["offset_i_mv"] == pytest.approx(3.2, abs=1e-4)
    assert figures["offset_q_mv"] == pytest.approx(-1.1, abs=1e-4)
    assert figures["bank0_mv"] == pytest.approx(-4.0, abs=1e-4)
    assert figures["bank1_mv"] == pytest.approx(2.5, abs=1e-4)
    assert figures["bank2_mv"] == pytest.approx(0.7, abs=1e-4)
    assert figures["bank3_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(3.2, abs=1e-4)
    assert figures["bank_mv"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("outi, outq, worst", [
    (2.0e-3, -5.0e-3, 5.0),
    (-5.0e-3, 2.0e-3, 5.0),
    (0.4e-3, 0.3e-3, 0.4),
    (0.3e-3, -0.4e-3, 0.4),
])
def test_worst_output_in_either_order(tmp_path, outi, outq, worst):
    offset_file(tmp_path, outi=outi, outq=outq)
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["offset_mv"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("banks, worst", [
    ((1.0e-3, -6.0e-3, 2.0e-3, 0.0), 6.0),
    ((0.0, 2.0e-3, -6.0e-3, 1.0e-3), 6.0),
    ((6.0e-3, 0.0, 0.0, -1.0e-3), 6.0),
    ((0.0, 0.0, 1.0e-3, -6.0e-3), 6.0),
])
def test_worst_bank_in_any_place(tmp_path, banks, worst):
    offset_file(tmp_path, banks=banks)
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["bank_mv"] == pytest.approx(worst, abs=1e-4)


def test_the_last_window_is_read(tmp_path):
    # an approach from 1 mV below with 2 ns, still 2 uV short over the last five periods
    def approach(time):
        return -1e-3 * np.exp(-time / 2e-9)
    offset_file(tmp_path, outi=2e-3, drift={"outi": approach})
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    time = PERIOD / 64 * np.arange(14 * 64 + 1)
    expected = 2.0 + 1e3 * np.mean(approach(time[-5 * 64:]))
    assert expected == pytest.approx(1.998, abs=1e-3)
    assert figures["offset_i_mv"] == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("name", ["outi", "outq"])
def test_moving_output_fails(tmp_path, name):
    # 0.08 mV over five periods
    offset_file(tmp_path, drift={name: lambda time: 0.08e-3 * time / (5 * PERIOD)})
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert not figures
    assert "not settled" in errors and f"offset_{name[-1]}_mv by +0.080" in errors


def test_slow_bank_drift_passes_and_fast_fails(tmp_path):
    offset_file(tmp_path, drift={"bb2": lambda time: 0.15e-3 * time / (5 * PERIOD)})
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    offset_file(tmp_path, drift={"bb2": lambda time: 0.3e-3 * time / (5 * PERIOD)})
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert "bank2_mv by +0.300" in errors


def test_missing_file_fails(tmp_path):
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert not figures
    assert "offset_run.txt: no such file" in errors


def test_missing_column_fails(tmp_path):
    offset_file(tmp_path, edit=lambda columns: columns.pop("vcm"))
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert not figures
    assert "no column vcm" in errors


def test_not_a_number_fails(tmp_path):
    def spoil(columns):
        columns["bb1"][300] = np.nan
    offset_file(tmp_path, edit=spoil)
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert not figures
    assert "bb1 is not finite" in errors


def test_garbled_line_fails(tmp_path):
    offset_file(tmp_path)
    path = tmp_path / "offset_run.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("".join(lines))
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert not figures
    assert "line 41" in errors


def test_run_shorter_than_two_windows_fails(tmp_path):
    offset_file(tmp_path, periods=8)
    status, figures, errors = measure(tmp_path)
    assert status != 0
    assert not figures
    assert "does not fit" in errors
