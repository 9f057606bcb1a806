==========================
gavbias primitive library
==========================

1. Design
=========

The primitives are the only building blocks of gavbias_core. Each is a cell module of the generator with a parameter dataclass, drawn under ``klayout -zz`` from the kit's SG13_dev PCells, and written as its own SPICE, GDS and LEF in build/CELL/. The instances below are built by ``make`` from gavbias/cells/instances.toml.

The table lists the cells built so far, with the sizes that the signoff run ``signoff run signoff/primitives.toml`` reported.

=====================  ==========  ======================================================  ===================
Cell                   Primitive   Contents                                                Size
=====================  ==========  ======================================================  ===================
npn_array_driver       npn_array   8 fingers of Nx 4, 2.5 ohm ballast per finger           101.26 by 36.73 um
npn_array_detector     npn_array   QDET and QDREF, 4 fingers of Nx 1 each, interleaved     56.86 by 25.69 um
guard_ring_driver      guard_ring  npn_array_driver inside its guard ring                  108.9 by 44.37 um
guard_ring_detector    guard_ring  npn_array_detector inside its guard ring                64.5 by 33.33 um
=====================  ==========  ======================================================  ===================

2. npn_array
============

The fingers stand in one row. A Metal1 collector bus runs above them and a Metal1 base bus below. Each finger's emitter strip drops on Metal2 to its own rppd ballast. The ballasts lie in stacked columns under groups of fingers, and Metal2 columns from their far ends join the emitter bus at the bottom. A contacted ptap ring closes around the whole array and is its only substrate tie. It is not a guard ring.

The ballast is given as a resistance per finger, a number of rppd strips in parallel and their width. The generator sets the strip length from the kit PCell's own law, 260 ohm per square plus 35 ohm um at each end, and refuses a length under the kit's 0.5 um. A 40 um strip is at least 5 ohm long, so the driver's 2.5 ohm per finger is drawn as two such strips in parallel. The two strips of a finger lie one above the other in the stack, and each has its own Metal2 column from the emitter.

The array also has a two-device form, in which two transistors share one row with their fingers in the order ABBA, repeated. Both devices then have one centroid, and each needs an even number of fingers. npn_array_detector holds the detector QDET as device A and its twin QDREF as device B, four single-emitter fingers each. The kit's npn13G2 mismatch varies the area of every instance, so four interleaved instances a side halve the spread of IDET over ID0 against a single pair. The second device's collector bus runs on Metal2 and its base bus on Metal3, each between the fingers and the first device's Metal1 bus. Its base stubs reach Metal3 through a via pad beside the emitter column. Both devices share the emitter bus.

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
E      Metal2  far ends of the emitter ballasts
VSS    Metal1  ptap ring, substrate of every device
=====  ======  ================================================

3. guard_ring
=============

A guard ring cell holds one array at its centre. Around the array lies a contacted ptap ring, then a closed NWell ring with a contacted ntap ring in its middle. A Metal1 strap joins the inner ptap ring to the array's own VSS ring. The cell adds the port VDD on the ntap ring to the ports of the array, and its VSS pin is the outer ptap ring.

A guard ring without an array inside has no device to compare in LVS, which signoff refuses. Each guard ring instance therefore holds the array that it is sized for, and make draws the array first and merges its GDS into the ring.

4. Characterisation
===================

The npn_re_eff row of the specification is measured by benches/npn.sp on the extracted driver array. The collector is held at the corner's supply, the base is swept, and the base voltage is read where the collector current crosses 1.0 and 2.0 mA. The figure is the difference less nf VT ln 2, with nf of 1.018 and VT at the run temperature, over 1 mA.

The table gives the extracted figures of the signoff run ``signoff run signoff/primitives.toml`` with the 2.5 ohm ballast. The specification's limit is 2.5 ohm or less at every corner. The third column holds the figures that the same run gave on the earlier 5 ohm ballast.

===============  ============  ===============  ==============  ===============
Corner           re_eff        re_eff at 5 ohm  Measured fall   Hand estimate
===============  ============  ===============  ==============  ===============
typ              1.151 ohm     1.465 ohm        0.314 ohm       0.313 ohm
slow_hot         1.686 ohm     2.017 ohm        0.331 ohm       0.344 ohm
fast_cold        0.660 ohm     0.958 ohm        0.298 ohm       0.281 ohm
slow_cold_low    1.353 ohm     1.692 ohm        0.339 ohm       0.344 ohm
fast_hot_low     1.165 ohm     1.454 ohm        0.289 ohm       0.281 ohm
===============  ============  ===============  ==============  ===============

The eight ballasts act in parallel, so halving each one should lower re_eff by 2.5 ohm over 8, scaled by the corner's rppd sheet resistance of 234, 260 or 286 ohm per square. The measured fall lies within 6 % of that estimate at every corner, so a factor of 2 or a ballast left out of the netlist would show.

A schematic hand run of the 5 ohm array, 8 fingers of Nx 4 with a 40 um by 0.5 um rppd ballast, gave 1.54 ohm at typ, 2.05 ohm at hbt and rppd wcs with 85 C, and 1.08 ohm at bcs with -40 C. Its supply voltage was not recorded. The 5 ohm figures of the bench lie 1.6 % to 11 % below it.

The extraction carries no wire resistance, so the extracted figures equal the schematic figures of ``signoff sim signoff/primitives.toml npn --schematic``.

The detector pair is not characterised by a row of its own. Its matching is judged in the core, by the Monte Carlo rows of gavbias_core.
