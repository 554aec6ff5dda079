=============================================
OCTD comparator block
=============================================

1. Design
=========

``octd_comparator`` holds the line pair and the binary phase detector inside
one p-tap ring. A rising clock edge enters both lines on the axis. The line
that its inputs starve less raises its output first, and the phase detector
holds which line won until the next conversion. With inp above inn, VCDL+ is
the slower line, outn rises first and out is asserted.

The ports of the block are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.0 V supply and ground
   * - clk
     - input
     - conversion clock; a rising edge starts a conversion, the low phase resets both lines
   * - inp, inn
     - input
     - differential input at VDD/2 common mode; inp starves VCDL+ from above and VCDL- from below
   * - ap0 to ap6
     - input
     - trim word of VCDL+; a bit at 0 clears one varactor and speeds the line by one step
   * - an0 to an6
     - input
     - trim word of VCDL-
   * - out, outb
     - output
     - held decision; out is high when inp is above inn

The line outputs are labelled outp and outn in the top cell, so that a bench
can probe them on the extracted netlist (``v(xdut.outp)``).

2. Phase detector
=================

The phase detector is built from two-input NAND gates and inverters. Its
nets are given in the following table, with a = outp and b = outn.

.. list-table::
   :header-rows: 1

   * - Stage
     - Upper row
     - Lower row
   * - Arbiter
     - q = NAND(a, qb)
     - qb = NAND(b, q)
   * - Inverter
     - qn = NOT q
     - qbn = NOT qb
   * - Clock gate
     - sn = NAND(qn, clk)
     - rn = NAND(qbn, clk)
   * - Hold latch
     - h = NAND(sn, hb)
     - hb = NAND(rn, h)
   * - Output
     - out = NOT h
     - outb = NOT hb

Both line outputs are low while clk is low, so q and qb are high and both
clock gates are off. The first line output to rise pulls its arbiter output
low, which holds the other arbiter output high. While clk is high the
inverted arbiter output sets the hold latch through its clock gate. On the
falling clock edge the clock gates close before the reset reaches the line
outputs. The winning line resets first and for a while the arbiter holds the
opposite decision, which the closed gates keep from the hold latch. The hold
latch has no reset and powers up at its metastable point, so every bench
makes a conversion of the opposite sign before the one it measures.

Every device has L = 1 um. Every pfet (W = 0.42 um) is off with VDD across it
in some state, and a shorter pfet leaks far more at ff and 70 C. The nfets
(W = 0.84 um) take the same length, so that the gates of the nMOS and pMOS
islands of a slice line up. ``tests/test_phase_detector.py`` runs the
schematic at tt with the winning line resetting 30 ns before the other and
holds out unchanged until just before the next rising edge, for both signs.

3. Layout
=========

The phase detector is drawn as two rows mirrored about the axis, one for each
line, by ``ligand_timing/cells/phase_detector.py``. A row holds, from the
left, the arbiter NAND, its inverter, the clock gate, the hold latch NAND and
the output inverter. Each gate is a slice with its nMOS island in a p-tap ring
above its pMOS island in an n-well ring. The gate pads of both islands face
the channel between the rings, where one met2 track carries the row's chain
from the input to the output. The cross-coupled nets of the arbiter and the
hold latch and the clock reach the band between the rows on met1. Each
cross-coupled pair changes level once in the band, so q and qb, and h and hb,
carry exactly the same metal (held by a test).

In ``octd_comparator`` the phase detector sits at the right end of the axis.
Both line outputs come down to its inputs over mirrored wires, the clock runs
along the axis from the left end, vdd comes across from the pair's right
end and vss from both outer rails. One p-tap ring encloses the block.

The areas of the new cells are given in the following table (``signoff run
signoff/octd_comparator.toml`` on the tuned38 sizes, report.json). The
varactor of tuned38 (3.8 um) is narrower than that of tuned (4.2 um) but
leaves the bank's outline unchanged, so every area is the same for both sets.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Budget (um2)
   * - phase_detector
     - 196.5
     - none
   * - octd_comparator
     - 3747.3
     - 4000 (plan), 6000 (specification)

4. Benches
==========

Three benches under ``benches/`` run on the extracted block in ``signoff
run``, at tt (37 C), ss (0 C) and ff (70 C), all at 1.0 V, and at three
crossing corners (section 9). Every bench holds
the input common mode at VDD/2, tells its corner from the temperature, and
voids its run with an ``Error`` line when a line output does not cross VDD/2
in a conversion. The benches are described in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Clock
     - Conversions
     - Figure
   * - power
     - 52 kHz
     - eight, the input alternating between +2 and -2 mV, words all ones
     - power_nw, energy from the supply and both word sources over the last four periods
   * - decision
     - 52 kHz
     - four in one transient: +2, -2 and +2 mV, then -2 mV with VCDL+ at x = 7
     - decision_us, clock edge at 50 % to out or outb at 50 %, the later of the two timed signs
   * - step
     - high phase twice the run's own line at all ones, low phase half of it and at least 100 ns
     - one at all ones to size the clock, then both words cleared together to x = 0 to 7, and x = 0 and 7 again at +2 mV
     - step_mv, the largest of the 14 steps of both lines

The first conversion of the decision bench only sets the hold latch, so
every timed conversion follows one of the other sign. Each decision is read
as a level after both line outputs have crossed, once 20 ns before the
falling edge and once 20 ns before the next rising edge. A wrong decision or
one that changed after the falling edge leaves decision_us unprinted, so the
row fails. The fourth conversion is the case in which the winning line, the
lighter one, resets first (design review, case C1).

The step bench computes the step of a line at x as Td(x) - Td(x+1) over its
own gain at x, taken as linear between x = 0 and 7, plus the other line's
gain at x = 0, which is the arithmetic of the line pair runner. Fed through
``PairRun.all_steps``, the same delays give the same step_mv to ten digits.
Because the bench sizes its clock from its own line, a run with the
varactors doubled (1.17 to 1.33 times slower) still completes every
conversion, and the planted fault varactor_width_doubled fails the step row
at every corner (2.11 to 3.01 mV in the fault run of ``signoff run`` on the
tuned38 sizes).

The step and trim benches use the line pair runner's largest time steps
(1 ns at tt, 4 ns at ss and 0.5 ns at ff), held to a 120th of the slower
line. The second bound acts only at the fast crossings at 0 C, where a 4 ns
step read the gain of a 91 ns line as noise, and leaves tt, ss and ff
unchanged (``doc/crossings.rst``, section 4.1). At 52 kHz a time point costs 3 to 4 ms and the
lines are quiet for all but about 1 us of each 19.2 us period, so the two
52 kHz benches take coarser steps. Power uses 40, 40 and 20 ns with
``.option xmu=0.49``, which damps the trapezoidal ringing of the supply
current that otherwise read the ss power 17 % low. Decision uses 40, 10 and
20 ns. Against a run at a tenth of each step, power moved by +0.02, -0.28 and
-0.06 % and decision_us by +1.28, -0.77 and -1.32 % at tt, ss and ff (runs
of the bench development on the extracted block, ``.param refine = 10``).
The decision figure is therefore held to 1.5 % and not to the 1 % of the
line pair runner.

5. Results
==========

The block draws the sizes of set tuned38 (``ligand_timing/sizing.json``).
Its figures are given in the following table (``signoff run
signoff/octd_comparator.toml``, spec/values.csv). The budgets are those of
the plan, which keep a margin to the specification's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
     - Budget
   * - power_nw
     - 83.2
     - 73.0
     - 142.8
     - 150 at most
     - 28 at tt, 100 at ff, both missed
   * - decision_us
     - 0.154
     - 0.832
     - 0.078
     - 5 at most
     - 3 at ss, met
   * - step_mv
     - 1.333
     - 1.475
     - 1.726
     - 2 at most
     - 1.8 at ff, met without mismatch
   * - area_um2
     - 3747.3
     -
     -
     - 6000 at most
     - 4000, met

Every row is met. The ff power leaves 5 % to its row and the ff step 14 %.
The power budgets of the plan are missed by the drawn sizes. The ff step
budget holds for the block without mismatch, but the worst of 40 mismatch
samples of the pair is 1.82 mV (``doc/sizing.rst``, section 8). Both stay
listed as ``misses:sizing_power_step_budgets``. With VCDL+ at x = 7 and inp
below inn (the fourth conversion of the decision bench) the decision took
0.138, 0.691 and 0.071 us.

6. Power against a hand calculation
===================================

Every stage node is charged from the supply once a cycle, the CSIn output on
the falling clock edge through M2p and the CSIp output in the conversion
through M0p and M1p, so the switching power is about the sum of C V^2 f over
those nodes. The upper bound below counts each gate at its full oxide
capacitance, which a MOS gate holds only in inversion. The oxide
capacitance is 8.32 fF/um2 for the nfet (toxe 4.148 nm in the kit's tt model)
and 8.16 fF/um2 for the pfet (4.23 nm). The wiring comes from the extracted
block, summed over every capacitor on the node.

The terms for one line are given in the following table.

.. list-table::
   :header-rows: 1

   * - Nodes
     - Load
     - C (fF)
   * - mid0 to mid8
     - M1p and M2n gates, 2 x 1 um each, nine stages
     - 296.6
   * - st0 to st7, outp
     - next M1n and M2p gates (eight stages), arbiter input (0.84 and 0.42 x 1 um)
     - 274.1
   * - st0 to st7, outp
     - nine varactors at 3.8 x 1 um, bits at 1
     - 279.1
   * - mid and st
     - extracted wiring, 4.8 fF a CSIn output and 4.7 to 5.2 fF a CSIp output
     - 88.3
   * - Total
     -
     - 938.1

Two lines give 1.88 pF, so C V^2 f at 1.0 V and 52 kHz is 97.6 nW. The
internal nodes of the phase detector, the drain junctions and the starving
devices' head and tail nodes are left out of the bound, and the extracted
wiring of the head and tail nodes alone is 37 fF a line. The bench's 83.2 nW
at tt, whose leakage is about 1 nW (the sizing round's leakage run of the
pair), is 0.85 of the bound. A bench that read half or twice its power would
land at 0.43 or 1.7 of it. At ff the bound plus the pair's 44 nW of leakage
is 142 nW, against 142.8 nW from the bench.

7. Cost
=======

The CPU time of each bench run is given in the following table, measured as
user plus system time (``/usr/bin/time``) of the decks that ``signoff run``
wrote for the tuned38 sizes, copied and rerun single-threaded (``set
num_threads=1`` with ``ngbehavior=hsa`` and ``ng_nomodcheck`` in
``.spiceinit``), three at a time on this machine (8 cores). The table gives
the one pass of five during which no other simulation ran. In the four other
passes, which shared the machine with other simulations for part of their
time, the same deck took 0.7 to 1.8 times as long, so a figure is good to no
better than about a factor of 1.5. Loading the models and the operating
point take under 1 s of each run (the tt power deck with its transient
removed).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - power
     - 14.9
     - 14.2
     - 20.9
   * - decision
     - 8.5
     - 18.0
     - 12.7
   * - step
     - 13.0
     - 17.2
     - 13.5

The whole ``signoff run signoff/octd_comparator.toml`` took 1 min 29 s of
wall time and 4 min 10 s of CPU on 8 cores, with DRC, LVS and extraction of
seven cells, the three benches at three corners and five planted faults.

With the decision bench's transient cut to end 0.5 us after the second
rising edge, before the ss line crosses, ``signoff sim`` voided the ss run
("Error: a line output did not cross VDD/2") and reported the decision row
as not measured.

8. Trim bench
=============

The trim bench (``benches/trim.sp`` with ``benches/trim_post.py``) runs once
for each mismatch sample, 40 samples at each of tt, ss and ff in ``signoff
run``. It calibrates the sample by the binary search of the plan: with both
inputs at VDD/2 and both words at all ones, conversion 0 decides which line
is slower, and three more conversions clear 4, 2 and 1 further bits of that
line, setting them again where the decision flips. The search runs in the
control script as separate short transients. Five more conversions then
bisect the phase detector's trip point at the calibrated words, and five
after them bisect it at the next word, where the slower line has one more
bit cleared (x = 6 where the calibration ended on x = 7). Each bisection
starts from the calibration conversion at its words and 0 mV, probes 2 mV
out (doubled until the decision changes), goes to the line-output trip point
interpolated from those two conversions and closes in on the detector's own
trip point. Last, one transient on the step bench's clock takes a staircase
of eleven conversions: both words cleared together to x = 1 to 7, then each
line at x = 7 with the other at all ones, at 0 and +1 mV. Every staircase
decision is read 10 ns before the falling edge and 10 ns before the next
rising edge, and a decision that changed voids the sample.

The figures of a sample are defined in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - step_mv
     - largest of the 14 steps of both lines; the gain of a line at x = 0 and 7 comes from the range conversions
   * - next_step_mv
     - staircase step of the next bit of the slower line at the calibrated x (6 to 7 at x = 7)
   * - next_step_detector_mv
     - shift of the detector trip point from the calibrated words to the next word
   * - next_step_uncertainty_mv
     - half the final bracket of the first bisection plus that of the second
   * - range_plus_mv, range_minus_mv
     - input at which the decision flips with that line at x = 7 and the other at all ones, which is the detector skew at the calibrated words less the line-output delay difference at 0 mV, over the gain at x = 7
   * - range_mv
     - the smaller of both ranges
   * - residual_steps
     - detector trip point at the calibrated words over next_step_detector_mv
   * - residual_staircase_steps
     - the same trip point over next_step_mv, printed for comparison only
   * - detector_offset_mv
     - detector trip point less the line-output trip point at the calibrated words, which is the detector skew over the gain at those words

The detector skew is a time, so it enters each range with that range's own
gain at x = 7, and detector_offset_mv refers the same skew to the input with
the gain at the calibrated words.

The post script replays the calibration from the recorded decisions and
fails the sample on a missing or garbled line, a changed decision, a trip
point that a bisection did not bracket, a detector step that is not positive
with both brackets at their worst, or a range whose sign disagrees with the
detector's own decision. Its arithmetic is held by
``tests/test_trim_post.py``, which includes a sample set whose range_mv
passes while one direction misses, and a largest step at bit 5 of the faster
line.

The trim figures of the drawn set (tuned38) are given in the following
table (``signoff run signoff/octd_comparator.toml``, spec/values.csv, 40
samples at each corner, seeds set by signoff). A range is the mean less
three sigma of the samples, and a step or residual the worst sample.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - step_mismatch, trim.step_mv (mV)
     - 1.482
     - 1.758
     - 1.856
     - 2 at most
   * - range, trim.range_mv (mV)
     - 7.18
     - 7.70
     - 9.73
     - 6 at least
   * - range_plus, trim.range_plus_mv (mV)
     - 6.77
     - 7.23
     - 9.51
     - 6 at least
   * - range_minus, trim.range_minus_mv (mV)
     - 6.93
     - 7.51
     - 9.64
     - 6 at least
   * - residual, trim.residual_steps
     - 0.968
     - 0.961
     - 0.882
     - 1 at most

The residual row was measured again after the second bisection was added,
by ``signoff sim signoff/octd_comparator.toml trim --corner tt,ss,ff
--samples 40 -j 2``. That run drew the same samples and gave every other
figure of the table unchanged.

Every trim row is met. The tightest are range_plus at tt, 0.77 mV over its
row, and the residual, which reached 0.968 steps at tt. The detector's own
trip moves with the words (about 0.15 ns at tt between x = 0 and 7), which
limits the detector offset applied to the ranges to about 0.08 mV. With the
earlier set tuned (varactor 4.2 um) the same bench gave a worst ff step of
2.016 mV and missed the step_mismatch row.

The residual is judged against the detector's own step, because the
staircase step differs from it by a few percent in either direction, and a
sample close to one step could otherwise be judged on the wrong side of the
row. Where the calibration ends short of x = 7, the calibration conversion
at the next word and 0 mV is one end of the second bracket, so the residual
of such a sample stays under one step unless the two bisections contradict
the calibration, which fails the sample. Only a calibration that ends on
x = 7 can give a residual over one step, and such a sample also fails the
hold check, because every staircase conversion then decides the same way.
The post script fails a sample whose residual, taken over the corners of
both brackets, lies on both sides of one step. No sample of the run above
calibrated beyond x = 1.

Both next steps of the same run are compared in the following table. The
ratio is next_step_detector_mv over next_step_mv, less one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ratio, lowest to highest (%)
     - -3.2 to +1.7
     - -3.4 to +3.0
     - -8.0 to +4.1
   * - ratio, mean of 40 samples (%)
     - -0.65
     - -0.09
     - -2.53
   * - worst residual_steps
     - 0.968 (sample 8)
     - 0.961 (sample 31)
     - 0.882 (sample 22)
   * - residual_staircase_steps of the same sample
     - 0.955
     - 0.977
     - 0.862
   * - next_step_uncertainty_mv, highest
     - 0.031
     - 0.031
     - 0.118

The detector's step is on average the smaller one at tt and ff, and no
sample's residual moved across one step between the two definitions. The
second bisection closed to a half bracket of 15.6 uV or less in 118 of the
120 samples. In ff samples 6 and 32 the detector tripped more than 125 uV
from the line-output trip point and the half bracket stayed at 94 uV. These
two samples give both ff extremes of the ratio.

``tests/test_trim_cases.py`` runs the bench on the extracted block at tt
without mismatch. Both ranges agree within 5 % with a bisection of the
phase detector's decision at the same words (``tests/cases/trim_bisect.sp``,
12 conversions), and both trip points have the right sign. An injected
input offset of +3 mV and -3 mV moves the two ranges by about 3 mV in
opposite directions, and an offset a quarter step either side of the
boundary between x = 2 and 3 ends the calibration on x = 2 and x = 3 with a
residual under one step. Because both boundary runs see the same block, the
second bisection of the run on x = 2 and the first of the run on x = 3 find
the trip point at x = 3 at the same total input. They placed it 0.029 mV
apart, within the 0.031 mV that both brackets allow. In the bench's
development on tuned the +3 mV case moved the ranges by -2.73 and +3.02 mV,
where a bisection showed 3.00 mV, because the gain at x = 7 falls between 0
and 3 mV of input.

The model's varactor sizing by eqs. 7 and 8 finds no width that meets both
budgets (``doc/delay_model.rst``, section 6). With the kit's varactor spread
it chooses 3.590 um, against the 3.8 um drawn, with a step of 1.648 mV and a
tt range of 6.662 mV. The drawn 3.8 um gives a nominal ff step of 1.726 mV in
the step bench and 1.856 mV worst of the ff samples in the trim bench, and a
tt range of 7.18 mV, so the model's width would give a smaller step and a
range close to the 6.5 mV budget, in line with the bench.

8.1 Trim at 52 kHz
------------------

The trim bench's staircase was compared once with the same conversions
clocked at 52 kHz, outside ``signoff run``: ``signoff sim
signoff/octd_comparator.toml trim --corner ff --samples 2 --at rate=0,52k``,
where ``rate`` = 52k gives the staircase equal high and low phases of
9.615 us in place of the short clock (0.135 us high, 0.1 us low). The
calibration and trip-point conversions are single transients from an
operating point that halt once the decision resolves, so they are the same
in both runs, and only the staircase is clocked differently. Both runs used
the ff largest step of 0.5 ns. The figures of the two ff samples are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - sample 1, short clock
     - sample 1, 52 kHz
     - sample 2, short clock
     - sample 2, 52 kHz
   * - step_mv
     - 1.77132
     - 1.77103
     - 1.79472
     - 1.79488
   * - next_step_mv
     - 1.73452
     - 1.73436
     - 1.7433
     - 1.7433
   * - range_plus_mv
     - 10.0671
     - 10.0669
     - 12.2653
     - 12.2656
   * - range_minus_mv
     - 14.0954
     - 14.0954
     - 12.5911
     - 12.5907
   * - residual_staircase_steps
     - 0.303476
     - 0.303505
     - 0.146637
     - 0.146637

No figure moved by more than 0.02 %, so the short clock does not change the
trim figures at ff on these samples: the nodes that a long low phase could
leak or settle further are reset by the clock in both cases. Each 52 kHz run
took about 7 min of wall time, sharing the machine with the test suite,
against under 30 s for the short clock. Only ff was compared, on two
samples; tt and ss were not.

8.2 Trim cost
-------------

One trim sample took 17.6 to 20.5 s of CPU at tt, 20.1 to 24.1 s at ss and
17.6 to 18.0 s at ff, under the plan's 30 s at every corner. These are
user plus system times of samples 1 to 3 at each corner, from the decks that
``signoff run`` wrote for tuned38, rerun single-threaded three at a time on
this machine (8 cores), in the way of section 7, and they carry the same
spread of about a factor of 1.5 with the machine's load.

These times predate the second bisection, whose five conversions add 2.7 to
4.3 s of CPU to a sample at tt and 2.6 to 4.2 s at ff. They were read from
the process's own CPU time before conversion 9 and after conversion 13, in
the decks that ``signoff sim signoff/octd_comparator.toml trim --corner tt
--samples 3`` (and ``--corner ff``) wrote, rerun single-threaded two at a
time while other simulations shared the machine. The whole sample took 19.7
to 26.9 s in the same runs. Over 40 samples at three corners the second
bisection adds about 420 s of CPU, or about 3.5 min of wall time on two
cores, to the figures below, which were measured before it.

The whole ``signoff run signoff/octd_comparator.toml`` with the trim bench
(DRC, LVS and extraction of seven cells, the power, decision and step benches
at three corners, 120 trim samples and five planted faults) took 4 min 12 s
of wall time and 29 min 17 s of CPU (user plus system, ``/usr/bin/time``)
on this machine's 8 cores, with the verdict SIGNOFF PASS. On two cores
(``.ci/run`` on a fresh clone under ``taskset -c 0,1`` with an empty HOME,
commit c4e8e70) the spec group took 901 s and the faults 42 s, the whole
``.ci/run`` with installation, build, extraction and the test suite (2 min
47 s) took 18 min 42 s of wall time and 34 min 36 s of CPU, and the verdict
was SIGNOFF PASS, within the 60 minutes that CI allows.

9. Crossing corners
===================

Three crossings of the specification's ranges run in every ``signoff run``
beside tt, ss and ff, one for each mechanism by which the drawn set misses
a row there (``doc/crossings.rst``). They are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature, supply
     - Mechanism
   * - fs_0c_0v95
     - fs, 0 C, 0.95 V
     - smallest step, so the least range
   * - sf_70c_1v05
     - sf, 70 C, 1.05 V
     - largest step
   * - fs_70c_1v05
     - fs, 70 C, 1.05 V
     - highest power, from the off-pfet leakage

The locked rows bind at tt, ss and ff, so the crossing corners are judged by
rows of the project's own with the locked limits. The power, decision and
step benches run at every corner, and the trim bench runs at the three
crossing corners with 10 samples each. Where a crossing corner meets a row,
its own row there is binding, and where it misses it, the row is a stretch
row, printed and listed as a ``crossings:`` case. The planted fault
varactor_width_doubled is judged on the locked step row. The figures of the
run are given in the following table (``signoff run
signoff/octd_comparator.toml``, spec/values.csv, with the crossing corners
and rows of this section).

.. list-table::
   :header-rows: 1

   * - Figure
     - fs_0c_0v95
     - sf_70c_1v05
     - fs_70c_1v05
     - Row
   * - power_nw
     - 83.4
     - 90.5
     - 284.0 (missed)
     - 150 at most
   * - decision_us
     - 0.419
     - 0.190
     - 0.099
     - 5 at most
   * - step_mv
     - 0.441
     - 2.765 (missed)
     - 1.186
     - 2 at most
   * - trim step_mv, worst of 10
     - 0.596
     - 3.111 (missed)
     - 1.282
     - 2 at most
   * - range_mv, 3 sigma of 10
     - -0.91 (missed)
     - 16.93
     - 5.03 (missed)
     - 6 at least
   * - range_plus_mv, 3 sigma of 10
     - -1.72 (missed)
     - 15.57
     - 4.39 (missed)
     - 6 at least
   * - range_minus_mv, 3 sigma of 10
     - -2.54 (missed)
     - 16.43
     - 4.90 (missed)
     - 6 at least
   * - residual_steps, worst of 10
     - 0.931
     - 0.779
     - 0.932
     - 1 at most

The verdict is SIGNOFF PASS, because every row that misses at a crossing
corner is a stretch row there. Those misses stand on the pending list as
``crossings:`` cases, and the sizing round for the crossings found no size
set that mends them (``doc/sizing.rst``, section 9).

The crossing corners add 9 bench runs, 3 input bench runs and 30 trim
samples to the run. The time of a whole ``.ci/run`` on two cores is given in
section 9.1.

9.1 Run time on two cores
-------------------------

``.ci/run`` on a fresh clone of commit 7b80711 with an empty HOME and
CI=true, pinned to two cores (``taskset -c 0,1``) with no other simulation
on the machine, took 46 min 54 s of wall time and 88 min 45 s of CPU (user
plus system, ``/usr/bin/time``). The test suite took 6 min 0 s (742 passed,
5 expected failures), the spec group 2381 s and the faults 55 s, and the
verdict was SIGNOFF PASS. The noise bench runs at tt, ss and ff alone in
that run.

10. Noise
=========

The noise bench (``benches/noise.sp`` with ``benches/noise_post.py``) gives
the input-referred noise of the block from the decisions of many conversions
at fixed inputs about its trip point. ngspice puts no device noise into a
transient, so the bench adds it as sources.

10.1 Sources
------------

The noise that moves a decision is the noise of the currents that set the
line delays. ``.noise`` of one CSIn and one CSIp in their conduction phase
(input on, starving gate at VDD/2, output held at VDD/2) gives the density
at the starving gate, and the starving device's own thermal noise carries
78 to 99.8 % of it at 1 MHz in every half and corner. The switch M1p
carries 17 % of the CSIp half at ff, and every other device and the
flicker noise less than 5 % at 1 MHz (``python3 -m ligand_timing.model.noise``,
``benches/characterise/noise.sp``, ``doc/noise_densities.csv``, on the
schematic cells, whose devices match the extracted ones). The fitted
densities are given in the following table, one-sided and referred to the
starving gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half
     - White (V2/Hz)
     - White (nV/rtHz)
     - Flicker K (V2), density K / f
     - Flicker corner (kHz)
   * - tt
     - CSIn
     - 5.09e-16
     - 22.6
     - 6.68e-12
     - 13.1
   * - tt
     - CSIp
     - 3.01e-16
     - 17.3
     - 7.10e-12
     - 23.6
   * - ss
     - CSIn
     - 9.18e-16
     - 30.3
     - 5.25e-12
     - 5.7
   * - ss
     - CSIp
     - 1.34e-15
     - 36.6
     - 1.21e-11
     - 9.0
   * - ff
     - CSIn
     - 3.58e-16
     - 18.9
     - 9.01e-12
     - 25.2
   * - ff
     - CSIp
     - 3.96e-16
     - 19.9
     - 9.83e-12
     - 24.8

Every starving gate of a line sits on inp or inn, and the two lines run in
step, so at any time each input moves one starving device of each line's
active half-stage and no other. The gate noise of every starving device on
an input is therefore stood for by one source in series with that input,
with the densities of both halves weighted by their share of the decision,
the half's delay times its (gm/Id)^2 (``python3 -m ligand_timing.model.noise
--sources``, with the CSIp share of the crossing study's stage split). The
sources are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - White (V2/Hz)
     - Flicker K (V2)
   * - tt
     - 4.27e-16
     - 6.85e-12
   * - ss
     - 1.21e-15
     - 9.98e-12
   * - ff
     - 3.65e-16
     - 9.15e-12

The white part is a ``trrandom`` Gaussian held for a 40th of the line
(3.5 ns at tt), of variance white / (2 T), whose density is white up to a
few tens of MHz and 0.9986 of it at 1 MHz with the longest hold (21 ns at
ss). The decision averages the noise over about one line, so the held
samples stand for white noise there. The flicker part is one Gaussian value
a conversion, of variance K ln(fh / fl), from the rate of one 10-bit SAR
sample (11 conversions at 52 kHz) to fh = 1 / (2 line), above which a line
averages it out. Noise slower than one sample is a drift of the offset,
which the bench leaves out. At 1 MHz the source density lies within a
factor of 2 in power of both halves' ``.noise`` density at every corner
(``tests/test_noise_densities.py``).

``trrandom`` draws the same samples for the same seed, which signoff sets,
where ``trnoise`` does not (``signoff help spec``). The ff run repeated on
its own gave the same noise_mv to every printed digit (0.05996 mV, a
development run with 30 conversions a level).

10.2 S-curve
------------

Each run first finds the detector's trip point without noise by 12 probes
that halve a bracket of 1 mV either side of 0, with both words at all ones,
where calibration leaves the block without mismatch. It then runs 7 levels
spaced 0.8 of the expected sigma apart about the trip point, 24 conversions
each in one transient with the sources on, and reads each decision just
before the falling clock edge. The post script fits a cumulative Gaussian to
the fraction of highs by maximum likelihood and gives sigma and its
standard error from the Fisher information. With 168 conversions the error
is 13 to 14 %, inside the 20 % that the project's row noise_error holds.

The S-curve at tt is given in the following table (``signoff run
signoff/octd_comparator.toml``, spec/noise/tt/run.log). Inputs are relative
to the trip point without noise, which was -2.2 uV.

.. list-table::
   :header-rows: 1

   * - Input (uV)
     - Highs of 24
   * - -134.1
     - 0
   * - -89.4
     - 0
   * - -44.7
     - 3
   * - 0
     - 14
   * - 44.7
     - 22
   * - 89.4
     - 22
   * - 134.1
     - 24

10.3 Figures
------------

The noise figures are given in the following table (the same run,
``doc/noise_bench.csv``, written by ``python3 -m ligand_timing.model.noise
--bench build/signoff/octd_comparator``). The second method takes the
spread of the line outputs' delay difference about each level's mean,
pooled over the levels of the same runs, and refers it to the input
through the gain that the noise-free probes give. The model is eqs. 5 and
6 of "Offset-calibrated time-domain comparator for a 10-bit SAR ADC",
section III, with k_noise = 1 and the noise factors alpha of
``doc/noise_densities.csv``. It holds thermal noise only.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_mv
     - Error (%)
     - Second method (mV)
     - Model (mV)
     - Row
   * - tt
     - 0.0439
     - 13.9
     - 0.0492
     - 0.0645
     - 0.3 at most (stretch)
   * - ss
     - 0.0354
     - 13.2
     - 0.0423
     - 0.0429
     - 0.3 at most (stretch)
   * - ff
     - 0.0589
     - 13.9
     - 0.0743
     - 0.0889
     - 0.3 at most (stretch)

The block's noise is a fifth of the stretch row at every corner and about
a twentieth of one LSB of a 10-bit SAR at a 1 V full scale. The second
method reads 1.12 to 1.26 times the S-curve, and the model 1.47 times at tt,
both within the factor of 2 that the command and ``tests/test_noise_densities.py``
hold. The second method leaves out the phase detector and the flicker
value's effect on the trip point, and the model's noise factors include
the switch noise of ``.noise``.

The locked noise row binds at tt, ss and ff, so the bench runs there
alone. The sign-off run of commit 6883019 held it at the three crossing
corners of section 9 as well, with the sources of the signed-off corner of
the same temperature, and gave estimates of 0.0475 mV at fs_0c_0v95, 0.0530 mV at
sf_70c_1v05 and 0.0592 mV at fs_70c_1v05.

10.4 Cost
---------

One noise run took 202.8 s of CPU at tt, 215.6 s at ss and 195.9 s at ff
(user plus system, ``/usr/bin/time``), for the decks that ``signoff run``
wrote, rerun single-threaded with the kit's ``ngbehavior=hsa`` and
``ng_nomodcheck`` in ``.spiceinit``, one a core while the machine's other
cores ran tests. The reruns gave the same jitter as the sign-off run to
every printed digit. The count of conversions is set by ``levels`` and
``count`` in the deck, not by a time. The three noise runs add about 10 min
of CPU to ``signoff run``, and the whole ``.ci/run`` on two cores is given
in section 9.1.
