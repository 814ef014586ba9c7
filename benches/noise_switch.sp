noise_switch: on-resistance of one mixer switch at its operating point
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
vlo0 lob0 0 dc 0
vlo1 lob1 0 dc {vdd}
vlo2 lob2 0 dc {vdd}
vlo3 lob3 0 dc {vdd}
cp p 0 0.1p

.control
set num_threads=1
op
let ron = 1 / @m.xcore.xpath0.xmsw.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "ron = $&ron"
.endc
.end
