model_switch: one mixer switch's conductance against its gate voltage, at the core's ports
.include header.spice
.include cells.spice
.param vcm0=0.5
.csparam vcm_high={vcm0+5m}
.csparam vcm_low={vcm0-5m}

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core

* switch 0's driver input ramped slowly, the others off
vlo0 lob0 0 pwl(0 {vdd} 10n {vdd} 410n 0)
vlo1 lob1 0 dc {vdd}
vlo2 lob2 0 dc {vdd}
vlo3 lob3 0 dc {vdd}

* P and the banks held at vcm's operating point through probes
vp p 0 dc {vcm0}
vb0 bb0 0 dc {vcm0}
vb1 bb1 0 dc {vcm0}
vb2 bb2 0 dc {vcm0}
vb3 bb3 0 dc {vcm0}

* A slow ramp rather than a DC sweep, which restarts from gmin stepping at every
* point under the sign-off's simulator settings. The gate's displacement current is
* the same in both runs and drops out of the difference.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ph0) i(vp)
alter vp dc = $&vcm_high
tran 0.2n 410n 0 0.2n
linearize v(xcore.ph0) i(vp)
let high = i(vp)
alter vp dc = $&vcm_low
tran 0.2n 410n 0 0.2n
linearize v(xcore.ph0) i(vp)
let conductance = (i(vp) - tran2.high) / 10m
let ph = v(xcore.ph0)
wrdata switch_curve.txt ph conductance
.endc
.end
