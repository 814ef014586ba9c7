import numpy as np
import pytest

from measure import toggle
from measure.startup import CHARGE, SIGNALS
from measure.waveform import MeasureError, Waveforms
from synth import charge

FLO = 915e6
STEP = 100e-12


def write(path, taus, end=9e-6):
    """Every signal steps at each event and settles exponentially with the event's time constant."""
    times = np.arange(0, end + STEP / 2, STEP)
    level = np.full_like(times, 0.5)
    for (start, _), tau in zip(toggle.EVENTS.values(), taus):
        after = times >= start
        level[after] = 0.5 + 0.2 * np.exp(-(times[after] - start) / tau)
    columns = {signal: level for signal in SIGNALS}
    # supply charge of a current with the same shape, 40 mA per volt of level
    columns[CHARGE] = charge(times, 0.04 * level)
    columns["outi"] = np.where(times > 6e-6, 3e-3, 0.0)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(times, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return Waveforms(path)


def test_known_settling_in_both_orders(tmp_path):
    # 0.2 V over 0.5 V settles into 2% after tau*ln(20)
    for taus in ((100e-9, 300e-9), (300e-9, 100e-9)):
        figures = toggle.measure(write(tmp_path / "toggle.txt", taus), FLO, 16)
        assert figures["settle_en_high_us"] == pytest.approx(taus[0] * np.log(20) * 1e6, rel=0.05)
        assert figures["settle_bw_sel_us"] == pytest.approx(taus[1] * np.log(20) * 1e6, rel=0.05)
        assert figures["outi_offset_after_bw_sel_mv"] == pytest.approx(3.0)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        toggle.measure(write(tmp_path / "toggle.txt", (1e-7, 1e-7), end=7e-6), FLO, 16)
