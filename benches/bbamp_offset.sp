bbamp_offset: differential output DC offset of the I and Q baseband amplifiers
* Each input sits at vcm through a bank's 20 kohm resistor and 5 MHz capacitor, as
* in the mixer core with bw_sel low, so the figure is the amplifiers' own offset.
* The bank offset is measured apart, by banks_dc.

vvdd vdd 0 {vdd}
iib vdd ibias 100u
* The centring mirror's sink returns to vdd in place of the core's diode.
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q vdd vcm pre bias
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp

* banks at DC, copies of the mixer core's
xrb0 bb0 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrb1 bb1 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrb2 bb2 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrb3 bb3 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xcb0 bb0 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcb1 bb1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcb2 bb2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcb3 bb3 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15

* ADC sampling capacitors
cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

.control
set num_threads=1
save v(out_ip) v(out_in) v(out_qp) v(out_qn)
op
let offset_i = (v(out_ip) - v(out_in)) * 1000
let offset_q = (v(out_qp) - v(out_qn)) * 1000
let worst = abs(offset_i)
if abs(offset_q) > worst
  let worst = abs(offset_q)
end
let vocm = (v(out_ip) + v(out_in) + v(out_qp) + v(out_qn)) / 4
echo "bbamp_i_offset_mv = $&offset_i"
echo "bbamp_q_offset_mv = $&offset_q"
echo "bbamp_offset_mv = $&worst"
echo "bbamp_vocm_v = $&vocm"
.endc
.end
