Model agreement on a phase step
===============================

The row holds the loop model against the transistors on the loop's response to a 40 ps step of CK#'s phase.
step_error_pct is the largest difference between the model's and the transistors' slave delay, sampled at each
update over the response, as a share of the step, and must stay within 20%. No attempt at the row has been run.
The model deck already takes the step (``phase_step`` in ``loop_model_deck``), and what follows is the method
proposed for the transistor side and its cost.

Why the closed loop on transistors does not fit
-----------------------------------------------

A 40 ps step is about five master steps at tt (7.9 ps each), and Track takes one step every 8 system cycles, so
the response lasts about 400 ns after the step. The whole core runs at about 17 s of CPU a nanosecond at tt with
bypass off and T/200 steps, which puts the response alone near 6,800 s, against the loop bench's 25 min a corner.

Proposed method
---------------

1. Run the loop model from its lock point with the step, and record every update of the master's and the
   slave's codes with its time. The model's slave delay at each update is read from its control voltage.
2. Replay the recorded codes on transistors, one update every 25 ns instead of every 80 ns. This keeps more than
   four of vctrl's lag constants (5.6 ns at tt, 4.0 ns at ff) between updates, so every reading is settled, and
   the coarse codes go through the segments' own load paths.
3. Run segment S alone with the core's loads for the slave's delays, and A and B with their loads for the
   master's, in one deck, as the model's table runs do. Read each delay over the last three cycles before the
   next update, where it must repeat within 0.5 ps.
4. Check that each of the model's decisions matches the sign of A + B - T/2 on transistors at the same codes,
   and take step_error_pct from the slave's delays at each update.

The replay compares the delays on transistors at each code the loop visits, and the decisions taken from them,
but the timing of the decisions is the model's. Any decision that differs fails the comparison outright.

Cost
----

At about 3 s of CPU per segment-nanosecond at 533 MHz (the model bench's table run of three segments over 14 ns
took 135 s at tt), six updates of 25 ns on three segments cost about 1,350 s, and the model's step run about
40 s. That is about 23 min at tt, so the replay would run as its own bench rather than inside the loop bench's
25 min. On S alone it costs about 450 s. CPU times on a loaded machine run up to twice these figures.
