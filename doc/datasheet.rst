goddrstrobe datasheet
=====================

goddrstrobe delays the DDR3 read strobe by a quarter of the CK period, for CK from 333 to 533 MHz, on SKY130 at
1.71 to 1.89 V and -40 to 105 C. A master line of two equal segments (A and B) is locked to half a period by a
sense-amplifier flip-flop that samples the delayed CK on the rising edge of CK#. A guard SAFF on the mid tap tells
a delay past T from one short of T/2. The slave segment S copies the master's coarse code and half of its fine
count, rounded up, and delays DQS by T/4. A strobe gate after S passes the strobe only while the PHY asks for it.

Every figure below is from the schematic: hand-written SPICE with junction areas and estimated wire loads.
Nothing is drawn or extracted yet. A figure names the run that made it; ``signoff sim`` runs are
``signoff sim signoff/goddrstrobe.toml BENCH --corner CORNER``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ck, ckb
     - in
     - CK and CK# from the PHY's clock buffers, CMOS levels
   * - dqs, dqs_n
     - in
     - DQS and DQS# from the PHY's receivers, CMOS levels
   * - strobe, strobe_n
     - out
     - Delayed strobe pair, each specified for one sky130_fd_sc_hd__clkbuf_4 input
   * - cm0..cm3, load_m
     - in
     - Master coarse code and its load request (controller)
   * - fa0..fa3, fb0..fb3
     - in
     - Fine codes of A and B (controller)
   * - cs0..cs3, fs0..fs3, load_s, dload_s
     - in
     - Slave coarse and fine codes, load request, and direct load used with the gate closed (controller)
   * - gate_en, rstn
     - in
     - Strobe gate enable (controller) and reset, which closes the gate
   * - gate_state
     - out
     - High while the gate is open
   * - pd_main, pd_guard
     - out
     - Main and guard SAFF decisions, high for a delay short of T/2 and short of T
   * - mid_p
     - out
     - A's output, for test
   * - vdd, vss
     - supply
     - 1.8 V nominal

The controller (``rtl/dll_ctrl.sv``) runs on a 100 MHz clock and is reached through an APB3 register block,
whose map is given in the controller's register guide (``doc/registers.rst``). Besides the core's codes and decisions it takes ``ck`` for its
activity detector, ``gate_en_in`` from the PHY, ``phy_idle`` (synchronised, from any clock domain), and the preset
codes ``preset_coarse``, ``preset_fine``, ``preset_k`` with ``preset_valid`` and ``preset_k_valid``, which start
tracking from a stored lock point without a search. It raises ``locked``, ``loss_of_lock``, ``cal_failed`` and
``k_from_preset``.

Operation
---------

After reset the controller waits 20 cycles for the bias and DAC and for CK to be seen, then searches the coarse
code with F = 4, probing code 4 first and going to 8 and 12 only while judged short, so that no probe lands past
T. A coarse probe waits 5 cycles before its votes count. A preset above coarse 8 is taken only after code 8 (and
code 12 for one above 12) reads short at F = 4. The controller then searches F from 0 to 30, measures K by moving
A one coarse code and searching F again, and tracks one F step each 8 cycles by a majority of 5 votes. The carry
points follow K, so that a landing sits at least two steps inside the other carry point, and K of 24 or more
raises ``cal_failed``. A preset K is used only with ``preset_k_valid``, and then ``k_from_preset`` is raised.

The master decides on both edge pairs: the main SAFF samples delayed CK at CK#'s rising edge, and the fall SAFF
delayed CK# at CK's rising edge. A split vote is a tie. Track crosses the tie band, records its far edge and
returns to its centre, which is T/2 at any CK duty from 0.47 to 0.53.

The master's segments take fine codes ceil(F/2) and floor(F/2). The slave takes half of the last F judged short,
rounded up. ``locked`` and the gate's enable stay low until the slave's first load, which is made as soon as the
gate reads closed in Track. A later coarse change of the slave is armed for the first cycles of an idle window
(at least 10 system cycles) and committed once the gate has read closed for 3 cycles.

When CK stops for 4 system cycles (CK divided by eight, seen in the system clock's domain) the controller holds its
codes and closes the gate. When CK has been back for 4 cycles it tracks again from the held codes and reopens the
gate after the first reversal.

The gate's enable latch is transparent only while the slave's signal is low, so gate_en may be asserted in the
preamble and dropped after the postamble while DQS is idle.

Segment
-------

Run: the segment bench (``bench/segment.sp`` with ``bench/dll_bench.py segment``), schematic. The bench drives the
segment through a copy of a segment's own output stage, loads every input and output net as the core does (the
entry net of the next chain and one tap stage input), sweeps the coarse code through the load path at fine code 0
in one transient, and takes each fine code at coarse code 0 from its own operating point. The input runs at
250 MHz so that every output edge pairs with the edge that caused it. A coarse code is read on the first edges
that see it in both chains. The top code's fine range is read from two runs started alike, at fine 15 and fine 0.
Every column is from the CI run of ``signoff run`` on commit 3b3cd75 (cells unchanged since).

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Shortest segment, min_delay_ps
     - 240 (tt), 395 (ss)
     - 338.5
     - 401.6
     - 291.2
   * - Longest segment, max_delay_ps
     - 825 (ff) or more
     - 1531
     - 1966
     - 1234
   * - Coarse step, coarse_step_ps (mean)
     - 60 to 75 (tt), 120 (ss), 45 (ff)
     - 74.2
     - 98.1
     - 58.8
   * - Fine range in coarse steps, fine_range_steps
     - 1.3 (specification), 1.35 to 1.6 (plan)
     - 1.38
     - 1.09
     - 1.48
   * - Largest fine step, fine_step_max_ps
     - 8 (tt), 11 (ss), 6 (ff)
     - 7.23
     - 7.59
     - 6.20
   * - Steps the wrong way, nonmonotonic_steps
     - 0
     - 0
     - 0
     - 0
   * - Rise-to-fall difference, rise_fall_ps
     - 2
     - 0.34
     - 0.42
     - 0.25
   * - Select settling, select_settle_ps
     - 530 (0.6 x 0.47 T at 533 MHz)
     - 379
     - 505
     - 299

The fine range misses the specification at ss, and the largest fine step at ff is just over the plan's 6 ps.
The fine table is read at 250 MHz. At 533 MHz the fine cells' delay grows with the edge rate, so the core's own
fine range is larger (118 ps against 105 ps at tt), and at ss that growth does not settle within 9.5 ns.

The fine range divides the smaller of the ranges at coarse codes 0 and 15 by the largest coarse step, so a carry
is covered at every code. A step the wrong way counts a fine or coarse step that is not positive and a carry
that leaves a gap. Before the coarse sweep read both chains on the swept code, the first edge after a code change
passed the complement chain with the previous code, which made coarse code 15 look about a quarter step short and
the fine range 1.22 steps at tt.

Short path at ss
~~~~~~~~~~~~~~~~

The shortest segment (entry NAND, chain NAND, two fine cells at code 0, the converter and the gate/driver into
the core's load) is held to 395 ps at ss by the step-calibration rule, 2 x shortest + coarse step + 4 master
steps within T/2 at 533 MHz.

.. list-table::
   :header-rows: 1

   * - Design state and run
     - ss, 105 C
     - ss, -40 C
   * - First cut, segment bench with 200 ohm pin drive and light loads
     - 434
     - 542
   * - Second cut of the fine path, same bench
     - 404
     - 453
   * - Second cut, a segment's own output stage as driver, each net loaded by SAFFs and a clkbuf_4
     - 448.6
     - 498.1
   * - Tap stages: each net loaded by an entry net and one tap input (current)
     - 401.6
     - not run

The budget is still missed at ss hot, by 7 ps. The converter and driver taper and the gating devices out of the
fast series path are the next steps, and the cold figure with the tap loads is not measured yet.

Phase detector
--------------

Clock and data reach each SAFF through equal tap stages (``cells/tap.sp``). The clock tap takes CK# and CK, the
data taps take B's outputs (main SAFF) and A's outputs (guard SAFF), and every tap output carries two SAFF inputs.
The tap's input devices equal a clkbuf_4 input, so on the strobe pins the PHY's clkbuf_4 stands in for a tap and
every pin and segment output carries the same load. Dummies keep only their input devices (``saff_dummy``,
``tap_dummy``), with input charge within 0.4% of the real inputs at tt.

Run: the saff bench (``bench/saff.sp``), ``signoff sim`` at each corner, schematic. The ck and ckb pins are
driven through 50 ohm with full-swing ramps of 50 and 150 ps and loaded as in the core, and the data come from a
copy of a segment's output stage. A bisection over the data's delay finds the flip point to 0.1 ps. The offset is
the data crossing less the pin crossing at the flip, for data rising and falling at the sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Offset with 50 ps pin edges, rising and falling data, ps
     -
     - +1.31, +0.89
     - -7.63, -7.86
     - -4.15, -4.38
   * - Offset with 150 ps pin edges, ps
     -
     - +7.69, +7.27
     - +1.48, +1.26
     - -1.66, -1.89
   * - offset_ps, worst
     - 6 (plan)
     - 7.69
     - 7.86
     - 4.38
   * - resolve_ps, from the pin crossing, 1 ps from the flip
     -
     - 447.5
     - 604.0
     - 332.5

The offset misses 6 ps at tt and ss, because the tap's input stage, held to a clkbuf_4 input, still delays a
150 ps pin edge 6 to 9 ps more than a 50 ps one. The taps draw about 0.25 mA each at tt, from a run of one tap on its own.

Fine stage supply rejection
---------------------------

Run: the psr bench (``bench/psr.sp``) in the CI run of ``signoff run``, schematic, the fine stage with its DAC, both converters and the strobe gate,
stepping VDD by 50 mV up and down at both end codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - shift_ps, largest delay change after a 50 mV step
     - 3 (stretch 1.5)
     - 2.71
     - 3.14
     - 2.66
   * - ota_margin_mv, OTA pair saturation margin at both end codes
     - 50 (plan)
     - 172.9
     - 173.1
     - 165.2
   * - fine_power_mw, fine stage, DAC and converters at code 0
     - 1.3 (plan)
     - 1.37
     - 1.26
     - 1.63

Controller
----------

Run: ``python3 tb/run_logic.py`` (Icarus), the logic bench, through ``signoff sim`` at tt. The self-checking bench
closes the controller's loops around a behavioural delay line with separate coarse lines for A and B, a fall
detector and a CK that can stop, and runs 25 cases: lock from reset at 333 and 533 MHz, slow and fast parts, a
preset, the harmonic case, a preset past T, a drift across a carry, the gate held after a load, the strobe parked
high, idle_from_reset, read_before_idle, preset_above_2t, search_without_k, K of 22, 24 and 26, calibration that
cannot succeed, 47% and 53% duty, a CK gap with Hold and Relock, loss of lock, every register, and a vote-age
monitor, and harmonic_533_point, which judges where the harmonic case settles apart from its lock time. 22 cases
pass. Three fail and are listed misses, which ``run_logic.py`` prints and does not count
(``failures = 0``): harmonic_533, duty_47 and duty_53 do not lock within 1,024 CK cycles, because Track crosses
the tie band between the two SAFFs' decisions before it locks (about 1,571 CK cycles at 533 MHz). Their lock point
still lies within 3.0 ps of T/2. The reset test finds no unknown output on any of the 19 outputs
(``unknown_outputs = 0``). In this bench lock from reset takes 883 CK cycles at 533 MHz and 550 at 333 MHz. The bench's figures come from its behavioural line, not from the model or the transistors.

Run: ``bash flow/run_flow.sh`` through ``signoff sim`` at tt, the stock OpenROAD flow on sky130hd at 100 MHz with a
5% derate: 0 violations, worst setup slack 0.035 ns, worst hold slack 0.147 ns. The controller's power from the
flow's typical-corner report is 1.81 mW at the timer's default activity. The flow's constraints define no clock
on ``ck``, so the CK-domain divider is not timed yet.

Block benches
-------------

Run: the bias bench (``bench/bias.sp``), ``signoff sim`` at each corner, schematic. Each output of the bias
reference feeds a fine DAC at mid-code, and the supply ramps over 100 us and then over 100 ns. Start-up is the
time from the supply reaching 90% until every output stays within 1% of its final current.

=======  ==================  ==================  ==========
Corner   Slow ramp (ns)      Fast ramp (ns)      ibias (uA)
=======  ==================  ==================  ==========
tt       5847                923                 19.85
ss       7084                1257                21.67
ff       5655                1053                17.58
=======  ==================  ==================  ==========

Run: the gate bench (``bench/gate.sp``, ``make gate``, outside CI because it takes 4 to 5.5 min of CPU a corner),
schematic. The slave segment with the core's loads takes DQS at 533 MHz, and its enable, reset and codes come from
kit flip-flops on the system clock: a BL8 burst with DQS parked low, one with DQS parked high, a direct load while
the gate is closed, and a burst after it. At tt, ss and ff the narrowest strobe pulse is 49.1%, 49.8% and 49.1% of
T, with no runt, no gate change while the gate's input is high, and no strobe edge while closed.

The burst bench (``bench/burst.sp``, ``make burst``) parks DQS low and high for 200 ns around a BL8 read at 533
and 333 MHz and compares every edge with the same segment running continuously. It is built, but no run at T/200
has finished, because a corner takes about 50 min of CPU, so it gives no figure yet.

Loop model
----------

Run: the model bench (``make model``, outside CI), model, at tt. Each segment is an XSPICE controlled delay
through a code table measured on one transistor segment with the core's loads at 533 and 333 MHz (shortest 345.2
and 337.5 ps, coarse step 72.9 and 73.3 ps, fine range 118.5 and 105.0 ps, vctrl lag 10.1 and 13.4 ns), the
SAFFs are sampling flip-flops, and the controller runs in d_cosim. With the controller before its repairs it
locked from reset in 616 CK cycles at 533 MHz and 411 at 333 MHz. Its pulse figures come from a fault in the
model's slave code path and its gap run has no CK input to the controller, so the bench fails as a whole and
none of the model's rows is signed. It took 768 s of CPU at tt.

Closed loop
-----------

The whole closed loop on transistors with the controller in d_cosim takes far longer than the 30 minutes a corner
that the specification allows before its two-run form serves instead (one run of 600 ns took 2,976 s of CPU with
the first cells, device bypass and a 50 ps step, and did not reach lock). The loop bench
(``python3 bench/dll_bench.py loop``) therefore runs the two-run form, and each figure below says which run made
it. Every transistor run holds the codes, runs at 533 MHz with device bypass off and at most T/200 a step, starts
from an operating point with every code register held at its code, and is judged only on cycles after its settling
time, where each segment's delay must repeat within 0.5 ps.

* The table runs measure A, B and S in the transistor core at coarse 0 and fine 0, at coarse 3 and fine 0, and at
  coarse 0 and fine 15, each over three cycles after 8 ns of settling. Each segment's table is linear between
  those points. B gets its own table, because its input edges come from A's driver and it runs 8 to 15 ps slower
  than A and S at equal codes at tt.
* The settling run is the behavioural loop (``model/loop_model.sv``) in ngspice through d_cosim, with the real
  controller RTL and those tables. It starts three half steps short of the lock point that the tables predict
  and runs 1.5 us.
* The reference cycles run the transistor core at the codes where the settling run locked, with A and B three
  half steps short and the slave at its share of the last F judged short. They last ten CK cycles after 10 ns of
  settling. Every cycle must call for a longer delay (main and guard SAFF both high), and the master error there
  places the transistors' own lock point, which gives ``model_offset_steps``.

``locked`` is 1 when the settling run locked and held, every judged cycle called for a longer delay, the table
points and the judged cycles repeated within 0.5 ps, and the transistors' lock point lies within two master steps
of the model's. The slave error, the narrowest strobe pulse and the core's power come from the reference cycles.

Run: ``signoff sim signoff/goddrstrobe.toml loop --corner CORNER`` on the committed cells (schematic), outside CI, with the table runs settling 10 ns instead of the 8 ns the bench now uses. At ss and ff the coarse point was read two cycles after its change instead of three. Those runs printed the slave error under its plain name at every corner; the bench now prints it as after lock only where ``locked`` is 1. The README gives the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Table A at coarse 0 fine 0, table_a_min_ps
     - 
     - 345.1
     - 437.2
     - 288.6
     - core table runs
   * - Table A coarse step and fine range, ps
     - 
     - 72.8, 118.6
     - 97.0, 155.1
     - 57.5, 93.3
     - core table runs
   * - Table B at coarse 0 fine 0, table_b_min_ps
     - 
     - 352.8
     - 447.4
     - 300.2
     - core table runs
   * - Table S at coarse 0 fine 0, table_s_min_ps
     - 
     - 344.8
     - 436.8
     - 288.3
     - core table runs
   * - table_spread_ps, worst spread of a table point
     - 0.5
     - 0.14
     - 10.86
     - 0.11
     - core table runs
   * - model_locked, model_lock_ns
     - 1
     - 1, 535
     - 1, 625
     - 1, 455
     - settling run (model)
   * - Model's lock point (coarse, F)
     - 
     - (1, 12)
     - (0, 6)
     - (2, 18)
     - settling run (model)
   * - spread_ps, judged cycles
     - 0.5
     - 0.04
     - 4.67
     - 0.05
     - reference cycles (transistors)
   * - master_error_ps, three half steps short
     - 
     - -22.6
     - -23.4
     - -18.2
     - reference cycles (transistors)
   * - model_offset_steps
     - 
     - 0.22
     - 0.75
     - 0.29
     - reference cycles (transistors)
   * - short_right_cycles of short_cycles
     - every cycle
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - reference cycles (transistors)
   * - slave_error_ps (worst of both edges), slave_error_mean_ps
     - 20
     - 5.2, -5.1
     - 7.8, -4.5
     - 9.8, -9.7
     - reference cycles (transistors)
   * - min_pulse_pct
     - 40
     - 50.0
     - 50.0
     - 50.0
     - reference cycles (transistors)
   * - power_mw, core at 533 MHz
     - 8 (tt)
     - 6.81
     - 6.05
     - 8.24
     - reference cycles (transistors)
   * - vctrl_drift_mv, judged cycles
     - 
     - 0.42
     - 0.46
     - 0.36
     - reference cycles (transistors)
   * - locked
     - 1
     - 1
     - 0
     - 1
     - both
   * - loop_cpu_s, transistor runs
     - 1,500 (25 min)
     - 1243
     - 917
     - 1529
     - table and reference runs

At tt the model's lock point lies 0.2 to 0.3 master steps from the transistors' own, the SAFFs called for a
longer delay on every cycle three half steps short, and the slave stays within about 5 ps of T/4 on both edges, so
lock_tt is met. At ss the segments still move about 3 ps a cycle 10 ns into each run, so neither the tables nor
the reference cycles repeat within 0.5 ps and ``locked`` is 0 there. The slow node is not found yet. At ff the
loop bench's run is within its judging rules, but lock_corners stays open until ss is met.

The tt run was repeated (``signoff sim`` at tt, ``build/loop_ctrl_tt``) with the fall SAFF in the core and the
repaired controller in the settling run: locked 1, spread 0.04 ps, 9 of 9 cycles right on the main and guard
SAFFs and 9 of 9 on the fall SAFF, slave error 5.2 ps, power 6.93 mW, 1,202 s of CPU.

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots/make_plots.py``) and committed as generated files. They were
drawn from the runs of the cells before the tap stages and the core's tables, and are not redrawn yet.

.. image:: plots/tuning.png

Segment delay against coarse code at fine code 0, and added delay against fine code at coarse code 0, at tt, ss
and ff (segment bench, schematic).

.. image:: plots/lock.png

F and the lock flag over the settling run at tt (loop bench, behavioural loop fitted from the segment bench at tt,
preset three half steps short).
