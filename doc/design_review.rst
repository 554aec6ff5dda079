=============================================
OCTD comparator design review
=============================================

1. Findings
===========

The findings below come from the design review of the comparator plan, which
covered ordinary operation, limits and mode changes, and the budgets. Each
finding is listed with the case that fails, its severity, the fix now in the
design, and the test or run that covers it. A finding whose covering test is
not built yet names the step of the order of work that builds it, and its
parts stay on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The range taken as one line's shift from x = 0 to 7 cancels the
       sample's own offset and reads about 8.9 mV where 3.1 mV is correctable.
     - high
     - The range of a line is the input at which the decision flips with that
       line at x = 7 and the other at all ones; range_mv is the smaller line.
     - Step 4 (trim bench): a schematic trim test with +3 mV and -3 mV
       injected, in which each line's range moves by the offset in opposite
       directions.
   * - R2
     - An offset sigma of 1.2 mV leaves no step that meets both eq. 8 at tt
       and the 2 mV row at ff.
     - high
     - Offset sigma budgets per corner, starving devices near ten times the
       starting area and wider switches, sized by the model with the step's
       own spread as eq. 7's statistical term.
     - Step 2, built: the offset sizing study (``doc/sizing.rst``, 40
       samples of the extracted line pair at each corner for thirteen size
       sets) and ``tests/test_compare.py``, which holds the model's line
       delay, gain and step to the extracted pair at tt within 25 %
       (``doc/model_vs_ngspice.csv`` at every corner). No set meets every
       budget. The chosen one is 0.43 mV under the range budget at ss
       (``misses:sizing_range_budget_ss``).
   * - R3
     - The hold latch powers up metastable and resolves in about 40 ns, so a
       single-edge bench can see no decision edge on a sound design.
     - medium
     - Every transient makes a conversion of the opposite sign first and reads
       the decision as a level after both line outputs cross VDD/2.
     - Step 3: the decision bench at every corner for both signs, and a bench
       test with a window cut short, which must fail.
   * - R4
     - The residual read from the line outputs misses the detector's own
       offset and fails about one sample in six on a sound design.
     - high
     - residual_steps is the phase detector trip point at the final words
       divided by the next step.
     - Step 4: the delay-method against detector-bisection comparison and a
       trim test with an offset a quarter step either side of a boundary.
   * - R5
     - A fixed 0.5 V common mode raised the ff step to 2.16 mV at 0.95 V.
     - high
     - The input common mode is VDD/2 in every bench and in calibration.
     - Step 5: the corner-crossing study at low supply.
   * - R6
     - A guard ring drawn as a cell of its own fails LVS, because its
       schematic holds no device.
     - medium
     - ptap_ring and nwell_ring are generator functions that every cell
       calls, signed off inside those cells.
     - Step 1, built: the guard ring check and its tests
       (``tests/test_guard_ring.py``), and the missing_guard_ring fault,
       which the check catches in ``signoff run``.
   * - R7
     - A transient window sized for the clean line ends before the crossing
       of the doubled-varactor line at ss, so the fault voids the run.
     - medium
     - Windows are sized from the slowest corner with the fault applied.
     - Step 3: the varactor_width_doubled fault, caught by the step row.
   * - R8
     - Eq. 7 as the paper writes it has no solution at a reachable offset.
     - high
     - The model reports eq. 7's margin as written and sizes by the step's
       own spread at ff and eq. 8 at every corner, writing no size where none
       meets both.
     - Step 2, built: ``ligand_timing/model/delay.py`` reports eq. 7's
       margin as written and sizes by the step's spread and eq. 8, and
       ``tests/test_model.py`` evaluates both forms and the budget edges.
       Step 4: the check of a written size against the step and trim
       benches.
   * - R9
     - The 0.42 by 1.5 um switches set an offset floor near 1.1 mV that
       larger starving devices can't pass.
     - high
     - The switches grow in width, and the ff power budget carries their
       leakage.
     - Step 2, built: the recorded offset sizing study, in which the sets
       with 2 um switches reach an offset sigma of 0.7 to 1.2 mV at 44 nW of
       ff leakage. Step 3: the power row at ff.
   * - R10
     - The step window was set at tt, moves by 20 to 25 % with extraction,
       and W = 0.55 um aborts the kit's pfet_01v8_lvt model at ff.
     - high
     - Budgets hold on extracted figures at their binding corners, the model
       takes CL1 and CL2 from the extracted line, and every drawn size runs
       an operating point at every corner.
     - Steps 1 and 2, built: ``tests/test_device_sizes.py`` runs every size
       of the drawn cells at tt, ss and ff and holds the W = 0.55 um abort as
       a caught case, the characterisation adds the extracted wiring of
       ``delay_line`` to CL1 and CL2, and ``tests/test_compare.py`` holds the
       model to the extracted line pair.

2. Cases of the second review
=============================

Two further cases were found by reading the plan and the specification. Both
hold for the plan, and both concern parts that are not built yet, so each is
listed on ``signoff/pending`` as a ``misses:`` row until its covering test
passes. The rule that each adds to its part is stated below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Rule for the part
     - Covered by
   * - C1
     - With VCDL+ at x = 7 and inp below inn, line output a wins and out is
       low. On the falling clock edge the lighter line resets first, so the
       arbiter passes through the opposite decision. If that window outlasts
       the detector's response, the hold latch flips and out is wrong until
       the next conversion. Benches that read out before the falling edge
       never see it.
     - phase_detector has a clk port, and the arbiter can load the hold
       latch only while clk is high.
     - The trim bench checks that out is unchanged just before the next
       rising edge, for both signs (``misses:falling_edge_overwrite``).
   * - C2
     - range_mv taken as the line delay difference over the gain leaves out
       the phase detector's own offset. At ff a detector skew sigma of
       0.5 ns adds about 0.53 mV to a line offset sigma of 0.85 mV, so a
       range read as 6.2 mV is 5.8 mV in truth, and the tt comparison
       without mismatch can't show it.
     - Each sample's detector offset (detector trip point less line-output
       trip point at the final words, applied with the gain at x = 7) is
       included in the range of both lines.
     - The trim bench's range, with the detector offset per sample
       (``misses:range_detector_offset``).
