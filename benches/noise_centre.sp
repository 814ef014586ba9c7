noise_centre: band-centring transconductors and bank resistors, noise across the I banks at 1 MHz
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
xcentre vdd 0 vdd ibgm vcm bb0 bb1 bb2 bb3 mixer_centre

* Each bank as the baseband sees it: its 27.3 pF, its 20 kohm to vcm, and the RF
* side through the switches, about (pi^2/2)*250 ohm. That last part is noiseless
* here because the LNA and the switches are counted on their own.
xcb0 bb0 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcb1 bb1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcb2 bb2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcb3 bb3 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xrb0 bb0 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrb1 bb1 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrb2 bb2 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrb3 bb3 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
rrf0 bb0 vcm 1.23k noisy=0
rrf1 bb1 vcm 1.23k noisy=0
rrf2 bb2 vcm 1.23k noisy=0
rrf3 bb3 vcm 1.23k noisy=0

* .noise needs an input; this one drives nothing that matters
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
set num_threads=1
noise v(bb0,bb2) vdummy lin 1 1e6 1e6
setplot noise1
let density = onoise_spectrum
echo "s_centre = $&density"
.endc
.end
