Sahmir library
==============

Sahmir is a Python library of typed layout primitives for IHP SG13G2 1.2 V
CMOS. A primitive is a frozen Python object that holds its devices and writes
three views of itself from that one object. These are a SPICE subcircuit, a GDS
cell drawn with ``klayout.db`` and the kit's SG13_dev PCells, and a LEF
abstract.

Every coordinate and length is an integer number of nanometres, and every shape
lies on the 5 nm grid, so no value can fall off the grid by rounding. Lengths
given in micrometres are converted once, at the boundary, and refused when they
are off the grid. A primitive validates its fields when it is made, so an
illegal object never exists. The kit is not copied into the library. Layer
numbers, rule values and PCells are read from the installed kit under
``$PDK_ROOT`` each time the library runs.

Kit
---

The module ``sahmir.kit`` is the only place that knows where the kit lives. The
one supported kit is ``ihp-sg13g2``, found at ``$PDK_ROOT/ihp-sg13g2``.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - function
     - returns
     - read from, under ``$PDK_ROOT/ihp-sg13g2``
   * - ``layer(name)``
     - GDS layer and datatype of a kit layer such as ``Metal1.pin``. A name
       without a purpose means its drawing purpose.
     - the kit's layer map, ``libs.tech/klayout/tech/sg13g2.lyp``
   * - ``rule(name)``
     - a length rule by the kit's own name, such as ``Cnt_a``, in integer
       nanometres
     - the ``techParams`` of the PCell library's technology file,
       ``libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json``
   * - ``area_rule(name)``
     - an area rule such as ``M1_d``, in square nanometres
     - the same technology file
   * - ``pcell_library()``
     - the SG13_dev PCell library, which serves ``pmos`` and ``nmos``
     - ``libs.tech/klayout/python``
   * - ``new_layout()``
     - an empty ``klayout.db`` layout with a database unit of 1 nm, after
       loading SG13_dev
     - as ``pcell_library()``
   * - ``models_dir()``
     - the folder of the ngspice models
     - ``libs.tech/ngspice/models``

The layer map and the technology file are parsed once per process. The PCells
are loaded in plain Python, without the KLayout application. The kit's
``sg13g2_pycell_lib`` and its ``cni`` API are put on ``sys.path``, and importing
``sg13g2_pycell_lib`` registers SG13_dev with ``klayout.db``.

Every failure to find or read the kit raises ``KitError``, a ``RuntimeError``.
It is raised when another kit is asked for, when ``PDK_ROOT`` is not set, and
when the kit folder, the layer map, the technology file or a PCell folder is
missing. It is also raised when the layer map holds no layers or a source it
cannot read, when a layer or rule is not in the kit, when a rule is not a
number, and when SG13_dev does not register.

Geometry
--------

The module ``sahmir.geometry`` holds the grid and the box type.

``um(value)`` converts micrometres to integer nanometres through decimal
arithmetic, so that ``um(0.13)`` is exactly 130. It raises ``ValueError`` for a
value that is not a number, not a whole number of nanometres, or off the 5 nm
grid.

``Box(left, bottom, right, top)`` is a frozen rectangle in nanometres. Its
coordinates must be integers, which is checked with ``TypeError``, and it may
not have a negative width or height. It offers ``width``, ``height``,
``center``, ``moved``, ``enlarged``, ``union``, ``contains`` and ``on_grid``.
Every box that the library draws is checked against the grid once more as it
is drawn.

Transistor
----------

``Transistor`` is one lv MOS device, made of one or more units in series.

.. list-table::
   :header-rows: 1
   :widths: 15 10 35 40

   * - field
     - unit
     - meaning
     - limits
   * - ``kind``
     -
     - ``lv_pmos`` or ``lv_nmos``, simulated as ``sg13_lv_pmos`` or
       ``sg13_lv_nmos``
     - one of the two
   * - ``w``
     - nm
     - total width of one series unit, summed over its fingers
     - on the grid, and divisible by ``fingers`` into a finger on the grid
   * - ``l``
     - nm
     - channel length of one series unit
     - 130 nm to 10 um, on the grid
   * - ``fingers``
     -
     - fingers of each unit, the PCell's ``ng``
     - at least 1
   * - ``series``
     -
     - units in series from source to drain
     - at least 1
   * - ``w / fingers``
     - nm
     - finger width, derived
     - 150 nm to 10 um, and under 300 nm a multiple of 10 nm

The limits on length and finger width are the model's range. The step for
narrow fingers is a trap of the kit's PCell, which draws other narrow fingers
without contacts. A longer channel is made of series units, each within the
model's range. The numeric fields must be integers, and a boolean is refused.

For each series unit the transistor places one static copy of the kit's
``pmos`` or ``nmos`` PCell, left to right, with 600 nm between the Activ of
neighbouring units. When a primitive above it draws the well, the PCell's own
NWell is removed. A PMOS of several units gets one pSD over all of them. Each
gate gets a poly stem above the Activ and a head with contacts, and a short
gate gets a wider head that holds a contact with its enclosure. A Metal1 gate
strap over the heads joins every gate, and is lengthened where needed to meet
the Metal1 minimum area. Neighbouring series units are joined drain to source
by a 300 nm Metal2 strap with a Via1 on each strip. A middle unit has a join on
each side whose straps would overlap over its strips, so the joins alternate
between two tracks whenever there are three units or more. The sources are the even
strips of the first unit and the drains are the odd strips of the last.

Metal2 tracks over the channel are spread evenly across the finger width. They
must lie at least 600 nm apart and from the edges of the channel, so a finger
that is too narrow for the tracks a primitive needs is refused.

``Transistor.cell(name)`` draws the device alone, with ports ``D``, ``G``,
``S`` and ``B``. Source and drain are Metal2 straps over the channel, the gate
is the Metal1 gate strap, and the bulk is a guard ring of the bulk's kind,
700 nm clear of the device.

The netlist has one subcircuit line per series unit, with ``w``, ``l`` and
``ng``. A single unit keeps the instance name. Units of a longer device are
numbered, and their internal nodes are named after the instance, as in this
device of two units.

.. code-block:: spice

   XM1_1 XM1_n1 G S B sg13_lv_nmos w=2u l=6u ng=1
   XM1_2 D G XM1_n1 B sg13_lv_nmos w=2u l=6u ng=1

A device whose four terminals are one net, such as a dummy, has no internal
nodes.

GuardRing
---------

``GuardRing`` is a closed substrate or well tie around a box.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - field
     - unit
     - meaning
   * - ``kind``
     -
     - ``ptap`` or ``ntap``
   * - ``net``
     -
     - the net that the ring ties, not empty
   * - ``inner``
     - nm
     - the box that the ring surrounds, on the grid
   * - ``width``
     - nm
     - width of each side, 400 nm unless given, on the grid

The width may not be less than one contact plus its Activ enclosure on both
sides, ``Cnt_a + 2 Cnt_c``, because a narrower ring leaves a gap in Activ. With
the kit's present rules that is 300 nm.

Each of the four sides is drawn in Activ and Metal1, with a row of contacts
centred along it. A ``ptap`` ring has pSD over each side, with the kit's
enclosure. An ``ntap`` ring sits inside its own NWell, which covers the ring and
everything inside it with the kit's well enclosure. The ring's pin is the
Metal1 of its bottom side. A ring adds nothing to the netlist, since taps are
wires to LVS. ``GuardRing.cell(name)`` draws the ring alone, with its net as
the one port.

MatchedPair
-----------

``MatchedPair`` draws two equal devices in one row, inside one ring of their
bulk.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - field
     - meaning
     - limits
   * - ``device``
     - the ``Transistor`` of every unit
     - its finger holds the pair's Metal2 tracks
   * - ``names``
     - the two device names
     - two, distinct, each a letter followed by letters and digits
   * - ``drains``
     - the drain net of each device
     - two distinct nets, both different from the source
   * - ``gate``, ``source``, ``bulk``
     - the shared nets
     - not empty
   * - ``units``
     - units of each device
     - at least 2, 2 unless given
   * - ``pattern``
     - the row of units, left to right, in the letters ``A`` and ``B``
     - ``ABBA`` unless given, each letter ``units`` times, common-centroid
   * - ``dummies``
     - a dummy at each end of the row
     - true unless given

A pattern is common-centroid when the mean position of the ``A`` units equals
that of the ``B`` units. ``ABBA`` and ``ABBAABBA`` pass, and ``AABB`` is
refused.

The row places the units 400 nm apart, with a dummy at each end. A PMOS row
gets one pSD over all its units, so that no narrow implant gap opens between
them. The ring is an ``ntap`` ring for a PMOS pair and a ``ptap`` ring for an
NMOS pair, tied to ``bulk`` and 700 nm clear of the units.

Three Metal2 tracks, each 300 nm wide, run over the channel of the active units
and carry the source and each drain, lowest first. A device of two series units
needs one more track for its series straps and a device of three or more needs
two, and these lie between the source track and the drain tracks. A track has a Via1 on every
strip of its net and spans the whole row of active units. A gate strap on
Metal1 joins the gates of the active units, and the gate pin on Metal2 lies
over it, joined by a Via1 at each gate.

Each dummy has its strips run up on Metal1 to its own gate strap, and that strap
continues to the ring. Gate, source, drain and bulk of every dummy are thus
tied to the bulk, so that LVS drops the dummies as shorted devices.

The netlist has one line per unit in row order, named after the device and the
unit's count (``XA_1``, ``XB_1``, ``XB_2``, ``XA_2``), and ``Xdummy_left`` and
``Xdummy_right`` for the dummies. Device names hold no underscore, so no two
instance names can be equal. Parallel units are always repeated lines. No
netlist of the project uses ``m=``, because ngspice can drop it silently.

Views
-----

A finished cell holds its name, ports, netlist lines, drawing and pins, and
writes all three views into the build folder.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - view
     - built as
     - committed
   * - schematic netlist
     - ``build/spice/CELL.spice``
     - yes, as ``netlist/CELL.spice``
   * - layout
     - ``build/gds/CELL.gds``
     - never
   * - abstract
     - ``build/lef/CELL.lef``
     - yes, as ``lef/CELL.lef``

Sign-off holds the built netlist and LEF equal to their committed copies. It
writes the extracted netlist under ``build``, and that is never committed. The
schematic netlist comes from the primitives' description, not from the layout,
so LVS compares two independent views.

Before the views are written, the drawing is moved so that its bounding box
starts at the origin. Every port must have a pin and every pin must be a port.
A pin is drawn on its metal, repeated on the metal's pin layer (for example
``Metal2.pin``), and labelled with its net name by a text at its centre on both
the pin layer and the text layer (``Metal2.text``).

The netlist is one ``.subckt`` with the ports in the cell's order. The LEF is
one ``CLASS BLOCK`` macro whose size is the cell's bounding box. Each pin is
listed on its own metal, with ``USE SIGNAL`` unless the cell names another use.
All other metal on Metal1 to Metal5 is listed as ``OBS``, and a metal shape
that is not Manhattan is refused.

Cells
-----

The one cell built now is ``pair``, a test cell of the library. It is a
``MatchedPair`` of two PMOS devices A and B, each of W = 10 um and L = 4 um in
two fingers, with two units per device in the pattern ``ABBA`` and a dummy at
each end. All six units share one n-well, tied to ``W``
by its ntap ring. A ``ptap`` ring at ``VSS`` surrounds the n-well, 1 um clear
of it.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - port
     - layer
     - description
   * - ``DA``
     - Metal2
     - drain of device A
   * - ``DB``
     - Metal2
     - drain of device B
   * - ``G``
     - Metal2
     - common gate
   * - ``S``
     - Metal2
     - common source
   * - ``W``
     - Metal1
     - n-well and its ntap ring, to which the dummies are tied
   * - ``VSS``
     - Metal1
     - substrate and its ptap ring, ``USE GROUND`` in the LEF

The cell is judged by one row of its own. The bench ``pair_dc`` runs an
operating point on the extracted netlist with ``S`` and ``W`` at VDD. It draws
10 uA out of ``DA`` with ``G`` tied to ``DA``, and holds ``DB`` at the voltage
of ``DA``. It prints ``error_pct``, the magnitude of I(B)/I(A) - 1 in percent,
with ``reltol`` set to 1e-6.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 45

   * - row
     - figure
     - limit
     - corners
   * - ``pair_systematic``
     - ``pair_dc.error_pct``
     - at most 0.1%
     - tt, ss_hot and ff_cold, after RC extraction

The cell is signed off by ``signoff run signoff/primitives.toml``, which also
runs DRC, LVS, extraction and the LEF and rebuild checks.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - least
     - worst
     - run
   * - ``pair_systematic``
     - 0.0106%
     - 0.0130% at ff_cold
     - ``signoff run signoff/primitives.toml``, first release
   * - layout area
     - 693.28 um2
     -
     - the same run
   * - wiring capacitance
     - 41.85 fF
     -
     - the same run

Building
--------

Every view is built from source with ``PDK_ROOT`` set.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - what it does
   * - ``make``
     - installs the package in editable mode and builds every cell's views
       into ``build``
   * - ``make signoff``
     - runs ``signoff run`` on every sign-off configuration
   * - ``make test``
     - installs the test extras and runs the unit tests with pytest
   * - ``make clean``
     - removes ``build``
   * - ``python -m sahmir.build [--build DIR] [CELLS]``
     - builds the named cells, or all of them, into ``DIR`` (``build`` unless
       given)

An unknown cell name stops the build with the list of known cells.

Not yet built
-------------

The following parts of "Sahmir architecture" are not in the library yet.

- ``CommonCentroid`` will draw a two-dimensional array with dummies on every
  side and one routing track per device net. The sign-off configuration already
  names its test cell ``centroid`` and the row ``centroid_systematic``, which
  have no layout or bench yet.
- ``Strap`` and ``ViaStack`` will be the shared wiring pieces.
- ``MatchedPair`` draws one well shared by both devices, and separate wells for
  each device are still to come.
- The blocks ``bdrc`` and ``gdrc`` will compose the primitives into the two
  current mirrors.
- The project's own layout checks will confirm guard rings, dummies, LU.b and
  the wide-metal spacing rules.
