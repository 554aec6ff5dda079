=============================================
OCTD comparator design review
=============================================

1. Findings
===========

The findings below come from the design review of the comparator plan, which
covered ordinary operation, limits and mode changes, and the budgets. Each
finding is listed with the case that fails, its severity, the fix now in the
design, and the test or run that covers it. A finding whose covering test is
not built yet names the step of the order of work that builds it (ligand-timing
architecture, section 11), and its parts stay on ``signoff/pending`` until
then. Figures in a failing case come from the reviews and are not recorded in
the project, unless the row names the run that gave them.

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
       sample's own offset, so it reads far more than can be corrected. The
       review's run that showed the gap is not recorded, so no figure is
       given.
     - high
     - The range of a line is the input at which the decision flips with that
       line at x = 7 and the other at all ones; range_mv is the smaller line.
     - The trim bench's range rows in ``signoff run`` (``doc/comparator.rst``,
       section 8), and ``tests/test_trim_cases.py``, which injects +3 mV and
       -3 mV on the extracted block at tt and holds each line's range moving
       by the offset in opposite directions.
   * - R2
     - An offset sigma of 1.2 mV leaves no step that meets both eq. 8 at tt
       and the 2 mV row at ff.
     - high
     - Offset sigma budgets per corner, starving devices near ten times the
       starting area and wider switches, sized by the model with the step's
       own spread as eq. 7's statistical term.
     - The offset sizing study (``doc/sizing.rst``, 40 samples at each
       corner, on the extracted line pair for the nine sets of section 8)
       and ``tests/test_compare.py``, which holds the model's line delay,
       gain and step to the extracted pair at tt within 10 %
       (``doc/model_vs_ngspice.csv`` at every corner). No set meets every
       budget. The drawn set's (tuned38) worst ff step on the pair is 1.82 mV
       against the plan's 1.8 mV (``misses:sizing_power_step_budgets``).
   * - R3
     - The hold latch powers up metastable and resolves in about 40 ns, so a
       single-edge bench can see no decision edge on a sound design.
     - medium
     - Every transient makes a conversion of the opposite sign first and reads
       the decision as a level after both line outputs cross VDD/2.
     - The decision bench (``benches/decision.sp``) at tt, ss and ff in
       ``signoff run``, timing both signs after a conversion of the other
       sign. With its transient cut short of the ss line, ``signoff sim``
       voided the run on the missing crossing (``doc/comparator.rst``,
       section 7).
   * - R4
     - The residual read from the line outputs misses the detector's own
       offset and fails about one sample in six on a sound design.
     - high
     - residual_steps is the phase detector trip point at the final words
       divided by the next step.
     - The residual row of the trim bench in ``signoff run``, which reads
       the detector trip point by bisection at every sample, and
       ``tests/test_trim_cases.py``: the delay method against a bisection of
       the detector's decision, and an offset a quarter step either side of
       the boundary between x = 2 and 3.
   * - R5
     - A fixed 0.5 V common mode raised the ff step at 0.95 V over the 2 mV
       row. The review's run is not recorded, so the step it gave is not
       quoted.
     - high
     - The input common mode is VDD/2 in every bench and in calibration.
     - Step 6: the corner-crossing study at low supply.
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
     - The varactor_width_doubled fault, caught by the step row at every
       corner. The step bench sizes its clock from its own line, and the
       52 kHz benches have a 9.6 us high phase, eight times the ss line with
       the fault (1.17 us).
   * - R8
     - Eq. 7 as the paper writes it has no solution at a reachable offset.
     - high
     - The model reports eq. 7's margin as written and sizes by the step's
       own spread at ff and eq. 8 at every corner, writing no size where none
       meets both.
     - Step 2, built: ``ligand_timing/model/delay.py`` reports eq. 7's
       margin as written and sizes by the step's spread and eq. 8, and
       ``tests/test_model.py`` evaluates both forms and the budget edges.
       The model's width (3.590 um) is compared with the drawn 3.8 um and
       with the step and trim benches in ``doc/comparator.rst``, section 8.
   * - R9
     - The 0.42 by 1.5 um switches set an offset floor near 1.1 mV that
       larger starving devices can't pass.
     - high
     - The switches grow in width, and the ff power budget carries their
       leakage.
     - Step 2, built: the recorded offset sizing study, in which the second
       round's sets with 2 by 1 um switches reach an offset sigma of 0.57 to
       1.16 mV at 44.2 nW of ff leakage (``doc/sizing_results.csv``). Step 4:
       the power row at ff.
   * - R10
     - The step window was set at tt and moves with extraction, and
       W = 0.55 um aborts the kit's pfet_01v8_lvt model at ff. The size of
       the move is not recorded in the project, so it is not quoted.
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
hold for the plan. C1 is covered by the decision bench, the trim bench and a
cell test, and C2 by the trim bench. The rule that each adds to its part is
stated below.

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
     - The decision bench reads out just before the next rising edge for both
       signs and for this case, where any change fails the row. On the drawn
       block both lines reset within 0.74 to 1.43 ns of each other and the
       arbiter's qb dips only to 0.97 V, so the planted fault
       hold_latch_unclocked (clock gates on qn alone) is not seen by the
       bench. ``tests/test_phase_detector.py`` resets the detector's inputs
       30 ns apart and catches it, and that test is the fault's check. The
       trim bench reads every decision before the falling edge and before the
       next rising edge, and a changed decision voids the sample.
   * - C2
     - range_mv taken as the line delay difference over the gain leaves out
       the phase detector's own offset. At ff a detector skew sigma of
       0.5 ns adds about 0.53 mV to a line offset sigma of 0.85 mV, so a
       range read as 6.2 mV is 5.8 mV in truth, and the tt comparison
       without mismatch can't show it.
     - Each sample's detector offset (detector trip point less line-output
       trip point at the final words, applied with the gain at x = 7) is
       included in the range of both lines.
     - The range, range_plus and range_minus rows of the trim bench in
       ``signoff run``, where each sample's detector offset enters both
       ranges (``doc/comparator.rst``, section 8).

3. Findings of the review of steps 3 to 5
=========================================

The plan for steps 3 to 5 (abutting rows under an area budget, a clocked hold
latch, a range that includes the detector offset, the trim bench and its run
cost) was reviewed after steps 1 and 2 were built. Its five findings are
listed in the following table, in the form of section 1, with the fixes of the
ligand-timing architecture, sections 5.1, 6 and 6.1. N1, N2, N3 and N5 are
covered, and N4 in part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - range_mv, the smaller range of the two lines, is seven steps less the
       magnitude of the sample's offset. For a normal offset that magnitude
       has a mean of 0.80 sigma and a spread of 0.60 sigma, so the smaller
       range less three spreads is seven steps less 2.61 sigma, while each
       line alone is seven steps less 3 sigma. A set can pass the range row
       on range_mv while one direction misses 6 mV.
     - high
     - The trim bench prints range_plus_mv and range_minus_mv, and the locked
       limits hold each at 6 mV or more with the 3sigma statistic, over 40
       samples at every corner. The row on range_mv stays.
     - The range_plus and range_minus rows of the trim bench in
       ``signoff run``, and ``tests/test_trim_post.py``, whose hand-made
       sample set passes on range_mv while one direction misses.
   * - N2
     - A decision or trim transient that holds a conversion of the opposite
       sign and a read-out before the next rising edge spans two 52 kHz
       periods, about 38 us. At the benches' time steps such a transient
       costs many times the 30 s budget of a trim run (ligand-timing
       architecture, section 6.1), and the 120 trim runs of a sign-off would
       not end within the time of CI.
     - high
     - Only the power and decision benches clock at 52 kHz. The step and trim
       benches size their clock phases per corner from the line with the
       varactor fault applied, and take their conversions as a staircase of
       words and inputs in one transient. One ff trim sample is compared
       once with a 52 kHz run, outside CI.
     - The step bench runs per-corner clock phases and the 52 kHz benches
       coarser steps held against a tenth of them, with every bench run
       under 21 s of CPU (``doc/comparator.rst``, section 7). One trim
       sample takes 17.6 to 24.1 s of CPU at the three corners, two ff
       samples clocked at 52 kHz moved no trim figure by more than 0.02 %,
       and the whole ``signoff run`` times are given with them
       (``doc/comparator.rst``, sections 8.1 and 8.2).
   * - N3
     - The chosen sizes spend the power budgets. The ff leakage of the tuned
       set is 44.2 nW (``doc/sizing_results.csv``), but the charge of the
       switch gates, the varactors and the wiring at 52 kHz is not simulated
       in the project yet. The review found the pair near the 150 nW row at ff
       before the phase detector is added, from a run that is not recorded
       here.
     - high
     - The sizing round on the pair trades offset, step ratio and power
       together and records tt and ff power at 52 kHz for every set. Offset
       is bought with starving area, whose gates are static, and power is
       saved on the switched nodes (short nfet switches, a varactor scaled
       with its node, shorter wiring).
     - The power figures of the sizing round on the pair (``doc/sizing.rst``,
       section 8), and the power row at every corner on the block of the
       drawn set tuned38: 83.2, 73.0 and 142.8 nW at tt, ss and ff. The row
       is met and the plan's budgets of 28 and 100 nW are missed
       (``misses:sizing_power_step_budgets``).
   * - N4
     - The window needs less ss offset at the same step ratio
       (``doc/sizing.rst``, section 5), so more starving area and perhaps more
       switch area. At the gate density of the present layout the pair that
       holds those devices would exceed its 3400 um2 target and could take
       the block past the 6000 um2 row (ligand-timing architecture,
       section 5.1).
     - medium
     - The density of one abutted stage row is measured first, and the
       starving and switch areas that open the window are computed from the
       study's own samples before the sizes are drawn. The pair's 3400 um2 is
       a target. It may take up to 4400 um2 while the block stays under
       5000 um2, and the trade is recorded.
     - Step 3, in part: line_pair.area_um2 of 2943 um2 in signoff's report
       and a density of 20.5 % for one abutted stage (``doc/sizing.rst``,
       section 7), the areas that open the window computed from the round's
       own samples (section 8.1), and the area row in ``signoff run``
       (octd_comparator 3747 um2).
   * - N5
     - trim.step_mv taken as the next step of the slower line reads bit 0 in
       nearly every ff sample, because calibration leaves x at 0 in most of
       them. A sample whose bit 5 step is over 2 mV then passes the
       step_mismatch row.
     - medium
     - trim.step_mv is the largest of the sample's 14 steps, from a staircase
       of words in one transient with the gain at x = 0 and x = 7. The next
       step stays a figure of its own for the residual.
     - The step_mismatch row of the trim bench in ``signoff run``, and
       ``tests/test_trim_post.py``, in which the largest step is at bit 5 of
       the faster line.

4. Findings of the review of the crossing plan
==============================================

The extracted block was run at the kit's skewed corners and temperature ends
after it was signed off at tt, ss and ff (ligand-timing architecture, section
5.2), and the plan for the crossing study and the sizing round after it was
reviewed. Its five findings are listed in the following table, in the form of
section 1. X3 is covered by the crossing study of step 6. X2, X4 and X5 are
covered in part by that study, and their remaining parts and the whole of X1
are pending until the sizing round of step 7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A corner kept for one row also runs every row that names no corners.
       If every kept crossing ran the 40-sample trim rows at three supplies,
       nine corners would add about 65 minutes on 2 cores to a run of about
       22, well past the hour of CI. The locked trim rows name their corners,
       so an added corner alone runs only the power, decision and step
       benches (about 45 core-seconds), but a trim row of the project's own
       at a skewed corner costs about 800 core-seconds.
     - medium
     - One corner is kept for each failing mechanism, at the supply and
       temperature where it is worst, and at most three trim rows of the
       project's own are placed at skewed corners. The whole run on 2 cores
       is timed whenever a corner is added.
     - Pending. Will be covered by the corners kept in the sign-off
       configuration and the timed 2-core run of the sizing round for the
       crossings (step 7).
   * - X2
     - In this kit fs is the corner of the fast pfet and the slow nfet. An
       off pfet_01v8_lvt of 2 by 1 um leaks 6.5 nA at fs and 70 C against
       2.6 nA at ff, and the nfets leak far less. The 170 nW that the block
       gains between fs at 0 C and at 70 C is therefore pfet leakage (M1p in
       reset, M2p after a conversion), which the narrower or stacked nfet
       switch of the plan would not reduce.
     - high
     - The off pfets are named as the source. Every device current at fs
       and 70 C is printed in both static states, and longer, narrower or
       stacked pfets are compared for leakage, offset, the sf step and the ss
       line delay.
     - In part. The leakage breakdown of the crossing study
       (``doc/crossings.rst``, section 6) covers the device currents. The power rows at
       the fs corner kept in sign-off are pending (step 7).
   * - X3
     - The varactor's delay change as a share of the line is CSIp's share of
       the line times the varactor's share of CSIp. The starving pfet is
       strongly on at fs and in weak inversion at sf, so CSIp's share alone
       can give the measured 2.9 % against 1.0 %. The cause that the plan
       tested, the part of the swing over which the varactor stays inverted,
       predicts the opposite order, because the fs varactor stays inverted
       over more of the swing. The plan's test could not tell the two apart.
     - medium
     - Every stage delay is split into its CSIn and CSIp halves, and the
       varactor's delay change is reported as a share of the CSIp half,
       beside a C-V sweep of one varactor and the next stage's trip point.
     - The stage-split and C-V tables of the crossing study
       (``doc/crossings.rst``, sections 5.1 and 5.2). CSIp's share of the
       line carries the spread, and the varactor's share of the CSIp half
       moves by only 1.14.
   * - X4
     - A target of 1.6 for the step's spread (largest over smallest step
       across the crossings) puts the largest step and the range both exactly
       at the specification's limits. With the worst sample 0.1 mV above the
       nominal step and an ss offset sigma of 0.99 mV, those limits allow a
       spread of about 1.48, and the budgets of the plan allow 1.35.
       Temperature alone moved the step by 1.59 at fs and 1.43 at sf between
       0 C and 70 C, and the target left out the supply ends.
     - medium
     - The sizing round holds every row at every crossing, supply ends
       included, which needs a spread of about 1.48 or less. It aims at 1.35
       and treats the step's temperature dependence as a target of its own.
     - In part. The step-spread table of the crossing study
       (``doc/crossings.rst``, section 2) on tuned38, 6.27 over every
       crossing and 4.52 at 1.0 V. The same table on the sizes of
       step 7 is pending.
   * - X5
     - No power case was planned at ff and 1.05 V. The block draws 142.8 nW
       at ff and 70 C at 1.0 V, and at 1.05 V the switched part rises by
       10 % and the leakage by more, which passes the specification's
       150 nW. The paper's Table I sizing, taken whole, makes the pfet
       switches wider than the 12 um starving pfet, which multiplies the
       off-pfet width and the ff leakage by about six.
     - high
     - The power budget holds at ff and at fs, both at 70 C and 1.05 V,
       which leaves about 135 nW or less at ff, 70 C and 1.0 V. The drawn
       set already misses that case. The paper's ratio of switch to starving
       strength is used only within the off-pfet width that this budget
       allows.
     - In part. The ff and fs crossings at the supply ends in the crossing
       study (``doc/crossings.rst``, sections 2 and 6), where ff at 70 C and
       1.05 V draws 157.3 nW. The highest-power corner kept in
       sign-off is pending (step 7).

4.1 Order of work
-----------------

In the order of work after this review (ligand-timing architecture, section
11), the corner-crossing study is step 6 and a sizing round for the crossings
is step 7, ahead of the noise bench, the datasheet and the DLL. Steps 1 to 5
are built. The remaining steps and the findings that each covers are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Step
     - Work
     - Findings covered
   * - 6
     - Corner-crossing study, with every bench at the crossings, the
       mechanism of the step's spread and a ``crossings:`` row in
       ``signoff/pending`` for every case that misses a row
     - R5, X3, and in part X2, X4 and X5
   * - 7
     - Stage sized for the crossings, holding every row at the skewed
       corners and the supply ends, with each mended case kept as a corner
       in CI
     - X1, and the rest of X2, X4 and X5
   * - 8
     - Noise bench (stretch row) on the final sizes
     - None
   * - 9
     - Datasheet with the integration views (LEF abstract, pin table, plots)
     - None
   * - 10
     - DLL delay line, phase detector and lock bench (next release)
     - None

5. Findings after sign-off
==========================

Each case in the following table was found after the block was signed off at
tt, ss and ff, and is covered by the document or run that the row names.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Case
     - Covered by
   * - S1
     - Words calibrated at one temperature and supply and then held leave more
       than one step of residual once either moves.
     - Datasheet, section 5, which asks for the search to be run again
   * - S2
     - The range was judged from the step alone at the non-fs crossings. The
       trim bench misses it at tt_0c_0v95, tt_70c_0v95, ss_0c_0v95,
       ff_0c_0v95 and ff_0c_1v00.
     - Rows ``range_low_step`` and ``range_low_step_missed`` of
       ``signoff/crossings.toml`` (``make crossings-low-step``), datasheet
       section 3
