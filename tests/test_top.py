import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import top  # noqa: E402


def pwl_times(text):
    values = [float(word) for word in re.sub(r"\{\w+\}", "0", text).removeprefix("PWL(").rstrip(")").split()]
    return values[0::2]


@pytest.mark.parametrize("vdd", [1.6, 1.8, 3.0])
def test_source_points_rise_in_time(vdd):
    times = pwl_times(top.source_points(vdd))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] < top.STOP


def test_events_follow_the_burst():
    events = [top.EVENTS_RAIL, top.EVENTS_ENABLE, top.FALL_10, top.RISE_20, top.FALL_20, top.BACK_TO_VDD,
              top.RELEASE, top.FALL_1, top.LINE_BURST, top.RAIL_SAG, top.SAG_BURST, top.STOP]
    assert top.RAIL_DOWN < top.BURST_STOP <= top.EVENTS_RAIL
    assert all(later > earlier for earlier, later in zip(events, events[1:]))
    assert top.RISE_20 < top.LOAD_UP < top.FALL_20


def test_burst_rows_are_kept(tmp_path):
    record = tmp_path / "record.txt"
    rows = [f"{time:.6e} 1.0 {time:.6e} 2.0" for time in (0, 1e-3, top.BURST_STOP, top.BURST_STOP + 1e-6, 10e-3)]
    record.write_text("\n".join(rows) + "\n")
    top.keep_burst(record, tmp_path / "burst.txt")
    kept = (tmp_path / "burst.txt").read_text().split("\n")[:-1]
    assert kept == rows[:3]


def test_clock_runs_at_32k_until_the_events_then_holds_low():
    fields = top.clock_source("{vlogic}").removeprefix("PULSE(").rstrip(")").split()
    low, high = fields[:2]
    delay, rise, fall, width, period, pulses = (float(field) for field in fields[2:])
    assert (low, high) == ("0", "{vlogic}")
    assert period == pytest.approx(1 / 32768) and delay == pytest.approx(period / 2)
    assert rise == fall == top.CLOCK_EDGE and width + rise == pytest.approx(period / 2)
    last_fall = delay + (pulses - 1) * period + rise + width + fall
    assert top.CLOCK_STOP <= last_fall < top.CLOCK_STOP + period
    assert top.EVENTS_ENABLE < top.CLOCK_STOP < top.FALL_10
