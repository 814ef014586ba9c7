crf: capacitance at the mixer's RF node with every switch off
* Cc is a short at RF, so the admittance at P holds node A's capacitance too. The
* small-signal current into P reads Y(P) = 1/V(P), and C_RF = Im(Y)/(2 pi f) at fLO.

.include ../cells/rio_fourpath.sp

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd 0 port vg_lna g g p lna
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp
xpload p 0 rio_fourpath_p_load
cwg g 0 10f

* LO inputs high, so every switch is off
rlo0 vdd lob0 100
rlo1 vdd lob1 100
rlo2 vdd lob2 100
rlo3 vdd lob3 100

* test current, with 1 Mohm to hold P's DC near the banks'
iac 0 p dc 0 ac 1
rdc p vcm 1meg

* antenna side
rs port 0 50
lsrc port nl 52n
rldc nl 0 1
rqloss port 0 {10*6.2831853*902.5e6*52e-9}

cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

.control
set num_threads=1
save p
ac lin 3 890e6 915e6
let yp = 1 / v(p)
let crf = imag(yp) / (2 * pi * frequency)
let crf_890 = crf[0] * 1e12
let crf_915 = crf[2] * 1e12
echo "crf_890_pf = $&crf_890"
echo "crf_915_pf = $&crf_915"
.endc
.end
