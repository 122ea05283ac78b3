Rings block
===========

The block ``rings`` holds the three rings of the study (:doc:`study`), one
open segment per topology with its load segment, and the tie cell, so it uses
every cell of the library. OpenROAD places and routes it through ORFS on the
project's own platform (``flow/platform``), from the structural netlist
``flow/rings/rings.v``, into ``build/rings``. ``signoff`` judges the routed
block under ``[routed]``, and the ring study extracts it.

Platform
--------

The platform reads the kit's technology LEF
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``) and the
project's LEF, Liberty and cell GDS from the repository. Nothing of ORFS's
stock ihp-sg13g2 platform is copied. The layer RC is ORFS's
``platforms/ihp-sg13g2/setRC.tcl``, named by ``LAYER_PARASITICS_FILE``, and
the OpenRCX rules are ORFS's ``platforms/ihp-sg13g2/rcx_patterns.rules``,
named by ``RCX_RULES`` (see Parasitic extraction below). ORFS's detailed
placement sources ``setRC.tcl`` from the platform folder whatever that
variable says, so the platform's ``setRC.tcl`` only reads the file that the
variable names. How a user places and routes a block of their own with the
platform is in :doc:`using`.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Contents
   * - ``config.mk``
     - libraries, the cells the flow may insert, ``DONT_USE_CELLS``,
       ``SKIP_REPAIR_TIE_FANOUT``, routing layers Metal2 to Metal5, RCX
       rules, CDL and DRC deck, the scripts below; it runs no command when
       ORFS loads it
   * - ``cells.mk``
     - the cell lists and the tap distance, written by ``python -m
       hvst.platform`` from the cell table and the kit's rule table
   * - ``hvst.cdl``
     - the cells' schematics as CDL (``CDL_FILE``), written by ``python -m
       hvst.cdl``
   * - ``hvst_central.v``
     - the central cells as Yosys blackboxes, written by ``python -m
       hvst.verilog --blackbox``
   * - ``dont_touch_central.tcl``
     - for a user's ``POST_SYNTH_TCL``: every central instance and the nets
       on its pins ``dont_touch``
   * - ``make_tracks.tcl``
     - tracks at the technology LEF's pitches and offsets: Metal2 and Metal4
       vertical at 0.48 um from x = 0, Metal1, Metal3 and Metal5 horizontal
       at 0.42 um from y = 0; a layer missing from the LEF or running the
       other way stops the floorplan
   * - ``pdn.tcl``
     - Metal1 followpins as wide as the tap cell's supply pins (0.44 um),
       Metal4 straps of 1.2 um in pairs 1.2 um apart at a pitch of 38.4 um
       from x = 9.6 um, vias from Metal1 to Metal4
   * - ``tapcell.tcl``
     - ``hvst_tap_1`` every 20 um (the lesser of LU.a and LU.b of the kit's
       rule table, as ``cells.mk`` holds it) and as the end cap of every row
   * - ``global_connect.tcl``
     - VDD and VSS pins to the nets VDD and VSS
   * - ``setRC.tcl``
     - reads ``LAYER_PARASITICS_FILE``
   * - ``hvst.lyt``
     - KLayout technology for the GDS merge, naming the kit's
       ``sg13g2.map`` under ``$PDK_ROOT``

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Role in the flow
     - Cell
   * - tie high and tie low
     - ``hvst_tie_1`` (HI, LO)
   * - least buffer, ABC driver
     - ``hvst_buf_1`` (A, X)
   * - filler
     - ``hvst_fill_1``
   * - tap and end cap
     - ``hvst_tap_1``
   * - never inserted
     - the five central cells, which share one function

Block
-----

``python -m hvst.rings write`` writes the netlist from the cell table and the
schematics. It holds 265 instances.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Instances
   * - ring C, G, GM
     - ten segments (9, 9 and 3 cells), one ``hvst_nand2_1`` on the ring's
       enable (``c_en``, ``g_en``, ``gm_en``), ``hvst_inv_1`` and
       ``hvst_buf_1`` to the output pin (``c_out``, ``g_out``, ``gm_out``)
   * - open segment C, G, GM
     - one segment on 16 input pins (``c_open_i1`` to ``c_open_i16``), its
       load segment, ``hvst_buf_1`` to ``c_open_out``
   * - tie
     - one ``hvst_tie_1`` on the outputs ``hi`` and ``lo``

Every ring and open-segment instance and net carries the prefix ``c_``,
``g_`` or ``gm_``, and ``flow/rings/dont_touch.tcl`` marks them all
``dont_touch`` after the netlist is read. The tie is kept as one instance
driving both outputs, because the platform skips ``repair_tie_fanout`` for
every design (``SKIP_REPAIR_TIE_FANOUT``, :doc:`using`). The block has no
clock. The SDC gives the ports
a virtual clock of 20 ns as a reference, and CTS finds no clock net to
build.

After the flow, ``python -m hvst.orfs`` reads the run's logs and reports: it
fails on an error line in a step log, a missing final ODB, DEF, GDS, Verilog
or SPEF, a final report without OpenRCX, and any violation in the detailed
router's report or left after its last iteration (:doc:`using`). Then
``python -m hvst.rings check`` compares ``6_final.v`` with the written
netlist. It fails when a written instance is missing or has
another cell, or when a ring net gained or lost a pin, which an inserted
buffer or a resized cell would cause.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - die
     - 177.12 x 174.72 um
   * - core
     - 150.24 x 147.84 um, 22 rows of 313 sites, from (13.44, 13.44) um
   * - pins
     - on Metal2 and Metal3, placed by ORFS
   * - place density
     - 0.6

The core is the plan's size of about 150 um. The margin of 13.44 um is a
whole number of both track pitches. At this size the detailed router finishes
without a violation, and every pin of every cell, those of ``hvst_gm9_1``
included, has an access point (``#stdCellPinNoAp = 0`` in the detailed
route log).

Results
-------

The figures below come from the run ``taskset -c 4-7 make block`` at commit
``25dc65e`` (NUM_CORES = 4), from ORFS's logs and reports in ``build/rings``.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cells
     - C ring and open
     - G ring and open
     - GM ring and open
     - Row cells
     - Taps
     - Fillers
   * - count
     - 72 ``hvst_c3_1``, 36 ``hvst_c2_1``
     - 72 ``hvst_g3_1``, 36 ``hvst_g2_1``
     - 24 ``hvst_gm9_1``, 12 ``hvst_g2_1``
     - 3 ``hvst_nand2_1``, 3 ``hvst_inv_1``, 6 ``hvst_buf_1``, 1
       ``hvst_tie_1``
     - 128 ``hvst_tap_1`` (84 taps, 44 end caps)
     - 3,220 ``hvst_fill_1``

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - cell area without fillers, and utilisation of the core
     - 11,825 um², 53% (49.5% before the taps)
   * - half-perimeter wirelength after detailed placement
     - 4,571 um
   * - wirelength of the global route
     - 8,308 um
   * - wirelength of the detailed route
     - 4,924 um (Metal2 2,448, Metal3 2,464, Metal4 11)
   * - vias
     - 622
   * - detailed router's violations per iteration
     - 102, 15, 3, 0
   * - detailed router's violations at the end
     - 0

Antennas
--------

``signoff`` runs no antenna rules, so ``make block`` checks the routed block
twice and fails on a violation or on a report that is missing or cannot be
read (``python -m hvst.antennas``).

- OpenROAD's ``check_antennas -verbose`` on ``6_final.odb``
  (``flow/rings/antennas.tcl``) must count no net and no pin violation, and
  every ratio of its report must lie within the required ratio printed under
  it. The LEF gives every input pin its ``ANTENNAGATEAREA`` and every output
  its ``ANTENNADIFFAREA``.
- The kit's deck (``run_drc.py --antenna_only``, which runs ``antenna.drc``)
  on ``6_final.gds`` must leave no item in its report database.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result of ``taskset -c 4-7 make block`` at ``25dc65e``
   * - ``check_antennas``
     - 0 net and 0 pin violations over 7,680 ratios; the ratio nearest its
       limit is the cumulative area ratio of ``gm_open_i8`` at
       ``gm_open_u1/I9`` on Metal3, 5.7 against 200
   * - kit deck
     - 0 errors in 31 rules, 8.8 s

The reader's tests use reports of the kit's deck on a gate with GatPoly over
field oxide at 201 and 199 times its area (Ant.a allows 200), in
``tests/cases/antenna``.

Parasitic extraction
--------------------

With ``RCX_RULES`` set, ORFS's final report extracts the routed block with
OpenRCX into ``6_final.spef`` (317 nets), reads it for timing and analyses
the IR drop of VDD and VSS on it. Before, it logged "OpenRCX is not enabled
for this platform" and fell back to estimates from the global route. The
rules are ORFS's for the kit's metal stack, seven metal layers as in the
technology LEF, used where they lie.

``python -m hvst.rcx`` compares the routed nets' capacitance in that SPEF
with Magic's flat extraction of the same block (``build/rings/rings.spice``,
written by ``make build/rings/rings.spice``). It runs as ``make rcx-check``,
the stage "RCX against Magic" of ``make check`` after the block.

- The nets are those that both extractions name, because only the block's
  pins carry their names into Magic's netlist.
- Magic's capacitance of a net holds the metal and poly of the pins inside
  the cells on it, which OpenRCX leaves out. The capacitance that each pin
  has in its cell's own Magic extraction (``build/extracted``, from
  ``signoff extract``) is taken off Magic's figure, and the rest, the routing
  part, is compared with OpenRCX's total. Coupling counts on both nets in
  both extractions.
- The routing part of each net must lie within 20% of OpenRCX's total, and
  so must the median of the ratios over all nets. The two extractors model
  the same stack differently (Magic by the area, perimeter and sidewall
  terms of the kit's Magic technology, OpenRCX by pattern tables), and a
  library designer accepts a net's wire capacitance from both when they
  agree within a fifth, where it loads a cell beside pin capacitances of
  several fF. A factor of 2 either way, as a wrong unit, a wrong stack or a
  layer taken for another would give, moves the median far outside.
- A net outside the tolerance fails ``make check`` unless it stands under
  the row ``plan:platform:rcx_nets`` of ``signoff/pending``, where it is
  printed as open. The median cannot stand open.

The reader's tests use ``tests/cases/rcx``: nets just inside and just past
the tolerance on each side (routing parts of 5.99, 6.01, 4.01 and 3.99 fF
against 5 fF), a median just inside and just past each side, a net missing
from either file, and a garbled SPEF and Magic netlist.

.. list-table:: ``make rcx-check`` on the block routed by ``make check`` at commit ``81b99f9``
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - nets that both name
     - 59
   * - ratio of Magic's routing part to OpenRCX
     - 0.818 to 1.542, median 1.174
   * - nets outside 1 ± 0.2
     - 24, every one with Magic higher
   * - longest shared route
     - ``c_open_i16``, OpenRCX 5.163 fF, Magic 7.723 fF less 0.824 fF on I2
       of ``hvst_c2_1``, 6.899 fF, ratio 1.336

The nets outside the tolerance are the open segments' input nets, which run
side by side from the pins, and the enables. For Metal2 over the substrate,
ORFS's rules give 0.118 fF/um of coupling at a spacing of 0.21 um and none
from 0.42 um, while Magic's sidewall term (40.981/(s − 0.033) aF/um) gives
0.17 fF/um at the 0.28 um between wires on neighbouring tracks. Where wires
run close, the two extractors therefore differ by more than a library
designer would accept, and timing from the SPEF reads such nets low.

Sign-off
--------

``signoff run signoff/hvst.toml --only routed``, run on the same block,
passed routed. Every row cell is used as now drawn, KLayout's DRC found no
violation, and LVS matched 3,310 devices over 3,613 instances. The whole
``signoff run signoff/hvst.toml``, run after ``make block`` on 8 cores at
commit ``3e41d7e``, ended in ``SIGNOFF PASS`` with routed passing in 28 s.
The flow's own ``make lvs`` is not used: with the kit's LVS deck it fails
as installed, and the platform sets no ``KLAYOUT_LVS_FILE`` (:doc:`using`).

Run times
---------

ORFS printed these step times in the run ``taskset -c 4-7 make block`` at
``25dc65e``. The stage as a whole took 67 s of wall time on 4 cores and
74 s of processor time (60 s user, 14 s system), or 1.2 core-minutes. The
run ``make block`` on 8 cores at ``3e41d7e`` took 55 s of wall time and 69 s
of processor time, with the same wirelength, vias and router iterations.
Besides the steps below, the time goes to ORFS's make and script start-up at
each step and to the two antenna checks (about 11 s), so more cores shorten
the stage little. ORFS loads the platform at each step. Until its cell lists
were made static, each load ran the project's Python three times and took
about 0.2 s; now it takes 3 ms. On cores 4 and 5 of a shared machine
(NUM_CORES = 2), ``make block`` took 54 s before that change and 35 and 43 s
in two runs after it, with ``6_final.def``, ``6_final.v`` and the placed and
routed databases byte for byte the same and the GDS the same in KLayout's
comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time (s)
     - Peak memory (MB)
   * - synthesis (netlist read)
     - 0
     - 90
   * - floorplan, taps, PDN
     - 0
     - 110
   * - global placement
     - 0
     - 184
   * - detailed placement
     - 0
     - 93
   * - CTS (no clock)
     - 2
     - 114
   * - global route
     - 2
     - 187
   * - detailed route
     - 5
     - 587
   * - fillers
     - 0
     - 93
   * - GDS merge
     - 3
     - 375
   * - final report
     - 2
     - 216
   * - total
     - 14
     - 587

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Effect
   * - ``make block``
     - writes the netlist if its sources changed, runs ORFS afresh into
       ``build/rings``, checks the final netlist and runs ``make antennas``
   * - ``make antennas``
     - both antenna checks on the last routed block, into
       ``build/rings/antennas``, or on the block that ``ANTENNA_RESULTS``,
       ``ANTENNA_TOP`` and ``ANTENNA_DIR`` name
   * - ``make rcx-check``
     - OpenRCX against Magic on the routed nets of the block
   * - ``make userblock``
     - places and routes the test design of :doc:`using` from a folder
       outside the repository and checks its reports and antennas
   * - ``make platform``
     - rewrites the platform's ``cells.mk``, ``hvst.cdl`` and
       ``hvst_central.v``, which unit tests hold to the cell table and the
       schematics
   * - ``make block-picture``
     - draws ``build/rings/rings.png`` from ``6_final.gds`` with KLayout in
       the kit's layer colours (``python -m hvst.picture``)

ORFS does not see a change of the cells' LEF, Liberty or GDS, so ``make
block`` removes the flow's results, logs and reports before each run. ORFS
lies under ``FLOW_HOME`` (default ``/opt/orfs/flow``).
