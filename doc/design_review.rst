Design review
=============

The architecture of hvst went through a design review in three parts, each
given only the requirements and the architecture. The review looked for
faults in ordinary operation, for faults at limits, errors and mode changes,
and for faults against the CI budgets. Each finding was worked as a concrete
case, most of them with short ngspice runs on the kit's hv models, and the
architecture was changed as the fix says. The status gives the test or run
that checks the fix today, or "open" with the key in ``signoff/pending``
under which the part that will check it stands.

First design review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Finding
     - Fix
     - Status
   * - R1
     - The bound on the weak inverter of ``hvst_gm9_1`` is set at fs and sf,
       not at the slow corner. A weak device just past the bound still holds
       at every sign-off corner, so a widening fault sized against the bound
       would pass ``gm9_hold``.
     - The widening fault takes the weak device 1.3 times past the slow
       corner's own critical L/W in ``reports/sizing.csv`` and states that
       factor in its first lines. The spec rows run at -40 and 125 C at every
       corner. The order bench also runs at the two conditions that set K.
     - The spec rows run at -40, 25 and 125 C at every corner
       (``signoff/hvst.toml``). The sweep of ``make sizing`` confirmed the
       finding: Kn is set at fs and Kp at sf, and the slow corner's K is 11
       to 24% lower (:doc:`sizing`). The fault ``gm9_weak_widened`` takes
       the weak nMOS 1.31 times past the slow corner's critical L/W, and the
       faults check of ``signoff run`` caught it by ``gm9_hold``. The stage
       "sizing check" of ``make check`` reruns the conditions that set K and
       the slow corner. The order bench runs at the conditions that set K
       (:doc:`orders`).
   * - R2
     - A fault's build step decides whether its patch reaches the layout that
       is judged. Without a build the old GDS is judged and the fault passes.
       With a full ``make`` each copy reroutes the block and reruns the study.
     - Both faults build only ``make build/gds/hvst_gm9_1.gds``.
     - All three faults of ``signoff/hvst.toml`` (``gm9_weak_gate_on_i1``,
       ``gm9_weak_past_fs_bound`` and ``gm9_weak_widened``) have
       ``build = "make build/gds/hvst_gm9_1.gds"``. In the last ``signoff
       run`` the faults check passed in 55 s, with the faults caught by lvs,
       ``gm9_hold_k`` and ``gm9_hold``.
   * - R3
     - With the kit's ``.spiceinit`` alone each ngspice run keeps two threads
       busy, so parallel runs on every core take about 2.5 times their
       budget.
     - Each run folder's ``.spiceinit`` is the kit's plus
       ``set num_threads=1``.
     - ``tests/test_ngspice.py``. Every ngspice run that the project starts
       goes through ``hvst.ngspice.run_folder``. Such runs are made by
       ``tests/test_ngspice.py``, ``tests/test_hold.py``, ``hvst/hold.py``
       (the spec row ``gm9_hold_k``), the sizing study, the order bench and
       the characteriser, each with one folder a run. ``signoff`` runs its
       own simulations.
   * - R4
     - CI had no budget for 2 cores, where the stages came to about 117
       minutes, almost twice CI's limit of 60 minutes for the whole of
       ``make check``.
     - Budgets for 8 and 2 cores (44 and 92 minutes), with each stage's time
       printed. CI runs on 8 cores. The full sizing sweep and the
       whole-block ring run leave CI. One ngspice process runs all table
       points of an arc.
     - ``make check`` prints each stage's time, and every stage of the
       budget now runs in it (the last figures are in :doc:`index`). The
       ring study stage is over its budget of 15 core-minutes
       (``plan:study:rings:budget``).
   * - R5
     - A transient of the whole rings block (3,310 hv devices as built, 2,750
       of them in the three rings) at the 20 ps step that the peak current
       needs takes 12 to 30 minutes a run.
     - Each ring is simulated on its own netlist, cut from the block's
       extraction by connectivity, with coupling to the other rings grounded
       and its total reported. The step is 20 ps, and a run lasts one
       start-up period and five periods, counted.
     - ``make study`` cuts each ring by connectivity (``hvst/cut.py``,
       ``tests/test_cut.py``), grounds and reports the coupling to the other
       rings (0.4 to 1.1 fF), and runs each ring with 20 ps steps for one
       start-up period and five periods counted on its output
       (:doc:`study`). The whole block with ring C enabled, run once outside
       CI, agreed with the cut within 0.04% in period, energy, peak current
       and charge per edge.
   * - R6
     - Metal2 pins at x = 0.24 + 0.48k sit between the routing tracks of the
       kit's technology LEF (pitch 0.48 um, offset 0), so each pin blocks two
       tracks. ORFS's stock ihp-sg13g2 track script uses a Metal2 pitch of
       0.42 um.
     - Pins at x = 0.48k inside the cell. The platform makes its own tracks
       at the pitches and offsets of the technology LEF.
     - ``tests/test_layout.py`` checks that every Metal2 pin lies on
       x = 0.48k inside the cell for every cell of the cell table (eleven),
       ``hvst_gm9_1`` included. The lef check of ``signoff run`` passes for
       all eleven, but it judges size, site, rails and the pins' nets, not
       their x. The
       platform's tracks follow the technology LEF
       (``flow/platform/make_tracks.tcl``), and ``tests/test_platform.py``
       compares them with the LEF. In the routed block every pin of
       ``hvst_gm9_1`` has an access point, and the detailed router leaves no
       violation (:doc:`rings_block`).
   * - R7
     - The sizing bisection had no bracket check, and at W 0.3 um no L makes
       the weak pMOS fail. A bisection by count would then return its end
       point and a K about four times too large.
     - Below L/W = Lmin/0.3 the sweep varies W at the least L, above it L at
       W 0.3 um, within the model range. Both ends are simulated first, and a
       bracket without a failure inside it is an error.
     - ``tests/test_sizing.py``: a bracket that holds at its low end and one
       that fails at its high end are errors that name the cell, polarity
       and condition, and the sizes at both ends and at the corner of the
       path stay inside the model range. In the full sweep every one of the
       540 brackets was sound, and the weak pMOS of ``hvst_gm9_1`` came out
       critical at W 0.96 um and L 0.4 um at sf, 3.6 V, 125 C.
   * - R8
     - The charge drawn with IN first grew with the bench's input spacing
       (0.54 pC per ns at typical, against about 0.1 pC for the cell's own
       switching), so it measured the bench and not the cell.
     - The order bench reports the static fight current while IN alone
       disagrees, and the charge at a stated spacing of 1 ns.
     - ``make orders`` and the stage "order bench" of ``make check``
       report, for every central cell at tt, the static current with IN
       alone switched (an operating point) and the charge at the stated
       spacing of 1 ns, IN first and IN last, in ``reports/orders.csv``
       (:doc:`orders`). For ``hvst_gm9_1`` the static current is 116 uA
       rising and 161 uA falling, and the transient agrees within 20%. The
       datasheets give these figures for each cell (:doc:`datasheets/index`).

The design review also raised one risk without a failing case. ORFS's repair
steps could buffer the fanout-16 nets of the rings, which would change the
topologies under comparison. Ring instances and nets are therefore marked
``dont_touch``, and ``make block`` fails when the final netlist shows a
cell inserted on a ring net or a ring instance changed (:doc:`rings_block`).

Second design review
--------------------

A second design review of the changed architecture raised two cases.

.. list-table::
   :header-rows: 1
   :widths: 7 33 32 28

   * - Case
     - Finding
     - Fix
     - Status
   * - 1
     - The ring comparison drives all inputs of a segment from one net, so
       all nine inputs of each ``hvst_gm9_1`` switch together, and the
       short-circuit fight that spread inputs cause never flows.
     - The comparison table adds, for each topology, the peak current and
       charge of one extracted 16-input segment with stated input spreads, IN
       first and IN last. The conclusion draws on both the ring figures and
       the segment figures.
     - ``make segments`` runs the three open segments of the block with
       inputs 0.2 and 1 ns apart, IN first and IN last, and with all inputs
       together (:doc:`study`). With IN first the GM segment draws more
       charge per edge than C above a spacing of 0.096 ns at tt, and the
       most of the three above 0.115 ns (``make segments`` at commit
       ``76158ba``). The answer in :doc:`study` draws on the ring table and
       the segment table.
       The case held for one cell, as described below.
   * - 2
     - No gating check holds ``hvst_gm9_1`` to the bound set at fs and sf, so
       a weak device just past that bound passes ``gm9_hold`` at tt, ss and
       ff and the order bench at 1 ns spacing.
     - CI runs the 100 ns hold on the extracted ``hvst_gm9_1`` at both
       conditions that set K, in both polarities, and fails any cell whose
       schematic L/W keeps less than the margin of 1.5 over the derived K.
     - Fixed. The spec row ``gm9_hold_k`` runs the hold on the extracted
       ``hvst_gm9_1`` in both polarities at the conditions that set Kn,GM and
       Kp,GM, read from ``reports/sizing.csv`` (fs, 3.0 V, 25 C and sf,
       3.6 V, 125 C), and the fault ``gm9_weak_past_fs_bound``, just past
       the derived bound, must fail it. The stage "sizing check" of ``make
       check`` fails any of the three cells whose weak L/W keeps less than
       1.5 times the bound, or whose weak device lies off the sweep path
       (``tests/test_sizing.py`` holds a margin of 1.49 and 1.5 to it).

Case 1 held for one extracted ``hvst_gm9_1`` at tt, 3.3 V and 25 C, with
10 fF on Y, in one-off ngspice runs of a rising transition that are not kept
in the project. With all nine inputs switching together the cell drew
0.031 pC from VDD between 4 and 25 ns. With IN first and I1 to I8 following
1 ns apart it drew 0.59 pC, and with IN last 0.022 pC. The difference, spread
over the 8 ns of the fight, is a fight current of about 71 uA. The peak supply
current was 213 uA in all three runs.

Case 2 held for this design. With only I1 opposite, a weak nMOS widened
from W 0.3 um to 0.65 um at L 1.3 um flipped Y at fs, 3.0 V, -40 C, while
``gm9_hold`` still passed at tt, ss and ff, each at -40 and 125 C, with
Y at most 4.07% from its rail. This was seen in runs of ``benches/hold.sp``
on the schematic netlist, and again on the extracted netlist in a copy of
the project with the fault's patch, where ``signoff run --only spec,lvs``
gave ``gm9_hold`` at most 4.07% and ``gm9_hold_k`` 100%. The same runs
showed that ``benches/hold.sp`` had let all of I1 to I8 hold the state; it
now lets I1 alone hold it.

Reading of the first landing
----------------------------

A reading of the first landing found two faults in the product and its
checks. Each is fixed, and each fix has the test or run below.

.. list-table::
   :header-rows: 1
   :widths: 7 33 32 28

   * - Item
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The generator took a gate net from the recipe (``gate(slot, net)``)
       in place of the schematic's, and ``hvst_gm9_1`` wired its weak
       inverter through a recipe constant that existed only for the LVS
       fault to change. The product carried a switch for a planted bug.
     - The override and the constant are removed, so every gate takes its
       net from the schematic. The fault ``gm9_weak_gate_on_i1`` is now a
       patch on the copy's generator, which wires ``XMNW`` and ``XMPW`` of
       ``hvst_gm9_1`` to I1.
     - the faults check of ``signoff run``, with lvs failing on the patched
       copy
   * - 2
     - The process guard of ``hvst.hold`` matched ``cornerMOSlv`` as well as
       ``cornerMOShv`` and asked for one match only. A header with an lv line
       and a quoted hv path passed the guard, the lv library was set to fs,
       and the hv devices stayed at the corner's process under an fs label.
     - Only the hv line is set and counted. A header without exactly one hv
       line, or with one that cannot be set, is an error.
     - ``tests/test_hold.py``: an lv-only header, two hv lines, an hv line
       with no ``mos_`` section, an hv ``.include``, and a quoted hv path,
       which is set

Reading of the sized cells
--------------------------

A reading of the sizing study, the order bench and the characteriser found
checks that could not fail and states that the Liberty left out. A second
simulation of the K coefficients, five Liberty arcs and two internal energies
agreed with the project within 4.2%, so the figures stand.

.. list-table::
   :header-rows: 1
   :widths: 7 33 32 28

   * - Item
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The Liberty gave three leakage states a cell. ``hvst_c2_1`` had no
       ``!I1 & I2`` state, a mixed vector did not say which state Y held,
       and no state of ``hvst_gm9_1`` had IN against Y, where the weak
       inverter fights the holding path. A second simulation drew 0.38 mW
       (Y low) and 0.53 mW (Y high) at tt there, while the largest leakage
       in the Liberty was 3.7 pW.
     - Every input vector of the 2- and 3-input cells is characterised, a
       mixed vector once for each stored Y, with Y in its ``when``. For
       ``hvst_gm9_1`` one vector stands for each class (Y, IN against Y or
       not, and how many of I1 to I8 agree with Y). ``cell_leakage_power``
       was first the mean over equally likely vectors. It is now that mean
       over the states without fight current (:doc:`characterisation`).
     - ``tests/test_characterise.py`` and ``tests/test_liberty.py``; the
       arcs check of ``signoff run`` simulated the fight state at each
       corner and agreed within its factor
   * - 2
     - ``orders.judge`` took the largest departure of Y over the samples of
       a phase's window with a default of zero, so a phase whose window held
       no sample passed.
     - A window with no sample is a problem of that phase, and a supply
       window with fewer than two samples is an error.
     - ``tests/test_orders.py``: a moving phase and a held vector, each with
       no sample in its window, fail; a supply window without samples fails
   * - 3
     - The fight cross-check and the operating-point check of the fight had
       no test at their limits.
     - The operating point is read by ``orders.fight_current``, apart from
       the run.
     - ``tests/test_orders.py``: 19.9% and 20.1% apart in both senses, 0.99
       and 1.01 uA at the floor, Y 0.32 and 0.34 V from its rail, missing and
       garbled output
   * - 4
     - The Verilog test passed with no ``specify`` line, its pattern skipped
       negative delays, and ``hvst.verilog`` wrote a library without delays
       when the typical Liberty was missing.
     - The test counts exactly one delay pair for each input of each timed
       cell, with the sign, and ``hvst.verilog`` fails without the typical
       Liberty.
     - ``tests/test_verilog.py``
   * - 5
     - ``hvst.sizing`` read a temperature of -40.9 as -40.
     - Temperatures of the sizing table and of the limits file must be whole
       numbers.
     - ``tests/test_sizing.py`` and ``tests/test_corners.py``: -40.9, -39.1
       and 125.5 fail

Review of the row template at the least height
-----------------------------------------------

After the sizing study the row template was cut from 18 tracks to the least
of 14, 15 or 16, with the NWell bottom derived from the pMOS zone and one pSD
band across every cell. A review, given only the requirements and the
architecture, worked the change through the kit's rule table, its technology
LEF and its DRC deck, and drew a 2-site tap and an inverter at 14 tracks in
flipped rows sharing each rail, which gave no error in the kit's full deck.
The height trial then chose 16 tracks (:doc:`row_template`).

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Finding
     - Fix
     - Test or run
   * - T1
     - A cell whose pSD reaches its side, abutting one whose pSD stops
       0.16 um inside, leaves a gap of 0.16 um against pSD.b of 0.31 um. The
       deck flags it, in the abutment check and in a routed block.
     - Every cell, the tap and the filler included, draws one pSD band from
       side to side, and the generator refuses a pSD shape that does not
       reach both sides of its cell.
     - ``tests/test_layout.py``: a pSD shape one grid step short of either
       side is refused, one that reaches both sides passes, and the band of
       each built cell runs from side to side. ``signoff run
       signoff/hvst.toml --only drc,abutment,lvs,pex,lef,original`` at
       commit ``0e5490c``, on the 16-track cells: abutment passed, with no
       violation on 78 junctions in 13 rows.
   * - T2
     - With a pMOS Activ 0.18 um from the side and the NWell 0.40 um past
       it, NW.c1 sees 0.58 um against 0.62 um.
     - The template derives the NWell side overhang as the greater of NW.c1
       less the pMOS Activ's distance from the side (0.44 um) and NW.e1 less
       the tie inset (0.51 um).
     - ``tests/test_template.py``: each of the two terms, at its limit and
       one grid step under it, with the second term made the greater by a
       rule table with NW.c1 of 0.80 um. drc of the same ``signoff run``
       passed for all six cells.
   * - T3
     - The 2-core column of the CI budget summed to 92 minutes and allowed
       100, while CI must end within 60 minutes.
     - CI is planned at 40 minutes on the 8-core machine on which it runs,
       with 60 as the limit. The 2-core column is given for scale only.
     - each stage's time, printed by ``make check``, and the total in every
       closing note

The review also raised that a cell with no tap fails LU.a and LU.b on its
own. This is no fault, because signoff's drc places each row cell between
taps, so every cell is required to be clean between two taps rather than alone.

Reading of the first release
----------------------------

The first release was read again on a fresh clone and used as a new user
would use it: the platform was given a block that was not written here, the
reports, pages and views were read against each other, and the datasheets
were read as a library user reads them. Each finding below is fixed, and the
fix has the test or run given beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - Item
     - Failing case
     - Fix
     - Test or run
   * - P1
     - ``flow/platform/config.mk`` ran ``python -m hvst.cells`` whenever ORFS
       loaded it, so a user's flow needed ``build/venv``, and
       ``PLATFORM_DIR`` had to lie inside the repository.
     - The cell lists and the tap distance are in ``flow/platform/cells.mk``,
       written by ``python -m hvst.platform`` and committed. The
       platform runs no command when it is loaded, and stops with the name
       of the first GDS that ``make`` has not built.
     - ``tests/test_platform.py``: the file regenerated from the cell table
       and compared, a changed table caught, the values read through ORFS
       from a folder outside the repository with no environment
   * - P2
     - No ``RCX_RULES``, so OpenROAD logged "OpenRCX is not enabled for this
       platform" and timing took global-route estimates.
     - ``RCX_RULES`` names ORFS's rules for the kit's metal stack, and the
       flow writes ``6_final.spef``. ``make rcx-check`` compares every net
       that OpenRCX and Magic both name with Magic's routing part, within
       20%, and holds the median ratio (1.174) within the same 20%. 24 of 59
       nets lie outside, the open segments' inputs that run side by side and
       the enables, and they stand open under ``plan:platform:rcx_nets``
       (:doc:`rings_block`).
     - ``tests/test_rcx.py``: a net and the median just inside and just
       past each side of the tolerance, a factor of two, a net missing from
       either file, garbled files, a listed and an unlisted net outside; the
       stage "RCX against Magic" of ``make check``
   * - P3
     - No ``CDL_FILE`` and no ``KLAYOUT_DRC_FILE``. The kit's deck, once
       named, stopped in ORFS's ``make drc`` with "No cell name specified",
       because it reads ``input`` and ``report`` while ORFS passes
       ``in_gds`` and ``report_file``.
     - ``flow/platform/hvst.cdl`` is written by ``python -m hvst.cdl`` from
       the schematics. ``flow/platform/drc.drc`` maps the two names and
       includes the kit's deck unchanged. LVS stays with ``signoff``, because
       the flow's ``make lvs`` fails as installed (:doc:`using`).
     - ``tests/test_platform.py`` and ``tests/test_cdl.py``; ``make
       userblock`` runs ``make drc``, whose report must hold the deck's
       rules and no item (``tests/test_orfs.py``)
   * - P4
     - The platform mapped TIEHI and TIELO to the one ``hvst_tie_1``, while
       ``SKIP_REPAIR_TIE_FANOUT`` was set only for the rings block.
     - The platform sets it. ``repair_tie_fanout`` would give every load a
       copy of the cell with one output unused.
     - ``tests/test_platform.py``
   * - P5
     - The Verilog models are user-defined primitives, which Yosys cannot
       read, so a user's synthesis could not instantiate a central cell.
     - ``flow/platform/hvst_central.v`` holds a blackbox module of each
       central cell, written by ``python -m hvst.verilog --blackbox``, and
       ``flow/platform/dont_touch_central.tcl`` keeps their instances as
       written. RTL synthesis through ORFS also needed ``ABC_LOAD_IN_FF``.
     - ``tests/test_blackbox.py`` and ``tests/test_userblock.py``: Yosys reads
       the file, keeps the cells through ``synth`` and refuses a wrong pin
   * - P6
     - No page told a user how to place and route a block of their own.
     - :doc:`using`
     - a page, no test
   * - P7
     - Nothing but the project's own block had been routed with the
       platform in CI.
     - ``tests/cases/userblock`` holds 34 row cells and one of each central
       cell. ``make userblock`` runs it through ORFS from a folder outside
       the repository and fails on an error in a step log, a missing
       result, any route violation, an item of ``make drc``, an antenna
       violation or a central cell changed by the flow.
     - ``tests/test_orfs.py``; the stage "user block" of ``make check``
   * - L1
     - The pin capacitance was measured with the other inputs low, so Y did
       not switch and no Miller charge was counted. A of ``hvst_nand2_1``
       read 4.33 fF, while the context bench's four copies took 24.5 fF.
     - ``rise_capacitance`` and ``fall_capacitance`` are the input source's
       charge over the swing in the pin's own arcs, read at 0.4 ns and
       0.025 pF. A of ``hvst_nand2_1`` is now 6.125 fF, and four times it is
       the bench's 24.5 fF (:doc:`characterisation`).
     - ``tests/test_characterise.py``; ``tests/test_context.py`` holds the
       Liberty and the bench within 10%. The row
       ``plan:views:pin_capacitance`` left ``signoff/pending``
   * - L2
     - ``cell_leakage_power`` of ``hvst_gm9_1`` was 227 uW, set by the fight
       states, so ``report_power`` charged every instance that much.
     - The default is the mean over the states without fight current,
       which ``hvst.cells.fights`` names, and the fight states keep their
       own groups. The datasheet gives them on a line of their own.
     - ``tests/test_liberty.py`` and ``tests/test_cells.py``: fight states
       far above and far below the rest, a cell with no state free of a
       fight, and OpenSTA's ``report_power`` on one instance
   * - L3
     - ``hvst_tie_1`` published a leakage of -69.3 aW, below what the
       operating point resolves.
     - The leakage decks set ``abstol`` to 1 fA, and a figure under that
       current times VDD is written as 0. A negative figure past it fails.
     - ``tests/test_characterise.py``: 0.99 and 1.01 of the floor in both
       signs, and a figure that is not a number
   * - L4
     - No record named the run that made the committed Liberty, and the
       manual named three.
     - ``python -m hvst.characterise`` writes ``liberty.csv`` beside the
       Liberty, with the command, the commit and each file's sha256, and
       ``make views`` copies it to ``reports/liberty.csv``. The manual and
       the datasheets name that run, and a hash that does not match fails.
     - ``tests/test_characterise.py`` and ``tests/test_datasheet.py``
   * - B1
     - After ``make``, ``make test`` failed on a fresh clone (6 failed and 6
       errors, "build/extracted is missing").
     - ``make test`` extracts the central and row cells first, where a GDS
       or ``signoff/hvst.toml`` is newer than their netlists.
     - ``tests/test_cells.py``; ``make && make test`` in a fresh clone
   * - B2
     - Fixtures of the platform's checks (route logs and SPEF files) were
       hidden by ``.gitignore``, so a fresh clone lacked them.
     - They are committed under names that end in ``.txt``.
     - ``.ci/run`` on a fresh clone
   * - D1
     - :doc:`study` printed two unfilled Python format fields where it
       should have named the ring and segment runs, opened with build status, and gave ratios worked from rounded
       figures (4.375 for 4.374, 0.422 for 0.421, 0.744 for 0.743, from
       ``make study`` at commit ``00d4609`` and ``make segments`` at commit
       ``cdd05cf``).
     - The page names the runs, opens with the question, and every ratio is
       worked from the reports.
     - ``tests/test_study_page.py`` recomputes each quoted ratio, table row
       and run from ``reports/``
   * - D2
     - :doc:`index`, this page, :doc:`row_template`, :doc:`sizing` and
       :doc:`cells` held stale counts (six cells, five central cells, 23
       sites of ``hvst_gm9_1``, a CI limit of 120 minutes, about 2,750
       devices), a last signoff run without a commit, and a FO4 ratio of a
       thick-oxide library without a source.
     - The counts are those of the built cells, the last run is named by
       commit and verdict, and the unsourced ratios are removed from
       ``hvst/fo4.py`` and the pages.
     - page edits, no test; ``tests/test_fo4.py`` for the FO4 columns
   * - S1
     - The datasheets lacked what a library user works from, and the row
       cells' pages spoke of Y low and Y high, the tie's of input vectors it
       has not got, and the page of ``hvst_c2_1`` of "IN first" undefined.
     - Every page gives the footprint drawn from the LEF, the devices of the
       schematic, delay and transition against load and slew at the typical
       corner, the Liberty's limits, the operating range, the antenna areas,
       the spec rows with their margins (from ``reports/spec.csv``, read from
       the last signoff run) and the run of each figure.
     - ``tests/test_datasheet.py`` and ``tests/test_spec.py``; the stages
       "datasheets" and "spec figures of the datasheets" of ``make check``
   * - S2
     - ``at = {temp = [-40, 125]}`` takes the place of each corner's own
       temperature, so tt was never run at its own 25 C.
     - The spec rows run at -40, 25 and 125 C at every corner.
     - the spec check of ``signoff run``, whose values hold each corner at
       25 C
   * - S3
     - The footprints are compared byte for byte, which depends on the
       version of matplotlib.
     - ``pyproject.toml`` names the version.
     - the stage "datasheets" of ``make check`` on a fresh clone

Later changes
-------------

Each later change of the architecture gets a design review, given only the
requirements and the architecture as changed, and its result is a row on
this page.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Finding
     - Fix
     - Test or run
   * - C1
     - The ring study's second figures for energy per cycle and charge per
       edge were the switched capacitance times VDD squared and the
       capacitance that the edge charges times VDD. In the half-period in
       which the segments fall, only the cells' inner nodes rise, while the
       crowbar current of 16 inputs ramping together and the keepers' fight
       carry most of the charge, so CV is a lower bound there and no
       estimate. The review was given the requirements, the architecture
       and this change, and accepted it with the changes below.
     - Energy, charge and peak current are compared with a chain of
       segments run on the cells' own extracted netlists with the block's
       routing as lumped capacitance (:doc:`study`). This departs from the
       ring study's requirement, which names CV as the second figure. The CV
       part is printed beside each run and judged nowhere.
     - ``tests/test_chain.py``, ``tests/test_ring_study.py``; ``make
       study`` (:doc:`study`)
   * - C2
     - A band of 0.9 to 1.1 alone lets a swapped edge of ring C pass when the
       ring's smaller edge reads about 1.05 times the chain.
     - The ratio of the ring's rise to fall charge is also held to the
       chain's, in the same band. Where the two edges differ by more than
       the band, as in ring C, a swap breaks it.
     - ``tests/test_ring_study.py``: equal figures pass and the same
       figures with the edges exchanged fail, in both orders of the edges
   * - C3
     - The last segment drives the NAND and the inverter, and the first is
       driven by the NAND, so ten times a middle segment misstates both.
     - The chain's last and first segments have supplies of their own, and
       the estimate is last, first, NAND, output stage and 8 times the
       middle segment.
     - ``tests/test_chain.py``: the estimate of a made-up run by hand
   * - C4
     - The NAND's edge and the first segment's crowbar straddle the output's
       edge, so giving them to a half-period by the ring's logic misplaces
       them.
     - Every supply of the chain is integrated between the chain's own
       output crossings, behind the same inverter and buffer as the ring's
       output.
     - the NAND's charge splits 0.25 and 0.07 pC (C) between the two
       half-periods in ``make study``
   * - C5
     - The chain grounds coupling between consecutive segment nets.
     - In a one-off count on ring GM's cut, not kept in the project,
       coupling between segment nets and from inner nets to other segments'
       nets was 4.1 and 1.2 fF, against 145 fF from inner nets to their own
       segment's input, which the chain's cells keep. The routing
       taken for each kind of net is the median net's, less what the cells'
       own netlists hold on its pins.
     - ``tests/test_ring_study.py``: the routing of a made-up netlist by
       hand, and a cell holding more than Magic fails
   * - C6
     - An error in the integration and windowing would pass both figures if
       they shared it.
     - The chain is integrated by ngspice's own ``meas``, the ring by
       ``hvst.supply``, whose tests integrate known pulses. A one-sided CV
       check was not added, because the gate area times the oxide
       capacitance overstates the gate's charge: ring GM's rising
       half-period draws 0.72 times its CV.
     - ``tests/test_ring_study.py``: figures of a known wave
   * - C7
     - The block's netlist lacked ``pre_layout=0``, so the models added
       overlap and fringe capacitance that the extraction holds.
     - ``hvst.supply.post_layout`` writes it on every MOS line, and reading
       a block netlist without it fails.
     - ``tests/test_supply.py``, ``tests/test_cut.py``. Before the repair,
       in one-off runs not kept in the project, a segment cut from the block
       ran 19% slower and drew 27% more charge on its falling edge than the
       same segment from the cells' netlists.
       After it, ring C's period fell from 36.31 to 28.46 ns, and every ring
       figure was within 0.94 to 1.07 of the chain (``make study`` at
       commits ``a82a7c6`` and ``00d4609``). On the block placed again after
       the Liberty's pin capacitance took the Miller charge, ring G's fall
       peak is 1.116 times the chain's, outside the band, and stands open as
       ``plan:study:rings:fall_peak:G`` (``make study`` at commit
       ``ec82ddb``, :doc:`study`).
   * - C8
     - Peak current had no second figure.
     - The peak of the chain's summed supply current in each half-period.
     - ``make study``
   * - C9
     - The ring study's CI stage takes more CPU than its 15 core-minutes.
     - Measured after the repair. In one-off runs of ring GM not kept in
       the project, a larger ``trtol`` (14 and 30) saved no time, and the
       kit's PSP models took 79% of a run. The stage stays open.
     - ``plan:study:rings:budget`` in ``signoff/pending``

Review of the second release
----------------------------

The plan of the second release was reviewed once, given only the
requirements and the plan, and the review worked its cases with short
ngspice runs on hand-written netlists. Row W1 belongs to the wide
multi-input H-triggers and is fixed with them. Rows W2 to W4 belong to the
rings of 9, 16 and 27 signals and to the temperature sweep, and stand open
under ``plan:next:temperature_sweep`` and the ring rows of the next part.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - W1
     - Characterising every pin of ``hvst_gm16_1`` and ``hvst_gm27_1`` from
       three histories took about three times the characterisation
       stage's budget.
     - I1, the middle class pin, I(N-1) and IN are characterised in full.
       The other class pins copy the slowest measured class table, only
       while the three measured class pins agree within 1% at every point
       of their delay and transition tables. Where they disagree, every
       class pin of that cell is measured in a second pass. The Liberty and
       :doc:`characterisation` name the copied pins, and ``signoff``'s arcs
       check simulates every pin.
     - ``tests/test_characterise.py`` at 0.9% and 1.1% in both orders, and
       the second pass at the same points; the stage time that
       ``make check`` prints; the arcs check of ``signoff run``

Findings while building the wide cells
--------------------------------------

Building ``hvst_gm16_1`` and ``hvst_gm27_1`` found the faults below in the
plan, the product and its checks. Each is fixed, and the fix has the test or
run beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - X1
     - The plan widens both feedback devices first. Four XMNF fingers
       raised the cells' own Kp,GM at sf, 3.6 V, 125 C to 0.495 against
       the derived 0.465, so a weak pMOS sized with the derived K kept only
       1.41 times its own critical L/W.
     - XMPF takes four fingers and XMNF stays one finger of 1 um. The
       sizing check bisects each wide cell's critical L/W at the conditions
       that set K and at the slow corner, and fails when its own K exceeds
       the derived one.
     - ``make tradeoff`` (:doc:`sizing`); the stage "sizing check" of
       ``make check``; ``tests/test_sizing.py``
   * - X2
     - At the margin of 1.5, ``hvst_gm27_1`` let Y fall 10.1% below its
       rail at sf, 3.6 V, 125 C when one far class input held it while the
       other 25 inputs and IN fell together. The hold bench, whose holding
       input is I1 next to the weak inverter, gave 3.1% there.
     - ``hvst_gm27_1`` takes the trade-off's row of margin 2 (:doc:`sizing`).
     - the class vectors of the order bench (:doc:`orders`), in the stage
       "order bench" of ``make check``
   * - X3
     - The measured class pins of ``hvst_gm16_1`` disagree by up to 1.21%
       at the lightest point, I1 to I3 being slower by their coupling to
       ``x`` near the weak inverter, so a copy would have given I2 to I7 and
       I9 to I14 tables measured on other pins.
     - The characteriser measures every class pin of a cell whose measured
       pins disagree past 1%, and copies nothing for it.
     - ``make lib``, whose log names the second pass;
       ``tests/test_characterise.py``
   * - X4
     - The sizing netlists wrote every device as ``ng=1 m=1``, which would
       have simulated XMPF ``w=8u ng=4`` as one finger 8 um wide, and L/W
       ignored ``m``.
     - Each device keeps its ``ng`` and ``m``, and L/W is l over w times m.
     - ``tests/test_sizing.py``
   * - X5
     - The generator could not draw rows with unequal feedback fingers, and
       Magic's extraction lists each finger as a device of its own, so the
       count would have found three devices too many in each wide cell.
     - The row with fewer fingers is left empty under the other's extra
       fingers, and the count merges parallel devices as LVS does.
     - ``tests/test_layout.py``, ``tests/test_count.py``; ``make count``
   * - X6
     - The Liberty wrote cell areas to six digits, which gave 122.573 um²
       for ``hvst_gm16_1`` against the LEF's 122.5728 um², and the
       datasheets refused it.
     - Areas keep the LEF's four decimals.
     - ``tests/test_liberty.py``; ``make datasheets``
   * - X7
     - Verilog references give nine inputs as the most that IEEE 1364
       requires a simulator to accept on a sequential user-defined
       primitive, and the wide cells have 16 and 27.
     - A muller cell of more than nine inputs is modelled as an ``and`` and
       an ``or`` of its inputs feeding the two-input state primitive.
     - ``tests/test_verilog.py`` with Icarus Verilog; the logic check of
       ``signoff run``
   * - X8
     - The hold bench printed its figure with ngspice's ``echo``, which
       rounds to six digits, so a deviation just past 10% could print as
       10.
     - The bench prints twelve digits.
     - ``tests/test_hold.py`` with ``tests/cases/hold/just_past.sp``
   * - X9
     - ``signoff``'s random sample of 16 and 27 inputs never drove a wide
       cell all high or all low, so its logic and arcs checks could not
       simulate it. With vectors in which the other inputs switch together,
       the arcs check finds the tables 5 to 12% slower than its runs, because
       the Liberty takes the slowest side-input history, in which the other
       inputs moved 0.3 ns apart and the pin 1 ns after.
     - ``signoff/hvst.vectors.toml``, written by ``python -m hvst.vectors``,
       gives each input last once in each direction, and the logic check
       passes on it. Vectors that reproduce the moving histories are not
       written yet.
     - ``tests/test_vectors.py``; open as ``hvst:arcs:hvst_gm16_1/*`` and
       ``hvst:arcs:hvst_gm27_1/*`` in ``signoff/pending``

Findings in the manuals
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - M1
     - The section Grid of :doc:`characterisation` put a ring segment's 16
       inputs inside the tables. A G segment's exceed 0.15 pF.
     - The range names C and GM segments, and the G violations.
     - no test; a one-off OpenSTA run of ``report_check_types``
