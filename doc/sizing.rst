=============================================
OCTD comparator offset sizing
=============================================

1. Design
=========

The offset of the comparator comes from mismatch between VCDL+ and VCDL-. Each
stage contributes through its starving nfet M0n, its starving pfet M0p and the
two inverter switches, and the seven varactor steps of the trim must cover that
offset. The sizing study sets the starving devices, the switches and the
varactor of ``delay_line`` against the budgets of the plan, on the line pair
that Magic extracts from the generated layout (``signoff extract``). The sizes
chosen are written to ``ligand_timing/sizing.json`` by
``python3 -m ligand_timing.model.sets NAME``, and every cell generator draws
them.

2. Method
=========

The runner ``ligand_timing/model/line_pair.py`` places one extracted
``line_pair`` cell, whose two lines are connected as the following table shows.
The rounds of sections 3 to 6 ran before ``line_pair`` was drawn, on two
``delay_line`` instances of the earlier layout placed side by side in the deck.
Both inputs sit at VDD/2 plus or minus half the differential input, and one
clock edge (1 ns rise) enters both lines at once. Each output is loaded only by
its line.

.. list-table::
   :header-rows: 1

   * - Line
     - vcp
     - vcn
     - Trim word
     - Output
   * - VCDL+
     - inp
     - inn
     - ap0..ap6
     - outp
   * - VCDL-
     - inn
     - inp
     - an0..an6
     - outn

A bit of 1 puts its varactor node at VDD, and a setting of x clears bits a0 to
a(x-1). The delay of a line runs from the clock edge at VDD/2 to the rising
output at VDD/2. The largest time step is 0.1 ns at tt and ff and 0.4 ns at ss,
where one step of the start set is about 40 ns of delay (smallest step times
gain in ``doc/sizing_results.csv``). No run that compares the two time steps
at ss is recorded, so their agreement is not given as a figure. Every transient
stops once both outputs pass 0.9 VDD, inside a window of twice the set's ss
line delay, and a line that does not cross stops the run. One ngspice process
serves one corner and one sample with one thread.

The figures are defined in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Gain G(x)
     - Change of Td+ - Td- per mV of input, from inputs of 0 and +2 mV at
       setting x
   * - Step(x)
     - (Td+(x) - Td+(x+1)) / G(x), on VCDL+ with VCDL- at all ones
   * - Range less 3 sigma
     - Sum of the seven nominal steps less three offset sigmas (eq. 8 of the
       reference paper, section IV)
   * - Offset
     - Input that nulls Td+ - Td- with both words at all ones
   * - Step ratio
     - Largest over smallest nominal step, over every x and corner
   * - Leakage
     - Static power from VDD and the word bits at ff, clock held low and held
       high, both lines

Nominal runs use the kit's tt, ss and ff sections and sweep x = 0 to 7.
Mismatch samples use tt_mm, ss_mm and ff_mm, in which every device instance
draws its own deviation, with the seed 1000 + k of sample k set by
``.options seed``, so every set sees the same draws. Each corner has 40
samples. The ff samples also run the step of the bit whose nominal ff step is
largest, which gives the worst step of the samples.

3. Size sets
============

Thirteen sets were run in two rounds, each with 40 samples at every corner.
Every size passed an operating point at tt, ss and ff
(``ligand_timing.checks.device_sizes``) and every variant passed DRC and LVS
(``signoff run --only drc,lvs``) before it was extracted. The first round ran
on the layout of commit 46073f5, in which each starving device is one finger,
and its figures are in ``doc/sizing_first_round.csv``. The second round ran on
the present layout, in which a starving device is drawn in fingers of 2 um or
less, and its figures are in ``doc/sizing_results.csv`` and in the table of
section 4. The start set is drawn the same way in both layouts, since no
device of it is wider than 2 um, so its runs serve both rounds.

The sets of the second round are listed in the following table. Every
switch is the same size in both types, and every varactor has L = 1 um.

.. list-table::
   :header-rows: 1

   * - Set
     - M0n W x L (um)
     - M0p W x L (um)
     - Switches W x L (um)
     - Varactor W (um)
   * - start
     - 1 x 1
     - 2 x 1
     - 0.42 x 1.5
     - 1
   * - sized
     - 6 x 1 (3 fingers)
     - 12 x 1 (6 fingers)
     - 2 x 1
     - 3.2
   * - bigger
     - 6 x 1 (3 fingers)
     - 12 x 1 (6 fingers)
     - 3 x 1
     - 3.4
   * - long
     - 9 x 1.5 (5 fingers)
     - 18 x 1.5 (9 fingers)
     - 2 x 1
     - 4
   * - tuned
     - 6 x 1 (3 fingers)
     - 12 x 1 (6 fingers)
     - 2 x 1
     - 4.2
   * - tuned2
     - 6 x 1 (3 fingers)
     - 12 x 1 (6 fingers)
     - 2 x 1
     - 4.6

4. Results
==========

The figures of the second round are given in the following table (study.py,
extracted line pair, nominal runs for delay, gain and steps, 40 samples with
seeds 1000 to 1039 for the offset).

.. include:: sizing_table.rst

The budgets of the plan are compared with each set of the second round in
the following table (same runs). The range row gives the smallest margin of
the three corners and the ff step row the worst of the ff samples.

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - start
     - sized
     - bigger
     - long
     - tuned
     - tuned2
   * - 7 x step - 3 x offset sigma
     - 6.5 mV or more
     - -0.62 (ss)
     - 4.58 (ss)
     - 3.08 (tt)
     - 7.93 (ss)
     - 6.07 (ss)
     - 6.56 (ss)
   * - Largest over smallest step
     - 1.35 or less
     - 1.342
     - 1.336
     - 1.226
     - 1.747
     - 1.346
     - 1.351
   * - Step at ff, worst of samples (mV)
     - 1.8 or less
     - 1.10
     - 1.40
     - 0.97
     - 2.56
     - 1.77
     - 1.91
   * - Line delay at ss (us)
     - 3 or less
     - 2.41
     - 0.89
     - 1.11
     - 0.99
     - 0.97
     - 1.01
   * - Leakage at ff (nW)
     - 100 or less
     - 9.5
     - 44.2
     - 53.6
     - 44.2
     - 44.2
     - 44.2

5. Chosen sizes
===============

The cells draw set tuned38 (``python3 -m ligand_timing.model.sets
tuned38``), which keeps the devices of tuned and narrows the varactor from
4.2 to 3.8 um. It was chosen in the round on the abutted pair for the reasons
given in section 8.2. Its figures there are compared with the budgets in the
following table (``doc/sizing_pair_round.csv``, 40 samples at each corner),
with those of tuned beside them.

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - tuned38
     - tuned
   * - 7 x step - 3 x offset sigma, least of three corners (mV)
     - 6.5 or more
     - 6.63 (ss)
     - 7.50 (tt)
   * - Largest over smallest step
     - 1.35 or less
     - 1.350
     - 1.341
   * - Step at ff, worst of samples (mV)
     - 1.8 or less
     - 1.82
     - 2.01
   * - Line delay at ss (us)
     - 3 or less
     - 0.82
     - 0.85
   * - Power at tt, ff (nW)
     - 28, 100 or less
     - 78.3, 131.2
     - 79.8, 133.3
   * - line_pair area (um2)
     - 3400 or less
     - 2943
     - 2943

No set meets every budget, and tuned38 misses the ff step budget by 0.02 mV
and both power budgets. Its offset sigma on the pair is 0.88, 1.19 and
0.98 mV at tt, ss and ff, and its worst offset of the samples is 3.17 mV
(ss). These misses are listed as ``misses:sizing_power_step_budgets`` in
``signoff/pending``.

The second round had chosen tuned, because on the earlier layout it missed
one budget by the least. Its ss range less three sigma there was 6.07 mV,
0.43 mV under the 6.5 mV budget, and it held the ff step at 1.77 mV worst of
40 samples, a step ratio of 1.346, an ss line of 0.97 us and 44.2 nW of ff
leakage. Its offset sigma was 0.85, 1.13 and 0.89 mV at tt, ss and ff, and
its worst offset of the samples 2.72 mV (ss).

On the earlier layout the window between the two binding budgets was closed.
With a ratio of 1.35 and an ss offset sigma of 1.13 mV, the ss range needed a
smallest step of 1.41 mV, which put the ff step at 1.9 mV. The tuned2 set
(varactor 4.6 um) showed this. It met the range with 6.56 mV at ss, but its
worst ff step of 1.91 mV was 0.11 mV over the budget and its step ratio of
1.351 was over 1.35. The abutted pair moved both figures, so the window is
taken up again in section 8.

6. Findings
===========

The findings below set the next sizing round.

1. The starving L sets the step ratio. Sets with L = 1 um gave ratios of
   1.158 to 1.351, L = 1.5 um gave 1.747 and L = 2 to 3 um gave 1.392 to 2.397
   (both rounds), because the ff step grows with the starving length while the ss
   step does not. Short and wide starving devices also make the lines fast
   (0.9 to 1.3 us at ss).
2. The starving devices set the offset. Enlarging the switches from 2 x 1 to
   3 x 1 um (bigger against sized) lowered the ss sigma only from 1.10 to
   1.05 mV and cut the steps by a quarter, while nine times the starving area
   (wide in the first round, 9 x 3 and 18 x 3 um) gave 0.57 mV at a ratio of
   2.397.
3. The kit bins a finger by its own width. The same 6 x 1 and 12 x 1 um
   starving devices gave an ss line of 1.31 us as single devices (short, first
   round, varactor 2.7 um) and 0.89 us as 2 um fingers (sized, varactor 3.2 um).
   Every figure of the chosen set comes from the fingered layout.
4. Wiring loaded every stage of the earlier layout, whose cells each carried
   their own closed rings and a routing channel. Section 7 gives the wiring
   of the abutted rows.
5. The area grew with the sizes. ``delay_line`` of the tuned set covered
   4722 um2 in the earlier layout, so two lines alone exceeded the 6000 um2
   area row. Section 7 gives the area of the abutted rows.
6. Dynamic power is not simulated here, only the static leakage at ff.
7. The ff step of the samples is taken at one bit, the one with the largest
   nominal ff step.

7. Abutted line pair
====================

The cells are drawn to abut as rows. A stage is a CSIn cell and a CSIp cell
side by side, each an nMOS strip in a p-tap ring above a pMOS strip in an
n-well ring, and neighbouring cells share the tap of their common ring edge.
The two cells are staggered, because CSIn is wide in the nMOS strip (the
starving fingers and M1n on one diffusion) and CSIp in the pMOS strip (the
six starving fingers and M1p on one diffusion). The stage's varactor lies on
its side in the bank below, whose top ring edge is the bottom edge of both
pMOS rings. In ``line_pair`` the two lines are mirrored about the axis with
their banks next to it. The clock enters at the left end of the axis between
inp and inn, both lines rise to it at the same x, and both outputs leave at
the right end over mirrored wires. The geometry is set by
``ligand_timing/floorplan.py``.

The areas of the drawn set, tuned38, are given in the following table
(``signoff run signoff/octd_comparator.toml``, report.json, and ``python3 -m
ligand_timing.density``, recorded in ``doc/floorplan.txt``). The density is
the gate area over the bounding box. Every outline is the same for tuned, whose
wider varactor added 3.6 um2 of gate to the bank.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Gate area (um2)
     - Density
   * - starved_inverter_n
     - 58.0
     - 10.0
     - 17.2 %
   * - starved_inverter_p
     - 90.9
     - 16.0
     - 17.6 %
   * - varactor_bank
     - 459.4
     - 34.2
     - 7.4 %
   * - delay_line
     - 1350.2
     - 268.2
     - 19.9 %
   * - line_pair
     - 2943.3
     - 536.4
     - 18.2 %

One abutted stage, at its pitch of 13.26 um over the 11.09 um height of the
line, covers 147.1 um2 and holds 29.8 um2 of gate, a density of 20.3 %
(30.2 um2 and 20.5 % for tuned). ``line_pair`` is 457 um2 under its 3400 um2
budget.

Magic extracts 322.8 fF of wiring in ``delay_line`` and 639.6 fF in
``line_pair`` (signoff's wiring_fF). Of this, each CSIn output (mid1 to mid7)
carries 4.8 fF and each stage output (st1 to st7) 4.85 to 5.16 fF, against 9.1
and 12.2 fF in the earlier layout (``make characterise``, recorded per net in
``ligand_timing/model/characterisation.json``).

With both words at all ones and no mismatch, the extracted pair delivers both
edges at the same time at every corner. ngspice gives a delay difference of
exactly zero, so the input that nulls it is zero at tt, ss and ff
(``make systematic``, ``doc/systematic_offset.csv``). The two halves of the
extraction carry the same capacitance on every stage node to within 0.1 aF,
and the bench drives inp and inn from ideal sources, so the 0.17 fF by which
the wiring of inp exceeds that of inn does not enter. ``tests/test_systematic.py``
holds the tt figure at 0.1 mV or less.

The same runs give a nominal step at x = 0 of 1.29, 1.40 and 1.70 mV at tt,
ss and ff. On the tuned sizes they gave 1.41, 1.49 and 1.85 mV. The lighter
wiring raises the varactor's share of each node, so the nominal ff step of
tuned was already over the 1.8 mV budget that the worst ff sample must meet.
The round of section 8 started from these figures.

8. Round on the abutted pair
============================

A third round ran on the extracted ``line_pair`` with power at 52 kHz (two
clock periods, words all ones, 2 mV of input, energy of the second period)
and the worst ff step taken over all 14 steps of every sample. Nine sets were
run with 40 samples at each corner, and their figures are in
``doc/sizing_pair_round.csv`` (``python3 -m ligand_timing.model.study tuned
tuned38 starved switched lean lowleak frugal frugal2 frugal3 --csv
doc/sizing_pair_round.csv``). One set took about 3.5 minutes on seven cores.
No set meets every budget. The results are summarised in the following
table.

.. list-table::
   :header-rows: 1

   * - Set
     - Switches n, p (um)
     - Step ratio
     - ff step, worst (mV)
     - Range less 3 sigma, least (mV)
     - Power tt, ff (nW)
   * - tuned
     - 2 x 1, 2 x 1
     - 1.341
     - 2.01
     - 7.50
     - 79.8, 133.3
   * - tuned38
     - 2 x 1, 2 x 1
     - 1.350
     - 1.82
     - 6.63
     - 78.3, 131.2
   * - switched
     - 3 x 1, 3 x 1
     - 1.243
     - 1.32
     - 4.77
     - 107.4, 173.1
   * - lean
     - 1 x 1, 1 x 1
     - 2.116
     - 4.10
     - 9.51
     - 48.8, 94.5
   * - lowleak
     - 2 x 1, 3 x 1.5
     - 1.296
     - 1.38
     - 4.91
     - 103.3, 139.5
   * - frugal
     - 1.2 x 0.6, 2 x 1.5
     - 1.688
     - 2.61
     - 6.84
     - 70.5, 97.3

The ff leakage of the tuned pair (44 nW) is the off pfet switch M1p, 2.43 nA
each at ff and 70 C (an operating point of the extracted pair). A W = 1 um
pfet of L = 1 um leaks as much as a 2 um one, and L = 1.5 um halves the
leakage, so the lean set kept 41 nW while the sets with L = 1.5 um pfet
switches drew 19 to 21 nW. The step ratio follows the strength of the pfet
switch against M0p: W/L of 3 gave 1.243, 2 gave 1.30 to 1.35, 1.33 gave 1.69
and 1 gave 2.12. Stronger switches raise the gain, so the varactor must grow
to hold the range, and their gates and the larger varactor raise the
switching power. No set tried holds the ff power under 100 nW together with
the step ratio, and the tt budget of 28 nW was not approached (48.8 nW at
best). Enlarging only the starving devices by 1.67 (starved) cut the ss
offset variance by 35 %, and enlarging only the switches by 1.5 (switched) cut
it by 48 %, partly through the higher gain.

8.1 Offset split
----------------

The ss offset variance of the pair is split between the starving devices and
the inverter switches in the Pelgrom form sigma^2 = As / starving area + Aw /
switch area, where both areas are the gate area of one stage. The tuned stage
draws 18 um2 of starving gate (M0n 6 x 1 um, M0p 12 x 1 um) and 8 um2 of
switch gate (M1n, M2p, M1p and M2n at 2 x 1 um). The coefficients are fitted
to the sets of this round that enlarge only one group, with the results given
in the following table (``split_report()`` in
``ligand_timing/model/study.py`` on ``doc/sizing_pair_round.csv``, ss, 40
samples).

.. list-table::
   :header-rows: 1

   * - Sets fitted
     - As (mV2 um2)
     - Aw (mV2 um2)
     - Switch share of the tuned variance
     - Fitted sigma of tuned (mV)
   * - tuned, starved
     - 19.28
     - 1.148
     - 11.8 %
     - 1.102
   * - tuned, switched
     - -9.855
     - 14.10
     - 145 %
     - 1.102
   * - tuned, starved, switched (least squares)
     - 4.915
     - 5.889
     - 72.9 %
     - 1.005

The switched set also raised the ss gain from 15.28 to 19.21 ns/mV, which
lowers the input-referred offset on top of what the larger switch area does.
Fitted with tuned alone, it gives the switches more than the whole variance
and a negative As, and it biases the switch share of every fit that includes
it. The three-set fit misses the measured sigma of tuned by 9 %. The areas
below therefore come from tuned and starved only. Note that the starved set
lowered the ss gain to 8.97 ns/mV, so this split is not free of the gain
either. The earlier layout also gave the switches a small share, because
1.5 times the switch area lowered its ss sigma only from 1.10 to 1.05 mV
(section 6, finding 2). At tt the same two sets give the switches 24.5 %.

The window sigma is the largest sigma that keeps 7 x step - 3 x sigma at 6.5
mV. The step is taken as range_mv / 7 of the tuned set at ss, so 7 x step is
the sum of its seven nominal steps, as in the study's range figure. At the
varactor of tuned that sum is 10.86 mV, which allows 1.45 mV. The measured 1.10
mV already meets it, so the range needs no added area on the pair. The tuned
set fails on the ff step instead, 2.01 mV worst of the samples. Holding that
step at 1.8 mV takes every step down by 1.8 / 2.014 = 0.894, through a smaller
varactor, if all steps scale together. The ss range is then 9.71 mV and the
window sigma 1.07 mV, against the 0.99 mV that the earlier layout needed
(ligand-timing architecture, section 5.1). The scaling is conservative,
because the tuned38 set (varactor 3.8 um) lowered the worst ff step by 9.6 %
and the ss range by only 6.2 %. The same scaling puts the tt window at 0.854
mV against a measured 0.8805 mV, so tt needs about the same 6 % cut of its
variance and is computed with its own split.

Both cases of the design review's finding N4 are given in the following table
(same function, split of tuned and starved). The added gate area goes either
to the starving devices alone or in equal parts to the starving devices and
the switches. The pair area is the 2943 um2 of tuned plus the added gate of
18 stages at the stage density of tuned, 20.5 % (section 7).

.. list-table::
   :header-rows: 1

   * - Corner
     - Window sigma (mV)
     - Added area on
     - Starving gate (um2 a stage)
     - Switch gate (um2 a stage)
     - Pair (um2)
   * - ss
     - 1.069
     - Starving devices
     - 19.30
     - 8.00
     - 3057
   * - ss
     - 1.069
     - Half each
     - 19.00
     - 9.00
     - 3119
   * - tt
     - 0.854
     - Starving devices
     - 19.52
     - 8.00
     - 3077
   * - tt
     - 0.854
     - Half each
     - 18.87
     - 8.87
     - 3096

The needed area fits the pair's 3400 um2 budget in every case, and the 4400
um2 allowance is not needed. The largest case is 3119 um2. With the starving
devices alone their gate grows by 1.07 times at ss and 1.08 at tt, where N4
estimated 1.3 to 1.9 times and a pair of 4300 to 5600 um2. The drawn starved
and switched sets grew the pair at a lower marginal density, 216 um2 of gate
for 1176 um2 (18 %) and 72 um2 for 662 um2 (11 %). At 11 % the largest case is
about 3270 um2, still inside the budget. A 6 % cut of the variance is 3 % of
sigma, which is well inside the spread of a sigma estimated from 40 samples,
so the new sizes must be confirmed by their own run. Switch area is charged
every cycle and raises the gain, so the starving devices are the cheaper place
for the added area. No set was drawn or run for this split.

8.2 Drawn set
-------------

Set tuned38 is drawn in place of tuned because of the step_mismatch row of
the specification (2 mV at most, every sample). In the trim bench on the
extracted block, tuned gave a worst ff step of 2.016 mV over 40 mismatch
samples, 0.016 mV over the row, where the step bench gave it 1.887 mV
without mismatch. On the pair tuned38 lowers the worst ff step to 1.82 mV and
still meets the range budget with 6.63 mV least, at a step ratio of 1.350.
Both sets miss the power budgets by about the same amount (table of section
5). In ``signoff run`` on tuned38 the trim bench gives a worst step of 1.856
mV at ff and every trim row is met (``doc/comparator.rst``, section 8).

The pair of tuned38 draws 131.2 nW at ff and 70 C in this round (44.2 nW of
leakage and 87.0 nW of switching), over a bound of 120 nW for the pair,
which would leave 30 nW for the phase detector and the block wiring under the
specification's 150 nW. The block still meets the power row, with 142.8 nW at
ff (``doc/comparator.rst``, section 5), a margin of 7.2 nW. The sets of this
round that draw less at ff (lean, frugal, frugal2 and frugal3, 94.5 to 97.3
nW) all miss the step ratio and the ff step, and the pfet switches of L =
1.5 um that halve the leakage (lowleak) raise the switching to 118.6 nW, so
no set tried holds the pair under 120 nW with the other budgets. The miss is
listed in ``misses:sizing_power_step_budgets``.

9. Round for the crossings
==========================

The drawn set meets every row at tt, ss and ff but not at the crossings of
the specification's ranges (``doc/crossings.rst``). Its step spreads from
0.441 mV (fs_0c_0v95) to 2.765 mV (sf_70c_1v05), a factor of 6.27, and its
power reaches 284.0 nW at fs_70c_1v05. Every row at every crossing needs a
spread of about 1.48 or less and the off-pfet leakage at fs and 70 C cut by
more than half. This round tried sizes alone against both.

9.1 Why sizes move the spread so little
---------------------------------------

The input moves the current of both starving devices of every stage, while
one varactor loads only the CSIp output. With t_n and t_p the delays of the
CSIn and CSIp halves of a stage, g_n and g_p the gm/Id of their starving
devices, and r the share of the CSIp charge that one varactor adds, the step
is about

    step = r / (g_p + g_n t_n / t_p)

where the pair's gain is the sum of t_n g_n + t_p g_p over the stages and
one varactor adds r t_p to one line. The gm/Id of the starving devices over
the 30 crossings is given in ``doc/crossings.rst``, section 5.6. The pfet's
runs from 6.67 /V at fs_70c_1v05 to 22.74 /V at sf_0c_0v95 (3.41 times),
because its threshold at VDD/2 falls from 0.68 V to 0.23 V, and the nfet's
from 13.72 to 25.83 /V (1.88 times).

A stage in which CSIp sets the whole delay (t_n / t_p near 0) has a step of
r / g_p, which spreads as the pfet's gm/Id does, 3.41 times at a fixed r,
with its largest step at the fast-p corners. The second term holds the fs
step down only while CSIn is slow there, and t_n / t_p follows the pfet over
nfet current ratio, which moves about 100 times between sf at 70 C and fs at
0 C (``doc/crossings_starving.csv``). So a faster CSIn moves the largest step
from sf at 70 C to fs and ff at 70 C, and a slower one lowers the fs step
further. No ratio of the two strengths brings the spread near 1.48, and
each crossing's supply end moves gm/Id too (it falls as VDD rises, at every
process). The runs below agree with this.

9.2 Exploration
---------------

Ten sets were drawn from tuned38 by changing one or two sizes (sets of
``ligand_timing/model/sets.py``, drawn with ``python3 -m ligand_timing.build
--set NAME``). Each passed the floorplan's checks and Magic's extraction and
was run with the power, decision and step benches at tt, ss and ff and at
five crossings (``signoff sim signoff/crossings.toml power decision step
--corner tt,ss,ff,fs_0c_0v95,sf_70c_1v05,fs_70c_1v05,ff_70c_1v05,sf_0c_0v95``
on the set's views). Their steps and the two powers at 70 C and 1.05 V are
given in the following table, with the spread over those eight corners and
the octd_comparator area.

.. list-table::
   :header-rows: 1

   * - Set
     - Change from tuned38
     - Step tt, ss, ff (mV)
     - Step fs_0c_0v95, sf_70c_1v05 (mV)
     - Spread
     - Power fs_70c_1v05, ff_70c_1v05 (nW)
     - Area (um2)
   * - tuned38
     - none
     - 1.333, 1.475, 1.726
     - 0.441, 2.765
     - 6.27
     - 284.0, 157.3
     - 3747
   * - csin_fast
     - M0n 12 x 1
     - 2.353, 1.872, 3.733
     - 0.688, 2.850
     - 7.57
     - 283.1, 157.6
     - 3747
   * - csin_faster
     - M0n 18 x 1
     - 2.896, 1.875, 5.909
     - 0.933, 2.863
     - 8.32
     - 283.4, 157.4
     - 4635
   * - csin_light
     - M0n 18 x 1, switches 1 x 1
     - 4.872, 2.059, 17.144
     - 2.253, 4.098
     - 10.57
     - 254.1, 121.3
     - 4796
   * - long_starving
     - M0n 12 x 2, M0p 24 x 2
     - 2.697, 1.885, 4.070
     - 0.843, 3.380
     - 6.34
     - 284.8, 159.3
     - 8508
   * - narrow_switch
     - pfet switches 1 x 1
     - 1.596, 1.723, 2.617
     - 0.660, 3.363
     - 5.63
     - 272.1, 139.3
     - 3909
   * - long_switch
     - pfet switches 2 x 2
     - 1.076, 1.172, 1.719
     - 0.415, 2.278
     - 5.94
     - 204.6, 151.0
     - 4232
   * - long_switches
     - every switch 2 x 2
     - 0.801, 0.947, 1.318
     - 0.318, 1.922
     - 6.08
     - 233.2, 180.2
     - 4232
   * - long_switch_var
     - pfet switches 2 x 2, varactor 4.4
     - 1.234, 1.306, 1.982
     - 0.459, 2.521
     - 6.23
     - 207.8, 153.9
     - 4232
   * - wider_long_switch
     - pfet switches 1.5 x 2
     - 1.280, 1.322, 2.337
     - 0.496, 2.646
     - 6.97
     - 180.7, 134.0
     - 4393
   * - narrow_long_switch
     - pfet switches 1 x 2
     - 1.695, 1.511, 3.729
     - 0.601, 3.322
     - 9.57
     - 158.2, 116.5
     - 4393

A faster CSIn raised the step at every corner and most at ff and fs at 70
C, as section 9.1 expects. csin_light also gave a wrong decision at
fs_0c_0v95. Longer pfet switches cut the fs leakage, but their gates load both
outputs, which slows the line and
lowers every step. A narrower pfet switch cuts the leakage further but
raises the step at ff by up to 2.2 times, because the switch then drops a
share of the supply in series with M0p (section 8). No set of the
exploration brings the spread under 5.6. The pfet switches can't be drawn
longer than 2 um, because the M1n pad then comes too near the first M0n pad
(``ParameterError`` of the floorplan at switch_pl = 3).

9.3 Attempts
------------

Three sets were run at the signed-off corners and every crossing with ``make
attempt SET=NAME`` (``doc/attempts/NAME_benches.csv``). csin_fast is the
method's first candidate, a stage in which CSIp sets more of the delay.
long_switch is the set of least spread, and narrow_long_switch the one of
least leakage. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tuned38
     - csin_fast
     - long_switch
     - narrow_long_switch
   * - Spread over every crossing
     - 6.27
     - 9.39
     - 5.94
     - 9.57
   * - Step, least and largest (mV)
     - 0.441 (fs_0c_0v95), 2.765 (sf_70c_1v05)
     - 0.688 (fs_0c_0v95), 6.457 (ss_0c_1v05)
     - 0.415 (fs_0c_0v95), 2.464 (ff_70c_1v05)
     - 0.601 (fs_0c_0v95), 5.749 (ff_70c_1v05)
   * - Corners over the step row
     - 6
     - 21, tt and ff among them
     - 3
     - 13, ff among them
   * - Power, largest (nW)
     - 284.0 (fs_70c_1v05)
     - 283.1 (fs_70c_1v05)
     - 204.6 (fs_70c_1v05)
     - 158.2 (fs_70c_1v05)
   * - Corners over the power row
     - 4
     - 4
     - 4
     - 1
   * - Decision, slowest (us)
     - 2.816 (sf_0c_0v95)
     - 2.805 (sf_0c_0v95)
     - 3.545 (sf_0c_0v95)
     - 2.946 (sf_0c_0v95)
   * - Wrong decisions at 2 mV
     - none
     - tt_0c_0v95
     - tt_0c_1v05
     - none
   * - Power tt, ff (nW)
     - 83.2, 142.8
     - 84.6, 142.8
     - 102.8, 134.7
     - 81.0, 105.2
   * - Area (um2)
     - 3747
     - 3747
     - 4232
     - 4393

csin_fast and narrow_long_switch miss the step row at ff, a signed-off
corner, so their trim was not run. csin_fast and long_switch give a wrong
decision at 2 mV in one tt crossing at 0 C with both words at all ones,
where tuned38 gives the right one at every crossing. long_switch was run
with the trim bench as well, by the two ``signoff sim`` commands of ``make
attempt-trim``. At tt,
ss and ff with 40 samples its worst step is 1.855 mV at ff and its worst
residual 0.982 steps at tt, but its ranges at tt fall to 5.51, 5.26 and
5.27 mV at 3 sigma (range, range_plus and range_minus) against 6 mV,
because its nominal tt step is 19 % smaller than that of tuned38. At the six
worst crossings of tuned38 with 10 samples one run failed (fs_70c_0v95,
sample 6, ngspice's time step too small), so signoff judged no trim figure of those
crossings and the table step of ``make attempt-trim`` stops there. No trim
table of the round is committed.

9.4 Outcome
-----------

tuned38 stays drawn. None of the three attempts meets a crossing row that
it misses without missing a signed-off row or a crossing row that it meets.
The rows that stay missed are listed as out of reach on ``signoff/pending``,
each with the best figure of the round:

- the step at the crossings, 2.464 mV at best (long_switch), against 2 mV,
  with a spread of 5.94 against the 1.48 needed;
- the ranges at the fs crossings, which need about 1.3 mV of step at
  fs_0c_0v95, where the round reached 0.688 mV (csin_fast) at a cost of
  6.457 mV at ss_0c_1v05;
- the power at fs and 70 C, 158.2 nW at best at 1.05 V (narrow_long_switch),
  against 150 nW, at a cost of 3.729 mV of step at ff.

The spread is set by the pfet's gm/Id and by the n/p skew, neither of which
a size changes, so the next round needs a change to the stage, which goes
through the design review first. The off-pfet variants of section 9.5 show
how much of the power each device holds.

9.5 Off-pfet variants
---------------------

The off pfets were compared on the schematic, each variant a copy of the
netlists with the named devices changed (``python3 -m ligand_timing.variants``,
``doc/offpfet_variants.csv``). The generator draws M2p at the size of M1p and
the detector's pfets at 0.42 x 1 um, and the stack adds a device, so none of
these was drawn. Static power is the average of the reset and hold
states. The schematic lacks the extracted wiring, so its power bench reads
266.7 nW at fs_70c_1v05 where the extracted block reads 284.0 nW, and its sf
step 3.31 mV where the block reads 2.77 mV. The figures are given in the
following table, with the ranges at ss over 10 samples.

.. list-table::
   :header-rows: 1

   * - Variant
     - Static fs, ff at 70 C, 1.05 V (nW)
     - Power bench fs, ff (nW)
     - Step sf_70c_1v05 (mV)
     - ss line (ns)
     - ss range, range_plus, range_minus (mV)
   * - as drawn
     - 176.9, 53.6
     - 266.7, 140.4
     - 3.31
     - 707
     - 8.33, 7.02, 9.30
   * - M2p 0.42 x 2
     - 107.9, 33.0
     - 189.8, 111.6
     - 3.93
     - 618
     - 11.39, 9.66, 8.95
   * - M1p 2 x 2
     - 123.0, 36.7
     - 228.2, 139.0
     - 3.37
     - 772
     - 8.50, 7.86, 8.13
   * - M1p and M2p 2 x 2
     - 69.0, 19.7
     - 186.4, 134.1
     - 2.68
     - 924
     - 6.27, 5.08, 5.68
   * - M1p as two 2 x 1 in series
     - 128.7, 38.8
     - 234.9, 142.1
     - 3.97
     - 769
     - 9.32, 10.36, 9.27
   * - detector pfets 0.42 x 2
     - 160.7, 49.2
     - 251.6, 137.4
     - 3.23
     - 710
     - 8.17, 6.99, 8.46

M1p sets the leakage of the reset state and M2p that of the hold state (171.6
and 182.1 nW at fs as drawn), so each device alone halves at best the
average. Both at L = 2 um cut the static power at fs to 69.0 nW, but the
power bench still reads 186.4 nW, because the longer gates add switching
power, and the ss line grows by 31 % and range_plus falls under 6 mV. The
stack leaks more than the 2 x 2 um device in the reset state. The detector's
pfets hold about 16 nW at fs. No variant brings the power bench at fs and
70 C under 150 nW, so the power row needs both less leakage and less
switched capacitance, which sizes of these devices alone do not give.

10. Round for the range at the low-step crossings
=================================================

The trim bench at the 15 crossings whose step is under 1.4 mV
(``doc/crossings.rst``, section 3.1) misses the range rows at tt_0c_0v95,
tt_70c_0v95, ss_0c_0v95, ff_0c_0v95 and ff_0c_1v00, besides every fs
crossing. At those crossings one varactor moves the trip point by 0.87 to
1.22 mV, while the own offset keeps a sigma of about 0.9 mV, so seven steps
less three sigma fall under 6 mV. The step there moves with the pfet's gm/Id
as at fs (section 9.1), and the largest step of a sample at ff, 70 C sets
how large the varactor may be. Mending ff_0c_0v95 needs its step 1.46 times
larger, about 1.27 mV, with the worst ff step at 2 mV or less, so the step
at ff may be at most about 1.47 times that at ff_0c_0v95, where tuned38
gives 1.99.

10.1 Exploration
----------------

Six sets were drawn from tuned38, each changing one lever of that cause:
the varactor (var44), the switches, whose series drop raises the step at
ff and 70 C (wide_nswitch, wide_switches, and both with a larger varactor),
and the starving area, which sets the offset (broad_starving). Each was run
with the step and power benches at tt, ss and ff and at four cold crossings
(``python3 -m ligand_timing.build --set NAME --gds build/attempts/NAME/gds
--spice build/attempts/NAME/netlist``, then ``signoff sim
signoff/crossings.toml step power -D views=build/attempts/NAME --corner
tt,ss,ff,ff_0c_0v95,ff_0c_1v00,tt_0c_0v95,tt_0c_1v00``). The steps, the
power at tt and ff and the ratio of the ff step to the ff_0c_0v95 step are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Set
     - Change from tuned38
     - Step tt, ss, ff (mV)
     - Step ff_0c_0v95, ff_0c_1v00, tt_0c_0v95, tt_0c_1v00 (mV)
     - Ratio ff over ff_0c_0v95
     - Power tt, ff (nW)
   * - tuned38
     - none
     - 1.333, 1.475, 1.726
     - 0.868, 1.102, 1.015, 1.281
     - 1.99
     - 83.2, 142.8
   * - var44
     - varactor 4.4
     - 1.501, 1.630, 1.952
     - 0.985, 1.276, 1.145, 1.457
     - 1.98
     - 85.6, 145.6
   * - wide_nswitch
     - nfet switches 3 x 1, varactor 4.4
     - 1.178, 1.394, 1.513
     - 0.799, 1.026, 0.930, 1.196
     - 1.89
     - 101.4, 161.8
   * - wide_nswitch_var
     - nfet switches 3 x 1, varactor 5.0
     - 1.319, 1.524, 1.690
     - 0.882, 1.118, 1.021, 1.299
     - 1.92
     - 104.3, 164.8
   * - wide_switches
     - every switch 3 x 1, varactor 5.0
     - 1.202, 1.389, 1.418
     - 0.804, 1.074, 0.925, 1.195
     - 1.76
     - 116.3, 188.4
   * - wide_switches_var
     - every switch 3 x 1, varactor 6.0
     - 1.356, 1.510, 1.621
     - 0.893, 1.201, 1.052, 1.370
     - 1.82
     - 120.3, 192.6
   * - broad_starving
     - M0n 9 x 1, M0p 18 x 1
     - 1.422, 1.513, 2.173
     - 0.905, 1.181, 1.026, 1.320
     - 2.40
     - 84.2, 142.7

The tuned38 figures are those of ``doc/crossings_benches.csv`` and of the
sign-off run. The varactor scales every step alike and leaves the ratio at
1.98. Wider switches lower the ratio to 1.76 at best, but their gates are
charged every cycle, so the ff power passes the 150 nW row, and a larger
varactor that restores the steps raises the ratio again. Larger starving
devices raise the ff step most and the ratio to 2.40. No set comes near
1.47.

10.2 Attempts
-------------

Three sets, one for each lever, were run with the trim bench at ff and at
the cold crossings with 20 samples (``make attempt-low-step SET=NAME``,
``doc/attempts/NAME_trim_low_step.csv``). The figures are given in the
following table, with the step and residual at their worst sample and the
ranges at the mean less three sigma.

.. list-table::
   :header-rows: 1

   * - Set
     - Corner
     - Step (mV)
     - range, range_plus, range_minus (mV)
     - Residual (steps)
     - Missed
   * - var44
     - ff
     - 2.076
     - 11.41, 11.63, 10.69
     - 0.916
     - step_mismatch
   * - var44
     - ff_0c_0v95
     - 1.089
     - 4.44, 4.60, 3.91
     - 0.993
     - range, range_plus, range_minus
   * - var44
     - ff_0c_1v00
     - 1.406
     - 6.83, 6.65, 6.14
     - 0.835
     - none
   * - var44
     - tt_0c_0v95
     - 1.365
     - 6.04, 6.42, 5.52
     - 0.957
     - range_minus
   * - wide_switches_var
     - ff
     - 1.715
     - 9.26, 8.67, 9.92
     - 0.968
     - none
   * - wide_switches_var
     - ff_0c_0v95
     - 1.034
     - 4.12, 3.48, 4.59
     - 0.993
     - range, range_plus, range_minus
   * - wide_switches_var
     - ff_0c_1v00
     - 1.306
     - 5.88, 5.24, 6.71
     - 0.916
     - range, range_plus
   * - wide_switches_var
     - tt_0c_0v95
     - 1.180
     - 4.84, 4.40, 5.87
     - 0.881
     - range, range_plus, range_minus
   * - broad_starving
     - ff
     - 2.324
     - 12.96, 12.90, 12.25
     - 0.768
     - step_mismatch
   * - broad_starving
     - ff_0c_0v95
     - 1.029
     - 4.04, 3.83, 3.76
     - 0.894
     - range, range_plus, range_minus
   * - broad_starving
     - ff_0c_1v00
     - 1.297
     - 6.12, 5.75, 5.79
     - 0.941
     - range_plus, range_minus
   * - broad_starving
     - tt_0c_0v95
     - 1.162
     - 5.28, 4.97, 5.00
     - 0.928
     - range, range_plus, range_minus

No attempt meets the range at ff_0c_0v95 or tt_0c_0v95. var44 mends
ff_0c_1v00 but misses the step_mismatch row at ff, a signed-off corner.
wide_switches_var holds the ff step but misses the power row at ff, and
broad_starving misses the step_mismatch row at ff. tuned38 stays drawn, and
the range cases stay listed as out of reach on ``signoff/pending``. The
range at 0.95 V needs the step's dependence on the pfet's gm/Id taken out
of the stage, which sizes can't do (section 9.4).

11. Reproduction
================

``doc/sizing_results.csv`` and ``doc/sizing_table.rst`` are written by the
command named on their first lines, run from the project root, and every run
is cached under ``build/study/<set>/runs``, so an interrupted study resumes
where it stopped.
