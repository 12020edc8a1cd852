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
inside the cell, two where the cell is four sites or wider. A landing is a Metal1 square of
0.29 µm centred on the track, which keeps V1.c1 (0.05 µm) around the 0.19 µm cut on every side.
An output's vertical strip is centred on a Metal2 track, as section 9 describes.

In ``idsel_inv_1`` the output strip is centred on the track at x = 0.96 µm and overlaps the drain
pads, which stand at x = 1.005 to 1.265 µm. The gates join across the gap on a neck of 0.13 µm
along the column's left edge, away from the strip, and the input contact sits on the track at
x = 0.48 µm, where its pad keeps 0.19 µm from the strip. The input pad is 0.315 µm wide, so that
it meets M1.d. The pins are given in the following table.

+------+----------------------------+----------------------------------------------------------+
| Pin  | Metal2 track               | Metal1                                                   |
+======+============================+==========================================================+
| A    | x = 0.48 µm                | a pad from x = 0.31 to 0.625 µm and from y = 1.535 to    |
|      |                            | 1.825 µm                                                 |
+------+----------------------------+----------------------------------------------------------+
| Y    | x = 0.96 µm, anywhere from | a strip from x = 0.815 to 1.105 µm and from y = 0.46 to  |
|      | y = 0.605 to 4.435 µm      | 4.58 µm, joined to the drain pads                        |
+------+----------------------------+----------------------------------------------------------+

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
0.21 µm apart (Act.b), except the output chain, which stands as far right as its Q drain can be
centred on a Metal2 track. It then stands 0.295 µm from the chain before it and 0.33 µm from the
right edge, with the Q drain on the track at x = 13.92 µm. Each column is named by the net on its
gates, NMOS before PMOS where they differ.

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
| 8     | 12.110 to 14.070 | S at 12.675, SB at 13.505        | XSN, XSP, XQN, XQP         |
+-------+------------------+----------------------------------+----------------------------+

The PMOS row sets the width. Devices of different widths share no diffusion, because their
shared contacts would have to coincide, which fixes the gate pitch at 0.83 µm and leaves the
narrower device's gate end cap 0.04 µm from the wider device's Activ, under Gat.d (0.07 µm). The
PMOS widths of 1.78, 0.84 and 0.30 µm therefore need eight chains in this order, 14.14 µm with
both keep-outs, which rounds up to 30 sites.

Five Metal1 tracks run in the gap, as given in the following table. The poly contacts on T1 and
T5 keep Cnt.e (0.14 µm) to the device bands. T2 and T4 stand 0.405 µm from T3, so that a pin's
Via1 landing on T3 keeps M1.b (0.18 µm) to both, and all other lines stand at least 0.18 µm
apart. CK and CKB never run on neighbouring tracks (section 9).

+-------+--------+--------------------------------------------------------------------------+
| Track | y (µm) | Nets                                                                     |
+=======+========+==========================================================================+
| T1    | 1.15   | NMOS side of DB, M, MB, S and SB, MB from its jumper to the master       |
|       |        | feedback gate, and a stub of CKB from its NMOS drain to its crossing     |
+-------+--------+--------------------------------------------------------------------------+
| T2    | 1.49   | CK from the left edge to the slave feedback, lifted to y = 1.90 µm from  |
|       |        | x = 1.785 to 2.395 µm over the CKB stub on T1                            |
+-------+--------+--------------------------------------------------------------------------+
| T3    | 1.895  | CLK pin, D pin, M from its jumper to the master inverter, S from its     |
|       |        | jumper to the slave inverter, Q pin                                      |
+-------+--------+--------------------------------------------------------------------------+
| T4    | 2.30   | CKB from x = 3.01 µm to the slave feedback                               |
+-------+--------+--------------------------------------------------------------------------+
| T5    | 2.65   | CKB from the CK inverter's gate to x = 3.17 µm, PMOS side of DB, M, MB,  |
|       |        | S and SB                                                                 |
+-------+--------+--------------------------------------------------------------------------+

The four clocked columns split their gate into an NMOS stub that rises to one clock's track and a
PMOS stub that falls to the other's. In the master feedback and the slave gate the NMOS clock is
CK on T2, below CKB, and both stubs stand on the column's centre. In the master gate and the
slave feedback the NMOS clock is CKB, above CK. There the NMOS stub rises 0.24 µm left of the
centre and the PMOS stub falls 0.24 µm right of it, so that the two keep Gat.b (0.18 µm), and
each passes the other clock's track on a neck of 0.13 µm along its outer edge.

The CK drains are joined by a Metal1 strip along the left edge. The CKB drains cross CK on a
GatPoly bar at x = 2.105 µm, just right of the CKB inverter's gate, with contacts on T1 and T5. The
PMOS drain falls to T5 and the NMOS drain reaches the bar through a stub of 0.30 µm on T1, which
is the one place where CKB runs under CK, and there CK lifts to y = 1.90 µm. CKB takes the CK
inverter's gate on T5 and keeps to T5 up to the DB jumper, where it steps down to T4. The CK
inverter's gate, and likewise the output inverter's gate beside the Q strip, cross the gap on a
neck of 0.13 µm along the edge away from their drain strip.

Every net that joins an NMOS drain to a PMOS drain crosses the clocks on GatPoly. M and S cross on
a jumper beside their drains, at x = 4.98 and 9.67 µm, with contacts on T1, T3 and T5, and run on
T3 between the clocks to the gate of the inverter that they drive. DB and MB cross on a jumper
between two chains, at x = 3.48 and 8.41 µm, with contacts on T1 and T5, and MB runs on T1 to
the master feedback gate. SB crosses through the output inverter's gate, with one contact on T1
and one on T5. Every jumper is 0.13 µm wide between 0.30 µm contact squares. Pads across the gap
between two chains are joined by Metal1 at pad height. The Q drains are joined by a strip of
0.29 µm centred on the Metal2 track at x = 13.92 µm. The stack nodes of the feedback inverters
carry no wire, and their pads are drawn 0.35 µm high to meet M1.d.

The pins are given in the following table. Each pin's Metal1 is 0.29 µm high at its landings, so
that a Via1 keeps V1.c1 (0.05 µm) of Metal1 on every side, and its label lies on the first landing.

+------+----------------------------------+--------------------------------------------------------+
| Pin  | Metal2 tracks                    | Metal1                                                 |
+======+==================================+========================================================+
| D    | x = 2.88 and 3.36 µm             | T3, from x = 2.735 to 3.505 µm                         |
+------+----------------------------------+--------------------------------------------------------+
| CLK  | x = 0.96 and 1.44 µm             | T3, from x = 0.815 to 1.605 µm                         |
+------+----------------------------------+--------------------------------------------------------+
| Q    | x = 13.44 µm on T3, and x =      | T3 from x = 13.295 µm to a drain strip from x = 13.775 |
|      | 13.92 µm anywhere from y = 0.605 | to 14.065 µm that runs from y = 0.46 to 4.58 µm        |
|      | to 4.435 µm                      |                                                        |
+------+----------------------------------+--------------------------------------------------------+

9. Complementary Clocks and Output Strips
=========================================

Two internal nets that switch in opposite senses on the same clock edge form a complementary pair,
and a capacitance between them counts about twice in each one's delay and energy. The pairs of
each sequential cell are listed in ``clock_pairs`` of the manifest. They are CK and CKB in
``idsel_dff_1``, and in the SEL flip-flop of the architecture's section 3.3 also G0 and G0B, and G1
and G1B. A steered signal while it carries a clock is complementary to the opposite clock as well,
G0 and G1 to CK, and G0B and G1B to CKB. Every generator keeps every such pair to the rules in the
following table.

+------+--------------------------------------------------------------------------------------+
| No.  | Rule                                                                                 |
+======+======================================================================================+
| C1   | The two nets of a pair never take neighbouring tracks. In the gap of a flip-flop one |
|      | runs on T2 and the other on T4, or on T5 where T5 is free.                           |
+------+--------------------------------------------------------------------------------------+
| C2   | The track between them carries only wires that must cross it anyway, such as pins    |
|      | and latch nodes on their way from a jumper to the gate they drive. No wire is drawn  |
|      | there only as a shield.                                                              |
+------+--------------------------------------------------------------------------------------+
| C3   | Where a net of a pair must reach the far side of the other's track, it crosses at    |
|      | right angles on GatPoly, 0.13 µm wide (Gat.a) between its contact squares. Its       |
|      | Metal1 beside the other net's track is no longer than its contact landing needs, and |
|      | the other net lifts away from that piece where the tracks around it are free.        |
+------+--------------------------------------------------------------------------------------+
| C4   | A split gate column whose NMOS clock lies on the lower track takes both stubs on its |
|      | centre. One whose NMOS clock lies on the higher track takes them 0.24 µm either side |
|      | of its centre, and each stub passes the other clock's track on a 0.13 µm neck along  |
|      | its outer edge.                                                                      |
+------+--------------------------------------------------------------------------------------+
| C5   | A gate column whose drain strip runs beside it, as in the clock inverter that makes  |
|      | CK, crosses the gap on a 0.13 µm neck along its far edge.                            |
+------+--------------------------------------------------------------------------------------+
| C6   | The sum of every capacitor between the two nets in the cell's extracted netlist is   |
|      | at most 1.0 fF. The layout aims at 0.7 fF or less, so that a change of extraction    |
|      | leaves room.                                                                         |
+------+--------------------------------------------------------------------------------------+

The rules follow from the coupling that Magic's extraction in ``signoff extract`` gives for
parallel Metal1 lines of 0.16 µm and for GatPoly of this kit. It was measured on trial layouts of
parallel lines drawn for the purpose and extracted by ``signoff extract``, which are not kept,
and is given in the following table. In that extraction a wire between the two nets of a pair hides them from each other
completely, but it takes more from each than an empty track leaves between them, so C2 draws none
for that purpose alone.

+----------------------------------------------------------+------------------+
| Geometry                                                 | Coupling (fF/µm) |
+==========================================================+==================+
| neighbouring tracks, 0.18 µm apart                       | 0.221            |
+----------------------------------------------------------+------------------+
| a track apart, 0.65 µm apart, middle track empty         | 0.048            |
+----------------------------------------------------------+------------------+
| a wire on the middle track to either net, 0.245 µm apart | 0.147            |
+----------------------------------------------------------+------------------+
| GatPoly lines of 0.16 µm side by side, 0.32 µm apart     | 0.039            |
+----------------------------------------------------------+------------------+

The extracted couplings of the pairs are given in the following table.

+----------------+----------------+------------+----------------+
| Pair           | Coupling (fF)  | Limit (fF) | Cell           |
+================+================+============+================+
| CK and CKB     | 0.536          | 1.0        | idsel_dff_1    |
+----------------+----------------+------------+----------------+
| CK and CKB     | 0.720          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+
| G0 and G0B     | 0.193          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+
| G1 and G1B     | 0.156          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+
| G0 and CK      | 0.103          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+
| G1 and CK      | 0.285          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+
| G0B and CKB    | 0.176          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+
| G1B and CKB    | 0.256          | 1.0        | idsel_selff2_1 |
+----------------+----------------+------------+----------------+

The drains of an output are joined by a vertical Metal1 strip of 0.29 µm, the width of a Via1
landing, centred on a Metal2 track, so that the router lands a Via1 anywhere along it with V1.c1
of Metal1 on every side. Where the floorplan leaves room, the output chain stands so that its
drain contacts lie on the track, as in ``idsel_dff_1``. Where the devices cannot move, the strip is
centred on the track beside the drains and overlaps their pads, as in ``idsel_inv_1``, and the
input contact moves onto the track on the other side of the gate. A cell of four sites or more
gives each pin a second landing on another track, as the Q pin does on T3.

10. Multiplexer Floorplan
=========================

``idsel_mux2_1`` is 18 sites wide, 8.64 × 5.04 µm, and draws the 14 devices of its schematic at
the manifest's sizes, one finger each, with no Metal2 and no via. Its five diffusion chains are
given from left to right in the following table.

+-------+---------------------------------------------+---------------------------------+
| Chain | Gate columns                                | Devices                         |
+=======+=============================================+=================================+
| 1     | SB, making SS                               | XSSN, XSSP                      |
+-------+---------------------------------------------+---------------------------------+
| 2     | S, making SB, and A0, making A0B            | XSBN, XSBP, XA0N, XA0P          |
+-------+---------------------------------------------+---------------------------------+
| 3     | SB and SS, the A0 gate                      | XT0N, XT0P                      |
+-------+---------------------------------------------+---------------------------------+
| 4     | SS and SB, the A1 gate                      | XT1N, XT1P                      |
+-------+---------------------------------------------+---------------------------------+
| 5     | A1, making A1B, and XB, making X            | XA1N, XA1P, XXN, XXP            |
+-------+---------------------------------------------+---------------------------------+

A0B, XB and A1B each join their NMOS and PMOS halves on a GatPoly jumper between chains, so that
SB on T2, XB on T3 and SS on T4 pass them. The five chains need 8.46 µm with both keep-outs, so
17 sites cannot hold them. The pins S and A0 lie on T3 (y 1.75 to 2.04 µm) with landings on the
Metal2 tracks at 1.92 and 2.40 µm and at 2.88 and 3.36 µm, A1 lies on T2 with landings at 7.20
and 7.68 µm, and the X strip is centred on the track at 8.16 µm with a second landing at 7.68 µm
on T4. The LEF gives the pin shapes.

11. SEL Flip-Flop Floorplan
===========================

``idsel_selff2_1`` is 80 sites wide, 38.40 × 5.04 µm, and draws the 41 devices of its schematic at
the manifest's sizes, the clock inverters in two and three fingers, with no Metal2 and no via.
Its 19 diffusion chains run from left to right in five regions, given in the following table
with the track of each net in the gap. The ``CHAINS`` and ``TRACKS`` tables of
``idsel/cells/selff.py`` give the chains' devices and pads.

+-----------+----------------------------------------------+---------------------------------+
| Region    | Chains                                       | Tracks                          |
+===========+==============================================+=================================+
| clock     | the CK and CKB inverters, the D0 inverter    | CK T2, CLK and D0 T3, CKB T5    |
+-----------+----------------------------------------------+---------------------------------+
| steering  | the D0 input gate, the steering gates of G0, | S T1, CK T2, G0B and G1B T3,    |
|           | G0B, G1B and G1, the S inverter, the D1      | M T4, G0 and G1 T5, CKB T6,     |
|           | input gate                                   | SB T7                           |
+-----------+----------------------------------------------+---------------------------------+
| input     | the D1 inverter                              | CK T2, D1 T3, M T4, CKB T5      |
+-----------+----------------------------------------------+---------------------------------+
| latch     | the master feedback, the master inverter and | MB T1, CK T2, M T3, CKB T5      |
|           | the slave gate                               |                                 |
+-----------+----------------------------------------------+---------------------------------+
| slave     | the slave feedback, the slave and output     | SLB T1, CK T2, SL T3, CKB T4    |
|           | inverters                                    |                                 |
+-----------+----------------------------------------------+---------------------------------+

The PMOS of the steering region, all 1.00 µm wide, stand on the top edge of the PMOS band, so the
gap there holds seven tracks. Pads that join an NMOS drain to a PMOS drain meet on GatPoly jumpers
between chains at pad height and use no track. CK keeps to T2 along the whole cell and CKB runs
three or four tracks above it, as rule C1 asks. The Q strip is centred on the Metal2 track at the
right, and each input pin has landings on two Metal2 tracks.

The cell is wider than the 36 µm between taps of the architecture's tap policy (section 2.2), so
a row of the routed block cannot hold it between two taps. At 80 sites it still passes LU.a with
taps only at its ends, and 87 sites did not. The IDSEL Design Review records the width as a
finding for the routed block of step 5.
