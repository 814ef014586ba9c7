import numpy as np
import pytest

from synth import run, write_ac, write_wrdata

FLO = 915e6
CLOCK = 1 / (2 * FLO)
VDD = 1.8
TONE = 1e-6
TONES = [k / (128 * CLOCK) for k in (1, 2, 4, 8)]
SETTLED = 0.84
# open-loop impedance at dcc: 0.6 pF
CAPACITANCE = 0.6e-12


def return_ratio(frequency, gain=-2.2, rest=15.0, poles=(0.7e6, 60e6), delay=CLOCK / 2):
    """Known loop: the clock path's gain, then rest over two poles back to the input gate."""
    rest_of_loop = rest / ((1 + 1j * frequency / poles[0]) * (1 + 1j * frequency / poles[1]))
    return -gain * rest_of_loop * np.exp(-2j * np.pi * frequency * delay), rest_of_loop


def closed_file(path, ratio=None, drift=0.0, step=20e-12):
    time = step * np.arange(round(320 * CLOCK / step) + 1)
    dcc = SETTLED + drift * time / time[-1]
    for frequency in TONES:
        loop = return_ratio(frequency)[0] if ratio is None else ratio(frequency)
        closed = 1 / (2j * np.pi * frequency * CAPACITANCE) / (1 + loop)
        dcc = dcc + np.real(closed * -1j * TONE * np.exp(2j * np.pi * frequency * time))
    write_wrdata(path, time, {"dcc": dcc})


def square(time, duty, edge=20e-12):
    """Clock of period CLOCK rising at 0, duty as a share of the period at each sample."""
    phase = time % CLOCK
    up = np.clip(phase / edge + 0.5, 0, 1) + np.clip((phase - CLOCK) / edge + 0.5, 0, 1)
    down = np.clip((phase - duty * CLOCK) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def forced_file(path, gain=-2.2, swap=False, levels=None, step=2e-12):
    time = step * np.arange(round(72 * CLOCK / step) + 1)
    levels = levels or (SETTLED - 0.03, SETTLED, SETTLED + 0.03)
    step_of = np.minimum((time / (24 * CLOCK)).astype(int), len(levels) - 1)
    dcc = np.array(levels)[step_of]
    # clk's duty from the clock path's gain: average of clk - clkb = gain (dcc - settled)
    duty = 0.5 + gain * (dcc - SETTLED) / (2 * VDD)
    clk = square(time, duty)
    clkb = VDD - clk
    if swap:
        clk, clkb = clkb, clk
    write_wrdata(path, time, {"dcc": dcc, "clk": clk, "clkb": clkb})


def ac_files(folder, rest=15.0, poles=(0.7e6, 60e6)):
    frequency = np.logspace(4, 9, 101)
    rest_of_loop = return_ratio(frequency, rest=rest, poles=poles)[1]
    half = np.full(len(frequency), 0.5 + 0j)
    write_ac(folder / "loop_ac.txt", frequency, {"vin": rest_of_loop, "vclk": half, "vclkb": -half})
    tones = TONES[0] * np.arange(1, 9)
    write_ac(folder / "loop_z.txt", tones, {"vdcc": 1 / (2j * np.pi * tones * CAPACITANCE)})
    return frequency


def make_folder(folder, **forced):
    closed_file(folder / "loop_closed.txt")
    forced_file(folder / "loop_forced.txt", **forced)
    return ac_files(folder)


def measure(folder):
    return run("duty_loop.py", "--flo", str(FLO), "--tone", str(TONE), folder=folder)


def test_known_loop(tmp_path):
    frequency = make_folder(tmp_path)
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    ratio = return_ratio(frequency)[0]
    assert figures["vector_margin"] == pytest.approx(np.min(np.abs(1 + ratio)), abs=2e-3)
    assert figures["clock_gain"] == pytest.approx(-2.2, rel=5e-3)
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(abs(ratio[0])), abs=0.05)
    assert figures["dcc_v"] == pytest.approx(SETTLED, abs=1e-4)

    # unity crossing and phase there, by bisection on the known loop
    low, high = 1e6, 1e9
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(return_ratio(middle)[0]) > 1 else (low, middle)
    assert figures["unity_mhz"] == pytest.approx(low / 1e6, rel=0.01)
    phase = 180 + np.degrees(np.angle(return_ratio(low)[0]))
    assert figures["phase_margin_deg"] == pytest.approx(phase, abs=0.5)
    tones = min(abs(1 + return_ratio(frequency)[0]) for frequency in TONES)
    assert figures["tone_margin"] == pytest.approx(tones, abs=2e-3)


def test_clock_gain_counts_the_difference_once(tmp_path):
    # half the clock path's gain: the margin must move, not just the gain figure
    make_folder(tmp_path, gain=-1.1)
    closed_file(tmp_path / "loop_closed.txt", ratio=lambda f: return_ratio(f, gain=-1.1)[0])
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["clock_gain"] == pytest.approx(-1.1, rel=5e-3)
    frequency = np.logspace(4, 9, 101)
    assert figures["vector_margin"] == pytest.approx(np.min(np.abs(1 + return_ratio(frequency, gain=-1.1)[0])), abs=2e-3)


def test_swapped_clocks_are_positive_feedback(tmp_path):
    make_folder(tmp_path, swap=True)
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "positive feedback" in errors


def test_tones_that_disagree_fail(tmp_path):
    make_folder(tmp_path)
    closed_file(tmp_path / "loop_closed.txt", ratio=lambda f: 2 * return_ratio(f)[0])
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "the tones give" in errors


@pytest.mark.parametrize("poles", [(0.7e6, 60e6), (0.7e6, 30e6)])
def test_margin_is_the_least_over_frequency(tmp_path, poles):
    # the closer second pole brings the least |1 + T| in, from either side of the tones
    closed_file(tmp_path / "loop_closed.txt", ratio=lambda f: return_ratio(f, poles=poles)[0])
    forced_file(tmp_path / "loop_forced.txt")
    frequency = ac_files(tmp_path, poles=poles)
    status, figures, errors = measure(tmp_path)
    assert status == 0, errors
    assert figures["vector_margin"] == pytest.approx(np.min(np.abs(1 + return_ratio(frequency, poles=poles)[0])), abs=2e-3)


def test_unsettled_closed_loop_fails(tmp_path):
    make_folder(tmp_path)
    closed_file(tmp_path / "loop_closed.txt", drift=0.03)
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "still moves" in errors


def test_two_levels_fail(tmp_path):
    make_folder(tmp_path, levels=(SETTLED - 0.03, SETTLED + 0.03))
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "2 levels" in errors


def test_missing_file_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "loop_z.txt").unlink()
    status, figures, errors = measure(tmp_path)
    assert status != 0 and "no such file" in errors


def test_garbled_file_fails(tmp_path):
    make_folder(tmp_path)
    path = tmp_path / "loop_ac.txt"
    path.write_text(path.read_text().replace("e+06", "e+O6", 1))
    status, figures, errors = measure(tmp_path)
    assert status != 0 and not figures
