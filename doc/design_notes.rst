Design notes
============

Each note is a failure met while designing the first cut, with its cause and the
fix. The runs named are ``signoff sim`` runs of the schematic at the corner given,
with a development deck that drove the mixer from pulse sources until the LO
generator was ready.

Node A sat at 0.43 V
--------------------

The first LNA load was a regular pfet_01v8 of L = 0.5 um. At 4 mA it needed a
source-gate voltage of 1.36 V at tt, because its threshold is near 1.0 V at that
length, so V_A was only 0.43 V and M1's drain conductance loaded ZL. The load is
now a pfet_01v8_lvt of the same length, and V_A is 0.92 V at tt and 0.62 V at
ss_cold with 1.62 V.

M1 at minimum length had 300 ohm of ro
--------------------------------------

At L = 0.15 um M1's ro was about 300 ohm at 5 mA, and its current ran 20% under
the replica's because their drain voltages differ. L = 0.18 um doubles ro and
gives slightly more gm, since the minimum length sits on the halo implant's peak.

vcm came out at 0.73 V
----------------------

A regular nfet_01v8 diode at 400 uA put vcm at 0.73 V, which leaves the bbamp's
PMOS pair no tail headroom at 1.62 V. vcm now comes from a wide low-Vt diode in
weak inversion: 0.51 V at tt and 0.58 V at ss_cold.

The bias mirror starved at ss_cold
----------------------------------

Two parts of the bias block ran out of headroom at ss_cold and 1.62 V. The NMOS
switch in series with the ibias pin had its source near 1 V and barely conducted,
which the bbamp's development runs showed as 20 uA where 50 uA was due. The
regular PMOS mirror diode needed 1.43 V, which left the NMOS mirror beneath it at
0.19 V and cut M1 to 5.0 mA. The switch is now a transmission gate with a low-Vt
PMOS, and the PMOS mirror is low-Vt.

The passband sat 1.5 MHz below fLO
----------------------------------

With the first sizes centre_db read -3.3 dB at tt: the capacitance at the RF node
(about 0.37 pF, from the band shift) pulls the band down by fLO*C_RF/(2*pi*Cb).
Less capacitance was not available without losing either the feedback ratio or
gm, so the mixer core now has cross-coupled transconductors between the I and Q
banks. Each bank gets a current from the bank 90 degrees behind it, which moves
the band up by gm/(2*pi*Cb). Both shifts scale as 1/Cb, so one gm serves both
channel settings. With 80 uA tails centre_db is -0.6 dB at tt.

The match at fLO+2.5 MHz sat on the band's skirt
-------------------------------------------------

With Cb5 = 34.5 pF the 5 MHz band's edge was near 3.5 MHz, and at 2.5 MHz the
input impedance had fallen to 24 - 17j ohm (S11 -7.9 dB at tt). Cb5 is now
27.3 pF, which moves the edge out to about 4.5 MHz and gives -10.7 dB. The
rejection at 50 MHz drops by about 1 dB, still far above its limit.

Out-of-band blockers were mostly absorbed
-----------------------------------------

At 5.4 mA the input impedance at fLO+50 MHz was 16 ohm and S11 there -5.8 dB,
so most of a blocker's power entered the LNA. M1 now has 70 fingers (7 mA by
design, 6.2 mA at tt because of the drain-voltage difference to the replica),
and S11 at fLO+50 MHz is -4.6 dB at tt. A larger C2 would cut the gate's
feedforward through Cgs further, but it raises C1 and with it C_RF.

The chain transient took 13 minutes
-----------------------------------

The first chain deck forced a 5 ps step over 800 ns and took 13 minutes at tt.
A 10 ps limit, with the clock edges still refined by the truncation-error control,
and a 250 ns settling time instead of 400 ns bring it to about 6 minutes.

The centring transconductors cost 2 dB of noise figure
------------------------------------------------------

The first transconductors used 4/1 um NMOS sinks to take their DC current back out
of the banks. The sinks' flicker noise landed on the banks directly, 11.5 nV/sqrt(Hz)
across the I banks at 1 MHz, and the noise estimate rose from 5.7 dB to 8.3 dB at
tt. The sinks are now 12/4 um, and the pairs are wide low-Vt devices in weak
inversion, which give the same gm from 30 uA a device instead of 40 uA. The
baseband side now adds 5.8 nV/sqrt(Hz) and the estimate is 6.5 dB.

The folded third harmonic came out at 6 dB
------------------------------------------

fold3_wanted read 6.0 dB at tt against 7.5 to 11.5 dB. A switch conducts only once
its gate is about 0.5 V above vcm, so slow gate edges shorten each conduction window
well below 25%, and a shorter window converts the third harmonic more strongly.
A pulse-driven copy of the fold bench read 6.4 dB, so the LO generator was not the
cause. Low-Vt switches and final inverters of 36/72 um (from 16/24 um) help, and the gap
at half supply stays positive, but the sign-off run still reads 6.7 dB at tt and
6.0 dB at ss_hot, so the fold rows stay open. Final PMOS devices of 80 and 96 um
gave 7.6 and 7.8 dB in development runs, with an earlier state of the LO
generator, but let neighbouring phases overlap by 4 and 7 ps at half supply. The
next step is a lower switch threshold relative to the gate swing (a lower vcm)
rather than more overlap.

The start-up bench outgrew CI
-----------------------------

Two 3.5 us transients with the clock running took about 20 minutes each at tt
with eight runs side by side, and at ff_cold a run did not finish within 30
minutes. They were cut to 3.1 us, which left only 100 ns after the 2 us limit,
and that was too short to tell a settled node from a slow one (next note). The
transients are now 4.1 us again and the measurement refuses a run whose nodes
are still moving at its end.

The start-up bench passed with the banks still charging
-------------------------------------------------------

CI passed the startup row at every corner with the 3.1 us transients, 1.86 us at
tt. The waveforms showed otherwise. vcm's 400 uA had to fill about 770 pF of banks
while the supply ramped, so when precharge ended 0.1 us after the ramp the banks
stood at 0.30 V against 0.51 V. From there they rose through the 20 kohm bank
resistors, with a time constant of 0.6 us in the 5 MHz setting and 3.9 us in the
1 MHz setting. The measurement took the mean of the last 100 ns as the final
value, so a bank still rising at the end of the run counted as settled.

Three changes fix it. The measurement now takes the final value from the last
200 ns, compares it with the 200 ns that end 400 ns earlier, and fails when a
node has moved by more than half of the 2% band. An exponential that enters the
band 2 us after the ramp moves at most about 0.4% over that span, so it still
passes. A first version allowed a quarter of the band, and it refused the supply
current at ss_cold, which wandered by up to 1% between 100 ns windows because the
transient's interpolated samples catch the LO's current spikes unevenly. The
deck now writes the supply charge from integ(), whose differences give the mean
current exactly (13.471 to 13.476 mA over the same windows), and the allowance
is half the band to leave room for the smaller ripple on the node voltages. The bias block
adds 1.6 mA into vcm early in the precharge, until the timer node passes about
0.6 V, which fills the banks before the supply is up. The vcm diode pulls the
overshoot back before precharge ends, about 0.7 us after the ramp. Finally, the
banks must not move once they are released, so their DC level has to equal vcm
(next note).

The banks sat 8 to 23 mV off vcm
--------------------------------

The centring transconductors' NMOS sinks were mirrored from ibgm through their own
reference, while the PMOS tails had a different Vds from their reference diode.
At ss_cold the tails also dropped out of saturation and the ibgm sink in the bias
block ran at 0.19 V of Vds. The pairs then delivered 1 uA a bank less than the
sinks took, 20 mV through 20 kohm. The sinks now copy a replica of half a tail
with one pair device whose gate is at vcm, so they follow the real pair current at
every corner. The sinks and their reference diode are low-Vt, which brings the diode's
0.7 V closer to the banks' 0.5 V, and the reference is 11.9 um against the sinks' 12 um to
make up the remaining 0.9% from the sinks' lower Vds. The tail mirror is four
times wider. banks_dc now reads under 1.2 mV at every corner.

The image figure was the chain transient's step error
-----------------------------------------------------

With the 10 ps step limit the sideband at tt moved between 31 and 37 dB when
parts that play no role in the steady state changed, and at ff_cold it read
24 to 29 dB. The same netlist at tt read 32.3 dB with a 10 ps limit, 39.2 dB at
7 ps, 46.7 dB at 5 ps and 46.8 dB at 3 ps. The I/Q balance is set by the timing
of the LO edges, and 1 degree is 3 ps at 915 MHz, so a coarse step puts its own
error into the figure. The chain decks now use 5 ps, which takes about 1.6 times
as long. Conversion gain, S11 and the band centre moved by 0.2 dB or less. The
fold bench reads 6.72, 6.74 and 6.75 dB at 10, 5 and 3 ps, so it stays at 10 ps.

The band centre fell off at ss_hot
----------------------------------

In runs with the earlier 10 ps step and 25 uA into the centring mirror, centre_915 read -0.78 dB at tt and -1.54 dB
at ss_hot. The wider tail mirror (see the bank offset note) brought ss_cold from
-1.0 to -0.85 dB. At 37.5 uA tt read +0.22 dB and ss_hot -0.56 dB, but ff_cold
went to +1.03 dB, so the current is now 35 uA, which centres the spread across
the corners.

M1's current followed its drain voltage
---------------------------------------

The LNA bias replica was one finger of M1 as a diode, so its drain sat at its own
Vgs, about 0.8 V, while M1's drain is node A, 0.62 V at ss_cold and 1.09 V at
ff_cold. M1's 450 ohm of ro then moved its current with the supply: an operating
point gave 5.55 mA at ss_cold and 7.13 mA at ff_cold, and the chain read 6.98 mA at
ff_cold against the 6.6 mA limit. The replica is now a copy of the LNA's whole DC
path, one M1 finger under a 6.7 um copy of the PMOS load at the same current
density, so its drain sits where node A sits. A small amplifier moves vg_lna until
the replica's PMOS diode carries the same current as an identical diode fed from
ibias. The operating point now gives 6.22 to 6.42 mA over the four corners, and the
chain reads 6.10 mA at ff_cold and 6.29 mA at ss_hot (signoff sim of chain_915).
The amplifier's only slow node is vg_lna with its 1.8 pF, and bias_loop reads a
vector margin of 0.90 to 0.94 over the corners.

The capacitance at P is twice its budget
----------------------------------------

The first C_RF estimate, 0.37 pF, came from the band shift. The crf bench now reads
it from the admittance at P with every switch off: 0.83 pF at tt. The core and the
loads at P (the wiring estimate and Cc's bottom plate, 97 fF, which no cell held
before) make 0.26 pF of it, and node A, seen through Cc, the other 0.56 pF: the
drain junctions and overlap of M1 and the PMOS load, and C1. The centring
transconductors correct the band shift that this causes, so the chain rows hold,
but its conductance, about 3.5 mS, lowers ZL and costs gain. The crf row stays open.

The folded third harmonic, second and third attempts
----------------------------------------------------

The first attempt (low-Vt switches and 36/72 um final inverters) is in the note on
the folded third harmonic above. Two more were made with the fold bench at tt.

Lowering vcm by 150 mV, with 390 ohm between the vcm diode's gate and drain, gave
6.83 dB against 6.72 dB. Final inverters of 1.5 times the width gave 6.52 dB, and
twice the width with a pre-driver of 1.5 times gave 6.30 dB, because the stronger
NMOS widened the gap (11.2 ps at tt) and narrowed each phase to 23.7% at half
supply. Both changes were taken out again.

A model of the bank explains the small effect. Taking the switch's conductance from
the simulated gate waveform, as (Vgs - 0.45 V)^1.3 scaled to 15.8 ohm fully on, and
solving the bank's periodic response gives 6.97 dB at tt, close to the bench. In
that model a trapezoidal gate that is exactly 25% wide at half supply with 40 ps
edges still gives only 7.6 dB, and the switch's resistance hardly matters (6.97 dB at
15.8 ohm, 7.11 dB at 40 ohm). The switch conducts usefully only well above half
supply, while the phases must not overlap at half supply, so the conduction window
stays near 22% and the fold near 6.7 dB. fold3_wanted and fold3_image stay open
with three recorded attempts, the best 6.83 dB at tt.

The duty loop only closes with the clock running
------------------------------------------------

The path from dcc to the clock averages passes through the switching input
inverter. A plain AC run with the clock stopped sees instead the inverter chain
biased at its trip point, with a gain of hundreds. lo_loop therefore cuts the loop
at clk and clkb, where drivers of a few hundred ohm feed the 47 kohm dividers. The
gain of the clock path comes from a transient with the clock running and dcc forced
in three 30 mV steps: the difference of the clk and clkb averages moves by -2.2 V/V
at tt and -2.7 V/V at ss_cold. The rest of the loop comes from an AC run with clk
and clkb forced to their running averages, and the clocked path is counted as a hold
of half a clock period. The same deck checks the result with the loop closed and the
clock running. Four 1 uA tones into dcc give the closed-loop impedance there, and the
open-loop impedance over it is the return difference 1 + T. The two agree within 5%
at every corner. The worst vector margin is 0.60 at ff_cold, with a phase margin of
53 degrees at 37 MHz, where the loop is fastest.

The clock stood still for 44 ns after a start from vdd
------------------------------------------------------

When dcc starts at a rail, the input inverter's trip point sits outside the 0.63 V
swing at its gate, so the clock stands still. The OTA then slews dcc with its whole
tail current into xcdcc and, through xrfb, into the 0.2 pF input capacitor. At
ss_cold that is about 10 uA into 0.65 pF, or 15 mV/ns. dcc must move 0.52 V up from
0 V, or 0.74 V down from vdd, which takes 35 ns and 44 ns, and the duty is within
one point of its final value by 61 ns. This is far inside the 0.7 us before
precharge ends, so the circuit is unchanged, and the row lo_start holds the start to
100 ns. Both rails are realistic starts: with en low the tail is off and dcc floats.

The banks drift under mismatch
------------------------------

Under 30 mismatch samples at tt, banks_dc reads 2.0 to 22.1 mV against the offset
budget's 14 mV, and 14 samples miss. The banks move in pairs, bank 0 with bank 2
and bank 1 with bank 3, the two banks that one centring pair feeds. A bank's level
is vcm plus the difference between its pair device's current and its sink's, times
20 kohm, so 1 uA (2.4% of 42 uA) is 20 mV. The tails copy the ibgm mirror and the
sinks copy the replica half tail through their own diode, so the mismatch of every
mirror on both sides lands on the banks, about 10 mV rms a bank. With the LO running
the switches average the four banks, and a DC stand-in with all four switches on
read a common level of at most 8.7 mV. A loop that senses the banks' mean and sets
the sinks would take the mirrors out of the error, where larger mirrors only shrink
it with the square root of their area. bank_dc_mismatch stays open.

The two banks of a bbamp differ with the switches off
-----------------------------------------------------

banks_pair reads 0.38 to 2.6 mV against the 1.0 mV share of the output offset
budget, and 22 samples miss. The split of one centring pair's tail and the mismatch
of its two sinks appear between the banks through the 20 kohm resistors. With the LO
running the switches tie the banks together through P, and a stand-in with every
switch on read at most 0.025 mV, so the output does not see this difference in
operation. The row judges the static case and stays open.

The fold at the crossings
-------------------------

The crossings record reads fold3_wanted from 6.2 dB (ss, res and cap low, 1.62 V)
to 7.0 dB (ff, res and cap high, 1.98 V). The three runs at 1.62 V read 6.2 to
6.4 dB whatever the process, so the supply, through the switch gate's swing above
vcm + Vt, sets the figure, and the crossings add no new cause.

The drawn core, with and without its wiring resistance
-------------------------------------------------------

The core is 683 um by 856 um (585,123 um^2). Its four slices are one cell placed
four times about P, and the extraction puts 153 fF of wiring on P, against the 25 fF
that the top level had estimated for all of P. That pulls the band down by about
1.2 MHz more, so the centring current rose from 35 uA to 51 uA. At 47.5 uA
centre_915 read -1.02 dB at ss_hot and centre_890 +0.71 dB at ff_cold, and the
centring gm falls with temperature, so 51 uA splits that spread about zero.

signoff/mixer_core.toml extracts the core with resistance. There the series
resistance from P into each slice's 5 MHz bank reads 26.9 to 27.2 ohm at tt, where
the capacitance-only extraction reads 15.3 ohm, the switch alone. The star branch,
the straps and the bank plates therefore add about 11.8 ohm to each branch. The
chain benches use the capacitance-only extraction, because a chain with resistance
had not finished after 30 minutes at tt, against 10 minutes without. On the
chain's figures the missing resistance matters most for the rejection at P, where
\|Z_P\| at 50 MHz rises from \|15 - j24\| to \|27 - j24\| ohm, about 2 dB less rejection
than the chain reports. In band it adds 12 ohm to some 400 ohm of ZL, and out of
band n times 12 ohm, about 1 ohm, to the input impedance. The pending list keeps
the chain on the resistive extraction open.

In that drawing a planted fault narrowed one slice's strap from P
(tests/faults/narrow_p_strap.patch) and moved that branch from 26.9 to 28.3 ohm,
which the slice_r_spread row (3%) caught. The slice_c_spread row (1%) catches a bank
unit left off its plate, which is 6.7% of Cb5.

The wiring's share of a branch was 12 ohm
-----------------------------------------

The first drawing put each switch in the middle of its slice's device row. P left it
on a 2.4 um met3 riser and a 3 um met2 track, 60 um in all, to a riser in the channel,
bb went up a 1.4 um riser and through a single 0.8 um via3 into the bank plane, and
each bottom-plate sheet reached vss through a 2 um met3 strap. The slice_wiring row
in signoff/mixer_core.toml reads the share at the ports: the largest branch from P
with the shunt at P taken out, less a bare switch of the schematic's size into 15
kit units, read the same way in the same bench. The shunt matters, because P's
capacitance in parallel with a branch lowers its real part by about twice the
branch resistance times C_P over C_bank, some 0.4 ohm here.

Each switch now sits in its slice's inner corner, below the tracks. Its P bar carries
met3 and met4, and an arm of met4 and met5 joins it to a bar on the axis that holds
the port. Its bb bar carries met3 and met4 too and rises on an 8 um met4 strap over
the tracks into the bank plane. The four bottom-plate sheets join a vss spine of
met3, met4 and met5 in the channel, with its port at the centre like P's. The drivers stay
in the device row, and the slice grew by 5.8 um.

Magic's resistance extraction joins the two metals of a contact at a single point,
so a long via carries all of its current through its middle. With the long vias
drawn as single rectangles the share read 7.32 ohm at tt, mostly because the vss
current climbed the met3 spine to the middle of its via. Every long via is now drawn as a
row of short ones, and the share reads as below (ohm, `signoff sim
signoff/mixer_core.toml mixer_core_slices` at all four corners, extracted with
resistance; before is the drawing of 747a2ec with the new bench, after is 6fb15fe).

=========  ============  ==============  ============  ==============  ============
Corner     Switch alone  Branch before   Share before  Branch after    Share after
=========  ============  ==============  ============  ==============  ============
tt         15.59         27.81           12.22         22.28           6.68
ss_hot     28.05         40.51           12.46         34.95           6.90
ss_cold    18.41         30.77           12.36         25.21           6.80
ff_cold    9.29          21.36           12.07         15.85           6.56
=========  ============  ==============  ============  ==============  ============

The branch is the largest of the four. The core is extracted once for all corners,
so the share moves only with the switch. The capacitance at P with every switch off
fell from 302 to 239 fF at tt, and, less four bare switches' own 35.8 fF each, from
159 to 96 fF. The capacitors on P in the capacitance-only extraction (`signoff extract
signoff/rio_fourpath.toml mixer_core`) sum to 90 fF at 6fb15fe against 153 fF before.

The 4 ohm limit is not met, and the wiring cannot meet it. Summing the power in each
resistor of the extracted netlist (tt, slice 0, 6fb15fe, the ten fingers replaced by
fixed resistors of ten times 15.3 ohm) puts 5.8 ohm inside the switch's own outline:
the kit generator's source and drain contacts, which Magic extracts at about 12 ohm
for a 7 um stripe, and the two end stripes, which it extracts at over 100 ohm each.
The fingers' uneven share of the current adds 0.2 ohm. The wiring outside the switch
is 0.7 ohm: 0.26 in P's arm and hub, 0.25 in the bb strap and plane and 0.19 in the
vss return. A wider switch would lower the contacts' share, but it is a circuit
change and adds capacitance at P, so the row stays open.

The planted fault now draws slice 2's arm as a 0.4 um met4 strap. It adds 0.9 ohm to
that branch at every corner, and slice_r_spread reads 4.1% at tt, 3.6% at ss_cold,
5.7% at ff_cold and 2.6% at ss_hot, so the sign-off catches it (`signoff run
signoff/mixer_core.toml` at 6fb15fe).

The switch's contacts held the wiring share near 6 ohm
------------------------------------------------------

Two more attempts went at the 5.8 ohm inside the switch's outline, both in the
layout. To see where the loss sits, we drew one switch alone with the script's own
procedures, extracted it with resistance as the sign-off does, replaced the fingers
by fixed resistors (15.3 ohm in all) and summed the power in each resistor from P
to bb. Magic charges 185 ohm for each licon cut on diffusion (the kit's tech
file), and a 7 um stripe holds 20 cuts. At 26fcaae the cuts take 3.5 of the
switch's 6.1 ohm. Most of the rest is diffusion and local interconnect between
each finger's terminal point and the cuts, and the two end stripes. The metal
above the mcon hardly enters.

The second attempt strapped every source and drain stripe with via1 and met2 along
its whole length, where each had via1 only on the half that meets its own bar, and
moved both bars to met3 and met4. The generator's own options for the stripes were
already at their limit: diffcov, viasrc and viadrn at 100% set full licon and mcon
coverage, and the generator draws no via1. The share did not move, 6.689 ohm at tt
against 6.685 (`signoff sim signoff/mixer_core.toml mixer_core_slices` at 98391da
and at 26fcaae, extracted with resistance). The straps run under the other net's
bar, so they added 27.4 fF at P: the capacitors on P in the capacitance-only
extraction of `make layout` sum to 117.3 fF against 89.9 fF. The straps were taken
out again.

The third attempt draws the switch as 20 fingers of 3.5 um in place of 10 of 7 um.
Each side still has 100 cuts, but each stripe's diffusion path is half as long and
the fingers share the current more evenly. The schematic's switch and the bench's
bare switch are now nf=20, with ad, as, pd and ps from the kit's formulas, so LVS
matches and the row compares like with like. The bare switch itself reads slightly
higher with nf=20 (15.72 against 15.59 ohm at tt) in the kit's model. P's bar is only 1.3 um tall on the short fingers, so the hub arm now spans
the bar and the gate bar below it, 1.8 um. The figures are from `signoff sim` of
mixer_core_slices at 1b06434, extracted with resistance (ohm).

=========  ============  ======  =====  ============
Corner     Switch alone  Branch  Share  Share before
=========  ============  ======  =====  ============
tt         15.72         21.72   6.00   6.68
ss_hot     28.40         34.65   6.26   6.90
ss_cold    19.80         26.02   6.22   6.80
ff_cold    9.50          15.44   5.94   6.56
=========  ============  ======  =====  ============

Share before is 6fb15fe, as in the table above. The capacitors on P in the
capacitance-only extraction sum to 96.0 fF against 89.9 fF, 6.1 fF more: 2.7 fF to
vss where the arm crosses the guard ring, and about 0.65 fF to each bank and 0.5 fF
to each phase line. The fingers' junction area on P is unchanged at 11.55 um2 a
switch, and their perimeter grows from 73 to 77 um. With every switch off the
bench reads 244.8 fF at P against 238.8 fF at tt. The planted fault's 0.4 um strap
adds 0.87 ohm to slice 2's branch, and slice_r_spread reads 3.96% at tt, 3.31% at
ss_cold, 5.55% at ff_cold and 2.49% at ss_hot, so the sign-off still catches it
(`signoff run signoff/mixer_core.toml` at dec5557, SIGNOFF OPEN with only
slice_wiring open).

The row stays missed at every corner, the best 5.94 ohm at ff_cold. In the
extraction of one switch alone at 1b06434 the cuts take 3.0 of its 5.45 ohm and
the diffusion between gate and contact 0.5 ohm. With the 0.6 ohm outside the
switch that is already above 4 ohm, and with one column of cuts a stripe their
count does not depend on the number of fingers. The next step inside the outline
is a second column of cuts in every stripe, which widens each diffusion between
gates and about doubles the junction area on P. In the kit's model at tt, the bare
switch held off with P at 0.5 V reads 47.0 fF at 100 MHz with ad doubled to 21.7
um2 against 36.0 fF, so P would gain about 44 fF, which moves the band centre.
That is a circuit decision, as is a wider switch.

The drawn sinks moved the banks by 16 mV
----------------------------------------

On the extracted core banks_dc read 16.4 mV at tt against 3.2 mV on the schematic.
The layout draws each 12 um bank sink as two 6 um halves for the common centroid,
but drew the 11.9 um reference as one device, and two 6 um devices carry about 1.3%
more than one of 12 um. With 62 uA in each sink that is 0.8 uA, or 16 mV through
the 20 kohm bank resistor. The reference is now two 5.95 um halves as well, and the
schematic writes the halves out, so both views read 3.3 mV at tt (1.1 to 6.8 mV over
the corners, extracted).

The drawn core narrowed the phases at ss_hot
--------------------------------------------

With the extracted core on the phase lines, lo read a narrowest phase of 22.8% at
ss_hot against the 23% limit, with a 19 ps gap, because the drawn final inverters
and their wiring load the pre-driver more. The pre-driver's output PMOS sets how
late each phase falls. At 40 um (from 48 um) the phases were 23.9% wide at ss_hot
but the gap at ff_cold fell to 0.8 ps, and at 34 um two phases overlapped. At 44 um
lo reads 23.3 to 24.6% and a gap of at least 4.1 ps over the four corners.

The replica amplifier starved at ss_cold
----------------------------------------

In the whole run the start-up bench failed at ss_cold because the supply current was
still rising 1.8 us after the ramp: vg_lna crept from 0.77 V to 0.84 V over a
microsecond. The amplifier's inputs sit near 0.77 V there, and a 4 um regular-Vt
pair left its tail 17 mV, so it delivered a fraction of a microamp. A 20 um low-Vt
pair leaves the tail 81 mV, and in a bias and LNA transient vg_lna is settled 1 us
after the ramp at ss_cold.

The start-up run at ff_cold did not finish
------------------------------------------

In the CI run of 1883760 the start-up bench at ff_cold had not finished its two
2.8 us transients after 50 minutes on the extracted core, where tt took 11
minutes. Runs of the same deck by hand (ngspice's own counts, 1.6 us of the
5 MHz setting): at tt every step was the 50 ps limit and none was rejected; at
ff_cold the steps stayed at 50 ps until the supply passed about 1.4 V, then
ngspice rejected 8700 steps and took 6.6 times as long. Each rejection is a Newton
solve that did not converge in ngspice's 100 iterations, after which the step is
cut to an eighth and grows again, so nearly every fast LO edge costs a failed
solve. The same deck at ff and 27 C, or at tt and -40 C, hardly rejects a step.
Looser tolerances (abstol, vntol, trtol), a higher itl4 and Gear integration did
not lower the count; runs with a larger gmin, shunt capacitors (cshunt) and a
damped trapezoid (xmu 0.3) were stopped unfinished after running longer than the
plain deck, so their counts are not known. Smaller step limits did lower it: 40
and 30 ps rejected almost as many steps, 20 ps a quarter as many, and 15 ps none,
and 15 ps was the quickest of them at ff_cold, at least 2.3 times quicker than
50 ps (its run had more runs beside it). At tt a 15 ps limit would take 3.3 times
as many steps. The deck now limits the step to 15 ps above 1.9 V, which only
ff_cold reaches, and keeps 50 ps at the other corners. The whole bench at ff_cold
then took 32 minutes, with the tt run beside it for its first 11, and read
0.446 us in both settings (signoff sim at ff_cold); the 5 MHz
run of the 50 ps deck in CI had read 0.447 us. At tt the bench reads 0.62075 us as
before. The run is still the longest of CI (the ci_time row).

The model grew without bound after a microsecond
------------------------------------------------

The first model, with parameters from `signoff sim` of the model bench at tt on the
extracted core before bd5fa17, read the 5 MHz setting within 0.2 dB of chain_915 over
1.1 us, but in the 1 MHz runs, 3.2 us of settling, P reached hundreds of volts. The
eigenvalues of the model's own linear equations with those parameters (the LNA with a
resistor at P) showed one real pole at +1.1e7 per second, a growth time of 93 ns. The LNA's core admittance is
measured at fLO, and its gate row has a real part of about 20 uS there, which the
device's transcapacitances give at RF. Kept as a conductance it also acts at DC,
where it made the gate divide node A negatively (vg near -0.13 vA) and closed a
positive loop through M1's gm. A gate draws no DC current, so the bench now drops
that real part. The slowest pole is then -4.4e6 per second, whatever resistance
loads P, and the gate's susceptance, 4.5 mS at fLO, is kept.

The switch's DC sweep took a quarter of an hour under the sign-off
------------------------------------------------------------------

By hand (ngspice on the deck the bench had written, at tt) the sweep of switch 0's
driver input, 1801 points twice, took seconds. Under `signoff sim` at tt the simulator
settings that the sign-off supplies made ngspice restart
every point of this sweep from gmin stepping, and the bench ran 14 minutes before it
was stopped. The switch's conductance now comes from a slow ramp of the driver input
in two transients, with P held 5 mV above and below vcm. The gate's displacement
current is the same in both and drops out of their difference.

The bank admittances moved vcm
------------------------------

The first core deck drove each bank through a probe that returned to vcm. In a hand
run of that deck at tt on the extracted core, at 30 MHz in the 1 MHz setting the drive current, about 24 mA a volt, moved vcm itself through
its 10 nF by some 13 mV, and each undriven bank seemed to take the same 0.37 mS from
the driven one. The probes now return to ground at vcm's operating point.

Three tones where one was asked for
-----------------------------------

The first model testbench read its tone arguments through format strings built at run
time, and under Verilator the first tone's offset and amplitude were taken for all
three, so a single-tone run drove three equal tones (an EMF phasor of 6 mV where 2 mV
was asked, in the first model run at tt). Each argument is now read through its own
literal format string.


The sign-off outgrew a slower machine
-------------------------------------

On another machine of the same kind a clean-clone CI of 81289c2 took 152 minutes
and failed, because runs that took 9 to 11 minutes here ran past their 30-minute
limit there. The whole sign-off cost 332 CPU-minutes at 9d89ead. ngspice's own
counts on 40 ns of chain_915 at tt, with KLU, show where a chain's time goes: 3.4 Newton
iterations a time point at every 5 ps step, 72% of the time in loading the
devices and 12% in factoring. The following changes were kept, each checked
against its old form in doc/records/bench_forms.md.

- KLU in place of ngspice's default solver in the chain, lo and start-up decks. It took the
  40 ns chain from 33 to 27 s and the lo bench from 2.0 to 1.6 minutes, with the
  same figures to five digits. It stays out of the .noise decks, which it breaks.
- The 5 MHz chains start their 400 ns window at 150 ns instead of 250 ns, and
  end at 550 ns. In the old runs, a window from 150 ns read the gains within
  0.01 dB of the window from 250 ns and the rejection and band centre within
  0.06 dB, at tt and ss_hot and at both LOs. From 100 ns the sideband at ss_hot
  fell by 1.3 dB.
- A mismatch sample of the lo bench runs one circuit with one divider start
  state. The old deck held two copies side by side, one for each start state, and
  at the corners the two read alike (duty within 0.0004 points, skew within
  0.0003 ps at tt), but in a sample each copy drew its own mismatch.
- The start-up runs end once the measurement can judge them (the next note).

The CI run of 654d900 cost 234 CPU-minutes with the fault reruns and the mixer
core's own configuration (332 at 9d89ead without them) and took 45 minutes on 8
cores. The 30 lo samples fell from 68 to 18 CPU-minutes and the start-up bench from
67 to 47. It still misses the budget of 200 and, by 0.7 minutes, the 20-minute
run at ff_cold's start-up, so the ci_time row stays open.

What was tried and not kept, on the same 40 ns: trtol 1 with a 10 or 20 ps limit
took as long as the 5 ps limit. trtol 2 with 20 ps was 17% quicker but placed
5440 points, between the 5 ps limit's 8000 and the 4000 of the 10 ps limit that
read the sideband 15 dB low, and its sideband was not run. A looser reltol, Gear
integration and device bypass saved at most 4%. For the 1 MHz chain a least-squares fit of every tone over
0.8 us, where the 625 kHz tone has half a cycle, moved the in-band gain by 0.2 to
0.4 dB and its sideband by 4 to 6 dB, and a coherent window from 0.3 us moved the
in-band sideband by 1.6 to 4.1 dB, so that chain keeps its 2 us. At ff_cold the
start-up deck with ngspice's default tolerances and a 50 ps step rejected 26090
steps in 1.6 us and took 13% longer than the 15 ps deck.

The start-up runs went on long after they had settled
-----------------------------------------------------

Each start-up transient ran to 2.8 us, the length the slowest corner needs, while
tt settles 0.62 us after the ramp and ff_cold 0.45 us. The deck now stops its run
every 50 ns from 1.8 us (the least the measurement accepts), compares each node's
mean over the last 200 ns with its mean 400 ns earlier, and ends the run once every
node has moved by less than 0.25% between the two, an eighth of the 2% band. The
runs then end at 2.4 us at tt, 2.7 to 2.8 us at ss_hot and ss_cold and 2.2 us at
ff_cold, and read 0.62065, 0.8724, 1.04505 and 0.4073 us (signoff sim of the deck at
all four corners), against 0.62075, 0.8724, about 1.04 and 0.4465 us from the 2.8 us
runs (signoff sim at 81289c2 for tt and ss_hot, the CI run of 9d89ead for the
others). The figure at ff_cold moved because the supply current's last excursion,
0.446 us after the ramp, lies within a tenth of a percent of the 2% band's edge.
The 5 MHz run of the old deck at ff_cold (signoff sim at 81289c2), cut at 2.2 us,
reads 0.407 us too, and cut at 2.5 us or later 0.446 us. A first version that ended at 0.5% read the same at ff_cold, so the rule is not the
cause; the settling time there is simply that close to the band's edge. Both
figures are far inside the 2 us limit.

Two ngspice traps came up on the way. A `.if` on the kit's MC_MM_SWITCH in the lo
deck made ngspice lose the kit's own parameters (Undefined parameter rrdl), so the
deck now runs its one circuit a second time with `alterparam` instead. And
`linearize` after a run that was stopped early writes zeros from the stop to the
requested end, so the start-up deck interpolates its nodes onto a 50 ps grid of
its own that ends where the run did.

The precharge was skipped after a short en pulse
------------------------------------------------

The timer node x in the bias block charges from en through xrpre (about 140 kohm)
into xcpre (13 pF), and pre stays high until x passes the first inverter's
threshold, about 0.87 V at tt. When en fell, only xrpre emptied x again, with a
time constant near 1.8 us, so after an off-time shorter than about 1.4 us x was
still above the threshold and pre never rose. vcm loses its current while en is
low, and the banks then came back through their 20 kohm resistors alone, about
1.9 us a time constant in the 1 MHz setting.

The reenable bench shows it on the bias block alone, with the 1 MHz banks of the
four slices lumped into one node (424 bank units, eight 20 kohm resistors and eight
precharge switches between it and vcm). en falls for 0.2, 1 and 3 us in turn, and
the row precharge_reenable takes the least time that pre stays high after en rises.
Without the reset (tests/faults/no_timer_reset.patch on a copy of bbf428c, signoff
sim of reenable at every corner) pre stayed low after the 0.2 and 1 us off-times,
and after 3 us it stayed high for only 0.73 to 1.01 us. At tt the bank was still
outside 2% of vcm 2.3 us after the 1 us off-time, and a development run with one
1 us off-time from the operating point took 3.06 us to come within 2%.

A minimum NMOS, xmxreset, now pulls x to ground while en is low. From the supply
it takes x below the threshold in under 50 ns at every corner, and it is off while
en is high. The timing after a long off-time is unchanged: in development runs of
the bias block with the same loads at tt, with and without the device, pre fell
1.27 us after en rose and 0.79 us after a 1 us supply ramp, equal within 1 ns. The
comment beside the timer had said 0.83 V and 1.1 us, and now gives these figures.

The figures below come from signoff sim of reenable at bbf428c (schematic bias
block), the figures without the reset from the fault copy. "Bank settling" is the
longest time after a rise until the bank stays within 2% of its level before the
first fall. Without the reset it is a lower bound, the 2.3 us window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least precharge, without reset (ns)
     - Least precharge, with reset (ns)
     - Bank settling, without reset (us)
     - Bank settling, with reset (us)
   * - tt
     - 0
     - 1268
     - at least 2.3
     - 0.96
   * - ss_hot
     - 0
     - 1719
     - at least 2.3
     - 1.31
   * - ss_cold
     - 0
     - 1424
     - at least 2.3
     - 1.27
   * - ff_cold
     - 0
     - 903
     - at least 2.3
     - 0.69

With the reset, pre is high for most of an off-time, so the banks follow vcm down
while en is low and come back during the precharge. After a 0.2 us off-time the
banks at tt used to stay within 2% (vcm fell only to 0.42 V, and the resistors
barely moved the banks), and now they take 0.96 us, about the length of the
precharge. Every re-enable now settles in the same time, whatever the off-time.
The row asks for at least 700 ns, because the banks need about 0.7 us of the
precharge at ff_cold, where the timer is shortest.

On the whole IP the toggle record (make toggle, doc/records/toggle.md) runs both
settings side by side, each with the three off-times, because the whole bench is
26.9 us of transient with the clock running. In the 1 MHz setting pre stayed high
for 1270 ns after every rise and every node was within 2% 0.97 us after en rose,
whatever the off-time.

The banks' DC at the lowest vcm was blamed on leakage
------------------------------------------------------

The crossings record read bank_dc 11.2 mV at ff, 1.62 V and 85 C against 10 mV, and
the pending list put it down to the banks' and sinks' leakage. That needs 0.56 uA
through a 20 kohm bank resistor, far more than any junction there leaks. An
operating point of banks_dc with the four centring transconductors' and sinks'
currents printed (signoff sim of a copy of the deck on the cells of commit 747a2ec, every block
a schematic) shows where it comes from:

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Pair device (uA)
     - Sink (uA)
     - Sink Vds over Vdsat (mV)
     - Bank over vcm, 5 MHz setting (mV)
   * - tt
     - 0.517
     - 57.46
     - 57.31
     - 191
     - 3.3
   * - ss_cold
     - 0.582
     - 52.92
     - 52.86
     - 331
     - 1.5
   * - ff, 1.62 V, 85 C
     - 0.459
     - 57.19
     - 56.65
     - 87
     - 10.9

Every bank sits above vcm by the same amount, so it is the sinks against the pairs
and not a mismatch. At the lowest vcm a sink's drain, the bank, is only 87 mV above
its Vdsat while the reference diode's drain sits at 0.82 V, so the sinks carry 0.8%
less than the reference, and the reference pair device works at a Vsd of 64 mV,
which moves its tail's Vds away from the pairs' and adds 0.2%. The 0.1 um trim on
the reference diode makes up the sinks' Vds at tt only. In the 1 MHz setting the
two bank resistors in parallel halve the offset, 5.9 mV. The cure is more
saturation margin for the sinks at the lowest vcm (wider sinks at the same
length, or a reference whose drain follows the banks). The centring current fell
to 46 uA after the core's wiring was redrawn (see below), which gives the sinks
some of that margin, and the crossings record at 527f547 reads 8.0 mV at the same
corner, within the 10 mV row. The cause stays, with 2 mV to spare.

The banks stay apart with the LO running
----------------------------------------

The offset budget and the two notes on the banks above took a DC stand-in with
every switch on for the mixer in operation, and read the banks tied together
through P (0.025 mV between the banks of a bbamp, a common level of at most 8.7 mV).
A running mixer has no such tie. P has no DC path, because Cc blocks it, and the
banks only pass the charge on P's capacitance from one to the next once a period,
about fLO·C_RF. offset_run measures the outputs with the LO running (signoff sim
of offset_run at 56f08f1, tt, 30 samples, extracted core, ideal phases): the I and Q
bank differences settle at about half their static values, turned by 90 degrees
(doc/records/offset_run.md), and the banks keep their common level, −16.7 to
40.0 mV against vcm. The larger output offset reads 0.85 to 8.81 mV against the
budget's 12.5 mV, so the row output_offset_mismatch holds and no cell was changed.
The budget's text now says how the banks are tied.

The offset bench took a minute a sample
---------------------------------------

The first offset_run started from the operating point and needed about 100 ns of
transient, 60 s a sample and 30 CPU-minutes for the row's 30 samples, because the
banks' I and Q differences decay with 19 ns. Three things stood in the way of a
shorter run, in development runs of the deck at tt (signoff sim, extracted core). Any start with more than one switch on released their channel
charge into the banks, 3.3 mV of common level that relaxes only through the bank
resistors. A start in the middle of phase 0 with equal banks dropped bank 0 by its
2.6 mV turn-off step at the end of the phase. And with the default trtol the step
control rejected steps, so the steps did not repeat each period and the output's
period means scattered by some 0.3 mV. The deck now measures the turn-off step in
a one-period run, starts the banks from a snapshot of the running state (their
common level, their differences at K times the static ones, bank 0 one step
higher), and holds every step at a 64th of the period with trtol=20. It reads
within 0.07 mV of 100-period runs in 14 periods, 9 to 16 s a sample.

With lo_gen in place of the ideal phases, one sample's operating point left every
switch off, so P floated to 0.14 V and Cc dumped the difference into the banks as a
25 mV drop of their common level. offset_run_lo now starts P at the banks' mean.

The redrawn wiring moved the band centre
----------------------------------------

The redrawn star and straps put 63 fF less on P, and the band, which the
capacitance at P pulls down, rose with it. On the redrawn core with the centring
current still at 51 uA, centre_915 read +0.27 dB at tt and -0.54 dB at ss_hot,
against +0.008 and -0.80 dB before, and centre_890 read +1.15 dB at ff_cold
against the 1 dB limit (signoff sim of chain_915 and chain_890 at d8b6d8d). The
earlier step from 47.5 to 51 uA had moved both corners by about 0.2 dB, so the
current is now 46 uA, which moves them back by about 0.3 dB and splits the spread
about zero again. The tails then carry 103 uA and a pair device gives 0.71 mS at
tt (operating point of banks_dc, every block a schematic).

The sign-off did not finish on a two-core machine
-------------------------------------------------

The CI run after the previous stop ran out of its 120 minutes on a machine with
two cores: the benches cost about 250 CPU-minutes at the speed of the 654d900 run,
so two workers needed over two hours for the receiver's configuration alone.
Magic writes each finger of a kit transistor as a device of its own, so the
capacitance-only netlist of the drawn core held 312 transistors where the
schematic has 44, about two thirds of all the transistors in a chain bench, and
ngspice spent most of a run loading devices (the note above). With capacitance
only, the fingers of one transistor share all four nets. `make core-netlist` (at
first a part of `make layout`, which the core's fault build runs and which now only
draws) has `signoff extract` write that netlist (layout/extract.toml) and
layout/merge_fingers.py writes each transistor as one finger repeated: ngspice's
multiplier m and the kit's mult (the count its mismatch term divides by, so that one
draw stands for the fingers' average) set to the number of fingers, with the
fingers' mean junction areas and perimeters. Every capacitor and the MIM units stay
as extracted. signoff/rio_fourpath.toml simulates that netlist (its netlist key);
signoff/mixer_core.toml still checks DRC, LVS and the slice rows on the same GDS,
extracted with resistance.

The schematic's form, one device with nf fingers and the total width, was tried
first and not kept: on ten 7 um fingers against one 70 um device with nf=10 (a hand
run of the kit's nfet_01v8_lvt at tt, 1.2 V gate, 0.9 V drain), the DC currents agree,
but at 915 MHz the drain admittance's imaginary part is 2% lower with nf, while m=10
gives the fingers' currents and admittances to six digits. Hand runs of the benches'
own decks, as `signoff sim` wrote them at d52189d's parent, with the fingers and with
m, both by bare ngspice: the lo bench at tt reads the same figures to five digits
(duty 24.0303 and 24.528%, skew -0.452229 ps, gap 7.435 ps against 7.435) in 40 s
against 130 s; chain_915's first 30 ns at tt read the same M1 current and node A to
seven digits at 5 and 2 ps steps, and the whole chain ran 4.0 minutes. Under `signoff
sim` the finger-by-finger chain ran 17 minutes beside other runs.

`make bench-forms` then ran chain_915, lo and startup under `signoff sim` at tt and
ss_hot with the fingers (1835534) and with m (8c10d86), all at once on one machine
(doc/records/netlist_forms.md). Every corner figure agrees within 0.0006 ps and
0.03 dB, the band centre within 0.0001 dB and the start-up time to five digits. The
lo bench's two mismatch samples at each corner move by up to 0.04 degrees of I/Q
phase, because a transistor now draws its mismatch once rather than once a finger,
so the fixed seeds give other draws of the same spread. The longest runs fell from
20.2 to 11.5 minutes (chain_915), 23.2 to 12.0 (startup) and 5.3 to 1.6 (lo), with
twelve runs sharing eight cores.

The start-up bench at ff_cold stays the longest run (23.5 minutes in the CI run of
89871f6). Its deck from that run, run by bare ngspice with step limits of 15, 20 and
30 ps at low priority beside the CI run, had after 18 CPU-minutes each finished its
first setting with 15 and 20 ps at about the same point and not yet with 30 ps, so
the step limit stays 15 ps. The runs were stopped there.

The bbamp's load heads broke its offset row
-------------------------------------------

The CI run of 89871f6 read bbamp_offset_mismatch at 10.25 mV in sample 21 against
the 10 mV limit, where the run of 654d900 had read at most 8.25 mV. The bbamp did
not change in between, but the bias cell gained a device (the precharge timer's
reset), so the fixed seeds now give other draws. In that sample (the CI run's deck
rerun with the sign-off's own ngspice settings) the two load resistors differ by
9.3 ohm out of 645, 1.4%, and most of it is their heads: 54.3 against 62.4 ohm. The
kit's head mismatch goes as 1/sqrt(w), 2.6% of a 58 ohm head at 5.73 um, as large
as the body's. With the pair's 2.3 mV Vt split that gives the 10.25 mV. The loads
are now 11.46 um wide and 21.47 um long, which keeps 645 ohm at tt (the head falls
to about 30 ohm) and takes the head's spread in ohm down by 2.8 times and the
body's in percent by 2.1. The same 30 samples then read at most 6.50 mV, sample 21
again the worst (`signoff sim` of bbamp_offset at tt, schematic).

The planted fault bbamp_load_digit patches those two lines, and its patch was not
changed with them, so the CI run of 9f5e060 failed its fault stage on a patch that
no longer applied. The patch now slips the decimal point of 21.47 um. On a clean
clone of 6942ba7, `signoff run --only faults` applied it and cg_model_1m read 10.7
to 13.2 dB against 18 at the four corners; that run was stopped before its own
verdict.

The sign-off fits its CPU budget only on the faster machines
------------------------------------------------------------

The clean-clone CI run of c079002 took 58 minutes on 8 cores, and its runs 281
CPU-minutes, with the start-up bench at ff_cold the longest at 23.8 minutes
(doc/records/ci_time_c079002.md). That is about what the run of 89871f6 cost (294), and the landing
CI of b71a41b, with the same benches, took 62 minutes, so there is no sign that the
CI's machine is faster than this one. The benches behind the specification's locked
rows alone cost about 186 CPU-minutes here: start-up 56, chain_915 36, chain_890 33,
lo with its 30 samples 23, model 19 and fold 19. The project's own 1 MHz chain adds 60
and the planted faults 19.

Five bench changes were tried, and none is kept. chain_915 and chain_890 step at a
fixed 5 ps. With the truncation-error limit trtol at 2 and up to 20 ps between the
LO's edges, chain_915 at tt ran 305 s against 375 s for the 5 ps deck beside it and
read every figure within 0.02 dB; trtol 3 with 10 or 20 ps was up to a quarter
quicker but moved the gain by 0.07 to 0.09 dB, and trtol 1 was no quicker than 5 ps.
fold read a 200 ns window with its tones on 5 MHz bins, each harmonic against the
fundamental interpolated in dB to its own bin, in a 300 ns run with KLU.
`make bench-forms` then ran both forms of chain_915, chain_890 and fold at tt and
ss_hot, all at once (doc/records/step_forms.md, old form c079002, new form 0287e30).
The chains' longest runs fell from 10.2 and 10.5 to 8.4 and 8.6 minutes and every
gain, S11 and rejection stayed within 0.03 dB, but the sideband at ss_hot, near 50 dB,
moved by -1.8 dB at 915 MHz and +2.6 dB at 890 MHz, past the record's 1 dB. fold's
longest run fell from 7.4 to 4.3 minutes, but fold3_wanted at ss_hot read 5.84
against 5.39 dB and fold3_image at tt 6.47 against 6.34 dB, so the shorter run or the
other bins read the folding better than it is. Both benches went back to their old
forms (c079002), because together they would have saved about 12 CPU-minutes of 281.

The other three did not save time. The 1 MHz chain with trtol 2 and 20 or 40 ps
took 917 and 941 s at tt against 912 s in CI at 10 ps, because the truncation error
keeps its steps near 10 ps anyway. The start-up deck at tt took 712 s with a 25 ps
step and 1032 s with 15 ps against 666 s at 50 ps in CI. At ff_cold, trtol 2 at 50 ps
took 14 minutes for its first setting alone, against about 12 a setting at 15 ps.
The single runs were the CI run's own decks under bare ngspice with the sign-off's
.spiceinit, beside other runs.

So the budget of 200 CPU-minutes leaves, on this machine, under 15 for the project's
rows, the faults and the eight-phase benches' 60 once the locked rows' benches have
run, and the start-up run at ff_cold stays over 20 minutes. Meeting it takes either
a CI machine about 1.4 times as fast as this one or less of the sign-off in CI, which
is a decision on coverage and not a bench change.

The clean-clone CI runs of a79d09b and f5d3840, later on this machine with the same
benches, read the same figures in 31 minutes each and 131 and 134 CPU-minutes, their
longest run the start-up at ff_cold in 10.3 and 11.4 minutes (doc/ci_time.md holds
the run of f5d3840, doc/records/ci_time_c079002.md the run of c079002 above).
chain_915 at tt took 3.1 and 3.7 minutes against 8.6, so the machine ran 2.1 to 2.8
times faster on the later day: machines of this kind differ by about as much as the
budget misses. The landing CIs of b71a41b and d9d24f5 took 62 and 69 minutes, like
the slower run here.
