===============
IDSEL Cells
===============

1. Scope
========

This datasheet gives each cell of the IDSEL library that is built, with its function, size, pins,
pin capacitances and typical delays. The cells are drawn in the row template of the IDSEL Row
Template, 5.04 µm high on a site of 0.48 µm, from ``sg13_hv_nmos`` and ``sg13_hv_pmos`` alone.
The cell manifest ``cells/library.toml`` lists their transistors, and the cells that the plan
names but that are not built yet stand in ``signoff/pending``.

2. Cells
========

The built cells are given in the following table. The area is the width times the row height.

+--------------------+----------------------------------------------+-------+----------------+
| Cell               | Function                                     | Sites | Size (µm)      |
+====================+==============================================+=======+================+
| ``idsel_inv_1``    | Y = !A                                       | 3     | 1.44 × 5.04    |
+--------------------+----------------------------------------------+-------+----------------+
| ``idsel_mux2_1``   | X = S ? A1 : A0                              | 18    | 8.64 × 5.04    |
+--------------------+----------------------------------------------+-------+----------------+
| ``idsel_dff_1``    | Q = D at the rising edge of CLK              | 30    | 14.40 × 5.04   |
+--------------------+----------------------------------------------+-------+----------------+
| ``idsel_selff2_1`` | Q = S ? D1 : D0 at the rising edge of CLK    | 80    | 38.40 × 5.04   |
+--------------------+----------------------------------------------+-------+----------------+
| ``idsel_tap_1``    | ties the NWell to VDD and the substrate to   | 3     | 1.44 × 5.04    |
|                    | VSS                                          |       |                |
+--------------------+----------------------------------------------+-------+----------------+
| ``idsel_fill_1``   | spacer                                       | 1     | 0.48 × 5.04    |
+--------------------+----------------------------------------------+-------+----------------+
| ``idsel_fill_2``   | spacer                                       | 2     | 0.96 × 5.04    |
+--------------------+----------------------------------------------+-------+----------------+

3. Pins
=======

Every input pin drives transistor gates alone, through its own inverter where the cell has
transmission gates, so that a straight ramp stands for any driving cell. The SEL flip-flop's S
drives the steering gates and their complement, and its CLK the larger clock inverters of the
architecture, section 3.3, so S loads its driver about three times and CLK about twice as much
as a D pin does. The signal pins and
their capacitance at typ are given in the following table, from the ``capacitance`` of each pin
in ``lib/idsel_typ_3p30V_27C.lib``, the mean of the charge over the swing at every grid point of
the characterisation. Each cell also has the rails VDD and VSS.

+--------------------+------+-----------+----------------------------------+------------------+
| Cell               | Pin  | Direction | Role                             | Capacitance (fF) |
+====================+======+===========+==================================+==================+
| ``idsel_inv_1``    | A    | input     | data                             | 4.51             |
+                    +------+-----------+----------------------------------+------------------+
|                    | Y    | output    |                                  |                  |
+--------------------+------+-----------+----------------------------------+------------------+
| ``idsel_mux2_1``   | A0   | input     | data, taken while S is low       | 4.88             |
+                    +------+-----------+----------------------------------+------------------+
|                    | A1   | input     | data, taken while S is high      | 5.12             |
+                    +------+-----------+----------------------------------+------------------+
|                    | S    | input     | select                           | 4.88             |
+                    +------+-----------+----------------------------------+------------------+
|                    | X    | output    |                                  |                  |
+--------------------+------+-----------+----------------------------------+------------------+
| ``idsel_dff_1``    | D    | input     | data                             | 4.84             |
+                    +------+-----------+----------------------------------+------------------+
|                    | CLK  | input     | clock, rising edge               | 4.73             |
+                    +------+-----------+----------------------------------+------------------+
|                    | Q    | output    |                                  |                  |
+--------------------+------+-----------+----------------------------------+------------------+
| ``idsel_selff2_1`` | D0   | input     | data, stored while S is low      | 4.63             |
+                    +------+-----------+----------------------------------+------------------+
|                    | D1   | input     | data, stored while S is high     | 5.02             |
+                    +------+-----------+----------------------------------+------------------+
|                    | S    | input     | select                           | 13.69            |
+                    +------+-----------+----------------------------------+------------------+
|                    | CLK  | input     | clock, rising edge               | 8.80             |
+                    +------+-----------+----------------------------------+------------------+
|                    | Q    | output    |                                  |                  |
+--------------------+------+-----------+----------------------------------+------------------+

4. Timing
=========

The typical delays at an input slew of 0.12 ns and a load of 15 fF are given in the following
table. They are read from ``lib/idsel_typ_3p30V_27C.lib`` by OpenSTA, as the specify blocks of the
Verilog models in ``cells/`` are, and a path with two arcs of one output edge takes the slower.
Setup and hold are the larger of the rising and falling data edge at a data and clock slew of
0.12 ns. The SEL flip-flop's D0 is timed with S low and D1 with S high, and S takes the larger
of storing a 0 and storing a 1.

+--------------------+------------------+-----------------+-----------------+
| Cell               | Path             | Rise (ps)       | Fall (ps)       |
+====================+==================+=================+=================+
| ``idsel_inv_1``    | A to Y           | 125             | 144             |
+--------------------+------------------+-----------------+-----------------+
| ``idsel_mux2_1``   | A0 to X          | 262             | 290             |
+                    +------------------+-----------------+-----------------+
|                    | A1 to X          | 265             | 290             |
+                    +------------------+-----------------+-----------------+
|                    | S to X           | 362             | 378             |
+--------------------+------------------+-----------------+-----------------+
| ``idsel_dff_1``    | CLK to Q         | 450             | 460             |
+--------------------+------------------+-----------------+-----------------+
| ``idsel_selff2_1`` | CLK to Q         | 488             | 494             |
+--------------------+------------------+-----------------+-----------------+

The constraints of the flip-flops at the same point are given in the following table.

+--------------------+------+------------+-----------+
| Cell               | Pin  | Setup (ps) | Hold (ps) |
+====================+======+============+===========+
| ``idsel_dff_1``    | D    | 66         | 18        |
+--------------------+------+------------+-----------+
| ``idsel_selff2_1`` | D0   | 90         | 20        |
+                    +------+------------+-----------+
|                    | D1   | 103        | 22        |
+                    +------+------------+-----------+
|                    | S    | 228        | −124      |
+--------------------+------+------------+-----------+

5. Runs
=======

The capacitances, delays and constraints above come from the characterisation of ``make
characterise`` on the netlists of ``signoff extract``, whose Liberty files ``make views``
committed in ``lib/`` with this step. The sizes are those of the manifest and the LEF files in
``lef/``. The IDSEL Characterisation describes the method, and the IDSEL Design Review gives the
study of the SEL flip-flop against the mux and D flip-flop pair.
