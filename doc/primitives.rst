==========================
gavbias primitive library
==========================

1. Design
=========

The primitives are the only building blocks of gavbias_core. Each is a cell module of the generator with a parameter dataclass, drawn under ``klayout -zz`` from the kit's SG13_dev PCells, and written as its own SPICE, GDS and LEF in build/CELL/. The instances below are built by ``make`` from gavbias/cells/instances.toml.

The table lists the cells built so far, with the sizes in their LEF views. The signoff run ``signoff run signoff/primitives.toml`` on the commit that added the pair, single and centred forms gave the same areas.

===============================  ==========  ===================================================  ===================
Cell                             Primitive   Contents                                             Size
===============================  ==========  ===================================================  ===================
npn_array_driver                 npn_array   8 fingers of Nx 4, 2.5 ohm ballast per finger        101.26 by 44.45 um
npn_array_detector               npn_array   QDET and QDREF, 4 fingers of Nx 1 each, interleaved  56.86 by 27.65 um
npn_array_reference              npn_array   reference core, one Nx 1 unit centred among eight    REFERENCE_SIZE
guard_ring_driver                guard_ring  npn_array_driver inside its guard ring               108.9 by 52.09 um
guard_ring_detector              guard_ring  npn_array_detector inside its guard ring             64.5 by 35.29 um
guard_ring_reference             guard_ring  npn_array_reference inside its guard ring            RING_SIZE
mos_mirror_pmos_k4               mos_mirror  PMOS 1:4, detector load and inverting stage output   31.86 by 7.06 um
mos_mirror_nmos_k1               mos_mirror  NMOS 1:1, two units a side                           26.62 by 6.5 um
mos_mirror_pmos_k1               mos_mirror  PMOS 1:1, two units a side                           27.8 by 7.06 um
mos_mirror_pmos_follower_pair    mos_mirror  follower input pair, PMOS 3.5/0.5 um a side          16.52 by 8.42 um
mos_mirror_pmos_follower_output  mos_mirror  follower output stage, PMOS 100/0.5 um               17.9 by 15.06 um
mos_mirror_nmos_clamp            mos_mirror  set-point floor clamp, NMOS 40/0.5 um                14.96 by 9.5 um
mos_mirror_nmos_reference_pair   mos_mirror  reference op-amp input pair, NMOS 8/4 um a side      36.34 by 8.5 um
cmim_array_cin                   cmim_array  CIN, 6 pF, 2 by 2 units of 31.57 um                  64.94 by 64.94 um
cmim_array_cout                  cmim_array  COUT, 10 pF, 3 by 2 units of 33.28 um                102.24 by 68.36 um
cmim_array_cb                    cmim_array  Cb, 2 pF, 2 by 2 units of 18.2 um                    38.2 by 38.2 um
cmim_array_cdet                  cmim_array  CDET, 0.5 pF, 2 by 2 units of 9.08 um                19.96 by 19.96 um
cmim_array_cs                    cmim_array  CS, 0.2 pF, 2 by 1 units of 8.11 um in a dummy ring  39.04 by 29.13 um
rppd_array_load                  rppd_array  RL, RREP and RS, one matched set of 660 ohm units    110.66 by 32.89 um
rppd_array_detector              rppd_array  Rb and RSH, 667 ohm and 1 kohm of 333.5 ohm units    23.66 by 17.175 um
rppd_array_feed                  rppd_array  RFEED, 500 ohm                                       11.66 by 13.255 um
rppd_array_termination           rppd_array  input termination, four 200 ohm units in parallel    20.66 by 14.95 um
===============================  ==========  ===================================================  ===================

The cells that serve only the core's three cells, gavbias_reference, gavbias_follower and gavbias_detector, are listed in section 8.

2. npn_array
============

The fingers stand in one row. A Metal1 collector bus runs above them and a Metal1 base bus below. Under each finger its own ballast strips stand side by side, turned a quarter so that their terminals run down the strip, and centred on the finger's emitter. A contacted ptap ring closes around the whole array and is its only substrate tie. It is not a guard ring.

The ballast is given as a resistance per finger, a number of rppd strips in parallel and their width. The generator sets the strip length from the kit PCell's own law, 260 ohm per square plus 35 ohm um at each end, and refuses a length under the kit's 0.5 um. It also refuses a strip too long for the finger's strips to stand side by side under it. By the generator's spacing rule that is 1.24 um for four strips under Nx 4 and 4.88 um for one under Nx 1. The driver's 2.5 ohm per finger is drawn as four strips of 20 um by 0.5 um, 10 ohm each. The plan's baseline gives it as two 40 um strips (gavbias architecture, section 4.5). Four strips of half the width keep the resistance and the rppd area, and unlike a 40 um strip they fit under one finger.

Every ballast terminal lies under a strap of Metal2 and Metal3 along its whole length, with Metal1 under the strap and a row of Via1 cuts along each terminal. The strips of a finger alternate in direction, so that facing terminals share one net and one strap. The driver's finger thus has five straps, E, emitter, E, emitter, E. The emitter's Metal2 drops straight down from the emitter strip to a spine of Metal2 and Metal3 above the strips, and the emitter straps run up into the spine as the teeth of a comb. The E straps stop short of the spine and carry Via2 and Via3 along their whole length up to one Metal4 plate over all the strips, which is the E pin. The outer E straps of neighbouring fingers reach towards each other up to the wire space. On each emitter strip the four emitter pads of the PCell are joined on Metal1, with Via1 cuts in the gaps between them.

Magic's extraction attaches each rppd terminal at one node in the middle of the terminal, so any length of strap between the feed and that middle counts in full. One extraction with wire resistance of a single 40 um rppd with a 0.3 um Metal2 strap, made outside the project's runs, gave 6.1 ohm from a feed at one end of the terminal and 0.6 ohm from a feed at its middle. Each strap is therefore fed along its whole length, or from the spine over half a terminal, and each finger's ballast lies under its own emitter instead of under a group of fingers.

The wiring is sized for the largest DC current of a finger, the parameter finger_current, at the average DC current densities of the kit's technology LEF, 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal4 and 0.4 mA for each Via1 to Via3 cut. The generator refuses a finger current that the collector stub, the emitter drop, a strap, a row of cuts, a collector bus or the plate cannot carry, and widens a collector bus and the plate as the current asks. The driver is sized for 1 mA a finger, because the hand sizing puts it at 6.9 mA at fast_cold and -5 dBm, and its collector bus is therefore 8 um of Metal1. The detector is sized for 50 uA a finger. By the law of gavbias architecture, section 4.3, IDET at fast_cold's ratio of 5.4 is about 8.3 times ID0, or about 8 uA a finger.

Before any file is written, a check on the drawn plan finds, for every ballast terminal, one Metal2 strap that covers its whole length, as many Via1 cuts along the terminal as it holds, and Via2 cuts on the strap. A strap one via pitch short, a missing strap, one missing cut or a strap with no Via2 fails the check.

The array also has a two-device form, in which two transistors share one row with their fingers in the order ABBA, repeated. Both devices then have one centroid, and each needs an even number of fingers. npn_array_detector holds the detector QDET as device A and its twin QDREF as device B, four single-emitter fingers each, with one 4 um strip of 50 ohm under each finger. The kit's npn13G2 mismatch varies the area of every instance, so four interleaved instances a side halve the spread of IDET over ID0 against a single pair. The second device's collector bus runs on Metal2 and its base bus on Metal3, each between the fingers and the first device's Metal1 bus. Its base stubs reach Metal3 through a via pad beside the emitter drop. Both devices share the emitter plate.

The cell has the ports below. The two-device form has the ports C1, B1, C2 and B2 in place of C and B.

=====  ======  ================================================
Port   Metal   Function
=====  ======  ================================================
C      Metal1  collectors of all fingers
B      Metal1  bases of all fingers
C1     Metal1  collectors of device A
B1     Metal1  bases of device A
C2     Metal2  collectors of device B
B2     Metal3  bases of device B
E      Metal4  plate over the far ends of the emitter ballasts
VSS    Metal1  ptap ring, substrate of every device
=====  ======  ================================================

2.1 Reference core
------------------

The centred form holds the reference's delta-Vbe core. Nine npn13G2 units of equal Nx stand in a 3 by 3 square. The middle unit is the first device and the eight around it the second, so both devices share one centroid in x and in y, and the area ratio is 8. The field draws a bandgap core without emitter ballast, and so does this form: each emitter goes straight to the shared E net. npn_array_reference has units of Nx 1 and is sized for 20 uA a unit. The middle unit carries a whole branch of the core. The plan's 16 uA for the core at typ (gavbias architecture, section 5.4) is 8 uA a branch, and at fast_hot_low, where the PTAT branches are 1.326 times their typical value, about 10.6 uA.

The units abut along x at the row form's pitch, and the rows stand 4.2 um further apart than the outline's height. Above each row lie its collector bands and below it its base bands, all on Metal2 and those of the second device nearest to the row. The second device's collector bands reach a link on the left of the square and its base bands a link on the right. The middle unit's Metal1 stubs pass under the second device's bands of the middle row to short bands of their own, which carry the C1 and B1 pins and have free Metal3 above them. Each emitter rises through Via2 to a Metal3 band over its row, and a Metal3 link on the right joins the three bands as the E pin. A ptap ring closes around the square. The form has no dummy units.

The cell has the ports below.

=====  ======  ===================================================
Port   Metal   Function
=====  ======  ===================================================
C1     Metal2  collector of the middle unit
B1     Metal2  base of the middle unit
C2     Metal2  collectors of the eight units, on the left link
B2     Metal2  bases of the eight units, on the right link
E      Metal3  emitters of all nine units, on the right link
VSS    Metal1  ptap ring, substrate of every unit
=====  ======  ===================================================

npn_array_reference is 26.96 by 35.39 um (954 um2) and guard_ring_reference 34.6 by 43.03 um (1489 um2). The bench benches/refcore.sp forces 8 uA into each device, diode-connected, and prints the difference of the two Vbe. On the extracted core it agrees with nf VT ln 8 (nf of 1.018) within 0.9 % at typ, as the table below shows. The figures come from ``signoff sim signoff/primitives.toml refcore`` at each corner on the commit that added the form. No row of the specification uses this bench, so ``signoff run`` does not run it.

===============  ==========  ==========  ==========
Corner           dvbe_mv     nf VT ln 8  Difference
===============  ==========  ==========  ==========
typ              55.24 mV    54.75 mV    +0.9 %
slow_hot         66.58 mV    65.33 mV    +1.9 %
fast_cold        42.42 mV    42.53 mV    -0.3 %
slow_cold_low    42.54 mV    42.53 mV    0.0 %
fast_hot_low     66.47 mV    65.33 mV    +1.7 %
===============  ==========  ==========  ==========

The hand column keeps nf at its value at 27 C. By hand, the model's temperature coefficient of nf, 1.5e-4/K, accounts for about 0.9 % of the difference at 85 C. tests/test_npn_core.py compares the extracted figure at typ with the hand value within 2 %, which still refuses a core of ratio 4 or 16 and one with its devices exchanged. Magic extracts no resistance in wires that end on an npn13G2, so this cell's extraction with wire resistance carries capacitance alone. At these currents the missing drop is well under 0.1 mV.

3. guard_ring
=============

A guard ring cell holds one array at its centre. Around the array lies a contacted ptap ring, then a closed NWell ring with a contacted ntap ring in its middle. A Metal1 strap joins the inner ptap ring to the array's own VSS ring. The cell adds the port VDD on the ntap ring to the ports of the array, and its VSS pin is the outer ptap ring.

A guard ring without an array inside has no device to compare in LVS, which signoff refuses. Each guard ring instance therefore holds the array that it is sized for, and make draws the array first and merges its GDS into the ring.

4. mos_mirror
=============

A MOS cell is built from equal units, each one kit PCell of sg13_lv_nmos or sg13_lv_pmos with the same finger width, length and finger count. It has three forms, named by the form key of its row in the instance table. The units of every form stand in one row with a dummy at each end, and nothing else.

========  ==================================================  ==========================================
Form      Devices                                             Used for
========  ==================================================  ==========================================
mirror    an input side of diode-connected units and an       current mirrors of the reference, the
          output side of k times as many                      inverting stage and the follower
pair      two equal devices with separate gates and drains    input pairs of the follower and of the
          and one common source                               reference's op-amp
single    one device of many fingers, with its own gate,      the follower's output stage and the
          drain, source and body                              floor clamp
========  ==================================================  ==========================================

In the mirror and the pair the units of both devices stand in a mirror-symmetric order, so both share one centroid. The k = 4 mirror is ordered OUT OUT IN OUT OUT, the 1:1 mirrors IN OUT OUT IN and the pairs A B B A. A pair needs an even number of units a side. The single form is one PCell of up to 16 fingers, and its two dummies have one finger each.

The fingers of each unit are joined by a contacted poly bar above the Activ, strapped on Metal1. A stack of Metal3 buses, one for each net that the units reach, lies over the row. Each drain and source column rises through a Via1 column to a Metal2 strap that crosses the whole stack, and each gate strap is carried into a gap beside its unit, where a Metal2 strap crosses the stack as well. A unit takes the gap towards the row's centre where the unit across it has the same gate, and shares one strap there, and otherwise the gap away from the centre. The gate drops then lie mirror-symmetric, and in a pair no gate drop stands beside the other device's drain. Terminals of different nets thus differ only in the Via2 that lands on their own bus. In mos_mirror_pmos_follower_pair, extracted by ``signoff extract`` on the commit that moved the gate drops towards the centre, each drain couples 1.93 fF to its own gate and 0.10 and 0.17 fF to the other gate. With the gate drops taken always to the left in the left half and to the right in the right half, the second figures were 0.72 and 0.14 fF. Every dummy has gate, source and drain on the body, so LVS drops it. Sources on the body, those of a mirror, and the dummies fall on Metal1 to a rail strip under the row. A PMOS cell sits in one NWell with an ntap ring, and an NMOS cell has a ptap ring, which is its substrate contact.

Until this change a full row of dummies also lay above and below the active row, 16 dummies for the 5 units of the k = 4 mirror and 14 for the 4 units of each 1:1 mirror. Every device in a netlist is evaluated at every time point of a transient, so the core's cost would have carried them all (the datasheet "gavbias design review", WR1). A dummy at each row end still gives every active unit a neighbour on both sides.

The ports of each form are given below. The body net of a mirror and a pair is the rail, VDD for PMOS and VSS for NMOS. The single form brings it out as B, which the core ties to VDD for PMOS and to VSS for NMOS, because only VSS may tap the substrate.

======  ==========  ======  ===============================================================
Form    Port        Metal   Function
======  ==========  ======  ===============================================================
mirror  IN          Metal3  input drain and every active gate
mirror  OUT         Metal3  output drain
pair    D1, D2      Metal3  drains of devices A and B
pair    G1, G2      Metal3  gates of devices A and B
pair    S           Metal3  common source
single  D, G, S     Metal3  drain, gate and source
single  B           Metal1  body, on the ntap or ptap ring, with the dummies
all     VDD or VSS  Metal1  body of a PMOS or NMOS mirror or pair, on its ring, with the
                            dummies and a mirror's sources
======  ==========  ======  ===============================================================

The instances take their sizes as below. The three mirrors keep units of two 2 um fingers at 1 um length. In the mirror bench of section 7.2, at 9 uA, the PMOS unit has a source-gate voltage of 0.51 to 0.63 V over the five corners, which leaves the detector about 0.45 V of collector headroom at 1.08 V. The follower's input pair is 3.5/0.5 um a side and its output stage ten fingers of 10/0.5 um, as in the follower spike (gavbias architecture, section 4.1). The input pair stays small, because its gates load the divider. Neither the plan nor the hand sizing sizes the floor clamp or the reference's op-amp pair, so both were chosen here. The clamp is eight fingers of 5/0.5 um, about 40 um of width for the current of the cold corners at full drive, which the architecture puts at 18 to 23 times what a whole boost needs. The op-amp pair is 8/4 um a side, 32 um2 of gate, because its offset goes straight into the core's delta-Vbe of about 54 mV. By hand, with the kit's mismatch of 3.9 mV um for the NMOS threshold, that is about 1.0 mV of offset for one sigma, or 1.8 % of the reference current.

===============================  ======  =======================  =======================  =====  =======
Cell                             Form    Devices                  Unit                     Units  Dummies
===============================  ======  =======================  =======================  =====  =======
mos_mirror_pmos_k4               mirror  PMOS 1:4                 2 fingers of 2/1 um      5      2
mos_mirror_nmos_k1               mirror  NMOS 1:1                 2 fingers of 2/1 um      4      2
mos_mirror_pmos_k1               mirror  PMOS 1:1                 2 fingers of 2/1 um      4      2
mos_mirror_pmos_follower_pair    pair    PMOS, 3.5/0.5 um a side  1 finger of 1.75/0.5 um  4      2
mos_mirror_nmos_reference_pair   pair    NMOS, 8/4 um a side      1 finger of 4/4 um       4      2
mos_mirror_pmos_follower_output  single  PMOS, 100/0.5 um         10 fingers of 10/0.5 um  1      2
mos_mirror_nmos_clamp            single  NMOS, 40/0.5 um          8 fingers of 5/0.5 um    1      2
===============================  ======  =======================  =======================  =====  =======

The drawing refuses fingers narrower than 0.3 um, where the PCell changes its contact columns, and a width or length off the 5 nm grid.

5. cmim_array
=============

A capacitor array is a grid of equal cap_cmim units of the kit's cmim PCell. One TopMetal1 plate over all units joins the top plates into PLUS, and one Metal5 plate under them joins the bottom plates into MINUS. The units keep the 0.6 um MIM spacing, so the joining plates add little capacitance of their own. The stated capacitance of each instance must agree within 1 % with the drawn value from the kit's model, 1.5 fF/um2 and 0.04 fF/um of perimeter.

An optional ring of dummy units surrounds the grid, both plates of each on VSS, so that every active unit has the same neighbours. The ring widens the gap between units to 1.8 um, for the Metal5 space between the MINUS plate and the VSS ring. PLUS and MINUS then lie inside the VSS rings, so the level above reaches them from TopMetal2 and Metal4. Of the instances, CS carries the ring.

The kit's PCell fits its top plate to the Vmim cuts, so a unit side under 2.4 um gives a TopMetal1 plate narrower than the rule's 1.64 um. The drawing refuses such a side wherever the plate stands alone, in a single row or column and in the dummy ring.

The cell has the ports below.

=====  =========  ==========================================
Port   Metal      Function
=====  =========  ==========================================
PLUS   TopMetal1  top plates
MINUS  Metal5     bottom plates
VSS    Metal5     dummy ring, where drawn
=====  =========  ==========================================

6. rppd_array
=============

A resistor array builds one or more resistors from equal rppd units of one width and length. Each resistor is a chain of stages, and each stage holds one unit or several in parallel. The set of the bias loop uses 660 ohm units of 2 um width. RL is one stage of four units in parallel, 165 ohm. RREP is twelve single units and a stage of two, 12.5 units or 8.25 kohm, and RS is twelve single units and a stage of four, 12.25 units or 8.085 kohm. RREP is then 50 times RL and RS 49 times RL by the unit count alone. At 5.2 mA each RL unit carries 1.3 mA, against the kit's limit of 2.4 mA for a 2 um strip.

The units stand in one row with their bodies vertical, in a mirror-symmetric order, so every resistor's centroid is the row's centre. One dummy unit at each end has both terminals on VSS. Each resistor has one Metal2 track above the row and one below. Metal1 stubs join each terminal to its own resistor's track, and the stages of a resistor take its units from left to right, so the joints alternate between the two tracks and never overlap. A ptap ring on VSS ties the rppd bodies to the substrate.

The cell has the ports below.

=======  ======  =================================================
Port     Metal   Function
=======  ======  =================================================
NAME_A   Metal2  first end of resistor NAME, such as RL_A
NAME_B   Metal2  last end of resistor NAME
VSS      Metal1  ptap ring, dummies and rppd bodies
=======  ======  =================================================

LVS merges series and parallel resistors before it compares them, so it would not see a stage drawn in the wrong group. The hand calculation of each resistor in the tests reads the drawn units and the stages.

7. Characterisation
===================

Each characterisation row of the specification is measured by its own bench on the extracted cells, at the five corners of the specification. The table names the benches.

==================  ==================  ========================  ==============================================
Row                 Bench               Cell                      Measurement
==================  ==================  ========================  ==============================================
npn_re_eff          benches/npn.sp      npn_array_driver          Vbe at 1.0 and 2.0 mA collector current
mirror_ratio_err    benches/mirror.sp   mos_mirror_pmos_k4        9 uA into IN, OUT held at the voltage of IN
rppd_match_err      benches/rppd.sp     rppd_array_load           RL at 1.46 mA, RREP and RS at 29.2 uA
cmim_cin            benches/cmim.sp     cmim_array_cin            admittance at 2.4 GHz, MINUS on ground
none, printed only  benches/refcore.sp  npn_array_reference       8 uA into each diode-connected device
==================  ==================  ========================  ==============================================

Each bench was also run on an ideal stand-in with a known answer (a 2 ohm emitter resistance, a 1:4.1 mirror, RREP 1.2 % high, and 6 pF with 0.1 ohm in series), and read back that answer. These runs are part of the tests.

7.1 Emitter resistance of the driver array
------------------------------------------

The npn_re_eff row of the specification is measured by benches/npn.sp on the extracted driver array. The collector is held at the corner's supply, the base is swept, and the base voltage is read where the collector current crosses 1.0 and 2.0 mA. The figure is the difference less nf VT ln 2, with nf of 1.018 and VT at the run temperature, over 1 mA.

Every cell is extracted with wire resistance (parasitics "rc"). In the signoff run of ``make test`` on commit d5daca3, Magic's resistance extraction ran on all 67 cells, so none is left at "c". The table gives npn_re_eff before and after the ballast was turned and strapped, each with and without wire resistance. The specification's limit is 2.5 ohm or less at every corner.

===============  ==============  ==============  ==============  ==============
Corner           Before, "c"     Before, "rc"    After, "c"      After, "rc"
===============  ==============  ==============  ==============  ==============
typ              1.151 ohm       2.689 ohm       1.151 ohm       1.275 ohm
slow_hot         1.686 ohm       3.229 ohm       1.686 ohm       1.811 ohm
fast_cold        0.660 ohm       2.193 ohm       0.660 ohm       0.783 ohm
slow_cold_low    1.353 ohm       2.889 ohm       1.353 ohm       1.476 ohm
fast_hot_low     1.165 ohm       2.705 ohm       1.165 ohm       1.290 ohm
===============  ==============  ==============  ==============  ==============

The columns come from these runs. Before the repair, ``signoff run signoff/primitives.toml`` on commit 9ca24c8 gave the "c" figures, and the same run with parasitics set to "rc" gave the others. After it, ``signoff run signoff/primitives.toml`` on the commit that turned the ballast gave the "rc" figures, and ``signoff sim`` of the npn bench with a copy of that configuration set to "c" gave the "c" figures.

Wire resistance added 1.54 ohm to the array before the repair and adds 0.123 to 0.125 ohm after it, so slow_hot now keeps 0.69 ohm below the limit. The figures without wire resistance are unchanged, because the drawn ballast is still 2.5 ohm a finger. Times the 8 fingers the added 0.124 ohm at typ is 0.99 ohm a finger, which the hand sizing takes as the drawn emitter wiring (the datasheet "gavbias_core hand sizing", section 2).

The extracted figure at typ is compared in tests/test_npn_extracted.py with a hand calculation, re of 7.13 ohm, the 2.5 ohm ballast and the straps over the 8 fingers. The straps by hand come to 0.516 ohm a finger, from the Via1 cuts on the emitter strip, the Metal2 drop to the spine, the comb down to the middle of each terminal, and the cuts of each strap weighted by its share of the finger current. The hand figure is 1.268 ohm against 1.275 ohm extracted, within the test's 10 %. A ballast counted twice, or the ballast and the straps halved, land more than 10 % away, so the test catches either. The straps by hand are about half of the 0.99 ohm that the extraction adds. The extraction attaches each device at single nodes. Joining the emitter pads on Metal1 lowered its figure by about 0.8 ohm a finger in one extraction made outside the project's runs, which suggests that the extraction does not spread the emitter current over the four emitters as the hand calculation does.

In the "rc" runs before and after the repair named above, the drawn driver array grew from 101.26 by 36.73 um (3719 um2) to 101.26 by 44.45 um (4501 um2). Six of the 7.72 um are the collector bus, widened from 2 um to the 8 um that 8 mA needs on Metal1. The detector pair grew from 1461 um2 to 1572 um2, mostly for the spine.

The detector pair is not characterised by a row of its own. Its matching is judged in the core, by the Monte Carlo rows of gavbias_core.

7.2 Mirror, resistor set and CIN
--------------------------------

The table gives the figures of the signoff run ``signoff run signoff/primitives.toml`` and of ``signoff sim`` on the same extracted cells, with wire resistance. The mirror's columns come from the commit that added the pair, single and centred forms, which redrew the mirror with a dummy at each row end, and the other columns from the commit that turned the driver's ballast. The runs on both commits gave the same figures for the resistor set and CIN. The specification's limits are -3 to 3 % for the mirror, -1 to 1 % for the resistor set, and 5.28 to 6.72 pF for CIN.

===============  =================  ============  ===============  ==========  ============
Corner           mirror_ratio_err   PMOS Vsg      rppd_match_err   RL          cmim_cin
===============  =================  ============  ===============  ==========  ============
typ              0.0086 %           0.574 V       -0.097 %         164.91 ohm  6.018 pF
slow_hot         0.0079 %           0.609 V       -0.088 %         181.94 ohm  6.617 pF
fast_cold        0.0098 %           0.530 V       -0.108 %         148.51 ohm  5.418 pF
slow_cold_low    0.0101 %           0.628 V       -0.090 %         179.29 ohm  6.614 pF
fast_hot_low     0.0072 %           0.505 V       -0.107 %         150.51 ohm  5.421 pF
===============  =================  ============  ===============  ==========  ============

With equal drain voltages and equal units, the mirror's ratio is set by the unit count alone, and the bench reads 4 within 0.01 %. The design's own check of the k = 4 mirror at 4.4 uA in and 17.5 uA out, at the drain voltages of the inverting stage, belongs to the core and is not run here.

The resistor set's error stays near zero, because every resistor is built from the same unit. RL by hand is 660.3 ohm over 4, or 165.1 ohm, from 260 ohm per square and 35 ohm um at each end. Without wire resistance the bench read 164.14 ohm at typ, 0.6 % lower, because the kit's model widens the body by 12 nm in all, which the hand law leaves out. Wire resistance adds 0.77 ohm to RL at typ and moves RREP over 50 RL from -0.0003 % to -0.097 %.

The CIN array draws 6.000 pF by the model's area and perimeter law. The bench reads 6.018 pF at typ, so the wiring adds about 17 fF. At the cmim corners of 0.9 and 1.1 times the figure is 5.418 to 6.617 pF, which leaves 0.14 pF below and 0.10 pF above the limits.

8. Cells of the core's cells
============================

The three cells of the core's bias circuit (the datasheet "gavbias_core cells") use the cells below besides those of section 1, and the detector uses cmim_array_cb, 2 pF, for the twin node's RF ground. Every one is drawn, signed off and extracted with wire resistance like the others. A single-form cell is one device of many fingers with a one-finger dummy at each end. The table lists them with the sizes in their committed LEF views, on the commit that added them.

=======================================  =========  =========================================================================================  ==================
Cell                                     Used in    Contents                                                                                   Size
=======================================  =========  =========================================================================================  ==================
mos_mirror_pmos_reference_core           reference  PMOS, 11 x 10/5 um                                                                         77.28 by 15.06 um
mos_mirror_pmos_reference_twin           reference  PMOS, 6 x 10/5 um                                                                          50.38 by 15.06 um
mos_mirror_pmos_reference_tail           reference  PMOS, 14 x 10/5 um                                                                         93.42 by 15.06 um
mos_mirror_pmos_reference_feed           reference  PMOS, 2 x 10/5 um                                                                          28.86 by 15.06 um
mos_mirror_pmos_reference_unit           reference  PMOS, 1 x 10/5 um                                                                          23.48 by 15.06 um
mos_mirror_pmos_reference_floor          reference  PMOS, 4 x 10/5 um                                                                          39.62 by 15.06 um
mos_mirror_pmos_reference_correction     reference  PMOS, 1 x 4/5 um                                                                           23.48 by 9.06 um
mos_mirror_pmos_reference_kick           reference  PMOS, 2 x 10/0.5 um                                                                        10.86 by 15.06 um
mos_mirror_pmos_reference_shield         reference  PMOS, 8 x 10/0.5 um                                                                        16.14 by 15.06 um
mos_mirror_nmos_reference_input          reference  NMOS, 2 x 4/10 um                                                                          47.68 by 8.5 um
mos_mirror_nmos_reference_tail           reference  NMOS, 4 x 4/10 um                                                                          68.44 by 8.5 um
mos_mirror_nmos_reference_output         reference  NMOS, 16 x 4/10 um                                                                         193 by 8.5 um
mos_mirror_nmos_reference_sink_input     reference  NMOS, 1 x 2/1 um                                                                           10.3 by 6.5 um
mos_mirror_nmos_reference_sink_output    reference  NMOS, 16 x 3.7/1 um                                                                        31 by 8.2 um
mos_mirror_nmos_reference_weak           reference  NMOS, 1 x 0.3/10 um                                                                        37.3 by 5.86 um
rppd_array_reference_core                reference  RC 7.135 kohm, 1.5 um wide                                                                 10.16 by 50.575 um
rppd_array_reference_flat                reference  RF 182 kohm, 0.5 um wide                                                                   16.16 by 59.41 um
rppd_array_follower_divider              follower   SETTOP 156 kohm, SETBOTTOM 104 kohm, SENSETOP 156 kohm, SENSEBOTTOM 104 kohm, 0.5 um wide  35.66 by 75.01 um
rppd_array_follower_zero                 follower   ZERO 0.8 kohm, 0.5 um wide                                                                 7.16 by 10.95 um
rppd_array_follower_floor                follower   FLOOR 36.3 kohm, 0.5 um wide                                                               8.66 by 44.315 um
cmim_array_follower_divider              follower   0.3 pF, 2 by 1 units of 9.95 um                                                            21.7 by 11.15 um
cmim_array_follower_gate                 follower   0.364 pF, 2 by 1 units of 10.96 um                                                         23.72 by 12.16 um
cmim_array_follower_miller               follower   4.95 pF, 2 by 2 units of 28.67 um                                                          59.14 by 59.14 um
mos_mirror_pmos_follower_input           follower   PMOS pair, 2 units of 4 x 3.5/0.5 um a side                                                32.36 by 8.59 um
mos_mirror_nmos_follower_load            follower   NMOS pair, 2 units of 1 x 4/4 um a side                                                    36.34 by 8.5 um
mos_mirror_nmos_follower_copy            follower   NMOS pair, 2 units of 1 x 2/4 um a side                                                    36.34 by 7.86 um
mos_mirror_pmos_follower_k1              follower   PMOS 1:1, 2 units of 1 x 6.4/1 um a side                                                   19.52 by 11.46 um
mos_mirror_nmos_follower_cascode         follower   NMOS, 1 x 2/0.5 um                                                                         8.8 by 6.5 um
mos_mirror_pmos_follower_drive           follower   PMOS, 16 x 10/0.25 um                                                                      18.68 by 15.06 um
mos_mirror_nmos_follower_replica         follower   NMOS pair, 2 units of 1 x 5/0.5 um a side                                                  15.34 by 9.5 um
mos_mirror_pmos_follower_boost_in        follower   PMOS, 1 x 3.5/0.5 um                                                                       9.98 by 8.56 um
mos_mirror_pmos_follower_boost           follower   PMOS, 16 x 5/0.5 um                                                                        23.18 by 10.06 um
mos_mirror_pmos_follower_limit_ref       follower   PMOS, 1 x 2/1 um                                                                           11.48 by 7.06 um
mos_mirror_pmos_follower_limit           follower   PMOS, 10 x 2/1 um                                                                          23.9 by 7.06 um
mos_mirror_pmos_detector_load            detector   PMOS, 2 x 1.5/0.8 um                                                                       12.06 by 6.59 um
mos_mirror_pmos_detector_output          detector   PMOS, 8 x 1.5/0.8 um                                                                       19.14 by 6.59 um
mos_mirror_pmos_detector_cascode_load    detector   PMOS, 2 x 2/0.5 um                                                                         10.86 by 7.06 um
mos_mirror_pmos_detector_cascode_output  detector   PMOS, 8 x 2/0.5 um                                                                         16.14 by 7.06 um
mos_mirror_pmos_detector_bias            detector   PMOS, 1 x 0.5/4 um                                                                         20.48 by 6.42 um
mos_mirror_nmos_detector_bias            detector   NMOS, 1 x 2.5/2 um                                                                         13.3 by 7 um
mos_mirror_nmos_detector_pair            detector   NMOS pair, 2 units of 4 x 2.5/2 um a side                                                  67.18 by 7.86 um
mos_mirror_nmos_detector_cascode_input   detector   NMOS, 6 x 10/2 um                                                                          25.2 by 14.5 um
mos_mirror_nmos_detector_cascode_output  detector   NMOS, 4 x 10/2 um                                                                          20.44 by 14.5 um
mos_mirror_nmos_detector_cascode_bias    detector   NMOS, 1 x 1.5/4 um                                                                         19.3 by 6.03 um
mos_mirror_pmos_detector_copy            detector   PMOS, 1 x 1.5/0.8 um                                                                       10.88 by 6.59 um
=======================================  =========  =========================================================================================  ==================
