Relock after a CK gap
=====================

The row is now met at every corner: 167, 167, 125 at tt, ss and ff in the CI run of commit 3c1b4d0 (model). The
attempts below were made before the converter lost its capacitor-held foot, which was the node that kept the
segments' history at ss.

The row (gap_relock) asks the loop model for the strobe back within 20 ps of T/4 on every DQS edge within 200 CK
cycles after a 1 us CK gap, at tt, ss and ff. The loop model bench (make model) prints relock_cycles. Its tables
come from transistor runs of segments with the core's loads at the same corner, read once their delays repeat
within 0.5 ps, so the bench prints no model figure at a corner whose segments do not repeat. The row is met at tt
and ff and has no figure at ss.

Attempts at ss
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Result
   * - ss
     - make model CORNER=ss, commit fbcad04, run folder build/model/ss_fbcad04
     - No figure. The 533 MHz table run did not repeat within 0.5 ps from 8.0 to 13.6 ns (spread 10.8 ps). The
       segment at coarse 0 and fine 15 read 537 ps at 3 ns and 597 ps at 16 ns, still growing by 2.3 to 2.6 ps an
       edge, and the one at coarse 0 and fine 0 by about 0.4 ps an edge.
   * - ss
     - The bench of commit fbcad04 with its tables read from 30 ns instead of 8 ns, which takes it over its CPU
       budget (783.5 s), run folder build/dev/ss_long
     - 124.7 cycles (model). The tables repeated within 0.27 ps at 533 MHz and 0.01 ps at 333 MHz, with a fine
       range of 163.9 ps at 533 MHz and 113.7 ps at 333 MHz against a coarse step of 97 ps.
   * - ss
     - make model CORNER=ss, commit 02597be, run folder build/model/ss
     - No figure. The 533 MHz table run, judged from 6.6 to 10.4 ns, did not repeat within 0.5 ps (spread 9.1 ps,
       in the segment at fine 15).

At ss the fine cells' delay keeps growing for tens of nanoseconds after the operating point, by about 0.7 of the
previous growth each cycle at 533 MHz, so the delay depends on how long ago the last edges came. The node that
keeps this history lies in the fine cells and their bias. Once the fine stage no longer keeps it, the bench must be
run again at ss.

Runs that meet the row
----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Result
   * - tt
     - make model CORNER=tt, commit 02597be, run folder build/model/tt
     - 124.7 cycles, met (model)
   * - ff
     - make model CORNER=ff, commit 02597be, run folder build/model/ff
     - 124.7 cycles, met (model)

With the SAFF's offset in the model
-----------------------------------

The model bench now measures the main SAFF's aperture offset in place at its corner and samples with it, so the
master locks at T/2 plus the offset and the slave carries half of it. The offsets are +9.30 ps at tt, +3.22 ps at
ss and +1.85 ps at ff, each found to 0.2 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Result
   * - tt
     - signoff sim, bench model, commit 0c17a4c, 10 ps largest step, run folder build/fault_model_tt (since
       replaced)
     - 563.7 cycles, missed (model). The slave's mean error after the gap was 7.4 ps, and single edges reached
       20 to 22 ps while its control held still, because each edge reaches the logic at the next time point.
   * - tt
     - signoff sim, bench model, commit 198ac7d, 5 ps largest step, run folder build/fault_model_tt
     - 124.7 cycles, met (model). Mean error 6.8 ps, worst edge 15.7 ps.
   * - ss
     - signoff sim, bench model, commit 198ac7d, run folder build/fault_model_ss
     - 124.7 cycles, met (model)
   * - ff
     - signoff sim, bench model, commit 198ac7d, run folder build/fault_model_ff
     - 124.7 cycles, met (model)
   * - tt, ss, ff
     - CI runs of ``signoff run`` on commits 523b7a1 and 22c5413, bench model
     - 124.7 cycles at every corner, met (model). With the SAFF fault planted (22c5413 only), 638.2 cycles or
       more at every corner, missed, so the fault is caught.
