Study
=====

Of the study described on this page the sizing study, the order bench, the
ring study, the context row and the segments with spread inputs are built.
The figures that are not met yet, and the error of the cut, which has not
been measured, stand as rows in ``signoff/pending``.

The study asks which of three indication topologies, a tree of C-elements, a
tree of H-triggers, or multi-input H-triggers, disturbs the supply least for
the speed it gives on the 3.3 V devices, measured after extraction. It
follows *Advanced Indication of the Self-Timed Circuits*, sections III and IV.

Sizing
------

The sizing study refits the coefficients of inequalities (1) and (2) of
*Advanced Indication of the Self-Timed Circuits*, section III, for sg13_hv,
sizes the weak inverters of ``hvst_c2_1``, ``hvst_c3_1`` and ``hvst_gm9_1``
from them, and holds the cells to them in CI. It is described with its
results in :doc:`sizing`.

Switching order
---------------

The order bench runs every central cell on its extracted netlist in every
input order, in both directions, at the three sign-off corners and at the
conditions that set K, and gives the charge and peak current that each cell
draws from VDD with all inputs together, IN first and IN last. It is
described with its results in :doc:`orders`.

Rings
-----

The block ``rings`` holds three ring oscillators in
the form of *Advanced Indication of the Self-Timed Circuits*, section IV. Each
ring has ten identical segments and one ``hvst_nand2_1`` with its own enable.
Each segment combines 16 signals, all driven by the previous segment's
output.

.. list-table::
   :header-rows: 1
   :widths: 8 56 18 18

   * - Ring
     - Segment
     - Cells
     - Transistors
   * - C
     - 4 ``hvst_c3_1`` and 2 ``hvst_c2_1``, then 2 ``hvst_c3_1``, then 1
       ``hvst_c2_1``
     - 9
     - 84
   * - G
     - the same tree of ``hvst_g3_1`` and ``hvst_g2_1``
     - 9
     - 132
   * - GM
     - 2 ``hvst_gm9_1`` (I1 to I8 take the 16 signals, and both IN inputs
       join the same net), then 1 ``hvst_g2_1``
     - 3
     - 56

OpenROAD places and routes the block through ORFS with the project's own
platform, from a structural netlist. Ring instances and nets are marked
``dont_touch``. Magic extracts the routed GDS with parasitic capacitance, and
each ring's netlist is cut from the block's by connectivity from its enable
to its output, with coupling to the other rings grounded and its total
reported. ngspice runs each ring at 3.3 V and the typical corner with a
maximum step of 20 ps, for one period of start-up and five periods counted on
the output. Each ring gives its period, its energy per cycle, and for each
edge of its output the peak current and the charge drawn from VDD.

``reports/ring_table.csv`` sets the three rings side by side with cells,
transistors and area per segment, period, energy per cycle, and peak current
and charge per edge. The paper's ratios (a speed-up of 1.1 to 1.6 and the
lower complexity) are compared against and never required. A context row sets
the kit's ``sg13g2_nand2_1`` at 1.2 V beside ``hvst_nand2_1`` at 3.3 V in the
same bench (`Context row`_).

In the rings all inputs of a segment switch together, so the short-circuit
fight of a multi-input H-trigger never flows there. The table therefore also
gives, for all three topologies, the peak current and charge of one extracted
16-input segment run with stated input spreads, IN first and IN last
(`Segments with spread inputs`_). The conclusion is drawn from both the ring
figures and the segment figures (`Answer`_).

Method
~~~~~~

The rings are measured by ``make study`` (``python -m hvst.ring_study run``),
which needs the routed block ``build/rings/results/hvst/rings/base/6_final.gds``
(:doc:`rings_block`).

**Extraction.** ``flow/extract_block.tcl`` reads the GDS into Magic with the
kit's ``ihp-sg13g2.magicrc``, after ``gds readonly true`` so that the drawn
implant and thick-oxide layers are kept. It flattens the top cell ``rings``
and extracts it with the ``ngspice()`` style, with capacitance and without
resistance, into ``build/rings/rings.spice``. Every capacitor is kept
(``ext2spice cthresh 0``). The hv devices are named ``sg13_hv_nmos`` and
``sg13_hv_pmos``. A net keeps the name of a label in the top cell, so the
block's pins name their nets. Other routed nets take one of the instance pin
labels on them (``instance.pin``) or a name made from a position
(``a_367_116#``), and the study relies on none of those.

**Cut.** ``hvst.cut`` cuts each ring from the flat netlist. The walk starts at
the ring's enable pin and passes from net to net through the terminals of
every MOS device. It stops at ``VDD``, ``VSS`` and the tie outputs ``hi`` and
``lo``, the only nets that the rings share, and must reach the ring's output
pin. Capacitors do not carry the walk. The nets are those of
``flow/rings/rings.v``:

.. list-table::
   :header-rows: 1

   * - Ring
     - Enable
     - Output
   * - C
     - ``c_en``
     - ``c_out``
   * - G
     - ``g_en``
     - ``g_out``
   * - GM
     - ``gm_en``
     - ``gm_out``

The cut fails when a ring reaches a net of another ring, or when the
substrate or a well is not joined to a supply by the taps, because either
would join two rings. A capacitor from a ring's net to a net outside the ring
is grounded in the cut. Its total to the other rings is reported as the
ring's coupling, and the part to the rest of the block is printed. The
devices and capacitors of the three cuts, the capacitors between rings and
the rest must add up to the block's, in number and in capacitance, or the
study stops.

**Runs.** Each cut is run in ngspice at ``typ_3p30V_25C`` (tt, 3.3 V,
25 C) with a maximum step of 20 ps, one ring on each core. The operating point
of the G and GM rings does not converge (NaN node voltages, with the default
solver and with KLU), so every run starts from 0 V on every node (``uic``).
VDD rises over 1 ns with the enable low, every segment settles to 1, and the
enable rises at 30 ns. The output's rising crossings of VDD/2 are counted
after the enable, and ngspice stops at the seventh by breakpoints
(``stop when``). The run's longest length is 11.2 times the Liberty estimate
of the period (the check below), which holds a start-up period and five
periods at the upper edge of that check's band. The first period is
start-up, and the next five are measured. A ring whose output does not cross
seven times, or does not come within 10% of both rails in every measured
period, fails. The figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - period
     - the mean of the five measured periods
   * - energy per cycle
     - VDD times the charge drawn from VDD over the five periods, divided by
       five
   * - charge of an edge
     - the charge drawn from VDD from the output's crossing in that direction
       to its next crossing, as the mean of the five half-periods
   * - peak current of an edge
     - the largest current drawn from VDD in those five half-periods

**Cross-checks.** Each ring's figures are compared with a second estimate of
the same quantity, and the study fails outside the band.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15

   * - Figure
     - Estimate
     - Band
   * - period
     - the rise and fall delays of every cell around the ring, from the
       typical Liberty at the slews carried from cell to cell, at the
       extracted capacitance of a segment input net (Magic's and the gate
       area's) and, on the inner nets, at the fanout's Liberty pin capacitance
       and Magic's wiring capacitance
     - 0.7 to 1.4
   * - energy per cycle
     - the capacitance of every net that switches, times VDD squared
     - 0.8 to 1.6
   * - charge of an edge
     - the capacitance of the nets that rise in the edge's half-period, times
       VDD
     - 0.8 to 1.6

The capacitance of a net is Magic's capacitance on it plus the gate area on
it times the oxide capacitance from ``toxo`` of the kit's hv model. A net
switches in a half-period if it crosses VDD/2 rising there, as ngspice
measures for every net of the cut in the first measured period. The Liberty
arcs switch the last input alone, while a segment's inputs switch together,
so the period band is wider. The energy and charge bands take the
short-circuit charge and the junctions, which the models add. Every band
excludes a factor of two, so a figure counted over one edge instead of two,
or twice, fails. A swapped edge fails the charge check where the two edges
charge capacitances more than a factor of two apart.

A segment input net takes its load from the extraction because its 16 pins
switch together, and the Liberty pin capacitance is measured with the other
inputs low, without Miller charge. That load (about 160 fF) lies past the
largest load of the ``hvst_nand2_1`` table (150 fF), so delay and slew are
taken linearly in load up to 1.5 times the largest load, and a point past
that is refused.

**Table and CI.** ``reports/ring_table.csv`` begins with the command and
commit that made it. ``make study-check`` reruns the study into
``build/rings/ring_table.csv`` and compares every figure with the committed
table. It prints each difference and fails where one is more than 1%, and
where a row is missing from either table. The ratios of the GM ring's period
to the C and G rings' periods are printed beside the paper's speed-up of 1.1
to 1.6, and the transistor ratios beside them. Neither is required.

``make check`` runs ``make study-check`` after ``make block`` as the stage
``ring study``, which prints its own time. The run ``make study`` at commit
``a82a7c6`` took 11.7 minutes on 3 cores and 21.7 core-minutes of CPU, past
the 15 core-minutes that the plan gives the stage. Ring G alone took about
9 minutes. ``time make study-check`` at commit ``df8321d``, on a machine
busy with other runs, used 25.7 core-minutes of CPU, and the stage took
843 s in CI on a fresh clone of commit ``0df9eb0``
(``plan:study:rings:budget``).

Ring results
~~~~~~~~~~~~

The run ``make study`` at commit ``a82a7c6e47da9f27dff9306ebb4a55eccae290c3``
gave ``reports/ring_table.csv``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - C
     - G
     - GM
   * - cells per segment
     -
     - 9
     - 9
     - 3
   * - transistors per segment
     -
     - 84
     - 132
     - 56
   * - area per segment
     - um2
     - 299.98
     - 416.10
     - 183.86
   * - period
     - ns
     - 36.31
     - 40.48
     - 35.95
   * - energy per cycle
     - pJ
     - 66.09
     - 70.57
     - 36.33
   * - rise peak current
     - uA
     - 1324
     - 1221
     - 620
   * - rise charge
     - pC
     - 8.141
     - 10.58
     - 5.303
   * - fall peak current
     - uA
     - 1373
     - 1349
     - 690
   * - fall charge
     - pC
     - 11.89
     - 10.80
     - 5.707
   * - coupling to other rings
     - fF
     - 0.952
     - 1.062
     - 0.376

An edge is named by the ring's output, which is the last segment's output
inverted by ``hvst_inv_1`` and buffered, so the rise half-period is the one in
which the segments rise. The GM ring's period is 1.01 times shorter than the C
ring's and 1.13 times shorter than the G ring's, against the paper's speed-up
of 1.1 to 1.6, which is compared and not required. A GM segment has 0.67 times
the transistors of a C segment and 0.42 times those of a G segment.

The context rows of the table are copied from ``reports/context.csv`` (``make
context`` at commit ``8dab6c2f080b354b2756cc8604c27f91fa47ad51``) and are
given under `Context row`_. They stand in no ratio and no ranking.

.. figure:: ring_current.png

   Current drawn from VDD by each ring over its first measured period, from
   the output's rise (``make study`` at commit ``a82a7c6``).

**Ranking.** At the speed that each topology gives, GM draws the least from
the supply: about half the peak current of C and G on both edges, and about
half their charge per edge, at a period equal to C's and 11% shorter than
G's. C and G draw about the same peak current. C draws less charge than G on
the rising edge and more on the falling edge, and 6% less energy per cycle,
at a period 10% shorter.

**Cross-checks in the run.** The period checks pass. Four of the energy and
charge checks fail. Each failure stands as a row of ``signoff/pending``
(``plan:study:rings:energy:C`` and ``plan:study:rings:fall_charge:*``), and
``make study`` prints it as open and fails on any failure that no row lists,
and on any figure that moves more than 1% from the committed table:

.. list-table::
   :header-rows: 1

   * - Check
     - C
     - G
     - GM
   * - period over twice the Liberty delays (0.7 to 1.4)
     - 1.234
     - 1.218
     - 1.370
   * - energy per cycle over switched capacitance times VDD squared (0.8 to 1.6)
     - 2.050
     - 1.522
     - 1.432
   * - rise charge over rising capacitance times VDD (0.8 to 1.6)
     - 1.114
     - 0.958
     - 0.871
   * - fall charge over rising capacitance times VDD (0.8 to 1.6)
     - 4.821
     - 3.588
     - 3.558

The bands of the energy and charge checks were set on the reasoning that the
charge drawn from VDD is mostly the charge of the switched capacitance. The
runs show that this does not hold on the falling half-period. There the nets
that rise are the cells' inner nodes, which the pMOS stacks pull up against
the weak inverters that hold them, and the segments' inputs fall slowly
because each segment input net carries 16 pins. The order bench shows the
same at the cell level (``reports/orders.csv``, ``make orders`` at commit
``3cf2ac4``): with all inputs together and 10 fF on Y, ``hvst_c2_1`` draws
0.076 pC when Y falls, when only its inner node is charged, against 0.051 pC
when Y rises and charges the 10 fF. The estimates therefore leave out a charge
of the same order as the capacitive one, and the bands were wrong by
reasoning. They are not widened. The estimate of the falling edge needs the
cells' own charge per edge from the order bench at the ring's slews, which is
not built.

Error of the cut
~~~~~~~~~~~~~~~~

``python -m hvst.ring_study whole --ring C --periods 1`` runs the whole block
with ``c_en`` high and every other input low, from the same power-up start as
the ring runs, and sets its figures beside those of the cut's run over the
same first period. It is not part of CI. The run at commit ``8ea41d3``, on
the block's 3,310 MOS devices, took 20.9 minutes on one core.

.. list-table::
   :header-rows: 1

   * - Figure of ring C
     - Whole block
     - Cut
     - Cut against block
   * - period (ns)
     - 36.308
     - 36.309
     - +0.00%
   * - energy per cycle (pJ)
     - 66.099
     - 66.088
     - -0.02%
   * - rise peak (uA)
     - 1323.1
     - 1323.2
     - +0.01%
   * - rise charge (pC)
     - 8.1395
     - 8.1411
     - +0.02%
   * - fall peak (uA)
     - 1371.4
     - 1371.1
     - -0.03%
   * - fall charge (pC)
     - 11.890
     - 11.886
     - -0.04%

The cut grounds 0.95 fF of coupling to the other rings and 3.13 fF to the
rest of the block for ring C, against about 2,960 fF switched in a cycle, so
an error of a few hundredths of a percent is what the grounded coupling
leaves. The G and GM rings were not run whole.

What the rings cannot show
~~~~~~~~~~~~~~~~~~~~~~~~~~

All 16 inputs of a ring segment are driven by one net, so they switch
together, and the fight of a multi-input H-trigger while its inputs disagree
never flows for long. The runs with spread inputs on the block's open
segments show it (`Segments with spread inputs`_).

Context row
-----------

The context row sets ``hvst_nand2_1`` at 3.3 V beside the kit's
``sg13g2_nand2_1`` at 1.2 V, so that the ring figures can be read against a
gate of the kit's core library. It is context only, and no topology is ranked
against it.

**Bench.** ``benches/context.sp`` runs both cells in one ngspice deck at tt
and 25 C, each on its netlist from ``signoff extract``, with the kit's lv and
hv models (``hvst.corners.header``). Each cell is driven from a 50 ps ramp
through two shaping stages of its own kind, so its input edge is that of a
copy of itself. The cell under test drives the A inputs of four copies of
itself, as does each shaping stage, and B of every copy is held at the rail.
The cell under test alone is supplied by its own source, so the charge and the
peak current are its own. An edge is named by the output. ``make context``
(``python -m hvst.context``) writes ``reports/context.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay
     - from the input's 50% crossing to the output's 50% crossing
   * - charge of an edge
     - the charge drawn from the cell's VDD over the 5 ns after the input
       edge, negative where charge is returned
   * - peak current of an edge
     - the largest current drawn from the cell's VDD in the same window
   * - energy per transition
     - VDD times the mean of the two edges' charge
   * - load
     - the charge into the four A inputs over the swing, as the mean of both
       edges

**Figures.** The run ``make context`` at commit
``8dab6c2f080b354b2756cc8604c27f91fa47ad51`` gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - ``hvst_nand2_1``
     - ``sg13g2_nand2_1``
   * - supply
     - V
     - 3.3
     - 1.2
   * - rise delay
     - ps
     - 203.9
     - 91.4
   * - fall delay
     - ps
     - 191.7
     - 99.57
   * - energy per transition
     - fJ
     - 165.6
     - 11.8
   * - rise peak current
     - uA
     - 310.2
     - 141.7
   * - rise charge
     - fC
     - 100.3
     - 19.89
   * - fall peak current
     - uA
     - 16.24
     - 5.07
   * - fall charge
     - fC
     - 0.0822
     - -0.22
   * - input slew, rising (20% to 80%)
     - ps
     - 210.4
     - 91.22
   * - input slew, falling (20% to 80%)
     - ps
     - 229.1
     - 109.9
   * - load of four copies
     - fF
     - 24.5
     - 13.23

The falling output draws almost nothing from VDD, because its charge goes to
VSS. On that edge ``sg13g2_nand2_1`` returns a small charge to VDD, which
stands as a negative figure.

**Cross-checks.** ``hvst_nand2_1`` is checked, and the run fails outside the
band.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Figure
     - Estimate
     - Band
     - Ratio in the run
   * - rise and fall delay
     - the typical Liberty (``lib/hvst_typ_3p30V_25C.lib``), arc from A, at
       the bench's input slews and load
     - 0.9 to 1.1
     - 1.023 and 0.961
   * - rise charge
     - Magic's capacitance on Y, and four times Magic's capacitance on A and
       the gate area on A times the oxide capacitance, times VDD (99.69 fC)
     - 0.8 to 1.6
     - 1.006

The two delays of ``hvst_nand2_1`` are within 7% of each other, so the delay
check catches a factor of two but not an exchanged edge. The charge check
catches both, because the falling edge draws about a thousandth of the rising
edge's charge. The kit's Liberty (``sg13g2_stdcell_typ_1p20V_25C.lib``)
gives 94.57 ps and 112.2 ps for ``sg13g2_nand2_1`` at the same point, against
91.4 ps and 99.57 ps in the bench. That comparison is printed and not
checked, because the kit's tables were not characterised on this extraction.

At four times the Liberty's capacitance of A (17.31 fF), instead of the
bench's load, the delays of ``hvst_nand2_1`` are 1.23 and 1.19 times the
table's. The capacitance of A in the typical Liberty (4.33 fF) is 0.71 times
the bench's charge over swing of one copy (6.1 fF), whereas ``hvst_inv_1``,
whose input has the same devices, is given 5.99 fF.

**Check.** ``make context-check`` reruns the bench into
``build/context/context.csv`` and compares every figure with the committed
table. It prints each difference and fails where one is more than 1%, and
where a row or a figure is missing from either table.

Segments with spread inputs
---------------------------

In a ring all 16 inputs of a segment switch together, so the fight between
the weak inverter of ``hvst_gm9_1`` and its holding path never lasts. In real
completion detection the inputs arrive spread out, and IN can come first.
Beside the rings, the block ``rings`` therefore holds one open segment per
topology. Its 16 inputs are block pins, and its output drives a second segment
of the same topology, so it sees a ring segment's load. The second segment's
output reaches a block pin through ``hvst_buf_1``. In the open GM segment
each ``hvst_gm9_1`` has IN on the net of its own I8, so IN takes signals 8
and 16.

.. list-table::
   :header-rows: 1

   * - Segment
     - Inputs
     - End
     - Own transistors
   * - C
     - ``c_open_i1`` to ``c_open_i16``
     - ``c_open_out``
     - 84
   * - G
     - ``g_open_i1`` to ``g_open_i16``
     - ``g_open_out``
     - 132
   * - GM
     - ``gm_open_i1`` to ``gm_open_i16``
     - ``gm_open_out``
     - 56

Method
~~~~~~

The segments are measured by ``make segments`` (``python -m hvst.segments``)
on the same extraction as the rings, ``build/rings/rings.spice``.

**Cut.** ``hvst.cut`` cuts each open segment from the flat netlist as it cuts
a ring, with the walk starting at all 16 inputs. It must reach the end pin,
and capacitors to nets outside the cut are grounded. The segment's own output
is found as the one net that alone parts the inputs from the end with exactly
the segment's own transistors before it, because the load segment's 16 inputs
all hang on that net. The segment's own devices, and its capacitors between
VDD and the nets that it drives, take their VDD from a supply of their own
(``VDD_SEGMENT``), while the load segment and the buffer have a second one.
The charge and the peak current are those of the segment's own supply, which
carries the segment's share of a ring: its inner nets, and its output with the
wiring and the gates of the next segment.

**Runs.** ngspice runs each cut at ``typ_3p30V_25C`` and at
``slow_3p00V_125C`` of the limits file with a maximum step of 20 ps. Every
input moves with a 100 ps edge. The inputs rise from the operating point with
all of them low and then fall, in three orders:

.. list-table::
   :header-rows: 1

   * - Order
     - Arrival of the signals, by number
     - Spacing
   * - together
     - all 16 at once
     - none
   * - IN first
     - 8 and 16, then 1 to 7 and 9 to 15
     - 0.2 ns and 1 ns
   * - IN last
     - 1 to 7 and 9 to 15, then 8 and 16
     - 0.2 ns and 1 ns

The C and G segments take the same order by signal number. One ngspice run
covers one segment, corner and spacing, 18 runs in all. A phase lasts from its
first input to 10 ns after its last input's edge has ended. The run fails
when the segment's output leaves its old rail by more than 10% of VDD before
the last input moves, when it does not cross VDD/2 exactly once in the
phase's direction and never back, or when it is not within 10% of its new
rail at the end of the phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay
     - from the last input's 50% point to the 50% crossing of the segment's
       output
   * - charge
     - the charge drawn from the segment's own supply over the phase
   * - peak current
     - the largest current drawn from the segment's own supply in the phase
   * - charge per edge
     - the mean of the rising and the falling phase's charge

**Figures.** The run ``make segments`` at commit
``5afbab9c77637b7f87df7193afecb61c21a27bb9`` gave at ``typ_3p30V_25C`` (rising / falling):

.. list-table::
   :header-rows: 1

   * - Segment
     - Order
     - Spacing (ns)
     - Delay (ns)
     - Charge (pC)
     - Peak (uA)
   * - C
     - together
     - 0
     - 1.305 / 1.806
     - 0.731 / 1.043
     - 1286 / 2244
   * - C
     - IN first
     - 0.2
     - 1.139 / 1.612
     - 0.664 / 1.036
     - 446 / 636
   * - C
     - IN last
     - 0.2
     - 1.112 / 1.613
     - 0.658 / 1.035
     - 544 / 604
   * - C
     - IN first
     - 1
     - 1.137 / 1.618
     - 0.655 / 1.040
     - 446 / 338
   * - C
     - IN last
     - 1
     - 1.109 / 1.618
     - 0.652 / 1.040
     - 444 / 431
   * - G
     - together
     - 0
     - 1.713 / 1.707
     - 0.899 / 1.020
     - 946 / 2898
   * - G
     - IN first
     - 0.2
     - 1.549 / 1.557
     - 0.847 / 1.028
     - 441 / 633
   * - G
     - IN last
     - 0.2
     - 1.516 / 1.541
     - 0.840 / 1.022
     - 520 / 634
   * - G
     - IN first
     - 1
     - 1.547 / 1.565
     - 0.838 / 1.037
     - 438 / 360
   * - G
     - IN last
     - 1
     - 1.518 / 1.561
     - 0.837 / 1.034
     - 433 / 382
   * - GM
     - together
     - 0
     - 1.802 / 1.358
     - 0.496 / 0.572
     - 437 / 1183
   * - GM
     - IN first
     - 0.2
     - 1.567 / 1.198
     - 0.964 / 1.252
     - 442 / 544
   * - GM
     - IN last
     - 0.2
     - 1.678 / 1.276
     - 0.479 / 0.569
     - 442 / 563
   * - GM
     - IN first
     - 1
     - 1.514 / 1.192
     - 2.990 / 4.078
     - 442 / 506
   * - GM
     - IN last
     - 1
     - 1.698 / 1.304
     - 0.483 / 0.579
     - 442 / 445

The figures at ``slow_3p00V_125C`` are in ``reports/segments.csv``. With IN
first the GM segment draws the fight current of each ``hvst_gm9_1`` from the
edge of its IN until the last of its own inputs arrives, 8 spacings for the
first cell and 14 for the second. Its charge therefore grows by about 2.5 pC
rising and 3.5 pC falling for every nanosecond of spacing. The C and G
segments draw within 2% of the same charge in either order and at either
spacing, and up to 11% more on the rising edge with all inputs together. GM
with IN last draws within 4% of its charge with all inputs together. All inputs
together give the largest peak in every segment, because the whole first
level switches at once (2244 uA in C, 2898 uA in G and 1183 uA in GM, all
falling). With spread inputs the three segments peak between 338 and 636 uA.

.. image:: segments_supply.png

The plot, drawn by the same run, shows the current of the three segments'
own supplies at ``typ_3p30V_25C`` with the inputs 1 ns apart, IN first and
then IN last, each rising and then falling. The steps of the GM curve with IN
first are the fight current of one cell and then of both. The negative
spikes come from rising inputs, which push charge back into VDD through
their capacitance to it.

**Cross-checks.** Two figures are compared with a second estimate, at
``typ_3p30V_25C``, and the run fails outside the band.

.. list-table::
   :header-rows: 1
   :widths: 22 40 12 26

   * - Figure
     - Estimate
     - Band
     - Ratio in the run
   * - GM charge with IN first less that with IN last, both edges, both
       spacings
     - the static fight current of ``hvst_gm9_1`` in ``reports/orders.csv``
       (116 uA rising, 161 uA falling), times the time from each cell's IN
       to its last input, summed over both cells (22 spacings)
     - 0.8 to 1.25
     - 0.951 and 0.965 at 0.2 ns, 0.982 and 0.988 at 1 ns (rising and
       falling)
   * - charge of each segment with all inputs together, both edges
     - the ring's charge per edge in ``reports/ring_table.csv``, over its 10
       segments
     - 0.7 to 1.3
     - 0.898 and 0.877 (C), 0.850 and 0.944 (G), 0.935 and 1.003 (GM),
       rising and falling, against ``reports/ring_table.csv`` of ``make
       study`` at commit ``a82a7c6``, in ``make segments-check`` at commit
       ``6f0eb42``

The fight check holds the cut, the own supply and the arrival times to the
order bench, and it is broken by a fight counted in one cell only. The ring's
share is larger than the segment's charge, because it also carries a tenth
of the NAND, the inverter and the buffer, and because its inputs come from a
cell that drives 16 inputs rather than from 100 ps ramps. Both bands exclude a
factor of two.

**Check.** ``make segments-check`` reruns the study into
``build/segments/segments.csv`` and compares every figure with the committed
table. It prints each difference and fails where one is more than 1%, and
where a row is missing from either table. It runs as the stage "segments" of
``make check``, after the block.

Answer
------

The question is which topology disturbs the supply least for the speed it
gives. Speed is given by the period of each ring and by the delay of each
segment from its last input, and the supply disturbance by the charge per
edge and the peak current. No figure of merit combines them.

.. list-table::
   :header-rows: 1

   * - Topology
     - Ring period (ns)
     - Ring charge per edge (pC)
     - Ring peak (uA)
     - Segment delay, together (ns)
     - Segment charge per edge, together (pC)
     - Segment peak, together (uA)
   * - C
     - 36.31
     - 10.01
     - 1373
     - 1.305 / 1.806
     - 0.887
     - 2244
   * - G
     - 40.48
     - 10.69
     - 1349
     - 1.713 / 1.707
     - 0.960
     - 2898
   * - GM
     - 35.95
     - 5.505
     - 690
     - 1.802 / 1.358
     - 0.534
     - 1183

The ring columns are those of ``reports/ring_table.csv``, made by ``make
study`` at commit ``a82a7c6``, with the charge per edge the mean of the two
edges and the peak the larger of them. The segment columns are those of
``make segments`` at commit ``5afbab9``, at ``typ_3p30V_25C``, with delays
rising / falling and the peak the larger of the two edges.

In the rings GM gives the shortest period (35.95 ns against 36.31 ns for C
and 40.48 ns for G) and draws about half the charge per edge and half the
peak current of C and G. The segments with all inputs together agree in
charge per edge within 0.85 to 1.0 of the ring's per segment, which is the
cross-check of ``make segments-check``.

With all inputs together, as in the rings, the GM segment draws the least
charge per edge (0.534 pC against 0.887 pC for C and 0.960 pC for G) and the
lowest peak (1183 uA against 2244 uA and 2898 uA), at a mean delay of the two
edges of 1.58 ns against 1.56 ns for C and 1.71 ns for G. With IN last it
stays the least at both spacings (0.524 pC at 0.2 ns and 0.531 pC at 1 ns,
against 0.85 pC for C and 0.93 to 0.94 pC for G).

With IN first the ranking changes. ``make segments`` interpolates each
segment's charge per edge in the spacing, a straight line between the runs
because the fight time grows with the spacing. GM's charge meets that of C at
a spacing of 0.116 ns and that of G at 0.143 ns at ``typ_3p30V_25C``, and at
0.174 ns and 0.216 ns at ``slow_3p00V_125C``. At 0.116 ns, IN leads the last
input of its cell by 0.93 ns in the first ``hvst_gm9_1`` and by 1.6 ns in
the second. Past that spacing GM draws the most: 1.108 pC per edge at
0.2 ns and 3.534 pC at 1 ns, while C stays at 0.85 pC and G at 0.94 pC. The
peak does not follow, because the fight current of both cells (232 uA rising,
322 uA falling) stays below the switching peaks, so with spread inputs GM
peaks between 442 and 563 uA and C and G between 338 and 636 uA.

GM therefore disturbs the supply least, at about the speed of C and faster
than G, wherever IN arrives with or after the other inputs of its cell. Once
IN leads them at a spacing of more than 0.116 ns at ``typ_3p30V_25C`` it
draws the most charge of the three, while its peak stays within the range
of the other two.
