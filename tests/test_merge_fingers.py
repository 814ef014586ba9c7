"""layout/merge_fingers.py on small hand-written netlists with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))

from merge_fingers import MergeError, merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def finger(name, d, g, s, b, model, w=5, l=0.15, ad=1.0, as_=2.0, pd=3.0, ps=4.0):
    return f"{name} {d} {g} {s} {b} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n"


def devices(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].startswith("Xm"):
            sizes = dict(token.split("=") for token in tokens[6:])
            found[tuple(tokens[1:6])] = {name: float(value) for name, value in sizes.items()}
    return found


def test_three_fingers_become_one_device_with_summed_sizes():
    lines = [".subckt core p bb vss\n"]
    lines += [finger(f"X{i}", "p", "ph", "bb", "vss", NFET, ad=1.0 + i, as_=2.0, pd=3.0, ps=4.0 + i)
              for i in range(3)]
    lines += ["X9 bb vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", "C1 p vss 2.5f\n", ".ends\n"]
    merged, count = merge(lines)
    assert count == 2
    found = devices(merged)
    assert list(found) == [("bb", "ph", "p", "vss", NFET)]
    sizes = found[("bb", "ph", "p", "vss", NFET)]
    # Magic wrote p as drain; sorted, bb is the drain, so drain and source data swap
    assert sizes["w"] == 5 and sizes["m"] == 3 and sizes["mult"] == 3 and sizes["l"] == 0.15
    # means of the fingers, so that m times them gives Magic's totals
    assert sizes["ad"] == pytest.approx(2.0) and sizes["as"] == pytest.approx(2.0)
    assert sizes["pd"] == pytest.approx(5.0) and sizes["ps"] == pytest.approx(3.0)
    # every other line is kept, in place
    assert merged[0] == lines[0] and merged[2:] == lines[4:]


def test_a_finger_written_the_other_way_round_joins_with_its_data_swapped():
    lines = [finger("X0", "a", "g", "b", "vss", NFET, ad=1, as_=10, pd=2, ps=20),
             finger("X1", "b", "g", "a", "vss", NFET, ad=10, as_=1, pd=20, ps=2)]
    merged, count = merge(lines)
    assert count == 1
    sizes = devices(merged)[("a", "g", "b", "vss", NFET)]
    assert sizes["m"] == 2 and sizes["w"] == 5
    # drain a has 1 from X0 and 1 from X1 (whose source is a)
    assert sizes["ad"] == pytest.approx(1) and sizes["as"] == pytest.approx(10)
    assert sizes["pd"] == pytest.approx(2) and sizes["ps"] == pytest.approx(20)


def test_fingers_that_differ_stay_apart():
    lines = [finger("X0", "a", "g", "b", "vss", NFET),
             finger("X1", "a", "g", "b", "vss", NFET, w=6),
             finger("X2", "a", "g", "b", "vss", NFET, l=1),
             finger("X3", "a", "g", "b", "vss", PFET),
             finger("X4", "a", "h", "b", "vss", NFET),
             finger("X5", "a", "g", "b", "vdd", NFET)]
    merged, count = merge(lines)
    assert count == 0
    lines_out = [line for line in merged if line.startswith("Xm")]
    assert len(lines_out) == 6 and all(line.endswith(" m=1 mult=1\n") for line in lines_out)


def test_a_device_with_nf_or_m_of_its_own_is_copied():
    line = "xm1 a g b vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=10 ad=1 as=1 pd=1 ps=1\n"
    merged, count = merge([line, line])
    assert merged == [line, line] and count == 0
    line = "X3 a g b vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1 as=1 pd=1 ps=1 m=2\n"
    merged, count = merge([line, line])
    assert merged == [line, line] and count == 0


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=x ps=4 w=5 l=0.15\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 ps=4 w=5 l=0.15\n",
])
def test_a_garbled_transistor_fails(line):
    with pytest.raises(MergeError):
        merge([line])


def test_the_command_fails_on_a_missing_or_empty_input(tmp_path):
    script = LAYOUT / "merge_fingers.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(script), str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()
