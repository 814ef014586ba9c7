noise_centre: band-centring transconductors and bank resistors, noise across the I banks at 1 MHz
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k

* The whole core with every switch off, so the banks, their 20 kohm to vcm and the
* centring transconductors are as drawn. The RF side, seen through the switches,
* is about (pi^2/2)*250 ohm on each bank. That part is noiseless here because the
* LNA and the switches are counted on their own.
xcore vdd 0 vdd 0 0 vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
rlo0 vdd lob0 100
rlo1 vdd lob1 100
rlo2 vdd lob2 100
rlo3 vdd lob3 100
rp p vcm 1meg noisy=0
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
