goddrstrobe datasheet
=====================

goddrstrobe delays the DDR3 read strobe by a quarter of the CK period, for CK from 333 to 533 MHz, on SKY130 at
1.71 to 1.89 V and -40 to 105 C. A master line of two equal segments (A and B) is locked to half a period by a
sense-amplifier flip-flop that samples the delayed CK on the rising edge of CK#. A guard SAFF on the mid tap tells
a delay past T from one short of T/2. The slave segment S copies the master's coarse code and half of its fine
count, rounded up, and delays DQS by T/4. A strobe gate after S passes the strobe only while the PHY asks for it.

Every figure below is from the schematic (hand-written SPICE with junction areas and estimated wire loads) or
from the loop model, and each table says which. Nothing is drawn or extracted yet. A figure names the run that made it; ``signoff sim`` runs are
``signoff sim signoff/goddrstrobe.toml BENCH --corner CORNER``. Sections that name the CI run of commit 523b7a1 describe blocks that the later changes
to the taps, SAFF and fine DAC did not touch, or give the earlier cells' figures as such.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ck, ckb
     - in
     - CK and CK# from the PHY's clock buffers, CMOS levels, each driven as the loop bench drives it (a copy
       of a segment's output stage)
   * - dqs, dqs_n
     - in
     - DQS and DQS# from the PHY's receivers, CMOS levels. The figures hold with each pin pair driven as the
       loop bench drives it, by a copy of a segment's output stage. The slave is driven by these pins while
       the master's segment B is driven by segment A's output stage, so a weaker DQS driver than that delays
       the slave and can take it past the T/4 row
   * - strobe, strobe_n
     - out
     - Delayed strobe pair, each specified for one sky130_fd_sc_hd__clkbuf_4 input
   * - cm0..cm3, cb0..cb3, load_m
     - in
     - Coarse codes of A and B and their shared load request (controller)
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
   * - pd_main, pd_guard, pd_fall
     - out
     - Main, guard and fall SAFF decisions, high for a delay short of T/2, short of T, and (fall) delayed CK#
       short of T/2 at CK's rising edge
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
A one coarse code and searching F again, finds the far edge of the duty tie band by halving, and tracks from the
band's centre one F step each 8 cycles by a majority of 5 votes. The carry
points follow K, so that a landing sits at least two steps inside the other carry point, and K of 24 or more
raises ``cal_failed``. Off 50% duty, where the band's near edge leaves no room for either calibration move, K is
measured at the band's far edge instead. A preset K is used only with ``preset_k_valid``, and then
``k_from_preset`` is raised.

The master decides on both edge pairs: the main SAFF samples delayed CK at CK#'s rising edge, and the fall SAFF
delayed CK# at CK's rising edge. A split vote is a tie. The fine search notes where the ties begin, a band
search after calibration finds where they end, and Track starts at the band's centre, which is T/2 at any CK duty
from 0.47 to 0.53. No vote changes inside the band, so off 50% duty Track follows both of its edges: it
alternates between them, moves each by the majority of the detector that flips there, and so finds each edge
again every 260 ns. The slave takes half of the midpoint and keeps its code while the master is at an edge.

The master's segments take fine codes ceil(F/2) and floor(F/2). The slave takes half of the last F judged short,
rounded up. ``locked`` and the gate's enable stay low until the slave's first load, which is made as soon as the
gate reads closed in Track. A later coarse change of the slave is armed in the first 4 cycles of an idle window
and committed once the gate has read closed for 3 cycles. The gate reopens at most 18 system cycles after
``phy_idle`` rises (the register guide, Slave loads and the strobe gate, counts them), so an idle window must
last at least 19 system cycles (190 ns).

When CK stops for 4 system cycles (CK divided by eight, seen in the system clock's domain) the controller holds its
codes and closes the gate. When CK has been back for 4 cycles it tracks again from the held codes and reopens the
gate after the first reversal, or off 50% duty after one vote at each edge of the band.

``loss_of_lock`` rises on a run of 8 steps one way, carries included, and on a change of the CK rate against the
rate at lock, which also restarts the search. From loss of lock the gate's enable stays low until the slave has
been loaded again. ``cal_failed`` rises only where no lock point or no K can be found. The register guide
(``doc/registers.rst``) gives when each flag rises and falls.

The gate's enable latch is transparent only while the slave's signal is low, and it samples gate_en as that
signal rises. The gate is glitch-free only where its enable changes while DQS is parked: gate_en may be asserted
in the preamble and dropped after the postamble, and CONTROL.hold, a restart and ``phy_idle`` follow the same
rule (register guide, Slave loads and the strobe gate). An enable that falls just before the slave's signal
rises while DQS toggles passes a runt. The controller's own close at a loss of lock is not timed to DQS and can
pass one runt inside a read.

Segment
-------

Run: the segment bench (``bench/segment.sp`` with ``bench/dll_bench.py segment``) in the CI run of ``signoff run``
on a clean clone of commit 54de846, schematic. The bench drives the segment at 533 MHz through a copy of a segment's own output
stage and loads every input and output net as the core does (the entry net of the next chain and one tap stage
input). Fine code 0 and then the coarse sweep through the load path run in one transient, three cycles a code.
Each other fine code at coarse 0, the top coarse code at fine 0 and the longest code each start from their own
operating point. A held run is read on cycles 1 to 3 after its operating point, since only the first rising edge
after it is off (by up to 26 ps at ss) and cycles 1 to 3 lie within 0.09 ps of cycles 4 to 6 at every corner; a
swept code is read on two edges of each sense after its change. ``table_spread_ps`` is the largest spread of one
edge sense over any point's judged edges. The bench takes 353 to 533 s of CPU a corner (``signoff sim segment`` at
tt, ss, ff and ss -40 C on commit d8abdc1, against 467 to 713 s when every run settled for four cycles), and
every figure moved by 0.09 ps or less, fine_range_steps by 0.0015 or less.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Shortest segment, min_delay_ps
     - 240 (tt), 395 (ss)
     - 320.6
     - 386.9
     - 273.8
   * - Longest segment, max_delay_ps
     - 825 (ff) or more
     - 1514
     - 1974
     - 1220
   * - Coarse step, coarse_step_ps (mean) and coarse_step_max_ps
     - 60 to 75 (tt), 120 (ss), 45 (ff)
     - 72.5, 73.7
     - 96.7, 98.1
     - 57.0, 58.4
   * - Fine range in coarse steps, fine_range_steps
     - 1.3 (specification), 1.35 to 1.6 (plan)
     - 1.441
     - 1.365
     - 1.549
   * - Largest fine step, fine_step_max_ps
     - 8 (tt), 11 (ss), 6 (ff)
     - 7.28
     - 10.19
     - 6.36
   * - Steps the wrong way, nonmonotonic_steps
     - 0
     - 0
     - 0
     - 0
   * - Rise-to-fall difference, rise_fall_ps
     - 2
     - 0.20
     - 0.40
     - 0.12
   * - Select settling, select_settle_ps
     - 530 (0.6 x 0.47 T at 533 MHz)
     - 373
     - 498
     - 295
   * - Repeat spread of the table points, table_spread_ps
     - 0.5
     - 0.43
     - 0.91
     - 0.32

The fine range meets the plan's 1.35 at every corner with the DAC's code-15 share gated from a copy of the bias
current instead of the supply. The fine cells' wider tails cost range, and the share's fixed part was cut to give
it back, so the largest fine step at ss is 10.19 ps against 11. At ss and -40 C the range falls to 1.302 with no
step the wrong way (the same CI run), just over the specification's 1.3 (row ``fine_range_cold``), because that share
follows temperature (``doc/attempts/fine_range.rst``). The coarse points at ss repeat only within about 0.9 ps, because the coarse
chain keeps about 2 ps of history for the first edges after a code change.

The fine range divides the smaller of the ranges at coarse codes 0 and 15 by the largest coarse step, so a carry
is covered at every code. A step the wrong way counts a fine or coarse step that is not positive and a carry
that leaves a gap.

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
   * - Tap stages: each net loaded by an entry net and one tap input (250 MHz bench)
     - 401.6
     - 450.7
   * - Converter with no foot, wider gating devices (250 MHz bench)
     - 389.4
     - 446.4
   * - The same cells with the earlier DAC, 533 MHz bench (CI run of 523b7a1 at ss; ``signoff sim segment
       --corner ss --at temp=-40`` on commit 4948837 at ss cold)
     - 386.7
     - 432.9
   * - The cells before the fine stage's wider tails, 533 MHz bench (CI run of 77c6a9a at ss; ``signoff sim
       segment --corner ss --at temp=-40`` on commit f9aead6 at ss cold)
     - 386.4
     - 421.8
   * - The present cells, 533 MHz bench (CI run of 54de846 at ss and at ss cold)
     - 386.9
     - 423.4

The budget is met at ss hot and missed at ss cold by 28 ps. Tapered drivers of two and three stages were
slower than the single stage, and a low-threshold converter pair failed at ff (``doc/attempts/short_path.rst``).
At -40 C the fine cells alone take about 150 ps.

Phase detector
--------------

Clock and data reach each SAFF through equal tap stages (``cells/tap.sp``). The clock tap takes CK# and CK, the
data taps take B's outputs (main SAFF) and A's outputs (guard SAFF), and every tap output carries two SAFF inputs.
The tap's input devices equal a clkbuf_4 input, so on the strobe pins the PHY's clkbuf_4 stands in for a tap and
every pin and segment output carries the same load. Dummies keep only their input devices (``saff_dummy``,
``tap_dummy``), with input charge within 0.4% of the real inputs at tt.

Run: the saff bench (``bench/saff.sp``), ``signoff sim`` at each corner on commit 5814b92, schematic. The ck and
ckb pins are driven through 50 ohm with full-swing ramps of 50 and 150 ps and loaded as in the core, and the
data come from a copy of a segment's output stage. A bisection over the data's delay finds the flip point to
0.1 ps. The offset is the data crossing less the pin crossing at the flip.

The taps have no standing current: after the clkbuf_4 input come three inverters a side, the later ones on
low-threshold NMOS for matching, and cross-coupled keepers join the two outputs. The SAFF's data inverters are
wider, its clock inverters are skewed towards the sampling edge, and its data loads are doubled to centre the
offset with the core's drivers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Offset with 50 ps and with 150 ps pin edges, ps
     -
     - -12.46, +13.66
     - -28.02, -2.30
     - -4.45, +19.40
   * - offset_ps, worst
     - 6 (plan)
     - 13.66
     - 28.02
     - 19.40
   * - resolve_ps, from the pin crossing, 1 ps from the flip
     -
     - 385
     - 498
     - 304
   * - In place with the core's pin drivers at 533 MHz, rising data (``make saff-offset`` on commit 5814b92)
     - 6 (plan)
     - +3.46
     - +3.61
     - +1.84
   * - Sigma of the offset in place over 12 mismatch samples (mismatch bench, commit 5814b92)
     -
     - 2.16
     -
     -

With the core's own pin drivers the offset meets the plan's 6 ps at every corner, and the model bench feeds it to
the model's samplers. A 100 ps change of pin edge moves it by 24 to 26 ps, against 6 ps with the earlier
diode-loaded taps, because the keepers take about 80% of each output's timing from the falling pin, whose hvt
input PMOS switches well below half the supply (pending: ``saff-offset``, ``doc/attempts/saff_offset.rst``). CI
does not run the saff bench, because no row reads it. The whole loop on transistors has not been run on these
cells (``make loop-full``).

Fine stage supply rejection
---------------------------

Run: the psr bench (``bench/psr.sp``) and the psr_chain bench (``bench/psr_chain.sp``) in the CI run on a clean
clone of commit 54de846, schematic. Every supply step in both benches is 50 mV with a 1 ns edge. A faster step
moves the delay more, so the figures hold for supply steps no faster than that.

The psr bench holds the fine stage with its DAC, both converters and the strobe gate, driven through 200 ohm by
ideal 50 ps edges whose level follows the stepped supply. The first part steps VDD up and down at both end codes
and reads the delay within 50 ns of each step (``shift_ps``). The second part holds VDD, VDD + 50 mV and VDD -
50 mV at each of the 16 codes, each transient from its own operating point so that every bias node is at its
settled level, and reads edges 6 to 8 (``settled_shift_ps``, with the code of the largest change), since the delay
moves by a few tenths of a ps over the first 10 cycles after the operating point. The deck fails when the three
read edges of one level differ by more than 0.1 ps.

The psr_chain bench holds the fine stage on its own segment's coarse chains: the segment cell at coarse code 0,
with its fine DAC, converters and gate, and the bias reference, all on the stepped supply. Its pins are driven by
sky130_fd_sc_hd__clkbuf_8 cells on a quiet supply through 50 ohm and 10 fF of route, and its outputs are loaded by
an entry net and one clkbuf_4 input each, as the strobe pins are in the core. Each of four runs (fine 0 and 15,
step up and down) takes one step, placed so that its edge starts about 0.8 ns before the chains' next rising
crossing, where the move is largest. The delay is read from the chains' differential crossing to the fine stage's
output crossing on every edge within 50 ns of the step, against the mean of the edges in the 6 ns before it
(``shift_ps``, row ``psr_shift_chains``). The entry NANDs' threshold moves with the supply against the pins' fixed
levels, so the chains' crossing moves with the step and the fine stage sees it at its inputs as well as through
its bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - shift_ps, largest delay change within 50 ns of a 50 mV step (psr bench)
     - 3 (stretch 1.5)
     - 1.97
     - 2.10
     - 2.11
   * - settled_shift_ps, largest change at settled points, every code
     - 3 (stretch 1.5)
     - 1.51 (code 15)
     - 2.25 (code 0)
     - 1.15 (code 15)
   * - psr_chain shift_ps, on the segment's own coarse chains
     - 3
     - 2.37
     - 2.73
     - 2.57
   * - ota_margin_mv, OTA pair saturation margin at both end codes
     - 50 (plan)
     - 112.0
     - 103.7
     - 106.7
   * - fine_power_mw, fine stage, DAC and converters at code 0
     - 1.3 (plan)
     - 1.68
     - 1.41
     - 2.18

At ss, 1.71 V and -40 C the psr bench reads 4.88 ps within 50 ns and 4.78 ps settled (code 4), against 3 (rows
``psr_shift_cold`` and ``psr_settled_cold``, pending).

The fine cells' tails are 24.6/1 um (the replica's 12.3/1 um), twice their earlier width, so that at fine 0 their
current during a crossing follows the tail node, which rides on the supply, less. The vctrl filter is about 10 pF.
The OTA's tail node is held to the supply by a 0.5 pF MOS capacitor, and the OTA runs at twice the bias diode's
current with about 2 pF on vbn, so that vctrl and the replica node follow a 1 ns step together. The DAC's code-15
share, which tracks gate speed over the corners, is gated from a node made by a copy of the bias reference's
current into two stacked diodes, not from the supply, so no current in the fine bias follows VDD. The stretch of
1.5 ps is met only by the settled figure at ff (``doc/attempts/psr_settled.rst``).

Controller
----------

Run: ``python3 tb/run_logic.py`` (Icarus), the logic bench, in the CI run named in the README. The
self-checking bench closes the controller's loops around a behavioural delay line with separate coarse lines for A
and B, a fall detector and a CK that can stop and change its period, and runs 48 cases: lock from reset at 333 and
533 MHz, slow, fast and cold parts, a preset, the harmonic case and its lock point, a preset past T, a drift across
a carry, the gate held after a load, the strobe parked high, idle_from_reset, read_before_idle, preset_above_2t,
search_without_k, K of 22, 24 and 26, calibration that cannot succeed, a code end that Track leaves again, 47%
and 53% duty at 533 and 333 MHz on typical, slow and fast lines, a preset at 47%, drifts of 4% over 10 us both
ways at 47%, 50% and 53% and the drift inside the tie band, CK starting late, CK gaps with Hold and Relock at 50%,
47% and 53%, loss of lock at 50% and 47%, a frequency step from 533 to 333 MHz and back, every register, and a
vote-age monitor. 47 cases pass. lock_533_cold fails and is a listed miss, which ``run_logic.py`` prints and does
not count (``failures = 0``): at the slow line at -40 C and 50% duty neither calibration move fits, so
``cal_failed`` rises although the loop locks. The reset test finds no unknown output (``unknown_outputs = 0``).

In this bench lock from reset takes 707 CK cycles at 533 MHz and 440 at 333 MHz, 878 to 883 at 47% and 53% duty
at 533 MHz and 585 to 588 at 333 MHz, and 798 on the slow line at 47% and 53%, where K is measured at the band's
far edge (22 against the line's 21.8). Relock after a gap off 50% duty takes 171 CK at 533 MHz and 107 at 333 MHz,
and the worst slave error through the drifts with the gate open is 5.6 ps. On the frequency step loss of lock
rises 30 CK after the step down and 47 CK after the step back, and lock returns 513 and 767 CK after them. These
figures come from the bench's behavioural line, not from the model or the transistors.

Run: ``bash flow/run_flow.sh``, the flow bench, in the CI run named in the README, the stock OpenROAD flow on
sky130hd at 100 MHz, with ``ck`` timed at 533 MHz and its crossings to the system clock declared asynchronous, at a
placement density of 0.45 with two sites of padding on each side of every cell, and with a222oi_1 kept out
of synthesis, because the router took longest over its pins. The clock tree is built from clkbuf_4 in clusters
of up to 30 sinks, and synthesis gates the clocks of every group of registers that shares an enable with a kit
clock gate (42 gates; six registers keep their enable multiplexers, because gating them missed setup at the slow
corner). The routed design has 0
violations, a worst setup slack of 0.327 ns and a worst hold slack of 0.113 ns at the slow and fast corners with a
5% derate. The rate check and two-edge tracking raised the controller from 257 to about 366 flip-flops. Their
first build missed setup by 0.337 ns, and registering the carry points, the midpoint and K in cycles of their own
closed it (``doc/failures.rst``).

The controller's power is read with the activity of the logic bench's tracking phase. The flow bench runs
``tb/tb_tracking.sv`` in Icarus on the RTL and on the routed netlist with the kit's cell models: the lock_533
case's stimulus (CK at 533 MHz, the system clock at 100 MHz, an idle window of 15 cycles in 100, no reads), lock
from a search and then 2.5 us of tracking. Both runs must give the same lock time and codes. The netlist's VCD of
the tracking window (1385 to 3885 ns) is read by OpenSTA on the routed design with its SPEF, and every pin but
the antenna diodes must be annotated, or the bench fails. At tt (sky130_fd_sc_hd__tt_025C_1v80) the controller
takes 2.052 mW (``power_mw``, row ``power_controller``), against 1.456 mW before the rate check and two-edge
tracking (``doc/attempts/power_controller.rst``), over the plan's 1.5 mW. Note that the tracking phase runs at 50%
duty, so the excursions between the band's edges are not in this activity. At the timer's default activity the
flow prints 8.99 mW (``power_default_mw``), which has no meaning with gated clocks.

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

Run: the gate bench (``bench/gate.sp``, ``make gate``), schematic. CI does not run it, because no row reads its
figures. The slave segment with the core's loads takes DQS at 533 MHz, and its enable, reset and codes come from
kit flip-flops on the system clock: a BL8 burst with DQS parked low, one with DQS parked high, a direct load while
the gate is closed, and a burst after it. On the cells of commit 4948837, before the fine cells' tails were doubled
(``signoff sim gate`` at each corner, not rerun since), the narrowest strobe pulse was 48.5% of T at tt, 49.2% at ss and 49.3% at ff, with no runt, no gate
change while the gate's input is high, and no strobe edge while closed.

Run: the burst bench (``bench/burst.sp``, ``make burst``), ``signoff sim`` at each corner on commit 4948837,
schematic. It parks DQS low and high for at least 200 ns around a BL8 read at 533 and 333 MHz
and compares every edge with the same segment running continuously. The largest step is 250 ps while parked, and
a time point is forced every T/110 or finer over the judged stretches. ``burst_shift_ps`` is 1.58 ps at tt,
2.63 ps at ss and 0.99 ps at ff against the plan's 2 ps, at 3 to 4 min of CPU a corner. The judgement leaves out the first three DQS
cycles, in which the code registers load and the gate opens, and has its own tests. Only the first edge after
each parked phase moves, and at ss that comes from the coarse chain at codes above 0.

Power by block
--------------

Run: the power bench (``python3 bench/dll_bench.py power``, ``make power``) at tt on commit 5814b92, schematic,
with the static taps and before the DAC's share moved off the supply. The core runs at 533 MHz with its codes at
the tt lock point (coarse 1 for A, B and S, fine 11, 10 and 11), each block on its own supply, and every power is
averaged over ten cycles from 10 ns. The blocks add up to 7.232 mW, the same as the core on one supply. CI does
not run this bench, because no row reads it.

.. list-table::
   :header-rows: 1

   * - Block, mW
     - A
     - B
     - S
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
     - 0.274
     - 0.272
   * - Segment
     - 1.907
     - 1.911
     - 1.907

.. list-table::
   :header-rows: 1

   * - Shared block or total, mW
     - tt
     - Run
   * - Taps (three)
     - 0.691
     - power bench, commit 5814b92
   * - SAFFs (three)
     - 0.565
     - power bench, commit 5814b92
   * - Dummies
     - 0.105
     - power bench, commit 5814b92
   * - Bias reference
     - 0.144
     - power bench, commit 5814b92
   * - Core, sum of the blocks
     - 7.232
     - power bench, commit 5814b92
   * - Core on the present cells (``loop.power_mw``)
     - 7.27
     - loop bench, CI run named in the README
   * - Controller (``flow.power_mw``)
     - 2.052
     - flow bench, routed, tracking activity, CI run named in the README
   * - Core and controller
     - 9.32
     - sum of the two rows above

The sum is over the specification's 8 mW. The taps no longer draw standing current (0.691 mW against 1.511 mW
with diode loads), but the converters still do: each draws about 80 uA at rest, because the pair device on the side
that rests at vctrl fights its pull-up. Converters with no static path were tried and lengthened the shortest
segment by 139 to 312 ps (``doc/attempts/short_path.rst``), so the core stays over the plan's 6.5 mW.

The power bench also prints each block's supply current with all three segments at coarse 1 and fine codes 0, 11
and 15 (``make power`` at tt on commit 81cad17, schematic, averaged over four cycles at 533 MHz, so switching is
included). The converters' current rises with the code because the pair device that rests at vctrl conducts
more as vctrl rises: about 141, 218 and 238 uA a converter, against the plan's 30 uA at rest (pending
``converter-static``, ``doc/attempts/converter_static.rst``).

.. list-table::
   :header-rows: 1

   * - Supply current at tt, uA
     - Fine 0
     - Fine 11
     - Fine 15
   * - Converters, two a segment (each segment)
     - 282
     - 436
     - 476
   * - Fine stage (each segment)
     - 570.5
     - 302.5
     - 257.0
   * - Fine DAC (each segment)
     - 75.6
     - 75.8
     - 75.8
   * - Coarse line (each segment)
     - 96.5
     - 96.5
     - 96.5
   * - Strobe gate and drivers (each segment)
     - 152
     - 151
     - 151
   * - Taps
     - 406.7
     - 383.5
     - 378.3
   * - SAFFs
     - 314.1
     - 316.5
     - 317.5
   * - Dummies
     - 58.8
     - 58.6
     - 58.7
   * - Bias reference
     - 80.0
     - 80.0
     - 80.0
   * - Core
     - 4388.8
     - 4025.0
     - 4005.6

Mismatch
--------

Run: the mismatch bench (``python3 bench/dll_bench.py mismatch``, ``make mismatch``), 12 samples at tt with the
kit's mismatch and signoff's fixed seeds, schematic. Each sample runs the transistor core at the tt lock code
(coarse 1, fine 11, 10 and 11), each segment with its own fine bias chain and every SAFF, tap and pin load, and reads
each segment's delay and each stage's delay on two cycles of each edge. It then searches the main SAFF's aperture
offset in place (clock and end taps and the SAFF, 0.25 ps fine). The slave's offset from T/4 is
``skew_ps`` = d_S - (d_A + d_B - offset) / 2, each delay the mean of its rising and falling edges, and the row
``slave_mismatch`` takes 3 sigma of it about the mean. Each sample took 106 to 137 s of CPU in the CI run named
in the README, against the plan's 30 s (pending ``mismatch-cpu``).

.. list-table::
   :header-rows: 1

   * - Figure, sigma over 12 samples (ps)
     - Diode-loaded taps (commit 1b4de4a)
     - Static taps (commit 5814b92)
   * - Coarse chains (A, B, S)
     - 0.64, 1.47, 0.61
     - 0.64, 1.46, 0.61
   * - Fine stage (A, B, S)
     - 7.34, 7.41, 6.85
     - 7.34, 7.40, 6.83
   * - Converter (A, B, S)
     - 3.76, 3.02, 2.86
     - 3.76, 3.02, 2.86
   * - Strobe gate (A, B, S)
     - 1.92, 1.66, 2.16
     - 1.92, 1.65, 2.16
   * - Main SAFF offset in place
     - 13.4 (11 samples)
     - 2.16
   * - skew_ps
     - 13.9 (11 samples)
     - 11.6
   * - 3 sigma of skew_ps (limit 20)
     - 41.7
     - 38.1

Each sample also prints each segment's vctrl and vbn, averaged over the judged window, and ``make mismatch``
splits the fine stage's sigma by a least-squares fit of its delay on vctrl and vbn over every segment and
sample. The run below is ``make mismatch`` on commit 9259491 (12 samples at tt, seeds 1 to 12, one at a time,
65.6 to 84.0 s of CPU a sample), schematic.

.. list-table::
   :header-rows: 1

   * - Source, sigma over 12 samples (ps), pooled over A, B and S
     - Commit 9259491
   * - Bias chain (the part of the fine stage's delay that vctrl and vbn explain)
     - 7.99
   * - Fine cells (the rest of the fine stage)
     - 0.94
   * - Fine stage
     - 7.92
   * - Converters
     - 3.44
   * - Strobe gate
     - 1.54
   * - Coarse chains
     - 0.93
   * - Main SAFF offset in place
     - 2.16
   * - skew_ps
     - 13.33
   * - 3 sigma of skew_ps about its mean of 9.42 ps (limit 20)
     - 39.99

The fit explains 98.9% of the fine stage's variance, with +0.216 ps per mV of vctrl and -0.722 ps per mV of vbn
(sigma 6.50 and 9.47 mV, moving against each other). The bias part reads above the fine stage's own sigma
because segment B sits at fine 10 and A and S at 11. The row judges mean plus and minus 3 sigma, -30.57 to
49.40 ps, against plus and minus 20 ps.

The row is not met. In the CI run on a clean clone of commit 54de846, with the fine cells' tails doubled, 3 sigma of skew_ps is 33.33 ps about a mean of 4.31 ps, so the bounds read -29.02 to 37.63 ps (49.40 ps in the CI run of 77c6a9a). The table above is of the earlier cells. The detector's spread fell from 13.4 to 2.2 ps once the taps and the SAFF were sized for
matching (``doc/attempts/detector_mismatch.rst``). The fine stage's spread comes from its bias nodes: the DAC's
two vctrl loads and the replica's two loads, all at 0.15 um, give about 4 and 2.4 ps each
(``doc/attempts/slave_mismatch.rst``). Larger devices there need more current or another kind of load. The
converter's own devices give 0.6 ps with ideal inputs, and most of its 3 ps in the core follows the fine stage's
output (``doc/attempts/converter_mismatch.rst``).

Loop model
----------

Run: the model bench (``python3 bench/dll_bench.py model``, ``make model``) in the CI run named in the README,
model. The loop model is the ngspice deck ``model/loop.sp``. Each segment is an XSPICE controlled delay whose
control is the sum of its code bits, each bit weighted by its share of the delay span (the fitted tables are linear
in each code), vctrl's settling is an RC of the measured lag, the SAFFs are sampling flip-flops with the main
SAFF's aperture offset, the strobe gate is a latch transparent while the slave's in_p is low and gated in its
pull-up, as the cell is (``model/strobe_gate.sp``), and the controller runs alone in d_cosim through Verilator.
The bench writes only what the deck includes: the corner's parameters, the bit weights, and a stimulus file
that holds the preset bits and picks the clocks (free running, a CK gap or a frequency step), the PHY's reads,
the slave's code source and a delay drift from ``model/stimulus/``. The tables come from one transistor run of three
segments with the core's loads at each frequency (533 and 333 MHz), at coarse 0 and fine 0, coarse 0 and fine 15
and coarse 3 and fine 0, read on two cycles once they repeat within 0.5 ps, and the lag from a parked run of one
segment. Their code registers are held through the operating point by current sources that let go within the
first picosecond, as in the core's runs.
One more transistor run finds the main SAFF's aperture offset in place at each corner by bisecting the flip point
to 0.2 ps.

The model runs at CK duties of 50%, 47% and 53%. At 533 MHz the run from reset goes on through a 1 us CK gap,
parked low, while DQS keeps running. At 333 MHz it goes on for 10 us while every segment's delay drifts by 4%
(up at 50% and 47%, down at 53%), and the slave's error from T/4 is judged at every DQS edge that reaches the
open gate. A separate run at each frequency sweeps the slave through every coarse load and carry, up and down,
through the product's load path with the gate open. The XSPICE delay rounds its delay to whole print steps, so
every strobe edge is read as its DQS edge plus the delay that the slave's control gives. The logic's nodes are
written as events to a VCD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - lock_cycles_533, from reset
     - 1024
     - 659
     - 685
     - 808
   * - lock_cycles_333, from reset
     - 1024
     - 408
     - 445
     - 448
   * - min_pulse_pct, every code transition
     - 40
     - 46.1
     - 44.8
     - 46.9
   * - gap_runts, 1 us CK gap
     - 0
     - 0
     - 0
     - 0
   * - relock_cycles, after the gap
     - 200
     - 166
     - 166
     - 166
   * - lock_cycles_duty, the worst at 47% and 53% and both frequencies
     - 1024
     - 882
     - 882
     - 882
   * - relock_cycles_duty, after the gap at 47% and 53%
     - 200
     - 166
     - 166
     - 166
   * - min_pulse_duty_pct, at 47% and 53%
     - 40
     - 43.1
     - 41.8
     - 43.9
   * - drift_error_ps, the worst at 47%, 50% and 53%
     - 20
     - 9.12
     - 7.58
     - 8.52
   * - model_cal_failed_runs, ordinary runs ending with cal_failed high
     - 0 (plan)
     - 0
     - 2
     - 0
   * - model_gate_cases_failed, gate bench cases where the model's pulses differ from the cell's
     - 0 (plan)
     - 0
     - 0
     - 0
   * - model_saff_offset_ps, main SAFF in place
     - 6 (plan)
     - +3.46
     - +3.61
     - +1.84
   * - Table at 533 MHz: shortest, coarse step, fine range, ps
     -
     - 320.6, 72.8, 106.2
     - 386.9, 96.9, 133.9
     - 273.8, 57.4, 90.3
   * - vctrl lag, model_fine_lag_ns
     -
     - 15.4
     - 20.9
     - 10.6
   * - model_cpu_s
     - 720 (plan)
     - 695
     - 728
     - 746

Relock after the gap takes 166 CK cycles at every corner and duty, which is set by when the controller reopens
the gate. At ss and 333 MHz at 50% duty the loop locks with its near edge in the middle of the fine range, where
neither calibration move fits, so ``cal_failed`` rises in the lock run and in the code transition run at that
frequency although the loop locks and holds (pending ``cal-failed``). The first edge after a coarse load lands
about 39 to 63 ps short of the settled delay on transistors (``model_coarse_first_error_ps``), which the model,
stepping its delay where the line takes the code, does not show.

The move of the model out of the bench script changed no figure: at tt before and after it, lock took 669.21 and
444.74 CK, relock 124.73 CK, and the narrowest pulse moved from 45.875% to 45.806% of T (commits fb55a99 and
56283c1). ``make model-halved-step`` runs the bench at tt at its 5 ps step and at 2.5 ps. On commit 1817727 the
narrowest pulse (46.05%), relock (123.2 CK), runts and the slave's error held exactly, but lock took 690.5 and
653.2 CK at 533 MHz and 444.7 and 434.8 CK at 333 MHz, because the SAFFs decide on edges that the delay rounds
to the step (pending ``model-gate``).

``make model-frequency-step`` locks the model at 533 MHz at tt, steps CK and DQS to 333 MHz without reset and
back after 3,000 cycles, with reads throughout. The controller saw the step down 24.3 CK after it (loss of
lock) and the step back 44.8 CK after it (locked falling, since the model never clears the sticky loss of lock),
and the slave was within 20 ps of T/4 again 511 and 717 CK after each step. Before the gate closed, 56 and 90
strobe edges passed up to 278.9 and 286.8 ps from T/4, the period's change in T/4 (pending ``frequency-step``).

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
  those points. B gets its own table, because its input edges come from A's driver.
* The settling run is the behavioural loop (``model/loop_model.sv``) in ngspice through d_cosim, with the real
  controller RTL and those tables. It starts three half steps short of the lock point that the tables predict
  and runs 1.5 us.
* The reference cycles run the transistor core at the codes where the settling run locked, with A and B three
  half steps short and the slave at its share of the last F judged short. They last ten CK cycles after 10 ns of
  settling. Every cycle must call for a longer delay on the main, guard and fall SAFFs, and the master error there
  places the transistors' own lock point, which gives ``model_offset_steps``.

``locked`` is 1 when the settling run locked and held, every judged cycle called for a longer delay, the table
points and the judged cycles repeated within 0.5 ps, and the transistors' lock point lies within two master steps
of the model's. The slave error, the narrowest strobe pulse and the core's power come from the reference cycles.

Run: the loop bench in the CI run of ``signoff run`` on a clean clone of commit 54de846, schematic, which the
README names.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Table A at coarse 0 fine 0, coarse step and fine range, ps
     - 
     - 320.6, 72.7, 106.2
     - 386.8, 96.9, 133.9
     - 273.8, 57.3, 90.3
     - core table runs
   * - Table B and S at coarse 0 fine 0, ps
     - 
     - 322.3, 320.3
     - 389.6, 386.5
     - 274.9, 273.6
     - core table runs
   * - table_spread_ps, worst spread of a table point
     - 0.5
     - 0.05
     - 0.06
     - 0.08
     - core table runs
   * - master_step_ps and k_span
     - K 22 or less (plan)
     - 7.06, 21
     - 8.83, 22
     - 6.06, 19
     - core table runs
   * - model_locked, model_lock_ns
     - 1
     - 1, 475
     - 1, 635
     - 1, 635
     - settling run (model)
   * - Model's lock point (coarse, F)
     - 
     - (1, 22)
     - (0, 19)
     - (3, 8)
     - settling run (model)
   * - spread_ps, judged cycles
     - 0.5
     - 0.06
     - 0.09
     - 0.03
     - reference cycles (transistors)
   * - master_error_ps, three half steps short
     - 
     - -14.1
     - -29.9
     - -13.8
     - reference cycles (transistors)
   * - model_offset_steps
     - 
     - 1.01
     - -0.39
     - 0.72
     - reference cycles (transistors)
   * - short_right_cycles, fall_short_cycles of short_cycles
     - every cycle
     - 9, 9 of 9
     - 9, 9 of 9
     - 9, 9 of 9
     - reference cycles (transistors)
   * - slave_error_ps (worst of both edges), slave_error_mean_ps
     - 20
     - 3.05, 2.94
     - 6.93, -6.79
     - 1.83, 1.79
     - reference cycles (transistors)
   * - min_pulse_pct
     - 40
     - 50.0
     - 50.0
     - 50.0
     - reference cycles (transistors)
   * - power_mw, core at 533 MHz
     - 8 (tt)
     - 7.27
     - 6.04
     - 9.77
     - reference cycles (transistors)
   * - vctrl_drift_mv, judged cycles
     - 
     - 0.17
     - 0.18
     - 0.15
     - reference cycles (transistors)
   * - locked
     - 1
     - 1
     - 1
     - 1
     - both
   * - loop_cpu_s, transistor runs of the two-run form
     - 
     - 737
     - 717
     - 938
     - table and reference runs
   * - loop_total_cpu_s, with the lag run and, at tt, the duty runs
     - 1,500 (25 min)
     - 1,087
     - 730
     - 954
     - the whole bench

The loop locks at every corner. Lock at ss came once the converter lost its capacitor-held foot, the node that
kept the history of past edges (``doc/failures.rst``). The core's power at tt is 7.27 mW against the specification's 8 mW
and the plan's 6.5 mW: the taps no longer draw standing current, but the converters still do. The power at ff is not held to a
limit.

Off 50% CK duty
~~~~~~~~~~~~~~~

At tt the loop bench also runs the XSPICE loop model from reset at 47% and 53% CK duty with its own tables, and
then the transistor core at each duty at the codes where the model locked, DQS at the same duty as CK. The slave
is judged on both strobe edges over three cycles after 8 ns (``doc/attempts/slave_t4_duty.rst``). Off 50% duty
the master moves between the tie band's two edges, so the model's lock is read as held on the slave's code. The
figures are from the CI run named in the README. These runs are not made at ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Run
   * - slave_error_d47_ps, slave_error_d53_ps
     -
     - 3.06, 4.35
     - reference cycles at 47% and 53% duty (transistors)
   * - slave_error_duty_ps, the worse of the two
     - 20
     - 4.35
     - reference cycles at 47% and 53% duty (transistors)

Model agreement on a step
~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``model_agreement`` is not met, and the loop bench prints no ``step_error_pct``. The comparison is built as
a replay (``make loop-step``, outside CI): the loop model takes the loop bench's own tables, locks, and takes a
step, and its code updates up to the master's first reversal are played on the transistor core with the core's
own SAFFs deciding at each state. A step of CK# alone is not one step that the model and the core see alike,
because the model delays CK and CK# as separate edges, while the core takes them as one differential pair in every
segment and tap, so 7 to 15 decisions differed at every corner. The replay now takes a frequency step of CK and
DQS from 533 to 511.2 MHz, which makes T/2 exactly 40 ps longer, and the model samples at the main SAFF's aperture
offset. At tt (``make loop-step CORNER=tt`` on commit 9fe052b, schematic) every decision before the carry agrees
and A + B on transistors stays within 3.4 ps of the model, but 8 decisions differ near the flip point and after
the carry, and the transistors' delay less the model's repeats only within 3.30 ps, so no figure stands (the two
forms read 14.9% for the master and 12.2% for the slave). The replay took 1,632 s of CPU at tt, more than the
loop bench can add within 25 minutes a corner (``doc/attempts/model_agreement.rst``).

Whole loop on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make loop-full CORNER=tt`` on commit 35ee54b, schematic, once, outside CI. The whole closed loop with every
analog block as transistors and the controller in d_cosim starts from preset coarse 1, F 19 and K 22, three half
steps short of the core tables' lock point, and runs 1,020 ns. It locked and held: the lock flag rose at 716 ns
and stayed high to the end, with F dithering between 23 and 24, and neither ``loss_of_lock`` nor ``cal_failed``
was raised. The run took 5,815 s of CPU (5.7 s a simulated nanosecond on 3,361 transistors), with 297 s more for
the table runs that set its preset.

.. list-table::
   :header-rows: 1

   * - Figure, from 100 ns after the lock flag rose
     - Limit
     - tt
   * - locked
     - 1
     - 1
   * - slave_error_ps (worst of both edges), mean
     - 20
     - 10.10, 9.68
   * - master_error_ps
     -
     - +14.78
   * - min_pulse_pct
     - 40
     - 49.95
   * - power_mw
     - 8
     - 7.83

Note that the detector balances A + B between 10.7 and 17.4 ps past T/2 here, about 2.5 master steps above the
settling run's lock point. The main SAFF's aperture offset in place (+9.30 ps at tt) is most of it. The two-run
form cannot see this, because it judges its reference cycles three half steps short, where the votes have the
same sign either way, so its slave error of 3.0 ps at tt is smaller than the 10.1 ps of the whole loop
(``doc/attempts/loop_full.rst``; pending: ``detector-offset``).

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots/make_plots.py``) and committed as generated files. These were
drawn from the segment and loop bench runs of the CI run on commit 523b7a1, on the earlier taps, SAFF and fine
DAC, and were not redrawn for the present cells.

.. image:: plots/tuning.png

Segment delay against coarse code at fine code 0, and added delay against fine code at coarse code 0, at tt, ss
and ff (segment bench, schematic).

.. image:: plots/lock.png

F and the lock flag over the settling run at tt (loop bench, behavioural loop with the core's tables at tt,
preset three half steps short).
