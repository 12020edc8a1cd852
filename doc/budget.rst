===================
IDSEL Run Budget
===================

1. Method
=========

CI must end within 60 minutes. The architecture, section 9, plans for a machine of two cores,
and the times below were measured on the project's machine of eight cores held to two cores
with ``taskset -c 0,1``, or to six. Wall time is the elapsed time of a step, and CPU time is the
user and system time of the step and all its children, as ``python -m idsel.timed`` records them
in ``build/times.txt``. The runs that gave them are named with each table. Figures from earlier
steps are kept where no later run measured the same line.

2. Measured Steps
=================

The steps of ``make check`` are given in the following table, from two runs of ``.ci/run`` on
clean clones of the commit that ties the maximum step to the output edge, each with an empty
``HOME``. They ran side by side, one held to two cores with ``taskset -c 0,1`` and one to the
other six with ``taskset -c 2-7``, with seven cells (``idsel_inv_1``, ``idsel_tap_1``,
``idsel_fill_1``, ``idsel_fill_2``, ``idsel_dff_1``, ``idsel_mux2_1`` and ``idsel_selff2_1``)
and five corners. Both ended in SIGNOFF OPEN with only the items of ``signoff/pending`` open, and
both wrote Liberty files byte for byte those committed.

+------------------------------------------+----------+----------+----------+----------+
| Step                                     | 2 cores, | 2 cores, | 6 cores, | 6 cores, |
|                                          | wall s   | CPU s    | wall s   | CPU s    |
+==========================================+==========+==========+==========+==========+
| unit tests, 656 of them                  | 175.8    | 235.6    | 178.8    | 242.8    |
+------------------------------------------+----------+----------+----------+----------+
| devices, assembly and LEF, seven cells   | 9.4      | 9.4      | 9.6      | 9.6      |
+------------------------------------------+----------+----------+----------+----------+
| ``signoff extract``, seven cells         | 17.5     | 18.0     | 17.3     | 21.5     |
+------------------------------------------+----------+----------+----------+----------+
| characterisation of four cells at five   | 4,960.9  | 9,781.9  | 1,823.5  | 9,884.5  |
| corners, Liberty and Verilog models      |          |          |          |          |
+------------------------------------------+----------+----------+----------+----------+
| ``signoff run signoff/idsel.toml``       | 2,094.0  | 4,121.8  | 848.1    | 4,285.4  |
+------------------------------------------+----------+----------+----------+----------+
| sum of the steps                         | 7,257.6  | 14,166.7 | 2,877.3  | 14,443.8 |
+------------------------------------------+----------+----------+----------+----------+

The whole ``.ci/run`` took 7,294.7 s, 121.6 minutes, on two cores and 2,928.8 s, 48.8 minutes, on
six, with the installation of the Python tools. The two runs shared the machine's memory and
caches for the first 47 minutes of the two-core run, so its figures stand high by an amount that
was not measured. Even a third less, CI on two cores is well over the 60 minutes of the plan,
and the row ``plan:time:ci`` of ``signoff/pending`` holds it.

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
98 ps and runs at 9.8 ps, and is 0.8 % of that edge. A maximum step of 1 ps everywhere costs 4.7
to 6.1 times the CPU of these steps.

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
of 1 ps (IDSEL Characterisation, section 6). In both runs of section 2 their figures were 0.164
of the allowance of 5 % or 2 ps for the inverter (0.80 ps), 0.060 for the flip-flop (0.12 ps),
0.143 for the multiplexer (0.48 ps) and 0.061 for the SEL flip-flop (0.12 ps). ``signoff sim`` of the same benches at the
other four corners, outside CI, gave at most 0.143, the multiplexer at fast_hot (0.53 ps), and no
error over 0.67 ps.

3.3 Cost of the Flip-Flop
-------------------------

The cost of characterising ``idsel_dff_1`` at each corner is given in the following table, from
the cost files ``build/characterise/CORNER/idsel_dff_1.cost.json`` of the run
``taskset -c 0,1 make check`` after ``make clean`` at the end of step 3, with five cells, on a
pool of two workers, and before the maximum step followed the output edge. The two-core run of
section 2 took 1,116 CPU s for the same cell, with 372 clock-to-Q transients and 2,435
constraint runs. The clock-to-Q phase runs one process per input slew. The constraint phase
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
-------------------------------------------------

The cost of characterising ``idsel_mux2_1`` and ``idsel_selff2_1`` at each corner is given in the
following table, from the cost files ``build/characterise/CORNER/CELL.cost.json`` of the
two-core run of section 2, in which two characterisations of two workers each shared the two
cores.

+------------+------------+-------+-------------+------------+-------------+-------+--------+
| Corner     | Mux        | Mux   | SEL         | SEL clock  | SEL         | SEL   | SEL    |
|            | transients | CPU s | transients  | CPU s      | constraint  | CPU s | wall s |
|            |            |       |             |            | CPU s       |       |        |
+============+============+=======+=============+============+=============+=======+========+
| typ        | 420        | 174.2 | 1,541       | 692.4      | 743.0       | 1,468 | 1,487  |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| slow       | 404        | 185.1 | 1,629       | 941.3      | 803.0       | 1,772 | 1,793  |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| slow_cold  | 420        | 165.8 | 1,610       | 919.7      | 595.9       | 1,540 | 1,566  |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| fast       | 458        | 198.2 | 1,570       | 666.6      | 746.4       | 1,441 | 1,469  |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| fast_hot   | 412        | 158.7 | 1,586       | 803.3      | 672.5       | 1,504 | 1,066  |
+------------+------------+-------+-------------+------------+-------------+-------+--------+
| five       | 2,114      | 882.0 | 7,936       | 4,023.3    | 3,560.8     | 7,725 | 7,381  |
| corners    |            |       |             |            |             |       |        |
+------------+------------+-------+-------------+------------+-------------+-------+--------+

The mux took 14.7 CPU minutes and the SEL flip-flop 128.7 CPU minutes over the five corners. The
SEL flip-flop costs about seven times the D flip-flop, which took 1,116 CPU s, since it searches
16 setup and hold tables at each corner against four, runs the clock-to-Q grid on one or two
further paths whose rising or falling output was the slower, and simulates 41 transistors and
the wiring of a cell of 80 sites. Its clock-to-Q phase is half its cost, because the points of
the smallest loads run again at a step of a few picoseconds (section 3.2). Its preparation and
leakage runs took about 30 CPU s a corner. The characterisation of the four cells with logic took
9,749 CPU s, 162 CPU minutes.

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

The checks of ``signoff run`` in the two-core run of step 3 (section 3.3), with five cells, are
given in the following table with the seconds that its report gives for each. The checks run side by side on two cores, so their times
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

With the seven cells, ``signoff run signoff/idsel.toml`` took 34.9 minutes of wall time and
4,122 CPU s in the two-core run of section 2, and 14.1 minutes and 4,285 CPU s in the six-core
run. The two-core report gives 1,986 s for arcs, 1,684 s for spec (``rails``, ``vm``, ``race``,
the two ``shift`` benches and the four ``edges`` benches), 832 s for logic, 105 s for faults,
54 s for abutment and 38 s for drc, each measured while the others ran beside it. The ``edges``
benches took about 600 CPU s at fast in ``signoff sim`` of each in the work tree, 410 s of it for
``idsel_selff2_1``, whose four data paths are prepared and probed before its two chosen paths
run every clock slew at a 1 ps step.

5. Budget
=========

The budget for one CI run is given in the following table. The estimate columns are those of
the architecture, section 9. The measured columns give the two-core run of section 2, with seven
of the library's 15 cells, and stay empty where no step has measured the line yet.

+--------------------------------------------+----------+----------+----------+----------+
| Step                                       | Estimate | Estimate | Measured | Measured |
|                                            | CPU min  | wall min | CPU min  | wall min |
+============================================+==========+==========+==========+==========+
| install, unit tests                        | 1        | 1        | 3.9      | 3.5      |
+--------------------------------------------+----------+----------+----------+----------+
| devices, assembly, LEF                     | 0.5      | 0.5      | 0.2      | 0.2      |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff extract``                        | 0.3      | 0.2      | 0.3      | 0.3      |
+--------------------------------------------+----------+----------+----------+----------+
| characterisation, 5 corners                | 55       | 28       | 163.0    | 82.7     |
+--------------------------------------------+----------+----------+----------+----------+
| block, SEL variant through ORFS            | 6        | 4        |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| gate-level bench                           | 1        | 1        |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff run``, whole, with its benches   | 30       | 18       | 68.7     | 34.9     |
| and faults, 5 corners                      |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| total, measured lines with the estimates   | 94       | 53       | 243.1    | 126.6    |
| of the others                              |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+

The measured lines alone are twice the limit on two cores, before the block and the eight cells
still to come. The characterisation is the largest line, and the SEL flip-flop
is 79 % of it. The architecture, section 9, changes the method first where the line is over its
estimate, with windows cut to the events and better starts, then the grid's slew range, and
never the corner count. Until then the row ``plan:time:ci`` stands in ``signoff/pending``. The
six-core run of section 2 ends inside the limit.
