Converter standing current
==========================

The plan holds each converter to 30 uA at rest, set by a bias, at fine codes 0, 11 and 15 and at tt, ss, ff
and ss at -40 C, while the shortest segment gets no longer at ss (105 C and -40 C), no node keeps a history
beyond half a period, and the fine stage keeps its load. No converter tried here meets all of these, so the
committed converter stays. Every figure below is from the schematic.

Converter deck
--------------

The candidates were compared on a deck outside the repository that copies the circuit of the supply
rejection bench: bias_ref, the fine DAC, the fine stage, both converters (inputs swapped) and the open strobe
gate with 70 fF on each output. The input parks for 20 ns from its operating point and then runs at 533 MHz.
The deck reads each converter's supply current in the operating point with the input parked both ways, and
the delay from the crossing of the fine stage's input to the gate output on each edge, so the path
includes the fine stage and the load that each converter puts on it. You find these columns in the tables.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - Rest
     - The larger supply current of one converter over both parked states, at codes 0, 11 and 15
   * - Path
     - Mean of the rising and falling delay from the fine stage's input to the gate output, code 0, eighth edge
   * - History
     - First edge after the 20 ns park less the eighth edge, code 0, larger of the two edges

The runs are ``signoff sim`` on that deck at tt, ss, ff and ss with ``--at temp=-40``, on commit e976f3c with
each candidate in a file of its own. None was committed. In a few runs the first-edge measure of the second
parking direction caught the wrong crossing, by about 900 ps or by 16 to 20 ps, the committed converter
included, so those readings are left out of the History column. The kit's mismatch was not run on any
candidate, because none kept the short path.

Committed converter
-------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl at codes 0, 11, 15 (V)
     - Rest at codes 0, 11, 15 (uA)
     - Path (ps)
     - History (ps)
   * - tt
     - 0.800, 0.891, 0.910
     - 79.1, 150.4, 167.5
     - 257.3
     - under 0.1
   * - ss, 105 C
     - 0.763, 0.883, 0.910
     - 39.0, 103.2, 120.5
     - 302.6
     - under 0.1
   * - ff, -40 C
     - 0.872, 0.943, 0.958
     - 194.7, 280.6, 298.9
     - 224.5
     - under 0.1
   * - ss, -40 C
     - 0.562, 0.629, 0.642
     - 0.1, 1.0, 1.3
     - 337.3
     - under 0.1

The worst case is ff at code 15, near 300 uA a converter, where vctrl sits highest against the lowest
thresholds. At ss and -40 C vctrl falls to 0.56 to 0.64 V and the converter draws almost nothing.

Candidates
----------

.. list-table::
   :header-rows: 1

   * - Design
     - Rest, tt (uA)
     - Path, tt (ps)
     - Other corners
     - Kept
   * - A. Pair of the rising side and the lift of the other on a foot held by a flipped follower, a light
       latch node and an output inverter to ground
     - 0.2 to 1.6
     - did not settle, edges of 180 to 580 ps in the converter
     - ss did not switch on every edge
     - no
   * - B. As A with a low-threshold output pull-down and a follower bias of about 9 uA
     - not read
     - converter 155 ps rising and about 260 ps falling (waveform)
     - not run
     - no
   * - C1. Committed topology with every ground return on the held foot, 1.6 um pair, 0.9 um lifts, 25 um
       foot capacitor
     - 17.5, 10.7, 9.5
     - 294.7
     - ss 335.0 ps, 14.2 uA; history 5.4 ps at tt, 10.2 ps at ss, up to 22 ps at code 15
     - no
   * - C2. As C1 with a 2.0 um pair, 1.2 um lifts, a 16 um foot sink and a larger foot capacitor
     - 23.1, 14.5, 12.9
     - 278.3
     - ss 314.7 ps, ss -40 C 332.8 ps, ff 258.2 ps; ff rest 33.8 uA; history 6.0 ps at tt, 8.5 ps at ss, 17 to
       25 ps at code 15
     - no
   * - E. Low-threshold followers with 16 to 36 um2 MIM coupling capacitors on both inputs, an inverter on each
       shifted node
     - 26.5 to 34.2
     - one edge 250 to 260 ps in the converter
     - ss rest 36 to 45 uA
     - no
   * - F. The same followers and capacitors into the committed latch without lifts
     - not read
     - the latch did not flip on the falling edge
     - not run
     - no
   * - G. Followers without capacitors, an output inverter, and on each shifted node a pull-down gated by the
       other shifted node and cut by the complement inverter
     - 26.5
     - 413.7
     - not run
     - no
   * - H. As G with the cut taken from an inverter of the output, so that the pull-down lasts until the
       output has moved
     - 20.1 to 20.3
     - 350.2
     - not run
     - no
   * - I1. As H with each follower's body on its source and a regular-threshold output pull-down
     - 12.9 to 13.1
     - 333.0
     - ss 426.3 ps, ss -40 C 556.1 ps, ff 273.9 ps; rest at most 18.2 uA; history under 0.7 ps (3.7 ps at ss
       -40 C)
     - no
   * - I2. As H with native followers (nfet_03v3_nvt, 2/0.5 um)
     - 110.5 to 152.3
     - not judged
     - not run
     - no
   * - J. The committed latch on light nodes over the held foot, with an output inverter to ground and a
       matching dummy inverter on the other node
     - 17.0, 10.4, 9.2
     - 319.5
     - ss 368.2 ps; history 3.4 ps at tt, 4.6 ps at ss, 11 to 39 ps at code 15
     - no

C2 is the one candidate that shortens the path at ss and -40 C, by 4.5 ps, because vctrl is low there and
the foot rests near ground. It lengthens the path by 12.1 ps at ss and 105 C, where the segment has 8.7 ps of
margin to the plan's 395 ps, and by 21 ps at tt. Its foot keeps a history of 3 to 25 ps, and at ff code 0 it
draws 33.8 uA. Its pair and lifts add 0.7 um of gate width on each fine output.

Segment bench
-------------

C2 went through the segment bench at ss, which runs both 105 C and -40 C (``signoff sim
signoff/goddrstrobe.toml segment --corner ss``, commit e976f3c with C2 in place of the converter and vctrl
wired to both converters in the segment, not committed).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 105 C, committed
     - ss 105 C, C2
     - ss -40 C, committed
     - ss -40 C, C2
   * - min_delay_ps
     - 386.38
     - 398.32
     - 421.8
     - 417.2
   * - fine_range_steps
     - 1.3655
     - 2.0024
     - 1.2871
     - 1.2686
   * - fine_step_max_ps
     - 10.056
     - 14.754
     - 8.8207
     - 8.6015
   * - coarse_step_ps
     - 96.653
     - 96.665
     - 92.141
     - 92.142
   * - rise_fall_ps
     - 0.380
     - 0.509
     - 0.260
     - 0.254

The committed column is the same bench on commit e976f3c as it stands. With the mean fine step as the master
step (fine range times the coarse step over 15, an estimate), the step calibration's sum 2 x shortest +
coarse step + 4 master steps comes to 904.7 ps at ss and 105 C with the committed converter and 944.9 ps with
C2, against T/2 = 938 ps. At -40 C it is 967.3 ps and 957.7 ps, over T/2 with either. C2 also widens the fine
range at 105 C to 2.0 steps with a largest step of 14.8 ps, over the plan's 1.6 steps and 11 ps, because its
foot rises with vctrl and slows the high codes. C2 therefore breaks the lock point at ss and 105 C and was
not kept.

Why the bounds conflict
-----------------------

At 1 V of drain voltage a regular-threshold NMOS of 1/0.15 um carries 12.6 uA with its gate at 0.8 V at tt and the
low-threshold device 39 uA (a device sweep at tt), against about 427 uA for the regular device with its gate at
1.8 V (doc/attempts/short_path.rst). The committed converter gets its speed from pair devices whose gates rest at vctrl, above threshold,
so each edge starts at once and ends at a full 1.8 V of drive. That pre-bias is the standing current.

A converter whose input devices are off at rest needs their sources raised to about vctrl less a threshold,
or their gates shifted down by as much. The largest overdrive left on an edge is then VDD less vctrl, 0.9 to
1.0 V at tt against 1.15 V for the committed pair, and a follower that shifts the gate adds its own
threshold again (I1, H). A raised source must sink each edge's charge, 50 to 70 fC into the output and latch,
which at 533 MHz averages about 60 uA a converter (C2 draws 81 uA running at tt against 23.1 uA at
rest). A foot set by a bias of at most 30 uA either rises while
the line runs or recovers with a time constant of about C times nVT over I, 50 ps to 1.8 ns for 30 fF to 1 pF
at 20 uA, and this is the history the foot candidates show. A bias-limited tail from vbn has the same limit, and
a PMOS-input stage starts every edge in a device gated only down to vctrl (about 22 uA/um, the fine loads'
own density), as the earlier attempts in doc/attempts/short_path.rst found.

So within the converter alone you can have the committed short path or a bias-set standing current, not
both. A fix needs an input that rests below a threshold, which is the fine stage's output level, or a
segment whose timing margin at ss and 105 C absorbs about 12 ps.
