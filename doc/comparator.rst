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
run``, at tt (37 C), ss (0 C) and ff (70 C), all at 1.0 V. Every bench holds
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

The step bench uses the line pair runner's largest time steps (1 ns at tt,
4 ns at ss and 0.5 ns at ff). At 52 kHz a time point costs 3 to 4 ms and the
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
listed as ``misses:sizing_range_budget_ss``. With VCDL+ at x = 7 and inp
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
