Power by block
==============

The power bench (``make power``) runs the transistor core at 533 MHz with its codes held at the lock point, each
block on a supply source of its own, and the same core on one supply as the loop bench runs it. The blocks are
placed and connected exactly as ``cells/dll_core.sp`` and ``cells/segment.sp`` connect them, so the two runs
differ only in their supply sources. Every power is averaged over ten CK cycles from 10 ns, once every segment's
delays repeat within 0.5 ps, and the bench fails when the blocks add up to more than 1% away from the core on
one supply. A block's power is what its own supply pin delivers. The bias reference's figure therefore includes
the 20 uA that each of its outputs sinks into a fine DAC, and the fine stage's includes the DAC's code current,
which the DAC sinks from vctrl.

Run: bench power, ``signoff sim`` at tt (``make power CORNER=tt``), commit a680483, run folder
``build/power/tt``, schematic. Codes: coarse 1 for A, B and S, fine 11 for A, 10 for B and 11 for S (F 21, the
settling run's lock point at tt in the CI run of 3c1b4d0).

.. list-table::
   :header-rows: 1

   * - Block (power in mW)
     - Segment A
     - Segment B
     - Segment S
   * - Coarse line
     - 0.174
     - 0.173
     - 0.174
   * - Fine DAC
     - 0.131
     - 0.130
     - 0.131
   * - Fine stage
     - 0.548
     - 0.572
     - 0.548
   * - Converters (two)
     - 0.782
     - 0.762
     - 0.782
   * - Strobe gate and drivers
     - 0.272
     - 0.273
     - 0.272
   * - Segment
     - 1.906
     - 1.912
     - 1.906

.. list-table::
   :header-rows: 1

   * - Shared block
     - Power (mW)
   * - Bias reference
     - 0.144
   * - Taps (three)
     - 1.511
   * - SAFFs (three)
     - 0.362
   * - Dummies (SAFF, tap and four entry-net dummies)
     - 0.105
   * - Total of the blocks
     - 7.846
   * - Same core on one supply
     - 7.846

The blocks add up to the single-supply figure within 1e-8 % (power_blocks_mw against power_core_mw), and the
delays repeated within 0.07 ps. The bench took 315 s of CPU (367 s in an earlier run of commit 31e1d45 with the
same figures). The loop bench's reference cycles gave 7.86 mW at tt at F 18, three half steps short of the
lock point. The six converters (2.33 mW) and the three taps (1.51 mW) draw half of the core's power. The
controller's power at the logic bench's tracking activity is not in this bench.
