banks_pair: DC difference between the two banks that feed each bbamp, precharge released
* The bbamp amplifies bb0 - bb2 and bb3 - bb1 to its output. The circuit is
* banks_dc's, with every switch off, so each bank keeps its own offset. With the LO
* running the switches tie the four banks together through P and the differences
* shrink, so this is the worse case. The LO generator is left out, as in banks_dc.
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
  let pair_i = abs(v(bb0) - v(bb2))
  let pair_q = abs(v(bb3) - v(bb1))
  if pair_i > worst
    let worst = pair_i
  end
  if pair_q > worst
    let worst = pair_q
  end
end
let pair_mv = worst * 1000
echo "bank_pair_mv = $&pair_mv"
.endc
.end
