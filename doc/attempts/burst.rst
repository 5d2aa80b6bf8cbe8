Burst shift
===========

The plan holds every edge of a read burst within 2 ps of the continuous delay, after DQS has been parked low or
high for 200 ns, at 333 and 533 MHz. The burst bench (``make burst``) runs the slave segment at coarse 2 and
fine 8 and prints burst_shift_ps. Each attempt below names the run that gave its figure. All figures are from
the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (ps)
     - ss (ps)
     - ff (ps)
     - Run
   * - Converter with its capacitor-held foot
     - 11.8
     - 46.2
     - not run
     - short-path deck (coarse 0, fine 0, 533 MHz, 30 ns parked), first edge after parking low
   * - Converter pair on ground with no foot
     - 0.0
     - 0.0
     - not run
     - the same short-path deck
   * - Converter pair on ground with no foot, 2.4 um pair
     - 1.62
     - 2.62
     - 1.23
     - burst bench, ``make burst CORNER=...``
   * - Converter pair on ground with no foot, 1.6 um pair (kept)
     - 1.59
     - 2.58
     - 1.00
     - burst bench, ``make burst CORNER=...`` (ss through the same configuration with its own run folder)

With the foot gone, only the first edge after each parked phase still comes late, by 1.6 ps at tt, 2.6 ps at ss and
1.0 ps at ff, at both frequencies, and the second edge is within 0.5 ps. The short-path deck places the rest in the
coarse chain at codes above 0. With the chain at code 2 and fine 8 at ss, the first edge after parking low came 1.9
ps late and the first after parking high 1.8 ps late, and 1.7 ps of it is in the chain's stage, while the fine
cells, the converter and the gate moved by 0.2 ps or less. At code 0 the same deck shows no shift. A chain gate's
internal node that floats while DQS is parked is the likely holder, and the fix belongs to the coarse line.

The bench takes 235, 243 and 258 s of CPU at tt, ss and ff (user time of the whole run), with every judged edge
at a step of T/206 or finer and the continuous reference repeating within 0.22 ps.
