import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import perlow_command as command  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# SEARCH ON A KNOWN OUTPUT
# A behavioural stand-in for the macro: vout follows a table of the code on the pins through a
# 10 us RC, vref is a fixed source inside xdut, and the divider's taps inside xdut.xdiv sit at
# vout times fb/output, fb being 0.9 V, so that each code's estimate is the table's (or, with
# skew, off by a given amount), as the search's probes expect.

def search_deck(outputs, skew=None, control=None):
    skew = skew or [0.0] * 16
    control = control or command.search_control()
    code = " + ".join(f"{2 ** bit}*(v(trim{bit}) > 0.6)" for bit in (3, 2, 1, 0))
    table = ", ".join(f"{index}, {value}" for index, value in enumerate(outputs))
    pins = "\n".join(f"vbit{bit} trim{bit} 0 PWL(0 {1.2 if bit == 3 else 0} 1 {1.2 if bit == 3 else 0})"
                     for bit in (3, 2, 1, 0))
    taps = "\n".join(f"btap{tap} tap{tap} 0 V = v(out)*0.9/{outputs[tap] + skew[tap]}" for tap in range(16))
    return f"""Trim search on a known output
.csparam vlogic_level=1.2
{pins}
bcode raw 0 V = pwl({code}, {table})
rfilter raw vout 1k
cfilter vout 0 10n
.subckt divider out
{taps}
.ends divider
.subckt reference out sense
vreference vref 0 0.9
rout vref out 1k
xdiv sense divider
.ends reference
xdut reference_out vout reference
vsource src 0 PWL(0 2.3 1 2.3)
rsource src 0 1k
isetting 0 iset PWL(0 10u 1 10u)
rsetting iset 0 1k
.control
{control}.endc
.end
"""


def run_search(outputs, tmp_path, skew=None):
    text = command.run_ngspice(search_deck(outputs, skew), "search", tmp_path)
    values = command.printed_values(text, ["vout_untrimmed_v"])
    return command.searched_code(text), values["vout_untrimmed_v"]


def nearest(outputs):
    return int(np.argmin(np.abs(np.asarray(outputs) - command.TARGET_V)))


@needs_ngspice
@pytest.mark.parametrize("outputs", [
    [1.1 + 0.0137 * code for code in range(16)],               # nearest below the target
    [1.1 + 0.0137 * code + 0.008 for code in range(16)],       # nearest above it
    [1.197 + 0.017 * (code - 9) for code in range(16)],        # just under at 9
    [1.203 + 0.017 * (code - 10) for code in range(16)],       # just over at 10
    [1.25 + 0.01 * code for code in range(16)],                # every code high
    [1.0 + 0.01 * code for code in range(16)],                 # every code low
    [1.2 - 0.017 * (8 - code) - 0.004 for code in range(16)],  # at code 8, below
    [1.2 + 0.017 * (code - 5) + 0.0084 for code in range(16)],  # 4 and 5 all but equally near
])
def test_search_finds_the_nearest_code(outputs, tmp_path):
    chosen, untrimmed = run_search(outputs, tmp_path)
    assert chosen == nearest(outputs)
    assert untrimmed == pytest.approx(outputs[8], abs=1e-4)


@needs_ngspice
@pytest.mark.parametrize("error", [-0.006, 0.006])
def test_search_measures_past_a_wrong_estimate(error, tmp_path):
    # Every estimate from code 8 misses by 6 mV (the wake-up's figure was off by as much in tt
    # sample 7), which makes a neighbour of code 5 look nearest; the trials find code 5.
    outputs = [1.2 + 0.0075 * math.copysign(1, error) + 0.017 * (code - 5) for code in range(16)]
    skew = [0.0 if code == 8 else error for code in range(16)]
    estimates = [value + shift for value, shift in zip(outputs, skew)]
    assert nearest(outputs) == 5 and nearest(estimates) != 5
    chosen, _ = run_search(outputs, tmp_path, skew)
    assert chosen == 5


# CHECK RUNNING ON IN THE SEARCH'S TRANSIENT
# At a 0 C corner the 27 C check has no sag, so the stand-in needs no pgood. The check's points
# must read the chosen code's output, in the transient of its last trial where the search ended
# on that code and in a new one where it did not.

@needs_ngspice
@pytest.mark.parametrize("outputs, skew, plots", [
    ([1.2 + 0.017 * (code - 8) for code in range(16)], None, 1),                  # code 8, no trial
    ([1.1 + 0.0137 * code for code in range(16)], None, 2),                       # trial 7 is chosen
    ([1.196 + 0.017 * (code - 8) for code in range(16)],
     [-0.015 if code == 9 else 0.0 for code in range(16)], 3),                   # 9 tried, 8 woken again
])
def test_check_runs_on_in_the_chosen_codes_transient(outputs, skew, plots, tmp_path):
    control = (command.search_control(0) + "\n".join(command._check_at_trim_temp(0)) +
               f"\nlet checked_low = vecmin(points[0,{len(command.CHECK_POINTS) - 1}])"
               f"\nlet checked_high = vecmax(points[0,{len(command.CHECK_POINTS) - 1}])"
               "\nprint checked_low checked_high\necho transients $curplot\n")
    text = command.run_ngspice(search_deck(outputs, skew, control), "check", tmp_path)
    assert command.searched_code(text) == nearest(outputs)
    checked = command.printed_values(text, ["checked_low", "checked_high"])
    assert checked["checked_low"] == pytest.approx(outputs[nearest(outputs)], abs=1e-4)
    assert checked["checked_high"] == pytest.approx(outputs[nearest(outputs)], abs=1e-4)
    assert re.search(rf"^transients tran{plots}\s*$", text, re.M)


# SUPPLY STEPS

def source_points(text):
    values = [float(field) for field in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def storage_voltage(times, levels, until, start):
    """vin across the bench's storage capacitor, charged through its 1 kohm from the PWL source."""
    grid = np.linspace(0, until, 200001)
    source = np.interp(grid, times, levels)
    vin, step = start, grid[1] - grid[0]
    for value in source[:-1]:
        vin += (value - vin) * (1 - math.exp(-step / command.STORAGE_TAU))
    return vin


@pytest.mark.parametrize("start, level", [(2.3, 1.6), (1.6, 3.0), (3.0, 1.6), (1.6, 2.3), (3.0, 1.28)])
def test_ramp_brings_vin_to_its_level_at_its_slope(start, level):
    times, levels = source_points(command._supply_steps([start, level], [100e-6, 1]))
    ramp = abs(level - start) / command.VIN_SLOPE
    arrival = 100e-6 + ramp + command.EDGE
    # the source leads by the storage capacitor's lag, so vin is the ramp itself, to within the
    # 1 us edges; a plain step would still be a quarter of the way short
    assert storage_voltage(times, levels, arrival, start) == pytest.approx(level, abs=5e-3)
    middle = storage_voltage(times, levels, 100e-6 + ramp / 2, start)
    assert middle == pytest.approx((start + level) / 2, abs=5e-3)
    plain_times, plain_levels = source_points(command._steps([start, level], [100e-6, 1]))
    assert abs(storage_voltage(plain_times, plain_levels, 100e-6 + 100e-6, start) - level) > 0.1


def test_ramps_never_take_vin_past_its_level():
    times, levels = source_points(command._supply_steps([2.3, 1.6, 3.0], [100e-6, 900e-6, 1]))
    assert levels.max() <= 3.0 + command.STORAGE_TAU * command.VIN_SLOPE + 1e-9
    for end, level in [(900e-6, 1.6), (2e-3, 3.0)]:
        assert storage_voltage(times, levels, end, 2.3) == pytest.approx(level, abs=5e-3)


def test_check_points_are_held_until_settled():
    ends = command.check_times(0, command.WAKE)
    lengths = np.diff([0] + ends)
    assert len(ends) == len(command.CHECK_POINTS)
    assert lengths[0] == pytest.approx(command.WAKE)
    for (vin, _), (previous, _), length in zip(command.CHECK_POINTS[1:], command.CHECK_POINTS, lengths[1:]):
        if vin == previous:
            wanted = command.LOAD_TIME
        else:
            ramp = abs(vin - previous) / command.VIN_SLOPE + command.EDGE
            wanted = ramp + (command.VIN_RISE_TIME if vin > previous else command.VIN_FALL_TIME)
        assert length == pytest.approx(wanted)


# PGOOD SAG

def test_sag_passes_every_trip_slowly_then_loses_the_rail():
    start = command.check_times(command.SEARCH_TIME, command.LOAD_TIME)[-1]
    supply, _, ends, sag, stop = command.timeline(command.TRIM_TEMP, command.TRIM_TEMP)
    top, bottom, back, loss, end = sag
    assert ends[-1] == pytest.approx(start) and stop == pytest.approx(end)
    times, levels = source_points(supply)
    # vin reaches the sag's top from the last check point, sags and returns at the stated rate
    assert storage_voltage(times, levels, top, 2.3) == pytest.approx(command.SAG_TOP, abs=5e-3)
    assert (command.SAG_TOP - command.SAG_BOTTOM) / (bottom - top) == pytest.approx(command.SAG_RATE)
    assert np.interp(bottom, times, levels) == pytest.approx(command.SAG_BOTTOM)
    assert np.interp(back, times, levels) == pytest.approx(command.SAG_TOP)
    assert levels[-1] == 0 and times[-1] <= loss + 2 * command.EDGE


def test_sag_only_at_the_corners_temperature():
    for temperature in command.CHECK_TEMPS:
        for corner in command.CHECK_TEMPS:
            sag = command.timeline(temperature, corner)[3]
            assert (sag is not None) == (temperature == corner)


# PGOOD'S TRIPS FROM THE SAG

import trim  # noqa: E402


def sag_values(fall=1.164, rise=1.170, delay=5.0, on=1.2):
    return {"vout_min_v": 1.19, "pgood_on_v": on, "pgood_reg_v": 1.2, "pgood_fall_vout_v": fall,
            "pgood_rise_vout_v": rise, "pgood_delay_us": delay}


def test_trips_are_scaled_to_the_samples_lowest_output():
    figures = trim.pgood_figures(sag_values(), 1.2)
    assert figures["fall_pct"] == pytest.approx(97.0)
    assert figures["pgood_fall_v"] == pytest.approx(0.97 * 1.19)
    assert figures["rise_pct"] == pytest.approx(97.5)
    assert figures["pgood_rise_margin_pct"] == pytest.approx(2.5)
    assert figures["hysteresis_pct"] == pytest.approx(0.5)
    assert figures["pgood_delay_us"] == pytest.approx(5.0)


def test_a_trip_the_sag_did_not_reach_is_left_out():
    # pgood fell as the input left the last check point and never rose again
    figures = trim.pgood_figures(sag_values(fall=1.198, rise=-1, delay=-1), 1.2)
    assert figures["pgood_fall_v"] == pytest.approx(1.198 / 1.2 * 1.19)
    for name in ("rise_pct", "pgood_rise_v", "pgood_rise_margin_pct", "hysteresis_pct", "pgood_delay_us"):
        assert name not in figures


def test_no_trip_is_read_when_pgood_was_low_before_the_sag():
    figures = trim.pgood_figures(sag_values(on=0.1), 1.2)
    assert set(figures) == {"pgood_on_v"}
