"""Tests of the loop model's measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

PERIOD = 1.876e-9
QUARTER = PERIOD / 4


def clock(count, start=0.0):
    """Edges of a clock at PERIOD, rising first."""
    times = start + numpy.arange(count) * PERIOD / 2
    senses = numpy.array([1 if index % 2 == 0 else -1 for index in range(count)])
    return times, senses


def follow(dqs, delays):
    """Strobe edges after each DQS edge by the given delays, None for an edge that the gate holds back."""
    times, senses = [], []
    for when, sense, delay in zip(*dqs, delays):
        if delay is not None:
            times.append(when + delay)
            senses.append(sense)
    return numpy.array(times), numpy.array(senses)


def test_first_after_counts_both_senses():
    print("first_after: the third edge after the change is a rising one")
    edges = {"rise": [(1.0, 0.30), (3.0, 0.50)], "fall": [(2.0, 0.40), (4.0, 0.60)]}
    assert measure.first_after(edges, 1.5, 1) == 0.40
    assert measure.first_after(edges, 1.5, 2) == 0.50
    assert measure.first_after(edges, 0.5, 2) == 0.40


def test_first_after_fails_past_the_end():
    edges = {"rise": [(1.0, 0.3)], "fall": []}
    with pytest.raises(measure.MeasureError):
        measure.first_after(edges, 0.5, 2)
    with pytest.raises(measure.MeasureError):
        measure.first_after(edges, 0.5, 0)


def test_relock_counts_to_the_first_followed_edge():
    print("relock_cycles: gate shut for 40 edges after CK returns, then the strobe at T/4")
    dqs = clock(200)
    back = dqs[0][10]
    delays = [QUARTER] * 10 + [None] * 40 + [QUARTER + 5e-12] * 150
    cycles = measure.relock_cycles(dqs, follow(dqs, delays), QUARTER, 20e-12, back, PERIOD)
    assert cycles == pytest.approx(20.0)


def test_relock_waits_for_the_delay_to_come_within_tolerance():
    print("relock_cycles: the strobe back at once but 30 ps late for 20 edges")
    dqs = clock(120)
    delays = [QUARTER + 30e-12] * 20 + [QUARTER - 10e-12] * 100
    assert measure.relock_cycles(dqs, follow(dqs, delays), QUARTER, 20e-12, 0.0, PERIOD) == pytest.approx(10.0)
    # twice the delay is never right
    doubled = [2 * QUARTER] * 120
    with pytest.raises(measure.MeasureError):
        measure.relock_cycles(dqs, follow(dqs, doubled), QUARTER, 20e-12, 0.0, PERIOD)


def test_relock_takes_the_last_miss_in_either_order():
    dqs = clock(120)
    early = [QUARTER] * 120
    late = [QUARTER] * 120
    early[4] = None
    late[4] = QUARTER + 50e-12
    early[30] = QUARTER + 50e-12
    late[30] = None
    for delays in (early, late):
        assert measure.relock_cycles(dqs, follow(dqs, delays), QUARTER, 20e-12, 0.0, PERIOD) == pytest.approx(15.5)


def test_relock_refuses_a_swapped_sense_and_a_runt():
    dqs = clock(60)
    strobe = follow(dqs, [QUARTER] * 60)
    swapped = (strobe[0], -strobe[1])
    with pytest.raises(measure.MeasureError):
        measure.relock_cycles(dqs, swapped, QUARTER, 20e-12, 0.0, PERIOD)
    # a runt adds two edges inside one half period, so that edge is not followed
    times = numpy.sort(numpy.concatenate([strobe[0], [dqs[0][50] + 0.1e-9, dqs[0][50] + 0.15e-9]]))
    senses = numpy.array([1 if index % 2 == 0 else -1 for index in range(times.size)])
    cycles = measure.relock_cycles(dqs, (times, senses), QUARTER, 20e-12, 0.0, PERIOD)
    assert cycles > 25


def test_relock_fails_on_missing_or_garbled_edges():
    dqs = clock(60)
    with pytest.raises(measure.MeasureError):
        measure.relock_cycles(dqs, (numpy.array([]), numpy.array([])), QUARTER, 20e-12, 0.0, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.relock_cycles((dqs[0], dqs[1][:-1]), follow(dqs, [QUARTER] * 60), QUARTER, 20e-12, 0.0, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.relock_cycles(dqs, follow(dqs, [QUARTER] * 60), QUARTER, 20e-12, dqs[0][-3], PERIOD)


def test_slave_sequence_holds_each_code_until_the_next_step():
    print("sequence_sources: every code bit holds its level between steps")
    import dll_bench
    codes = [(10.0, 1, 0), (20.0, 0, 0), (30.0, 0, 8), (40.0, 1, 0), (50.0, 0, 8)]
    lines = dll_bench.sequence_sources(1.8, codes)
    for index, name in enumerate([*(f"sweep_c{bit}" for bit in range(4)), *(f"sweep_f{bit}" for bit in range(4))]):
        line = next(line for line in lines if line.startswith(f"v{name} "))
        words = line[line.index("pwl(") + 4:line.rindex(")")].split()
        levels = [float(word) for word in words[1::2]]
        times = [float(word.rstrip("n")) for word in words[0::2]]
        assert times == sorted(times)
        # each step starts where the one before ended
        for step in range(1, len(levels) - 1, 2):
            assert levels[step] == levels[step - 1]
        wanted = [(coarse >> index if index < 4 else fine >> (index - 4)) & 1 for _, coarse, fine in codes]
        assert [level > 0.9 for level in levels[2::2]] == [bool(bit) for bit in wanted]
