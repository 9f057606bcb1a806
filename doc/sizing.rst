===========================
gavbias_core hand sizing
===========================

1. Design
=========

The hand sizing closes the budgets of gavbias_core on paper, before the core is simulated. It is the Python package gavbias.sizing, run by ``make sizing``. It reads the five corners from the specification's limits file and the sizes of the drawn primitives from their committed LEF views. It prints one table and writes build/sizing/gavbias_core.sizes.toml, from which the core generator reads its sizes.

The baseline values are those of gavbias architecture, section 4.5, held in gavbias/sizing/design.py. The sizing derives Rb, RREP, RS and ID0 from them and sets the follower's unity gain for the loop. Every hand figure in this datasheet comes from ``make sizing`` on the commit that added it. The ngspice figures of section 8 come from the decks of tests/test_sizing_against_ngspice.py, run on the same commit.

2. Model
========

The model is built from the kit's own values. The npn13G2 operating point follows the VBIC card at each corner. It takes the saturation and base currents with their temperature laws, the base charge with the reverse Early effect and high injection, the junction capacitances at their bias, re, rb and rc with their temperature exponents, and the corner multipliers of the hbt corners. rppd follows its sheet resistance by corner and its temperature coefficients, and cmim its corner factor.

The table below lists the parts of the model and what each one leaves out.

================  ==================================================================  ============================================
Part              Contents                                                            Left out
================  ==================================================================  ============================================
RF path           nodal analysis at 2.4 GHz of CIN, the bias feed with Cb and the      excess phase, quasi-saturation, self-heating
                  follower's 1 kohm, 8 driver fingers with ballast and emitter
                  wiring, RL, the sense branch, COUT and the 50 ohm load, with
                  30 fF and 40 fF of wiring
detector          CDET, Rb and RSH against the QDET input at 2.4 GHz, RFIN loaded by   the loop through node A, QDET saturation
                  the termination, the driver and the detector, and each phase of
                  the junction solved with its re, ballast and base source
law               IREF = (1 - g) IQ / M + k IDET, driver current M IREF, held under    mismatch
                  the floor's (VCC - 0.3 V) / RL
quiescent         IQ as T over the rppd resistance, the detector at -30 dBm, and the  the follower's real offset
                  internal error targets of gavbias architecture, section 5.1
loop              follower as an integrator behind 1 kohm, the ladder of Cb, RFEED     the follower's own second pole
                  and CIN, RS with CS, and the driver's averaged transconductance
area              LEF sizes of the drawn primitives and estimates for the rest         the core's own wiring, taken as 30 %
================  ==================================================================  ============================================

Each driver finger carries in its emitter the 2.5 ohm ballast and 0.99 ohm of drawn wiring, in the gain, the base voltage and the loop's plant alike. The wiring is the extracted one. npn_array_driver extracted with wire resistance reads 0.124 ohm more npn_re_eff at typ than without it (the datasheet "gavbias primitive library", section 7.1), and 8 fingers in parallel make that 0.99 ohm a finger. tests/test_npn_extracted.py extracts the array both ways and holds the sizing's figure within 5 % of it, so a change of the drawing that moves the wiring fails there until the figure follows. The extraction takes the metal at its typical sheet resistance at every corner, and the hand model holds both the wiring and the ballast at their typical values at every corner. With the wiring the gain at slow_hot falls from 4.42 to 4.37 dB. The array as drawn before its ballast was strapped added 12.3 ohm a finger, and the hand model run with that figure in place of 0.99 ohm gives 3.85 dB.

The follower's unity gain is taken to scale with temperature and the cmim corner, so that fast_cold is 1.49 times slow_hot, as in gavbias design review, RV2. The divider poles and node A are not in the loop's phase, because the dividers are compensated flat to 60 MHz and node A lies outside the loop.

3. Results
==========

The table below gives the main figures at the five corners. The quiescent current is the driver current at -30 dBm, with the detector's share.

===============================  ======  ========  =========  =============  ============
Figure                           typ     slow_hot  fast_cold  slow_cold_low  fast_hot_low
===============================  ======  ========  =========  =============  ============
IQ of the reference, mA          1.460   1.566     1.272      1.041          1.914
iq_quiescent, mA                 1.469   1.574     1.285      1.053          1.922
iq_quiescent with errors, mA     1.432   1.535     1.251      1.025          1.969
gain_2g4, dB                     5.18    4.37      6.07       4.70           5.71
A, RFIN to QDET                  0.587   0.585     0.587      0.584          0.588
onset, dBm                       -17.87  -16.72    -19.53     -20.27         -15.96
ratio_m5dbm                      3.713   2.701     5.399      4.121          2.703
VBIAS at quiescent, V            0.770   0.722     0.829      0.837          0.709
bias_current at -30 dBm, uA      159.7   168.0     149.3      138.8          181.9
===============================  ======  ========  =========  =============  ============

The row with errors gives the low end of the window at slow_cold_low and the high end at fast_hot_low, and the low end elsewhere. At -5 dBm every corner sits on the set-point floor, so the ratio is set by the floor and not by the law. These ratios take the replica node held at 0.30 V. The floor clamp as built holds it higher at fast_hot_low, where ratio_m5dbm fails with the cells as built.

4. Margins
==========

The table below gives the margins that decide the design on paper.

=====================================  ==================  ==========================================
Figure                                 Value               Margin
=====================================  ==================  ==========================================
gain_2g4 at slow_hot                   4.37 dB             0.37 dB above the limit, 0.07 dB above 4.3 dB
iq_quiescent at slow_cold_low, low     1.0253 mA           2.53 % above the limit
iq_quiescent at fast_hot_low, high     1.9689 mA           1.56 % below the limit
ratio_m5dbm at slow_hot                2.701               8.0 % above the limit
VBIAS at slow_cold_low                 0.837 V             93 mV under the follower's 0.93 V
onset, earliest and latest             -20.27, -15.96 dBm  1.73 dB and 7.96 dB inside the window
=====================================  ==================  ==========================================

The quiescent window carries 2.45 to 2.63 % of systematic error, the sum of the follower offset, the RREP match, the k mirror, the divider residual and the bend of the PTAT law. The detector adds 0.6 % at typ and 1.0 to 1.2 % at the cold corners at -30 dBm, which helps the low end and costs the high end.

5. RL and the floor
===================

RL and the floor trade the gain against the ratio. The table below gives the hand figures for the choices of gavbias architecture, section 5.2.

================  ===============  ================  ==================
RL, floor         Gain, slow_hot   Ratio, slow_hot   Ratio, fast_hot_low
================  ===============  ================  ==================
165 ohm, 0.30 V   4.37 dB          2.701             2.703
180 ohm, 0.30 V   4.52 dB          2.476             2.478
195 ohm, 0.30 V   4.65 dB          2.285             2.287
165 ohm, 0.25 V   4.37 dB          2.874             2.876
180 ohm, 0.25 V   4.52 dB          2.634             2.636
================  ===============  ================  ==================

RL of 180 ohm fails the ratio with the 0.3 V floor, and a 0.25 V floor slowed the step to -5 dBm to 100 to 143 ns in the loop spike. The sizing therefore keeps RL of 165 ohm with the 0.3 V floor.

6. Bias loop
============

The follower's unity gain is set for 45 degrees at the highest unclipped loop gain of fast_cold, which lies at -9 dBm. That gives 0.651 MHz from the set point, or 1.63 MHz at the input pair's gates behind the 0.4 dividers. The plan does not say where the follower spike's 0.9 MHz was taken. Taken at the gates it would leave 59.7 degrees at fast_cold, and taken at the set point only 36.5 degrees. The follower must therefore be measured from the set point when it is built.

The table below gives the loop at each corner with that follower.

===================================  =====  ========  =========  =============  ============
Figure                               typ    slow_hot  fast_cold  slow_cold_low  fast_hot_low
===================================  =====  ========  =========  =============  ============
ladder poles, MHz                    15.3   13.5      17.4       13.6           17.3
RS with CS, MHz                      98     80        123        82             120
crossover at -30 dBm, MHz            4.84   3.64      6.42       4.92           5.08
phase margin at -30 dBm, degrees     68.6   71.4      65.7       65.5           70.4
crossover at the highest gain, MHz   7.92   5.18      13.00      9.15           7.80
phase margin there, degrees          56.4   64.1      45.0       47.4           60.7
===================================  =====  ========  =========  =============  ============

The crossover spreads 3.6 times from slow_hot at -30 dBm to fast_cold at -9 dBm.

7. Bias current and area
========================

The bias current at -30 dBm is 138.8 to 181.9 uA, the most at fast_hot_low, against the stretch target of 200 uA. At -5 dBm it rises to 388 to 643 uA, because IREF and k IDET follow the law and the boost adds 40 uA to the follower. These figures take the driver's base current unsaturated. The loop spike saw 46 to 76 uA of base current in saturation at -5 dBm, which they leave out.

The drawn primitives, placed as the core needs them, take 30144 um2, and the parts not drawn yet, the follower's Cc and the dividers with the reference's rppd, are estimated at 4561 um2. With 30 % for wiring and spacing the core comes to about 45100 um2, over the stretch target of 40000 um2. These are the figures of ``make sizing`` on the commit that added the pair, single and centred forms. The reference core in its guard ring, the follower's pair and output stage, the floor clamp and the reference's op-amp pair are drawn now, and their drawn areas replace the earlier estimates. The mirrors lost their rows of dummies in the same change. The rppd arrays and COUT are larger than the plan's estimate, and the driver array grew by 782 um2 when its ballast was strapped and its collector bus widened for 8 mA (the datasheet "gavbias primitive library", section 7.1).

8. Checks
=========

Three hand figures are compared, each at one point, with ngspice on the kit's npn13G2 and ideal stand-ins for the other parts. The table below gives both.

=================================  ===========  ===========  ==========
Figure                             Hand         ngspice      Tolerance
=================================  ===========  ===========  ==========
gain at slow_hot, 1.566 mA         4.334 dB     4.358 dB     0.1 dB
bandwidth at slow_hot              32.6 GHz     33.7 GHz     10 %
QDET rectified at typ, 80 mV       4.769        4.751        1 %
VBIAS at slow_cold_low, 1.053 mA   0.8369 V     0.8364 V     1.5 mV
=================================  ===========  ===========  ==========

The tests also compare the other printed figures with hand calculations at one point each. They cover the Bessel function against I0(1) = 1.2661, one onset, A against its resistive divider, the ratio on the floor, the law at -10 dBm against the bare Bessel law, the quiescent error sum, the ladder and sense poles, the crossover of a bare integrator, the bias current at typ against the sum of its branches, the PTAT law at slow_cold_low and the area of made-up views. The kit values of the model are read back from the kit's model cards.
