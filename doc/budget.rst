===================
IDSEL Run Budget
===================

1. Method
=========

CI must end within 60 minutes on a machine of two cores. The times below were measured on the
project's machine held to two cores with ``taskset -c 0,1``. Wall time is the elapsed time of a
step, and CPU time is the user and system time of the step and all its children, as
``python -m idsel.timed`` records them in ``build/times.txt``. The runs that gave them are named
with each table. Figures from step 1 are kept where no later run measured the same line.

2. Measured Steps
=================

The steps of ``make check`` are given in the following table, from the run
``taskset -c 0,1 make check`` after ``make clean`` at the end of step 3, with five cells
(``idsel_inv_1``, ``idsel_tap_1``, ``idsel_fill_1``, ``idsel_fill_2`` and ``idsel_dff_1``) and
five corners. The whole run took 515 s of wall time. The step-2 run of four cells took 114.8 s.

+------------------------------------------+--------+--------+
| Step                                     | Wall s | CPU s  |
+==========================================+========+========+
| unit tests, 376 of them                  | 62.1   | 70.8   |
+------------------------------------------+--------+--------+
| devices, assembly and LEF, five cells    | 3.7    | 3.7    |
+------------------------------------------+--------+--------+
| ``signoff extract``, five cells          | 7.4    | 7.8    |
+------------------------------------------+--------+--------+
| characterisation of the inverter and the | 318.0  | 570.9  |
| flip-flop at five corners, Liberty and   |        |        |
| Verilog models                           |        |        |
+------------------------------------------+--------+--------+
| ``signoff run signoff/idsel.toml``       | 123.9  | 242.3  |
+------------------------------------------+--------+--------+
| sum of the steps                         | 515.1  | 895.5  |
+------------------------------------------+--------+--------+

The unit tests grew by 19 s with the flip-flop's tests, which run ngspice on its schematic and on
its extracted netlist in ``tests/fixtures/``. The Liberty files of this run are byte for byte
those that an earlier run with seven workers wrote and ``make views`` committed.

3. Characterisation
===================

3.1 Cost of the Inverter
------------------------

The cost of characterising ``idsel_inv_1`` at each corner is given in the following table, from
the cost files ``build/characterise/CORNER/idsel_inv_1.cost.json`` of the step-2 run
``taskset -c 0,1 make check`` of four cells. Each corner ran eight ngspice processes, seven of seven transients each (one input slew, seven
loads) and one for leakage, on a pool of two workers. A transient gives both output edges. The
seconds per transient are the CPU seconds of all eight processes, loading of the deck and the
leakage operating points included, divided by the 49 transients.

+------------+------------+--------+--------+---------------+
| Corner     | Transients | CPU s  | Wall s | CPU s per     |
|            |            |        |        | transient     |
+============+============+========+========+===============+
| typ        | 49         | 4.93   | 2.86   | 0.101         |
+------------+------------+--------+--------+---------------+
| slow       | 49         | 4.69   | 2.62   | 0.096         |
+------------+------------+--------+--------+---------------+
| slow_cold  | 49         | 4.36   | 2.45   | 0.089         |
+------------+------------+--------+--------+---------------+
| fast       | 49         | 3.90   | 2.29   | 0.080         |
+------------+------------+--------+--------+---------------+
| fast_hot   | 49         | 4.39   | 2.58   | 0.089         |
+------------+------------+--------+--------+---------------+
| five       | 245        | 22.3   | 12.8   | 0.091         |
| corners    |            |        |        |               |
+------------+------------+--------+--------+---------------+

The inverter took 0.37 CPU minutes at five corners. The library of the architecture, section 9,
runs about 500 combinational transients a corner. At each corner's own figure above they take
50 s at typ, 48 s at slow, 45 s at slow_cold, 40 s at fast and 45 s at fast_hot, 3.8 CPU minutes
in all, against the 55 CPU minutes of the whole characterisation line. The inverter is the
smallest cell, and a cell with more nodes costs more per time point, so this part is measured
again with the multiplexer of step 4. The constraint runs of step 3, the larger part of the
line, are measured in section 3.3.

3.2 Maximum Time Step
---------------------

The characteriser runs every point at a maximum time step of 10 ps, and runs it again at a tenth
of its shorter output edge where that edge lasts less than 100 ps (IDSEL Characterisation,
section 3). The run ``python -m idsel.characterise.timestep idsel_inv_1 --workers 4``
(``make study-timestep``, outside CI) characterised the inverter over the whole grid at every
corner with these steps and with a maximum step of 1 ps at every point. The same command with
``idsel_dff_1`` and with ``idsel_mux2_1``, each with ``--corners fast``, did so for the flip-flop
and the multiplexer at fast. The greatest differences between the two are given in the following
table. Other runs shared the machine, so the CPU seconds stand high.

+----------------+------------+------------+---------+---------+---------------------------------+
| Cell, corner   | Delay, ps  | Transition | CPU s,  | CPU s,  | Greatest transition difference  |
|                |            | ps         | own     | 1 ps    | at                              |
+================+============+============+=========+=========+=================================+
| inverter, typ  | 0.320      | 0.657      | 5.8     | 31.7    | rise, 0.7 ns, 0.001 pF          |
+----------------+------------+------------+---------+---------+---------------------------------+
| inverter, slow | 0.310      | 0.585      | 5.9     | 31.8    | rise, 0.3 ns, 0.0025 pF         |
+----------------+------------+------------+---------+---------+---------------------------------+
| inverter,      | 0.340      | 0.563      | 5.3     | 30.7    | rise, 0.7 ns, 0.001 pF          |
| slow_cold      |            |            |         |         |                                 |
+----------------+------------+------------+---------+---------+---------------------------------+
| inverter, fast | 0.294      | 0.799      | 5.6     | 33.0    | rise, 0.7 ns, 0.001 pF          |
+----------------+------------+------------+---------+---------+---------------------------------+
| inverter,      | 0.290      | 0.543      | 5.6     | 33.1    | fall, 0.7 ns, 0.001 pF          |
| fast_hot       |            |            |         |         |                                 |
+----------------+------------+------------+---------+---------+---------------------------------+
| flip-flop,     | 0.413      | 0.348      | 245.6   | 1,156.7 | rise, 3.0 ns, 0.015 pF          |
| fast           |            |            |         |         |                                 |
+----------------+------------+------------+---------+---------+---------------------------------+
| multiplexer,   | 0.331      | 0.635      | 191.0   | 1,166.9 | A1 rise, 3.0 ns, 0.006 pF       |
| fast           |            |            |         |         |                                 |
+----------------+------------+------------+---------+---------+---------------------------------+

The delays stay within 0.42 ps of the 1 ps run and the transitions within 0.80 ps. The inverter's
greatest transition difference lies at 1 fF and an input slew of 0.7 ns, where its edge lasts
98 ps and runs at 9.8 ps, and is 0.8 % of that edge. A maximum step of 1 ps everywhere costs four
to six times the CPU of these steps.

The points that run finer are given in the following table, from the step tables that the
characteriser writes into ``build/characterise/CORNER/CELL.json``, in the run
``make -j2 lib verilog WORKERS=4`` that wrote the committed Liberty. A flip-flop counts the
points of its clock-to-Q tables.

+------------+-----------+-----------+---------------+----------------+
| Corner     | Inverter, | Flip-flop | Multiplexer,  | SEL flip-flop, |
|            | of 49     | of 49     | of 196        | of 49          |
+============+===========+===========+===============+================+
| typ        | 11        | 21        | 82            | 21             |
+------------+-----------+-----------+---------------+----------------+
| slow       | 11        | 21        | 52            | 21             |
+------------+-----------+-----------+---------------+----------------+
| slow_cold  | 11        | 21        | 82            | 21             |
+------------+-----------+-----------+---------------+----------------+
| fast       | 16        | 28        | 108           | 28             |
+------------+-----------+-----------+---------------+----------------+
| fast_hot   | 11        | 21        | 78            | 21             |
+------------+-----------+-----------+---------------+----------------+

The flip-flops' edges at the smallest three loads, and at fast at 0.015 pF too, run finer. The
shortest edge of a point run finer lasted 8.98 of its steps, the inverter's rising output at fast,
0.02 ns and 1 fF, and the finest step was 1.53 ps. At fast the edges at the constraint load last
79 to 80 ps, so the setup, hold and pulse-width searches of both flip-flops run at 7.9 to 8.0 ps
there, and at 10 ps at the other corners.

The ``edges`` rows of ``signoff run`` judge the smallest-load transitions at fast against a step
of 1 ps (IDSEL Characterisation, section 6). In the run ``signoff run signoff/idsel.toml`` on the
work tree after that characterisation, their figures were 0.164 of the allowance of 5 % or 2 ps
for the inverter (0.80 ps), 0.060 for the flip-flop (0.12 ps), 0.143 for the multiplexer
(0.48 ps) and 0.061 for the SEL flip-flop (0.12 ps). ``signoff sim`` of the same benches at the
other four corners, outside CI, gave at most 0.143, the multiplexer at fast_hot (0.53 ps), and no
error over 0.67 ps.

3.3 Cost of the Flip-Flop
-------------------------

The cost of characterising ``idsel_dff_1`` at each corner is given in the following table, from
the cost files ``build/characterise/CORNER/idsel_dff_1.cost.json`` of the run of section 2, on a
pool of two workers. The clock-to-Q phase runs one process per input slew. The constraint phase
runs eight ngspice sessions in pipe mode, four setup and hold tables and four pulse-width
searches (two clock levels, each storing either value), each loading its circuit once. The
preparation run and the leakage operating point took 1.9 s of CPU at every corner and are left
out of the table.

+------------+------------+-------+-----------+------------+-------+---------+-------+--------+
| Corner     | Clock-to-Q | CPU s | CPU s a   | Constraint | CPU s | CPU s a | All   | All    |
|            | transients |       | transient | runs       |       | run     | CPU s | wall s |
+============+============+=======+===========+============+=======+=========+=======+========+
| typ        | 51         | 35.4  | 0.695     | 489        | 68.1  | 0.139   | 105.5 | 58.8   |
+------------+------------+-------+-----------+------------+-------+---------+-------+--------+
| slow       | 77         | 60.9  | 0.791     | 481        | 78.1  | 0.162   | 141.0 | 78.0   |
+------------+------------+-------+-----------+------------+-------+---------+-------+--------+
| slow_cold  | 52         | 38.4  | 0.739     | 497        | 65.1  | 0.131   | 105.5 | 58.4   |
+------------+------------+-------+-----------+------------+-------+---------+-------+--------+
| fast       | 49         | 35.3  | 0.721     | 506        | 60.9  | 0.120   | 98.1  | 55.0   |
+------------+------------+-------+-----------+------------+-------+---------+-------+--------+
| fast_hot   | 52         | 36.9  | 0.709     | 477        | 61.3  | 0.129   | 100.1 | 55.7   |
+------------+------------+-------+-----------+------------+-------+---------+-------+--------+
| five       | 281        | 207.0 | 0.737     | 2,450      | 333.6 | 0.136   | 550.2 | 305.8  |
| corners    |            |       |           |            |       |         |       |        |
+------------+------------+-------+-----------+------------+-------+---------+-------+--------+

A clock-to-Q transient runs both output edges, and at the first load of each slew also the
edges that move no output, so it costs about twelve times a transient of the inverter, which
took 0.06 CPU s in the same run. At slow, 28 points
had not settled in their first window and ran again. No separate reference run was needed, since
the clock-to-Q table holds the reference at each constraint clock slew and the constraint load.

The runs per search are given in the following table, from the answers' run counts in
``build/characterise/CORNER/idsel_dff_1.json`` of the same run. A setup and hold table has one
first search from the coarse bracket and eight later ones from their neighbours. A pulse-width
search at the first clock slew starts from its coarse bracket, and the two later ones from the
answer at the slew before.

+------------+-------------------+------------+------------+-------------+------------+
| Corner     | First searches,   | Later,     | Later,     | Pulse, mean | Pulse,     |
|            | four tables       | mean       | greatest   | of later    | greatest   |
+============+===================+============+============+=============+============+
| typ        | 14, 15, 11, 12    | 8.00       | 13         | 15.4        | 19         |
+------------+-------------------+------------+------------+-------------+------------+
| slow       | 11, 15, 12, 14    | 7.69       | 16         | 15.1        | 19         |
+------------+-------------------+------------+------------+-------------+------------+
| slow_cold  | 13, 14, 17, 14    | 8.06       | 16         | 14.9        | 20         |
+------------+-------------------+------------+------------+-------------+------------+
| fast       | 16, 13, 10, 14    | 8.41       | 13         | 15.0        | 21         |
+------------+-------------------+------------+------------+-------------+------------+
| fast_hot   | 15, 12, 11, 14    | 7.91       | 15         | 13.9        | 17         |
+------------+-------------------+------------+------------+-------------+------------+

The later setup and hold searches took 7.7 to 8.4 runs, as the probe's 7.9 of the architecture,
section 5.2. The pulse-width searches take almost twice as many, because the width grows by up
to 0.5 ns between clock slews 12 times apart and the warm start widens from 5 ps. The constraint
searches took 333.6 CPU s at five corners, 5.6 CPU minutes.

3.4 Flip-Flop Driving its Own Kind
----------------------------------

The run ``make shift`` (``python -m idsel.characterise.shift report`` on the extracted netlist,
outside CI) on the extraction after the clock rewiring of design review X1 gave the figures in
the following table, the least shift of each corner over the clock slews 0.02, 0.3 and 3.0 ns.
Shift is the launching flip-flop's clock-to-Q into the second flip-flop's D less the second
flip-flop's hold at that D's slew, for each output edge, and the smaller of the two. The race
figure is the greatest move of the second flip-flop's output during the launching cycle, two
flip-flops back to back on one clock ramp.

+------------+-------------+------------+--------------------+---------------------+
| Corner     | Least shift | At clock   | Shift at 3 ns      | Greatest race, VDD  |
|            | ps          | slew, ns   | clock slew, ps     |                     |
+============+=============+============+====================+=====================+
| typ        | 357.7       | 0.02       | 388.8              | 0.0004              |
+------------+-------------+------------+--------------------+---------------------+
| slow       | 547.3       | 0.02       | 595.0              | 0.0004              |
+------------+-------------+------------+--------------------+---------------------+
| slow_cold  | 393.4       | 0.02       | 425.0              | 0.0003              |
+------------+-------------+------------+--------------------+---------------------+
| fast       | 253.4       | 0.02       | 275.2              | 0.0004              |
+------------+-------------+------------+--------------------+---------------------+
| fast_hot   | 358.0       | 0.02       | 392.4              | 0.0004              |
+------------+-------------+------------+--------------------+---------------------+

Fast at a clock slew of 0.02 ns binds, at 253.4 ps against the specification's 50 ps, and the
``shift`` row of ``signoff run`` gave the same 253.396 ps there. A 3 ns clock lengthens clock-to-Q
more than it lengthens hold, so no corner binds at the largest slew. The race-through case moved
the second output by at most 0.0004 VDD, at the 0.02 ns clock slew, against the 0.10 VDD of the
``race`` row of step 4. ``tests/test_shift.py`` repeats the rising edge at typ and 0.02 ns with a
second simulation, in which the second flip-flop's clock is delayed. It starts to fail 3 ps past
the shift that the bench found, and the test holds it within 10 ps.

3.5 Cost of the Multiplexer and the SEL Flip-Flop
------------------------------------------------

The cost of characterising ``idsel_mux2_1`` and ``idsel_selff2_1`` at each corner is given in the
following table, from the cost files ``build/characterise/CORNER/CELL.cost.json`` of the run
``make -j2 lib verilog WORKERS=4`` in the work tree with step 4. Other simulations and solvers
shared the machine's eight logical CPUs during that run, and ``idsel_dff_1`` took 158.8 CPU s at
typ in it against 109.0 CPU s when it ran alone on the same day, so the figures stand about 1.45
times above an unshared run. The table gives them as measured.

+------------+------------+-------+-------------+------------+-------------+-------+--------+
| Corner     | Mux        | Mux   | SEL         | SEL clock  | SEL         | SEL   | SEL    |
|            | transients | CPU s | transients  | CPU s      | constraint  | CPU s | wall s |
|            |            |       |             |            | CPU s       |       |        |
+============+============+=======+=============+============+=============+=======+========+
| typ        | 300        | 123.7 | 1,489       | 306.2      | 720.2       | 1,056 | 555    |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| slow       | 372        | 152.7 | 1,596       | 696.3      | 768.1       | 1,494 | 650    |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| slow_cold  | 305        | 131.5 | 1,542       | 424.0      | 619.0       | 1,075 | 352    |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| fast       | 298        | 112.9 | 1,495       | 252.9      | 628.8       | 907   | 396    |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| fast_hot   | 302        | 124.8 | 1,519       | 439.3      | 674.9       | 1,143 | 412    |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| five       | 1,577      | 645.6 | 7,641       | 2,118.7    | 3,411.0     | 5,674 | 2,365  |
| corners    |            |       |             |            |             |       |        |
+------------+------------+-------+-------------+------------+-------------+-------+--------+

The mux took 10.8 CPU minutes and the SEL flip-flop 94.6 CPU minutes over the five corners as
measured, about 7.4 and 65 CPU minutes at the unshared rate. The SEL flip-flop costs about six
times the D flip-flop, since it searches 16 setup and hold tables at each corner against four,
runs the clock-to-Q grid on a second path whose falling and rising output were the slower, and
simulates 41 transistors and the wiring of a cell of 80 sites. Its preparation and leakage runs
took about 30 CPU s a corner. The characterisation of the four cells with logic took 7,215 CPU s
as measured, about 4,980 CPU s at the unshared rate, or 41.5 minutes of wall time on two cores
with the cores shared evenly.

3.6 Planted Fault
-----------------

``signoff run --only faults`` on the work tree with step 4 reported the entry of
``tests/faults/selff_swapped_inputs.patch`` caught by the item
``logic:idsel_selff2_1/typ/verilog/Q``, in 104 s of wall time, of which the check took 103 s.
It runs the item on a clean copy of the project and then on the patched copy, each a ngspice
run of the SEL flip-flop's 145 logic steps. That is over the minute of design review R6, and the
row ``plan:time:faults`` of ``signoff/pending`` holds it. In the whole ``signoff run`` the faults
check took 66 s beside the other checks.

4. Checks of ``signoff run``
============================

The checks of ``signoff run`` in the run of section 2 are given in the following table with the
seconds that its report gives for each. The checks run side by side on two cores, so their times
do not add up to the run's wall time, and each is longer than it would be alone.

+-------------+--------+-----------------------------------------------+
| Check       | s      | Work                                          |
+=============+========+===============================================+
| drc         | 16     | the kit's KLayout deck on five cells, each    |
|             |        | placed between taps                           |
+-------------+--------+-----------------------------------------------+
| abutment    | 25     | every pair and flip of the five cells         |
+-------------+--------+-----------------------------------------------+
| lvs         | 3      | Magic and netgen on five cells                |
+-------------+--------+-----------------------------------------------+
| pex         | 3      | five extracted netlists                       |
+-------------+--------+-----------------------------------------------+
| lef         | 0      | size, site, pins and cover of five LEF        |
+-------------+--------+-----------------------------------------------+
| original    | 0      | two cells with devices against 168 kit cells  |
+-------------+--------+-----------------------------------------------+
| logic       | 49     | the inverter and the flip-flop at five        |
|             |        | corners, and the ``rails`` bench              |
+-------------+--------+-----------------------------------------------+
| liberty     | 1      | five Liberty files in OpenSTA and Yosys       |
+-------------+--------+-----------------------------------------------+
| arcs        | 122    | both cells' tables, capacitance, leakage and  |
|             |        | energy, and the flip-flop's setup, hold and   |
|             |        | pulse width, at five corners                  |
+-------------+--------+-----------------------------------------------+
| spec        | 92     | the ``rails``, ``vm`` and ``shift`` benches   |
|             |        | at five corners                               |
+-------------+--------+-----------------------------------------------+
| rebuilt     | 0      | six LEF, five Liberty and five Verilog files  |
+-------------+--------+-----------------------------------------------+
| lock        | 0      | one locked file                               |
+-------------+--------+-----------------------------------------------+

The whole run took 123.9 s of wall time and 242.3 s of CPU, against 39.9 s and 75.4 s for the
four cells of step 2, so the flip-flop added 2.8 CPU minutes, most of it in arcs and in the
``shift`` bench. routed did not run, since the block does not exist yet.

With the seven cells of step 4, ``signoff run signoff/idsel.toml`` in the work tree on the
machine's eight logical CPUs, shared with other runs, took about 15.5 minutes of wall time. Its
report gives 858 s for spec (``rails``, ``vm``, ``race`` and the two ``shift`` benches), 777 s
for arcs, 308 s for logic, 170 s for abutment, 66 s for faults and 42 s for drc, each measured
while the others ran beside it.

5. Budget
=========

The budget for one CI run is given in the following table. The estimate columns are those of
the architecture, section 9. The measured columns scale the runs of section 2 to the 15 cells
of the library and stay empty where no step has measured the line yet.

The characterisation line is scaled corner by corner, each corner at its own measured cost. The
library's flip-flops (``idsel_dff_1``, ``idsel_dff_2`` and ``idsel_selff2_1``) give 216 setup
and hold searches a corner, 24 tables of nine, and 36 pulse-width searches. Each takes that
corner's mean runs of section 3.3, first and later searches apart, at that corner's seconds a
constraint run. The clock-to-Q work is three times the flip-flop's, and 500 combinational
transients run at the inverter's cost of the same run. The result is given in the following
table, in CPU seconds.

+------------+--------------+--------------+-------------+------------+---------------+-------+
| Corner     | Setup and    | Pulse-width  | Constraint  | Clock-to-Q | Combinational | All   |
|            | hold runs    | runs         | CPU s       | CPU s      | CPU s         | CPU s |
+============+==============+==============+=============+============+===============+=======+
| typ        | 1,848        | 543          | 333         | 106        | 31            | 477   |
+------------+--------------+--------------+-------------+------------+---------------+-------+
| slow       | 1,788        | 549          | 379         | 183        | 30            | 598   |
+------------+--------------+--------------+-------------+------------+---------------+-------+
| slow_cold  | 1,896        | 543          | 320         | 115        | 29            | 470   |
+------------+--------------+--------------+-------------+------------+---------------+-------+
| fast       | 1,932        | 552          | 299         | 106        | 28            | 439   |
+------------+--------------+--------------+-------------+------------+---------------+-------+
| fast_hot   | 1,830        | 516          | 302         | 111        | 29            | 447   |
+------------+--------------+--------------+-------------+------------+---------------+-------+

The preparation and leakage runs add 6 s a corner and are in the last column. The five corners
need 2,431 CPU s, 40.5 CPU minutes, and 20.3 minutes of wall time on two cores if the groups
share the cores evenly, as they did in the run of section 2 (550 CPU s in 306 s). The SEL
flip-flop has more nodes than the D flip-flop and is costed here at the D flip-flop's figures,
so this line is measured again with step 4.

+--------------------------------------------+----------+----------+----------+----------+
| Step                                       | Estimate | Estimate | Measured | Measured |
|                                            | CPU min  | wall min | CPU min  | wall min |
+============================================+==========+==========+==========+==========+
| install, unit tests                        | 1        | 1        | 1.2      | 1.0      |
+--------------------------------------------+----------+----------+----------+----------+
| devices, assembly, LEF for 15 cells        | 0.5      | 0.5      | 0.2      | 0.2      |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff extract`` for 15 cells           | 0.3      | 0.2      | 0.4      | 0.4      |
+--------------------------------------------+----------+----------+----------+----------+
| characterisation, 5 corners                | 55       | 28       | 40.5     | 20.3     |
+--------------------------------------------+----------+----------+----------+----------+
| block, SEL variant through ORFS            | 6        | 4        |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| gate-level bench                           | 1        | 1        |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff run``, whole, with its benches   | 30       | 18       |          |          |
| and faults, 5 corners                      |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| total, measured lines with the estimates   | 94       | 53       | 79.3     | 44.9     |
| of the others                              |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+

The first four lines are measured and scaled. With the estimates of the block, the gate-level
bench and ``signoff run``, CI needs about 45 minutes on two cores, inside the 60-minute limit
with 15 minutes to spare, so the method of section 5.2 of the architecture stands without a
change of grid. The whole ``signoff run`` of five cells took 4.0 CPU minutes and 2.1 minutes of
wall time (section 4), and its estimate for 15 cells is renewed as the cells come.
