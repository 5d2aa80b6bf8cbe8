Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was kept. Figures are from
schematic simulations at the corner named.

Coarse line
-----------

Select settling too slow (566 ps at tt)
   The first code register was a transmission-gate flip-flop with both latches gated through logic, followed
   by an extra inverter and a minimum-size decoder. A slave latch written by NMOS stacks, low-threshold NMOS in
   the write stacks and decoder, and a wider NOR pull-down brought settling to 482 ps at ss against 530 ps.

Unequal steps on the two edges (69.8 ps against 64.4 ps at tt)
   The chain edge switched the input next to the output in one step gate and the far input in the other. Both
   step gates now take the chain edge on the far input, at the cost of a step of 72 ps instead of 67 ps at tt.

Complement chain runt on a longer code
   While in_p is low the complement chain holds its selected entry active, so moving its select to a longer
   code sends a low pulse to out_n. The complement chain has its own register on the falling edge of in_n, so
   each chain's selects move only while its own input is low. This costs a second decoder.

Simulator stop at a dload edge
   ngspice stopped with a time step too small exactly at a dload edge placed on a round time. Moving the edge
   off the round time in the testbench cleared it; no circuit node moved before the stop.

Segment
-------

Shortest segment over its ss budget
   The six-gate short path measures 448.6 ps at ss 105 C and 498.1 ps at ss -40 C in the segment bench with the
   core's loads, against 395 ps (the first cut gave 434 and 542 ps with a 200 ohm pin drive). The plan's ladder
   was climbed in the coarse line: low-threshold NMOS throughout the path, the chain already at fan-out one, and
   a lighter entry net, which made the two gates slower (114.9 ps against 97.4 ps at ss) and was not kept. The
   two chain gates take about 98 ps at ss and the fine cells about 120 ps. The rest is in the converter and the
   gate/driver, which drives an entry net of about 48 fF, two SAFF clocks and a buffer. At ss cold the shortest
   segment exceeds T/4 at 533 MHz, so there is no lock point there.

Segment bench and core disagreed by 40 ps a segment
   The bench drove its input through 200 ohm with 50 ps edges into the segment's entry net alone, while in the
   core each pin also carries two SAFF clocks, and B is driven by A's output stage. The bench now drives through a
   copy of a segment's output stage, and every pin and segment output in the core and the bench carries one
   entry net, two SAFF clocks, one SAFF data input and one clkbuf_4 input. A difference of about 12 master
   steps at tt remains between the model fitted from the bench and the core: the bench runs at 250 MHz (the
   loop at 533 MHz costs 11 to 18 ps a segment, measured at tt) and reads each fine code before vctrl has
   settled.

Time step too small at a code-sweep edge
   The coarse sweep stopped at 130 ns with a time step too small when several code sources switched on a whole
   nanosecond. The sweep's edges now sit off whole nanoseconds.

Coarse table read on the first edges after each code change
   The 250 MHz sweep read each coarse code on the first rising and falling edges that saw it in both chains. Its
   code 15 came out 26.5 ps longer than a run started at code 15 at tt (1451.3 against 1424.8 ps) and 28.6 ps
   longer at ff, and its steps ran from 71.7 to 75.8 ps at tt. The bench now runs at 533 MHz, holds each code
   for three cycles and judges it on two edges of each sense, which repeat within 0.5 ps at tt. The steps then
   lie between 72.2 and 73.3 ps at tt, and code 15 agrees with a run started there within 0.5 ps at tt and ff.

KLU operating points with controlled sources on the code bits
   With each coarse code bit driven by a controlled source that added the sweep to a held level, KLU's operating
   points fell through dynamic and true gmin stepping into source stepping, while the sparse solver found them.
   The code bits are plain voltage sources in series, and KLU then finds every operating point.

Segment and psr benches over the plan's CPU budgets
   Both decks run at their largest step throughout, so their cost follows the simulated time. At tt on commit
   f99f663 (schematic) the segment bench took 623 s of CPU, of which the 100.6 ns sweep took 169 s and each
   13.4 ns fine run 14 to 24 s, with about 4% in operating points. Fine codes cannot share a transient, because
   vctrl settles too slowly. With fine stepped from 0 to 1 at 13.6 ns in one segment run at tt (coarse held at
   0, same commit), the delay four cycles later read 324.1 to 325.5 ps against 327.2 ps from fine 1's own
   operating point, and 30 ns after the step it was still 0.2 ps short. The segment deck is unchanged. The psr
   bench now solves with KLU, and its settled runs stop one period after the last read edge. Run side by side,
   the old deck took 288 s at tt and 282 s at ss, and the new one 259 s and 245 s (commit ef314e7, schematic).
   Every psr figure at tt, ss and ff agrees with the CI run of commit 3e5b2b4 within 0.0002 ps. Both benches
   stay over budget.

Segment bench waiting four cycles after each operating point
   With ngspice's rusage after each analysis, the deck of commit e976f3c took 565 s of CPU at tt (schematic).
   Reading the netlist took 34 s, the 18 operating points 13 s, the 100.6 ns sweep 190 s, the two 15.2 ns runs
   at the top coarse code 54 s and the fifteen 13.4 ns fine runs 272 s. Every run sits at its T/200 step, 114
   time points a nanosecond at 3.5 to 4.2 Newton iterations each, and a point costs 11 to 15 ms at coarse 0 and
   about 17 ms at the top code, where more of the line switches. A looser reltol, abstol or vntol left the
   iterations and the cost where they were. Each held run waited four cycles before its judged cycles, but only
   the first rising edge after an operating point is off (by up to 26 ps at ss), and the mean delay of cycles 1
   to 3 lies within 0.05 ps of cycles 4 to 6 at tt, ss and ss -40 C and within 0.09 ps at ff. Every held run and
   the sweep's code 0 are now judged on cycles 1 to 3, and each run is three cycles shorter, 231 ns simulated in
   all against 332 ns.

   Run side by side with the old deck, the bench now takes 441 s of CPU at tt against 565 s (both decks with
   rusage added), 449 s at ff against 575 s and 533 s at ss -40 C against 713 s, and 353 s at ss against 467 s in
   runs that overlapped in part (signoff sim on commit d8abdc1 against e976f3c, schematic). Alone at tt the new
   deck took 458 s on a busy machine. Every delay figure moved by 0.08 ps or less and fine_range_steps by 0.0015
   or less, except rise_fall_ps, which reads up to 0.09 ps larger because the falling delay still shortens by
   0.02 to 0.05 ps a cycle at ss. The sweep, now over 40% of the bench, cannot shrink the same way. A code needs
   one cycle for both chains to take it and two more for two judged edges of each sense, and the first falling
   edge after a change runs 0.7 ps long at ss, so reading a code on one edge of each sense would move it by 0.18
   to 0.26 ps.

Fine stage and DAC
------------------

DAC unit below the model's minimum width
   A 0.38 um unit has no model bin. The DAC was rescaled so that the smallest unit is 0.72 um.

Compressed fine law
   Units graded for a delay going as one over the square root of current gave a 78 ps range with steps falling
   from 5.9 to 4.6 ps. The measured exponent is nearer 0.75, so the widths were corrected from measured sweeps.

Slow vctrl settling (79 ns for code 0 to 15)
   Switched-off unit drains kicked the shared mirror gate by 41 mV. Unused units now steer into a dump diode and
   the filter grew from 0.4 to 3.2 pF, giving 17 to 35 ns.

Slow replica loop (unity gain at 0.4 to 1.8 MHz)
   The amplifier tail drew 0.1 to 0.7 uA from a bias device near threshold. A load-sized bias device gives 12
   to 37 MHz with at least 63 degrees of phase margin.

Tail in triode at ss
   At code 0 the tail was in triode by 0.25 V. It was widened from 2.8 to 6.4 um.

Fine stage slowed by the converters' inputs (184 ps at tt)
   Each fine stage output drove two converter inputs of about 19 fF with Miller, so the second cell took 145 ps
   against 41 ps for the first, the fine range grew to 2.7 coarse steps, the largest step to 19 ps and the supply
   shift to 7.4 ps. Smaller converter inputs and about 255 uA a side in the cells brought both cells to 104 to
   109 ps, the largest step to 7.3 ps and the supply shift to 2.7 ps at tt.

Fine range that did not follow the corners
   With a constant 20 uA reference the range was 0.82 coarse steps at ss, and the bias reference moves the wrong
   way with temperature. A quarter of the code-15 base current from a device whose gate sees VDD through a 1 us
   filter gave 1.09 steps at ss, 1.38 at tt and 1.48 at ff. The reference runs about 9% high at ss and 11% low
   at ff, while the coarse step grows from 60 ps at ff to 100 ps at ss, so the range in picoseconds stayed near
   flat (89 to 110 ps). A larger share of the supply-gated device widens ss but narrows ff almost as much,
   because its current rises to 1.7 times at ff as it falls to 0.6 at ss. The code-15 current is now about 15 uA
   from the reference, 8 uA from the supply-gated device and 12 uA from a second supply-gated device in series
   with a mirror that caps it. The capped part falls at ss but cannot rise at ff. The units are 13% wider so
   that the code-0 current at ss is kept, which holds the shortest segment. The range is now 1.50 steps at tt
   and 1.41 at ss. With the old grading the steps grew from 6.9 to 8.3 ps at tt and from 7.7 to 11.2 ps at ss,
   so the units were graded again from the measured steps at tt, keeping their total width.

Edge-rate history traced to the converters
   At ss with codes held, a segment's delay at 533 MHz rose by 138 ps at fine code 15 over 28 ns after the
   operating point (36 ps at code 0 with the earlier DAC). Splitting the delay by stage put the rise in the
   converter (115 to 245 ps) and its driver (117 to 130 ps), while the converters' foot climbed from 0.20 to
   0.49 V. The fine cells' own delay moved 5 ps, and vctrl and vbn less than 0.4 mV. With the converters'
   foot held at a fixed voltage in a copy used only for this test, the fine stage repeated within 0.4 ps from
   the first edge at ss and tt, and after 200 ns parked low or high its first edge at ss was within 0.21 ps
   of continuous running. The fine cells' drift is their load, the converters' input capacitance, which
   follows the foot. The fine stage and its bias were left as they were. At ff, after 200 ns parked, the
   fine stage's output crossing comes 2.7 ps late on the first edge and repeats from the second, while the
   whole segment stays within 0.5 ps, because the converter's share moves the other way.

Half-size replica with halved fingers
   The fine range fell from 108 to 97 ps through the narrow-width threshold shift between replica and cell
   fingers. The replica is one full finger of each cell device.

DAC unit graded below the minimum width
   Grading made unit 15 0.23 um wide, which has no model bin. The grading now extends the measured delay law past
   its end instead of clamping.

Noisy fine steps in the segment bench
   With a 50 ps largest time step, single fine steps read 3.4 to 9.4 ps and the rise-to-fall difference jumped by
   5 ps at single codes. The fine runs now take at most 10 ps a step and the coarse sweep 20 ps.

Fine range short at ss with the foot-free converter (1.22 coarse steps)
   The code-15 current had been set with the earlier converter, whose foot added delay at the high fine codes.
   With the foot-free converter the segment bench gave 1.34 coarse steps at tt and 1.22 at ss, and a run of the
   two end codes alone gave about 1.38 at ff. Cutting the fixed share of the code-15 current lengthens code 15 by
   nearly the same share at every corner, and widening every unit keeps the code-0 current. A cut from 7.7 to
   6.5 um with units 5% wider gave 1.52 steps at tt, 1.41 at ss and 1.54 at ff, but the fine stage's supply
   shift at code 15 then rose to 3.05, 3.24 and 3.08 ps, over the specification's 3 ps at every corner. The kept
   DAC has the fixed share at 7.14 um and units 2.3% wider, which meets both rows with almost no margin at ss
   (1.30 steps and 2.99 ps). Moving part of the fixed share into the capped supply-gated share gained less at ss
   than cutting it.

Supply-following share in the fine DAC (6.9 ps settled at ss)
   Part of the code-15 current came from two devices gated by ``quiet``, a copy of VDD through about 1 Mohm and
   1 pF. Over the corners this widened the fine range, but at a fixed corner it made the settled delay follow
   the supply with a 1 us lag, by 6.48, 6.87 and 4.69 ps at code 15 at tt, ss and ff for 50 mV. The two
   devices are now gated by ``high``, two stacked diodes on a 2 uA mirror of ibias, which rejects the supply.
   The settled shift at code 15 fell to 1.79 ps at ss (``build/psrv/both_old``, schematic).

Supply rejection judged before the bias settled
   The psr bench judged the delay within 50 ns of each 50 mV step, which hid the slow part of the shift behind
   ``quiet``'s 1 us filter, so psr_shift read 2.83 to 2.99 ps while the settled shift was over 6 ps. The bench
   now also holds the supply at VDD and VDD +/- 50 mV at every fine code, starts each transient from its own
   operating point, and prints settled_shift_ps from three repeated edges. It fails when those edges differ by
   more than 0.1 ps.

Bias chain sized at minimum length (fine stage sigma 7 ps)
   The DAC's two vctrl loads (1.8/0.15 um) and the replica's loads (2.9/0.15 um) were drawn at the cell load's
   length, and their threshold spread moves vctrl and vbn directly. A gate-offset sensitivity run at tt and
   code 11 gives 3.9 ps for each DAC load and 2.3 ps for each replica load against 0.35 ps or less for every
   other device. This is not fixed yet. See doc/attempts/slave_mismatch.rst for what was tried.

Stacked vctrl load short at ff (0.95 coarse steps)
   A 4-high stack of 30/0.15 um fingers in the DAC, sized to give the single-finger load's vctrl at code 0 at
   tt, needs about 100 mV more gate drive than the cells' loads at ff and -40 C near the code-15 current, 45 mV
   more at tt and ss cold and almost none at ss hot. The fingers of a stack see little drain voltage each, so
   they miss the short-channel threshold drop that the single cell loads get, and the kit's fast corner
   widens that gap. With a fixed code-15 share from ibias the segment bench gives 1.436 steps at ss cold but
   0.950 at ff, with 15 wrong-way carries. The share that ff needs is about 0.6 of the others per unit of ibias,
   and ff and ss cold are at the same temperature, so no share that follows temperature can give both.
   Long-channel devices do not tell ff from ss cold; only 0.15 um devices do, and a 0.15 um tracking share
   carries the short-channel random spread that the stack was meant to remove. This is not fixed yet, and the
   DAC keeps its single-finger load. See doc/attempts/dac_stack.rst.

OTA tail in triode at ss -40 C
   With vctrl at 0.51 V the low-threshold NMOS pair leaves its tail node at 30 mV at code 0 and 90 mV at code
   15, 80 mV short of saturation, and the replica tail sits 31 mV into triode at ss 105 C and code 0. Matched
   PMOS followers on the inputs would raise the tail to about vctrl, above vbn at tt, where the pair's output
   side drains. A PMOS pair into an NMOS mirror with wider tails keeps every device of the fine stage 72 mV or
   more in saturation, but it narrowed the fine range at tt from 1.459 to 1.389 steps and has not run at ss
   and ff, so it is not in the design (doc/attempts/replica_scale.rst).

Fine stage moved by its own chains on a supply step (3.77 ps at ss)
   The psr bench drove the fine stage from ideal edges whose level followed the supply, and read 2.93 ps at ss.
   On its own coarse chains, driven from pins on a quiet supply (psr_chain bench), a 50 mV step with a 1 ns edge
   moved it by 3.33, 3.77 and 3.52 ps at tt, ss and ff, each at fine 15. Three causes added up. The entry
   NANDs' threshold moves with the supply against the pins' fixed levels, so the falling chain output leads
   and the rising one lags, and the chains' crossing fell by about 53 mV for +50 mV at ss. The first cell's
   delay follows that crossing, by 2.0 ps at fine 15 once settled. At fine 0 the tails dipped to 0.25 V at each
   crossing against a saturation voltage of 0.39 V, so their current during the edge followed the tail node,
   which rides on the supply, and the replica, which sees only the resting state, could not correct it. On the
   1 ns edge the OTA's 50 um2 input devices held vctrl and the replica node about 4 mV behind the supply through
   their gate capacitance, which moved the delay by about 1 ps more on the edge that crossed during the step.
   The tails were doubled to 24.6/1 um, with the replica's tail, and the DAC's fixed code-15 share cut from 3.4
   to 2.9 um to give back the fine range they cost (1.293 steps at ss without the cut). The vctrl filter was
   tripled to about 10 pF, the OTA's tail is held to the supply by a 0.5 pF MOS capacitor, and the OTA runs at
   twice the bias diode's current with 2 pF on vbn. Three times the OTA current left its pair 41 mV from
   saturation at ss and was not kept. Skewing the chains' last NAND, neutralising the first cell's input
   capacitance, cross-coupled keepers on the chain outputs and longer tails each gained less than 0.3 ps or
   lost at one end code. Each figure is from the schematic, ``signoff sim`` of psr_chain on copies of the
   cells, or from a copy of the bench with the chain's path NANDs and entry-net load in place of the coarse
   line, which read within 0.01 ps of the full segment at ss. With the kept changes psr_chain reads 2.37, 2.73
   and 2.57 ps, the psr bench 1.97, 2.10 and 2.11 ps, and the fine range at ss 1.365 steps and at ss -40 C
   1.302 (CI run on a clean clone of commit 54de846).

Settled supply points read before the delay had settled (0.10 ps spread at ff)
   With the larger vctrl filter the fine stage's delay falls by about 0.45 ps over the first 12 cycles after its
   operating point, as the bias takes up the running currents (an 80 ns run of a copy of the psr deck at ff,
   code 15, schematic, not kept), so code 15's edges 2 to 4 at ff spread by
   0.1005 and 0.1026 ps, over the psr bench's 0.1 ps check. The settled points now read edges 6 to 8 (spread
   0.048 ps at ff, ``signoff sim psr --corner ff`` on the cells of commit 54de846).

Converter and strobe gate
-------------------------

PMOS-input converter too slow
   A PMOS pair sensing a swing near VDD gets 0.2 to 11 uA/um at tt and nearly nothing at ss cold, so the rising
   edge took 313 ps and failed at vctrl 1.15 V. The converter uses a low-threshold NMOS pair into a
   cross-coupled latch.

Converter foot at 0.75 V
   A regular-threshold foot diode left too little headroom, giving 166 to 2270 ps. A low-threshold foot with a
   MOS capacitor fixed it.

Slow converter rise (100 to 480 ps at ss cold)
   The rising edge waited for the other side to fall. Small NMOS followers start the edge, giving 35 to 63 ps.

Converter low level near 0.6 V
   The strobe gate's PMOS was starved, so its rise took 254 ps against 90 ps fall at tt. Cross-coupled sinks
   pull the low side down, at the cost of 150 to 560 uW of static current.

Bumps on a closed output
   A floating stack node shared charge with the output, giving 0.24 V bumps on a closed out_p at each rising
   edge. Minimum clear devices, with unused copies on the other half for balance, removed them.

Dip on out_n at gate close
   gate_b led gate by one inverter delay, dipping out_n by 0.32 V when the enable fell just before a rising
   edge. A matched pass pair now makes the two from equal paths.

Converter power-up state
   At fs and 105 C the converter could start in the wrong state with its inputs parked. The foot was widened
   from 2.6 to 10 um.

Converter foot that remembered the last edge (first edge 46 ps early at ss)
   The foot rested near 0.14 V, held through the conducting pair device by a minimum sink of about 3 kohm, so
   its 0.7 pF capacitor recovered with a time constant of about 2 ns at tt and longer at ss, while every edge
   discharged the gate's 35 fF input through it. Running at 533 MHz lifted the foot to 0.19 to 0.31 V, and the
   first edge after DQS parked for 30 ns came 11.8 ps early at tt and 46.2 ps early at ss (105 C), with the
   difference halving only every two to four edges. The pair's sources now sit on ground and the pair has a
   regular threshold, so the converter holds no node between its rail-to-rail latch outputs and the rails. In
   the same short-path runs (coarse 0, fine 0) the shift fell below 0.1 ps at tt, ss and ss at -40 C.

Converter without a foot drew 0.4 mW more a segment
   The side whose input rests at vctrl now conducts from the supply to ground, 111 uA a converter at tt with
   vctrl at 0.81 V against 55 uA with the foot, and the pair fights the pull-up harder at each flip. With a
   2.4 um pair the short path at tt and 533 MHz drew 3.22 mW against 2.81 mW before, which over three segments
   would have taken the loop past 8 mW. A 1.6 um pair and a 3 um pull-up bring it to 3.07 mW, and the
   lighter converter inputs speed the fine cells (101 against 107 ps at tt), so the short path still gains 18 ps
   at tt (324.4 against 342.3 ps).

Fine range lost with the foot (1.38 to 1.20 coarse steps at tt)
   The foot rested higher as vctrl rose with the fine code, so the old converter slowed at the high fine codes
   and added to the fine range, and its wider inputs loaded the second fine cell more. Without the foot and with
   the 1.6 um pair the segment bench's fine range fell from 1.38 to 1.20 steps at tt, from 1.48 to 1.25 at ff
   and from 1.09 to 0.93 at ss, where every carry now leaves a gap (15 steps the wrong way). With the 2.4 um
   pair it was 1.29 at tt and 0.99 at ss. The range has to come from the fine cells.

Converter without a static path too slow for the short path (577.8 ps at ss)
   A converter whose resting input at vctrl turns nothing on must start every edge in a PMOS whose gate falls
   only to vctrl, which carries 13 to 35 uA/um at 0.8 V against about 430 uA/um for an NMOS with its gate at
   VDD. Five such converters drew under 0.1 uA at rest and lengthened the shortest segment by 139 to 312 ps,
   and the one run on the segment bench at ss gave min_delay_ps 577.8 against 386.7 with a largest fine step
   of 17.6 ps. The committed converter stays, with its standing current, until the input or the pair's sources
   change (see doc/attempts/short_path.rst).

Converters off at rest slower than the committed pair (12 to 125 ps at ss)
   Raising the ground returns to a foot held by a flipped follower from vctrl, or shifting the inputs down
   through followers biased from ibias, cut the standing current to 9 to 34 uA a converter. Off at rest, the
   input devices keep only VDD less vctrl of overdrive, and a follower adds its own threshold. The held foot
   lengthened the path by 12.1 ps at ss and 105 C and kept 3 to 25 ps of history, because its bias cannot sink
   the 60 uA that each converter's edges average at 533 MHz without moving. The committed converter stays (see
   doc/attempts/converter_static.rst).

Tapered driver slower than the single stage
   Splitting the gate into a small gated stage and a plain driver, or into three stages with the gating in NMOS
   stacks only, made the shortest path 15 to 63 ps slower at ss. Each added stage costs 55 to 60 ps at ss, while
   the converter, whose pair sees the full supply on its gate, drives the single stage at fan-out 7 in about
   90 ps. The driver stays a single stage with its gating devices in series, now twice as wide.

SAFF and bias reference
-----------------------

SAFF sampling at ckb's threshold
   Clocked straight from ckb through a 12 um low-threshold tail, the SAFF sampled about a third of the pin's
   edge before the CK/CK# crossing, so in the core at tt it read long on every cycle with the master 21 ps
   short. Clock and data now reach each SAFF through equal tap stages.

Tap stage with cross-coupled ties
   Two inverters a side with cross-coupled ties at both stages gave an offset of +34 ps at 50 ps pin edges and
   +61 ps at 150 ps (tt). The ties add hysteresis, and a first stage of clkbuf_4's input size driving a full
   swing slows by about 0.25 ps for each ps of input edge. Diode-loaded first and second stages bring the slope
   dependence to 6 to 9 ps per 100 ps of edge.

Tap skewed to trip early on a rising input
   Skewing the tap cut its slope dependence to 3 to 5 ps, but its outputs then rose fast and fell about 100 ps
   later, and in that overlap the SAFF saw no differential input. A separate skewed clock tap with a balanced
   data tap drifted by about 10 ps over corners, so both taps stay balanced.

Extra data inverters in the SAFF
   Two more data stages moved the offset by 60 ps against the 33 ps needed, and a crossed third stage only
   8.5 ps. A trimmed gate load on the data nodes now centres the offset.

SAFF bench comparison read as a redirection
   In the bench's control section, ``let x = (a) > 0`` was taken as output redirection, so every bisection step
   read as not taken. The comparisons use ``gt``.

SAFF aperture offset of +28 ps at tt
   The amplifier samples well after the clock edge, once its internal nodes discharge. Crossed data inverters
   delay the data by about that time, with a wider pair and tail, giving offsets within 4 ps.

Slow SAFF resolution near the flip point at ss cold
   Full-swing data flipping during evaluation cut one latch device off from the tail (time constant 135 ps). A
   small clocked device between the pair's drains brings it to 13 to 41 ps.

SAFF offset in place over its budget (9.3 ps at tt)
   With the core's pin drivers (copies of a segment's output stage) at 533 MHz, the main SAFF's in-place offset
   for rising data is +9.30 ps at tt against the plan's 6 ps (model bench, SAFF aperture run, schematic). The
   tap's input stage still slows on the drivers' edges, as it does on a 150 ps pin edge in the saff bench. The
   loop model now samples with this offset, so the master's lock point carries it and the slave half of it.

Tap standing current of 264 uA
   The diode loads on the tap's first two stages drew 264 uA a tap at tt. The tap is now four static
   inverters a side with cross-coupled keepers on its outputs, and draws only leakage at rest.

Detector offset sigma of 15 ps with mismatch
   Minimum ``nfet_01v8`` devices, whose threshold sigma the kit scales to about 55 mV, sat in every tap and
   SAFF stage, and the tap's diode-loaded nodes turned each shift into a large timing shift (sigma 15.25 ps
   over 12 samples at tt, saff_offset bench). Every stage after the tap's input now uses low-threshold NMOS
   and wider devices, which gives 2.17 ps (build/so_1).

Offset following the pin edge rate with the static tap
   The keepers weight the clock tap's rising output about 80% towards the falling pin, whose hvt input
   PMOS has a low switching threshold. The saff bench then gives -12.5 ps at 50 ps pin edges and +13.7 ps at
   150 ps at tt (-28.0 and -2.3 ps at ss). This is not fixed yet.

Bias reference short of headroom at ss hot
   A PMOS of 8/4 left the NMOS with 0.21 V, and the current moved 3.6% for 50 mV of supply. A width-to-length
   ratio of 4 fixed it.

Bias current spread of 12.8 to 31.7 uA with a polysilicon resistor
   The beta multiplier's current goes as one over mobility times the resistance squared, so it rose steeply
   with temperature. An n-diffusion resistor, with its positive temperature coefficient, gives 16.8 to 22.2 uA.

Controller
----------

Slave read before its first load
   In the controller's testbench the slave's reset codes went through the open gate before the first idle
   window loaded it. The PHY must open the gate only after the first load, and the bench now starts reads
   after it.

Loss of lock too late after a CK frequency step
   Counting a run of steps one way, carries included, raised loss of lock 246 CK after a step from 533 to
   333 MHz in the logic bench, and the gate passed edges 277 ps late meanwhile, because Track takes one step
   every 8 system cycles. A rate check now counts CK modulo 8 in 20 ns windows, compares the count with the one
   taken at lock, and raises loss of lock and restarts the search on a change held for 3 cycles (30 CK at the
   step down).

Two-edge tracking off the vote paths
   The first build of two-edge tracking missed setup by 0.337 ns at the slow corner with the 5% derate, through
   the carry points and the midpoint computed from the band's edges in the vote cycle. Registering the carry
   points, the midpoint and its carry decision, the band search's frames, and K with the calibration flags in
   cycles of their own brought the worst setup slack to 0.282 ns (flow bench, commit 3d37037).

Calibration flag at the slow line off 50% duty
   At the slow line and 533 MHz the tie band's near edge at 47% and 53% duty lies at F = 8 at coarse 0, so
   neither calibration move fits there and cal_failed rose although the loop locked and held. Where the near
   edge leaves no room, the fine search runs again to the band's far edge (F = 18) and K is measured by moving
   A one coarse code up from there (K = 22 against the line's 21.8). At 50% duty there is no far edge, so the
   flag still rises at the slow line at -40 C (case lock_533_cold, listed) and in the model at ss at 333 MHz.

Loop model
----------

Delay model rounded to the print step
   The model's slave edges took values from -5.6 to +1.1 ps off the delay its control gives at a 5 ps step, and
   a smaller step alone did not help, because ngspice's XSPICE delay model samples its input once a print step
   and rounds its delay to whole print steps (with a print step of 1 ps and a largest step of 5 ps the delay came
   out 2.45 times too long). The print step and the largest step are now one parameter, and every edge figure
   reads the strobe at its DQS edge plus the slave's delay from its control. The SAFFs still decide on rounded
   edges, so the lock cycles move with the step (pending ``model-gate``).

Model bridges that cost most of a run
   Each of the 31 logic nodes that the figures read went back to an analog node through a DAC bridge and a
   load resistor. Without them a 1.5 us lock run at 333 MHz took 11 to 15 s of CPU instead of 24.6 s. The deck
   now writes those nodes as events to a VCD (eprvcd), which the bench samples at the analog time points, and the
   three 10 us drift runs a corner fit the bench's budget.

Strobe gate as a register in the model
   The model's gate took its enable on the slave's falling edge with an asynchronous reset, so it dropped the
   first rise of a burst that opened in a parked-low preamble and cut a pulse to 26.5% of T on a reset in a
   high phase. ``model/strobe_gate.sp`` latches the enable while in_p is low and gates only the pull-up, as the
   cell does, and the model bench compares both on each gate bench case.

Model edges lost with every output bridged
   In the behavioural loop, the segments' delayed edges never appeared once all fifteen outputs of the d_cosim
   instance went through one dac_bridge, while any subset of them worked. Only the measured outputs are
   bridged now.

Controller outputs above bit 31 read wrong in d_cosim
   ck_active, at bit 33 of the controller wrapper's output vector, never rose in the smoke deck although the
   controller left Wait, which needs it. ngspice's Verilator shim reads each output bit with a shift of a 32-bit
   int, so in a 34-bit vector bits 32 and 33 repeat bits 0 and 1, and bit 31 reads high whenever a bit above it
   is set. A module whose only high output is bit 33 shows bit 31 high and bit 33 low, and a 32-bit vector reads
   right. The wrapper now has 32 outputs. F is left out, because fine_a + fine_b gives it exactly, and so is
   k_from_preset, which the status register holds.

Slave code sweep that caught codes between steps (1.6% at tt)
   Each code bit of the swept slave went back toward its earlier level between two steps, because every
   breakpoint of its source started from the level before the last one. The register then took codes between
   steps (coarse 4 to 0 where 4 to 3 was meant), and the strobe showed pulses of 12 ps. The controller's direct
   load also still clocked the swept register at any phase. Each step now starts from the level before it, the
   swept code is held from half a period before the register takes it, and the swept slave takes the
   synchronised load alone, as the product does with its gate open.

Pulses of 2 ps at a bridge with one threshold
   The delay model's output can step back by one time point as its delay moves, so an analog-to-digital bridge
   with one threshold at half the supply saw 1.5 to 3.5 ps pulses at a crossing while the fine code settled.
   Every analog edge now enters the logic through a set-reset latch with thresholds at a quarter and three
   quarters of the supply, which delays every edge alike, and the slave's delay is read from digital copies of
   DQS and the strobe.

Strobe pulse of 4 ps as the gate opened (333 MHz, 47% duty, tt)
   The model's gate register took its enable on the rising edge of the slave's complement output, which can
   reach the logic a few ps before the true output's falling edge, so the gate opened while the strobe was still
   high. The register is now clocked on the falling edge of the true output, as the strobe gate's own register
   is.

Table runs over the model's CPU budget (768 s at tt)
   Four transistor runs of one segment, two at each frequency, the first stepping fine from 0 to 15 and running
   25 ns more to fit vctrl's lag, took most of the bench's CPU time. Each frequency now has one run of three
   segments from their own operating points (coarse 0 and 3 at fine 0, coarse 0 at fine 15) on one bias
   reference, read once the delay repeats, and vctrl's lag comes from a run with the input parked, where nothing
   switches. At tt the tables now take 247 s of CPU and the whole bench 543 s, but at ff the bench still
   took 800 s against 720 s.

Slave edges 20 to 22 ps off T/4 after the CK gap (tt)
   Once the model sampled with the SAFF's offset of +9.30 ps, relock_cycles at tt read 563.7 CK cycles against
   200, with the slave's mean error after the gap at 7.4 ps and single edges at 20 to 22 ps while the slave's
   control held still. Every edge that leaves a delay model reaches the logic at the next time point, which at
   a 10 ps largest step adds up to 10 ps to a strobe delay. The model now runs at a 5 ps largest step, which
   costs about 1.8 times the CPU of its own runs. The same run then gave a mean error of 6.8 ps, a worst edge
   of 15.7 ps and a relock of 124.7 cycles.

CK# that never toggled before the model's phase step
   The model took its 40 ps step of CK# through an XSPICE delay element held at its 1 ps minimum until the step. In
   the whole model deck that element's output stayed near 0 V until the step, so the SAFFs were never clocked, every
   vote read long, and from a preset at lock the model walked F down by eight steps before the step came (model run
   in ``build/dev/tt1`` at tt, on the tables of the loop bench run ``build/base_tt``). The same element alone in a
   small deck followed its input. The model now switches between an early and a late CK# source in the middle of a
   CK# high phase, where both are high, so CK# steps by 40 ps with no glitch.

Model and transistors that read a CK# step differently
   The model delays CK and CK# as separate edges and clocks its SAFFs with each, so a 40 ps delay of CK# alone
   opens a tie band of 80 ps around T/2, and the model climbs through it. The core takes CK and CK# as one
   differential pair in every segment and tap. In the replay of the model's climb at tt the core's main SAFF
   read long from the first state (A + B of 950.5 ps) and every sample was long from 968.0 ps, where the model
   still read a tie, so 12 of the 27 decisions differed (``build/dev/tt_final``, schematic), and 7 of 18 at ss
   and 15 of 30 at ff. Not fixed: the comparison needs a step that the model and the core see alike (attempts
   at model agreement).

Model lag that does not follow the core after a carry at ff
   The model settles each segment's fine share with one first-order lag, fitted to a fine step from 0 to 15
   with the input parked (4.06 ns at ff). In the replay at ff, A + B on transistors stood 20.1 ps below the
   model 15 ns after a carry down, and the slave 14.0 ps below it after its load (``build/dev/ff_final``,
   schematic). At tt the same comparison came within 5.5 ps after the carry. Not fixed.

Core that reads long after a carry on the frequency step
   In the replay of the model's climb after the frequency step at tt, the core's main and fall SAFFs read long
   on one of the two judged cycles after the carry from coarse 1 and F 27 to coarse 2 and F 5, at A + B of
   977.7 ps, about 12 ps below where they read long once settled, while the model read short on every vote. The
   core's delays in that state spread by 1.91 ps over 21.5 ns, so A + B had not settled after the carry
   (``build/loop_step/tt``, schematic). Not fixed.

Lock before the frequency step read on sampled codes
   Sampling at the main SAFF's aperture offset, the step run's model dithered between F 22 and 23 before the
   step. Where fine_a moves from 11 to 12 its bits pass through 8 for one sample, so the lock check before the
   step saw F fall to 19 and reported no lock (model run in ``build/dev/smoke`` at tt, on the tables of the loop
   bench run ``build/loop_step/tt``). The check now reads F only where its codes hold for 1 ns.

Frequency step placed on the exact period
   The pulse sources write the period to 0.1 ps (1.8762 ns), so the CK rising edge at which the step starts,
   counted in the exact period, fell 13 ps before the 480th edge of the sources and left a short low phase. The
   step's own test found it before any run. The edge is now counted in the period as written.

Detector lock point past T/2 in the whole loop
   In the whole loop on transistors at tt (make loop-full), Track settled with F dithering between 23 and 24,
   where A + B is 948.8 and 955.5 ps against T/2 of 938.1 ps, so the slave sat at 478.7 ps against 469.0 ps
   (slave error 10.1 ps). The detector decides about 14 ps past T/2, 2.5 master steps above the settling run's
   lock point, and the two-run form, which judges its reference cycles by sign three half steps short, cannot
   see it. Most of it is the main SAFF's aperture offset in place, +9.30 ps at tt with the core's pin drivers
   (the model bench's aperture run, which the loop model now samples with). The pins' edges take 50 ps from 20
   to 80% and B's outputs 60 ps rising and 72 ps falling, which at the tap's 6 to 9 ps per 100 ps of edge
   accounts for 1 to 2 ps. The remaining 3 ps or so are not located, and no fix is made yet.

Model bench over the CI budget (879 s of ngspice CPU at tt and 1,013 s at ff)
   ngspice loads every port of an analog XSPICE instance at each iteration, and the model's lock runs spent much
   of their time there: a dac bridge and a summer for each code, pwl code curves, an s_xfer for vctrl's lag, a
   bridge pair for every edge and a 20-input bridge into the controller, 16 of whose inputs were the constant
   preset bits. The 533 MHz gap run at tt took 34 us of CPU a time point, 19 of its 32 s in the matrix load
   (commit f99f663). Each code now reaches its segment's control as the real sum of its bits, each weighted by
   its share of the delay span, vctrl's lag is an RC, the control a controlled source, the edges share one bridge
   for each threshold and the preset bits are logic constants. The lock and pulse runs take about half their
   former CPU, with every lock, relock and pulse figure within 0.001 CK cycles and 0.0003 points and every drift
   error within 0.001 ps.

   The table runs spent about 40% of their CPU in the operating point, because ngspice's .ic searches the matrix
   for every held node at each operating-point iteration. Holding m1 alone in each code bit, or releasing the
   registers after the operating point's first iterations (.nodeset), let them settle in other states, which
   moved the fine range by 4.4 ps at tt. The table runs now hold every latch node with the core decks' sources
   (see "Operating points slowed by the register starts"), which gives the same table figures to six digits at tt
   and the table runs' CPU of 110 and 77 s (model bench, tt, schematic, on the tree of the CI run named in the
   README).

   The bench took 436 s of ngspice CPU at tt on the development machine against 820 s before, and 476 s at ff
   against 950 s (model bench, schematic, commits f99f663 and 570112b, one run of each on a shared machine). At
   ss it took 489 s against 790 s in the CI run of 3e5b2b4. Most of what is left at ff is the two table runs
   (218 s), the three drift runs (148 s) and the aperture search (25 s), so the bench still misses 450 s at ff.

Loop simulation time
--------------------

CI ended by a bench's time-out on a slower machine
   The CI run of commit 3e5b2b4 passed on a clean clone here in 59.3 min of wall, but the same tree failed when it
   landed, after 3,172 s. The part of its output that was kept shows only the pending list, so the failing check
   was not seen. Here the model bench at ff took 22.4 min of wall against its time-out of 30 min, and 29.8 min in
   an earlier CI run with another run loading the machine, and the loop bench at ff took 27.9 min against 45, so
   a machine a little slower than this one ends them by time-out. The benches' CPU was cut instead of their
   time-outs raised (see the entries below). The CI run on a clean clone of commit c444005 then took 43.7 min of
   wall and 144.2 min of user CPU, against 271.8 min, with the model bench at about 7.5 min of wall a corner and
   the loop bench at ff at 12.4 min. With the SAFF fault back on gap_relock at every corner, the CI run of
   0915897 took 41.7 min of wall and 167.5 min of user CPU, with a loop run beside it for its first 17 min
   (pending ``ci-cpu``).

Measurement scans in the model bench
   The model bench spent about 300 s of Python a corner in model_edge_diagnostics, which no row reads, because
   measure.edge_residuals and measure.delays scanned every edge for each edge (about 4,700 edges a lock run).
   Both now pair edges by a sorted search, with the same results to the last digit on the lock runs of the CI
   run of 3e5b2b4 and about 1,000 times faster.

Transistor runs that did not repeat
   With device bypass and a 50 ps largest step, delays in the core spread by 3 to 5 ps from cycle to cycle
   with codes held. Bypass alone moved the settled delays by 4 ps, and a 20 ps step by 3 to 5 ps, while a
   10 ps step came within 0.8 ps of a 5 ps step on A + B. The core now runs with bypass off and at most T/200
   a step, at about 17 s of CPU a nanosecond at tt.

Code register with both latch sides equal at the operating point
   In the core's first table run, A's complement code register settled at the operating point with both latch
   sides equal, so no entry was selected and both fine-cell inputs sat low until the first input edge. That
   edge kicked A's vbn by 16 mV, which took tens of ns to recover and spread A's delay by 3 ps over the judged
   cycles. The bench now starts every code register's latches at the held code.

Operating points slowed by the register starts
   With the code registers started by ``.ic`` lines, each operating-point iteration in ngspice took about ten
   times as long as a transient one. The tt table run at fine 15 from the CI run of commit 3e5b2b4 (schematic,
   rerun by hand to the operating point) spent 56 s in 326 iterations with the ``.ic`` lines and 8 s in 697
   iterations without them. At ff the reference run's operating point fell through gmin and source stepping to
   ngspice's transient operating point, which took 695 s and does not apply ``.ic`` lines, so A's code register
   started at 15 instead of 3. The loop bench now holds the registers' latches with sources that let go within
   the first picosecond. The tt table run at fine 15 then starts from the operating point that the ``.ic`` lines
   gave, within 1 mV on every node, and at ff source stepping finds the reference run's operating point in about
   6,000 iterations and 85 s. The model's table runs and the mismatch bench use the same holds, and the power
   bench and the replay of ``make loop-step`` still start the registers with ``.ic`` lines.

   The loop bench then took 803 s of CPU at tt, 600 s at ss and 684 s at ff (``signoff sim`` on commit 2cfbb3f,
   schematic, two corners at a time on a machine shared with other runs), against 1,043, 678 and 1,665 s in the CI run of commit
   3e5b2b4. Its figures at tt and ss are unchanged. At ff the reference run now starts at its own codes, and its
   spread fell from 0.133 to 0.023 ps, its master error moved from -20.98 to -20.88 ps and its slave error from
   1.30 to 1.33 ps. Most of the 803 s at tt is now in the 11,611 time points at T/200 of the five transistor
   runs, at about 57 ms each.

Segment bench tables that did not predict the core
   The 250 MHz segment bench, which reads each fine code soon after an operating point, put a segment at
   coarse 0 and fine 9 about 52 ps faster than the core showed at 533 MHz, and its fine range at 96 ps
   against 118 ps in the core. B is also 8 to 15 ps slower than A at equal
   codes, because its input edges come from A's driver rather than the pins' drivers. The loop's model now
   takes A's, B's and S's tables from the core itself at 533 MHz.

Transistor loop far over its CPU budget
   The core has about 3,600 devices against the plan's 1,900, mostly in the three coarse lines (816 devices
   each, with two registers and two decoders), and ngspice runs about twice as slowly once any XSPICE instance
   is present, even an idle analog-to-digital bridge (886 against 433 accepted time points in 10 ns). The first
   60 ns of the loop took 754 s with the sparse solver. KLU, device bypass and lighter entry-net dummies (16
   devices instead of 76, input capacitance within 0.1%) brought 600 ns to 2,976 s, still about an hour for a
   lock from three half steps off, so the loop bench uses the specification's two-run form. With the input-only
   dummies the core now holds 3,361 transistors (``make devices``), and the whole loop of 1,020 ns at tt takes
   5,815 s of CPU (``make loop-full``).

Mismatch samples over their CPU budget (99 to 147 s against 30 s)
   In the CI run of 3e5b2b4 most of the excess was the core's operating point, 25 s of CPU in sample 1 and 72 s in
   sample 12 at tt (the CI decks rerun side by side with those of commit 6f78f32, schematic). ngspice applies each
   .ic node on every iteration there by walking the whole node list, so with the registers' 96 latch nodes held an
   iteration cost about 0.1 s. Direct Newton also failed in every sample after its 100 iterations, before dynamic
   gmin stepping found the point in about 150 more in sample 1 and 381 in sample 12. Going straight to gmin
   stepping with one side of each latch held brought the two operating points to 8 and 17 s (commit 6f78f32).
   The mismatch core run now holds its registers with the core decks' sources instead, as the loop bench does.
   The SAFF's search now brackets 16 ps either side in 6 halvings on the same 0.5 ps grid, which takes it from 19
   to 15 s in sample 1. With both changes skew_ps of every sample equals the CI run's of 3e5b2b4 to the printed
   digit and a sample took 76 to 86 s (mismatch bench, tt, schematic, on the tree of the CI run named in the
   README, 6 samples at a time). What is left is about 12 s of netlist expansion and about 40 s for the 823 time
   points at T/200, so 30 s a sample needs a shorter run or a smaller netlist.

Controller
----------

Lock point at the edge of the duty band (18 ps at 533 MHz and 53% duty)
   With both edge pairs judged, a split vote is a tie that leaves F alone, so Track stopped at whichever edge
   of the tie band it entered first. Track now crosses the band, records its far edge and walks back to the
   centre. A carry inside the band first reset the record and put the centre three quarters of the way across
   (14 ps), so the band's edge now moves by K with the carry instead.

Calibration window out of reach (K read as 12 for a line with K of 26)
   The window for A one code up started at F − 13, and the binary search never tries its lowest code, so a
   half K of 13 was never seen and the wrong preset K was used. The up window now starts at F − 14, the down
   move is tried before a clipped up window, and a result at either end of the window counts as not measured.

Lock off 50% duty too slow (about 1,571 CK cycles at 533 MHz and 47% duty)
   Track crossed the tie band one master step per 8 system cycles, about 16 steps at 3% duty error, before
   its first reversal, so the logic bench's duty cases did not lock within 1,024 CK cycles. The fine search
   now notes its ties and longs, and a band search after the step calibration closes the far edge by
   halving, across A's and B's coarse codes where the band reaches past F = 30. Track starts at the centre
   and locks on a tie there. With search steps that end once their majority of five is decided, the duty
   cases lock in 888 to 894 CK cycles at 533 MHz and 595 at 333 MHz.

Band search over its cycle at the slow corner (setup slack -12.5 ns)
   The first band search placed each trial in the cycle of its last vote: the vote, the bracket, K's
   multiples, the trial's frame and F, and the trial's settling formed one path of about 22 ns at the slow
   corner. The bracket is now registered at the vote, the next move is planned from registers in the next
   cycle and placed in the one after, from frame tables set once K is final. This costs two cycles a trial.

CK divider at the edge of its cycle at the slow corner
   Once CK had its 533 MHz clock in the flow, the three-bit binary divider met setup by 0.04 ns after
   routing. A four-flop twisted ring, with one inverter between its flops, divides by eight as well.

First coarse probe read at the reset code when CK started late
   The start's coarse load request lasts three system cycles. With CK stopped then and started during Wait,
   the coarse line kept its reset code, the first probe at code 4 read short, and the search ended at code 4
   with the calibration failed. Wait now requests the load again as it ends (logic bench case ck_late).

Controller power at twice its budget (3.02 mW at tt with the tracking activity)
   The flow inferred clkbuf_16 for the whole clock tree, three of them for the four CK flip-flops, and balanced
   the leaves with dummy loads, so the tree took 1.68 mW. The registers' clock pins took most of another
   1.16 mW, although few registers change while the loop tracks. The tree is now built from clkbuf_4 in
   clusters of up to 30 sinks without dummy loads, and synthesis gates the clock of every group of registers
   that shares an enable, which brought the figure to 1.46 mW (flow bench, routed layout).

Setup missed at the clock gates of the K correction (-0.625 ns at the slow corner)
   With every enable gated, the enable of k_value had to reach its gate's clock pin, which sits earlier in the
   tree than a register's, and f_code launched the path from a late gated branch. k_value, k_from_preset,
   f_code and the fine search's fine_result, trial_bit and any_short keep their enable multiplexers, and the
   slow corner meets setup by 0.010 ns.

Flow bench over its CPU budget (1,248 s of CPU against the plan's 15 min)
   Nearly all of it was routing on the bench's single thread. Pin access runs for global routing and again for
   every detailed routing call (about 150 s each), the router's first four passes take about 100 s each, and its
   first pass left 2,217 violations, most of them met1 shorts at the pins. A CORE_UTILIZATION of 50 with
   PLACE_DENSITY 0.55 made this worse, because the passes slow down with local cell density faster than they
   gain from a smaller die (274 s and 3,322 violations in the first pass, after which the run was stopped). Two
   sites of padding on every cell cut the first pass to 1,616 violations and pin access to 100 to 120 s, but the
   last 19 violations sat inside four a222oi_1 cells and took a stubborn-tile pass of 311 s. With a222oi_1 also
   kept out of synthesis the router finished in seven passes, and the bench took 902 s of CPU against 1,248 s
   (``signoff sim`` flow, commits 9c58408 and f99f663, routed layout). Each antenna violation found after
   detailed routing still costs another pin access and routing call of about 190 s. In the kept run there were
   two, on delay nets of the clock tree, and the global router flags only one of them even with a margin of 50%.
   A met1 adjustment of 0.5 in global routing (on top of 9c58408) cut the first pass to 1,115 violations and the
   first routing call from 439 to 353 s, but that run needed two antenna repairs after routing and took 960 s,
   so it was not kept.

Burst bench
-----------

Converter foot without its capacitor
   Taking the 86 um2 capacitor off the converter's diode-held foot, so that the foot would settle within each
   edge, let the foot rise to 0.79 V during every edge (0.39 V with the capacitor). At tt with coarse 2 and
   fine 8 the segment's continuous delay went from about 588 ps to about 800 ps (burst bench, schematic, 50 ps
   largest step). The foot must stay held low while an edge draws current, so a fix has to hold it from a
   resting replica or recharge it within T/2, not remove the hold.

Burst runs with a loose time step
   With a 50 ps largest step the burst runs took about 4.8 min of CPU each frequency at tt, but the continuous
   delays spread by 6 to 13 ps from cycle to cycle and no edge ran at T/200, so the settled reference could not
   be read. At 9 ps the parked phases set the cost (about 28 ms a time point), which puts a corner near 50 min
   of CPU. The step has to be fine only near edges, and ngspice holds one largest step for a whole run.

Burst runs paid the fine step through the parked phases
   Four parked phases of 200 ns at a 9 ps step set most of the cost. The deck now runs at a 250 ps largest step
   and forces a time point every period/110 over the judged stretches, through pulse sources that drive
   nothing. ngspice cuts the step to a tenth of the spacing after each forced point, so the step there stays
   under T/200, and each stretch starts a whole number of grid steps before a DQS edge, so that the reference
   and the bursts are integrated alike. The parked phases last a whole number of periods for the same reason.
   A uniform step is cheaper inside a stretch, but ngspice cannot change its largest step within a run.

Fine table read at a slower edge rate than the core
   The segment bench reads its fine codes at 250 MHz, where the fine range at tt comes out 105 ps (codes 0 and
   15 at 334.5 and 439.2 ps). The same two runs at 533 MHz settle to 345.2 and 463.2 ps, a range of 118 ps,
   which is what the core showed. The cells' delay grows with the edge rate, by about 11 ps at code 0 and 24 ps
   at code 15 at tt, and takes about four 533 MHz edges from the operating point to repeat within 0.5 ps. At
   ss the growth is larger and slower: code 0 reads 399 ps at 250 MHz, and at 533 MHz it is still rising by
   about 1.5 ps an edge at 9.5 ns (429.7, 432.1, 433.4 and 435.0 ps on successive edges). A 533 MHz fine sweep
   read from 6.6 to 10.1 ns was therefore withdrawn, because its ss runs do not settle. A delay that depends on
   the edge rate is also a delay that depends on how long ago the last edge was, which the slave's idle gaps
   expose. The node turned out to be the converters' capacitor-held foot, not the fine cells or their bias
   (see "Edge-rate history traced to the converters"). With the foot gone, the segment bench reads its tables at
   533 MHz once they repeat.
