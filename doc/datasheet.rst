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

RESULTS
