=====================
IDSEL Design Review
=====================

1. Findings
===========

The findings of the plan's review (R1 to R8), of its trial layout (P1 to P6) and of the second
review of the plan (S1) are given in the following table with the fix taken and the test or run
that covers each. Where a run is named, it is part of ``make check`` unless the table says
otherwise. Rows whose covering run comes with a later step stand in ``signoff/pending`` until
then.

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
     - ``signoff run`` drc of both fills between taps. The routed check comes with step 5
       (pending ``idsel:routed``).
   * - R2
     - Characterisation costed at 0.2 s a transient overruns the 60-minute CI.
     - blocker
     - Secant search of at most eight runs, a shared reference run, both edges from one
       transient, ``.ic`` for the stored state and a measured maximum step.
     - Seconds per transient and transients per corner in ``doc/budget.rst``, from steps 2
       and 3 (pending ``plan:characteriser``).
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
       band was moved to hold 1.78 µm in one finger (template, section 7).
     - The ``vm`` bench at three corners with step 2 (pending ``plan:bench:vm``).
   * - R5
     - The budget left out the second block variant, the cold corner, the benches at every
       corner and the cell DRC of ``signoff run``.
     - serious
     - All lines are in the budget. ``cold`` sets its own corner and ``selstudy`` runs at the
       typical corner only.
     - ``signoff run`` under two cores, with its per-check times, in ``doc/budget.rst``.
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
     - The characteriser run with 2 and with 8 workers, compared byte for byte, with step 2
       (pending ``plan:characteriser``).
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
     - The ``cold`` bench of the plan compares only the slowest arc, which is heavily loaded and
       faster when cold. A lightly loaded arc with a slow input can be slower when cold while
       the bench passes. This case holds for the extracted inverter at ss and 3.00 V with a
       3 ns slew and 1 fF: its rising output takes 140 ps at 125 °C and 240 ps at −40 °C,
       while the slowest arc (falling output, 3 ns, 250 fF) takes 0.82 times as long when cold.
     - serious
     - The ``cold`` bench of step 3 compares every delay and constraint arc at the extremes of
       its slew and load grid and reports the greatest cold value less the slow one, at most
       0 ps. The inverter's figures make it likely that ss, 3.00 V, −40 °C joins the corner
       table, as section 5.1 of the plan requires when an arc is slower there.
     - ``make probe-cold`` (outside CI) gave the figures. The bench comes with step 3
       (pending ``plan:bench:cold``).
