import numpy as np
import pytest

from measure import reenable
from measure.waveform import MeasureError, Waveforms
from synth import run

VDD = 1.8
STEP = 1e-9
LEVEL = 0.5


def write(path, widths=(1200e-9, 900e-9, 1100e-9), taus=((100e-9, 150e-9),) * 3,
          edges=None, end=11.4e-6, stuck=False, moving=0.0):
    """en on the deck's schedule; pre high from each fall until `width` after the rise
    (width 0: low throughout); vcm and bank return to LEVEL from 0.1 V below with their taus."""
    times = np.arange(0, end + STEP / 2, STEP)
    schedule = edges or [(fall, rise) for fall, rise, _ in reenable.EVENTS.values()]
    enable = np.full_like(times, VDD)
    pre = np.zeros_like(times)
    vcm = np.full_like(times, LEVEL) + moving * times / 0.3e-6
    bank = vcm.copy()
    for (fall, rise), width, (tau_vcm, tau_bank) in zip(schedule, widths, taus):
        enable -= VDD * (np.clip((times - fall) / 2e-9, 0, 1) - np.clip((times - rise) / 2e-9, 0, 1))
        if width > 0:
            pre[(times >= fall + 20e-9) & (times < rise + 1e-9 + width)] = VDD
        after = times >= rise
        vcm[after] = LEVEL - 0.1 * np.exp(-(times[after] - rise) / tau_vcm)
        bank[after] = LEVEL - 0.1 * np.exp(-(times[after] - rise) / tau_bank)
    if stuck:
        pre[times >= schedule[0][0]] = VDD
    columns = {"en": enable, "pre": pre, "vcm": vcm, "bank": bank}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(times, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return Waveforms(path)


def test_known_widths_and_settling(tmp_path):
    # a 0.1 V step decays into the 2% band of 0.5 V after tau*ln(10)
    figures = reenable.measure(write(tmp_path / "reenable.txt"), VDD)
    assert figures["precharge_0u2_ns"] == pytest.approx(1200, abs=1)
    assert figures["precharge_1u_ns"] == pytest.approx(900, abs=1)
    assert figures["precharge_3u_ns"] == pytest.approx(1100, abs=1)
    assert figures["precharge_min_ns"] == pytest.approx(900, abs=1)
    assert figures["vcm_settle_us"] == pytest.approx(0.1 * np.log(10), rel=0.02)
    assert figures["bank_settle_us"] == pytest.approx(0.15 * np.log(10), rel=0.02)


def test_worst_in_either_order(tmp_path):
    for widths, taus in (((800e-9, 1200e-9, 1300e-9), ((300e-9, 100e-9), (100e-9, 100e-9), (100e-9, 400e-9))),
                         ((1300e-9, 1200e-9, 800e-9), ((100e-9, 400e-9), (100e-9, 100e-9), (300e-9, 100e-9)))):
        figures = reenable.measure(write(tmp_path / "reenable.txt", widths, taus), VDD)
        assert figures["precharge_min_ns"] == pytest.approx(800, abs=1)
        assert figures["vcm_settle_us"] == pytest.approx(0.3 * np.log(10), rel=0.02)
        assert figures["bank_settle_us"] == pytest.approx(0.4 * np.log(10), rel=0.02)


def test_skipped_precharge_reads_zero(tmp_path):
    figures = reenable.measure(write(tmp_path / "reenable.txt", (0, 0, 700e-9)), VDD)
    assert figures["precharge_0u2_ns"] == 0
    assert figures["precharge_1u_ns"] == 0
    assert figures["precharge_3u_ns"] == pytest.approx(700, abs=1)
    assert figures["precharge_min_ns"] == 0


def test_unsettled_bank_reads_its_window(tmp_path, capsys):
    taus = ((100e-9, 100e-9), (100e-9, 2e-6), (100e-9, 100e-9))
    figures = reenable.measure(write(tmp_path / "reenable.txt", taus=taus), VDD)
    assert figures["bank_settle_1u_us"] == pytest.approx(2.3, abs=0.002)
    assert "bank after 1u is still outside" in capsys.readouterr().err


def test_precharge_that_never_ends_fails(tmp_path):
    with pytest.raises(MeasureError, match="never released"):
        reenable.measure(write(tmp_path / "reenable.txt", stuck=True), VDD)


def test_other_schedule_fails(tmp_path):
    edges = [(0.3e-6, 0.7e-6), (2.8e-6, 3.8e-6), (6.1e-6, 9.1e-6)]
    with pytest.raises(MeasureError, match="schedule"):
        reenable.measure(write(tmp_path / "reenable.txt", edges=edges), VDD)


def test_moving_reference_fails(tmp_path):
    with pytest.raises(MeasureError, match="no settled reference"):
        reenable.measure(write(tmp_path / "reenable.txt", moving=0.01), VDD)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the last window ends"):
        reenable.measure(write(tmp_path / "reenable.txt", end=10e-6), VDD)


def assert_fails(result, message):
    status, figures, errors = result
    assert status != 0
    assert not figures
    assert message in errors


def test_script_reads_the_run(tmp_path):
    write(tmp_path / "reenable.txt")
    status, figures, _ = run("reenable.py", folder=tmp_path)
    assert status == 0
    assert figures["precharge_min_ns"] == pytest.approx(900, abs=1)


def test_missing_file_fails(tmp_path):
    assert_fails(run("reenable.py", folder=tmp_path), "reenable.txt: no such file")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "reenable.txt"
    write(path)
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:4]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("reenable.py", folder=tmp_path), "no column bank")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "reenable.txt"
    write(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("reenable.py", folder=tmp_path), "line 501")


def test_nan_fails(tmp_path):
    path = tmp_path / "reenable.txt"
    write(path)
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    fields[2] = "nan"
    lines[700] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("reenable.py", folder=tmp_path), "pre is not finite at line 701")


def test_no_supply_fails(tmp_path):
    write(tmp_path / "reenable.txt")
    assert_fails(run("reenable.py", folder=tmp_path, vdd=None), "SIGNOFF_VDD")
