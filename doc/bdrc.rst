Bulk-driven regulated cascode mirror
====================================

``bdrc`` is a PMOS current mirror for 10 uA on a 1.2 V supply. Its output
cascode is regulated through its bulk, so the output holds a high impedance
down to about 0.3 V below VDD. This datasheet covers the block at schematic
level. It has no layout yet, and its power-down devices are placeholders.

Circuit
-------

M5 takes the input current and M2 copies it to the output. Both have their
gates on the gate line VG and their bulks on IIN. The cascodes M4 and M1 sit
below them, with their gates on VG too. Their bulks are the nodes B and A,
which the regulation amplifiers M6 and M3 drive. Each amplifier is a PMOS with
its gate on VG and its bulk on the node that it regulates, Y for M6 and X for
M3, loaded by a sink of 1 uA. When X rises, M3 conducts more through its bulk,
A rises, and M1 passes less current, so X is held where M3 carries its sink
current. The input side does the same at Y, so X follows Y and Iout follows
Iin.

The replica MR is a diode-connected PMOS fed by the sink IR, and it holds VG
about 0.25 V of overdrive below VDD. With the gates at VSS the amplifiers could
not saturate at a safe bulk bias and their gain would stay below one. The
sinks IR, IB1 and IB2 copy IBIAS from the diode MD, each as four parallel
units of 0.5 um by 10 um in strong inversion.

The NMOS switches SR, S1 and S2 sit in the drains of the three sinks, and the
PMOS MU pulls VG to VDD, all driven by EN. Their sizes are not final, and the
shunt that carries Iin while EN is low is not in the netlist yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - ``VDD``
     - supply
     - 1.2 V supply and the sources of MR, M2, M3, M5 and M6
   * - ``VSS``
     - supply
     - ground and the sources of the sinks
   * - ``IIN``
     - input
     - the input node, into which the driving sink pulls Iin
   * - ``IOUT``
     - output
     - the mirrored current, sourced into the load
   * - ``IBIAS``
     - input
     - 1 uA into the bias diode MD
   * - ``EN``
     - input
     - high for normal operation, low for power-down

Devices
-------

``python3 -m sahmir.sizing.bdrc`` (``make sizing``) sizes every device from
single-device operating points at tt and prints the table below with the
design point, the operating points, the well currents, the mismatch terms and
the budgets.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 42

   * - device
     - kind
     - W (um)
     - L (um)
     - fingers
     - role
   * - MR
     - lv PMOS
     - 1.43
     - 4
     - 1
     - replica that sets VG
   * - M5, M2
     - lv PMOS
     - 9.84
     - 4
     - 2
     - input and output mirror devices
   * - M4
     - lv PMOS
     - 57.00
     - 0.5
     - 12
     - input cascode, in triode
   * - M1
     - lv PMOS
     - 45.60
     - 0.5
     - 10
     - output cascode
   * - M6, M3
     - lv PMOS
     - 2.67
     - 10
     - 1
     - input and output regulation amplifiers
   * - MD, IR, IB1, IB2
     - lv NMOS
     - 0.50
     - 10
     - 1, four units each
     - bias diode and the sinks of the replica and both amplifiers
   * - SR, S1, S2
     - lv NMOS
     - 2.00
     - 2
     - 1
     - sink drain switches, placeholders
   * - MU
     - lv PMOS
     - 1.00
     - 2
     - 1
     - pull-up of VG in power-down, placeholder

Operating point
---------------

The hand design point at tt, with Iin = 10 uA and Vout = 0.6 V, is the one
that the sizing solves for.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - node
     - volts
     - set by
   * - VG
     - 0.6065
     - MR carrying the replica sink
   * - X, Y
     - 0.9491, 0.9490
     - M3 and M6 carrying their sinks through the bulk
   * - A, B
     - 0.7950, 0.7917
     - M1 and M4 carrying 10 uA
   * - IIN
     - 0.8910
     - M5 and M4 in series with Iin
   * - sink gate
     - 0.3663
     - MD carrying IBIAS

The amplifier gain A3 = gmb3 / (gds3 + gds of IB2) is 9.94 at this point.
Section III.A of "A Low Voltage High Output Impedance Bulk Driven Regulated
Cascode Current Mirror" gives the output impedance as
Rout = ro1 + ro2 + ro1 ro2 (gm1 + gmb1 (1 + A3)), which is 70.0 MOhm here at
Vout = 0.6 V.

Results
-------

The rows below are from ``signoff run signoff/bdrc.toml`` on the schematic
netlist, at all seven corners of the locked table. Mismatch is three sigma of
30 fixed-seed samples at tt. No row can be signed off until the layout exists,
so every row stands in ``signoff/pending`` with the figure below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 16 18

   * - row
     - limit
     - tt
     - worst
     - worst corner
     - state
   * - output_drop
     - at most 0.40 V
     - 0.256 V
     - 0.312 V
     - ss_hot
     - met on the schematic
   * - rout
     - at least 2 MOhm
     - 109.2 MOhm
     - 30.9 MOhm
     - ff_hot
     - met on the schematic
   * - gain_error
     - at most 3%
     - 0.003%
     - 0.201%
     - ff_hot
     - met on the schematic
   * - mismatch
     - at most 3%
     - 1.64%
     - 1.64%
     - tt
     - met on the schematic
   * - well_current
     - at most 100 nA
     - 0.014 nA
     - 33.0 nA
     - ss_hot
     - met on the schematic
   * - input_drop (stretch)
     - at most 0.40 V
     - 0.310 V
     - 0.341 V
     - ss_hot
     - met on the schematic
   * - bias_current (stretch)
     - at most 4 uA
     - 3.16 uA
     - 3.20 uA
     - ff_hot
     - met on the schematic
   * - settling
     - at most 500 ns
     -
     -
     -
     - the enable bench is not written
   * - powerdown
     - at most 10 nA
     -
     -
     -
     - the power-down bench is not written
   * - area (stretch)
     - at most 2000 um2
     -
     -
     -
     - no layout

Benches
-------

``dc_out`` is a command bench, ``benches/dc_out.py``. It writes one deck that
includes the corner header and the netlist, sweeps Vout from 0 to 1.2 V in
5 mV steps with ``reltol`` at 1e-6, and takes the operating point at 0.6 V. It
finds every lv PMOS of ``bdrc`` whose bulk is IIN, A, B, X or Y by reading the
netlist, so the renumbered devices of an extracted netlist are found as well,
and sums the magnitudes of their ``ibe``. It prints ``drop_v``, ``rout_mohm``,
``gain_error_pct``, ``ratio_error_pct``, ``well_na`` and ``bias_ua``, and exits
with 1 when a run fails or a figure cannot be computed and with 2 when the
sign-off environment is missing. ``dc_in`` is a plain deck that prints
``drop_v``, VDD less V(IIN) at 10 uA. In both, Iin and IBIAS are ideal sources
of the bench, and IBIAS has its own supply node so that it is not counted in
``bias_ua``.

Budgets
-------

The sizing prints each budget of "Sahmir architecture" with its figure. These
are the lines of the run behind the device table.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 24

   * - budget
     - figure
     - target
     - state
   * - output drop, VSD2 + VDsat1
     - 0.368 V
     - at most 0.30 V
     - unmet by 0.068 V
   * - input drop
     - 0.309 V
     - at most 0.25 V
     - unmet by 0.059 V
   * - gain of M3, A3
     - 9.94
     - above 1
     - met
   * - hand Rout
     - 70.0 MOhm
     - at least 10 MOhm
     - met
   * - gain error, finite Rout
     - 0.042%
     - at most 0.4%
     - met
   * - gain error, X against Y
     - 0.004%
     - at most 0.5%
     - met
   * - gain error, well diodes at ff_hot
     - 0.572%
     - at most 1%
     - met
   * - gain error, gate leakage at ff_hot
     - 0.018%
     - at most 0.1%
     - met
   * - gain error with 1% margin
     - 1.64%
     - at most 3%
     - met
   * - mismatch, three sigma
     - 2.02%
     - at most 2.4%
     - met
   * - forward bias of the A and B wells
     - 0.154 V, 0.157 V
     - at most 0.21 V
     - met
   * - well current at ff_hot
     - 31.7 nA
     - at most 100 nA
     - met
   * - bias current
     - 3 uA
     - at most 4 uA
     - met
   * - area estimate
     - 2209 um2
     - at most 2000 um2
     - unmet by 209 um2

The two drop budgets are the architecture's hand budgets and are tighter than
the rows. The schematic meets both rows at every corner, with 0.312 V and
0.341 V at ss_hot. The drop budget VSD2 + VDsat1 counts the full VDsat of M1,
while the simulated output holds 99% of its current a little into the triode
edge of M1. The area estimate scales the gate area, 283 um2, by the ratio of
area to gate area of the primitives' centroid cell. It is held by a pending row
until the layout measures it.

The largest mismatch term is the sink mismatch, 0.567% at one sigma, which
moves X against Y by the sink current over gmb3 and reaches Iout through the
Early voltage of M2. The 30-sample run gives 1.64% at three sigma against the
hand sum of 2.02%, within the spread that thirty samples allow.

Checks of the hand analysis
---------------------------

The sizing tests compare the hand figures with schematic runs of the netlist
that the same sizing writes, at tt. The figures below are what their decks
printed for the sizing above.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand
     - simulated
     - tolerance of the test
   * - A3 against the schematic's operating point
     - 9.94
     - 9.63
     - 25%
   * - Rout at Vout = 0.6 V against an AC run
     - 70.0 MOhm
     - 79.5 MOhm
     - 25%
   * - chord against the AC conductance integrated from 0.3 V to 0.6 V
     - 109.19 MOhm
     - 109.18 MOhm
     - 2%
   * - well current of a stand-in at 0.8 V and 21 C against the diode equation
     - 2155 nA
     - 2181 nA
     - 5%

The chord exceeds the small-signal Rout at 0.6 V, because Rout rises toward
lower Vout, 143 MOhm at 0.3 V in the same AC run. The diode equation takes the
ideal term of the kit's JUNCAP2 parameters, which holds at high forward bias
only. At the 0.15 V to 0.31 V of forward bias in the design, recombination in
the junction dominates, and single-device runs at 21 C gave a bulk current 26
times the ideal term at 0.4 V. The sizing therefore takes every well current
from PSP's ``ibe`` and never from the diode equation.

Gaps
----

The block has no layout, so DRC, LVS, extraction, the LEF and the area row
have nothing to judge. The power-down devices are placeholders, the shunt on
IIN is missing, and the enable and power-down benches are not written. The
junctions between the signal wells and the substrate are in neither PSP nor
the netlist, and neither is the vertical PNP from the PMOS sources through the
wells to the substrate. M2 and M5 work at the edge of saturation. The
sizing's operating points give them an Early voltage of about 1.6 V at tt
against the 10 V that the architecture assumed, so X against Y costs six times
more on Iout than planned. The study runs of the architecture, the VSS case,
the sweep of VG, the well junctions, 300 mismatch samples and the corner
crossings, are not run yet.
