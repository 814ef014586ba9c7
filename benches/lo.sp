lo: rio-fourpath LO generator into the mixer core, both divider start states
* The corner runs simulate both start states, one after the other. A mismatch
* sample (the kit's MC_MM_SWITCH) runs the first alone, because the corner runs
* read both alike and the second would double each sample's run time.
.param qstart=0
.csparam states = {MC_MM_SWITCH > 0 ? 1 : 2}

* supply, and the LO generator on its own source for the current figure
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd}

* clk2x pin: 0 dBm available from 50 ohm at 1.83 GHz (LO 915 MHz)
vclk clk_src 0 sin(0 0.632 1.83e9)
rsrc clk_src clk2x 50

iref vdd ibias 100u
xbias vdd 0 vdd ibias vg vg ibb ibb ibgm vcm pre bias
xlo vdd_lo 0 vdd_lo clk2x lob0 lob1 lob2 lob3 lo_gen
xcore vdd 0 vdd 0 pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
* the bbamp tail outputs, unused here
rbb vdd ibb 1k

* wiring estimates of the top level
cwlo0 lob0 0 15f
cwlo1 lob1 0 15f
cwlo2 lob2 0 15f
cwlo3 lob3 0 15f
cwp p 0 25f

* divider start state: q low, or high with qstart=1
.ic v(xlo.q)={qstart*vdd} v(xlo.x)={(1-qstart)*vdd} v(xlo.a)={qstart*vdd}

* 50 LO periods: the duty loop settles in the first 25 ns, the post script reads the last 20
.tran 2p 54.6n 0 5p

* KLU is about 18% quicker here than the default solver, with the same figures
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ph0) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) v(xlo.clk) v(xlo.clkb) i(vlo)
run
linearize

* supply current of the LO generator over the last 20 LO periods
let window = time ge 32.74e-9
let idd = -1000*mean(i(vlo)*window)/mean(window)
echo "idd_ma = $&idd"

let ph0 = v(xcore.ph0)
let ph1 = v(xcore.ph1)
let ph2 = v(xcore.ph2)
let ph3 = v(xcore.ph3)
let clk = v(xlo.clk)
let clkb = v(xlo.clkb)
wrdata lo_a.txt ph0 ph1 ph2 ph3 clk clkb
echo lo_a.txt > lo_states.txt

if $&states > 1
  alterparam qstart=1
  reset
  run
  linearize
  let ph0 = v(xcore.ph0)
  let ph1 = v(xcore.ph1)
  let ph2 = v(xcore.ph2)
  let ph3 = v(xcore.ph3)
  let clk = v(xlo.clk)
  let clkb = v(xlo.clkb)
  wrdata lo_b.txt ph0 ph1 ph2 ph3 clk clkb
  echo lo_a.txt lo_b.txt > lo_states.txt
end
.endc
.end
