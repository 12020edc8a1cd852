==========================
IDSEL Row Template
==========================

1. Row
======

Every cell of the library sits in one row of 5.04 µm, twelve Metal1 tracks of 0.42 µm, on the
site ``idsel_site`` of 0.48 × 5.04 µm (CLASS CORE, SYMMETRY Y). The site width is the Metal2
pitch of the kit's technology LEF, and the height keeps the horizontal tracks of Metal1 and
Metal3 in line from row to row. Rows alternate R0 and MX and share their rails. The numbers
below are those of ``idsel/template.py``, which every cell generator reads. Each build checks
them before it draws, against rule values read by name from the technology file of the kit's
PyCells, and refuses a template in which a band breaks its rule or an edge leaves the 5 nm grid.

2. Bands
========

The bands run across the full width of every cell, so that abutted cells merge them into one
shape. Their extent in y, measured from the bottom edge of the cell, is given in the following
table with the rule that sets each one. All rules are the variants inside ThickGateOx of the
SG13G2 layout rules.

+-----------------+-------------------------------+------------------------------------------+
| Item            | Extent                        | Rule                                     |
+=================+===============================+==========================================+
| VSS rail        | Metal1, 0.48 µm, centred on   | half of each rail lies in the cell       |
|                 | the bottom edge               |                                          |
+-----------------+-------------------------------+------------------------------------------+
| VDD rail        | Metal1, 0.48 µm, centred on   | half of each rail lies in the cell       |
|                 | the top edge                  |                                          |
+-----------------+-------------------------------+------------------------------------------+
| NMOS Activ      | 0.39 to 1.63 µm               | M1.e between drain Metal1 and the rail,  |
|                 |                               | NW.d1 to the NWell                       |
+-----------------+-------------------------------+------------------------------------------+
| PMOS Activ      | 2.87 to 4.65 µm               | NW.c1 to the NWell edge, M1.e to the     |
|                 |                               | rail                                     |
+-----------------+-------------------------------+------------------------------------------+
| NWell           | 2.25 µm to 0.62 µm beyond the | NW.c1 and NW.d1                          |
|                 | top edge                      |                                          |
+-----------------+-------------------------------+------------------------------------------+
| pSD             | 2.25 µm to 0.10 µm beyond the | pSD.i1 for the PMOS gates of both rows   |
|                 | top edge                      | that share VDD, pSD.j1 to the NMOS gates |
+-----------------+-------------------------------+------------------------------------------+
| ThickGateOx     | the whole cell, 0.62 µm       | TGO.a to TGO.f                           |
|                 | beyond top and bottom edges   |                                          |
+-----------------+-------------------------------+------------------------------------------+
| Gate length     | 0.45 µm, NMOS and PMOS        | Gat.a3                                   |
+-----------------+-------------------------------+------------------------------------------+

The NMOS gates of the row below reach 0.39 µm past the bottom edge, and the PMOS gates of the row
above reach 0.39 µm past the top edge. Every shape near these edges is drawn against them. No
cell draws DigiBnd, so the library is clean next to blocks whose DRC runs without that layer.

3. Side Keep-outs
=================

Each cell keeps its shapes away from its side edges by half of the spacing rule, as given in the
following table, so that any two cells abut in either flip.

+--------------------------------------------+----------+------------------------------------+
| Layer                                      | Keep-out | Rule                               |
+============================================+==========+====================================+
| Activ                                      | 0.155 µm | Act.b, and pSD.c beside the tap    |
+--------------------------------------------+----------+------------------------------------+
| GatPoly                                    | 0.09 µm  | Gat.b                              |
+--------------------------------------------+----------+------------------------------------+
| gate (GatPoly over Activ)                  | 0.125 µm | Gat.b1                             |
+--------------------------------------------+----------+------------------------------------+
| Metal1                                     | 0.09 µm  | M1.b                               |
+--------------------------------------------+----------+------------------------------------+
| Metal1 wider than 0.15 µm running more     | 0.11 µm  | M1.e as the kit's deck codes it    |
| than 1 µm along the edge                   |          |                                    |
+--------------------------------------------+----------+------------------------------------+

4. Devices and Wiring
=====================

Magic's generators draw each transistor with one gate finger per device, no guard ring, no
poly contact pads and no vias. klayout.db flattens the devices into the cell, clips their own
NWell, pSD and ThickGateOx surrounds to the cell's width and merges them with the bands.
Internal wiring uses GatPoly and Metal1 only, so Metal2 stays free for routing. Input contacts on
GatPoly are drawn by klayout.db with a Metal1 pad that the pin enlarges beyond 0.09 µm² (M1.d).

Each port has a Metal1 pin shape (8/2) over its Metal1 (8/0) and a label (8/25) inside it, in the
top cell. Every signal pin is reachable by a Via1 on at least one Metal2 track at x = k · 0.48 µm
inside the cell, two where the cell is four sites or wider. The pins of ``idsel_inv_1`` are given
in the following table.

+------+---------------------------+-----------------------------+
| Pin  | Metal2 track              | Metal1 track                |
+======+===========================+=============================+
| A    | x = 0.48 µm               | y = 1.68 µm                 |
+------+---------------------------+-----------------------------+
| Y    | x = 0.96 µm               | y = 2.52 µm, and a vertical |
|      |                           | strip from 0.46 to 4.58 µm  |
+------+---------------------------+-----------------------------+

5. Tap
======

Row cells are tapless. ``idsel_tap_1`` is three sites wide and carries an N+ tie to VDD near the
top rail and a P+ tie to VSS near the bottom rail, each joined to its rail by a Metal1 tab. Its
geometry is given in the following table.

+------------------+-------------------------------------+----------------------------------+
| Item             | Value                               | Rule                             |
+==================+=====================================+==================================+
| width            | 1.44 µm, three sites                | room for the pSD strips and the  |
|                  |                                     | N+ tie between them              |
+------------------+-------------------------------------+----------------------------------+
| N+ tie           | Activ 0.64 × 0.35 µm, centred,      | Act.d, and pSD.d1 against the pSD|
|                  | ending 0.19 µm below the top edge   | of the row above                 |
+------------------+-------------------------------------+----------------------------------+
| NWell            | overhangs both side edges by 0.22 µm| NW.e1, also at a row end         |
+------------------+-------------------------------------+----------------------------------+
| pSD strips       | 0.31 µm wide along both side edges, | pSD.c and pSD.i1 of a neighbour's|
|                  | over the NWell band                 | PMOS 0.155 µm from its edge      |
+------------------+-------------------------------------+----------------------------------+
| P+ tie pSD       | 0.64 × 0.44 µm, from 0.16 µm above  | pSD.k, pSD.b against a mirrored  |
|                  | the bottom edge, 0.40 µm inside the | tap, pSD.j1 against NMOS gates   |
|                  | side edges                          | below and beside                 |
+------------------+-------------------------------------+----------------------------------+
| P+ tie Activ     | 0.58 × 0.30 µm, one contact         | Act.d, pSD.c1                    |
+------------------+-------------------------------------+----------------------------------+

Taps are placed by OpenROAD's ``tapcell`` with a tap at least every 36 µm of each row and at both
row ends, so that no transistor is farther than 18 µm from a tie of its own well, inside the
20 µm of LU.a and LU.b.

6. Fills
========

``idsel_fill_1`` and ``idsel_fill_2`` carry the rails and the NWell, pSD and ThickGateOx bands, and
nothing else. A lone one-site cell has bands narrower than TGO.f and NW.a, which is legal only
between neighbours, so the kit's DRC is run on each cell placed between taps.

7. PMOS Band
============

The PMOS band holds a PMOS of 1.78 µm in one finger. The inverter needs that width beside an
NMOS of 0.54 µm, a ratio of 3.3 that puts its switching threshold at 0.498 VDD, and two fingers
of 0.89 µm need 1.96 µm of Activ across, which three sites cannot hold. The PMOS band therefore
runs from 2.87 to 4.65 µm. NW.c1 (0.62 µm) then sets the NWell and pSD edge at 2.25 µm, and
NW.d1 (0.62 µm) sets the top of the NMOS band at 1.63 µm. The NMOS band keeps 1.24 µm, which
holds a 1.08 µm finger of a four-times inverter.
