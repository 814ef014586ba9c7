mixer_core_slices: impedance from P into each slice with only its switch on
* One slice at a time is switched on by holding its LO input low, so its phase is
* high, and a small AC current into P reads the branch (switch, straps and bank
* top plates in series with bank 5). At 100 MHz the 27 pF bank is about 59 ohm, the
* 20 kohm bank resistor adds well under 1 ohm to the real part, and the centring
* transconductors are off (en low), so the real part is the series resistance.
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

.control
set num_threads=1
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
end
let r = vector(4)
let c = vector(4)
let r[0] = $r0
let r[1] = $r1
let r[2] = $r2
let r[3] = $r3
let c[0] = $c0
let c[1] = $c1
let c[2] = $c2
let c[3] = $c3
let r_spread_pct = (vecmax(r) - vecmin(r)) / mean(r) * 100
let c_spread_pct = (vecmax(c) - vecmin(c)) / mean(c) * 100
echo "r_spread_pct = $&r_spread_pct"
echo "c_spread_pct = $&c_spread_pct"
.endc
.end
