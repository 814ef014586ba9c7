"""Coherent single-bin DFT and the complex-baseband sidebands built from it."""

import numpy as np

from measure.waveform import MeasureError


def phasor(samples, start, step, freq):
    """Phasor A of the tone at freq, x(t) = Re{A exp(j 2 pi freq t)}, with t = start + n step."""
    count = len(samples)
    cycles = freq * count * step
    if freq <= 0 or count < 2:
        raise MeasureError(f"no DFT bin at {freq:.9g} Hz over {count} samples")
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise MeasureError(
            f"the window ({count} samples of {step:.6g} s) holds {cycles:.7f} cycles of "
            f"{freq:.9g} Hz, not a whole number")
    time = start + step * np.arange(count)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * time))


def sideband(phasor_i, phasor_q, sign):
    """Component of z = I + jQ at +f (sign +1) or -f (sign -1), given the phasors of I and Q at f."""
    if sign > 0:
        return (phasor_i + 1j * phasor_q) / 2
    return (np.conj(phasor_i) + 1j * np.conj(phasor_q)) / 2


def db20(ratio):
    return 20.0 * np.log10(ratio)
