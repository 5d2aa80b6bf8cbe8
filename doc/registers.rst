Controller registers
====================

The controller runs on the 100 MHz system clock and is reached through an APB3 slave on the same clock
(``pclk`` is ``clk``). Every register is 32 bits wide at a word address. An access completes in its access
phase, because ``pready`` is always high. ``pslverr`` is raised for an address outside the table below and for
a write to a read-only register. Reserved bits read as zero and should be written as zero.

With every register at its reset value the DLL starts by itself after reset: it searches for the lock point,
measures the fine step, tracks, and raises ``locked`` once the slave has taken its first code. The preset
inputs of the block can still restore a stored lock point without a register write.

Register map
------------

========  ==========  ======  =====================================================
Address   Name        Access  Purpose
========  ==========  ======  =====================================================
0x00      CONTROL     RW      Enable, restart, hold and flag clearing
0x04      STATUS      RO      Sequencer state and flags
0x08      CODES       RO      Master, slave and calibration codes
0x0C      PRESET      RW      Stored lock point and fine span of a coarse step
0x10      SETTINGS    RW      Settling times of the search and of a carry
========  ==========  ======  =====================================================

CONTROL
-------

======  ============  =====  ===================================================================
Bits    Field         Reset  Description
======  ============  =====  ===================================================================
0       enable        1      Clear to hold the sequencer at its start. Set to run.
1       restart       0      Write 1 to start again from Wait. Reads as 0. Write only while DQS
                             is parked (see the strobe gate).
2       hold          0      Set to freeze the codes and close the strobe gate, as for a CK gap.
                             Set and clear only while DQS is parked (see the strobe gate).
3       clear_flags   0      Write 1 to clear loss_of_lock and cal_failed. Reads as 0.
31:4    reserved      0
======  ============  =====  ===================================================================

STATUS
------

======  =============  ==================================================================================
Bits    Field          Description
======  =============  ==================================================================================
3:0     state          0 start, 1 Wait, 2 coarse search, 3 fine search, 4 step calibration, 5 return from
                       calibration, 6 Track, 7 Hold, 8 Relock, 9 band search trial, 10 and 11 band
                       search between trials, 12 to 14 a move between the tie band's two edges
4       locked         The loop holds its lock point and the slave holds a fresh code (see Flags)
5       loss_of_lock   A run of steps one way, carries included, or a change of the CK rate. Sticky.
6       cal_failed     No lock point or no K can be found. Sticky.
7       k_from_preset  K was taken from the preset
8       ck_active      CK is running
9       slave_loaded   The slave has taken its first code
10      two_edge       Track follows both edges of the duty tie band
31:11   reserved
======  =============  ==================================================================================

CODES
-----

======  ========  ===========================================================
Bits    Field     Description
======  ========  ===========================================================
3:0     coarse_m  Master coarse code
7:4     fine_a    Fine code of master segment A
11:8    fine_b    Fine code of master segment B
16:12   f         Master fine sum F (fine_a + fine_b)
20:17   coarse_s  Slave coarse code
24:21   fine_s    Slave fine code
29:25   k         Fine span of one coarse step of both master segments, K
31:30   reserved
======  ========  ===========================================================

PRESET
------

======  =============  =====  ===============================================================
Bits    Field          Reset  Description
======  =============  =====  ===============================================================
3:0     coarse         0      Stored master coarse code
8:4     fine           0      Stored master F
13:9    k              0      Stored K
15:14   reserved       0
16      valid          0      Start from the stored codes instead of the block's preset inputs
17      k_valid        0      Use the stored K instead of the block's preset K input
31:18   reserved       0
======  =============  =====  ===============================================================

A stored lock point is taken at the next start (after reset or a restart). A stored coarse code above 8 is
taken only after code 8 reads short at F = 4, and one above 12 only after code 12 does as well, because a
preset between 2T and 5T/2 would otherwise lock at 5T/2. Otherwise the search runs. The stored K is used only
when k_valid is set. With a stored lock point it is taken as it is, and after a search only where the step
calibration cannot measure K.

SETTINGS
--------

======  =============  =====  =================================================================
Bits    Field          Reset  Description
======  =============  =====  =================================================================
3:0     coarse_settle  5      System cycles from a coarse code write to the first counted vote
7:4     fine_settle    6      System cycles from a fine step in a search to the first vote
11:8    carry_settle   6      System cycles of votes ignored after a carry
31:12   reserved       0
======  =============  =====  =================================================================

Note that a coarse settle below 5 lets the first votes of a coarse probe read the previous code. A search
trial within two master steps of the last one moves each segment's fine code by one at most, so it settles for
3 cycles, as a Track step does. A band search trial that moves a coarse code, and the move to the band's
centre, wait for the larger of coarse_settle and fine_settle.

Phase decision
--------------

Two sense-amplifier flip-flops judge the master line. ``pd_main`` samples delayed CK at the rising edge of CK#
and ``pd_fall`` samples delayed CK# at the rising edge of CK, so one compares A + B with the high time of CK and
the other with its low time. A sample counts as short only when both read short and as long when both read
long (or when the guard detector reads the line past T). A split sample is a tie that does not move F. Each
step takes the majority of five votes. A search step ends as soon as that majority is decided, which is after
three votes when they agree. Track always takes all five.

When CK's duty is off 50%, the ties form a band of F codes around T/2, about 16 master steps wide at 533 MHz
and 47% duty with a 7 ps step. The fine search finds the band's near edge, the last F that reads short, and
notes where its trials read a tie or long. After the step calibration, the band search finds the far edge,
the first F that reads long, by halving that bracket. Each trial takes two cycles to plan and place after its
votes, so that its arithmetic stays off the vote paths. Until a trial reads long, the bracket's top is taken
5K/4 + 4 steps above the near edge. Where the band reaches past F = 30, a trial raises A's coarse code and
then B's, and each such step stands for K/2. Track then starts at the band's centre, in the search's coarse
code wherever F reaches it, and locks there, so the lock point is T/2 for any duty from 0.47 to 0.53 tCK. A
band whose far edge lies one step above the near edge means a duty of 50%, and Track starts from the near
edge and locks at its first reversal.

Off 50% duty a lock point inside the band would not see a drift, because no vote changes there. Track
therefore follows both edges of the band. It alternates between them, and at each it takes one step by the
majority of the detector that flips there: the low edge moves on samples that read both short, and the high
edge on samples that read both long. A move from one edge to the other and its vote take 13 system cycles,
so each edge is found again every 260 ns. An edge that lies outside F = 0 to 30 is visited one coarse code
away from the midpoint's. The slave takes the midpoint's coarse code and half of the midpoint's F, and it
keeps its code while the master is away at an edge. A preset or a drift that leaves the line in a band three
steps wide or more also starts this mode. STATUS bit 10 reads high while it runs.

The step calibration moves A one coarse code up and searches F again below the edge, or moves A down where F
has no room below. On a slow line at coarse 0 the near edge can lie too low for either move, as in the logic
bench's case duty_47_slow (F = 8 with 11 ps steps at 533 MHz and 47% duty). The fine search then runs again for
the far edge, with a tie counted as short, and the step calibration moves A up from there. The band search is
skipped in that case, because the far edge is already known. Where a trial of the first search has already read
long at F = 12 or below, as at 50% duty, no move fits, and K is taken from the preset where one is marked valid.
Otherwise ``cal_failed`` is raised.

Note that a far edge or a centre in another coarse code rests on K. An error of two steps in K moves the
centre by half a step for each such coarse step of one segment, and by two steps where the centre itself lies
one code of both segments up.

Flags
-----

=============  ===========================================================  ===================================
Flag           Rises                                                        Falls
=============  ===========================================================  ===================================
locked         Track has reached its lock point and the slave has been      At a restart (enable, restart or a
               loaded since. Off 50% duty, at the landing after the band    change of the CK rate) and at a
               search. After a loss of lock, when Track turns back and the  loss of lock from a run of steps.
               slave has been loaded again.                                 It stays high in Hold and Relock.
loss_of_lock   Eight steps in a row one way, carries and their              Only on clear_flags or reset
               re-centring included (off 50% duty, eight moves of one
               edge), or a CK rate that differs from the rate at lock by
               3 or more counts a 20 ns window for 3 cycles. A change of
               the rate also restarts the search.
cal_failed     The line cannot reach T/2 (the fine search finds no short    Only on clear_flags or reset
               code at coarse 0, or still reads short at coarse 15 and
               F = 30), neither calibration move fits and no valid preset
               K is given, K is 24 or more, or Track stays at a code end
               for 16 steps in a row. A code end that Track leaves again
               raises nothing.
k_from_preset  A preset K is used                                           At a restart
=============  ===========================================================  ===================================

The strobe gate's enable is held low in Hold, in Relock until both edges have voted, and from a loss of lock
until the slave has been loaded again after the loop has turned back. That load is made at once, outside an
idle window, because the slave's code is known to be stale.

Slave loads and the strobe gate
-------------------------------

``locked`` and ``gate_en`` stay low until the slave has taken its first code, which happens in Track as soon
as the strobe gate reads closed for 3 cycles. After that, the slave follows fine steps while its coarse code
equals the master's. A carry is taken by the slave only in an idle window (``phy_idle`` high). The load is
armed in the window's first 4 cycles, ``gate_en`` is forced low first, and the codes are loaded once the gate
has read closed for 3 cycles. The gate is then held closed for 5 more cycles while the slave's vctrl settles,
and reopens 7 cycles after the load.

``phy_idle`` may come from any clock domain, because it is synchronised. It may be high only while no read's
DQS toggles, from after one read's postamble to before the next read's preamble. From ``phy_idle`` rising to
the gate reopening after a carry takes at most 18 system cycles: 2 to synchronise, up to 4 to arm, 2 for the
gate's state to cross back, 3 read closed ending with the load, and 7 from the load to the release. An idle
window must therefore last at least 19 system cycles (190 ns); a shorter one can leave the gate closed into
the next read, which then loses its first strobe edges. A window that ends before the load gives the carry up
and reopens the gate at once.

The gate's enable latch samples ``gate_en`` as the slave's signal rises, and the gate is glitch-free only where
its enable changes while DQS is parked. An enable that falls just before that edge while DQS toggles passes a
runt. CONTROL.hold and a restart therefore belong where DQS is parked, as ``phy_idle`` does. The controller's
own close at a loss of lock is not timed to DQS: it falls wherever the loss is seen, possibly inside a read,
and can then pass one runt.

CK gaps
-------

The controller divides CK by eight in CK's own domain, with a four-flop twisted ring, and calls CK absent when
the synchronised divider has not moved for 4 system cycles. In Track it then enters Hold, which freezes the codes and closes the strobe
gate. Once CK has been back for 4 cycles, Relock tracks from the held codes and reopens the gate after the
first reversal, within 30 system cycles of CK's return. Off 50% duty Relock takes one vote at the held edge
of the tie band and one at the other edge before it reopens the gate, about 32 system cycles (171 CK at
533 MHz in the logic bench). A CK gap during a search, the calibration or the band
search starts the sequence again from Wait. Wait requests the load of the first coarse code again as it ends,
because the request made at the start is lost while CK is not running.
