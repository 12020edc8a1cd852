===================
IDSEL Run Budget
===================

1. Method
=========

CI must end within 60 minutes on a machine of two cores. The times below were measured in
step 1 on the project's machine held to two cores with ``taskset -c 0,1``. Wall time is the
elapsed time of a step, and CPU time is the user and system time of the step and all its
children, as ``python -m idsel.timed`` records them in ``build/times.txt``. The runs that gave
them are named with each table.

2. Measured Steps
=================

The steps of ``make check`` are given in the following table, from the run
``taskset -c 0,1 make check`` after ``make clean`` with four cells (``idsel_inv_1``,
``idsel_tap_1``, ``idsel_fill_1`` and ``idsel_fill_2``).

+------------------------------------------+--------+--------+
| Step                                     | Wall s | CPU s  |
+==========================================+========+========+
| unit tests                               | 10.2   | 9.2    |
+------------------------------------------+--------+--------+
| devices, assembly and LEF, four cells    | 2.3    | 2.3    |
+------------------------------------------+--------+--------+
| ``signoff extract``, four cells          | 2.9    | 3.9    |
+------------------------------------------+--------+--------+
| ``signoff run signoff/idsel.toml``       | 27.7   | 51.9   |
+------------------------------------------+--------+--------+
| ``make check``, whole                    | 43.4   | 67.6   |
+------------------------------------------+--------+--------+

``signoff run`` varies from run to run. An earlier local run of ``make check`` and the run inside
``.ci/run`` below each took 31.0 s of wall time for it, with 60.3 s and 58.7 s of CPU, and the
budget below uses the slower figures.

``make`` from a fresh clone, which installs KLayout's Python module and pytest into
``build/venv`` and then draws the four cells and writes their LEF, took 15.0 s of wall time in
the run ``taskset -c 0,1 make`` on a new clone. Layout and LEF alone took 2.4 s, against a target
of two minutes. ``.ci/run`` on a new clone with an empty HOME took 62.8 s of wall time and 90.3 s
of CPU, of which about 16 s were the installation of system and Python packages.

The unit tests spend 3.7 s of their time in the cold probe and its second simulation, which
run ngspice three times, and about 3 s in Magic.

3. Checks of ``signoff run``
============================

The checks of ``signoff run`` in the same run are given in the following table with the seconds
that its report gives for each. The checks run side by side, so their times do not add up to the
run's wall time.

+-------------+--------+---------------------------------------------+
| Check       | s      | Work                                        |
+=============+========+=============================================+
| drc         | 24.1   | the kit's KLayout deck on four cells, each  |
|             |        | placed between taps                         |
+-------------+--------+---------------------------------------------+
| abutment    | 26.5   | 36 side-by-side junctions in 10 rows        |
+-------------+--------+---------------------------------------------+
| lvs         | 2.1    | Magic and netgen on four cells              |
+-------------+--------+---------------------------------------------+
| pex         | 2.1    | four extracted netlists                     |
+-------------+--------+---------------------------------------------+
| lef         | 0.2    | size, site, pins and cover of four LEF      |
+-------------+--------+---------------------------------------------+
| original    | 0.2    | one cell with devices against 168 kit cells |
+-------------+--------+---------------------------------------------+
| logic, spec | 24.4   | the ``rails`` bench at three corners        |
+-------------+--------+---------------------------------------------+
| rebuilt     | 0.0    | five LEF files                              |
+-------------+--------+---------------------------------------------+

The Liberty checks (logic of the inverter, liberty, arcs) and routed did not run in step 1,
since the Liberty files and the block do not exist yet.

4. Budget
=========

The plan's budget for one CI run is given in the following table with the lines that step 1
corrects from its measurements. The drawn checks of ``signoff run`` took at most 60 s of CPU for
four cells, 15 s a cell, where the plan set aside 26 s a cell for DRC alone. Scaled by cell count to
15 cells, the drawn checks need about 4 CPU minutes in place of the plan's 8. The abutment check
grows with the number of pairs up to its cap of 500 junctions, and took at most 29 s of wall time
for 36 of them here. Scaled by junctions, 500 would take about 7 minutes of wall time, which is within
the corrected line but has to be measured again as cells are added. The other lines stay the
plan's estimates until the steps that build them measure them.

+--------------------------------------------+--------+---------+--------+---------+---------+
| Step                                       | Plan   | Plan    | Now    | Now     | Source  |
|                                            | CPU min| wall min| CPU min| wall min|         |
+============================================+========+=========+========+=========+=========+
| install, unit tests                        | 2      | 2       | 1      | 1       | step 1  |
+--------------------------------------------+--------+---------+--------+---------+---------+
| devices, assembly, LEF for 15 cells        | 3      | 2       | 0.2    | 0.2     | step 1  |
+--------------------------------------------+--------+---------+--------+---------+---------+
| ``signoff extract`` for 15 cells           | 2      | 1       | 0.3    | 0.2     | step 1  |
+--------------------------------------------+--------+---------+--------+---------+---------+
| characterisation, 3 corners                | 40     | 20      | 40     | 20      | plan    |
+--------------------------------------------+--------+---------+--------+---------+---------+
| block, SEL variant through ORFS            | 6      | 4       | 6      | 4       | plan    |
+--------------------------------------------+--------+---------+--------+---------+---------+
| gate-level bench                           | 1      | 1       | 1      | 1       | plan    |
+--------------------------------------------+--------+---------+--------+---------+---------+
| ``signoff run``, whole                     | 30     | 18      | 26     | 18      | step 1  |
|                                            |        |         |        |         | and plan|
+--------------------------------------------+--------+---------+--------+---------+---------+
| total                                      | 84     | 48      | 74.5   | 44.4    |         |
+--------------------------------------------+--------+---------+--------+---------+---------+

The ``signoff run`` line keeps the plan's 22 CPU minutes for the Liberty checks, the benches and
the faults, and its 18 minutes of wall time, since the abutment estimate above may reach 7 of
them. The measured figures leave the 60-minute CI within reach.
