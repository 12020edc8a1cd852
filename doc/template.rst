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
| pSD             | 2.25 µm to 0.16 µm beyond the | pSD.i1 for the PMOS gates of both rows   |
|                 | top edge                      | that share VDD, pSD.j1 to the NMOS gates,|
|                 |                               | pSD.a where two bands meet at a corner   |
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
| pSD bar          | the full width, from 0.03 µm above  | pSD.d1 to the tie, and pSD.a     |
|                  | the N+ tie to 0.16 µm past the top  | where the strips of two taps in  |
|                  | edge, joining the strips            | rows sharing VDD meet            |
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

8. Flip-Flop Floorplan
======================

``idsel_dff_1`` is 30 sites wide, 14.40 × 5.04 µm, and draws the 24 devices of its schematic at
the manifest's sizes, one finger each. Every NMOS stands on the bottom edge of the NMOS band and
every PMOS on the bottom edge of the PMOS band, so the gap from 0.93 to 2.87 µm holds the wiring,
on GatPoly and Metal1 only. The cell draws no Metal2 and no via.

The twelve gate columns stand in eight diffusion chains, given from left to right in the following
table. The columns of one chain share diffusion at a gate pitch of 0.83 µm. The chains stand
0.21 µm apart (Act.b), except that the output chain sits against the right keep-out, 0.47 µm from
the chain before it. Each column is named by the net on its gates, NMOS before PMOS where they
differ.

+-------+------------------+----------------------------------+----------------------------+
| Chain | Activ x (µm)     | Gate columns, centre x (µm)      | Devices                    |
+=======+==================+==================================+============================+
| 1     | 0.155 to 2.115   | CKB at 0.72, CLK at 1.55         | XCKN, XCKP, XCKBN, XCKBP   |
+-------+------------------+----------------------------------+----------------------------+
| 2     | 2.325 to 3.455   | D at 2.89                        | XDN, XDP                   |
+-------+------------------+----------------------------------+----------------------------+
| 3     | 3.665 to 4.795   | CKB and CK at 4.23               | XMTN, XMTP                 |
+-------+------------------+----------------------------------+----------------------------+
| 4     | 5.005 to 6.965   | CK and CKB at 5.57, MB at 6.40   | XMFN1, XMFP1, XMFN2, XMFP2 |
+-------+------------------+----------------------------------+----------------------------+
| 5     | 7.175 to 8.305   | M at 7.74                        | XMN, XMP                   |
+-------+------------------+----------------------------------+----------------------------+
| 6     | 8.515 to 9.645   | CK and CKB at 9.08               | XSTN, XSTP                 |
+-------+------------------+----------------------------------+----------------------------+
| 7     | 9.855 to 11.815  | CKB and CK at 10.42, SB at 11.25 | XSFN1, XSFP1, XSFN2, XSFP2 |
+-------+------------------+----------------------------------+----------------------------+
| 8     | 12.285 to 14.245 | S at 12.85, SB at 13.68          | XSN, XSP, XQN, XQP         |
+-------+------------------+----------------------------------+----------------------------+

The PMOS row sets the width. Devices of different widths share no diffusion, because their
shared contacts would have to coincide, which fixes the gate pitch at 0.83 µm and leaves the
narrower device's gate end cap 0.04 µm from the wider device's Activ, under Gat.d (0.07 µm). The
PMOS widths of 1.78, 0.84 and 0.30 µm therefore need eight chains in this order, 14.14 µm with
both keep-outs, which rounds up to 30 sites.

Five Metal1 tracks run in the gap, as given in the following table. The poly contacts on T1 and
T5 keep Cnt.e (0.14 µm) to the device bands, and the lines stand at least 0.18 µm apart.

+-------+--------+--------------------------------------------------------------------------+
| Track | y (µm) | Nets                                                                     |
+=======+========+==========================================================================+
| T1    | 1.15   | NMOS side of CKB, DB, M, MB, S and SB                                    |
+-------+--------+--------------------------------------------------------------------------+
| T2    | 1.49   | CK from the left edge to the slave feedback, then S                      |
+-------+--------+--------------------------------------------------------------------------+
| T3    | 1.83   | CKB from the CLK inverter to the slave feedback, then the Q pin          |
+-------+--------+--------------------------------------------------------------------------+
| T4    | 2.24   | CLK pin, D pin, PMOS side of M and S                                     |
+-------+--------+--------------------------------------------------------------------------+
| T5    | 2.65   | PMOS side of DB, MB and SB                                               |
+-------+--------+--------------------------------------------------------------------------+

The four clocked columns split their gate. The NMOS gate rises 0.24 µm left of the column's
centre to its clock track, and the PMOS gate falls 0.24 µm right of it to the other, so the two
halves keep Gat.b (0.18 µm) whichever track lies higher. CK and CKB run unbroken over the latches,
and every net that joins an NMOS drain to a PMOS drain crosses them on GatPoly. M, S and SB cross
through the gate of the inverter that they drive, and CKB through the gate of the CK inverter,
each with one contact below the clock tracks and one above. DB and MB drive no such gate and cross
on a GatPoly jumper 0.30 µm wide between two chains, with contacts on T1 and T5. Pads across the gap
between two chains are joined by Metal1 at pad height. The CK drains are joined by a Metal1 strip
along the left edge and the Q drains by one along the right edge. The stack nodes of the feedback
inverters carry no wire, and their pads are drawn 0.35 µm high to meet M1.d.

The pins are given in the following table. Each pin's Metal1 is 0.29 µm high at its landings, so
that a Via1 keeps V1.c1 (0.05 µm) of Metal1 on every side, and its label lies on the first landing.

+------+------------------------+--------------------------------------------------------------+
| Pin  | Metal2 tracks          | Metal1                                                       |
+======+========================+==============================================================+
| D    | x = 2.88 and 3.36 µm   | T4, from x = 2.735 to 3.505 µm                               |
+------+------------------------+--------------------------------------------------------------+
| CLK  | x = 0.96 and 1.44 µm   | T4, from x = 0.815 to 1.605 µm                               |
+------+------------------------+--------------------------------------------------------------+
| Q    | x = 13.44 and 13.92 µm | T3 from x = 13.295 µm to a drain strip from x = 13.965 to    |
|      |                        | 14.225 µm that runs from y = 0.46 to 4.58 µm                 |
+------+------------------------+--------------------------------------------------------------+
