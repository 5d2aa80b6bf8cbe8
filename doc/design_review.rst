Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation. The first round found the
faults O1 to B6 below and the plan was changed for each. The second round found the cases R1 to R6, which are
handled in the design as the table says. Each row names the test or run that covers it. A run named here that
is not built yet is on the pending list (``signoff/pending``) under the key given.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Segment outputs and pins loaded unequally (A drove about 55 fF, B about 8 fF), moving the slave's edges
       by 20 ps at tt and 36 ps at ss.
     - Serious
     - Every pin and segment output carries one entry net, one SAFF input and one clkbuf_4 input, with dummies
       where the real load is missing (``dll_core``: ``entry_dummy``, dummy SAFFs, dummy clkbuf_4).
     - ``loop.slave_error_ps`` on both strobe edges; ``mismatch.skew_ps`` mean (pending: ``mismatch``)
   * - O2
     - A mid-rail reference on the first fine cell made the rising and falling edges unequal by tens of ps.
     - Serious
     - Complementary segments: two matched chains feed the fine stage differentially.
     - ``segment.rise_fall_ps`` at both end codes; ``loop.slave_error_ps`` on both edges
   * - O3
     - Step calibration had no legal move at coarse 0 at ss and 533 MHz.
     - Serious
     - Budget 2 x shortest + t_c + 4 master steps within T/2 at 533 MHz (shortest at most 395 ps at ss); K
       from the preset register with a flag where neither move fits.
     - ``segment.min_delay_ps`` and ``segment.coarse_step_ps`` at ss, hot and cold; ``model.lock_cycles_533``
       at ss (pending: ``model``); a logic case where neither move fits (pending: ``calibration``)
   * - O4
     - The replica OTA could not reach vbn at small swing, flattening the slow end of the fine law.
     - Serious
     - vctrl between 0.8 and 1.15 V, low-threshold OTA input pair, tail sized for 0.25 V overdrive, 50 mV
       saturation margin at both end codes.
     - ``psr.ota_margin_mv`` at both end codes
   * - O5
     - The mismatch budget left out each segment's own fine bias chain.
     - Serious
     - A 0.8 ps line for the fine bias chain, OTA and DAC input devices of about 50 um2.
     - ``mismatch.skew_ps`` (pending: ``mismatch``)
   * - L1
     - The coarse select arrived after the next rising edge at ss, giving runts on a carry.
     - Serious
     - The coarse line registers its code on the falling edge of its own input and decodes after the
       register. The complement chain has its own register on the falling edge of in_n.
     - ``segment.select_settle_ps``; ``loop.min_pulse_pct``; ``model.min_pulse_pct`` (pending: ``model``)
   * - L2
     - A slave carry applied its fine and coarse halves at different times.
     - Serious
     - The slave takes coarse changes only with its gate closed, coarse and fine together, then 50 ns of
       settling.
     - Logic bench case ``drift_carry``; model drift run (pending: ``model``)
   * - L3
     - Step calibration at coarse 0.
     - Serious
     - The same fault as O3.
     - As O3
   * - L4
     - The strobe gate opened asynchronously and could stay open while counted closed.
     - Serious
     - The gate holds its enable in a latch transparent only while the slave's signal is low, resets closed
       and reports its state. The controller loads the slave only after that state reads closed.
     - Logic bench case ``parked_open``; ``loop.min_pulse_pct`` over the gate's opening; ``model.gap_runts``
       (pending: ``model``)
   * - L5
     - Search votes were read before vctrl settled.
     - Minor
     - Fine steps of 11 cycles and coarse steps of 8.
     - Logic bench cases ``lock_333`` and ``lock_533``; ``model.lock_cycles_333`` and ``_533`` (pending)
   * - B1
     - The shortest segment did not fit T/4 at ss and 533 MHz.
     - Serious
     - Six gates on the short path, low-threshold NMOS, a 395 ps budget measured first at ss hot and cold.
     - ``segment.min_delay_ps`` at ss and ss cold; see the datasheet's short-path table
   * - B2
     - The largest fine step broke the quantisation line.
     - Serious
     - 15 unary units of graded weight, fine range 1.35 to 1.6 coarse steps.
     - ``segment.fine_step_max_ps`` and ``segment.fine_range_steps`` at every corner
   * - B3
     - A carry put the slave a coarse step off after lock.
     - Serious
     - Slave carries only with the gate closed; master carries at F = 27 and F = 3; votes ignored for 6 cycles
       after a carry.
     - Logic bench case ``drift_carry``; model drift run (pending: ``model``)
   * - B4
     - The mismatch and load lines did not close.
     - Serious
     - Gate sigma near 0.6 ps with two matched chains, dummies for every load.
     - ``mismatch.skew_ps`` (pending: ``mismatch``)
   * - B5
     - The loop run's CPU time did not fit.
     - Serious
     - A shorter run, only measured nodes saved, CPU time recorded, and the specification's two-run fallback
       beyond 30 minutes.
     - ``loop.loop_cpu_s``, recorded in the datasheet
   * - B6
     - The search step was shorter than settling.
     - Minor
     - The same fault as L5.
     - As L5

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The strobe gate needs a falling DQS edge to open or close, but DQS idles between reads, so the first
       pulses of a burst are lost and the gate stays open after it.
     - Serious
     - The enable is held in a latch transparent while the slave's signal is low, so gate_en asserted in the
       preamble opens the gate at once and gate_en dropped after the postamble closes it.
     - Gate bench cases with DQS parked low and high (block development); a loop case with read bursts and idle
       DQS (pending: ``gate-bursts``)
   * - R2
     - The slave's coarse code cannot load while DQS is idle, so it changes inside the next read.
     - Serious
     - ``coarse_line`` has a direct load input (``dload``) that loads the code with no input edge, used by the
       controller only while the gate reads closed.
     - Coarse-line bench of dload with the input parked low and parked high (block development); a loop case
       with DQS static (pending: ``gate-bursts``)
   * - R3
     - The harmonic guard fails just above T, so the loop can lock with the slave near T/2.
     - Serious
     - The coarse search probes code 4 first and goes to 8 and 12 only while judged short, so every probe stays
       below T.
     - Logic bench case ``harmonic_533``
   * - R4
     - A slave carry keeps the gate closed for 50 ns without telling the PHY, so a read can be lost.
     - Serious
     - The PHY marks an idle window of at least 190 ns (19 system cycles of ``phy_idle``, such as a refresh),
       which covers a carry from its arming to the gate's reopening, and the controller loads slave carries
       only at its start.
     - Logic bench case ``drift_carry``
   * - R5
     - CK's duty error moves the lock point, so the slave misses T/4 by up to 28 ps at 47% or 53% duty.
     - Serious
     - Not built yet. The fix is a SAFF clocked by ck that samples the delayed complement, locking to each
       half period in turn, and the slave set from the mean.
     - ``slave_t4`` at 47% and 53% duty (pending: ``duty``)
   * - R6
     - step_error_pct divides a slave difference by the master's step, so a 40% disagreement reads as 20%.
     - Serious
     - The comparison divides the master's A + B difference between model and transistors by the 40 ps step,
       or the slave difference by the transistors' own settled slave change.
     - ``loop.step_error_pct`` takes both forms (the master's A + B difference over 40 ps and the slave's over
       its own settled change). The replay of the model's step on transistors runs under ``make loop-step``
       only, and the row is not met (pending: ``model_agreement``)

Review of the first transistor loop
-----------------------------------

The third round read the first transistor loop, its benches and its figures, and ran one burst on the slave
segment. Rows marked pending are on ``signoff/pending`` with their reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The shortest segment missed 395 ps at ss (449 ps hot, 498 ps cold), leaving no lock point at ss.
     - Serious
     - The SAFF and buffer loads moved off the driven nets onto one tap stage a net. The converter's pair now
       sits on ground with no foot, and the gate's gating devices are twice as wide. Tapered drivers of two and
       three stages were slower and were not kept (``doc/attempts/short_path.rst``).
     - ``segment.min_delay_ps`` at ss (met at 105 C); ss at -40 C with ``--at temp=-40`` misses at 432.9 ps on
       the 533 MHz bench (pending: ``short-path``); the loop bench locks at ss (``lock_corners``)
   * - V2
     - Both SAFFs were clocked by ckb alone, so they sampled at the tail's threshold, about a third of an edge
       before the CK/CK# crossing. In place the main SAFF read long with the master 9 ps short.
     - Serious
     - Clock and data reach each SAFF through equal tap stages (``cells/tap.sp``), every tap output carrying two
       SAFF inputs. The SAFF's own clock and data inverters are equal, with a gate load on the data side that
       centres the offset.
     - ``saff.offset_ps`` at 50 and 150 ps pin edges, every corner (13.66, 28.02 and 19.40 ps at tt, ss and ff
       with the static taps, against 6 ps, pending: ``saff-offset``); the in-place search with the core's
       drivers (+3.46, +3.61 and +1.84 ps); the loop bench's ``short_right_cycles``
   * - V3
     - The first strobe edges of a burst came 15.7 ps early after 60 ns of idle DQS.
     - Serious
     - The node was the converter's capacitor-held foot, shown by a run that split each edge's delay by stage
       and by one with the foot held from a source. The converter's pair now sits on ground with no foot, so no
       converter node keeps the last edge. About 2 ps of history remains in the coarse chain at codes above 0.
     - ``burst.burst_shift_ps`` (``make burst`` on the present cells: 1.58, 2.63 and 0.99 ps at tt, ss and ff;
       pending: ``burst``);
       ``segment.table_spread_ps`` and ``loop.table_spread_ps`` at every corner
   * - V4
     - Transistor runs spread ±3 to 4 ps from cycle to cycle with codes held, from a 50 ps time step and device
       bypass.
     - Serious
     - The core runs with bypass off and at most T/200 a step (bypass alone moved settled delays by 4 ps, a
       20 ps step by 3 to 5 ps, and a 10 ps step came within 0.8 ps of a 5 ps step on A + B). Every code
       register starts at its code, and a run is judged only after 8 ns (table points) or 10 ns (reference
       cycles) of settling; vctrl and vbn are saved.
     - ``loop.spread_ps`` and ``loop.table_spread_ps`` (at most 0.5 ps, part of ``loop.locked``, met at tt, ss
       and ff once the converter lost its foot); ``loop.vctrl_drift_mv``
   * - V5
     - The model, fitted from the 250 MHz segment bench, missed the transistors' lock point by 12 to 28 master
       steps.
     - Serious
     - The settling run's tables of A, B and S come from the transistor core itself at 533 MHz, codes held,
       each point judged once its delay repeats. B is 8 to 15 ps slower than A at equal codes (tt), because
       its input edges come from A's driver, so each segment keeps its own table.
     - ``loop.model_offset_steps`` (within two master steps is part of ``loop.locked``). The segment bench and
       the model bench also read their tables at 533 MHz (and 333 MHz for the model) once the edges repeat, and
       print their spread. The offset is -0.20, -0.64 and -0.58 steps at tt, ss and ff (CI run on a clean clone of
       77c6a9a), within the one step asked here; it was -1.24 at ss before the taps, SAFF and DAC changed.
   * - V6
     - With K above 22 a carry could land on the opposite carry point and cycle.
     - Serious
     - The carry points follow the measured K, so that a landing sits two steps inside the other carry point,
       and K of 24 or more raises ``cal_failed``.
     - Logic bench cases ``k_22``, ``k_24`` and ``k_26`` (pass, one carry each); the loop bench prints
       ``k_span`` at each corner
   * - V7
     - Power was over budget once 18 regenerating dummy SAFFs and the controller were counted.
     - Serious
     - Dummies keep only their input devices (``saff_dummy``, ``tap_dummy``), with input charge within 0.4% of
       the real input at tt (3.800 against 3.797 fC for a SAFF input, 3.603 against 3.617 fC for a tap).
     - ``loop.power_mw``; the power bench (``make power``) gives the core's power by block at tt, 7.846 mW over
       19 blocks; the controller's share is not measured yet (pending: ``power-blocks``)
   * - V8
     - The CI loop ran on about 3,600 devices.
     - Minor
     - Input-only dummies (3,813 devices before, 3,341 after); the whole closed loop is a make target.
     - ``loop.loop_cpu_s``; the core holds 3,361 transistors (``make devices``); ``make loop-full`` at tt locked
       and held with the slave 10.1 ps from T/4 in 5,815 s of CPU (``doc/attempts/loop_full.rst``)
   * - V9
     - The development benches of the SAFF, the gate and the bias reference were not committed.
     - Serious
     - ``bench/saff.sp``, ``bench/bias.sp`` and ``bench/gate.sp`` are committed and run by signoff at every
       corner. The gate bench runs outside CI until it fits its CPU.
     - ``saff``, ``bias`` and ``gate`` benches, each run by ``make`` at one corner (no locked row reads their
       figures, so CI leaves them out); on the present cells the gate bench gives a narrowest pulse of 48.5, 49.2
       and 49.3% at tt, ss and ff with no runt and no wrong opening
   * - V10
     - A CK duty error of 47% or 53% moved the slave by up to 28 ps.
     - Serious
     - A fall SAFF samples delayed CK# at CK's rising edge, and the controller crosses the tie band between the
       two decisions to its centre.
     - Loop bench ``fall_short_cycles`` at every corner; logic bench ``duty_47``, ``duty_53``,
       ``duty_47_333`` and ``duty_53_333`` (within 3.5 ps of T/2, locked within 894 CK cycles after the band
       search); the model bench at 47% and 53% duty at every corner; the loop bench's reference cycles at both
       duties at tt (``loop.slave_error_duty_ps`` 3.80 ps in the CI run of 77c6a9a, row ``slave_t4_duty``); ss and ff are not run
       (pending: ``duty``)
   * - V11 to V15
     - Lock before the slave's first load; a skipped idle-window load; K never measured; a preset above 2T
       locking to 5T/2; coarse votes read from the previous code.
     - Serious (V15 minor)
     - locked and the gate's enable wait for the slave's first load; an idle-window load is armed for the
       window's first cycles and commits on a gate read closed for 3 cycles; K is measured, and a preset K is used
       only when valid; a preset above coarse 8 waits for short reads at 8 and 12; coarse votes wait 5 cycles.
     - Logic bench cases ``idle_from_reset``, ``read_before_idle``, ``search_without_k``, ``preset_above_2t`` and
       ``vote_age`` (pass; 0 stale votes of about 8,500)
   * - V16
     - After a lock at 47% duty, 40 ps of A + B drift inside the duty tie band left the master 37 ps from T/2,
       because both SAFFs keep their split vote across the band (about 16 master steps at 533 MHz).
     - Serious
     - None yet. The fix needs a decision that does not depend on duty, or periodic re-measurement of the band's
       edges with the slave held.
     - Logic bench case ``duty_drift`` (listed miss; pending: ``duty-drift``)

Review of the second landing
----------------------------

The fourth round read the design as landed with the loop at three corners, ran copies of its benches, and ran
the loop model on cases outside the project's own benches. Rows marked pending are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The psr bench judged the delay within 50 ns of each supply step, while part of the fine DAC's code-15
       current was gated by a copy of VDD filtered over about 1 us. Settled, code 15 moved 4.7 to 6.9 ps, so
       psr_shift was a false pass.
     - Serious
     - The DAC's share is gated from the bias reference's node ``high`` instead of the supply, and the
       compensation on vbn is doubled. The psr bench reads every code at operating points of VDD and VDD
       ± 50 mV, each from its own operating point.
     - ``psr.settled_shift_ps`` (row ``psr_settled``) beside ``psr.shift_ps``, and ``segment.fine_range_steps``,
       at every corner (``doc/attempts/psr_settled.rst``)
   * - W2
     - Power was over 8 mW once the controller was counted: standing current in the taps (264 uA each) and
       the converters (77 to 203 uA each), and the controller's clock pins at 100 MHz.
     - Serious
     - The controller's clock tree is built from clkbuf_4 and synthesis gates the clocks of registers that
       share an enable (1.456 mW with the tracking activity). The taps have no standing current. Converters
       without a static path lengthened the short path by 139 to 312 ps and were not kept.
     - ``flow.power_mw`` (row ``power_controller``, met), ``loop.power_mw`` (row ``power``), the goal
       ``power_total_mw`` (pending) and ``make power``; ``doc/attempts/power_controller.rst``,
       ``doc/attempts/short_path.rst`` (pending: ``converter-static``)
   * - W3
     - Off 50% CK duty no vote changes inside the tie band, so a drift of A + B after lock leaves the master
       off T/2, and relock after a gap is slow.
     - Serious
     - Track follows both edges of the band, each by the majority of the detector that flips there, and visits
       each edge every 260 ns. The slave takes half of the midpoint. Relock takes one vote at each edge before it
       reopens the gate.
     - Logic bench cases duty_drift and duty_drift_47/53/50 in both directions, gap_47/53; the model bench's
       rows lock_duty, gap_relock_duty, runt_duty and drift_duty at every corner in CI; slave_t4_duty on
       transistor reference cycles at tt
   * - W4
     - The loop model's netlist is built in strings inside the bench script.
     - Minor
     - ``model/loop.sp`` is the loop model as an ngspice deck: the XSPICE delays with their code bit weights, the
       vctrl lag, the SAFF samplers with their aperture offset, the strobe gate and the controller in d_cosim. The bench
       writes the tables, the corner's parameters and the stimulus files that it includes (``model/stimulus/``).
     - The model bench at tt before and after the move: the same lock cycles (669.21 and 444.74) and relock
       (124.73), min_pulse_pct 45.875 and 45.806 (0.07% of T)
   * - W5
     - The README's main command ended in an error on a clean clone, because ``signoff sim`` exits non-zero
       for the pending model_agreement row.
     - Minor
     - ``make loop`` judges the sim's row verdicts against ``signoff/pending``: it lists the pending rows it
       misses and exits non-zero only for a failed run or a row that is not on the list.
     - ``tests/test_verdict.py``; the main command on a clean clone, with its exit status in the record of
       each release
   * - W6
     - A CK step from 533 to 333 MHz left ``locked`` high while the strobe ran hundreds of ps late.
     - Serious
     - Loss of lock counts a run of steps one way with carries, and a change of the CK rate against the rate at
       lock raises it and restarts the search. The gate's enable stays low from loss of lock until the slave is
       loaded again.
     - Logic bench case frequency_step (loss of lock 30 and 47 CK after the steps, relock 513 and 767 CK);
       ``make model-frequency-step`` in the model, where the edges passed before the gate closes stand on
       ``frequency-step``
   * - W7
     - ``cal_failed`` rose in ordinary operation whenever a code reached its end.
     - Serious
     - The flag rises only where the line cannot reach T/2, no calibration move fits and no valid preset K is
       given, K is 24 or more, or Track stays at a code end for 16 steps. Off 50% duty K is measured at the band's
       far edge where the near edge leaves no room.
     - Logic bench cases code_end, cal_unreachable, k_24, k_26 and duty_47_slow/duty_53_slow; the model bench's
       flags at the end of every run and ``model_cal_failed_runs``; still raised at ss and 333 MHz at 50% duty
       and in lock_533_cold, pending ``cal-failed``
   * - W8
     - The model's gate was an edge-triggered register, not the cell's latch, and its edges snapped to a
       10 ps grid.
     - Serious
     - ``model/strobe_gate.sp`` follows the cell: a latch transparent while in_p is low, gated in its pull-up.
       Every edge figure is read from the slave's delay control. The SAFFs still decide on edges that the XSPICE
       delay rounds to the print step.
     - ``model_gate_cases_failed`` (each gate bench case on the cell and on the model); ``make
       model-halved-step``; pending ``model-gate``
   * - W9
     - The segments were never sized for matching: a segment's delay sigma was 8 to 10 ps against the plan's
       1.9 ps, most of it in the fine stage's bias nodes, and the detector's offset in place spread by 13.4 ps.
     - Serious
     - The taps and the SAFF are sized for matching, which brings the detector's offset sigma to about 2 ps.
       The fine bias chain's devices at 0.15 um (the DAC's vctrl loads and the replica's loads) still give the
       fine stage about 7 ps, and larger devices there need more current or another kind of load.
     - ``mismatch.skew_ps`` (row ``slave_mismatch``, pending) with each stage's delay in every sample and
       ``make mismatch`` for each stage's sigma; ``doc/attempts/slave_mismatch.rst``,
       ``doc/attempts/detector_mismatch.rst``, ``doc/attempts/converter_mismatch.rst``

Review of the third landing
---------------------------

The sixth round read the design as landed with the converters on ground and the detector sized for matching,
ran copies of its benches one simulation at a time, tried series-stacked DAC loads, ran the loop model on
cases outside the project's own benches and ran CI on a clean clone. Rows marked pending are on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The slave's offset by mismatch is 49.4 ps at 3 sigma against 20. Each segment makes vctrl and vbn from
       its own copies of the cells' 0.15 um loads, whose area grows only with their current, and a 4-high stack
       of 0.15 um fingers runs 18 to 32 mV off the cells' loads over temperature.
     - Serious
     - A stacked DAC load with a code-15 share that follows it, and a replica toward full scale paid by the
       converters and the controller. A 4 x 30/0.15 um stack reached 1.44 steps at ss -40 C but 0.95 at ff,
       because ff and ss cold need code-15 shares 0.6 apart at the same temperature; it was not kept. A
       full-scale replica with a PMOS-input OTA took the replica's share from 3.3 to 2.1 ps by sensitivity and
       ran the segment bench at tt only; it is not in the design yet.
     - ``mismatch.skew_ps`` (row ``slave_mismatch``, pending) and ``make mismatch``, which splits the fine
       stage's sigma into the bias chain (7.99 ps) and the cells (0.94 ps) on commit 9259491;
       ``make mismatch-24`` for the wider run (not run); ``doc/attempts/dac_stack.rst``,
       ``doc/attempts/replica_scale.rst``
   * - X2
     - The converters' standing current depends on the code and is about twice what was listed.
     - Serious
     - A converter whose standing current a bias of at most 30 uA sets. Held feet, shifted inputs and
       self-timed pull-downs were tried, and each either lengthened the short path at ss 105 C by 12 ps or
       more or kept a foot history of 3 to 39 ps, so none was kept.
     - ``make power``, which prints each block's current at fine codes 0, 11 and 15 (a converter draws 141,
       218 and 238 uA at tt, running, commit 81cad17); pending ``converter-static``;
       ``doc/attempts/converter_static.rst``
   * - X3
     - At ss, 1.71 V and -40 C the psr bench gives 5.90 and 5.73 ps against 3 and the fine range is 1.288
       steps against 1.3. The DAC's tracking devices and the OTA's tail are in triode there.
     - Serious
     - Every current source of the fine bias saturated at both end codes, judged at VDD - 50 mV, and the
       tracking share re-set for the cold corner. The DAC with every current source saturated gave 4.96 and
       4.73 ps cold; the PMOS-input OTA candidate 5.23 and 5.30 ps with today's DAC.
     - The locked rows ``fine_range_cold``, ``monotonic_cold``, ``psr_shift_cold`` and ``psr_settled_cold``
       (pending); ``doc/attempts/dac_stack.rst``, ``doc/attempts/replica_scale.rst``
   * - X4
     - The controller draws 2.05 mW against 1.5, with 73 flops clocked every cycle and 149 clock buffers.
     - Serious
     - Clock gating by group, no balance buffers where the setup slack allows, the rate ring on CK/2.
     - ``flow.power_mw`` (row ``power_controller``) and the goal ``power_total_mw`` (pending)
   * - X5
     - The flags fail a PHY in three cases: the gate closes one cycle after loss of lock, calibration failed
       depends on when reset is released, and a step from 533 to 426 MHz is never seen by the rate check.
     - Serious
     - The gate closes in the cycle that loss of lock rises, calibration failed only where the line cannot
       reach T/2 or K's correction exceeds 28, and the rate counted over four 20 ns windows.
     - Pending ``frequency-step`` and ``cal-failed``; the logic bench cases are not built yet
   * - X6
     - The model's time step rounds its delays, and its pending row blamed the sign-off command.
     - Minor
     - The model's delays at 1 ps or finer, judged at two time steps.
     - Pending ``model-gate``
   * - X7
     - The model's agreement has no method that fits: a decision-by-decision replay is not the loop's
       response.
     - Serious for the row
     - The error areas of the slew after a period step from 533 to 500 MHz, the core replaying the model's
       updates up to the first reversal.
     - ``loop.step_error_pct`` (row ``model_agreement``, pending)
   * - X8
     - The bench script and the controller are each one long file.
     - Minor
     - The bench in modules by what they do, and the controller in its synchronisers, sequencer and
       register block.
     - No figure moved by the split (not done yet)
   * - X9
     - One fine bias and one code for the three segments gives the slave a whole fine step of quantisation,
       makes the master's carries wait for idle windows and leaves the midpoint blind off 50% duty.
     - Serious, not adopted
     - A fine bias in each segment, sized for matching (X1).
     - This record and ``doc/attempts/slave_mismatch.rst``
   * - X10
     - CI costs 223 CPU minutes on an idle machine.
     - Minor
     - Faults on the shortest bench that their row allows, a shorter segment bench, every bench's CPU on the
       datasheet. The segment bench now judges from cycle 1 and takes 353 to 533 s a corner against 467 to
       713 s (commit d8abdc1).
     - Pending ``ci-cpu`` and ``segment-cpu``
   * - X11
     - On its own chains, driven from a quiet supply, the fine stage moved 3.3 to 3.8 ps for a 50 mV step.
     - Serious
     - Wider tails, with vctrl and the OTA's tail held to the supply.
     - Row ``psr_shift_chains`` (psr_chain bench)
   * - X12
     - The documents let the gate's enable, CONTROL.hold, a restart and phy_idle change while DQS toggles, and
       set an idle window shorter than a carry.
     - Serious
     - Each is tied to DQS being parked, and the window is 190 ns.
     - Datasheet (Operation), register guide
