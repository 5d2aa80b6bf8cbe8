"""Segment deck schedule tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dll_bench  # noqa: E402

DECK = Path(__file__).resolve().parents[1] / "bench" / "segment.sp"
SECONDS = {"p": 1e-12, "n": 1e-9}


def seconds(text):
    return float(text[:-1]) * SECONDS[text[-1]]


def sweep_pulses(deck):
    """Delay, rise, width and period of each coarse bit's sweep source, by bit."""
    found = {}
    for match in re.finditer(r"^vsweep(\d) c\1 held\1 pulse\(0 \{vdd\} (\S+) (\S+) \S+ (\S+) (\S+)\)$", deck, re.M):
        found[int(match[1])] = [seconds(value) for value in match.groups()[1:]]
    return found


def bit_changes(pulse, stop):
    """Times at which a pulse source starts to rise or fall, up to stop."""
    delay, rise, width, period = pulse
    changes = []
    start = delay
    while start < stop:
        changes += [start, start + rise + width]
        start += period
    return [when for when in changes if when < stop]


def tran_stops(deck):
    return [seconds(value) for value in re.findall(r"^\s*tran 5p (\S+) 0 9\.38p$", deck, re.M)]


def test_sweep_sets_each_code_where_the_tables_read_it():
    deck = DECK.read_text()
    pulses = sweep_pulses(deck)
    assert sorted(pulses) == [0, 1, 2, 3]
    stop = tran_stops(deck)[0]
    changes = {bit: bit_changes(pulse, stop) for bit, pulse in pulses.items()}
    for code in range(1, 16):
        when = dll_bench.SEGMENT_START + dll_bench.code_cycle(code) * dll_bench.SEGMENT_PERIOD + dll_bench.SWEEP_CODE_SET
        print(f"code {code} set at {when * 1e9:.3f} ns")
        moved = {bit for bit, times in changes.items() if any(abs(time - when) < 1e-12 for time in times)}
        assert moved == {bit for bit in range(4) if (code ^ (code - 1)) >> bit & 1}
    # No bit moves between the codes
    last = when + 1e-12
    assert sum(1 for times in changes.values() for time in times if time <= last) == 15 + 7 + 3 + 1


def test_every_run_outlasts_its_judged_window():
    deck = DECK.read_text()
    stops = tran_stops(deck)
    assert len(stops) == 4
    sweep, top, longest, fine = stops
    last_code = dll_bench.code_cycle(15)
    sweep_end = dll_bench.cycle_window(last_code + 1, last_code + dll_bench.SWEEP_CODE_CYCLES, 0.5, 0.0)[1]
    held_end = dll_bench.cycle_window(dll_bench.SEGMENT_SETTLE, dll_bench.SEGMENT_SETTLE + dll_bench.SEGMENT_JUDGED - 1)[1]
    print(f"room after the last window: sweep {(sweep - sweep_end) * 1e9:.2f} ns, top {(top - held_end) * 1e9:.2f} ns, "
          f"fine {(fine - held_end) * 1e9:.2f} ns")
    # Leave room for the top code's delay at the slow corner and for fine code 15's
    assert sweep - sweep_end >= 2.3e-9
    assert top - held_end >= 2.3e-9 and longest == top
    assert fine - held_end >= 0.5e-9


def test_schedule_check_catches_a_shifted_code(monkeypatch):
    monkeypatch.setattr(dll_bench, "SEGMENT_SETTLE", dll_bench.SEGMENT_SETTLE + 1)
    with pytest.raises(AssertionError):
        test_sweep_sets_each_code_where_the_tables_read_it()
