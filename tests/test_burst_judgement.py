"""Burst judgement tests"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dll_bench  # noqa: E402
import measure  # noqa: E402

PERIOD = dll_bench.BURST_RUNS["533"] * 1e-9
RISE = 400e-12
FALL = 410e-12
START = 1e-9
# first edges after parking low and high
AFTER_LOW = 48
AFTER_HIGH = 57


def read_edges(period=PERIOD, shift_of=None, pause=20, rise=RISE, fall=FALL):
    """DQS edges placed as the burst deck places them, parked for pause periods, and the strobe edges a rise or
    fall delay later plus shift_of[index]."""
    shift_of = shift_of or {}
    half = period / 2
    times = [START + index * half for index in range(48)]
    low = START + 23.5 * period + pause * period
    times += [low + cycle * period + phase for cycle in range(1, 5) for phase in (0, half)] + [low + 5 * period]
    high = low + 5 * period + pause * period
    times += [high] + [high + cycle * period + phase for cycle in range(1, 5) for phase in (0, half)]
    senses = [1, -1] * 24 + [1, -1] * 4 + [1] + [-1] + [1, -1] * 4
    out = [when + (rise if sense > 0 else fall) + shift_of.get(index, 0.0)
           for index, (when, sense) in enumerate(zip(times, senses))]
    return (numpy.array(times), numpy.array(senses)), (numpy.array(out), numpy.array(senses))


def time_axis(dqs, strobe, period=PERIOD, coarse=()):
    """A time step of T/250 within 0.3 T of every edge and 50 ps elsewhere, with (start, stop, step) stretches
    put in place of the points between start and stop."""
    edges = numpy.concatenate([dqs[0], strobe[0]])
    points = [numpy.arange(0, edges.max() + 2e-9, 50e-12)]
    points += [numpy.arange(when - 0.3 * period, when + 0.3 * period, period / 250) for when in edges]
    time = numpy.unique(numpy.concatenate(points))
    for start, stop, step in coarse:
        stretch = numpy.linspace(start, stop, round((stop - start) / step) + 1)
        time = numpy.union1d(time[(time < start) | (time > stop)], stretch)
    return time


def judge(shift_of=None, coarse=(), period=PERIOD):
    dqs, strobe = read_edges(period, shift_of)
    return dll_bench.burst_judgement(time_axis(dqs, strobe, period, coarse), dqs, strobe, period)


def test_known_shift_on_the_first_edge_after_parking():
    found = judge({AFTER_LOW: 1.6e-12, AFTER_HIGH: -0.7e-12})
    dqs, _ = read_edges()

    # check the reference of each sense
    assert found["reference"]["rise"] == pytest.approx(RISE, abs=1e-15)
    assert found["reference"]["fall"] == pytest.approx(FALL, abs=1e-15)
    assert found["spread"] == pytest.approx(0, abs=1e-15)

    # check each shift on its own edge
    assert len(found["shifts"]) == 18
    when, sense, shift = found["shifts"][0]
    assert when == pytest.approx(dqs[0][AFTER_LOW], abs=1e-15) and sense == 1
    assert shift == pytest.approx(1.6e-12, abs=0.01e-12)
    when, sense, shift = found["shifts"][AFTER_HIGH - AFTER_LOW]
    assert when == pytest.approx(dqs[0][AFTER_HIGH], abs=1e-15) and sense == -1
    assert shift == pytest.approx(-0.7e-12, abs=0.01e-12)
    others = [shift for place, (_, _, shift) in enumerate(found["shifts"]) if place not in (0, AFTER_HIGH - AFTER_LOW)]
    assert max(map(abs, others)) < 1e-15
    assert found["firsts"] == pytest.approx([1.6e-12, -0.7e-12], abs=0.01e-12)
    assert found["worst"] == pytest.approx(1.6e-12, abs=0.01e-12)

    # check where judgement opens
    assert found["start"] == pytest.approx(START + 3 * PERIOD, abs=1e-15)
    assert found["step"] == pytest.approx(PERIOD / 250, rel=1e-3) and not found["coarse"]


def test_start_up_cycles_are_left_out():
    dqs, strobe = read_edges(shift_of={4: 30e-12, 5: 30e-12})
    # drop the strobe's first cycle
    strobe = tuple(part[2:] for part in strobe)
    # move cycle 3 slightly early
    dqs[0][6] -= 0.3e-12
    time = time_axis(dqs, strobe)
    with pytest.raises(measure.MeasureError, match="64 output edges for 66 input edges"):
        measure.burst_shifts(dqs, strobe, 10 * PERIOD)

    found = dll_bench.burst_judgement(time, dqs, strobe, PERIOD)
    assert found["start"] == pytest.approx(START + 3 * PERIOD - 0.3e-12, abs=1e-15)
    assert found["reference"] == pytest.approx({"rise": RISE, "fall": FALL}, abs=1e-15)
    assert max(abs(shift) for _, _, shift in found["shifts"]) < 1e-15


def test_first_strobe_edge_pairs_past_half_a_period():
    # Delay every edge past T/2, so the strobe's fall from the last start-up cycle lands after the first judged
    # DQS edge and must be left out.
    rise, fall = 0.55 * PERIOD, 0.56 * PERIOD
    dqs, strobe = read_edges(shift_of={AFTER_LOW: -1.2e-12}, rise=rise, fall=fall)
    assert dqs[0][6] < strobe[0][5] < strobe[0][6]
    found = dll_bench.burst_judgement(time_axis(dqs, strobe), dqs, strobe, PERIOD)
    assert found["reference"] == pytest.approx({"rise": rise, "fall": fall}, abs=1e-15)
    assert found["worst"] == pytest.approx(-1.2e-12, abs=0.01e-12)


@pytest.mark.parametrize("shift_of, worst", [
    ({AFTER_LOW: 2.3e-12, AFTER_HIGH: -1.6e-12}, 2.3e-12),
    ({AFTER_LOW: 1.6e-12, AFTER_HIGH: -2.3e-12}, -2.3e-12),
    ({AFTER_LOW + 1: -1.1e-12, AFTER_HIGH + 3: 0.8e-12}, -1.1e-12),
    ({AFTER_LOW + 1: -0.8e-12, AFTER_HIGH + 3: 1.1e-12}, 1.1e-12),
])
def test_worst_shift_in_either_order(shift_of, worst):
    found = judge(shift_of)
    assert found["worst"] == pytest.approx(worst, abs=0.01e-12)
    firsts = [shift_of.get(AFTER_LOW, 0.0), shift_of.get(AFTER_HIGH, 0.0)]
    assert found["firsts"] == pytest.approx(firsts, abs=0.01e-12)


def test_coarse_step_near_a_judged_edge_is_reported():
    dqs, strobe = read_edges()
    burst_output = strobe[0][AFTER_LOW + 4]
    oldest_judged = dqs[0][48 - dll_bench.BURST_REFERENCE_EDGES]
    for where in (burst_output, oldest_judged):
        found = judge(coarse=[(where - 0.05 * PERIOD, where + 0.05 * PERIOD, PERIOD / 190)])
        assert found["coarse"]
        assert found["step"] == pytest.approx(PERIOD / 190, rel=1e-3)

    # coarsen the start-up and an unjudged edge
    unjudged = dqs[0][48 - dll_bench.BURST_REFERENCE_EDGES - 1]
    found = judge(coarse=[(0, START + 3 * PERIOD - 0.2 * PERIOD, PERIOD / 20),
                          (unjudged - 0.35 * PERIOD, unjudged + 0.35 * PERIOD, PERIOD / 20)])
    assert not found["coarse"]
    assert found["step"] == pytest.approx(PERIOD / 250, rel=1e-3)


def garbled(name):
    """A clean edge set with one fault."""
    dqs, strobe = read_edges()
    if name == "no strobe edge after the start-up":
        return dqs, tuple(part[strobe[0] < dqs[0][6]] for part in strobe)
    if name == "no DQS edge":
        return (numpy.array([]), numpy.array([], dtype=int)), strobe
    if name == "a burst edge lost":
        return dqs, tuple(numpy.delete(part, AFTER_HIGH + 2) for part in strobe)
    if name == "an extra edge pair":
        return dqs, (numpy.append(strobe[0], strobe[0][-1] + numpy.array([0.2e-9, 0.4e-9])),
                     numpy.append(strobe[1], [1, -1]))
    if name == "the high burst lost":
        return dqs, tuple(part[:AFTER_HIGH] for part in strobe)
    if name == "the strobe inverted":
        return dqs, (strobe[0], -strobe[1])
    if name == "senses cut short":
        return dqs, (strobe[0], strobe[1][:-1])
    if name == "pauses under ten periods":
        return read_edges(pause=8)
    raise KeyError(name)


@pytest.mark.parametrize("name", ["no strobe edge after the start-up", "no DQS edge", "a burst edge lost",
                                  "an extra edge pair", "the high burst lost", "the strobe inverted",
                                  "senses cut short", "pauses under ten periods"])
def test_missing_or_garbled_edges_fail(name):
    time = time_axis(*read_edges())
    dqs, strobe = garbled(name)
    with pytest.raises(measure.MeasureError):
        dll_bench.burst_judgement(time, dqs, strobe, PERIOD)


def write_run(path, period, shift_of, coarse=()):
    """A burst run in wrdata layout, the differential input and output ramping through zero at the edges."""
    dqs, strobe = read_edges(period, shift_of)
    time = time_axis(dqs, strobe, period, coarse)
    columns = [time]
    for times, senses in (dqs, strobe):
        corners = [(0.0, -0.9 * senses[0])]
        for when, sense in zip(times, senses):
            corners += [(when - 25e-12, -0.9 * sense), (when + 25e-12, 0.9 * sense)]
        difference = numpy.interp(time, *zip(*corners))
        columns += [0.9 + difference / 2, 0.9 - difference / 2]
    columns += [numpy.zeros_like(time), numpy.full_like(time, 1.8)]
    names = ["time", *dll_bench.PATH_NODES, *dll_bench.BURST_LATCH]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.12e", header=" ".join(names), comments="")


def burst_folder(folder, shifts, coarse=None):
    for name, period_ns in dll_bench.BURST_RUNS.items():
        period = period_ns * 1e-9
        write_run(folder / f"burst_{name}.txt", period, shifts[name], (coarse or {}).get(name, ()))
    (folder / "run.log").write_text("Total analysis time (seconds) = 101.5\nTotal analysis time (seconds) = 98.25\n")


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("shifts, expected", [
    ({"533": {AFTER_LOW: 1.6e-12, 46: 0.3e-12}, "333": {AFTER_HIGH: -2.3e-12, 47: 0.1e-12}},
     {"burst_shift_533_ps": 1.525, "burst_shift_333_ps": 2.325, "burst_shift_ps": 2.325,
      "first_shift_ps": -2.325, "burst_settle_spread_ps": 0.3}),
    ({"533": {AFTER_HIGH: 2.3e-12, 47: 0.1e-12}, "333": {AFTER_LOW: -1.6e-12, 46: 0.3e-12}},
     {"burst_shift_533_ps": 2.275, "burst_shift_333_ps": 1.675, "burst_shift_ps": 2.275,
      "first_shift_ps": 2.275, "burst_settle_spread_ps": 0.3}),
])
def test_burst_post_prints_known_figures(tmp_path, monkeypatch, capsys, shifts, expected):
    burst_folder(tmp_path, shifts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    dll_bench.burst_post()
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["burst_shift_533_ps", "burst_shift_333_ps", "burst_shift_ps", "first_shift_ps",
                             "burst_settle_spread_ps", "burst_elapsed_s"]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.005), name
    assert figures["burst_elapsed_s"] == pytest.approx(199.75)


def test_burst_post_fails_on_a_coarse_step_and_missing_files(tmp_path, monkeypatch, capsys):
    period = dll_bench.BURST_RUNS["333"] * 1e-9
    where = read_edges(period)[1][0][AFTER_HIGH]
    burst_folder(tmp_path, {"533": {}, "333": {}},
                 {"333": [(where - 0.05 * period, where + 0.05 * period, period / 150)]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="T/200 near a judged edge at 333 MHz"):
        dll_bench.burst_post()
    assert printed(capsys.readouterr().out)["burst_shift_ps"] == pytest.approx(0, abs=1e-3)

    # remove the inputs one by one
    (tmp_path / "run.log").unlink()
    with pytest.raises(SystemExit, match="no ngspice log"):
        dll_bench.burst_post()
    (tmp_path / "burst_333.txt").unlink()
    with pytest.raises(measure.MeasureError):
        dll_bench.burst_post()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        dll_bench.burst_post()
