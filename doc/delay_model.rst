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
chain, at each corner, and the mean wiring of the extracted ``delay_line``
(abutted rows) is added to CL1 (4.8 fF) and CL2 (5.0 fF). The results are
written to ``ligand_timing/model/characterisation.json`` and are given for
the tuned38 sizes in the following table. The kit's varactor spread is the
relative spread of Cvar(1) - Cvar(0) over 40 mismatch samples of the drawn
varactor, recorded as ``sigma_cvar_kit``. The model keeps the paper's 5 %.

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
chain's stage. Gain and step there are within 3 % at every corner, where the
paper's form gave the gain 11 to 13 % high.

4. Model against ngspice
========================

The model is held to the extracted ``line_pair`` cell, run by
``ligand_timing/model/line_pair.py`` with both words at all ones and with one
bit of VCDL+ cleared, within 10 %. The tt comparison is a test
(``tests/test_compare.py``), which first checks that the extracted pair
carries the drawn starving and varactor widths. ``make compare``
(``python3 -m ligand_timing.model.compare --output doc/model_vs_ngspice.csv``)
recorded every corner on the extraction of the tuned38 sizes
(``build/extracted/line_pair.spice`` from ``make extract``), from which the
following table is taken. The ngspice figures agree with the tuned38 rows of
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
drawn devices reach the model only through the extracted wiring figures.
