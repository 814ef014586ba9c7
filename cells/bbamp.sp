* rio-fourpath baseband amplifier: PMOS pair, poly loads, open-loop replica CM bias

.subckt bbamp vdd vss en ibp vcm inp inn outp outn

* enable inverter, minimum size
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias diode on ibp, 50 uA
* lvt keeps ibp near 0.7 V at ss_cold, which the bias block's NMOS mirror needs
xmpd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* off switches are minimum size, they only hold gates
xmpdoff ibp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 50 uA into node a, a copy of xmpd
xmps a ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* replica load at vcm
* xmf lifts vcm by one Vsg and xmr drops it again by a matched Vsg, so b sits at vcm
* and rx carries vcm/rx. There is no loop here, so nothing to compensate. xmf takes
* most of the 50 uA to keep node a stiff, and runs six times xmr's current in six
* times its width so both Vsg match. The three share one n-well at a.
xmf vss vcm a a sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmr b b a a sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 80 kohm of the loads' own poly, about 6 uA
xrx b vss vss sky130_fd_pr__res_high_po w=1.41 l=343
* copy of xmr
xmc k b a a sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS mirror, 1:2, L = 1 um for matching
xmk k k vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmkoff k enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt t k vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* tail, 70 fingers of the diode's 5 um, 0.75 mA
* Only about 0.3 V is left for the tail at ss_cold and 1.62 V, so it runs near
* 2 uA/um to keep its Vdsat low.
xmt t t vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtoff t en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail s t vdd vdd sky130_fd_pr__pfet_01v8 w=350 l=0.5 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.88

* input pair
* Wide lvt devices at about 0.6 uA/um keep Vsg near 0.5 V for the tail and gm/Id
* near 13. L = 0.5 um and the large area keep 1/f noise at 1 MHz under the thermal
* floor. Each well is tied to s.
xmip outn inp s s sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=80 ad=87 as=89.175 pd=623.2 ps=638.78
xmin outp inn s s sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=80 ad=87 as=89.175 pd=623.2 ps=638.78

* loads to vss, about 0.65 kohm
* 11.5 um wide: the head is about 60 ohm at 5.7 um and its mismatch goes as
* 1/sqrt(w), so at 5.7 um the heads alone gave a 1.4% load split and 7 mV of
* output offset in one sample of 30. The body is longer than twice 10.1 um
* because the wider head drops to about 30 ohm.
xrlp outp vss vss sky130_fd_pr__res_high_po w=11.46 l=21.47
xrln outn vss vss sky130_fd_pr__res_high_po w=11.46 l=21.47

* pull-ups to vdd, about 2 kohm and 0.57 mA each
* With the pair's current alone, a gain of 2 at 0.6 V would need gm/Id near 3.3 and
* more Vsg than 1.62 V leaves. The pull-ups bring in the rest of the load current
* with less noise than PMOS sources would. They move the output CM by about 0.2
* times any change of vdd.
* The 80 um switch drops about 50 mV.
xmupsw vup enb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrup vup outp vss sky130_fd_pr__res_high_po w=2.85 l=16.4
xrun vup outn vss sky130_fd_pr__res_high_po w=2.85 l=16.4
.ends bbamp
