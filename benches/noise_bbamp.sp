noise_bbamp: baseband amplifier input-referred noise at 1 MHz
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbq ibb_q vdd 10k
rgm ibgm vdd 10k
xbb vdd 0 vdd ibb_i vcm inp vcm outp outn bbamp
vdiff inp vcm dc 0 ac 1
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
noise v(outp,outn) vdiff lin 1 1e6 1e6
setplot noise1
let density = inoise_spectrum
echo "s_bbamp = $&density"
.endc
.end
