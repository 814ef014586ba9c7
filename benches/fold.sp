fold: third-harmonic folding of the mixer, P driven stiffly
* P is driven through 1 ohm so that its voltage is the source's, not the
* staircase of the bank voltages. The source is DC-blocked so that the banks
* set P's DC level as in the chain.
.param flo=915e6 amp=5m

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlo vdd 0 vdd clk2x lob0 lob1 lob2 lob3 lo_gen
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp

* stiff drive at P
v1 e1 0 sin(0 {amp} {flo+2.5e6})
v2 e2 e1 sin(0 {amp} {3*flo-5e6})
v3 e3 e2 sin(0 {amp} {3*flo+7.5e6})
cblock e3 drive 1n
rdrive drive p 1

* divider start state
.ic v(xlo.q)=0 v(xlo.x)={vdd} v(xlo.a)=0

vclk ck 0 sin(0 0.632 {2*flo})
rclk ck clk2x 50

cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

.control
set num_threads=1
save p out_ip out_in out_qp out_qn
tran 10p 500n 0 10p
let vp = v(p)
let outi = v(out_ip) - v(out_in)
let outq = v(out_qp) - v(out_qn)
linearize vp outi outq
set wr_singlescale
set wr_vecnames
wrdata fold.txt vp outi outq
.endc
.end
