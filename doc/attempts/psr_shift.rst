Fine-stage supply rejection at ss
=================================

The psr bench steps VDD by 50 mV up and down at fine codes 0 and 15 and prints the largest change of the fine
stage's delay over the 50 ns after each step. The specification allows 3 ps. Every figure below is from the
schematic at ss (1.71 V, 105 C), run as ``signoff sim CONFIG psr --corner ss``. Where a cell was changed for a
trial, CONFIG is a copy of the project's configuration that points at a copy of the cells with that one change.
Neither copy is kept in the repository.

At code 0 the worst edge is the first after a step down, and the shift decays over about 20 ns to a settled part
near 2 ps. The decay is the replica loop moving vbn (by about 6 mV on a step down). The cells' tails are close to
triode at ss and code 0: at the operating point the tail has 0.43 V across it against a saturation voltage of
0.39 V, and while the cells switch the tail node averages about 0.27 V. The tail current then follows the input
high level, and so VDD, until the replica loop catches up. At code 15 the worst edge follows the converters'
capacitor-held foot, which drops about 37 mV on a 50 mV step and needs more than 50 ns to recover. The
converters' input capacitance moves with the foot, and with it the second cell's delay.

Starting point
--------------

Cells of the CI run of 3b3cd75. shift_ps 3.14, the worst at code 0 (3.14 ps) with code 15 at 2.49 ps. Run
``signoff sim signoff/goddrstrobe.toml psr --corner ss`` into ``build/psr_ss0``.

Attempt 1: a fine DAC that widens the fine range at ss
------------------------------------------------------

The DAC that brings the fine range to 1.41 steps at ss lowers the code 15 current at ss by about 12%, which makes
code 15 slower and more sensitive to its load. shift_ps 3.18 (code 0 3.18 ps, code 15 2.96 ps). This is the DAC
that was kept, and it gives 2.78 ps at tt and 2.68 ps at ff. Runs ``signoff sim signoff/goddrstrobe.toml psr
--corner CORNER`` into ``build/g_psr_ss``, ``build/g_psr_tt`` and ``build/g_psr_ff``.

Attempt 2: longer tails
-----------------------

Attempts 2 to 4 change the fine stage on top of the DAC of attempt 1 before its units were graded again. The
grading leaves code 15 alone and moved code 0 by 0.01 ps in this bench.

Tails of twice the length and width (24.6/2 um in each cell, 12.3/2 um in the replica), to raise their output
resistance, with the compensation device kept. Code 0 got worse, 3.40 ps. With the same width-to-length ratio the
saturation voltage does not fall, so the tails stay near triode. The code 15 run was stopped. Run into
``build/diag/P1a_psr_ss``.

Attempt 3: three times wider tails
----------------------------------

Tails of 36.9/1 um (18.45/1 um in the replica) lower the saturation voltage at code 0 from 0.39 to 0.24 V. Code 0
fell to 2.33 ps, but code 15 rose to 4.21 ps, and code 15 became 8 ps slower at 533 MHz. shift_ps 4.21. Run into
``build/diag/P2b_psr_ss``.

Attempt 4: shorter tails
------------------------

Tails of 12.3/0.5 um (6.15/0.5 um in the replica) give a saturation voltage of 0.27 V at code 0 without widening
the tails. Code 0 fell to 2.57 ps and code 15 rose to 3.82 ps. With the compensation device on vbn doubled (20/6
um), a copy of the bench at code 15 alone read 3.10 ps on the step down, still over 3 ps. Runs into ``build/diag/P3_psr_ss``
and, for code 15 alone, ``build/diag/P3c_psr15_ss``.

Where this stands
-----------------

Every change that took the tails out of triode at code 0 also lowered their overdrive at code 15, and the code 15
shift grew each time, on top of the part that follows the converters' foot. The code 15 part cannot be judged
until the converters' foot no longer holds a history. The best figure is the starting point's 3.14 ps, and the
kept cells give 3.18 ps. The fine stage is unchanged.
