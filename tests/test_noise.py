import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import noise
from measure.waveform import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "noise.py"
KELVIN = 300.15
SOURCE = {1: 3e-9, 3: 1.5e-9, 5: 1e-9}
WEIGHTED_SOURCE = sum(SOURCE[k] ** 2 / k**2 for k in noise.HARMONICS)


def test_noiseless_blocks_give_unity():
    assert noise.compose(SOURCE, SOURCE, 0.0, 0.0, KELVIN) == pytest.approx(1.0)


def test_lna_noise_equal_to_the_source_doubles_it():
    doubled = {k: math.sqrt(2) * value for k, value in SOURCE.items()}
    assert noise.compose(doubled, SOURCE, 0.0, 0.0, KELVIN) == pytest.approx(2.0)


def test_folded_harmonic_is_weighted_by_one_ninth():
    # extra noise only at 3fLO, nine times the weighted source, adds exactly one
    extra = dict(SOURCE)
    extra[3] = math.sqrt(SOURCE[3] ** 2 + 9 * WEIGHTED_SOURCE)
    assert noise.compose(extra, SOURCE, 0.0, 0.0, KELVIN) == pytest.approx(2.0)


def test_switch_resistance_term():
    weights = sum(1 / k**2 for k in noise.HARMONICS)
    ron = WEIGHTED_SOURCE / (4 * noise.BOLTZMANN * KELVIN * weights)
    assert noise.compose(SOURCE, SOURCE, ron, 0.0, KELVIN) == pytest.approx(2.0)


def test_bbamp_term_is_referred_through_the_mixer_and_both_sidebands():
    assert noise.MIXER_GAIN == pytest.approx(1.8006, abs=1e-4)
    bbamp = math.sqrt(WEIGHTED_SOURCE * 2) * noise.MIXER_GAIN
    assert noise.compose(SOURCE, SOURCE, 0.0, bbamp, KELVIN) == pytest.approx(2.0)


def test_missing_harmonic_fails():
    with pytest.raises(MeasureError):
        noise.compose({1: 3e-9, 3: 1e-9}, SOURCE, 0.0, 0.0, KELVIN)


def test_silent_source_fails():
    with pytest.raises(MeasureError):
        noise.compose(SOURCE, {k: 0.0 for k in SOURCE}, 0.0, 0.0, KELVIN)


def test_deck_output_parsing():
    text = "s_bbamp = 2.5E-09\nron = 18.3\n"
    assert noise.figures_of(text, ["s_bbamp", "ron"]) == {"s_bbamp": 2.5e-9, "ron": 18.3}
    for bad in ("s_bbamp = \n", "s_bbamp = nan\n", "s_bbamp = -1e-9\n", "", "s_bbamp = 1e-9\ns_bbamp = 2e-9\n"):
        with pytest.raises(MeasureError):
            noise.figures_of(bad, ["s_bbamp"])


def test_command_outside_a_bench_fails():
    done = subprocess.run([sys.executable, str(SCRIPT), "--flo", "915e6"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr
