import numpy as np
import pytest

from measure import toggle
from measure.startup import CHARGE, SIGNALS
from synth import charge, run, write_wrdata

FLO = 915e6
STEP = 1e-9
VDD = 1.8
WIDTHS = (1300e-9, 1250e-9, 1270e-9)


def write(path, run_name, taus, widths=WIDTHS, end=None):
    """Every signal steps at each en rise (and at the bw_sel step) and settles exponentially
    with that window's time constant; pre is high from each fall until `width` after the rise."""
    end = end or (toggle.BW_SEL[1] if run_name == "bw0" else toggle.EN_EVENTS["3u"][2])
    times = np.arange(0, end + STEP / 2, STEP)
    enable = np.full_like(times, VDD)
    pre = np.zeros_like(times)
    level = np.full_like(times, 0.5)
    starts = [rise for _, rise, _ in toggle.EN_EVENTS.values()]
    if run_name == "bw0":
        starts.append(toggle.BW_SEL[0])
    for (fall, rise, _), width in zip(toggle.EN_EVENTS.values(), widths):
        enable -= VDD * (np.clip((times - fall) / 2e-9, 0, 1) - np.clip((times - rise) / 2e-9, 0, 1))
        if width > 0:
            pre[(times >= fall + 20e-9) & (times < rise + 1e-9 + width)] = VDD
    for start, tau in zip(starts, taus):
        after = times >= start
        level[after] = 0.5 + 0.2 * np.exp(-(times[after] - start) / tau)
    columns = {signal: level for signal in SIGNALS}
    # supply charge of a current with the same shape, 40 mA per volt of level
    columns[CHARGE] = charge(times, 0.04 * level)
    columns["en"] = enable
    columns["pre"] = pre
    columns["outi"] = np.where(times > toggle.BW_SEL[0], 3e-3, 0.0)
    write_wrdata(path, times, columns)


def write_both(folder, taus0=(100e-9, 200e-9, 300e-9, 150e-9), taus1=(120e-9, 220e-9, 320e-9),
               widths0=WIDTHS, widths1=WIDTHS):
    write(folder / "toggle_bw0", "bw0", taus0, widths0)
    write(folder / "toggle_bw1", "bw1", taus1, widths1)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    write_both(folder)
    return toggle.measure(folder, FLO, 16, VDD)


def test_known_settling_and_precharge(known):
    # 0.2 V over 0.5 V settles into 2% after tau*ln(20)
    figures, failures = known
    assert not failures
    for run_name, taus in (("bw0", (100e-9, 200e-9, 300e-9)), ("bw1", (120e-9, 220e-9, 320e-9))):
        for event, tau in zip(toggle.EN_EVENTS, taus):
            assert figures[f"settle_{run_name}_en_{event}_us"] == pytest.approx(tau * np.log(20) * 1e6, rel=0.05)
        for event, width in zip(toggle.EN_EVENTS, WIDTHS):
            assert figures[f"precharge_{run_name}_{event}_ns"] == pytest.approx(width * 1e9, abs=1)
    assert figures["settle_bw0_bw_sel_us"] == pytest.approx(150e-9 * np.log(20) * 1e6, rel=0.05)
    assert figures["settle_en_us"] == pytest.approx(320e-9 * np.log(20) * 1e6, rel=0.05)
    assert figures["precharge_min_ns"] == pytest.approx(1250, abs=1)
    assert figures["outi_offset_after_bw_sel_mv"] == pytest.approx(3.0)


def test_worst_in_either_order(tmp_path):
    slow, fast = 400e-9, 100e-9
    for taus0, taus1, widths0, widths1 in (
            ((slow, fast, fast, fast), (fast, fast, fast), (800e-9, 1300e-9, 1300e-9), WIDTHS),
            ((fast, fast, fast, fast), (fast, fast, slow), WIDTHS, (1300e-9, 1300e-9, 800e-9))):
        write_both(tmp_path, taus0, taus1, widths0, widths1)
        figures, failures = toggle.measure(tmp_path, FLO, 16, VDD)
        assert not failures
        assert figures["settle_en_us"] == pytest.approx(slow * np.log(20) * 1e6, rel=0.05)
        assert figures["precharge_min_ns"] == pytest.approx(800, abs=1)


def test_skipped_precharge_reads_zero(tmp_path):
    write_both(tmp_path, widths1=(0, 0, 700e-9))
    figures, failures = toggle.measure(tmp_path, FLO, 16, VDD)
    assert not failures
    assert figures["precharge_bw1_0u2_ns"] == 0
    assert figures["precharge_min_ns"] == 0


def test_failed_window_is_listed_with_the_others(tmp_path):
    # bank settling with 3 us in the 1 us window of the 1 MHz run: still moving at its end
    write_both(tmp_path, taus1=(100e-9, 3e-6, 100e-9))
    figures, failures = toggle.measure(tmp_path, FLO, 16, VDD)
    assert len(failures) == 1 and failures[0].startswith("bw1 en_1u, ") and "still moving" in failures[0]
    assert "settle_bw1_en_3u_us" in figures and "settle_bw0_en_1u_us" in figures
    assert "settle_en_us" not in figures


def test_short_run_fails(tmp_path):
    write_both(tmp_path)
    write(tmp_path / "toggle_bw0", "bw0", (1e-7,) * 4, end=13e-6)
    figures, failures = toggle.measure(tmp_path, FLO, 16, VDD)
    assert failures == ["bw0: toggle_bw0 ends at 1.3e-05 s, before its last window ends at 1.47e-05 s"]
    assert "settle_en_us" not in figures


def test_run_cut_after_its_first_window(tmp_path):
    # a record that runs only the 1 MHz setting up to the end of the 0.2 us window
    write(tmp_path / "toggle_bw1", "bw1", (150e-9,), end=toggle.EN_EVENTS["0u2"][2])
    status, figures, _ = run("toggle.py", "--flo", str(FLO), "--runs", "bw1", "--windows", "0u2",
                             folder=tmp_path)
    assert status == 0
    assert figures["settle_en_us"] == pytest.approx(150e-9 * np.log(20) * 1e6, rel=0.05)
    assert figures["precharge_min_ns"] == pytest.approx(WIDTHS[0] * 1e9, abs=1)
    assert "settle_bw1_en_1u_us" not in figures


def test_missing_run_fails(tmp_path):
    write(tmp_path / "toggle_bw0", "bw0", (1e-7,) * 4)
    status, figures, errors = run("toggle.py", "--flo", str(FLO), folder=tmp_path)
    assert status != 0
    assert "toggle_bw1: no such file" in errors
    assert "settle_en_us" not in figures


def test_garbled_run_fails(tmp_path):
    write_both(tmp_path)
    path = tmp_path / "toggle_bw1"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, errors = run("toggle.py", "--flo", str(FLO), folder=tmp_path)
    assert status != 0
    assert "line 1001" in errors
    assert "settle_en_us" not in figures
