Bulk-driven regulated cascode mirror
====================================

``bdrc`` is a PMOS current mirror for 10 uA on a 1.2 V supply. Its output
cascode is regulated through its bulk, so the output holds a high impedance
down to about 0.3 V below VDD. This datasheet covers the block at schematic
level. It has no layout yet.

Circuit
-------

M5 takes the input current and M2 copies it to the output. Both have their
gates on the gate line VG and their bulks on IIN. The cascodes M4 and M1 sit
below them, with their gates on VG too. Their bulks are the nodes B and A,
which the regulation amplifiers M6 and M3 drive. Each amplifier is a PMOS with
its gate on VG and its bulk on the node that it regulates, Y for M6 and X for
M3, loaded by a sink of 1.25 uA. When X rises, M3 conducts more through its
bulk, A rises, and M1 passes less current, so X is held where M3 carries its
sink current. The input side does the same at Y, so X follows Y and Iout
follows Iin.

The replica MR is a diode-connected PMOS fed by the sink IR, and it holds VG
about 0.25 V of overdrive below VDD. With the gates at VSS the amplifiers could
not saturate at a safe bulk bias and their gain would stay below one. The
sinks copy IBIAS from the diode MD in units of 0.5 um by 10 um in strong
inversion, four for IR and five each for IB1 and IB2.

Power-down and enable
---------------------

When EN is low, MU pulls VG to VDD, which turns every PMOS of the mirror off,
and the switches SR, S1 and S2 open the drains of IR, IB1 and IB2. The sink
gate line stays biased, so IBIAS keeps flowing in MD. Each switch is a stack of
two 0.5 um by 0.13 um NMOS devices, since at ff and 125 C a longer lv NMOS
leaks more than a short one.

The detector MK, a copy of MR with its gate on VG, works against the sink ID
of 0.25 uA. Its drain D stays low while VG is above about 0.1 V over its final
level and goes high once MK can carry more than ID. While D is low and EN is
high, the fast path MF1 and MF2 pulls VG down from VDD. The gate line carries
about 1.46 pF of gate capacitance at tt, which the replica's 1 uA alone would
slew at about 1.5 us per volt. MF2 carries about 39 uA at mid-swing.

D also drives the shunt MS from VDD to IIN. While EN is low, MS carries the
current that the driving sink still draws out of IIN, so the IIN well is not
forward biased, and it lets go of IIN as VG reaches the level at which M5
takes the current over.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - node
     - EN low
     - EN high
     - held by
   * - VG
     - VDD
     - 0.607 V at tt
     - MU in power-down, MR and IR in operation
   * - D
     - VSS
     - near VDD
     - ID in power-down, MK in operation
   * - IIN
     - VDD less the drop of MS
     - 0.890 V at tt
     - MS in power-down, M5 and M4 in operation
   * - A, B, X, Y
     - floating
     - 0.80 V to 0.95 V at tt
     - the regulation loops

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

EN is a 1.2 V CMOS input with no hysteresis. Its timing is below, from
``signoff run signoff/bdrc.toml`` on the schematic at the seven corners of the
locked table, with Iin = 10 uA drawn through the whole run and a load of
200 fF in parallel with 60 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - quantity
     - tt
     - worst
     - worst corner
   * - EN rising through VDD/2 to Iout within 1% for good
     - 207 ns
     - 396 ns
     - ff_cold
   * - highest forward bias of the IIN well over power-down and enable
     - 0.323 V
     - 0.369 V
     - ss_hot
   * - current from VDD with EN low, IIN and IBIAS at zero
     - 0.15 nA
     - 7.59 nA
     - ff_hot

Devices
-------

``python3 -m sahmir.sizing.bdrc`` (``make sizing``) sizes every device from
single-device operating points at tt and prints the table below with the
design point, the operating points, the well currents, the power-down
leakage by device, the mismatch terms and the budgets.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 12 42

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
     - 49.10
     - 0.25
     - 10
     - input cascode, in triode
   * - M1
     - lv PMOS
     - 37.44
     - 0.25
     - 8
     - output cascode
   * - M6, M3
     - lv PMOS
     - 3.36
     - 10
     - 1
     - input and output regulation amplifiers
   * - MD, IR
     - lv NMOS
     - 0.50
     - 10
     - 1, four units each
     - bias diode and replica sink
   * - IB1, IB2
     - lv NMOS
     - 0.50
     - 10
     - 1, five units each
     - sinks of the amplifiers
   * - SR, S1, S2
     - lv NMOS
     - 0.50
     - 0.13
     - 1, two in series each
     - sink drain switches
   * - MU
     - lv PMOS
     - 1.00
     - 1
     - 1
     - pull-up of VG in power-down
   * - MK
     - lv PMOS
     - 1.43
     - 4
     - 1
     - detector of the gate line
   * - ID
     - lv NMOS
     - 0.50
     - 10
     - 1
     - detector sink
   * - MF1
     - lv NMOS
     - 1.00
     - 0.13
     - 1
     - enable switch of the fast path
   * - MF2
     - lv PMOS
     - 2.00
     - 0.5
     - 1
     - fast pull-down of VG
   * - MS
     - lv PMOS
     - 4.00
     - 0.5
     - 1
     - shunt from VDD to IIN

Operating point
---------------

The hand design point at tt, with Iin = 10 uA and Vout = 0.6 V, is the one
that the sizing solves for. It takes each amplifier sink through its switch.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - node
     - volts
     - set by
   * - VG
     - 0.6068
     - MR carrying the replica sink
   * - X, Y
     - 0.9502, 0.9502
     - M3 and M6 carrying their sinks through the bulk
   * - A, B
     - 0.8014, 0.8019
     - M1 and M4 carrying 10 uA
   * - IIN
     - 0.8896
     - M5 and M4 in series with Iin
   * - sink gate
     - 0.3663
     - MD carrying IBIAS

The amplifier gain A3 = gmb3 / (gds3 + gds of IB2) is 9.23 at this point.
Section III.A of "A Low Voltage High Output Impedance Bulk Driven Regulated
Cascode Current Mirror" gives the output impedance as
Rout = ro1 + ro2 + ro1 ro2 (gm1 + gmb1 (1 + A3)), which is 37.3 MOhm here at
Vout = 0.6 V. Without the loop, A3 = 0, the same expression still gives about
12 MOhm.

Results
-------

The rows below are from ``signoff run signoff/bdrc.toml`` on the schematic
netlist, at all seven corners of the locked table. Mismatch is three sigma of
30 fixed-seed samples at tt. iin_well_powerdown is the project's own row,
held to the input drop limit. No row can be signed off until the layout
exists, so every row stands in ``signoff/pending`` with the figure below.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 14 22

   * - row
     - limit
     - tt
     - worst
     - worst corner
     - state
   * - output_drop
     - at most 0.40 V
     - 0.243 V
     - 0.312 V
     - ss_hot
     - met on the schematic
   * - rout
     - at least 2 MOhm
     - 73.1 MOhm
     - 18.4 MOhm
     - ss_hot
     - met on the schematic
   * - gain_error
     - at most 3%
     - 0.029%
     - 0.215%
     - ss_hot
     - met on the schematic
   * - mismatch
     - at most 3%
     - 1.79%
     - 1.79%
     - tt
     - met on the schematic
   * - settling
     - at most 500 ns
     - 207 ns
     - 396 ns
     - ff_cold
     - met on the schematic
   * - powerdown
     - at most 10 nA
     - 0.150 nA
     - 7.59 nA
     - ff_hot
     - met on the schematic
   * - well_current
     - at most 100 nA
     - 0.014 nA
     - 34.8 nA
     - ss_hot
     - met on the schematic
   * - iin_well_powerdown
     - at most 0.40 V
     - 0.323 V
     - 0.369 V
     - ss_hot
     - met on the schematic
   * - input_drop (stretch)
     - at most 0.40 V
     - 0.316 V
     - 0.343 V
     - ss_hot
     - met on the schematic
   * - bias_current (stretch)
     - at most 4 uA
     - 3.90 uA
     - 3.97 uA
     - ff_hot
     - met on the schematic
   * - area (stretch)
     - at most 2000 um2
     -
     -
     -
     - no layout

The study of the block, "Study of the bulk-driven mirror", runs the crossings
of process and temperature that the locked table leaves out, the case with
the gates at VSS, a sweep of the gate level, the smallest M3 and 300 mismatch
samples. ``make study`` regenerates it.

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
``drop_v``, VDD less V(IIN) at 10 uA.

``enable`` steps EN from 0 V to VDD at 100 ns in 1 ns and runs 3 us with
Iin = 10 uA throughout. It reads the final Iout at 3 us and prints
``settle_ns``, the time from EN through VDD/2 to the last crossing of the 1%
band, and ``iin_well_max_v``, the highest VDD less V(IIN) over the run. It
integrates with gear, because the trapezoidal rule rang in the load
capacitor's current. ``powerdown`` holds EN at 0 V, Iin and IBIAS at zero and
Vout at 0.6 V, and prints ``ipd_na``, the current that VDD delivers. In every
bench Iin, IBIAS and the load are ideal elements of the bench, and IBIAS has
its own supply node so that it is not counted in the block's supply current.

Faults
------

``tests/faults/shrink_m3.patch`` is a deliberate test bug that takes M3 to the
smallest legal lv PMOS, 0.15 um by 0.13 um. Every whole run plants it twice.
As ``shrink_m3_gain_error`` it is caught by the gain_error row, which reads
8.8% at ff_cold. As ``shrink_m3`` it is meant to fail the rout row and does
not, since the smallest device is stronger than the sized M3 and M1 alone
holds Rout near 12 MOhm by the hand expression. The schematic with the patch
gives 5.1 MOhm at ff_cold at worst, so ``bdrc:faults:shrink_m3`` stands in
``signoff/pending``.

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
     - 0.310 V
     - at most 0.25 V
     - unmet by 0.060 V
   * - gain of M3, A3
     - 9.23
     - above 1
     - met
   * - hand Rout
     - 37.3 MOhm
     - at least 10 MOhm
     - met
   * - gain error, finite Rout
     - 0.078%
     - at most 0.4%
     - met
   * - gain error, X against Y
     - 0.001%
     - at most 0.5%
     - met
   * - gain error, well diodes at ff_hot
     - 0.429%
     - at most 1%
     - met
   * - gain error, gate leakage at ff_hot
     - 0.018%
     - at most 0.1%
     - met
   * - gain error, leakage of MS at ff_hot
     - 0.044%
     - at most 0.1%
     - met
   * - gain error with 1% margin
     - 1.57%
     - at most 3%
     - met
   * - mismatch, three sigma
     - 1.88%
     - at most 2.4%
     - met
   * - forward bias of the A and B wells
     - 0.149 V, 0.148 V
     - at most 0.23 V
     - met
   * - well current at ff_hot
     - 30.0 nA
     - at most 100 nA
     - met
   * - settling, sum of the time constants at tt
     - 170 ns
     - at most 250 ns
     - met
   * - power-down at ff_hot, subthreshold
     - 4.42 nA
     - at most 6 nA
     - met
   * - power-down at ff_hot, junction
     - 1.94 nA
     - at most 2.5 nA
     - met
   * - power-down at ff_hot, gate tunnelling
     - 1.25 nA
     - at most 1.5 nA
     - met
   * - power-down at ff_hot, total
     - 7.61 nA
     - at most 10 nA
     - met
   * - bias current
     - 3.75 uA
     - at most 4 uA
     - met
   * - area estimate
     - 2171 um2
     - at most 2000 um2
     - unmet by 172 um2

The two drop budgets are the architecture's hand budgets and are tighter than
the rows. The schematic meets both rows at every corner, with 0.312 V and
0.343 V at ss_hot. The settling time constants are the gate line slewed by
MF2 at mid-swing (22.5 ns), the A well (47.7 ns) and the B well (74.9 ns),
each its capacitance over the amplifier's gmb times the cascode's share
gmb / (gm + gmb + gds), the IIN well over gmb5 (12.9 ns) and the load
(12.0 ns). The schematic takes 396 ns at ff_cold, more than the 250 ns that the
architecture allots, which a pending row holds. The power-down lines count
what leaves the nets that power-down holds at VDD (VDD, VG and IIN) through
channels, junctions and gate oxide, at the node voltages of a schematic run
with EN low at ff_hot. M2 leaks the most, 1.77 nA into X.

Checks of the hand analysis
---------------------------

The sizing tests compare the hand figures with schematic runs of the netlist
that the same sizing writes. In the table below, A3 is from the op run of the
study at tt, the Rout from the AC deck of the sizing test, the power-down
current from the sign-off run named above, and the well current from the test
of the dc_out bench on its stand-in.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand
     - simulated
     - tolerance of the test
   * - A3 against the schematic's operating point at tt
     - 9.23
     - 7.66
     - 25%
   * - Rout at Vout = 0.6 V against an AC run at tt
     - 37.3 MOhm
     - 63.8 MOhm
     - 25%, expected to fail
   * - power-down current at ff_hot against the schematic
     - 7.61 nA
     - 7.59 nA
     - 10%
   * - well current of a stand-in at 0.8 V and 21 C against the diode equation
     - 2155 nA
     - 2181 nA
     - 5%

The chord Rout is compared with the AC conductance integrated from 0.3 V to
0.6 V within 2% in ``test_chord_agrees_with_the_integrated_small_signal_conductance``.
The hand Rout misses the AC run, because the switch stack in each sink drain
drops about 0.27 V and works as a cascode over the sink, which raises the
real A3 and which the hand expression leaves out. The test stays in as an
expected failure. The diode equation takes the ideal term of the kit's JUNCAP2
parameters, which holds at high forward bias only, so the sizing takes every
well current from PSP's ``ibe``.

Gaps
----

The block has no layout, so DRC, LVS, extraction, the LEF and the area row
have nothing to judge. The junctions between the signal wells and the
substrate are in neither PSP nor the netlist, and neither is the vertical PNP
from the PMOS sources through the wells to the substrate. The study run at
ss_hot with the well junctions added waits for the extracted netlist. M2 and
M5 work at the edge of saturation, with an Early voltage of about 1.6 V at tt
against the 10 V that the architecture assumed. The bias current reaches
3.97 uA at ff_hot against the 4 uA stretch row. The enable bench takes the
final Iout at 3 us and sets no floor under it, so a mirror that never turned
on would show a short settling time, which the gain_error row would catch.
