Stacked vctrl load in the fine DAC
==================================

The DAC's vctrl load is two single fingers of 1.8/0.15 um, and their threshold spread moves vctrl directly (see
"Bias chain sized at minimum length" in doc/failures.rst). A series stack of 0.15 um fingers has many times the
gate area at the same current, so it was tried as the load, with a code-15 share and a unit grading sized to
hold the fine range at tt, ss, ff and ss at -40 C. No version met the fine range at ff, so the DAC keeps its
single-finger load. Every figure on this page is from the schematic at 533 MHz.

How the trials were run
-----------------------

The trials used a scratch deck of bias_ref, the DAC, the fine stage, both converters and the strobe gate, wired
as in the psr bench at a fixed supply. It prints vctrl and every current-source device's saturation margin at
codes 0 and 15 at VDD - 50 mV, and the fine stage's delay at codes 0 and 15 from a short transient. A second
deck replaces the code-15 share with a swept ideal sink, to read the fine stage's delay against the DAC's
current for each load. Neither deck is kept in the repository. Each corner's fine range in coarse steps is
estimated as the fine stage's span divided by a factor taken from the baseline, the segment bench's range over
the scratch deck's span for the kept DAC (54.3 ps at tt, 69.4 ps at ss, 43.4 ps at ff, 61.6 ps at ss cold).

Baseline
--------

The kept cells at commit e976f3c. The segment figures are from ``signoff sim signoff/goddrstrobe.toml segment
--corner CORNER --out build/seg_base_CORNER``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, -40 C
     - ss, -40 C
   * - fine_range_steps
     - 1.459
     - 1.471
     - 1.287
   * - nonmonotonic_steps
     - 0
     - 0
     - 0
   * - min_delay_ps
     - 320.3
     - 336.0
     - 421.8
   * - coarse_step_ps
     - 72.5
     - 70.4
     - 92.1
   * - fine_step_max_ps
     - 7.36
     - 7.56
     - 8.82

The scratch deck gives fine stage spans of 79.2, 94.8, 67.1 and 79.3 ps at tt, ss, ff and ss cold, with code 0
at 91.7, 98.5, 87.7 and 122.8 ps. At ss cold xtrack and xtrack_capped have -191 and -206 mV of margin at code 0,
and xceiling has -72 mV at tt and -187 mV at ss.

Load trials with the kept share
-------------------------------

Each load replaces both single fingers. The shared well ties every finger's body to VDD.

.. list-table::
   :header-rows: 1

   * - Load
     - vctrl at codes 0 and 15, tt (V)
     - Span tt, ss, ff, ss cold (ps)
   * - 4 x 15.5/0.15, shared well
     - 0.703, 0.810
     - 26.5, 47.3, 13.3, 29.4
   * - 4 x 15.5/0.15, own wells
     - 0.721, 0.825
     - 29.2, 53.0, 14.2, 30.8
   * - 4 x 30/0.15, shared well
     - 0.795, 0.879
     - 46.7, 91.0, 18.9, 41.8
   * - 3 x 20/0.15, shared well
     - 0.793, 0.878
     - 46.3, 84.9, 19.7, 42.0
   * - 2 x 12/0.15, shared well
     - 0.803, 0.888
     - 52.6, 86.3, 24.2, 47.9

A stack of 15.5 um fingers is weaker than the two single fingers, so it needs about 30 um fingers at four high
to give the same vctrl at code 0 at tt. Own wells and a lower stack change the span at ff by little. The
fingers' body tied to their drains made the stack stronger but moved ss hot by as much as it helped ff.

What the stack asks of the share
--------------------------------

With an ideal sink in place of the share, the 4 x 30/0.15 um stack needs more gate drive than the single
fingers for the same current: at 10 uA, 46 mV at tt, 4 mV at ss, 104 mV at ff and 49 mV at ss cold, and 64 mV
at ff and 25 C. For a range of 1.35 to 1.6 steps with the units scaled to 52 uA per unit of ibias, the code-15
current must lie within 23 to 26 uA at tt, 26 to 29 uA at ss, 12.5 to 14 uA at ff and 19.5 to 21.5 uA at ss
cold. Per unit of ibias that is about 24 at tt, ss and ss cold but 14.5 at ff. ff and ss cold sit at the same
temperature, so a share that follows temperature cannot meet both.

Trials of the share
-------------------

.. list-table::
   :header-rows: 1

   * - Trial
     - Share
     - Result
   * - S1
     - xbase alone at 12.9/5 um (25.5 uA at tt), units 34% wider, xtrack, xtrack_capped, xceiling and the gate
       chain for ``high`` removed
     - spans 76.1, 100.4, 37.6 and 88.0 ps, about 1.40, 1.45, 0.87 and 1.43 steps at tt, ss, ff and ss cold;
       code 0 at 86.4, 98.5, 68.7 and 116.4 ps; least margin 77 mV (xunit1, ss), 198 mV at ss cold
   * - S2
     - S1 with a fast-corner detector: a 0.6/0.15 um PMOS copy gated from a long PMOS diode, compared with an
       ibias mirror, its excess mirrored into vctrl as a PMOS source
     - the operating point did not converge within the deck's count, and it was dropped

Least-squares fits of the needed code-15 currents on the currents of candidate devices (long NMOS mirrors of
ibias, the two-diode ``high`` gate, a low-threshold device on one diode, a device gated by ibias through a poly
resistor, and 0.15, 0.35, 0.5 and 1 um PMOS gated from a long diode) show that only 0.15 um devices separate ff
from ss cold. A 0.15 um PMOS copy gives 2.4 times its tt current at ff and 0.6 times at ss cold, per unit of
ibias, against 1.11 and 1.07 for a 1 um copy. In strong inversion the relative spread of a device's current
depends only on its length and its current, so a 0.15 um tracking share of about 10 uA spreads vctrl at code 15
by about 3 to 4 mV. That is twice the stack's own figure and most of the single-finger load's 6.1 mV. A
detector that switches off at tt keeps that spread out of tt, but at ff the correction it gives, about 10 uA,
would spread by about 2.7 uA a sample, since its excess is a small part of its current.

Segment and psr runs of S1
--------------------------

S1 was run through a copy of the configuration that points at a copy of the cells with S1 as the DAC,
``signoff sim CONFIG segment --corner ss --at temp=-40`` and ``signoff sim CONFIG psr --corner ss --at
temp=-40`` (schematic, cells of commit e976f3c but the DAC). At ss cold the segment bench gave
fine_range_steps 1.436, nonmonotonic_steps 0, min_delay_ps 411.1, coarse_step_ps 92.1 and fine_step_max_ps
9.93, against 1.287 and 421.8 ps for the kept DAC. At ff (``--corner ff``) it gave fine_range_steps 0.950,
nonmonotonic_steps 15, min_delay_ps 244.7, coarse_step_ps 57.1 and fine_step_max_ps 4.14. With less than one
coarse step of fine range, each carry steps back, which is where the 15 wrong-way steps come from. The psr
bench gave shift_ps 4.96 and
settled_shift_ps 4.73 ps (code 6), fine_power_mw 1.209 and ota_margin_mv 295. Every DAC device had at least
198 mV of margin at this corner. Against the kept DAC's 5.90 and 5.73 ps at the same corner, saturating the
DAC's current sources took about 1 ps off, so most of the shift at ss cold comes from elsewhere in the fine
path.

Where this stands
-----------------

The stacked load meets tt, ss and ss cold with a plain share from ibias, and with every DAC current source
saturated, but it cannot meet ff without a 0.15 um tracking share whose spread undoes its purpose. The kept DAC
is unchanged. Two routes are open: a load that follows the cells' law at ff, such as a stack whose fingers see
the cells' drain voltage, or a fast-corner correction sized for its spread at ff with the current that costs.
