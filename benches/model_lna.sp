model_lna: M1's large-signal curve and the LNA's admittances at its ports
.include header.spice
.include cells.spice
.param vs0=0 vcm0=0.5 flo=915e6
.csparam flo={flo}

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
rgm ibgm vdd 10k

* the gate bias through a step source, and g joined to fb through a current probe
vstep vbias vg_lna dc 0
xlna vdd 0 rf_in vbias g fb p lna
vgate fb g dc 0
cwrf rf_in 0 60f
cwg g 0 10f

* rf_in held at its operating point, p at vcm's, a test current into g
vrf rf_in 0 dc {vs0} ac 0
vp p 0 dc {vcm0} ac 0
ig 0 g dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain current against source voltage, gate held by its bias
dc vrf -0.3 0.3 2m
let id = i(vrf)
wrdata lna_curve.txt id

* gate transconductance about the operating point
dc vstep -2m 2m 2m
let gm_gate = (i(vrf)[2] - i(vrf)[0]) / 4m
echo "gm_gate = $&gm_gate"

* three excitations at fLO: p, rf_in, g
* Node A has no port, so its voltage is read by name. The LNA is never drawn, so the
* name cannot be renumbered by an extraction.
foreach drive p rf_in g
  if $drive eq p
    alter vp acmag = 1
  end
  if $drive eq rf_in
    alter vp acmag = 0
    alter vrf acmag = 1
  end
  if $drive eq g
    alter vrf acmag = 0
    alter ig acmag = 1
  end
  ac lin 1 $&flo $&flo
  let ip = -i(vp)
  let is = -i(vrf)
  let ig = i(vgate)
  let va = v(xlna.a)
  let vg = v(g)
  let vs = v(rf_in)
  let vp = v(p)
  foreach name ip is ig va vg vs vp
    let re = real($name)
    let im = imag($name)
    echo "$drive $name $&re $&im"
  end
end
.endc
.end
