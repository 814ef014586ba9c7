model_lna_op: operating point of the LNA with the antenna at rf_in
.include header.spice
.include cells.spice
.param lsrc_h=52n qind=10
.param rq={qind*6.2831853*902.5e6*lsrc_h}
.csparam supply={vdd}

* supplies, one a block for the power figures
vbias_supply vdd_bias 0 {vdd}
vlna_supply vdd_lna 0 {vdd}
iib vdd_bias ibias 100u
xbias vdd_bias 0 vdd_bias ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
* the mirror outputs, which the bbamps and the core draw from their own supplies
vaux_supply vdd_aux 0 {vdd}
rbbi ibb_i vdd_aux 10k
rbbq ibb_q vdd_aux 10k
rgm ibgm vdd_aux 10k
xlna vdd_lna 0 rf_in vg_lna g g p lna
cwrf rf_in 0 60f
cwg g 0 10f

* antenna at DC: 50 ohm source and the inductor's 1 ohm
rs rf_in 0 50
lsrc rf_in nl {lsrc_h}
rldc nl 0 1
rqloss rf_in 0 {rq}

.control
set num_threads=1
op
* M1 carries all of the load current at DC
let supply_current = -i(vlna_supply)
let bias_power = -i(vbias_supply) * supply
echo "vs0 = $&v(rf_in)"
echo "vg0 = $&v(g)"
echo "vcm0 = $&v(vcm)"
echo "ilna = $&supply_current"
echo "bias_w = $&bias_power"
.endc
.end
