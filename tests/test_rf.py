import random

import numpy as np
import pytest

from measure import rf
from measure.waveform import MeasureError

FLO = 915e6
OFFSET = 2.5e6

GOOD = """\
# receiver model, one tone
phasor emf 917.5e6 0.01 0

phasor port 9.175E+08 4.0e-3 -1e-3
   # indented comment
phasor outi 2.5e6 1.1 +.5
phasor outq 2_500_000 -0.9 0.0
phasor emf 1e9 -1E-2 0
"""


def text_of(entries):
    return "".join(f"phasor {name} {freq!r} {float(value.real)!r} {float(value.imag)!r}\n"
                   for (name, freq), value in entries.items())


# reading the model output

def test_read_good_block():
    assert rf.read_phasors(GOOD) == {
        ("emf", 917.5e6): 0.01 + 0j,
        ("port", 917.5e6): 4e-3 - 1e-3j,
        ("outi", 2.5e6): 1.1 + 0.5j,
        ("outq", 2.5e6): -0.9 + 0j,
        ("emf", 1e9): -0.01 + 0j,
    }


def test_read_round_trip():
    entries = {("emf", FLO + OFFSET): 0.01 * np.exp(0.3j), ("vp", FLO + OFFSET): 1 / 3 - 2j}
    assert rf.read_phasors(text_of(entries)) == entries


@pytest.mark.parametrize("line, message", [
    ("phasor emf 9e8 0.01", "4 fields"),
    ("phasor emf 9e8 0.01 0 7", "6 fields"),
    ("phasor emf 9e8 one 0", "'one' is not a number"),
    ("phasor emf 9e8 0.01 0,5", "is not a number"),
    ("phasor emf 9e8 nan 0", "not finite"),
    ("phasor emf inf 0.01 0", "not finite"),
    ("phasor emf 0 0.01 0", "not > 0"),
    ("phasor emf -9e8 0.01 0", "not > 0"),
    ("phasor outi 2.5e6 3 0", "repeats line 1"),
    ("phasor outi 2.5000000001e6 3 0", "repeats line 1"),
    ("emf 9e8 0.01 0", "not a phasor line"),
    ("PHASOR emf 9e8 0.01 0", "not a phasor line"),
    ("$finish called at 2000 ns", "not a phasor line"),
])
def test_read_garbled_line(line, message):
    with pytest.raises(MeasureError, match=rf"line 2: .*{message}"):
        rf.read_phasors(f"phasor outi 2.5e6 1 0\n{line}\nphasor outq 2.5e6 0 -1\n")


@pytest.mark.parametrize("text", ["", "\n\n", "# the model printed nothing\n"])
def test_read_empty(text):
    with pytest.raises(MeasureError, match="no phasor lines"):
        rf.read_phasors(text)


def test_phasor_at_tolerance():
    phasors = {("outi", 2.5e6): 1j, ("outq", 2.5e6): 2.0, ("outi", 5e6): 3.0}
    assert rf.phasor_at(phasors, "outi", 2.5e6 * (1 + 5e-10)) == 1j
    assert rf.phasor_at(phasors, "outq", 2.5e6) == 2.0
    with pytest.raises(MeasureError, match=r"outi at 2500000\.01 Hz"):
        rf.phasor_at(phasors, "outi", 2.5e6 * (1 + 4e-9))
    with pytest.raises(MeasureError, match="no phasor of vp"):
        rf.phasor_at(phasors, "vp", 2.5e6)


# source power

def test_available_power():
    assert rf.available_dbm(0.632) == pytest.approx(0.0, abs=0.01)
    assert rf.emf_for_dbm(0.0) == pytest.approx(0.632, abs=0.001)
    assert rf.available_dbm(2 * np.sqrt(2 * 75 * 1e-3), rs=75.0) == pytest.approx(0.0, abs=1e-12)
    for dbm in (-97.3, -20.0, 4.5):
        assert rf.available_dbm(rf.emf_for_dbm(dbm, rs=75.0), rs=75.0) == pytest.approx(dbm)


@pytest.mark.parametrize("call", [
    lambda: rf.available_dbm(0.0),
    lambda: rf.available_dbm(-0.1),
    lambda: rf.available_dbm(0.1, rs=0.0),
    lambda: rf.emf_for_dbm(0.0, rs=-50.0),
    lambda: rf.emf_for_dbm(float("nan")),
])
def test_available_power_refuses(call):
    with pytest.raises(MeasureError):
        call()


# conversion gain

@pytest.mark.parametrize("f_rf", [FLO + OFFSET, FLO - OFFSET])
def test_conversion_gain(f_rf):
    phasors = {("emf", f_rf): 0.01 * np.exp(0.3j), ("outi", OFFSET): 0.37 * np.exp(-2j),
               ("outq", OFFSET): 0.05j, ("outi", 2 * OFFSET): 9.0}
    assert rf.conversion_gain_db(phasors, f_rf, FLO) == pytest.approx(20 * np.log10(74), abs=1e-9)
    assert rf.conversion_gain_db(phasors, f_rf, FLO, output="outq") == pytest.approx(
        20 * np.log10(10), abs=1e-9)


def test_conversion_gain_refuses():
    phasors = {("emf", FLO + OFFSET): 0j, ("outi", OFFSET): 1.0, ("emf", FLO): 1.0}
    with pytest.raises(MeasureError, match="emf holds no tone"):
        rf.conversion_gain_db(phasors, FLO + OFFSET, FLO)
    with pytest.raises(MeasureError, match="no baseband offset"):
        rf.conversion_gain_db(phasors, FLO, FLO)
    with pytest.raises(MeasureError, match="no phasor of outi at 5000000 Hz"):
        rf.conversion_gain_db({("emf", FLO + 5e6): 1.0, ("outi", OFFSET): 1.0}, FLO + 5e6, FLO)


# input match

def match_set(impedance, rs, swap=False):
    emf = 0.02 * np.exp(0.7j)
    port = emf * impedance / (impedance + rs)
    if swap:
        emf, port = port, emf
    return {("emf", FLO): emf, ("port", FLO): port}


@pytest.mark.parametrize("impedance, rs, expected", [
    (100.0, 50.0, -9.542425),
    (30 + 40j, 50.0, 20 * np.log10(0.5)),
    (30.0, 100.0, 20 * np.log10(70 / 130)),
])
def test_s11(impedance, rs, expected):
    assert rf.s11_db(match_set(impedance, rs), FLO, rs=rs) == pytest.approx(expected, abs=1e-5)


def test_s11_swapped_emf_and_port():
    assert rf.s11_db(match_set(100.0, 50.0, swap=True), FLO) == pytest.approx(
        20 * np.log10(2), abs=1e-9)


def test_s11_refuses():
    with pytest.raises(MeasureError, match="no port current"):
        rf.s11_db({("emf", FLO): 0.1, ("port", FLO): 0.1}, FLO)
    with pytest.raises(MeasureError, match="no phasor of port"):
        rf.s11_db({("emf", FLO): 0.1}, FLO)


# sideband

def sideband_set(q_sign=+1):
    # I = 1.1 cos, Q = 0.9 sin: 1.0 at +f and 0.1 at -f
    return {("outi", OFFSET): 1.1 * np.exp(0.5j), ("outq", OFFSET): -0.9j * np.exp(0.5j) * q_sign}


def test_sideband():
    assert rf.sideband_db(sideband_set(), OFFSET) == pytest.approx(20.0, abs=1e-9)
    assert rf.sideband_db(sideband_set(q_sign=-1), OFFSET) == pytest.approx(-20.0, abs=1e-9)
    assert rf.sideband_db(sideband_set(), -OFFSET) == pytest.approx(-20.0, abs=1e-9)


def test_sideband_refuses():
    phasors = {("outi", OFFSET): 1.0, ("outq", OFFSET): -1j}
    with pytest.raises(MeasureError, match="image sideband .* exactly zero"):
        rf.sideband_db(phasors, OFFSET)
    with pytest.raises(MeasureError, match="no phasor of outq"):
        rf.sideband_db({("outi", OFFSET): 1.0}, OFFSET)
    with pytest.raises(MeasureError, match="not a nonzero number"):
        rf.sideband_db(phasors, 0.0)


# blocker desensitization

def bent_gain(levels):
    return [20 - max(0.0, (level + 10) / 2) for level in levels]


@pytest.mark.parametrize("levels", [
    [-20.0, -15.0, -12.0, -9.0, -7.0, -4.0, 0.0],
    [0.0, -4.0, -7.0, -9.0, -12.0, -15.0, -20.0],
    [-9.0, 0.0, -20.0, -7.0, -15.0, -4.0, -12.0],
    [-20.0, -8.0, 0.0],
])
def test_desense_point(levels):
    assert rf.desense_point_dbm(levels, bent_gain(levels), 20.0) == pytest.approx(-8.0, abs=1e-12)


def test_desense_first_crossing_wins():
    levels = [-30.0, -26.0, -22.0, -18.0, -14.0]
    gains = [20.0, 20.0, 18.0, 20.0, 17.0]
    assert rf.desense_point_dbm(levels, gains, 20.0) == pytest.approx(-24.0, abs=1e-12)
    assert rf.desense_point_dbm(levels[::-1], gains[::-1], 20.0) == pytest.approx(-24.0, abs=1e-12)
    assert rf.desense_point_dbm(levels, gains, 20.0, drop_db=2.5) == pytest.approx(-18 + 4 * 2.5 / 3, abs=1e-12)


@pytest.mark.parametrize("levels, gains, reference, message", [
    ([-20.0], [20.0], 20.0, "at least two"),
    ([-20.0, -10.0], [20.0], 20.0, "2 blocker levels but 1 gains"),
    ([-20.0, float("nan")], [20.0, 18.0], 20.0, "not finite"),
    ([-20.0, -10.0], [20.0, float("-inf")], 20.0, "not finite"),
    ([-20.0, -10.0], [20.0, 18.0], float("nan"), "not finite"),
    ([-20.0, -10.0, -10.0], [20.0, 19.5, 18.0], 20.0, "appears twice"),
    ([-20.0, -10.0], [19.0, 18.0], 20.0, "starts too high"),
    ([-20.0, -10.0], [18.5, 20.0], 20.0, "starts too high"),
    ([-20.0, -10.0], [20.0, 19.01], 20.0, "stops too low"),
])
def test_desense_refuses(levels, gains, reference, message):
    with pytest.raises(MeasureError, match=message):
        rf.desense_point_dbm(levels, gains, reference)


# two-tone intercept

A1 = 10.0
A3 = -100.0


def two_tone(amplitude, count=256, bins=(9, 10)):
    """Output amplitudes of the lower tone and the lower IM3 product of y = A1 x + A3 x^3."""
    n = np.arange(count)
    x = sum(amplitude * np.cos(2 * np.pi * k * n / count + 0.3 * k) for k in bins)
    spectrum = np.fft.rfft(A1 * x + A3 * x**3) * 2 / count
    return abs(spectrum[bins[0]]), abs(spectrum[2 * bins[0] - bins[1]])


def sweep(pins):
    levels = []
    for pin in pins:
        fundamental, im3 = two_tone(rf.emf_for_dbm(pin))
        levels.append((pin, rf.available_dbm(fundamental), rf.available_dbm(im3)))
    return levels


def test_iip3_cubic():
    expected = rf.available_dbm(np.sqrt(4 / 3 * abs(A1 / A3)))
    levels = sweep([-40.0, -35.0, -30.0])
    assert rf.iip3_dbm(levels) == pytest.approx(expected, abs=0.1)
    assert rf.iip3_dbm(levels[::-1]) == pytest.approx(expected, abs=0.1)
    shuffled = levels[:]
    random.Random(3).shuffle(shuffled)
    assert rf.iip3_dbm(shuffled) == pytest.approx(expected, abs=0.1)


def test_iip3_compressed_sweep():
    with pytest.raises(MeasureError, match="not in the weakly nonlinear region"):
        rf.iip3_dbm(sweep([-12.0, -10.0, -8.0]))


@pytest.mark.parametrize("levels, message", [
    ([(-40.0, -20.0, -80.0)], "at least two"),
    ([], "at least two|tuples"),
    ([(-40.0, -20.0, -80.0), (-35.0, float("nan"), -65.0)], "not finite"),
    ([(-40.0, -20.0, -80.0), (-40.0, -15.0, -65.0)], "appears twice"),
    ([(-40.0, -20.0), (-35.0, -15.0)], "tuples"),
    ([(-40.0, -20.0, -80.0), (-35.0, -15.0)], "not numbers|tuples"),
    ([(-40.0, -20.0, "low"), (-35.0, -15.0, -65.0)], "not numbers"),
    ([(-40.0, -20.0, -80.0), (-35.0, -15.0, -80.0)], "IM3 slope is 0 dB/dB"),
])
def test_iip3_refuses(levels, message):
    with pytest.raises(MeasureError, match=message):
        rf.iip3_dbm(levels)
