=====================
gavbias design review
=====================

1. Findings of the plan review
==============================

The plan review was the first reading of the plan, before any design work, by three reviewers who each hunted one kind of failure. They worked by hand calculation, and the gain was checked once in ngspice on a schematic. Their findings DR1 to DR11 are listed below with the fix that the plan took and the test or run that holds each one now.

Where a row quotes a hand figure, it comes from ``make sizing`` (``python3 -m gavbias.sizing``) on the commit that added this table. The hand model and its limits are described in the datasheet "gavbias_core hand sizing". The tests named in the table are in tests/test_sizing.py unless the row names another file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - DR1
     - The gain budget left out the HBT's own emitter resistance (7.13 ohm per Nx 4 device, 1.27 times at hbt_wcs), nf of 1.018, the base resistance, Cmu and the divider of CIN against the base. With them the first plan fell from 4.58 dB to between 2.9 and 3.6 dB at slow_hot.
     - Blocks gain_2g4
     - IQ is fully PTAT, and the driver has 8 fingers of Nx 4 with a 2.5 ohm ballast per finger, CIN of 6 pF, COUT of 10 pF and RL of 165 ohm (CR2). The hand model, built from the VBIC values at each corner and the drawn emitter wiring of 0.99 ohm a finger (EX1), gives 4.37 dB at slow_hot, 0.37 dB above the specification's limit and 0.07 dB above the 4.3 dB that the plan asks of the hand sizing.
     - test_dr1_gain_at_slow_hot_reaches_4_3_db, and tests/test_sizing_against_ngspice.py, which compares the hand gain at slow_hot with the kit's npn13G2 in ngspice. gain_2g4 after extraction waits for the ac bench, which is not written yet.
   * - DR2
     - With A = 0.78, shorting Rb moved the onset only 2.2 dB, to -20.3 dBm at -40 C, inside the window.
     - Breaks a required fault
     - A of 0.6 and g of 0.6 (LS2). In the hand model a shorted Rb moves the onset to -23.07 dBm at fast_cold and -23.77 dBm at slow_cold_low, so the onset row fails. typ moves only to -21.63 dBm and stays inside, because CDET and the QDET input hold A at 0.957 with Rb shorted. The hot corners stay inside as LS6 expects.
     - test_dr2_rb_shorted_moves_the_cold_onset_below_the_window, and the typ case as a listed miss. The rb_short_onset fault is added with the core and stays pending until then.
   * - DR3
     - With g = 0.15 a quadrupled QDET raised only the quiescent reference, and only iq_quiescent failed. Scaling QDET and its twin together failed no row.
     - Breaks a required fault
     - g of 0.6 with the set-point floor. In the hand model QDET alone at four times holds the driver at 2.95 to 5.19 mA at -30 dBm and the ratio at 1.00 to 1.93, so iq_quiescent and ratio_m5dbm fail at every corner. The second form is dropped (CR4). The hand model confirms that IDET stays ID0 and no row fails, but A falls from 0.587 to 0.525 at typ, because four Nx 4 QDET fingers load the base with more capacitance, where CR4 estimated 0.005. The ratio at fast_hot_low then falls to 2.535, 1.4 % above the limit.
     - test_dr3_quadrupled_qdet_fails_quiescent_and_ratio and test_dr3_quadrupled_qdet_and_twin_leave_every_row_inside. The detector_x4 fault is added with the core.
   * - DR4
     - The detector took its input from the driver base, which carries VBIAS at loop frequencies, and at slow_hot and -5 dBm the loop through the detector turned positive.
     - Blocks settle and ratio_m5dbm
     - The detector input is taken at RFIN, ahead of CIN, through CDET and Rb. The hand model has no loop through the detector.
     - A 10 mV pulse on VBIAS after settling, at slow_hot with -5 dBm and at typ with -7 dBm, which must decay. That run needs the core schematic and is not made yet.
   * - DR5
     - The npn_array carries its own closed ptap ring, so a check for any closed ring passed with the guard ring deleted.
     - Breaks a required fault
     - The guard ring is a closed NWell ring with ntap contacts outside an inner ptap ring, drawn by the guard_ring cells. The check looks for that ring.
     - The guard ring check is not written yet and stays pending as brief:check:guard_ring, with the guard_ring_deleted fault.
   * - DR6
     - IQ RL is 0.265 V at 85 C, so at the law's 3.5 times the averaged collector set point fell to 0.15 V at 1.08 V, outside any input pair's range.
     - Blocks ratio_m5dbm
     - A set-point floor of 0.3 V at the replica node, and the follower's inputs through matched rppd dividers into a PMOS pair. Without the floor the hand model puts the set point at -5 dBm between -0.39 and 0.25 V. With it the set point stays at 0.3 V or above at every level and corner, and the ratio is 2.701 at slow_hot and 2.703 at fast_hot_low by hand. With the cells as built the floor sits higher at fast_hot_low, where the ratio fails.
     - test_dr6_without_the_floor_the_set_point_falls_below_it and test_dr6_set_point_never_falls_below_the_floor. The run of the follower alone over its input common mode waits for the follower.
   * - DR7
     - The loop gain rose 2.2 times from quiescent to 4 IQ, and with poles at 40 and 44 MHz the phase margin fell to about 34 degrees at full drive.
     - Degrades settle
     - Non-dominant poles at 60 MHz or above and the follower sized for 45 degrees at the highest loop gain (RV2). The hand model sets the follower's unity gain to 0.651 MHz at the set point for 45 degrees at fast_cold and -9 dBm. The other corners then keep 47.4 to 64.1 degrees at their highest loop gain, and the crossover at slow_hot and -30 dBm is 3.64 MHz.
     - loop_overshoot and settle_all in the step bench, which is not written yet.
   * - DR8
     - With all currents zero the delta-Vbe core, the follower and the loop stay at rest, and a bench that starts from an operating point hides it.
     - Blocks iq_quiescent on silicon
     - A start-up branch that senses a PMOS copy of the core current (RF2) and holds VBIAS low until IQ passes half its value.
     - startup in the powerup bench at every corner, with the supplies ramped from zero in both orders. The bench is not written yet.
   * - DR9
     - A was set by Rb against the QDET base capacitance and drifted to 0.70 at slow_hot, which left a ratio of 2.17.
     - Blocks ratio_m5dbm
     - A is set by Rb against RSH, two rppd of one unit and width. In the hand model A lies between 0.5844 and 0.5875 over the five corners, and moves by less than 0.1 % over the rppd corners alone.
     - test_dr9_attenuation_moves_less_than_2_percent_over_the_rppd_corners and over the corners. The sweep bench and bessel_err are not written yet.
   * - DR10
     - At fast_hot_low the PTAT branches grew 1.32 times and the bias current reached 203 to 227 uA.
     - Degrades bias_current
     - M = 50 and k = 4, with the replica node sinking (1 - g) IQ / M and k IDET (RV4), and the follower biased from currents that do not grow with temperature (FS4). The hand sum of the branches is 138.8 to 181.9 uA at -30 dBm, the most at fast_hot_low.
     - test_dr10_bias_current_at_fast_hot_low, and test_bias_current_at_typ_against_the_branch_sum. bias_current in the sweep bench is not written yet.
   * - DR11
     - 30 Monte Carlo sweeps and the five-corner sweeps came to about 11 million time points, which 2 cores cannot run in the time that CI allows.
     - Breaks the 60 minute CI limit
     - The short mc bench, measured times for each bench, and a signoff run under 40 minutes on 2 cores (CR1, RV3).
     - The measured time of each bench and of .ci/run, recorded with each issue that adds a bench. The hand sizing takes about 3 s.

The typ case of DR2 is the one case of this table that the hand model does not meet. It stays in as a listed miss with its figure of -21.63 dBm. The fault still fails the onset row, because a row fails when any corner fails and both cold corners leave the window.

2. Cases of the second review
=============================

A second review of the plan and the specification found the two cases below by reading alone. The specification now carries both rules, in its rows settle_all and startup (gavbias architecture, section 3). The figures in the first case are that review's estimates. Nothing was simulated for either case by this project, because the core and its benches are not built yet.

The table gives each case with the rule that now holds it and the rows that stay pending until its bench is written.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Case
     - Failing case
     - Rule in the specification
     - Pending rows
   * - 2.1
     - The loop gain peaks near -8 dBm, where the driver carries about 4 mA unclipped and the slope of its current against VBIAS is about 120 mS. The phase margin there falls to about 27 degrees, and a step bench that steps only between -30 and -5 dBm still passes.
     - The binding row settle_all takes the worst settling over the steps from -30 dBm to -12, -10, -8 and -5 dBm and back, with a limit of 100 ns or less. loop_overshoot is taken over the same step set.
     - brief:bench:step and gavbias_core:spec:settle_all. The step bench is not written yet.
   * - 2.2
     - The startup figure took the first entry into 1.0 to 2.0 mA. A core that passes through the window and falls back to its zero-current state, or sticks high, still passed.
     - The startup figure is the last entry of the driver current into 1.0 to 2.0 mA, timed from the later supply ramp. The current must stay inside to the end of a run of 30 us or more, or the figure fails.
     - brief:bench:powerup. The powerup bench is not written yet.

3. Findings of the loop spike
=============================

The loop spike was a schematic run of the closed loop at the five corners, made after the plan review. The RF path, the driver array, the detector, its twin and every resistor were kit devices, while the reference, the inverting stage, the floor and the follower were behavioural, so start-up, mirror error and the follower's headroom and input range could not show.

The table lists the seven findings of the loop spike. All figures in it come from that spike unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - LS1
     - A single transconductor of 12 uS with Cb as the dominant pole drives rpi plus RFEED, 15 to 25 kohm, in parallel with CIN. The loop gain fell to 1 or 2, and in the loop spike the driver stood at 0.633 mA against 1.58 mA at slow_hot, where the gain fell to -3.1 dB.
     - Blocks iq_quiescent and gain_2g4
     - A two-stage follower, with the dominant pole in the first stage and a PMOS output stage of 1 kohm or less. The gain requirement later moved to the whole follower (FS1).
     - iq_quiescent in the sweep bench at five corners, and a run of the follower alone over its input range. The follower, the sweep bench and that run are not built yet.
   * - LS2
     - The driver input loads the termination, so v(RFIN) is 0.163 V at -5 dBm, and the detector's source resistance lowers its drive further. With A = 0.5 the settled ratio in the loop spike was 2.23 at slow_hot and 2.26 at fast_hot_low.
     - Blocks ratio_m5dbm
     - A is 0.6, with Rb of 667 ohm and RSH of 1 kohm. The loop spike's settled ratio rose to 2.73 and 2.66, held there by the 0.3 V floor. The hand model includes the loaded RFIN and the source resistance.
     - ratio_m5dbm in the sweep bench at five corners, ratio_m5dbm_mc in the mc bench, and bessel_err at typ. None of these benches is written yet.
   * - LS3
     - Within one RF period of an abrupt step the running average jumps to the driver's own self-rectified current, before any loop can act. In the loop spike at typ it reached 6.9 mA against a final 5.2 mA at -5 dBm, and fell to 0.61 mA against 1.46 mA on the step down. The overshoot was 35 to 111 % in every case stepped.
     - Blocks loop_overshoot
     - No fix is known that keeps the onset row. Neither Cb nor the loop speed acts within one period, and a detector law matching self-rectification moves the onset to about -23.7 dBm at -40 C. The row stays binding and is expected to stay out of reach.
     - loop_overshoot in the step bench at five corners, printed with its best figure and decided by analysis and three recorded attempts. The step bench is not written yet.
   * - LS4
     - With 2 kohm of follower output resistance and 1.4 MHz of unity gain, the step to -8 dBm took 118 ns at typ and 102 ns at fast_cold in the loop spike, and swung back by 40 % of the first peak at fast_cold. A step bench that steps only to -5 dBm still passes, because the driver clips there and the loop gain is low.
     - Degrades settle
     - 1 kohm of output resistance and 0.9 MHz of unity gain, which brought the worst settling of the steps to -8 dBm and the steps down to 74 ns in the loop spike. The follower is sized at the highest loop gain over the whole input range.
     - settle_all in the step bench at five corners, over the steps from -30 dBm to -12, -10, -8 and -5 dBm and back. The step bench is not written yet.
   * - LS5
     - The loop spike gave 4.20 dB at slow_hot before layout, against the specification's limit of 4 dB. Wiring, the cmim bottom plates and the guard ring add capacitance at the base and the collector after extraction.
     - Threatens gain_2g4 after extraction
     - The hand sizing sets RL and the floor together. The layout keeps the base and collector wiring short and the cmim bottom plates off the collector, and CIN stays at 6 pF (CR2).
     - gain_2g4 in the ac bench at five corners on the extracted core. The core and the ac bench are not built yet.
   * - LS6
     - A shorted Rb raises A from 0.6 to 1 and moves the onset by 4.4 dB. Computed from the loop spike's onset, the hot corners move from -16.4 to about -20.8 dBm, which stays inside the window.
     - Weakens a required fault
     - None is needed, because the onset row then fails at typ (-22.3 dBm) and at both cold corners (-24.4 and -24.5 dBm), and a row fails when any corner fails.
     - The rb_short_onset fault at five corners, and the same case in the hand model's tests (DR2 in section 1). The core is not built yet, and the fault stays pending.
   * - LS7
     - At -5 dBm the set point sits on the floor and the driver saturates over part of each period, so its current answers VBIAS with about 5 mS against 55 mS at quiescent and creeps to its final value with a time constant of about 200 ns. The loop spike's first figures, read 150 to 200 ns after the step, understated the ratio (2.58 for 2.73 at slow_hot) and overstated the speed.
     - Blocks settle at slow_hot
     - The floor clamp's current is mirrored through a limiter into the first stage's tail and raises it up to five times, about 2.7 times the transconductance (RV5). Every bench holds -5 dBm for 0.7 us or more, until the current moves by less than 0.5 % over 100 ns (CR1).
     - settle and settle_all in the step bench at slow_hot and typ against the settled final value, and ratio_m5dbm in the sweep bench from a settled -5 dBm level. Neither bench is written yet.

loop_overshoot is expected to stay out of reach. Within one RF period of an abrupt step the running average jumps to the driver's own self-rectified current, before any loop can act, and in the loop spike this gave 35 to 111 % of overshoot. Neither Cb nor the loop speed acts inside one period. A detector law that matches self-rectification moves the onset to about -23.7 dBm at -40 C, outside the specification's onset window of -22 to -8 dBm. loop_overshoot therefore stays a binding row and is printed with its best figure. It is decided by analysis and three recorded attempts when the step bench is written.

4. Findings of the review of the changed plan
=============================================

The plan as the loop spike left it was read once more, with only the specification and the plan at hand, by hand calculation. That review showed the faults below, and the plan was changed to fix each one.

The table lists the findings RV1 to RV5. Their figures are hand estimates of that review unless a row names a spike.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - RV1
     - At balance both follower dividers draw the same current Id, the collector side's through RL and RS (8.165 kohm) and the replica side's through RREP (3.96 kohm with M = 24). The driver current becomes IQ - 25.5 Id, which with 2 uA per divider is -3.5 % at typ and 0.988 mA at slow_cold_low.
     - Blocks iq_quiescent at slow_cold_low
     - RS = (M - 1) RL with M = 50, so both sources are equal and the divider currents cancel within the rppd matching. The divider's pole joins the pole table.
     - The follower's dividers are 156 and 104 kohm of one rppd row, and its bench feeds SP and SENSE through equal 8.25 kohm. The offset at the quiescent set point reads -0.53 to 0.34 mV over the five corners (the datasheet "gavbias_core cells", section 6). The hand model's test_rv1_drawn_set_shifts_less_than_half_a_percent finds no shift with the drawn RL, RS and RREP and 0.10 % with RREP 1 % high, and test_rv1_unequal_sources_shift_the_current_by_3_5_percent repeats the failing case. iq_quiescent at slow_cold_low waits for the sweep and mc benches, which are not written yet.
   * - RV2
     - The loop gain grows 2.4 to 2.6 times from slow_hot at -30 dBm to fast_cold near -8 dBm, and a real first stage's gm over its compensation capacitor adds 1.49 times. The plan allowed 2.1 times, and a 6 MHz crossover at slow_hot leaves about 28 degrees at fast_cold near -8 dBm.
     - Degrades settle_all and breaks the fix of DR7
     - The follower is sized for 45 degrees at fast_cold near -8 dBm with ff MOS and bcs passives, and the 6 MHz floor is dropped. settle and settle_all at slow_hot hold the slow end, about 64 and 79 ns by hand at a 3.5 MHz crossover.
     - settle_all in the step bench at five corners, and the follower's unity-gain frequency at ss and ff in the hand sizing. Neither is written yet.
   * - RV3
     - Extracted at 0.6 ms per point, the sweep, step set, mc and usage benches take about 4050 core seconds, 34 minutes on 2 cores. A powerup bench that carries RF for 30 us in 10 runs adds about 4.8 core hours.
     - Breaks the 60 minute CI limit
     - powerup runs with no RF input and a coarse step. The sweep takes 19 levels, the mc bench its short form, and each fault copy only the row it must fail.
     - The measured time of each bench and of the whole CI run, recorded with each issue that adds a bench. Of these benches only npn exists so far.
   * - RV4
     - RREP hangs from VCC, so the PMOS output's k IDET must be turned into a sink by an NMOS mirror, a branch of 36 uA at -30 dBm with M = 24 that the budget left out. The total reached 186 uA at typ and 247 uA at fast_hot_low.
     - Fails bias_current and breaks the fix of DR10
     - M is 50, and the replica node sinks (1 - g) IQ / M from the reference and k IDET from the mirror. The follower's output stage is biased from a current that does not grow with temperature.
     - bias_current in the sweep bench at five corners. The sweep bench is not written yet.
   * - RV5
     - The divider pole at 60 MHz or above allows the input pair only 24 fF of gate and wiring, so it sits in moderate inversion and five times its 10 uA tail gives only about 2.7 times its transconductance. A pair large enough for the whole five times moves the divider pole to about 6 MHz and leaves about 15 degrees at fast_cold near -8 dBm.
     - Overstated the settling margin of the fix of LS7
     - The boost is stated as five times the tail current and about 2.7 times the transconductance, with a limiter in the clamp mirror. With 2.7 times, the loop spike settled the step to -5 dBm in 2 to 44 ns.
     - The follower bench reads the tail at 3.3 to 6.1 times its quiescent value with SP 50 mV below the held floor, and at 3.8 to 7.5 times with 126 uA in the clamp, where the limiter holds it (the datasheet "gavbias_core cells", section 6). settle in the step bench waits for the core and is not written yet.

The same review also found the follower's output headroom at slow_cold_low, the base current at full drive, the detector_x4 fault with A = 0.6 and start-up in both supply orders sound.

5. Findings of the follower spike
=================================

The follower spike was a transistor-level run of the follower on sg13_lv devices, with ideal bias currents and a behavioural floor clamp, alone and in the loop at the five corners. It did not cover start-up, mismatch, the transistor clamp or the crossed corners.

The table lists the four findings of the follower spike.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - FS1
     - A PMOS pair small enough for the divider pole, with L = 0.5 um, gave 28.5 to 29.4 dB at its gates in the follower spike, about 21 dB from the set point after the 0.4 divider. The kit's long-channel NMOS reaches a gm/gds of only 30 to 40, so no first stage reaches 45 dB.
     - Blocks the follower as first planned
     - The requirement moves to the whole follower, 40 dB or more and 1 mV or less of offset at the set point. The follower spike gave 41.2 to 44.3 dB and 0.8 to 1.7 mV, so the offset must still come down.
     - The follower bench gives 62.4 to 68.0 dB of DC gain from the set point at quiescent and 50.3 dB at the least over the whole range at 1.08 V. The offset at the quiescent set point is -0.53 to 0.34 mV, and over 30 seeds at typ it spreads by 4.6 mV (the datasheet "gavbias_core cells", section 6). iq_quiescent in the sweep and mc benches waits for the core.
   * - FS2
     - At -5 dBm the driver saturates on the floor and draws 46 to 76 uA of base current. A PMOS source follower biased at 40 uA cuts off there, and its first version in the follower spike gave only 27 dB and 1.45 kohm.
     - Blocks ratio_m5dbm and settle
     - A common-source PMOS output into a 50 uA sink sources any base current. In the follower spike it reached VDD minus 6 to 11 mV with 718 to 993 ohm at 1 MHz.
     - The follower bench gives an output within 1.7 mV of VDD and 544 to 1128 ohm at 1 MHz, over the 1 kohm target at slow_hot, where the reference's SINK falls to 41 uA (the datasheet "gavbias_core cells", section 6). ratio_m5dbm and settle wait for the sweep and step benches.
   * - FS3
     - With 240 and 160 kohm of rppd, the divider's own capacitance of about 30 fF at the gate node put its pole at 32 to 39 MHz in the follower spike. At 60 MHz it was 6.5 dB down with 61 degrees of lag, where gavbias architecture, section 5.3, asks for a flat divider.
     - Degrades settle_all
     - A cmim of about 31 fF across each upper resistor compensates the divider. In the follower spike it was then flat within 0.5 dB and 1 degree to 60 MHz at every corner.
     - The drawn divider is compensated as a capacitive divider of the same ratio, 0.3 pF across the upper resistor and 0.364 pF from the gate to VSS, because 31 fF left it 0.8 dB low and 8 degrees ahead at 60 MHz against the kit's rppd model. The follower bench gives 0.17 dB and 0.42 degrees or less at 60 MHz at every corner (the datasheet "gavbias_core cells", section 6). settle_all at fast_cold waits for the step bench.
   * - FS4
     - The follower with its mirrors, a 50 uA output sink and the dividers drew about 83 uA at typ in the follower spike, against 50 uA in the budget. The block then reaches about 160 uA at typ.
     - Degrades bias_current
     - The budget is restated at 160 uA at typ and about 185 uA at fast_hot_low, with the follower biased from currents that do not grow with temperature. bias_current is a stretch row and gates nothing.
     - The follower bench gives 50 to 82 uA from VDD, 63 uA at typ, with the reference's SINK in it and TAIL and FLOOR left out (the datasheet "gavbias_core cells", section 6). bias_current waits for the sweep bench.

6. Findings of the reference spike
==================================

The reference spike was a transistor-level run of the PTAT reference with its start-up branch. It ran at the five corners from 0 V in both supply orders, and over 30 mismatch seeds at typ.

The table lists the three findings of the reference spike.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - RF1
     - With rppd alone the reference followed T over the sheet resistance within -1.24 % at slow_cold_low and +1.09 % at fast_hot_low in the reference spike. The cause is the temperature coefficient of nf, 1.5e-4/K in the npn13G2 card. An rsil segment cancelled it, but rsil is not one of the five primitives.
     - Threatens iq_quiescent at slow_cold_low and fast_hot_low
     - A small correction current set by rppd and a Vbe cancels the slope where needed, within the primitives. The internal target is 0.5 % or less (gavbias architecture, section 5.1).
     - The reference bench reads REP within -0.42 to +0.37 % of the hand value at every corner, with a current of Vbe less a Vgs over rppd injected into the one-unit diode (the datasheet "gavbias_core cells", section 6). iq_quiescent at slow_cold_low and fast_hot_low waits for the sweep bench.
   * - RF2
     - With the core off, PMOS leakage holds the top of the diode at about 0.3 V. In the reference spike a start-up branch that senses that node stopped injecting, and four corners stayed at zero current.
     - Blocks startup
     - The branch senses a PMOS copy of the core current against a weak NMOS sink. The reference spike then started in 1.0 to 1.6 us at every corner in both supply orders.
     - The startup bench starts the cell alone from 0 V at every corner and over 30 seeds at typ, in 2.0 to 5.5 us with 1 us ramps in both orders, within 5.4 us after the end of 10 us and 50 us ramps, together and in both orders, and in 3.8 to 6.1 us after a VDD drop-out (the datasheet "gavbias_core cells", section 6). The startup row waits for the powerup bench, which stays pending as brief:bench:powerup.
   * - RF3
     - In the reference spike an NPN output mirror lost up to 0.91 % to base current at slow_hot. The kit's HBT mismatch of 10 % of area per instance gave it a spread of 6.4 % at typ over 30 seeds, against 2.4 % with MOS and rppd mismatch alone.
     - Degrades iq_quiescent and iq_quiescent_mc
     - NMOS output mirrors.
     - REP and TWIN are NMOS and PMOS mirrors. Over 30 seeds at typ REP spreads by 4.7 % and TWIN by 4.5 % of their means, set by the 10 % area mismatch of the core's single npn13G2 unit, against 2.4 % in the reference spike (the datasheet "gavbias_core cells", section 6). iq_quiescent_mc waits for the mc bench.

7. Findings of the consistency review
=====================================

The consistency review was one more reading of the whole revised plan after the three spikes, for numbers and rules that no longer agreed. Each of its five findings was fixed in the plan.

The table lists the findings CR1 to CR5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - CR1
     - The CI budget's sweep, step and mc runs were set before -5 dBm had to be held to its settled value. With a 1.5 us hold the total came to about 6800 core seconds, 57 minutes on 2 cores.
     - Breaks the 40 minute budget of the signoff run
     - With the boost, the follower spike's transistor follower came within 0.5 % of the final value 150 to 560 ns after the step, so the hold is 0.7 us. Runs use 20 points per RF period once one corner matches a run at 40 within 0.1 %, and the budget comes to about 31 minutes on 2 cores.
     - The measured time of each bench and of the whole CI run, recorded with each issue that adds a bench. Of these benches only npn exists so far.
   * - CR2
     - The 4.3 dB that the hand sizing must show at slow_hot was reached only with CIN and COUT of 10 pF. With a 10 pF CIN the loop spike's step to -12 dBm at slow_hot took 111 ns and its step to -8 dBm at fast_cold swung twice, and the cmim_cin row (5.28 to 6.72 pF) cannot pass.
     - Blocks settle_all at slow_hot
     - CIN stays at 6 pF. COUT of 10 pF and a 2.5 ohm ballast per finger, both outside the loop, gave 4.29 dB at slow_hot in the loop spike, and about 4.35 dB with the operating point on target.
     - The 2.5 ohm ballast is drawn in npn_array_driver, and npn_re_eff in the npn bench measures that array. The gain check waits for the ac bench, and settle_all at slow_hot for the step bench, which are not written yet.
   * - CR3
     - With RREP matched to 1 %, 2 mV of follower offset over a drop of 0.187 V at -40 C, 3 % of k mirror error times g and 0.5 % of divider residual, the quiescent current at slow_cold_low came to 0.9955 mA. With the uncancelled bend of RF1, fast_hot_low reached 2.020 mA.
     - Blocks iq_quiescent at slow_cold_low or fast_hot_low
     - Internal targets tighter than the characterisation rows sum to about 2.6 %, against margins of 4.1 and 4.3 % at the two ends (gavbias architecture, section 5.1). The k mirror is checked at 4.4 uA and the design's drain voltages.
     - The detector bench reads k of the inverting stage, both mirrors together, within -0.44 to +0.83 % of 4 at 4.4 uA with REP at the corner's quiescent set point, and the PMOS mirror alone within 0.05 to 0.85 %. The follower's offset and the reference's REP error are as in FS1 and RF1 (the datasheet "gavbias_core cells", section 6). iq_quiescent at slow_cold_low and fast_hot_low waits for the sweep bench, and the hand sizing's sum of the terms at slow_cold_low is test_quiescent_error_at_slow_cold_low.
   * - CR4
     - The second form of the detector_x4 fault scales QDET and its twin QDREF together. It cannot fail the onset row in this circuit.
     - A planned check that could not fail
     - The second form is dropped. The detector_x4 fault scales QDET alone, which fails iq_quiescent and ratio_m5dbm.
     - Analysis in place of a test. QDREF is diode-connected and fed ID0, and QDET copies it by their area ratio, so scaling both by four leaves IDET equal to ID0 and g at 0.6 and moves A by about 0.005. No row fails, so the project keeps no test that expects this second form to fail. The detector_x4 fault itself is added with the core and stays pending until then.
   * - CR5
     - RREP (29 uA) and both dividers draw from VCC, so a figure of VDD current alone read about 126 uA for a spend of 160 uA at typ.
     - Misstates a stretch row
     - bias_current is VDD current plus VCC current less the driver's collector current.
     - bias_current in the sweep bench against a hand sum of the branches at typ. The sweep bench is not written yet.

8. Findings of the extraction check
===================================

The drawn primitives were extracted once with wire resistance, outside the project, and measured with the primitives' own bench and the loop spike's ac run. The finding EX1 is listed below with the repair and the test and run that hold it now. Its figures come from ``signoff run signoff/primitives.toml`` and from the datasheet "gavbias primitive library", section 7.1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - EX1
     - Each 40 um by 0.5 um ballast strip was reached by a 1.5 um Metal2 column at one place on each terminal. With wire resistance npn_re_eff of npn_array_driver was 2.689 ohm at typ and 3.229 ohm at slow_hot, against 1.151 and 1.686 ohm without it and the specification's 2.5 ohm. The loop spike's ac run lost 0.56 dB of gain_2g4 at slow_hot with that driver. The primitives' signoff run extracted capacitance alone, so it passed.
     - Breaks npn_re_eff and gain_2g4 after extraction
     - The ballast of each finger is four strips of 20 um, turned side by side under the finger. Every terminal has a strap of Metal2 and Metal3 along its whole length with Via1 along it, the emitter drops onto a comb of the finger's straps, and the E straps rise to a Metal4 plate through Via2 and Via3 along their length. The wiring is sized for 1 mA a finger. signoff/primitives.toml extracts every cell with parasitics "rc". npn_re_eff is now 1.275 ohm at typ and 1.811 ohm at slow_hot, and wire resistance adds 0.12 ohm to the array. The hand sizing takes that as 0.99 ohm a finger, which brings its gain at slow_hot from 4.42 to 4.37 dB.
     - npn_re_eff at five corners with wire resistance in ``signoff run signoff/primitives.toml``. tests/test_npn_straps.py checks the straps on the drawn plan, with a strap one via pitch short and a missing strap that must fail. tests/test_npn_extracted.py compares the extracted npn_re_eff at typ with a hand calculation and the sizing's wiring with a fresh extraction. gain_2g4 on the extracted core waits for the ac bench, which is not written yet.

9. Findings of the hand sizing
==============================

The hand sizing (``make sizing``) computed the plan at the five corners from the kit's model values before any simulation of the core. Its four findings are listed below. Where a row quotes a hand figure, it comes from ``make sizing`` on the commit that added the primitive forms of section 10, and the tests named are in tests/test_sizing.py unless the row names another file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - HS1
     - The plan gave the follower 0.9 MHz of unity gain without saying where it was taken. Referred to the set point, as the spikes measured it, that leaves 36.5 degrees of phase margin at fast_cold and -9 dBm by hand, where the loop gain is highest.
     - Degrades settle_all and loop_overshoot
     - The follower's unity gain from the set point is set for 45 degrees at the highest loop gain. By hand that is 0.651 MHz at typ (1.628 MHz at the pair's gates), 0.546 MHz at slow_hot and 0.813 MHz at fast_cold, with 45.0 degrees at fast_cold and -9 dBm and 65.5 to 71.4 degrees at -30 dBm. The slower follower costs settling at slow_hot, where the crossover at -30 dBm is 3.64 MHz.
     - The follower bench gives 0.64, 0.51 and 0.81 MHz of unity gain from the set point at typ, slow_hot and fast_cold against the hand sizing's 0.65, 0.55 and 0.81 MHz, and 0.50 and 0.78 MHz at slow_cold_low and fast_hot_low against 0.67 MHz at both (the datasheet "gavbias_core cells", section 6). test_follower_unity_gives_the_target_margin_at_fast_cold and test_follower_speed_spread_between_slow_hot_and_fast_cold check the hand figures. The set-point step at fast_cold (WR2) and settle and settle_all at slow_hot wait for the core.
   * - HS2
     - With Rb shorted, CDET and the QDET input hold A at about 0.96, not 1, so the onset moves by 3.8 to 4.5 dB. At typ it moves only to -21.63 dBm, inside the window.
     - Weakens a required fault
     - None for the fault gate. The onset row still fails at fast_cold (-23.07 dBm) and slow_cold_low (-23.77 dBm), by 1.07 and 1.77 dB, and a row fails when any corner fails.
     - test_dr2_rb_shorted_moves_the_cold_onset_below_the_window and test_dr2_hot_onsets_stay_inside_with_rb_shorted. The typ case is kept as a listed miss, test_dr2_rb_shorted_moves_the_typical_onset_below_the_window. The rb_short_onset fault at five corners waits for the core and its sweep bench, which are not built yet.
   * - HS3
     - Four times the QDET emitters load the detector input through Rb and lower A from 0.587 to 0.525 at typ. With QDET and its twin both scaled, the ratio at fast_hot_low falls to 2.535, 1.4 % above the limit, so that form fails no row.
     - Changes a fault's figures
     - None. The fault scales QDET alone, whose quiescent current of 2.8 IQ, or the floor's limit where that is lower, fails iq_quiescent and ratio_m5dbm whatever A is.
     - test_dr3_quadrupled_qdet_fails_quiescent_and_ratio and test_dr3_quadrupled_qdet_and_twin_leave_every_row_inside. The detector_x4 fault at five corners waits for the core, which is not built yet.
   * - HS4
     - The drawn primitives as placed and the parts not drawn yet came to about 46800 um2 with 30 % for wiring, against the core_area stretch target of 40000 um2. The rppd arrays and the driver and detector in their guard rings take more than the plan's estimate.
     - Misses the core_area stretch row
     - The layout narrows each track to the current of its own stage, packs the cmim arrays against one another, and reports the area of each part. With the forms of section 10 drawn, the mirrors without their dummy rows and the driver strapped (section 8), the estimate is now about 45100 um2 with 30 % for wiring. Of the sum, 30144 um2 are drawn cells and 4561 um2 the follower's Cc and the dividers, which are still estimated.
     - The core_area row and the floorplan table of the layout's datasheet. The layout is not built yet.

10. Findings of the review of the next work items
=================================================

The findings WR1 to WR5 were raised on the work items that follow the hand sizing, by reading them against the requirements and the plan, by hand calculation and with short timing decks. They are listed below with the fix the plan took and, where it exists, the part of the project that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - WR1
     - The CI budget took its cost per time point from the loop spike, whose bias parts were behavioural. Timing decks with the plan's transistor count took 1.06 to 1.49 ms a point on the schematic, which with extraction puts the signoff run at 88 to 109 minutes on 2 cores. Each mirror also carried 14 to 16 dummy devices for 4 or 5 active ones, and every device is evaluated at every time point.
     - Breaks the 60 minute CI limit once the core is extracted
     - The core's first bench measures the cost per point before more benches are added, and the simulated device count is cut first. Every mos_mirror cell now carries one dummy at each end of its row in place of a ring of dummies. The k = 4 mirror went from 21 devices to 7 and each 1:1 mirror from 18 to 6. The new pairs carry 6 devices, the single devices 3 and the 1:8 reference core 9 npn13G2 with no dummy.
     - tests/test_mos_mirror_plan.py counts the units and the end dummies of every mos_mirror cell by hand, and tests/test_primitive_netlists.py the devices of each netlist. The timed run of the core and the rebuilt budget wait for the core schematic, which is not built yet.
   * - WR2
     - A current step into VBIAS moves the plant while the set point stays, so the loop returns the driver current to within 1/(1 + L0) of its old value. At fast_cold and -9 dBm L0 is about 1600, and an overshoot over the final change reads near 10^5 % at any phase margin.
     - Leaves HS1 without a test that can pass
     - HS1's check steps the set point with a current step of about 1 % of IREF into the replica node, which moves the driver current by M times the step, and its overshoot is judged against that change. DR4's pulse on VBIAS is judged only on its decay.
     - The set-point step at fast_cold with -9 dBm settled, on the schematic and outside CI, is not built yet.
   * - WR3
     - The follower's input pair and its common-source output, the reference's op-amp pair, the floor clamp and the reference's 1:8 core are not mirrors, so the mos_mirror primitive as first drawn could not hold them, and the items allowed bare kit devices in a core that must be built only from the primitives.
     - Breaks the core's construction rule
     - mos_mirror gained a matched pair with separate gates and drains and a common source, and a single multi-finger device with its own gate, drain, source and body. npn_array gained the reference core, one unit centred among eight in a 3 by 3 array with no ballast. The instances the core needs are cells of the library (the datasheet "gavbias primitive library", sections 2 and 4).
     - ``signoff run signoff/primitives.toml`` signs off every new cell with DRC, LVS, extraction with wire resistance and its LEF. tests/test_mos_mirror_plan.py and tests/test_npn_core.py check the centroids from the drawn plan, with a deliberate-test-bug patch that swaps two units and must move them apart. tests/test_block_netlists.py checks that gavbias_reference, gavbias_follower and gavbias_detector hold only primitive subcircuits. The core's own netlist is not built yet.
   * - WR4
     - ID0 into QDREF and the follower's first-stage tail are sourced from VDD, which an NMOS output cannot do, and the ID0 path's ratio error reaches IQ multiplied by g, a term the budget left out.
     - Blocks the reference cell as written and adds an unbudgeted error
     - Sourced currents are PMOS copies of the core's own PMOS sources, and sinks are NMOS mirrors. The budget of the architecture, section 5.1, gained the ID0 ratio.
     - ID0 is six fingers of the core source and reads within -0.27 to -0.05 % of the hand value at every corner, and the first stage's tail, fourteen fingers, 2.2 to 3.4 % high. REP and SINK are NMOS mirrors (the datasheet "gavbias_core cells", section 6). iq_quiescent at fast_hot_low waits for the sweep bench.
   * - WR5
     - With Rb shorted the onset lies at -23.07 dBm at fast_cold and -23.77 dBm at slow_cold_low, inside the sweep's old step from -26 to -22 dBm, so a linear interpolation read 0.42 and 0.50 dB of margin too much.
     - Misstates the fault's onset by up to 0.5 dB
     - The sweep holds the 1 dB grid from -26 to -8 dBm, as the onset's definition asks.
     - The rb_short_onset fault at five corners, each corner's onset printed. The sweep bench is not written yet.

11. Findings of the cell characterisation
=========================================

The reference, the follower and the detector were then built from the primitives at transistor level and run alone at the five corners and over 30 seeds at typ with ``make blocks``. The figures of the finished cells come from ``make blocks`` on commit e3a2d1d, which the datasheet "gavbias_core cells", section 6, lists in full. The figures of earlier designs (31 fF across the divider, the library's mirrors at the design's drain voltages) come from runs made while the cells were designed, outside the project's runs, and the count of about 47 from the reference's netlist by hand. BC6's failing case comes from the startup bench on commit 93c19b2, run with signoff sim at the five corners.

The table lists the findings of the cell characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - BC1
     - 31 fF of cmim across each upper divider resistor left the divider 0.8 dB low and 8 degrees ahead at 60 MHz against the kit's rppd model, and no single capacitor across the upper resistor came within 1 degree.
     - Degrades settle_all
     - Each divider is compensated as a capacitive divider of its own ratio, 0.3 pF across the upper resistor and 0.364 pF with the pair's gates to VSS. The pair's capacitance then no longer sets the pole, so the pair grew to 28/0.5 um a side, which halved the offset spread. Each capacitor loads SP and SENSE with about 0.18 pF, which the core's CS must allow for.
     - The follower bench's divider gain and phase at 60 MHz at five corners.
   * - BC2
     - At the design's drain voltages the library's 1:4 PMOS mirror read up to 4.7 % high and its 1:1 NMOS mirror 27 % high, against the 1 % of CR3, because the kit's MOS output conductance meets drain voltages that differ by 0.1 to 0.8 V.
     - Blocks iq_quiescent at fast_hot_low
     - The detector's load and output have PMOS cascodes on one VDD-referred gate, and its sink is an NMOS cascode mirror whose gate follows the threshold and the drive. The node A pole fell to 57.3 MHz at fast_hot_low against the 60 MHz of the plan.
     - The detector bench's k error and node A pole at five corners.
   * - BC3
     - The three cells hold 180 MOS instances, 106 of them dummies, against the 48 to 60 of the timing decks, about 1.5 ms a time point before extraction at 7.5 us a MOS and 3.3 us an rppd segment. Every single-form device pays a dummy at each end of its own row.
     - Threatens the 60 minute CI limit
     - None yet. A primitive form that holds several devices on one gate and rail in one row, with one dummy at each end, would have cut the reference from 84 MOS instances to about 47 by a count of its netlist before the start-up change, which brought it to 87.
     - The device count table of ``make blocks``, and the core's cost measurement, which is not built yet.
   * - BC4
     - FLOOR is Vbe less a Vgs over rppd, which moves with the MOS corner, and the clamp has no gain, so the held floor spreads over 0.27 to 0.38 V with 30 uA of clamp current and rises as the clamp current falls.
     - Threatens ratio_m5dbm at the hot corners
     - None yet. A FLOOR current that does not move with the MOS corner, or a clamp with gain, would hold the level.
     - The follower bench's held floor at five corners, and ratio_m5dbm in the sweep bench, which is not written yet.
   * - BC5
     - The reference's SINK falls with temperature to 41 uA at slow_hot, where the follower's output resistance at 1 MHz reaches 1128 ohm against 1 kohm.
     - Degrades settle at slow_hot
     - None yet. A SINK that stays near 50 uA at the hot corners would meet the target.
     - The follower bench's output resistance at five corners, and settle in the step bench, which is not written yet.
   * - BC6
     - Start-up sinks returning into the core's nodes left the reference dead at slow_cold_low after ramps of 10 us or more, or a VDD drop-out.
     - Blocks startup
     - Three series sinks to VSS against a six-finger copy.
     - The startup bench.
