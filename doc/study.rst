Study
=====

Of the study described on this page the sizing study and the order bench are
built. The ring study is not built yet and stands as rows in
``signoff/pending``.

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
