"""The mixer_core_slices deck's own arithmetic, run by ngspice on ideal branches."""
import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "mixer_core_slices.sp"
CONTROL = re.search(r"^\.control$.*?^\.endc$", DECK.read_text(), re.M | re.S).group(0)

# each branch an ideal resistor into a 27 pF bank, switched on by k like the core
BRANCH = "r{i} p n{i} {{k == {i} ? {r} : 1e12}}\nc{i} n{i} 0 27p\n"
BARE = "rs q qb {{k < 0 ? 1e12 : {r}}}\ncs qb 0 27p\ncq q 0 40f\n"


def run(tmp_path, branches, switch, shunt="300f", bare=True):
    netlist = "ideal slices\n.param k=0 vdd=1.8\nip 0 p dc 0 ac 1\n"
    netlist += f"cp p 0 {shunt}\nrp p 0 100meg\n"
    netlist += "".join(BRANCH.format(i=i, r=r) for i, r in enumerate(branches))
    if bare:
        netlist += "iq 0 q dc 0 ac 1\nrq q 0 100meg\n" + BARE.format(r=switch)
    deck = tmp_path / "slices.sp"
    deck.write_text(netlist + CONTROL + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_wiring_is_the_largest_branch_less_the_switch(tmp_path):
    figures = run(tmp_path, [23.0, 21.0, 22.0, 20.0], 15.0)
    assert figures["wiring_ohm"] == pytest.approx(8.0, abs=1e-3)
    assert figures["r_switch"] == pytest.approx(15.0, abs=1e-3)


def test_largest_branch_found_in_either_order(tmp_path):
    figures = run(tmp_path, [20.0, 22.0, 21.0, 23.0], 15.0)
    assert figures["wiring_ohm"] == pytest.approx(8.0, abs=1e-3)
    assert figures["r_branch3"] == pytest.approx(23.0, abs=1e-3)


def test_shunt_at_p_is_taken_out(tmp_path):
    # the raw real part falls by about 2*R*C_P/C_bank, the branch figure does not
    figures = run(tmp_path, [20.0, 20.0, 20.0, 20.0], 15.0, shunt="1p")
    omega = 2 * math.pi * 100e6
    branch = 20.0 + 1 / (1j * omega * 27e-12)
    raw = 1 / (1 / branch + 1j * omega * 1e-12)
    assert figures["r_slice0"] == pytest.approx(raw.real, abs=1e-3)
    assert raw.real < 19.0
    assert figures["r_branch0"] == pytest.approx(20.0, abs=1e-3)
    assert figures["c_p_off_ff"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["c_switch_off_ff"] == pytest.approx(40.0, rel=1e-3)


def test_spread_of_unequal_branches(tmp_path):
    figures = run(tmp_path, [21.0, 20.0, 20.0, 20.0], 15.0, shunt="1f")
    assert figures["r_spread_pct"] == pytest.approx(100 / 20.25, rel=2e-3)


def test_missing_bare_switch_gives_no_figure(tmp_path):
    figures = run(tmp_path, [20.0, 20.0, 20.0, 20.0], 15.0, bare=False)
    assert "wiring_ohm" not in figures or figures["wiring_ohm"] != figures["wiring_ohm"]
