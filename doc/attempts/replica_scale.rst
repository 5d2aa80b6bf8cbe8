Replica scale and the OTA's headroom
====================================

The cells this page calls kept are a candidate that is not in the design yet. The segment bench ran on them at
tt only (fine_range_steps 1.389 against 1.459 on the design's cells), so the fine range at ss, where the design
has 1.366 steps, and at ff is not known, and the fine stage in cells/fine_stage.sp is still the half-scale
replica with the NMOS-input OTA. The candidate's netlist changes are the ones listed under attempts 2 and 3, and the psr
bench that printed bias_margin_mv is the candidate's too: the design's psr bench prints ota_margin_mv alone.

The fine stage's replica and its OTA were resized for matching and for headroom at the slow corner cold.
The rows concerned are slave_mismatch (through the fine stage's share of a segment's sigma), psr_shift_cold and
psr_settled_cold. Every figure below is from the schematic. Runs named ``build/...`` were kept in a local
build folder and are not in the repository.

Margins are vds less vdsat of each current source of the fine bias at both end codes, with the supply 50 mV
below its corner value. They come from an operating-point copy of the psr bench's circuit
(``build/op_*``) and, for the kept cells, from the psr bench itself, which now prints each device's margin
and the least of them as bias_margin_mv.

Starting point
--------------

Half-scale replica (one finger of each cell device) and a five-transistor OTA with a low-threshold NMOS pair
and a PMOS mirror, cells of commit e976f3c. The replica draws 110 uA at tt and code 0.

.. list-table:: Margins of the fine stage's devices at VDD - 50 mV (mV), cells of e976f3c
   :header-rows: 1

   * - Device
     - tt 0 / 15
     - ss 0 / 15
     - ff 0 / 15
     - ss -40 C 0 / 15
   * - OTA pair (worst side)
     - 200 / 165
     - 205 / 158
     - 186 / 158
     - 362 / 291
   * - OTA tail
     - 80 / 240
     - 51 / 266
     - 143 / 265
     - -80 / 5
   * - Replica tail
     - 196 / 480
     - -31 / 367
     - 411 / 618
     - 113 / 311

The OTA's tail node sits at 30 and 90 mV at ss -40 C (codes 0 and 15). The replica tail, like the cells'
tails, is at the edge of triode at ss 105 C and code 0, where the cells' input device drops 0.33 V at 212 uA.
The psr bench at ss -40 C gave shift_ps 5.90 and settled_shift_ps 5.73 ps at code 6, bias_margin_mv was not
printed yet (``signoff sim signoff/goddrstrobe.toml psr --corner ss --at temp=-40``, commit e976f3c,
``build/psr_base_sscold``, 275 s of CPU).

Attempt 1: level-shifted inputs, worked on paper
------------------------------------------------

Matched PMOS followers on both inputs raise the pair's gates by the followers' source-gate voltage, at least
about 0.45 V for a low-threshold PMOS near threshold. The pair's tail then sits near vctrl itself. The pair's
output side drains into vbn, which is 0.83 V at tt and code 15 with vctrl at 0.86 V (operating points of
e976f3c), so the output device of the pair would leave saturation at the mid and fast corners while the tail
gained its headroom cold. The tail must stay between about 0.15 V and vbn less 0.1 V at every corner, a window
that a fixed shift of 0.45 V or more misses. No simulation was made of this form.

Attempt 2: PMOS-input OTA and a full-scale replica
--------------------------------------------------

The pair is now low-threshold PMOS (20/2.5 um, own wells) into an NMOS mirror, so its tail hangs from VDD at
vctrl plus a PMOS source-gate voltage (1.25 to 1.50 V) and its output side sees vbn from above. The tail is a
PMOS mirrored from a diode that an NMOS copy of the old bias current feeds, so the amplifier's current still
follows the DAC through vctrl. The replica became a full copy of one conducting side: input 1.6/0.15 um,
tail 12.3/1 um in two fingers, loads 5.8/0.15 um in two fingers. The loop's feedback sign is unchanged, since
the replica node still drives the diode side of the mirror.

Every device of the fine stage kept 92 mV or more except the replica tail, 7.7 mV at ss 105 C and code 0, and
the PMOS tail, 101 mV at ss 105 C (``build/op_p1_*``).

Attempt 3: wider tails (kept)
-----------------------------

The cells' tails and the replica tail went from two to three fingers of 6.15/1 um, and the OTA's tail and its
bias diode from 4/2 to 12/2 um. vbn falls by about 75 to 95 mV, which also widens the pair's output-side margin.
The wider tails keep the tail current's spread (threshold spread and overdrive both fall by the square root of
1.5), and the overdrive at the smallest current falls from about 0.25 to 0.2 V.

.. list-table:: Margins at VDD - 50 mV (mV), kept cells
   :header-rows: 1

   * - Device
     - tt 0 / 15
     - ss 0 / 15
     - ff 0 / 15
     - ss -40 C 0 / 15
   * - xa_p (pair, mirror side)
     - 535 / 665
     - 456 / 630
     - 629 / 730
     - 476 / 567
   * - xa_n (pair, vbn side)
     - 312 / 509
     - 187 / 449
     - 449 / 600
     - 281 / 417
   * - xa_tail
     - 229 / 221
     - 225 / 210
     - 226 / 219
     - 257 / 247
   * - xb_p
     - 709 / 849
     - 613 / 795
     - 804 / 913
     - 664 / 765
   * - xb_m
     - 376 / 481
     - 371 / 513
     - 410 / 487
     - 271 / 340
   * - xr_tail
     - 263 / 528
     - 72 / 431
     - 458 / 652
     - 164 / 347

(``build/op_p2_*``; the ss -40 C column is repeated by the psr bench's own lines in ``build/psr_p2_sscold``.)

The DAC's devices are not changed here, and with today's DAC bias_margin_mv is set by them: -72 mV at tt
(xceiling), -187 mV at ss (xceiling), +86 mV at ff (xceiling) and -206 mV at ss -40 C (xtrack_capped).

Replica loop
------------

A loop-gain run breaks the loop at the pair's replica input with a series source and reads the return at the
replica node (``build/ac_*``, operating point at VDD - 50 mV and at VDD, codes 0 and 15).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Unity gain (MHz)
     - Phase margin
   * - tt, cells of e976f3c
     - 44.3 to 44.6
     - 8.4 to 13.5
     - 75.7 to 76.0
   * - ss -40 C, cells of e976f3c
     - 44.0 to 45.0
     - 5.3 to 8.4
     - 75.3 to 76.3
   * - tt, kept
     - 42.2 to 43.5
     - 5.9 to 9.2
     - 83.1 to 83.8
   * - ss, kept
     - 38.1 to 44.0
     - 4.6 to 6.9
     - 83.1 to 84.4
   * - ff, kept
     - 43.3 to 43.6
     - 7.7 to 11.7
     - 82.5 to 83.8
   * - ss -40 C, kept
     - 42.6 to 43.5
     - 5.8 to 9.2
     - 83.8 to 84.6

Supply rejection
----------------

``signoff sim signoff/goddrstrobe.toml psr --corner CORNER``, schematic. The kept column is commit cfeb6e9
(``build/psr_fin_*``, and ``build/psr_p2_sscold`` for ss -40 C, run on the same files before they were
committed). The earlier tt and ss figures are those of psr_settled.rst (commit f9aead6); ss -40 C is the
baseline above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss -40 C
   * - shift_ps, before
     - 2.44
     - 2.93
     - not rerun
     - 5.90
   * - shift_ps, kept
     - 2.06
     - 2.46
     - 2.21
     - 5.23
   * - settled_shift_ps, before
     - 1.71
     - 2.64
     - not rerun
     - 5.73
   * - settled_shift_ps, kept
     - 1.39
     - 2.46
     - 0.96
     - 5.30
   * - fine_power_mw at code 0, kept
     - 1.891
     - 1.613
     - 2.400
     - 1.333
   * - ota_margin_mv, kept
     - 361
     - 235
     - 499
     - 328
   * - bias_margin_mv, kept
     - -72
     - -187
     - 86
     - -206

The fine stage's changes take 0.67 ps off shift_ps and 0.43 ps off settled_shift_ps at ss -40 C, and both rows
still miss there. At that corner and code 0 the DAC's output current moves by +1.33% and -1.77% for +50 and
-50 mV (62.77 uA at 1.71 V, ``build/split_p2_sscold``), with its tracking devices in triode. A run that feeds
the fine stage a fixed current in place of the DAC, to split the shift between the two, did not finish, so the
DAC's share is not measured.

Current and matching
--------------------

The full-scale replica draws 220 uA at tt and code 0 against 110 uA, 99 uA at code 15 against 50 uA. The fine
path's power at tt and code 0 rose from 1.676 to 1.891 mW, 0.215 mW a segment, within the 0.23 mW a segment
that the plan's Power section leaves for the replicas. The OTA's bias adds one branch of about 7 uA at tt and
code 0.

A gate offset of 5 mV on each replica device in turn, with mismatch off, at tt and code 11, moved the fine stage's
mean delay as below (``build/sens2_orig_tt`` and ``build/sens2_p2_tt``, a copy of the psr circuit with a
source in the device's gate). The share is the sensitivity times the threshold spread A/sqrt(WL), with A of 4.5
mV um for the PMOS and 3.5 mV um for the NMOS.

.. list-table::
   :header-rows: 1

   * - Device
     - Half scale (um)
     - ps per mV
     - Share (ps)
     - Kept (um)
     - ps per mV
     - Share (ps)
   * - xr_d
     - 2.9/0.15
     - 0.330
     - 2.25
     - 5.8/0.15
     - 0.290
     - 1.40
   * - xr_c
     - 2.9/0.15
     - 0.333
     - 2.27
     - 5.8/0.15
     - 0.293
     - 1.41
   * - xr_tail
     - 6.15/1
     - 0.633
     - 0.89
     - 18.45/1
     - 0.692
     - 0.56
   * - Replica, in quadrature
     -
     -
     - 3.32
     -
     -
     - 2.07

The replica's share falls from 3.32 to 2.07 ps. Taken off the 6.5 ps that slave_mismatch.rst estimates for the
whole fine stage, this leaves about 6.0 ps. The new OTA's devices were not run for sensitivity, and no mismatch
bench run was made on the kept cells.

Fine range
----------

``signoff sim signoff/goddrstrobe.toml segment --corner tt`` on commit cfeb6e9 (``build/seg_fin_tt``, schematic)
gave fine_range_steps 1.389, min_delay_ps 319.3, max_delay_ps 1510.1, coarse_step_ps 72.5, fine_step_max_ps 7.02,
rise_fall_ps 0.20 and no step the wrong way. The datasheet's tt column, on the earlier cells, reads 1.459, 320.3,
1517, 72.5 and 7.36. The fine range is 5% narrower and still inside the plan's 1.35 to 1.6. Its cause was not
traced. The segment bench was not run at ss or ff, nor at ss -40 C, where fine_range_cold stands at 1.288.
