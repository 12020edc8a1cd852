=============================
IDSEL Characterisation
=============================

1. Design
=========

The characteriser in ``idsel/characterise/`` writes the library's Liberty files from ngspice runs
on the netlists that ``signoff extract`` writes into ``build/extracted/``, and on no other
netlist. It reads the cells, their pins and their functions from the cell manifest
``cells/library.toml``, and the corners from the locked specification
``signoff/idsel.limits.toml``. A specification for another kit than ``ihp-sg13g2``, and a corner
that the specification does not name, are refused.

Each run loads the kit's ``cornerMOShv.lib`` at the corner's process, sets the corner's
temperature and supply, and drives the cell's inputs with straight ramps into an ideal load
capacitor. One ngspice process, with one thread, loads the circuit once and runs one arc at one
input slew over the seven loads of the grid, changing the ramp and the load with ``alter``
between transients. A second process per cell and corner finds the leakage in every input state
from operating points. A pool of as many workers as the machine has cores runs the processes,
each in a run folder of its own under ``build/run/characterise/``, and the Liberty is the same
for any number of workers. Each cell and corner is a make target of its own.

2. Conventions
==============

The Liberty files follow the kit's ``sg13g2_stdcell`` files in their units and thresholds, which
are given in the following table.

+--------------------------+---------------------------------------------------+
| Item                     | Value                                             |
+==========================+===================================================+
| units                    | ns, pF, V, uA, kOhm, pW; energy in pJ             |
+--------------------------+---------------------------------------------------+
| delay threshold          | 50 % of VDD on input and output                   |
+--------------------------+---------------------------------------------------+
| slew thresholds          | 20 % and 80 % of VDD, with                        |
|                          | ``slew_derate_from_library`` 1                    |
+--------------------------+---------------------------------------------------+
| input waveform           | straight ramp from rail to rail in slew / 0.6     |
+--------------------------+---------------------------------------------------+
| input slews, ns          | 0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0              |
+--------------------------+---------------------------------------------------+
| loads of drive 1, pF     | 0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25;     |
|                          | a cell of drive N has N times these               |
+--------------------------+---------------------------------------------------+
| ``max_transition``       | 3.0 ns on every input                             |
+--------------------------+---------------------------------------------------+
| ``max_capacitance``      | the largest load of the cell's drive              |
+--------------------------+---------------------------------------------------+
| maximum time step        | 10 ps                                             |
+--------------------------+---------------------------------------------------+

The files are named by the locked specification. Each carries the corner's operating
conditions, ``nom_voltage`` and ``nom_temperature``, as given in the following table.

+------------+---------+--------+-------------+-------------------------------+
| Corner     | Process | VDD, V | Temperature | Liberty file                  |
+============+=========+========+=============+===============================+
| typ        | tt      | 3.30   | 27 °C       | ``idsel_typ_3p30V_27C.lib``   |
+------------+---------+--------+-------------+-------------------------------+
| slow       | ss      | 3.00   | 125 °C      | ``idsel_slow_3p00V_125C.lib`` |
+------------+---------+--------+-------------+-------------------------------+
| slow_cold  | ss      | 3.00   | −40 °C      | ``idsel_slow_3p00V_m40C.lib`` |
+------------+---------+--------+-------------+-------------------------------+
| fast       | ff      | 3.60   | −40 °C      | ``idsel_fast_3p60V_m40C.lib`` |
+------------+---------+--------+-------------+-------------------------------+
| fast_hot   | ff      | 3.60   | 125 °C      | ``idsel_fast_3p60V_125C.lib`` |
+------------+---------+--------+-------------+-------------------------------+

3. Combinational Cells
======================

Every input that can move an output gives an arc. The side inputs are held in a state in which
the input moves the output. Where several side states do so with one sense, each is run at the
middle of the grid, and the rising and the falling tables each take the state of the slower
output edge there. An input that moves the output in both senses gives one arc for each, with
its ``when``.

One transient gives both output edges. The input rises, the output settles, the input falls,
and the output settles again. Each window lasts the ramp, 0.5 ns and twelve time constants of a
4 kOhm driver on the load, and the output must lie within 10⁻⁴ VDD of its rail at the window's
end. A point whose output has not settled is run again with that extra time doubled, up to four
times, and a point that never settles stops the run.

The figures of each transient are given in the following table.

+---------------------------+-----------------------------------------------------------+
| Figure                    | Measured as                                               |
+===========================+===========================================================+
| ``cell_rise``,            | 50 % of the input to 50 % of the output                   |
| ``cell_fall``             |                                                           |
+---------------------------+-----------------------------------------------------------+
| ``rise_transition``,      | 20 % to 80 % of the output                                |
| ``fall_transition``       |                                                           |
+---------------------------+-----------------------------------------------------------+
| ``rise_power``,           | energy from VDD over the window, less the leakage of the  |
| ``fall_power``            | state at its end over the window, and less C·VDD² of the  |
|                           | load on a rising output                                   |
+---------------------------+-----------------------------------------------------------+
| ``rise_capacitance``,     | charge from the input source over the window, divided by  |
| ``fall_capacitance``      | VDD, averaged over the grid, with the range over the grid |
+---------------------------+-----------------------------------------------------------+
| ``leakage_power``         | VDD times the current from VDD in each input state, and   |
|                           | their mean as ``cell_leakage_power``                      |
+---------------------------+-----------------------------------------------------------+

A measure that fails, an empty or missing value, a result line that does not read, an error
line of ngspice and a grid point that is missing from a table each stop the run. The tap and the
fills stand in every Liberty file with their area alone, marked ``dont_use`` and
``dont_touch``, and the fills as filler cells.

4. Verilog Models
=================

``python -m idsel.verilog fill`` reads the typical Liberty through OpenSTA and writes each model
with a ``specify`` block of the rise and fall delay of every path, taken at an input slew of
0.12 ns and a load of 0.015 pF times the drive, both grid points of the tables. The lines it
writes stand between two comments that name it, and filling a model again replaces them.

5. Checks of the Method
=======================

The checks of the method are given in the following table, with the test or run of each.

+------------------------------------------+-----------------------------------------------+
| Check                                    | Test or run                                   |
+==========================================+===============================================+
| tables at 10 ps and 1 ps maximum step    | ``make study-timestep``, the IDSEL Run        |
| agree within 0.5 ps of delay             | Budget, section 3.2                           |
+------------------------------------------+-----------------------------------------------+
| a delay within a factor of 1.5 of a hand | ``tests/test_crosscheck.py``                  |
| estimate from the output capacitance and |                                               |
| the device currents                      |                                               |
+------------------------------------------+-----------------------------------------------+
| pin capacitance within 25 % of the gate  | ``tests/test_crosscheck.py``                  |
| capacitance on the pin                   |                                               |
+------------------------------------------+-----------------------------------------------+
| the same Liberty from 2 and 8 workers    | ``tests/test_characterise.py``                |
+------------------------------------------+-----------------------------------------------+
| the slow-ramp inversion of review cases  | ``tests/test_liberty.py``                     |
| S1 and S2 in the committed Liberty       |                                               |
+------------------------------------------+-----------------------------------------------+
| every table, capacitance, leakage and    | ``signoff run`` arcs, at five corners         |
| energy against fresh ngspice runs        |                                               |
+------------------------------------------+-----------------------------------------------+
