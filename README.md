# rio-fourpath

rio-fourpath is a 900 MHz blocker-tolerant receive front end for SKY130. A common-gate
NMOS LNA drives a four-phase passive mixer through a coupling capacitor. A C1/C2 divider
feeds the LNA output back to its gate, so the input impedance is 1/gm + n·ZL with
n = C1/(C1+C2), and ZL is the mixer's translational impedance: the baseband capacitors,
seen through the switches, form a bandpass that follows the LO. In band ZL is a few
hundred ohms and the input is matched to 50 ohm. Out of band ZL falls to the switch
resistance, the input falls towards 1/gm, and most of a blocker is reflected before it
can compress the LNA.

```
           off-core Ls, Q 10
  rf_in ──┬────────┐
 (50 Ω)   │        ┴
          │   ┌──────── lna ─────────┐       ┌────── mixer_core ───────┐     ┌ bbamp I ┐
          └──►│ M1 source    drain A ├─ Cc ─►│ P ─ 4 switches ─ 4 banks ├────►│ 0°,180° ├─► out_ip, out_in
              │ gate ◄─ C1/C2 ◄─ A   │       │ LO drivers    bw_sel     │     └─────────┘
              │ low-Vt PMOS load     │       │ band-centring gm         │     ┌ bbamp Q ┐
              └──────────────────────┘       └────────────▲─────────────┘ ───►│270°,90° ├─► out_qp, out_qn
  clk2x ──► lo_gen: input buffer, matched CLK/CLKb splitter, TSPC ÷2, gating ─► lob0..lob3
  ibias ──► bias ──► lna, bbamp, centring gm, vcm, bank precharge     en, bw_sel: static pins
```

## Results

All figures are from schematic simulations, because the core is not drawn yet. They
come from `signoff sim signoff/rio_fourpath.toml BENCH --corner CORNER` runs of
each bench at the four corners, on the circuits of the commit that added this
table, except where a row says otherwise. Worst is the worst over the corners the
row is judged at. The mismatch rows are from the `signoff run` of commit 1548736,
whose LO generator is the same.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| function_tt, sideband at 915 MHz | ≥ 25 dB | 46.7 dB | 39.2 dB (ff_cold) | met |
| image_890, sideband at 890 MHz | ≥ 25 dB | 46.8 dB | 37.9 dB (ff_cold) | met |
| s11_915, S11 at fLO+2.5 MHz | ≤ −7 dB | −10.4 dB | −8.7 dB (ss_hot) | met |
| s11_890 | ≤ −7 dB | −10.7 dB | −8.9 dB (ss_hot) | met |
| cg_915, conversion gain | ≥ 18 dB | 25.6 dB | 25.0 dB (ss_hot) | met |
| cg_890 | ≥ 18 dB | 25.7 dB | 25.1 dB (ss_hot) | met |
| rej_915, rejection at P of fLO+50 MHz | ≥ 8 dB | 14.1 dB | 12.4 dB (ss_hot) | met |
| rej_890 | ≥ 8 dB | 14.2 dB | 12.5 dB (ss_hot) | met |
| power, tt | ≤ 38 mW | 28.5 mW | | met |
| iq_phase, 30 mismatch samples (run of 1548736) | ≤ 3° | 0.24° (nominal) | 0.63° (sample 6) | met |
| lo_duty_min, lo_duty_max | 23 to 27 % | 23.9 to 24.4 % | 23.1 % (ss_hot) | met |
| lo_gap | ≥ 0 ps | 8.5 ps | 5.0 ps (ff_cold) | met |
| fold3_wanted | 7.5 to 11.5 dB | 6.7 dB | 5.9 dB (ss_hot) | open |
| fold3_image | 7.5 to 11.5 dB | 6.8 dB | 6.5 dB (ss_hot) | open |
| lna_stability, vector margin (run of 1548736) | ≥ 0.5 | 0.97 | 0.97 | met |
| startup, settling after a 1 µs supply ramp | ≤ 2 µs | 0.50 µs | 0.83 µs (ss_hot) | met |
| nf, spot DSB at 1 MHz (estimate, tt only) | ≤ 7 dB | 6.4 dB | | met |
| nf_stretch | ≤ 5 dB | 6.4 dB | | stretch, missed |
| cg_model_1m, blocker_p1db, iip3_stretch | | | | model not built |

The fold rows were run at tt and ss_hot only, where both miss. The project's own
rows from the design review:

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| centre_915, centre_890 | −1 to 1 dB | 0.05 dB, 0.15 dB | 0.88 dB (890, ff_cold) | met |
| s11_out_of_band_915, _890 | ≥ −5 dB | −4.6 dB | −5.7 dB (ss_hot) | open |
| m1_current_915, _890 | 5.4 to 6.6 mA | 6.48 mA | 6.98 mA (ff_cold) | open |
| va_margin_915, _890 | ≥ 0.2 V | 0.75 V | 0.50 V (ss_cold) | met |
| bbamp_margin | ≥ 0.1 V | 0.25 V | 0.23 V (ss_hot) | met |
| clock_skew | −3 to 3 ps | −0.46 ps | −1.28 ps (ff_cold) | met |
| bank_dc | ≤ 10 mV | 0.54 mV | 1.1 mV (ff_cold) | met |

Open rows are listed with their reasons in signoff/pending.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the only supply |
| rf_in | input | DC near 0 V through the off-core Ls | antenna port, driven from 50 Ω; the source of M1 |
| clk2x | input | sine, 0 dBm available from 50 Ω, AC-coupled inside | clock at 2·fLO, 1.78 to 1.83 GHz |
| ibias | input | 100 µA into the pin | bench bias current |
| bw_sel | input | CMOS | 0 selects the 5 MHz channel, 1 the 1 MHz channel |
| en | input | CMOS | 1 runs the IP, 0 turns its currents off and opens the ibias pin |
| out_ip, out_in | output | CM about 0.6 V | I = bb0 − bb180, for a 1 pF load each |
| out_qp, out_qn | output | CM about 0.6 V | Q = bb270 − bb90, for a 1 pF load each |

Phase k is high during the k-th quarter of the LO period, so with Q = bb270 − bb90 a tone
at fLO+Δ lands at +Δ on I + jQ.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level rio_fourpath.sp with the estimated wire loads |
| benches/ | one ngspice deck a bench; benches/measure/ holds the measurement code the decks' post scripts run |
| signoff/ | the sign-off configuration, the locked copy of the limits, and the pending list |
| doc/ | the design review, design notes and records of runs too long for CI |
| tests/ | tests of the measurement code; tests/cases/ holds inputs we wrote, tests/faults/ planted-bug patches |

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy
and pytest, and `signoff`, the sign-off command installed on this machine. `signoff`
judges every figure against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, signoff/pending, with its reason.

## Running it

On a fresh machine, two commands do all the set-up and the work:

```
make chain   # the chain at typical, LO 915 MHz, printing its figures
make test    # the measurement code's tests
```

`make signoff` runs the whole sign-off (minutes; CI runs it through `.ci/run`).
`make lo-margin`, `make toggle` and `make chain-1m` record runs too long for CI in
doc/records/ (none has been recorded yet).
