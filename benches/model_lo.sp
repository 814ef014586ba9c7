model_lo: the LO phases at the switch gates with the clock running, and the LO and core supply currents
.include header.spice
.include cells.spice
.include ../cells/rio_fourpath.sp
.param flo=915e6
.csparam flo={flo}

* supplies, one a block for the power figures
vvdd vdd 0 {vdd}
vlo_supply vdd_lo 0 {vdd}
vcore_supply vdd_core 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
xlo vdd_lo 0 vdd_lo clk2x lob0 lob1 lob2 lob3 lo_gen
xcore vdd_core 0 vdd_core 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
xpload p 0 rio_fourpath_p_load

* wiring estimates of the top level
cwlo0 lob0 0 15f
cwlo1 lob1 0 15f
cwlo2 lob2 0 15f
cwlo3 lob3 0 15f
cwbb0 bb0 0 20f
cwbb1 bb1 0 20f
cwbb2 bb2 0 20f
cwbb3 bb3 0 20f

* clk2x pin: 0 dBm available from 50 ohm
vclk clk_src 0 sin(0 0.632 {2*flo})
rclk clk_src clk2x 50

.ic v(xlo.q)=0 v(xlo.x)={vdd} v(xlo.a)=0

* 40 LO periods: the duty loop settles in the first 25 ns, the last 8 periods are kept
.tran 1p {40/flo} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ph0) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) i(vlo_supply) i(vcore_supply)
run
let start = 32 / flo
let window = time ge start
let lo_current = -mean(i(vlo_supply) * window) / mean(window)
let core_current = -mean(i(vcore_supply) * window) / mean(window)
echo "lo_current = $&lo_current"
echo "core_current = $&core_current"
linearize v(xcore.ph0) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3)
let ph0 = v(xcore.ph0)
let ph1 = v(xcore.ph1)
let ph2 = v(xcore.ph2)
let ph3 = v(xcore.ph3)
wrdata lo_phases.txt ph0 ph1 ph2 ph3
.endc
.end
