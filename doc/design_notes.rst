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
