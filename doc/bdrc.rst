Bulk-driven regulated cascode mirror
====================================

``bdrc`` is a PMOS current mirror for 10 uA on a 1.2 V supply. Its output
cascode is regulated through its bulk, so the output holds a high impedance
down to about 0.3 V below VDD. It has a power-down input and a clamp that
keeps its wells safe when a load holds the output at VDD. This datasheet
covers the block as laid out, from the library's primitives and its grid
router, and signed off on the netlist extracted from that layout. Its figures
are from ``signoff run signoff/bdrc.toml`` on the extracted netlist, except
where a section names the schematic, the study or the hand analysis of
``make sizing``.

Conditions
----------

Every figure is taken at the conditions below unless its row or section
gives others. The sources of Iin and IBIAS and the load are ideal elements of the
benches, and IBIAS has a supply node of its own, so the block's supply
current is its own.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - condition
     - value
   * - supply
     - VDD = 1.2 V at every corner, VSS = 0 V
   * - input current
     - Iin = 10 uA, drawn out of IIN by a sink; the transfer bench sweeps it
       from 2 uA to 20 uA
   * - bias current
     - IBIAS = 1 uA into IBIAS; the bias rows take 0.8 uA and 1.2 uA
   * - enable
     - EN at VDD; the powerdown bench holds it at 0 V with Iin and IBIAS at
       zero, and the enable bench steps it from 0 V to VDD at 100 ns in 1 ns
       with IBIAS at 1 uA throughout
   * - output voltage
     - Vout = 0.6 V from a voltage source; dc_out sweeps it from 1.2 V down
       to 0 V in 5 mV steps, and the overload bench holds it at 1.2 V and steps it
       to 0.6 V in 1 ns
   * - load
     - 200 fF in parallel with 60 kOhm to VSS in the enable bench
   * - mismatch
     - 30 fixed-seed samples of the kit's mismatch models at tt, seed N for
       sample N

The output may be held anywhere from VSS to VDD. It must not be pulled more
than 0.3 V above VDD, because the source of the clamp MC, in the VDD well,
then becomes the emitter of a vertical PNP into the substrate. No bench checks
that limit.

The seven corners are those of the locked table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - process
     - temperature
     - passives
     - VDD
   * - tt
     - tt
     - 27 C
     - typical
     - 1.2 V
   * - ss_hot
     - ss
     - 125 C
     - wcs
     - 1.2 V
   * - ff_cold
     - ff
     - -40 C
     - bcs
     - 1.2 V
   * - ss_cold
     - ss
     - -40 C
     - bcs
     - 1.2 V
   * - ff_hot
     - ff
     - 125 C
     - wcs
     - 1.2 V
   * - sf
     - sf
     - 27 C
     - typical
     - 1.2 V
   * - fs
     - fs
     - 27 C
     - typical
     - 1.2 V

Electrical characteristics
--------------------------

Every figure below is from one whole run of ``signoff run signoff/bdrc.toml``
at all seven corners, made from 06:57 to 07:16 UTC on 2026-12-26 by
``.ci/run`` in a fresh clone of commit ``bc816b8`` with an empty HOME. It ran
on the netlist that it extracted from the layout,
``build/signoff/bdrc/netlists/bdrc.spice``, whose sha256 prefix was
``27a96ae87a87`` in that run. Magic names the pieces of a net differently at
every extraction, so the digest changes from run to run while the layout does
not, and the run is named by its date and commit instead. The run took 18 min
54 s of wall time on eight cores, which it shared with a run of ``make study``
on four workers. It ended SIGNOFF OPEN: lef, lock, rebuilt, lvs, pex and drc
passed, 13 of the 16 items of spec passed, and 7 of the 8 faults were caught
(section "Sign-off run"). An earlier whole run in a fresh clone of commit
``b2ba146``, whose dc_out bench swept from 1.2 V down, gave the same figures
within 8e-4 of each.

The worst figure is the one nearest its limit, and the best the one farthest
from it, each with its corner. The margin is the distance from the worst
figure to the limit in the row's unit, and for regulation also as a share of
the limit. The rows regulation, iin_well_powerdown, overload_well_na,
recovery_ns, regulation_mismatch, output_drop_mismatch, gain_error_bias and
well_current_bias are the project's own, and transfer and input_drop_bias its
own stretch rows. The two mismatch rows take the 30 samples at every corner,
so their typical column gives the least or greatest of the 30 at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 14 20 16 18 12

   * - row
     - limit
     - worst (corner)
     - typical, tt
     - best (corner)
     - margin
   * - output_drop
     - at most 0.40 V
     - 0.313 V (ss_hot)
     - 0.260 V
     - 0.231 V (ff_cold)
     - 87 mV
   * - rout
     - at least 2 MOhm
     - 31.5 MOhm (ff_hot)
     - 60.9 MOhm
     - 77.6 MOhm (sf)
     - 29.5 MOhm
   * - gain_error
     - at most 3%
     - 0.319% (ss_hot)
     - 0.042%
     - 0.026% (fs)
     - 2.68%
   * - mismatch
     - at most 3%
     - 2.04% (tt, mean + 3 sigma)
     -
     - -1.93% (tt, mean - 3 sigma)
     - 0.96%
   * - settling
     - at most 500 ns
     - 354 ns (ss_cold)
     - 220 ns
     - 163 ns (ff_cold)
     - 146 ns
   * - powerdown
     - at most 10 nA
     - 6.84 nA (ff_hot)
     - 0.126 nA
     - 0.020 nA (ss_cold)
     - 3.16 nA
   * - well_current
     - at most 100 nA
     - 26.2 nA (ss_hot)
     - 0.056 nA
     - 0.0001 nA (ss_cold)
     - 73.8 nA
   * - regulation
     - at least 3
     - 3.26 (ff_hot)
     - 4.78
     - 5.77 (sf)
     - 0.26, 9%
   * - iin_well_powerdown
     - at most 0.40 V
     - 0.344 V (ss_hot)
     - 0.284 V
     - 0.252 V (ff_cold)
     - 56 mV
   * - overload_well_na
     - at most 100 nA
     - 45.7 nA (ss_hot)
     - 0.051 nA
     - 0.0001 nA (ss_cold)
     - 54.3 nA
   * - recovery_ns
     - at most 500 ns
     - 328 ns (fs)
     - 325 ns
     - 50.3 ns (ss_hot)
     - 172 ns
   * - regulation_mismatch
     - at least 3
     - 1.79 (ss_hot, sample 17)
     - 3.44, least of 30
     - 11.4 (ss_cold, sample 9)
     - missed
   * - output_drop_mismatch
     - at most 0.40 V
     - 0.339 V (ss_hot, sample 17)
     - 0.271 V, greatest of 30
     - 0.222 V (ss_cold, sample 10)
     - 61 mV
   * - gain_error_bias
     - at most 3%
     - 7.99% (ff_hot, 1.2 uA)
     - 0.371% at 0.8 uA, 6.39% at 1.2 uA
     - 0.285% (ss_cold, 0.8 uA)
     - missed
   * - well_current_bias
     - at most 100 nA
     - 158 nA (ss_hot, 0.8 uA)
     - 0.095 nA at 0.8 uA, 64.6 nA at 1.2 uA
     - 0.0001 nA (ss_cold, 0.8 uA)
     - missed
   * - input_drop (stretch)
     - at most 0.40 V
     - 0.317 V (ss_hot)
     - 0.280 V
     - 0.252 V (ff_cold)
     - 83 mV
   * - bias_current (stretch)
     - at most 4 uA
     - 3.88 uA (ff_hot)
     - 3.83 uA
     - 3.77 uA (ss_cold)
     - 0.12 uA
   * - area (stretch)
     - at most 2000 um2
     - 10278 um2 (bounding box)
     -
     -
     - missed
   * - transfer (stretch)
     - at most 3%
     - 21.3% (ff_hot)
     - 19.4%
     - 17.3% (ss_cold)
     - missed
   * - input_drop_bias (stretch)
     - at most 0.40 V
     - 0.433 V (ss_hot, 0.8 uA)
     - 0.396 V at 0.8 uA, 0.213 V at 1.2 uA
     - 0.189 V (ff_cold, 1.2 uA)
     - missed

The mismatch row runs at tt only and judges both ends of three sigma about
the mean of its 30 samples, the upper end in the worst column and the lower
in the best. The study's section "Mismatch on the extracted netlist" runs 300
samples of the netlist that ``make study`` extracts itself. In its run that
started at 06:48 UTC on 2026-12-26 at commit ``7c71f22``, whose extracted
netlist had the sha256 prefix ``6e63468b0a38``, three sigma is 2.072% about a
mean of 0.041%, inside the row's 3% and the true 2.4% that "Sahmir
architecture" sizes for, and the worst sample reads 2.955% (seed 145).

The same study run takes the dc_out bench through the crossings of process
and temperature that the locked table leaves out, each with typical
passives, in its section "Corner crossings on the extracted netlist". Every
row is met there, the nearest to failing being the output drop of 0.314 V, Rout
of 30 MOhm, the bias current of 3.86 uA and the regulation of 3.24, all at fs
125 C, and the gain error of 0.319% and the well current of 26.2 nA at ss
125 C.

Typical performance
-------------------

``make plots`` (``python3 -m sahmir.plots``) draws the figures below with
matplotlib into ``doc/plots`` from the spec folder of the last whole run of
``signoff run signoff/bdrc.toml`` under ``build/signoff/bdrc`` and from the
samples of the study's section "Mismatch on the extracted netlist". Each plot shows every corner of
the locked table and draws the limit of its row where the row applies it, and
its caption takes the bench conditions from the decks that the run left in
its folders. The caption names the run by its date and by the last commit
that changed a tracked source, with the digest of the netlist or the samples
that it was drawn from. ``make plots`` refuses to draw while a tracked source
differs from HEAD, or while a file that the run read is not HEAD's file. The
files carry no date, so a second ``make plots`` on the same run writes the
same bytes.

.. figure:: plots/iout_vout.svg
   :alt: Iout against Vout at the seven corners, with the output_drop limit

   Iout against Vout at the seven corners, the dc_out sweeps of the whole
   run of ``signoff run signoff/bdrc.toml``, with the output_drop limit.

.. figure:: plots/rout_vout.svg
   :alt: local Rout against Vout at the seven corners, with the rout limit

   Local Rout against Vout inside compliance at the seven corners, from the
   dc_out sweeps of the whole run of ``signoff run signoff/bdrc.toml``.

The local Rout is the inverse slope of a least-squares line through nine
points of the sweep, 40 mV. In the whole run of section "Electrical
characteristics", which the plots name, it stays above 24 MOhm over the chord
from 0.3 V to 0.6 V that the rout row takes, falls below 2 MOhm from 0.83 V
(ss_hot) to 0.92 V (ff_cold and ss_cold) upwards, and reaches 0.27 MOhm (tt
and ss_cold) to 0.35 MOhm (ff_hot) at the last point inside compliance, as
finding 18 of "Design review record" expected. The row is not changed.

.. figure:: plots/iout_iin.svg
   :alt: Iout against Iin at the seven corners, with Iout = Iin and the transfer band

   Iout against Iin at Vout = 0.6 V at the seven corners, the transfer sweeps
   of the whole run of ``signoff run signoff/bdrc.toml``, with the band of the
   transfer row.

.. figure:: plots/enable.svg
   :alt: Iout against time after EN rises, at the seven corners, with the settling limit

   Iout after EN rises at 100 ns at the seven corners, the enable transients
   of the whole run of ``signoff run signoff/bdrc.toml``, with the settling
   limit.

At the EN edge Iout dips below zero in the same run, to between -4.5 uA
(ff_cold) and -7.7 uA (ss_hot), before it rises to its final value.

.. figure:: plots/ratio_error.svg
   :alt: histogram of the ratio error of 300 mismatch samples, with the mismatch limit

   Ratio error of the 300 mismatch samples of the extracted netlist at tt,
   from the run of ``make study`` that started at 00:46 UTC on 2026-12-26 at
   commit ``c44851ebd13d``.

Gaps
----

The junctions between the signal wells and the substrate are in neither PSP
nor the extracted netlist, since Magic extracts no well diode. The study's
section "Well junctions" adds the kit's n-well to substrate diode
``ddnwpsub``, one per well with the drawn area and perimeter of the wells A,
B, X, Y, IIN and VDD, to a copy of the netlist that ``make study`` extracts,
and runs it at ss_hot against the same netlist without them, in the study run
of section "Electrical characteristics".

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 18 20

   * - figure
     - row
     - without
     - with
     - state
   * - settle_ns
     - settling
     - 253 ns
     - 265 ns (+5.0%)
     - met
   * - regulation
     - regulation
     - 3.68
     - 3.68
     - met
   * - ipd_na
     - powerdown
     - 1.38 nA
     - 3.85 nA
     - met
   * - well_na
     - well_current
     - 26.2 nA
     - 26.3 nA
     - met

The dc_out bench counts in well_na only the bulk currents of the PMOS
devices in the signal wells, so the current of the added junctions appears
in the powerdown figure, which reads the whole current from VDD, and not in
well_na. The study's unit test
``test_the_well_junction_has_the_architectures_capacitance`` holds the diode
against a hand calculation: at tt and zero bias its AC capacitance for the A
well is 27.3 fF, against 21.6 fF from the 0.07 fF/um2 and 0.47 fF/um of
"Sahmir architecture".

The vertical PNP from the PMOS sources through the IIN well to the substrate
is not modelled. The row iin_well_powerdown holds the forward bias of that
well to 0.40 V over power-down and enable with IBIAS on before EN rises, and
reads 0.344 V at worst (ss_hot).

The block misses the rows gain_error_bias and well_current_bias at the ends
of the bias range (section "Bias range"). Both are recorded as out of reach
in their rows of ``signoff/bdrc.toml``, each naming the four attempt records
of the study's section "Bias range": "Bias range attempt: MR on a copy of
M5", "Bias range attempt: MR, IB1 and IB2 on a copy of M5", "Bias range
attempt: A copy of M5 into the bias diode" and "Bias range attempt: M2 and M5
on a gate line of their own". The fault ``shrink_m3`` is not caught by the
rout row, out of reach as "Sahmir architecture", section "Build, sign-off and
CI", expects (section "Faults"). The block misses the stretch rows area,
with 10278 um2 against 2000 um2 (section "Layout"), transfer (section
"Transfer range") and input_drop_bias.

The rout row takes the chord from 0.3 V to 0.6 V, so the local Rout near the
compliance edge, down to 0.36 MOhm, is in no row (section "Typical
performance"). The regulation row has 9% of margin at ff_hot, 3.26 against 3,
and regulation_mismatch is missed at ss_hot and ff_hot (section "Operating
window of node A"). M2 and M5 work at the edge of saturation, so their Early
voltage is far below the 10 V that the architecture assumed, and the sink
mismatch reaches Iout through it. The hand design point equalises B and A at
tt only, and at the hot corners B sits up to 92 mV above A (``make sizing``).
The enable bench takes the final Iout at 3 us and sets no floor under it, so a
mirror that never turned on would show a short settling time, which the
gain_error row would catch.

The layout check reads two arrays of one size stacked in one ring as one
array, which its unit tests hold as a strict expected failure. The block has
no such pair, since each of its arrays has a ring of its own. The router rips
nothing up, so a changed floorplan can fail to route, and ``draw`` then stops
with the net that it cannot join. The project's scripts for LU.b and the
wide-metal spacing rules are not written yet, so neither rule is measured on
the block, and sign-off runs no density or antenna rules on it.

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
sinks copy IBIAS from the diode MD in units of 0.3 um by 10 um, four for IR
and five each for IB1 and IB2. A narrow unit runs in stronger inversion than a
wide one of the same length, and its output resistance is about twice as high.

The cascodes are narrow, so that M1 needs about 0.35 V of forward bias on the
A well at tt. M1 works near its threshold, so it conducts more as it warms and
needs less forward bias at 125 C, which lifts A towards X. The forward bias
that is left there, 0.19 V to 0.22 V, keeps M3 saturated with 0.14 V to
0.17 V to spare.

The clamp MC is a PMOS of 0.5 um by 4 um from the output into A, with its gate
on VG and its bulk in the VDD well. It conducts once the output stands a PMOS
threshold above the gate line, wherever A sits, and inside the compliance
range its well, 0.3 V to 0.6 V above the output, raises that threshold
further, so MC is off there. When a load holds the output above its
compliance, X follows it up to VDD, M3 loses its forward bias, and MC feeds A
from the output and keeps the A well from taking the current of IB2 (section
"Overload").

The first layout's clamp was an NMOS from X to A with its gate on the output,
which conducted a few nanoamperes wherever A sat within an NMOS threshold of
the output. That current rose with Vout and flowed straight into A, where the
loop cannot tell it from its own signal, so it cancelled the regulation in
every mismatch sample whose A sat low, at -40 C most of all, and it moved the
output drop with A. A PMOS diode from the output with its gate on A, tried
next, did the same near the top of the compliance range, where the spread of
A set its threshold (section "Operating window of node A").

Power-down and enable
---------------------

When EN is low, MU pulls VG to VDD, which turns every PMOS of the mirror off,
and the switches SR, S1 and S2 open the drains of IR, IB1 and IB2. The sink
gate line is the IBIAS node, so it stays biased only while IBIAS flows, and
IBIAS then keeps flowing in MD. The powerdown figure is taken with IBIAS at
zero. IBIAS must be on, with its line settled, before EN rises, as in the
enable bench. Switched on with EN, IBIAS charges the line alone, Iout fails
the settling row, and the IIN well is forward biased beyond 0.40 V. Each
switch is a stack of two 0.5 um by 0.13 um NMOS devices, since at ff and
125 C a longer lv NMOS leaks more than a short one.

The detector MK, a copy of MR with its gate on VG, works against the sink ID
of 0.25 uA. Its drain D stays low while VG is above about 0.1 V over its final
level and goes high once MK can carry more than ID. While D is low and EN is
high, the fast path MF1 and MF2 pulls VG down from VDD. The section "Gate line
at enable" of ``make sizing`` gives the gate capacitance on VG, 1.44 pF at tt,
which the replica's own current alone would slew at 1.41 us per volt, and the
current of MF2 at mid-swing, 38.6 uA.

D also drives the shunt MS from VDD to IIN. While EN is low, MS carries the
current that the driving sink still draws out of IIN, so the IIN well is not
forward biased, and it lets go of IIN as VG reaches the level at which M5
takes the current over.

The node voltages in operation are those of the hand design point of
``make sizing`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - node
     - EN low
     - EN high
     - held by
   * - VG
     - VDD
     - 0.607 V
     - MU in power-down, MR and IR in operation
   * - D
     - VSS
     - near VDD
     - ID in power-down, MK in operation
   * - IIN
     - VDD less the drop of MS
     - 0.925 V
     - MS in power-down, M5 and M4 in operation
   * - X, Y
     - floating
     - 0.960 V
     - the regulation loops
   * - A, B
     - floating
     - 0.612 V, 0.613 V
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

EN is a 1.2 V CMOS input with no hysteresis. Its timing and the power-down
current are the rows settling, iin_well_powerdown and powerdown of section
"Electrical characteristics", and the enable transients are plotted in
section "Typical performance".

Devices
-------

``python3 -m sahmir.sizing.bdrc`` (``make sizing``) sizes every device from
single-device operating points at tt and prints the table below with the
design point at tt and at the hot corners, the operating points, the output
resistance by hand, the well currents, the power-down leakage by device, the
mismatch terms and the budgets. The design choices are the fields of
``Targets``: 0.25 V of replica overdrive, 0.24 V of forward bias on the X and
Y wells, 0.35 V on the A well, 60 mV across M4 and sink units 0.3 um wide. M4
is sized at the point where the rounded output side and M5 settle, so that B
sits at A at Vout = 0.6 V.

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
     - 1.41
     - 4
     - 1
     - replica that sets VG
   * - M5, M2
     - lv PMOS
     - 10.08
     - 4
     - 4
     - input and output mirror devices
   * - M4
     - lv PMOS
     - 23.40
     - 0.25
     - 5
     - input cascode, in triode
   * - M1
     - lv PMOS
     - 12.18
     - 0.25
     - 3
     - output cascode
   * - M6, M3
     - lv PMOS
     - 3.30
     - 10
     - 1
     - input and output regulation amplifiers
   * - MD, IR
     - lv NMOS
     - 0.30
     - 10
     - 1, four units each
     - bias diode and replica sink
   * - IB1, IB2
     - lv NMOS
     - 0.30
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
     - 1.41
     - 4
     - 1
     - detector of the gate line
   * - ID
     - lv NMOS
     - 0.30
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
   * - MC
     - lv PMOS
     - 0.50
     - 4
     - 1
     - clamp from IOUT to A, gate on VG

Layout
------

``python3 -m sahmir.build bdrc``, which ``make`` runs, draws the block whole
and writes four views: the schematic netlist, the layout
``build/gds/bdrc.gds``, the LEF and a CDL view. The netlist, the LEF and the
CDL view are committed as ``netlist/bdrc.spice``, ``lef/bdrc.lef`` and
``netlist/bdrc.cdl``, and sign-off holds each equal to the built one. The
layout is ``sahmir/blocks/floorplan.py``. Its ``draw`` places the groups of
devices, ties every ring, routes every net with the grid router
``sahmir/primitives/router.py`` and pins the ports.

The groups lie in four rows, listed from the top. Each row's middle group
sits on the block's centre line. Groups in a row are 3 um apart, and rows 4 um
apart. The extents below include each group's ring and well.

.. list-table::
   :header-rows: 1
   :widths: 8 26 18 22 26

   * - row
     - devices
     - primitive
     - ring
     - extent (um)
   * - 1
     - M1
     - ``FlankedDevice``
     - ntap on A
     - 10.05 by 7.40
   * - 1
     - M2 and M5
     - ``CommonCentroid``
     - ntap on IIN
     - 40.12 by 19.42
   * - 1
     - M4
     - ``FlankedDevice``
     - ntap on B
     - 13.83 by 8.02
   * - 2
     - M3
     - ``FlankedDevice``
     - ntap on X
     - 35.52 by 6.64
   * - 2
     - MR, MK, MU, MF2, MS and MC
     - ``LoneDevices``
     - ntap on VDD
     - 30.76 by 8.36
   * - 2
     - M6
     - ``FlankedDevice``
     - ntap on Y
     - 35.52 by 6.64
   * - 3
     - MD, IR, IB1, IB2 and ID
     - ``CommonCentroid``
     - ptap on VSS
     - 101.52 by 39.94
   * - 4
     - SR, S1, S2 and MF1
     - ``LoneDevices``
     - none, inside the block's ring
     - 31.47 by 2.68

Each cascode and each amplifier is a ``FlankedDevice``, the device with a
dummy of its own size at each end. M1 and M4 sit 3 um either side of the M2
and M5 array, and M3 and M6 either side of the VDD well, each pair with its
inner edges mirrored about the centre line. M2 and M5 are drawn as two units
each, half the sized device, 5.04 um by 4 um in two fingers, in the pattern
``AB`` over ``BA`` inside a full ring of dummies, 4 by 4 units. The VDD well
holds MR, MK, MU, MF2, MS and the clamp MC side by side without dummies. The
switch stacks SR, S1 and S2 and MF1 lie 8 um apart along the bottom, without a
ring of their own.

The NMOS bias array holds the sink units of 0.3 um by 10 um in the pattern
below, from the top, with A for MD, B for IR, C for IB1, D for IB2 and E for
ID, inside a full ring of dummies. The dots are dummies at the ends of the
middle row.

.. code-block:: text

   CDABABD
   .CDECC.
   DBABACD

ID, of one unit, takes the centre. IB1 and IB2 have five units each, and three
of each lie off the places that a point-symmetric pattern would give them, so
that every centroid lands on the centre. The drain tracks of the array run
1.8 um apart, and each runs only from the Metal3 column of one side to the
farthest unit of its net (``short_tracks``). At the least pitch, with every
track across the whole array, each sink drain coupled about 50 fF into its
neighbours, and the extracted settling at sf read 978 ns. The wider pitch
alone gave 849 ns, and the short tracks with it 205 ns, against 179 ns on the
schematic (sign-off runs of each layout). Most of it was the coupling onto
node D of the detector, whose sink is one unit of 0.25 uA.

Every PMOS group has a well of its own, tied by its own ntap ring to the node
that the group's bulk is on, so the signal wells A, B, X, Y and IIN are apart
from each other and from VDD. The bias array has its own ptap ring on VSS.
The whole block lies inside a ptap ring on VSS, 2 um clear of the groups,
which is the ring of the switches' row.

Metal1 carries the device straps and the rings, Metal2 runs horizontally and
Metal3 vertically. Each ring is tied by a Metal2 strap along its top side on
Via1 cuts, and the router lands the ring's net there. The router joins every
net on its 600 nm grid, and a pin whose centre line lies off the grid reaches
it by a short stub on the other metal with a Via2
(``floorplan.grid_access``).

The ports are six Metal3 pins, 0.6 um by 2 um, in one row 6 um apart, 2 um
above the block's ring at its top edge, from y = 89.23 um to 91.23 um. The
positions are those of ``lef/bdrc.lef``, whose origin is the lower left
corner of the block.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - port
     - layer
     - left edge, x (um)
     - LEF use
   * - ``VDD``
     - Metal3
     - 41.03
     - ``POWER``
   * - ``VSS``
     - Metal3
     - 47.03
     - ``GROUND``
   * - ``IIN``
     - Metal3
     - 53.03
     - ``SIGNAL``
   * - ``IOUT``
     - Metal3
     - 59.03
     - ``SIGNAL``
   * - ``IBIAS``
     - Metal3
     - 65.03
     - ``SIGNAL``
   * - ``EN``
     - Metal3
     - 71.03
     - ``SIGNAL``

All other metal, on Metal1 to Metal3, is ``OBS`` in the LEF. The block is
112.66 um by 91.23 um, 10278 um2, and misses the stretch row's 2000 um2. The
bias array alone spans 101.52 um, with its 10 um units, its dummy ring and its
wide track pitch. The gate-area estimate of ``make sizing`` was 1784 um2.

The layout check of rings and dummies, ``make check-layout``
(``python3 -m sahmir.checks``), passes on ``bdrc`` with 6 arrays, the two
``CommonCentroid`` arrays and the four ``FlankedDevice`` rows, and 9 lone
groups, each named with the ring that holds it. It then finds each of the 11
devices that the block draws with dummies in the cell that the floorplan gives
it, M2 and M5 in ``bdrc_mirror``, M1, M4, M3 and M6 each in a cell of its own
and MD, IR, IB1, IB2 and ID in ``bdrc_bias``, and passes each. The nets A, B, X and Y carry
no label in the layout, so the check names their rings as ntap rings on an
unlabelled net. The kit's KLayout LVS, ``make klayout-lvs``, matches the
layout against its CDL view. The CDL view writes every MOS device as an M
card and leaves out every device whose drain, gate and source share one net,
since the kit's LVS reads no X card and drops such devices from the layout.

Output impedance and regulation
-------------------------------

Section III.A of "A Low Voltage High Output Impedance Bulk Driven Regulated
Cascode Current Mirror" gives the output impedance as
Rout = ro1 + ro2 + ro1 ro2 (gm1 + gmb1 (1 + A3)), with A3 = gmb3 (ro3 || ro_IB2).
The sizing takes ro_IB2 as the leg that A sees, the five sinks cascoded by the
two units of their switch, and adds the junctions of the X and A wells. The
source junction of M1 and the drain junction of M3 join A to X and take back
part of the amplifier's gain, and the source junction of M3 and the drain
junction of M2 load X. At 125 C these junctions are what limits the loop.
Without them the expression is the reference document's.

The project's own row ``regulation`` holds Rout with the loop closed over Rout
with A held for small signals to at least 3 at every corner, since a regulated
cascode whose loop fades at one corner is a plain cascode there. The dc_out
bench reads both at Vout = 0.6 V. The table below gives the regulation and
the rout row, the chord of Rout from 0.3 V to 0.6 V, from
``signoff run signoff/bdrc.toml`` on the extracted netlist, and the hand
figures at 0.6 V from ``make sizing``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - corner
     - rout row (MOhm)
     - regulation
     - hand Rout (MOhm)
     - hand Rout, A held (MOhm)
     - hand regulation
   * - tt
     - 60.9
     - 4.78
     - 47.0
     - 9.64
     - 4.87
   * - ss_hot
     - 32.0
     - 3.68
     - 30.5
     - 7.21
     - 4.23
   * - ff_cold
     - 54.9
     - 3.41
     -
     -
     -
   * - ss_cold
     - 61.9
     - 4.30
     -
     -
     -
   * - ff_hot
     - 31.5
     - 3.26
     - 30.2
     - 7.53
     - 4.00
   * - sf
     - 77.6
     - 5.77
     -
     -
     -
   * - fs
     - 49.8
     - 3.99
     -
     -
     -

The regulation at ff_hot is 3.26 on the extracted netlist against 3.28 on the
schematic, 9% above the row. The hand figures run high at 125 C against the AC
Rout of the schematic at 0.6 V, since the junctions of the A and X wells are
taken at their operating-point conductance only. The study's section "Sizing
attempts" records how this sizing was reached from the first one, whose
regulation fell to 1.25 at ff_hot. Its attempt 3, with the X and Y wells at
0.25 V, also meets every row and matches better, while the design keeps more
margin on the regulation row at ff_hot and less well current at 125 C.

Transfer range
--------------

The project's own stretch row ``transfer`` holds the gain error at most 3%
for Iin from 7 uA to 11 uA, the range of Fig. 8 of the reference document
scaled to 10 uA. The block misses it at every corner, with 19.4% at tt and
21.3% at ff_hot at worst (``signoff run signoff/bdrc.toml`` on the extracted
netlist).

The input cascode M4 needs a drop across it, and that drop is the forward
bias of the IIN well less that of the Y well, which M6 holds near the 0.24 V
of the design. The forward bias that M5 needs falls with Iin. In the study's
section "Transfer range", on the schematic, it is 0.151 V at 7 uA at tt, so
M4 has no drop left, B falls until its well conducts, 130 nA there, and Y
leaves X. The mirror then gives 19.4% too much at 7 uA. A lower gate overdrive
raises the forward bias that M5 needs and moves the low end down, at the cost
of forward bias and well current at the high end, as the study's gate levels
show. Against the first sizing, whose M4 was twice as wide, the study gives
19.4% against 14.5% at tt. On the netlist that ``make study`` extracts, the
study's section "Transfer on the extracted netlist" gives 17.4% at ss_cold to
21.4% at ff_hot, as on the schematic. The row stands in
``signoff/pending``.

Bias range
----------

The table holds at IBIAS = 1 uA. IBIAS from an untrimmed reference lies
anywhere from 0.8 uA to 1.2 uA, and there the block misses the project's own
rows gain_error_bias and well_current_bias, as the table below gives from
``signoff run signoff/bdrc.toml`` on the extracted netlist, which runs dc_out
and dc_in at both ends at every corner. The enable transient also fails the
settling row at both ends of that range.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - figure, worst over the corners
     - limit
     - IBIAS = 0.8 uA
     - IBIAS = 1.2 uA
   * - gain error
     - at most 3%
     - 2.33% at ss_hot
     - 7.99% at ff_hot
   * - well current
     - at most 100 nA
     - 158 nA at ss_hot
     - 109 nA at ff_hot
   * - input drop (stretch)
     - at most 0.40 V
     - 0.433 V at ss_hot
     - 0.248 V at ss_hot

MR sets VG from IBIAS, so IBIAS at 1.2 uA lowers VG. M5 then carries Iin with
less forward bias on the IIN well while M6 carries IB1 with less on Y, until
M5 has too little drop to stay saturated and Iout runs high. IBIAS at 0.8 uA
raises VG, and the IIN well needs 0.433 V of forward bias at ss_hot, where it
conducts. The hand design point of ``make sizing`` gives 0.391 V of forward
bias at 0.8 uA at tt, and dc_in on the extracted netlist 0.396 V. The study's
section "Bias range" records four attempts to make VG follow the input
current. The one that puts M2 and M5 on a gate line of their own meets both
rows and the transfer row on the schematic, but misses settling,
iin_well_powerdown, regulation and
overload_well_na, so none of them is built. Both rows are recorded as out of
reach in ``signoff/bdrc.toml`` with a record of each attempt (section
"Gaps"), and both and the stretch row stand in ``signoff/pending``.

Operating window of node A
--------------------------

The loop sets X, and A settles wherever M1 passes Iout with its source at X.
"Sahmir architecture" bounds A from below at 0.35 V under X, where the
junctions of M1 start to load the loop and the A well draws current, and from
above at VDD less VDsat3 less a margin of 50 mV, where M3 leaves saturation
and its gain collapses. Mismatch moves X where M3 carries IB2 through its
bulk, and moves A by that offset times about 1 + gm1/gmb1, some six times.
``python3 -m sahmir.sizing.window``, the second half of ``make sizing``,
settles the sized mirror at every corner and gives the window, A, and one
sigma of A from the kit's mismatch figures, each source named. The table gives
its run at commit ``b2ba146``, beside the least and greatest A of the 30
schematic samples at each corner in the study's section "Operating window over
mismatch" (the run of ``make study`` that started at 06:48 UTC on 2026-12-26
at commit ``7c71f22``).

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 14 14 20 10 16

   * - corner
     - X (V)
     - A (V)
     - lowest A (V)
     - highest A (V)
     - A +/- 3 sigma, hand (V)
     - sigma A, hand (mV)
     - A over 30 samples (V)
   * - tt
     - 0.960
     - 0.612
     - 0.610
     - 0.892
     - 0.455 to 0.768
     - 52.3
     - 0.527 to 0.776
   * - ss_hot
     - 0.935
     - 0.715
     - 0.586
     - 0.839
     - 0.555 to 0.875
     - 53.4
     - 0.662 to 0.860
   * - ff_cold
     - 0.978
     - 0.537
     - 0.628
     - 0.930
     - 0.393 to 0.681
     - 48.1
     - 0.449 to 0.674
   * - ss_cold
     - 0.979
     - 0.528
     - 0.628
     - 0.928
     - 0.361 to 0.694
     - 55.5
     - 0.439 to 0.728
   * - ff_hot
     - 0.943
     - 0.757
     - 0.593
     - 0.847
     - 0.618 to 0.897
     - 46.5
     - 0.688 to 0.860
   * - sf
     - 0.961
     - 0.613
     - 0.611
     - 0.894
     - 0.453 to 0.773
     - 53.4
     - 0.525 to 0.777
   * - fs
     - 0.958
     - 0.601
     - 0.608
     - 0.890
     - 0.449 to 0.752
     - 50.5
     - 0.519 to 0.758

The sinks set most of the spread. At tt the sink IR of the replica gives 35 mV
of the 52 mV of sigma A through VG, IB2 30 mV and the threshold of MR 21 mV,
while M1 itself gives under 1 mV. The hand sigma of A agrees with the samples.
The 300 extracted samples of the study's section "Mismatch at three corners on
the extracted netlist", in the run of ``make study`` that started at 06:48 UTC
on 2026-12-26 at commit ``7c71f22``, give 49.8 mV at tt, 45.0 mV at ff_cold
and 37.6 mV at ff_hot, against 52.3 mV, 48.1 mV and 46.5 mV by hand, and
``tests/test_window.py`` holds the hand sigma of X and of A to 30 schematic
samples at tt and ff_cold within a factor of 0.6 to 1.6. The hand sigma of the
drop, which moves VSD2 + VDsat1 with the offset of X, reads 8.2 mV at tt
against 4.0 mV over the same 300 samples, because the loop holds X along the
sweep, and the test holds it as an expected failure.

Against that spread the window holds at no corner by hand. At -40 C, nominal A
sits about 0.44 V under X, below the window, yet the junctions of M1 carry
next to nothing there, and every sample at ff_cold and ss_cold holds the
regulation in the whole run of section "Electrical characteristics". At 125 C
the window is about 0.25 V wide, narrower than the six sigma of A, and samples
fail on both sides of it, those with A low on the junctions of M1 and those
with A high on the saturation of M3.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 24 14

   * - corner
     - least regulation (sample)
     - under 3
     - greatest drop (sample)
     - over 0.40 V
   * - tt
     - 3.44 (17)
     - 0
     - 0.271 V (17)
     - 0
   * - ss_hot
     - 1.79 (17)
     - 7
     - 0.339 V (17)
     - 0
   * - ff_cold
     - 3.17 (17)
     - 0
     - 0.237 V (17)
     - 0
   * - ss_cold
     - 3.01 (17)
     - 0
     - 0.243 V (17)
     - 0
   * - ff_hot
     - 2.17 (17)
     - 13
     - 0.325 V (17)
     - 0
   * - sf
     - 3.57 (17)
     - 0
     - 0.270 V (17)
     - 0
   * - fs
     - 3.29 (17)
     - 0
     - 0.273 V (17)
     - 0

Both rows take the 30 samples of every corner of the whole run of section
"Electrical characteristics". output_drop_mismatch is met with 61 mV to spare,
and regulation_mismatch is missed in 20 of the 210 samples, all at ss_hot and
ff_hot, and stands in ``signoff/pending`` with its worst sample. At ff_hot the
study's 300 extracted samples put 90 under 3, the least at 2.02 (seed 190),
and none over 0.40 V in drop, while at tt and ff_cold all of them hold both
rows, with one sample at ff_cold void.

On the schematic, the study's section "Operating window over mismatch" gives
the clamp's part in this. With the clamp as built 16 of the 210 samples fall
under 3, all at ss_hot and ff_hot, and the greatest drop is 0.325 V. The first
layout's NMOS clamp misses 38 samples, 10 of them at ff_cold down to 0.868,
and 6 drops over 0.40 V up to 0.446 V, and the PMOS diode with its gate on A
misses 15, with drops up to 0.364 V. The edits that give M3 and M6 a gate line
VG3 of their own put M3 into weak inversion, with more gain and less VDsat.
With M1 and M4 2.5 times as wide that holds both rows in every sample, but the
same edit misses settling (1419 ns at ff_hot), iin_well_powerdown, powerdown
(10.25 nA at ff_hot) and overload_well_na (374 nA at ss_hot), since VG3 slews
on its own sink after enable, the wider M3 leaks in power-down, and M3, weak
once X reaches VDD, leaves more of IB2 to the clamp when the output is held at
VDD, so none of these edits is built.

Overload
--------

A load may hold the output above its compliance, up to VDD. X then follows
the output, M3 loses its forward bias and no longer carries IB2, and the clamp
MC takes over from the junctions of M1. The overload bench holds Vout at VDD
and then steps it to 0.6 V in 1 ns. With the clamp, the current into the
signal wells at VDD is at most 45.7 nA (ss_hot), and Iout is back inside 1%
of its final value at most 328 ns after the step (fs), in the whole run of
section "Electrical characteristics". Without it the A well takes
345 nA to 428 nA (the fault ``drop_clamp``). The hand analysis of ``make sizing``
puts the A well 0.327 V below VDD at tt with
403 nA in MC, and ``test_clamp_current_by_hand_agrees_with_the_schematic``
holds that forward bias to the schematic within 0.1 V and the clamp's current
within 10%.

MC has its gate on VG, so it turns on as the output rises a PMOS threshold
above the gate line, whatever A does, and inside the compliance range it
neither moves the output drop nor reaches A with the output's signal. The
first layout's clamp, an NMOS from X to A with its gate on the output, did
both wherever A sat low, and a PMOS diode from the output with its gate on A
did so near the top of the compliance range. The study's section "Overload
clamp" sets the clamp as built against none, the first layout's clamp and
four NMOS variants of it, the PMOS diode, a wider and a longer clamp on VG,
and a PMOS diode from X, and its section "Operating window over mismatch"
runs the first layout's clamp and the diode over the 30 samples of every
corner. In that section the clamp as built, the first layout's
clamp, the diode and the wider clamp on VG meet all five rows of the table,
while without a clamp, with the longer NMOS clamp and with the longer clamp
on VG the A well takes more than 100 nA, and the PMOS diode from X ties A to X
and misses regulation and recovery_ns.

Sign-off run
------------

The whole run of section "Electrical characteristics" also checks the layout
and its views.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - check
     - state
     - figure
   * - rebuilt
     - pass
     - ``netlist/bdrc.spice``, ``netlist/bdrc.cdl`` and ``lef/bdrc.lef``
       equal the built views
   * - lef
     - pass
     - 6 pins, 112.66 by 91.23 um, no metal outside a pin or ``OBS``
   * - lock
     - pass
     - no locked file missing or changed
   * - lvs
     - pass
     - 38 devices and 6 ports match
   * - pex
     - pass
     - 398.4 fF and 1289 resistors of wiring, parasitics ``rc``
   * - drc
     - pass
     - no violation; the density rules run only on cells that ask for them
       and ``bdrc`` does not, and the antenna rules are not run
   * - spec
     - open
     - 13 of 16 items pass, gain_error_bias and well_current_bias out of
       reach and regulation_mismatch pending; section "Electrical
       characteristics"
   * - faults
     - seven of eight caught
     - section "Faults"

The study runs the schematic outside CI in the crossings of process and
temperature that the locked table leaves out, the case with the gates at VSS,
a sweep of the gate level, the sizing attempts, the shrunk M3, the transfer
range, the attempts at the bias range, the clamps, 300 mismatch samples, and
the design and the attempts over mismatch at every corner. It also extracts
the layout itself and runs that netlist for 300 mismatch samples at tt,
ff_cold and ff_hot, the crossings, the transfer at every corner and the well
junctions at ss_hot. ``make study`` regenerates it, and its last run took 29
min 51 s of wall time for 3386 runs on four workers, beside a whole run of
``.ci/run``.

Benches
-------

``dc_out`` is a command bench, ``benches/dc_out.py``. It writes one deck that
includes the corner header and a copy of the netlist, sweeps Vout from 0.6 V
up to 1.2 V and from 0.6 V down to 0 V in 5 mV steps with ``reltol`` at 1e-6,
and takes the operating point at 0.6 V. The two halves must agree at 0.6 V as
the operating point must agree with the sweep, and they are joined into one
sweep in rising Vout, which the bench writes as ``sweep.txt`` for the plots. It finds every lv PMOS of ``bdrc`` whose bulk is IIN, A, B, X or Y by
reading the netlist, so the renumbered devices of an extracted netlist are
found as well, and sums the magnitudes of their ``ibe``. It then runs AC at
1 Hz with the loop closed and again with node A held. Node A is the bulk of
the PMOS devices on IOUT, and the bench's copy of the netlist holds it with a
capacitor to VDD inside the cell, 1e-30 F for the first run and 1 F for the
second, which leaves every DC value as it was. The extracted netlist with wire
resistance names the pieces of a net after the net, two underscores and a
suffix, such as ``a__w_4016t1``, and the bench reads each piece as its net
(``sahmir.measure.on_net``) when it finds the signal wells and node A. It
prints ``drop_v``, ``rout_mohm``, ``gain_error_pct``, ``ratio_error_pct``,
``well_na``, ``bias_ua``, ``rout_ac_mohm`` and ``regulation``, and exits with
1 when a run fails or a figure cannot be computed and with 2 when the sign-off
environment is missing. ``dc_in`` is a plain deck that prints ``drop_v``,
VDD less V(IIN) at 10 uA. Both take IBIAS from the run, dc_out from
``SIGNOFF_IBIAS`` and dc_in from the parameter ``ibias``, which the sign-off
gives after the deck's own value of 1 uA. Without it both run at 1 uA, and
dc_out refuses a value that is not a positive number.

Where Newton iteration from zero fails, ngspice tries dynamic gmin stepping,
then true gmin stepping, then source stepping, and stops at the first that
completes. Magic names the pieces of a net differently at every extraction,
so the same circuit reaches ngspice with its nodes in another order, and a
sample that converges at once on one extraction needs true gmin or source
stepping on another. The command benches run ngspice through
``sahmir.ngspice``, which takes a point that any completed stepping reached.
It voids a run on a line that reports an error, on a transient operating
point, whose capacitors may still be charging, on a stepping that failed with
no later stepping of the same point completing, and on a value that is
missing or not a number. dc_out then compares its operating point with its
own sweep at 0.6 V and exits with 1, printing both currents, when they differ
by more than 1e-4 of the swept value, so that a second operating point cannot
pass unseen. The test deck ``tests/cases/source_stepping.sp`` converges only
through source stepping, and gives the same node voltages within 1e-4 as
ngspice finds from a ``.nodeset`` at that solution.

The sweep starts at 0.6 V because both of its ends failed on some orderings.
In the whole run of ``.ci/run`` on a fresh clone of commit ``23eac14``, sample
23 at tt reached its first point at 0 V only by a transient operating point,
after every stepping had failed, and in the study run that started at 06:14
UTC on 2026-12-26 at commit ``b2ba146``, whose sweep ran from 1.2 V down,
sample 78 of the extracted netlist at ff_cold did the same at 1.2 V. Each of
the two decks converges from the other end, and both converge from 0.6 V
through dynamic gmin stepping. Sample 78 at ff_cold, in the study runs of
06:14 and 06:48 UTC, failed again at the first point of the halves from 0.6 V,
though the bare operating point there converged, because the first point of a
sweep runs under the sweep's own iteration limit, ``itl2``, 50 by default. The
deck now sets it to 500, and that sample converges with it in both
extractions. The option came after the whole run and the study run that this
datasheet quotes, and it changes only how many iterations the first point may
take.

In the whole run of ``.ci/run`` on a fresh clone of commit ``f0db045``, sample
3 at ss_cold converged in both halves, but its bare operating point and the
operating point of its AC run with node A held were reached only by transient
ones. These put Iout 0.019% above the sweep at 0.6 V, past the agreement that
dc_out asks, and the held conductance at 476 nS against 94.0 nS, which no check
compares with a second point. Dynamic gmin stepping lowers gmin by up to 10
times a step by default, and the deck now sets ``gminfactor`` to 3. The 252
dc_out decks of that run, those of the faults included, were run again with and
without the option. With it every one converges, every operating point agrees
with the sweep at 0.6 V, and no figure of a deck that converged without it
moves by more than 2.1e-7 of itself.

Ten runs of ``signoff sim signoff/bdrc.toml dc_out --samples 30``, each on a
fresh extraction of one build of commit ``3f54023756fb`` (six distinct
netlist digests), and three whole runs of ``signoff run signoff/bdrc.toml``,
each in a fresh clone of that commit with an empty HOME, were made on
2026-12-25 from 21:08 to 21:20 UTC. None of their runs was void.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ten dc_out runs
     - three whole runs
   * - runs of dc_out (7 corners, 30 samples at tt, 14 bias points)
     - 510
     - 153
   * - void runs
     - 0
     - 0
   * - points that needed true gmin stepping
     - 5, in 3 of the runs
     - 2, in 2 of the runs
   * - points that needed source stepping
     - 4, in 4 of the runs
     - 2, in 2 of the runs
   * - largest difference of the operating point from the sweep at 0.6 V
     - 8.3e-6 of Iout (sample 21)
     - 3.5e-6 of Iout (sample 16)
   * - verdict
     -
     - SIGNOFF OPEN in all three, the same items open
   * - widest spread of a figure, largest less smallest over its largest
     - 1.3e-5, gain_error at fs (0.0230090% to 0.0230093%)
     - 7.1e-4, powerdown at ss_cold (0.019672 nA to 0.019686 nA)
   * - next widest
     - 6.4e-6, rout at sf (77.6365 MOhm to 77.6370 MOhm)
     - 4.8e-5, settling at ss_cold (349.393 ns to 349.410 ns)
   * - mismatch, three sigma about the mean at tt
     - -1.946% and 2.003% in every run
     - -1.946% and 2.003% in every run

Every other figure of the 72 that each dc_out run gives and of the 136 that
each whole run gives spreads less. The counts of stepping come from the log
of each dc_out run, and the spreads from the ``spec/values.csv`` that each run
leaves.

``overload`` is a command bench, ``benches/overload.py``, with the wiring of
dc_out. Vout holds VDD for 100 ns and falls to 0.6 V in 1 ns, and the run ends
at 2.1 us. The operating point at VDD gives ``well_na``, the sum of ``ibe``
over the signal wells, and the transient gives ``recovery_ns``, the time from
the start of the step to the last exit of the 1% band around Iout at 2.1 us,
with the crossing interpolated. The bench refuses a run that ends early, a
current that never leaves its band and a last exit before the step. It also
refuses a run whose Iout, greatest less least, moves by more than 5% of the
band over the last fifth of the run, from 1.68 us to 2.1 us, because a slow
drift that stays inside the band would otherwise be read as the final value.
A fast step with a 3% tail of 5 us, whose 1% band around the settled value is
left 5.5 us after the step by hand, read 187 ns without this guard, and the
bench now refuses it in one line, ``Iout moves by 17.3% of its band over the
last fifth of the run, more than 5%, so it has not settled``.

``transfer`` sweeps Iin from 2 uA to 20 uA in 0.05 uA steps at Vout = 0.6 V
and prints ``transfer_error_pct``, the largest magnitude of Iout/Iin - 1 at
the sweep points from 7 uA to 11 uA. The figure includes the error at 7 uA and
at 11 uA found by value, so a sweep that misses either end fails instead of
reading zero.

``enable`` steps EN from 0 V to VDD at 100 ns in 1 ns and runs 3 us with
Iin = 10 uA throughout. It reads the final Iout at 3 us and prints
``settle_ns``, the time from EN through VDD/2 to the last crossing of the 1%
band, and ``iin_well_max_v``, the highest VDD less V(IIN) over the run. It
holds the same guard as ``overload`` in its own control block: when Iout moves
by more than 5% of the band from 2.4 us to 3 us, the deck prints neither
figure and one line, such as ``enable refused: Iout moves by 18.7267% of its
band over the last fifth of the run against at most 5% and has not settled``
at tt under the fault ``slow_drift`` in the whole run of section "Electrical
characteristics", so the rows settling and
iin_well_powerdown fail at that corner. ngspice's ``echo`` drops commas, so
the line has none. It
integrates with gear, because the trapezoidal rule rang in the load
capacitor's current. ``powerdown`` holds EN at 0 V, Iin and IBIAS at zero and
Vout at 0.6 V, and prints ``ipd_na``, the current that VDD delivers. It sets
``.options itl1=2000``, since without it ngspice on the extracted netlist at
ss_cold fell back to a transient operating point that left -3882 nA in VDD,
and with it the operating point converges there and reads 0.0197 nA. In every
bench Iin, IBIAS and the load are ideal elements of the bench, and IBIAS has
its own supply node so that it is not counted in the block's supply current.

Faults
------

``tests/faults/shrink_m3.patch`` is a deliberate test bug that takes M3 to the
smallest legal lv PMOS, 0.15 um by 0.13 um. Every whole run plants it three
times. As ``shrink_m3_regulation`` it is caught by the regulation row, which
reads 1.00 at ff_hot, and as ``shrink_m3_gain_error`` by the gain_error row,
which reads 14.7% at ff_cold. As ``shrink_m3`` it runs against the rout row,
which it cannot fail without a weaker design. Under the patch the extracted
netlist keeps Rout at 2.76 MOhm at ff_cold, as the smallest M3 left the
schematic at 2.77 MOhm in the study's section "Smallest M3", because the bare
cascode ro1 ro2 (gm1 + gmb1) already gives 9.64 MOhm by hand at tt with A held
(``make sizing``). The same section runs an M3 of 0.15 um by 10 um, whose
weak drive lets A fall to 0.092 V at tt, where the junctions of M1 tie A to X,
and whose Rout is least at ss_cold with 9.72 MOhm. ``bdrc:faults:shrink_m3``
stands in ``signoff/pending`` with the figures.

``tests/faults/drop_clamp.patch`` is a deliberate test bug that leaves the
clamp MC out of the sizing. The overload_well_na row catches it, with 428 nA
at ff_hot.

``tests/faults/slow_drift.patch`` is a deliberate test bug that adds CX, an
lv NMOS of 10 um by 4 um whose gate is a capacitor of some 0.5 pF on S2, the
drain of the output amplifier's sink, drawn in the row of the switches. After
enable Iout then drifts inside its band for microseconds. The fault
``slow_drift`` must fail the settling row. With CX's line added to the
netlist extracted in the whole run of 2026-12-25 22:47 UTC, of the first
layout, the enable deck without its guard read 267 ns at tt and 366 ns at
ss_cold, inside the row. Under the fault the guarded deck of the whole run of
section "Electrical characteristics" refuses all seven corners, since Iout
still moves by more than 5% of the band over the last fifth. A capacitor on
the sinks' gate line IBIAS was tried first and barely moves Iout, because the
diode MD holds that line: 30 pF there, added to the same netlist, left Iout
moving by 0.08% of the band over the last fifth at tt.

Three faults hold the layout check to the block's own layout. Each
``[[fault]]`` entry rebuilds the block in the patched copy and runs
``python3 -m sahmir.checks build/gds/bdrc.gds``, which must fail with the
phrase given.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - fault
     - deliberate test bug
     - phrase printed
   * - ``drop_mirror_dummy``
     - ``tests/faults/drop_mirror_dummy.patch`` takes out the dummy at the
       left end of the lower active row of the M2 and M5 array
     - ``row end without a dummy``
   * - ``open_bias_ring``
     - ``tests/faults/open_bias_ring.patch`` cuts the ptap ring of the bias
       array by one grid step in its right side
     - ``open guard ring``
   * - ``drop_m1_dummies``
     - ``tests/faults/drop_m1_dummies.patch`` draws M1 without the dummy at
       either end, which from the layout alone reads as a lone device
     - ``no dummy at the left end of M1``

Budgets
-------

The sizing prints each budget of "Sahmir architecture" with its figure. These
are the lines of ``make sizing`` for the device table above.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 24

   * - budget
     - figure
     - target
     - state
   * - output drop, VSD2 + VDsat1
     - 0.371 V
     - at most 0.30 V
     - unmet by 0.071 V
   * - input drop
     - 0.275 V
     - at most 0.25 V
     - unmet by 0.025 V
   * - input drop at IBIAS 0.8 uA
     - 0.391 V
     - at most 0.40 V
     - met
   * - forward bias of the A well, Vout at VDD
     - 0.327 V, 403 nA in MC
     - at most 0.40 V
     - met
   * - gain of M3, A3
     - 21.4
     - above 1
     - met
   * - hand Rout
     - 47.0 MOhm
     - at least 10 MOhm
     - met
   * - regulation at tt, ss_hot, ff_hot
     - 4.87, 4.23, 4.00
     - at least 3
     - met
   * - M3 headroom at ss_hot, ff_hot
     - 0.174 V, 0.140 V
     - at least 0.05 V
     - met
   * - gain error, finite Rout
     - 0.069%
     - at most 0.4%
     - met
   * - gain error, X against Y
     - 0.007%
     - at most 0.5%
     - met
   * - gain error, well diodes at ff_hot
     - 0.168%
     - at most 1%
     - met
   * - gain error, gate leakage at ff_hot
     - 0.010%
     - at most 0.1%
     - met
   * - gain error, leakage of MS at ff_hot
     - 0.044%
     - at most 0.1%
     - met
   * - gain error with 1% margin
     - 1.30%
     - at most 3%
     - met
   * - mismatch, three sigma
     - 2.42%
     - at most 2.4%
     - unmet by 0.016%
   * - forward bias of the A well at ss_hot, ff_hot
     - 0.220 V, 0.186 V
     - at most 0.33 V
     - met
   * - well current at ss_hot, ff_hot
     - 26.1 nA, 20.7 nA
     - at most 100 nA
     - met
   * - settling, sum of the time constants at tt
     - 124 ns
     - at most 250 ns
     - met
   * - power-down at ff_hot, subthreshold
     - 4.27 nA
     - at most 6 nA
     - met
   * - power-down at ff_hot, junction
     - 1.43 nA
     - at most 2.5 nA
     - met
   * - power-down at ff_hot, gate tunnelling
     - 1.18 nA
     - at most 1.5 nA
     - met
   * - power-down at ff_hot, total
     - 6.88 nA
     - at most 10 nA
     - met
   * - bias current
     - 3.75 uA
     - at most 4 uA
     - met
   * - area estimate
     - 1784 um2
     - at most 2000 um2
     - met

The two drop budgets are the architecture's hand budgets and are tighter than
the rows. The extracted netlist meets both rows at every corner, with 0.313 V
and 0.317 V at ss_hot at worst. The hot corners are solved with the
same devices at their own models, so the well lines are taken at the forward
bias that the wells have there. The mismatch line misses the true 2.4% that
the architecture sizes for by 0.016%, while 30 samples of the extracted
netlist give 2.00% against the row's 3%, and the study's 300 samples of the
extracted netlist 1.893%. The sink term, 0.72% of one sigma, is
the largest,
because M2 works at the edge of saturation and its Early voltage is low. The
settling time constants are the gate line slewed by MF2, the A and B wells,
each its capacitance over the amplifier's gmb times the cascode's share
gmb / (gm + gmb + gds), the IIN well over gmb5 and the load. The extracted
netlist takes 354 ns at ss_cold, more than the 250 ns that the architecture
allots, which a pending row holds, and the well junctions add 5.0% at
ss_hot (section "Gaps"). The power-down lines count what leaves the
nets that power-down holds at VDD (VDD, VG and IIN) through channels,
junctions and gate oxide, at the node voltages of a schematic run with EN low
at ff_hot. The area estimate counts gate area only, and the drawn block is
10278 um2 (section "Layout").

Checks of the hand analysis
---------------------------

The sizing tests compare the hand figures with schematic runs of the netlist
that the same sizing writes, each within the tolerance below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - test
     - tolerance
   * - A3 against the schematic's operating point at tt, with the switch stack
     - ``test_a3_from_operating_points_agrees_with_the_schematic``
     - 25%
   * - Rout at Vout = 0.6 V against the dc_out bench's AC at tt and ss_hot
     - ``test_hand_rout_agrees_with_the_small_signal_run``
     - 25%
   * - regulation against the dc_out bench at tt and ss_hot
     - ``test_hand_regulation_agrees_with_the_bench``
     - 25%
   * - the bench's AC Rout against a plain AC deck at tt
     - ``test_bench_rout_agrees_with_a_plain_small_signal_run``
     - 0.01%
   * - power-down current at ff_hot against the schematic
     - ``test_powerdown_total_agrees_with_the_schematic``
     - 10%
   * - well current of a stand-in at 0.8 V and 21 C against the diode equation
     - ``test_well_current_follows_the_diode_equation``
     - 5%
   * - regulation of a stand-in whose conductances give 2.99 and 3.01
     - ``test_regulation_just_either_side_of_three``
     - 0.1%
   * - forward bias of the IIN well at IBIAS = 0.8 uA against dc_in at tt
     - ``test_input_drop_at_low_bias_by_hand_agrees_with_the_bench``
     - 5%
   * - node A and the clamp's current with Vout at VDD against an operating
       point at tt
     - ``test_clamp_current_by_hand_agrees_with_the_schematic``
     - 20 mV and 10%
   * - recovery of a stand-in with a 100 ns time constant, tau ln 100
     - ``test_recovery_of_the_stand_in_by_hand``
     - 1%
   * - overload well current of a stand-in at 0.8 V against the diode equation
     - ``test_overload_well_current_follows_the_diode_equation``
     - 5%

The chord Rout is compared with the AC conductance integrated from 0.3 V to
0.6 V within 2% in ``test_chord_agrees_with_the_integrated_small_signal_conductance``.
The diode equation takes the ideal term of the kit's JUNCAP2 parameters, which
holds at high forward bias only, so the sizing takes every well current from
PSP's ``ibe``.
