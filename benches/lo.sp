lo: rio-fourpath LO generator into the mixer core, both divider start states

* supplies, the LO generators on their own source for the current figure
vdd vdd 0 {vdd}
vlo_a vdd_lo_a 0 {vdd}
vlo_b vdd_lo_b 0 {vdd}

* clk2x pin: 0 dBm available from 50 ohm at 1.83 GHz (LO 915 MHz)
vclk clk_src 0 sin(0 0.632 1.83e9)
rsrc_a clk_src clk2x_a 50
rsrc_b clk_src clk2x_b 50

* copy a, divider started with q low
iref_a vdd ibias_a 100u
xbias_a vdd 0 vdd ibias_a vg_a vg_a ibb_a ibb_a ibgm_a vcm_a pre_a bias
xlo_a vdd_lo_a 0 vdd_lo_a clk2x_a lob0_a lob1_a lob2_a lob3_a lo_gen
xcore_a vdd 0 vdd 0 pre_a vcm_a ibgm_a p_a lob0_a lob1_a lob2_a lob3_a bb0_a bb1_a bb2_a bb3_a mixer_core
* the bbamp tail outputs, unused here
rbb_a vdd ibb_a 1k

* copy b, divider started with q high
iref_b vdd ibias_b 100u
xbias_b vdd 0 vdd ibias_b vg_b vg_b ibb_b ibb_b ibgm_b vcm_b pre_b bias
xlo_b vdd_lo_b 0 vdd_lo_b clk2x_b lob0_b lob1_b lob2_b lob3_b lo_gen
xcore_b vdd 0 vdd 0 pre_b vcm_b ibgm_b p_b lob0_b lob1_b lob2_b lob3_b bb0_b bb1_b bb2_b bb3_b mixer_core
* the bbamp tail outputs, unused here
rbb_b vdd ibb_b 1k

* wiring estimates of the top level
cwlo0_a lob0_a 0 15f
cwlo1_a lob1_a 0 15f
cwlo2_a lob2_a 0 15f
cwlo3_a lob3_a 0 15f
cwp_a p_a 0 25f
cwlo0_b lob0_b 0 15f
cwlo1_b lob1_b 0 15f
cwlo2_b lob2_b 0 15f
cwlo3_b lob3_b 0 15f
cwp_b p_b 0 25f

.ic v(xlo_a.q)=0 v(xlo_a.x)={vdd} v(xlo_a.a)=0
.ic v(xlo_b.q)={vdd} v(xlo_b.x)=0 v(xlo_b.a)={vdd}

* 50 LO periods: the duty loop settles in the first 25 ns, the post script reads the last 20
.tran 2p 54.6n 0 5p

.control
set num_threads=1
save v(xcore_a.ph0) v(xcore_a.ph1) v(xcore_a.ph2) v(xcore_a.ph3) v(xlo_a.clk) v(xlo_a.clkb)
save v(xcore_b.ph0) v(xcore_b.ph1) v(xcore_b.ph2) v(xcore_b.ph3) v(xlo_b.clk) v(xlo_b.clkb)
save i(vlo_a)
run

linearize i(vlo_a) v(xcore_a.ph0) v(xcore_a.ph1) v(xcore_a.ph2) v(xcore_a.ph3) v(xlo_a.clk) v(xlo_a.clkb) v(xcore_b.ph0) v(xcore_b.ph1) v(xcore_b.ph2) v(xcore_b.ph3) v(xlo_b.clk) v(xlo_b.clkb)
set wr_singlescale
set wr_vecnames

* supply current of one LO generator over the last 20 LO periods
let window = time ge 32.74e-9
let idd = -1000*mean(i(vlo_a)*window)/mean(window)
echo "idd_ma = $&idd"

let ph0 = v(xcore_a.ph0)
let ph1 = v(xcore_a.ph1)
let ph2 = v(xcore_a.ph2)
let ph3 = v(xcore_a.ph3)
let clk = v(xlo_a.clk)
let clkb = v(xlo_a.clkb)
wrdata lo_a.txt ph0 ph1 ph2 ph3 clk clkb

let ph0 = v(xcore_b.ph0)
let ph1 = v(xcore_b.ph1)
let ph2 = v(xcore_b.ph2)
let ph3 = v(xcore_b.ph3)
let clk = v(xlo_b.clk)
let clkb = v(xlo_b.clkb)
wrdata lo_b.txt ph0 ph1 ph2 ph3 clk clkb
.endc
.end
