=============================================
VCDL delay model
=============================================

1. Model
========

``ligand_timing/model/delay.py`` writes eqs. 1 to 8 of the reference paper
(Offset-calibrated time-domain comparator for a 10-bit SAR ADC, sections III
and IV) as code. A stage is a CSIn, whose delay is set by the starving nfet
current Idn into CL1, and a CSIp, whose delay is set by the starving pfet
current Idp into CL2 and the varactor. The line delay sums seven trimmable
stages and two dummies, the gain follows from gm/I of both starving devices,
and the offset sigma from the relative spread of both starving currents with
5 % on the varactor.

Two terms differ from the paper. The paper scales the whole CSIp delay by one
factor (1 + eta_p), which gave too large a stage step in a chain of the
starting sizes, because the input edge sets part of the CSIp delay and that
part does not scale with the load. The run that showed this is not recorded,
so the size of the error is not given here. The model therefore removes a
cleared varactor's share with its own factor (1 + eta_v), measured in the same
chain from the delays with the bit at 1 and at 0.

The paper also takes every delay as inversely proportional to its own
starving current, so that a stage adds gm/I n x tdn + gm/I p x tdp to the
gain. The model instead weighs each gm/I with the delay that its current
actually sets, kappa_n x tdn for Idn and kappa_p x tdp for Idp, and a cleared
bit takes kappa_v of its own delay off the Idp part (section 2). The
mismatch of eq. 4 and the step spread use the same parts. Without eta_v and
the kappa factors the model is the paper's.

Eq. 7 as the paper writes it is reported as a margin and is negative at every
corner, as the design review found (R8). The model sizes the varactor by the
step's own spread at ff and by eq. 8 at every corner instead (section 6).

2. Delay set by the starving currents
=====================================

With every delay taken as set by its own current, the stage gain of the
characterisation chain comes out 14, 12 and 16 % above the chain's own at tt,
ss and ff. The line delays held, so on the tuned sizes this error alone made
the gain 13 to 18 % high and the step 10 to 15 % low against the extracted
pair (section 4).

The chain therefore also moves each bias alone by 5 mV, the nfet bias in one
pair of chains and the pfet bias in another, and a third pair moves the pfet
bias with bit 0 on the stage under test. The delay each current sets is the
stage delay moved per volt over gm/I of its device, and the kappa factors are
that delay over tdn, tdp and tdp(1) - tdp(0). The following table gives them
for the tuned38 sizes from ``python3 -m ligand_timing.model.characterise
--extracted build/extracted/delay_line.spice``, with the stage gain of the
paper's form and of the chain.

.. list-table::
   :header-rows: 1

   * - Corner
     - tdn, tdp (ns)
     - kappa n, p, v
     - Stage delay set by neither (%)
     - M0p drain-source (V)
     - Stage gain, paper form / chain (ns/mV)
   * - tt
     - 4.57, 8.65
     - 1.23, 0.57, 0.89
     - 20
     - 0.27
     - 0.1969 / 0.1724
   * - ss
     - 14.81, 66.39
     - 0.69, 0.95, 0.98
     - 10
     - 0.33
     - 1.628 / 1.457
   * - ff
     - 2.54, 3.76
     - 1.21, 0.29, 0.44
     - 34
     - 0.19
     - 0.0657 / 0.0567

Only part of the CSIp delay is set by Idp, 57 % at tt and 29 % at ff. The
rest follows the input edge, which Idn sets, or neither current. The share
falls with the M0p drain-source voltage at the start of the edge, which is
consistent with the 2 by 1 um series switch taking over from the 12 um
starving pfet. The
Idn part exceeds tdn at tt and ff, because the mid edge that M0n sets also
paces the following CSIp. The paper's form counts the whole of both half
delays in the gain, including the 10 to 34 % of the stage set by neither
current, and so overstates it at every corner. The gains of the two biases
moved alone sum to the chain's gain with both moved within 0.1 % at every
corner.

3. Parameters
=============

The parameters are measured by the command of section 2 (``make
characterise``) on one stage of the drawn sizes inside a short schematic
chain, at each locked corner and at the skewed crossings of section 8, and
the mean wiring of the extracted ``delay_line`` (abutted rows) is added to
CL1 (4.8 fF) and CL2 (5.0 fF). The results are written to
``ligand_timing/model/characterisation.json`` and are given for the tuned38
sizes in the following table. The kit's varactor spread is the relative
spread of Cvar(1) - Cvar(0) over 40 mismatch samples of the drawn varactor,
recorded as ``sigma_cvar_kit``. The model keeps the paper's 5 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idn (nA)
     - Idp (nA)
     - gm/I n, p (1/V)
     - CL1, CL2 (fF)
     - Cvar bit 1, 0 (fF)
     - eta n, p, v
     - kappa n, p, v
     - sigma tdn, tdp
     - Varactor spread, kit (%)
   * - tt
     - 2503
     - 3655
     - 19.8, 12.3
     - 21.9, 24.6
     - 23.7, 6.3
     - -0.17, 0.17, -0.17
     - 1.23, 0.57, 0.89
     - 0.043, 0.040
     - 0.98
   * - ss
     - 847
     - 292
     - 24.2, 19.1
     - 20.8, 19.5
     - 18.3, 6.6
     - 0.04, -0.10, -0.21
     - 0.69, 0.95, 0.98
     - 0.053, 0.058
     - 1.92
   * - ff
     - 5397
     - 11814
     - 16.1, 6.6
     - 25.0, 29.4
     - 26.7, 6.0
     - -0.13, 0.43, -0.03
     - 1.21, 0.29, 0.44
     - 0.035, 0.028
     - 0.43

The same run holds the model against a nine-stage schematic line of the
chain's stage. Gain and step there are within 3 % at tt, ss and ff, where the
paper's form gave the gain 11 to 13 % high.

4. Model against ngspice
========================

The model is held to the extracted ``line_pair`` cell, run by
``ligand_timing/model/line_pair.py`` with both words at all ones and with one
bit of VCDL+ cleared, within 10 %. The tt comparison is a test
(``tests/test_compare.py``), which first checks that the extracted pair
carries the drawn starving and varactor widths. ``make compare``
(``python3 -m ligand_timing.model.compare --output doc/model_vs_ngspice.csv``)
recorded tt, ss and ff on the extraction of the tuned38 sizes
(``build/extracted/line_pair.spice`` from ``make extract``), from which the
following table is taken. The same file holds the skewed crossings against
the step bench (section 8). The ngspice figures agree with the tuned38 rows of
the sizing round on the pair (``doc/sizing_pair_round.csv``) to the digits
given there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line delay, model / ngspice (ns)
     - Gain, model / ngspice (ns/mV)
     - Step, model / ngspice (mV)
   * - tt
     - 139.6 / 139.7 (-0.1 %)
     - 1.898 / 1.860 (+2.1 %)
     - 1.300 / 1.291 (+0.7 %)
   * - ss
     - 863 / 817 (+5.6 %)
     - 15.45 / 14.70 (+5.2 %)
     - 1.340 / 1.402 (-4.4 %)
   * - ff
     - 65.5 / 66.3 (-1.3 %)
     - 0.6227 / 0.6195 (+0.5 %)
     - 1.661 / 1.700 (-2.3 %)

The first attempt at the cause (section 2) met 10 % at every corner. Before
it, the same comparison on the tuned sizes gave the gain +13.5, +18.1 and
+13.0 % and the step -10.4, -14.9 and -13.5 % at tt, ss and ff.

5. Step spread
==============

The spread of a step over mismatch samples (``step_sigma``) is the step
times the root sum of squares of three relative terms: kappa_v of the M0p
current spread and the varactor spread, which move the delay of the one
cleared varactor, and the spread of the gain, to which each of the 18 CSIp
and 18 CSIn of both lines adds gm/I times the delay its current sets, over
two. ``tests/test_model.py`` holds the formula to hand calculations for a
round-number stage, in the paper's form and with kappa factors. The paper's
form agreed with the formula as it stood, so no term was changed apart from
the kappa factors.

The following table compares the spread of the largest ff step (x = 6,
1.685 mV in the model of the tuned38 sizes) with the sizing study's figures.

.. list-table::
   :header-rows: 1

   * - Source
     - Varactor spread
     - ff step sigma (mV)
   * - Model, ``python3 -m ligand_timing.model.delay``
     - 5 %
     - 0.086
   * - Model, ``python3 -m ligand_timing.model.delay --varactor-sigma 0.004``
     - 0.4 %
     - 0.018
   * - Sizing study on the abutted pair, set tuned38 (``doc/sizing_pair_round.csv``, ``step_ff_sigma_mv``)
     - kit
     - 0.032
   * - Sizing study on the abutted pair, set tuned (``doc/sizing_pair_round.csv``, ``step_ff_sigma_mv``)
     - kit
     - 0.034
   * - Sizing study on the earlier layout, set tuned (``doc/sizing_results.csv``, ``step_ff_sigma_mv``)
     - kit
     - 0.028

Every study figure is taken at x = 6, the bit with the largest nominal ff
step, over 40 samples. For the tuned set the abutted pair spreads its step
22 % more than the earlier layout (0.0339 against 0.0277 mV). The model's
figure is 2.7 times that of the pair for tuned38 (0.0860 against 0.0315 mV),
and most of it is the paper's 5 % on the varactor, which the kit's mismatch
models do not show (0.43 % at ff, section 3). With the kit's spread the
model is 0.013 mV, or 42 %, under the pair. For the tuned sizes it was
0.014 mV (41 %) under the pair and 0.008 mV (28 %) under the earlier layout.
The pair's figure does not change the conclusion that the 5 % term sets the
model's figure, but the model with the kit's spread misses a larger part of
the measured spread on the pair than on the earlier layout. The switches' own mismatch is not in the model, and at ff
the switches set most of tdp, so they may account for the rest.

6. Varactor sizing
==================

``python3 -m ligand_timing.model.delay`` finds no width on the
characterisation of the tuned38 sizes. The widest varactor that keeps the ff
step with its 3 sigma spread at 1.8 mV or less is 3.505 um, where the tt
range of eq. 8 is 6.087 mV, 0.413 mV short of 6.5 mV. The block draws
3.8 um, at which the model puts the ff step with its spread at 1.943 mV.
With the kit's varactor spread (``--varactor-sigma 0.004 --no-size-test``)
the model chooses 3.590 um, with a step of 1.648 mV and a tt range of
6.662 mV. The same command gives the offset sigma as 0.96, 1.19 and 1.14 mV
at tt, ss and ff with 5 % on the varactor, and 0.80, 1.08 and 0.92 mV with
0.4 %. On the abutted pair the 40-sample study gave tuned38 0.88, 1.19 and
0.98 mV (``doc/sizing_pair_round.csv``).

7. Limits of the model
======================

Noise (eq. 5) is not characterised, so the noise factors alpha are unset and
eq. 6 holds mismatch alone. The switches' own mismatch is not in eq. 4. The
kappa factors are measured on the schematic chain without wiring and applied
to the wired loads, and the sizing keeps them as it scales the varactor,
although the share of the delay set by Idp grows with the load. The
schematic chain carries no junction areas, so the drain junctions of the
drawn devices reach the model only through the extracted wiring figures. The
wiring enters as mean grounded capacitance, which overstates the delay set
by Idp where Idp is small (section 8.2).

8. Skewed corners
=================

The characterisation also runs at the crossings sf and fs at 0, 37 and
70 C and 1.0 V, whose process, supply and temperature it reads from
``signoff/crossings.toml``. In this kit fs is the fast pfet with the slow
nfet and sf the reverse, as the currents of the following table show. The
command of section 2, run again with these corners added, gave the tt, ss
and ff entries of ``characterisation.json`` unchanged to the last digit.
The following table gives the parameters at the skewed corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idn (nA)
     - Idp (nA)
     - gm/I n, p (1/V)
     - CL1, CL2 (fF)
     - Cvar bit 1, 0 (fF)
     - eta n, p, v
     - kappa n, p, v
   * - sf, 0 C
     - 3018
     - 92.6
     - 20.6, 20.9
     - 21.9, 18.2
     - 16.0, 6.7
     - -0.95, -0.16, -0.26
     - 6.48, 0.89, 0.97
   * - sf, 37 C
     - 4588
     - 400
     - 17.7, 17.8
     - 21.7, 21.2
     - 18.5, 6.6
     - 0.43, -0.12, -0.20
     - 0.21, 0.93, 0.96
   * - sf, 70 C
     - 6101
     - 1116
     - 15.5, 15.3
     - 22.1, 24.0
     - 20.5, 6.4
     - 0.40, -0.08, -0.16
     - 0.23, 0.93, 0.95
   * - fs, 0 C
     - 689
     - 8468
     - 24.7, 9.0
     - 21.1, 26.5
     - 26.4, 6.1
     - -0.26, 1.45, 0.90
     - 1.10, 0.14, 0.16
   * - fs, 37 C
     - 1278
     - 12208
     - 21.6, 6.6
     - 22.7, 28.8
     - 27.2, 6.0
     - -0.24, 1.28, 0.83
     - 1.10, 0.14, 0.15
   * - fs, 70 C
     - 1969
     - 14927
     - 19.2, 5.1
     - 24.4, 30.7
     - 27.6, 6.0
     - -0.20, 1.07, 0.71
     - 1.08, 0.14, 0.15

At sf and 0 C the CSIn half of the chain's stage is 0.20 ns of 187 ns, so
its eta and kappa are ratios of a very small delay and carry little weight.
At fs the starving pfet sets 14 to 15 % of the CSIp delay, against 57 % at
tt.

8.1 Model against the step bench
--------------------------------

At the skewed corners the model is compared with the step bench of the
extracted block, which the crossing study (``make crossings``) leaves in
``build/crossings/benches``. ``python3 -m ligand_timing.model.compare
--output doc/model_vs_ngspice.csv`` reads the step row of
``spec/values.csv`` and the line delays and gains that each run printed in
its own ``run.log``, and writes four figures per corner. The line delay is
the mean of both lines at all ones, and the gain is taken with both words
at all ones. The varactor delay is the mean delay that one cleared varactor
takes off a line, (Td(0) - Td(7)) / 7 over both lines. The largest step is
the step row itself, the largest over x = 0 to 6 and both lines, against
the model's largest over x. The following table gives the result, with the
model's error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line delay, model / bench (ns)
     - Gain, model / bench (ns/mV)
     - Varactor delay, model / bench (ns)
     - Largest step, model / bench (mV)
   * - sf, 0 C
     - 1978 / 1850 (+6.9 %)
     - 37.04 / 33.13 (+11.8 %)
     - 52.06 / 50.87 (+2.3 %)
     - 1.537 / 1.729 (-11.1 %)
   * - sf, 37 C
     - 561.3 / 532.2 (+5.5 %)
     - 8.683 / 7.990 (+8.7 %)
     - 15.65 / 15.47 (+1.1 %)
     - 1.986 / 2.145 (-7.4 %)
   * - sf, 70 C
     - 240.3 / 230.9 (+4.1 %)
     - 3.055 / 2.979 (+2.6 %)
     - 6.664 / 6.669 (-0.1 %)
     - 2.411 / 2.475 (-2.6 %)
   * - fs, 0 C
     - 262.9 / 264.9 (-0.8 %)
     - 5.014 / 4.945 (+1.4 %)
     - 2.741 / 2.556 (+7.2 %)
     - 0.548 / 0.547 (+0.1 %)
   * - fs, 37 C
     - 160.1 / 162.0 (-1.1 %)
     - 2.517 / 2.498 (+0.8 %)
     - 1.894 / 1.814 (+4.4 %)
     - 0.754 / 0.745 (+1.2 %)
   * - fs, 70 C
     - 115.8 / 117.4 (-1.4 %)
     - 1.542 / 1.538 (+0.3 %)
     - 1.469 / 1.459 (+0.6 %)
     - 0.954 / 0.975 (-2.1 %)

Two figures miss 10 %, the gain and the largest step at sf and 0 C. They
are listed as a crossing miss and are an expected failure of
``tests/test_compare.py``. The bench figures are those of the run of
``make crossings`` on the step bench that holds its largest time step to a
120th of the line (section 8.3).

8.2 Gain at sf and 0 C
----------------------

The varactor delay holds within 2.3 %, so the step misses through the gain.
At x = 6, where both largest steps fall, the model's gain is 33.87 ns/mV and
the bench's 29.87 ns/mV (+13.4 %). Without the wiring the model holds the
characterisation's schematic line within 1.5 % (31.57 against 32.05 ns/mV),
and the mean wiring raises its gain by 17.3 %, because 5.0 fF is added to a
CSIp load of 29.1 fF and the whole delay set by Idp scales with it. The
extracted block's gain is only 3.4 % above the schematic line's.

The wiring term was separated by a diagnostic run outside the project's
commands, the characterisation's line deck with the mean wiring added as
grounded capacitors on every mid and st node. The following table compares
it with the model and with the extracted block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic line with mean wiring, delay (ns) and gain (ns/mV)
     - Model, delay and gain
     - Extracted pair or block, delay and gain
   * - tt
     - 139.1, 1.871
     - 139.6, 1.898
     - 139.7, 1.860 (pair)
   * - ss
     - 848.7, 15.45
     - 862.7, 15.45
     - 817.1, 14.70 (pair)
   * - sf, 0 C
     - 1957.7, 36.85
     - 1978.0, 37.04
     - 1850.5, 33.13 (block)

The model follows the schematic line with lumped wiring within 1.7 % at
every corner of the table, so its equations are not what misses. The
extracted line is faster and less sensitive to its input than the
schematic stage with the mean wiring as grounded load, by 5.5 % in delay
and 10.1 % in gain at sf and 0 C, 3.7 and 4.9 % at ss, and not at tt. The
error grows as Idp falls. A cause consistent with this, which has not been
tested, is the junction and wiring capacitance of the CSIp's internal node
between M0p and M1p, which the schematic chain does not carry. Its charge
reaches the output without passing through M0p, so it would shorten the
delay and lower the gain most where Idp is smallest.

8.3 Largest step at fs and 0 C
------------------------------

Line delay and gain hold within 1 %. The model's varactor delay is 8.2 %
high, and this is the term that takes the varactor's swing as fixed. eta_v
is fitted to the CSIp half of one chain stage, measured at its own output
to VDD/2, but in a line the stages that follow give part of that change
back.
The following table compares the chain's CSIp change with the delay that a
cleared bit removes from the characterisation's schematic line, from the
run of section 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - CSIp half, tdp(1) - tdp(0) (ns)
     - Schematic line, Td(0) - Td(1) (ns)
     - Model over line (%)
   * - tt
     - 2.468
     - 2.462
     - +0.2
   * - ss
     - 20.70
     - 20.79
     - -0.4
   * - ff
     - 1.034
     - 1.057
     - -2.2
   * - sf, 0 C
     - 52.06
     - 51.40
     - +1.3
   * - sf, 37 C
     - 15.65
     - 15.53
     - +0.8
   * - sf, 70 C
     - 6.664
     - 6.695
     - -0.5
   * - fs, 0 C
     - 2.741
     - 2.468
     - +11.1
   * - fs, 37 C
     - 1.894
     - 1.761
     - +7.5
   * - fs, 70 C
     - 1.469
     - 1.420
     - +3.4

The gap appears only at fs and shrinks as the temperature rises. On the
schematic line the model's step is 15.4 % high at fs and 0 C and 11.4 % at
fs and 37 C, which ``tests/test_model.py`` keeps as expected failures.

A second diagnostic run outside the project's commands, the
characterisation's chain deck with the following stage measured as well,
shows where the swing ends. It gives the node voltage of the stage under
test when the next CSIn output crosses VDD/2 (the trip point), the
switched charge of the varactor (bit 1 less bit 0) up to VDD/2 and up to
the trip point, and the change of the next CSIn's own delay when the bit
is cleared. The following table gives them beside the gap of the previous
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node at the next trip (V)
     - Switched charge to VDD/2, to trip (fC)
     - Next CSIn delay change (ns)
     - Gap, CSIp half less line (ns)
   * - tt
     - 0.93
     - 8.71, 9.57
     - +0.002
     - 0.006
   * - sf, 0 C
     - 0.50
     - 4.64, 4.63
     - +0.66
     - 0.66
   * - fs, 0 C
     - 0.99
     - 10.14, 11.81
     - +0.13
     - 0.27
   * - fs, 70 C
     - 0.99
     - 10.80, 14.71
     - -0.008
     - 0.049

At sf the next CSIn trips as the node crosses VDD/2, so the varactor acts
over the model's swing, and the whole gap is the next CSIn's own change. At
fs the next CSIn, whose nfet is slow, trips only when the node is within
10 mV of VDD, so the swing ends near the supply and carries 16 % (0 C) to
36 % (70 C) more switched charge than up to VDD/2. That charge arrives
after the node has passed VDD/2 and moves the line little. The swing thus
follows the skew, which the paper's fixed swing does not allow for, but the
charge alone does not explain the gap at fs. The next CSIn gives back half
of it at 0 C and none at 70 C, and the rest lies further down the line and
was not traced. The trip voltages and the charges to them agree with those
of the extracted pair in ``doc/crossings_varactor.csv`` (0.994 V and
11.8 fC at fs and 0 C, 0.494 V and 4.64 fC at sf and 0 C).

An earlier bench run, with the step bench's 4 ns largest time step at
0 C, read a largest step of 0.613 mV at fs and 0 C, and the model missed it
by -10.6 %. That miss had the opposite sign to this term. The bench's
delay change per bit at fs and 0 C scatters from 2.205 to 3.048 ns about
its mean of 2.534 ns, and the step row takes the bit at x = 4 (3.048 ns).
The bench's largest internal time step at 0 C is 4 ns, longer than the
change it measures. At sf and 70 C, with 0.5 ns, the same figures lie
between 6.659 and 6.675 ns. The miss was therefore in the bench's figure for one bit. The step bench
now holds its largest time step to a 120th of the line (2.2 ns here), and
its figure of 0.547 mV is 3.2 % above a run at a tenth of that step
(0.530 mV, ``doc/crossings.rst``, section 4.1). The model's 0.548 mV is
0.1 % from the bench and 3.4 % above the finer run. The stage split of the
extracted pair (``doc/crossings_split.csv``) gives a change of 2.553 ns per
bit and a step of 0.526 mV at fs and 0 C, against which the model is 4.2 %
high.
