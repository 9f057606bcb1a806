===================
gavbias_core cells
===================

1. Design
=========

The bias circuit of gavbias_core is split into three cells, each built at transistor level and measured alone before the loop is closed. gavbias_reference makes every bias current from one delta-Vbe core. gavbias_follower is the two-stage amplifier that drives VBIAS, with its input dividers, the set-point floor clamp and the boost. gavbias_detector holds QDET and its twin and the inverting stage that turns the detected current into a sink at the replica node.

Each cell is a module of the generator with a parameter dataclass. Its row in gavbias/cells/blocks.toml names the primitive cell that plays each role, and ``python3 -m gavbias block`` checks those cells against the hand sizing's sizes file before it writes anything. The netlist holds only instances of the primitives' subcircuits, written into the same file, with no bare kit device, no ideal element and no multiplier. The cells have no layout yet. The core's layout will place them whole.

The table below lists the cells and their ports.

=================  ================================  =======================================================================
Cell               Ports                             Function
=================  ================================  =======================================================================
gavbias_reference  VDD VSS REP TWIN TAIL SINK FLOOR  PTAT reference. It sinks (1 - g) IQ / M at REP and the output stage's
                                                     bias at SINK, and sources ID0, the first stage's tail and the floor bias.
gavbias_follower   VDD VSS SP SENSE OUT TAIL FLOOR   Drives OUT, which is VBIAS, so that SENSE equals SP. It holds SP at the
                                                     floor and boosts its own tail there.
gavbias_detector   VDD VSS RFIN TWIN REP             QDET fed from RFIN and its twin on TWIN. It sinks k IDET at REP.
=================  ================================  =======================================================================

In the core, REP of the reference and of the detector and SP of the follower are the replica node. SINK of the reference is wired to OUT of the follower, and TAIL and FLOOR join the two cells. TWIN joins the reference and the detector.

The plan does not say in which cell every device sits. The output stage's 50 uA sink is an NMOS mirror in gavbias_reference, wired to OUT, because the reference makes every current of the block. The floor clamp, its bias replica and the boost sit in gavbias_follower beside the tail that they boost. The NMOS mirror that sinks k IDET sits in gavbias_detector with the PMOS output that feeds it. The twin node's RF ground sits in gavbias_detector.

2. gavbias_reference
====================

The core is guard_ring_reference, one npn13G2 unit centred among eight. The unit is diode-connected at node one, the eight at node eight, and the core resistor of 7.135 kohm runs from node top to node eight. Two PMOS sources of eleven 10/5 um fingers feed one and top from the gate line, 8.0 uA each at typ (section 6). The op-amp is mos_mirror_nmos_reference_pair with its gates on one and top and a PMOS load of two core fingers a side. Its tail copies the replica sink's input, so each load finger carries a core finger's current at every corner and the op-amp has no systematic offset.

The HBT model's temperature coefficient of nf bent the PTAT law by about 1 % at each end of the temperature range in the reference spike (gavbias design review, RF1). An NMOS follower on node one puts Vbe less its Vgs across seven 26 kohm rppd units, a current that falls with temperature, and a part finger of it, about 5 % of the branch, is injected into the one-unit diode. That raises the current ratio of the delta-Vbe more at -40 C than at 85 C and cancels the slope. Because the injection acts through the logarithm of the ratio, a 10 % error of it moves IQ / M by only about 0.25 % by hand.

The start-up branch senses a six-finger PMOS copy of the gate line against three weak 0.3/10 um NMOS sinks in series to VSS. While the core is dead the copy carries no current, the sinks pull the sense node to VSS whatever the core's nodes hold, and a PMOS kick drives an NMOS diode whose mirror pulls the gate line down. The mirror's source sits on the replica sink's input, which rises as the core runs. Once the copy outruns the sinks, the sense node rises to VDD and the kick stops. Running, the sinks take 0.19 to 1.28 uA over the corners at 1.08 and 1.32 V, at most 0.28 of the copy's current, in runs of the cell outside the project's runs. Their gates sit on the falling line's diode and not on the op-amp's load, because their gate leakage grows with VDD and would unbalance the op-amp.

The sourced outputs are further fingers of the core source's size on the gate line, six for TWIN (0.15 IQ / M, ID0) and fourteen for TAIL. REP is an NMOS cascode mirror of ratio 8 fed by two core fingers, through a PMOS shield gated from the follower's source, which holds the feed's drain near node one's voltage at every corner and supply. FLOOR is four fingers of the falling line, and SINK is a sixteen-finger NMOS mirror fed by one finger of it, so both fall with temperature.

The generator checks that every PMOS copy has the core source's finger, that REP over TWIN by finger count is (1 - g) k / g, and that the core resistor gives the sized IQ / M by nf VT ln 8 within 5 %, the bend correction left out.

3. gavbias_follower
===================

Each input reaches its side of the PMOS pair through a divider of 156 and 104 kohm, six and four units of 26 kohm, the longest rppd unit at 0.5 um, in one row. The hand sizing moved the dividers from the baseline's 240 and 160 kohm to halve their segments. A cmim of 0.3 pF across each upper resistor and 0.364 pF from each gate to VSS make a capacitive divider of the same ratio with the pair's own gate capacitance. Figures of earlier designs in this section and the next come from runs made while the cells were designed, outside the project's runs. The baseline's 31 fF across the upper resistor left the divider 0.8 dB low and 8 degrees ahead at 60 MHz against the kit's rppd model, and no single capacitor across the upper resistor reached 1 degree.

With the divider compensated, the pair's gate capacitance no longer sets the divider's pole, so the pair is 28/0.5 um a side in place of the baseline's 3.5/0.5 um. That halved the offset spread over the seeds and raised the transconductance 1.65 times, so the Miller capacitor is 4.95 pF in place of 3.9 pF. The pair drives two 8/4 um NMOS diodes, whose half-width copies pull the stage node down on the set-point side and, through a 1:1 PMOS mirror, up on the sense side. Two NMOS cascodes gated from FLOOR hold the copies at their diodes' drain voltage and keep the systematic offset within 1 mV at every corner.

The output stage is sixteen fingers of 10/0.25 um from VDD into OUT, in place of the baseline's ten fingers of 10/0.5 um, which could not reach 1 kohm at 1 MHz on the 50 uA sink. Compensation is one 0.8 kohm rppd unit and the Miller capacitor in series from the stage node to OUT.

The floor clamp is mos_mirror_nmos_clamp with its drain on VDD, its source on SP and its gate one Vgs above a floor reference of about 0.3 V, which FLOOR sets across 36.3 kohm of rppd through a replica pair. A second clamp of the same cell beside it carries part of the clamp current into a PMOS diode, mirrored sixteen times into the tail through a limiter of ten fingers biased from the replica's second side. The bench reads the boosted tail with SP 50 mV below the held floor.

The plan-size pair and output stage, mos_mirror_pmos_follower_pair and mos_mirror_pmos_follower_output, stay in the primitive library and are not used by the cell.

4. gavbias_detector
===================

CDET couples RFIN to the far end of Rb, with its bottom plate on RFIN. Rb and RSH of rppd_array_detector attenuate the input to 0.6 at the QDET base, and RSH returns to TWIN, which the 2 pF of cmim_array_cb holds at RF ground, 33 ohm at 2.4 GHz by hand. QDET and QDREF are the interleaved fingers of guard_ring_detector, QDREF diode-connected on TWIN.

QDET's collector is node A, the diode of a PMOS load of two 1.5/0.8 um fingers. The output of eight such fingers gives k = 4. A PMOS cascode of 2/0.5 um fingers stands over each, both on one gate that a PMOS diode sets one Vsg below VDD, so the load and the output see the same drain voltage whatever the sink does. The first design used mos_mirror_pmos_k4, whose output saw up to 0.45 V more drain voltage than its input and read up to 4.7 % high.

The output's 4 IDET enters an NMOS cascode mirror of 20/2 um a side. Its cascode gates sit on an NMOS diode fed half of IDET by one more load finger on node A, so they follow the NMOS threshold and the drive up to the floor. The output cascode is four fingers of 10/2 um against six on the input side, which lowers the output side's drain a little and offsets the cascodes' finite gain. The first design's 1:1 NMOS mirror, mos_mirror_nmos_k1, read 27 % high at REP.

The generator checks CDET, Rb and RSH against the sizes within 1 %, the QDET and QDREF fingers against the sizing, and the output and its cascode against k times the load by drawn width.

5. Benches
==========

Each bench is a plain ngspice deck run by ``signoff sim signoff/gavbias_core.toml BENCH --schematic``. ``make blocks`` runs every bench at the five corners and over 30 seeds at typ and writes the tables of section 6. The table below gives what each bench holds ideal and the time of one run at typ on one core, signoff sim pinned to one core with taskset, on commit e3a2d1d for the reference and startup benches and on commit 0f62724 for the others.

=========  ==========================================================================================  ==============
Bench      Ideal elements and conditions                                                               One run
=========  ==========================================================================================  ==============
reference  REP is held at 0.9 V, TWIN at 0.75 V, TAIL at VDD less 0.6 V, SINK at 0.75 V and FLOOR at     1.5 s
           0.5 V. Operating points only.
startup    REP is held at 0.8 VCC through 10 ohm, and TWIN, TAIL, SINK and FLOOR at 0.6, 0.55, 0.65     60.7 s
           and 0.45 VDD. Nine transients start from 0 V with no operating point, listed below.
follower   SP and SENSE are each fed through 8.25 kohm. An inverting plant of -0.3 behind a 1e6 s        10.2 s
           low-pass holds the DC point. OUT carries Cb, RFEED, CIN and 2 uA of base current.
           gavbias_reference biases the cell from its own supply, and its SINK loads OUT as in
           the core.
detector   ID0 of 4.38 uA times T over 300.15 K flows into TWIN, and REP is held at the corner's         35.1 s
           quiescent set point. RFIN has a 50 ohm source and a 50 ohm termination. Two transients of
           300 ns at 40 points per RF period run at -10 dBm and at full drive with REP on the floor.
=========  ==========================================================================================  ==============

The startup bench ramps both supplies from 0 V in nine cases. With ramps of 1 us the later supply starts 4 us after the first has ended, in both orders. With ramps of 10 us and 50 us the supplies rise together, or the later one starts 4 us after the first has ended, in both orders. In the drop-out case both rise in 1 us, and VDD falls to 0 V in 1 us after 30 us, stays there for 5 us and returns in 1 us. Each case reads the time from the start of the later ramp, or of VDD's return, to the last entry of all five outputs into 2 % of their currents at the operating point. The run lasts 30 us after the later ramp, and a case that ends outside the band reads the whole run, which fails its target. The 1 us cases and the drop-out must enter within 10 us, as the startup row asks of the core, and the slower cases within 10 us after their ramp has ended.

The quiescent set point of a corner is VDD less IQ RL, which the benches form as VDD less 0.2416 V times T over 300.15 K, because IQ RL is PTAT and the rppd corner cancels in it.

6. Results
==========

The tables below are generated by ``make blocks`` (``python3 -m gavbias.blocks``). Each target names the section of the datasheet "gavbias architecture" or the finding of "gavbias design review" that sets it. A hand value comes from the hand sizing at the same corner. A figure with no target is printed beside the plan's figure or its reason.

.. include:: blocks_tables.rst

7. Targets missed
=================

A missed target is printed and does not fail a test, because the core's rows decide. Each miss below is given with its worst figure from the tables of section 6 and its reason.

The follower's offset on the floor and just above it reaches -8.8 mV at fast_hot_low. On the floor the boost raises the tail up to five times, which lowers the PMOS mirror's diode voltage against the output stage's fixed gate voltage. Its sign lowers the averaged collector voltage, which raises the floored ratio slightly, and in a run of the cell's design outside the project's runs the offset stayed within 1 mV from SP of about 0.45 V up to the quiescent set point.

The follower's output resistance at 1 MHz is 1128 ohm at slow_hot. The reference's SINK falls with temperature, 41 uA at slow_hot, and the output resistance cannot fall below about 1 over gm2 at that current. A SINK that does not fall at the hot corners would meet the target.

The pole at node A is 57.3 MHz at fast_hot_low. The load finger that feeds the sink's cascode gate adds to node A's capacitance. A narrower finger leaves the cascode gate too slow to follow a step to the floor within 100 ns.

Four figures without a target in the plan are weak. The reference's own supply current is 24.7 uA at typ against the plan's 19 uA, because the op-amp's tail was doubled, in runs of the cell's design outside the project's runs, to start with VDD last within about 5 us, and the start-up sinks add about 0.5 uA. The held floor level spreads from 0.27 to 0.38 V over the corners, because FLOOR, a current of Vbe less a Vgs over rppd, moves with the MOS corner. At the hot corners, where the ratio row allows a floor of about 0.32 V at most, it holds 0.27 and 0.32 V with 30 uA of clamp current, and with less clamp current it sits higher, because the clamp has no gain. With the cells wired as the core it sits higher still at -5 dBm at fast_hot_low, and ratio_m5dbm fails there, in runs of the wired cells outside the project's runs. The unity gain of the follower follows its PTAT tail, 25 % below the hand sizing at slow_cold_low and 17 % above it at fast_hot_low. The offset spread over the seeds is 4.6 mV at the set point, 1.9 % of IQ RL at typ, from the pair, its loads and the dividers.

8. Device count
===============

By the device table of section 6, the three cells hold 180 MOS instances, 106 of them dummies, 17 npn13G2, 56 rppd segments and 20 cmim units, about 1.5 ms a time point by the timing decks' figures, against 48 to 60 MOS in the plan's estimate. Every single-form device pays a one-finger dummy at each end of its row, and no primitive form holds several devices on one gate in one row with one pair of dummies. A version of the reference with 67 MOS instances was studied in runs outside the project's runs. It sensed an NMOS copy of the core current and made SINK from a follower over rppd, which departs from the plan, and it was not taken.
