lo_loop: rio-fourpath duty loop gain, clocked part by transient and the rest by AC

.param vdccdc=0.8 vdcc0=0.8 vstep=0.03 clkdc=0.9 clkbdc=0.9 clkac=0.5 dccac=0 tone=1u
.param rdcc=1g ghold=0 rclk=1g

vdd vdd 0 {vdd}

* clk2x pin: 0 dBm available from 50 ohm at 1.83 GHz (LO 915 MHz)
vclk clk_src 0 sin(0 0.632 1.83e9)
rsrc clk_src clk2x 50

xlo vdd 0 vdd clk2x lob0 lob1 lob2 lob3 lo_gen

* mixer core's final inverter with wiring, 90 fF and 15 fF
clob0 lob0 0 105f
clob1 lob1 0 105f
clob2 lob2 0 105f
clob3 lob3 0 105f

* Tones at fclk/128, /64, /32 and /16, so 256 clk periods hold whole cycles of each.
* 1 uA each moves dcc by under 10 mV near the loop's crossover.
itone1 0 xlo.dcc sin(0 {tone} 14.296875e6) ac {dccac}
itone2 0 xlo.dcc sin(0 {tone} 28.59375e6)
itone3 0 xlo.dcc sin(0 {tone} 57.1875e6)
itone4 0 xlo.dcc sin(0 {tone} 114.375e6)

* Run 2 steps dcc every 24 clk periods, so the input gate (about 1.2 ns behind dcc through
* xrfb) has settled for the last 8 that the post script averages.
vdccforce dccforce 0 pwl(0 {vdcc0-vstep} 13.114n {vdcc0-vstep} 13.116n {vdcc0} 26.228n {vdcc0} 26.230n {vdcc0+vstep})
rdccforce xlo.dcc dccforce {rdcc}

* Runs 3 and 4 hold dcc at its closed-loop value below 1 nHz, so the OTA keeps its operating
* point while it is open at every AC frequency. The hold is a transconductance set to zero
* in the transient runs: a 1 GH inductor on dcc kicked it by 170 mV in one time step.
vdcchold dcchold 0 {vdccdc}
ehold holderror 0 dcchold xlo.dcc 1
rhold holderror holdslow 1g
chold holdslow 0 1
ghold 0 xlo.dcc holdslow 0 {ghold}

* The loop closes only with the clock running, so runs 3 and 4 cut it where the clock
* drivers hand over to the averaging dividers. The drivers are a few hundred ohm into
* 47 kohm, so a voltage forced on clk and clkb cuts it without loading either side.
vclkforce clkforce 0 dc {clkdc} ac {clkac}
vclkbforce clkbforce 0 dc {clkbdc} ac {clkac} 180
rclkforce xlo.clk clkforce {rclk}
rclkbforce xlo.clkb clkbforce {rclk}
* s1 held too, or the stopped input inverter's gain multiplies its Miller capacitance
vs1force s1force 0 {vdd/2}
rs1force xlo.s1 s1force {rclk}

.ic v(xlo.q)=0 v(xlo.x)={vdd} v(xlo.a)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1. closed loop: 64 clk periods to settle, then 256
save v(xlo.dcc) v(xlo.clk) v(xlo.clkb)
tran 2p 174.863n 0 5p
meas tran dccend avg v(xlo.dcc) from=34.973n to=174.863n
meas tran clkend avg v(xlo.clk) from=34.973n to=174.863n
meas tran clkbend avg v(xlo.clkb) from=34.973n to=174.863n
set dccend = $&dccend
set clkend = $&clkend
set clkbend = $&clkbend
linearize v(xlo.dcc)
let dcc = v(xlo.dcc)
wrdata loop_closed.txt dcc

* 2. dcc forced
alterparam vdcc0=$dccend
alterparam rdcc=1m
alterparam tone=0
reset
save v(xlo.dcc) v(xlo.clk) v(xlo.clkb)
tran 2p 39.344n 0 5p
linearize v(xlo.dcc) v(xlo.clk) v(xlo.clkb)
let dcc = v(xlo.dcc)
let clk = v(xlo.clk)
let clkb = v(xlo.clkb)
wrdata loop_forced.txt dcc clk clkb

* 3. clock stopped, AC on the clock averages
alterparam rdcc=1g
alterparam vdccdc=$dccend
alterparam clkdc=$clkend
alterparam clkbdc=$clkbend
alterparam ghold=1
alterparam rclk=1m
reset
save xlo.in xlo.clk xlo.clkb
ac dec 20 1e4 1e9
let vin = v(xlo.in)
let vclk = v(xlo.clk)
let vclkb = v(xlo.clkb)
wrdata loop_ac.txt vin vclk vclkb

* 4. clock stopped, AC into dcc at the tones
alterparam clkac=0
alterparam dccac=1
reset
save xlo.dcc
ac lin 8 14.296875e6 114.375e6
let vdcc = v(xlo.dcc)
wrdata loop_z.txt vdcc
.endc
.end
