Model agreement on a frequency step
===================================

The row holds the loop model against the transistors on the loop's response to a frequency step. CK, CK# and
DQS with DQS# step together from 533 MHz to 511.2 MHz (a period of 1.8762 ns to 1.9562 ns), which lengthens
T/2 by 40 ps. ``step_error_pct`` is the larger of two forms, and must stay within 20% at tt, ss and ff: the
largest difference between the model's and the transistors' change of A + B over the response, divided by the
40 ps step, and the largest difference of the slave's change, divided by the transistors' own change of the
slave from the first state to the last.

The row is not met. The loop bench prints no ``step_error_pct`` at any corner, because the replay below takes
several times the loop bench's CPU share for it, so it runs only under ``make loop-step``. With the frequency
step at tt (attempt 5) the model and the transistors agree on every decision up to a carry, but 8 decisions
differ, 6 of them where the model's own votes change within a state near its flip point, and the
transistors' delay less the model's repeats only within 3.30 ps, so no ``step_error_pct`` is given. The
frequency step has not been run at ss and ff. The CK# phase step of attempts 1 to 4 differed at every corner.

The replay
----------

The whole closed loop on transistors over the response would take about 6,800 s at tt. The replay plays the
model's own code updates on the transistor core instead, with every SAFF of the core deciding at each state.

1. The model (``loop_model_deck``, the controller in d_cosim) takes the loop bench's own tables of A, B and S,
   one a segment, the fine lag from the bench's own parked fine-bias run, and the main SAFF's aperture offset
   in place from the model bench's aperture run, which the replay repeats. It starts from preset codes at the
   settling run's lock point (coarse, F and K), locks, and takes the frequency step at the first CK rising
   edge from 900 ns on. Each pin is switched from a 533 MHz pulse to a 511.2 MHz pulse that starts at that
   edge, in the middle of the stretch before it in which CK, CK#, DQS and DQS# all rest, so no edge is made or
   lost and CK# stays the complement of CK. The edge is counted in the period as the sources write it (1.8762
   ns), because the exact period lands 13 ps away after 480 cycles.
2. Every code update from the step to the state after the master's first reversal is recorded with its time,
   with the model's main, guard and fall levels over the last 50 ns before each update. Through a tie Track
   keeps its last direction, so the response climbs or descends first depending on where the dither stood at
   the step. The master is followed in the controller's own frame (coarse code times K plus F), so a carry
   neither moves it nor reverses it.
3. The transistor core (``core_deck``) starts at the first state's codes, every code register set there with
   ``.ic``, and settles at 533 MHz. Its pins take the same frequency step, built the same way, at the first CK
   rising edge from 8 ns on (8.50 ns). The first state then holds for three cycles of the new period. Pwl
   sources step the codes through the model's states, the coarse codes through their load path, each update
   0.9 of a period after a CK rising edge. Each later state holds for three cycles, longer where the model's
   A + B lies close to the flip point, which the model puts at T/2 plus the aperture offset for main and fall
   alike (until what is left of the fine change is under half that margin), where a segment's fine share moves
   by more than one fine step (until one step is left), and two cycles more after a coarse change, all within
   four lags.
4. Each state is read over its last two cycles: A + B, the slave on both edges, and the three SAFF decisions
   before each clock edge. The delays are compared with the model evaluated on the same schedule with its lag
   (coarse delays step at the update, fine shares follow the first-order lag). The transistors' delay less the
   model's must repeat within 0.5 ps over the judged edges of every state.

The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``step_updates``
     - Replayed updates, to the master's first reversal
   * - ``step_decisions_differ``
     - SAFF decisions on transistors that differ from the model's before the reversal, per detector and state
   * - ``step_repeat_ps``
     - Largest spread of the transistors' delay less the model's over one state's judged edges
   * - ``step_error_master_pct``, ``step_error_slave_pct``
     - The two forms; the slave's is left out when the slave's codes never move
   * - ``step_error_pct``
     - The larger form, printed only with no differing decision and a repeat within 0.5 ps
   * - ``step_cpu_s``
     - CPU of the aperture run, the model's step run and the replay

Attempts 1 to 4 stepped CK# alone by 40 ps later, switched in the middle of a CK# high phase, with the core's
CK# 40 ps late from the start and the model sampling at the crossing with no aperture offset. The bench no
longer builds that step, because neither the model nor the core reads it as a 40 ps step (see "Why the SAFFs
disagree" below).

Attempt 1: replay at tt, short holds
------------------------------------

The bench's ``run_step`` of commit e2a98c6 ran on the tables of the loop bench run ``build/base_tt`` (commit
4948837, schematic), with signoff's ngspice start-up file, in ``build/dev/tt2``. Each state after a coarse change
held for three cycles. The run gave ``step_decisions_differ`` 12, ``step_repeat_ps`` 36.8,
``step_error_master_pct`` 16.8 and ``step_error_slave_pct`` 30.8, with 654 s of CPU for the replay. The repeat
of 36.8 ps was at the slave's load, whose coarse register took its code a cycle after the update while the
model steps at once, and the state after it repeated within 2.35 ps after the slave's fine share fell by eight
steps. The holds now wait out both (step 3 above).

Attempt 2: replay at tt
-----------------------

The bench's ``run_step`` of commit fc72a93 ran on the tables of the loop bench run ``build/agree_tt_f9e09ea``
(commit f9e09ea, schematic; the tables equal those of ``build/agree_tt``) in ``build/dev/tt_final``. Its holds
at tt are those of the present hold rule. From the preset at F 21 the model locked at coarse 1 and F 23, not at
the settling run's F 21, and climbed through a carry at F 27 to coarse 2 and F 7, with a slave load in between.
It reversed after nine updates.

.. list-table::
   :header-rows: 1

   * - State
     - Codes after the update (coarse, A, B; slave coarse, fine)
     - Hold, ns
     - A + B, model / transistors, ps
     - Slave, model / transistors, ps
     - SAFFs (main, guard, fall), model / transistors
   * - 0
     - 1, 12, 11; 1, 11
     - 11.75
     - 945.8 / 950.5
     - 470.3 / 471.9
     - 110 / 011
   * - 1
     - 1, 12, 12; 1, 11
     - 5.63
     - 948.8 / 951.8
     - 470.3 / 471.9
     - 110 / 011
   * - 2
     - 1, 13, 12; 1, 11
     - 5.63
     - 954.5 / 954.7
     - 470.3 / 471.9
     - 110 / 011
   * - 3
     - 1, 13, 13; 1, 11
     - 5.63
     - 960.5 / 958.7
     - 470.3 / 471.9
     - 110 / 011
   * - 4
     - 1, 14, 13; 1, 11
     - 9.38
     - 970.0 / 968.0
     - 470.3 / 471.9
     - 110 / 010
   * - 5
     - 2, 3, 2; 1, 11 (carry)
     - 24.39
     - 972.7 / 977.3
     - 470.3 / 471.9
     - 110 / 010
   * - 6
     - 2, 3, 3; 1, 11
     - 16.89
     - 976.3 / 980.4
     - 470.3 / 471.9
     - 110 / 010
   * - 7
     - 2, 3, 3; 2, 3 (slave load)
     - 16.89
     - 976.6 / 982.1
     - 491.6 / 495.9
     - 110 / 010
   * - 8
     - 2, 4, 3; 2, 3
     - 9.38
     - 981.8 / 985.5
     - 488.2 / 488.1
     - 010 / 010
   * - 9
     - 2, 3, 3; 2, 3 (reversal)
     - 16.89
     - 977.0 / 982.8
     - 487.5 / 487.7
     - 

The model's figures are on the replay schedule, so they lag their tables where a state is short. The run gave
``step_updates`` 9, ``step_decisions_differ`` 12, ``step_repeat_ps`` 2.00 (at the slave's load),
``step_error_master_pct`` 16.8 and ``step_error_slave_pct`` 17.3, and no ``step_error_pct``. The replay took
749 s of CPU on transistors and the model's step run 16 s.

Attempt 3: replay at ss
-----------------------

The bench's ``run_step`` of commit fc72a93 ran on the tables of the loop bench run ``build/agree_ss_f9e09ea``
(commit f9e09ea, schematic) in ``build/dev/ss_final``. Its hold rule took the fall SAFF's flip point at T/2, so its
holds came to 47 ns, where the present rule gives 83 ns. The model locked at coarse 0 and F 19 and was stepping
down when CK# moved, so it descended through the band to F 14 and turned there after six updates. The slave's codes
did not move before the reversal, so only the master's form is taken.

.. list-table::
   :header-rows: 1

   * - State
     - F after the update (coarse 0)
     - A + B, model / transistors, ps
     - SAFFs (main, guard, fall), model / transistors
   * - 0
     - 19
     - 933.4 / 930.4
     - 110 / 011
   * - 1
     - 18
     - 928.8 / 927.8
     - 110 / 011
   * - 2
     - 17
     - 923.8 / 924.1
     - 110 / 111
   * - 3
     - 16
     - 916.6 / 918.9
     - 110 / 111
   * - 4
     - 15
     - 909.3 / 911.1
     - main 1, guard 1, fall changed within the votes / 111
   * - 5
     - 14
     - 901.1 / 903.1
     - 111 / 111
   * - 6
     - 15 (reversal)
     - 899.7 / 899.6
     - 

The run gave ``step_updates`` 6, ``step_decisions_differ`` 7, ``step_repeat_ps`` 0.91 (at the last state, held
three cycles), ``step_error_master_pct`` 13.2 and no ``step_error_pct``, with 307 s of CPU for the replay and
16 s for the model's step run. On transistors every sample is short from A + B of 924.1 ps, where the model
still reads a tie, so the transistor loop would turn three updates before the model.

Attempt 4: replay at ff
-----------------------

The same code ran on the tables of ``build/agree_ff_f9e09ea`` in ``build/dev/ff_final``, with holds of 87 ns
where the present rule gives 102 ns. The model descended from coarse 3 and F 8 through a carry down to coarse 2
and F 24, with a slave load, and turned after ten updates. The run gave ``step_updates`` 10,
``step_decisions_differ`` 15, ``step_repeat_ps`` 3.18, ``step_error_master_pct`` 62.4 and
``step_error_slave_pct`` 258, and no ``step_error_pct``, with 691 s of CPU for the replay. The core's SAFFs read
011 for the first five states and 111 after them, against the model's 110. Fifteen ns after the carry, A + B on
transistors stood 20.1 ps below the model (883.7 against 903.8 ps), and the slave 14.0 ps below it after its
load, while the slave's whole change over the response was 6.1 ps. The first-order lag, fitted to a step of the
fine code from 0 to 15 with the input parked, does not follow the core's settling after a carry at ff.

Why the SAFFs disagree
----------------------

In the model, CK and CK# are separate edges: A's true path delays CK, its complement path delays CK#, and the
SAFFs take CK# and CK as their clocks. A 40 ps delay of CK# alone moves the main SAFF's flip point up by 40 ps
and the fall SAFF's down by 40 ps, so the model sees a tie band of 80 ps around T/2, walks through it and turns
at its far edge. In the core, every segment input and every tap takes CK and CK# as one differential pair, so
the same delay should move each differential crossing by about half as much, on the data and the clock alike.
At tt the main SAFF already reads long at the lowest A + B replayed (950.5 ps), while the fall SAFF reads short
up to 958.7 ps and long from 968.0 ps, and from state 4 on every sample is long, so the transistor loop would
turn four updates before the model. At ss the main SAFF turns short between 927.8 and 924.1 ps, below T/2,
where the model puts it 40 ps above. At ff the core reads 011 and then 111 where the model reads 110.

A phase step that the model and the core see alike needs both pins of the pair moved together, against a
reference that the loop does not track, or a frequency step. The frequency step of attempt 5 moves CK and CK#
as one pair in the model and in the core.

Cost
----

With the CK# phase step the replay simulated 122 ns of the core at tt (749 s of CPU in attempt 2), 83 ns at
ss and 102 ns at ff (about 540 s and 810 s at the rates of attempts 3 and 4). The frequency step at tt
simulated 148 ns in 1,577 s (attempt 5), because the slave follows every master update as a state of its own
and the climb took 14 updates. That stands against the 5 minutes that the loop bench can add at tt and ss and
the 6 it can add at ff. Three cycles a state is the least that leaves two judged
cycles past an update, and the first state needs 8 ns from its operating point, so the ten states of tt cannot
come under about 62 ns (about 380 s) whatever the holds. Because of that the loop bench does not run the
replay. ``make loop-step CORNER=tt`` runs the loop bench with the replay after it, outside CI. The number of
states depends on where the dither stood at the step. All these runs shared the machine with other benches.

The model's lock point at ss
----------------------------

The loop bench's ``model_offset_steps`` of -1.24 at ss (CI run of 3c1b4d0; -1.238 in ``build/base_ss``) has two
parts that add at ss and partly cancel at tt, both read from the reference cycles of ``build/base_ss`` and
``build/base_tt`` (schematic) and the tables of the same runs.

.. list-table::
   :header-rows: 1

   * - Part, master steps
     - tt
     - ss
   * - The settling model's F against the F where its own tables cross T/2 (21 against 21.89, 19 against 19.59)
     - -0.89
     - -0.59
   * - The tables' crossing against the transistors' (21.89 against 21.37, 19.59 against 20.24)
     - +0.52
     - -0.65
   * - Sum, model_offset_steps
     - -0.37
     - -1.24

The first part is how the settling run reads its lock point: the median F over its last 300 ns, a whole code, which
lies 0.6 to 0.9 steps below where its own tables reach T/2. The second is the tables' error at the reference codes:
the three-point fit (fine 0, fine 15 and coarse 3 at fine 0) puts A + B 5.3 ps above the transistors at coarse 0
and F 16 at ss and 3.5 ps below them at coarse 1 and F 18 at tt. The replay shows the same kind of error from code
to code at tt, from -2.0 to +4.7 ps over F 23 to 27 (states 0 to 4), so the fine law is not a straight line at this
scale. A table with more fine points, or a lock read as the mean of the dither, might remove most of the offset at
ss. Neither was tried.

Attempt 5: frequency step at tt
-------------------------------

The bench's ``run_step`` of commit 9fe052b (the frequency step of the replay above, the model sampling at the
main SAFF's aperture offset of +9.30 ps from the replay's own aperture run) ran under ``make loop-step
CORNER=tt`` in ``build/loop_step/tt`` (schematic), on that run's own tables. The loop bench's own figures in
the same run agree with those of the CI run of commit 3c1b4d0 (``slave_error_ps`` 3.00, ``model_offset_steps``
-0.37, ``power_mw`` 7.86). From the preset at coarse 1 and F 21 the model locked
dithering between F 22 and 23, took the step at 901.58 ns, and climbed through a carry at F 27 to coarse 2 and
F 5, with a slave load in between and the slave's fine code following the master's. It reversed after 14
updates, from F 9 (A + B of 997.1 ps in its tables, against the new T/2 of 978.1 ps) back to F 8.

.. list-table::
   :header-rows: 1

   * - State
     - Codes after the update (coarse, A, B; slave coarse, fine)
     - Hold, ns
     - A + B, model / transistors, ps
     - Slave, model / transistors, ps
     - SAFFs (main, guard, fall), model / transistors
     - Repeat, ps
   * - 0
     - 1, 12, 11; 1, 11
     - 5.87
     - 945.78 / 949.18
     - 470.33 / 471.85
     - 111 / 111
     - 0.63
   * - 1
     - 1, 12, 12; 1, 11
     - 5.87
     - 949.15 / 950.65
     - 470.33 / 471.62
     - 111 / 111
     - 0.81
   * - 2
     - 1, 12, 12; 1, 12
     - 5.87
     - 951.19 / 952.48
     - 473.82 / 473.53
     - 111 / 111
     - 0.66
   * - 3
     - 1, 13, 12; 1, 12
     - 5.87
     - 955.21 / 954.86
     - 476.08 / 475.53
     - 111 / 111
     - 0.80
   * - 4
     - 1, 13, 13; 1, 12
     - 5.87
     - 961.21 / 958.65
     - 476.86 / 476.98
     - 111 / 111
     - 0.88
   * - 5
     - 1, 13, 13; 1, 13
     - 5.87
     - 964.17 / 962.84
     - 480.63 / 479.36
     - 111 / 111
     - 0.72
   * - 6
     - 1, 14, 13; 1, 13
     - 5.87
     - 968.50 / 966.87
     - 482.98 / 481.68
     - 111 / 111
     - 1.00
   * - 7
     - 2, 3, 2; 1, 13 (carry)
     - 21.52
     - 974.56 / 977.71
     - 484.22 / 485.57
     - 111 / 010 and 110
     - 1.91
   * - 8
     - 2, 3, 3; 1, 13
     - 5.87
     - 975.04 / 973.68
     - 484.23 / 485.65
     - 111 / 111
     - 0.76
   * - 9
     - 2, 3, 3; 2, 3 (slave load)
     - 17.61
     - 976.55 / 977.44
     - 491.70 / 495.66
     - 111 / 111
     - 3.30
   * - 10
     - 2, 4, 3; 2, 3
     - 11.74
     - 982.29 / 982.31
     - 487.97 / 487.56
     - x1x / 111
     - 0.31
   * - 11
     - 2, 4, 4; 2, 3
     - 13.69
     - 989.21 / 990.03
     - 487.50 / 487.69
     - x1x / 010 and 111
     - 0.61
   * - 12
     - 2, 4, 4; 2, 4
     - 5.87
     - 989.78 / 990.94
     - 490.96 / 490.90
     - x1x / 010
     - 0.70
   * - 13
     - 2, 5, 4; 2, 4
     - 7.82
     - 994.40 / 993.80
     - 493.56 / 493.33
     - 010 / 010
     - 0.80
   * - 14
     - 2, 4, 4; 2, 4 (reversal)
     - 13.69
     - 990.77 / 993.10
     - 494.34 / 494.83
     - 
     - 0.56

The model's figures are on the replay schedule. In the SAFF column, x marks a level that changed within the
model's votes, and two transistor readings are the levels seen on different judged cycles. The hold of state 0
is counted from the step's edge at 8.50 ns, after 8.5 ns at 533 MHz from the operating point.

The run gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - ``step_updates``
     - 14
   * - ``step_decisions_differ``
     - 8
   * - ``step_repeat_ps``
     - 3.30 (at the slave's load, state 9)
   * - ``step_error_master_pct``
     - 14.9
   * - ``step_error_slave_pct``
     - 12.2
   * - ``step_error_pct``
     - not given
   * - ``step_cpu_s``
     - 1,632 (aperture run 25 s, model's step run 30 s, replay 1,577 s)
   * - ``loop_total_cpu_s``
     - 2,405

Both forms lie within the specification's 20%, but neither stands, for three reasons.

- From state 10 to 12 (A + B of 982 to 990 ps on the model's schedule) the model's main and fall levels change
  within the 50 ns of votes before the update, so each counts as a differing decision (6 of the 8). The
  transistors read short at 982.3 ps, read short and long on different cycles at 990.0 ps and long at
  990.9 ps, so the core's flip point lies near 990 ps, 12 ps past T/2, and the model's near it as well.
- After the carry (state 7) the transistors read long on one judged cycle of two, main and fall together, at
  A + B of 977.7 ps, where the model read short on every vote (2 of the 8). The repeat in that state was
  1.91 ps, so the core had not settled after the carry within the state's 21.5 ns.
- The transistors' delay less the model's repeated within 0.5 ps in state 10 alone. Outside the carry and the
  slave's load it spread by 0.56 to 1.00 ps, and by 3.30 ps at the load (state 9), where the slave on
  transistors stood 4.0 ps above the model.

Up to the carry every decision agrees, and A + B on transistors follows the model within 3.4 ps over the climb.
ss and ff were not run with the frequency step, because one run at tt took 2,405 s of CPU.
