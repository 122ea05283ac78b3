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

Each logic row cell has a ``function`` on its output and one arc for each
input and edge of the output, with no ``when``.

.. list-table::
   :header-rows: 1
   :widths: 24 28 24 24

   * - Cell
     - Function
     - Timing sense
     - Side input
   * - ``hvst_inv_1``
     - ``!A``
     - ``negative_unate``
     - none
   * - ``hvst_buf_1``
     - ``A``
     - ``positive_unate``
     - none
   * - ``hvst_nand2_1``
     - ``!(A & B)``
     - ``negative_unate``
     - high

The edge of an arc is that of the output, so ``cell_rise`` of an inverting
arc is measured on a falling input. The side input of ``hvst_nand2_1`` is held
at its non-controlling level (high) through the run. The row cells hold no
state, and their one internal node (``s1`` of the NAND, ``a_n`` of the
buffer) is driven in every side state, so the side state has one history and
the settled run alone is simulated. ``hvst_tie_1`` has the constant functions
``"1"`` on HI and ``"0"`` on LO and no arc. The tap and filler cells have
their area and power pins only.

Delays are measured at 50% of VDD and transitions from 20% to 80%, with a
straight input ramp whose 20% to 80% time is the table's slew.

Some rising delays at the largest slew (2.5 ns) are negative, down to
-0.40 ns in the fast library (I3 of ``hvst_c3_1``) and -0.18 ns in the
typical one. The ramp then takes 4.2 ns from rail to rail, and the nMOS stack
conducts once the last input passes its threshold, well below 50% of VDD.
Against the weak pMOS it pulls ``x`` down early, and with a light load Y
crosses 50% before the input does. The Liberty writer refuses a delay below
minus the input slew of its row and a transition that is not above zero,
because neither can come from a working cell.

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
check found. In the run named under `Runs and time`_, 68 of the 114 arcs kept
the settled state, 15 the index order and 31 the reverse order, and 38 of the
46 moving ones are in ``hvst_gm9_1``. In the run of ``make lib`` on the
16-track cells (commit b14857c) the counts were 67, 13 and 34, with 38 of
the 47 moving ones in ``hvst_gm9_1``.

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

The grid is also the range in which the tables may be used. Each output pin
has ``max_capacitance`` set to the largest load (0.15 pF), and each library
has ``default_max_transition`` set to the largest slew (2.5 ns). Without
them OpenSTA gives a slew limit of -Inf, which stops the metrics of an
OpenROAD flow. Delay templates take ``input_net_transition`` and power
templates take ``input_transition_time``, because OpenSTA's ``report_power``
refuses a power table on ``input_net_transition`` (``STA-0226 unsupported
table axes``). A unit test runs ``report_power`` on one ``hvst_c2_1``.

Energy and capacitance
----------------------

The internal energy of an arc is the energy drawn from VDD from the moment the
pin starts to switch until Y has settled, less the settled state's static
current over that time, and on a rising Y less the load's C·VDD². In
``hvst_gm9_1`` the arcs in which IN is already switched include the fight of
the weak inverter until the pin cuts the holding path.

The capacitance of an input is the charge drawn from its source over one
rising and one falling ramp of 0.4 ns, over the swing, with the other inputs
low. Row cells are measured the same way.

Leakage
-------

Leakage is the power drawn from VDD at the operating point of a static state.
In the 2- and 3-input cells every input vector is a state. A vector with
every input at one level sets Y, and its ``when`` names the inputs only. A
mixed vector leaves Y at its stored level, so it is simulated once with Y low
and once with Y high, and its ``when`` names Y as well (``I1 & !I2 & Y``).
That gives 6 states for ``hvst_c2_1`` and ``hvst_g2_1`` and 14 for
``hvst_c3_1`` and ``hvst_g3_1``. OpenSTA and Yosys read a ``when`` that names
Y without a warning, and the arcs check of ``signoff`` simulates such a state
with Y at the level named.

The 512 vectors of ``hvst_gm9_1`` fall into classes by the level of Y,
whether IN (I9) agrees with Y, and how many of I1 to I8 agree with Y. The
class in which every input disagrees with Y is left out, because Y switches
there, so 34 classes remain. A class is simulated at one vector, in which I1
up to the count agree with Y and the rest of I1 to I8 disagree, and its
``when`` is that vector with Y. With Y low, IN high and two inputs agreeing,
for example, the ``when`` is ``!I1 & !I2 & I3 & I4 & I5 & I6 & I7 & I8 & I9 &
!Y``. The input transistors are in parallel and of one size, so the figure
stands for every vector of the class, but a tool that evaluates ``when``
matches only the vector written.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 28

   * - IN
     - I1 to I8 agreeing with Y
     - Y
     - Classes
     - Current
   * - agrees
     - 0 to 8
     - low, high
     - 18
     - leakage only
   * - disagrees
     - 1 to 8
     - low, high
     - 16
     - the weak inverter fights the holding path

In a fight state the weak inverter, driven by IN, pulls ``x`` towards the
other rail, and the agreeing inputs hold it through ``p`` or ``n`` and the
feedback transistor. A static current flows until the last input arrives.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Fight, Y low (uW)
     - Fight, Y high (uW)
     - Other states (pW)
   * - typ_3p30V_25C
     - 381 to 383
     - 525 to 531
     - 0.86 to 3.7
   * - slow_3p00V_125C
     - 206 to 207
     - 276 to 280
     - 120 to 660
   * - fast_3p60V_m40C
     - 641 to 643
     - 892 to 896
     - 1.7 to 33

The arcs check of ``signoff`` simulated the fight state ``I1 & I2 & I3 & I4 &
I5 & I6 & I7 & I8 & !I9 & Y`` at each corner and agreed with the Liberty to
four digits (531 uW at typ_3p30V_25C).

All states of a cell are simulated in one deck, one copy of the cell for each
state on a supply of its own, with a ``.nodeset`` of ``x`` and Y at the
stored state. A state in which Y ends more than 10% of VDD from its stored
level fails the run, because the cell would not hold it.

The row cells hold no state, so every input vector is one state with no Y
in its ``when`` (four for ``hvst_nand2_1``, two for ``hvst_inv_1`` and
``hvst_buf_1``). ``hvst_tie_1`` has one state with no ``when``. The deck
needs no ``.nodeset``, and a state in which an output ends more than 10% of
VDD from the level that the function gives fails the run, for both outputs of
the tie cell as well. The tie cell has no path from VDD to VSS in its
extracted netlist, so its leakage is zero within ngspice's accuracy (-0.07 fW
at typ_3p30V_25C).

``cell_leakage_power`` is the mean over equally likely input vectors, in
which the two stored states of a mixed vector count half each. A class of
``hvst_gm9_1`` with k of I1 to I8 agreeing weighs C(8, k)/2 vectors, and a
vector with every input at one level weighs one. Nearly half of that weight
lies in fight states, so the ``cell_leakage_power`` of ``hvst_gm9_1`` is set
by the fight (227 uW at typ_3p30V_25C). In a ring IN disagrees with Y only
from its own edge until the last input arrives, so the states with their
``when`` serve power analysis better than the mean.

Typical figures
---------------

The figures below are read from the committed ``hvst_typ_3p30V_25C.lib``,
made by ``make lib`` at commit b14857c on the 16-track cells, at the middle point of the grid (slew 0.4 ns, load
0.025 pF), the point that the Verilog ``specify`` delays are taken from. Each
range runs over the cell's inputs, and that of leakage over its states
without a fight.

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
     - 4.2 to 5.5
     - 0.10 to 0.12, 0.30 to 0.31
     - 0.8 to 1.3
   * - ``hvst_c3_1``
     - 0.28 to 0.34
     - 0.54 to 0.60
     - 0.20, 0.21
     - 4.3 to 5.5
     - 0.09 to 0.12, 0.28 to 0.31
     - 0.7 to 1.2
   * - ``hvst_g2_1``
     - 0.28 to 0.32
     - 0.34 to 0.39
     - 0.19, 0.17
     - 7.1 to 8.8
     - 0.06 to 0.08, 0.20 to 0.21
     - 0.8 to 1.5
   * - ``hvst_g3_1``
     - 0.33 to 0.38
     - 0.43 to 0.47
     - 0.20, 0.19
     - 7.2 to 9.3
     - 0.06 to 0.08, 0.22 to 0.25
     - 0.8 to 1.5
   * - ``hvst_gm9_1``
     - 0.71 to 0.94
     - 0.49 to 0.67
     - 0.30, 0.28 to 0.29
     - 2.9 to 4.7
     - 0.19 to 0.30, 0.42 to 0.61
     - 0.9 to 3.7

In ``hvst_gm9_1`` the slowest arc is that of IN (I9), which moves ``x`` only
through the weak inverter.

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
   * - ``hvst_inv_1``
     - 0.25
     - 0.18
     - 0.20, 0.18
     - 6.0
     - 0.076, 0.011
     - 0.39 to 0.71
   * - ``hvst_buf_1``
     - 0.27
     - 0.31
     - 0.16, 0.13
     - 3.9
     - 0.062, 0.10
     - 0.80 to 0.92
   * - ``hvst_nand2_1``
     - 0.26 to 0.27
     - 0.22 to 0.25
     - 0.21 to 0.22, 0.23 to 0.24
     - 4.3 to 5.6
     - 0.076 to 0.095, 0.014
     - 0.07 to 1.4

The rising and falling delays of a row cell are those of its output, and
the energies are those of its output's edges.

Verilog delays
--------------

``python -m hvst.verilog`` reads ``lib/hvst_typ_3p30V_25C.lib`` with the
``liberty-parser`` package and writes, for each input of a central cell,
``(I => Y) = (rise, fall)`` from ``cell_rise`` and ``cell_fall`` at the
middle slew and load, and the same for each input of a logic row cell. The
tie cell has no ``specify`` block. The second line of ``verilog/hvst.v`` states that
point.

Runs and time
-------------

``make check`` rebuilds the three files in the stage "characterisation"
before ``signoff run``. A run makes one job for each arc and for the
capacitance and the leakage of each central and logic row cell at each
corner, and one leakage job for the tie cell at each corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Job
     - Jobs
     - ngspice processes
   * - arc of a central cell (19 inputs, 2 edges, 3 corners)
     - 114
     - 342 (3 a job)
   * - arc of a row cell (4 inputs, 2 edges, 3 corners)
     - 24
     - 24
   * - capacitance (8 cells, 3 corners)
     - 24
     - 24
   * - leakage (9 cells, 3 corners)
     - 27
     - 27
   * - total
     - 189
     - 417

An arc job of a central cell runs the probe of the two moving histories, the
probe of the settled one and the table of the slowest, and that of a row cell
runs the table alone. The figures of the central cells on this page come
from the run ``taskset -c 5-7 build/venv/bin/python -m hvst.characterise`` at
commit a46869c, on 3 cores, which took 7.4 minutes of wall time and 22
core-minutes (user and system time of the run and its ngspice processes), or
1.2 core-minutes an input. Those of the row cells come from the stage
"characterisation" of ``taskset -c 0-4 make check`` at commit ``08bcf82``, on
5 cores, which rebuilt the central cells' tables unchanged and took 300 s of
wall time for all 23 inputs.
