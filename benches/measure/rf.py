"""RF figures from the phasors printed by the real-number receiver model."""

import math

import numpy as np

from measure.dft import sideband
from measure.waveform import MeasureError

TOLERANCE = 1e-9
FORMAT = "phasor NAME FREQ RE IM"


def read_phasors(text):
    """Map (name, frequency in Hz) to the complex phasor A of x(t) = Re{A exp(j 2 pi f t)}."""
    phasors = {}
    earlier = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] != "phasor":
            raise MeasureError(f"line {number}: not a phasor line ({line.strip()!r})")
        if len(fields) != 5:
            raise MeasureError(
                f"line {number}: {len(fields)} fields, expected 5 ({FORMAT})")

        # frequency, real and imaginary parts
        name = fields[1]
        values = []
        for label, field in zip(("frequency", "real part", "imaginary part"), fields[2:]):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"line {number}: {label} {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"line {number}: {label} {field!r} is not finite")
            values.append(value)
        frequency, real, imaginary = values
        if not frequency > 0:
            raise MeasureError(f"line {number}: frequency {_hz(frequency)} Hz is not > 0")

        # one entry per signal and frequency
        # Near copies are refused too, since phasor_at could not tell them apart.
        for known, seen in earlier.setdefault(name, []):
            if _same_frequency(known, frequency):
                raise MeasureError(
                    f"line {number}: {name} at {_hz(frequency)} Hz repeats line {seen}")
        earlier[name].append((frequency, number))
        phasors[(name, frequency)] = complex(real, imaginary)

    if not phasors:
        raise MeasureError(f"no phasor lines ({FORMAT}) in the model output")
    return phasors


def _hz(frequency):
    return f"{frequency:.12g}"


def _same_frequency(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def phasor_at(phasors, name, frequency):
    """The phasor of name whose frequency is within 1e-9 relative of the one asked for."""
    if not frequency > 0:
        raise MeasureError(f"no phasor of {name} at {_hz(frequency)} Hz: not > 0")
    found = [value for (other, known), value in phasors.items()
             if other == name and _same_frequency(known, frequency)]
    if not found:
        listed = sorted(known for other, known in phasors if other == name)
        have = ", ".join(_hz(known) for known in listed) or "none"
        raise MeasureError(
            f"no phasor of {name} at {_hz(frequency)} Hz (frequencies of {name}: {have})")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} phasors of {name} at {_hz(frequency)} Hz")
    return found[0]


def available_dbm(emf_amplitude, rs=50.0):
    """Available power of a sine source of peak EMF emf_amplitude behind rs."""
    if not (math.isfinite(emf_amplitude) and emf_amplitude > 0):
        raise MeasureError(f"EMF amplitude {emf_amplitude} V is not > 0")
    if not (math.isfinite(rs) and rs > 0):
        raise MeasureError(f"source resistance {rs} ohm is not > 0")
    return 10 * math.log10((emf_amplitude / 2) ** 2 / (2 * rs) / 1e-3)


def emf_for_dbm(dbm, rs=50.0):
    """Peak EMF of a sine source behind rs that makes dbm available."""
    if not math.isfinite(dbm):
        raise MeasureError(f"source power {dbm} dBm is not finite")
    if not (math.isfinite(rs) and rs > 0):
        raise MeasureError(f"source resistance {rs} ohm is not > 0")
    return 2 * math.sqrt(2 * rs * 1e-3 * 10 ** (dbm / 10))


def conversion_gain_db(phasors, f_rf, f_lo, output="outi"):
    """Gain from the available source voltage, half the EMF, to output at |f_rf - f_lo|."""
    if f_rf == f_lo:
        raise MeasureError(f"RF and LO are both at {_hz(f_rf)} Hz: no baseband offset")
    baseband = abs(f_rf - f_lo)
    emf = abs(phasor_at(phasors, "emf", f_rf))
    if emf == 0:
        raise MeasureError(f"emf holds no tone at {_hz(f_rf)} Hz")
    out = abs(phasor_at(phasors, output, baseband))
    if out == 0:
        raise MeasureError(f"{output} holds no tone at {_hz(baseband)} Hz")
    return 20 * math.log10(out / (emf / 2))


def s11_db(phasors, frequency, rs=50.0):
    if not (math.isfinite(rs) and rs > 0):
        raise MeasureError(f"source resistance {rs} ohm is not > 0")
    emf = phasor_at(phasors, "emf", frequency)
    port = phasor_at(phasors, "port", frequency)
    if emf == 0:
        raise MeasureError(f"emf holds no tone at {_hz(frequency)} Hz")
    current = (emf - port) / rs
    if current == 0:
        raise MeasureError(f"no port current at {_hz(frequency)} Hz (port equals emf)")
    impedance = port / current
    gamma = abs((impedance - rs) / (impedance + rs))
    if gamma == 0:
        raise MeasureError(f"reflection is exactly zero at {_hz(frequency)} Hz")
    return 20 * math.log10(gamma)


def sideband_db(phasors, offset):
    """Wanted over image sideband of I + jQ; the sign of offset says which side is wanted."""
    if not (math.isfinite(offset) and offset != 0):
        raise MeasureError(f"baseband offset {offset} Hz is not a nonzero number")
    frequency = abs(offset)
    out_i = phasor_at(phasors, "outi", frequency)
    out_q = phasor_at(phasors, "outq", frequency)
    side = 1 if offset > 0 else -1
    wanted = abs(sideband(out_i, out_q, side))
    image = abs(sideband(out_i, out_q, -side))
    if image == 0:
        raise MeasureError(f"image sideband at {_hz(offset)} Hz is exactly zero")
    if wanted == 0:
        raise MeasureError(f"wanted sideband at {_hz(offset)} Hz is exactly zero")
    return 20 * math.log10(wanted / image)


def _numbers(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} are not numbers") from None
    if not np.isfinite(array).all():
        raise MeasureError(f"{label} hold a value that is not finite")
    return array


def _distinct(levels, label):
    repeated = levels[1:][np.diff(levels) == 0]
    if len(repeated):
        raise MeasureError(f"{label} {repeated[0]:.6g} dBm appears twice")


def desense_point_dbm(levels_dbm, gains_db, reference_gain_db, drop_db=1.0):
    """Blocker level at which the wanted gain first falls drop_db below the reference."""
    levels = _numbers(levels_dbm, "blocker levels").ravel()
    gains = _numbers(gains_db, "gains").ravel()
    reference, drop = _numbers([reference_gain_db, drop_db], "reference gain and drop")
    if len(levels) != len(gains):
        raise MeasureError(f"{len(levels)} blocker levels but {len(gains)} gains")
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} blocker levels, at least two are needed")
    if not drop > 0:
        raise MeasureError(f"gain drop {drop:.6g} dB is not > 0")

    order = np.argsort(levels, kind="stable")
    levels, gains = levels[order], gains[order]
    _distinct(levels, "blocker level")
    line = reference - drop

    # first point at or below the line, walking up
    below = np.flatnonzero(gains <= line)
    if not len(below):
        raise MeasureError(
            f"the sweep stops too low: the gain is still {gains[-1]:.4g} dB at "
            f"{levels[-1]:.6g} dBm, above {line:.4g} dB")
    first = below[0]
    if first == 0:
        raise MeasureError(
            f"the sweep starts too high: the gain is already {gains[0]:.4g} dB at "
            f"{levels[0]:.6g} dBm, at or below {line:.4g} dB")

    low, high = first - 1, first
    fraction = (line - gains[low]) / (gains[high] - gains[low])
    return float(levels[low] + fraction * (levels[high] - levels[low]))


def iip3_dbm(levels):
    """Input third-order intercept from (pin, fundamental, im3) tuples of a two-tone sweep."""
    table = _numbers(levels, "two-tone levels")
    if table.ndim != 2 or table.shape[1] != 3:
        raise MeasureError("two-tone levels must be (pin, fundamental, im3) tuples")
    if len(table) < 2:
        raise MeasureError(f"{len(table)} two-tone levels, at least two are needed")

    table = table[np.argsort(table[:, 0], kind="stable")]
    _distinct(table[:, 0], "input level")
    pin, fundamental, im3 = table[:, 0], table[:, 1], table[:, 2]

    # slopes over the two lowest levels
    step = pin[1] - pin[0]
    slope_fundamental = (fundamental[1] - fundamental[0]) / step
    slope_im3 = (im3[1] - im3[0]) / step
    if abs(slope_im3 - 3) > 0.5 or abs(slope_fundamental - 1) > 0.2:
        raise MeasureError(
            f"the sweep is not in the weakly nonlinear region: between {pin[0]:.6g} and "
            f"{pin[1]:.6g} dBm the IM3 slope is {slope_im3:.3g} dB/dB (3 +/- 0.5) and the "
            f"fundamental's {slope_fundamental:.3g} dB/dB (1 +/- 0.2)")
    return float(pin[0] + (fundamental[0] - im3[0]) / 2)
