* rio-fourpath LNA: common gate with C1/C2 feedback to the gate

* g is M1's gate and fb the divider's tap. The top level joins them, and the
* loop-gain bench breaks the loop there.
.subckt lna vdd vss rf_in vbias g fb p

* M1, 70 fingers of the bias replica's 8 um: 7 mA
* 1/gm near 11 ohm, so an out-of-band blocker sees about 14 ohm and is mostly reflected
* L = 0.18 um doubles ro against 0.15 um and gives more gm, because the
* minimum length sits on the halo's peak. Shared-drain fingers keep node A light.
xm1 a g rf_in vss sky130_fd_pr__nfet_01v8 w=560 l=0.18 nf=70 ad=81.2 as=83.52 pd=580.3 ps=596.9

* gate bias
xrg vbias fb vss sky130_fd_pr__res_high_po w=0.35 l=20

* feedback divider
* C1/(C1+C2+Cgs) sets n near 0.09, so n*ZL makes up what 1/gm lacks of 50 ohm
xc1 a fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xc2 fb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* PMOS load
* low-Vt, so node A keeps headroom at 1.62 V; L = 0.5 um for about 2.4 kohm of ro
xmp a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=470 l=0.5 nf=47 ad=69.6 as=69.6 pd=493.9 ps=493.9
xrf a gp vss sky130_fd_pr__res_high_po w=0.35 l=40
xcby gp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* coupling to P
xcc a p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
.ends lna
