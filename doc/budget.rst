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
``taskset -c 0,1 make check`` after ``make clean`` at the end of step 2, with four cells
(``idsel_inv_1``, ``idsel_tap_1``, ``idsel_fill_1`` and ``idsel_fill_2``) and five corners. The
whole run took 114.8 s of wall time.

+------------------------------------------+--------+--------+
| Step                                     | Wall s | CPU s  |
+==========================================+========+========+
| unit tests, 307 of them                  | 42.7   | 48.2   |
+------------------------------------------+--------+--------+
| devices, assembly and LEF, four cells    | 4.7    | 4.6    |
+------------------------------------------+--------+--------+
| ``signoff extract``, four cells          | 9.2    | 9.5    |
+------------------------------------------+--------+--------+
| characterisation of the inverter at five | 16.7   | 26.3   |
| corners, Liberty and Verilog models      |        |        |
+------------------------------------------+--------+--------+
| ``signoff run signoff/idsel.toml``       | 39.9   | 75.4   |
+------------------------------------------+--------+--------+
| sum of the steps                         | 113.2  | 164.0  |
+------------------------------------------+--------+--------+

The unit tests took 17.3 s at the end of the repair after step 1 and grew with the tests of the
characteriser, which run ngspice on the extracted inverter of ``tests/fixtures/``. Extraction
now runs ``signoff extract`` once for each cell, so that a changed cell is extracted alone, and
took 9.2 s against 2.3 s for one run over all four cells.

3. Characterisation
===================

3.1 Cost of the Inverter
------------------------

The cost of characterising ``idsel_inv_1`` at each corner is given in the following table, from
the cost files ``build/characterise/CORNER/idsel_inv_1.cost.json`` of the run of section 2.
Each corner ran eight ngspice processes, seven of seven transients each (one input slew, seven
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
again with the multiplexer of step 4. The constraint runs of step 3 are the larger part of the
line and are not measured yet.

3.2 Maximum Time Step
---------------------

The characteriser runs ngspice with a maximum time step of 10 ps. The run
``python -m idsel.characterise.timestep idsel_inv_1 --workers 4`` (``make study-timestep``,
outside CI) characterised the inverter over the whole grid at every corner with a maximum step
of 10 ps and of 1 ps. The greatest differences between the two are given in the following table.

+------------+------------+------------+---------+---------+-------------------------------+
| Corner     | Delay, ps  | Transition | CPU s,  | CPU s,  | Greatest delay difference at  |
|            |            | ps         | 10 ps   | 1 ps    |                               |
+============+============+============+=========+=========+===============================+
| typ        | 0.320      | 1.207      | 4.1     | 30.2    | rise, 0.02 ns, 0.25 pF        |
+------------+------------+------------+---------+---------+-------------------------------+
| slow       | 0.310      | 1.028      | 4.3     | 30.2    | rise, 0.02 ns, 0.25 pF        |
+------------+------------+------------+---------+---------+-------------------------------+
| slow_cold  | 0.340      | 1.462      | 4.9     | 26.9    | rise, 0.02 ns, 0.25 pF        |
+------------+------------+------------+---------+---------+-------------------------------+
| fast       | 0.295      | 2.106      | 4.0     | 26.0    | rise, 0.02 ns, 0.25 pF        |
+------------+------------+------------+---------+---------+-------------------------------+
| fast_hot   | 0.290      | 1.583      | 4.4     | 31.0    | rise, 0.02 ns, 0.25 pF        |
+------------+------------+------------+---------+---------+-------------------------------+

The delay stays within 0.34 ps of the 1 ps run at every corner, inside the 0.5 ps that the step
must keep, so the step stays at 10 ps. The transitions move by up to 2.1 ps, at the largest load
where the transition is over 700 ps, so the difference is under 0.3 % there.

4. Checks of ``signoff run``
============================

The checks of ``signoff run`` in the run of section 2 are given in the following table with the
seconds that its report gives for each. The checks run side by side on two cores, so their times
do not add up to the run's wall time, and each is longer than it would be alone.

+-------------+--------+---------------------------------------------+
| Check       | s      | Work                                        |
+=============+========+=============================================+
| drc         | 36     | the kit's KLayout deck on four cells, each  |
|             |        | placed between taps                         |
+-------------+--------+---------------------------------------------+
| abutment    | 30     | 36 side-by-side junctions in 10 rows        |
+-------------+--------+---------------------------------------------+
| lvs         | 3      | Magic and netgen on four cells              |
+-------------+--------+---------------------------------------------+
| pex         | 3      | four extracted netlists                     |
+-------------+--------+---------------------------------------------+
| lef         | 0      | size, site, pins and cover of four LEF      |
+-------------+--------+---------------------------------------------+
| original    | 0      | one cell with devices against 168 kit cells |
+-------------+--------+---------------------------------------------+
| logic       | 33     | the inverter at five corners, and the       |
|             |        | ``rails`` bench for the tap and the fills   |
+-------------+--------+---------------------------------------------+
| liberty     | 2      | five Liberty files in OpenSTA and Yosys     |
+-------------+--------+---------------------------------------------+
| arcs        | 38     | the inverter's tables, capacitance, leakage |
|             |        | and energy at five corners                  |
+-------------+--------+---------------------------------------------+
| spec        | 36     | the ``rails`` and ``vm`` benches at five    |
|             |        | corners                                     |
+-------------+--------+---------------------------------------------+
| rebuilt     | 0      | five LEF, five Liberty and four Verilog     |
|             |        | files                                       |
+-------------+--------+---------------------------------------------+
| lock        | 0      | one locked file                             |
+-------------+--------+---------------------------------------------+

The models checks alone, in the run
``taskset -c 0,1 signoff run signoff/idsel.toml --only logic,liberty,arcs``, took 8.2 s of wall
time and 14.2 s of CPU, 2.8 s of CPU a corner for the inverter, of which the report gives
logic 6.7 s, liberty 0.9 s and arcs 6.9 s. Scaled by cell count to the 11 cells with logic of
the library, they need about 2.6 CPU minutes at five corners. The flip-flops' arcs add a setup,
hold and pulse-width run at one grid point each, so this estimate is renewed with steps 3 and 4.
routed did not run, since the block does not exist yet.

5. Budget
=========

The budget for one CI run is given in the following table. The estimate columns are those of
the architecture, section 9. The measured columns scale the runs of section 2 by cell count to
the 15 cells of the library, and stay empty where no step has measured the line yet. The drawn
checks of ``signoff run`` took 40.1 s of CPU for four cells in the repair after step 1, 10 s a
cell, so for 15 cells they need about 2.5 CPU minutes. The abutment check grows with the number
of pairs up to its cap of 500 junctions and took 19 s of wall time for 36 of them in that run.
Scaled by junctions, 500 would take about 4.4 minutes, which has to be measured again as cells
are added.

+--------------------------------------------+----------+----------+----------+----------+
| Step                                       | Estimate | Estimate | Measured | Measured |
|                                            | CPU min  | wall min | CPU min  | wall min |
+============================================+==========+==========+==========+==========+
| install, unit tests                        | 1        | 1        | 1.1      | 1.0      |
+--------------------------------------------+----------+----------+----------+----------+
| devices, assembly, LEF for 15 cells        | 0.5      | 0.5      | 0.3      | 0.3      |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff extract`` for 15 cells           | 0.3      | 0.2      | 0.6      | 0.6      |
+--------------------------------------------+----------+----------+----------+----------+
| characterisation, 5 corners, about 2,400   | 55       | 28       |          |          |
| runs a corner                              |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| of which 500 combinational transients a    |          |          | 3.8      | 1.9      |
| corner, at the inverter's cost             |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| block, SEL variant through ORFS            | 6        | 4        |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| gate-level bench                           | 1        | 1        |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff run``, whole, with its benches   | 30       | 18       |          |          |
| and faults, 5 corners                      |          |          |          |          |
+--------------------------------------------+----------+----------+----------+----------+
| total                                      | 94       | 53       |          |          |
+--------------------------------------------+----------+----------+----------+----------+

The first three lines and the combinational part of characterisation are measured. The
constraint runs, the block and the checks, benches and faults of ``signoff run`` keep their
estimates until steps 3 to 5 measure them, and the 60-minute limit holds on the estimates with
7 minutes to spare.
