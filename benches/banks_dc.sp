banks_dc: bank DC levels with precharge released, both channel settings
* Only the bank resistors hold the banks at vcm once precharge ends. The
* operating point includes every junction's leakage.
.param bwsel=0

.include ../cells/rio_fourpath.sp

vvdd vdd 0 {vdd}
iib vdd ibias 100u
vbw bw_sel 0 {bwsel*vdd}
xtop vdd 0 port clk2x ibias bw_sel vdd out_ip out_in out_qp out_qn rio_fourpath
rs port 0 50
lsrc port nl 52n
rldc nl 0 1
rclk clk2x 0 50

* With no clock the splitter and the divider would have to resolve in the
* operating point, so their state is suggested.
.nodeset v(xtop.xlo.q)=0 v(xtop.xlo.x)={vdd} v(xtop.xlo.a)=0
.nodeset v(xtop.xlo.sq)=0 v(xtop.xlo.a1)={vdd} v(xtop.xlo.b1)=0 v(xtop.xlo.clk)=0 v(xtop.xlo.clkb)={vdd}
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
    let offset = abs(v(xtop.bb$bank) - v(xtop.vcm))
    if offset > worst
      let worst = offset
    end
  end
  let pre = v(xtop.pre)
  echo "pre_bw$bw = $&pre"
end
let offset_mv = worst * 1000
echo "bank_offset_mv = $&offset_mv"
.endc
.end
