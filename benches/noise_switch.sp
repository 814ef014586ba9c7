noise_switch: on-resistance of one mixer switch at its operating point, read at the core's ports
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
vlo0 lob0 0 dc 0
vlo1 lob1 0 dc {vdd}
vlo2 lob2 0 dc {vdd}
vlo3 lob3 0 dc {vdd}
cp p 0 0.1p

* A current step that circulates through switch 0 alone, from P to bank 0, so the
* operating point barely moves. Ports rather than device parameters, because an
* extracted core renumbers its devices.
itest bb0 p dc 0

.control
set num_threads=1
op
let drop0 = v(p) - v(bb0)
alter itest dc = 50u
op
let drop1 = v(p) - v(bb0)
let ron = (drop1 - op1.drop0) / 50u
echo "ron = $&ron"
.endc
.end
