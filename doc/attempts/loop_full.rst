Whole loop on transistors
=========================

``make loop-full`` runs the closed loop with every analog block as transistors and the controller in d_cosim,
once at tt outside CI. The core's tables at 533 MHz give the preset, three half steps short of their lock point,
with K from the same tables. The controller's inputs come from the core through analog-to-digital bridges with
10 ps delays, and its outputs reach the core through digital-to-analog bridges and 500 ohm, B's coarse code on
its own pins (cb0 to cb3). All figures are from the schematic.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - Short check of the deck: the loop deck of commit 35ee54b for 100 ns, preset coarse 3, F 5 and K 22, run
       with ``ngspice -b`` in ``build/loop_short``
     - The controller left reset and at 15.6 ns loaded coarse 3 on A and B and fine 3 and 2. A + B settled at
       1115 ps, as the tables give for that code. 610 s of CPU (6.1 s a simulated ns).
   * - ``make loop-full CORNER=tt``, commit 35ee54b, LOOP_NS 1020, run folder ``build/loop_full``
     - Locked and held. Preset coarse 1, F 19, K 22 (tables' lock point F 22). The flag rose at 716 ns and stayed
       high to the end, 304 ns, with F dithering between 23 and 24 and neither loss_of_lock nor cal_failed set.

Figures of the full run, judged from 100 ns after the flag rose to the end of the run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - locked
     - 1
   * - Lock flag rose, ns
     - 716
   * - slave_error_ps (worst of both edges), slave_error_mean_ps
     - 10.10, 9.68
   * - master_error_ps
     - 14.78
   * - min_pulse_pct
     - 49.95
   * - power_mw, core at 533 MHz
     - 7.83
   * - loop_cpu_s, the loop run alone
     - 5,815 (5.7 s a simulated ns)
   * - CPU of the two table runs for the preset
     - 297

Track stepped F up every 80 ns from 315 ns, 19 to 24, read long at 24 and reversed at 715 ns. Averaged over
the edges from 30 ns after each step, A + B was 935.4 ps at F 21, 942.2 ps at F 22, 948.8 ps at F 23 and
955.5 ps at F 24, against a half period of 938.1 ps. The detector therefore balances A + B between 10.7 and
17.4 ps past T/2, about two master steps above the code where A + B equals T/2 (F 21.4) and 2.5 steps above the
settling model's lock point (F 21). The slave follows at 478.7 ps against 469.0 ps. The two-run form does not
show this, because its reference cycles are judged three half steps short, where the votes have the same sign
with or without the offset (see "Detector lock point past T/2 in the whole loop" in ``doc/failures.rst``).
