Crossings
=========

CI judges every row at tt, ss (1.71 V, 105 C) and ff (1.89 V, -40 C). The crossings (ss cold, ff hot at the low
supply, sf, fs, and the passives against the transistors) are run once outside CI before the corners count as
closed. They stand on ``signoff/pending`` under ``crossings`` until each is run, mended or listed with its own
figure. Where built parts were run at crossings, some rows already fail (below); at ss and -40 C the loop model
holds lock at the tie band's low edge. The rest are not run.

Crossings that fail
-------------------

These runs were made outside CI on the cells before the fine stage's tails, filter and OTA were changed (the
cells of commit 18c0542), and were not repeated on the present cells.

- Slow transistors with low-resistance, low-capacitance passives, 1.71 V and 105 C: the fine range falls below
  1.3 coarse steps, so ``fine_range`` fails there. With that range the loop model fails four more rows:
  ``cal_failed`` rises; at 533 MHz and 53% CK duty the strobe stays more than 20 ps from T/4 after lock; at
  333 MHz off 50% duty T/4 is met only after more than 1,024 CK; and at 53% duty the relock after a 1 us CK gap
  takes more than 200 CK.
- Settled supply rejection: the fine stage's settled shift for a 50 mV step is over 3 ps at that crossing and
  at fast transistors at 1.89 V and 105 C, so ``psr_settled`` fails at both.

Tie band's low edge at 47% duty, ss and -40 C
---------------------------------------------

Run: ``signoff sim signoff/goddrstrobe.toml model --corner ss --at temp=-40`` on commit 17dafb0, model, with
its tables from schematic transistor runs at that corner. At 533 MHz the shortest master is two segments of
421.8 ps (843.6 ps), and the band's low edge at 47% duty lies at 881.7 ps, 38 ps or about five master steps above
it. The loop reaches that edge and holds lock at both frequencies and every duty.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, -40 C
   * - lock_cycles_533, lock_cycles_333 at 50%
     - 1024
     - 664, 435
   * - lock_cycles_533 and lock_cycles_333 at 47%
     - 1024
     - 813, 571
   * - lock_cycles_533 and lock_cycles_333 at 53%
     - 1024
     - 808, 578
   * - relock_cycles after the gap at every duty
     - 200
     - 166
   * - min_pulse_pct at 50%, min_pulse_duty_pct
     - 40
     - 45.0, 42.0
   * - drift_error_ps at 50%, 47% and 53%
     - 20
     - 9.23, 9.41, 6.40
   * - model_cal_failed_runs
     - 0 (plan)
     - 8 of 18

At 533 MHz and 47% duty the master ends its lock window at coarse 0, F = 21, at the band's high edge of its
walk, and the slave at half of the midpoint. ``cal_failed`` rises in 8 of the 18 runs. The fine range at this
corner is 1.30 coarse steps (119.8 ps against a coarse step of 92.4 ps), so K reads 24 or more at 333 MHz, and at
533 MHz and 50% duty neither calibration move fits (pending ``cal-failed``). The model was not rerun on the
present cells, whose segment bench reads a fine range of 1.302 steps at this corner (CI run on a clean clone of
commit 54de846).
