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
   * - total
     - 12.5 mV
     -
     -

The bbamp takes most of the budget because its pair is the one source that
reaches the output in operation. The banks' share is divided by the bbamp's
largest gain, 2.4 at ss_cold (2.1 at tt). banks_pair measures it with every
switch off, where each bank keeps its own offset. With the LO running, the
switches tie the four banks together through P with about 4·Ron against each
bank's 20 kohm to vcm, so the difference shrinks by two orders of magnitude and
the limit is a conservative one.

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
the 14 mV includes it.
