Shortest segment at ss
======================

The plan's budget for the shortest segment (coarse 0, fine 0) is 395 ps at ss, at 105 C and at -40 C. The
segment bench gave 401.6 ps at ss 105 C with the tap loads, and more at -40 C. Each attempt below names the
run that gave its figure. All figures are from the schematic.

Short-path deck
---------------

Most attempts were first tried on a short-path deck outside the repository, which keeps the segment bench's
input driver and loads and drops only the coarse registers and decoder: a copy of the segment's output stage
drives two coarse chains with code 0 selected, the fine stage and DAC at code 0, both converters and the
strobe gate. DQS runs 16 cycles at 533 MHz, parks low for 30 ns, sends 4 cycles, parks high for 30 ns and
sends 4 more, with a 9 ps largest step. The path's delay in this deck is the continuous delay at 533 MHz,
which reads higher than the segment bench's 250 MHz figure while the converter's foot was in place (342.3
against 338.5 ps at tt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss 105 C (ps)
     - ss -40 C (ps)
     - Kept
   * - Committed path before this work, with the capacitor-held foot
     - 436.0 (first edge after parking 389.8)
     - not run
     - no
   * - Gate split into a gated first stage (NAND for out_p, NOR for out_n, every stack matched by a tie)
       and a plain inverter driver, with the foot still in the converter
     - 451.4
     - not run
     - no
   * - Converter pair on ground with no foot, low-threshold pair, committed gate
     - 368.9
     - 412.8
     - no, see below
   * - Converter pair on ground with no foot, regular-threshold pair, committed gate
     - 379.5
     - 437.7
     - yes
   * - As above with a three-stage gate (inverter, gated NAND, driver, gating only in NMOS stacks)
     - 442.8
     - 493.8
     - no
   * - Regular-threshold pair with gating and tie devices twice as wide, the input driver still as before
     - not run
     - 431.4
     - yes
   * - Low-threshold pair of 0.2 um length, wide gating devices
     - not run
     - 428.9
     - no
   * - Wide gating devices with data devices narrowed from 14.4 and 3.52 um to 12 and 3 um
     - not run
     - 425.6
     - no, the converter and gate gained 2 ps and the rest came from the input driver

The taper costs more than it saves. At ss each added stage takes about 55 to 60 ps, while the single driver,
fed by a converter whose pair sees the full supply on its gate, drives fan-out 7 in about 90 to 112 ps. A
taper near fan-out 4 would pay off only with a slower converter in front of it.

The low-threshold pair is the fastest at -40 C, but the side whose input rests at vctrl conducts too much at
ff: with fine code 15 (vctrl 0.95 V) the converter output rose only to 1.46 V of 1.89 V, and the supply
current of the short path rose from 1.6 mA with the regular pair to 2.1 mA. At 0.2 um length it still rose only
to 1.65 V. The regular pair rises to 1.69 V there.

At ss -40 C the kept path splits into about 90 ps in the chain gates, 153 ps in the fine cells, 107 ps in the
converter and 82 ps in the gate. The fine cells alone take 40 ps more than at 105 C.

Segment bench
-------------

The kept design (regular-threshold converter pair on ground, wide gating and tie devices, the committed
single-stage driver) in the segment bench, run as ``signoff sim signoff/goddrstrobe.toml segment --corner
CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - min_delay_ps
     - rise_fall_ps
     - coarse_step_ps
   * - tt
     - 321.0
     - 0.23
     - 74.1
   * - ss, 105 C
     - 374.7
     - 0.35
     - 98.0
   * - ss, -40 C (``--at temp=-40``)
     - 434.2
     - 0.28
     - 93.3

The budget is met at 105 C and missed by 39 ps at -40 C, where the fine cells alone take about 150 ps. Against
the committed path before this work the shortest segment fell by 17.5 ps at tt and 26.9 ps at ss 105 C.
