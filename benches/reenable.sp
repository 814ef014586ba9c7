reenable: bias block, bank precharge after en off-times of 0.2, 1 and 3 us
* en is high from the operating point, where the timer node sits at the supply, and
* falls for 0.2, 1 and 3 us in turn, with 2.3 us after each rise.
* benches/measure/reenable.py reads how long pre stays high after each rise.

vvdd vdd 0 {vdd}
iib vdd ibias 100u
ven en 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0 0.5u 0 0.502u {vdd}
+ 2.8u {vdd} 2.802u 0 3.8u 0 3.802u {vdd}
+ 6.1u {vdd} 6.102u 0 9.1u 0 9.102u {vdd})
xbias vdd 0 en ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias

* the other blocks' bias inputs
rbbi vdd ibb_i 10k
rbbq vdd ibb_q 10k
rgm vdd ibgm 10k

* LNA gate network on vg_lna: its feed resistor, C2 and about M1's Cgs
xrg vg_lna fb 0 sky130_fd_pr__res_high_po w=0.35 l=20
xc2 fb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
cgs fb 0 0.8p

* Banks of the 1 MHz setting lumped into one node, the heavier load on vcm. Each of
* the four slices holds 106 units of bank on its select switch, two 20 kohm
* resistors and two precharge switches, all in parallel between bank and vcm.
xcbank bank 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=424
xrbank0 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank1 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank2 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank3 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank4 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank5 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank6 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xrbank7 bank vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
xmpre0 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre1 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre2 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre3 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre4 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre5 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre6 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre7 bank pre vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en pre vcm bank xbias.x
tran 1n 11.4u 0 5n
let x = v(xbias.x)
linearize en pre vcm bank x
wrdata reenable.txt en pre vcm bank x
.endc
.end
