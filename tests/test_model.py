import math

import numpy as np
import pytest

from measure import blocks, model
from measure.waveform import MeasureError

OMEGA = 2 * math.pi * 915e6


def lna_runs(core, cc=10e-12, c1=0.2e-12, c2=1.8e-12, g_rg=50e-6):
    """AC runs of a known LNA network: the core admittance on rf_in, g and A, C1 from A to g,
    C2 and the bias resistor from g to ground, Cc from A to p. Each run forces one port."""
    runs = {}
    for drive in ("p", "rf_in", "g"):
        # unknowns vg, va; vs and vp are forced, g gets the test current in run g
        vs = 1.0 if drive == "rf_in" else 0.0
        vp = 1.0 if drive == "p" else 0.0
        test = 1.0 if drive == "g" else 0.0
        y1, y2, yc = 1j * OMEGA * c1, 1j * OMEGA * c2 + g_rg, 1j * OMEGA * cc
        matrix = np.array([
            [core[1, 1] + y1 + y2, core[1, 2] - y1],
            [core[2, 1] - y1, core[2, 2] + y1 + yc],
        ])
        right = np.array([test - core[1, 0] * vs, yc * vp - core[2, 0] * vs])
        vg, va = np.linalg.solve(matrix, right)
        core_current = core @ np.array([vs, vg, va])
        runs[drive] = {
            "vs": vs, "vg": vg, "va": va, "vp": vp,
            "ip": yc * (vp - va),
            "is": core_current[0],
            "ig": core_current[1] - test,
        }
    return runs


CORE = np.array([
    [0.1 + 1j * OMEGA * 0.6e-12, -0.08 - 1j * OMEGA * 0.4e-12, -0.002],
    [1j * OMEGA * -0.5e-12, 1j * OMEGA * 0.8e-12, 1j * OMEGA * -0.1e-12],
    [-0.1 + 1j * OMEGA * 0.3e-12, 0.08 - 1j * OMEGA * 0.2e-12, 0.004 + 1j * OMEGA * 0.45e-12],
])


def test_lna_admittances_known_network():
    cc, c1, c2, g_rg, core = model.lna_admittances(lna_runs(CORE), OMEGA)
    assert cc == pytest.approx(10e-12, rel=1e-9)
    assert c1 == pytest.approx(0.2e-12, rel=1e-6)
    assert c2 == pytest.approx(1.8e-12, rel=1e-6)
    assert g_rg == pytest.approx(50e-6, rel=1e-6)
    assert np.allclose(core, CORE, rtol=1e-6, atol=1e-9)


def test_lna_admittances_drop_the_gate_conductance():
    lossy = CORE.copy()
    lossy[1] += 20e-6
    _, _, _, _, core = model.lna_admittances(lna_runs(lossy), OMEGA)
    assert np.allclose(core[1].real, 0.0)
    assert np.allclose(core[1].imag, CORE[1].imag, rtol=1e-6)
    assert np.allclose(core[0], CORE[0], rtol=1e-6)


def test_lna_admittances_swapped_runs_fail():
    runs = lna_runs(CORE)
    runs["p"], runs["g"] = runs["g"], runs["p"]
    with pytest.raises(MeasureError):
        model.lna_admittances(runs, OMEGA)


def test_lna_admittances_current_sign_fails():
    runs = lna_runs(CORE)
    for run in runs.values():
        run["ip"] = -run["ip"]
    with pytest.raises(MeasureError):
        model.lna_admittances(runs, OMEGA)


def branch(resistance, capacitance, conductance, frequency):
    return 1 / (resistance + 1 / (conductance + 2j * math.pi * frequency * capacitance))


def test_wide_bank_known_branch():
    low, high = 100e3, 30e6
    resistance, capacitance, conductance = model.wide_bank(
        branch(26.0, 165e-12, 50e-6, low), branch(26.0, 165e-12, 50e-6, high), low, high)
    assert resistance == pytest.approx(26.0, rel=1e-6)
    assert capacitance == pytest.approx(165e-12, rel=1e-6)
    assert conductance == pytest.approx(50e-6, rel=1e-4)


def test_wide_bank_swapped_frequencies_fail():
    low, high = 100e3, 30e6
    with pytest.raises(MeasureError):
        model.wide_bank(branch(26.0, 165e-12, 50e-6, high), branch(26.0, 165e-12, 50e-6, low), low, high)


def test_pole_frequency_one_pole():
    frequency = np.logspace(5, 10, 101)
    magnitude = 2.0 / np.abs(1 + 1j * frequency / 300e6)
    assert model.pole_frequency(frequency, magnitude) == pytest.approx(300e6, rel=0.01)


def test_pole_frequency_without_a_fall_fails():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(MeasureError):
        model.pole_frequency(frequency, np.full(21, 2.0))


def test_one_period_keeps_phase_order():
    flo = 915e6
    time = np.arange(0, 40 / flo, 1e-12)
    phases = [np.where(((time * flo - k / 4) % 1) < 0.25, 1.8, 0.0) for k in range(4)]
    gates = model.one_period(time, phases, flo)
    highs = [np.flatnonzero(gate > 0.9)[len(np.flatnonzero(gate > 0.9)) // 2] for gate in gates]

    # phase k is high a quarter period after phase k - 1
    for k in range(1, 4):
        assert (highs[k] - highs[k - 1]) % model.STEPS == pytest.approx(model.STEPS / 4, abs=2)
    assert all(abs(np.mean(gate > 0.9) - 0.25) < 0.01 for gate in gates)


def test_one_period_short_transient_fails():
    flo = 915e6
    time = np.arange(0, 10 / flo, 1e-12)
    with pytest.raises(MeasureError):
        model.one_period(time, [np.zeros_like(time)] * 4, flo)


def test_ac_magnitude(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain gain\n 1e5 3 4\n 1e6 0 2\n")
    frequency, magnitude = model.ac_magnitude(path)
    assert list(frequency) == [1e5, 1e6]
    assert list(magnitude) == [5.0, 2.0]


@pytest.mark.parametrize("text", [
    "",
    " frequency gain\n 1e5 3\n 1e6 2\n",
    " frequency gain gain\n 1e5 3 x\n 1e6 0 2\n",
    " frequency gain gain\n 1e5 3 nan\n 1e6 0 2\n",
    " frequency gain gain\n 1e5 3 4\n",
])
def test_ac_magnitude_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.ac_magnitude(path)


def test_printed_needs_exactly_one_number():
    assert blocks.printed("gm_gate = 0.08\n", "gm_gate") == 0.08
    for text in ("", "gm_gate = 0.08\ngm_gate = 0.09\n", "gm_gate = nan\n", "gm_gate = x\n"):
        with pytest.raises(MeasureError):
            blocks.printed(text, "gm_gate")


# blocker walk: flat 20 dB gain, then 1 dB lost per dB of blocker above the knee
def knee_gain(knee):
    return lambda level: 20.0 - max(0.0, level - knee)


@pytest.mark.parametrize("knee", [-21.0, -9.5, 4.0])
def test_desense_point_known_knee(knee):
    assert model.desense_point(knee_gain(knee), 20.0) == pytest.approx(knee + 1.0, abs=0.01)


def test_desense_point_stops_at_the_first_drop():
    levels = []

    def gain(level):
        levels.append(level)
        return knee_gain(-20.0)(level)

    model.desense_point(gain, 20.0)
    assert max(levels) < -14.0


def test_desense_point_without_a_drop_fails():
    with pytest.raises(MeasureError, match="stops too low"):
        model.desense_point(lambda level: 20.0, 20.0)


def test_desense_point_dropped_from_the_start_fails():
    with pytest.raises(MeasureError, match="starts too high"):
        model.desense_point(lambda level: 18.0, 20.0)
