# hvst

hvst is a library of completion-detection cells for self-timed control logic on the 3.3 V thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos`, `sg13_hv_pmos`), and a study of which indication topology disturbs the supply least for the speed it gives, measured after extraction. The cells are drawn on the project's own thick-oxide row template, 16 Metal1 tracks (6.72 um) high, by klayout.db scripts that read the kit's rule table. The circuits follow *Advanced Indication of the Self-Timed Circuits*, sections II to IV.

| Cell | Function | Transistors | Status |
| --- | --- | --- | --- |
| hvst_c2_1, hvst_c3_1 | semi-static C-element, Y+ = I1·I2···IN + Y·(I1 + I2 + ... + IN) | 8, 10 | built |
| hvst_g2_1, hvst_g3_1 | static H-trigger, same function | 12, 16 | built |
| hvst_gm9_1 | multi-input H-trigger, weak inverter driven by I9 (IN) | 22 | built |
| hvst_tap_1 | ntap1 under VDD, ptap1 under VSS | 0 | built |
| hvst_inv_1 | inverter, Y = !A, the central cells' output stage | 2 | built |
| hvst_buf_1 | buffer, X = A, for a ring's output pin | 4 | built |
| hvst_nand2_1 | two-input NAND, Y = !(A·B), the ring enable | 4 | built |
| hvst_tie_1 | tie high and low, HI = 1, LO = 0 | 4 | built |
| hvst_fill_1 | one-site filler | 0 | built |

Pins, sizes and areas of every cell, and the reason for each size of the row cells, are in `doc/cells.rst`.

Liberty at the three corners of the specification (`lib/`, from `make lib`) and Verilog models with delays from the typical Liberty cover the central and row cells. The weak inverters of the C-elements and of hvst_gm9_1 are sized from the paper's inequalities (1) and (2), with coefficients refitted for sg13_hv by the sizing study (`make sizing`, `reports/sizing.csv`) and a margin of 1.5, which CI checks.

## Use

On a fresh machine with the kit under `$PDK_ROOT` (default `/opt/pdk`):

    make          # GDS, LEF and Verilog of every cell, into build/
    make check    # characterisation, sizing check, order bench, FO4, datasheet and context checks, unit tests, the rings block, the user block, the RCX check, the ring and segment studies, signoff run signoff/hvst.toml and the spec figures of the datasheets, with each stage's time
    make test     # the unit tests, after extracting the cells that they read
    make sizing   # the full sweep of the weak inverters, outside CI (about 13 minutes on 8 cores)

A user's own block is placed and routed with the project's ORFS platform, `flow/platform`, as `doc/using.rst` describes: `make` first builds the GDS, the user's configuration sets `PLATFORM_DIR` to `flow/platform`, and `flow/platform/hvst_central.v` gives Yosys a blackbox of each central cell. The platform holds static cell lists, OpenRCX rules for the kit's metal stack, a CDL of the schematics and the kit's DRC deck under the names that ORFS's `make drc` passes. `make userblock` runs a test design of the project's through ORFS from a folder outside the repository and fails on any route, DRC or antenna violation.

`make block` places and routes the rings block (`flow/rings`) with ORFS (under `$FLOW_HOME`, default `/opt/orfs/flow`) on the project's platform (`flow/platform`) into `build/rings`. It fails if the flow inserted a cell on a ring net or changed a ring instance, or if OpenROAD's `check_antennas` or the kit's antenna deck finds a violation on the routed block. Its netlist `flow/rings/rings.v` is written by `python -m hvst.rings write`, `make block-picture` draws the routed block into `build/rings/rings.png`, and `make check` runs the block before `signoff run`, whose routed check judges it. The block, its floorplan and its results are described in `doc/rings_block.rst`.

`make study` extracts the routed block with Magic, cuts each ring from it, runs the three rings at 3.3 V and writes `reports/ring_table.csv`; `make segments` runs the block's open segments with spread inputs into `reports/segments.csv`; `make context` runs hvst_nand2_1 at 3.3 V beside the kit's sg13g2_nand2_1 at 1.2 V into `reports/context.csv`. Each has a `-check` target that reruns it and compares every figure with the committed file, which `make check` calls. The study and its answer are in `doc/study.rst`.

`make datasheets` writes the datasheet of every cell into `doc/datasheets/` from the committed views and reports, and `make datasheets-check` compares the committed pages with the generated text. `make views` copies the rebuilt LEF, Liberty and Verilog over the committed `lef/hvst.lef`, `lib/` and `verilog/hvst.v`, and `make template` prints the row template's derivation. `make fo4` measures the FO4 delay and input capacitance of hvst_inv_1 at 3.3 V beside the kit's sg13g2_inv_1 at 1.2 V and writes `reports/fo4.csv`. `make density` gives each cell's area, Activ share and the Metal2 tracks it blocks, beside four cells of the kit, and `make trial` reruns the row-height trial of `doc/row_template.rst` (outside CI, about a minute on 4 cores). CI runs `.ci/run`, which installs what the machine lacks and calls `make check`.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/hvst.toml` judges the cells (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification rows, rebuilt views) and the routed rings block (DRC and LVS). Its last line gives the verdict, and only `SIGNOFF PASS` is signed off. A check that fails stands open (`SIGNOFF OPEN`) only under a row of `signoff/pending`. The same list holds every figure that the project's own checks find not met yet and every part of the library and study that is not built yet, and CI prints it. No release is cut while it holds a row.

The reference manual is in `doc/`.
