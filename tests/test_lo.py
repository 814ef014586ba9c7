import numpy as np
import pytest

from synth import FLO, PERIOD, lo_file, pulses, run

PS = 1e-12
QUARTER_TURN = 360 * FLO * 15 * PS


def measure(folder, *names, periods=20):
    status, figures, errors = run("lo.py", "--flo", str(FLO), "--periods", str(periods),
                                  *names, folder=folder)
    assert status == 0, errors
    return figures


def test_ideal_phases(tmp_path):
    lo_file(tmp_path / "lo.txt")
    figures = measure(tmp_path, "lo.txt")
    assert figures == pytest.approx({"duty_min_pct": 25.0, "duty_max_pct": 25.0,
                                     "gap_min_ps": 0.0, "iq_phase_err_deg": 0.0,
                                     "skew_ps": 0.0}, abs=0.01)


@pytest.mark.parametrize("narrow, wide", [(1, 2), (2, 1)])
def test_duty(tmp_path, narrow, wide):
    lo_file(tmp_path / "lo.txt", fall={narrow: -0.01 * PERIOD, wide: 0.01 * PERIOD})
    figures = measure(tmp_path, "lo.txt")
    assert figures["duty_min_pct"] == pytest.approx(24.0, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(26.0, abs=0.01)


@pytest.mark.parametrize("early, late, expected", [
    (0, 2, -8.0),
    (2, 0, -8.0),
    ({0: -10, 1: -6, 2: -10, 3: -10}, None, 6.0),
    ({0: -6, 1: -10, 2: -10, 3: -10}, None, 6.0),
])
def test_gap(tmp_path, early, late, expected):
    if late is None:
        fall = {k: shift * PS for k, shift in early.items()}
    else:
        fall = {early: -10 * PS, late: 8 * PS}
    lo_file(tmp_path / "lo.txt", fall=fall)
    assert measure(tmp_path, "lo.txt")["gap_min_ps"] == pytest.approx(expected, abs=0.01)


def test_one_late_edge_sets_the_gap(tmp_path):
    def one_late(time, columns):
        start = 0.3e-9 + 22 * PERIOD
        late = pulses(time, start + PERIOD / 2, start + 3 * PERIOD / 4 + 8 * PS)
        period = (time > start) & (time < start + PERIOD)
        columns["ph2"] = np.where(period, late, columns["ph2"])

    lo_file(tmp_path / "lo.txt", edit=one_late)
    assert measure(tmp_path, "lo.txt")["gap_min_ps"] == pytest.approx(-8.0, abs=0.01)


@pytest.mark.parametrize("delay", [15 * PS, -15 * PS])
def test_iq_phase_error_is_a_magnitude(tmp_path, delay):
    shift = {1: delay, 3: delay}
    lo_file(tmp_path / "lo.txt", rise=shift, fall=shift)
    figures = measure(tmp_path, "lo.txt")
    assert figures["iq_phase_err_deg"] == pytest.approx(QUARTER_TURN, abs=0.02)
    assert QUARTER_TURN == pytest.approx(4.94, abs=0.01)


def test_swapped_quadrature(tmp_path):
    def swap(time, columns):
        columns["ph1"], columns["ph3"] = columns["ph3"], columns["ph1"]

    lo_file(tmp_path / "lo.txt", edit=swap)
    assert measure(tmp_path, "lo.txt")["iq_phase_err_deg"] == pytest.approx(180.0, abs=0.02)


@pytest.mark.parametrize("fall, rise, expected", [(2, 2, 2.0), (-2, -2, -2.0), (2, 4, 3.0)])
def test_skew(tmp_path, fall, rise, expected):
    lo_file(tmp_path / "lo.txt", clkb_fall=fall * PS, clkb_rise=rise * PS)
    assert measure(tmp_path, "lo.txt")["skew_ps"] == pytest.approx(expected, abs=0.01)


WORST = {
    "duty_min_pct": ({"fall": {1: -0.02 * PERIOD}}, {"fall": {2: 0.01 * PERIOD}}, 23.0),
    "duty_max_pct": ({"fall": {1: -0.02 * PERIOD}}, {"fall": {2: 0.01 * PERIOD}}, 26.0),
    "gap_min_ps": ({"fall": {2: 8 * PS}}, {"fall": {0: 3 * PS}}, -8.0),
    "iq_phase_err_deg": ({"rise": {1: 10 * PS, 3: 10 * PS}, "fall": {1: 10 * PS, 3: 10 * PS}},
                         {"rise": {1: 15 * PS, 3: 15 * PS}, "fall": {1: 15 * PS, 3: 15 * PS}},
                         QUARTER_TURN),
    "skew_ps": ({"clkb_fall": 2 * PS, "clkb_rise": 2 * PS},
                {"clkb_fall": -3 * PS, "clkb_rise": -3 * PS}, -3.0),
}


@pytest.mark.parametrize("name", WORST)
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_files(tmp_path, name, reverse):
    first, second, expected = WORST[name]
    lo_file(tmp_path / "a.txt", **first)
    lo_file(tmp_path / "b.txt", **second)
    order = ("b.txt", "a.txt") if reverse else ("a.txt", "b.txt")
    assert measure(tmp_path, *order)[name] == pytest.approx(expected, abs=0.02)


def test_phase_that_never_switches_fails(tmp_path):
    def stuck(time, columns):
        columns["ph2"] = np.zeros_like(time)

    lo_file(tmp_path / "lo.txt", edit=stuck)
    status, figures, errors = run("lo.py", "--flo", str(FLO), "lo.txt", folder=tmp_path)
    assert status != 0 and not figures
    assert "ph2 never crosses" in errors


def test_missing_edges_fail(tmp_path):
    def stops(time, columns):
        columns["ph1"][time > 25 * PERIOD] = 0.0

    lo_file(tmp_path / "lo.txt", edit=stops)
    status, figures, errors = run("lo.py", "--flo", str(FLO), "lo.txt", folder=tmp_path)
    assert status != 0 and not figures
    assert "ph1 has" in errors


def test_short_file_fails(tmp_path):
    lo_file(tmp_path / "lo.txt", periods=15)
    status, figures, errors = run("lo.py", "--flo", str(FLO), "lo.txt", folder=tmp_path)
    assert status != 0 and not figures
    assert "fewer than 20 LO periods" in errors


def test_one_missing_file_fails(tmp_path):
    lo_file(tmp_path / "a.txt")
    status, figures, errors = run("lo.py", "--flo", str(FLO), "a.txt", "b.txt", folder=tmp_path)
    assert status != 0 and not figures
    assert "b.txt: no such file" in errors


def test_files_from_a_list(tmp_path):
    lo_file(tmp_path / "a.txt")
    lo_file(tmp_path / "b.txt", rise={1: 0.01 * PERIOD})
    (tmp_path / "list.txt").write_text("a.txt b.txt\n")
    both = measure(tmp_path, "@list.txt")
    assert both == measure(tmp_path, "a.txt", "b.txt")
    assert both["duty_min_pct"] == pytest.approx(24.0, abs=0.01)
    (tmp_path / "list.txt").write_text("a.txt\n")
    assert measure(tmp_path, "@list.txt")["duty_min_pct"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("listing", [None, "", "a.txt missing.txt\n"])
def test_bad_list_fails(tmp_path, listing):
    lo_file(tmp_path / "a.txt")
    if listing is not None:
        (tmp_path / "list.txt").write_text(listing)
    status, figures, errors = run("lo.py", "--flo", str(FLO), "@list.txt", folder=tmp_path)
    assert status != 0 and not figures
