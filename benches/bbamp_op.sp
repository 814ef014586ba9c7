bbamp operating point, gain, linearity and noise

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias current from an NMOS mirror like the bias block's, on its own supply
vddb vddb 0 {vdd}
iref vddb nref 50u
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmout ibp nref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcm, a moderate-impedance reference
vcmsrc vcmref 0 0.5
rvcm vcmref vcm 1k

* banks: 35 pF with 20 kohm to vcm, driven through 10 ohm of switch
* The switch resistors are noiseless so that the input-referred noise is the amplifier's own.
rbp inp vcm 20k
rbn inn vcm 20k
cbp inp 0 35p
cbn inn 0 35p
vsig sig 0 dc 0 ac 1
esp dp vcm sig 0 0.5
esn dn vcm sig 0 -0.5
rsp dp inp 10 noisy=0
rsn dn inn 10 noisy=0

xdut vdd 0 en ibp vcm inp inn outp outn bbamp

* ADC sampling capacitors
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(xdut.s) i(vdd) @m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]

* operating point at vcm 0.45, 0.5 and 0.55 V
alter vcmsrc dc=0.45
op
alter vcmsrc dc=0.55
op
alter vcmsrc dc=0.5
op
let vocm = (op3.v(outp) + op3.v(outn)) / 2
let vocm_lo = (op1.v(outp) + op1.v(outn)) / 2
let vocm_hi = (op2.v(outp) + op2.v(outn)) / 2
let margin_lo = op1.v(xdut.s) - op1.v(outn) - op1.@m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_nom = op3.v(xdut.s) - op3.v(outn) - op3.@m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_hi = op2.v(xdut.s) - op2.v(outn) - op2.@m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_lo_n = op1.v(xdut.s) - op1.v(outp) - op1.@m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_hi_n = op2.v(xdut.s) - op2.v(outp) - op2.@m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_margin = min(min(min(margin_lo, margin_nom), min(margin_hi, margin_lo_n)), margin_hi_n)
let tail_margin = op2.v(vdd) - op2.v(xdut.s) - op2.@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
let idd_ma = -op3.i(vdd) * 1e3
echo "vocm_v = $&vocm"
echo "vocm_vcm045_v = $&vocm_lo"
echo "vocm_vcm055_v = $&vocm_hi"
echo "pair_margin_v = $&pair_margin"
echo "tail_margin_v = $&tail_margin"
echo "idd_ma = $&idd_ma"

* gain and bandwidth
ac dec 20 1e3 1e10
let g = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let f3db_hz = 0
meas ac gain find g at=1e6
meas ac gain_10m find g at=10e6
let gn = g / gain
meas ac f3db_hz when gn=0.7071 fall=1
let gain_db = 20 * log10(gain)
let flat_10m_db = 20 * log10(gain_10m / gain)
let f3db_mhz = f3db_hz / 1e6
echo "gain_db = $&gain_db"
echo "flat_10m_db = $&flat_10m_db"
echo "f3db_mhz = $&f3db_mhz"

* linearity: slope over +/-50 mV against the small-signal slope
dc vsig -0.06 0.06 0.005
let vod = v(outp) - v(outn)
let lin_err_pct = 100 * (1 - (vod[22] - vod[2]) / (10 * (vod[13] - vod[11])))
echo "lin_err_pct = $&lin_err_pct"

* input-referred noise at 1 MHz and its parts
* The save list above would drop the noise vectors.
save all
noise v(outp,outn) vsig dec 1 1e6 1e6 1
let vn = inoise_spectrum * 1e9
let gn1 = onoise_spectrum / inoise_spectrum
let n_pair = sqrt(onoise.m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt^2) / gn1 * 1e9
let n_pair_1f = sqrt(onoise.m.xdut.xmip.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.1overf^2) / gn1 * 1e9
let n_load = sqrt(onoise_r.xdut.xrlp.rbody^2 + onoise_r.xdut.xrlp.rhead^2 + onoise_r.xdut.xrln.rbody^2 + onoise_r.xdut.xrln.rhead^2) / gn1 * 1e9
let n_pullup = sqrt(onoise_r.xdut.xrup.rbody^2 + onoise_r.xdut.xrup.rhead^2 + onoise_r.xdut.xrun.rbody^2 + onoise_r.xdut.xrun.rhead^2) / gn1 * 1e9
let n_rest = sqrt(vn^2 - n_pair^2 - n_load^2 - n_pullup^2)
echo "vn_1m_nv = $&vn"
echo "vn_pair_nv = $&n_pair"
echo "vn_pair_flicker_nv = $&n_pair_1f"
echo "vn_load_nv = $&n_load"
echo "vn_pullup_nv = $&n_pullup"
echo "vn_rest_nv = $&n_rest"

* everything off
alter ven dc=0
alter iref dc=0
op
let idd_off_na = -i(vdd) * 1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
