* Shared body of the chain decks: the top level between a 50 ohm antenna source
* with its tones and the 1 pF ADC loads. The deck sets flo, bwsel, inband (1 adds
* the 1 MHz channel's tone at fLO+625 kHz) and the run length.

.include ../cells/rio_fourpath.sp

* KLU solves these decks about 15% quicker than ngspice's default solver, with the
* same figures to five digits (chain_915 at tt)
.options klu

.param lsrc_h=52n qind=10 amp=2m
.param fcentre=902.5e6
.param rq={qind*6.2831853*fcentre*lsrc_h}

* supply and pins
vvdd vdd 0 {vdd}
iib vdd ibias 100u
vbw bw_sel 0 {bwsel*vdd}
xtop vdd 0 port clk2x ibias bw_sel vdd out_ip out_in out_qp out_qn rio_fourpath

* antenna source, equal tones
v1 e1 0 sin(0 {amp} {flo+2.5e6})
v2 e2 e1 sin(0 {amp} {flo+5e6})
v3 e3 e2 sin(0 {amp} {flo-5e6})
v4 e4 e3 sin(0 {amp} {flo+50e6})
v5 e5 e4 sin(0 {amp} {flo+17.5e6})
v6 emf e5 sin(0 {inband*amp} {flo+625e3})
rs emf port 50

* off-core inductor: L with its Q as a parallel loss, 1 ohm at DC
lsrc port nl {lsrc_h}
rldc nl 0 1
rqloss port 0 {rq}

* divider start state
.ic v(xtop.xlo.q)=0 v(xtop.xlo.x)={vdd} v(xtop.xlo.a)=0

* clock, 0 dBm available from 50 ohm
vclk ck 0 sin(0 0.632 {2*flo})
rclk ck clk2x 50

* ADC sampling capacitors
cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p
