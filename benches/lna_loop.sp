lna_loop: loop gain of the LNA's capacitive feedback by double injection at the gate
* The loop g -> M1 -> A -> C1 -> fb is broken between fb and g. vinj and iinj
* inject in turn, and benches/measure/loop.py combines the two runs.

.param lsrc_h=52n qind=10 lo0off=0
.param rq={qind*6.2831853*902.5e6*lsrc_h}

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd 0 port vg_lna g fb p lna
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core

* loop break
vinj g fb dc 0 ac 0
iinj 0 g dc 0 ac 0

* bbamp inputs and tails as in the chain
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp
cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

* static LO: lob0 low turns switch 0 on
vlo0 lob0 0 dc {lo0off*vdd}
vlo1 lob1 0 dc {vdd}
vlo2 lob2 0 dc {vdd}
vlo3 lob3 0 dc {vdd}

* antenna side
rs port 0 50
lsrc port nl {lsrc_h}
rldc nl 0 1
rqloss port 0 {rq}

.control
set num_threads=1
save g fb vinj#branch
set wr_singlescale
set wr_vecnames

* one switch on
alter vinj ac=1
alter iinj ac=0
ac dec 20 1e6 20e9
let vg = v(g)
let vfb = v(fb)
wrdata loop_on_v.txt vg vfb
alter vinj ac=0
alter iinj ac=1
ac dec 20 1e6 20e9
let ivinj = vinj#branch
wrdata loop_on_i.txt ivinj

* every switch off
alterparam lo0off=1
reset
alter vinj ac=1
alter iinj ac=0
ac dec 20 1e6 20e9
let vg = v(g)
let vfb = v(fb)
wrdata loop_off_v.txt vg vfb
alter vinj ac=0
alter iinj ac=1
ac dec 20 1e6 20e9
let ivinj = vinj#branch
wrdata loop_off_i.txt ivinj
.endc
.end
