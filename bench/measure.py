"""Edge and delay measurement"""

import math
import re

import numpy


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_columns(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) and return time and one array for each name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            table = numpy.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(header) != table.shape[1] or table.shape[0] < 2:
        raise MeasureError(f"{path}: {len(header)} names over {table.shape[1]} columns and {table.shape[0]} rows")
    missing = [name for name in names if name.lower() not in [word.lower() for word in header]]
    if missing or header[0].lower() != "time":
        raise MeasureError(f"{path}: no column for {', '.join(missing) or 'time'}")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    lower = [word.lower() for word in header]
    return time, [table[:, lower.index(name.lower())] for name in names]


def crossings(time, value, level=0.0):
    """Times where value crosses level, found by linear interpolation, with +1 for rising and -1 for falling."""
    time = numpy.asarray(time, dtype=float)
    above = numpy.asarray(value, dtype=float) - level
    if time.shape != above.shape or time.size < 2:
        raise MeasureError("time and value must be arrays of one length, at least two points")
    times, senses = [], []
    for index in numpy.nonzero((above[:-1] < 0) != (above[1:] < 0))[0]:
        first, second = above[index], above[index + 1]
        share = first / (first - second)
        times.append(time[index] + share * (time[index + 1] - time[index]))
        senses.append(1 if second > first else -1)
    return numpy.array(times), numpy.array(senses, dtype=int)


def paired_edges(input_edges, output_edges, ordered):
    """Input and output edges as arrays of times and senses, checked for equal lengths and, on the side that
    ordered names, for time order."""
    in_times, in_senses = (numpy.asarray(values) for values in input_edges)
    out_times, out_senses = (numpy.asarray(values) for values in output_edges)
    if in_times.size != in_senses.size or out_times.size != out_senses.size:
        raise MeasureError("edge times and senses differ in length")
    if numpy.any(numpy.diff(in_times if ordered == "input" else out_times) < 0):
        raise MeasureError(f"{ordered} edges are not in time order")
    return in_times, in_senses, out_times, out_senses


def delays(input_edges, output_edges, start=0.0, skip=0):
    """Delay from each input edge after start to an output edge of the same sense, split by sense.

    The output edge taken is the first of that sense after the input edge, or with skip = n the (n + 1)th, for a
    delay longer than n periods. Returns a dict with 'rise' and 'fall' lists of (input time, delay). The pairing
    stops at the first input edge that has no such output edge.
    """
    in_times, in_senses, out_times, out_senses = paired_edges(input_edges, output_edges, "output")

    # Find each input edge's output edge among those of its own sense
    kept = in_times >= start
    in_times, in_senses = in_times[kept].astype(float), in_senses[kept]
    picked = numpy.full(in_times.size, -1)
    for sense in (1, -1):
        same = numpy.nonzero(out_senses == sense)[0]
        mine = in_senses == sense
        place = numpy.searchsorted(out_times[same], in_times[mine], side="right") + skip
        if same.size:
            picked[mine] = numpy.where(place < same.size, same[numpy.minimum(place, same.size - 1)], -1)

    # Stop at the first input edge left without one
    missing = numpy.nonzero(picked < 0)[0]
    end = missing[0] if missing.size else in_times.size
    found = {"rise": [], "fall": []}
    for when, sense, index in zip(in_times[:end], in_senses[:end], picked[:end]):
        found["rise" if sense > 0 else "fall"].append((float(when), float(out_times[index] - when)))
    return found


def window_delays(input_edges, output_edges, start, stop):
    """Rising and falling delays for the input edges from start to stop; fails with fewer than two of a sense."""
    found = delays(input_edges, output_edges, start)
    picked = {sense: [delay for when, delay in found[sense] if when <= stop] for sense in ("rise", "fall")}
    if len(picked["rise"]) < 2 or len(picked["fall"]) < 2:
        raise MeasureError(f"fewer than two rising or falling edges between {start:.4g} and {stop:.4g} s")
    return picked


def settled_delay(input_edges, output_edges, start, sense):
    """Mean of the delays of one sense after start; fails where there is none."""
    picked = [delay for _, delay in delays(input_edges, output_edges, start)[sense]]
    if not picked:
        raise MeasureError(f"no {sense} edge reached the output after {start:.3g} s")
    return float(numpy.mean(picked))


def tracked_delays(input_edges, output_edges, windows, period, reference=None):
    """Rising and falling delays of the input edges in each window, for delays that may exceed a period.

    windows are (start, stop) times in order. Each input edge takes the output edge of its sense nearest to the
    input edge plus a reference delay, which must lie within half a period of it. The first window's reference is
    reference (a dict with 'rise' and 'fall'), or without it the first output edge after each input edge, which
    holds only while the delay is under a period. Each later window takes the mean delays of the window before,
    so a delay is followed past a period while no step between windows reaches half a period. Returns one dict of
    'rise' and 'fall' delay lists for each window.
    """
    in_times, in_senses = (numpy.asarray(values) for values in input_edges)
    out_times, out_senses = (numpy.asarray(values) for values in output_edges)
    if not period > 0:
        raise MeasureError("the period must be positive")
    found = []
    for start, stop in windows:
        picked = {}
        for sense, name in ((1, "rise"), (-1, "fall")):
            outputs = out_times[out_senses == sense]
            used, delays = set(), []
            for when in in_times[(in_senses == sense) & (in_times >= start) & (in_times <= stop)]:
                if reference is None:
                    later = numpy.nonzero(outputs > when)[0]
                    if later.size == 0:
                        raise MeasureError(f"no {name} output edge after the input edge at {when:.4g} s")
                    index = int(later[0])
                else:
                    aim = when + reference[name]
                    if outputs.size == 0:
                        raise MeasureError(f"no {name} output edge")
                    index = int(numpy.argmin(numpy.abs(outputs - aim)))
                    if abs(outputs[index] - aim) >= period / 2 or outputs[index] <= when:
                        raise MeasureError(f"no {name} output edge within half a period of {aim:.4g} s")
                if index in used:
                    raise MeasureError(f"two {name} input edges reached one output edge at {outputs[index]:.4g} s")
                used.add(index)
                delays.append(float(outputs[index] - when))
            if not delays:
                raise MeasureError(f"no {name} input edge between {start:.4g} and {stop:.4g} s")
            picked[name] = delays
        found.append(picked)
        reference = {name: float(numpy.mean(values)) for name, values in picked.items()}
    return found


def table_point(picked, count):
    """Mean of the rising and falling delays of one table point, rise minus fall, and the larger spread of the two.

    picked holds 'rise' and 'fall' delay lists, each of which must hold exactly count delays.
    """
    for name in ("rise", "fall"):
        if len(picked[name]) != count:
            raise MeasureError(f"{len(picked[name])} {name} delays where {count} were to be judged")
        if any(not math.isfinite(delay) or delay <= 0 for delay in picked[name]):
            raise MeasureError(f"a {name} delay is not a positive number")
    rise, fall = (float(numpy.mean(picked[name])) for name in ("rise", "fall"))
    return 0.5 * (rise + fall), rise - fall, max(spread(picked["rise"]), spread(picked["fall"]))


def pulse_widths(edges, start=0.0):
    """Widths of the high and low pulses between successive edges after start."""
    times, senses = edges
    widths = {"high": [], "low": []}
    for index in range(1, len(times)):
        if times[index - 1] < start:
            continue
        if senses[index] == senses[index - 1]:
            raise MeasureError(f"two {'rising' if senses[index] > 0 else 'falling'} edges in a row at {times[index]:.4g} s")
        widths["high" if senses[index - 1] > 0 else "low"].append(float(times[index] - times[index - 1]))
    return widths


def narrowest_pulse(edges, period, start=0.0):
    """The narrowest high or low pulse after start, as a percentage of period."""
    widths = pulse_widths(edges, start)
    every = widths["high"] + widths["low"]
    if not every:
        raise MeasureError("no whole pulse after the start")
    return 100.0 * min(every) / period


def worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no value to judge")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(values, key=abs)


def segment_figures(coarse, fine, longest, rise_fall, top=None):
    """Segment figures from delays in seconds.

    coarse: delay at fine code 0 for coarse codes 0..n. fine: delay at fine codes 0..15 at coarse code 0.
    longest: delay at the highest coarse and fine codes. rise_fall: rising minus falling delay at the end codes.
    top: delay at the highest coarse code and fine code 0, taken as longest is; without it, the coarse table's last.
    """
    coarse, fine = numpy.asarray(coarse, dtype=float), numpy.asarray(fine, dtype=float)
    for name, table in (("coarse", coarse), ("fine", fine)):
        if table.size < 2 or not numpy.all(numpy.isfinite(table)):
            raise MeasureError(f"the {name} table needs at least two finite delays")
    if not math.isfinite(longest):
        raise MeasureError("the longest delay is not a number")
    if abs(fine[0] - coarse[0]) > 5e-12:
        raise MeasureError("the fine table must start within 5 ps of the coarse table's first delay")
    coarse_steps = numpy.diff(coarse)
    fine_steps = numpy.diff(fine)
    if numpy.mean(coarse_steps) <= 0:
        raise MeasureError("the mean coarse step is not positive")
    if top is not None and not math.isfinite(top):
        raise MeasureError("the top code's delay is not a number")
    ranges = [fine[-1] - fine[0], longest - (coarse[-1] if top is None else top)]

    # Count every step that goes the wrong way, the carries included: a coarse step up from fine code 15 to fine
    # code 0 of the next coarse code must not be longer than the fine range covers.
    carries = coarse[1:] - (coarse[:-1] + min(ranges))
    wrong = int(numpy.sum(coarse_steps <= 0) + numpy.sum(fine_steps <= 0) + numpy.sum(carries > 0))
    return {
        "min_delay_ps": float(coarse[0]) * 1e12,
        "max_delay_ps": float(longest) * 1e12,
        "coarse_step_ps": float(numpy.mean(coarse_steps)) * 1e12,
        "coarse_step_max_ps": float(numpy.max(coarse_steps)) * 1e12,
        "fine_range_steps": float(min(ranges)) / float(numpy.max(coarse_steps)),
        "fine_step_max_ps": float(numpy.max(fine_steps)) * 1e12,
        "nonmonotonic_steps": wrong,
        "rise_fall_ps": abs(worst(rise_fall)) * 1e12,
    }


def settle_times(time, clock, lines, level, starts, window):
    """For each start, the time from the clock's first falling crossing of level after it to the last crossing of
    level by any of lines within window after that edge."""
    clock_times, clock_senses = crossings(time, clock, level)
    found = []
    for start in starts:
        falls = [when for when, sense in zip(clock_times, clock_senses) if sense < 0 and when >= start]
        if not falls:
            raise MeasureError(f"no falling clock edge after {start:.4g} s")
        last = None
        for line in lines:
            for when in crossings(time, line, level)[0]:
                if falls[0] <= when <= falls[0] + window:
                    last = when if last is None else max(last, when)
        if last is None:
            raise MeasureError(f"no select line moved after the clock edge at {falls[0]:.4g} s")
        found.append(last - falls[0])
    return found


def slave_errors(dqs_edges, strobe_edges, target, start):
    """Slave delay minus target for every DQS edge after start, rising and falling edges together."""
    found = delays(dqs_edges, strobe_edges, start)
    errors = [delay - target for _, delay in found["rise"] + found["fall"]]
    if not found["rise"] or not found["fall"]:
        raise MeasureError("the strobe showed no rising or no falling edge in the window")
    return errors


def lock_held(time, locked, code, start, spread=3):
    """Whether the lock flag rose, stayed high from then on, and the code dithered within spread after start.

    locked and code are sampled waveforms (locked as a voltage, high above half its swing). Returns the time the
    flag rose and the verdict.
    """
    time = numpy.asarray(time, dtype=float)
    locked = numpy.asarray(locked, dtype=float)
    high = locked > 0.5 * (numpy.max(locked) + numpy.min(locked)) if numpy.ptp(locked) > 0.1 else locked > 0.9
    if not numpy.any(high):
        return None, False
    rose = int(numpy.argmax(high))
    held = bool(numpy.all(high[rose:]))
    window = numpy.asarray(code)[time >= start]
    if window.size == 0:
        raise MeasureError("no code sample in the holding window")
    return float(time[rose]), held and float(numpy.max(window) - numpy.min(window)) <= spread


def average_power(time, current, volts, start, end):
    """Mean power drawn from a supply between start and end, from the source's current (ngspice's sign)."""
    time = numpy.asarray(time, dtype=float)
    inside = (time >= start) & (time <= end)
    if numpy.count_nonzero(inside) < 2 or end <= start:
        raise MeasureError("no samples in the power window")
    charge = numpy.trapezoid(-numpy.asarray(current, dtype=float)[inside], time[inside])
    return volts * charge / (time[inside][-1] - time[inside][0])


def average_current(time, current, start, end):
    """Mean current drawn from a supply between start and end, from the source's current (ngspice's sign)."""
    return -window_average(time, current, start, end)


def bits_to_code(bits, volts):
    """Code waveform from bit waveforms, least significant first, each high above half the supply."""
    code = numpy.zeros_like(numpy.asarray(bits[0], dtype=float))
    for weight, bit in enumerate(bits):
        code += (numpy.asarray(bit, dtype=float) > volts / 2) * (1 << weight)
    return code


def levels_before(time, value, edges, level, lead=5e-12):
    """Whether value is above level just before each edge time."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges to sample at")
    return [bool(numpy.interp(when - lead, time, value) > level) for when in edges]


def spread(values):
    """Largest minus smallest of a set of delays; fails on an empty or non-finite set."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("fewer than two values to compare")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(values) - min(values)


def fitted_table(at_zero, at_fine_end, at_coarse, coarse_code, codes=16):
    """Coarse and fine delay tables (seconds) from three settled delays of one segment.

    at_zero is the delay at coarse 0 and fine 0, at_fine_end at coarse 0 and the last fine code, and at_coarse at
    coarse_code and fine 0. Coarse steps and fine steps are taken as equal across the codes.
    """
    for value in (at_zero, at_fine_end, at_coarse):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError("a table delay is not a positive number")
    if coarse_code < 1:
        raise MeasureError("the coarse point must lie above code 0")
    step = (at_coarse - at_zero) / coarse_code
    fine_step = (at_fine_end - at_zero) / (codes - 1)
    if step <= 0 or fine_step <= 0:
        raise MeasureError("the coarse or fine delay does not grow with its code")
    return (at_zero + step * numpy.arange(codes), at_zero + fine_step * numpy.arange(codes))


def master_delay(first, second, code, count):
    """A + B at one coarse code with F split as ceil(F/2) in A and floor(F/2) in B.

    first and second are (coarse, fine) tables of A and B, each fine table starting at coarse code 0.
    """
    total = 0.0
    for (coarse, fine), share in ((first, (count + 1) // 2), (second, count // 2)):
        total += coarse[code] + fine[share] - fine[0]
    return total


def lock_point(first, second, period):
    """The coarse code and F, nearest the middle of F's range, at which A + B is nearest T/2."""
    best = None
    for code in range(len(first[0])):
        delays = [master_delay(first, second, code, count) for count in range(31)]
        if not delays[0] <= period / 2 <= delays[-1]:
            continue
        count = min(range(31), key=lambda count: abs(delays[count] - period / 2))
        if best is None or abs(count - 15) < abs(best[1] - 15):
            best = (code, count)
    if best is None:
        raise MeasureError(f"no code reaches T/2 = {period / 2 * 1e12:.0f} ps with the measured segments")
    return best


def master_step(first, second):
    """Mean change of A + B for one step of F."""
    return sum((fine[-1] - fine[0]) / (len(fine) - 1) for _, fine in (first, second)) / 2


def carry_span(first, second):
    """K, the F span of one coarse step of both segments."""
    step = sum(float(numpy.mean(numpy.diff(coarse))) for coarse, _ in (first, second))
    return max(1, min(31, round(step / master_step(first, second))))


def short_pulses(edges, period, fraction, start=0.0):
    """How many high or low pulses after start are narrower than fraction of period."""
    widths = pulse_widths(edges, start)
    every = widths["high"] + widths["low"]
    if not every:
        raise MeasureError("no whole pulse after the start")
    return sum(1 for width in every if width < fraction * period)


def wrong_phase_changes(state_edges, time, gate_input, start=0.0):
    """How many state changes after start happened while the gate's input was high.

    gate_input is the differential input of the gate, positive while high. Returns the count and the number of
    state changes judged.
    """
    times, _ = state_edges
    picked = [when for when in times if when >= start]
    if not picked:
        raise MeasureError("the gate state never changed after the start")
    levels = numpy.interp(picked, time, gate_input)
    return int(numpy.sum(levels > 0)), len(picked)


def edges_while_low(edges, time, state, level, lead=0.0):
    """How many edges fall where state was already below level lead before them."""
    times, _ = edges
    if len(times) == 0:
        return 0
    return int(numpy.sum(numpy.interp(numpy.asarray(times) - lead, time, state) < level))


def settle_time(time, waves, finals, tolerance, start):
    """Time from start until every wave stays within tolerance (a fraction) of its final value.

    Fails where a wave is outside its band at the last sample, so a wave that never settles gives no figure.
    """
    time = numpy.asarray(time, dtype=float)
    if len(waves) != len(finals) or not waves:
        raise MeasureError("one final value is needed for each wave")
    last = time[0]
    for wave, final in zip(waves, finals):
        wave = numpy.asarray(wave, dtype=float)
        if not math.isfinite(final) or final == 0:
            raise MeasureError("a final value is zero or not a number")
        outside = numpy.abs(wave - final) > tolerance * abs(final)
        if outside[-1]:
            raise MeasureError(f"a wave ends {abs(wave[-1] / final - 1) * 100:.3g}% from its final value")
        if numpy.any(outside):
            index = int(numpy.nonzero(outside)[0][-1])
            # Interpolate to where the wave comes back into its band
            edge = final + math.copysign(tolerance * abs(final), wave[index] - final)
            share = (edge - wave[index]) / (wave[index + 1] - wave[index])
            last = max(last, time[index] + share * (time[index + 1] - time[index]))
    return last - start


def tail_mean(time, wave, length):
    """Mean of a wave over its last length of time."""
    time = numpy.asarray(time, dtype=float)
    inside = time >= time[-1] - length
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the tail")
    return float(numpy.mean(numpy.asarray(wave, dtype=float)[inside]))


def spread_pct(values):
    """Largest minus smallest of a set of values, as a percentage of their mean."""
    values = [float(value) for value in values]
    if len(values) < 2 or any(not math.isfinite(value) for value in values):
        raise MeasureError("fewer than two finite values to compare")
    mean = sum(values) / len(values)
    if mean == 0:
        raise MeasureError("the values average to zero")
    return 100.0 * (max(values) - min(values)) / abs(mean)

def edge_runs(times, gap):
    """Indices of the edges split into runs, a new run starting after a pause longer than gap."""
    times = numpy.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no edge to split")
    starts = [0, *(int(index) + 1 for index in numpy.nonzero(numpy.diff(times) > gap)[0])]
    return [list(range(first, last)) for first, last in zip(starts, [*starts[1:], times.size])]


def burst_shifts(input_edges, output_edges, gap, settle_edges=4, tolerance=0.5e-12):
    """Shift of every edge after the first pause against the settled delay of the continuous run before it.

    The continuous run's last settle_edges delays of each sense must lie within tolerance. Returns the reference
    delays by sense, their worst spread, every later edge as (input time, sense, shift) and the shift of the
    first edge of each later run.
    """
    in_times, in_senses = input_edges
    out_times, _ = output_edges
    if len(out_times) != len(in_times):
        raise MeasureError(f"{len(out_times)} output edges for {len(in_times)} input edges")
    found = delays(input_edges, output_edges)
    delay_at = {when: delay for sense in ("rise", "fall") for when, delay in found[sense]}
    runs = edge_runs(in_times, gap)
    if len(runs) < 2:
        raise MeasureError(f"no pause longer than {gap:.3g} s after the continuous run")

    reference, spread = {}, 0.0
    for sense, name in ((1, "rise"), (-1, "fall")):
        settled = [delay_at[float(in_times[index])] for index in runs[0] if in_senses[index] == sense]
        if len(settled) < settle_edges:
            raise MeasureError(f"fewer than {settle_edges} {name} edges in the continuous run")
        tail = settled[-settle_edges:]
        spread = max(spread, max(tail) - min(tail))
        reference[name] = float(numpy.mean(tail))
    if spread > tolerance:
        raise MeasureError(f"the continuous run's delays still move {spread * 1e12:.2f} ps, it is not settled")

    shifts, firsts = [], []
    for run in runs[1:]:
        for index in run:
            when = float(in_times[index])
            if when not in delay_at:
                raise MeasureError(f"the input edge at {when:.4g} s reached no output edge")
            name = "rise" if in_senses[index] > 0 else "fall"
            shifts.append((when, int(in_senses[index]), delay_at[when] - reference[name]))
        firsts.append(shifts[-len(run)][2])
    return {"reference": reference, "spread": spread, "shifts": shifts, "firsts": firsts}


def largest_step(time, edge_times, window):
    """The longest time step that starts or ends within window of any of the edge times."""
    time = numpy.asarray(time, dtype=float)
    if time.size < 2 or len(edge_times) == 0:
        raise MeasureError("no time step or no edge to judge")
    steps = numpy.diff(time)
    largest = 0.0
    for when in edge_times:
        near = (time[1:] >= when - window) & (time[:-1] <= when + window)
        if not numpy.any(near):
            raise MeasureError(f"no time point near the edge at {when:.4g} s")
        largest = max(largest, float(numpy.max(steps[near])))
    return largest

def first_changed_edge(edges, change, before, step):
    """Sense and order of the first input edge after change whose delay left before by half of step or more.

    edges maps 'rise' and 'fall' to (input time, delay) pairs. Returns (sense, order) with sense +1 for a rising
    edge and order counting the edges after change from 1.
    """
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the code change has no delay step to look for")
    after = sorted((when, sense, delay) for sense, name in ((1, "rise"), (-1, "fall"))
                   for when, delay in edges[name] if when > change)
    for order, (when, sense, delay) in enumerate(after, start=1):
        if abs(delay - before) >= abs(step) / 2:
            return sense, order
    raise MeasureError(f"no edge after {change:.4g} s shows the new code")


def lag_constant(times, values, start, final=None):
    """Time constant of a first-order settling that starts at start, read where 63.2% of the change is reached.

    times and values are per-edge samples; final is the settled level (by default the last value) and the last
    value before start is the starting level.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    before = values[times < start]
    after = times >= start
    if before.size == 0 or numpy.count_nonzero(after) < 3:
        raise MeasureError("too few samples on one side of the step")
    first, last = before[-1], values[-1] if final is None else final
    if abs(last - first) <= 0:
        raise MeasureError("the value did not move")
    share = (values[after] - first) / (last - first)
    reached = numpy.nonzero(share >= 1 - math.exp(-1))[0]
    if reached.size == 0:
        raise MeasureError("the settling never reached 63%")
    index = reached[0]
    if index == 0:
        return float(times[after][0] - start)
    low, high = share[index - 1], share[index]
    earlier, later = times[after][index - 1], times[after][index]
    return float(earlier + (1 - math.exp(-1) - low) / (high - low) * (later - earlier) - start)


def lock_cycles(time, locked, release, period, stop_hold):
    """CK cycles from reset release to the lock flag rising, the flag high from then to the end."""
    time = numpy.asarray(time, dtype=float)
    high = numpy.asarray(locked, dtype=float) > 0.5 * float(numpy.max(locked))
    if numpy.ptp(locked) < 0.1 or not numpy.any(high):
        raise MeasureError("the lock flag never rose")
    rose = int(numpy.argmax(high))
    if not numpy.all(high[rose:]) or time[rose] > stop_hold:
        raise MeasureError(f"the lock flag rose at {time[rose]:.4g} s and did not hold to the end")
    if time[rose] < release:
        raise MeasureError("the lock flag was high before reset was released")
    return float((time[rose] - release) / period)


def runt_count(edges, period, share, start, stop):
    """Number of high or low pulses between start and stop narrower than share of period."""
    widths = pulse_widths(edges, start)
    times = edges[0]
    if len(times) < 2:
        raise MeasureError("fewer than two edges in the window")
    count = 0
    for index in range(1, len(times)):
        if start <= times[index - 1] and times[index] <= stop and times[index] - times[index - 1] < share * period:
            count += 1
    return count if widths else 0


def settle_cycles(time, value, target, tolerance, start, period):
    """Periods from start until value enters target +- tolerance and stays there to the end."""
    time = numpy.asarray(time, dtype=float)
    outside = numpy.abs(numpy.asarray(value, dtype=float) - target) > tolerance
    after = time >= start
    if not numpy.any(after):
        raise MeasureError("no sample after the start")
    if outside[-1]:
        raise MeasureError(f"the value ends {float(value[-1] - target):.3g} from its target")
    late = numpy.nonzero(outside & after)[0]
    entered = start if late.size == 0 else time[late[-1] + 1]
    return float((entered - start) / period)


def first_after(edges, change, order):
    """Delay of the order-th input edge after change, counting both senses from 1.

    edges maps 'rise' and 'fall' to (input time, delay) pairs.
    """
    after = sorted((when, delay) for name in ("rise", "fall") for when, delay in edges[name] if when > change)
    if order < 1 or len(after) < order:
        raise MeasureError(f"no edge number {order} after {change:.4g} s")
    return after[order - 1][1]


def followed_edges(dqs_edges, strobe_edges, target, tolerance, back):
    """Indices of the DQS edges from back on, all but the last, and whether the strobe followed each.

    An edge is followed when exactly one strobe edge of its sense comes before the next DQS edge, with a delay
    within tolerance of target.
    """
    in_times, in_senses = (numpy.asarray(values) for values in dqs_edges)
    out_times, out_senses = (numpy.asarray(values) for values in strobe_edges)
    if in_times.size != in_senses.size or out_times.size != out_senses.size:
        raise MeasureError("edge times and senses differ in length")
    picked = [index for index in range(in_times.size - 1) if in_times[index] >= back]
    followed = []
    for index in picked:
        when, later = in_times[index], in_times[index + 1]
        inside = numpy.nonzero((out_times > when) & (out_times <= later))[0]
        followed.append(bool(inside.size == 1 and out_senses[inside[0]] == in_senses[index]
                             and abs(out_times[inside[0]] - when - target) <= tolerance))
    return picked, followed


def relock_cycles(dqs_edges, strobe_edges, target, tolerance, back, period, hold=8):
    """Periods from back until the strobe follows every DQS edge again, to the end of the run.

    An edge is followed as followed_edges says. At least hold DQS edges must be followed at the end.
    """
    picked, followed = followed_edges(dqs_edges, strobe_edges, target, tolerance, back)
    if len(picked) < hold:
        raise MeasureError(f"fewer than {hold} DQS edges after {back:.4g} s")
    misses = [place for place, right in enumerate(followed) if not right]
    entered = misses[-1] + 1 if misses else 0
    if len(picked) - entered < hold:
        raise MeasureError(f"the strobe did not follow the last {hold} DQS edges within {tolerance * 1e12:.3g} ps")
    return float((numpy.asarray(dqs_edges[0])[picked[entered]] - back) / period)


def relock_bound(dqs_edges, strobe_edges, target, tolerance, back, period, hold=8):
    """A lower bound on relock_cycles for a run that ends before the strobe has followed hold DQS edges in a row:
    periods from back to the DQS edge after the last one not followed, where a longer run could relock first."""
    picked, followed = followed_edges(dqs_edges, strobe_edges, target, tolerance, back)
    if len(picked) < hold:
        raise MeasureError(f"fewer than {hold} DQS edges after {back:.4g} s")
    misses = [index for index, right in zip(picked, followed) if not right]
    if not misses or picked[-1] - misses[-1] >= hold:
        raise MeasureError("the strobe follows DQS at the end of the run, so relock_cycles holds the figure")
    return float((numpy.asarray(dqs_edges[0])[misses[-1] + 1] - back) / period)


def lock_bound(time, locked, release, period, stop_hold):
    """A lower bound on lock_cycles for a run whose lock flag was not high from stop_hold to the end: periods
    from release to stop_hold."""
    time = numpy.asarray(time, dtype=float)
    locked = numpy.asarray(locked, dtype=float)
    if time.shape != locked.shape or time.size < 2 or time[-1] < stop_hold or not release < stop_hold:
        raise MeasureError("the run does not cover its lock window")
    if numpy.max(locked[time < release], initial=0.0) > 0.5 * numpy.max(locked) and numpy.ptp(locked) >= 0.1:
        raise MeasureError("the lock flag was high before reset was released")
    try:
        lock_cycles(time, locked, release, period, stop_hold)
    except MeasureError:
        return float((stop_hold - release) / period)
    raise MeasureError("the lock flag rose in time and held, so lock_cycles holds the figure")


def aperture_offset(trials, largest_bracket=1e-12):
    """Aperture offset and its resolution from the trials of a search, each (skew, taken).

    skew is the data crossing less the clock crossing and taken says that the sample read the data's new level.
    The offset is the middle of the bracket between the latest skew taken and the earliest one not taken, and the
    resolution is half that bracket.
    """
    if not trials:
        raise MeasureError("no trial of the search")
    skews = [float(skew) for skew, _ in trials]
    if not all(math.isfinite(skew) for skew in skews):
        raise MeasureError("a trial's skew is not a number")
    taken = [skew for skew, (_, new) in zip(skews, trials) if new]
    missed = [skew for skew, (_, new) in zip(skews, trials) if not new]
    if not taken or not missed:
        raise MeasureError("the trials do not bracket the flip point")
    latest, earliest = max(taken), min(missed)
    if latest >= earliest:
        raise MeasureError(f"a skew of {latest * 1e12:.3g} ps was taken and one of {earliest * 1e12:.3g} ps was not")
    if earliest - latest > largest_bracket:
        raise MeasureError(f"the flip point is bracketed only to {(earliest - latest) * 1e12:.3g} ps")
    return (latest + earliest) / 2, (earliest - latest) / 2


def code_updates(time, codes, start, hold=1e-9):
    """The codes in force at start and at every later change that holds for at least hold.

    codes maps a name to a sampled code waveform. Returns a list of (time, {name: code}), the first at start.
    """
    time = numpy.asarray(time, dtype=float)
    names = sorted(codes)
    if not names:
        raise MeasureError("no code to follow")
    if any(numpy.size(codes[name]) != time.size for name in names):
        raise MeasureError("a code waveform and the time differ in length")
    table = numpy.array([numpy.asarray(codes[name], dtype=float) for name in names])
    if table.shape[1] != time.size or time.size < 2:
        raise MeasureError("a code waveform and the time differ in length")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:.4g} s lies outside the run")
    first = int(numpy.searchsorted(time, start, side="right")) - 1
    found = [(float(start), {name: int(table[row, first]) for row, name in enumerate(names)})]
    index = first + 1
    while index < time.size:
        if numpy.array_equal(table[:, index], table[:, index - 1]):
            index += 1
            continue
        # Keep a change only once the new codes hold, so a sample taken while bits move is passed over
        later = index + 1
        while later < time.size and numpy.array_equal(table[:, later], table[:, index]):
            later += 1
        ended = time[later] if later < time.size else time[-1]
        state = {name: int(table[row, index]) for row, name in enumerate(names)}
        if ended - time[index] >= hold and state != found[-1][1]:
            found.append((float(time[index]), state))
        index = later
    return found


def held_sum(time, codes, hold=1e-9):
    """The sum of the codes at every sample, each change taken from the sample where the new codes begin to hold
    for at least hold, so a sample taken while the bits of a code move is passed over."""
    found = code_updates(time, codes, float(time[0]), hold)
    starts = numpy.array([when for when, _ in found])
    sums = numpy.array([sum(state.values()) for _, state in found], dtype=float)
    return sums[numpy.searchsorted(starts, numpy.asarray(time, dtype=float), side="right") - 1]



def first_reversal(positions):
    """Index of the first state that moves against the master's first move, from each state's position.

    States that repeat a position neither set the direction nor reverse it.
    """
    values = [float(value) for value in positions]
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a master position is not a number")
    direction = 0
    for index in range(1, len(values)):
        move = (values[index] > values[index - 1]) - (values[index] < values[index - 1])
        if move and not direction:
            direction = move
        elif move and move != direction:
            return index
    raise MeasureError("the master never reversed")


def step_errors(model_master, transistor_master, step, model_slave=None, transistor_slave=None):
    """Largest difference between the model's and the transistors' response, in % (master form, slave form).

    Each list holds the delay at every replayed state, the first at the step, and a response is the change from
    that first state. The master's difference is divided by the step and the slave's by the transistors' own
    change from the first state to the last. Without slave lists, as when the slave's codes never move, the slave
    form is None.
    """
    lists = [model_master, transistor_master] + ([] if model_slave is None else [model_slave, transistor_slave])
    lists = [[float(value) for value in values] for values in lists]
    if len({len(values) for values in lists}) != 1 or len(lists[0]) < 2:
        raise MeasureError("the model and the transistors need the same states, at least two")
    if any(not math.isfinite(value) for values in lists for value in values):
        raise MeasureError("a delay is not a number")
    if not step > 0:
        raise MeasureError("the step must be positive")

    def worst_gap(model, transistor):
        return max(abs((model[index] - model[0]) - (transistor[index] - transistor[0])) for index in range(len(model)))

    master = worst_gap(lists[0], lists[1]) / step * 100
    if model_slave is None:
        return master, None
    change = lists[3][-1] - lists[3][0]
    if change == 0:
        raise MeasureError("the transistors' slave did not move, so the slave form has no divisor")
    return master, worst_gap(lists[2], lists[3]) / abs(change) * 100


def differing_decisions(model, transistor):
    """SAFF decisions on transistors that differ from the model's, counted over every state and detector.

    model holds one tuple of levels a state; transistor holds, for each state, one tuple a judged cycle. A
    detector whose cycles disagree within a state counts as differing, as does a model level of None.
    """
    if len(model) != len(transistor):
        raise MeasureError(f"{len(model)} model states against {len(transistor)} replayed")
    differ = 0
    for wanted, cycles in zip(model, transistor):
        if not cycles:
            raise MeasureError("a replayed state has no judged cycle")
        for detector, level in enumerate(wanted):
            seen = {cycle[detector] for cycle in cycles}
            if level is None or seen != {level}:
                differ += 1
    return differ


def lag_response(targets, lag, at):
    """A first-order lag's output at the times in at, for targets [(time, level), ...] that start settled.

    The first target holds from its time on without settling, and each later one is approached from wherever
    the output stands when it arrives.
    """
    if not lag > 0:
        raise MeasureError("the lag must be positive")
    if not targets or any(later[0] < earlier[0] for earlier, later in zip(targets, targets[1:])):
        raise MeasureError("the targets must be given in time order")
    found = []
    for when in at:
        if when < targets[0][0]:
            raise MeasureError(f"{when:.4g} s lies before the first target")
        level = float(targets[0][1])
        for (start, target), following in zip(targets[1:], [*targets[2:], None]):
            if start > when:
                break
            stop = when if following is None else min(when, following[0])
            level = target + (level - target) * math.exp(-(stop - start) / lag)
        found.append(level)
    return found


def mean(values):
    """Mean of a set of delays; fails on an empty or non-finite set."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no value to average")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    return sum(values) / len(values)


def mean_delay(picked):
    """Mean of a segment's rising and falling delays, each sense weighted alike; fails where a sense is missing."""
    if not picked.get("rise") or not picked.get("fall"):
        raise MeasureError("a segment's delays lack a rising or a falling edge")
    return (mean(picked["rise"]) + mean(picked["fall"])) / 2


def half_master_skew(slave, first, second, offset=0.0):
    """The slave's offset from T/4 at a held code: its delay less half the master's, where the master locks at
    T/2 plus the main SAFF's aperture offset (positive where it samples after the CK# crossing)."""
    figures = [float(value) for value in (slave, first, second, offset)]
    if any(not math.isfinite(value) for value in figures):
        raise MeasureError("a delay or the offset is not a number")
    if min(figures[:3]) <= 0:
        raise MeasureError("a segment delay is not positive")
    return figures[0] - (figures[1] + figures[2] - figures[3]) / 2


def sigma(values):
    """Sample standard deviation of a set of figures; fails on fewer than two or a non-finite one."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("fewer than two values for a sigma")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    centre = sum(values) / len(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def window_average(time, wave, start, stop):
    """Time-weighted mean of a wave between start and stop; fails with fewer than two samples inside."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.shape != wave.shape:
        raise MeasureError("time and wave differ in length")
    inside = (time >= start) & (time <= stop)
    if stop <= start or numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the averaging window")
    if not numpy.all(numpy.isfinite(wave[inside])):
        raise MeasureError("a value is not a number")
    return float(numpy.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def pooled_sigma(groups):
    """Root mean square of each group's sigma, which is the spread about each group's own mean."""
    if not groups:
        raise MeasureError("no group for a pooled sigma")
    return math.sqrt(sum(sigma(values) ** 2 for values in groups) / len(groups))


BIAS_FIT_CONDITION = 1e-6


def bias_fit(delays, first, second):
    """Least-squares fit of delays on two bias levels with an intercept.

    Returns the intercept and both slopes, the fitted delays and the residuals. Fails with fewer than five points
    (two degrees of freedom left), on values that are not numbers, on unequal lengths and where the two levels do
    not vary independently.
    """
    try:
        columns = [numpy.asarray(values, dtype=float) for values in (delays, first, second)]
    except (TypeError, ValueError):
        raise MeasureError("a delay or bias level is not a number") from None
    if any(column.ndim != 1 for column in columns) or len({column.size for column in columns}) != 1:
        raise MeasureError("delays and bias levels differ in length")
    if columns[0].size < 5:
        raise MeasureError(f"{columns[0].size} points for a fit of three terms; at least five needed")
    if not all(numpy.all(numpy.isfinite(column)) for column in columns):
        raise MeasureError("a delay or bias level is not a number")
    # Judge the rank on centred levels scaled to one, so that millivolts and volts read alike
    centred = numpy.column_stack([column - column.mean() for column in columns[1:]])
    scale = numpy.sqrt(numpy.mean(centred ** 2, axis=0))
    if numpy.any(scale == 0):
        raise MeasureError("a bias level does not vary, so the fit is singular")
    singular = numpy.linalg.svd(centred / scale, compute_uv=False)
    if singular[-1] < BIAS_FIT_CONDITION * singular[0]:
        raise MeasureError("the two bias levels move together, so the fit is singular")
    design = numpy.column_stack([numpy.ones(columns[0].size), *columns[1:]])
    terms, _, _, _ = numpy.linalg.lstsq(design, columns[0], rcond=None)
    fitted = design @ terms
    return {"intercept": float(terms[0]), "slopes": (float(terms[1]), float(terms[2])), "fitted": fitted,
            "residual": columns[0] - fitted}


def window_pulses(edges, start, stop):
    """Widths of the high pulses that rise and fall between start and stop, in order. A pulse that rises in the
    window and has not fallen by its end fails, as do two edges of one sense in a row."""
    times, senses = edges
    widths, rose, last = [], None, None
    for when, sense in zip(times, senses):
        if not start <= when <= stop:
            continue
        if sense == last:
            raise MeasureError(f"two {'rising' if sense > 0 else 'falling'} edges in a row at {when:.4g} s")
        last = sense
        if sense > 0:
            rose = when
        elif rose is not None:
            widths.append(float(when - rose))
            rose = None
    if rose is not None:
        raise MeasureError(f"a pulse rose at {rose:.4g} s and had not fallen by {stop:.4g} s")
    return widths


def differing_cases(cell, model, period, share=0.01):
    """Names of the cases in which the model's pulses differ from the cell's: another count, or a width more than
    share of period away. cell and model map each case to its pulse widths."""
    if not cell or set(cell) != set(model):
        raise MeasureError(f"the cases differ: cell {sorted(cell)}, model {sorted(model)}")
    differ = []
    for name, widths in cell.items():
        other = model[name]
        if len(widths) != len(other) or any(abs(one - two) > share * period for one, two in zip(widths, other)):
            differ.append(name)
    return differ



def controlled_edges(output_edges, input_edges, time, delay, reach):
    """The edges of a delay model's bridged output, each moved to where its input edge leaves the model: the time
    t at which t - D(t) reaches the input edge, with out(t) = in(t - D(t)). The input edge taken is the one of the
    same sense that lands nearest, within reach. An output edge with none keeps its own time."""
    out_times, out_senses = (numpy.asarray(values) for values in output_edges)
    in_times, in_senses = (numpy.asarray(values) for values in input_edges)
    if out_times.size != out_senses.size or in_times.size != in_senses.size:
        raise MeasureError("edge times and senses differ in length")
    time, delay = numpy.asarray(time, dtype=float), numpy.asarray(delay, dtype=float)
    if time.size < 2 or time.shape != delay.shape:
        raise MeasureError("the delay must be a wave over the run's time")
    landed = in_times + leaving_delays(time, delay, in_times)
    moved = []
    for when, sense in zip(out_times, out_senses):
        gaps = numpy.where(in_senses == sense, numpy.abs(landed - when), numpy.inf)
        nearest = int(numpy.argmin(gaps)) if gaps.size else -1
        moved.append(float(landed[nearest]) if nearest >= 0 and gaps[nearest] <= reach else float(when))
    return numpy.array(moved), out_senses.astype(int)

def edge_residuals(input_edges, output_edges, time, delay, start=0.0):
    """How far each output edge after start lands from its input edge delayed by the control's delay at the
    output, where out(t) = in(t - D(t)). The input edge is the last of the same sense before the output edge."""
    in_times, in_senses, out_times, out_senses = paired_edges(input_edges, output_edges, "input")
    kept = out_times >= start
    out_times, out_senses = out_times[kept].astype(float), out_senses[kept]
    if not out_times.size:
        raise MeasureError("no output edge after the start")

    # Pair each output edge with the last input edge of its sense before it
    before = numpy.full(out_times.size, numpy.nan)
    for sense in numpy.unique(out_senses):
        same = in_times[in_senses == sense].astype(float)
        mine = out_senses == sense
        place = numpy.searchsorted(same, out_times[mine], side="left") - 1
        if same.size:
            before[mine] = numpy.where(place >= 0, same[numpy.maximum(place, 0)], numpy.nan)
    if numpy.any(numpy.isnan(before)):
        first = out_times[numpy.isnan(before)][0]
        raise MeasureError(f"no input edge before the output edge at {first:.4g} s")
    return list(out_times - numpy.interp(out_times, time, delay) - before)


def control_delays(time, control, input_times, low, span, rounds=4):
    """Delay that a delay model gives each input edge, from its control waveform (delay = low + span * control).

    The model's output is in(t - D(t)), so an edge entering at t_in leaves at the t that solves t - D(t) = t_in,
    found by fixed-point steps from t = t_in + D(t_in).
    """
    time = numpy.asarray(time, dtype=float)
    control = numpy.asarray(control, dtype=float)
    entering = numpy.asarray(input_times, dtype=float)
    if time.shape != control.shape or time.size < 2:
        raise MeasureError("time and control must be arrays of one length, at least two points")
    if not (math.isfinite(low) and math.isfinite(span) and low > 0 and span > 0):
        raise MeasureError("the delay range must be positive")
    if entering.size == 0:
        raise MeasureError("no input edge to judge")
    delay = leaving_delays(time, low + span * control, entering, rounds)
    if numpy.any(entering + delay > time[-1]):
        raise MeasureError("an edge leaves after the end of the run")
    return delay


def leaving_delays(time, delay, entering, rounds=4):
    """The delay D(t) of a delay model, out(t) = in(t - D(t)), at the t where each entering edge leaves, found by
    fixed-point steps from D(t_in). D moves by far less than 1 ps within one delay, so a few steps settle it."""
    found = numpy.interp(entering, time, delay)
    for _ in range(rounds):
        found = numpy.interp(entering + found, time, delay)
    return found


def open_edge_errors(dqs_times, delays, target, time, gate, level):
    """Delay less target for each DQS edge whose delayed edge reaches the gate while it is open."""
    dqs_times = numpy.asarray(dqs_times, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if dqs_times.shape != delays.shape:
        raise MeasureError("edge times and delays differ in length")
    opened = numpy.interp(dqs_times + delays, time, gate) > level
    if not numpy.any(opened):
        raise MeasureError("the gate was closed at every edge in the window")
    return delays[opened] - target


def end_flags(time, flags, volts, settled=1e-9):
    """Each flag's level at the end of a run as 0 or 1, held over the last stretch of settled seconds.

    A level that is neither near 0 nor near volts, or that moves in the last stretch, fails.
    """
    time = numpy.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    last = time >= time[-1] - settled
    levels = {}
    for name, wave in flags.items():
        tail = numpy.asarray(wave, dtype=float)[last]
        if tail.size == 0 or not numpy.all(numpy.isfinite(tail)):
            raise MeasureError(f"no level for {name} at the end")
        if numpy.all(tail < 0.2 * volts):
            levels[name] = 0
        elif numpy.all(tail > 0.8 * volts):
            levels[name] = 1
        else:
            raise MeasureError(f"{name} is neither low nor high at the end")
    return levels


def first_rise_cycles(time, flag, level, start, stop, period):
    """Periods from start to the flag's first rise before stop, or None where it does not rise.

    A flag already high at start fails, since no rise can be read.
    """
    time = numpy.asarray(time, dtype=float)
    flag = numpy.asarray(flag, dtype=float)
    if time.shape != flag.shape or time.size < 2 or not start < stop:
        raise MeasureError("no window to read the flag in")
    if numpy.interp(start, time, flag) > level:
        raise MeasureError(f"the flag is already high at {start:.4g} s")
    rises = [when for when, sense in zip(*crossings(time, flag, level)) if sense > 0 and start < when < stop]
    return None if not rises else float((rises[0] - start) / period)


def settled_from(times, inside):
    """The first time from which every later judgement holds, or None where the last one fails."""
    times = numpy.asarray(times, dtype=float)
    inside = numpy.asarray(inside, dtype=bool)
    if times.size == 0 or times.shape != inside.shape:
        raise MeasureError("no judgement to read")
    if not inside[-1]:
        return None
    misses = numpy.nonzero(~inside)[0]
    return float(times[0] if misses.size == 0 else times[misses[-1] + 1])


def passed_edge_errors(dqs_edges, strobe_edges, delays, periods, match=10e-12):
    """Error from T/4 of every strobe edge, each matched to the latest DQS edge of its sense before it.

    delays and periods hold the slave's delay from its control and the DQS period at each DQS edge. A strobe
    edge that lies more than match from its DQS edge plus that delay fails, because then the edges and the
    control disagree.
    """
    in_times, in_senses = (numpy.asarray(values) for values in dqs_edges)
    delays = numpy.asarray(delays, dtype=float)
    periods = numpy.asarray(periods, dtype=float)
    if not in_times.size == in_senses.size == delays.size == periods.size:
        raise MeasureError("DQS edges, delays and periods differ in length")
    errors = []
    for when, sense in zip(*strobe_edges):
        before = numpy.nonzero((in_times < when) & (in_senses == sense))[0]
        if before.size == 0:
            raise MeasureError(f"no DQS edge before the strobe edge at {when:.4g} s")
        index = before[-1]
        if abs(when - in_times[index] - delays[index]) > match:
            raise MeasureError(f"the strobe edge at {when:.4g} s lies "
                               f"{(when - in_times[index] - delays[index]) * 1e12:.1f} ps from its control's delay")
        errors.append(float(delays[index] - periods[index] / 4))
    return errors


def scheduled_periods(times, switches, periods):
    """The period at each time from a schedule: periods[0] before switches[0], periods[k] from switches[k - 1] to
    switches[k], and the last after the last switch."""
    switches = numpy.asarray(switches, dtype=float)
    periods = numpy.asarray(periods, dtype=float)
    if periods.size != switches.size + 1 or numpy.any(numpy.diff(switches) <= 0) or numpy.any(periods <= 0):
        raise MeasureError("a schedule needs one period more than its rising switch times, all positive")
    return periods[numpy.searchsorted(switches, numpy.asarray(times, dtype=float), side="right")]


# Time units of a VCD as divisors of a second, so that a time in seconds is rounded once
VCD_DIVISORS = {"s": 1, "ms": 10 ** 3, "us": 10 ** 6, "ns": 10 ** 9, "ps": 10 ** 12, "fs": 10 ** 15}


def read_vcd(path, names):
    """Read one-bit event nodes from a VCD written by ngspice's eprvcd.

    Returns each name's changes as (times in s, levels), with 0 and 1 for the logic levels and 0.5 for an unknown
    or high-impedance one. Every name must be declared and start with a value.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if scale is None or "$enddefinitions" not in text:
        raise MeasureError(f"{path}: no timescale or no end of definitions")
    count, divisor = int(scale[1]), VCD_DIVISORS[scale[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasureError(f"{path}: no node {', '.join(missing)}")

    changes = {name: ([], []) for name in codes.values()}
    now = 0.0
    for line in text.split("$enddefinitions", 1)[1].split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * count / divisor
            except ValueError:
                raise MeasureError(f"{path}: a garbled time, {line!r}") from None
            continue
        level, code = line[0], line[1:]
        if level not in "01xXzZ" or code not in codes:
            raise MeasureError(f"{path}: a garbled value, {line!r}")
        times, levels = changes[codes[code]]
        times.append(now)
        levels.append(float(level) if level in "01" else 0.5)
    picked = {}
    for name in names:
        times, levels = changes[name]
        if not times or times[0] != 0.0:
            raise MeasureError(f"{path}: {name} has no value at the start")
        picked[name] = (numpy.array(times), numpy.array(levels))
    return picked


def sampled_levels(changes, time, volts):
    """An event node's level at each time, the last change at or before it, scaled to volts."""
    times, levels = changes
    time = numpy.asarray(time, dtype=float)
    if len(times) == 0 or time.size == 0:
        raise MeasureError("no changes or no times to sample at")
    return volts * levels[numpy.searchsorted(times, time, side="right") - 1]
