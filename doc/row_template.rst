Row template
============

Every hvst cell is drawn on one thick-oxide row template. Its coordinates are
derived once, in ``hvst/template.py``, from the kit's rule table
(``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``), and the
layout generator takes every rule value from there. ``make template`` prints
the rule table's path and then each value with the expression, in rule names,
that gives it. Rule names are those of the *SG13G2 Layout Rules*, chapter 5,
and the values in this page are the rule table's values for the installed
kit.

Derived values are rounded to 0.01 um away from the rule. A least distance is
rounded up and a greatest position is rounded down, so rounding never brings a
shape closer than its rule allows. DigiBnd is not drawn, so the analog-flow
NWell rules for thick oxide apply (NW.c1, NW.d1 and NW.e1, each 0.62 um).

If the rule table changes so that the template no longer holds, for example
so that the nMOS zone can no longer hold a device or two tie contacts one site
apart break Cnt.b, ``hvst.template`` stops with an error that names the rule
table and every condition that fails. It exits with status 1, so ``make
template`` fails too.

Site and row
------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Value
     - Reason
   * - Site
     - ``hvst_site``, 0.48 x 7.56 um, symmetry Y
     - one Metal2 pitch wide
   * - Row height
     - 7.56 um, 18 Metal1 tracks of 0.42 um
     - twice the height of the kit's ``CoreSite`` (3.78 um), so hv rows
       align with lv rows
   * - Rails
     - Metal1, 0.44 um wide, centred on the row edges (VSS at y = 0,
       VDD at y = 7.56 um), full cell width
     - the kit's rail width, so both libraries use one followpin width
   * - Cell width
     - a whole number of sites
     - cells are placed on the site grid
   * - ThickGateOx
     - the whole cell, 0.43 um past every edge
     - half of TGO.e, so the oxide of every neighbour and of a flipped row
       overlaps and merges

Vertical coordinates
--------------------

All y values are measured from the VSS rail's centre at the bottom edge of an
unflipped cell.

.. list-table::
   :header-rows: 1
   :widths: 30 10 42 18

   * - Coordinate
     - y (um)
     - Derivation
     - Rules
   * - tie Activ, half height about each rail
     - 0.15
     - Cnt.a / 2 + Cnt.c
     - Cnt.a, Cnt.c
   * - tie pSD, half height about the VSS rail
     - 0.18
     - tie half height + pSD.c1
     - pSD.c1
   * - nMOS Activ bottom
     - 0.58
     - tie pSD top + pSD.j1
     - pSD.j1
   * - nMOS Activ top, at most
     - 3.38
     - NWell bottom - NW.d1
     - NW.d1
   * - NWell bottom
     - 4.00
     - chosen value, not derived
     -
   * - cell pSD bottom
     - 4.22
     - pMOS Activ bottom - pSD.i1
     - pSD.i1
   * - pMOS Activ bottom, at least
     - 4.62
     - NWell bottom + NW.c1
     - NW.c1
   * - pMOS Activ top
     - 6.98
     - cell pSD top - pSD.i1
     - pSD.i1
   * - cell pSD top
     - 7.38
     - least of (ntap1 Activ bottom - pSD.d1) and (ntap1 contact bottom -
       Cnt.g1), that is 7.38 and 7.39
     - pSD.d1, Cnt.g1
   * - row height, VDD rail centre
     - 7.56
     - 18 x 0.42
     -
   * - NWell top
     - 8.33
     - row height + tie half height + NW.e1
     - NW.e1

The nMOS Activ of every device starts at 0.58 um and may be up to 2.80 um
wide. The pMOS Activ of every device ends at 6.98 um and may be up to 2.36 um
wide. The cell pSD covers the whole pMOS zone, so its edges do not move with
the device widths.

Horizontal coordinates
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 32 18

   * - Distance
     - um
     - Derivation
     - Rules
   * - tie Activ inset from the tap's sides
     - 0.11
     - Act.b / 2
     - Act.b
   * - NWell past the cell's sides
     - 0.51
     - NW.e1 - tie inset
     - NW.e1
   * - ThickGateOx past the cell's sides
     - 0.43
     - TGO.e / 2
     - TGO.e
   * - cell pSD inset from the cell's sides
     - 0.16
     - pSD.b / 2
     - pSD.b
   * - pMOS gate from the cell's side
     - 0.56
     - pSD inset + pSD.i1
     - pSD.i1
   * - pMOS Activ from the cell's side
     - 0.34
     - pSD inset + pSD.c
     - pSD.c
   * - nMOS Activ from the cell's side
     - 0.11
     - Act.b / 2
     - Act.b
   * - GatPoly from the cell's side
     - 0.09
     - Gat.b / 2
     - Gat.b
   * - Metal1 from the cell's side
     - 0.09
     - M1.b / 2
     - M1.b

Device and wiring dimensions
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 32 18

   * - Dimension
     - um
     - Derivation
     - Rules
   * - contacted diffusion between two gates
     - 0.38
     - 2 Cnt.f + Cnt.a
     - Cnt.f, Cnt.a
   * - contact to a narrower neighbour's gate
     - 0.14
     - Cnt.c + Gat.d, at least Cnt.f
     - Cnt.c, Gat.d
   * - contacted Activ past a gate, at a strip end
     - 0.34
     - Cnt.f + Cnt.a + Cnt.c
     - Cnt.c
   * - Metal1 trunk width
     - 0.21
     - V1.a + 2 V1.c
     - V1.a, V1.c
   * - Metal2 pin width
     - 0.20
     - V1.a + 2 Mn.c, at least Mn.a
     - Mn.c, Mn.a

Tracks
------

Signal pins are Metal2 and sit on the vertical tracks at x = 0.48k inside the
cell, with k from 1 to the cell's width in sites less 1. This is the Metal2
pitch and offset of the kit's technology LEF (0.48 um, offset 0), so every pin
sits on a routing track when the cell is placed on the site grid. A pin
between two tracks would come within Mn.b of a wire on either side and block
both tracks. Pins on adjacent tracks keep 0.28 um, which is more than Mn.b
(0.21 um).

Inside the cell, horizontal Metal1 trunks and every Via1 sit on the Metal1
tracks at y = 0.42k, the kit's Metal1 pitch and offset. Tracks 0 and 18 are
the rails. A trunk on track 1 or 17 would come within 0.095 um of a rail, so
trunks use tracks 2 to 16. Trunks on adjacent tracks keep 0.21 um, which is
more than M1.b (0.18 um).

Ties
----

Ties are drawn only in ``hvst_tap_1``, which holds one ntap1 under the VDD rail
and one ptap1 under the VSS rail. LU.a and LU.b set how far apart taps may be
placed in a row.

Each tie Activ is 0.30 um high, centred on its rail, and inset 0.11 um
(Act.b / 2) from the tap's left and right sides. Two abutted taps therefore
keep 0.22 um between their tie Activ, which meets Act.b. Tie contacts are
placed on the site lines inside the tap (x = 0.48k), one on each line, and on
neither side line. Rows that share a rail are flipped against each other and
may place their taps at any site offset, so the ties of two rows can overlap
on the shared rail. Because every tie contact of every row lies on the same
0.48 um grid, two contacts either coincide or are at least 0.32 um apart,
which is more than Cnt.b. For the same reason two tie Activ shapes on one rail
either overlap or keep at least 0.22 um.

The tie pSD spans the tap's full width, 0.18 um either side of the VSS rail's
centre. It must enclose the tie Activ by pSD.c1, and the Activ is only 0.11 um
from the side, so an inset pSD would leave abutted taps closer than pSD.b
without merging. Reaching the sides makes the pSD of abutted taps, and of taps
in flipped rows sharing the VSS rail, merge into one shape. No cell pSD lies
near the VSS rail, so nothing else has to keep pSD.b from it.

Because the ntap1 of a tap at the end of a row lies 0.11 um inside the row's
edge, NW.e1 needs NWell 0.62 um past that Activ, and every cell draws its NWell
0.51 um past its sides. The NWell of neighbouring cells overlaps and merges.

Cell pSD
--------

Every cell other than the tap draws one pSD rectangle from y = 4.22 um to
7.38 um that stays 0.16 um inside each of its sides. Two neighbouring cells
then keep 0.32 um between their pSD, which meets pSD.b. The rules would also
allow a pSD that reaches the cell's edge, but only if every neighbour's pSD did
the same, and a mix of the two leaves a gap smaller than pSD.b. The generator
uses the inset for every cell, so no cell's pSD reaches its edge and any two
cells abut in every flip. The cost is that a pMOS gate keeps 0.56 um and a pMOS
Activ 0.34 um from the cell's sides.

The cell pSD top at 7.38 um keeps pSD.d1 from the ntap1 Activ and Cnt.g1 from
its contacts. Rows that share the VDD rail keep 2 x 0.18 = 0.36 um between
their cell pSD, which meets pSD.b.

Comparison with a probe inverter
--------------------------------

A probe inverter, drawn earlier by a short script as a cross-check (nMOS
1.0/0.45 um, pMOS 2.0/0.45 um, 5 sites, with a 2-site tap), sat on a row of
the same height, site, rails and NWell bottom. Its coordinates are compared here with the
derived ones.

.. list-table::
   :header-rows: 1
   :widths: 28 22 22 28

   * - Item
     - Probe inverter (um)
     - Derived (um)
     - Difference
   * - nMOS Activ bottom
     - 0.60
     - 0.58
     - least value from pSD.j1
   * - pMOS Activ
     - 4.80 to 6.80
     - 4.62 (at least) to 6.98
     - least values from NW.c1 and pSD.i1
   * - NWell bottom
     - 4.00
     - 4.00
     - same chosen value
   * - NWell top, above the top edge
     - 0.80
     - 0.77
     - least value from NW.e1
   * - NWell past the sides
     - 0.40
     - 0.51
     - tie Activ inset 0.11 and NW.e1
   * - cell pSD
     - 4.30 to 7.20
     - 4.22 to 7.38
     - least values from pSD.i1, pSD.d1 and Cnt.g1
   * - tie pSD, either side of VSS
     - 0.18
     - 0.18
     - same
   * - ThickGateOx past every edge
     - 0.43
     - 0.43
     - same

The derived values are the least that the rules allow, so the device zones are
wider than in the probe inverter and the NWell top sits closer to the
row edge. The NWell side overhang is the one derived value that is larger. It
is 0.51 um because the tie Activ is inset 0.11 um from the tap's sides and
NW.e1 asks 0.62 um of NWell around the ntap1 of a tap at the end of a row.
