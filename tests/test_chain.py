import numpy as np
import pytest

from synth import FLO, four_phase, rf_grid, run, tones, write_wrdata

AMPLITUDE = 0.01
BASEBAND = 2.5e6


def chain_file(folder, zin_wanted=30.0, zin_blocker=75.0, rs=50.0, mixer=False, q_sign=+1,
               inband=None):
    time = rf_grid(duration=2.0e-6 if inband else 600e-9)
    wanted, blocker = FLO + 2.5e6, FLO + 50e6

    # emf, port and node P, tone by tone
    impedance = {wanted: zin_wanted, FLO + 5e6: 50.0, FLO - 5e6: 50.0, blocker: zin_blocker,
                 FLO + 17.5e6: 20.0}
    gain = {wanted: 4.0j, FLO + 5e6: 3.0, FLO - 5e6: -2.0, blocker: np.exp(0.7j), FLO + 17.5e6: 0.5}
    if inband:
        impedance[FLO + inband] = 45.0
        gain[FLO + inband] = 5.0
    emf = {f: AMPLITUDE * np.exp(0.3j * n + 0.1j) for n, f in enumerate(impedance)}
    port = {f: e * impedance[f] / (impedance[f] + rs) for f, e in emf.items()}
    vp = tones(time, {f: e * gain[f] for f, e in emf.items()})

    # baseband: wanted 1.0 at +2.5 MHz, image 0.1 at -2.5 MHz
    if mixer:
        banks = four_phase(vp)
        outi, outq = banks[0] - banks[2], banks[3] - banks[1]
    else:
        angle = 2 * np.pi * BASEBAND * time + 0.5
        outi, outq = 1.1 * np.cos(angle), 0.9 * np.sin(angle)
        # 0.2 on I at 17.5 MHz
        angle = 2 * np.pi * 17.5e6 * time + 1.0
        outi, outq = outi + 0.2 * np.cos(angle), outq + 0.2 * np.sin(angle)
        # in-band tone: 3.0 on +inband and 0.3 on -inband, so its sideband is 20 dB
        if inband:
            angle = 2 * np.pi * inband * time - 0.2
            outi = outi + 3.3 * np.cos(angle)
            outq = outq + 2.7 * np.sin(angle)

    early = time < 200e-9
    write_wrdata(folder / "chain.txt", time, {
        "emf": tones(time, emf),
        "vport": tones(time, port),
        "vp": vp,
        "outi": outi,
        "outq": q_sign * outq,
        "ivdd": np.where(early, 0.03, 0.02) + 0.001 * np.sin(2 * np.pi * BASEBAND * time),
        "il": 0.012 + 0.002 * np.cos(2 * np.pi * wanted * time),
        "va": 1.2 + 0.1 * np.cos(2 * np.pi * BASEBAND * time),
        "vs": 0.3 + tones(time, port),
        "vdsat": 0.2 - tones(time, port),
        "bbmargin": 0.35 - 0.05 * np.cos(2 * np.pi * BASEBAND * time) ** 2,
    })


def test_known_answers(tmp_path):
    chain_file(tmp_path)
    status, figures, errors = run("chain.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    assert figures == pytest.approx({
        "s11_db": 20 * np.log10(0.25),
        "s11_oob_db": 20 * np.log10(0.2),
        "cg_db": 20 * np.log10(1.1 / (AMPLITUDE / 2)),
        "cg_far_db": 20 * np.log10(0.2 / (AMPLITUDE / 2)),
        "sideband_db": 20.0,
        "rej_db": 20 * np.log10(4.0),
        "centre_db": 20 * np.log10(1.5),
        "power_mw": 36.0,
        "m1_ma": 12.0,
        "va_margin_v": 0.6,
        "bb_margin_v": 0.3,
    }, abs=1e-3)


@pytest.mark.parametrize("zin, rs, expected", [
    (75.0, 50.0, 20 * np.log10(0.2)),
    (30 + 40j, 50.0, 20 * np.log10(0.5)),
    (30.0, 100.0, 20 * np.log10(70 / 130)),
])
def test_s11(tmp_path, zin, rs, expected):
    chain_file(tmp_path, zin_wanted=zin, rs=rs)
    status, figures, errors = run("chain.py", "--flo", str(FLO), "--rs", str(rs), folder=tmp_path)
    assert status == 0, errors
    assert figures["s11_db"] == pytest.approx(expected, abs=1e-3)


def test_window_and_vdd_arguments(tmp_path):
    chain_file(tmp_path)
    status, figures, errors = run("chain.py", "--flo", str(FLO), "--window", "0", "400e-9",
                                  "--dir", str(tmp_path), "--vdd", "1.62", vdd=None)
    assert status == 0, errors
    assert figures["power_mw"] == pytest.approx(0.025 * 1.62e3, abs=1e-3)


def test_swapped_q_flips_sideband(tmp_path):
    chain_file(tmp_path, q_sign=-1)
    status, figures, errors = run("chain.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    assert figures["sideband_db"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("q_sign", [+1, -1])
def test_ideal_mixer_sideband(tmp_path, q_sign):
    chain_file(tmp_path, mixer=True, q_sign=q_sign)
    status, figures, errors = run("chain.py", "--flo", str(FLO), folder=tmp_path)
    assert status == 0, errors
    if q_sign > 0:
        assert figures["sideband_db"] >= 25
    else:
        assert figures["sideband_db"] <= -25


@pytest.mark.parametrize("q_sign", [+1, -1])
def test_inband_tone(tmp_path, q_sign):
    chain_file(tmp_path, inband=625e3, q_sign=q_sign)
    status, figures, errors = run("chain.py", "--flo", str(FLO), "--inband", "625e3",
                                  "--length", "1.6e-6", folder=tmp_path)
    assert status == 0, errors
    assert figures["sideband_inband_db"] == pytest.approx(20.0 * q_sign, abs=1e-3)
    assert figures["cg_inband_db"] == pytest.approx(20 * np.log10(3.3 / (AMPLITUDE / 2)), abs=1e-3)
    assert figures["cg_db"] == pytest.approx(20 * np.log10(1.1 / (AMPLITUDE / 2)), abs=1e-3)
    assert figures["sideband_db"] == pytest.approx(20.0 * q_sign, abs=1e-3)


def test_inband_window_not_whole_cycles(tmp_path):
    chain_file(tmp_path, inband=625e3)
    status, figures, errors = run("chain.py", "--flo", str(FLO), "--inband", "625e3",
                                  folder=tmp_path)
    assert status != 0
    assert "whole number" in errors
