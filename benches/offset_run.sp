offset_run: output DC offset with the LO running and no RF drive, 5 MHz setting
* The DC point does not depend on the bank capacitance, only the settling does, and
* the 5 MHz setting settles eight times faster. The 1 MHz setting's second 20 kohm a
* bank halves the banks' common offset, and the outputs read within 0.13 mV of the
* 5 MHz setting's (doc/records/offset_run.md).
.param flo=915e6 bwsel=0
.param period={1/flo} lowfrac=0.2466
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

* Ideal phases into the core's final inverters, shaped as lo_gen's lob outputs at tt:
* low for 24.66% of the period, 20-80% edges near 40 ps. lo_gen's own mismatch and
* its phase errors are left out (make offset-records runs the bench with lo_gen too).
.param lowcos={cos(3.14159265*lowfrac)} edgescale=0.113
blo0 lob0 0 v = {vdd/2}*(1 - tanh((cos(6.2831853*flo*time) - {lowcos})/{edgescale}))
blo1 lob1 0 v = {vdd/2}*(1 - tanh((cos(6.2831853*flo*time - 6.2831853/4) - {lowcos})/{edgescale}))
blo2 lob2 0 v = {vdd/2}*(1 - tanh((cos(6.2831853*flo*time - 6.2831853*2/4) - {lowcos})/{edgescale}))
blo3 lob3 0 v = {vdd/2}*(1 - tanh((cos(6.2831853*flo*time - 6.2831853*3/4) - {lowcos})/{edgescale}))

* Start from a snapshot of the running state in the middle of phase 0, so the run
* covers only what is left to settle. With the LO running the I and Q differences of
* the banks decay with tau = 19 ns, and from their static values they would need
* 5 tau, 95 ns. The switches add about Cb/tau = 1.4 mS to each of the I and Q modes
* and cancel the centring pairs' rotation, so the running differences are near K
* times the static ones, for I + jQ, with K near (gR - j*gm)/(gR + Cb/tau). The banks
* start there, with K = 0.06 - 0.45j: the long runs (doc/records/offset_run.md) read
* 0.06 - 0.49j with 51 uA of centring current, and its imaginary part is scaled to
* the pairs' 0.71 mS at 46 uA. They start at
* their common level, and bank 0, whose switch is on, one turn-off step higher. What
* is left then settles within 15 ns.
* The snapshot puts P at bank 0's level, a few mV above P's running mean, and Cc
* carries that into the banks' common level, some 0.3 mV that relaxes only through
* the bank resistors. The bank levels are good to that. The outputs see it only
* through the bbamps' common-mode rejection.
.param kre=0.06 kim=-0.45
.csparam kre={kre}
.csparam kim={kim}
.param start0=0.5 start1=0.5 start2=0.5 start3=0.5
.ic v(bb0)={start0} v(bb1)={start1} v(bb2)={start2} v(bb3)={start3}

* With trtol=20 every step is a 64th of the LO period, so the steps repeat each period.
* At the default, rejected steps broke the pattern and left 0.3 mV of numerical noise
* on the output means.
.options klu trtol=20

.control
set num_threads=1
save bb0 bb1 bb2 bb3 vcm out_ip out_in out_qp out_qn
let step = period / 64
set period = $&period

* static levels, switch 0 on
op
let level = (v(bb0) + v(bb1) + v(bb2) + v(bb3)) / 4
let vcm_static = v(vcm)
let static_i = v(bb0) - v(bb2)
let static_q = v(bb3) - v(bb1)
let start_i = kre * static_i - kim * static_q
let start_q = kim * static_i + kre * static_q
set level = $&level
set vcm_static = $&vcm_static
set static_i = $&static_i
set static_q = $&static_q
set start_i = $&start_i
set start_q = $&start_q

* turn-off step of bank 0, all banks from the common level
foreach bank 0 1 2 3
  alterparam start$bank = $level
end
reset
tran $&step $period 0 $&step
linearize v(bb0)
let jump = v(bb0)[0] - v(bb0)[32]

* Each bank spends a quarter period a step above its off level, so the off levels
* start a quarter step below the common level.
let off = $level - jump / 4
let start0 = off + $start_i / 2 + jump
let start2 = off - $start_i / 2
let start3 = off + $start_q / 2
let start1 = off - $start_q / 2
echo "start: common $level, vcm $vcm_static, static I $static_i, static Q $static_q, step $&jump"
set start0 = $&start0
set start1 = $&start1
set start2 = $&start2
set start3 = $&start3
alterparam start0 = $start0
alterparam start1 = $start1
alterparam start2 = $start2
alterparam start3 = $start3
reset

* 9 periods for the bbamps and the fast bank modes, then two windows of 5. With 4 the
* slowest of 30 samples still moved 0.051 mV over its last window.
let stop = 19 * period
tran $&step $&stop 0 $&step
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
