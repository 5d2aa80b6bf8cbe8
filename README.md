# goddrstrobe

goddrstrobe is a delay-locked loop for the DQS read-strobe path of a DDR3 controller PHY on SKY130. It delays
the read strobe by a quarter of the CK period, for CK from 333 to 533 MHz, at 1.71 to 1.89 V and -40 to 105 C.
A master line of two equal segments is locked to half a period by a sense-amplifier flip-flop (SAFF) that
samples the delayed CK on the rising edge of CK#. A third, identical segment copies the master's code and delays
DQS by T/4. Each segment has two matched NAND entry-point chains with a 4-bit code, two replica-biased
symmetric-load fine cells set by a 4-bit current-steering DAC, two differential-to-CMOS converters and a
glitch-free strobe gate. A SystemVerilog controller on a 100 MHz clock searches, tracks and carries.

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

Every figure is from the schematic (SPICE netlists with junction areas and estimated wire loads); nothing is
drawn or extracted yet. The run is `signoff sim signoff/goddrstrobe.toml BENCH --corner CORNER` unless named
otherwise. The full table, with every corner and the runs, is in [doc/datasheet.rst](doc/datasheet.rst), and
every unmet row is listed in [signoff/pending](signoff/pending).

| Row (specification) | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Closed loop reaches and holds lock (lock_tt, lock_corners) | 1 | 1 | 0 (open) | 1 | loop bench, two-run form: tables and reference cycles on the transistor core, behavioural settling run with the controller; tt rerun with the fall SAFF and the full controller |
| Slave delay error from T/4 at 533 MHz, ps (slave_t4) | 20 | 5.2 | not locked | 9.8 | loop bench, transistor reference cycles, CI run of 3b3cd75 |
| Narrowest strobe pulse, % of T (runt_loop) | 40 | 50.0 | not run | 50.0 | loop bench, transistor reference cycles, CI run of 3b3cd75 |
| Power at 533 MHz, mW (power) | 8 | 6.93 | | | loop bench, transistor reference cycles, with the fall SAFF |
| Cycles three half steps short judged short by main, guard and fall SAFFs | 9 of 9 | 9 | | | loop bench at tt, transistor reference cycles |
| Model's lock point against the transistors', master steps | | 0.22 | 0.75 | 0.29 | loop bench |
| Fine range, coarse steps (fine_range) | 1.3 | 1.38 | 1.09 | 1.48 | segment bench, CI run of 3b3cd75 |
| Steps the wrong way, carries included (monotonic) | 0 | 0 | 0 | 0 | segment bench, CI run of 3b3cd75 |
| Fine-stage shift for a 50 mV step, ps (psr_shift) | 3 | 2.71 | 3.14 | 2.66 | psr bench (cells unchanged since the earlier CI run) |
| SAFF offset in place, 50 and 150 ps pin edges, ps (plan: 6) | | 7.69 | 7.86 | 4.38 | saff bench |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic bench (Icarus), 25 cases: 22 pass, 3 listed misses (lock off 50% duty) |
| Flow violations, setup and hold slack (ns) | 0, 0, 0 | 0, 0.035, 0.147 | | | flow bench (stock OpenROAD flow, slow and fast corners, 5% derate) |
| Lock from reset, CK cycles at 533 and 333 MHz (lock_533, lock_333) | 1024 | 616, 411 | | | model bench at tt (make model, outside CI), model with transistor tables, the controller before its repairs; the bench fails as a whole on its gap run |
| Narrowest strobe pulse through the gate's cases, % of T | | 49.1 | 49.8 | 49.1 | gate bench (make gate, outside CI) |
| Bias start-up after a 100 us and a 100 ns supply ramp, ns | | 5847, 923 | 7084, 1257 | 5655, 1053 | bias bench |
| Shortest segment, ps (plan's budget) | 240 tt, 395 ss | 338.5 | 401.6 | 291.2 | segment bench, CI run of 3b3cd75 |

The loop figures come from `signoff sim` runs of the loop bench at each corner outside CI, the segment and saff
figures from `signoff sim` at the corners shown; the datasheet says how each differs from the committed bench.

Not yet met or built, and listed in `signoff/pending`: the mismatch bench, the jitter estimate, the loop model's
rows in CI (the model bench runs by `make model`, but not yet whole), the model's agreement with the transistors
on a phase step, a burst figure at T/200 (the burst bench runs by `make burst`), the drawn fine stage, the fine
range, and lock at ss.

## Quick start

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Verilator,
Icarus Verilog, Yosys, the OpenROAD flow scripts and `signoff`. From the repository root:

```
bash .ci/setup && make loop     # the closed loop on transistors at the typical corner
bash .ci/run                    # every test and check, as CI runs them
```

`make loop` builds the controller for ngspice's d_cosim and runs the loop bench at tt. `bash .ci/run` installs
what the project uses, runs the measurement code's tests, then `signoff run signoff/goddrstrobe.toml` at every
corner, and prints the pending list. Other targets: `make segment CORNER=ss`, `make psr`, `make saff`, `make bias`,
`make logic`, `make test`, and outside CI `make model`, `make gate`, `make burst` and `make loop-full`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (read `signoff help`). It runs the benches at the
typical, slow and fast corners, holds each figure to the specification's limits (a locked copy is
`signoff/goddrstrobe.limits.toml`), and ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE. The leaf blocks are listed in `signoff/goddrstrobe.toml`; `segment.sp` and `dll_core.sp` are the levels above. |
| `bench/` | ngspice decks (`segment.sp`, `psr.sp`, `saff.sp`, `gate.sp`, `bias.sp`, `burst.sp`), `dll_bench.py` (the loop, the loop model and the decks' post-processing) and `measure.py` (edge and delay measurement). |
| `rtl/` | The controller, `dll_ctrl.sv`. |
| `tb/` | The controller's self-checking bench, its reset test and `run_logic.py`. |
| `model/` | The behavioural settling loop, the controller's d_cosim wrapper and build script. |
| `flow/` | The stock OpenROAD flow's configuration and `run_flow.sh`. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `tests/` | pytest for `bench/measure.py`, and the planted faults under `tests/faults/`. |
| `doc/` | Datasheet, register map, design review, design failures. |
