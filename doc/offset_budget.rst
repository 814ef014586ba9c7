Offset budget
=============

The receiver is DC-coupled from the banks to the ADC, so every DC offset on the
way takes part of the ADC's input range that a blocker could have used. This note
sets the offset limits of the banks and the baseband amplifiers. The mismatch rows
that hold them run 30 fixed-seed samples at the typical corner, because mismatch
barely depends on the corner, and the limits below are taken where the offset
hurts most.

Output
------

We assume an ADC that accepts 0.5 V peak to peak differentially, each output
swinging 125 mV about its 0.6 V common mode into the 1 pF sampling capacitor.
That is about what the bbamp drives linearly: its gain compresses by 1.9% at tt
and 3.1% at ss_cold over ±100 mV of differential output (bbamp_op bench). We
allow the total output offset 5% of the 250 mV peak, which costs the ADC 0.45 dB
of range:

.. list-table::
   :header-rows: 1

   * - Source
     - Share at the output
     - Limit
     - Row
   * - bbamp input pair and loads
     - 10 mV
     - 10 mV at the output
     - bbamp_offset_mismatch
   * - difference between the two banks of a bbamp
     - 2.5 mV
     - 1.0 mV at the banks
     - bank_pair_mismatch
   * - total, with the LO running
     - 12.5 mV
     - 12.5 mV at the output
     - output_offset_mismatch

The bbamp takes most of the budget because its pair is the largest source that
reaches the output. The banks' share is divided by the bbamp's largest gain, 2.4 at
ss_cold (2.1 at tt). banks_pair measures it with every switch off, where each bank
keeps its own offset.

With the LO running the banks are not tied together at DC. P has no DC path,
because Cc blocks it from the LNA, so the banks can only exchange the charge on
P's capacitance, which each switch hands on to the next bank once a period. That
is a conductance near fLO·C_RF, about 0.9 mS. It is of the same order as the
centring pairs' transconductance, and it cancels their rotation between the I and
Q banks, so the bank differences shrink only to about half their static value and
turn by about 90 degrees. The switches can carry no net current into the banks, so
the LO leaves their common level where it is. Both reach the output, the common
level through the bbamps' common-mode rejection, so the total is measured on the
outputs themselves.

offset_run drives the drawn core's final inverters with ideal phases shaped as
lo_gen's outputs at tt (24.66% low, edges near 40 ps), runs the receiver with its
LNA and no RF drive in the 5 MHz setting, and reads the mean differential output of
I and Q over whole LO periods. The banks' I and Q differences decay with about
19 ns (16.6 to 20.7 ns in the record below), so a start from their static values
would need some 95 ns. The deck starts instead
from a snapshot of the running state, with the differences at 0.06 − 0.49j times
the static ones (for I + jQ), and the run takes 14 LO periods. The output moves by
less than 0.05 mV over its last 5 periods, or the measurement fails.

The run of 30 samples at tt (``signoff sim`` of offset_run at commit 56f08f1, core
extracted with capacitance only, the other blocks as schematics, ideal phases)
reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - output_offset_mismatch, the larger of I and Q, worst sample
     - 8.81 mV (sample 30, I 8.81 mV, Q 5.74 mV), against 12.5 mV
   * - the same, median of the 30 samples
     - 3.60 mV
   * - I output, mean and standard deviation
     - 0.48 mV and 3.85 mV (−8.12 to 8.81 mV)
   * - Q output, mean and standard deviation
     - 0.10 mV and 3.28 mV (−6.62 to 5.74 mV)
   * - bank levels against vcm
     - −16.7 to 40.0 mV, the four banks of a sample within 1.3 mV of each other
   * - simulation time
     - 6.4 CPU-minutes for the 30 samples, at most 16.5 s a sample

doc/records/offset_run.md (``make offset-records`` at commit 56f08f1, the same
views) holds the bench's longer forms for samples 1 and 2. Over 100 LO periods the
outputs read within 0.07 mV of the 14-period bench, from either start, the banks'
common level within 0.22 mV of its static value, and doc/offset_run_settling.png
shows the two starts. The 1 MHz setting, run for 400
periods, reads the outputs within 0.13 mV of the 5 MHz setting, while its second
20 kohm a bank halves the banks' common offset. With lo_gen in place of the ideal
phases (offset_run_lo, 137 periods) the outputs move, against the ideal phases
(their 100-period form in the samples), by +0.47 mV (I) and −0.31 mV (Q) without mismatch, by −0.02 and −0.15 mV in sample 1
and by +1.50 and −0.30 mV in sample 2, so lo_gen's own mismatch, which the row leaves out, can take a further
millivolt or more of the budget.

Banks
-----

A bank's level is the source of its switch, so an offset above vcm takes the
same amount off the switch's gate overdrive and raises its on-resistance, which
sets the rejection at P and the out-of-band input impedance. The overdrive is
least at ss_cold and 1.62 V. In the switch's operating point there, the gate
reaches 1.62 V, the bank sits at 0.58 V and the threshold with body effect is
0.76 V, which leaves 0.28 V (0.64 V at tt) and an on-resistance of 21.6 ohm. We
allow a bank offset to raise that by 5%, so the largest offset of any bank from
vcm must stay under 14 mV (bank_dc_mismatch).
The bbamp's input pair keeps its margin over vcm ± 50 mV, so the switch is the
tighter bound on the banks' common level.

The row bank_dc holds the systematic part at every corner, at most 10 mV, and
the 14 mV includes it. The LO does not help here. With it running the banks keep
their common offset (up to 40.0 mV in offset_run's 30 samples above), so
bank_dc_mismatch's static figure is also the level in operation.
