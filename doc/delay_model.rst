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

One term differs from the paper. The paper scales the whole CSIp delay by one
factor (1 + eta_p), which gave too large a stage step in a chain of the
starting sizes, because the input edge sets part of the CSIp delay and that
part does not scale with the load. The run that showed this is not recorded,
so the size of the error is not given here. The model therefore removes a
cleared varactor's share with its own factor (1 + eta_v), measured in the same
chain from the delays with the bit at 1 and at 0. Without eta_v the model is
the paper's.

Eq. 7 as the paper writes it is reported as a margin and is negative at every
corner, as the design review found (R8). The model sizes the varactor by the
step's own spread at ff and by eq. 8 at every corner instead, and at the
characterised sizes it finds no width that meets both, in agreement with the
sizing study (``doc/sizing.rst``).

2. Parameters
=============

The parameters are measured by ``python3 -m ligand_timing.model.characterise
--extracted build/extracted/delay_line.spice`` (``make characterise``) on one
stage of the drawn sizes inside a short schematic chain, at each corner, and
the wiring of the extracted ``delay_line`` is added to CL1 (9.1 fF) and CL2
(12.2 fF). The results are written to ``ligand_timing/model/characterisation.json``
and are given for the tuned sizes in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idn (nA)
     - Idp (nA)
     - gm/I n, p (1/V)
     - CL1, CL2 (fF)
     - Cvar bit 1, 0 (fF)
     - eta n, p, v
     - sigma tdn, tdp
   * - tt
     - 2503
     - 3655
     - 19.8, 12.3
     - 26.1, 32.0
     - 26.2, 6.9
     - -0.16, 0.17, -0.16
     - 0.044, 0.039
   * - ss
     - 847
     - 292
     - 24.2, 19.1
     - 25.1, 26.7
     - 20.2, 7.3
     - 0.05, -0.09, -0.20
     - 0.054, 0.057
   * - ff
     - 5397
     - 11814
     - 16.1, 6.6
     - 29.2, 36.8
     - 29.6, 6.7
     - -0.13, 0.41, -0.03
     - 0.036, 0.027

3. Model against ngspice
========================

The model is held to the extracted line pair of ``ligand_timing/model/line_pair.py``
(both words at all ones, and VCDL+ with one bit cleared) within 25 %. The tt
comparison is a test (``tests/test_compare.py``), and ``make compare`` records
every corner in ``doc/model_vs_ngspice.csv``, from which the following table is
taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line delay, model / ngspice (ns)
     - Gain, model / ngspice (ns/mV)
     - Step, model / ngspice (mV)
   * - tt
     - 166 / 159 (+4 %)
     - 2.51 / 2.10 (+20 %)
     - 1.09 / 1.27 (-15 %)
   * - ss
     - 1059 / 970 (+9 %)
     - 21.3 / 17.4 (+23 %)
     - 1.07 / 1.30 (-18 %)
   * - ff
     - 76 / 75 (+2 %)
     - 0.82 / 0.69 (+19 %)
     - 1.38 / 1.67 (-17 %)

The gain is 19 to 23 % high at every corner, because the model takes every
delay as inversely proportional to the starving current, and the step is low
by about the same amount. The predicted offset sigma (0.91, 1.10 and
0.96 mV at tt, ss and ff) lies within 10 % of the 40-sample figures of the
study (0.85, 1.13 and 0.89 mV).

4. Limits of the model
======================

Noise (eq. 5) is not characterised, so the noise factors alpha are unset and
eq. 6 holds mismatch alone. The switches' own mismatch is not in eq. 4. The
schematic chain carries no junction areas, so the drain junctions of the
drawn devices reach the model only through the extracted wiring figures.
