offset_run_lo: output DC offset with lo_gen running the LO, no RF drive, 5 MHz setting
* offset_run's circuit with lo_gen in place of its ideal phases, for make offset-records.
* lo_gen is the last instance, so the blocks before it draw the same mismatch as in
* offset_run. The banks start from the operating point and the duty loop from the
* divider's start state, so the run is 150 ns: 50 ns for the duty loop, then five of
* the banks' 19 ns.
* lo_gen's operating point can leave every switch off, and P then floats to wherever
* leakage puts it: 0.14 V in one sample, which Cc dumped into the banks as a 25 mV
* drop of their common level. P starts at the banks' mean instead.
.param flo=915e6 bwsel=0
.param period={1/flo}
.csparam period={period}

vvdd vdd 0 {vdd}
iib vdd ibias 100u
vbw bw_sel 0 {bwsel*vdd}
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd 0 port vg_lna g g p lna
xcore vdd 0 vdd bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp

* wire loads of the top level
.include ../cells/rio_fourpath.sp
xpload p 0 rio_fourpath_p_load
cwrf port 0 60f
cwg g 0 10f
cwlo0 lob0 0 15f
cwlo1 lob1 0 15f
cwlo2 lob2 0 15f
cwlo3 lob3 0 15f
cwbb0 bb0 0 20f
cwbb1 bb1 0 20f
cwbb2 bb2 0 20f
cwbb3 bb3 0 20f

* quiet antenna
rs port 0 50
lsrc port nl 52n
rldc nl 0 1
rqloss port 0 {10*6.2831853*902.5e6*52e-9}

* ADC sampling capacitors
cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

* LO generator and its clock, 0 dBm available from 50 ohm
xlo vdd 0 vdd clk2x lob0 lob1 lob2 lob3 lo_gen
.ic v(xlo.q)=0 v(xlo.x)={vdd} v(xlo.a)=0
.param pstart=0.5
.ic v(p)={pstart}
vclk ck 0 sin(0 0.632 {2*flo})
rclk ck clk2x 50

* As in offset_run, the steps repeat each period. A 128th of it keeps the
* divider's edges as fine as in the chain benches.
.options klu trtol=20

.control
set num_threads=1
save bb0 bb1 bb2 bb3 vcm out_ip out_in out_qp out_qn
let step = period / 64
let tmax = period / 128
let stop = 137 * period
op
let level = (v(bb0) + v(bb1) + v(bb2) + v(bb3)) / 4
set level = $&level
alterparam pstart = $level
reset
tran $&step $&stop 0 $&tmax
let outi = v(out_ip) - v(out_in)
let outq = v(out_qp) - v(out_qn)
let bb0 = v(bb0)
let bb1 = v(bb1)
let bb2 = v(bb2)
let bb3 = v(bb3)
let vcm = v(vcm)
linearize outi outq bb0 bb1 bb2 bb3 vcm
set wr_singlescale
set wr_vecnames
wrdata offset_run.txt outi outq bb0 bb1 bb2 bb3 vcm
.endc
.end
