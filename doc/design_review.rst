=====================
IDSEL Design Review
=====================

This review lists each failing case found in the design with its severity, the fix taken or the
reason for none, and the test or run that covers it. Section 1 holds the findings of the Design
Review of the Architecture, section 2 those of the repair step that followed step 1, section 3
those of step 2, section 4 those of step 3, section 5 those of the repair after step 3 and
section 6 those of step 4. Where
a test or run is named, it is part of ``make check`` unless the table says otherwise. Rows whose
covering run comes with a later step stand in ``signoff/pending`` until then.

1. Findings on the Architecture
===============================

The following table gives the findings of the Design Review of the Architecture. They are its
first findings (R1 to R8, section 2), its trial layout (P1 to P6, section 3), its later cases
(S1 to S4, section 5), the five-corner change (T1 to T5, section 6) and the steered-clock SEL
flip-flop (U1 to U3, section 7).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - A block of the first five cells cannot be routed. The flow stops without a buffer and
       without tie cells, and a one-site gap breaks TGO.e and NW.b and can split the NWell.
     - blocker
     - ``idsel_fill_1`` and ``idsel_fill_2`` are built with the tap in step 1. Buffers and tie
       cells come in step 5, before the first block is routed.
     - ``signoff run`` drc of both fills between taps. A row with a one-site gap through the
       kit's DRC, and the routed check, come with step 5 (pending ``plan:case:gap`` and
       ``idsel:routed``).
   * - R2
     - Characterisation costed at 0.2 s a transient overruns the 60-minute CI.
     - blocker
     - Secant search of at most eight runs, a shared reference run, both edges from one
       transient, ``.ic`` for the stored state and a measured maximum step.
     - Seconds per transient and transients per corner of the inverter at each corner in the
       IDSEL Run Budget, section 3.1, from step 2, and of the flip-flop's clock-to-Q and
       constraint runs in section 3.3, from step 3.
   * - R3
     - A tap tie under its rail breaks pSD.j1 against the mirrored row, and an N+ tie under VDD
       meets the pSD of the row above (pSD.d1).
     - serious
     - Both ties sit inside the cell with Metal1 tabs to the rails, and every pSD band reaches
       0.10 µm past the top edge.
     - ``signoff run`` abutment, the tap beside, above and below the inverter in both flips.
       DRC of the routed block with step 5.
   * - R4
     - At a PMOS to NMOS ratio of 2.4 the inverter's threshold leaves 0.47 to 0.53 VDD.
     - serious
     - ``idsel_inv_1`` is drawn with Wn 0.54 µm and Wp 1.78 µm, a ratio of 3.3, after the PMOS
       band was moved to hold 1.78 µm in one finger (the IDSEL Row Template, section 7).
     - ``signoff run`` spec row ``vm`` at all five corners on the extracted inverter (0.486 VDD
       at slow_cold to 0.513 VDD at fast_hot). ``tests/test_threshold.py`` judges 0.469 and
       0.531 VDD outside and 0.471 VDD inside the window of that row, in the project's own
       sizing report ``make threshold``.
   * - R5
     - The budget left out the second block variant, the ``cold`` bench's fourth corner, the
       benches at every corner and the cell DRC of ``signoff run``.
     - serious
     - All lines are in the budget. ``selstudy`` runs at typ only, because it sweeps temperature
       itself at the typical process. The ``cold`` bench's line is gone, as the corners
       slow_cold and fast_hot replaced it.
     - ``signoff run`` under two cores, with its per-check times, in the IDSEL Run Budget,
       section 3.
   * - R6
     - A planted fault that changes the Liberty's function would start characterisation and the
       flow inside ``signoff run``.
     - serious
     - The patch swaps D0 and D1 in the Verilog model only, and ``make gatesim`` depends only on
       the routed netlist and the models.
     - ``signoff run --only faults`` with steps 4 and 5 (pending ``plan:fault:logic`` and
       ``plan:fault:gatesim``).
   * - R7
     - A ``[[fault]]`` with ``command`` and no ``says`` cannot run.
     - minor
     - The gate-level bench prints ``product mismatch``, which the entry names.
     - ``signoff run --only faults`` with step 5 (pending ``plan:fault:gatesim``).
   * - R8
     - Setup and hold found to 1 ps miss the rebuilt tolerance of 0.5 ps near zero.
     - minor
     - The search ends at 0.25 ps, and the Liberty is identical for any number of workers.
     - ``tests/test_characterise.py`` characterises the inverter at fast_hot with 2 and with 8
       workers and compares the Liberty files byte for byte. ``tests/test_sequential.py`` runs
       two constraint tables of the flip-flop with 1 and with 2 workers and requires equal
       answers.
   * - P1
     - NMOS Activ from 0.30 µm puts the drain Metal1 0.08 µm from the rail.
     - serious
     - NMOS band from 0.39 µm, PMOS band to 4.65 µm.
     - ``signoff run`` drc of every cell.
   * - P2
     - A P+Activ 0.155 µm from its edge beside a tap without pSD fails pSD.c.
     - serious
     - The tap carries pSD strips 0.31 µm wide, and the fills carry the pSD band.
     - ``signoff run`` abutment.
   * - P3
     - A two-site tap gives its N+ tie 0.33 µm of NWell at the side, under NW.e1.
     - serious
     - A three-site tap whose NWell overhangs its sides by 0.22 µm.
     - ``signoff run`` drc of the tap and abutment. The row ends of the routed block with
       step 5.
   * - P4
     - A 0.30 × 0.30 µm tie is under Act.d, and mirrored P+ tie pSD were 0.20 µm apart.
     - serious
     - Tie Activ of 0.64 × 0.35 µm and 0.58 × 0.30 µm, P+ tie pSD from 0.16 µm above the edge.
     - ``signoff run`` abutment, and the template's own check.
   * - P5
     - The kit's deck applies M1.e to Metal1 wider than 0.15 µm, so a 0.24 µm strip 0.09 µm from
       the side failed against its mirror.
     - serious
     - A 0.11 µm side keep-out for such lines. The inverter's output strip keeps 0.175 µm.
     - ``signoff run`` abutment.
   * - P6
     - Magic's surrounds reach past the cell's sides, and its poly-contact pad is under M1.d.
     - minor
     - Surrounds clipped to the cell. The devices are drawn without poly-contact pads, and the
       input contact's pad is the pin.
     - ``signoff run`` lef size and drc.
   * - S1
     - The ``cold`` bench compared only the slowest arc (falling output, 3 ns, 250 fF), which
       takes 0.82 times as long when cold. At ss and 3.00 V with a 3 ns slew (a 5 ns ramp from
       rail to rail) and 1 fF, the extracted inverter's rising output takes 240 ps at −40 °C
       against 140 ps at 125 °C.
     - serious
     - The ``cold`` bench is dropped. The corners slow_cold (ss, 3.00 V, −40 °C) and fast_hot
       (ff, 3.60 V, 125 °C) of the locked specification replace it, and every arc is judged at
       every grid point there.
     - ``signoff run`` liberty and arcs at slow_cold. In the committed Liberty the rising delay
       at 3 ns and 1 fF is 240 ps at slow_cold against 140 ps at slow, and
       ``tests/test_liberty.py`` reads both files through OpenSTA and fails if they are
       swapped.
   * - S2
     - The fast corner (ff, 3.60 V, −40 °C) is not the fastest for every arc. With a 5 ns ramp
       and 1 fF the inverter's rising output takes 56 ps at 125 °C against 130 ps at −40 °C, so
       hold checked at fast alone misses the shorter path.
     - serious
     - ff, 3.60 V, 125 °C is the corner fast_hot, and ``shift`` judges hold at every corner.
     - ``signoff run`` arcs at fast_hot. In the committed Liberty the rising delay at 3 ns and
       1 fF is 56 ps at fast_hot against 130 ps at fast, and ``tests/test_liberty.py`` fails if
       the two files are swapped. ``shift`` passes at every corner in ``signoff run``, 253.4 ps
       at fast and 358.0 ps at fast_hot (the IDSEL Run Budget, section 3.4).
   * - S3
     - The kit's ORFS platform puts Metal2 tracks at 0.42 µm and Metal1 at 0.48 µm, the reverse
       of the technology LEF, and its PDN assumes 3.78 µm rows. In a routed chain of 40
       inverters, Via1 fell on 32 different spots for 80 pins, and routing took two repair
       passes.
     - minor
     - The platform generated under ``build/platform/`` makes its own tracks from the template,
       0.48 µm in x and 0.42 µm in y from the origin, and its own PDN.
     - ``signoff run`` routed on the multiplier slice with step 5 (pending ``idsel:routed`` and
       ``plan:block:multiplier``).
   * - S4
     - The first SEL flip-flop's gates, G0 = NOR(CLK, S) and G1 = NOR(CLK, SB), put 12.3 µm of
       gate width on CLK. Against mux2 plus D flip-flop its select path was 9.4 % to 10.6 %
       slower (schematic, tt, 3.3 V), and its D hold at ff 320 to 350 ps longer.
     - blocker
     - Steered clocks (the architecture, section 3.3). S steers CKB and CK onto the input gates
       through transmission gates. In the same probe this gained 10.4 % to 10.9 % on the worse
       path, with 4.6 µm on CLK and a D hold within 41 ps of the D flip-flop's.
     - The schematic simulated before layout in step 4 (pending ``plan:cell:idsel_selff2_1``).
       The study of step 6 (pending ``plan:study:selff`` and ``plan:bench:selstudy``).
   * - T1
     - Every corner was costed at 0.35 s a transient, though two corners are slow at 1.15 s,
       and first searches, reference runs and pulse-width searches were left out. Recounted,
       about 1,650 transients a corner gave 90 CPU minutes and about 73 minutes of CI.
     - blocker
     - Each corner is costed on its own measured seconds and transient count. An overrun
       changes the method first, then the slew range of the grid, never the corner count.
     - Per-corner figures of the inverter in the IDSEL Run Budget, section 3.1, from step 2, and
       of the flip-flop in section 3.3, from step 3, scaled to the library in section 5. Each
       later step renews them.
   * - T2
     - A warm start from the neighbouring slew pair can miss its bracket, since the slews are
       about 12 times apart and a 3 ns clock ramp at slow_cold moves setup by some 100 ps. A
       miss was an error, so CI would fail on a correct cell.
     - serious
     - A later search starts from its neighbours' answers and widens a bracket that misses.
       Only a coarse bracket that never holds the answer is an error.
     - ``tests/test_search.py``: a warm start that misses by 150 ps either way, a neighbour's
       answer 1.9 ns off, a whole table whose neighbours lie 150 ps and more apart, and a cell
       that fails everywhere or never, which is an error.
   * - T3
     - ORFS times only ``LIB_FILES`` unless ``CORNERS`` is set, and the kit's platform gives the
       typical Liberty, so hold would never be repaired at fast_hot. Icarus ignores ``$hold``,
       so the gate-level bench cannot catch it.
     - serious
     - The generated platform sets ``CORNERS`` with one Liberty list per locked corner. The
       block is repaired, and its setup and hold slack reported, at every corner.
     - The block's timing report at each corner with step 5 (pending
       ``plan:block:multiplier``).
   * - T4
     - The race-through case was worked at fast with a 3 ns clock slew, where fast_hot is 2.3
       times faster on a slow ramp, and ``shift`` named no clock slew.
     - serious
     - ``shift`` and ``race`` sweep the clock slew up to the table's largest at every corner,
       and the race-through case is run at fast_hot.
     - ``shift`` at every corner and at clock slews of 0.02, 0.3 and 3.0 ns in ``signoff run``.
       The same bench runs two flip-flops back to back at each slew, and the second output moved
       at most 0.0004 VDD at any corner and slew (``make shift``, the IDSEL Run Budget,
       section 3.4). ``race`` with step 4 (pending ``plan:bench:race``).
   * - T5
     - The committed Liberty was named ``lib/idsel_CORNER.lib`` while the locked specification
       names ``idsel_slow_3p00V_m40C.lib`` and the like, so an install by the first name would
       fail ``rebuilt``.
     - minor
     - The views table (the architecture, section 2.3) uses the locked file names.
     - ``signoff run`` rebuilt of ``lib/*.lib``, whose committed files carry the locked
       names.
   * - U1
     - D0 and D1 entered the master through transmission gates at the pins. With
       ``idsel_inv_1`` drivers S setup grew from 151 to 192 ps, and at 160 ps the cell stored
       the wrong value, which characterisation with ideal ramps cannot see.
     - serious
     - Every data input drives its own inverter, in ``idsel_dff_1`` and ``idsel_selff2_1``
       alike, so every input pin drives gates only (the architecture, sections 3.2 and 3.3).
     - ``tests/test_driver.py``: the extracted ``idsel_dff_1`` at typ, clock slew 0.02 ns, rising
       setup with D driven by the extracted ``idsel_inv_1`` against a straight ramp of the same
       20 % to 80 % slew, within 2 ps (79.0 ps against 80.2 ps at a D slew of 98 ps, on the
       extraction after the clock rewiring of X1). A run with
       both drivers in step 4 (pending ``plan:cell:idsel_selff2_1``), and the study's setup
       within 2 ps of the Liberty's in step 6 (pending ``plan:study:selff``).
   * - U2
     - A planted copy whose slave opens early does not race. At ff, 3.6 V and a 3 ns clock the
       launching Q moves 0.7 to 1.0 ns after the edge, and the second Q moved 3 mV against a
       limit of 360 mV, so the ``race`` bench could not be shown to fail.
     - serious
     - The planted copy shuts its input gates 1 ns late, so its hold exceeds the fastest
       clock-to-Q. ``race`` is the second simulation of ``shift``.
     - ``race`` fails on the planted copy and passes on the cell, with step 4 (pending
       ``plan:bench:race``).
   * - U3
     - The overlap of the two input gates was counted on the NMOS gates with S falling only.
       Counting either device it is 50 to 66 ps with S rising, a break-before-make version
       still overlapped by 66 to 84 ps, and the crowbar charge flowed through the drivers.
     - minor
     - Both edges are stated and the break-before-make claim is withdrawn. With the input
       inverters the charge flows through the cell's supplies.
     - The overlap figures and the internal power of the S arcs, with step 4 (pending
       ``plan:cell:idsel_selff2_1``).

2. Findings on the Repair after Step 1
======================================

The following table gives the faults found in the code of step 1 (Q1 to Q10). Each was fixed in
the repair step, and each covering test runs in ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - Q1
     - The list of cells was kept in five places and the inverter's widths in two, so a view
       could drift from the others unnoticed.
     - serious
     - One manifest, ``cells/library.toml``, gives each cell's generator, sites, role, LEF
       class, drive, pins with direction and function, and transistors. The Makefile, the
       layout build and the LEF writer read it.
     - ``tests/test_manifest.py``, with schematic ports and transistor sizes, the sign-off cell
       list and ``[[cell]]`` tables with a cell missing on either side, the rails bench's cells,
       and 21 broken manifests refused.
   * - Q2
     - Pin directions came from a regular expression over the Verilog models, so
       ``output Y; // was: input Y;`` gave ``DIRECTION INPUT`` in the LEF, and an ANSI header
       was read wrong.
     - serious
     - The LEF takes directions from the manifest. ``idsel/verilog.py`` reads each model
       through Yosys (``read_verilog``, ``write_json``), and ``make`` compares its ports with
       the manifest.
     - ``tests/test_verilog.py`` and ``tests/test_lef.py`` with ``idsel_inv_1_comment.v``,
       ``idsel_inv_1_ansi.v`` and ``idsel_inv_1_input_y.v`` of ``tests/cases/``. The LEF is
       read back with OpenROAD's reader.
   * - Q3
     - ``rail_width = 0.475`` passed the template check and drew the rails off the 5 nm grid.
     - minor
     - The template checks the rail edges, and the assembly refuses any box off the grid.
     - ``tests/test_template.py`` (the 0.475 case) and ``tests/test_layout.py``.
   * - Q4
     - A refused template value gave a 15-line traceback at import.
     - minor
     - Each command runs the check before it draws, and ends in one ``idsel.build:`` line
       naming the rule.
     - ``tests/test_build.py``.
   * - Q5
     - ``make views`` checked only a LEF's last line, so ``garbage`` followed by
       ``END LIBRARY`` was copied into ``lef/``.
     - serious
     - The generated header is required, KLayout must read exactly the cell's macro, and the
       site must be the one the writer makes. Nothing is copied unless every file is whole.
     - ``tests/test_views.py``, six damaged files.
   * - Q6
     - The extracted-netlist check accepted a subcircuit cut short and followed by another, and
       a netlist or schematic that is not UTF-8 gave a traceback.
     - minor
     - One SPICE reader, ``idsel/netlist.py``, ends a subcircuit only at its own ``.ends`` and
       reports bad bytes in one line.
     - ``tests/test_views.py`` and ``tests/test_lef.py``.
   * - Q7
     - The ``pending`` target used ``grep -v``, which exits with 1 when no row is left, so CI
       would fail on the day the list is empty.
     - serious
     - The rows are printed with ``sed``, and a missing list still fails.
     - ``tests/test_makefile.py``.
   * - Q8
     - Two ``make`` runs at once in one tree shared Magic's run folder and the temporary file
       names, and one died with "Magic wrote no GDS" in six trials of six. A rerun of the
       earlier code failed two of three.
     - serious
     - Each build draws in a run folder of its own. GDS and LEF are written under unique
       temporary names and renamed into place.
     - ``tests/test_build.py``, two builds at once from a clean tree give the GDS of one build.
       ``tests/test_layout.py``, a failed write leaves the old GDS.
   * - Q9
     - 30 rule values were typed in ``idsel/template.py``, and V1.a, V1.c1 and M1.c1 stood as
       bare numbers in the generators.
     - minor
     - Every rule is read by name from the kit's technology file of its PyCells, through
       ``idsel/kit.py``.
     - ``tests/test_kit.py``.
   * - Q10
     - The pSD.c1 case had the smaller value first only. Three tests could not fail, as one
       repeated the import-time check, one tested only its own helper, and one matched any
       message naming the cell.
     - minor
     - The other order of pSD.c1 is a case. The template is no longer checked at import, so
       its test is the one check of the committed values. The helper's test is removed, and
       each test matches its own message.
     - ``tests/test_template.py``, ``tests/test_probe_cold.py`` and ``tests/test_views.py``.

3. Findings in Step 2
=====================

The following table gives the faults found while the characteriser was built (V1 to V3).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - V1
     - A ``meas find`` at the last time point of a transient failed in ngspice, so the output's
       settling at the end of the second window could not be read, and every grid point
       failed.
     - minor
     - Each transient runs one step past the end of its last window.
     - Every characterisation run in ``make check``, which fails on a failed measure.
   * - V2
     - The Verilog models take their delays at 0.015 pF, a grid point of a drive-1 table only.
       A cell of drive 2 would take an interpolated delay from its scaled load axis.
     - minor
     - The specify load scales with the cell's drive, as the load axis does.
     - None yet. The first cell of drive 2 comes with step 5.
   * - V3
     - The cross-check of pin capacitance against the gate-capacitance sum cannot see a missing
       NMOS in the sum, which is 19 % of it, inside the 25 % tolerance.
     - minor
     - A second test requires every gate on the pin to be counted.
     - ``tests/test_crosscheck.py``.

4. Findings in Step 3
=====================

The following table gives the faults found while the D flip-flop and its characterisation were
built (W1 to W6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - W1
     - Two taps in rows that share VDD, set 0.96 or 1.44 µm apart, met strip corner to strip
       corner across the edge, and their pSD pinched to 0.24 µm under pSD.a (0.31 µm). The
       flip-flop's width brought this pair into the abutment sample, and tapcell's staggered
       rows can place it in a block.
     - serious
     - Every cell's pSD band reaches 0.16 µm past its top edge in place of the plan's 0.10 µm,
       so two bands that meet at a corner share 0.32 µm. The tap joins its strips with a
       full-width pSD bar from 0.03 µm above its N+ tie (pSD.d1) to the band's top.
     - ``signoff run`` abutment. ``tests/test_template.py`` refuses an overhang of 0.15 µm.
   * - W2
     - The pulse width of each clock level was searched storing a 1 only. ``signoff run`` arcs
       at fast found the cell still failing a low pulse storing a 0 at 109.8 ps, against a table
       value of 101.2 ps.
     - serious
     - Each level is searched storing either value, and the table takes the longer.
     - ``signoff run`` arcs, pulse width of both levels at five corners.
   * - W3
     - The preparation run held every internal node to 10⁻⁴ VDD over its last nanosecond and
       never settled, since a stack node charged through a transistor below its threshold creeps
       for microseconds.
     - minor
     - Only the output is held to the settling limit. The stack nodes keep the voltage that
       real edges leave after 4 ns, which is what ``.ic`` then sets.
     - ``tests/test_sequential.py``, every state stores its output, a stack node stays near
       its rail, and an unsettled or lost output is an error.
   * - W4
     - Eight windows at every load of the clock-to-Q grid cost 112 CPU s a corner on the
       schematic, 2.3 s a transient, since the 10 ps step and not the activity sets the points.
     - minor
     - The windows that move no output run at the first load of each slew only and last the
       ramp and 1 ns. The same tables took 47 CPU s.
     - The IDSEL Run Budget, section 3.3.
   * - W5
     - Inside the flip-flop, DB and MB cross the clock lines on GatPoly jumpers of about five
       squares, and M, S and SB pass two or three squares of gate poly. The extraction that
       signoff makes and the characteriser reads holds capacitance only, so this resistance is
       in no table.
     - minor
     - None. The jumpers are salicided GatPoly in series with transistors of several kOhm, and
       ``signoff run`` judges the tables on the same netlist.
     - None.
   * - W6
     - The D and CLK pins are 0.29 µm high at their Via1 landings, which keeps V1.c1 with no
       spare, and each pin has Via1 room on its two listed Metal2 tracks only.
     - minor
     - None yet. The router's access is judged when the block is routed.
     - ``signoff run`` routed with step 5 (pending ``idsel:routed``).

5. Findings on the Repair after Step 3
======================================

The following table gives the findings of the probes of the landed cells that the Design Review
of the Architecture records in sections 8 and 9 (X1, X3, X4 and Y3), and the faults that bad
input found in the commands (B1 to B9). Each covering test runs in ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - X1
     - The internal clocks ``ck`` and ``ckb`` of ``idsel_dff_1`` ran side by side on Metal1 over
       most of the cell and coupled 2.86 fF, the largest capacitor of the extraction. Since they
       switch in opposite senses, the coupling slowed the clock and cost clock energy.
     - serious
     - CK runs on T2 and CKB on T4 with only pins and latch nodes between them, and they cross
       on GatPoly at right angles (the IDSEL Row Template, section 9). The extracted coupling
       fell to 0.536 fF. The manifest names each flip-flop's complementary pairs in
       ``clock_pairs``. At typ, a clock slew of 0.12 ns and 15 fF, clock-to-Q fell from
       492.4/510.7 ps (rise/fall) to 449.7/459.9 ps, against 413.3/415.9 ps for the schematic, and
       the quiet clock's energy from 130.0/183.8 fJ to 105.3/142.2 fJ, against 62.2/121.9 fJ for
       the schematic (IDSEL Characterisation, section 4).
     - ``make extract`` fails when a pair of ``clock_pairs`` couples more than 1.0 fF in the
       extracted netlist. ``tests/test_views.py`` passes 0.99 fF, fails 1.01 fF (also as two
       capacitors named in both orders) and a netlist without either net, and holds the
       committed extraction to the limit.
   * - X3
     - The vertical strip of ``idsel_dff_1``'s Q lay between the Metal2 tracks at 13.92 and
       14.40 µm, and a router landed Via1 half a track off on 16 of 30 instances. The Y strip of
       ``idsel_inv_1`` lay off its track at 0.96 µm in the same way.
     - minor
     - The Q drains of ``idsel_dff_1`` stand on the track at 13.92 µm, joined by a strip of
       0.29 µm centred on it. The Y strip of ``idsel_inv_1`` is centred on 0.96 µm and overlaps
       the drain pads, and A's contact moved onto the track at 0.48 µm (the IDSEL Row Template,
       section 9).
     - ``tests/test_pins.py`` reads every built LEF through OpenROAD and finds, for each signal
       pin, the Metal2 tracks on which a Via1 cut with V1.c on every side and V1.c1 on one pair
       of sides lies inside the pin's Metal1. A pin whose only landing is 0.005 µm too narrow or
       too short fails.
   * - Y3
     - Two landings on distinct tracks cannot be had on every pin of a three-site cell. In
       ``idsel_inv_1`` the tracks are at 0.48 and 0.96 µm, and a second landing for A would
       reach Y's strip.
     - minor
     - The pin rule of the architecture, section 2.1, asks one landing below four sites and two
       from four sites up, and the test holds each cell to the rule of its width.
     - ``tests/test_pins.py``, a four-site case with one landing fails and a three-site cell
       with one landing per pin passes.
   * - X4
     - Four defects in the measurement code changed delivered figures and passed every test
       and ``signoff run``. The load's C·V² was charged to the wrong edge, the pulse width was
       taken over the easier stored value, ``shift`` over the greater edge, and a ten times
       looser search passed tests that read the tolerance from the code. The Liberty writer had
       no test of where each value lands.
     - serious
     - Each figure that ``signoff run`` does not simulate again on its own is compared with a
       second simulation or tested with unequal values in both orders, and the tests state
       their limits as numbers. The pulse-width and shift picks are named functions.
     - ``tests/test_energy.py`` compares rise and fall energy of the inverter (1.5 ns, 15 fF),
       and of the flip-flop's CLK to Q and quiet clock (0.3 ns, 15 fF), each on its own, with
       a deck of its own that measures the load's energy through a sense source, within 1 %.
       ``tests/test_sequential.py`` and ``tests/test_shift.py`` give the picks unequal values
       in both orders. ``tests/test_search.py`` states 0.25 ps and requires a failing run within
       it below each answer. ``tests/test_liberty_writer.py`` writes distinct values for every
       table and attribute and reads each back through OpenSTA or liberty-parser.
   * - B1
     - ``make shift`` and ``make study-timestep`` exited 0 when the run failed, because the pipe
       into ``tee`` hid the status.
     - minor
     - The Makefile runs every recipe in bash with ``pipefail``.
     - ``tests/test_makefile.py`` runs both targets with a failing command.
   * - B2
     - The Verilog filler wrote negative delays into a specify block, and the Liberty writer and
       ``make views`` took NaN and negative delays, transitions and capacitances.
     - serious
     - The writer refuses a value that is not finite anywhere, and a negative delay,
       transition, pulse width or capacitance. Setup, hold and energy may be negative. The
       filler refuses a negative path delay. ``make views`` installs a Liberty file only if it is
       what the writer makes from the characterised figures.
     - ``tests/test_characterise.py``, ``tests/test_sequential.py``, ``tests/test_verilog.py``
       and ``tests/test_views.py``, each value kind refused and a negative setup, hold and
       energy kept.
   * - B3
     - ``--workers 0`` ran with ``os.cpu_count()`` workers and ignored the CPU affinity, and
       ``--workers -1`` ended in a traceback.
     - minor
     - Both are refused in one line. The default is the number of CPUs the process may use.
     - ``tests/test_characterise.py`` and ``tests/test_timestep.py``.
   * - B4
     - Two ``make lib`` in one tree raced on ``build/run/characterise``, and one ended in a
       ``FileNotFoundError`` traceback.
     - minor
     - A run holds a lock on the folder of its cell and corner, and a second run of the same
       cell and corner is refused in one line.
     - ``tests/test_characterise.py`` with the lock held.
   * - B5
     - An output at a static offset, as a 10 MΩ leak holds it, took five retry rounds and 314
       CPU s to fail.
     - minor
     - A point run again whose offset from its rail shrank by less than 10 % fails at that
       round, in the combinational grid and in the flip-flop's clock grid alike.
     - ``tests/test_characterise.py`` and ``tests/test_sequential.py``, a static offset and one
       that shrinks by 9 % fail at the first retry, and one that shrinks by 11 % is run again.
   * - B6
     - The manifest did not check that ``next_state`` names a data input pin.
     - minor
     - The function is parsed and each pin it names must be an input other than the clock.
     - ``tests/test_sequential.py``, next states of the output, of the clock, of pins the cell
       lacks and a garbled one.
   * - B7
     - ``make extract``'s check did not compare the port order of an extracted netlist.
     - minor
     - The check takes the manifest's ports in order, as the characteriser does.
     - ``tests/test_views.py``.
   * - B8
     - A missing kit was reported against ``idsel_inv_1`` whatever cell was asked for, because
       the manifest reads the minimum gate length of each device from the kit.
     - minor
     - The kit's own error reaches the command unchanged and names no cell.
     - ``tests/test_kit.py`` runs four commands with ``PDK_ROOT`` at a folder without the kit.
   * - B9
     - The README had no set-up for a fresh machine.
     - minor
     - The README names the system packages that ``.ci/run`` installs and the commands ``make``
       and ``make check``.
     - ``tests/test_readme.py`` compares the packages with those of ``.ci/run``.

6. Findings in Step 4
=====================

The following table gives the runs that the Design Review of the Architecture asks of step 4
(S4, U1 to U3, R2, R6 and R7) and the findings of step 4 itself (F1 to F9). The schematic runs
are those of ``make probe-selff`` (``python -m idsel.characterise.selprobe``), which ran before
the layout of ``idsel_selff2_1`` existed, outside CI. Its figures are at tt, 3.30 V and 27 °C
unless the row names another corner, with every input of the study driven by ``idsel_inv_1``
from a 0.1 ns ramp and Q loading four ``idsel_inv_1`` inputs (the architecture, section 7).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - S4
     - The first plan's SEL flip-flop lost to the mux2 plus D flip-flop pair on the select path.
     - blocker
     - The steered clocks of the architecture, section 3.3. On the schematics the paper's delay
       (setup plus clock-to-Q) of the SEL flip-flop's worse path, S rising and storing 1, was
       575.0 ps against 751.4 ps for ``idsel_mux2_1`` driving ``idsel_dff_1``, a gain of
       23.5 %. The data path gained 26.6 % (500.8 ps on D1 rising against 682.4 ps on A1
       rising), and from the driving inverter's input the worse path gained 17.7 % (675.3
       against 820.4 ps). After extraction the worse path, S falling and storing 0, was 721.2 ps
       against 804.5 ps for the extracted pair, a gain of 10.4 %, and 3.7 % from the driving
       inverter's input (839.6 against 872.2 ps). The data path gained 16.9 % (587.9 against
       707.3 ps). The SEL flip-flop's wiring, in a cell of 80 sites, costs its S setup about
       100 ps over the schematic. With S changing while CLK was low, all 16
       cases of stored value, D0, D1 and S edge stored the selected input at every corner, and
       Q moved at most 0.0005 VDD.
     - ``make probe-selff`` on the schematics, and ``python -m idsel.characterise.selprobe
       --part delay --netlists build/extracted`` on the extraction, both outside CI. The study
       of step 6 compares the two designs at three temperatures (pending ``plan:study:selff``).
   * - U1
     - A driving cell's resistance in the data path moved S setup away from an ideal ramp's.
     - serious
     - D0 and D1 drive their own inverters. S setup with D0 and D1 driven by ``idsel_inv_1``
       and by straight ramps differed by 0.29 ps at most over the four cases of S edge and
       stored value (clock slew 0.02 ns, S slew 0.1 ns, Q at 15 fF), against the 2 ps allowed.
     - ``make probe-selff``, part ``driver``, outside CI. ``tests/test_selprobe.py`` holds the
       2 ps limit, 2.01 ps failing and 1.99 ps passing.
   * - U2
     - A ``race`` bench tested on a copy whose slave opens early could not fail.
     - serious
     - The planted copy ``tests/cases/selff_late_gates.patch`` adds input gates whose gate
       signals are G0, G0B, G1 and G1B delayed by about 1 ns, so the master stays open 1 ns
       after CLK rises. On the schematics the bench reported 1.02 to 1.04 VDD on D0 and D1 of
       that copy at every corner, and at most 0.0033 VDD on the cells.
     - ``tests/test_race.py`` runs the bench at fast with the 3.0 ns clock copies on the
       patched and the unpatched schematic. The ``race`` rows of ``signoff run`` judge the
       extracted cells at every corner.
   * - U3
     - The overlap of the two input gates when S moves was counted on one edge only.
     - minor
     - Both edges are stated. Counting either device of each gate, both gates conducted 103.7 ps
       when S fell and 98.8 ps when S rose at tt and 27 °C (0.1 ns S edge), 86 to 134 ps over
       −40 to 125 °C and up to 142.7 ps at slow, longer than the 50 to 86 ps of the probe without
       input inverters that the architecture quotes. The charge moved between the D0 and D1
       inverters was at most 1.7 fC for a 0.1 ns S edge and 2.6 fC for a 5 ns one. It flows
       through the cell's supplies and stands in the internal power of pin S.
     - ``make probe-selff``, part ``overlap``, outside CI. The energy of each pin, S included,
       against fresh ngspice runs in ``signoff run`` arcs.
   * - R2
     - Characterisation must fit in the 60 minutes of CI with the SEL flip-flop.
     - blocker
     - The SEL flip-flop is characterised along four data paths (IDSEL Characterisation,
       section 4), which costs about seven times the D flip-flop. A second path of a like pin
       starts from the first one's answers, a path that gives no clock tables runs only the
       rows it needs, and ``make check`` runs two characterisations at once. The IDSEL Run
       Budget, section 3.5, gives the cost per corner, and section 5 the whole CI on two
       cores, which is over the limit.
     - ``make check`` prints the time of each step (pending ``plan:time:ci``).
   * - R6, R7
     - The planted fault must need no build and be caught within a minute.
     - serious
     - ``tests/faults/selff_swapped_inputs.patch`` exchanges D0 and D1 in
       ``cells/idsel_selff2_1.v`` only, and its ``[[fault]]`` entry has ``fails = "logic"``.
       ``signoff run --only faults`` on the work tree reported the entry caught by
       ``logic:idsel_selff2_1/typ/verilog/Q`` in 104 s of wall time, over the minute asked. The
       check runs that item on a clean copy and on the patched one, and the whole ``signoff
       run`` gave it 66 s.
     - the faults check of ``signoff run`` (pending ``plan:time:faults``). The gate-level half
       comes with the routed block (pending ``plan:fault:gatesim``).
   * - F1
     - The SEL flip-flop's D0 and D1 hold at a 3.0 ns clock slew exceeded the D flip-flop's D
       hold by 48.8 ps at fast and 70.4 ps at fast_hot on the schematics, against the 41 ps
       that the architecture, section 3.3, quotes from the probe without input inverters.
     - minor
     - No change. The hold is characterised, and a flip-flop driving the SEL flip-flop keeps
       229.2 ps of clock-to-Q over it at the worst corner and clock slew, against 50 ps
       (``idsel_dff_1`` driving it; 270.1 ps from ``idsel_selff2_1``), and the receiving Q of the
       ``race`` pairs moved at most 0.0017 VDD.
     - the ``shift_selff`` and ``shift_dff_selff`` rows and the ``race`` rows of ``signoff
       run`` at every corner.
   * - F2
     - The SEL flip-flop's rising clock-to-Q was 7.2 % over the D flip-flop's on the
       schematics, against the 7 % that the architecture quotes.
     - minor
     - No change. The clock inverters carry the steering gates, and the gain on both paths
       stands.
     - ``make probe-selff``, outside CI.
   * - F3
     - The mux's select path was 12 % slower after extraction than on the schematic, because
       SB and SS carry 3.2 and 2.2 fF of wiring.
     - minor
     - SS's inverter is 0.40/1.00 µm, which took 8.5 ps off the worst S arc after extraction,
       and SB joins its halves on a GatPoly jumper. The mux's worst arc at typ, 0.12 ns and
       15 fF is S to X falling, 378 ps.
     - the mux's tables in ``signoff run`` arcs.
   * - F4
     - ``idsel_selff2_1`` is 80 sites, 38.40 µm wide, more than the 36 µm between taps of the
       tap policy (architecture, section 2.2), so no row of a routed block can hold it
       between two taps. It is also 67 % larger than the mux and D flip-flop pair (193.5 µm²
       against 116.1 µm²).
     - serious
     - Not fixed in this step. Only Metal1 and GatPoly wire the cell, and its 19 chains need
       the gap's tracks one region at a time. The cell passes drc, abutment, lvs and the
       coupling limit. A layout within 70 sites comes before the routed block of step 5.
     - the ``routed`` check of step 5 (pending ``plan:layout:idsel_selff2_1`` and
       ``idsel:routed``).
   * - F5
     - The characteriser took only a D flip-flop whose next state is one pin.
     - serious
     - A flip-flop's data paths come from its ``next_state``, each with its side state and
       ``when``, and a select pin takes the worse of storing either level.
     - ``tests/test_sequential.py`` and ``tests/test_search.py``.
   * - F6
     - OpenSTA prints a ``Condition:`` line for an arc with a ``when``, which the Verilog filler
       could not read, so the mux's model could not be filled.
     - minor
     - The filler reads the line and takes the slower arc of each output edge.
     - ``tests/test_verilog.py`` fills the mux from a Liberty of two S arcs.
   * - F7
     - ``signoff run`` arcs found the rise plus fall energy of the SEL flip-flop's D0 at typ,
       slow, slow_cold and fast, of D1 at typ and slow_cold, and of S at slow_cold, above the
       range of its fresh runs by more than 1.35. At typ D0 gives 298 fJ at a 0.02 ns slew,
       against 35.1 to 180.9 fJ in the fresh runs. The D flip-flop's D passes the same check.
     - serious
     - Not found in this step. The characteriser takes a data pin's energy from the data windows
       of the clock-to-Q transient, which follow a clock edge by the ramp and 1 ns. A run of that
       transient with 5 ns in place of 1 ns after each quiet edge drew the same energy from VDD
       on D0's edges at typ, 0.02 ns and 1 fF, 163.3 fJ falling with either, and 135.3 and
       134.7 fJ rising, so no tail of the clock edge lies in the data window. The state or the measure of the fresh
       runs is still to be compared. The items stand in ``signoff/pending``.
     - ``signoff run`` arcs (pending ``idsel:arcs:idsel_selff2_1/*/energy/D0``, ``D1`` and
       ``S``).
   * - F8
     - With S high the SEL flip-flop needs a longer low clock pulse than the table's
       ``min_pulse_width`` at typ, fast and slow_cold. The characteriser takes the pulse widths
       on the first data path, with S low.
     - minor
     - Not fixed in this step. The pulse widths are to be the longer over the paths of each
       select level.
     - ``signoff run`` arcs (pending ``idsel:arcs:idsel_selff2_1/*/pulse/*``).
   * - F9
     - At a 10 ps step, transitions at 1 fF stood 2.0 to 2.3 ps long at fast.
     - serious
     - A point whose output edge lasts under ten steps runs again at a tenth of it.
     - the ``edges`` rows at fast, ``tests/test_step.py``.
