toggle: rio-fourpath settling after en and bw_sel steps, supply steady
* en falls at 2.5 us and rises at 3.5 us; bw_sel rises at 6 us. The clock runs
* throughout. benches/measure/toggle.py times the settling after each step.

.include ../cells/rio_fourpath.sp

vvdd vdd 0 {vdd}
iib vdd ibias 100u
ven en 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 3.5u 0 3.502u {vdd})
vbw bw_sel 0 pwl(0 0 6u 0 6.002u {vdd})
xtop vdd 0 port clk2x ibias bw_sel en out_ip out_in out_qp out_qn rio_fourpath

* quiet antenna
.param lsrc_h=52n qind=10
rs port 0 50
lsrc port nl {lsrc_h}
rldc nl 0 1
rqloss port 0 {qind*6.2831853*902.5e6*lsrc_h}

vclk ck 0 sin(0 0.632 1.83e9)
rclk ck clk2x 50

cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

* a settling record, so the start-up bench's looser tolerance serves here too
.options reltol=3e-3 trtol=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvdd#branch xtop.xlna.gp xtop.xlna.a xtop.vcm xtop.vg_lna xtop.bb0 xtop.bb1 xtop.bb2 xtop.bb3 out_ip out_in
tran 50p 9u
let qvdd = integ(-vvdd#branch)
let gp = v(xtop.xlna.gp)
let va = v(xtop.xlna.a)
let vcm = v(xtop.vcm)
let vg = v(xtop.vg_lna)
let bb0 = v(xtop.bb0)
let bb1 = v(xtop.bb1)
let bb2 = v(xtop.bb2)
let bb3 = v(xtop.bb3)
let outcm = (v(out_ip) + v(out_in)) / 2
let outi = v(out_ip) - v(out_in)
linearize qvdd gp va vcm vg bb0 bb1 bb2 bb3 outcm outi
wrdata toggle.txt qvdd gp va vcm vg bb0 bb1 bb2 bb3 outcm outi
.endc
.end
