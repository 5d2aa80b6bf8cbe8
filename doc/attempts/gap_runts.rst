Runts around a CK gap
=====================

The row is now met at every corner: 0, 0, 0 at tt, ss and ff in the CI run of commit 3c1b4d0 (model). The attempts
below were made before the converter lost its capacitor-held foot, which was the node that kept the segments'
history at ss.

The row (gap_runts) asks the loop model for no strobe pulse under 40% of T around a 1 us CK gap, at tt, ss and ff.
The loop model bench (make model) prints gap_runts. Its tables come from transistor runs of segments with the
core's loads at the same corner, read once their delays repeat within 0.5 ps, so the bench prints no model figure
at a corner whose segments do not repeat. The row is met at tt and ff and has no figure at ss.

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
     - 0 (model). The tables repeated within 0.27 ps at 533 MHz and 0.01 ps at 333 MHz, with a fine range of 163.9
       ps at 533 MHz and 113.7 ps at 333 MHz against a coarse step of 97 ps.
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
     - 0, met (model)
   * - ff
     - make model CORNER=ff, commit 02597be, run folder build/model/ff
     - 0, met (model)
