Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification
and the plan side by side and working concrete cases by hand. A second reading of
the plan later added cases S1 to S5. A reading of the plan for the drawn core and
the model added D1 to D5, a review of the first landing's circuits and runs
added T1 to T7, and a review of the landed design in operation added V1 to V6. Each row gives the case that failed, how bad it was, what changed,
and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase k is high in the k-th quarter, so for a tone at fLO+2.5 MHz the
       wiring Q = bb90 - bb270 puts the tone at -2.5 MHz on I + jQ and the
       sideband reads about -30 dB.
     - fatal
     - Q = bb270 - bb90 (out_qp from the 270 degree bank), the same in the
       measurement code.
     - tests/test_chain.py (ideal four-phase mixer, both wirings); chain_915
       at tt, row function_tt
   * - R2
     - Every I edge comes from CLK and every Q edge from CLKb, so CLK/CLKb skew
       is I/Q phase error at 0.33 degree a picosecond. One inverter of skew is
       7 to 10 degrees and makes the gaps alternate.
     - fatal
     - Matched splitter with equal stage counts and cross-coupled alignment,
       and a duty loop that equalises the CLK and CLKb averages.
     - lo prints skew_ps; rows clock_skew (every corner) and
       clock_skew_mismatch (30 samples); iq_phase; planted fault
       tests/faults/clkb_extra_buffer.patch
   * - R3
     - Measured against V_P with P current-driven, V_P is the staircase of the
       bank voltages and the fold ratio reads about -8 dB instead of 9.5 dB.
     - fatal (the check was wrong)
     - The fold bench drives P through 1 ohm from a DC-blocked source, with
       separate baseband bins for the three tones.
     - tests/test_fold.py (ideal 25% mixer reads 9.54 dB); fold at every corner
   * - R4
     - C_RF = C_A + C_P of 0.5 to 1.2 pF shifts the band by -2 to -3 MHz and
       costs gain, so S11 at fLO+2.5 MHz fails at ff_cold and the model
       can't agree without C_RF.
     - fatal
     - Cross-coupled transconductors between the I and Q banks in the mixer
       core move the band back up by gm/(2*pi*Cb), which tracks the shift in
       both channel settings. The band centre is measured in every chain run.
     - chain_915 and chain_890 print centre_db; rows centre_915, centre_890
   * - R5
     - A diode-connected PMOS load with its gm capped at 8 mS leaves V_A at
       0.1 to 0.2 V at ss_hot, and M1 leaves saturation.
     - fatal at ss_hot
     - Low-Vt PMOS load with L = 0.5 um and gm near 25 mS, so V_A sits
       near 0.9 V at tt.
     - chain decks print va_margin_v; rows va_margin_915, va_margin_890
   * - R6
     - A falling-edge flip-flop retiming the divider has a half-cycle path of
       three stacked stages, 210 to 300 ps at ss_hot, and a late capture
       inverts the sideband.
     - serious
     - The quadrature pair comes from the two latch stages of one TSPC divider.
     - lo and chain_915 at ss_hot; make lo-margin records lo with clk2x at
       2.2 GHz at ss_hot
   * - R7
     - Banks charged through 10 to 25 kohm take up to 13 us to settle in the
       1 MHz setting, and a bw_sel change adds a drifted Cb1.
     - serious
     - Precharge switches hold every bank at vcm until a timer in the bias
       block releases them, and 1.6 mA of boost into vcm early in the
       precharge fills the banks before the supply is up. Each Cb1 keeps a
       resistor to vcm, and the centring sinks copy a replica of the pair
       current, so a released bank has no offset to move to.
     - startup in both settings, watching bb0 to bb3 (the measurement refuses
       a run whose nodes still move at its end); banks_dc; make toggle records
       en and bw_sel steps
   * - R8
     - Ls modelled as wL/Q in series puts 28 to 57 ohm at DC under M1's source
       and starves its bias.
     - serious
     - The benches model Ls as L in parallel with Q*wL and 1 ohm at DC.
     - chain decks print m1_ma; rows m1_current_915, m1_current_890
   * - R9
     - A bbamp output CM at vdd/2 pushes the PMOS pair out of saturation at
       ff_cold, and 1.8 kohm loads alone are noisier than budgeted.
     - serious
     - Output CM near 0.6 V from an open-loop replica, lvt input pair,
       2 mA each.
     - noise bench (bbamp .noise); chain gain at every corner
   * - S1
     - The I/Q phase figure was signed and the row has only a maximum, so an
       error of any size read as negative and passed.
     - fatal (the check was wrong)
     - iq_phase_err_deg is the magnitude of the wrapped deviation from
       quadrature.
     - tests/test_lo.py (+15 ps and -15 ps both read 4.9 degrees)
   * - S2
     - Nothing checked that the match holds only in band. A plain common-gate
       stage with no working feedback would pass every row.
     - serious
     - S11 at fLO+50 MHz is measured in the same transient.
     - rows s11_out_of_band_915 and s11_out_of_band_890 (at least -5 dB)
   * - S3
     - Once precharge ends, a 5 MHz bank had no DC path, so leakage could walk
       its level away over seconds.
     - serious
     - A 20 kohm resistor from every bank to vcm, counted in ZL.
     - banks_dc, row bank_dc
   * - S4
     - The 1 MHz channel was only measured on the model.
     - serious
     - chain_915_1m runs the 1 MHz setting on transistors at every corner, with
       an in-band tone at fLO+625 kHz (see D1).
     - chain_915_1m; rows function_1m and the bank-ratio goals; goals
       model_1m_agreement_*_db against the model at fLO+625 kHz
   * - S5
     - No planned run measured S11 with the extracted core.
     - serious
     - Not built yet: once the core is drawn, chain_890 and chain_915 will
       instantiate the extracted core at every corner, and the run must fail
       if the extraction is missing.
     - pending list
   * - D1
     - With Cb1 + Cb5 seven times Cb5 the 1 MHz band edge is near 0.6 MHz, so a
       gain figure at fLO+2.5 MHz hardly depends on the in-band resistance, and
       a one-sided row there passes a dead 1 MHz chain.
     - serious
     - chain_915_1m has an in-band tone at fLO+625 kHz with a 1.6 us window,
       and its gain at fLO+2.5 MHz is compared with chain_915's at fLO+17.5 MHz,
       where the bank ratio (15 + 91)/15 puts the same response. The model's
       gain at the same in-band tone is held within 1 dB of it.
     - chain_915_1m at every corner; rows function_1m and cg_1m_*, cg_far_*;
       goals bank_ratio_*_db (within 1.5 dB) and model_1m_agreement_*_db
       (within 1 dB)
   * - D2
     - Two 4.1 us start-up transients took 42 minutes at ff_cold, and the
       extracted core, the 1 MHz chain at every corner and the model add to
       the CI time.
     - serious
     - The start-up deck runs 2.8 us with a looser tolerance, and make
       startup-full records the 4.1 us runs. On the extracted core a 50 ps
       step failed Newton at nearly every LO edge at ff_cold; a 15 ps step
       there brought that run to 30 minutes in CI (56 minutes wall in all,
       from 76). The model bench adds 2 to 3 minutes a corner and its fault
       as much again, and CI took 62 minutes at 9d89ead. .ci/run prints each
       stage's time. The receiver's benches now simulate the core with each
       transistor's fingers joined (m and mult), which reads the same figures
       in a third to a half of the time (doc/records/netlist_forms.md).
     - doc/ci_time.md (make ci-time); pending row ci_time while the aim is missed
   * - D3
     - A capacitance-only extraction keeps the schematic's switch resistance
       and hides the star and strap resistance, and a row that probes
       unlabelled nets crashes under a layout fault.
     - serious
     - The core is extracted with resistance, in its own configuration and in
       every bench that holds it. ph0 to ph3 and cb1_0 to cb1_3 are labelled.
     - signoff/mixer_core.toml, rows slice_r_spread and slice_c_spread; planted
       fault tests/faults/narrow_p_strap.patch
   * - D4
     - Cc's bottom plate, about 96 fF, sits on P and no view held it.
     - serious
     - An estimate from the kit's met3 coefficients in the top level beside the
       route to P, and a bench that reads C_RF from the admittance at P.
     - crf at every corner, row crf (open: 0.76 to 0.90 pF against 0.4 pF)
   * - D5
     - noise_switch read the switch's gds through a device name that an
       extracted netlist renumbers.
     - serious
     - The switch resistance is read at the core's ports from two operating
       points with a 50 uA step circulating from P to bank 0. The model bench
       measures every block value at ports at the corner: the switch
       conductance from two drops across it, every capacitance from an AC
       admittance, and no parameter is fitted to a chain figure.
     - noise and model on the extracted core; tests/test_model.py
   * - T1
     - fold3_wanted and fold3_image miss at all four corners (5.9 to 6.8 dB),
       not only at tt and ss_hot.
     - serious
     - Two more attempts (a lower vcm, faster final inverters) and a model of
       the bank from the simulated gate waveform. The switch conducts usefully
       only well above half supply while no two phases may be above half
       supply at once, so the window stays near 22%.
     - fold at every corner and at the crossings; design notes; pending with
       three recorded attempts
   * - T2
     - M1's current ran from 5.5 mA (ss_cold) to 7.1 mA (ff_cold) because the
       bias replica's drain sat at its Vgs while M1's sits at node A.
     - serious
     - The replica copies the LNA's whole DC path, with an amplifier that
       matches its load diode's current to the reference.
     - rows m1_current_915 and m1_current_890; bias_loop, row bias_stability
   * - T3
     - S11 at fLO+50 MHz reads -5.6 dB at ss_hot against -5 dB.
     - minor (our own row)
     - Three attempts: the new replica, M1 at L = 0.15 um, and M1 1.25 times
       wider (best -5.37 dB, at the cost of the in-band S11 and the band
       centre, so not kept).
     - rows s11_out_of_band_915 and _890; pending with three recorded attempts
   * - T4
     - The design review named make lo-margin and make toggle as coverage, and
       no record existed.
     - serious
     - The records are made and committed, each naming its commit. make
       toggle runs both settings side by side with en off for 0.2, 1 and 3 us
       and the bw_sel step (at 8d90419, before the core's wiring was redrawn
       and the centring current changed: every node within 2% 0.97 us after
       en rises, 0.12 mV left at the I output after bw_sel). lo-margin was
       rerun at 83e9459, crossings at 527f547 and startup-full (0.87 us at
       ss_hot) at 5a12d92.
     - doc/records/
   * - T5
     - The README's results table disagreed with the run it named.
     - serious
     - The table is generated from a whole run's values by make results.
     - doc/results.md
   * - T6
     - The duty loop in lo_gen is a feedback amplifier with no stability
       bench. A stopped-clock AC run sees the inverter chain's gain instead of
       the clocked path.
     - serious
     - lo_loop takes the clock path's gain from a transient with the clock
       running and the rest by AC, cut at clk and clkb, and checks the result
       against four tones in the closed loop.
     - lo_loop, row duty_loop_stability (worst 0.60 at ff_cold)
   * - T7
     - With dcc started at a rail the clock stands still until the OTA slews
       dcc into the input swing, 35 to 44 ns at ss_cold.
     - minor
     - None needed: settled by 61 ns, against 0.7 us of precharge.
     - lo_start, row lo_start (at most 100 ns)
   * - V1
     - Blocker tolerance was shown in the 1 MHz setting only. In the 5 MHz
       setting the gain at fLO+10 MHz is only 3.4 dB below the band's, so a
       -20 dBm blocker there drives I past the bbamp's linear swing, and the
       datasheet said that most of a blocker is reflected where S11 out of
       band, near -4.7 dB, reflects about a third of its power.
     - serious
     - The model bench prints the 1 dB desensitization point at fLO+10 and
       fLO+50 MHz in both settings (-10.8, -3.3, -24.6 and -12.9 dBm at tt,
       signoff sim of the model bench at 393e692). The datasheet rates the
       blocker per setting with a curve of each, and its text and the
       README's say what S11 reflects.
     - model bench, rows blocker_p1db, blocker_1m_50m, blocker_5m_10m and
       blocker_5m_50m (printed without a limit); make model-records
   * - V2
     - The output offset with the LO running was never measured. P has no DC
       path, so the banks are tied only through C_RF, and the offset budget
       said they were tied through about 4·Ron. banks_pair's 2.7 mV could
       then survive to the output beside the bbamp's own offset.
     - serious
     - A bench with the LO running (ideal phases into the drawn core's final
       inverters, the LNA in place, no RF drive) reads each output's DC in 30
       mismatch samples. About half of a pair's difference stays, turned by
       90 degrees, and the larger of the I and Q offsets reads at most 8.20 mV
       (signoff sim of offset_run on the redrawn core with 46 uA of centring
       current). lo_gen's own mismatch,
       left out of the bench, moved it by up to 1.5 mV in two samples (make
       offset-records). The budget's text is corrected.
     - offset_run, row output_offset_mismatch (at most 12.5 mV, 30 samples
       at tt); make offset-records
   * - V3
     - The precharge timer's node x had no reset, so after an en off-time
       shorter than about 1.4 us pre never rose and the 1 MHz banks took about
       8 us to settle through their resistors.
     - serious
     - A small NMOS discharges x while en is low. After off-times of 0.2, 1
       and 3 us pre is high for at least 903 ns (ff_cold) and the banks settle
       within 1.31 us (ss_hot), signoff sim of the reenable bench at bbf428c.
     - reenable bench, row precharge_reenable (at least 700 ns), planted
       fault no_timer_reset; make toggle in both settings
   * - V4
     - The resistive extraction read 26.9 ohm from P into a bank, of which
       11.8 ohm was the star, the straps and the plates. It costs rejection
       and about 0.3 dB of out-of-band S11, and the chains do not see it.
     - serious
     - The star and straps are redrawn on stacked met4 and met5 with the
       switches next to a central hub. The wiring's share fell from 12.2 to
       6.7 ohm at tt against 4 ohm, and about 5.8 ohm of what is left is the
       switch's own contacts as the kit's generator draws them (signoff sim of
       mixer_core_slices at 6fb15fe). Two more attempts went inside the
       switch: met2 straps on its stripes gave nothing, and 20 fingers of
       3.5 um took the share to 6.00 ohm at tt (5.94 to 6.26 over the
       corners, 1b06434) for 6 fF more at P. Magic's 185 ohm a contact cut
       leaves about 3 ohm in the switch's contacts whatever the finger count.
       The chain on the resistive extraction is recorded at tt and ss_hot.
     - mixer_core.toml, row slice_wiring (pending, three attempts); planted
       fault narrow_p_strap; make chain-rc
   * - V5
     - The band-centre rows' about text holds "\|V_P\|", which the sign-off's
       table escapes, so the results table and the datasheet, which looked
       verdicts up by that text, printed centre_915 and centre_890 as "not
       run" and hid their margins, 0.20 dB for centre_915 at ss_hot and
       0.11 dB for centre_890 at ff_cold.
     - minor
     - Verdicts are looked up by row name. The plot test, skipped where
       matplotlib was missing, now runs because the tests' set-up installs it.
     - tests/test_results.py and tests/test_datasheet.py (an about text
       with a pipe); doc/results.md regenerated from a whole run
   * - V6
     - The pin tables said en low turned the IP's currents off; the bias
       block's replica amplifier still draws supply current then.
     - minor
     - The en row of both pin tables now says so.
     - None: no row limits the standby current.
