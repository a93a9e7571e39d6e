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
``bounding(boxes)`` is the smallest box around the given boxes and refuses an
empty list. Every box that the library draws is checked against the grid once more as it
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
gate gets a wider head that holds a contact with its enclosure. The gate heads
sit above the top of the PCell's Activ, which for a finger under 300 nm is the
part that the PCell widens to hold the source and drain contacts. A Metal1 gate
strap over the heads joins every gate, and is lengthened where needed to meet
the Metal1 minimum area. Neighbouring series units are joined drain to source
by a 300 nm Metal2 strap with a Via1 on each strip. A middle unit has a join on
each side whose straps would overlap over its strips, so the joins alternate
between two tracks whenever there are three units or more. The sources are the even
strips of the first unit and the drains are the odd strips of the last.

Metal2 tracks over the channel are spread evenly across the finger width. They
must lie at least 600 nm apart and from the edges of the channel, so a finger
that is too narrow for the tracks a primitive puts over it is refused.
``MatchedPair`` and ``Transistor.cell`` put all their tracks over the channel,
and ``FlankedDevice`` puts them there when they fit. ``CommonCentroid`` puts
only the series joins there, and ``LoneDevices`` puts nothing there.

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

``MatchedPair``, ``FlankedDevice`` and ``CommonCentroid`` are each a
``DeviceGroup``, which holds the fields ``device`` to ``bulk``, checks the names
and nets, gives the ports in the order drains, gate, source and bulk, writes a
unit's netlist lines, ties the dummies at the ends of a row to the ring, and
makes the cell of the primitive alone. A name may not repeat, each drain is a
distinct net, no net is empty, and the source is none of the drains. Every
dummy before the first device of a row is tied to the left side of the ring and
every dummy after the last device to the right side, and a row with a dummy
between two devices is refused, since nothing there reaches the ring.
``MatchedPair`` and ``FlankedDevice`` share their drawing, a ``DeviceRow``.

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

FlankedDevice
-------------

``FlankedDevice`` draws one device between two dummies of its own size, as the
row ``DAD``, inside one ring of its bulk.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - field
     - meaning
     - limits
   * - ``device``
     - the ``Transistor`` of the device and of each dummy
     - series joins fit over its channel
   * - ``names``
     - the device name
     - exactly one, a letter followed by letters and digits
   * - ``drains``
     - its drain net
     - one net, different from the source
   * - ``gate``, ``source``, ``bulk``
     - its other nets
     - not empty
   * - ``pattern``
     - the active units of the row
     - ``A`` only, which is also the default
   * - ``dummies``
     - a dummy at each end of the row
     - true unless given

The row is drawn as a ``MatchedPair`` row is, with a source track, a drain
track and the series tracks of the device. When the finger is wide enough for
them all, 1800 nm for a device without series units, they lie over the channel
and ``over_channel`` is true. A narrower finger has them under the row instead:
the source track 450 nm below the bottom of Activ and the drain track 600 nm
below that. Each source and drain strip of the device then runs down on Metal1
to the track of its net and lands on it with a Via1, and the ring is widened
downward to hold the tracks. Series joins must lie over the channel, so a
device of series units whose finger is too narrow for all its tracks is
refused.

The netlist has three lines, ``Xdummy_left``, the device's unit named after the
device and ``_1`` (``XM_1``), and ``Xdummy_right``.

CommonCentroid
--------------

``CommonCentroid`` draws several equal devices in a two-dimensional array, in
which every device has its centroid at the centre of the array, with a ring of
dummies on every side and one guard ring of the bulk around it all.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - field
     - meaning
     - limits
   * - ``device``
     - the ``Transistor`` of every unit
     - series joins fit over its channel
   * - ``names``
     - the device names, lettered ``A``, ``B``, ``C`` and on in the pattern
     - at least one and at most 26, distinct, each a letter followed by letters
       and digits
   * - ``drains``
     - the drain net of each device
     - one per device, distinct, none equal to the source
   * - ``gate``, ``source``, ``bulk``
     - the shared nets
     - not empty
   * - ``units``
     - units of each device, one count for all or one count per device
     - at least 1, 2 unless given
   * - ``rows``
     - rows of the pattern
     - at least 1, 2 unless given, and dividing the total number of units when
       the pattern is made
   * - ``pattern``
     - the rows from top to bottom in the device letters, with ``.`` for a
       dummy, made from ``units`` and ``rows`` unless given
     - each letter as often as its count, every centroid at the centre, a dot
       only at the ends of a row
   * - ``dummies``
     - a ring of dummies around the pattern
     - true unless given
   * - ``track_pitch``
     - distance between neighbouring tracks of a channel, in nm
     - at least 600 nm, on the grid, 600 nm unless given
   * - ``short_tracks``
     - each drain track runs to one side of the array only
     - false unless given

A pattern that is given is refused when its rows differ in length, when it
holds a letter of no device or a device too few or too many times, and when any
device's mean row or mean column is off the centre. It may hold dots before the
first device and after the last device of a row, dummies that are netlisted and
tied as those of the dummy ring are, and its rows count their dots in their
length and in the centre. A row with a dot between two devices, or with no
device at all, is refused. A given pattern need not put the same number of
units in each row, and ``rows`` need not divide their total.

The pattern made by the primitive is point-symmetric about the centre. Pairs of
units are dealt to the devices in turn over the first half of the places in row
order. Each row of that half is rotated by half the number of devices more than
the row above it, and the other half is the mirror image through the centre. A
device with an odd count takes the centre place, so an array of an odd number
of rows and of columns can hold one such device and any other array none. Any
other count is refused as one that cannot be placed symmetrically. Four devices
of four units in four rows give a Latin square, in which each device appears
once in every row and every column.

.. code-block:: text

   ABCD
   CDAB
   BADC
   DCBA

The ``grid`` property adds the dummy ring to the pattern, a dot for each dummy.
Units sit on a regular pitch, 400 nm apart in Activ. Every row that holds active
units has a routing channel under it with one 300 nm Metal2 track per device
net, the source nearest the row and then each drain in device order,
``track_pitch`` apart, and the rows are spaced to hold their channels. Each
source and drain strip of an active unit runs down on Metal1 to the track of
its net and lands on it with a Via1. The gate straps of the active units in a
row are joined on Metal1, and a Metal2 gate track over that strap takes a Via1
at every gate. A row without active units has no channel. Unless
``short_tracks`` is set, every track runs the whole width of the array, over the
dummies at the ends of the rows.

With ``short_tracks``, each drain track of a row runs from one end of the
channel only as far as the farthest strip of its net in that row, and a row
without a unit of the net has no track for it. The end is the same in every
row, the one that gives the net less track over all rows, and the left one when
both give the same. The source and gate tracks still run the whole width.

The tracks of all rows are joined by Metal3 columns, one for each net on each
side of the array, placed over the outermost column of units, 600 nm apart
whatever the track pitch. The columns of the right side are in the mirror order
of the left. Each column has a Via2 at every track of its net that reaches it,
so a short drain has the column of its own side only. A net's pin is its
left-hand column on Metal3, or its right-hand column when its tracks reach only
the right, and the bulk's pin is the guard ring on Metal1. The other column of
a net whose tracks reach both sides is drawn on Metal3 too and listed in the
``taps`` of the drawn group.

Each dummy has its strips run up on Metal1 to its gate strap. The straps of the
dummies at the ends of a row continue to the side of the ring beside them, and
a row of dummies is strapped from one side of the ring to the other. Gate,
source, drain and bulk of every dummy
are thus tied to the bulk. A PMOS array gets one pSD over all its units and one
NWell from the ntap ring, and an NMOS array a ptap ring. Either ring lies 700 nm
clear of the units.

The netlist has one line per unit, row by row from the top and left to right
within a row. Active units are named after the device and their count
(``XA_1``, ``XB_1``), and dummies, the dots of the pattern among them, after
their row and column in the grid (``Xdummy_0_3``). The second underscore keeps
a dummy's name apart from any device's.

LoneDevices
-----------

``LoneDevices`` draws devices of different sizes side by side in one row,
without dummies, each with its own Metal2 tracks under its Activ. Each device is
a ``Lone``.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - ``Lone`` field
     - meaning
     - limits
   * - ``name``
     - the device name
     - a letter followed by letters and digits
   * - ``device``
     - its ``Transistor``
     - one finger in each unit when it has series units
   * - ``drain``, ``gate``, ``source``, ``bulk``
     - its nets
     - not empty

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - field
     - meaning
     - limits
   * - ``devices``
     - the ``Lone`` devices, left to right
     - at least one, distinct names, one kind and one bulk
   * - ``ring``
     - a guard ring of the common bulk around the row
     - true unless given
   * - ``gap``
     - nm from the right edge of one device's drawing to the next device's
       Activ
     - 1000 nm unless given

``draw(canvas, x, y)`` puts the first device's Activ at ``x`` and the bottom of
every Activ at ``y``, and returns the pins, the extent and the ring, ``None``
without one. A device's drawing includes its gate heads and its tracks. The gap
is not checked: one off the grid fails when the row is drawn, and a negative
one draws the devices over each other.

Series units sit 600 nm apart, and each unit's last drain strip is joined to
the next unit's first source strip on Metal1, by a line of the Metal1 minimum
width along the bottom of the strips, since a join as tall as the strips would
run beside the gate strap closer than the wide-line spacing. One Metal1 gate
strap runs over every unit of a device, with a Via1 at each gate, and the gate
pin is a Metal2 line through those vias. The source track lies 450 nm under the
bottom of Activ and the drain track 600 nm under that, each 300 nm wide on
Metal2 and spanning the device's strips. Each source strip of the first unit and
each drain strip of the last runs down on Metal1 to its track and lands on it
with a Via1. No Metal2 crosses a channel, so a finger of any width that the
model takes is drawn.

A PMOS row gets one pSD over all its units. With ``ring``, the row lies 700 nm
inside a guard ring of the bulk, ntap for PMOS and ptap for NMOS, whose Metal1
is the bulk's pin. Without it nothing ties the bulk and no NWell is drawn, so a
PMOS row has no well unless its block draws one.

Each device has its own pins, so a net of two devices has a pin on each. The
ports are the drain, gate and source of each device in row order, each net
once, and then the bulk. The netlist has one line per series unit, named as
``Transistor`` names them after the device (``XMA``, or ``XMC_1`` and
``XMC_2``). ``LoneDevices.cell(name)`` draws the row alone.

Wiring
------

``ViaStack`` and ``Strap`` are the wiring pieces that the other primitives draw
with. Both work on the routing metals Metal1 to Metal5 and take their sizes
from the kit's rules.

``ViaStack(bottom, top)`` is a stack of cuts from one metal up to another. It
draws one cut of each via level, centred on a point that it moves onto the
grid, and a square pad on every metal in between, which encloses both cuts by
the wider enclosure and meets the metal's minimum area. With ``landing`` it also
draws a pad on the bottom metal, long in y, for a via on a narrow vertical
strip. Its ``reach`` is how far a metal line must run past the centre to hold
the cut with its wider enclosure, 145 nm for Via1 and Via2 with the kit's
present rules. A stack that does not go up, or that names a metal other than
the routing metals, is refused.

``Strap(layer, horizontal, at, low, high, width)`` is a straight line on one
metal, centred on ``at`` and running from ``low`` to ``high``. Its width is
300 nm unless given and may not be less than the metal's minimum width. Its
edges must lie on the grid, and an empty span is refused.
``Strap.through(...)`` makes the strap that passes every given place and
reaches past the outermost by a reach, lengthened on both ends where needed to
meet the metal's minimum area.

Router
------

``sahmir.primitives.router`` joins the terminals of each net on a grid of
600 nm pitch, in 300 nm wires, Metal2 along the rows and Metal3 along the
columns, with a Via2 where a route changes metal.

``Terminal(net, layer, box)`` is a piece of metal that its net must reach. The
net is a name that is not empty, the layer is ``Metal2`` or ``Metal3``, and the
box is a ``Box`` that is not empty and lies on the grid. Any other terminal is
refused.

``route(canvas, terminals, area, order=None)`` routes every net inside
``area`` and returns each net's shapes as pairs of a layer and a box. A net
with one terminal gets none. The rows and the columns are offset so that the
centre lines of the most Metal2 terminals lie on rows and those of the most
Metal3 terminals on columns, the smallest offset on a tie, and an area that
holds no line for a wire is refused.

Every Metal2 and Metal3 shape already on the canvas, in its top cell or in the
cells below, is an obstacle unless it touches a terminal, in which case it
belongs to the terminal's net. A shape that touches terminals of two nets is
refused. A wire keeps the larger of ``Mn_b`` and ``Mn_e`` from the metal of
other nets and ``Mn_f`` from wide metal, and a new Via2 keeps ``Vn_b`` from the
cuts already drawn.

Nets of two terminals or more are routed one at a time, those named in
``order`` first and the others by the half-perimeter of their terminals'
bounding box, longest first. An order that names a net twice or a net without
terminals is refused. Each net grows from its first terminal, each time to the
terminal not yet joined that lies nearest to what is joined already, by an A*
search over both metals in which a step of one pitch costs 1 and a via 2. A
routed net is an obstacle to every net after it, and nothing is ripped up. When
a net cannot be joined, ``route`` raises ``ValueError`` naming the net and the
terminals that cannot be reached, or the terminal that has no free grid point
inside the area, and draws nothing. Otherwise it draws every route on the
canvas.

A wire or via that stops short of its own net's metal is run on into it, so
that no gap under the spacing stays open. A via on a terminal whose metal alone
is under the minimum area gets a stub long enough to meet it.

Views
-----

Primitives draw into a ``Canvas``, a ``klayout.db`` layout with one top cell,
which refuses a box off the grid. ``Canvas.child(name)`` gives a canvas on a new
cell of the same layout, which shares the parent's layer indexes and PCell
variants. The parent places it as an instance with ``Canvas.place``, and until
then nothing drawn in the child is in the parent's cell.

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

Two test cells of the library are built now, ``pair`` and ``centroid``. Both
are signed off by ``signoff run signoff/primitives.toml``, which runs DRC, LVS,
extraction, the LEF and rebuild checks, the rows below at tt, ss_hot and
ff_cold, and the two faults of the layout check.

pair
~~~~

``pair`` is a ``MatchedPair`` of two PMOS devices A and B, each of W = 10 um
and L = 4 um in two fingers, with two units per device in the pattern ``ABBA``
and a dummy at each end. All six units share one n-well, tied to ``W`` by its
ntap ring. A ``ptap`` ring at ``VSS`` surrounds the n-well, 1 um clear of it.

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

The bench ``pair_dc`` runs an operating point on the extracted netlist with
``S`` and ``W`` at VDD. It draws 10 uA out of ``DA`` with ``G`` tied to ``DA``,
and holds ``DB`` at the voltage of ``DA``. It prints ``error_pct``, the
magnitude of I(B)/I(A) - 1 in percent, with ``reltol`` set to 1e-6.

centroid
~~~~~~~~

``centroid`` is a ``CommonCentroid`` of NMOS devices in the shape of the
mirror's sink array. Device A is the diode-connected reference and B, C and D
are the outputs. Each has four units of W = 2 um and L = 4 um in one finger,
placed in the Latin square shown above, with a ring of 20 dummies. The array's
own ptap ring is tied to ``VSS``, which is also the bulk of every unit.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - port
     - layer
     - description
   * - ``DA``
     - Metal3
     - drain of the reference A
   * - ``DB``, ``DC``, ``DD``
     - Metal3
     - drains of the outputs B, C and D
   * - ``G``
     - Metal3
     - common gate
   * - ``S``
     - Metal3
     - common source
   * - ``VSS``
     - Metal1
     - substrate and its ptap ring, to which the dummies are tied, ``USE
       GROUND`` in the LEF

The bench ``centroid_dc`` runs an operating point on the extracted netlist with
``S`` and ``VSS`` at ground. It feeds 10 uA into ``DA`` with ``G`` tied to
``DA``, and holds ``DB``, ``DC`` and ``DD`` at the voltage of ``DA``. It prints
``error_pct``, the largest magnitude of I(X)/I(A) - 1 in percent over the three
outputs, with ``reltol`` set to 1e-6.

Rows and figures
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 25 15 35

   * - row
     - figure
     - limit
     - corners
   * - ``pair_systematic``
     - ``pair_dc.error_pct``
     - at most 0.1%
     - tt, ss_hot and ff_cold, after RC extraction
   * - ``centroid_systematic``
     - ``centroid_dc.error_pct``
     - at most 0.1%
     - tt, ss_hot and ff_cold, after RC extraction

Every figure below comes from ``signoff run signoff/primitives.toml`` on the
release that added ``centroid``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - least
     - worst
     - cell
   * - ``pair_systematic``
     - 0.0106%
     - 0.0130% at ff_cold
     - ``pair``
   * - ``centroid_systematic``
     - 0.00048%
     - 0.0015% at ff_cold
     - ``centroid``
   * - layout area
     - 693.28 um2
     -
     - ``pair``
   * - layout area
     - 998.66 um2
     -
     - ``centroid``
   * - wiring capacitance
     - 41.85 fF
     -
     - ``pair``
   * - wiring capacitance
     - 168.21 fF
     -
     - ``centroid``

The Latin square gives each device one unit in every row and every column, so
that a drop along a source track or a Metal3 column reaches every device alike.

Layout check
------------

``python -m sahmir.checks GDS ...`` confirms from each layout that every
device is enclosed by a closed guard ring of the right tap kind and that every
array has its dummies, and that every device which the cell's own description
draws with dummies still has them. It judges the shapes of the GDS and takes
nothing else from the generator than that description. ``make check-layout``
builds the views and runs it on every GDS in ``build/gds``, and CI runs that
target.

The check flattens the top cell and extracts its nets with ``klayout.db``, from
diffusion, poly and contacts up to Metal5, naming them by the pin labels. Each
piece of Activ under GatPoly is one gate, a PMOS gate when pSD covers it. A gate
whose poly and the diffusion on both of its sides are one net is a dummy.
Activ that no poly crosses is a tap, a ptap under pSD and an ntap inside NWell
without pSD. A tap is a closed ring when its Activ has a hole, and it surrounds
what lies inside its bounding box.

Each gate belongs to the innermost tap that surrounds it, and to the unit of
the Activ piece that holds it. Two gates of equal channel length and width, of
one kind and in one innermost ring, are neighbours when they lie in one row and
the gap between their units is narrower than the narrower unit, so that no
other unit would fit between them, or when they overlap in x. Neighbours and
their neighbours form one group. A group is an array when it holds a dummy or
when two of its units join the same diffusion nets, one device split into units
in parallel. Any other group is a lone device: a unit of several fingers, a
stack of units in series, or gates of a size that no neighbour shares. Lone
devices of one size side by side make one group. A lone device is judged by
the first three rules below, and an array by all of them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - rule
     - failure printed
   * - some tap surrounds the group
     - ``no guard ring around it``
   * - every tap that surrounds the group holds all its gates in a hole
     - ``open guard ring: the ptap ring on VSS``
   * - the innermost ring is an ntap ring for PMOS gates and a ptap ring for
       NMOS gates
     - ``wrong tap kind: the innermost ring is ptap``
   * - the first and last gate of every row that holds an active gate are
       dummies
     - ``row end without a dummy: left of row 2``
   * - in an array of two rows or more, the gate farthest above and below each
       active gate, among those overlapping it in x, is a dummy
     - ``side without a dummy: top, over 4 active gates``

Rows are the gates whose channels share their bottom and top edges, numbered
from the top. A single row needs its end dummies only.

A layout alone cannot tell a device that lost both of its end dummies from a
lone device, since one active unit without a dummy reads as one. So the check
also takes, by the name of the top cell, the description of the cells that
``python -m sahmir.build`` draws: for each cell of the layout that holds
devices drawn with dummies, their names. For ``bdrc`` these are the child
cells ``bdrc_mirror`` (M2 and M5), ``bdrc_m1``, ``bdrc_m4``, ``bdrc_m3`` and
``bdrc_m6`` (each one flanked device) and ``bdrc_bias`` (MD, IR, IB1, IB2 and
ID), which the floorplan names from the same lists as it draws. For ``pair``
and ``centroid`` the devices are those of the top cell. The active gates
inside the one placement of each named cell must fall in one group, and every
row of that group that holds an active gate must begin and end with a dummy,
with the sides of an array of two rows or more judged as above, whether or
not the group reads as an array from its shapes. The check prints one line per
named cell, with its devices, for example
``bdrc: M1 in bdrc_m1, pmos row at (21.760, 72.940) um, 9 gates (3 active, 6
dummy): pass``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - rule for described devices
     - failure printed
   * - the named cell is the top cell or is placed in it
     - ``no cell bdrc_m1 in the layout``
   * - the named cell is placed once
     - ``cell bdrc_m1 is placed 2 times in bdrc, not once``
   * - the cell holds an active gate
     - ``no active gate in bdrc_m1``
   * - its active gates form one group
     - ``the active gates of M1 fall in 2 groups``
   * - every row with an active gate ends in a dummy at both ends
     - ``no dummy at the left end of M1``, or ``of row 2 of M2 and M5``
   * - in two rows or more, a dummy above and below every active gate
     - ``no dummy on the top side of M2 and M5, over 4 active gates``

A description that names no cell stops the check. A layout whose top cell is
not a cell that the project builds has no description, and the check says so
in a line and judges its arrays from the layout alone.

The check prints one line per array or lone device, with the lower left corner
of its gates, its gate counts, the ring that holds it and the rings around
that one from the inside out, and its verdict, then the lines of the described
devices, and a last line with the totals. A file that is missing,
cannot be read or has other than one top cell fails with its reason, and so does a
layout with nothing to judge, one without shapes on Activ or GatPoly or in
which no GatPoly crosses Activ. The command exits with 1 when any layout
fails.

.. code-block:: text

   centroid: nmos array of 6 rows at (1.470, 1.310) um, 36 gates (16 active, 20 dummy), in the ptap ring on VSS (closed): pass
   centroid: A, B, C and D in centroid, nmos array of 6 rows at (1.470, 1.310) um, 36 gates (16 active, 20 dummy): pass
   pair: pmos row at (3.110, 2.950) um, 12 gates (8 active, 4 dummy), in the ntap ring on W (closed), within the ptap ring on VSS (closed): pass
   pair: A and B in pair, pmos row at (3.110, 2.950) um, 12 gates (8 active, 4 dummy): pass
   layout check PASS: 2 layouts, 2 arrays, 0 lone devices, 6 devices with dummies by description, 0 failing

Two faults in ``signoff/primitives.toml`` hold the check to its task. Each is
a patch under ``tests/faults`` that signoff plants in a copy of the project,
after which ``make check-layout`` must fail with the phrase given.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - fault
     - patch
     - phrase
   * - ``dropped_dummy``
     - ``MatchedPair`` leaves out the dummy at the right end of its row
     - ``row end without a dummy``
   * - ``open_ptap_ring``
     - every ptap ``GuardRing`` has a gap of one grid step in its right side
     - ``open guard ring``

Gates of one size that overlap in x are neighbours however far apart they lie,
so two arrays of one size one above the other in one ring are read as one
array whose sides lack dummies, and so is a lone device of that size below an
array in its ring. The first case stands as an expected failure in the unit
tests. An array without a dummy whose units are not in parallel, such as a
pair of one unit each, reads as a lone device, and dummies of another size
than the units beside them form a group of their own, which leaves the row
ends of those units unjudged.

Originality
-----------

signoff checks that no cell equals a kit cell only in configurations of kind
cells, so ``python -m sahmir.checks.original GDS ...`` stands in for it on the
project's layouts. ``make check-original`` runs it on every GDS in
``build/gds``, and CI runs that target. It reads every GDS library of the kit
under ``libs.ref``, 2926 cells of 31 libraries on this machine, each cell
flattened in Activ, GatPoly and Metal1.

In a layout it compares every cell of the hierarchy, and each in up to three
views: flattened with all that it places, in its own shapes alone when it
also places other cells, and as placed wherever an instance magnifies it or
turns it by other than quarter turns. The top cell flattened is the first
view. A view equals a kit cell when, both moved to the origin and taken in the
finer of their two database units, one of the eight orientations of the kit
cell leaves no difference on any of the three layers. The line of a layout
that fails names every view that equals a kit cell, with the kit cell and its
orientation, for example ``cell sg13g2_inv_1 as drawn equals kit cell
sg13g2_stdcell/sg13g2_inv_1 turned R0: fail``, and a layout that passes gets
a line such as ``build/gds/bdrc.gds: 30 views of 21 cells, original against
2926 kit cells of 31 libraries``. A missing or unreadable file, a layout with
no shape on the three layers and a kit without libraries fail.

The check judges equality and nothing else. A whole copy of a kit cell with
one Metal1 square added, or with one edge moved by half a nanometre, equals no
kit cell and passes, and the unit tests hold the added square as an expected
failure. Other layers than the three are not compared. The kit's library
sg13g2_pr holds dummy1, a lone Metal1 square of 1 um, so a cell of the project
that held only such a square would fail as its copy.

Simulation and sizing
---------------------

``sahmir.ngspice`` runs one deck in batch mode in a folder of its own. It
writes a ``.spiceinit`` there that sets one thread and loads the kit's OSDI
compact models, and raises ``SimulationError`` when ngspice exits with an error
or prints an error, a transient operating point or a missing vector, or when a
run does not end within ``TIME_LIMIT``, 600 s, which only a hung run reaches.
An operating point that converged through any of ngspice's steppings is
valid, and ``failure(text)`` voids a run only where a stepping failed and no
later stepping of the same point completed. ngspice tries dynamic gmin, true
gmin and source stepping in that order for each point, so a stepping that
comes no later in that order starts the next point. ``values(text, names)``
reads printed ``name = number`` lines, and refuses a name that is missing,
printed twice or not a finite number.

``sahmir.provenance`` names the run behind a published figure. ``commit``
gives the last commit that changed a tracked source of the project, and
refuses it while such a source differs from HEAD. A commit of documents
alone, such as redrawn plots, leaves that name as it was. ``run_commit`` also
refuses it unless every tracked file that a sign-off report lists among its
inputs is HEAD's file, and ``date`` gives the time a report was written.
``make plots`` captions each plot with the date and commit of its run, and
``make study`` names its own in its report and in ``build/study/run.txt``
beside its samples.

``sahmir.plots`` draws the datasheet's plots with matplotlib on the Agg
backend. It reads the sign-off's ``values.csv``, the sweeps and transients
that the benches write with ``wrdata``, the decks that the benches leave in
their run folders and the study's samples, and refuses a missing or garbled
file, a sweep whose output drop is not the one in ``values.csv``, and
corners whose decks give different bench conditions. ``read_deck`` takes the
element lines, ``.param`` lines and control lines of a deck after its title
line, and ``Deck.value``, ``Deck.pwl`` and ``Deck.finds`` read a source's
value, a pwl source's points and the points at which a ``meas`` finds a
vector. Each limit line carries the row's name in its gid, such as
``rout_limit``. ``svg`` writes a figure without a date and with a fixed hash
salt, so the same figure gives the same bytes.

``sahmir.sizing.DeviceTable`` runs operating points of single ``lv_pmos`` and
``lv_nmos`` devices at a corner of the locked table. ``points`` takes a list
of devices with their ``Bias`` (drain, gate, source and bulk against VSS) and
runs them all in one deck. Each ``OperatingPoint`` holds the PSP values below,
in the model's own sense, so a PMOS in normal operation reports positive
currents and conductances.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - value
     - meaning
   * - ``ids``
     - drain current
   * - ``gm``, ``gmb``, ``gds``
     - gate, bulk and drain conductances
   * - ``vth``, ``vdss``
     - threshold and saturation voltage
   * - ``ibe``
     - current out of the bulk terminal, positive when the well is forward
       biased
   * - ``igs``, ``igd``, ``igb``
     - gate tunnelling currents to source, drain and bulk
   * - ``ijs``, ``ijd``
     - junction currents of source and drain
   * - ``cgg``, ``cbb``
     - total gate and bulk capacitances
   * - ``gjs``, ``gjd``
     - conductances of the source and drain junctions, negative for a PMOS

``times(units)`` gives the point of that many equal devices in parallel.
``Transistor.series_units`` names each unit of a series chain with its
terminals, as the netlist writes them, so that the sizing can take the
operating point of each unit of a switch stack.

``sahmir.sizing.mismatch`` reads the kit's lv mismatch parameters from its
statistical library. ``sahmir.sizing.bdrc`` sizes the bulk-driven mirror from
its ``Targets``, solves its design point at tt and at the hot corners, and
writes the lines of its netlist. ``sahmir.sizing.window`` settles the sized
mirror at every corner of the locked table and gives the operating window of
node A there, from X less 0.35 V, the forward-bias limit of the A well, up to
VDD less VDsat3 less the headroom margin of M3, beside one sigma of X, of A and
of the output drop from the kit's mismatch figures, each source named. It
solves X and A together, with M3's output conductance and the sink leg on A and
those of M1 and M2 on X, and it leaves out the input side, the switches, the
clamp and the well currents. Its hand sigmas of X and A agree with 30 schematic
samples at tt and ff_cold within the test's bound of 0.6 to 1.6. Its sigma of
the drop, which moves VSD2 + VDsat1 with the offset of X, does not, because
the loop holds X along the sweep, and it reads 1.7 to 3.7 times the sampled
sigma (a listed miss of ``tests/test_window.py``). ``sahmir.blocks.bdrc`` checks the nets of
that sizing and gives it as the schematic of ``bdrc``, so the import runs one
way only. ``sahmir.measure`` holds the measurements of the mirror's benches,
the output drop, the Rout chord, the ratio error, the sum of the signal-well
currents, the output resistance of an AC conductance, the regulation and the
node A that the dc_out bench holds, the bulk of the PMOS on IOUT whose bulk is
not a port, so that the clamp in the VDD well is passed over. Each raises ``MeasureError`` on a sweep
that is short, repeated, not finite or that never meets its condition, or on
a value that is missing or not a finite positive number, rather than return a
number.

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
   * - ``make check-layout``
     - builds the views and runs the layout check on every built GDS
   * - ``make signoff``
     - runs ``signoff run`` on every sign-off configuration
   * - ``make test``
     - installs the test extras and runs the unit tests with pytest
   * - ``make sizing``
     - prints the sizing of the bulk-driven mirror with its budgets, then the
       window of node A at every corner
   * - ``make study``
     - runs the study of the bulk-driven mirror outside CI and rewrites
       ``doc/bdrc_study.rst``
   * - ``make clean``
     - removes ``build``
   * - ``python -m sahmir.build [--build DIR] [CELLS]``
     - builds the named cells, or all of them, into ``DIR`` (``build`` unless
       given)

An unknown cell name stops the build with the list of known cells. A missing
kit, a refused size or a failed sizing run stops it with one line on standard
error, naming the cell and the error, and exit status 1.

Not yet built
-------------

The layout of ``bdrc`` is built now. ``sahmir.blocks.floorplan`` composes the
primitives into the whole mirror and routes it with the router above, and the
datasheet "Bulk-driven regulated cascode mirror" describes it in its section
Layout. The following parts of "Sahmir architecture" are not in the library
yet.

- ``MatchedPair`` draws one well shared by both devices, and separate wells for
  each device are still to come.
- ``Transistor.cell`` and ``MatchedPair`` put their Metal2 tracks over the
  channel, so they refuse a finger too narrow for them, and so does a
  ``FlankedDevice`` of series units, whose joins must lie over the channel. A
  ``FlankedDevice`` of one unit routes a narrower finger under the row.
- The whole of ``gdrc``, the gate-driven reference mirror.
- The project's own scripts for LU.b and the wide-metal spacing rules.
