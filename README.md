# goddrstrobe

goddrstrobe is a delay-locked loop for the DQS read-strobe path of a DDR3 controller PHY on SKY130. It delays
the read strobe by a quarter of the CK period, for CK from 333 to 533 MHz, at 1.71 to 1.89 V and -40 to 105 C.
A master line of two equal segments is locked to half a period by a sense-amplifier flip-flop (SAFF) that
samples the delayed CK on the rising edge of CK#. A third, identical segment copies the master's code and delays
DQS by T/4. Each segment has two matched NAND entry-point chains with a 4-bit code, two replica-biased
symmetric-load fine cells set by a 4-bit current-steering DAC, two differential-to-CMOS converters and a
strobe gate that is glitch-free when its enable changes while DQS is parked. A SystemVerilog controller on a 100 MHz clock searches, tracks and carries.

```
 ck, ckb      --> segment A --mid_p/n--> segment B --end_p/n--> tap --> SAFF main   lock: A + B = T/2
                                  +--> tap --> SAFF guard                            harmonic guard
 ckb, ck      --> tap --> clock of the SAFFs   SAFF fall: delayed CK# at CK's rising edge (CK duty)
 dqs, dqs_n   --> segment S (slave) --> strobe, strobe_n                             S = T/4

 segment:
   in_p --> coarse chain (true)  --+                     +--> d2c_p --> gate/driver --> out_p
                                   +--> fine_stage (diff)+
   in_n --> coarse chain (compl) --+      ^ vctrl        +--> d2c_n --> gate/driver --> out_n
            ^ code register, falling edge of its own input    fine_dac <-- fine code, ibias

 controller (rtl/dll_ctrl.sv, 100 MHz, APB3): pd_main, pd_guard, pd_fall, ck, gate_state --> codes, loads,
                                               gate_en, locked, flags
```

Clock and data reach each SAFF through equal tap stages, so the detector samples at the CK/CK# crossing. Every
pin and segment output carries the same load: the entry net of the next chain and one tap input (on the strobe
pins, the PHY's clkbuf_4).

## Results

Every figure is from the schematic (SPICE netlists with junction areas and estimated wire loads) or from the
loop model, as the table says; nothing is drawn or extracted yet. The full table, with every corner and the runs, is in [doc/datasheet.rst](doc/datasheet.rst), and
every unmet row is listed in [signoff/pending](signoff/pending).

| Row (specification) | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Closed loop reaches and holds lock (lock_tt, lock_corners) | 1 | 1 | 1 | 1 | loop bench, two-run form: tables and reference cycles on the transistor core, behavioural settling run with the controller |
| Slave delay error from T/4 at 533 MHz, ps (slave_t4) | 20 | 3.05 | 6.93 | 1.83 | loop bench, transistor reference cycles |
| Slave delay error at 47% and 53% CK duty, ps (slave_t4_duty) | 20 | 4.35 | | | loop bench, transistor reference cycles at the model's lock codes |
| Narrowest strobe pulse, % of T (runt_loop) | 40 | 50.0 | 50.0 | 50.0 | loop bench, transistor reference cycles |
| Power at 533 MHz, mW (power) | 8 | 7.27 | | | loop bench, transistor reference cycles |
| Model's lock point against the transistors', master steps | 2 | 1.01 | -0.39 | 0.72 | loop bench |
| Fine range, coarse steps (fine_range) | 1.3 | 1.441 | 1.365 | 1.549 | segment bench at 533 MHz |
| Fine range at ss, 1.71 V and -40 C, coarse steps (fine_range_cold) | 1.3 | | 1.302 | | segment bench |
| Steps the wrong way at ss and -40 C (monotonic_cold) | 0 | | 0 | | segment bench |
| Steps the wrong way, carries included (monotonic) | 0 | 0 | 0 | 0 | segment bench at 533 MHz |
| Fine-stage shift for a 50 mV step, ps (psr_shift) | 3 | 1.97 | 2.10 | 2.11 | psr bench, 1 ns step edges, judged within 50 ns of the step |
| Fine-stage shift for a 50 mV step on its own coarse chains, ps (psr_shift_chains) | 3 | 2.37 | 2.73 | 2.57 | psr_chain bench, 1 ns step edge, pins driven by clkbuf_8 from a quiet supply |
| Fine-stage shift once settled, ps (psr_settled) | 3 | 1.51 | 2.25 | 1.15 | psr bench, settled operating points at every code |
| Fine-stage shift at ss, 1.71 V and -40 C, ps (psr_shift_cold, psr_settled_cold) | 3, 3 | | 4.88, 4.78 | | psr bench; both miss (pending) |
| Lock from reset, CK cycles at 533 MHz (lock_533) | 1024 | 659 | 685 | 808 | model bench (model, tables and SAFF offset from transistor runs) |
| Lock from reset, CK cycles at 333 MHz (lock_333) | 1024 | 408 | 445 | 448 | model bench |
| Narrowest strobe pulse over every code transition, % of T (runt_model) | 40 | 46.1 | 44.8 | 46.9 | model bench, edges from the slave's delay control |
| Runts around a 1 us CK gap (gap_runts) | 0 | 0 | 0 | 0 | model bench |
| CK cycles to meet T/4 again after the gap (gap_relock) | 200 | 166 | 166 | 166 | model bench |
| Lock from reset at 47% and 53% duty, CK cycles (lock_duty) | 1024 | 882 | 882 | 882 | model bench, worst of both duties and frequencies |
| Relock after the gap at 47% and 53% duty, CK cycles (gap_relock_duty) | 200 | 166 | 166 | 166 | model bench |
| Narrowest strobe pulse at 47% and 53% duty, % of T (runt_duty) | 40 | 43.1 | 41.8 | 43.9 | model bench |
| Slave error while the delays drift 4% over 10 us, 47%, 50% and 53% duty, ps (drift_duty) | 20 | 9.12 | 7.58 | 8.52 | model bench, from the slave's delay control |
| Ordinary model runs ending with cal_failed high | 0 (plan) | 0 | 2 | 0 | model bench (pending cal-failed) |
| Model against transistors on a step, % (model_agreement) | 20 | no figure | no figure | no figure | pending: the replay (make loop-step) costs 12 to 27 CPU minutes a corner, and the core's SAFFs still decide differently from the model's (8 decisions on a frequency step at tt) |
| Controller power at the tracking activity, mW (power_controller) | 8 (plan 1.5) | 2.052 | | | flow bench, routed, gate-level tracking activity |
| Slave offset from T/4 by mismatch, mean plus 3 sigma, ps (slave_mismatch) | 20 | 37.6 | | | mismatch bench, 12 samples; misses (pending) |
| Sigma by source at tt, ps: bias chain, fine cells, converters, gate, coarse chains, SAFF | | 7.99, 0.94, 3.44, 1.54, 0.93, 2.16 | | | make mismatch on commit 9259491, 12 samples |
| Converter current at fine 0, 11 and 15, uA a converter (plan: 30 at rest) | | 141, 218, 238 | | | make power on commit 81cad17, running at 533 MHz (pending converter-static) |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic bench (Icarus), 48 cases: 47 pass, 1 listed miss (lock_533_cold, cal-failed) |
| Flow violations, setup and hold slack (ns) | 0, 0, 0 | 0, 0.327, 0.113 | | | flow bench (stock OpenROAD flow, slow and fast corners, 5% derate, ck timed at 533 MHz) |
| Shortest segment, ps (plan's budget) | 240 tt, 395 ss | 320.6 | 386.9 | 273.8 | segment bench at 533 MHz; 423.4 at ss -40 C misses (pending short-path) |
| SAFF offset in place with the core's pin drivers, ps (plan: 6) | | +3.46 | +3.61 | +1.84 | SAFF aperture search (make saff-offset, commit 5814b92); the saff bench's 50 and 150 ps pin edges give 13.66, 28.02 and 19.40 ps (pending saff-offset) |
| First strobe edge after 200 ns idle against continuous, ps (plan: 2) | | 1.58 | 2.63 | 0.99 | burst bench (make burst) |
| Whole closed loop on transistors at tt: locked, slave error (ps), CPU (s) | 1, 20 | 1, 10.1, 5,815 | | | make loop-full on commit 35ee54b, before the taps, SAFF and DAC changed; not run since |

Every figure in the table comes from the CI run on a clean clone of commit 54de846 (SIGNOFF OPEN, faults 2 of
2, 61.7 min wall and 300.2 min user CPU on 8 cores, over the project's 160-minute budget: see `ci-cpu` in
`signoff/pending`), except the SAFF offset, burst, mismatch by source, converter current and whole-loop rows,
which come from `signoff sim` and make runs outside CI that the datasheet names, on earlier cells where it says so.
Every figure is from the schematic or the model, as the last column says.

Not yet met or built, and listed in `signoff/pending`: the slave's offset by mismatch (37.6 ps, mean plus 3 sigma), the
power of the core with the controller (9.32 mW), the converters' standing current, the jitter estimate, the
model's agreement with the transistors on a step, the drawn fine stage, a second circuit fault and the layout
fault, the crossings, the edges that pass before the gate closes on a frequency step, the calibration flag at 50%
duty where no calibration move fits (ss at 333 MHz and the slow line at -40 C), the lock cycles' dependence on
the model's time step, the short path and supply rejection at ss cold, the SAFF offset's dependence on the pin
edges, the plan's burst budget at ss, the plan's CPU budgets of the segment, psr, mismatch and model benches, and CI's own CPU budget.

## Quick start

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Verilator,
Icarus Verilog, Yosys, the OpenROAD flow scripts and `signoff`. From the repository root:

```
bash .ci/setup && make loop     # the closed loop on transistors at the typical corner
bash .ci/run                    # every test and check, as CI runs them
```

`make loop` builds the controller for ngspice's d_cosim and runs the loop bench at tt. It prints the rows it
meets, lists each missed row that stands on `signoff/pending` with its reason, and exits non-zero only for a run
that failed or a missed row that is not on the list. `bash .ci/run` installs what the project uses, runs the
measurement code's tests, then `signoff run signoff/goddrstrobe.toml` at every corner, and prints the pending list.
Other targets: `make segment CORNER=ss`, `make model`, `make psr`, `make psr_chain`, `make saff`, `make bias`, `make logic`,
`make mismatch` (the 12 samples and each stage's sigma) and `make test`, and outside CI `make gate`, `make burst`,
`make power` (no row reads their figures), `make model-frequency-step` (the model through a CK step from 533 to
333 MHz and back), `make model-halved-step` (the model at tt at its time step and at half of it), `make
loop-step` (the model's step replayed on transistors) and `make loop-full` (the whole loop, about 100 CPU minutes
at tt).

## Sign-off

The project needs `signoff`, the machine's sign-off command (read `signoff help`). It runs the benches at the
typical, slow and fast corners, holds each figure to the specification's limits (a locked copy is
`signoff/goddrstrobe.limits.toml`), and ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE. The leaf blocks are listed in `signoff/goddrstrobe.toml`; `segment.sp` and `dll_core.sp` are the levels above. |
| `bench/` | ngspice decks (`segment.sp`, `psr.sp`, `psr_chain.sp`, `saff.sp`, `gate.sp`, `bias.sp`, `burst.sp`), `dll_bench.py` (the loop, the loop model, the mismatch samples and the decks' post-processing) and `measure.py` (edge and delay measurement). |
| `rtl/` | The controller, `dll_ctrl.sv`. |
| `tb/` | The controller's self-checking bench, its reset test and `run_logic.py`. |
| `model/` | The behavioural settling loop, the controller's d_cosim wrapper and build script. |
| `flow/` | The stock OpenROAD flow's configuration, its clock-gating step, `run_flow.sh` and the power report with the tracking activity. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `tests/` | pytest for `bench/measure.py`, and the planted faults under `tests/faults/`. |
| `doc/` | Datasheet, register map, design review, design failures. |
