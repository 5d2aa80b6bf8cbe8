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

The controller (``rtl/dll_ctrl.sv``) runs on a 100 MHz clock. Besides the core's codes it takes ``gate_en_in``
from the PHY, ``phy_idle`` (an idle window of at least 100 ns, such as a refresh, at whose start a slave carry is
loaded), and the preset codes ``preset_coarse``, ``preset_fine`` and ``preset_k`` with ``preset_valid``, which
start tracking from a stored lock point without a search. ``locked`` rises at the first reversal in tracking.

Operation
---------

After reset the controller waits 20 cycles for the bias and DAC, then searches the coarse code with F = 4,
probing code 4 first and going to 8 and 12 only while judged short, so that no probe lands past T. It then
searches F from 0 to 30 and tracks one F step each 8 cycles by a majority of 5 votes. The master's segments take
fine codes ceil(F/2) and floor(F/2). The slave takes half of the last F judged short, rounded up, and takes a
coarse change only at the start of an idle window with its gate closed, coarse and fine together, keeping the gate
closed 50 ns afterwards.

The PHY must open the gate only after the slave's first load, which happens at the first idle window after
lock. The gate's enable latch is transparent only while the slave's signal is low, so gate_en may be asserted in
the preamble and dropped after the postamble while DQS is idle.

Segment
-------

Run: the segment bench (``bench/segment.sp`` with ``bench/dll_bench.py segment``), schematic. The bench drives the
segment through a copy of a segment's own output stage, loads every input and output net as the core does (the
entry net of the next chain and one tap stage input), sweeps the coarse code through the load path at fine code 0
in one transient, and takes each fine code at coarse code 0 from its own operating point. The input runs at
250 MHz so that every output edge pairs with the edge that caused it. A coarse code is read on the first edges
that see it in both chains. The tt column is from ``signoff sim`` at tt with the cells as committed. The ss
column was taken with the same cells and loads before the coarse sweep read both chains on the new code, so only
its shortest segment, which that change does not touch, is given; the full ss and ff figures are in the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
   * - Shortest segment, min_delay_ps
     - 240 (tt), 395 (ss)
     - 338.5
     - 401.6
   * - Longest segment, max_delay_ps
     - 825 (ff) or more
     - 1531
     -
   * - Coarse step, coarse_step_ps (mean)
     - 60 to 75 (tt), 120 (ss), 45 (ff)
     - 74.2
     -
   * - Fine range in coarse steps, fine_range_steps
     - 1.3 (specification), 1.35 to 1.6 (plan)
     - 1.05
     -
   * - Largest fine step, fine_step_max_ps
     - 8 (tt), 11 (ss), 6 (ff)
     - 7.23
     -
   * - Steps the wrong way, nonmonotonic_steps
     - 0
     - 0
     -
   * - Rise-to-fall difference, rise_fall_ps
     - 2
     - 0.34
     -
   * - Select settling, select_settle_ps
     - 530 (0.6 x 0.47 T at 533 MHz)
     - 379
     -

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
150 ps pin edge 6 to 9 ps more than a 50 ps one. The taps add about 0.25 mA each at tt.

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

Run: ``python3 tb/run_logic.py`` (Icarus), the logic bench. The self-checking bench closes the controller's loops
around a behavioural delay line and runs ten cases (lock from reset at 333 and 533 MHz, a slow and a fast part,
lock from a preset, the harmonic case with CK high for 0.53 T, a preset past T, a drift across a carry with reads
in bursts, the gate held after a slave load, and the strobe parked high). All pass (``failures = 0``), and the
reset test finds no unknown output (``unknown_outputs = 0``).

Run: ``bash flow/run_flow.sh``, the stock OpenROAD flow on sky130hd at 100 MHz with a 5% derate: 0 violations,
worst setup slack 0.572 ns (slow corner, ss 1.60 V 100 C Liberty), worst hold slack 0.132 ns (fast corner,
ff 1.95 V -40 C Liberty), 1,047 instances after routing. The controller's power from the flow's typical-corner
report is 2.76 mW at the timer's default activity, which overstates a controller that mostly waits.

Closed loop
-----------

The closed loop on transistors with the controller in d_cosim takes far longer than the 30 minutes a corner that
the specification allows before its two-run form serves instead. One run was made outside CI and outside signoff (the deck that ``make loop-full`` now
builds, generated by hand from the same code, first-cut fine path and 200 ohm pin drive, tt, preset three half steps off): 600 ns of the whole core and
controller took 2,976 s of CPU (about 5 s of CPU a nanosecond, 3,600 devices, KLU with device bypass). The
controller stepped F from 6 to 2, each 80 ns, in the right direction, and had not yet reversed when the run ended,
so that run did not reach lock. Any XSPICE instance roughly doubles the time steps that ngspice takes on this core,
and the core has about 3,600 devices against the plan's 1,900, so a lock from three half steps off needs about an
hour a corner.

The loop bench (``python3 bench/dll_bench.py loop``) therefore runs the specification's two-run form, and each
figure below says which run made it:

* The settling run is the behavioural loop (``model/loop_model.sv``) in ngspice through d_cosim, with the real
  controller RTL. Each segment's delay is the coarse table plus the fine table measured by the segment bench at
  the same corner, the fine part following its code through a 15 ns lag. It starts three half steps short of the
  lock point and runs 1.5 us. It gives ``model_locked``, ``model_lock_ns`` and the codes it settles at.
* The reference cycles run the whole transistor core with its codes held (40 ns, 13 CK cycles after 15 ns of
  settling). The first run is at the model's lock point. Its master error moves the codes to the transistors' own
  lock point, which is checked in one or two more runs. The slave error, the narrowest strobe pulse and the
  master error come from the run at that point, and the supply power from the first run. A last run three half
  steps short must call for a longer delay on every cycle (main and guard SAFF both high).

The figures below are from the loop bench in the CI run of ``signoff run signoff/goddrstrobe.toml`` on a clean
clone (schematic). ``locked`` is 1 when the behavioural loop locked and held, every cycle three half steps short called for a longer
delay on transistors, and the master at the transistors' lock point is within two master steps of T/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - model_locked, model_lock_ns
     -
     - 1, 615
     - 1, 615
     - 1, 615
     - settling run (model)
   * - model_offset_steps, transistors against the model at its lock point
     -
     - 12.3
     - 15.3
     - -28.4
     - reference cycles (transistors)
   * - lock point on transistors (coarse, F), master_error_ps
     -
     - (0, 18), -9.1
     - outside the codes
     - (3, 26), -14.5
     - reference cycles (transistors)
   * - slave_error_ps (both edges, worst), slave_error_mean_ps
     - 20
     - 16.1, -12.8
     - not reached
     - 28.1, -9.4
     - reference cycles (transistors)
   * - min_pulse_pct
     - 40
     - 49.3
     - not reached
     - 49.6
     - reference cycles (transistors)
   * - short_right_cycles of short_cycles, three half steps short
     - every cycle
     - 11 of 13
     - not reached
     - 9 of 13
     - reference cycles (transistors)
   * - power_mw (core at 533 MHz)
     - 8 (tt)
     - 7.10
     -
     -
     - reference cycles (transistors)
   * - locked
     - 1
     - 0
     - 0
     - 0
     - both
   * - loop_cpu_s, transistor runs
     - 1,800 (30 min)
     - 498
     - 138
     - 1,477
     - reference cycles

At tt the transistors' own lock point was found at coarse 0 and F = 18, with the master 9 ps short of T/2 and the
slave within 16 ps of T/4 on both edges. At that point the main SAFF called for a shorter delay on all 13 cycles,
although the master was 9 ps short, so the SAFF's offset in place, with the edges that B drives, is larger than
the 3.6 ps measured on its own with sharper edges. Three half steps short, 11 of 13 cycles called for a longer
delay and 2 for a shorter one. The controller's majority of five votes would step the right way, but the bench
asks every cycle to, so ``locked`` is 0 and lock_tt stays open. The cycle-to-cycle spread comes from vctrl still
moving 15 to 40 ns after the start of each run.

At ss the transistors' lock point lies below coarse 0 and F = 0: the segments are slower than T/4 at the
shortest code. At ff the transistors are faster than the model by 28 master steps, which is not understood yet;
at their lock point (coarse 3, F = 26) the main SAFF dithers (7 of 13 cycles short) with the master 14.5 ps
short, and the slave misses T/4 by 28 ps on its worse edge.

The model and the transistors disagree on the lock point by ``model_offset_steps`` master steps (about 12 at tt):
the transistor segments are slower in the core than the segment bench's tables predict. Part of it is the bench's
250 MHz input against 533 MHz in the loop (11 to 18 ps a segment, measured at tt), and part is vctrl still
settling when each fine code is measured. This is the model agreement that ``model_agreement`` will judge, and it
is open.

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots/make_plots.py``) from the runs named here, and committed as
generated files.

.. image:: plots/tuning.png

Segment delay against coarse code at fine code 0, and added delay against fine code at coarse code 0, at tt, ss
and ff (segment bench, schematic).

.. image:: plots/lock.png

F and the lock flag over the settling run at tt (loop bench, behavioural loop fitted from the segment bench at tt,
preset three half steps short).
