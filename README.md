# gavbias-layoutkit

gavbias-layoutkit is the typed Python generator of gavbias_core, a 2.4 GHz driver stage on IHP SG13G2 whose bias follows the input envelope. For each cell it writes the SPICE netlist, the GDS drawn with the kit's SG13_dev PCells, and the LEF abstract. The primitive library holds the npn13G2 arrays and the reference core, their guard rings, the MOS mirrors, pairs and single devices, the cap_cmim arrays and the rppd arrays, which the datasheet "gavbias primitive library" describes.

## 1. Building and testing

On a fresh machine two commands are needed.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | installs the Python packages that the generator and its tests import, builds every cell into build/CELL/CELL.spice, .gds and .lef, runs the hand sizing, and writes the SPICE of the core's cells gavbias_reference, gavbias_follower and gavbias_detector |
| `make test` | builds, then runs pytest, `mypy --strict gavbias` and `signoff run signoff/primitives.toml` |

`make sizing` runs the hand sizing alone. It prints the budgets of gavbias_core at the five corners of the specification and writes build/sizing/gavbias_core.sizes.toml, from which the core generator reads its sizes.

`make blocks` runs the benches of the core's three cells with `signoff sim signoff/gavbias_core.toml` on their schematics, at the five corners and over 30 mismatch seeds at typ. It writes the tables of the datasheet "gavbias_core cells" into doc/blocks_tables.rst and prints them. It took 9 minutes 23 seconds on 8 cores on commit e3a2d1d and is not part of `make test`.

`make test` signs off signoff/primitives.toml only. signoff/gavbias_core.toml already holds the specification and the three cells' benches, but signoff fails a pending row under which nothing runs, and the faults of gavbias_core that signoff/pending lists are added with the core itself. Until then that configuration serves `signoff sim` and `make blocks`.

CI runs `.ci/run`, which installs what it uses, runs `make test` with an empty HOME and prints the open items of signoff/pending.

## 2. Requirements

The tools below must be on the machine. The generator itself needs only the Python standard library, and the hand sizing needs NumPy and SciPy, which `make` installs with pip.

| Tool                 | Used for                                                         |
|----------------------|------------------------------------------------------------------|
| Python 3.11 with pip | the generator, pytest and mypy                                   |
| KLayout 0.30         | drawing under `klayout -zz` with the SG13_dev PCells             |
| IHP SG13G2 kit       | under `$PDK_ROOT/ihp-sg13g2`                                     |
| ngspice 45, Magic, Netgen | run by signoff for simulation, extraction and LVS           |
| signoff              | the project's sign-off command                                   |

signoff is a required tool. It judges DRC, LVS, extraction, LEF, the committed views and the specification at every corner. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## 3. Source tree

The sources are laid out as below. Everything under build/ is made by make.

| Path             | Contents                                                        |
|------------------|-----------------------------------------------------------------|
| gavbias/cells/   | one module per primitive and per cell of the core with its parameter dataclass, instances.toml with every primitive cell that make builds, and blocks.toml with the core's cells |
| gavbias/draw/    | layout plans and the KLayout script that draws them             |
| gavbias/writers/ | SPICE and LEF writers                                           |
| gavbias/sizing/  | hand sizing, the detector's Bessel law and the budgets of the core |
| gavbias/blocks/  | the runs of `make blocks`, their targets and the generated tables |
| benches/         | ngspice decks run by signoff                                    |
| signoff/         | configurations, copies of the locked limits, and pending        |
| views/           | committed SPICE and LEF views, held equal to the built ones     |
| doc/             | datasheets and the design review                                |
| tests/           | pytest, with hand-written inputs in cases/                      |

After a change that moves a view, `make views` copies the built SPICE and LEF into views/, the SPICE of the core's cells included.
