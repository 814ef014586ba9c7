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
minutes. The transients are now 3.1 us, which still shows 2 us after the ramp,
and the bench may run for 60 minutes. At ff_cold it is expected to reach that
limit, so the startup row is listed as open until the bench is made cheaper.

The banks move after precharge is released
------------------------------------------

In the startup run at tt the banks sit about 18 mV below vcm once the LO runs, so
they move that far after precharge lets them go. The time constant is 20 kohm times
the bank, 0.55 us in the 5 MHz setting (settled 1.63 us after the ramp) but 3.9 us in
the 1 MHz setting, where the run ends before they arrive. Not fixed yet: the
precharge level should be the running bank level rather than vcm, or the centring
transconductors' DC balance should be trimmed so that the two agree.
