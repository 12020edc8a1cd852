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
| maximum time step        | 10 ps, or a tenth of the point's shorter output   |
|                          | edge where that edge lasts under 100 ps           |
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
times, and a point that never settles stops the run. A point whose distance from its rail shrank
by less than 10 % over a retry stands at a static offset, as a leak would hold it, and stops the
run at that retry.

Every point first runs at a maximum time step of 10 ps. Where the shorter of its two output
edges, 20 % to 80 %, lasts less than ten such steps, the point runs again at a maximum step of a
tenth of that edge, and every figure of the point comes from the second run. The 20 % and 80 %
crossings of an edge only a few steps long fall between time points too far apart, and the edge
comes out long. A point runs finer only once. A point that has not settled and has a short edge
runs again once with both changes.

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

4. Flip-Flops
=============

A flip-flop's storage comes from the manifest's ``ff`` table, its clock from ``clocked_on`` and
its data pin from ``next_state``. The characteriser first moves the cell through all eight
states of clock, data and output by real edges of 0.05 ns, waiting 4 ns after each, and records
every internal node of the netlist in each state. The output must have settled within 10⁻⁴ VDD
over the last nanosecond of each wait, and the wait doubles until it has. Every later run starts
from one of these states, set with ``.ic`` on every internal node, the stack nodes of the
clocked inverters included, so that a stack node holds the voltage that real edges leave on it
and not the middle voltage of a DC solution.

Clock-to-Q comes from one transient per grid point, which starts with clock low, data high and
output low. The windows of the transient are given in the following table. The first four run at
every load, and the first load of each slew runs all eight, for the figures of the edges that
move no output. A window in which the output moves lasts as a combinational window does, and
every other window lasts the ramp and 1 ns. No edge starts before the output has settled within
10⁻⁴ VDD, and a point that has not is run again with its extra time doubled, unless its output
stands at a static offset, as in a combinational cell.

+--------+--------------+---------------+--------------------------------------------------+
| Window | Edge         | Output        | Figures                                          |
+========+==============+===============+==================================================+
| 1      | clock rises  | rises         | ``cell_rise``, ``rise_transition``, output       |
|        |              |               | ``rise_power``, clock rise capacitance           |
+--------+--------------+---------------+--------------------------------------------------+
| 2      | clock falls  | stays high    | clock fall capacitance                           |
+--------+--------------+---------------+--------------------------------------------------+
| 3      | data falls   | stays high    | data ``fall_power`` and fall capacitance         |
+--------+--------------+---------------+--------------------------------------------------+
| 4      | clock rises  | falls         | ``cell_fall``, ``fall_transition``, output       |
|        |              |               | ``fall_power``, clock rise capacitance           |
+--------+--------------+---------------+--------------------------------------------------+
| 5      | clock falls  | stays low     | clock fall capacitance                           |
+--------+--------------+---------------+--------------------------------------------------+
| 6      | clock rises  | stays low     | clock ``rise_power`` and rise capacitance        |
+--------+--------------+---------------+--------------------------------------------------+
| 7      | clock falls  | stays low     | clock ``fall_power`` and fall capacitance        |
+--------+--------------+---------------+--------------------------------------------------+
| 8      | data rises   | stays low     | data ``rise_power`` and rise capacitance         |
+--------+--------------+---------------+--------------------------------------------------+

The clock pin's ``internal_power`` holds the energy of a clock edge that moves no output, and
the output's ``internal_power`` related to the clock holds the energy of its clock edge less that
of window 6 at the same slew, so that a tool adding both counts each edge once. The pin tables
hang on the input slew alone. Leakage comes from one operating point of eight copies of the cell,
one per state, each held in its state by ``.nodeset`` on every internal node.

Each point of the clock-to-Q grid takes its maximum step as a point of a combinational cell
does, from the shorter of its two output edges.

Setup and hold are found on a 3 × 3 grid of data and clock slews of 0.02, 0.3 and 3.0 ns, at a
load of 0.015 pF times the drive. The criterion is the plan's: clock-to-Q has grown by 10 % over
its value with a long setup, which is the clock-to-Q table's entry at that slew and load. Every
run of a search takes the maximum step of that entry, whose output edge it judges. A run
is judged by the output's voltage at 1.1 times that clock-to-Q past the clock edge, and it passes
where the output has crossed the middle toward its new level. The transient ends at 1.3 times
that clock-to-Q past the clock edge. The four tables and their start states are given in the
following table.

+--------------------+--------------------+---------------------------+--------------------+
| Table              | Data edge          | Start state (clock, data, | Output edge judged |
|                    |                    | output)                   |                    |
+====================+====================+===========================+====================+
| setup, rise        | rises before clock | 0, 0, 0                   | rises              |
+--------------------+--------------------+---------------------------+--------------------+
| setup, fall        | falls before clock | 0, 1, 1                   | falls              |
+--------------------+--------------------+---------------------------+--------------------+
| hold, rise         | rises after clock  | 0, 0, 1                   | falls              |
+--------------------+--------------------+---------------------------+--------------------+
| hold, fall         | falls after clock  | 0, 1, 0                   | rises              |
+--------------------+--------------------+---------------------------+--------------------+

Each table is one ngspice session in pipe mode, with its circuit loaded once, which the search
feeds run after run. The first search of a table brackets the answer between plus and minus the
two ramps and three times clock-to-Q. It must fail at the lower end and pass at the upper end,
and a bracket that does not hold the answer stops the run as a cell that never fails or never
passes. Each later search starts from its neighbours. With three neighbours it is their
parallelogram, with one data slew neighbour that neighbour's answer, and with one clock slew
neighbour that answer moved by the change in clock-to-Q between the two clock slews, earlier for
setup and later for hold. A warm start runs its guess, steps 5 ps toward the answer and doubles
the step until the margin changes sign, within the coarse bracket. False position with the
Illinois step then closes the bracket to 0.25 ps, and the passing end is the table entry. A
search stops after 60 runs, counted.

The minimum pulse width of each clock level is found the same way at the three clock slews,
once storing a 1 over a stored 0 and once storing a 0 over a stored 1, and the table takes the
longer. A high pulse starts from clock low, a low pulse from clock high, and either passes when
the output has crossed the middle toward the new value at 1.1 times clock-to-Q past the clock's
last rising edge. A pulse shorter than its ramp is a triangle whose middle crossings lie the
width apart. The first search of each level and value starts from a bracket of 0.25 ps and the
ramp with three times clock-to-Q, and the next clock slew starts from the answer before it.

A flip-flop whose ``next_state`` reads several pins, as the SEL flip-flop's
``(S&D1)|(!S&D0)`` does, is characterised along data paths. Each data pin that moves the next
state in one sense is one path, with the other data pins held in the first side state, in binary
order, that lets it through. A select pin moves it in both senses and gives two paths, one that
stores the pin's level and one that stores its complement. Every run of a path drives its moving
pin as the D flip-flop's data pin is driven, at the complement where the path stores it, and
holds the other pins at their levels. The paths of ``idsel_selff2_1`` are given in the following
table.

+------------+------------------+----------------------+--------------------------------------+
| Path       | Moving pin       | Pins held            | Constraint ``when``                  |
+============+==================+======================+======================================+
| D0         | D0               | D1 low, S low        | ``!S``                               |
+------------+------------------+----------------------+--------------------------------------+
| D1         | D1               | D0 low, S high       | ``S``                                |
+------------+------------------+----------------------+--------------------------------------+
| S          | S, stores S      | D0 low, D1 high      | none, the worse of both paths of S   |
+------------+------------------+----------------------+--------------------------------------+
| S inverted | S, stores !S     | D0 high, D1 low      | none, the worse of both paths of S   |
+------------+------------------+----------------------+--------------------------------------+

The first path runs the whole clock-to-Q grid. Every other path runs the first load at each slew
where it gives its pin's power and capacitance, and the constraint load at the three constraint
slews, for its reference clock-to-Q. The paths are compared at a clock slew of 0.3 ns and the
constraint load, and each output edge takes its tables from the slowest path there, which then
runs a whole grid of its own. The clock pin's power and capacitance, and the pulse widths, come
from the first path. Leakage is taken in every stored state of every path, each state once, with
a ``when`` over the clock, every data pin and the output.

Each path has its own four setup and hold tables. A data pin of one path takes its tables with
the path's ``when``, the condition that every side state of its sense shares. A select pin takes
at each grid point the larger of the two searches, storing a 1 and storing a 0, for the edge that
moves the pin the same way, and a missing search of either stored level stops the run. The path
of a second data pin of one sense, and the second path of a select pin, search after the first
and start each search from the first one's answer at the same grid point, moved by the
difference of the two at the first grid point. The second path of a select pin follows the table
of the first that moves the pin in the same sense.

The extraction adds to the schematic what the wiring costs, and the clock wiring costs most. The
following table gives clock-to-Q and the quiet clock's energy of ``idsel_dff_1`` at typ, a clock
slew of 0.12 ns and 0.015 pF, from ``python -m idsel.characterise cell idsel_dff_1 typ`` on the
schematic, on the extraction before the clock rewiring of design review X1 (``ck`` and ``ckb``
coupled 2.86 fF) and on the one after it (0.536 fF).

+---------------------------+------------------------+-----------------------------+
| Netlist                   | Clock-to-Q rise, fall  | Quiet clock energy rise,    |
|                           | (ps)                   | fall (fJ)                   |
+===========================+========================+=============================+
| schematic                 | 413.3, 415.9           | 62.2, 121.9                 |
+---------------------------+------------------------+-----------------------------+
| extracted, before X1      | 492.4, 510.7           | 130.0, 183.8                |
+---------------------------+------------------------+-----------------------------+
| extracted, after X1       | 449.7, 459.9           | 105.3, 142.2                |
+---------------------------+------------------------+-----------------------------+

5. Verilog Models
=================

``python -m idsel.verilog fill`` reads the typical Liberty through OpenSTA and writes each model
with a ``specify`` block of the rise and fall delay of every path, taken at an input slew of
0.12 ns and a load of 0.015 pF times the drive, both grid points of the tables. A path with two
arcs of one output edge, such as the mux's S with its two ``when`` states, takes the larger. A
flip-flop's block holds its clock-to-Q path and one ``$setuphold`` check for each data pin with
the larger of the rising and falling setup and hold at that slew, which may be negative. The
clock-to-Q path names the next state as its data source, with the polarity ``+:`` where that is
one pin. The lines it writes stand between two comments that name it, and filling a model again
replaces them and leaves every other line as it was.

6. Checks of the Method
=======================

The ``edges`` bench of ``signoff run`` (``python -m idsel.characterise.edges bench``) checks the
maximum step of every cell with logic. It runs the characteriser's own decks at a maximum step
of 1 ps on the netlist that ``signoff`` gives it, at the smallest load and every input or clock
slew, in the side state or data path that the characteriser takes, and reads the committed
Liberty through OpenSTA. Its figure is the greatest error over the allowance of 5 % or 2 ps, and
its rows allow at most 1 at fast, where the library's output edges are shortest. The stored
states of a flip-flop come from a preparation run at 10 ps, since they are settled levels.

The checks of the method are given in the following table, with the test or run of each.

+------------------------------------------+-----------------------------------------------+
| Check                                    | Test or run                                   |
+==========================================+===============================================+
| tables at the characteriser's steps and  | ``make study-timestep``, the IDSEL Run        |
| at a 1 ps maximum step agree within      | Budget, section 3.2                           |
| 0.5 ps of delay and 1 ps of transition   |                                               |
+------------------------------------------+-----------------------------------------------+
| every arc's transitions at the smallest  | ``signoff run`` rows ``edges_inv_1``,         |
| load, at every slew, within 5 % or 2 ps  | ``edges_dff_1``, ``edges_mux2_1`` and         |
| of the same decks at a 1 ps maximum step | ``edges_selff2_1``, at fast                   |
+------------------------------------------+-----------------------------------------------+
| a point whose output edge lasts under    | ``tests/test_step.py``                        |
| ten steps runs again once at a tenth of  |                                               |
| it, either edge setting the step, and    |                                               |
| each setup, hold and pulse-width search  |                                               |
| runs at the step of its clock-to-Q point |                                               |
+------------------------------------------+-----------------------------------------------+
| the ``edges`` bench against a Liberty    | ``tests/test_edges.py``                       |
| written at a fixed 10 ps step, which     |                                               |
| fails, and its inverter edges against a  |                                               |
| deck of the test's own                   |                                               |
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
| brackets, warm starts that miss by       | ``tests/test_search.py``                      |
| 150 ps, a neighbour far off, and a cell  |                                               |
| that fails everywhere or never           |                                               |
+------------------------------------------+-----------------------------------------------+
| the same constraint answers from 1 and 2 | ``tests/test_sequential.py``                  |
| workers                                  |                                               |
+------------------------------------------+-----------------------------------------------+
| setup with D driven by ``idsel_inv_1``   | ``tests/test_driver.py``                      |
| within 2 ps of a straight ramp of the    |                                               |
| same slew                                |                                               |
+------------------------------------------+-----------------------------------------------+
| the ``shift`` figure against a second    | ``tests/test_shift.py``                       |
| simulation with a delayed capture clock  |                                               |
+------------------------------------------+-----------------------------------------------+
| rise and fall energy of the inverter and | ``tests/test_energy.py``                      |
| of the flip-flop's clock-to-Q and quiet  |                                               |
| clock, each within 1 % of a deck of the  |                                               |
| test's own                               |                                               |
+------------------------------------------+-----------------------------------------------+
| the longer pulse width of the two stored | ``tests/test_sequential.py`` and              |
| values, and the lesser shift of the two  | ``tests/test_shift.py``                       |
| edges, with unequal values in both       |                                               |
| orders                                   |                                               |
+------------------------------------------+-----------------------------------------------+
| every value of a written Liberty read    | ``tests/test_liberty_writer.py``              |
| back from its own group and index        |                                               |
+------------------------------------------+-----------------------------------------------+
| no value that is not finite, and no      | ``tests/test_characterise.py`` and            |
| negative delay, transition, pulse width  | ``tests/test_sequential.py``                  |
| or capacitance, in a written Liberty     |                                               |
+------------------------------------------+-----------------------------------------------+
| a point at a static offset from its rail | ``tests/test_characterise.py``                |
| fails at its first retry                 |                                               |
+------------------------------------------+-----------------------------------------------+
| the mux's data arc keeps the slower side | ``tests/test_characterise.py``                |
| state of each edge, with the faster one  |                                               |
| first and last                           |                                               |
+------------------------------------------+-----------------------------------------------+
| the data paths of the SEL flip-flop, the | ``tests/test_sequential.py``                  |
| ``when`` of each data pin, the larger    |                                               |
| of storing either level on S in both     |                                               |
| orders, and a missing search of either   |                                               |
| stored level failing                     |                                               |
+------------------------------------------+-----------------------------------------------+
| a search that follows a lead finds the   | ``tests/test_search.py``                      |
| same answers in fewer runs               |                                               |
+------------------------------------------+-----------------------------------------------+
| the filler changes only the specify      | ``tests/test_verilog.py``                     |
| block of each model, and a swapped       |                                               |
| function line is seen                    |                                               |
+------------------------------------------+-----------------------------------------------+
| the ``race`` bench fails at 0.11 VDD and | ``tests/test_race.py``                        |
| passes at 0.09 VDD, fails on a missing   |                                               |
| waveform, and reports the race of a      |                                               |
| copy whose input gates shut 1 ns late    |                                               |
+------------------------------------------+-----------------------------------------------+
