Fine-stage supply rejection at ss
=================================

The psr bench steps VDD by 50 mV up and down at fine codes 0 and 15 and prints the largest change of the fine
stage's delay over the 50 ns after each step. The specification allows 3 ps. Every figure below is from the
schematic, at ss (1.71 V, 105 C) unless a corner is named, run as ``signoff sim CONFIG psr --corner ss``. Where a
cell was changed for a trial, CONFIG is a copy of the project's configuration that points at a copy of the cells
with that one change. Neither copy is kept in the repository.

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

With the foot-free converter
----------------------------

The converter without its capacitor-held foot keeps no history, so the code 15 part no longer follows a foot. With
the DAC of attempt 1 as graded and the foot-free converter, shift_ps is 2.99 at ss (code 0 2.99 ps, code 15 2.77
ps), 2.67 at tt and 2.81 at ff, so the row is met at every corner, with little margin at ss. Runs ``signoff sim
CONFIG psr --corner CORNER`` into ``build/explore/psr_base_CORNER``, where CONFIG points at a copy of the cells
as they were before the DAC changes below.

Attempt 5: a DAC for a fine range of 1.41 steps at ss
-----------------------------------------------------

The fine range with the foot-free converter was 1.22 coarse steps at ss. The DAC's fixed code-15 share was cut
from 7.7 to 6.5 um and every unit widened by 5%, which gives 1.41 steps at ss, 1.52 at tt and 1.54 at ff. Code
15 is then about 7% slower, and its shift grows faster than its delay. shift_ps 3.24 at ss (code 0 2.99 ps, code
15 3.24 ps), 3.05 at tt and 3.08 at ff, each from code 15. Runs ``signoff sim signoff/goddrstrobe.toml psr
--corner CORNER`` into ``build/psr_M_CORNER``.

A copy of the bench at code 15 alone that writes the waves (``build/explore/psr15_M_ss``) shows that most of the
code 15 shift is static. At ss the delay rises by 3.2 ps on the first edge of a step down and settles 2.4 ps above
its level before the step within about 5 ns. VDD minus vctrl and vbn each move by about 1.5 mV, so the shift is
not a slow settling of the bias.

Attempt 6: half the DAC change
------------------------------

The fixed share at 7.14 um and every unit 2.3% wider, which gives a fine range of 1.30 steps at ss. shift_ps 2.99
at ss (code 0 2.99 ps, code 15 2.97 ps), 2.83 at tt and 2.92 at ff. Runs ``signoff sim CONFIG psr --corner
CORNER`` into ``build/psr_P_CORNER``, where CONFIG points at a copy of the cells with this DAC. This is the DAC
that was kept.

Where this stands
-----------------

The row is met at every corner with the kept cells, by 0.01 ps at ss. Code 0 and code 15 now set nearly the same
shift at ss. The code 0 part is the tails' near-triode operation described above, and the code 15 part is a
static sensitivity that grows as code 15 is made slower. Any further widening of the fine range at ss through
the code-15 current costs this row, so a margin here has to come from the fine cells' own supply sensitivity at
low current.
