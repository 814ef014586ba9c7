import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import forms


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("swap", [False, True])
def test_compare_flags_only_what_moved(tmp_path, swap):
    old = forms.read_values(values_file(tmp_path / "old.csv", [
        "cg_915,tt,24.50,dB,schematic", "cg_915,ss_hot,23.99,dB,schematic", "function_tt,tt,46.65,dB,schematic"]))
    new = forms.read_values(values_file(tmp_path / "new.csv", [
        "cg_915,tt,24.53,dB,schematic", "cg_915,ss_hot,23.79,dB,schematic", "function_tt,tt,46.10,dB,schematic"]))
    if swap:
        old, new = new, old
    lines, moved = forms.compare(old, new)
    assert moved == ["cg_915 at ss_hot"]
    sign = "-" if swap else "+"
    assert f"| cg_915 | tt | {24.53 if swap else 24.5:g} | {24.5 if swap else 24.53:g} | {sign}0.03 | 0.1 dB | yes |" in lines
    assert any(line.startswith("| function_tt | tt |") and line.endswith("| 1 dB | yes |") for line in lines)


def test_tolerance_by_unit_and_sideband():
    assert forms.tolerance("startup", "us") == 0.01
    assert forms.tolerance("image_890", "dB") == forms.SIDEBAND_TOLERANCE
    assert forms.tolerance("cg_890", "dB") == 0.1
    with pytest.raises(SystemExit):
        forms.tolerance("odd", "furlongs")


def test_different_rows_fail(tmp_path):
    old = forms.read_values(values_file(tmp_path / "old.csv", ["cg_915,tt,24.5,dB,schematic"]))
    new = forms.read_values(values_file(tmp_path / "new.csv", ["cg_915,ss_hot,24.5,dB,schematic"]))
    with pytest.raises(SystemExit):
        forms.compare(old, new)
    with pytest.raises(SystemExit):
        forms.compare({}, {})


@pytest.mark.parametrize("content", [None, "row,where\ncg,tt\n", "row,where,value,unit,netlist\ncg,tt,abc,dB,x\n"])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "values.csv"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SystemExit):
        forms.read_values(path)


@pytest.mark.parametrize("code, passes", [(0, True), (1, True), (2, False)])
def test_a_missed_row_is_a_figure_but_an_error_fails(tmp_path, code, passes):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit\nr,tt,1,dB\n")
    process = subprocess.Popen([sys.executable, "-c", f"import sys; sys.exit({code})"])
    if passes:
        assert forms.finish(process, tmp_path) == tmp_path / "spec"
    else:
        with pytest.raises(SystemExit):
            forms.finish(process, tmp_path)


def test_a_run_without_values_fails(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(SystemExit):
        forms.finish(process, tmp_path)
