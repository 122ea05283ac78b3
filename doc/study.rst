Study
=====

The study asks which of three indication topologies, a tree of C-elements, a
tree of H-triggers, or multi-input H-triggers, disturbs the supply least for
the speed it gives on the 3.3 V devices, measured after extraction. It
follows *Advanced Indication of the Self-Timed Circuits*, sections III and IV.
Figures of the study that are not met yet stand as rows in
``signoff/pending``.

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

Magic writes each MOS device in the kit models' pre-layout terms, in which
the model adds gate overlap and fringe capacitance that the extraction
already holds. The study therefore appends ``pre_layout=0`` to every MOS
line, as ``signoff extract`` does for the cells, and the cut refuses a block
netlist without it. Before this repair, in one-off ngspice runs that are not
kept in the project, a segment cut from the block ran 19% slower and drew
27% more charge on its falling edge than the same segment built from the
cells' netlists. Ring C's period was 36.31 ns before the repair and
28.46 ns after it (``make study`` at commits ``a82a7c6`` and ``00d4609``).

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
enable rises at 30 ns. Only the vectors that are written or measured are
kept, which holds a run to about 70 MB. The output's rising crossings of VDD/2 are counted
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

**Cross-checks.** Each ring's figures are compared with a second figure of
the same quantity, and the study fails outside the band. A check outside its
band stands open instead only under its own row of ``signoff/pending``,
which is named ``plan:study:rings:`` followed by the figure and the ring (for
example ``plan:study:rings:fall_peak:G``).

.. list-table::
   :header-rows: 1
   :widths: 20 50 15

   * - Figure
     - Second figure
     - Band
   * - period
     - the rise and fall delays of every cell around the ring, from the
       typical Liberty at the slews carried from cell to cell, at the
       extracted capacitance of a segment input net (Magic's and the gate
       area's) and, on the inner nets, at the fanout's Liberty pin
       capacitance and the routing
     - 0.7 to 1.4
   * - energy per cycle, charge and peak current of each edge
     - the chain of segments, below
     - 0.9 to 1.1
   * - rise charge over fall charge
     - the chain's
     - 0.9 to 1.1

The chain is a second simulation, ``hvst.chain``, run in the same study. It
is built from the cells' own netlists of ``signoff extract``, on which the
Liberty was characterised, and takes from the block only the routing, as
capacitance to ground. A ramp drives a driving segment, which drives the
segment that stands for the ring's last. Its output drives ``hvst_nand2_1``
(A high) and the output stage of ``hvst_inv_1`` and ``hvst_buf_1``, as the
ring's last segment does.
The NAND drives the first, a middle and a tail segment in series, and the
tail is loaded with a segment input net's whole capacitance. The last, the
NAND, the output stage, the first and the middle segment each have a supply
of their own. The input rises, falls and rises, and the output's crossings
after those edges bound the falling and the rising half-period, as the
ring's output does. ngspice integrates each supply between the crossings
(``meas``), so the charge near the edges of a half-period is split as in
the ring, and none of the ring's measurement code is used. The ring's charge
of an edge is estimated as the last, NAND, output stage and first segment's
charge plus eight times the middle segment's, the energy per cycle as VDD
times both edges, and the peak as the largest of the chain's summed
supplies in the half-period.

The routing of a net is Magic's capacitance on it less what the cells' own
netlists hold on the pins it joins, for the median segment input net and the
median inner net. An inner net joins one cell's output to one input of the
next level, so it is found by the gates of those two pins. A net whose
cells hold more than Magic fails the study.

A figure counted over one edge instead of two, or twice, is a factor of two
outside the band. A swapped edge breaks the ratio of the edges by the square
of their difference where they differ by more than the band, which holds in
ring C (6.48 and 9.17 pC). In rings G and GM the two edges are within 3.0% of
each other, so a swap changes no figure by more than that.

The ring study was first designed with the switched capacitance times VDD
squared as the second figure of the energy per cycle, and the capacitance
that an edge charges times VDD as that of the charge. Those figures are a
lower bound and no estimate, because in the half-period in which the
segments fall only the cells' inner nodes rise, while the crowbar current of
16 inputs ramping together and the weak inverters' fight carry most of the
charge. In a
one-off ngspice run that is not kept in the project, one extracted
``hvst_c3_1`` with its three inputs tied, at a 0.7 ns input slew and 6.7 fF,
drew 0.109 pC on its falling output against 0.022 pC of CV. In the ring runs
before the repair the falling half-period drew 3.6 to 4.8 times its CV.
The chain replaces them, by a design review (:doc:`design_review`, C1 to
C9). The capacitance that rises in each half-period, times VDD, is still
printed beside each run and judged nowhere. It is not a bound either,
because the gate area times the oxide capacitance overstates a gate's charge:
ring GM's rising half-period draws 0.72 times it (``make study`` at commit
``ec82ddb``).

A segment input net takes its load from the extraction because its 16 pins
switch together, while the Liberty's pin capacitance comes from arcs in
which one input moves. That load (118 to 185 fF in the extraction of
``make study`` at commit ``ec82ddb``) reaches past the largest load of the
``hvst_nand2_1`` table (150 fF), so delay and slew are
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
``ring study``, which prints its own time. ``time make study-check`` at
commit ``8f42556``, alone on the machine, took 10.6 minutes and 21.3
core-minutes of CPU, past the stage's budget of 15 core-minutes
(``plan:study:rings:budget``). Ring G sets the wall time. The transient's
steps are set by its truncation error, at about 2.5 ps, and not by the
20 ps maximum. In one-off runs of ring GM's deck that are not kept in the
project, ngspice's ``rusage`` gave 79% of the time to the evaluation of the
kit's PSP models (before the repair), and a ``trtol`` of 14 or 30 in place
of 7 took 181 and 189 s of CPU against 183 s, so the tolerances stay at
ngspice's defaults. The chains take about 2 core-minutes of the stage.

Ring results
~~~~~~~~~~~~

The block was placed and routed again after the typical Liberty's pin
capacitance took the Miller charge (:doc:`characterisation`), because ORFS's
placement is timing-driven, and the figures below are from that block. The
run ``make study`` at commit ``ec82ddba1e4d30b16d28ee401e0098ab9e4567bf``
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
     - 28.23
     - 31.64
     - 28.28
   * - energy per cycle
     - pJ
     - 51.64
     - 55.21
     - 28.70
   * - rise peak current
     - uA
     - 1349
     - 1270
     - 646
   * - rise charge
     - pC
     - 6.476
     - 8.486
     - 4.351
   * - fall peak current
     - uA
     - 1359
     - 1355
     - 688
   * - fall charge
     - pC
     - 9.172
     - 8.243
     - 4.347
   * - coupling to other rings
     - fF
     - 0.341
     - 0.555
     - 0.214

An edge is named by the ring's output, which is the last segment's output
inverted by ``hvst_inv_1`` and buffered, so the rise half-period is the one in
which the segments rise. The GM ring's period is 0.16% longer than the C
ring's (a ratio of 0.998), so GM is not faster than C, and it is 1.12 times
shorter than the G ring's. The paper's speed-up of 1.1 to 1.6 is compared and
not required, and GM meets it against G only. A GM segment has 0.67 times
the transistors of a C segment and 0.42 times those of a G segment.

The context rows of the table are copied from ``reports/context.csv`` (``make
context`` at commit ``fbfe14854dde8316776569c409db3fcbd06cb557``) and are
given under `Context row`_. They stand in no ratio and no ranking.

.. figure:: ring_current.png

   Current drawn from VDD by each ring over its first measured period, from
   the output's rise (``make study`` at commit ``ec82ddb``).

**Ranking.** At the speed that each topology gives, GM draws the least from
the supply: about half the peak current of C and G on both edges, and 0.56
times C's and 0.52 times G's energy per cycle, at a period 0.16% longer than
C's and 11% shorter than G's. C and G draw about the same peak current,
although ring G's fall peak lies outside its cross-check (below). C
draws less charge than G on the rising edge and more on the falling edge, and
6% less energy per cycle, at a period 11% shorter.

**Cross-checks in the run.** In the run ``make study`` at commit ``ec82ddb``
20 of the 21 checks pass. Ring G's fall peak is 1355 uA against 1214 uA in
the chain, a ratio of 1.116 outside the band of 0.9 to 1.1. The run ended
with that error after it had written the table and the plot, and the check
stands open under ``plan:study:rings:fall_peak:G`` in ``signoff/pending``.
Ring G's peaks rose by 5.6% and 5.1% on the block placed again, against
``make study`` at commit ``00d4609``, while its period, energy and charges
moved by 1% or less.

.. list-table::
   :header-rows: 1

   * - Ratio (band)
     - C
     - G
     - GM
   * - period over twice the Liberty delays (0.7 to 1.4)
     - 0.970
     - 0.965
     - 1.130
   * - energy per cycle over the chain's (0.9 to 1.1)
     - 1.001
     - 1.010
     - 1.023
   * - rise charge over the chain's (0.9 to 1.1)
     - 0.970
     - 0.985
     - 0.994
   * - fall charge over the chain's (0.9 to 1.1)
     - 1.024
     - 1.037
     - 1.053
   * - rise peak over the chain's (0.9 to 1.1)
     - 0.978
     - 1.043
     - 1.029
   * - fall peak over the chain's (0.9 to 1.1)
     - 1.032
     - 1.116, outside
     - 1.033
   * - rise over fall charge, over the chain's (0.9 to 1.1)
     - 0.948
     - 0.950
     - 0.943

The Liberty estimates of the period are 29.105 ns for C, 32.783 ns for G and
25.022 ns for GM. The chain gives 6.674 and 8.959 pC for ring C's rising and
falling half-periods, 8.62 and 7.95 pC for G's and 4.38 and 4.126 pC for
GM's, and peaks of 1380 and 1317 uA for C, 1217 and 1214 uA for G and 627.7
and 665.5 uA for GM. The capacitance that rises in each half-period, times
VDD, is 7.241 and 2.465 pC for C, 10.98 and 3.009 pC for G and 6.068 and
1.597 pC for GM. The ring draws a little less than the chain on its rising
half-period and a little more on its falling one in all three, which the
ratio of the edges shows at 0.94 to 0.95.

Error of the cut
~~~~~~~~~~~~~~~~

``python -m hvst.ring_study whole --ring C --periods 1`` runs the whole block
with ``c_en`` high and every other input low, from the same power-up start as
the ring runs, and sets its figures beside those of the cut's run over the
same first period. It is not part of CI. The run on the working tree that
became commit ``8f42556``, with the block's netlist in post-layout terms,
took 16.3 minutes on one core for the block's 3,310 MOS devices. It ran on
the block as placed before the Liberty's pin capacitance took the Miller
charge, and the block placed again has not been run whole.

.. list-table::
   :header-rows: 1

   * - Figure of ring C
     - Whole block
     - Cut
     - Cut against block
   * - period (ns)
     - 28.461
     - 28.461
     - +0.00%
   * - energy per cycle (pJ)
     - 51.979
     - 51.976
     - -0.01%
   * - rise peak (uA)
     - 1336.6
     - 1337.2
     - +0.05%
   * - rise charge (pC)
     - 6.5195
     - 6.5220
     - +0.04%
   * - fall peak (uA)
     - 1359.9
     - 1359.5
     - -0.03%
   * - fall charge (pC)
     - 9.2319
     - 9.2282
     - -0.04%

The cut grounds 0.95 fF of coupling to the other rings and 3.13 fF to the
rest of the block for ring C, against about 2,960 fF switched in a cycle, so
an error of a few hundredths of a percent is what the grounded coupling
leaves. The run before the repair agreed as closely (at most 0.04%). The G
and GM rings were not run whole. On the block placed again the cut of ring C
grounds less, 0.341 fF to the other rings and 1.469 fF to the rest
(``make study`` at commit ``ec82ddb``).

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
``fbfe14854dde8316776569c409db3fcbd06cb557`` gave:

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

Four times the typical Liberty's capacitance of A (6.125 fF) is 24.5 fF,
the bench's load of four copies, because both take the charge of an input
that switches Y, Miller charge included (:doc:`characterisation`). The
table's row ``liberty_load`` gives it, and ``tests/test_context.py`` holds
the two within 10%. A of ``hvst_inv_1``, whose input has the same devices, is
given 5.99 fF.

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
``76158bad6d3df6c9b8f3532f2e6bf5a8f8f45f71`` gave at ``typ_3p30V_25C`` (rising / falling):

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
     - 1.023 / 1.431
     - 0.596 / 0.819
     - 1267 / 1692
   * - C
     - IN first
     - 0.2
     - 0.908 / 1.292
     - 0.556 / 0.822
     - 448 / 434
   * - C
     - IN last
     - 0.2
     - 0.888 / 1.284
     - 0.552 / 0.820
     - 529 / 564
   * - C
     - IN first
     - 1
     - 0.907 / 1.296
     - 0.552 / 0.826
     - 447 / 324
   * - C
     - IN last
     - 1
     - 0.889 / 1.294
     - 0.551 / 0.825
     - 450 / 328
   * - G
     - together
     - 0
     - 1.354 / 1.362
     - 0.739 / 0.789
     - 984 / 2241
   * - G
     - IN first
     - 0.2
     - 1.225 / 1.242
     - 0.701 / 0.796
     - 427 / 469
   * - G
     - IN last
     - 0.2
     - 1.203 / 1.228
     - 0.701 / 0.795
     - 534 / 547
   * - G
     - IN first
     - 1
     - 1.224 / 1.248
     - 0.697 / 0.803
     - 427 / 338
   * - G
     - IN last
     - 1
     - 1.206 / 1.242
     - 0.701 / 0.804
     - 428 / 331
   * - GM
     - together
     - 0
     - 1.453 / 1.077
     - 0.409 / 0.438
     - 425 / 934
   * - GM
     - IN first
     - 0.2
     - 1.230 / 0.929
     - 0.879 / 1.116
     - 438 / 491
   * - GM
     - IN last
     - 0.2
     - 1.338 / 1.004
     - 0.392 / 0.429
     - 439 / 529
   * - GM
     - IN first
     - 1
     - 1.201 / 0.926
     - 2.911 / 3.941
     - 439 / 495
   * - GM
     - IN last
     - 1
     - 1.356 / 1.023
     - 0.397 / 0.436
     - 440 / 433

The figures at ``slow_3p00V_125C`` are in ``reports/segments.csv``. With IN
first the GM segment draws the fight current of each ``hvst_gm9_1`` from the
edge of its IN until the last of its own inputs arrives, 8 spacings for the
first cell and 14 for the second. Its charge therefore grows by about 2.5 pC
rising and 3.5 pC falling for every nanosecond of spacing. The C and G
segments draw within 2% of the same charge in either order and at either
spacing, and up to 8% more on the rising edge with all inputs together. GM
with IN last draws 0.5 to 4% less than with all inputs together. All inputs
together give the largest peak in every segment, because the whole first
level switches at once (1692 uA in C, 2241 uA in G and 934 uA in GM, all
falling). With spread inputs the three segments peak between 324 and 564 uA.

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
     - 0.954 and 0.969 at 0.2 ns, 0.985 and 0.990 at 1 ns (rising and
       falling)
   * - charge of each segment with all inputs together, both edges
     - the ring's charge per edge in ``reports/ring_table.csv``, over its 10
       segments
     - 0.7 to 1.3
     - 0.920 and 0.893 (C), 0.871 and 0.957 (G), 0.941 and 1.008 (GM),
       rising and falling, against ``reports/ring_table.csv`` of ``make
       study`` at commit ``ec82ddb``, in ``make segments`` at commit
       ``76158ba``

The fight check holds the cut, the own supply and the arrival times to the
order bench, and it is broken by a fight counted in one cell only. The ring's
share is larger than the segment's charge on five of the six edges, because
it also carries a tenth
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
     - 28.23
     - 7.824
     - 1359
     - 1.023 / 1.431
     - 0.708
     - 1692
   * - G
     - 31.64
     - 8.365
     - 1355
     - 1.354 / 1.362
     - 0.764
     - 2241
   * - GM
     - 28.28
     - 4.349
     - 688
     - 1.453 / 1.077
     - 0.424
     - 934

The ring columns are those of ``reports/ring_table.csv``, made by ``make
study`` at commit ``ec82ddb``, with the charge per edge the mean of the two
edges and the peak the larger of them. The segment columns are those of
``make segments`` at commit ``76158ba``, at ``typ_3p30V_25C``, with delays
rising / falling and the peak the larger of the two edges.

In the rings GM runs at a period 0.16% longer than C's (28.28 ns against
28.23 ns) and 11% shorter than G's (31.64 ns), and draws about half the
charge per edge and half the peak current of C and G. Ring G's fall peak
lies outside its cross-check (1355 uA against 1214 uA in the chain, a ratio
of 1.116), so the rings do not settle whether C or G peaks higher, while GM's
peak is about half of either figure. The segments with all inputs together
agree in charge per edge within 0.87 to 1.01 of the ring's per segment, which
is the cross-check of ``make segments-check``.

With all inputs together, as in the rings, the GM segment draws the least
charge per edge (0.424 pC against 0.708 pC for C and 0.764 pC for G) and the
lowest peak (934 uA against 1692 uA and 2241 uA), at a mean delay of the two
edges of 1.26 ns against 1.23 ns for C and 1.36 ns for G. With IN last it
stays the least at both spacings (0.411 pC at 0.2 ns and 0.416 pC at 1 ns,
against 0.686 to 0.688 pC for C and 0.748 to 0.752 pC for G).

With IN first the ranking changes. ``make segments`` interpolates each
segment's charge per edge in the spacing, a straight line between the runs
because the fight time grows with the spacing. GM's charge meets that of C at
a spacing of 0.096 ns and that of G at 0.115 ns at ``typ_3p30V_25C``, and at
0.148 ns and 0.177 ns at ``slow_3p00V_125C``. At 0.096 ns, IN leads the last
input of its cell by 0.77 ns in the first ``hvst_gm9_1`` and by 1.34 ns in
the second. Between the two spacings GM draws more than C and less than G,
and past the second it draws the most: 0.998 pC per edge at 0.2 ns and
3.426 pC at 1 ns, while C stays at 0.69 pC and G at 0.75 pC. The
peak does not follow, because the fight current of both cells (232 uA rising,
322 uA falling) stays below the switching peaks, so with spread inputs GM
peaks between 433 and 529 uA and C and G between 324 and 564 uA.

GM therefore disturbs the supply least wherever IN arrives with or after the
other inputs of its cell, at about the speed of C (a ring period 0.16%
longer) and faster than G. Once IN leads them at a spacing of more than
0.096 ns at ``typ_3p30V_25C`` it draws more charge than C, and past 0.115 ns
the most of the three, while its peak stays within the range of the other
two.
