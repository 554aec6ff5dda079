=============================================
OCTD comparator at the corner crossings
=============================================

1. Crossings
============

The block is signed off at tt (37 C), ss (0 C) and ff (70 C), all at 1.0 V.
The specification's ranges allow every process corner of the kit at 0 to
70 C and 0.95 to 1.05 V, so the block is also run at the crossings of those
ranges: the five process corners at 0 C and 70 C, each at 0.95, 1.0 and
1.05 V, and sf and fs at 37 C and 1.0 V. The 32 crossings are the corners of
``signoff/crossings.toml``, which includes the locked limits and the same
cells and benches as the sign-off configuration. Corner names give the
process, the temperature and the supply (``fs_0c_0v95``).

``make crossings`` runs the power, decision and step benches at every
crossing with ``signoff sim``, picks the six worst crossings from the step
figures, runs the trim bench there with 10 mismatch samples, and writes
``doc/crossings_benches.csv`` and ``doc/crossings_trim.csv``. It is not part
of ``make test`` or CI. The run behind every table of sections 2 and 3 is
``make crossings JOBS=5`` on the decks of commit 0b347a7, which took 15.5
minutes of wall time and 68 minutes of CPU time on 8 cores shared with
other runs.

In this kit's model files fs is the corner of the fast pfet and the slow
nfet, and sf the reverse. Single devices of 2 by 1 um at 70 C and 1.0 V
show it, as the following table gives (``python3 -m ligand_timing.leakage
devices``, ``doc/crossings_devices.csv``). The on current is taken at
\|VGS\| = 0.5 V and \|VDS\| = 1.0 V, the off current at VGS = 0.

.. list-table::
   :header-rows: 1

   * - Process
     - nfet on (uA)
     - pfet on (uA)
     - pfet off (nA)
     - pfet \|Vth\| (V)
   * - tt
     - 1.362
     - 1.297
     - 0.384
     - 0.336
   * - ss
     - 0.889
     - 0.484
     - 0.056
     - 0.432
   * - ff
     - 2.028
     - 2.676
     - 2.435
     - 0.241
   * - sf
     - 2.286
     - 0.224
     - 0.017
     - 0.496
   * - fs
     - 0.766
     - 3.773
     - 8.056
     - 0.170

At fs the pfet carries 2.9 times and the nfet 0.56 times the tt current,
and at sf the pfet 0.17 times and the nfet 1.68 times. Only the thresholds
move between these corners in the kit's subcircuits. The fs pfet on current
is 2 % below a square-law figure from its own gm and threshold, which
``tests/test_leakage.py`` holds.

2. Power, decision and step
===========================

The figures of the three short benches at every crossing are given in the
following table (``doc/crossings_benches.csv``). The line is the slower
line at all ones and the gain is that of both lines at x = 0, both from
the step bench. A row that the figure misses is named in the last column.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Power (nW)
     - Decision (us)
     - Step (mV)
     - Line (ns)
     - Gain (ns/mV)
     - Missed
   * - tt_0c_0v95
     - 67.6
     - 0.410
     - 1.015
     - 396.8
     - 7.315
     -
   * - tt_0c_1v00
     - 76.9
     - 0.267
     - 1.281
     - 263.4
     - 4.424
     -
   * - tt_0c_1v05
     - 88.6
     - 0.195
     - 1.650
     - 181.1
     - 2.736
     -
   * - ss_0c_0v95
     - 63.4
     - 1.287
     - 1.222
     - 1269.7
     - 24.426
     -
   * - ss_0c_1v00
     - 73.0
     - 0.832
     - 1.475
     - 828.7
     - 15.106
     -
   * - ss_0c_1v05
     - 82.7
     - 0.566
     - 1.971
     - 552.9
     - 8.803
     -
   * - ff_0c_0v95
     - 74.3
     - 0.195
     - 0.868
     - 182.8
     - 3.018
     -
   * - ff_0c_1v00
     - 84.6
     - 0.137
     - 1.102
     - 126.3
     - 1.864
     -
   * - ff_0c_1v05
     - 94.8
     - 0.102
     - 1.481
     - 90.6
     - 1.150
     -
   * - sf_0c_0v95
     - 63.3
     - 2.816
     - 1.473
     - 2833.4
     - 51.880
     -
   * - sf_0c_1v00
     - 73.3
     - 1.855
     - 1.729
     - 1850.5
     - 33.130
     -
   * - sf_0c_1v05
     - 83.0
     - 1.238
     - 2.055
     - 1227.0
     - 20.718
     - step
   * - fs_0c_0v95
     - 83.4
     - 0.419
     - 0.441
     - 423.2
     - 8.475
     -
   * - fs_0c_1v00
     - 91.9
     - 0.275
     - 0.547
     - 265.1
     - 4.944
     -
   * - fs_0c_1v05
     - 102.7
     - 0.183
     - 0.676
     - 173.8
     - 2.961
     -
   * - tt_70c_0v95
     - 83.2
     - 0.151
     - 1.159
     - 131.4
     - 1.672
     -
   * - tt_70c_1v00
     - 94.3
     - 0.112
     - 1.490
     - 98.6
     - 1.099
     -
   * - tt_70c_1v05
     - 105.2
     - 0.090
     - 1.943
     - 76.7
     - 0.728
     -
   * - ss_70c_0v95
     - 72.0
     - 0.258
     - 1.246
     - 239.6
     - 3.480
     -
   * - ss_70c_1v00
     - 81.4
     - 0.186
     - 1.566
     - 173.8
     - 2.276
     -
   * - ss_70c_1v05
     - 92.4
     - 0.146
     - 1.962
     - 130.1
     - 1.504
     -
   * - ff_70c_0v95
     - 128.6
     - 0.100
     - 1.335
     - 85.9
     - 0.953
     -
   * - ff_70c_1v00
     - 142.8
     - 0.078
     - 1.726
     - 66.8
     - 0.631
     -
   * - ff_70c_1v05
     - 157.3
     - 0.065
     - 2.286
     - 53.7
     - 0.421
     - power, step
   * - sf_70c_0v95
     - 71.3
     - 0.331
     - 2.222
     - 312.1
     - 4.243
     - step
   * - sf_70c_1v00
     - 80.3
     - 0.246
     - 2.475
     - 230.9
     - 2.979
     - step
   * - sf_70c_1v05
     - 90.5
     - 0.190
     - 2.765
     - 173.9
     - 2.099
     - step
   * - fs_70c_0v95
     - 241.8
     - 0.179
     - 0.792
     - 161.9
     - 2.343
     - power
   * - fs_70c_1v00
     - 262.6
     - 0.132
     - 0.975
     - 117.4
     - 1.538
     - power
   * - fs_70c_1v05
     - 284.0
     - 0.099
     - 1.186
     - 87.6
     - 1.025
     - power
   * - sf_37c_1v00
     - 77.1
     - 0.551
     - 2.145
     - 532.2
     - 7.990
     - step
   * - fs_37c_1v00
     - 131.3
     - 0.175
     - 0.745
     - 162.0
     - 2.498
     -

The decision time holds at every crossing, with 2.82 us at sf, 0 C and
0.95 V as the slowest. The step misses 2 mV at six crossings, every one of
them sf at 37 or 70 C or a 1.05 V supply end, and the power misses 150 nW at
every fs crossing at 70 C and at ff, 70 C and 1.05 V.

The step spreads from 0.441 mV (fs_0c_0v95) to 2.765 mV (sf_70c_1v05), a
factor of 6.27 over every crossing. At 1.0 V alone it spreads from
0.547 mV (fs_0c_1v00) to 2.475 mV (sf_70c_1v00), a factor of 4.52. The
supply moves it as much as the skew. At a fixed process and temperature
the step rises by 1.3 to 1.9 between 0.95 and 1.05 V, because the gain
falls faster than the delay change of one varactor as the starving gates,
at VDD/2, move up.

3. Trim at the six worst crossings
==================================

Range and residual depend most on the smallest steps, and the step row on
the largest, so the trim bench runs at both ends: the three crossings of
smallest step and the three of largest step, at most one of each process
and temperature at each end (``ligand_timing/crossings.py``, ``worst``).
The picked crossings and their figures over 10 samples are given in the
following table (``doc/crossings_trim.csv``). Step and residual are the
worst sample, and the ranges are the mean less 3 sigma, as the rows judge
them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step (mV)
     - range (mV)
     - range_plus (mV)
     - range_minus (mV)
     - Residual (steps)
     - Missed
   * - fs_0c_0v95
     - 0.596
     - -0.91
     - -1.72
     - -2.54
     - 0.931
     - range, range_plus, range_minus
   * - fs_37c_1v00
     - 0.812
     - 1.81
     - 1.22
     - 1.59
     - 0.981
     - range, range_plus, range_minus
   * - fs_70c_0v95
     - 0.880
     - 2.12
     - 1.52
     - 1.90
     - 0.940
     - range, range_plus, range_minus
   * - sf_70c_1v05
     - 3.111
     - 16.93
     - 15.57
     - 16.43
     - 0.779
     - step_mismatch
   * - ff_70c_1v05
     - 2.419
     - 13.35
     - 12.20
     - 13.49
     - 0.940
     - step_mismatch
   * - sf_37c_1v00
     - 2.324
     - 11.52
     - 10.08
     - 11.01
     - 0.971
     - step_mismatch

At every fs crossing of the table seven steps do not cover the offset, which
is about the same in millivolts at every corner, so the ranges are missed by
far. The residual holds at all six, now that it is judged against the phase
detector's own next step (``doc/comparator.rst``, section 8). The range at
every crossing of small step is given in section 3.1.

3.1 Range at the low-step crossings
-----------------------------------

The range of a sample is about seven steps less its own offset, so it is
missed wherever seven steps less three sigma of the offset fall under 6 mV.
With an offset sigma of up to 1.33 mV that can happen at any crossing whose
step bench reads under 1.4 mV. The trim bench therefore runs at all 15 such
crossings with 40 samples (``make crossings-low-step``, the rows
range_low_step and range_low_step_missed of ``signoff/crossings.toml`` and
their plus and minus rows). The figures are given in the following table
(``doc/crossings_trim_low_step.csv``), with the step and residual at their
worst sample and the ranges at the mean less three sigma. The table was
written from two ``signoff sim`` runs of the target's command, split by
corner (the eight non-fs crossings, then the seven fs ones). fs_70c_1v05
samples 1, 5 and 10 of the fs run read the same range_plus to every printed
digit as in ``signoff run``, which ran them beside other corners, so a
sample's figures do not depend on the split.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step bench (mV)
     - Worst step (mV)
     - range (mV)
     - range_plus (mV)
     - range_minus (mV)
     - Residual (steps)
     - Missed
   * - tt_0c_0v95
     - 1.015
     - 1.200
     - 4.90
     - 4.52
     - 4.68
     - 0.983
     - range, range_plus, range_minus
   * - tt_0c_1v00
     - 1.281
     - 1.522
     - 6.99
     - 6.49
     - 6.77
     - 0.995
     - none
   * - tt_70c_0v95
     - 1.159
     - 1.290
     - 5.95
     - 5.61
     - 5.79
     - 0.975
     - range, range_plus, range_minus
   * - ss_0c_0v95
     - 1.222
     - 1.451
     - 6.03
     - 5.58
     - 5.83
     - 0.995
     - range_plus, range_minus
   * - ss_70c_0v95
     - 1.246
     - 1.436
     - 6.84
     - 6.40
     - 6.56
     - 0.964
     - none
   * - ff_0c_0v95
     - 0.868
     - 1.038
     - 3.69
     - 3.24
     - 3.44
     - 0.993
     - range, range_plus, range_minus
   * - ff_0c_1v00
     - 1.102
     - 1.261
     - 5.59
     - 5.17
     - 5.27
     - 0.840
     - range, range_plus, range_minus
   * - ff_70c_0v95
     - 1.335
     - 1.453
     - 6.94
     - 6.62
     - 6.84
     - 0.919
     - none
   * - fs_0c_0v95
     - 0.441
     - 0.596
     - -0.02
     - -0.55
     - -0.93
     - 0.975
     - range, range_plus, range_minus
   * - fs_0c_1v00
     - 0.547
     - 0.698
     - 1.01
     - 0.58
     - 0.85
     - 0.996
     - range, range_plus, range_minus
   * - fs_0c_1v05
     - 0.676
     - 0.810
     - 1.94
     - 1.62
     - 1.86
     - 0.992
     - range, range_plus, range_minus
   * - fs_37c_1v00
     - 0.745
     - 0.822
     - 2.50
     - 2.16
     - 2.32
     - 0.981
     - range, range_plus, range_minus
   * - fs_70c_0v95
     - 0.792
     - 0.889
     - 2.83
     - 2.49
     - 2.64
     - 0.993
     - range, range_plus, range_minus
   * - fs_70c_1v00
     - 0.975
     - 1.081
     - 4.16
     - 3.83
     - 3.97
     - 0.937
     - range, range_plus, range_minus
   * - fs_70c_1v05
     - 1.186
     - 1.291
     - 5.71
     - 5.38
     - 5.55
     - 0.998
     - range, range_plus, range_minus

Besides every fs crossing, the range rows are missed at tt at 0.95 V at both
temperatures, at ss and ff at 0 C and 0.95 V, and at ff at 0 C and 1.0 V. At
each of them one varactor moves the trip point by 0.87 to 1.22 mV in the
step bench, while range_plus spreads over the samples with a sigma of 0.84
to 0.99 mV. ff_0c_1v00 reads a mean range_plus of 7.80 mV and a largest step
of 1.261 mV, and every sample still calibrates to within one step. The cases
met clear 6 mV by 0.40 to 0.62 mV (tt_0c_1v00, ss_70c_0v95 and ff_70c_0v95),
and range at ss_0c_0v95 by 0.03 mV. The fs figures replace the 10-sample
ones of the table above, and fs_0c_1v00, fs_0c_1v05 and fs_70c_1v00, which
had not been run, miss as well. The trim runs at the fast 0 C crossings
carry the time-step error of section 4.1. The sizes that were tried against
these misses are in ``doc/sizing.rst``, section 10, and every case is a
``crossings:`` row of ``signoff/pending``.

4. Benches at the crossings
===========================

4.1 Time step
-------------

Every bench takes its largest time step from the temperature, which held
at tt, ss and ff but not at a fast line at 0 C. At ff, 0 C and 1.05 V the
line of 91 ns spanned only 23 steps of 4 ns, the step bench read a gain of
0.065 ns/mV for one line against 0.69 ns/mV for the other, and it printed a
step of 2.52 mV. The step and trim benches therefore hold the largest step
to a 120th of the slower line, which leaves tt, ss and ff at 1.0 V on the
temperature's step (the ff line of 66.8 ns is 134 such steps). Each bench
was then compared with a run at a tenth of its step (``refine = 10``), as
the following table gives (``signoff sim signoff/crossings.toml step
--corner ... --at refine=1,10``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Largest step (ns)
     - Step at refine 1 (mV)
     - Step at refine 10 (mV)
     - Difference
   * - ff_0c_1v05
     - 0.755
     - 1.481
     - 1.452
     - +2.0 %
   * - ff_0c_1v00
     - 1.05
     - 1.102
     - 1.092
     - +1.0 %
   * - tt_0c_1v05
     - 1.51
     - 1.650
     - 1.615
     - +2.2 %
   * - fs_0c_1v05
     - 1.45
     - 0.676
     - 0.673
     - +0.5 %
   * - fs_0c_1v00
     - 2.21
     - 0.547
     - 0.530
     - +3.2 %
   * - sf_70c_1v05
     - 0.5
     - 2.765
     - 2.761
     - +0.1 %

Before the change the first four crossings read 2.518, 1.396, 1.581 and
0.773 mV, and fs_0c_1v00 read 0.613 mV. The remaining error is largest at
fs, 0 C and 1.0 V, where the bench reads 3.2 % high, and the stage split of
section 5, run at 0.2 ns, gives 0.526 mV there. At the other 1.0 V
crossings the split agrees with the bench within 1.1 %.

The trim bench was compared the same way at the named corners and at three
crossings, with no mismatch (``signoff sim signoff/crossings.toml trim
--samples 0 --at refine=1,10``). The figures that move most are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (ns)
     - Figure
     - Refine 1
     - Refine 10
     - Difference
   * - tt
     - 1.0
     - step_mv, range_mv
     - 1.356, 9.414
     - 1.344, 9.419
     - +0.9 %, -0.1 %
   * - ff
     - 0.5
     - step_mv, range_mv
     - 1.760, 12.196
     - 1.760, 12.178
     - 0.0 %, +0.1 %
   * - sf_0c_0v95
     - 4.0
     - step_mv, range_mv
     - 1.404, 9.748
     - 1.407, 9.710
     - -0.2 %, +0.4 %
   * - fs_70c_1v05
     - 0.5
     - step_mv, range_mv
     - 1.218, 8.453
     - 1.223, 8.469
     - -0.4 %, -0.2 %
   * - fs_0c_1v05
     - 1.45
     - range_plus_mv, range_mv
     - 4.535, 4.535
     - 4.838, 4.770
     - -6.3 %, -4.9 %

The named corners and the slow crossings hold within 1 %. At fs, 0 C and
1.05 V the trim bench reads range_plus 6.3 % low at its step, and a run at
a hundredth of it agrees with the tenth within 0.15 %. The fast lines at
0 C therefore need a finer step than a 120th of the line in the trim bench,
and their trim figures carry that error. The range at fs, 0 C misses 6 mV
by more than the error either way. The power and decision benches held
within 1.1 % at sf_0c_0v95, fs_70c_1v05 and fs_0c_1v05. The runs at the
crossings of this table and of sections 4.2 to 4.4 are collected in
``doc/crossings_checks.csv`` by the command in its first line. The tt and
ff trim runs and the step runs of the first table were made with the
commands named above and are not collected there.

4.2 Transient windows
---------------------

The slowest line of every crossing is that of sf at 0 C and 0.95 V. With
the planted fault that doubles the varactors (``tests/faults/
varactor_width_doubled.patch`` applied to a copy), the benches at that
crossing gave the windows of the following table.

.. list-table::
   :header-rows: 1

   * - Window
     - Length (us)
     - Line (us)
     - Faulted line (us)
     - Window over faulted line
   * - step bench, sizing conversion
     - 5.0
     - 2.833
     - 3.845
     - 1.29
   * - trim bench, first conversion
     - 5.01
     - 2.833
     - 3.845
     - 1.30
   * - decision bench, read-out after the edge
     - 9.595
     - 2.872
     - 3.904
     - 2.46
   * - power bench, high phase
     - 9.614
     - 2.862
     - 3.838
     - 2.50

Every window holds the slowest faulted line. With the fault the step at
that crossing is 1.915 mV, under the 2 mV row, so the fault is caught at
tt, ss and ff, where it runs in sign-off, and not at every crossing.

4.3 RC extraction
-----------------

The block was extracted once with resistance (``signoff/crossings_rc.toml``,
``parasitics = "rc"``), which adds 15 702 resistors and keeps the same
687.6 fF of wiring, and run at tt and ff beside the C-only extraction of
the same commit. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, rc / C
     - ff, rc / C
   * - Power (nW)
     - 82.82 / 83.21 (-0.5 %)
     - 142.56 / 142.83 (-0.2 %)
   * - Decision (us)
     - 0.1589 / 0.1542 (+3.1 %)
     - 0.0787 / 0.0779 (+1.0 %)
   * - Step (mV)
     - 1.331 / 1.333 (-0.2 %)
     - 1.734 / 1.726 (+0.5 %)

The line delay moves by 0.5 % at tt and 0.8 % at ff, because the delay is
set by device and varactor capacitance on starved currents of a few
hundred nanoamperes, not by wire resistance. A bench on the rc netlist
costs 49 to 65 times the CPU time of the C-only one (the step bench at tt
1222 s against 19 s), so the trim rows alone would take about 40 hours of
CPU. The sign-off configuration stays on the C-only extraction, because no
figure moves by more than a tenth of its margin to its row and the cost is
out of reach of the CI hour.

4.4 Resistor and capacitor corners
----------------------------------

The block holds no kit resistor or capacitor (the varactors are pfets and
the wiring capacitors are fixed values of the extraction), so the kit's res
and cap corners change none of its figures. ff with both at high and ss with
both at low (``signoff/crossings_rescap.toml``) gave the plain ff and ss
figures in every printed digit: 142.83243 nW, 0.07786236 us and
1.7258221682 mV at ff, and 73.048664 nW, 0.8318329 us and 1.4752320284 mV
at ss.

5. Why the step follows the skew
================================

5.1 Stage split
---------------

The step of one bit is the delay that its varactor adds to the rising edge
of a CSIp output, divided by the gain. The extracted line pair was run
through three conversions at each process corner at 0 C and 70 C (1.0 V):
all ones, bit 3 cleared in both lines, and all ones at +2 mV for the gain.
Every stage delay was split into its CSIn and CSIp halves between VDD/2
crossings. Bit 3 loads st4, and the table gives the line's sums, the delay
change of the bit and where it falls (``python3 -m ligand_timing.mechanism``,
``doc/crossings_split.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Line (ns)
     - CSIn (ns)
     - CSIp (ns)
     - CSIp share
     - Change (ns)
     - Of stage 4 CSIp
     - Of line
   * - tt, 0 C
     - 261.0
     - 88.6
     - 172.4
     - 0.66
     - 5.40
     - 27.2 %
     - 2.07 %
   * - tt, 70 C
     - 97.9
     - 39.3
     - 58.6
     - 0.60
     - 1.58
     - 23.5 %
     - 1.61 %
   * - ss, 0 C
     - 818.1
     - 176.0
     - 642.2
     - 0.78
     - 20.62
     - 27.6 %
     - 2.52 %
   * - ss, 70 C
     - 172.3
     - 59.6
     - 112.7
     - 0.65
     - 3.37
     - 26.0 %
     - 1.96 %
   * - ff, 0 C
     - 124.9
     - 51.9
     - 73.0
     - 0.58
     - 1.97
     - 23.5 %
     - 1.57 %
   * - ff, 70 C
     - 66.3
     - 28.5
     - 37.7
     - 0.57
     - 1.06
     - 24.5 %
     - 1.59 %
   * - sf, 0 C
     - 1817
     - -23.3
     - 1841
     - 1.01
     - 51.09
     - 23.6 %
     - 2.81 %
   * - sf, 70 C
     - 227.5
     - 34.8
     - 192.8
     - 0.85
     - 6.66
     - 29.6 %
     - 2.93 %
   * - fs, 0 C
     - 263.5
     - 178.5
     - 85.0
     - 0.32
     - 2.55
     - 26.1 %
     - 0.97 %
   * - fs, 70 C
     - 116.7
     - 72.9
     - 43.8
     - 0.38
     - 1.46
     - 28.9 %
     - 1.25 %

The change falls in the CSIp half of stage 4 at every corner, and the next
CSIn moves by 0.12 ns or less. Its share of that CSIp half stays between 24
and 30 %, a factor of 1.14 between fs at 0 C and sf at 70 C. The CSIp share
of the line moves from 0.32 to 0.85, a factor of 2.6, and that carries the
spread of the varactor's share of the line (0.97 to 2.93 %). The first of
the two causes, the share of the line spent in CSIp, is therefore the one
that makes the step follow the skew. At sf and 0 C the CSIn sum is negative
because the next stage trips below VDD/2 (0.49 V), so part of the CSIp
delay measured to VDD/2 is spent after the CSIn input has already tripped.

5.2 Varactor and the next stage's trip point
--------------------------------------------

A trimmable varactor was swept from 0 V to VDD with its bit at 1 and at 0,
and the voltage of st4 at the moment the next CSIn output crosses VDD/2 was
read from the transient of section 5.1. The charge that the varactor adds,
bit 1 less bit 0, from 0 V up to that trip voltage is given in the
following table (``doc/crossings_varactor.csv``, same command).

.. list-table::
   :header-rows: 1

   * - Corner
     - C at 0.1 V, bit 1 / 0 (fF)
     - C at 0.5 V, bit 1 / 0 (fF)
     - C at 0.9 V, bit 1 / 0 (fF)
     - Trip voltage (V)
     - Added charge (fC)
   * - tt, 0 C
     - 27.4 / 6.1
     - 10.8 / 6.9
     - 8.2 / 8.1
     - 0.855
     - 8.07
   * - tt, 70 C
     - 27.9 / 5.9
     - 17.4 / 6.6
     - 8.2 / 7.6
     - 0.939
     - 11.01
   * - ss, 0 C
     - 25.3 / 6.3
     - 8.7 / 7.1
     - 8.5 / 8.5
     - 0.684
     - 5.99
   * - ss, 70 C
     - 26.9 / 6.1
     - 13.3 / 6.8
     - 8.2 / 7.9
     - 0.871
     - 8.91
   * - ff, 0 C
     - 28.4 / 6.0
     - 15.2 / 6.7
     - 8.0 / 7.8
     - 0.961
     - 10.22
   * - ff, 70 C
     - 28.5 / 5.8
     - 21.5 / 6.5
     - 8.7 / 7.4
     - 0.942
     - 13.12
   * - sf, 0 C
     - 23.1 / 6.4
     - 8.1 / 7.3
     - 8.7 / 8.7
     - 0.494
     - 4.63
   * - sf, 70 C
     - 25.9 / 6.2
     - 11.2 / 6.9
     - 8.3 / 8.2
     - 0.619
     - 7.39
   * - fs, 0 C
     - 28.8 / 5.9
     - 19.1 / 6.6
     - 7.9 / 7.6
     - 0.994
     - 11.80
   * - fs, 70 C
     - 28.8 / 5.8
     - 23.9 / 6.3
     - 9.5 / 7.2
     - 0.988
     - 14.69

The second cause, the part of the swing over which the varactor stays
inverted, works against the first. At fs the pfet's low threshold keeps the
varactor inverted higher up the swing and the slow nfet of the next CSIn
trips only near VDD, so the varactor adds 11.8 to 14.7 fC, against 4.6 to
7.4 fC at sf. Per unit of CSIp current the fs varactor costs more delay,
but the CSIp half is a small part of the fs line, and the gain, which both
halves set, is not reduced with it.

5.3 Temperature
---------------

Between 0 C and 70 C the step bench's step moved by a factor of 1.43 at sf
(1.729 to 2.475 mV) and 1.78 at fs (0.547 to 0.975 mV) in the run of
section 2. The figure of 1.59 at fs that started this study came from the
step bench with a 4 ns time step at 0 C (section 4.1). The step is the
varactor's share of the line times the line over the gain, and the stage
split gives each factor, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Process
     - Step, 70 C over 0 C
     - Varactor share of the line
     - Line over gain
     - CSIp slope voltage
     - Added charge
   * - sf
     - 1.52
     - 1.04
     - 1.46
     - 1.54
     - 1.59
   * - fs
     - 1.84
     - 1.29
     - 1.43
     - 1.49
     - 1.25
   * - tt
     - 1.17
     - 0.78
     - 1.50
     - 1.65
     - 1.36
   * - ff
     - 1.56
     - 1.01
     - 1.55
     - 1.64
     - 1.28
   * - ss
     - 1.09
     - 0.78
     - 1.40
     - 1.53
     - 1.49

In weak inversion the line over the gain is the slope voltage n kT/q, which
the absolute temperatures alone move by 343/273 = 1.26. The measured factor
is 1.40 to 1.55 at every process, because the starving devices' thresholds
fall by about 1 mV/K, so at 70 C the gate at VDD/2 has more overdrive and
the starving pfet moves from weak toward moderate inversion. The CSIp
slope voltage (the CSIp half's delay over its sensitivity to its gate)
rises from 47.5 to 73.0 mV at sf, which is n rising from 2.0 to 2.5. That
is the rest of the temperature factor at sf. At fs the varactor's share of
the line also rises by 1.29, because the added charge rises by 1.25 and the
CSIn halves, which dominate the fs line, speed up more than the CSIp half
(0.41 against 0.52 of their 0 C delays).

5.4 Hand calculation
--------------------

The step of one bit is the added charge over the CSIp current, divided by
the bench's gain. The current is taken from an operating point of the CSIp
stage with its output at half the trip voltage and its input at the voltage
that mid4 has at that moment of the transient. The calculation is compared
with the step bench's step of VCDL+ at the same bit in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Added charge (fC)
     - CSIp current (uA)
     - Delay change (ns)
     - Gain (ns/mV)
     - Hand step (mV)
     - Bench step (mV)
     - Hand over bench
   * - sf_70c_1v00
     - 7.39
     - 1.112
     - 6.64
     - 2.703
     - 2.457
     - 2.469
     - 0.995
   * - fs_0c_1v00
     - 11.80
     - 3.784
     - 3.12
     - 4.847
     - 0.644
     - 0.541
     - 1.19

At sf the hand figure is within 0.5 %. At fs it is 19 % high, because the
CSIn of the same stage is the slow half there and mid4 is still at 0.32 V
while st4 rises, so the series switch M1p is only partly on. With the
switch fully on the current is 8.15 uA and the hand step 0.57 of the
bench's, so the two currents bracket it. ``tests/test_mechanism.py`` fails
the hand calculation at a ratio past 1.25 either way, so a doubled charge or
a swapped bit sense is caught.

5.5 Delay model
---------------

The characterisation and the delay model were extended to sf and fs at 0,
37 and 70 C (``doc/delay_model.rst``, section 8). Against the step bench of
section 2 the model holds line delay, gain, varactor delay and step within
10 % at five of the six skewed corners. At sf and 0 C it misses the gain by
+11.8 % and the step by -11.1 %. Its equations follow a schematic line with
the mean wiring lumped on each node within 1.7 %, so the term that misses
is the wiring, which the extracted line carries in a way that lowers its
gain by 10 % against the lumped figure where Idp is smallest. The
varactor term, which takes the swing as fixed, is 3 to 11 % high against
the schematic line at fs (11 % at 0 C), where the next stage trips near VDD
(section 5.2), and within 2.2 % at every other corner. The model's step on
the schematic line misses by +15.4 % at fs and 0 C and +11.4 % at fs and
37 C for that reason.

5.6 gm/Id of the starving devices
---------------------------------

The delay of a line stage is set by its two starving devices, the nfet
(starve_nw x starve_nl) and the pfet (starve_pw x starve_pl) of
``ligand_timing/sizing.json``, whose gates sit at VDD/2. Each is run alone at
every process, at 0 C and 70 C and at 0.95, 1.0 and 1.05 V, with its drain
at VDD/2 and its source and body on its rail
(``python3 -m ligand_timing.leakage starving``,
``benches/crossings/starving_op.sp``, ``doc/crossings_starving.csv``).
gm/Id is taken twice, from the model's gm at the operating point and from
the log of the drain current with the gate moved 5 mV either way. The two
figures must agree within 5 % at every crossing, or the command fails and
no table is written. They agree within 0.30 % (fs_70c_1v05, pfet). The
figures at 1.0 V are given in the following table.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - nfet gm/Id (1/V)
     - pfet gm/Id (1/V)
     - nfet Vth (V)
     - pfet \|Vth\| (V)
   * - tt
     - 0
     - 22.57
     - 17.32
     - 0.506
     - 0.522
   * - tt
     - 70
     - 17.18
     - 11.31
     - 0.446
     - 0.392
   * - ss
     - 0
     - 23.93
     - 19.24
     - 0.528
     - 0.615
   * - ss
     - 70
     - 18.41
     - 14.34
     - 0.468
     - 0.485
   * - ff
     - 0
     - 21.05
     - 14.03
     - 0.485
     - 0.428
   * - ff
     - 70
     - 15.88
     - 8.57
     - 0.425
     - 0.299
   * - sf
     - 0
     - 20.31
     - 21.50
     - 0.475
     - 0.676
   * - sf
     - 70
     - 15.28
     - 15.93
     - 0.415
     - 0.546
   * - fs
     - 0
     - 24.47
     - 11.22
     - 0.537
     - 0.361
   * - fs
     - 70
     - 18.91
     - 7.12
     - 0.477
     - 0.232

Over the 30 crossings the nfet's gm/Id runs from 13.72 /V (sf_70c_1v05) to
25.83 /V (fs_0c_0v95), a factor of 1.88, and the pfet's from 6.67 /V
(fs_70c_1v05) to 22.74 /V (sf_0c_0v95), a factor of 3.41. gm/Id falls as
VDD rises, because the gate overdrive rises with it. The pfet's threshold
at fs and 70 C reads 0.232 V here, against 0.170 V for the 2 x 1 um device
at \|VDS\| = 1 V of section 1. In weak inversion gm/Id is 1/(n UT), so with
n from 1.2 to 1.8 and UT = 23.5 mV at 0 C the nfet at ss_0c_0v95 must read
23.6 to 35.5 /V. It reads 25.34 /V, which ``tests/test_leakage.py`` holds.

6. Leakage
==========

The power at fs and 70 C is leakage of the pfets that are off with VDD
across them. Every device's current was read at the end of each half of a
52 kHz conversion, in reset (clock low) and in hold (clock high, after the
decision), and charged to the device that holds the voltage
(``python3 -m ligand_timing.leakage breakdown``,
``doc/crossings_leakage.csv``). A plain operating point was not used,
because with the clock low it settles the phase detector's latch in its
metastable state and reads 2.85 uA. The breakdown at fs, 70 C and 1.0 V is
given in the following table, with every group below 0.1 nA left out.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Reset (nA)
     - Hold (nA)
     - Average (nA)
   * - M1p
     - 18
     - 144.74
     - 0.00
     - 72.37
   * - M2p
     - 18
     - 0.00
     - 144.94
     - 72.47
   * - Phase detector pfets
     - 16
     - 15.99
     - 25.59
     - 20.79
   * - Sum of devices
     - 284
     - 160.84
     - 170.65
     - 165.75
   * - Supply of the extracted block
     -
     - 160.90
     - 170.72
     - 165.81

M1p of every CSIp leaks in reset and M2p of every CSIn in hold, each in
series with nothing that blocks it, and 18 of them at 8.04 nA each match
the single-device off current of section 1. The same breakdown at ff, 70 C
and 1.05 V gives 44.49 nA of M1p in reset, 44.51 nA of M2p in hold and
6.08 nA of the detector's pfets on average, 51.03 nA in all (53.6 nW). At ff,
70 C and 1.0 V the average is 50.20 nA.

The leakage is compared with the power bench less the switching part in the
following table. The switching part is the C V^2 f bound of
``doc/comparator.rst``, section 6 (97.6 nW at 1.0 V, scaled by V^2).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench (nW)
     - Bench less bound (nW)
     - Leakage (nW)
     - Switching over bound
   * - fs_70c_1v00
     - 262.6
     - 165.0
     - 165.8
     - 0.99
   * - ff_70c_1v05
     - 157.3
     - 49.7
     - 53.6
     - 0.96
   * - ff_70c_1v00
     - 142.8
     - 45.2
     - 50.2
     - 0.95

At 70 C the switching part is therefore 0.95 to 0.99 of the bound, against
0.85 at tt, and the leakage alone at fs and 70 C is over the 150 nW row.

7. Listed misses
================

Every crossing that misses a row is a ``crossings:`` row of
``signoff/pending`` with its figure. The cases are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Mechanism
     - Crossings
     - Row
     - Worst figure
   * - Step follows the CSIp share (sf) and the supply
     - sf_0c_1v05, sf_37c_1v00, sf_70c_0v95, sf_70c_1v00, sf_70c_1v05, ff_70c_1v05
     - step, 2 mV
     - 2.765 mV at sf_70c_1v05
   * - Same, over mismatch samples
     - sf_70c_1v05, sf_37c_1v00, ff_70c_1v05
     - step_mismatch, 2 mV
     - 3.111 mV at sf_70c_1v05
   * - Small step at fs
     - every fs crossing
     - range, range_plus and range_minus, 6 mV at 3 sigma
     - -0.93 mV at fs_0c_0v95
   * - Small step at low supply and 0 C
     - tt_0c_0v95, tt_70c_0v95, ss_0c_0v95, ff_0c_0v95, ff_0c_1v00
     - range_plus and range_minus, and range except at ss_0c_0v95
     - 3.24 mV at ff_0c_0v95
   * - Off-pfet leakage at fs and ff
     - fs_70c_0v95, fs_70c_1v00, fs_70c_1v05, ff_70c_1v05
     - power, 150 nW
     - 284.0 nW at fs_70c_1v05
   * - Model gain against the extracted line
     - sf_0c_1v00
     - model within 10 % of the step bench
     - gain +11.8 %
   * - Model varactor term with the fixed swing
     - fs at 0 C and 37 C, 1.0 V
     - model step within 10 % of the schematic line
     - +15.4 % at fs, 0 C

The step, range and power cases stay listed as out of reach after the
three attempts of the sizing round for the crossings (``doc/sizing.rst``,
section 9), and the range cases at low supply and 0 C after the three
attempts of section 10 there. Three crossings also run in every ``signoff run``, so that CI
holds the figures there (``doc/comparator.rst``, section 9).

8. What the next sizing round must change
=========================================

The step's spread is set by how much of the line the CSIp half holds, not
by the varactor. A stage in which CSIp sets most of the delay at every
corner, with the CSIn half fast at fs, keeps the varactor's share of the
line from following the skew. Its ratio at 1.0 V must come down from 4.5 to
about 1.48 over every crossing, supply ends included, and the supply ends
alone move the step by 1.3 to 1.9 at a fixed corner, so the step's supply
and temperature dependence are targets of their own. The temperature factor
beyond 1.26 comes from the starving devices leaving weak inversion as their
thresholds fall, so a longer or lower-current starving device that stays
in weak inversion at 70 C is a candidate.

The power at fs and 70 C needs the off pfets cut by about half at least:
M1p and M2p carry 87 % of the leakage and the phase detector's pfets 12 %.
Longer, narrower or stacked off pfets must be weighed against the sf step
and the ss line delay, and the power must hold at ff and fs at 70 C and
1.05 V.

The sizing round of ``doc/sizing.rst``, section 9, tried both with sizes
alone. A faster CSIn raised the step at every corner and most at the fast-p
corners, as the pfet's gm/Id of section 5.6 predicts, and no set of the
round brought the spread under 5.6 over its corners or 5.94 over every
crossing. Longer and narrower pfet switches cut the fs power to 158.2 nW at
best, at a cost of the ff step. The drawn set stays tuned38, and the next
round needs a change to the stage.
