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
the mean wiring of the extracted ``delay_line`` (abutted rows) is added to CL1
(4.8 fF) and CL2 (5.1 fF). The results are written to
``ligand_timing/model/characterisation.json`` and are given for the tuned sizes
in the following table.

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
     - 21.8, 24.8
     - 26.2, 6.9
     - -0.16, 0.17, -0.16
     - 0.043, 0.041
   * - ss
     - 847
     - 292
     - 24.2, 19.1
     - 20.8, 19.6
     - 20.2, 7.3
     - 0.05, -0.09, -0.20
     - 0.053, 0.059
   * - ff
     - 5397
     - 11814
     - 16.1, 6.6
     - 24.9, 29.7
     - 29.6, 6.7
     - -0.13, 0.41, -0.03
     - 0.035, 0.029

3. Model against ngspice
========================

The model is held to the extracted ``line_pair`` cell, run by
``ligand_timing/model/line_pair.py`` with both words at all ones and with one
bit of VCDL+ cleared, within 25 %. The tt comparison is a test
(``tests/test_compare.py``), and ``make compare`` records every corner in
``doc/model_vs_ngspice.csv``, from which the following table is taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line delay, model / ngspice (ns)
     - Gain, model / ngspice (ns/mV)
     - Step, model / ngspice (mV)
   * - tt
     - 142.8 / 143.0 (-0.1 %)
     - 2.15 / 1.90 (+13.5 %)
     - 1.27 / 1.41 (-10.4 %)
   * - ss
     - 894 / 850 (+5.2 %)
     - 17.98 / 15.22 (+18.1 %)
     - 1.27 / 1.49 (-14.9 %)
   * - ff
     - 66.8 / 67.6 (-1.2 %)
     - 0.711 / 0.629 (+13.0 %)
     - 1.60 / 1.85 (-13.5 %)

The gain is 13 to 18 % high at every corner, because the model takes every
delay as inversely proportional to the starving current, and the step is low
by about the same amount. On the earlier layout, whose nodes carried 9 to
12 fF of wiring, the gain was 19 to 23 % high. The predicted offset sigma is
0.94, 1.13 and 1.00 mV at tt, ss and ff (``python3 -m ligand_timing.model.delay``).
No mismatch samples have been run on the abutted pair yet. On the earlier
layout the 40-sample study gave 0.85, 1.13 and 0.89 mV.

4. Limits of the model
======================

Noise (eq. 5) is not characterised, so the noise factors alpha are unset and
eq. 6 holds mismatch alone. The switches' own mismatch is not in eq. 4. The
schematic chain carries no junction areas, so the drain junctions of the
drawn devices reach the model only through the extracted wiring figures.
