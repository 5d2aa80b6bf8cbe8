Burst judgement tests
=====================

The burst bench's judgement of one frequency is ``burst_judgement`` in ``bench/dll_bench.py``. It takes the DQS
and strobe edges and the time axis of one run and returns the reference delays, every burst edge's shift, the
first edge's shift after each pause, the worst shift and the longest step near a judged edge. ``burst_post``
reads the two run files, calls it for 533 and 333 MHz and prints the same figures under the same names as before.

The judgement leaves out the first three DQS cycles, in which the codes load and the gate's register opens, and
starts from the first rising strobe edge after the first rising DQS edge it keeps. At tt the strobe misses the
first two DQS edges, so without this the run gives 64 output edges for 66 input edges. The earlier form kept
rising DQS edges from the first edge plus three periods on. In the tt run below the crossing of cycle 3 lands
0.25 ps (533 MHz) and 0.07 ps (333 MHz) before that time, so it left out four cycles. The present form allows
half a period of margin and leaves out exactly three. No figure moves, because only the last eight edges of
the continuous run and the burst edges are judged.

.. list-table::
   :header-rows: 1

   * - Test (``tests/test_burst_judgement.py``)
     - What it holds
   * - ``test_known_shift_on_the_first_edge_after_parking``
     - +1.6 ps on the first edge after parking low and -0.7 ps after parking high, found on those edges with
       their sign within 0.01 ps, with rise and fall references 10 ps apart
   * - ``test_start_up_cycles_are_left_out``
     - the strobe's first cycle missing, its cycle 2 late by 30 ps and cycle 3 of DQS 0.3 ps early give the
       clean figures, while ``burst_shifts`` on the whole run fails on 64 output edges for 66 input edges
   * - ``test_first_strobe_edge_pairs_past_half_a_period``
     - a delay of 0.55 T, so the strobe's fall from the last start-up cycle comes after the first judged DQS edge
   * - ``test_worst_shift_in_either_order``
     - unequal shifts in either burst and in either order, the worst kept with its sign
   * - ``test_coarse_step_near_a_judged_edge_is_reported``
     - a step of T/190 near a burst output edge or near the oldest judged edge of the continuous run is reported,
       while T/20 in the start-up cycles and near the edge before the judged stretch is not
   * - ``test_missing_or_garbled_edges_fail``
     - no strobe edge after the start-up cycles, no DQS edge, a lost or an extra strobe edge, the high burst
       lost, an inverted strobe, senses that do not match their times and pauses under ten periods
   * - ``test_burst_post_prints_known_figures``
     - wrdata files of both frequencies with known shifts and reference spreads in both orders across the
       frequencies, every figure's name, order and value, and the log's analysis times added up
   * - ``test_burst_post_fails_on_a_coarse_step_and_missing_files``
     - a step of T/150 near a judged edge at 333 MHz stops the bench after its figures, and a missing log, run
       file or supply fails

Run: the burst bench, ``signoff sim signoff/goddrstrobe.toml burst --corner tt --out build/burst_tt`` on commit
ab8d0df, schematic, 241 s of CPU for the whole run. Every figure equals the run on the same cells before the
change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - burst_shift_533_ps
     - 1.5555
   * - burst_shift_333_ps
     - 1.5819
   * - burst_shift_ps
     - 1.5819
   * - first_shift_ps
     - 1.5819
   * - burst_settle_spread_ps
     - 0.16973
   * - burst_elapsed_s (wall time)
     - 236.12

The longest step near a judged edge was 9.09 ps at 533 MHz and 14.54 ps at 333 MHz, which is T/206 at both.
The continuous delay was 522.9 ps rising and 523.0 ps falling at 533 MHz, and 524.0 and 524.2 ps at 333 MHz.
