banks_dc: bank DC levels with precharge released, both channel settings
* Only the bank resistors hold the banks at vcm once precharge ends. The
* operating point includes every junction's leakage.
* The core's LO inputs are held high, so every switch is off and no bank can lean
* on another through P. The LO generator is left out: with no clock its duty loop
* has no well-posed operating point, and at ff_cold ngspice did not find one.
.param bwsel=0

vvdd vdd 0 {vdd}
iib vdd ibias 100u
vbw bw_sel 0 {bwsel*vdd}
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd 0 port vg_lna g g p lna
xcore vdd 0 vdd bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp

* LO inputs high, through about the LO generator's output resistance
rlo0 vdd lob0 100
rlo1 vdd lob1 100
rlo2 vdd lob2 100
rlo3 vdd lob3 100

* quiet antenna
rs port 0 50
lsrc port nl 52n
rldc nl 0 1

cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

.control
set num_threads=1
let worst = 0
foreach bw 0 1
  alterparam bwsel=$bw
  reset
  op
  foreach bank 0 1 2 3
    let offset = abs(v(bb$bank) - v(vcm))
    if offset > worst
      let worst = offset
    end
  end
  let pre = v(pre)
  echo "pre_bw$bw = $&pre"
end
let offset_mv = worst * 1000
echo "bank_offset_mv = $&offset_mv"
.endc
.end
