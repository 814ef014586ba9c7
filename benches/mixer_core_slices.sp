mixer_core_slices: impedance from P into each slice with only its switch on
* One slice at a time is switched on by holding its LO input low, so its phase is
* high, and a small AC current into P reads the branch (switch, straps and bank
* top plates in series with bank 5). At 100 MHz the 27 pF bank is about 59 ohm, the
* 20 kohm bank resistor adds well under 1 ohm to the real part, and the centring
* transconductors are off (en low), so the real part is the series resistance.
*
* The capacitance at P in parallel with a branch lowers that real part by about
* 2*R*C_P/C_bank, near half an ohm, so the wiring's share is read with P's shunt
* taken out: a run with every switch off gives the shunt, which is subtracted
* from each branch's admittance. A bare switch beside the core, the schematic's
* device into a bank of the kit's units, is read the same way.
.param k=0

vvdd vdd 0 {vdd}
ven en 0 0
vbw bw_sel 0 0
vpre pre 0 0
vvcm vcm 0 0.5
vibgm ibgm 0 {vdd}
vlob0 lob0 0 {k == 0 ? 0 : vdd}
vlob1 lob1 0 {k == 1 ? 0 : vdd}
vlob2 lob2 0 {k == 2 ? 0 : vdd}
vlob3 lob3 0 {k == 3 ? 0 : vdd}
xcore vdd 0 en bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
ip 0 p dc 0 ac 1
* holds P at vcm when every switch is off; 100 Mohm is lost beside the branch
rp p vcm 100meg

* bare switch, on whenever a slice is, same size, model and gate voltage
vgate gate 0 {k < 0 ? 0 : vdd}
xmbare q gate qb 0 sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=20 ad=10.15 as=11.165 pd=75.8 ps=83.38
xcbare qb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xrbare qb vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
iq 0 q dc 0 ac 1
rq q vcm 100meg

.control
set num_threads=1

* every switch off: the shunt at P and at the bare switch
alterparam k=-1
reset
ac lin 1 100e6 100e6
let zp_re = real(v(p))
let zp_im = imag(v(p))
let zq_re = real(v(q))
let zq_im = imag(v(q))
set zp_re = $&zp_re
set zp_im = $&zp_im
set zq_re = $&zq_re
set zq_im = $&zq_im
let c_p_off_ff = -1e15 / (2 * pi * 100e6 * zp_im)
let c_switch_off_ff = -1e15 / (2 * pi * 100e6 * zq_im)
let c_wiring_ff = c_p_off_ff - 4 * c_switch_off_ff
echo "c_p_off_ff = $&c_p_off_ff"
echo "c_switch_off_ff = $&c_switch_off_ff"
echo "c_wiring_ff = $&c_wiring_ff"

foreach slice 0 1 2 3
  alterparam k=$slice
  reset
  ac lin 1 100e6 100e6
  let r_ohm = real(v(p))
  let c_pf = -1e12 / (2 * pi * 100e6 * imag(v(p)))
  echo "r_slice$slice = $&r_ohm"
  echo "c_slice$slice = $&c_pf"
  set r$slice = $&r_ohm
  set c$slice = $&c_pf
  let zshunt = $zp_re + j($zp_im)
  let rb = real(1 / (1 / v(p) - 1 / zshunt))
  echo "r_branch$slice = $&rb"
  set rb$slice = $&rb
  let zshunt = $zq_re + j($zq_im)
  let rs = real(1 / (1 / v(q) - 1 / zshunt))
  set rs$slice = $&rs
end
let r = vector(4)
let c = vector(4)
let rb = vector(4)
let r[0] = $r0
let r[1] = $r1
let r[2] = $r2
let r[3] = $r3
let c[0] = $c0
let c[1] = $c1
let c[2] = $c2
let c[3] = $c3
let rb[0] = $rb0
let rb[1] = $rb1
let rb[2] = $rb2
let rb[3] = $rb3
let r_spread_pct = (vecmax(r) - vecmin(r)) / mean(r) * 100
let c_spread_pct = (vecmax(c) - vecmin(c)) / mean(c) * 100
echo "r_spread_pct = $&r_spread_pct"
echo "c_spread_pct = $&c_spread_pct"
let r_switch = $rs0
let wiring_ohm = vecmax(rb) - r_switch
echo "r_switch = $&r_switch"
echo "wiring_ohm = $&wiring_ohm"
.endc
.end
