* rio-fourpath LO generator: clk2x input, duty loop, clock splitter, TSPC divider, 25% phase gates

.subckt lo_gen vdd vss en clk2x lob0 lob1 lob2 lob3

* enable
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling
* 0.2 pF is 435 ohm at 1.83 GHz, so the gate gets nearly all of the 0.63 V swing
xcin clk2x in sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Input inverter, biased through its poly resistor from the duty loop (dcc) rather than
* from its own output. Plain self-bias left the clock at 46% duty, because the chain
* distorts the edges and the trip point moves over the corners.
* 5.6 kohm keeps the pole at the input near 130 MHz, well above the loop bandwidth
xrfb in dcc vss sky130_fd_pr__res_high_po w=0.35 l=5
* 12 um header: it drops little, so the trip point stays set by the 6/2 pair
xinhead h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 6/2: trip near mid-supply, so the loop starts close to where it settles
xin1p s1 in h1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin1n s1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum: it only holds s1 low when disabled
xinoff s1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* squaring
* same 3:1 ratio as the input stage, fan-out about 3
xin2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3p sq s2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xin3n sq s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Splitter. The clk side inverts twice, the clkb side passes a transmission gate and
* inverts once, and cross-coupled inverters pull each pair of nodes together.
* 4.5/2.5 and the 4/2 gate were tuned against each other for the least skew over the corners
xsa1p a1 sq vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsa1n a1 sq vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsb1p b1 vss sq vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1n b1 vdd sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the drive of the first stage: strong enough to align a1 and b1, weak enough to let go
xka1p a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xka1n a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb1p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb1n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock drivers
* 12/5 for edges of about 35 ps into two phase gates, the divider and the duty loop
xsa2p clk a1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsa2n clk a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb2p clkb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsb2n clkb b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* a third of the drivers
xkap clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkan clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The divider hangs on clk only, so clkb carries gate area of the same kind. 4/3 centres
* the skew over the corners better than a copy of the divider's 9/4 clocked gate width.
xdmp vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmn vss clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Duty loop. It compares the averages of clk and clkb and moves the input bias until
* they are equal, so the phases driven by clk and by clkb get the same width.
* 47 kohm dividers halve the averages into the range of the PMOS pair. With 0.05 pF
* the ripple is about 70 mV and the pole is above 100 MHz.
xrca clk fa vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcb clkb fb vss sky130_fd_pr__res_high_po w=0.35 l=50
xrga fa fgnda vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgb fb fgndb vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfa fa vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Open the dividers when disabled, since clkb then sits high. One switch each, or the
* two dividers would still pass 9 uA from clkb to clk. 4 um drops under 10 mV.
xfgnda fgnda en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfgndb fgndb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail near 20 uA at tt and 10 uA at ss_cold
* LVT keeps headroom for the tail at 1.62 V and -40 C
xrbias pb nbias_en vss sky130_fd_pr__res_high_po w=0.35 l=60
xbiasen nbias_en en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long devices for a gain near 40, which holds the duty error to about 0.1%
xpaira da fa tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpairb dcc fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloada da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb dcc da vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.45 pF: unity loop gain at 15 to 37 MHz over the corners; from a rail dcc takes
* up to 61 ns (ss_cold) to settle, since the tail current slews it first
xcdcc dcc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TSPC divider, first stage
* x rises while clk is low; 3 um so it settles in a quarter LO period at 2.2 GHz, ss_hot
xdxp1 dx1 q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdxp2 x clk dx1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdxn x q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* TSPC divider, precharged stage
* 2 um throughout: y and q carry only the next stage and the gates of q and qb
xdyp y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdyn1 y x dy1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdyn2 dy1 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TSPC divider, output stage
* q changes only while clk is high
xdqp q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdqn1 q clk dq1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdqn2 dq1 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum: parks the divider with q low when disabled
xdqoff q enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Hold stage on x. x can still fall while clk is high (when q rises), so the clk phases
* are gated by a, the inverse of x clocked like the first stage, which changes only while
* clk is low. a and q are the quadrature pair of the one divider loop.
* 4/4/2 so a settles before clk rises, at 2.2 GHz and ss_hot
xdap1 da1 x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdap2 a clk da1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdan a x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdaoff a enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* complements, held low when disabled
* NOR2 with enb; 4/1 for similar rise and fall into one phase gate
xabp1 ab1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabp2 ab a ab1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabn ab a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xabnoff ab enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqbp1 qb1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbp2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbnoff qb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase gates
* Every lob edge comes from clk or clkb. With all data low when disabled, every lob is high.
xg0 vdd vss clk ab lob0 lo_gen_phase
xg1 vdd vss clkb q lob1 lo_gen_phase
xg2 vdd vss clk a lob2 lo_gen_phase
xg3 vdd vss clkb qb lob3 lo_gen_phase
.ends lo_gen

* One phase: NAND2 of a clock rail and a divider output, then two inverters into the
* mixer core's final inverter (about 90 fF with wiring).
.subckt lo_gen_phase vdd vss edge data lob

* NAND2
* The data input changes up to 100 ps after the clock edge that ends the phase, so its
* PMOS is minimum size and cannot speed up that edge. Clock input next to the output.
xnpe n edge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnpd n data vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnne n edge n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnnd n1 data vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre-driver
* The two stages share the non-overlap gap with the final inverter. xp2p sets how
* late each phase falls: into the drawn core 48 um left 22.8% phases at ss_hot and
* 40 um a 0.8 ps gap at ff_cold, so 44 um splits the two margins.
xp1p m n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1n m n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2p lob m vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
xp2n lob m vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends lo_gen_phase
