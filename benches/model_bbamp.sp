model_bbamp: the baseband amplifier's transfer, gain and bandwidth with its 1 pF loads
.include header.spice
.include cells.spice
.param vcm0=0.5
.csparam supply={vdd}

vvdd vdd 0 {vdd}
vamp_supply vdd_amp 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbq ibb_q vdd 10k
rgm ibgm vdd 10k
xamp vdd_amp 0 vdd_amp ibb_i vcm inp inn outp outn bbamp
cop outp 0 1p
con outn 0 1p

* differential input about vcm's operating point
vcm_in mid 0 dc {vcm0}
vdp inp mid dc 0 ac 0.5
edn inn mid inp mid -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let amp_current = -i(vamp_supply)
echo "amp_current = $&amp_current"
dc vdp -0.3 0.3 2m
let vin = 2 * v(inp, mid)
let vout = v(outp, outn)
wrdata bbamp_curve.txt vin vout
ac dec 20 1e5 30e9
let gain = v(outp, outn)
wrdata bbamp_ac.txt gain
.endc
.end
