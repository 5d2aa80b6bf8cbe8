Lock on transistors at ss
=========================

The row is now met at every corner: locked 1 at tt, ss and ff in the CI run of commit 3c1b4d0, with table_spread_ps
0.10 and slave_error_ps 0.69 at ss (schematic). It came once the converter's pair was put on ground with no foot.
The attempts below were made before that.

The loop bench takes A's, B's and S's delay tables from the transistor core at 533 MHz, each read over three
cycles after 8 ns of settling, and judges the loop only where those points repeat within 0.5 ps
(``table_spread_ps``). At ss the points do not repeat, so the bench prints ``locked = 0`` and no slave error or
strobe pulse. Every figure below is from the schematic at ss (1.71 V, 105 C).

Starting point
--------------

Cells of the CI run of 3b3cd75: ``table_spread_ps`` 15, ``locked`` 0. At 9.5 ns the segments' delays were
still rising by about 1.5 to 3 ps a cycle with the codes held.

Attempt 1: find the node that keeps the history
-----------------------------------------------

One segment with the core's loads was run at 533 MHz from its operating point with the codes held, saving
vctrl, vbn, the replica and amplifier nodes, the tails, the DAC's filter and dump nodes, the bias reference and
the converters' foot, and each edge's delay was split into the coarse line, the fine stage, the converter and
the gate/driver. The decks are written under ``build/diag``, outside the repository, and run as ``signoff sim build/diag/diag.toml BENCH
--corner ss``, where ``diag.toml`` is the project's configuration with the decks added.

.. list-table::
   :header-rows: 1

   * - Stage, fine code 15, ss
     - First edge, ps
     - After 28 ns, ps
   * - Coarse line
     - 96.2
     - 96.3
   * - Fine stage
     - 202.5
     - 197.4
   * - Converter
     - 115.4
     - 245.1
   * - Gate and driver
     - 117.0
     - 130.2

Over the same run vctrl moved 0.1 mV and vbn 0.3 mV, while the converters' foot rose from 0.20 to 0.49 V. With
the foot held at 0.42 V by a source (a copy of the converter used for this test alone), the fine stage repeated
within 0.4 ps from the first edge and the whole segment within 0.3 ps for each edge sense, and after 200 ns
parked low and high the first edge of the fine stage was within 0.21 ps of continuous running (0.52 ps for the
segment). The history is held by the converters' capacitor-held foot. The fine stage's own drift of 5 ps is
the converters' input capacitance following the foot.

Attempt 2: the loop with the wider fine range
---------------------------------------------

With the fine DAC that brings the segment bench's fine range to 1.41 steps at ss, the loop bench gave
``table_spread_ps`` 21.4 and ``locked`` 0, with ``loop_cpu_s`` 287. The fine range in the core at 533 MHz is
204 ps (2.09 coarse steps of 97.7 ps). The spread grew because a smaller code 15 current leaves the converters
a smaller, slower input swing, whose delay follows the foot more. Run ``signoff sim signoff/goddrstrobe.toml
loop --corner ss`` into ``build/g_loop_ss``.

Where this stands
-----------------

Lock at ss needs a converter whose delay does not depend on how long ago its last edge was. Nothing in the
fine stage, its DAC or the bias reference holds that history.
