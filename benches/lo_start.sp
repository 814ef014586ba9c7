lo_start: rio-fourpath duty loop start-up from dcc at either rail, clock running

vdd vdd 0 {vdd}

* clk2x pin: 0 dBm available from 50 ohm at 1.83 GHz (LO 915 MHz)
vclk clk_src 0 sin(0 0.632 1.83e9)
rsrc_low clk_src clk2x_low 50
rsrc_high clk_src clk2x_high 50

xlo_low vdd 0 vdd clk2x_low lob0_low lob1_low lob2_low lob3_low lo_gen
xlo_high vdd 0 vdd clk2x_high lob0_high lob1_high lob2_high lob3_high lo_gen

* mixer core's final inverter with wiring, 90 fF and 15 fF
clob0_low lob0_low 0 105f
clob1_low lob1_low 0 105f
clob2_low lob2_low 0 105f
clob3_low lob3_low 0 105f
clob0_high lob0_high 0 105f
clob1_high lob1_high 0 105f
clob2_high lob2_high 0 105f
clob3_high lob3_high 0 105f

.ic v(xlo_low.dcc)=0 v(xlo_low.q)=0 v(xlo_low.x)={vdd} v(xlo_low.a)=0
.ic v(xlo_high.dcc)={vdd} v(xlo_high.q)=0 v(xlo_high.x)={vdd} v(xlo_high.a)=0

* The slowest start (ss_cold, dcc from vdd) is settled by 65 ns; the post script takes
* the final duty from the last 32 clk periods.
.tran 2p 120n 0 5p

.control
set num_threads=1
save v(xlo_low.clk) v(xlo_high.clk) v(xlo_low.dcc) v(xlo_high.dcc)
run
linearize v(xlo_low.clk) v(xlo_high.clk) v(xlo_low.dcc) v(xlo_high.dcc)
set wr_singlescale
set wr_vecnames
let clk_low = v(xlo_low.clk)
let clk_high = v(xlo_high.clk)
let dcc_low = v(xlo_low.dcc)
let dcc_high = v(xlo_high.dcc)
wrdata lo_start.txt clk_low clk_high dcc_low dcc_high
.endc
.end
