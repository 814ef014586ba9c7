* rio-fourpath mixer core: final LO drivers, switch quad, baseband banks

.subckt mixer_core vdd vss en bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3
xpath0 vdd vss bw_sel pre vcm p lob0 bb0 ph0 cb1_0 mixer_path
xpath1 vdd vss bw_sel pre vcm p lob1 bb1 ph1 cb1_1 mixer_path
xpath2 vdd vss bw_sel pre vcm p lob2 bb2 ph2 cb1_2 mixer_path
xpath3 vdd vss bw_sel pre vcm p lob3 bb3 ph3 cb1_3 mixer_path
xcentre vdd vss en ibgm vcm bb0 bb1 bb2 bb3 mixer_centre
.ends mixer_core

* One slice: driver, switch and both banks. The four slices are identical so that
* the layout can place them around P with equal branch lengths.
.subckt mixer_path vdd vss bw_sel pre vcm p lob bb ph bank1

* final LO inverter
* Fast edges keep the switch's conduction window near 25%: it only conducts once
* the gate is 0.5 V above vcm. The NMOS is still the stronger side, so ph falls
* faster than it rises and neighbouring phases get a non-overlap gap.
xmdn ph lob vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xmdp ph lob vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06

* switch
* 70 um gives about 15 ohm on; P on the inner drains keeps C_P small. Low-Vt, so
* it turns on earlier on the gate's edge. Twenty fingers of 3.5 um, because the
* drawn switch's short contact stripes then add 0.7 ohm less than ten of 7 um.
xmsw p ph bb vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=20 ad=10.15 as=11.165 pd=75.8 ps=83.38

* 5 MHz bank, 15 units of 30 um: 27.3 pF
xcb5 bb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15

* 1 MHz bank, 91 units: 165 pF more, switched in by bw_sel
* 50 um keeps the select switch near 26 ohm at tt against the bank's 1 kohm at 1 MHz
xmsel bb bw_sel bank1 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcb1 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=91

* DC level of both banks
* 20 kohm each: it appears as (2/pi^2)*20k = 4 kohm across P, so ZL barely moves
xrbb bb vcm vss sky130_fd_pr__res_high_po w=0.35 l=21 
xrb1 bank1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=21

* precharge to vcm while the bias settles
xmpre0 bb pre vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpre1 bank1 pre vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends mixer_path

* Band centring. The capacitance at P pulls the passband below fLO by about
* fLO*C_RF/(2*pi*Cb). Each bank gets a current from the bank 90 degrees behind
* it (bank 0 from bank 3, bank 3 from bank 2), which shifts the band up by
* gm/(2*pi*Cb). Both shifts scale as 1/Cb, so one gm centres both settings.
.subckt mixer_centre vdd vss en ibgm vcm bb0 bb1 bb2 bb3

* enable
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror from ibgm, 45 uA
* Wide, so that at ss_cold the tails stay saturated and the ibgm sink in bias keeps
* its Vds. At 5 um the tails lost 20% of their current there.
xmref ibgm ibgm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmrefoff ibgm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q into I, 103 uA tail
* 0.71 mS a device at tt moves the band up by about 3.9 MHz with the 5 MHz banks.
* Wide devices in weak inversion give that gm with the least current, and so the
* least noise from the sinks.
xmtq tailq ibgm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmq3 bb0 bb3 tailq tailq sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmq1 bb2 bb1 tailq tailq sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* I into Q, 103 uA tail
xmti taili ibgm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmi2 bb3 bb2 taili taili sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmi0 bb1 bb0 taili taili sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* sink reference: half a tail and one pair device with its gate at vcm
* The sinks copy what a pair device really carries, with the same tail Vds, so the
* bank DC stays at vcm. Fed from a plain mirror, 1 uA of difference was 20 mV at
* ss_cold through the bank resistors.
xmtr tailr ibgm vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmr nsink vcm tailr tailr sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmnrefa nsink nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=5.95 l=4 nf=1 ad=1.7255 as=1.7255 pd=12.48 ps=12.48
xmnrefb nsink nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=5.95 l=4 nf=1 ad=1.7255 as=1.7255 pd=12.48 ps=12.48
xmnoff nsink enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bank sinks, taking back the pairs' DC
* Long and wide, because their noise lands on the banks directly: at W/L = 4/1 their
* flicker noise alone was 6 nV/sqrt(Hz) across the I banks at 1 MHz. Low-Vt, so
* the reference diode's 0.7 V is close to the banks' 0.5 V. The reference is 0.1 um
* narrower to make up the sinks' remaining 0.9% from their lower Vds. Sinks and
* reference are drawn as 6 um halves, and the halves are written out here, because
* two 6 um devices carry 1.3% more than one of 12 um, 16 mV on the banks.
xmsink0a bb0 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink0b bb0 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink1a bb1 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink1b bb1 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink2a bb2 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink2b bb2 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink3a bb3 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink3b bb3 nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends mixer_centre
