* rio-fourpath bias: mirrors from the ibias pin, vcm and bank precharge timing

* vg_amp is the replica amplifier's output and vg_lna the node it biases. The top
* level joins them, and the loop-gain bench breaks the loop there.
.subckt bias vdd vss en ibias vg_lna vg_amp ibb_i ibb_q ibgm vcm pre

* enable
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode, 100 uA
* L = 1 um for mirror accuracy and output resistance
* The pin sits near 1 V, where an NMOS switch alone starves at ss_cold, so the
* low-Vt PMOS of the transmission gate carries the reference.
xmswn ibias en nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmswp ibias enb nref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrefoff nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror, 100 uA
* Low-Vt, because a regular PMOS diode needs 1.4 V at ss_cold and starves xmn1
xmn1 pref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmprefoff pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LNA replica: one finger of M1 under a copy of the load at M1's current density
* The replica's drain sits where node A sits, at every corner and supply, so M1
* copies it without the drain-voltage error of a diode-connected replica.
xmrl vra vra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmrep vra vg_lna vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepoff vg_lna enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrep vg_lna vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* reference load: the same PMOS diode at the reference current
xmrr vrr vrr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmsr vrr nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* replica amplifier, 5 uA
* It moves vg_lna until both PMOS diodes carry the same current. vg_lna, with xcrep
* on it, is the one slow node, so the loop needs no other compensation. The pair is
* wide and low-Vt because at ss_cold its inputs sit near 0.77 V: a 4 um regular pair
* left the tail 17 mV, and vg_lna was still creeping 1.5 us after the supply ramp.
xmot otail nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoa om vra otail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmob vg_amp vrr otail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmla om om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb vg_amp om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bbamp tails, 50 uA each
xmbbi ibb_i nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbbq ibb_q nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* band-centring transconductors, 46 uA
* The redrawn core puts 90 fF of wiring on P where the first drawing put 153 fF, so
* the band sits higher and 46 uA splits the corners' spread about zero, as 51 uA did before
xmgm ibgm nref vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78

* vcm, 400 uA into a wide low-Vt diode
* Weak inversion puts vcm near 0.5 V, and the low 1/gm charges the banks quickly
* through the precharge switches.
xmp3 vcm pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmvcm vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* precharge timer
* About 140 kohm and 13 pF: boost ends as x passes about 0.6 V and pre falls as it
* passes about 0.87 V, 0.8 us after a 1 us supply ramp or 1.3 us after en rises at tt.
xrpre en x vss sky130_fd_pr__res_high_po w=0.35 l=150
xcpre x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

* timer reset while en is low
* Through xrpre alone x kept most of its charge over a short off-time, so pre never
* rose again. A minimum device takes x from the supply below the inverter's
* threshold in under 50 ns at every corner, and is off while en is high.
xmxreset x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre driver
* The last stage is four times wider, for the gates of the core's eight precharge switches.
xmxinv1n xb x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxinv1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxinv2n xbb xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxinv2p xbb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxinv3n pre xbb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmxinv3p pre xbb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* precharge boost, 1.6 mA more into vcm
* The banks hold about 770 pF, which vcm's own 400 uA fills only after the supply
* is up. The weak PMOS of the first inverter puts its threshold near 0.6 V, so the
* boost stops early and the vcm diode has the rest of the precharge to pull back the
* overshoot before the banks are released.
xmbinv1n bstb x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbinv1p bstb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbinv2n bst bstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinv2p bst bstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboost vboost pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.2
xmboostsw vcm bst vboost vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends bias
