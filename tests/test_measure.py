"""Measurement code tests"""

import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


def square(period, delay, duty=0.5, cycles=6, step=1e-12, rise=40e-12):
    """A trapezoid clock with known edges."""
    time = numpy.arange(0, cycles * period, step)
    phase = numpy.mod(time - delay, period)
    high = duty * period
    value = numpy.clip(numpy.minimum(phase / rise, (high + rise - phase) / rise), 0, 1)
    return time, value


def test_crossings_find_known_edges():
    time, value = square(1e-9, 100e-12)
    times, senses = measure.crossings(time, value, 0.5)
    assert senses[0] == 1 and senses[1] == -1
    assert times[0] == pytest.approx(120e-12, abs=0.5e-12)
    assert times[1] == pytest.approx(620e-12, abs=0.5e-12)


def test_delay_of_known_shift_on_both_edges():
    time, ref = square(1e-9, 0)
    _, late = square(1e-9, 237e-12)
    found = measure.delays(measure.crossings(time, ref, 0.5), measure.crossings(time, late, 0.5))
    assert [delay for _, delay in found["rise"]] == pytest.approx([237e-12] * 6, abs=0.5e-12)
    assert [delay for _, delay in found["fall"]] == pytest.approx([237e-12] * 6, abs=0.5e-12)


def test_delay_keeps_edges_apart():
    time, ref = square(1e-9, 0)
    _, inverted = square(1e-9, 500e-12)
    found = measure.delays(measure.crossings(time, ref, 0.5), measure.crossings(time, inverted, 0.5))
    # A rising input edge must meet a rising output edge, 500 ps later, not the falling one at 0 ps.
    assert found["rise"][0][1] == pytest.approx(500e-12, abs=0.5e-12)


def test_window_delays_keep_to_the_window():
    time, ref = square(1e-9, 0, cycles=8)
    _, late = square(1e-9, 237e-12, duty=0.48, cycles=8)
    picked = measure.window_delays(measure.crossings(time, ref, 0.5), measure.crossings(time, late, 0.5),
                                   2e-9, 5.2e-9)
    # Rising input edges at 2, 3, 4 and 5 ns; the narrower output brings its falling edges 20 ps early.
    assert picked["rise"] == pytest.approx([237e-12] * 4, abs=0.5e-12)
    assert picked["fall"] == pytest.approx([217e-12] * 3, abs=0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_delays(measure.crossings(time, ref, 0.5), measure.crossings(time, late, 0.5), 2e-9, 2.6e-9)


def test_unequal_edges_are_told_apart():
    time, ref = square(1e-9, 0)
    _, late = square(1e-9, 100e-12, duty=0.45)
    rise = measure.settled_delay(measure.crossings(time, ref, 0.5), measure.crossings(time, late, 0.5), 0, "rise")
    fall = measure.settled_delay(measure.crossings(time, ref, 0.5), measure.crossings(time, late, 0.5), 0, "fall")
    assert rise == pytest.approx(100e-12, abs=0.5e-12)
    assert fall == pytest.approx(50e-12, abs=0.5e-12)


def test_pulse_widths_and_narrowest():
    time, value = square(2e-9, 0, duty=0.3)
    edges = measure.crossings(time, value, 0.5)
    widths = measure.pulse_widths(edges)
    assert widths["high"][0] == pytest.approx(600e-12, abs=0.5e-12)
    assert widths["low"][0] == pytest.approx(1400e-12, abs=0.5e-12)
    assert measure.narrowest_pulse(edges, 2e-9) == pytest.approx(30.0, abs=0.1)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([-7.0, 3.0, 9.0]) == 9.0
    assert measure.worst([9.0, -7.0]) == 9.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["v(a)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a) v(b)\n0 1 2\n1e-12 x 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1\n1e-12 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short, ["v(a)"])
    other = tmp_path / "other.txt"
    other.write_text("time v(a)\n0 1\n1e-12 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(other, ["v(b)"])


def test_read_columns_reads_wrdata_layout(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    time, (second, first) = measure.read_columns(path, ["v(b)", "v(a)"])
    assert list(time) == [0, 1e-12]
    assert list(first) == [0.1, 0.3] and list(second) == [0.2, 0.4]


def test_two_rising_edges_in_a_row_fail():
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths((numpy.array([1.0, 2.0, 3.0]), numpy.array([1, 1, -1])))


def segment_tables(step=65e-12, fine=6.5e-12):
    coarse = 200e-12 + step * numpy.arange(16)
    fine_table = coarse[0] + fine * numpy.arange(16)
    return coarse, fine_table, coarse[-1] + 15 * fine


def test_segment_figures_of_a_clean_line():
    coarse, fine, longest = segment_tables()
    figures = measure.segment_figures(coarse, fine, longest, [1e-12, -2e-12])
    assert figures["min_delay_ps"] == pytest.approx(200)
    assert figures["coarse_step_ps"] == pytest.approx(65)
    assert figures["fine_range_steps"] == pytest.approx(1.5)
    assert figures["fine_step_max_ps"] == pytest.approx(6.5)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["rise_fall_ps"] == pytest.approx(2)
    assert figures["max_delay_ps"] == pytest.approx(200 + 15 * 65 + 97.5)


def test_segment_figures_count_wrong_steps_and_gaps():
    coarse, fine, longest = segment_tables(fine=3e-12)
    fine = fine.copy()
    fine[5] = fine[4] - 1e-12
    figures = measure.segment_figures(coarse, fine, longest, [0.0])
    # One fine step backwards, and every carry leaves a gap because about 44 ps of fine range cannot cover 65 ps.
    assert figures["nonmonotonic_steps"] == 1 + 15
    assert figures["fine_range_steps"] < 1


def test_segment_figures_take_the_smaller_range_and_largest_step():
    coarse, fine, longest = segment_tables()
    coarse = coarse.copy()
    coarse[8:] += 30e-12
    figures = measure.segment_figures(coarse, fine, coarse[-1] + 90e-12, [0.0])
    assert figures["fine_range_steps"] == pytest.approx(90 / 95)
    figures = measure.segment_figures(coarse, fine, coarse[-1] + 120e-12, [0.0])
    assert figures["fine_range_steps"] == pytest.approx(97.5 / 95)


def test_segment_figures_take_the_top_range_from_the_top_run():
    coarse, fine, longest = segment_tables()
    # A top run 10 ps slower than the swept table shrinks the top range by 10 ps; one 10 ps faster widens it.
    wide = measure.segment_figures(coarse, fine, longest, [0.0])["fine_range_steps"]
    low = measure.segment_figures(coarse, fine, longest, [0.0], coarse[-1] + 10e-12)["fine_range_steps"]
    high = measure.segment_figures(coarse, fine, longest, [0.0], coarse[-1] - 10e-12)["fine_range_steps"]
    assert low < wide and high >= wide
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(coarse, fine, longest, [0.0], float("nan"))


def test_segment_figures_refuse_bad_tables():
    coarse, fine, longest = segment_tables()
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(coarse[:1], fine, longest, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(coarse, fine + 8e-12, longest, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(coarse, fine, longest, [])
    with pytest.raises(measure.MeasureError):
        measure.segment_figures(coarse, fine, float("nan"), [0.0])


def stepped_edges(period, delays, cycles_each=4, rise_late=0.0):
    """Input edges of a clock and output edges whose delay steps after every cycles_each cycles."""
    inputs, outputs = [], []
    for index, delay in enumerate(numpy.repeat(delays, cycles_each)):
        for sense, offset in ((1, 0.0), (-1, period / 2)):
            when = period * (index + 1) + offset
            inputs.append((when, sense))
            outputs.append((when + delay + (rise_late if sense > 0 else 0.0), sense))
    outputs.sort()
    return ((numpy.array([when for when, _ in inputs]), numpy.array([sense for _, sense in inputs])),
            (numpy.array([when for when, _ in outputs]), numpy.array([sense for _, sense in outputs])))


def code_windows(period, count, cycles_each=4):
    return [((index * cycles_each + 1.75) * period, (index * cycles_each + 4.25) * period) for index in range(count)]


def test_tracked_delays_follow_a_delay_past_two_periods():
    period = 1e-9
    delays = [300e-12, 700e-12, 1100e-12, 1500e-12, 1900e-12, 2300e-12]
    inputs, outputs = stepped_edges(period, delays)
    found = measure.tracked_delays(inputs, outputs, code_windows(period, len(delays)), period)
    for picked, delay in zip(found, delays):
        assert picked["rise"] == pytest.approx([delay] * 3, abs=0.1e-12)
        assert picked["fall"] == pytest.approx([delay] * 2, abs=0.1e-12)
    # The first output edge after each input edge reads the long delays less whole periods.
    nearest = measure.delays(inputs, outputs, 18e-9)
    assert nearest["rise"][0][1] == pytest.approx(900e-12, abs=0.1e-12)


def test_tracked_delays_start_from_a_reference():
    period = 1e-9
    inputs, outputs = stepped_edges(period, [1700e-12], rise_late=20e-12)
    window = code_windows(period, 1)
    found = measure.tracked_delays(inputs, outputs, window, period, {"rise": 1.8e-9, "fall": 1.6e-9})[0]
    assert found["rise"] == pytest.approx([1720e-12] * 3, abs=0.1e-12)
    assert found["fall"] == pytest.approx([1700e-12] * 2, abs=0.1e-12)
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.tracked_delays(inputs, outputs, window, period, {"rise": 2.3e-9, "fall": 1.7e-9})


def test_tracked_delays_refuse_a_missing_edge_and_a_long_step():
    period = 1e-9
    inputs, outputs = stepped_edges(period, [300e-12, 700e-12])
    keep = numpy.ones(len(outputs[0]), dtype=bool)
    keep[numpy.nonzero(outputs[1] > 0)[0][6]] = False
    with pytest.raises(measure.MeasureError):
        measure.tracked_delays(inputs, (outputs[0][keep], outputs[1][keep]), code_windows(period, 2), period)
    inputs, outputs = stepped_edges(period, [300e-12, 900e-12])
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.tracked_delays(inputs, outputs, code_windows(period, 2), period)
    with pytest.raises(measure.MeasureError, match="no rise input edge"):
        measure.tracked_delays(inputs, outputs, [(0.2e-9, 0.4e-9)], period)


def test_table_point_of_known_delays_in_both_orders():
    rise_late = {"rise": [352e-12, 351e-12, 352e-12], "fall": [340e-12, 340.4e-12, 340e-12]}
    fall_late = {"rise": rise_late["fall"], "fall": rise_late["rise"]}
    delay, difference, spread = measure.table_point(rise_late, 3)
    assert delay == pytest.approx(345.9e-12, abs=0.01e-12)
    assert difference == pytest.approx(11.5333e-12, abs=0.01e-12)
    assert spread == pytest.approx(1e-12, abs=0.01e-12)
    delay, difference, spread = measure.table_point(fall_late, 3)
    assert difference == pytest.approx(-11.5333e-12, abs=0.01e-12)
    assert spread == pytest.approx(1e-12, abs=0.01e-12)


def test_table_point_needs_every_judged_edge():
    with pytest.raises(measure.MeasureError, match="2 fall delays where 3"):
        measure.table_point({"rise": [1e-10] * 3, "fall": [1e-10] * 2}, 3)
    with pytest.raises(measure.MeasureError):
        measure.table_point({"rise": [1e-10, float("nan")], "fall": [1e-10] * 2}, 2)
    with pytest.raises(measure.MeasureError):
        measure.table_point({"rise": [1e-10, -1e-12], "fall": [1e-10] * 2}, 2)


def test_settle_times_take_the_last_line():
    time = numpy.linspace(0, 10e-9, 10001)
    clock = numpy.where(time < 2e-9, 1.0, 0.0)
    early = numpy.where(time < 2.2e-9, 1.0, 0.0)
    late = numpy.where(time < 2.45e-9, 0.0, 1.0)
    for lines in ([early, late], [late, early]):
        assert measure.settle_times(time, clock, lines, 0.5, [1e-9], 1e-9) == [pytest.approx(0.45e-9, abs=2e-12)]
    with pytest.raises(measure.MeasureError):
        measure.settle_times(time, clock, [numpy.zeros_like(time)], 0.5, [1e-9], 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_times(time, clock, [late], 0.5, [5e-9], 1e-9)


def test_slave_errors_on_both_edges():
    time, dqs = square(1.875e-9, 0)
    _, strobe = square(1.875e-9, 480e-12, duty=0.49)
    errors = measure.slave_errors(measure.crossings(time, dqs, 0.5), measure.crossings(time, strobe, 0.5),
                                  468.75e-12, 0)
    # Rising edges 11.25 ps late; the narrower strobe brings its falling edges 7.5 ps early.
    assert max(errors) == pytest.approx(11.25e-12, abs=0.5e-12)
    assert min(errors) == pytest.approx(11.25e-12 - 18.75e-12, abs=0.5e-12)
    assert measure.worst(errors) == pytest.approx(11.25e-12, abs=0.5e-12)


def test_slave_errors_need_both_edges():
    with pytest.raises(measure.MeasureError):
        measure.slave_errors((numpy.array([1e-9]), numpy.array([1])), (numpy.array([1.4e-9]), numpy.array([1])), 0.4e-9, 0)


def test_lock_held_and_lost():
    time = numpy.linspace(0, 1e-6, 1001)
    code = numpy.where(time > 0.5e-6, 14 + (numpy.arange(1001) % 2), 10)
    flag = numpy.where(time > 0.4e-6, 1.8, 0.0)
    rose, held = measure.lock_held(time, flag, code, 0.6e-6)
    assert rose == pytest.approx(0.401e-6) and held
    dropped = flag.copy()
    dropped[900:] = 0
    assert measure.lock_held(time, dropped, code, 0.6e-6)[1] is False
    wandering = code + numpy.where(time > 0.8e-6, 5, 0)
    assert measure.lock_held(time, flag, wandering, 0.6e-6)[1] is False
    assert measure.lock_held(time, numpy.zeros(1001), code, 0.6e-6) == (None, False)


def test_average_power_of_known_current():
    time = numpy.linspace(0, 10e-9, 101)
    current = numpy.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8 * 2e-3, rel=0.02)
    assert measure.average_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(1.8 * 3e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 1.8, 20e-9, 30e-9)


def test_bits_to_code_weights_in_order():
    ones = numpy.array([1.8, 0.0])
    zeros = numpy.array([0.0, 1.8])
    assert list(measure.bits_to_code([ones, zeros, zeros], 1.8)) == [1, 6]
    assert list(measure.bits_to_code([zeros, ones], 1.8)) == [2, 1]


def test_levels_before_samples_ahead_of_each_edge():
    time = numpy.linspace(0, 10e-9, 10001)
    value = numpy.where((time > 2e-9) & (time < 6e-9), 1.8, 0.0)
    # Sampled just before 2 ns the signal is still low; before 6 ns it is still high.
    assert measure.levels_before(time, value, [2e-9, 6e-9, 8e-9], 0.9) == [False, True, False]
    with pytest.raises(measure.MeasureError):
        measure.levels_before(time, value, [2e-9], 0.9)


def line_tables(start=400e-12):
    coarse = start + 80e-12 * numpy.arange(16)
    fine = start + 7e-12 * numpy.arange(16)
    return coarse, fine


def test_master_delay_splits_f():
    line = line_tables()
    assert measure.master_delay(line, line, 2, 0) == pytest.approx(2 * 560e-12)
    # F = 5 puts 3 steps in A and 2 in B.
    assert measure.master_delay(line, line, 2, 5) == pytest.approx(2 * 560e-12 + 35e-12)


def test_master_delay_keeps_a_and_b_apart():
    slow = (line_tables()[0] + 20e-12, 400e-12 + 9e-12 * numpy.arange(16))
    fast = line_tables()
    # F = 5: 3 steps of A's 9 ps, 2 of B's 7 ps, and A's 20 ps offset, in both orders.
    assert measure.master_delay(slow, fast, 0, 5) == pytest.approx(800e-12 + 20e-12 + 27e-12 + 14e-12)
    assert measure.master_delay(fast, slow, 0, 5) == pytest.approx(800e-12 + 20e-12 + 21e-12 + 18e-12)


def test_lock_point_prefers_the_middle_of_f():
    line = line_tables()
    period = 2 * (2 * 560e-12 + 105e-12)
    # Coarse 2 locks at F = 15, coarse 3 at F = 15 - 160/7, out of range, coarse 1 at F = 38, out of range.
    assert measure.lock_point(line, line, period) == (2, 15)
    period = 2 * (2 * 560e-12 + 42e-12)
    # Coarse 2 locks at F = 6 and coarse 1 at F = 29; 6 is nearer the middle.
    assert measure.lock_point(line, line, period) == (2, 6)
    with pytest.raises(measure.MeasureError):
        measure.lock_point(line, line, 2 * 700e-12)


def test_lock_point_follows_a_slower_second_segment():
    line = line_tables()
    slow = line_tables(421e-12)
    period = 2 * (2 * 560e-12 + 105e-12)
    # B 21 ps slower moves the lock 3 F steps down, whichever segment is the slow one.
    assert measure.lock_point(line, slow, period) == (2, 12)
    assert measure.lock_point(slow, line, period) == (2, 12)


def test_carry_span_is_the_step_ratio_of_both_segments():
    line = line_tables()
    assert measure.carry_span(line, line) == round(2 * 80 / 7)
    wide = (line[0] * 10, line[1])
    assert measure.carry_span(wide, wide) == 31
    uneven = (line_tables()[0], 400e-12 + 14e-12 * numpy.arange(16))
    # Steps of 80 ps in both, fine steps of 7 and 14 ps, a mean of 10.5 ps.
    assert measure.carry_span(line, uneven) == round(160 / 10.5)
    assert measure.master_step(line, uneven) == pytest.approx(10.5e-12)


def test_spread_of_known_delays():
    assert measure.spread([1e-12, 1.4e-12, 1.1e-12]) == pytest.approx(0.4e-12)
    assert measure.spread([1.4e-12, 1e-12]) == pytest.approx(0.4e-12)
    for bad in ([], [1e-12], [1e-12, float("nan")]):
        with pytest.raises(measure.MeasureError):
            measure.spread(bad)


def test_fitted_table_from_three_points():
    coarse, fine = measure.fitted_table(400e-12, 490e-12, 610e-12, 3)
    assert coarse[0] == pytest.approx(400e-12) and coarse[3] == pytest.approx(610e-12)
    assert coarse[15] == pytest.approx(400e-12 + 15 * 70e-12)
    assert fine[15] == pytest.approx(490e-12) and fine[1] - fine[0] == pytest.approx(6e-12)
    # A fine end or coarse point below the start (points swapped) must fail, as must a garbled delay.
    for args in ((400e-12, 390e-12, 610e-12, 3), (400e-12, 490e-12, 380e-12, 3), (400e-12, float("nan"), 610e-12, 3),
                 (400e-12, 490e-12, 610e-12, 0)):
        with pytest.raises(measure.MeasureError):
            measure.fitted_table(*args)


def test_delay_longer_than_a_period_needs_skip():
    time, ref = square(1e-9, 0, cycles=8)
    _, late = square(1e-9, 1.3e-9, cycles=8)
    edges_in, edges_out = measure.crossings(time, ref, 0.5), measure.crossings(time, late, 0.5)
    # Without skip the nearest later edge belongs to the input edge before, 300 ps; with skip 1 it is the right one.
    assert measure.delays(edges_in, edges_out, 1e-9)["rise"][0][1] == pytest.approx(0.3e-9, abs=0.5e-12)
    assert measure.delays(edges_in, edges_out, 1e-9, skip=1)["rise"][0][1] == pytest.approx(1.3e-9, abs=0.5e-12)


def test_delays_stop_at_the_first_edge_without_an_output():
    print("delays: three rising inputs at 1, 2 and 3 ns, outputs at 1.3 and 2.3 ns only, so the pairing stops at 3 ns")
    inputs = (numpy.array([1e-9, 1.5e-9, 2e-9, 3e-9]), numpy.array([1, -1, 1, 1]))
    outputs = (numpy.array([1.3e-9, 1.9e-9, 2.3e-9]), numpy.array([1, -1, 1]))
    found = measure.delays(inputs, outputs)
    assert [delay for _, delay in found["rise"]] == pytest.approx([0.3e-9, 0.3e-9], abs=1e-15)
    assert [delay for _, delay in found["fall"]] == pytest.approx([0.4e-9], abs=1e-15)
    # a falling input with no falling output after it ends the pairing there, before the later rising inputs
    found = measure.delays((numpy.array([1e-9, 2e-9, 2.5e-9]), numpy.array([1, -1, 1])),
                           (numpy.array([1.3e-9, 2.8e-9]), numpy.array([1, 1])))
    assert found == {"rise": [(1e-9, pytest.approx(0.3e-9, abs=1e-15))], "fall": []}


def test_delays_refuse_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.delays((numpy.array([1e-9]), numpy.array([1])), (numpy.array([2e-9, 1.5e-9]), numpy.array([1, 1])))
    with pytest.raises(measure.MeasureError):
        measure.delays((numpy.array([1e-9, 2e-9]), numpy.array([1])), (numpy.array([1.5e-9]), numpy.array([1])))


def test_short_pulses_count_the_narrow_side():
    time, value = square(2e-9, 0, duty=0.3, cycles=6)
    edges = measure.crossings(time, value, 0.5)
    # six whole high pulses of 30% lie between the edges, and the five lows are 70%
    assert measure.short_pulses(edges, 2e-9, 0.4) == 6
    assert measure.short_pulses(edges, 2e-9, 0.25) == 0
    # inverted, the same six narrow pulses are lows
    low = measure.crossings(time, 1 - value, 0.5)
    assert measure.short_pulses(low, 2e-9, 0.4) == 6
    assert measure.pulse_widths(low)["low"][0] == pytest.approx(600e-12, abs=0.5e-12)


def test_short_pulses_of_a_half_period_clock():
    time, value = square(2e-9, 0, duty=0.5)
    edges = measure.crossings(time, value, 0.5)
    assert measure.short_pulses(edges, 2e-9, 0.4) == 0
    # the same clock judged against twice its period is all runts
    assert measure.short_pulses(edges, 4e-9, 0.4) == len(edges[0]) - 1


def test_wrong_phase_changes_read_the_input_level():
    time, value = square(2e-9, 0, duty=0.5)
    gate_input = value - 0.5
    # input high from 0.02 to 1.02 ns of each cycle
    state = (numpy.array([0.5e-9, 1.5e-9, 2.6e-9, 3.7e-9]), numpy.array([1, -1, 1, -1]))
    assert measure.wrong_phase_changes(state, time, gate_input) == (2, 4)
    state = (numpy.array([1.5e-9, 2.6e-9, 3.7e-9, 4.5e-9]), numpy.array([1, -1, 1, -1]))
    assert measure.wrong_phase_changes(state, time, gate_input) == (2, 4)
    assert measure.wrong_phase_changes(state, time, -gate_input) == (2, 4)
    assert measure.wrong_phase_changes(state, time, gate_input, start=2e-9) == (2, 3)
    with pytest.raises(measure.MeasureError):
        measure.wrong_phase_changes(state, time, gate_input, start=5e-9)


def test_edges_while_low_counts_closed_edges():
    time = numpy.array([0.0, 1e-9, 1.01e-9, 3e-9, 3.01e-9, 5e-9])
    state = numpy.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    edges = (numpy.array([0.5e-9, 2e-9, 2.5e-9, 4e-9, 4.5e-9]), numpy.array([1, -1, 1, -1, 1]))
    assert measure.edges_while_low(edges, time, state, 0.9) == 3
    assert measure.edges_while_low((numpy.array([]), numpy.array([])), time, state, 0.9) == 0
    # judged 1.2 ns earlier, the edge at 2 ns counts and the one at 4 ns does not
    assert measure.edges_while_low(edges, time, state, 0.9, 1.2e-9) == 3
    shifted = (numpy.array([2e-9, 4e-9]), numpy.array([1, -1]))
    assert measure.edges_while_low(shifted, time, state, 0.9) == 1
    assert measure.edges_while_low(shifted, time, state, 0.9, 1.2e-9) == 1
    assert measure.edges_while_low((numpy.array([4e-9]), numpy.array([1])), time, state, 0.9, 1.2e-9) == 0


def test_settle_time_of_a_known_exponential():
    time = numpy.linspace(0, 20e-6, 20001)
    tau = 1e-6
    rising = 20e-6 * (1 - numpy.exp(-time / tau))
    falling = 10e-6 * (1 + numpy.exp(-time / (2 * tau)))
    finals = [20e-6, 10e-6]
    # 1% is reached after ln(100) time constants, the slower wave sets the time
    expected = 2 * tau * numpy.log(100)
    assert measure.settle_time(time, [rising, falling], finals, 0.01, 0) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, [falling, rising], finals[::-1], 0.01, 0) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, [rising], [20e-6], 0.01, 1e-6) == pytest.approx(tau * numpy.log(100) - 1e-6,
                                                                                    rel=1e-3)


def test_settle_time_fails_where_a_wave_never_settles():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [time * 20], [10e-6], 0.01, 0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [numpy.ones(101)], [0.0], 0.01, 0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [numpy.ones(101)], [], 0.01, 0)


def test_tail_mean_and_spread():
    time = numpy.linspace(0, 10e-6, 11)
    wave = numpy.array([0, 0, 0, 0, 0, 0, 0, 0, 2, 4, 6]) * 1e-6
    assert measure.tail_mean(time, wave, 2e-6) == pytest.approx(4e-6)
    assert measure.spread_pct([10.0, 11.0, 12.0]) == pytest.approx(200 / 11)
    assert measure.spread_pct([12.0, 10.0, 11.0]) == pytest.approx(200 / 11)
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([10.0])
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([10.0, float("nan")])


CASES = Path(__file__).resolve().parent / "cases"


def test_bias_that_never_started_fails():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
    import dll_bench
    with pytest.raises(measure.MeasureError):
        dll_bench.bias_start(CASES / "bias_not_started.txt", 1.8)


def test_gate_run_without_its_state_fails():
    import dll_bench
    with pytest.raises(measure.MeasureError):
        dll_bench.gate_figures(CASES / "gate_no_state.txt", 1.8)
    with pytest.raises(measure.MeasureError):
        dll_bench.gate_figures(CASES / "absent.txt", 1.8)



def segment_run(path, period=1.876e-9, step=9.38e-12, delay=345e-12, cycles=8):
    """A segment run file in wrdata layout: a 533 MHz input pair and its output delay later."""
    time = numpy.arange(0, (cycles + 1) * period, step)
    _, clock = square(period, 0.2e-9, cycles=cycles + 1, step=step)
    _, late = square(period, 0.2e-9 + delay, cycles=cycles + 1, step=step)
    time, clock, late = time[:len(clock)], clock[:len(time)], late[:len(time)]
    rows = numpy.column_stack([time, clock, 1 - clock, late, 1 - late])
    path.write_text("time v(in_p) v(in_n) v(out_p) v(out_n)\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                           for row in rows) + "\n")


def test_segment_run_of_known_delay_and_its_time_step(tmp_path):
    import dll_bench
    segment_run(tmp_path / "good.txt")
    window = dll_bench.cycle_window(dll_bench.SEGMENT_SETTLE, dll_bench.SEGMENT_SETTLE + 2)
    delay, difference, spread = dll_bench.judged_points(tmp_path / "good.txt", [window], [3])[0]
    assert delay == pytest.approx(345e-12, abs=1e-12)
    assert abs(difference) < 0.5e-12 and spread < 0.5e-12
    segment_run(tmp_path / "coarse.txt", step=20e-12)
    with pytest.raises(measure.MeasureError, match="over T/200"):
        dll_bench.judged_points(tmp_path / "coarse.txt", [window], [3])
    with pytest.raises(measure.MeasureError):
        dll_bench.segment_tables(tmp_path)

def burst_edges(shift_of, delay=300e-12, half=1e-9, pause=50e-9):
    """Twelve continuous edges, a pause, eight burst edges, a pause and eight more, with output edges delay later."""
    times = [index * half for index in range(12)]
    times += [times[-1] + pause + index * half for index in range(1, 9)]
    times += [times[-1] + pause + index * half for index in range(1, 9)]
    senses = [1 if index % 2 == 0 else -1 for index in range(len(times))]
    out = [when + delay + shift_of(index) for index, when in enumerate(times)]
    return (numpy.array(times), numpy.array(senses)), (numpy.array(out), numpy.array(senses))


def test_edge_runs_split_at_pauses():
    runs = measure.edge_runs([0, 1, 2, 10, 11, 30], 5)
    assert runs == [[0, 1, 2], [3, 4], [5]]


def test_burst_shifts_recover_known_shifts():
    extra = {12: -15.7e-12, 13: -8.4e-12, 15: -2e-12, 20: 3e-12}
    inputs, outputs = burst_edges(lambda index: extra.get(index, 0.0))
    found = measure.burst_shifts(inputs, outputs, 10e-9)
    assert found["reference"]["rise"] == pytest.approx(300e-12, abs=1e-15)
    shifts = [shift for _, _, shift in found["shifts"]]
    assert len(shifts) == 16
    assert shifts[0] == pytest.approx(-15.7e-12, abs=1e-15)
    assert shifts[1] == pytest.approx(-8.4e-12, abs=1e-15)
    assert found["firsts"] == pytest.approx([-15.7e-12, 3e-12], abs=1e-15)
    assert measure.worst(shifts) == pytest.approx(-15.7e-12, abs=1e-15)


def test_burst_worst_is_found_in_either_burst():
    early, late = {12: -2e-12, 20: 5e-12}, {12: -5e-12, 20: 2e-12}
    for extra, expected in ((early, 5e-12), (late, -5e-12)):
        inputs, outputs = burst_edges(lambda index: extra.get(index, 0.0))
        found = measure.burst_shifts(inputs, outputs, 10e-9)
        assert measure.worst(shift for _, _, shift in found["shifts"]) == pytest.approx(expected, abs=1e-15)


def test_burst_reference_splits_rise_and_fall():
    inputs, outputs = burst_edges(lambda index: 4e-12 if index % 2 else 0.0)
    found = measure.burst_shifts(inputs, outputs, 10e-9)
    # Falling edges run 4 ps late throughout, so no burst edge moves against its own sense.
    assert found["reference"]["fall"] - found["reference"]["rise"] == pytest.approx(4e-12, abs=1e-15)
    assert max(abs(shift) for _, _, shift in found["shifts"]) == pytest.approx(0, abs=1e-15)


def test_burst_shifts_refuse_an_unsettled_run():
    inputs, outputs = burst_edges(lambda index: -0.4e-12 * index if index < 12 else 0.0)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.burst_shifts(inputs, outputs, 10e-9)


def test_burst_shifts_refuse_missing_edges_and_no_pause():
    inputs, outputs = burst_edges(lambda index: 0.0)
    with pytest.raises(measure.MeasureError):
        measure.burst_shifts(inputs, (outputs[0][:-1], outputs[1][:-1]), 10e-9)
    with pytest.raises(measure.MeasureError, match="no pause"):
        measure.burst_shifts(inputs, outputs, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_runs([], 1e-9)


def test_largest_step_near_edges_only():
    time = numpy.concatenate([numpy.arange(0, 1e-9, 5e-12), numpy.arange(1e-9, 3e-9, 40e-12),
                              numpy.arange(3e-9, 4e-9, 8e-12)])
    assert measure.largest_step(time, [0.5e-9], 0.2e-9) == pytest.approx(5e-12, rel=1e-6)
    assert measure.largest_step(time, [3.5e-9, 0.5e-9], 0.2e-9) == pytest.approx(8e-12, rel=1e-6)
    assert measure.largest_step(time, [0.5e-9, 2e-9], 0.2e-9) == pytest.approx(40e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(time, [], 0.2e-9)

def test_first_changed_edge_finds_the_rising_edge():
    edges = {"rise": [(1e-9, 200e-12), (3e-9, 270e-12), (5e-9, 270e-12)],
             "fall": [(2e-9, 200e-12), (4e-9, 270e-12)]}
    assert measure.first_changed_edge(edges, 1.5e-9, 200e-12, 70e-12) == (1, 2)


def test_first_changed_edge_finds_the_falling_edge_going_down():
    edges = {"rise": [(1e-9, 270e-12), (3e-9, 270e-12), (5e-9, 200e-12)],
             "fall": [(2e-9, 270e-12), (4e-9, 200e-12)]}
    assert measure.first_changed_edge(edges, 1.5e-9, 270e-12, -70e-12) == (-1, 3)


def test_first_changed_edge_fails_without_a_change():
    edges = {"rise": [(3e-9, 201e-12)], "fall": [(4e-9, 199e-12)]}
    with pytest.raises(measure.MeasureError):
        measure.first_changed_edge(edges, 1.5e-9, 200e-12, 70e-12)


def test_lag_constant_of_a_known_exponential():
    times = numpy.arange(0, 200e-9, 1e-9)
    values = numpy.where(times < 50e-9, 1.0, 1.0 + 3.0 * (1 - numpy.exp(-(times - 50e-9) / 12e-9)))
    assert measure.lag_constant(times, values, 50e-9) == pytest.approx(12e-9, rel=0.05)
    falling = 4.0 - values
    assert measure.lag_constant(times, falling, 50e-9) == pytest.approx(12e-9, rel=0.05)
    early = times < 80e-9
    assert measure.lag_constant(times[early], values[early], 50e-9, 4.0) == pytest.approx(12e-9, rel=0.05)


def test_lag_constant_fails_on_a_flat_line():
    times = numpy.arange(0, 20e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.lag_constant(times, numpy.ones_like(times), 5e-9)


def test_lock_cycles_counts_from_release():
    time = numpy.arange(0, 3e-6, 1e-9)
    locked = numpy.where(time >= 1.01e-6, 1.8, 0.0)
    assert measure.lock_cycles(time, locked, 10e-9, 2e-9, 2e-6) == pytest.approx(500, abs=1)


def test_lock_cycles_fails_when_the_flag_drops_or_never_rises():
    time = numpy.arange(0, 3e-6, 1e-9)
    dropped = numpy.where((time >= 1e-6) & (time < 2.5e-6), 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(time, dropped, 10e-9, 2e-9, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(time, numpy.zeros_like(time), 10e-9, 2e-9, 2e-6)


def test_runt_count_finds_one_short_pulse():
    edges = (numpy.array([0.0, 1.0, 2.0, 2.3, 3.3, 4.3]) * 1e-9, numpy.array([1, -1, 1, -1, 1, -1]))
    assert measure.runt_count(edges, 2e-9, 0.4, 0, 5e-9) == 1
    assert measure.runt_count(edges, 2e-9, 0.1, 0, 5e-9) == 0


def test_runt_count_fails_on_a_garbled_edge_list():
    edges = (numpy.array([0.0, 1.0, 2.0]) * 1e-9, numpy.array([1, 1, -1]))
    with pytest.raises(measure.MeasureError):
        measure.runt_count(edges, 2e-9, 0.4, 0, 5e-9)


def test_settle_cycles_counts_to_the_last_excursion():
    time = numpy.arange(0, 100e-9, 1e-9)
    value = numpy.where(time < 40e-9, 10.0, 0.0)
    value[60] = 5.0
    assert measure.settle_cycles(time, value, 0.0, 1.0, 20e-9, 2e-9) == pytest.approx(20.5, abs=0.01)
    assert measure.settle_cycles(time, -value, 0.0, 1.0, 20e-9, 2e-9) == pytest.approx(20.5, abs=0.01)


def test_settle_cycles_fails_when_it_ends_outside():
    time = numpy.arange(0, 100e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles(time, numpy.full_like(time, 3.0), 0.0, 1.0, 20e-9, 2e-9)


def power_run(path, groups, currents, delays, period=1.876e-9, step=9.38e-12, cycles=14, columns=None):
    """A split power run in wrdata layout: the three segments' paths with known delays, and a constant current
    into each group's supply."""
    import dll_bench
    time = numpy.arange(0, cycles * period, step)
    waves = {}
    _, ck = square(period, 0.2e-9, cycles=cycles, step=step)
    _, dqs = square(period, 0.5e-9, cycles=cycles, step=step)
    waves["v(ck)"], waves["v(dqs)"] = ck, dqs
    # each output a known delay after its segment's input
    for node, first in (("v(mid_p)", 0.2e-9 + delays["a"]), ("v(end_p)", 0.2e-9 + delays["a"] + delays["b"]),
                        ("v(strobe)", 0.5e-9 + delays["s"])):
        waves[node] = square(period, first, cycles=cycles, step=step)[1]
    waves["v(ckb)"], waves["v(dqs_n)"] = 1 - waves["v(ck)"], 1 - waves["v(dqs)"]
    waves["v(mid_n)"], waves["v(end_n)"] = 1 - waves["v(mid_p)"], 1 - waves["v(end_p)"]
    waves["v(strobe_n)"] = 1 - waves["v(strobe)"]
    for group, current in zip(groups, currents):
        waves[f"i(vp_{group})"] = numpy.full(time.size, -current)
    names = columns or [*sorted({node for nodes in dll_bench.POWER_PATHS.values() for node in nodes}),
                        *(f"i(vp_{group})" for group in groups)]
    size = min(time.size, *(waves[name].size for name in names))
    rows = numpy.column_stack([time[:size], *(waves[name][:size] for name in names)])
    path.write_text("time " + " ".join(names) + "\n"
                    + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_power_by_block_of_known_currents(tmp_path):
    import dll_bench
    groups = ["a_coarse", "s_gate", "bias"]
    delays = {"a": 300e-12, "b": 320e-12, "s": 450e-12}
    power_run(tmp_path / "power.txt", groups, [1e-3, 2e-3, 0.5e-3], delays)
    found = dll_bench.power_figures(tmp_path / "power.txt", groups, 1.8 * 3.5e-3, 1.8, 8e-9, 20e-9)
    assert found["power_a_coarse_mw"] == pytest.approx(1.8, rel=1e-3)
    assert found["power_s_gate_mw"] == pytest.approx(3.6, rel=1e-3)
    assert found["power_bias_mw"] == pytest.approx(0.9, rel=1e-3)
    assert found["power_blocks_mw"] == pytest.approx(6.3, rel=1e-3)
    assert found["power_split_error_pct"] == pytest.approx(0, abs=0.01)
    # a whole core drawing more shows the blocks short, and one drawing less shows them over
    assert dll_bench.power_figures(tmp_path / "power.txt", groups, 1.8 * 7e-3, 1.8, 8e-9, 20e-9)[
        "power_split_error_pct"] == pytest.approx(-50, abs=0.01)
    assert dll_bench.power_figures(tmp_path / "power.txt", groups, 1.8 * 1.75e-3, 1.8, 8e-9, 20e-9)[
        "power_split_error_pct"] == pytest.approx(100, abs=0.01)


def test_average_current_of_known_current():
    print("average_current: 1 mA then 3 mA drawn, the mean over each window and across the step")
    time = numpy.linspace(0, 10e-9, 1001)
    current = numpy.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_current(time, current, 1e-9, 4e-9) == pytest.approx(1e-3)
    assert measure.average_current(time, current, 6e-9, 9e-9) == pytest.approx(3e-3)
    assert measure.average_current(time, current, 3e-9, 7e-9) == pytest.approx(2e-3, rel=0.01)
    # a source that delivers current back reads negative
    assert measure.average_current(time, -current, 1e-9, 4e-9) == pytest.approx(-1e-3)


def test_average_current_fails_on_an_empty_window_or_a_bad_value():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_current(time, -numpy.ones(11), 20e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_current(time, -numpy.ones(10), 0, 10e-9)
    current = -numpy.ones(11)
    current[4] = math.inf
    with pytest.raises(measure.MeasureError):
        measure.average_current(time, current, 0, 10e-9)


def test_code_currents_of_known_currents(tmp_path):
    print("code_figures: each group's current in uA at one code, named by the code, and their sum")
    import dll_bench
    groups = ["a_d2c", "b_d2c", "s_d2c", "bias"]
    power_run(tmp_path / "power.txt", groups, [146e-6, 79.5e-6, 203e-6, 80e-6],
              {"a": 300e-12, "b": 320e-12, "s": 450e-12})
    found = dll_bench.code_figures(tmp_path / "power.txt", groups, 11, 8e-9, 20e-9)
    assert found["current_a_d2c_code11_ua"] == pytest.approx(146, rel=1e-3)
    assert found["current_b_d2c_code11_ua"] == pytest.approx(79.5, rel=1e-3)
    assert found["current_s_d2c_code11_ua"] == pytest.approx(203, rel=1e-3)
    assert found["current_bias_code11_ua"] == pytest.approx(80, rel=1e-3)
    assert found["current_blocks_code11_ua"] == pytest.approx(508.5, rel=1e-3)
    assert set(found) == {*(f"current_{group}_code11_ua" for group in groups), "current_blocks_code11_ua"}


def test_code_currents_fail_on_a_missing_column_or_stopped_output(tmp_path):
    import dll_bench
    groups = ["a_d2c", "bias"]
    power_run(tmp_path / "power.txt", groups, [1e-4, 1e-4], {"a": 300e-12, "b": 320e-12, "s": 450e-12})
    with pytest.raises(measure.MeasureError):
        dll_bench.code_figures(tmp_path / "power.txt", [*groups, "s_d2c"], 0, 8e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        dll_bench.code_figures(tmp_path / "absent.txt", groups, 0, 8e-9, 20e-9)
    stop_node(tmp_path / "power.txt", tmp_path / "stopped.txt", "v(end_p)", 12e-9, "1")
    with pytest.raises(measure.MeasureError):
        dll_bench.code_figures(tmp_path / "stopped.txt", groups, 0, 8e-9, 20e-9)


def test_power_runs_every_fine_code_on_every_segment(tmp_path, monkeypatch):
    print("run_power: after the lock point, one split run a fine code with all three segments at it")
    import dll_bench
    decks = []

    def core(env, folder, codes, stop_ns, **options):
        return numpy.array([0.0, 1.0]), {"i(vsup)": numpy.array([-1e-3, -1e-3])}, 1.0

    def split(deck, folder, name, deck_path=None):
        decks.append((folder.name, deck))
        return "", 2.0

    def figures(path, groups, whole, volts, start, stop):
        return {"power_split_error_pct": 0.0}

    def currents(path, groups, code, start, stop):
        return {f"current_bias_code{code}_ua": 80.0}

    monkeypatch.setattr(dll_bench, "run_core", core)
    monkeypatch.setattr(dll_bench, "ngspice", split)
    monkeypatch.setattr(dll_bench, "power_figures", figures)
    monkeypatch.setattr(dll_bench, "code_figures", currents)
    monkeypatch.setattr(dll_bench.measure, "average_power", lambda *args: 1.8e-3)
    dll_bench.run_power({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice",
                         "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt"})
    assert [name for name, _ in decks] == ["split", "code0", "code11", "code15"]
    for (name, deck), code in zip(decks[1:], (0, 11, 15)):
        levels = {line.split()[0][1:]: float(line.split()[3]) for line in deck.splitlines()
                  if re.match(r"v(fa|fb|fs|cm|cb|cs)[0-3] ", line)}
        for bus in ("fa", "fb", "fs"):
            assert sum(1 << bit for bit in range(4) if levels[f"{bus}{bit}"] > 0.9) == code
        for bus in ("cm", "cb", "cs"):
            assert sum(1 << bit for bit in range(4) if levels[f"{bus}{bit}"] > 0.9) == dll_bench.POWER_CODES["coarse"]


def test_power_by_block_needs_repeating_delays_and_every_column(tmp_path):
    import dll_bench
    groups = ["a_coarse", "bias"]
    power_run(tmp_path / "power.txt", groups, [1e-3, 1e-3], {"a": 300e-12, "b": 320e-12, "s": 450e-12})
    with pytest.raises(measure.MeasureError):
        dll_bench.power_figures(tmp_path / "power.txt", [*groups, "dummies"], 3.6e-3, 1.8, 8e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        dll_bench.power_figures(tmp_path / "absent.txt", groups, 3.6e-3, 1.8, 8e-9, 20e-9)
    # a slave output that stops cannot be judged
    stop_node(tmp_path / "power.txt", tmp_path / "stopped.txt", "v(strobe)", 15e-9, "0")
    with pytest.raises(measure.MeasureError):
        dll_bench.power_figures(tmp_path / "stopped.txt", groups, 3.6e-3, 1.8, 8e-9, 20e-9)


def test_power_by_block_refuses_delays_that_move(tmp_path):
    import dll_bench
    groups = ["bias"]
    period, step = 1.876e-9, 9.38e-12
    power_run(tmp_path / "power.txt", groups, [1e-3], {"a": 300e-12, "b": 320e-12, "s": 450e-12})
    text = (tmp_path / "power.txt").read_text().splitlines()
    names = text[0].split()
    time = numpy.array([float(line.split()[0]) for line in text[1:]])
    # B's output walks 0.2 ps a cycle later, about 1.2 ps over the window
    _, late = square(period, 0.2e-9 + 620e-12, cycles=14, step=step)
    drift = numpy.interp(time - 0.2e-12 * time / period, numpy.arange(late.size) * step, late)
    rows = [line.split() for line in text[1:]]
    for index, row in enumerate(rows):
        row[names.index("v(end_p)")] = f"{drift[index]:.9e}"
        row[names.index("v(end_n)")] = f"{1 - drift[index]:.9e}"
    (tmp_path / "moving.txt").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="did not repeat"):
        dll_bench.power_figures(tmp_path / "moving.txt", groups, 1.8e-3, 1.8, 8e-9, 20e-9)


def test_split_core_gives_every_block_its_own_supply():
    import dll_bench
    lines, groups = dll_bench.split_core()
    assert len(lines) == 3 * 6 + 13
    assert len(groups) == 3 * 5 + 4 and len(set(groups)) == len(groups)
    for line in lines:
        nets = line.split()[1:-1]
        assert "vdd" not in nets and "vss" not in nets
        assert sum(1 for net in nets if net.startswith("vdd_")) >= 1
    converters = [line for line in lines if line.startswith("xsegb_xd2c")]
    assert [line.split()[-3:-1] for line in converters] == [["vdd_b_d2c", "0"]] * 2
    assert "xsega_xgate xsega_d2c_p xsega_d2c_n vdd_a_gate vdd_a_gate mid_p mid_n state_a vdd_a_gate 0 strobe_gate" \
        in lines


def test_device_count_flattens_and_sorts(tmp_path):
    import dll_bench
    (tmp_path / "leaf.sp").write_text(
        "* leaf\n.subckt leaf a y vdd vss\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ pull-up\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "xr y vss vss sky130_fd_pr__res_generic_nd w=0.5 l=5\n.ends leaf\n")
    (tmp_path / "top.sp").write_text(
        "* top\n.subckt top a y\n+ vdd vss\nx1 a m vdd vss leaf\nx2 m y\n+ vdd vss leaf\n"
        "xc a vss vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\ncw a vss 1f\n.ends top\n")
    paths = [tmp_path / "leaf.sp", tmp_path / "top.sp"]
    counts = dll_bench.device_count(paths, "top")
    assert counts == {"sky130_fd_pr__cap_mim_m3_1": 1, "sky130_fd_pr__nfet_01v8": 2, "sky130_fd_pr__pfet_01v8": 2,
                      "sky130_fd_pr__res_generic_nd": 2}
    assert dll_bench.device_kinds(counts) == {"transistors": 4, "resistors": 2, "other_devices": 1}
    assert dll_bench.device_kinds(dll_bench.device_count(paths, "leaf")) == {"transistors": 2, "resistors": 1,
                                                                            "other_devices": 0}
    with pytest.raises(SystemExit):
        dll_bench.device_count(paths, "absent")
    (tmp_path / "loop.sp").write_text("* loop\n.subckt loop a\nx1 a loop\n.ends loop\n")
    with pytest.raises(SystemExit):
        dll_bench.device_count([tmp_path / "loop.sp"], "loop")


def stop_node(source, target, node, after, level):
    """Write a copy of a run's table in which one node holds a level after a time."""
    text = source.read_text().splitlines()
    column = text[0].split().index(node)
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) > after:
            row[column] = level
    target.write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
