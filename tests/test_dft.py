import numpy as np
import pytest

from measure.dft import phasor, sideband
from measure.waveform import MeasureError

STEP = 1e-11
FREQ = 12.5e6


def test_phasor_amplitude_and_phase():
    time = 3e-9 + STEP * np.arange(8000)
    samples = 0.7 * np.cos(2 * np.pi * FREQ * time + 0.4) + 0.2 * np.cos(2 * np.pi * 2 * FREQ * time)
    value = phasor(samples, time[0], STEP, FREQ)
    assert abs(value) == pytest.approx(0.7, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-9)


def test_phasor_of_sine_lags_by_quarter_turn():
    time = STEP * np.arange(8000)
    value = phasor(np.sin(2 * np.pi * FREQ * time), 0.0, STEP, FREQ)
    assert value == pytest.approx(-1j, abs=1e-9)


def test_phasor_refuses_partial_cycles():
    with pytest.raises(MeasureError, match="not a whole number"):
        phasor(np.zeros(8001), 0.0, STEP, FREQ)


@pytest.mark.parametrize("sign", [+1, -1])
def test_sideband_picks_rotation(sign):
    time = STEP * np.arange(8000)
    z = 0.3 * np.exp(1j * (sign * 2 * np.pi * FREQ * time + 1.1))
    phasor_i = phasor(z.real, 0.0, STEP, FREQ)
    phasor_q = phasor(z.imag, 0.0, STEP, FREQ)
    assert sideband(phasor_i, phasor_q, sign) == pytest.approx(0.3 * np.exp(1.1j), abs=1e-9)
    assert abs(sideband(phasor_i, phasor_q, -sign)) < 1e-9
