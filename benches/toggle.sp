toggle: rio-fourpath settling after en off-times of 0.2, 1 and 3 us, and a bw_sel step, supply steady
* One run in each channel setting, with the clock running throughout. en falls at
* 0.5, 3.2 and 6.7 us for 0.2, 1 and 3 us, which leaves 2.5 us after each rise. The
* 5 MHz run then steps bw_sel to 1 at 12.2 us. benches/measure/toggle.py times the
* settling after each step and how long pre stays high after each rise.

.include ../cells/rio_fourpath.sp

.param bwsel=0

vvdd vdd 0 {vdd}
iib vdd ibias 100u
ven en 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 0.7u 0 0.702u {vdd}
+ 3.2u {vdd} 3.202u 0 4.2u 0 4.202u {vdd}
+ 6.7u {vdd} 6.702u 0 9.7u 0 9.702u {vdd})
vbw bw_sel 0 pwl(0 {bwsel*vdd} 12.2u {bwsel*vdd} 12.202u {vdd})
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

* a settling record, so the start-up bench's looser tolerance and solver serve here too
.options reltol=3e-3 trtol=20 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvdd#branch en xtop.pre xtop.xlna.gp xtop.xlna.a xtop.vcm xtop.vg_lna xtop.bb0 xtop.bb1 xtop.bb2 xtop.bb3 out_ip out_in

* The 1 MHz run ends with the last en window; only the 5 MHz run steps bw_sel.
* ngspice reads a dot after $bw as part of the name, so the files have no extension.
foreach bw 0 1
  alterparam bwsel=$bw
  reset
  if $bw = 0
    tran 50p 14.7u
  else
    tran 50p 12.2u
  end
  let qvdd = integ(-vvdd#branch)
  let pre = v(xtop.pre)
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
  linearize qvdd en pre gp va vcm vg bb0 bb1 bb2 bb3 outcm outi
  wrdata toggle_bw$bw qvdd en pre gp va vcm vg bb0 bb1 bb2 bb3 outcm outi
end
.endc
.end
