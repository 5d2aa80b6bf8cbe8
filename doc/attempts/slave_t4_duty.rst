Slave delay at 47% and 53% CK duty
==================================

The row is met at tt: ``slave_error_duty_ps`` 9.93 against 20 ps in the loop bench run ``build/agree_tt`` (commit
a767531, schematic), and the same in ``build/agree_tt_f9e09ea`` (commit f9e09ea). The row is set at tt alone,
and the bench prints no figure under that name at ss or ff.

The loop model runs from reset at each duty with the loop bench's own tables of A, B and S and its own fine
lag, for as many CK cycles as the model bench gives a lock off 50% duty (1,800), and must lock and hold over
its last 200 ns. A preset start is not used, because Track takes a preset inside the tie band as the band's
edge and centres too high. The transistor core then runs at that duty with every code the model ended at, DQS
at the same duty as CK, and the slave's delay on both strobe edges is judged over three cycles after 8 ns,
where each edge sense must repeat within 0.5 ps.

.. list-table::
   :header-rows: 1

   * - CK duty
     - Model's lock (coarse, A, B; slave coarse, fine)
     - Slave rising, falling, ps
     - Spread, ps
     - Figure, ps
   * - 47%
     - 1, 12, 11; 1, 12
     - 478.78, 478.95
     - 0.04
     - ``slave_error_d47_ps`` 9.92
   * - 53%
     - 1, 12, 11; 1, 12
     - 478.75, 478.96
     - 0.04
     - ``slave_error_d53_ps`` 9.93

The duty runs took 240 s of CPU (``duty_cpu_s``) against the 7 minutes they may add, and the whole bench 693 s
at tt (``loop_total_cpu_s``), on a machine shared with other benches.

At both duties the model locks at F 23, two codes above the settling run's F 21 at 50%, and gives the slave fine
code 12 against 11. The slave's transistor delay at its code hardly depends on the duty: at 50% the reference
cycles read 471.9 ps at fine 11, and one fine step is about 7 ps. Most of the 9.9 ps is that higher lock point.

An earlier attempt started the model from the settling run's preset (coarse 1, F 21) at 47%. Track took F 21
as the band's low edge and centred about 25 ps above T/2 in its tables, at coarse 2 and F 4. Its transistor run
was made without signoff's ngspice start-up file, so its slave figure is not given.
