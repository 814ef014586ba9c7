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

The results table is doc/results.md. `make results` writes it from the spec/values.csv
of a whole `signoff run signoff/rio_fourpath.toml` and names the commit that the run was
made on, so no figure in it is typed by hand. Each row says whether its figures come
from the schematic, the extracted core or the model. Rows that are still open are listed
with their reasons and best figures in signoff/pending. The simulation time of the same
run, by bench and corner, is in doc/ci_time.md (`make ci-time`).

## Layout

The mixer core is drawn by layout/mixer_core.tcl from the kit's device generators
(`make layout`, into build/layout/). Its four slices are one cell placed four times
about the star node P, and the centring pairs and sinks sit common-centroid with
dummies in a row below them. signoff/mixer_core.toml checks DRC, LVS and the match
of the four slices on the core extracted with resistance. Every other bench that
holds the core simulates it extracted with capacitance only (design notes).

| Figure | Value | Source |
|---|---|---|
| mixer_core.area_um2 | 584,540 um^2 (about 683 um by 856 um) | `signoff run signoff/mixer_core.toml` at commit 504cd03, SIGNOFF PASS |
| wiring capacitance at P | 153 fF | the capacitors on P in the capacitance-only extraction of `signoff sim` runs at commit 4da9a54 (the star is unchanged since) |

![The drawn mixer core](doc/mixer_core_layout.png)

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
| layout/ | the Magic script that draws the mixer core, and the script for its picture |
| signoff/ | the sign-off configurations (the whole IP, and the drawn core alone), the locked copy of the limits, and the pending list |
| doc/ | the design review, design notes, the offset budget, the generated results and CI-time tables, and records of runs too long for CI |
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

`make signoff` runs the whole sign-off (52 minutes on 8 cores in the CI run of 376387a; CI runs it
through `.ci/run`, which prints the wall time of each stage). `make lo-margin`,
`make toggle` and `make startup-full` record runs too long for CI in doc/records/,
each naming the commit it was run on, failures too. `make crossings` runs the shortest
bench of each block at the range crossings and records it in doc/records/crossings.md.
