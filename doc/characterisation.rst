Characterisation
================

The Liberty files ``lib/hvst_CORNER.lib`` are written by ``python -m
hvst.characterise`` from the netlists that ``signoff extract`` writes
(``build/extracted/NAME.spice``), with the model lines of ``signoff``'s own
decks at each corner of the limits file. ``make lib`` writes them into
``build/lib/``, ``make views`` copies them over the committed ones, and the
rebuilt check of ``signoff`` compares the two. The same grid, order and
number format come out on every run, and the files carry no time stamp.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - File
     - Process
     - VDD
     - Temperature
   * - ``hvst_typ_3p30V_25C.lib``
     - tt
     - 3.3 V
     - 25 C
   * - ``hvst_slow_3p00V_125C.lib``
     - ss
     - 3.0 V
     - 125 C
   * - ``hvst_fast_3p60V_m40C.lib``
     - ff
     - 3.6 V
     - -40 C

Arcs
----

Each central cell has a ``statetable`` on its inputs with the internal state
IQ, and Y has ``state_function : "IQ"``. An input moves Y only when it
arrives last, so each input has two arcs to Y, both ``positive_unate``:

* a rising arc (``cell_rise``, ``rise_transition``, ``rise_power``) with
  ``when`` set to every other input high,
* a falling arc (``cell_fall``, ``fall_transition``, ``fall_power``) with
  ``when`` set to every other input low.

Delays are measured at 50% of VDD and transitions from 20% to 80%, with a
straight input ramp whose 20% to 80% time is the table's slew. The tap cell
has its area and power pins only.

The ``when`` of an arc fixes every other input, but not the charge on nodes
that float, such as ``n`` and ``p`` of ``hvst_gm9_1``. The side state is
therefore reached in three ways: from the operating point with the other
inputs at their levels (settled), and by moving the other inputs one by one,
0.3 ns apart, in index order and in reverse order, from the operating point
with every input at the pin's starting level. Each way is simulated at the
middle slew and load, and the arc is characterised from the slowest. A moving
way replaces the settled one only when it is more than 0.5% slower, because
it takes about twice the time. In ``hvst_gm9_1`` the settled state gave
rising delays about 5.5% shorter than the moving ones, which ``signoff``'s arcs
check found. In the last run at the three corners, 68 of the 112 arcs kept
the settled state, 13 the index order and 31 the reverse order, nearly all of
the moving ones in ``hvst_gm9_1``.

One ngspice process runs all points of an arc, changing the ramp and the load
with ``alterparam`` and ``reset`` between points, so the models are loaded
once an arc. Each arc has its own run folder with the kit's ``.spiceinit``
and ``set num_threads=1``, and as many arcs run at once as the machine has
cores. The largest time step is 10 ps.

Grid
----

Every table has the same five slews and five loads.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - input slew (20% to 80%)
     - 0.05, 0.15, 0.4, 1.0, 2.5 ns
   * - output load
     - 0.002, 0.008, 0.025, 0.06, 0.15 pF

The slews cover the edges of hv cells driving one to a few loads, and the
loads run from a single input to the fanout of 16 inputs and their wiring in
a segment of the ring study. Each step is a factor of about 2.5 to 3, so
delay and slew are nearly linear in load between points. The arcs check of
``signoff`` holds at every corner with this grid, so no point was added.

Energy, capacitance and leakage
-------------------------------

The internal energy of an arc is the energy drawn from VDD from the moment the
pin starts to switch until Y has settled, less the settled state's static
current over that time, and on a rising Y less the load's C·VDD². In
``hvst_gm9_1`` the arcs in which IN is already switched include the fight of
the weak inverter until the pin cuts the holding path.

The capacitance of an input is the charge drawn from its source over one
rising and one falling ramp of 0.4 ns, over the swing, with the other inputs
low. Leakage is the power drawn from VDD at three operating points: every
input low (Y low), every input high (Y high), and I1 high with the others
low, from the low state (Y low). ``cell_leakage_power`` is their mean.

Typical figures
---------------

The figures below are read from ``lib/hvst_typ_3p30V_25C.lib`` at the middle
point of the grid (slew 0.4 ns, load 0.025 pF), the point that the Verilog
``specify`` delays are taken from. Each range runs over the cell's inputs.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cell
     - Rising delay (ns)
     - Falling delay (ns)
     - Transition, rise and fall (ns)
     - Input capacitance (fF)
     - Energy, rise and fall (pJ)
     - Leakage (pW)
   * - ``hvst_c2_1``
     - 0.25 to 0.30
     - 0.47 to 0.52
     - 0.19, 0.18
     - 4.4 to 5.6
     - 0.10 to 0.12, 0.30 to 0.31
     - 0.8 to 1.1
   * - ``hvst_c3_1``
     - 0.28 to 0.34
     - 0.54 to 0.60
     - 0.20, 0.21
     - 4.4 to 5.6
     - 0.09 to 0.12, 0.29 to 0.31
     - 0.8 to 0.9
   * - ``hvst_g2_1``
     - 0.30 to 0.34
     - 0.35 to 0.40
     - 0.20, 0.17
     - 7.5 to 8.7
     - 0.07 to 0.09, 0.21 to 0.22
     - 0.8 to 1.3
   * - ``hvst_g3_1``
     - 0.34 to 0.40
     - 0.45 to 0.48
     - 0.21, 0.20
     - 7.5 to 9.5
     - 0.06 to 0.09, 0.23 to 0.26
     - 0.8 to 1.5
   * - ``hvst_gm9_1``
     - 0.72 to 0.95
     - 0.50 to 0.68
     - 0.30, 0.28 to 0.29
     - 2.9 to 4.8
     - 0.20 to 0.31, 0.43 to 0.62
     - 0.9 to 3.7

In ``hvst_gm9_1`` the slowest arc is that of IN (I9), which moves ``x`` only
through the weak inverter.

Verilog delays
--------------

``python -m hvst.verilog`` reads ``lib/hvst_typ_3p30V_25C.lib`` with the
``liberty-parser`` package and writes, for each input of a central cell,
``(I => Y) = (rise, fall)`` from ``cell_rise`` and ``cell_fall`` at the
middle slew and load. The second line of ``verilog/hvst.v`` states that
point.

Runs and time
-------------

``make check`` rebuilds the three files in the stage "characterisation"
before ``signoff run``. A run makes 144 jobs (112 arcs, and the capacitance
and leakage of each central cell at each corner), 366 ngspice processes in
all. On 8 cores the last run took 4.5 minutes of wall time and 34
core-minutes, for the 19 inputs of the five central cells. That is 1.8
core-minutes an input, against the 1.6 that the plan's budget of 36
core-minutes for 23 inputs allows, so the four inputs of the row cells will
take the stage about 13% past its budget unless the grid or the time step is
trimmed.
