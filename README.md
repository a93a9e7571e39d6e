# Sahmir

Sahmir is a Python library of typed layout primitives for IHP SG13G2 1.2 V CMOS, and the analog blocks that are built from them. A primitive is a frozen Python object, validated when it is made, that writes three views of itself from one description: a SPICE subcircuit, a GDS cell drawn with klayout.db and the kit's SG13_dev PCells, and a LEF abstract. All lengths are integer nanometres on the kit's 5 nm grid.

The library holds `Transistor`, `GuardRing`, `MatchedPair`, `CommonCentroid` and the wiring pieces `Strap` and `ViaStack` today, with two test cells: `pair`, a PMOS matched pair with dummies in one n-well inside a substrate ring, and `centroid`, an NMOS common-centroid array of four devices with a ring of dummies, in the shape of the mirror's sink array. A layout check of the project's own confirms from each GDS that every array has a closed guard ring of the right kind and its dummies. The first block is `bdrc`, the bulk-driven regulated cascode current mirror. `sahmir.sizing` sizes it in code from single-device ngspice operating points and prints every budget of the design, and `sahmir.blocks` writes its schematic netlist from that sizing. Its DC benches run on the schematic at every corner of the locked table, and its datasheet is `doc/bdrc.rst`. Its layout, power-down benches and study, the gate-driven reference and the rest of the design described in "Sahmir architecture" are listed in `signoff/pending` until they are built.

## Setting up

A fresh machine needs Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT` (as `$PDK_ROOT/ihp-sg13g2`), ngspice, Magic, Netgen, and the sign-off tool `signoff`, which the project needs but does not provide. The Python packages `klayout`, `numpy` and, for the tests, `pytest` come from PyPI.

    make signoff
    make test
    make check-layout

The first command installs the package, builds every view into `build/` and runs `signoff run` on each configuration under `signoff/`. The second installs the test extra and runs the unit tests. The third runs the layout check of rings and dummies on every built GDS. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `sahmir/` | the library: kit access, geometry, primitives, views and cells, the sizing of the blocks, their schematics and the bench measurements |
| `benches/` | ngspice decks and command benches that measure the rows of the specification |
| `signoff/` | sign-off configurations, the locked specification tables and the pending list |
| `netlist/`, `lef/` | committed schematic netlists and abstracts, held equal to the built ones |
| `doc/` | the library manual, the datasheet of each block and the record of the design review |
| `tests/` | unit tests, the scripts that write their layouts and decks (`tests/cases/`), and the planted faults (`tests/faults/`) |

Layouts, waveforms and extraction output are built, never committed.

## Other commands

| command | what it does |
|---|---|
| `make` | installs the package and builds every netlist, layout and LEF into `build/` |
| `python3 -m sahmir.build [--build DIR] [CELL ...]` | builds the named cells and blocks only |
| `make sizing` | prints the sizing of the bulk-driven mirror with its budgets |
| `python3 -m sahmir.checks GDS ...` | the layout check of rings and dummies on the named layouts |
| `.ci/run` | the continuous-integration job: install, build, tests, the layout check, sign-off of every configuration (`signoff/primitives.toml` and `signoff/bdrc.toml`), and the pending list |
