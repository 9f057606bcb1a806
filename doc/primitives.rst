==========================
gavbias primitive library
==========================

1. Design
=========

The primitives are the only building blocks of gavbias_core. Each is a cell module of the generator with a parameter dataclass, drawn under ``klayout -zz`` from the kit's SG13_dev PCells, and written as its own SPICE, GDS and LEF in build/CELL/. The instances below are built by ``make`` from gavbias/cells/instances.toml.

The table lists the cells built so far, with the sizes that the signoff run ``signoff run signoff/primitives.toml`` reported.

=====================  ==========  ===============================================  ===================
Cell                   Primitive   Contents                                         Size
=====================  ==========  ===============================================  ===================
npn_array_driver       npn_array   8 fingers of Nx 4, 5 ohm ballast per finger      101.26 by 27.45 um
npn_array_detector     npn_array   1 finger of Nx 1, 50 ohm ballast                 9.96 by 20.49 um
guard_ring_driver      guard_ring  npn_array_driver inside its guard ring           108.9 by 35.09 um
guard_ring_detector    guard_ring  npn_array_detector inside its guard ring         17.6 by 28.13 um
=====================  ==========  ===============================================  ===================

The detector QDET and its twin QDREF are two instances of npn_array_detector.

2. npn_array
============

The fingers stand in one row. A Metal1 collector bus runs above them and a Metal1 base bus below. Each finger's emitter strip drops on Metal2 to its own rppd ballast. The ballasts lie in stacked columns under groups of fingers, and Metal2 columns from their far ends join the emitter bus at the bottom. A contacted ptap ring closes around the whole array and is its only substrate tie. It is not a guard ring.

The ballast is given as a resistance at a width. The generator sets the rppd length from the kit PCell's own law, 260 ohm per square plus 35 ohm um at each end, and refuses a length under the kit's 0.5 um. The driver's 5 ohm at 40 um is the shortest drawable ballast at that width.

The cell has the ports below.

=====  ======  ================================================
Port   Metal   Function
=====  ======  ================================================
C      Metal1  collectors of all fingers
B      Metal1  bases of all fingers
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

The table gives the extracted figures of the signoff run ``signoff run signoff/primitives.toml``. The specification's limit is 2.5 ohm or less at every corner.

===============  ============  ==================
Corner           re_eff        Schematic hand run
===============  ============  ==================
typ              1.465 ohm     1.54 ohm
slow_hot         2.017 ohm     2.05 ohm
fast_cold        0.958 ohm     1.08 ohm
slow_cold_low    1.692 ohm
fast_hot_low     1.454 ohm
===============  ============  ==================

The hand run was a schematic of 8 fingers of Nx 4 with a 40 um by 0.5 um rppd ballast, at typ, at hbt and rppd wcs with 85 C, and at bcs with -40 C. Its supply voltage was not recorded. The bench lies 1.6 % to 11 % below it, so a factor of 2 or a reversed current sense would show. At fast_cold with the supply at 1.2 V in place of 1.32 V, ``signoff sim signoff/primitives.toml npn --schematic --corner fast_cold --at vdd=1.2`` gave 1.005 ohm, 7 % below the hand run. The remaining difference was not traced.

The extraction carries no wire resistance, so the extracted figures equal the schematic figures of ``signoff sim signoff/primitives.toml npn --schematic``.
