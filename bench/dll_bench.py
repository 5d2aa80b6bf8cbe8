#!/usr/bin/env python3
"""goddrstrobe benches"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CK_MHZ = 533.0
SYS_MHZ = 100.0

def say(text):
    print(f"dll_bench: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    """The corner's settings that signoff passes to a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dll_bench: not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in needed}




def post_volts():
    """The corner's supply for a deck's post step, which fails when signoff did not set it."""
    if not os.environ.get("SIGNOFF_VDD"):
        raise SystemExit("dll_bench: not run by signoff, SIGNOFF_VDD unset")
    return float(os.environ["SIGNOFF_VDD"])

def transient(command, output, nodes):
    """The control block of a deck: one thread, one transient, the saved nodes written to output."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", command,
            f"wrdata {output} " + " ".join(nodes), ".endc", ".end", ""]

def inline(path, seen=()):
    """A project deck or subcircuit file with its own .include lines read in, title line dropped."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            other = (path.parent / match[1]).resolve()
            if other in seen:
                raise SystemExit(f"dll_bench: {path} includes {other} twice")
            lines += inline(other, (*seen, other))
        elif not re.match(r"\s*\.end\s*$", line, re.I):
            lines.append(line)
    return lines


def ngspice(deck, folder, name, deck_path=None):
    """Run one deck in batch mode and return its log, failing on any error. A deck given by deck_path runs as it
    is, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = deck_path
    if path is None:
        path = folder / f"{name}.sp"
        path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", str(path) if deck_path else path.name], cwd=folder, capture_output=True,
                          text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    say(f"{name}: ngspice took {cpu:.0f} s of CPU ({time.time() - started:.0f} s)")
    fatal = re.search(r"(?im)^(error|.*\bfatal\b|.*simulation\(s\) aborted|.*timestep too small).*$", log)
    if done.returncode != 0 or fatal:
        raise SystemExit(f"dll_bench: {name} failed ({fatal[0] if fatal else f'exit {done.returncode}'}); see {folder / (name + '.log')}")
    return log, cpu


# Segment tables

PATH_NODES = ["v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]
SELECTS = [f"v(xdut.xcoarse.s{chain}{code})" for chain in "pn" for code in range(16)]
SEGMENT_PERIOD = 1.876e-9
SEGMENT_START = 0.2e-9
SEGMENT_SETTLE = 1
SEGMENT_JUDGED = 3
SWEEP_CODE_CYCLES = 3
SWEEP_CODE_SET = 0.45e-9


def cycle_window(first, last, first_half=0.0, last_half=0.5):
    """A window holding the segment bench's input edges from cycle first + first_half to cycle last + last_half."""
    return (SEGMENT_START + (first + first_half - 0.25) * SEGMENT_PERIOD,
            SEGMENT_START + (last + last_half + 0.25) * SEGMENT_PERIOD)


def code_cycle(code):
    """The cycle in whose high phase the coarse sweep sets a code from 1 on."""
    return SEGMENT_SETTLE + SEGMENT_JUDGED + SWEEP_CODE_CYCLES * (code - 1)


def path_edges(path):
    """Input and output edges of one run, which fails where a time step exceeds T/200."""
    time_, (in_p, in_n, out_p, out_n) = measure.read_columns(path, PATH_NODES)
    largest = float(numpy.max(numpy.diff(time_)))
    if largest > SEGMENT_PERIOD / 200 * 1.001:
        raise measure.MeasureError(f"{path}: a time step of {largest * 1e12:.2f} ps, over T/200")
    return measure.crossings(time_, in_p - in_n), measure.crossings(time_, out_p - out_n)


def judged_points(path, windows, counts, reference=None):
    """Delay, rise minus fall and repeat spread of each window of one run, with counts judged edges of each sense."""
    try:
        found = measure.tracked_delays(*path_edges(path), windows, SEGMENT_PERIOD, reference)
        return [measure.table_point(picked, count) for picked, count in zip(found, counts)]
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def segment_tables(folder, fine_codes=range(1, 16)):
    """Delay tables (seconds), the longest delay, the end codes' rise-to-fall differences, the top code at fine 0
    and the worst repeat spread with the table point that showed it."""
    # Read code 0 on the fine table's cycles, then each code from the falling edge after its complement chain
    # took it to the rising edge that closes its third cycle, two edges of each sense.
    settled = cycle_window(SEGMENT_SETTLE, SEGMENT_SETTLE + SEGMENT_JUDGED - 1)
    windows = [settled] + [cycle_window(code_cycle(code) + 1, code_cycle(code) + SWEEP_CODE_CYCLES, 0.5, 0.0)
                           for code in range(1, 16)]
    coarse = judged_points(folder / "segment_sweep.txt", windows, [SEGMENT_JUDGED] + [SWEEP_CODE_CYCLES - 1] * 15)
    fine = [coarse[0]] + [judged_points(folder / f"segment_fine{code}.txt", [settled], [SEGMENT_JUDGED])[0]
                          for code in fine_codes]

    # Pair the top code's edges around the sweep's delay there, which may be longer than a period
    reference = {"rise": coarse[-1][0] + coarse[-1][1] / 2, "fall": coarse[-1][0] - coarse[-1][1] / 2}
    longest = judged_points(folder / "segment_longest.txt", [settled], [SEGMENT_JUDGED], reference)[0]
    top = judged_points(folder / "segment_top.txt", [settled], [SEGMENT_JUDGED], reference)[0]

    names = ["coarse 0 and fine 0", *(f"coarse {code}" for code in range(1, 16)),
             *(f"fine {code}" for code in fine_codes), "the longest code", "the top code at fine 0"]
    spreads = [point[2] for point in coarse + fine[1:] + [longest, top]]
    worst = max(range(len(spreads)), key=lambda index: spreads[index])
    return ([value for value, _, _ in coarse], [value for value, _, _ in fine], longest[0],
            [fine[0][1], longest[1]], top[0], (spreads[worst], names[worst]))


def select_settle(folder, volts):
    """Worst time from a chain input's falling edge to its last select line crossing half the supply."""
    time_, values = measure.read_columns(folder / "segment_select.txt", ["v(in_p)", "v(in_n)", *SELECTS])
    worst = 0.0
    for chain, clock in (("p", values[0]), ("n", values[1])):
        lines = [wave for name, wave in zip(SELECTS, values[2:]) if f".s{chain}" in name]
        # The true chain's register takes each code at the falling edge after it is set, the complement's half
        # a cycle later.
        starts = [SEGMENT_START + code_cycle(code) * SEGMENT_PERIOD + SWEEP_CODE_SET
                  + (0 if chain == "p" else SEGMENT_PERIOD / 2) for code in range(1, 16)]
        worst = max(worst, max(measure.settle_times(time_, clock, lines, volts / 2, starts, 2e-9)))
    return worst


def segment_post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = post_volts()
    say(f"reading the segment runs in {folder}")
    coarse, fine, longest, rise_fall, top, (spread, where) = segment_tables(folder)
    # The top code's fine range compares two runs started alike, as the range at code 0 does, because at ss a run
    # read soon after its operating point is not settled.
    for name, value in measure.segment_figures(coarse, fine, longest, rise_fall, top).items():
        figure(name, value)
    figure("select_settle_ps", select_settle(folder, volts) * 1e12)
    say(f"largest repeat spread of a table point: {spread * 1e12:.2f} ps, at {where}")
    figure("table_spread_ps", spread * 1e12)


# Strobe gate cases

GATE_NODES = ["v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "v(en)", "v(state)", "v(xdut.d2c_p)", "v(xdut.d2c_n)"]
GATE_START = 16e-9
RUNT_SHARE = 0.4
# BL8 bursts before and after the direct load, as the deck places them
BURST_BEFORE = (24e-9, 36e-9)
BURST_AFTER = (134e-9, 146e-9)


def gate_figures(path, volts):
    """Narrowest strobe pulse, runts, gate changes outside a low phase, edges through a closed gate, and the delay
    before and after the direct load."""
    period = 1e-6 / CK_MHZ
    time_, values = measure.read_columns(path, GATE_NODES)
    wave = dict(zip(GATE_NODES, values))
    strobe = measure.crossings(time_, wave["v(out_p)"] - wave["v(out_n)"])
    figures = {"min_pulse_pct": measure.narrowest_pulse(strobe, period, GATE_START),
               "runts": measure.short_pulses(strobe, period, RUNT_SHARE, GATE_START)}

    # every enable change must reach the state exactly once
    enable = measure.crossings(time_, wave["v(en)"], volts / 2)
    state = measure.crossings(time_, wave["v(state)"], volts / 2)
    asked = sum(1 for when in enable[0] if when >= GATE_START)
    wrong, changes = measure.wrong_phase_changes(state, time_, wave["v(xdut.d2c_p)"] - wave["v(xdut.d2c_n)"],
                                                 GATE_START)
    if changes != asked:
        raise measure.MeasureError(f"the enable changed {asked} times and the gate state {changes} times")
    figures["gate_changes"] = changes
    figures["wrong_openings"] = wrong
    # The edge that the gate passes as it closes lands just after the state falls, so every edge is judged by
    # the state a quarter period before it.
    later = strobe[0] >= GATE_START
    figures["closed_edges"] = measure.edges_while_low((strobe[0][later], strobe[1][later]), time_,
                                                      wave["v(state)"], volts / 2, period / 4)

    # slave delay in the bursts on either side of the load
    dqs = measure.crossings(time_, wave["v(in_p)"] - wave["v(in_n)"])
    for name, (start, stop) in (("delay_before_ps", BURST_BEFORE), ("delay_after_ps", BURST_AFTER)):
        picked = measure.window_delays(dqs, strobe, start, stop)
        figures[name] = float(numpy.mean(picked["rise"] + picked["fall"])) * 1e12
    return figures


def gate_post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = post_volts()
    say(f"reading the gate run in {folder}")
    for name, value in gate_figures(folder / "gate.txt", volts).items():
        figure(name, value)


# Bias reference start-up

RAMP_NODES = ["v(vdd)", "i(vsense0)", "i(vsense1)", "i(vsense2)"]
SETTLE_SHARE = 0.01
TAIL_S = 5e-6
# Half the 20 uA design current. A reference that has not started carries leakage only.
IBIAS_FLOOR = 10e-6


def bias_start(path, volts):
    """Start-up time from the supply crossing 90% of its final value, and the three outputs' final currents."""
    time_, values = measure.read_columns(path, RAMP_NODES)
    supply, outputs = values[0], [numpy.abs(wave) for wave in values[1:]]
    finals = [measure.tail_mean(time_, wave, TAIL_S) for wave in outputs]
    if min(finals) < IBIAS_FLOOR:
        raise measure.MeasureError(f"{path}: an output ends at {min(finals) * 1e6:.3g} uA, so the reference did not start")
    valid = [when for when, sense in zip(*measure.crossings(time_, supply, 0.9 * volts)) if sense > 0]
    if not valid:
        raise measure.MeasureError(f"{path}: the supply never reached 90% of {volts} V")
    return measure.settle_time(time_, outputs, finals, SETTLE_SHARE, valid[0]), finals


def bias_post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = post_volts()
    say(f"reading the bias runs in {folder}")
    slow, slow_finals = bias_start(folder / "bias_slow.txt", volts)
    fast, fast_finals = bias_start(folder / "bias_fast.txt", volts)
    # both ramps must end at the same currents
    for slow_final, fast_final in zip(slow_finals, fast_finals):
        if abs(fast_final / slow_final - 1) > SETTLE_SHARE:
            raise measure.MeasureError(f"the ramps end at {slow_final * 1e6:.4g} and {fast_final * 1e6:.4g} uA")
    figure("startup_slow_ns", slow * 1e9)
    figure("startup_fast_ns", fast * 1e9)
    figure("ibias_ua", float(numpy.mean(slow_finals)) * 1e6)
    # The outputs' spread is left unprinted, because without mismatch samples the three mirrors are identical.

# Read bursts

BURST_RUNS = {"533": 1e3 / 533.0, "333": 1e3 / 333.0}
BURST_LATCH = ["v(xdut.xd2cp.out_b)", "v(xdut.xd2cn.out_b)"]
# the continuous run's last cycles, which give the reference, and its first, which load the codes
BURST_REFERENCE_EDGES = 8
BURST_LOAD_CYCLES = 3
BURST_ELAPSED = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def burst_elapsed(folder):
    """ngspice's elapsed analysis time of the deck's two transients, from its log. It is wall time, so it
    reads above the CPU time on a busy machine."""
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise SystemExit(f"dll_bench: no ngspice log in {folder}: {error}") from None
    times = [float(value) for value in BURST_ELAPSED.findall(log)]
    if len(times) != len(BURST_RUNS):
        raise SystemExit(f"dll_bench: {len(times)} analysis times in {folder / 'run.log'}, expected {len(BURST_RUNS)}")
    return sum(times)


def burst_judgement(time_, dqs, strobe, period):
    """Shifts of one burst run from its DQS and strobe edges (times and senses) and its time axis.

    Returns the continuous run's reference delays by sense and their spread, every burst edge as (input time,
    sense, shift), the shift of the first edge after each pause, the worst shift with its sign, the first DQS edge
    judged, and the longest time step near a judged input or output edge with whether it exceeds T/200.
    """
    label = f"{1e-6 / period:.0f} MHz"
    dqs, strobe = (tuple(numpy.asarray(part) for part in edges) for edges in (dqs, strobe))
    for kind, (times, senses) in (("DQS", dqs), ("strobe", strobe)):
        if times.shape != senses.shape or times.ndim != 1:
            raise measure.MeasureError(f"{label}: {kind} edge times and senses differ in length")
    if dqs[0].size == 0:
        raise measure.MeasureError(f"{label}: no DQS edge")

    # Drop the first cycles, in which the code registers load and the gate's register opens, from a rising
    # DQS edge and the rising strobe edge that it makes. Half a period of margin keeps the rising edge of
    # cycle BURST_LOAD_CYCLES, whose interpolated crossing can land a little early.
    opened = dqs[0][0] + (BURST_LOAD_CYCLES - 0.5) * period
    first = [when for when, sense in zip(*dqs) if sense > 0 and when >= opened]
    made = [when for when, sense in zip(*strobe) if sense > 0 and first and when > first[0]]
    if not made:
        raise measure.MeasureError(f"{label}: no rising strobe edge after the first {BURST_LOAD_CYCLES} cycles")
    dqs = tuple(part[dqs[0] >= first[0]] for part in dqs)
    strobe = tuple(part[strobe[0] >= made[0]] for part in strobe)

    # Split the edges at pauses of ten periods, which only the parked phases reach.
    found = measure.burst_shifts(dqs, strobe, 10 * period)
    shifts = [shift for _, _, shift in found["shifts"]]

    # Check the step near every judged edge and its output edge, because the deck holds a fine step only there.
    runs = measure.edge_runs(dqs[0], 10 * period)
    judged = [float(dqs[0][index]) for run in (runs[0][-BURST_REFERENCE_EDGES:], *runs[1:]) for index in run]
    paired = measure.delays(dqs, strobe)
    outputs = [when + delay for sense in ("rise", "fall") for when, delay in paired[sense] if when in judged]
    if len(outputs) != len(judged):
        raise measure.MeasureError(f"{label}: {len(judged)} judged input edges and {len(outputs)} output edges")
    step = measure.largest_step(time_, judged + outputs, 0.1 * period)
    return {**found, "worst": measure.worst(shifts), "start": float(first[0]), "step": step,
            "coarse": step > period / 200}


def burst_post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    post_volts()
    say(f"reading the burst runs in {folder}")
    every, firsts, spread, coarse_steps = [], [], 0.0, []
    for name, period_ns in BURST_RUNS.items():
        period = period_ns * 1e-9
        time_, (in_p, in_n, out_p, out_n, *latch) = measure.read_columns(folder / f"burst_{name}.txt",
                                                                          [*PATH_NODES, *BURST_LATCH])
        found = burst_judgement(time_, measure.crossings(time_, in_p - in_n),
                                measure.crossings(time_, out_p - out_n), period)
        shifts = [shift for _, _, shift in found["shifts"]]
        say(f"{name} MHz: longest step near a judged edge {found['step'] * 1e12:.2f} ps")
        if found["coarse"]:
            coarse_steps.append(name)
        say(f"{name} MHz: reference rise {found['reference']['rise'] * 1e12:.1f} ps, fall "
            f"{found['reference']['fall'] * 1e12:.1f} ps, shifts "
            + " ".join(f"{shift * 1e12:+.1f}" for shift in shifts) + " ps")
        say(f"{name} MHz: converter latch nodes from {min(map(numpy.min, latch)):.4f} to "
            f"{max(map(numpy.max, latch)):.4f} V")
        figure(f"burst_shift_{name}_ps", abs(found["worst"]) * 1e12)
        every += shifts
        firsts += found["firsts"]
        spread = max(spread, found["spread"])
    figure("burst_shift_ps", abs(measure.worst(every)) * 1e12)
    figure("first_shift_ps", measure.worst(firsts) * 1e12)
    figure("burst_settle_spread_ps", spread * 1e12)
    figure("burst_elapsed_s", burst_elapsed(folder))
    if coarse_steps:
        raise SystemExit(f"dll_bench: a step over T/200 near a judged edge at {', '.join(coarse_steps)} MHz")


# Closed loop on transistors

LOOP_NODES = ["v(ck)", "v(ckb)", "v(dqs)", "v(dqs_n)", "v(strobe)", "v(strobe_n)", "v(mid_p)", "v(xdut.end_p)",
              "v(xdut.end_n)", "v(locked)", *(f"v({bus}{bit})" for bus in ("fa", "fb", "cm", "cb") for bit in range(4)),
              "v(gate_state)", "v(loss_of_lock)", "v(cal_failed)", "i(vsup)"]
# Controller outputs that reach no core pin, bridged only to be read
LOOP_READ = ("locked", "loss_of_lock", "cal_failed", "ck_active")


def loop_deck(env, coarse, count, k_span, stop_ns, library):
    """The whole transistor core with the controller in d_cosim, preset three half steps short of lock."""
    volts = float(env["SIGNOFF_VDD"])
    period = 1e3 / CK_MHZ
    sys_period = 1e3 / SYS_MHZ
    preset = {"preset_valid": 1, **{f"preset_coarse{bit}": coarse >> bit & 1 for bit in range(4)},
              **{f"preset_fine{bit}": count >> bit & 1 for bit in range(5)},
              **{f"preset_k{bit}": k_span >> bit & 1 for bit in range(5)}, "preset_k_valid": 1}
    sources = {"clk": "sysclk", "rstn": "rstn_src"}
    lines = [
        "* closed loop at one corner",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *inline(ROOT / "cells" / "dll_core.sp"),
        "",
        "* supply of the core, and a separate one for the pins' external load",
        f"vsup vdd 0 {volts}",
        f"vext vdd_ext 0 {volts}",
        "",
        "* CK and DQS at 533 MHz through the pins' source impedance",
        f"vck ck_src 0 pulse(0 {volts} 1n 50p 50p {period / 2 - 0.05:.4f}n {period:.4f}n)",
        f"vckb ckb_src 0 pulse({volts} 0 1n 50p 50p {period / 2 - 0.05:.4f}n {period:.4f}n)",
        f"vdqs dqs_src 0 pulse(0 {volts} 1.3n 50p 50p {period / 2 - 0.05:.4f}n {period:.4f}n)",
        f"vdqsn dqsn_src 0 pulse({volts} 0 1.3n 50p 50p {period / 2 - 0.05:.4f}n {period:.4f}n)",
        "* pin drivers equal to a segment's output stage, on the bench's own supply",
        "xdrvck ck_src ckb_src vdd_ext vdd_ext ck ckb drvck_state vdd_ext 0 strobe_gate",
        "xdrvdqs dqs_src dqsn_src vdd_ext vdd_ext dqs dqs_n drvdqs_state vdd_ext 0 strobe_gate",
        "",
        "* the strobe pins' specified load",
        "xloadp strobe 0 0 vdd_ext vdd_ext load_p sky130_fd_sc_hd__clkbuf_4",
        "xloadn strobe_n 0 0 vdd_ext vdd_ext load_n sky130_fd_sc_hd__clkbuf_4",
        "",
        "* system clock, reset, and the PHY's gate and idle window",
        f"vsys sysclk 0 pulse(0 {volts} {sys_period / 2:.3f}n 100p 100p {sys_period / 2 - 0.1:.3f}n {sys_period:.3f}n)",
        f"vrst rstn_src 0 pwl(0 0 10n 0 10.1n {volts})",
        "rrst rstn_src rstn 500",
        f"vgate gate_en_in 0 pwl(0 0 330n 0 330.1n {volts})",
        f"vidle phy_idle 0 pwl(0 0 240n 0 240.1n {volts} 320n {volts} 320.1n 0)",
        *(f"v{name} {name} 0 {volts * value}" for name, value in preset.items()),
        "",
        "* controller",
        f".model adc_bridge_m adc_bridge(in_low={volts / 2} in_high={volts / 2} rise_delay=10p fall_delay=10p)",
        f".model dac_bridge_m dac_bridge(out_low=0 out_high={volts} out_undef={volts / 2} t_rise=100p t_fall=100p)",
        f'.model controller_m d_cosim(simulation="{library}" delay=500p)',
        "ain [" + " ".join(sources.get(name, name) for name in CONTROLLER_IN) + "] ["
        + " ".join(f"d_{name}" for name in CONTROLLER_IN) + "] adc_bridge_m",
        # d_cosim takes the first node of a vector as its most significant bit
        "actl [" + " ".join(f"d_{name}" for name in reversed(CONTROLLER_IN)) + "] ["
        + " ".join(f"d_{name}" for name in reversed(CONTROLLER_OUT)) + "] controller_m",
        "aout [" + " ".join(f"d_{name}" for name in CONTROLLER_OUT) + "] ["
        + " ".join(f"{name}_src" for name in CONTROLLER_OUT) + "] dac_bridge_m",
        *(f"r{name} {name}_src {name} 500" for name in CONTROLLER_OUT if name not in LOOP_READ),
        *(f"r{name} {name}_src {name} 1" for name in LOOP_READ),
        "",
        "xdut ck ckb dqs dqs_n strobe strobe_n cm0 cm1 cm2 cm3 cb0 cb1 cb2 cb3 load_m fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3",
        "+ cs0 cs1 cs2 cs3 load_s dload_s fs0 fs1 fs2 fs3 gate_en rstn gate_state pd_main pd_guard pd_fall mid_p vdd 0 dll_core",
        "",
        ".options method=trap klu bypass=0",
        ".save " + " ".join(LOOP_NODES),
        *transient(f"tran 10p {stop_ns}n 0 {period / STEPS_A_CYCLE * 1e3:.2f}p", "loop.txt", LOOP_NODES),
    ]
    return "\n".join(lines)


def loop_figures(path, volts, lock_stop):
    """locked, slave_error_ps, min_pulse_pct and power_mw from the loop run's waveforms."""
    period = 1e-6 / CK_MHZ
    time_, values = measure.read_columns(path, LOOP_NODES)
    wave = dict(zip(LOOP_NODES, values))
    count = sum(measure.bits_to_code([wave[f"v({bus}{bit})"] for bit in range(4)], volts) for bus in ("fa", "fb"))
    rose, held = measure.lock_held(time_, wave["v(locked)"], count, time_[-1] - 300e-9)
    say(f"lock flag rose at {rose * 1e9:.0f} ns" if rose is not None else "lock flag never rose")
    codes = {bus: int(measure.bits_to_code([wave[f"v({bus}{bit})"][-1:] for bit in range(4)], volts)[0])
             for bus in ("cm", "cb", "fa", "fb")}
    say("codes at the end: " + ", ".join(f"{bus} {code}" for bus, code in codes.items()))
    for flag in ("loss_of_lock", "cal_failed"):
        if wave[f"v({flag})"][-1] > volts / 2:
            say(f"{flag} is set at the end")
    figure("locked", 1 if held else 0)

    dqs = measure.crossings(time_, wave["v(dqs)"] - wave["v(dqs_n)"])
    strobe = measure.crossings(time_, wave["v(strobe)"] - wave["v(strobe_n)"])
    start = (rose if rose is not None else time_[-1]) + 100e-9
    start = min(start, time_[-1] - 100e-9)
    errors = measure.slave_errors(dqs, strobe, period / 4, start)
    figure("slave_error_ps", abs(measure.worst(errors)) * 1e12)
    figure("slave_error_mean_ps", float(numpy.mean(errors)) * 1e12)

    ck = measure.crossings(time_, wave["v(ck)"] - wave["v(ckb)"])
    master = measure.delays(ck, measure.crossings(time_, wave["v(xdut.end_p)"] - wave["v(xdut.end_n)"]), start)
    figure("master_error_ps", (float(numpy.mean([delay for _, delay in master["rise"] + master["fall"]])) - period / 2) * 1e12)

    opened = [when for when, state in zip(*measure.crossings(time_, wave["v(gate_state)"] - volts / 2)) if state > 0]
    if not opened:
        raise measure.MeasureError("the strobe gate never opened")
    figure("min_pulse_pct", measure.narrowest_pulse(strobe, period, opened[0]))
    stop = time_[-1]
    whole = stop - math.floor((stop - start) / period) * period
    figure("power_mw", measure.average_power(time_, wave["i(vsup)"], volts, whole, stop) * 1e3)


def run_loop_full(env):
    """The whole closed loop on transistors with the controller in d_cosim, from a preset three half steps short."""
    folder = Path(env["SIGNOFF_DIR"])
    period = 1e-6 / CK_MHZ
    library = cosim_library("dll_ctrl_cosim")
    tables, _, _ = core_tables(env, folder / "preset")
    code, count = measure.lock_point(tables["a"], tables["b"], period)
    k_span = measure.carry_span(tables["a"], tables["b"])
    say(f"lock expected near coarse {code}, F {count}; preset F {max(0, count - 3)}, K {k_span}; {LOOP_NS} ns")
    deck = loop_deck(env, code, max(0, count - 3), k_span, LOOP_NS, library)
    _, cpu = ngspice(deck, folder, "loop")
    figure("loop_cpu_s", cpu)
    loop_figures(folder / "loop.txt", float(env["SIGNOFF_VDD"]), LOOP_NS)


# The controller leaves reset at 15 ns, takes the preset into Track at 215 ns and steps every 80 ns from 315 ns.
# From three half steps short, the reversal that sets the flag comes at 555 ns, and 80 ns later for each step
# that the detector's lock point lies above the tables'. At tt it came two steps later, at 715 ns, and the flag
# must then hold for 300 ns.
LOOP_NS = 1020


# Power by block

# The lock point at tt, where the loop bench's settling run locks at coarse 1 and F 21, and the slave's share
POWER_CODES = {"coarse": 1, "fine_a": 11, "fine_b": 10, "coarse_s": 1, "fine_s": 11}
POWER_SETTLE_NS = 10.0
POWER_CYCLES = 10
POWER_AGREEMENT = 0.01
# Fine codes at which each group's current is printed, all three segments at the lock point's coarse code.
# Four cycles are enough with the codes held: at code 11, segment A's groups and the taps read within 0.7% of the
# ten-cycle run at the lock point (power bench, tt, commit 81cad17, schematic).
POWER_FINE_CODES = (0, 11, 15)
POWER_CODE_CYCLES = 4
# Supply group of each block of the core, and of each block inside a segment, which joins the segment's name
CORE_GROUPS = {"bias_ref": "bias", "tap": "taps", "saff": "saffs", "saff_dummy": "dummies", "tap_dummy": "dummies",
               "entry_dummy": "dummies"}
SEGMENT_GROUPS = {"coarse_line": "coarse", "fine_dac": "dac", "fine_stage": "fine", "d2c": "d2c",
                  "strobe_gate": "gate"}
POWER_PATHS = {"a": ("v(ck)", "v(ckb)", "v(mid_p)", "v(mid_n)"),
               "b": ("v(mid_p)", "v(mid_n)", "v(end_p)", "v(end_n)"),
               "s": ("v(dqs)", "v(dqs_n)", "v(strobe)", "v(strobe_n)")}


def subcircuits(paths):
    """Ports and instances of every subcircuit in the given files, each instance as (name, nets, cell)."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)\s*(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
            instances = []
            for line in match[3].splitlines():
                words = line.split("$")[0].split()
                if not words or not words[0].lower().startswith("x"):
                    continue
                plain = [word for word in words if "=" not in word]
                if len(plain) < 3 or len(plain) != len(words) - sum(1 for word in words if "=" in word):
                    raise SystemExit(f"dll_bench: cannot read instance line in {path}: {line.strip()}")
                instances.append((plain[0], plain[1:-1], plain[-1]))
            found[match[1]] = (match[2].split(), instances)
    return found


def split_core():
    """The core's blocks as dll_core.sp and segment.sp connect them, each on the supply of its group.

    Returns the instance lines and the groups in order. Nets inside a segment take the segment's instance name as
    a prefix, and every vdd net, including an input tied high, becomes the block's own supply.
    """
    cells = subcircuits([ROOT / "cells" / "dll_core.sp", ROOT / "cells" / "segment.sp"])
    if "dll_core" not in cells or "segment" not in cells:
        raise SystemExit("dll_bench: cells/dll_core.sp or cells/segment.sp has no subcircuit of that name")
    _, core = cells["dll_core"]
    segment_ports, segment = cells["segment"]
    lines, groups = [], []

    def place(name, nets, cell, group):
        supply = f"vdd_{group}"
        lines.append(" ".join([name, *(supply if net == "vdd" else "0" if net == "vss" else net for net in nets),
                               cell]))
        if group not in groups:
            groups.append(group)

    for name, nets, cell in core:
        if cell == "segment":
            if len(nets) != len(segment_ports):
                raise SystemExit(f"dll_bench: {name} has {len(nets)} nets for the segment's {len(segment_ports)}")
            outside = dict(zip(segment_ports, nets))
            tag = name.removeprefix("xseg")
            for inner, inner_nets, inner_cell in segment:
                if inner_cell not in SEGMENT_GROUPS:
                    raise SystemExit(f"dll_bench: no power group for {inner_cell} in a segment")
                place(f"{name}_{inner}", [outside.get(net, f"{name}_{net}") for net in inner_nets], inner_cell,
                      f"{tag}_{SEGMENT_GROUPS[inner_cell]}")
        elif cell in CORE_GROUPS:
            place(name, nets, cell, CORE_GROUPS[cell])
        else:
            raise SystemExit(f"dll_bench: no power group for {cell} in the core")
    return lines, groups


def power_deck(env, codes, stop_ns):
    """The core at 533 MHz with its codes held, as core_deck drives it, each block on a supply of its own."""
    volts = float(env["SIGNOFF_VDD"])
    period = 1e3 / CK_MHZ
    blocks, groups = split_core()
    levels = {**bits("cm", codes["coarse"], 4), **bits("cb", codes["coarse"], 4), **bits("cs", codes["coarse_s"], 4),
              **bits("fa", codes["fine_a"], 4), **bits("fb", codes["fine_b"], 4), **bits("fs", codes["fine_s"], 4),
              "load_m": 1, "load_s": 1, "gate_en": 1, "rstn": 1}
    starts = []
    for segment, code in (("a", codes["coarse"]), ("b", codes["coarse"]), ("s", codes["coarse_s"])):
        starts += register_starts(f"xseg{segment}_xcoarse", code, volts)
    nodes = sorted({node for path in POWER_PATHS.values() for node in path}) + [f"i(vp_{group})" for group in groups]
    return "\n".join([
        "* core power by block",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *(f"vp_{group} vdd_{group} 0 {volts}" for group in groups),
        f"vext vdd_ext 0 {volts}",
        *clock_sources(volts, period, 1e3 / SYS_MHZ)[:4],
        "xdrvck ck_src ckb_src vdd_ext vdd_ext ck ckb drvck_state vdd_ext 0 strobe_gate",
        "xdrvdqs dqs_src dqsn_src vdd_ext vdd_ext dqs dqs_n drvdqs_state vdd_ext 0 strobe_gate",
        "xloadp strobe 0 0 vdd_ext vdd_ext load_p sky130_fd_sc_hd__clkbuf_4",
        "xloadn strobe_n 0 0 vdd_ext vdd_ext load_n sky130_fd_sc_hd__clkbuf_4",
        *(f"v{name} {name} 0 {volts * value}" for name, value in levels.items()),
        f"vdload dload_s 0 pwl(0 {volts} 3n {volts} 3.1n 0)",
        *blocks,
        *starts,
        ".options method=trap klu bypass=0",
        ".save " + " ".join(nodes),
        *transient(f"tran 5p {stop_ns:.3f}n 0 {period / STEPS_A_CYCLE * 1e3:.2f}p", "power.txt", nodes),
    ])


def group_currents(path, groups, start, stop):
    """Each group's mean supply current from a split run, and the largest spread of a segment's delays.

    The segments' delays must repeat within the spread limit over the window.
    """
    names = [node for segment in "abs" for node in POWER_PATHS[segment]]
    currents = [f"i(vp_{group})" for group in groups]
    time_, values = measure.read_columns(path, [*dict.fromkeys(names), *currents])
    wave = dict(zip([*dict.fromkeys(names), *currents], values))
    worst = 0.0
    for segment, (in_p, in_n, out_p, out_n) in POWER_PATHS.items():
        try:
            picked = measure.window_delays(measure.crossings(time_, wave[in_p] - wave[in_n]),
                                           measure.crossings(time_, wave[out_p] - wave[out_n]), start, stop)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"segment {segment}: {error}") from None
        worst = max(worst, measure.spread(picked["rise"]), measure.spread(picked["fall"]))
    if worst > SPREAD_LIMIT:
        raise measure.MeasureError(f"the delays did not repeat: a spread of {worst * 1e12:.2f} ps")
    return {group: measure.average_current(time_, wave[f"i(vp_{group})"], start, stop) for group in groups}, worst


def power_figures(path, groups, whole, volts, start, stop):
    """Each group's power, their total and its error against the whole core's, from the split run.

    whole is the core's power on one supply over the same window.
    """
    currents, worst = group_currents(path, groups, start, stop)
    powers = {group: current * volts for group, current in currents.items()}
    total = sum(powers.values())
    if whole <= 0:
        raise measure.MeasureError("the whole core's power is not positive")
    return {**{f"power_{group}_mw": value * 1e3 for group, value in powers.items()},
            "power_blocks_mw": total * 1e3, "power_core_mw": whole * 1e3,
            "power_split_error_pct": (total / whole - 1) * 100, "power_spread_ps": worst * 1e12}


def code_figures(path, groups, code, start, stop):
    """Each group's supply current and their sum in uA at one fine code, from a split run."""
    currents, _ = group_currents(path, groups, start, stop)
    return {**{f"current_{group}_code{code}_ua": value * 1e6 for group, value in currents.items()},
            f"current_blocks_code{code}_ua": sum(currents.values()) * 1e6}


def run_power(env):
    """Power by block at 533 MHz with the codes near the lock point, against the same core on one supply, then each
    block's current with every segment at each of a few fine codes."""
    folder = Path(env["SIGNOFF_DIR"])
    volts = float(env["SIGNOFF_VDD"])
    period = 1e-6 / CK_MHZ
    start = POWER_SETTLE_NS * 1e-9
    stop = start + POWER_CYCLES * period
    say("core on one supply, codes " + ", ".join(f"{name} {code}" for name, code in POWER_CODES.items()))
    time_, wave, cpu = run_core(env, folder / "whole", POWER_CODES, stop * 1e9 + 0.3)
    whole = measure.average_power(time_, wave["i(vsup)"], volts, start, stop)
    say("core with a supply a block")
    _, groups = split_core()
    _, spent = ngspice(power_deck(env, POWER_CODES, stop * 1e9 + 0.3), folder / "split", "power")
    figures = power_figures(folder / "split" / "power.txt", groups, whole, volts, start, stop)
    for name, value in figures.items():
        figure(name, value)
    figure("power_cpu_s", cpu + spent)
    if abs(figures["power_split_error_pct"]) > POWER_AGREEMENT * 100:
        raise SystemExit(f"dll_bench: the blocks add up to {figures['power_split_error_pct']:+.2f}% of the core's power")

    # Run each fine code on every segment at the lock point's coarse code
    code_stop = start + POWER_CODE_CYCLES * period
    spent = 0.0
    for code in POWER_FINE_CODES:
        codes = {"coarse": POWER_CODES["coarse"], "coarse_s": POWER_CODES["coarse"],
                 "fine_a": code, "fine_b": code, "fine_s": code}
        say(f"core with a supply a block, every segment at coarse {codes['coarse']}, fine {code}")
        _, cpu = ngspice(power_deck(env, codes, code_stop * 1e9 + 0.3), folder / f"code{code}", "power")
        spent += cpu
        try:
            found = code_figures(folder / f"code{code}" / "power.txt", groups, code, start, code_stop)
        except measure.MeasureError as error:
            raise SystemExit(f"dll_bench: power at fine code {code}: {error}") from None
        for name, value in found.items():
            figure(name, value)
    figure("power_codes_cpu_s", spent)


# Mismatch

# The codes at the tt lock point (loop bench), slave at its own share of F
MISMATCH_CODES = {"coarse": 1, "fine_a": 11, "fine_b": 10, "coarse_s": 1, "fine_s": 11}
MISMATCH_SETTLE_NS = 2.5
MISMATCH_CYCLES = 2
# The SAFF's search, 0.25 ps fine. The offset read 0.8 to 6.9 ps over the 12 samples (CI run of 3e5b2b4,
# schematic), so +-16 ps holds it with room, and the trials fall on the same 0.5 ps grid as +-64 ps with 8 halvings.
MISMATCH_BRACKET_PS = 16.0
MISMATCH_HALVINGS = 6
# The nets between the stages of each segment: its input, the coarse chains' output, the fine stage's output, the
# converter's output (single-ended) and the segment's output
MISMATCH_STAGES = ("coarse", "fine", "converter", "gate")


def stage_nets(segment):
    """The four boundaries inside one segment of the core, as (positive, negative or None) node pairs."""
    in_p, in_n, out_p, out_n = SEGMENTS[segment]
    inside = f"xdut.xseg{segment}"
    return [(in_p, in_n), (f"v({inside}.chain_p)", f"v({inside}.chain_n)"),
            (f"v({inside}.fine_p)", f"v({inside}.fine_n)"), (f"v({inside}.d2c_p)", None), (out_p, out_n)]


def run_mismatch(env):
    """One mismatch sample: the core at the lock code, the delay of each segment and of each stage in it, and the
    main SAFF's aperture offset in place, from which the slave's offset from half the master at that code."""
    folder = Path(env["SIGNOFF_DIR"])
    volts = float(env["SIGNOFF_VDD"])
    period_ns = 1e3 / CK_MHZ
    nets = {segment: stage_nets(segment) for segment in "abs"}
    nodes = list(dict.fromkeys(["v(ck)", "v(ckb)", *(node for pairs in nets.values() for pair in pairs
                                                    for node in pair if node), *BIAS_NODES]))
    start = MISMATCH_SETTLE_NS
    stop = start + MISMATCH_CYCLES * period_ns
    say(f"sample seed {os.environ.get('SIGNOFF_SEED', 'unset')}")
    say(f"core at coarse 1, fine 11, 10 and 11, judged from {start:.2f} to {stop:.2f} ns")
    try:
        time_, wave, cpu = run_core(env, folder / "core", MISMATCH_CODES, stop + 0.6, nodes=nodes, held=True)
    except measure.MeasureError as error:
        raise SystemExit(f"dll_bench: mismatch core run: {error}") from None

    def edges(pair):
        positive, negative = pair
        return measure.crossings(time_, wave[positive] - (wave[negative] if negative else volts / 2))

    delays = {}
    for segment, pairs in nets.items():
        bounds = [edges(pair) for pair in pairs]
        try:
            delays[segment] = measure.window_delays(bounds[0], bounds[-1], start * 1e-9, stop * 1e-9)
            for name, first, second in zip(MISMATCH_STAGES, bounds, bounds[1:]):
                picked = measure.window_delays(first, second, start * 1e-9, stop * 1e-9)
                figure(f"stage_{name}_{segment}_ps", measure.mean_delay(picked) * 1e12)
        except measure.MeasureError as error:
            raise SystemExit(f"dll_bench: mismatch core run, segment {segment}: {error}") from None
        for sense in ("rise", "fall"):
            figure(f"delay_{segment}_{sense}_ps", measure.mean(delays[segment][sense]) * 1e12)

    # Print each segment's bias levels over the judged window
    for segment in "abs":
        for name, node in (("vctrl", f"v(xdut.xseg{segment}.vctrl)"), ("vbn", f"v(xdut.xseg{segment}.xfine.vbn)")):
            try:
                level = measure.window_average(time_, wave[node], start * 1e-9, stop * 1e-9)
            except measure.MeasureError as error:
                raise SystemExit(f"dll_bench: mismatch core run, {node}: {error}") from None
            figure(f"{name}_{segment}_mv", level * 1e3)
    offset, spent = saff_offset(env, folder / "offset", MISMATCH_BRACKET_PS, MISMATCH_HALVINGS, "saff_offset")
    master = [measure.mean_delay(delays[segment]) for segment in "ab"]
    figure("segment_skew_ps", measure.half_master_skew(measure.mean_delay(delays["s"]), *master) * 1e12)
    for sense in ("rise", "fall"):
        slave = measure.mean(delays["s"][sense])
        figure(f"skew_{sense}_ps", measure.half_master_skew(slave, *master, offset) * 1e12)
    figure("skew_ps", measure.half_master_skew(measure.mean_delay(delays["s"]), *master, offset) * 1e12)
    figure("mismatch_cpu_s", cpu + spent)


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def sample_figures(logs):
    """Every figure printed in each sample's log, by name, in the samples' order; a sample without skew_ps or
    with an unreadable value fails."""
    found = {}
    for log in logs:
        text = Path(log).read_text()
        if not re.search(r"^skew_ps = ", text, re.M):
            raise measure.MeasureError(f"{log}: no skew_ps")
        for name, value in FIGURE_LINE.findall(text):
            try:
                found.setdefault(name, []).append(float(value))
            except ValueError:
                raise measure.MeasureError(f"{log}: {name} reads {value}") from None
    return found


def bias_split(found):
    """The fine stage's delay sigma split into the share that its segment's vctrl and vbn explain and the rest.

    One fit of the fine stage's delay on vctrl and vbn with an intercept covers every segment and sample, and each
    part's sigma is pooled over the segments like the stages' own.
    """
    delays, vctrl, vbn = ([found[f"{name}_{segment}_{unit}"] for segment in "abs"]
                          for name, unit in (("stage_fine", "ps"), ("vctrl", "mv"), ("vbn", "mv")))
    counts = [len(values) for values in (*delays, *vctrl, *vbn)]
    if len(set(counts)) != 1:
        raise measure.MeasureError("the samples do not all print the fine stage's delay, vctrl and vbn")
    fit = measure.bias_fit(sum(delays, []), sum(vctrl, []), sum(vbn, []))
    samples = counts[0]
    each = [slice(index * samples, (index + 1) * samples) for index in range(3)]
    return {"sigma_bias_ps": measure.pooled_sigma([fit["fitted"][part] for part in each]),
            "sigma_cells_ps": measure.pooled_sigma([fit["residual"][part] for part in each]),
            "fine_slope_vctrl_ps_per_mv": fit["slopes"][0], "fine_slope_vbn_ps_per_mv": fit["slopes"][1],
            "sigma_vctrl_mv": measure.pooled_sigma(vctrl), "sigma_vbn_mv": measure.pooled_sigma(vbn)}


def mismatch_sigmas(folder):
    """The sigma of each stage over the samples, pooled over the three segments, the fine stage's split by source,
    and the sigma of the segments and skews."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"), key=lambda path: int(path.parent.name.split("_")[-1]))
    if len(logs) < 2:
        raise SystemExit(f"dll_bench: fewer than two mismatch samples under {folder}")
    try:
        found = sample_figures(logs)
        print(f"{len(logs)} samples under {folder}")
        for stage in MISMATCH_STAGES:
            groups = [found[f"stage_{stage}_{segment}_ps"] for segment in "abs"]
            each = [measure.sigma(values) for values in groups]
            pooled = measure.pooled_sigma(groups)
            print(f"sigma_{stage}_ps = {pooled:.3f} (A {each[0]:.2f}, B {each[1]:.2f}, S {each[2]:.2f})")
            if stage == "fine":
                for name, value in bias_split(found).items():
                    print(f"{name} = {value:.3f}")
        for name in [f"delay_{segment}_{sense}_ps" for segment in "abs" for sense in ("rise", "fall")] + \
                ["saff_offset_ps", "segment_skew_ps", "skew_rise_ps", "skew_fall_ps", "skew_ps"]:
            print(f"sigma_{name} = {measure.sigma(found[name]):.3f}")
        print(f"three_sigma_skew_ps = {3 * measure.sigma(found['skew_ps']):.3f}")

        # Print the bounds that the row judges, three sigma either side of the mean
        centre, spread = measure.mean(found["skew_ps"]), 3 * measure.sigma(found["skew_ps"])
        print(f"mean_skew_ps = {centre:.3f}")
        print(f"skew_low_ps = {centre - spread:.3f}")
        print(f"skew_high_ps = {centre + spread:.3f}")
    except (KeyError, measure.MeasureError) as error:
        raise SystemExit(f"dll_bench: mismatch samples under {folder}: {error}") from None


# Device count

def device_count(paths, top):
    """Kit devices of one subcircuit, flattened from the files that hold it, by the kit's device name."""
    cells = subcircuits(paths)
    counts = {}

    def walk(name, trail):
        if name not in cells:
            raise SystemExit(f"dll_bench: no subcircuit {name} in the cells")
        if name in trail:
            raise SystemExit(f"dll_bench: {name} contains itself")
        for _, _, cell in cells[name][1]:
            if cell.startswith("sky130_fd_pr__"):
                counts[cell] = counts.get(cell, 0) + 1
            else:
                walk(cell, (*trail, name))

    walk(top, ())
    return dict(sorted(counts.items()))


def device_kinds(counts):
    """Transistors, resistors and other kit devices in a count by device name."""
    kinds = {"transistors": 0, "resistors": 0, "other_devices": 0}
    for cell, count in counts.items():
        kind = ("transistors" if re.search(r"__[np]fet", cell) else "resistors" if "__res" in cell
                else "other_devices")
        kinds[kind] += count
    return kinds


def devices_report():
    paths = sorted((ROOT / "cells").glob("*.sp"))
    say(f"counting the devices of dll_core in {len(paths)} cell files")
    counts = device_count(paths, "dll_core")
    for cell, count in counts.items():
        say(f"{cell}: {count}")
    for kind, count in device_kinds(counts).items():
        figure(f"core_{kind}", count)


def cosim_library(name):
    library = ROOT / "build" / "cosim" / f"{name}.so"
    if not library.exists():
        raise SystemExit(f"dll_bench: {library} is missing; run make cosim")
    return library


# Settling run on the behavioural loop

MODEL_SEEN = [*(f"fm{bit}" for bit in range(5)), *(f"cm{bit}" for bit in range(4)), "locked"]
MODEL_NODES = [f"v({name})" for name in MODEL_SEEN]


def write_table(path, tables):
    """The model's delay tables in fs: for A, B and S in turn, coarse codes at fine 0, then fine codes at coarse 0."""
    words = [round(delay * 1e15) for coarse, fine in tables for delay in [*coarse, *fine]]
    if len(words) != 96 or min(words) <= 0:
        raise SystemExit("dll_bench: the model needs three tables of 32 positive delays")
    path.write_text("\n".join(f"{word:08x}" for word in words) + "\n")


def clock_sources(volts, period_ns, sys_period_ns, duty=0.5):
    """CK, CK# and DQS at 533 MHz and the system clock, with 50 ps edges. duty sets the high time of CK and DQS."""
    high = duty * period_ns - 0.05
    return [
        f"vck ck_src 0 pulse(0 {volts} 1n 50p 50p {high:.4f}n {period_ns:.4f}n)",
        f"vckb ckb_src 0 pulse({volts} 0 1n 50p 50p {high:.4f}n {period_ns:.4f}n)",
        f"vdqs dqs_src 0 pulse(0 {volts} 1.3n 50p 50p {high:.4f}n {period_ns:.4f}n)",
        f"vdqsn dqsn_src 0 pulse({volts} 0 1.3n 50p 50p {high:.4f}n {period_ns:.4f}n)",
        f"vsys sysclk 0 pulse(0 {volts} {sys_period_ns / 2:.3f}n 100p 100p {sys_period_ns / 2 - 0.1:.3f}n {sys_period_ns:.3f}n)",
    ]


# CK and DQS pins' sources, as (CK's, CK#'s, DQS's, DQS#'s) node in a core deck and in the loop model
CORE_PINS = ("ck_src", "ckb_src", "dqs_src", "dqsn_src")
MODEL_PINS = ("ck", "ckb", "dqs", "dqs_n")
DQS_AFTER_CK_NS = 0.3


def step_edge_ns(at_ns, period_ns):
    """The first CK rising edge from at_ns on, where the first longer period of a frequency step starts.

    The edge is counted in the period as the pulse sources write it, to 0.1 ps, because after 480 cycles the
    exact period lands 13 ps away and leaves a short phase.
    """
    written = round(period_ns, 4)
    return 1 + math.ceil((at_ns - 1) / written - 1e-9) * written


def step_switch_ns(edge_ns, period_ns, duty=0.5):
    """The middle of the stretch before the step's edge in which CK, CK#, DQS and DQS# all rest."""
    rested = edge_ns - (1 - duty) * period_ns + 0.05 + DQS_AFTER_CK_NS
    if rested >= edge_ns:
        raise SystemExit("dll_bench: no stretch before the step's edge in which every clock pin rests")
    return (rested + edge_ns) / 2


def stepped_pins(volts, pins, early, edge_ns, period_ns, later_ns, duty=0.5):
    """Sources that take CK, CK# and DQS with DQS# from period_ns to later_ns at the CK rising edge at edge_ns.

    early holds each pin's pulse arguments before the step. Each pin is switched from its early pulse to a later
    pulse that starts at the step's edge, in the middle of a stretch where every pin rests at the level that the
    later pulse holds before it starts, so the switch makes no edge and CK# stays the complement of CK.
    """
    switch = step_switch_ns(edge_ns, period_ns, duty)
    high = duty * later_ns - 0.05
    lines = [f"vfreq_step freq_step 0 pwl(0 0 {switch:.4f}n 0 {switch + 0.01:.4f}n 1)"]
    for node, arguments, (rest, delay) in zip(pins, early, ((0, 0), (volts, 0), (0, DQS_AFTER_CK_NS),
                                                            (volts, DQS_AFTER_CK_NS))):
        lines += [f"v{node}_early {node}_early 0 pulse({arguments})",
                  f"v{node}_later {node}_later 0 pulse({rest:g} {volts - rest:g} {edge_ns + delay:.4f}n 50p 50p "
                  f"{high:.4f}n {later_ns:.4f}n)",
                  f"b{node} {node} 0 v=v({node}_early)*(1-v(freq_step))+v({node}_later)*v(freq_step)"]
    return lines


def core_pins(volts, period_ns, duty=0.5, step=None):
    """The core deck's CK and DQS sources, and with step = (edge in ns, later period in ns) a frequency step."""
    if step is None:
        return clock_sources(volts, period_ns, 1e3 / SYS_MHZ, duty)[:4]
    early = [line.split("pulse(")[1].rstrip(")") for line in clock_sources(volts, period_ns, 1e3 / SYS_MHZ, duty)[:4]]
    return stepped_pins(volts, CORE_PINS, early, step[0], period_ns, step[1], duty)


SETTLING_MODEL = ROOT / "model" / "settling.sp"


def run_settling(folder, volts, coarse, count, k_span, library):
    """The behavioural loop in d_cosim from preset codes, fed by the same clocks and PHY signals as the transistor
    loop."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text("\n".join([
        "* behavioural loop at 533 MHz",
        f".param vdd = {volts:g}",
        f".param period = {1e3 / CK_MHZ:.4f}n",
        ".param preset_valid = 1",
        f".param preset_coarse = {coarse}",
        f".param preset_fine = {count}",
        f".param preset_k = {k_span}",
        f'.model model_m d_cosim(simulation="{library}" delay=1f)',
        ""]))
    return ngspice(None, folder, "model", deck_path=SETTLING_MODEL)


def model_figures(path, volts):
    """Whether the behavioural loop locked and held, when, and at which codes."""
    time_, wave = model_wave(path, MODEL_NODES)
    count = measure.bits_to_code([wave[f"v(fm{bit})"] for bit in range(5)], volts)
    coarse = measure.bits_to_code([wave[f"v(cm{bit})"] for bit in range(4)], volts)
    rose, held = measure.lock_held(time_, wave["v(locked)"], count, time_[-1] - 500e-9)
    final = time_ >= time_[-1] - 300e-9
    return {"model_locked": 1 if held else 0,
            "model_lock_ns": rose * 1e9 if rose is not None else float("nan"),
            "model_coarse": float(numpy.median(coarse[final])),
            "model_f": float(numpy.median(count[final])),
            "model_f_short": float(numpy.min(count[final]))}


# Transistor core, codes held

SEGMENTS = {"a": ("v(ck)", "v(ckb)", "v(mid_p)", "v(xdut.mid_n)"),
            "b": ("v(mid_p)", "v(xdut.mid_n)", "v(xdut.end_p)", "v(xdut.end_n)"),
            "s": ("v(dqs)", "v(dqs_n)", "v(strobe)", "v(strobe_n)")}
BIAS_NODES = [f"v(xdut.xseg{name}.vctrl)" for name in "abs"] + [f"v(xdut.xseg{name}.xfine.vbn)" for name in "abs"]
CORE_NODES = ["v(ck)", "v(ckb)", "v(dqs)", "v(dqs_n)", "v(strobe)", "v(strobe_n)", "v(mid_p)", "v(xdut.mid_n)",
              "v(xdut.end_p)", "v(xdut.end_n)", "v(pd_main)", "v(pd_guard)", "v(pd_fall)", "i(vsup)",
              *BIAS_NODES]
STEPS_A_CYCLE = 200
SETTLE_NS = 10.0
TABLE_SETTLE_NS = 8.0
TABLE_CYCLES = 3
JUDGED_CYCLES = 10
TABLE_COARSE = 3
SPREAD_LIMIT = 0.5e-12


def bits(name, code, width):
    return {f"{name}{bit}": code >> bit & 1 for bit in range(width)}


def register_levels(line, code, volts):
    """Each latch node of both code registers of one coarse line, by register and bit, with its level at the code."""
    levels = []
    for register in ("q", "r"):
        for bit in range(4):
            level = volts * (code >> bit & 1)
            node = f"{line}.x{register}{bit}"
            levels.append(((node, "m1", level), (node, "m2", volts - level), (node, "hq", level),
                           (node, "hqb", volts - level)))
    return levels


def register_starts(line, code, volts):
    """.ic lines that start both code registers of one coarse line with their latches at the code."""
    return [".ic " + " ".join(f"v({node}.{name})={level}" for node, name, level in latch)
            for latch in register_levels(line, code, volts)]


HOLD_SIEMENS = 1000.0
HOLD_RELEASE_PS = 1.0


def register_holds(lines, volts):
    """Sources that hold the code registers of every (coarse line, code) in lines at the code through the operating
    point, and let go over the first HOLD_RELEASE_PS of the transient."""
    holds = [f"vlatch_hold latch_hold 0 pwl(0 {HOLD_SIEMENS:g} {HOLD_RELEASE_PS:g}p 0)"]
    for line, code in lines:
        for latch in register_levels(line, code, volts):
            for node, name, level in latch:
                held = f"{node}.{name}"
                holds.append(f"bhold_{held.replace('.', '_')} {held} 0 i=v(latch_hold)*(v({held})-{level})")
    return holds


def code_bits(codes):
    """Every code bit of the core by its pin name; B takes A's coarse code unless codes holds coarse_b."""
    return {**bits("cm", codes["coarse"], 4), **bits("cb", codes.get("coarse_b", codes["coarse"]), 4),
            **bits("cs", codes["coarse_s"], 4), **bits("fa", codes["fine_a"], 4), **bits("fb", codes["fine_b"], 4),
            **bits("fs", codes["fine_s"], 4)}


def schedule_sources(volts, schedule):
    """A pwl source for every code bit that steps through [(ns, codes), ...], each change taking 50 ps."""
    first = code_bits(schedule[0][1])
    sources = []
    for name, level in first.items():
        points = [f"0 {volts * level}"]
        for when, codes in schedule[1:]:
            later = code_bits(codes)[name]
            if later != level:
                points.append(f"{when:.4f}n {volts * level} {when + 0.05:.4f}n {volts * later}")
                level = later
        sources.append(f"v{name} {name} 0 pwl({' '.join(points)})" if len(points) > 1
                       else f"v{name} {name} 0 {volts * level}")
    return sources


def core_deck(env, codes, stop_ns, coarse_after=None, schedule=None, duty=0.5, step=None, nodes=CORE_NODES,
              held=False):
    """The transistor core at 533 MHz with its codes held, the slave loaded directly at the start.

    codes holds coarse (A's and B's), fine_a, fine_b, coarse_s and fine_s. coarse_after = (time in ns, code) moves
    every coarse code through its load path, which stays requested all run. schedule = [(ns, codes), ...] steps
    every code instead, from codes at 0. duty sets CK's and DQS's high time, and step = (edge in ns, later period in
    ns) lengthens CK's and DQS's period from that CK rising edge on. held holds the code registers through the
    operating point with register_holds instead of .ic lines.
    """
    volts = float(env["SIGNOFF_VDD"])
    period = 1e3 / CK_MHZ
    levels = {**bits("fa", codes["fine_a"], 4), **bits("fb", codes["fine_b"], 4), **bits("fs", codes["fine_s"], 4),
              "load_m": 1, "load_s": 1, "gate_en": 1, "rstn": 1}
    coarse = {**bits("cm", codes["coarse"], 4), **bits("cb", codes["coarse"], 4),
              **bits("cs", codes["coarse_s"], 4)}
    sources = []
    for name, value in coarse.items():
        if schedule is not None:
            break
        if coarse_after is None:
            sources.append(f"v{name} {name} 0 {volts * value}")
        else:
            when, code = coarse_after
            later = code >> int(name[2]) & 1
            sources.append(f"v{name} {name} 0 pwl(0 {volts * value} {when:.4f}n {volts * value} "
                           f"{when + 0.05:.4f}n {volts * later})")
    if schedule is not None:
        levels = {name: value for name, value in levels.items() if not name.startswith(("fa", "fb", "fs"))}
        sources = schedule_sources(volts, [(0.0, codes), *schedule])
    # Hold every code register's latches at the held code for the operating point. Left alone, A's complement
    # register settled there with both latch sides at 0.88 V, which selected no entry until the first edge and
    # kicked A's vbn by 16 mV, which then took tens of ns to recover. A .nodeset did not prevent it. The loop
    # bench holds them with sources instead, because .ic lines make every operating-point iteration in ngspice
    # many times slower than a transient one, and its transient operating point, the fallback where the others
    # fail, ignores .ic lines.
    lines = [(f"xdut.xseg{segment}.xcoarse", code)
             for segment, code in (("a", codes["coarse"]), ("b", codes.get("coarse_b", codes["coarse"])),
                                   ("s", codes["coarse_s"]))]
    if held:
        starts = register_holds(lines, volts)
    else:
        starts = [start for line, code in lines for start in register_starts(line, code, volts)]
    return "\n".join([
        "* transistor core, codes held",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *inline(ROOT / "cells" / "dll_core.sp"),
        f"vsup vdd 0 {volts}",
        f"vext vdd_ext 0 {volts}",
        *core_pins(volts, period, duty, step),
        "* pin drivers equal to a segment's output stage, on the bench's own supply",
        "xdrvck ck_src ckb_src vdd_ext vdd_ext ck ckb drvck_state vdd_ext 0 strobe_gate",
        "xdrvdqs dqs_src dqsn_src vdd_ext vdd_ext dqs dqs_n drvdqs_state vdd_ext 0 strobe_gate",
        "xloadp strobe 0 0 vdd_ext vdd_ext load_p sky130_fd_sc_hd__clkbuf_4",
        "xloadn strobe_n 0 0 vdd_ext vdd_ext load_n sky130_fd_sc_hd__clkbuf_4",
        "* codes",
        *(f"v{name} {name} 0 {volts * value}" for name, value in levels.items()),
        *sources,
        f"vdload dload_s 0 pwl(0 {volts} 3n {volts} 3.1n 0)",
        "xdut ck ckb dqs dqs_n strobe strobe_n cm0 cm1 cm2 cm3 cb0 cb1 cb2 cb3 load_m fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3",
        "+ cs0 cs1 cs2 cs3 load_s dload_s fs0 fs1 fs2 fs3 gate_en rstn gate_state pd_main pd_guard pd_fall mid_p vdd 0 dll_core",
        *starts,
        "* Device bypass moved settled delays by 4 ps here, so it is off, and the step is held to T/200.",
        ".options method=trap klu bypass=0",
        ".save " + " ".join(nodes),
        *transient(f"tran 5p {stop_ns:.3f}n 0 {period / STEPS_A_CYCLE * 1e3:.2f}p", "core.txt", nodes),
    ])


def run_core(env, folder, codes, stop_ns, coarse_after=None, nodes=CORE_NODES, **options):
    _, cpu = ngspice(core_deck(env, codes, stop_ns, coarse_after, nodes=nodes, **options), folder, "core")
    time_, values = measure.read_columns(folder / "core.txt", nodes)
    return time_, dict(zip(nodes, values)), cpu


def segment_delays(time_, wave, segment, start, stop):
    """Rising and falling delays of one segment for its input edges between start and stop."""
    in_p, in_n, out_p, out_n = SEGMENTS[segment]
    try:
        return measure.window_delays(measure.crossings(time_, wave[in_p] - wave[in_n]),
                                     measure.crossings(time_, wave[out_p] - wave[out_n]), start, stop)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"segment {segment}: {error}") from None


def settled(time_, wave, segments, start, stop):
    """Mean delay of each segment over the window, and the largest spread of one edge sense."""
    means, worst = {}, 0.0
    for segment in segments:
        picked = segment_delays(time_, wave, segment, start, stop)
        means[segment] = float(numpy.mean(picked["rise"] + picked["fall"]))
        worst = max(worst, measure.spread(picked["rise"]), measure.spread(picked["fall"]))
    return means, worst


def decisions(time_, wave, volts, start, stop):
    """The main and guard SAFF outputs just before each rising edge of CK# in the window, and the fall SAFF's just
    before each rising edge of CK, the first of each left out."""
    ckb = measure.crossings(time_, wave["v(ckb)"] - wave["v(ck)"])
    edges = [when for when, sense in zip(*ckb) if sense > 0 and start < when <= stop][1:]
    rises = [when for when, sense in zip(*ckb) if sense < 0 and start < when <= stop][1:]
    return (measure.levels_before(time_, wave["v(pd_main)"], edges, volts / 2),
            measure.levels_before(time_, wave["v(pd_guard)"], edges, volts / 2),
            measure.levels_before(time_, wave["v(pd_fall)"], rises, volts / 2))


def table_switch_ns():
    """When the first table run moves every coarse code to TABLE_COARSE, a quarter period after a CK edge."""
    period_ns = 1e3 / CK_MHZ
    cycle = math.ceil((TABLE_SETTLE_NS + TABLE_CYCLES * period_ns + 0.5 - 1 - period_ns / 4) / period_ns)
    return 1 + cycle * period_ns + period_ns / 4


def core_tables(env, folder):
    """Delay tables of A, B and S on the transistor core at 533 MHz, each point judged once its delay repeats.

    The first run holds coarse 0 and fine 0, then coarse TABLE_COARSE, the second coarse 0 and fine 15.
    """
    period_ns = 1e3 / CK_MHZ
    window = TABLE_CYCLES * period_ns
    low = {"coarse": 0, "fine_a": 0, "fine_b": 0, "coarse_s": 0, "fine_s": 0}
    switch = table_switch_ns()
    later = switch + 3 * period_ns
    say(f"table run on transistors: coarse 0 fine 0, then coarse {TABLE_COARSE} from {switch:.2f} ns")
    time_, wave, cpu = run_core(env, folder / "table_low", low, later + window + 0.3, (switch, TABLE_COARSE),
                                held=True)
    zero, spread_zero = settled(time_, wave, "abs", TABLE_SETTLE_NS * 1e-9, (TABLE_SETTLE_NS + window) * 1e-9)
    coarse, spread_coarse = settled(time_, wave, "abs", later * 1e-9, (later + window) * 1e-9)
    say("table run on transistors: coarse 0 fine 15")
    high = {**low, "fine_a": 15, "fine_b": 15, "fine_s": 15}
    time_, wave, cpu_high = run_core(env, folder / "table_high", high, TABLE_SETTLE_NS + window + 0.3, held=True)
    fine_end, spread_fine = settled(time_, wave, "abs", TABLE_SETTLE_NS * 1e-9, (TABLE_SETTLE_NS + window) * 1e-9)
    tables = {segment: measure.fitted_table(zero[segment], fine_end[segment], coarse[segment], TABLE_COARSE)
              for segment in "abs"}
    for segment in "abs":
        figure(f"table_{segment}_min_ps", zero[segment] * 1e12)
        figure(f"table_{segment}_coarse_step_ps", (tables[segment][0][1] - tables[segment][0][0]) * 1e12)
        figure(f"table_{segment}_fine_range_ps", (fine_end[segment] - zero[segment]) * 1e12)
    figure("table_spread_ps", max(spread_zero, spread_coarse, spread_fine) * 1e12)
    return tables, max(spread_zero, spread_coarse, spread_fine), cpu + cpu_high


def run_loop(env, replay=False):
    """The specification's two-run form of the closed loop, and with replay the frequency step's replay as well.

    The behavioural settling run takes A, B and S's tables from the transistor core at this corner. Ten reference
    cycles on transistors then start at the codes it locked at, A and B three half steps short, the slave at its
    own share of F, and must call for a longer delay on every cycle with delays that repeat.
    """
    folder = Path(env["SIGNOFF_DIR"])
    volts = float(env["SIGNOFF_VDD"])
    period = 1e-6 / CK_MHZ
    library = cosim_library("dll_model_cosim")

    say(f"measuring the segments in the core at {env['SIGNOFF_CORNER']}")
    tables, table_spread, cpu = core_tables(env, folder)
    first, second = tables["a"], tables["b"]
    step = measure.master_step(first, second)
    figure("master_step_ps", step * 1e12)
    try:
        code, count = measure.lock_point(first, second, period)
    except measure.MeasureError as error:
        say(f"no lock point: {error}")
        figure("loop_cpu_s", cpu)
        figure("locked", 0)
        return
    if table_spread > SPREAD_LIMIT:
        say("the table points did not repeat within 0.5 ps, so the loop is not judged at this corner")
        figure("loop_cpu_s", cpu)
        figure("locked", 0)
        return
    k_span = measure.carry_span(first, second)
    preset = max(0, count - 3)
    say(f"lock expected near coarse {code}, F {count}; preset F {preset}, K {k_span}")
    figure("k_span", k_span)

    say("settling run on the behavioural loop")
    (folder / "model").mkdir(parents=True, exist_ok=True)
    write_table(folder / "model" / "segment_table.mem", [tables[segment] for segment in "abs"])
    run_settling(folder / "model", volts, code, preset, k_span, library)
    model = model_figures(folder / "model" / "model.txt", volts)
    for name, value in model.items():
        figure(name, value)
    lock_code, lock_count, lock_short = int(model["model_coarse"]), int(model["model_f"]), int(model["model_f_short"])

    short = max(0, lock_count - 3)
    codes = {"coarse": lock_code, "fine_a": (short + 1) // 2, "fine_b": short // 2, "coarse_s": lock_code,
             "fine_s": (lock_short + 1) // 2}
    say(f"reference cycles on transistors: coarse {lock_code}, F {short} (model lock F {lock_count}), "
        f"slave fine {codes['fine_s']}")
    start = SETTLE_NS * 1e-9
    stop = start + JUDGED_CYCLES * period
    time_, wave, cpu_run = run_core(env, folder / "reference", codes, stop * 1e9 + 0.3, held=True)
    cpu += cpu_run

    # Judge the delays, the detector and the slave over cycles that repeat
    means, spread = settled(time_, wave, "abs", start, stop)
    figure("spread_ps", spread * 1e12)
    error = means["a"] + means["b"] - period / 2
    figure("master_error_ps", error * 1e12)
    offset = lock_count - (short - error / step)
    figure("model_offset_steps", offset)
    main, guard, fall = decisions(time_, wave, volts, start, stop)
    right = sum(1 for longer, below_t, other in zip(main, guard, fall) if longer and below_t and other)
    figure("short_cycles", len(main))
    figure("short_right_cycles", right)
    figure("fall_short_cycles", sum(fall))
    slave = segment_delays(time_, wave, "s", start, stop)
    errors = [delay - period / 4 for delay in slave["rise"] + slave["fall"]]
    strobe = measure.crossings(time_, wave["v(strobe)"] - wave["v(strobe_n)"])
    figure("min_pulse_pct", measure.narrowest_pulse(strobe, period, start))
    figure("power_mw", measure.average_power(time_, wave["i(vsup)"], volts, start, stop) * 1e3)
    inside = (time_ >= start) & (time_ <= stop)
    drift = max(float(numpy.ptp(wave[node][inside])) for node in BIAS_NODES[:3])
    figure("vctrl_drift_mv", drift * 1e3)
    figure("loop_cpu_s", cpu)

    # Locked: the behavioural loop locked and held at tables that repeat; on transistors, three half steps short
    # of where it locked, every cycle called for a longer delay, the delays repeated, and the transistors' own
    # lock point lies within two master steps of the model's.
    held = (model["model_locked"] == 1 and lock_count >= 3 and len(main) >= JUDGED_CYCLES - 1 and right == len(main)
            and len(fall) >= JUDGED_CYCLES - 1 and all(fall)
            and spread <= SPREAD_LIMIT and table_spread <= SPREAD_LIMIT and abs(offset) <= 2)
    figure("locked", 1 if held else 0)

    # The slave's error counts as after lock only where the loop locked; elsewhere it is printed under another name.
    after = "" if held else "_unlocked"
    figure(f"slave_error{after}_ps", abs(measure.worst(errors)) * 1e12)
    figure(f"slave_error_mean{after}_ps", float(numpy.mean(errors)) * 1e12)

    # The two CK duties at tt, and the frequency step, on the model with this corner's tables
    sense = coarse_sense(folder, tables)
    lag, spent = fine_lag(env, folder / "lag")
    cpu += spent
    if env["SIGNOFF_CORNER"] == "tt":
        cpu += run_duty(env, folder, tables, sense, lag)
    if replay:
        cpu += run_step(env, folder, tables, sense, lag, (lock_code, lock_count, k_span))
    figure("loop_total_cpu_s", cpu)


def coarse_sense(folder, tables):
    """The sense of A's first input edge to carry the first table run's coarse change."""
    time_, values = measure.read_columns(folder / "table_low" / "core.txt", CORE_NODES)
    wave = dict(zip(CORE_NODES, values))
    in_p, in_n, out_p, out_n = SEGMENTS["a"]
    change = table_switch_ns() * 1e-9
    found = measure.delays(measure.crossings(time_, wave[in_p] - wave[in_n]),
                           measure.crossings(time_, wave[out_p] - wave[out_n]), change - 2e-9)
    coarse, _ = tables["a"]
    sense, order = measure.first_changed_edge(found, change, coarse[0], coarse[TABLE_COARSE] - coarse[0])
    say(f"A takes a coarse change first on a {'rising' if sense > 0 else 'falling'} input edge, edge {order}")
    return sense


# Frequency step on the model, replayed on transistors

STEP_AT_NS = 900.0
STEP_AFTER_NS = 1200.0
# The step lengthens T/2 by STEP_PS, from 533 MHz to 511.2 MHz, on the period as the pulse sources write it
STEP_PS = 40.0
STEP_PERIOD_NS = round(1e3 / CK_MHZ, 4) + 2 * STEP_PS * 1e-3
STEP_SETTLE_NS = 8.0
STEP_HOLD_CYCLES = 3
STEP_JUDGED_CYCLES = 2
STEP_HOLD_LAGS = 4.0
# Updates land at this share of a period after a CK rising edge, clear of every judged input edge
STEP_PHASE = 0.9
STEP_VOTE_NS = 50.0
STEP_NODES = ["v(ck)", "v(ckb)", "v(dqs)", "v(dqs_n)", "v(strobe)", "v(strobe_n)", "v(mid_p)", "v(xdut.mid_n)",
              "v(xdut.end_p)", "v(xdut.end_n)", "v(pd_main)", "v(pd_guard)", "v(pd_fall)"]
CODE_BUSES = {"coarse": "cm", "coarse_b": "cb", "fine_a": "fa", "fine_b": "fb", "coarse_s": "cs", "fine_s": "fs"}
DUTIES = {"d47": 0.47, "d53": 0.53}
DUTY_JUDGED_CYCLES = 3
DUTY_NODES = ["v(dqs)", "v(dqs_n)", "v(strobe)", "v(strobe_n)"]


def model_codes(wave, volts):
    """Every code bus of a model run as a code waveform, by the core's code names."""
    return {name: measure.bits_to_code([wave[f"v({bus}{bit})"] for bit in range(4)], volts)
            for name, bus in CODE_BUSES.items()}


def table_parts(tables, codes):
    """Each segment's coarse delay and fine share at one state's codes, from the model's tables."""
    parts = {}
    for segment, coarse, fine in (("a", "coarse", "fine_a"), ("b", "coarse_b", "fine_b"), ("s", "coarse_s", "fine_s")):
        coarse_table, fine_table = tables[segment]
        parts[segment] = (float(coarse_table[codes[coarse]]), float(fine_table[codes[fine]] - fine_table[0]))
    return parts


def replay_holds(tables, states, lag, period_ns, flips):
    """Hold of each replayed state in ns, the first from the step's edge.

    A state is held for STEP_HOLD_CYCLES, or longer where the model's settled A + B lies close to a SAFF's flip
    point, so that what is left of the fine change at the judged edges is under half that margin, and where a
    segment's fine share moves by more than one fine step, until one step is left. A coarse change adds two
    cycles, in which its register takes the code.
    """
    holds = [STEP_HOLD_CYCLES * period_ns]
    for before, after in zip(states, states[1:]):
        old, new = table_parts(tables, before[1]), table_parts(tables, after[1])
        moved = sum(abs(new[segment][1] - old[segment][1]) for segment in "ab") * 1e9
        master = sum(sum(new[segment]) for segment in "ab") * 1e9
        margin = min(abs(master - flip) for flip in flips)
        settle = lag * math.log(max(1.0, 2 * moved / margin)) if margin > 0 else STEP_HOLD_LAGS * lag
        for segment, (_, fine) in tables.items():
            shift = abs(new[segment][1] - old[segment][1]) / ((fine[-1] - fine[0]) / (len(fine) - 1))
            settle = max(settle, lag * math.log(max(1.0, shift)))
        cycles = math.ceil(min(settle, STEP_HOLD_LAGS * lag) / period_ns) + STEP_JUDGED_CYCLES
        coarse = any(after[1][name] != before[1][name] for name in ("coarse", "coarse_b", "coarse_s"))
        holds.append(max(STEP_HOLD_CYCLES + (2 if coarse else 0), cycles) * period_ns)
    return holds


def replay_updates(holds, edge_ns, period_ns):
    """Update times of the replay in ns, each at STEP_PHASE of a period after a CK rising edge from the step's
    edge on, for holds that are whole periods."""
    updates, when = [], edge_ns + STEP_PHASE * period_ns
    for hold in holds:
        cycles = hold / period_ns
        if not hold > 0 or abs(cycles - round(cycles)) > 1e-6:
            raise measure.MeasureError(f"a hold of {hold:.4g} ns is not a whole number of {period_ns:.4g} ns periods")
        when += round(cycles) * period_ns
        updates.append(when)
    return updates


def judged_edges(time_, wave, segment, start, stop):
    """(input time, delay) of one segment's edges from start to stop, by sense, at least two of each."""
    in_p, in_n, out_p, out_n = SEGMENTS[segment]
    found = measure.delays(measure.crossings(time_, wave[in_p] - wave[in_n]),
                           measure.crossings(time_, wave[out_p] - wave[out_n]), start)
    picked = {sense: [(when, delay) for when, delay in found[sense] if when <= stop] for sense in ("rise", "fall")}
    if len(picked["rise"]) < 2 or len(picked["fall"]) < 2:
        raise measure.MeasureError(f"segment {segment}: fewer than two edges of a sense from {start:.4g} s")
    return picked


def window_decisions(time_, wave, volts, start, stop):
    """(main, guard, fall) at every CK# rising edge from start to stop, fall taken at the CK rising edge before."""
    ckb = measure.crossings(time_, wave["v(ckb)"] - wave["v(ck)"])
    edges = [when for when, sense in zip(*ckb) if sense > 0 and start < when <= stop]
    rises = [when for when, sense in zip(*ckb) if sense < 0 and start < when <= stop]
    main = measure.levels_before(time_, wave["v(pd_main)"], edges, volts / 2)
    guard = measure.levels_before(time_, wave["v(pd_guard)"], edges, volts / 2)
    fall = measure.levels_before(time_, wave["v(pd_fall)"], rises, volts / 2)
    return list(zip(main, guard, fall))


def model_decisions(time_, wave, volts, start, stop):
    """The model's main, guard and fall levels over the votes before stop, None for one that changed there."""
    inside = (time_ >= max(start, stop - STEP_VOTE_NS * 1e-9)) & (time_ < stop - 1e-9)
    if numpy.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no model samples before the update at {stop * 1e9:.1f} ns")
    found = []
    for name in MODEL_RECORDED:
        levels = set(bool(value) for value in wave[f"v({name})"][inside] > volts / 2)
        found.append(levels.pop() if len(levels) == 1 else None)
    return tuple(found)


def step_model(env, folder, tables, sense, lag, offset, preset):
    """The model's codes from the frequency step to the state after its first reversal, each with its start time
    and the model's SAFF levels that decided the update which ended it."""
    volts = float(env["SIGNOFF_VDD"])
    edge = step_edge_ns(STEP_AT_NS, 1e3 / CK_MHZ)
    step = edge * 1e-9
    say(f"loop model from preset coarse {preset[0]}, F {preset[1]}, K {preset[2]}, SAFF offset "
        f"{offset * 1e12:+.2f} ps; the period goes from {1e3 / CK_MHZ:.4f} to {STEP_PERIOD_NS:.4f} ns at the CK "
        f"rising edge at {edge:.3f} ns")
    files = loop_model_files(volts, CK_MHZ, tables, sense, lag, offset=offset * 1e9,
                             stop_ns=STEP_AT_NS + STEP_AFTER_NS, preset=preset, frequency_step=(edge, STEP_PERIOD_NS),
                             record=True)
    _, cpu = run_loop_model(folder, files)
    time_, wave = model_wave(folder / "model.txt",
                             MODEL_SAVED + [f"v({name})" for name in MODEL_RECORDED] + MODEL_CONTROLS, volts)
    codes = model_codes(wave, volts)
    # Judge the dither on F's held values, because a sample taken while fine_a moves from 11 to 12 reads 8
    before = time_ < step
    count = measure.held_sum(time_[before], {name: codes[name][before] for name in ("fine_a", "fine_b")})
    rose, held = measure.lock_held(time_[before], wave["v(locked)"][before], count, step - 200e-9)
    if not held:
        raise measure.MeasureError("the model did not lock and hold before the step")
    states = measure.code_updates(time_, codes, step)
    say(f"model locked at {rose * 1e9:.0f} ns; {len(states) - 1} updates after the step")
    # Follow the master in the controller's own frame, where a carry moves it by nothing
    end = measure.first_reversal([state["coarse"] * preset[2] + state["fine_a"] + state["fine_b"]
                                  for _, state in states])
    states = states[:end + 1]
    if states[0][1]["coarse_s"] != states[0][1]["coarse"]:
        raise measure.MeasureError("the model's slave was not loaded at the master's coarse code before the step")
    decided = [model_decisions(time_, wave, volts, when, later)
               for (when, _), (later, _) in zip(states, states[1:])]

    # The model's own delays at the end of each state against its tables
    for (when, state), (later, _) in zip(states, [*states[1:], (time_[-1], None)]):
        at = numpy.interp(later - 1e-9, time_, wave["v(s_control)"])
        low, high = tables["s"][0][0], tables["s"][0][-1] + tables["s"][1][-1] - tables["s"][1][0]
        parts = table_parts(tables, state)
        say(f"model state at {when * 1e9:.1f} ns: " + " ".join(f"{name} {state[name]}" for name in CODE_BUSES)
            + f"; A + B {sum(sum(parts[segment]) for segment in 'ab') * 1e12:.1f} ps, slave "
            f"{sum(parts['s']) * 1e12:.1f} ps (control {(low + at * (high - low)) * 1e12:.1f} ps)")
    return states, decided, cpu


def run_step(env, folder, tables, sense, lag, preset):
    """step_error_pct: the model's response to a frequency step of CK and DQS, replayed on the transistor core."""
    volts = float(env["SIGNOFF_VDD"])
    period_ns = STEP_PERIOD_NS
    period = period_ns * 1e-9

    # Sample with the main SAFF's aperture in place, as the model bench does
    offset, cpu = saff_offset(env, folder / "step_offset")
    try:
        states, decided, spent = step_model(env, folder / "step_model", tables, sense, lag, offset, preset)
    except measure.MeasureError as error:
        say(f"no step comparison: {error}")
        return cpu
    cpu += spent

    # Replay schedule: settle at 533 MHz, step the period at a CK rising edge, then each update at one phase of CK
    edge = step_edge_ns(STEP_SETTLE_NS, 1e3 / CK_MHZ)
    holds = replay_holds(tables, states, lag * 1e9, period_ns, [period_ns / 2 + offset * 1e9])
    updates = replay_updates(holds, edge, period_ns)
    say(f"replay on transistors: the period steps to {period_ns:.4f} ns at {edge:.3f} ns, then "
        + ", ".join(f"{hold:.2f}" for hold in holds) + " ns a state")
    schedule = [(time, state) for time, (_, state) in zip(updates, states[1:])]
    # Run a period past the last update, so the last judged edges reach the outputs
    time_, wave, spent = run_core(env, folder / "step_replay", states[0][1], updates[-1] + period_ns,
                                  nodes=STEP_NODES, schedule=schedule, step=(edge, period_ns))
    cpu += spent

    # Model on the replay schedule: coarse delays step, fine shares follow the lag
    starts = [0.0] + [time * 1e-9 for time in updates[:-1]]
    parts = [table_parts(tables, state) for _, state in states]
    targets = {segment: [(start, part[segment][1]) for start, part in zip(starts, parts)] for segment in "abs"}

    master, slave, model_master, model_slave, cycles, worst = [], [], [], [], [], 0.0
    for index, (start, stop) in enumerate(zip(starts, [time * 1e-9 for time in updates])):
        window = stop - STEP_JUDGED_CYCLES * period
        means, state_worst = {}, 0.0
        for segment in "abs":
            edges = judged_edges(time_, wave, segment, window, stop)
            gaps = {}
            for name, found in edges.items():
                fine = measure.lag_response(targets[segment], lag, [when for when, _ in found])
                gaps[name] = [delay - parts[index][segment][0] - share for (_, delay), share in zip(found, fine)]
                state_worst = max(state_worst, measure.spread(gaps[name]))
            every = [delay for sense in edges.values() for _, delay in sense]
            offset = numpy.mean([value for values in gaps.values() for value in values])
            means[segment] = (float(numpy.mean(every)), float(numpy.mean(every) - offset))
        worst = max(worst, state_worst)
        master.append(means["a"][0] + means["b"][0])
        model_master.append(means["a"][1] + means["b"][1])
        slave.append(means["s"][0])
        model_slave.append(means["s"][1])
        cycles.append(window_decisions(time_, wave, volts, window, stop))
        say(f"state {index}: A + B {master[-1] * 1e12:.2f} ps (model {model_master[-1] * 1e12:.2f}), slave "
            f"{slave[-1] * 1e12:.2f} ps (model {model_slave[-1] * 1e12:.2f}), repeat {state_worst * 1e12:.2f} ps, "
            "SAFFs "
            + " ".join("".join(str(int(level)) for level in cycle) for cycle in cycles[-1])
            + (f" against the model's {''.join('-' if level is None else str(int(level)) for level in decided[index])}"
               if index < len(decided) else ""))

    differ = measure.differing_decisions(decided, cycles[:len(decided)])
    figure("step_updates", len(states) - 1)
    figure("step_decisions_differ", differ)
    figure("step_repeat_ps", worst * 1e12)
    figure("step_cpu_s", cpu)
    moved = len({(state["coarse_s"], state["fine_s"]) for _, state in states}) > 1
    master_pct, slave_pct = measure.step_errors(model_master, master, STEP_PS * 1e-12,
                                                model_slave if moved else None, slave if moved else None)
    figure("step_error_master_pct", master_pct)
    if slave_pct is None:
        say("the slave's codes did not move over the replay, so only the master's form is taken")
    else:
        figure("step_error_slave_pct", slave_pct)
    if differ:
        say(f"{differ} SAFF decisions on transistors differ from the model's, so the replay does not stand for the "
            "loop and no step_error_pct is given")
    elif worst > SPREAD_LIMIT:
        say("the transistors' delays less the model's on the replay schedule did not repeat within 0.5 ps, so no "
            "step_error_pct is given")
    else:
        figure("step_error_pct", max(master_pct, slave_pct or 0.0))
    return cpu


def run_duty(env, folder, tables, sense, lag):
    """slave_error_duty_ps: transistor reference cycles at 47% and 53% CK duty, at the codes the model locks at."""
    volts = float(env["SIGNOFF_VDD"])
    period = 1e-6 / CK_MHZ
    cpu, errors = 0.0, {}
    for tag, duty in DUTIES.items():
        # Lock from reset, because from a preset inside the tie band Track takes the preset as the band's edge
        stop = LOCK_WINDOW_CYCLES[duty] * period * 1e9
        say(f"loop model at CK duty {duty:.2f} from reset, {stop:.0f} ns")
        run = folder / f"duty_model_{tag}"
        _, spent = run_loop_model(run, loop_model_files(volts, CK_MHZ, tables, sense, lag, duty, stop_ns=stop))
        cpu += spent
        time_, wave = model_wave(run / "model.txt", volts=volts)
        codes = model_codes(wave, volts)
        # Off 50% duty the master moves between the tie band's two edges, so the hold is read on the slave's code
        rose, held = measure.lock_held(time_, wave["v(locked)"], 64 * codes["coarse_s"] + codes["fine_s"],
                                       time_[-1] - LOCK_HOLD_NS * 1e-9)
        if not held:
            say(f"the model did not lock and hold at CK duty {duty:.2f}, so that duty has no figure")
            continue
        final = {name: int(code[-1]) for name, code in codes.items()}
        say(f"model locked at {rose * 1e9:.0f} ns: " + " ".join(f"{name} {code}" for name, code in final.items()))

        start = TABLE_SETTLE_NS * 1e-9
        stop = start + DUTY_JUDGED_CYCLES * period
        time_, wave, spent = run_core(env, folder / f"duty_{tag}", final, stop * 1e9 + 0.3, nodes=DUTY_NODES,
                                      duty=duty, held=True)
        cpu += spent
        picked = segment_delays(time_, wave, "s", start, stop)
        spread = max(measure.spread(picked["rise"]), measure.spread(picked["fall"]))
        say(f"slave at CK duty {duty:.2f}: rising {numpy.mean(picked['rise']) * 1e12:.2f} ps, falling "
            f"{numpy.mean(picked['fall']) * 1e12:.2f} ps, spread {spread * 1e12:.2f} ps")
        if spread > SPREAD_LIMIT:
            say(f"the slave's delays at CK duty {duty:.2f} did not repeat within 0.5 ps, so that duty has no figure")
            continue
        errors[tag] = abs(measure.worst([delay - period / 4 for delay in picked["rise"] + picked["fall"]]))
        figure(f"slave_error_{tag}_ps", errors[tag] * 1e12)
    figure("duty_cpu_s", cpu)
    if len(errors) == len(DUTIES):
        figure("slave_error_duty_ps", max(errors.values()) * 1e12)
    return cpu

# Loop model

# d_cosim vector positions of the controller wrapper, least significant bit first. F is fine_a + fine_b.
CONTROLLER_IN = ["clk", "rstn", "ck", "pd_main", "pd_guard", "pd_fall", "gate_state", "gate_en_in", "phy_idle",
                 "preset_valid", *(f"preset_coarse{bit}" for bit in range(4)),
                 *(f"preset_fine{bit}" for bit in range(5)), *(f"preset_k{bit}" for bit in range(5)),
                 "preset_k_valid"]
CONTROLLER_OUT = [*(f"cm{bit}" for bit in range(4)), "load_m", *(f"fa{bit}" for bit in range(4)),
                  *(f"fb{bit}" for bit in range(4)), *(f"cs{bit}" for bit in range(4)),
                  *(f"fs{bit}" for bit in range(4)), "load_s", "dload_s", "gate_en", "locked",
                  *(f"cb{bit}" for bit in range(4)), "loss_of_lock", "cal_failed", "ck_active"]
# Signals that the model itself makes, so they reach the controller without a bridge
MODEL_MADE = ("ck", "pd_main", "pd_guard", "pd_fall", "gate_state")
# The loop model's print step and largest step. The delay model holds its input once a print step and rounds its
# delay to whole steps, so an edge that leaves it lands up to a step off its control (-5.6 to +1.1 ps at 5 ps, model
# bench at tt, commit 13a0cc4).
# At 10 ps that put single slave edges 20 to 22 ps off T/4 after the gap.
MODEL_STEP_PS = 5
RELEASE_NS = 10.0
LOCK_RUN_NS = 2400.0
# CK cycles from reset in a lock run: the limit with room for the hold check, and more off 50% duty, where Track
# crosses the tie band before it locks
LOCK_WINDOW_CYCLES = {0.5: 1200, 0.47: 1800, 0.53: 1800}
LOCK_HOLD_NS = 200.0
TABLE_CODE = 3
# Settling before the judged cycles, by frequency. At tt and ff every table delay read from these times repeats
# within 0.4 ps over two cycles and lies within 0.2 ps of its value 8 ns in.
MODEL_TABLE_SETTLE_NS = {"533": 6.0, "333": 4.0}
MODEL_TABLE_CYCLES = 2
CHANGE_CYCLES = 1
LAG_STEP_NS = 2.0
# About five of vctrl's time constants at ss (21 ns), so the fit sees a settled end
LAG_RUN_NS = 100.0
SEQUENCE_CYCLES = 5
GAP_LENGTH_NS = 1000.0
AFTER_GAP_NS = 1200.0
RELOCK_TOLERANCE = 20e-12
# The model's own nodes and the controller's outputs that the figures read
MODEL_LOGIC = ["dqs", "strobe", "gate_state", "locked", "ck_active", "loss_of_lock", "cal_failed",
                 *(f"{bus}{bit}" for bus in ("cm", "cb", "fa", "fb", "cs", "fs") for bit in range(4))]
MODEL_SAVED = ["v(ck)", "v(dqs)", "v(seg_p)", "v(s_control)",
               *(f"v({name}_seen)" if name == "dqs" else f"v({name})" for name in MODEL_LOGIC)]
# What a step run records besides: the SAFF outputs and each segment's control
MODEL_RECORDED = ["pd_main", "pd_guard", "pd_fall"]
# The logic's nodes that the figures read, by the name the figures use, and the event node in digital.vcd
MODEL_EVENTS = {f"v({name}_seen)" if name == "dqs" else f"v({name})": f"d_{name}"
                for name in MODEL_LOGIC + MODEL_RECORDED}
# The strobe's event edge lags the slave's delay by a quarter of the 50 ps source edge, the delay model's snap to
# the time step and the gates, 10 to 29 ps (model bench at tt, commit 13a0cc4)
EDGE_REACH = 50e-12
MODEL_CONTROLS = [f"v({name}_control)" for name in "ab"]


def table_run_deck(env, period_ns, stop_ns, units, parked=False):
    """Segments with the core's loads, each driven as segment B is, for the model's tables.

    units maps a name to (coarse, fine, change), where change = (ns, coarse, fine) moves the codes once, the
    coarse code through its register. parked holds every input low, so only the fine bias moves.
    """
    volts = float(env["SIGNOFF_VDD"])
    high = period_ns / 2 - 0.05
    if len(units) > 3:
        raise SystemExit("dll_bench: one bias reference feeds at most three segments")
    lines = [
        "* segment table run for the loop model",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *inline(ROOT / "cells" / "segment.sp"),
        f"vsup vdd 0 {volts}",
        f"vhigh high 0 {volts}",
        "xbias ibias_0 ibias_1 ibias_2 vdd 0 bias_ref",
    ]
    if parked:
        lines += ["vinp src_p 0 0", f"vinn src_n 0 {volts}"]
    else:
        lines += [f"vinp src_p 0 pulse(0 {volts} 1n 50p 50p {high:.4f}n {period_ns:.4f}n)",
                  f"vinn src_n 0 pulse({volts} 0 1n 50p 50p {high:.4f}n {period_ns:.4f}n)"]
    for index, (name, (coarse, fine, change)) in enumerate(units.items()):
        lines.append(f"* segment {name}, coarse {coarse} fine {fine}")
        for bus, code, later in (("c", coarse, None if change is None else change[1]),
                                 ("f", fine, None if change is None else change[2])):
            for bit in range(4):
                level = volts * (code >> bit & 1)
                if change is None or later == code:
                    lines.append(f"v{bus}{bit}_{name} {bus}{bit}_{name} 0 {level}")
                else:
                    lines.append(f"v{bus}{bit}_{name} {bus}{bit}_{name} 0 pwl(0 {level} {change[0]:.4f}n {level} "
                                 f"{change[0] + 0.05:.4f}n {volts * (later >> bit & 1)})")
        lines += [
            f"xdrive_{name} src_p src_n high high in_p_{name} in_n_{name} drive_state_{name} vdd 0 strobe_gate",
            f"xdut_{name} in_p_{name} in_n_{name} out_p_{name} out_n_{name} "
            + " ".join(f"c{bit}_{name}" for bit in range(4)) + " high 0 "
            + " ".join(f"f{bit}_{name}" for bit in range(4)) + f" high high state_{name} ibias_{index} vdd 0 segment",
            "* loads as on segment B's nets",
            f"xtapin_{name} in_p_{name} in_n_{name} tin_p_{name} tin_n_{name} vdd 0 tap",
            f"xtin1_{name} 0 tin_p_{name} tin_n_{name} vdd 0 saff_dummy",
            f"xtin2_{name} 0 tin_n_{name} tin_p_{name} vdd 0 saff_dummy",
            f"xentp_{name} out_p_{name} vdd 0 entry_dummy",
            f"xentn_{name} out_n_{name} vdd 0 entry_dummy",
            f"xtapout_{name} out_p_{name} out_n_{name} tout_p_{name} tout_n_{name} vdd 0 tap",
            f"xtout1_{name} 0 tout_p_{name} tout_n_{name} vdd 0 saff_dummy",
            f"xtout2_{name} 0 tout_n_{name} tout_p_{name} vdd 0 saff_dummy",
        ]
    # Hold the code registers' latches at each unit's code through the operating point, as the core decks do
    lines += register_holds([(f"xdut_{name}.xcoarse", coarse) for name, (coarse, _, _) in units.items()], volts)
    if parked:
        nodes = [f"v(xdut_{name}.vctrl)" for name in units]
        command = f"tran 10p {stop_ns:.3f}n 0 200p"
    else:
        nodes = [f"v({node}_{name})" for name in units for node in ("in_p", "in_n", "out_p", "out_n")]
        command = f"tran 5p {stop_ns:.3f}n 0 {period_ns / STEPS_A_CYCLE * 1e3:.2f}p"
    return "\n".join([*lines, ".options method=trap klu bypass=0", ".save " + " ".join(nodes),
                      *transient(command, "table.txt", nodes)])


def table_edges(folder, name):
    """Input and output edges of one segment of a table run."""
    nodes = [f"v({node}_{name})" for node in ("in_p", "in_n", "out_p", "out_n")]
    time_, (in_p, in_n, out_p, out_n) = measure.read_columns(folder / "table.txt", nodes)
    return measure.crossings(time_, in_p - in_n), measure.crossings(time_, out_p - out_n)


def repeated_delay(edges, start, end):
    """Mean delay over a window and the larger spread of its rising and falling delays."""
    picked = measure.window_delays(*edges, start * 1e-9, end * 1e-9)
    return (float(numpy.mean(picked["rise"] + picked["fall"])),
            max(measure.spread(picked["rise"]), measure.spread(picked["fall"])))


def fine_lag(env, folder):
    """vctrl's first-order time constant for a fine step from code 0 to 15, from a run with the input parked."""
    say(f"fine bias run: code 0 to 15 at {LAG_STEP_NS:.0f} ns, input parked")
    _, cpu = ngspice(table_run_deck(env, 1.0, LAG_RUN_NS, {"lag": (0, 0, (LAG_STEP_NS, 0, 15))}, parked=True),
                     folder, "table")
    time_, (vctrl,) = measure.read_columns(folder / "table.txt", ["v(xdut_lag.vctrl)"])
    lag = measure.lag_constant(time_, vctrl, LAG_STEP_NS * 1e-9)
    figure("model_fine_lag_ns", lag * 1e9)
    # The fit needs a settled end, so the last tenth of the run must hold within 1% of the swing.
    tail = vctrl[time_ >= 0.9 * time_[-1]]
    swing = abs(vctrl[-1] - numpy.interp(LAG_STEP_NS * 1e-9, time_, vctrl))
    if swing == 0 or numpy.ptp(tail) > 0.01 * swing:
        raise SystemExit(f"dll_bench: vctrl did not settle within {LAG_RUN_NS:.0f} ns of the fine step")
    return lag, cpu


# The main SAFF's aperture in place: the data's edge is shifted against CK#'s by a bisection over this
# bracket, so an offset outside it fails the search.
OFFSET_BRACKET_PS = 200.0
OFFSET_HALVINGS = 10
OFFSET_FIRST_CK_NS = 0.3
# Each decision is read late in the period of its sample, just before the next sample, because with a slow
# data path the amplifier can take most of its evaluation phase to resolve.
OFFSET_READ_SHARE = 0.9
OFFSET_TRIAL = re.compile(r"^offset_trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def saff_offset_deck(env, period_ns, bracket_ps=OFFSET_BRACKET_PS, halvings=OFFSET_HALVINGS):
    """The main SAFF with the core's nets and loads, its pins and data driven by copies of a segment's output
    stage, and a bisection of the data's rising edge against the second rising edge of CK#."""
    volts = float(env["SIGNOFF_VDD"])
    first = OFFSET_FIRST_CK_NS
    judged = first + 1.5 * period_ns
    high = period_ns / 2 - 0.05

    # The data pair rests low, so the sample before the judged one reads low, and rises once near the judged
    # CK# edge.
    start, end = (f"{{{when:.4f}e-9+shift}}" for when in (judged - 0.025, judged + 0.025))
    data_p = f"0 0 {start} 0 {end} {volts}"
    data_n = f"0 {volts} {start} {volts} {end} 0"
    return "\n".join([
        "* main SAFF aperture in place",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"vsup vdd 0 {volts}",
        f"vext vdd_ext 0 {volts}",
        ".param shift = 0",
        "* CK and CK# through copies of a segment's output stage, as the core's pins are driven",
        f"vck ck_src 0 pulse(0 {volts} {first - 0.025:.4f}n 50p 50p {high:.4f}n {period_ns:.4f}n)",
        f"vckb ckb_src 0 pulse({volts} 0 {first - 0.025:.4f}n 50p 50p {high:.4f}n {period_ns:.4f}n)",
        "xdrvck ck_src ckb_src vdd_ext vdd_ext ck ckb drvck_state vdd_ext 0 strobe_gate",
        "xentck ck vdd 0 entry_dummy",
        "xentckb ckb vdd 0 entry_dummy",
        "xtapck ckb ck clock clock_b vdd 0 tap",
        "* segment B's output stage and its loads",
        f"vsrcp src_p 0 pwl({data_p})",
        f"vsrcn src_n 0 pwl({data_n})",
        "xdrive src_p src_n vdd vdd seg_p seg_n drive_state vdd 0 strobe_gate",
        "xentp seg_p vdd 0 entry_dummy",
        "xentn seg_n vdd 0 entry_dummy",
        "xtapd seg_p seg_n data_p data_n vdd 0 tap",
        "* main SAFF, with the guard and fall SAFFs' inputs as loads",
        "xmain clock data_p data_n q qb vdd 0 saff",
        "xguard clock guard_p guard_n vdd 0 saff_dummy",
        "xfall clock_b data_n data_p vdd 0 saff_dummy",
        "xguard2 clock_b guard_n guard_p vdd 0 saff_dummy",
        "vguardp guard_p 0 0",
        f"vguardn guard_n 0 {volts}",
        ".options method=trap klu bypass=0",
        ".save v(ck) v(ckb) v(seg_p) v(seg_n) v(q) v(qb)",
        ".control",
        "set num_threads=1",
        f"let lo = {-bracket_ps:g}e-12",
        f"let hi = {bracket_ps:g}e-12",
        "let trial = 0",
        f"while trial < {halvings + 2}",
        "  if trial = 0",
        "    let point = lo",
        "  else",
        "    if trial = 1",
        "      let point = hi",
        "    else",
        "      let point = (lo + hi) / 2",
        "    end",
        "  end",
        "  alterparam shift = $&point",
        "  reset",
        f"  tran 1p {judged + OFFSET_READ_SHARE * period_ns + 0.05:.4f}n 0 4p",
        "  let pins = v(ckb) - v(ck)",
        "  let data = v(seg_p) - v(seg_n)",
        "  let out = v(q) - v(qb)",
        "  unlet pin_cross",
        "  unlet data_cross",
        "  unlet decision",
        "  unlet before",
        "  meas tran pin_cross when pins=0 rise=2",
        f"  meas tran data_cross when data=0 rise=1 td={judged - period_ns / 4:.4f}n",
        f"  meas tran decision find out at={judged + OFFSET_READ_SHARE * period_ns:.4f}n",
        f"  meas tran before find out at={judged - (1 - OFFSET_READ_SHARE) * period_ns:.4f}n",
        "  * A failed measure leaves its vector unset, so the next line stops the run with an error.",
        "  let skew = data_cross - pin_cross",
        "  let taken = (decision gt 0)",
        "  set skew_text = \"$&skew\"",
        "  set taken_text = \"$&taken\"",
        "  set decision_text = \"$&decision\"",
        "  set before_text = \"$&before\"",
        "  echo offset_trial $skew_text $taken_text $decision_text $before_text",
        "  destroy all",
        "  let taken = $taken_text",
        "  if trial > 1",
        "    if taken = 1",
        "      let lo = point",
        "    else",
        "      let hi = point",
        "    end",
        "  end",
        "  let trial = trial + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])


def offset_trials(log, volts, halvings=OFFSET_HALVINGS):
    """The (skew, taken) pairs of the offset search's log. Every sample must have resolved to a full level, and
    the one before the judged sample must have read the data low."""
    found = OFFSET_TRIAL.findall(log)
    if len(found) != halvings + 2:
        raise measure.MeasureError(f"{len(found)} offset trials in the log, expected {halvings + 2}")
    trials = []
    for skew, taken, decision, before in found:
        try:
            skew, taken, decision, before = float(skew), float(taken), float(decision), float(before)
        except ValueError:
            raise measure.MeasureError(f"an offset trial reads {skew} {taken} {decision} {before}") from None
        if abs(decision) < volts / 2 or abs(before) < volts / 2:
            raise measure.MeasureError(f"a SAFF output pair read {decision:.3g} V, unresolved")
        if before > 0:
            raise measure.MeasureError("the sample before the judged one read the data high")
        trials.append((skew, taken > 0.5))
    return trials


def saff_offset(env, folder, bracket_ps=OFFSET_BRACKET_PS, halvings=OFFSET_HALVINGS, name="model_saff_offset"):
    """The main SAFF's aperture offset in place at 533 MHz, positive where it samples after the CK# crossing."""
    volts = float(env["SIGNOFF_VDD"])
    say(f"SAFF aperture run: bisection over +-{bracket_ps:.0f} ps, {halvings} halvings")
    log, cpu = ngspice(saff_offset_deck(env, 1e3 / CK_MHZ, bracket_ps, halvings), folder, "offset")
    try:
        offset, resolution = measure.aperture_offset(offset_trials(log, volts, halvings))
    except measure.MeasureError as error:
        raise SystemExit(f"dll_bench: SAFF aperture run in {folder}: {error}") from None
    figure(f"{name}_ps", offset * 1e12)
    figure(f"{name}_resolution_ps", resolution * 1e12)
    return offset, cpu


def model_table(env, folder, mhz):
    """A segment's delay table at one frequency and the input edge sense that first carries a coarse change.

    One transistor run holds three segments from their own operating points, at coarse 0 fine 0, coarse 0 fine 15
    and coarse TABLE_CODE fine 0, and reads each where its delay repeats. The first then moves to coarse
    TABLE_CODE through its register.
    """
    period_ns = 1e3 / mhz
    tag = f"{mhz:.0f}"
    judged = MODEL_TABLE_CYCLES * period_ns

    # Judge the cycles up to the first rising input edge that leaves the settling time before them, and move the
    # code an eighth of a period after that edge
    edge = 1 + math.ceil((MODEL_TABLE_SETTLE_NS[tag] + judged - 1) / period_ns) * period_ns
    start, change = edge - judged - 0.01, edge + period_ns / 8
    stop = change + CHANGE_CYCLES * period_ns + 1.5
    units = {"zero": (0, 0, (change, TABLE_CODE, 0)), "fine": (0, 15, None), "coarse": (TABLE_CODE, 0, None)}
    say(f"segment table run at {tag} MHz: coarse 0 and {TABLE_CODE} at fine 0, coarse 0 at fine 15, judged from "
        f"{start:.2f} to {edge:.2f} ns; coarse {TABLE_CODE} loaded at {change:.2f} ns")
    _, cpu = ngspice(table_run_deck(env, period_ns, stop, units), folder, "table")
    edges = {name: table_edges(folder, name) for name in units}
    read = {name: repeated_delay(edges[name], start, edge - 0.01) for name in units}
    zero, fine_end, coarse = (read[name][0] for name in units)
    worst = max(spread for _, spread in read.values())
    say(f"delays at {tag} MHz: " + ", ".join(f"{name} {delay * 1e12:.1f} ps (spread {spread * 1e12:.2f} ps)"
                                              for name, (delay, spread) in read.items()))
    figure(f"model_table_spread_ps_{tag}", worst * 1e12)
    if worst > SPREAD_LIMIT:
        raise SystemExit(f"dll_bench: the segment's delays at {tag} MHz did not repeat within 0.5 ps")
    table = measure.fitted_table(zero, fine_end, coarse, TABLE_CODE)

    # Find the edge that first carries the coarse change, and how far it lands from the settled delay
    found = measure.delays(*edges["zero"], start=start * 1e-9)
    sense, order = measure.first_changed_edge(found, change * 1e-9, zero, coarse - zero)
    first = measure.first_after(found, change * 1e-9, order)
    figure(f"model_table_min_ps_{tag}", zero * 1e12)
    figure(f"model_table_coarse_step_ps_{tag}", (coarse - zero) / TABLE_CODE * 1e12)
    figure(f"model_table_fine_range_ps_{tag}", (fine_end - zero) * 1e12)
    figure(f"model_coarse_edge_{tag}", sense)
    figure(f"model_coarse_edge_order_{tag}", order)
    figure(f"model_coarse_first_error_ps_{tag}", (first - coarse) * 1e12)
    return table, sense, cpu


def code_weights(name, delays, low, span):
    """The real weights of a code's four bits for the delay model's control share, bit 0 carrying the share at
    code 0. The table must be linear in its code, as fitted tables are, because the bits add up."""
    delays = numpy.asarray(delays)
    step = (delays[-1] - delays[0]) / (len(delays) - 1)
    if len(delays) != 16 or numpy.max(numpy.abs(delays - delays[0] - step * numpy.arange(16))) > 1e-15:
        raise SystemExit(f"dll_bench: the {name} table is not linear in its code")
    first = (delays[0] - low) / span
    levels = [(first, first + step / span)] + [(0.0, step * 2 ** bit / span) for bit in range(1, 4)]
    return [f".model {name}_bit{bit}_m d_to_real(zero={zero:.10f} one={one:.10f} delay=1f)"
            for bit, (zero, one) in enumerate(levels)]


LOOP_MODEL = ROOT / "model" / "loop.sp"
STIMULUS = ROOT / "model" / "stimulus"


def loop_model_files(volts, mhz, table, sense, lag, duty=0.5, offset=0.0, stop_ns=LOCK_RUN_NS, preset=None,
                     frequency_step=None, slave_codes=None, gap=None, record=False, max_step_ps=MODEL_STEP_PS,
                     drift=None):
    """The files that model/loop.sp includes for one run, by name: the corner's parameters, the segment tables
    and the stimulus.

    table is one (coarse, fine) table for every segment, or a dict of them by segment (a, b, s). offset is the
    SAFF aperture offset in ns. preset = (coarse, F, K) starts from preset codes, and frequency_step = (edge in
    ns, later period in ns) lengthens CK's and DQS's period from that CK rising edge on. slave_codes = [(ns,
    coarse, fine), ...] drives the slave's code and load request from a sequence instead of the controller, with
    the gate held open. gap = (start, length) in ns stops CK, parked low, for that stretch, and the PHY reads
    without a break from 100 ns before it. record also saves the three SAFF outputs and A's and B's controls.
    A third element of frequency_step, a CK rising edge of the later period in ns, takes the period back there.
    drift = (start, length, share) in ns scales every segment's delay by 1 + share over that ramp.
    """
    if frequency_step is not None and gap is not None:
        raise SystemExit("dll_bench: the loop model takes a frequency step or a CK gap, not both")
    # The sources run on the period as written to 0.1 ps, as the core's do. The gap and the step's switch are
    # placed on the exact period.
    period = 1e3 / mhz
    tables = table if isinstance(table, dict) else {name: table for name in "abs"}
    coarse, fine, k_span = (0, 0, 0) if preset is None else preset
    corner = [
        f"* loop model at {mhz:.0f} MHz, CK duty {duty:.2f}",
        f".param vdd = {volts:g}",
        f".param period = {round(period, 4):.4f}n",
        f".param duty = {duty:g}",
        f".param dqs_after = {DQS_AFTER_CK_NS:g}n",
        f".param offset = {offset:.4f}n",
        f".param lag = {lag:.6g}",
        f".param step_on_n = {1 if sense > 0 else 0}",
        f".param release = {RELEASE_NS:g}n",
        f".param preset_valid = {0 if preset is None else 1}",
        f".param preset_coarse = {coarse}",
        f".param preset_fine = {fine}",
        f".param preset_k = {k_span}",
        f".param stop = {stop_ns:.1f}n",
        f".param max_step = {max_step_ps:g}p",
        f'.model ctrl_m d_cosim(simulation="{cosim_library("dll_ctrl_cosim")}" delay=500p)',
    ]

    # Segment tables: each delay model spans its segment's shortest to longest delay
    curves = ["* segment delays and their code weights"]
    for name, segment_table in tables.items():
        coarse_delays, fine_delays = segment_table
        low, span = delay_range(segment_table, None if drift is None else drift[2])
        curves += [f".model seg_{name}_m delay(has_delay_cnt=true delmin={low * 1e9:.6f}n "
                   f"delmax={(low + span) * 1e9:.6f}n)",
                   f".param seg_{name}_floor = {low / span:.8f}",
                   *code_weights(f"coarse_{name}", coarse_delays, low, span),
                   *code_weights(f"fine_{name}", fine_delays, fine_delays[0], span)]

    # Stimulus: one file of each kind from model/stimulus, and the data that they read
    files = {}
    stimulus = ["* stimulus"]
    if frequency_step is not None:
        stimulus += [f".param step_edge = {frequency_step[0]:.4f}n",
                     f".param step_switch = {step_switch_ns(frequency_step[0], period, duty):.4f}n",
                     f".param later_period = {frequency_step[1]:.4f}n"]
        if len(frequency_step) > 2:
            stimulus += [f".param back_edge = {frequency_step[2]:.4f}n",
                         f".param back_switch = {step_switch_ns(frequency_step[2], frequency_step[1], duty):.4f}n",
                         f".include {STIMULUS / 'clocks_step_back.sp'}"]
        else:
            stimulus.append(f".include {STIMULUS / 'clocks_step.sp'}")
    elif gap is not None:
        # Stop CK from the first CK falling edge after the gap's start, for whole periods
        first = 1 + math.ceil((gap[0] - 1) / period) * period + duty * period
        last = first + math.ceil(gap[1] / period) * period
        stimulus += [f".param gap_first = {first:.4f}n", f".param gap_last = {last:.4f}n",
                     f".include {STIMULUS / 'clocks_gap.sp'}"]
    else:
        stimulus.append(f".include {STIMULUS / 'clocks.sp'}")
    # With a gap the last idle window ends at least 100 ns before the read that spans it
    reads_end = stop_ns + 1000.0
    if gap is not None:
        reads_end = max((start + 200.0 for start in range(400, int(gap[0]) - 200, 500)), default=1.0)
    stimulus += [f".param reads_end = {reads_end:.1f}n", f".include {STIMULUS / 'reads.sp'}",
                 *preset_levels(preset)]
    if slave_codes is None:
        stimulus.append(f".include {STIMULUS / 'slave_controller.sp'}")
    else:
        stimulus.append(f".include {STIMULUS / 'slave_sequence.sp'}")
        files["sequence.sp"] = "\n".join(sequence_sources(volts, slave_codes)) + "\n"
    if record:
        stimulus.append(f".include {STIMULUS / 'record.sp'}")
    if drift is None:
        stimulus.append(f".include {STIMULUS / 'no_drift.sp'}")
    else:
        stimulus += [f".param drift_start = {drift[0]:.3f}n", f".param drift_time = {drift[1]:.3f}n",
                     f".param drift_total = {drift[2]:g}", f".include {STIMULUS / 'drift.sp'}"]
    files.update({"corner.sp": "\n".join(corner) + "\n", "tables.sp": "\n".join(curves) + "\n",
                  "stimulus.sp": "\n".join(stimulus) + "\n"})
    return files


def preset_levels(preset):
    """The controller's preset inputs as logic constants, from (coarse, F, K) or None."""
    valid = preset is not None
    coarse, fine, k_span = preset if valid else (0, 0, 0)
    bits = {"preset_valid": valid, "preset_k_valid": valid,
            **{f"preset_coarse{bit}": coarse >> bit & 1 for bit in range(4)},
            **{f"preset_fine{bit}": fine >> bit & 1 for bit in range(5)},
            **{f"preset_k{bit}": k_span >> bit & 1 for bit in range(5)}}
    return ["* preset codes", *(f"a{name} d_{name} {'pullup_m' if level else 'pulldown_m'}"
                                for name, level in bits.items())]


def delay_range(table, drift=None):
    """A segment delay model's shortest delay and span. With a drift share the range widens by that share and one
    percent more each way, since the model clamps its control to 0 to 1."""
    coarse_delays, fine_delays = table
    low = coarse_delays[0]
    high = coarse_delays[-1] + fine_delays[-1] - fine_delays[0]
    if drift is not None:
        margin = abs(drift) + 0.01
        low, high = low * (1 - margin), high * (1 + margin)
    return low, high - low


def run_loop_model(folder, files):
    """Write one run's included files into folder and run model/loop.sp there."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return ngspice(None, folder, "model", deck_path=LOOP_MODEL)


def sequence_sources(volts, codes):
    """Slave code sources from a list of (ns, coarse, fine)."""
    lines = ["* slave code sequence"]
    names = [*(f"sweep_c{bit}" for bit in range(4)), *(f"sweep_f{bit}" for bit in range(4))]
    for index, name in enumerate(names):
        points, level = ["0 0"], 0.0
        for when, coarse, fine in codes:
            later = volts * ((coarse >> index if index < 4 else fine >> (index - 4)) & 1)
            points.append(f"{when:.4f}n {level} {when + 0.01:.4f}n {later}")
            level = later
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return lines


def transition_sequence(period_ns, start_ns, hold_cycles, k_fine=8):
    """Every coarse load and carry of the slave, up and down, each held for hold_cycles.

    A load moves coarse by one at fixed fine; a carry moves coarse by one and fine by k_fine the other way.
    """
    codes, when = [], start_ns
    states = [(0, 0)]
    for coarse in range(15):
        states += [(coarse + 1, 0), (coarse, 0), (coarse, k_fine), (coarse + 1, 0), (coarse, k_fine)]
    for coarse, fine in states:
        codes.append((when, coarse, fine))
        when += hold_cycles * period_ns
    return codes, when


def carry_fine(table):
    """Slave fine codes that one coarse step spans, as a carry moves them."""
    coarse, fine = table
    return max(1, min(15, round(float(numpy.mean(numpy.diff(coarse))) / ((fine[-1] - fine[0]) / 15))))


def model_wave(path, names=MODEL_SAVED, volts=None):
    """The loop model's saved nodes by v(name). Analog nodes come from the deck's wrdata file, under their bare
    names. With volts, the logic's nodes come from digital.vcd beside it, each as its level in volts at every
    analog time point."""
    analog = [name for name in names if volts is None or name not in MODEL_EVENTS]
    time_, values = measure.read_columns(path, [name[2:-1] for name in analog])
    wave = dict(zip(analog, values))
    events = [name for name in names if name not in wave]
    if events:
        changes = measure.read_vcd(Path(path).parent / "digital.vcd", [MODEL_EVENTS[name] for name in events])
        for name in events:
            wave[name] = measure.sampled_levels(changes[MODEL_EVENTS[name]], time_, volts)
    return time_, wave


def strobe_edges(time_, wave, volts, table, drift=None):
    """The strobe's edges, each at its DQS edge plus the slave's delay from its control. The delay model's own
    output snaps to the time step, by -5.6 to +1.1 ps at a 5 ps step."""
    return measure.controlled_edges(measure.crossings(time_, wave["v(strobe)"] - volts / 2),
                                    dqs_edges(time_, wave, volts), time_, slave_delay(wave, table, drift),
                                    EDGE_REACH)


def dqs_edges(time_, wave, volts):
    return measure.crossings(time_, wave["v(dqs)"] - volts / 2)


def gate_opened(time_, wave, volts):
    opened = [when for when, sense in zip(*measure.crossings(time_, wave["v(gate_state)"] - volts / 2)) if sense > 0]
    if not opened:
        raise measure.MeasureError("the strobe gate never opened")
    return opened[0]


def final_codes(time_, wave, volts):
    """The master's coarse code and F at the end of a model run."""
    last = time_ >= time_[-1] - 1e-9
    coarse = measure.bits_to_code([wave[f"v(cm{bit})"][last] for bit in range(4)], volts)
    count = sum(measure.bits_to_code([wave[f"v({bus}{bit})"][last] for bit in range(4)], volts) for bus in ("fa", "fb"))
    return int(coarse[-1]), int(count[-1])


# Strobe gate cases, in ns, as model/stimulus/gate_cases.sp places them
GATE_CASES = {"parked_low": (8.0, 24.0), "parked_high": (24.0, 48.0), "closed": (48.0, 58.0),
              "reset_in_high_phase": (58.0, 74.0)}
GATE_CASES_NS = 74.0
GATE_CASES_MODEL = ROOT / "model" / "gate_cases.sp"
GATE_CASES_STIMULUS = STIMULUS / "gate_cases.sp"
GATE_CASE_SHARE = 0.01


def gate_cell_deck(env):
    """The strobe gate cell on the gate cases, driven and loaded as the slave's gate is."""
    volts = float(env["SIGNOFF_VDD"])
    nodes = ["v(out_p)", "v(out_n)"]
    return "\n".join([
        "* strobe gate cases on the cell",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".param vdd = {volts:g}",
        f".include {GATE_CASES_STIMULUS}",
        f"vsup vdd 0 {volts}",
        "* DQS through a copy of a segment's output stage",
        "xdrive src_p src_n vdd vdd in_p in_n drive_state vdd 0 strobe_gate",
        "xdut in_p in_n en rstn out_p out_n state vdd 0 strobe_gate",
        "* loads as on the slave's output",
        "xentp out_p vdd 0 entry_dummy",
        "xentn out_n vdd 0 entry_dummy",
        "xtapout out_p out_n tout_p tout_n vdd 0 tap",
        "xtout1 0 tout_p tout_n vdd 0 saff_dummy",
        "xtout2 0 tout_n tout_p vdd 0 saff_dummy",
        ".options method=trap klu bypass=0",
        ".save " + " ".join(nodes),
        *transient(f"tran 5p {GATE_CASES_NS:g}n 0 10p", "gate.txt", nodes),
    ])


def case_pulses(edges):
    return {name: measure.window_pulses(edges, start * 1e-9, stop * 1e-9) for name, (start, stop) in GATE_CASES.items()}


def gate_cases(env, folder):
    """model_gate_cases_failed: the gate cases on the strobe gate cell and on the model's gate, compared pulse for
    pulse."""
    volts = float(env["SIGNOFF_VDD"])
    period = 1e-6 / CK_MHZ
    say("strobe gate cases on the cell and on the model")
    _, cpu = ngspice(gate_cell_deck(env), folder / "cell", "gate")
    time_, (out_p, out_n) = measure.read_columns(folder / "cell" / "gate.txt", ["v(out_p)", "v(out_n)"])
    cell = case_pulses(measure.crossings(time_, out_p - out_n))

    (folder / "model").mkdir(parents=True, exist_ok=True)
    (folder / "model" / "corner.sp").write_text(f".param vdd = {volts:g}\n.param max_step = {MODEL_STEP_PS:g}p\n")
    _, spent = ngspice(None, folder / "model", "gate", deck_path=GATE_CASES_MODEL)
    cpu += spent
    time_, (out_p,) = measure.read_columns(folder / "model" / "gate.txt", ["out_p"])
    model = case_pulses(measure.crossings(time_, out_p - volts / 2))

    differ = measure.differing_cases(cell, model, period, GATE_CASE_SHARE)
    for name in GATE_CASES:
        say(f"gate case {name}: cell {len(cell[name])} pulses "
            + " ".join(f"{100 * width / period:.2f}" for width in cell[name]) + f" % of T; model {len(model[name])} "
            + " ".join(f"{100 * width / period:.2f}" for width in model[name]) + " % of T"
            + (" DIFFER" if name in differ else ""))
    figure("model_gate_cases_failed", len(differ))
    # A model gate that is not the cell's would make every pulse figure of the bench its own, not the product's
    if differ:
        raise SystemExit("dll_bench: the model's strobe gate differs from the cell in " + ", ".join(differ))
    return cpu


# Largest time steps of the model bench, in ps, and of its check at half the step, which runs outside CI
MODEL_STEPS = ((MODEL_STEP_PS, ""),)
MODEL_HALVED_STEPS = ((MODEL_STEP_PS, ""), (MODEL_STEP_PS / 2, "_half_step"))


def slave_delay(wave, table, drift=None):
    """The slave's delay over a run from its control, as the delay model reads it, in a drift run over the range
    that the drift widens."""
    low, span = delay_range(table, drift)
    return low + wave["v(s_control)"] * span


# CK duties of the model bench, each with the suffix of its figures
MODEL_DUTIES = ((0.5, ""), (0.47, "_d47"), (0.53, "_d53"))
# CK cycles from reset in the model bench's lock runs at every duty. A loop that has not locked and held by then
# gets the window less the hold as a lower bound, which lies above the limit of 1,024 at both frequencies.
MODEL_LOCK_CYCLES = 1200
# Delay drift after lock at 333 MHz, in the lock run's own continuation: 4% over 10 us, up at 50% and 47% duty and
# down at 53%. The slave's error is judged at every DQS edge that reaches the open gate from the drift's start to
# the run's end.
DRIFT_NS = 10000.0
DRIFT_SHARE = {0.5: 0.04, 0.47: 0.04, 0.53: -0.04}
DRIFT_TAIL_NS = 20.0
DRIFT_MHZ = 333.0
MODEL_FLAGS = ("locked", "loss_of_lock", "cal_failed", "ck_active")


def run_flags(time_, wave, volts, name):
    """Log every flag at the end of a model run and return them."""
    flags = measure.end_flags(time_, {flag: wave[f"v({flag})"] for flag in MODEL_FLAGS}, volts)
    say(f"flags at the end of {name}: " + ", ".join(f"{flag} {level}" for flag, level in flags.items()))
    return flags


def drift_errors(time_, wave, volts, table, drift, period):
    """The slave's delay less T/4 at each DQS edge that reaches the open gate from the drift's start on, from
    its control. drift is the run's (start, length, share)."""
    low, span = delay_range(table, drift[2])
    dqs_times, _ = measure.crossings(time_, wave["v(dqs_seen)"] - volts / 2)
    judged = dqs_times[(dqs_times >= drift[0] * 1e-9) & (dqs_times <= time_[-1] - DRIFT_TAIL_NS * 1e-9)]
    delays = measure.control_delays(time_, wave["v(s_control)"], judged, low, span)
    return measure.open_edge_errors(judged, delays, period / 4, time_, wave["v(gate_state)"], volts / 2)


def model_edge_diagnostics(time_, wave, volts, table, strobe, opened, lock_ns, period, tag, drift=None):
    """How far the delay model's own output lands from its control, and the slave's worst edge from T/4 over the
    held lock on the edges that the gate passed. No row reads either."""
    snaps = measure.edge_residuals(dqs_edges(time_, wave, volts),
                                   measure.crossings(time_, wave["v(seg_p)"] - volts / 2), time_,
                                   slave_delay(wave, table, drift), opened)
    figure(f"model_edge_snap_ps_{tag}", abs(measure.worst(snaps)) * 1e12)
    held = measure.delays(dqs_edges(time_, wave, volts), strobe, (lock_ns - LOCK_HOLD_NS) * 1e-9)
    errors = [delay - period / 4 for sense in held.values() for when, delay in sense
              if when < lock_ns * 1e-9 - period and delay < period / 2]
    figure(f"model_slave_error_ps_{tag}", measure.worst(errors) * 1e12)


def run_model(env, duties=MODEL_DUTIES, steps=MODEL_STEPS):
    """Lock, pulse, gap and drift figures of the loop model at each CK duty and largest time step, its tables
    from transistor runs at this corner, and the strobe gate cases."""
    folder = Path(env["SIGNOFF_DIR"])
    volts = float(env["SIGNOFF_VDD"])
    say(f"loop model at {env['SIGNOFF_CORNER']}; every figure below the tables comes from the model")
    lag, cpu = fine_lag(env, folder / "lag")
    figure("model_cpu_s_lag", cpu)
    offset, spent = saff_offset(env, folder / "offset")
    figure("model_cpu_s_offset", spent)
    cpu += spent
    models = {}
    for mhz in (CK_MHZ, DRIFT_MHZ):
        tag = f"{mhz:.0f}"
        table, sense, spent = model_table(env, folder / f"table_{tag}", mhz)
        figure(f"model_cpu_s_table_{tag}", spent)
        models[tag] = (mhz, table, sense)
        cpu += spent

    for step_ps, step_suffix in steps:
        unmeasured = {duty: [] for duty, _ in duties}
        found = {duty: {"lock": [], "relock": None, "pulse": [], "drift": None} for duty, _ in duties}
        cal_failed_runs = 0
        for duty, duty_suffix in duties:
            suffix = duty_suffix + step_suffix
            for tag, (mhz, table, sense) in models.items():
                period = 1e-6 / mhz
                lock_ns = MODEL_LOCK_CYCLES * period * 1e9

                # Lock from reset. At 533 MHz the same run goes on through a 1 us CK gap, and at 333 MHz through the
                # delay drift.
                gap = (lock_ns, GAP_LENGTH_NS) if tag == f"{CK_MHZ:.0f}" else None
                drift = (lock_ns, DRIFT_NS, DRIFT_SHARE[duty]) if tag == f"{DRIFT_MHZ:.0f}" else None
                stop = lock_ns
                if gap is not None:
                    stop += GAP_LENGTH_NS + AFTER_GAP_NS
                if drift is not None:
                    stop += DRIFT_NS + DRIFT_TAIL_NS
                say(f"loop model from reset at {tag} MHz, CK duty {duty:.2f}"
                    + ("" if gap is None else f", CK stopped for 1 us from {lock_ns:.0f} ns")
                    + ("" if drift is None else f", delays drifting {100 * drift[2]:+.0f}% over {DRIFT_NS / 1e3:.0f} us "
                                                f"from {lock_ns:.0f} ns"))
                name = f"lock_{tag}{suffix}"
                run = folder / name
                _, spent = run_loop_model(run, loop_model_files(volts, mhz, table, sense, lag, duty, offset * 1e9,
                                                                stop_ns=stop, gap=gap, drift=drift,
                                                                max_step_ps=step_ps))
                cpu += spent
                figure(f"model_cpu_s_{name}", spent)
                time_, wave = model_wave(run / "model.txt", volts=volts)
                cal_failed_runs += run_flags(time_, wave, volts, name)["cal_failed"]
                before = time_ < lock_ns * 1e-9
                say("master at coarse {}, F {} when the lock window ends".format(*final_codes(
                    time_[before], {node: wave[node][before] for node in wave}, volts)))
                # A loop that does not lock and hold within the window gets the window as a lower bound.
                lock_name = f"lock_cycles_{tag}{suffix}"
                lock_wave = (time_[before], wave["v(locked)"][before], RELEASE_NS * 1e-9, period,
                             (lock_ns - LOCK_HOLD_NS) * 1e-9)
                try:
                    cycles = measure.lock_cycles(*lock_wave)
                except measure.MeasureError as error:
                    say(f"no held lock at {tag} MHz, CK duty {duty:.2f}: {error}")
                    cycles = bounded(lock_name, measure.lock_bound, lock_wave)
                figure(lock_name, cycles)
                found[duty]["lock"].append(cycles)
                opened = None
                try:
                    opened = gate_opened(time_, wave, volts)
                    share = None if drift is None else drift[2]
                    strobe = strobe_edges(time_, wave, volts, table, share)
                    found[duty]["pulse"].append(measure.narrowest_pulse(strobe, period, opened))
                    model_edge_diagnostics(time_, wave, volts, table, strobe, opened, lock_ns, period, f"{tag}{suffix}",
                                           share)
                except measure.MeasureError as error:
                    unmeasured[duty].append(f"narrowest pulse of {name} ({error})")
                    say(f"no narrowest pulse in {name}: {error}")
                if gap is not None and opened is None:
                    unmeasured[duty].append(f"gap figures{suffix} (the strobe gate never opened)")
                elif gap is not None:
                    try:
                        runts, relock = gap_figures(time_, wave, volts, period, opened, table)
                        figure(f"gap_runts{suffix}", runts)
                        figure(f"relock_cycles{suffix}", relock)
                        found[duty]["relock"] = relock
                    except measure.MeasureError as error:
                        unmeasured[duty].append(f"gap figures{suffix} ({error})")
                        say(f"no gap figures at CK duty {duty:.2f}: {error}")
                if drift is not None:
                    try:
                        errors = drift_errors(time_, wave, volts, table, drift, period)
                        worst = measure.worst(errors)
                        coarse, count = final_codes(time_, wave, volts)
                        say(f"drift at CK duty {duty:.2f}: {len(errors)} open DQS edges judged, worst slave error "
                            f"{worst * 1e12:+.2f} ps; master at coarse {coarse}, F {count} at the end")
                        found[duty]["drift"] = abs(worst) * 1e12
                        figure(f"drift_error_ps_d{round(100 * duty)}{step_suffix}", abs(worst) * 1e12)
                    except measure.MeasureError as error:
                        unmeasured[duty].append(f"drift error{suffix} ({error})")
                        say(f"no drift error at CK duty {duty:.2f}: {error}")

                # Every slave code transition with the gate open
                say(f"slave code transitions at {tag} MHz, CK duty {duty:.2f}")
                codes, stop = transition_sequence(1e3 / mhz, 60.0, SEQUENCE_CYCLES, carry_fine(table))
                name = f"pulse_{tag}{suffix}"
                run = folder / name
                _, spent = run_loop_model(run, loop_model_files(volts, mhz, table, sense, lag, duty, offset * 1e9,
                                                                stop_ns=stop + 20, slave_codes=codes,
                                                                max_step_ps=step_ps))
                cpu += spent
                figure(f"model_cpu_s_{name}", spent)
                time_, wave = model_wave(run / "model.txt", volts=volts)
                cal_failed_runs += run_flags(time_, wave, volts, name)["cal_failed"]
                try:
                    strobe = strobe_edges(time_, wave, volts, table)
                    found[duty]["pulse"].append(measure.narrowest_pulse(strobe, period, gate_opened(time_, wave, volts)))
                except measure.MeasureError as error:
                    unmeasured[duty].append(f"narrowest pulse of {name} ({error})")
                    say(f"no narrowest pulse in {name}: {error}")
            if len(found[duty]["pulse"]) == 2 * len(models):
                figure(f"min_pulse_pct{suffix}", min(found[duty]["pulse"]))
            figure(f"unread_figures{duty_suffix or '_d50'}{step_suffix}", len(unmeasured[duty]))

        # Take the worst of each figure over 47% and 53% duty. A figure that some run could not read is left out, so
        # its row fails as unmeasured, while a lower bound carries into the worst as one.
        off = [duty for duty, _ in duties if duty != 0.5]
        if off:
            figure(f"lock_cycles_duty{step_suffix}", max(cycles for duty in off for cycles in found[duty]["lock"]))
            if all(found[duty]["relock"] is not None for duty in off):
                figure(f"relock_cycles_duty{step_suffix}", max(found[duty]["relock"] for duty in off))
            if all(len(found[duty]["pulse"]) == 2 * len(models) for duty in off):
                figure(f"min_pulse_duty_pct{step_suffix}", min(min(found[duty]["pulse"]) for duty in off))
        if all(found[duty]["drift"] is not None for duty, _ in duties):
            figure(f"drift_error_ps{step_suffix}", max(found[duty]["drift"] for duty, _ in duties))
        figure(f"model_cal_failed_runs{step_suffix}", cal_failed_runs)

    cpu += gate_cases(env, folder / "gate_cases")

    # A figure that the design's waveforms cannot give is left out, so its row fails as unmeasured while the
    # bench exits 0. The bench exits non-zero only where a simulation or the bench fails.
    figure("model_cpu_s", cpu)
    for duty, _ in duties:
        if unmeasured[duty]:
            say(f"no figure at CK duty {duty:.2f} for " + "; ".join(unmeasured[duty]))


# Frequency step without reset: lock at 533 MHz, CK and DQS to 333 MHz at the first CK rising edge after the lock
# window, and back to 533 MHz after STEP_DWELL_CYCLES of the later period. Every segment keeps its 533 MHz table
# throughout, since a run has one table a segment.
STEP_LATER_MHZ = 333.0
STEP_DWELL_CYCLES = 3000
STEP_BACK_CYCLES = 1500
STEP_LOSS_LIMIT = 64
STEP_ERROR_LIMIT = 20e-12
STEP_LOCK_LIMIT = 1024


def step_window(time_, wave, volts, delays, periods, dqs, edge, end, period):
    """Figures of one frequency step from its CK edge to the window's end: CK cycles until the controller saw
    the step, the errors from T/4 of the strobe edges passed before and after that, and CK cycles until the loop
    is locked again.

    The controller sees the step where loss of lock rises. The flag is sticky and the model never clears it, so
    where it is already high from an earlier step, the restart that drops locked is read instead.
    """
    try:
        seen = measure.first_rise_cycles(time_, wave["v(loss_of_lock)"], volts / 2, edge, end, period)
    except measure.MeasureError as error:
        say(f"loss of lock cannot rise again ({error}), so the fall of locked is read")
        seen = measure.first_rise_cycles(time_, volts - wave["v(locked)"], volts / 2, edge, end, period)
    strobe_times, strobe_senses = measure.crossings(time_, wave["v(strobe)"] - volts / 2)
    inside = (strobe_times > edge) & (strobe_times < min(end, dqs[0][-1]))
    errors = measure.passed_edge_errors(dqs, (strobe_times[inside], strobe_senses[inside]), delays, periods)
    seen_at = end if seen is None else edge + seen * period
    early = [error for error, when in zip(errors, strobe_times[inside]) if when <= seen_at]
    later = [error for error, when in zip(errors, strobe_times[inside]) if when > seen_at]

    # Locked again where locked reads high and the slave's delay lies within 20 ps of T/4, at every DQS edge from
    # then to the window's end
    judged = numpy.nonzero((dqs[0] > edge) & (dqs[0] < end))[0]
    times = dqs[0][judged]
    flags_good = numpy.interp(times, time_, wave["v(locked)"]) > volts / 2
    slave_good = numpy.abs(delays[judged] - periods[judged] / 4) <= STEP_ERROR_LIMIT
    flagged = measure.settled_from(times, flags_good)
    followed = measure.settled_from(times, slave_good)
    lock = None if flagged is None or followed is None else (max(flagged, followed) - edge) / period
    return seen, (early, later), lock, (None if flagged is None else (flagged - edge) / period,
                                        None if followed is None else (followed - edge) / period)


def run_model_step(env):
    """The loop model through a CK frequency step from 533 to 333 MHz and back, without reset, at this corner."""
    folder = Path(env["SIGNOFF_DIR"])
    volts = float(env["SIGNOFF_VDD"])
    say(f"loop model frequency step at {env['SIGNOFF_CORNER']}; every figure below the table comes from the model")
    lag, cpu = fine_lag(env, folder / "lag")
    offset, spent = saff_offset(env, folder / "offset")
    cpu += spent
    table, sense, spent = model_table(env, folder / f"table_{CK_MHZ:.0f}", CK_MHZ)
    cpu += spent

    # Schedule the two steps on CK rising edges of the period before each
    period_ns = 1e3 / CK_MHZ
    later_ns = round(1e3 / STEP_LATER_MHZ, 4)
    edge = step_edge_ns(MODEL_LOCK_CYCLES * period_ns, period_ns)
    back = edge + STEP_DWELL_CYCLES * later_ns
    stop = back + STEP_BACK_CYCLES * period_ns
    say(f"CK and DQS from {period_ns:.4f} to {later_ns:.4f} ns at {edge:.3f} ns and back at {back:.3f} ns, "
        f"run to {stop:.0f} ns")
    run = folder / "step"
    _, spent = run_loop_model(run, loop_model_files(volts, CK_MHZ, table, sense, lag, offset=offset * 1e9,
                                                    stop_ns=stop, frequency_step=(edge, later_ns, back)))
    cpu += spent
    figure("model_cpu_s_step", spent)
    time_, wave = model_wave(run / "model.txt", volts=volts)
    run_flags(time_, wave, volts, "step")

    # Lock before the first step
    before = time_ < edge * 1e-9
    lock_wave = (time_[before], wave["v(locked)"][before], RELEASE_NS * 1e-9, period_ns * 1e-9,
                 (edge - LOCK_HOLD_NS) * 1e-9)
    try:
        figure("step_lock_cycles_first", measure.lock_cycles(*lock_wave))
    except measure.MeasureError as error:
        raise SystemExit(f"dll_bench: the model did not lock and hold before the step: {error}") from None
    coarse, count = final_codes(time_[before], {node: wave[node][before] for node in wave}, volts)
    say(f"master at coarse {coarse}, F {count} before the step")

    # Read the slave's delay from its control at every DQS edge, against T/4 of its train's period
    dqs = measure.crossings(time_, wave["v(dqs_seen)"] - volts / 2)
    keep = dqs[0] < time_[-1] - 2e-9
    dqs = (dqs[0][keep], dqs[1][keep])
    low, span = delay_range(table)
    delays = measure.control_delays(time_, wave["v(s_control)"], dqs[0], low, span)
    periods = measure.scheduled_periods(dqs[0], [step_switch_ns(edge, period_ns) * 1e-9,
                                                 step_switch_ns(back, later_ns) * 1e-9],
                                        [period_ns * 1e-9, later_ns * 1e-9, period_ns * 1e-9])

    worst_errors = []
    for tag, start, end, period in (("down", edge, back, later_ns), ("up", back, stop, period_ns)):
        seen, (early, errors), lock, (flagged, followed) = step_window(time_, wave, volts, delays, periods, dqs,
                                                                       start * 1e-9, end * 1e-9, period * 1e-9)
        window = (end - start) / period
        if seen is None:
            say(f"step {tag}: the controller did not see the step within the {window:.0f} CK cycles after it")
        else:
            figure(f"step_loss_cycles_{tag}", seen)
        # An edge that passes before the controller can see the step carries the old period's T/4
        if early:
            say(f"step {tag}: {len(early)} strobe edges passed before the controller saw the step, the worst "
                f"{measure.worst(early) * 1e12:+.1f} ps from T/4")
        if errors:
            worst = measure.worst(errors)
            worst_errors.append(worst)
            figure(f"step_error_ps_{tag}", abs(worst) * 1e12)
            say(f"step {tag}: {len(errors)} strobe edges passed after the controller saw the step, the worst "
                f"{worst * 1e12:+.1f} ps from T/4, {sum(abs(error) > STEP_ERROR_LIMIT for error in errors)} of them "
                "more than 20 ps off")
        else:
            say(f"step {tag}: the gate passed no strobe edge after the controller saw the step")
        say(f"step {tag}: locked from " + ("never" if flagged is None else f"{flagged:.0f} CK cycles")
            + ", slave within 20 ps of T/4 from " + ("never" if followed is None else f"{followed:.0f} CK cycles"))
        if lock is None:
            say(f"step {tag}: not locked again within the {window:.0f} CK cycles of the window")
            figure(f"step_lock_cycles_{tag}_bound", window)
        else:
            figure(f"step_lock_cycles_{tag}", lock)
        met = (seen is not None and seen <= STEP_LOSS_LIMIT, all(abs(error) <= STEP_ERROR_LIMIT for error in errors),
               lock is not None and lock <= STEP_LOCK_LIMIT)
        say(f"step {tag}: seen within 64 CK {'met' if met[0] else 'missed'}, edges passed after it within 20 ps "
            f"{'met' if met[1] else 'missed'}, lock within 1,024 CK {'met' if met[2] else 'missed'}")
    if worst_errors:
        figure("step_error_ps", max(abs(error) for error in worst_errors) * 1e12)
    figure("model_cpu_s", cpu)


def bounded(name, bound, arguments):
    """A lower bound for a figure that the run could not read, which fails the bench where there is none."""
    try:
        value = bound(*arguments)
    except measure.MeasureError as error:
        raise SystemExit(f"dll_bench: no figure and no bound for {name}: {error}") from None
    say(f"{name} is a lower bound, {value:.1f}: the run ends before the figure is reached")
    return value


def gap_figures(time_, wave, volts, period, opened, table):
    """Runts from the gate's first opening to the end, and CK cycles from CK's return until the strobe follows
    DQS at T/4 again."""
    rises = numpy.array([when for when, rising in zip(*measure.crossings(time_, wave["v(ck)"] - volts / 2))
                         if rising > 0])
    if rises.size < 2:
        raise SystemExit("dll_bench: CK did not run")

    # CK returns with the rising edge that ends the longest pause
    pause = int(numpy.argmax(numpy.diff(rises)))
    back = rises[pause + 1]
    stopped = [when for when, active in zip(*measure.crossings(time_, wave["v(ck_active)"] - volts / 2))
               if active < 0 and rises[pause] < when < back]
    if back - rises[pause] < GAP_LENGTH_NS * 1e-9 or not stopped:
        raise SystemExit("dll_bench: the CK gap did not reach the controller")
    locked = [when for when, rising in zip(*measure.crossings(time_, wave["v(locked)"] - volts / 2)) if rising > 0]
    if not locked or locked[0] > rises[pause]:
        raise measure.MeasureError("the loop did not lock before the CK gap")
    dqs = dqs_edges(time_, wave, volts)
    strobe = strobe_edges(time_, wave, volts, table)
    runts = measure.runt_count(strobe, period, RUNT_SHARE, opened, time_[-1])

    # A strobe that is not back at T/4 by the end gets the run's length after the gap as a lower bound.
    relock_wave = (dqs, strobe, period / 4, RELOCK_TOLERANCE, back, period)
    try:
        return runts, measure.relock_cycles(*relock_wave)
    except measure.MeasureError as error:
        say(f"no relock after the gap: {error}")
        return runts, bounded("relock_cycles", measure.relock_bound, relock_wave)


# Main command's verdict

SIM_ROW = re.compile(r"^row (\w+), (met|measured|missed|not measured)( on the schematic)?: (.*)$")
SIM_RUN_FAILED = re.compile(r"^\S+ .*: (\d+ of \d+ runs failed: |the command of bench .* exited with )")


def pending_rows(text, name):
    """The spec rows of configuration name on a pending list, by row name, with their reasons."""
    rows = {}
    for line in text.splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


def sim_verdict(log, pending, name="goddrstrobe"):
    """Judge a signoff sim log against the pending list: (met rows, pending misses, new misses, failed runs).

    Fails where the log holds no row at all, so that an empty or cut log is never a pass."""
    listed = pending_rows(pending, name)
    met, waiting, new, failed = [], [], [], []
    for line in log.splitlines():
        if SIM_RUN_FAILED.match(line):
            failed.append(line)
        found = SIM_ROW.match(line)
        if not found:
            continue
        row, status = found[1], found[2]
        if status in ("met", "measured"):
            met.append(row)
        elif row in listed:
            waiting.append((row, listed[row]))
        else:
            new.append((row, found[4]))
    if not (met or waiting or new):
        raise measure.MeasureError("the log holds no row verdict")
    return met, waiting, new, failed


def main_verdict(log_path, pending_path):
    """Print the main command's result and exit non-zero only for a run that failed or a row that is not pending."""
    try:
        met, waiting, new, failed = sim_verdict(Path(log_path).read_text(), Path(pending_path).read_text())
    except (OSError, measure.MeasureError) as error:
        raise SystemExit(f"dll_bench: {log_path}: {error}") from None
    print(f"met: {', '.join(met) or 'none'}")
    for row, reason in waiting:
        print(f"missed, on the pending list: {row}: {reason}")
    for row, reason in new:
        print(f"missed, not on the pending list: {row}: {reason}")
    for line in failed:
        print(f"failed run: {line}")
    if new or failed:
        raise SystemExit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["segment", "gate", "bias", "burst", "loop", "loop-step", "loop-full",
                                          "model", "model-halved-step", "model-frequency-step", "saff-offset", "power", "mismatch", "mismatch-sigma", "devices",
                                          "verdict"])
    parser.add_argument("files", nargs="*", help="verdict: a signoff sim log and the pending list; "
                                                 "mismatch-sigma: the folder of the mismatch samples")
    args = parser.parse_args()
    if args.bench == "mismatch-sigma":
        if len(args.files) != 1:
            raise SystemExit("dll_bench: mismatch-sigma takes the folder of the mismatch samples")
        mismatch_sigmas(args.files[0])
        return
    if args.bench == "verdict":
        if len(args.files) != 2:
            raise SystemExit("dll_bench: verdict takes a signoff sim log and the pending list")
        main_verdict(*args.files)
        return
    if args.bench == "segment":
        segment_post()
    elif args.bench == "gate":
        gate_post()
    elif args.bench == "bias":
        bias_post()
    elif args.bench == "burst":
        burst_post()
    elif args.bench == "loop":
        run_loop(environment())
    elif args.bench == "loop-step":
        run_loop(environment(), replay=True)
    elif args.bench == "model":
        run_model(environment())
    elif args.bench == "model-halved-step":
        run_model(environment(), duties=MODEL_DUTIES[:1], steps=MODEL_HALVED_STEPS)
    elif args.bench == "model-frequency-step":
        run_model_step(environment())
    elif args.bench == "saff-offset":
        env = environment()
        _, cpu = saff_offset(env, Path(env["SIGNOFF_DIR"]))
        figure("offset_cpu_s", cpu)
    elif args.bench == "power":
        run_power(environment())
    elif args.bench == "mismatch":
        run_mismatch(environment())
    elif args.bench == "devices":
        devices_report()
    else:
        run_loop_full(environment())


if __name__ == "__main__":
    main()
