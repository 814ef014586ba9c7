import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import results

ROWS = {
    "gain": {"name": "gain", "min": 18, "unit": "dB", "about": "Gain"},
    "s11": {"name": "s11", "max": -7, "unit": "dB", "about": "Match"},
    "duty": {"name": "duty", "min": 23, "max": 27, "unit": "%", "about": "Duty"},
    "centre": {"name": "centre", "max": 1, "unit": "dB", "about": "Centre |V|"},
}
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def table_file(path, lines):
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def test_figures_and_verdicts(tmp_path):
    values = results.read_values(values_file(tmp_path / "values.csv", [
        "gain,ss_hot,24.1,dB,schematic", "gain,tt,25.5,dB,schematic", "s11,tt,-6.0,dB,schematic"]))
    judged = results.read_table(table_file(tmp_path / "table.md", [
        "| Gain | at least 18 | 24.1 | dB | ss_hot | 24.1 | 25.5 | met on the schematic |",
        "| Match | at most -7 | -6.0 | dB | tt | -6.0 | -6.0 | missed on the schematic |",
        "| Centre \\|V\\| | at most 1 | 0.5 | dB | tt | 0.5 | 0.5 | met on the schematic |"]))
    text = results.table(ROWS, values, results.verdicts(ROWS, judged), {"s11"})
    assert "| gain | at least 18 dB | 25.5 | 24.1 (ss_hot) | met on the schematic |" in text
    assert "| s11 | at most -7 dB | -6 | -6.0 (tt) | missed on the schematic (pending) |" in text
    assert "| duty | |  | | not run |" in text
    assert "| centre | at most 1 dB |  | 0.5 (tt) | met on the schematic |" in text
    assert judged["Centre |V|"][0] == "at most 1"


def test_verdicts_by_name_with_a_pipe():
    judged = {"Centre |V|": ("at most 1", "0.5", "dB", "tt", "met"), "Gain": ("at least 18", "24", "dB", "tt", "met"),
              "Other": ("at most 2", "3", "dB", "tt", "missed")}
    found = results.verdicts(ROWS, judged)
    assert found == {"centre": judged["Centre |V|"], "gain": judged["Gain"]}


@pytest.mark.parametrize("content", ["row,where,value\ngain,tt,1\n", "row,where,value,unit,netlist\ngain,tt,abc,dB,x\n",
                                     "row,where,value,unit,netlist\ngain,tt,nan,dB,x\n", "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(SystemExit):
        results.read_values(path)


@pytest.mark.parametrize("content", ["", "| Row | Worst |\n", HEADER + "| Gain | at least 18 | 24.1 |\n"])
def test_garbled_table_fails(tmp_path, content):
    path = tmp_path / "table.md"
    path.write_text(content)
    with pytest.raises(SystemExit):
        results.read_table(path)


def test_missing_values_fail(tmp_path):
    done = subprocess.run([sys.executable, str(results.ROOT / "benches/results.py"), str(tmp_path / "none.csv"),
                           "--commit", "HEAD", "--run", "test", "--out", str(tmp_path / "out.md")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not (tmp_path / "out.md").exists()


def test_readme_block_replaced_once():
    text = f"intro\n{results.README_START}\nold table\n{results.README_END}\nrest\n"
    new = results.readme_block(text, "| a | b |", "abc1234", "a run")
    assert "old table" not in new
    assert "| a | b |" in new and "abc1234 (a run)" in new
    assert new.startswith("intro\n") and new.endswith("rest\n")
    assert results.readme_block(new, "| c |", "def5678", "again").count("| c |") == 1


@pytest.mark.parametrize("text", ["no markers\n", f"{results.README_START}\n", f"{results.README_START}\n{results.README_END}\n{results.README_END}\n"])
def test_readme_block_needs_its_markers(text):
    with pytest.raises(SystemExit):
        results.readme_block(text, "| a |", "abc1234", "run")
