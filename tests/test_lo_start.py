import numpy as np
import pytest

from synth import run, write_wrdata

FLO = 915e6
CLOCK = 1 / (2 * FLO)
VDD = 1.8
STEP = 2e-12
EDGE = 20e-12


def clock(time, still, excess, decay, final=50.0, gap=None):
    """clk held low until still, then periods of CLOCK whose duty starts `excess` points
    away from final and decays by exp(-t / decay). gap = (start, stop) stops it again."""
    wave = np.zeros_like(time)
    count = int((time[-1] - still) / CLOCK) + 1
    for k in range(count):
        rise = still + k * CLOCK
        if gap and gap[0] <= rise < gap[1]:
            continue
        duty = final + excess * np.exp(-k * CLOCK / decay)
        fall = rise + duty / 100 * CLOCK
        wave += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * wave


def expected(still, excess, decay, final=50.0, band=1.0):
    """First rising edge from which every period lies within band of the final duty."""
    periods = np.arange(400)
    outside = np.flatnonzero(np.abs(excess) * np.exp(-periods * CLOCK / decay) > band)
    return still + ((outside[-1] + 1) if len(outside) else 0) * CLOCK


def start_file(path, low, high, duration=120e-9):
    time = STEP * np.arange(round(duration / STEP) + 1)
    write_wrdata(path, time, {"clk_low": clock(time, *low), "clk_high": clock(time, *high),
                              "dcc_low": np.zeros_like(time), "dcc_high": np.zeros_like(time)})


def measure(folder):
    return run("lo_start.py", "--flo", str(FLO), folder=folder, vdd=VDD)


# decays chosen so that no period sits near the band's edge
LOW = (30e-9, 25.0, 3.1e-9, 47.0)
HIGH = (20e-9, -35.0, 4.3e-9, 52.0)


def test_known_start(tmp_path):
    start_file(tmp_path / "lo_start.txt", LOW, HIGH)
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["still_low_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["still_high_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["start_low_ns"] == pytest.approx(expected(*LOW) * 1e9, abs=0.01)
    assert figures["start_high_ns"] == pytest.approx(expected(*HIGH) * 1e9, abs=0.01)
    assert figures["duty_low_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["duty_high_pct"] == pytest.approx(52.0, abs=0.05)


@pytest.mark.parametrize("low, high", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_start_in_either_order(tmp_path, low, high):
    start_file(tmp_path / "lo_start.txt", low, high)
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["start_ns"] == pytest.approx(max(expected(*low), expected(*high)) * 1e9, abs=0.01)


def test_clock_that_stops_again_counts_as_unsettled(tmp_path):
    time = STEP * np.arange(round(120e-9 / STEP) + 1)
    stalled = clock(time, 10e-9, 5.0, 1e-9, gap=(60e-9, 65e-9))
    write_wrdata(tmp_path / "lo_start.txt", time, {"clk_low": stalled, "clk_high": clock(time, *HIGH)})
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["start_low_ns"] > 65.0


def test_unsettled_end_fails(tmp_path):
    start_file(tmp_path / "lo_start.txt", (20e-9, 25.0, 40e-9), HIGH)
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "still moves" in errors


def test_clock_that_never_runs_fails(tmp_path):
    start_file(tmp_path / "lo_start.txt", (200e-9, 0.0, 1e-9), HIGH)
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "fewer than" in errors


def test_missing_column_fails(tmp_path):
    time = STEP * np.arange(round(120e-9 / STEP) + 1)
    write_wrdata(tmp_path / "lo_start.txt", time, {"clk_low": clock(time, *LOW)})
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "no column clk_high" in errors


def test_missing_file_fails(tmp_path):
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "no such file" in errors


def test_garbled_file_fails(tmp_path):
    start_file(tmp_path / "lo_start.txt", LOW, HIGH)
    path = tmp_path / "lo_start.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e-", "e~", 1)
    path.write_text("".join(lines))
    status, figures, errors = measure(tmp_path)
    assert status != 0 and not figures
