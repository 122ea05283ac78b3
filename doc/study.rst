Study
=====

Of the study described on this page only the hold at the conditions that set
K is built. Every other part is not built yet and stands as a row in
``signoff/pending``.

The study asks which of three indication topologies, a tree of C-elements, a
tree of H-triggers, or multi-input H-triggers, disturbs the supply least for
the speed it gives on the 3.3 V devices, measured after extraction. It
follows *Advanced Indication of the Self-Timed Circuits*, sections III and IV.

Sizing
------

Inequalities (1) and (2) of *Advanced Indication of the Self-Timed Circuits*,
section III, bound the weak inverter of the multi-input H-trigger and of the
C-element against the devices that oppose it. Their coefficients (Kp,GM 0.9,
Kn,GM 6.4, Kp,C 0.7, Kn,C 8.1) were fitted to a 65 nm process. The sizing
study refits them for sg13_hv (``plan:study:sizing``). Until then the device
sizes of the built cells are provisional. The weak inverters of ``hvst_c2_1``
and ``hvst_c3_1`` meet inequality (2), and that of ``hvst_gm9_1`` meets
inequality (1), with the 65 nm coefficients and a margin of 1.5
(:doc:`cells`).

For each of ``hvst_c2_1``, ``hvst_c3_1`` and ``hvst_gm9_1`` and for each
polarity, the weak device's L/W will be swept at fixed opposing devices until
the cell fails.

* A C-element fails when the last input cannot move ``x`` past the output
  inverter's threshold within 20 ns.
* A multi-input H-trigger fails when, with IN switched and I1 still opposite,
  Y leaves its rail by more than 10% within 100 ns.

K is the critical weak L/W over the sum of the opposing L/W. The sweep will
stay inside the range of the hv models (W from 0.3 to 10 um, L from 0.45 um for
nMOS and 0.40 um for pMOS up to 10 um). Below L/W = Lmin/0.3 it will vary W
at the least L, and above it L at W = 0.3 um. Both ends of the bracket will be
simulated first, and a bracket without a failure inside it, or with failure at
both ends, will stop the study with an error. Bisection will end after a fixed
count of steps.

The full sweep will cover tt, ss, ff, sf and fs of ``cornerMOShv``, VDD of
3.0, 3.3 and 3.6 V, and -40, 25 and 125 C, at two sizes of the opposing
devices so that a dependence of K on size shows. It will run under ``make
sizing``, outside CI, and ``reports/sizing.csv`` will keep K per condition, the derived K beside the
paper's, the critical size at the slow corner, and each cell's margin,
together with the command and commit that made it. The derived K will be the
largest over all conditions. In the runs of the first design review
(:doc:`design_review`, R1) the largest K came from fs at 3.0 V and -40 C for
the weak nMOS and from sf at 3.6 V and 125 C for the weak pMOS, not from the
slow corner. Cell sizes will then meet the inequalities with the derived K
and a margin of 1.5 in L/W.

CI will rerun the conditions that set K and the slow corner, and will fail if
they move by more than 5% from the committed table. CI will also fail any cell
whose schematic L/W keeps less than the margin of 1.5 over the derived K
(``plan:study:sizing_margin``). Neither check is built yet. The 100 ns hold on the extracted
``hvst_gm9_1`` at both conditions that set K, in both polarities, is built
already as the spec row ``gm9_hold_k`` (:doc:`cells`). Until the study
exists, its conditions are the ones that the first design review found.

Switching order
---------------

The order bench (``plan:study:order_bench``) runs each central cell on its
extracted netlist in every input order, in both directions, at the three
sign-off corners and at the two conditions that set K. Orders are exhaustive
for 2 and 3 inputs. For ``hvst_gm9_1`` they are every position of IN among
the nine, with the other inputs in index order, because the schematic treats
I1 to I8 alike. Inputs move 1 ns apart, and Y must follow the truth table
after every step.

With IN first, which gives the largest short-circuit current, the bench
reports the static fight current while IN alone disagrees, which belongs to
the cell, and the charge drawn from VDD at the stated spacing of 1 ns. It
reports the same charge for IN last.

Rings
-----

The block ``rings`` (``plan:study:rings``) holds three ring oscillators in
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
same bench (``plan:study:context_row``).

In the rings all inputs of a segment switch together, so the short-circuit
fight of a multi-input H-trigger never flows there. The table therefore also
gives, for all three topologies, the peak current and charge of one extracted
16-input segment run with stated input spreads, IN first and IN last
(``plan:study:segment_spread``). The conclusion is drawn from both the ring
figures and the segment figures.
