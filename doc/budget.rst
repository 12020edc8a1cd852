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
``taskset -c 0,1 make check`` after ``make clean`` at the end of the repair after step 1, with
four cells (``idsel_inv_1``, ``idsel_tap_1``, ``idsel_fill_1`` and ``idsel_fill_2``) and five
corners.

+------------------------------------------+--------+--------+
| Step                                     | Wall s | CPU s  |
+==========================================+========+========+
| unit tests, 199 of them                  | 17.3   | 16.4   |
+------------------------------------------+--------+--------+
| devices, assembly and LEF, four cells    | 2.6    | 2.6    |
+------------------------------------------+--------+--------+
| ``signoff extract``, four cells          | 2.3    | 3.2    |
+------------------------------------------+--------+--------+
| ``signoff run signoff/idsel.toml``       | 20.8   | 40.1   |
+------------------------------------------+--------+--------+
| sum of the steps                         | 43.0   | 62.3   |
+------------------------------------------+--------+--------+

The unit tests took 10.2 s in step 1 and grew with the tests of the repair. In the run
``taskset -c 0,1 pytest -q tests --durations=12`` the slowest were the cold probe's ngspice runs
(3.3 s), Magic drawing a device twice (1.8 s), two layout builds at once (0.8 s) and each reading
of a LEF by OpenROAD (about 0.6 s, nine times).

``.ci/run`` on a new clone with an empty HOME took 59.5 s of wall time and 77.3 s of CPU in the
run ``taskset -c 0,1 bash .ci/run`` at the end of the same repair, of which about 16 s were the
installation of system and Python packages.

3. Checks of ``signoff run``
============================

The checks of ``signoff run`` in the run of section 2 are given in the following table with the
seconds that its report gives for each. The checks run side by side, so their times do not add
up to the run's wall time.

+-------------+--------+---------------------------------------------+
| Check       | s      | Work                                        |
+=============+========+=============================================+
| drc         | 19     | the kit's KLayout deck on four cells, each  |
|             |        | placed between taps                         |
+-------------+--------+---------------------------------------------+
| abutment    | 19     | 36 side-by-side junctions in 10 rows        |
+-------------+--------+---------------------------------------------+
| lvs         | 2      | Magic and netgen on four cells              |
+-------------+--------+---------------------------------------------+
| pex         | 2      | four extracted netlists                     |
+-------------+--------+---------------------------------------------+
| lef         | 0      | size, site, pins and cover of four LEF      |
+-------------+--------+---------------------------------------------+
| original    | 0      | one cell with devices against 168 kit cells |
+-------------+--------+---------------------------------------------+
| logic, spec | 20     | the ``rails`` bench at five corners         |
+-------------+--------+---------------------------------------------+
| rebuilt     | 0      | five LEF files                              |
+-------------+--------+---------------------------------------------+
| lock        | 0      | one locked file                             |
+-------------+--------+---------------------------------------------+

The Liberty checks (logic of the inverter, liberty, arcs) and routed did not run, since the
Liberty files and the block do not exist yet.

4. Budget
=========

The budget for one CI run is given in the following table. The estimate columns are those of
the architecture, section 9. The measured columns scale the runs of section 2 by cell count to
the 15 cells of the library, and stay empty where no step has measured the line yet. ``signoff run``
took 40.1 s of CPU for four cells with the ``rails`` bench at five corners, 10 s a cell, so its
drawn checks for 15 cells need about 2.5 CPU minutes. The abutment check grows with the number of pairs up to its cap of
500 junctions and took 19 s of wall time for 36 of them. Scaled by junctions, 500 would take
about 4.4 minutes, which has to be measured again as cells are added.

+--------------------------------------------+----------+----------+----------+----------+
| Step                                       | Estimate | Estimate | Measured | Measured |
|                                            | CPU min  | wall min | CPU min  | wall min |
+============================================+==========+==========+==========+==========+
| install, unit tests                        | 1        | 1        | 0.6      | 0.6      |
+--------------------------------------------+----------+----------+----------+----------+
| devices, assembly, LEF for 15 cells        | 0.5      | 0.5      | 0.2      | 0.2      |
+--------------------------------------------+----------+----------+----------+----------+
| ``signoff extract`` for 15 cells           | 0.3      | 0.2      | 0.2      | 0.1      |
+--------------------------------------------+----------+----------+----------+----------+
| characterisation, 5 corners, about 2,400   | 55       | 28       |          |          |
| runs a corner                              |          |          |          |          |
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

Only the first three lines are measured. Characterisation, the block and the Liberty checks,
benches and faults of ``signoff run`` keep their estimates until steps 2 to 5 measure them, and
the 60-minute limit holds on the estimates with 7 minutes to spare.
