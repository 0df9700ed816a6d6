import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_cases  # noqa: E402
from measure import (MeasureError, average, crossing, crossings, figure_line, loop_margins,  # noqa: E402
                     noise_rms, overshoot, peak, print_figure, read_wrdata, settle_time,
                     undershoot, worst)


def case(name, names, **options):
    return read_wrdata(CASES / name, names, **options)


# CASE FILES

def test_cases_are_reproduced(tmp_path):
    gen_cases.write_cases(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.txt"))
    assert made == committed
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_cases_are_marked():
    for path in CASES.glob("*.txt"):
        assert path.read_text().startswith(gen_cases.MARK), path.name


# READING

def test_read_pairs_drops_repeated_point():
    data = case("settle.txt", ["v(in)", "v(out)"])
    assert list(data) == ["time", "v(in)", "v(out)"]
    # 10 rows before the step, 201 after, one repeat
    assert data["time"].size == 211
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(out)"][-1] == pytest.approx(1.2, abs=1e-8)


def test_read_single_scale_with_header():
    data = case("loadstep.txt", ["v(out)", "i(vload)"], single_scale=True, header=True)
    assert data["time"].size == 201
    assert data["i(vload)"][0] == pytest.approx(1e-6)
    assert data["i(vload)"][100] == pytest.approx(5e-6)


def test_read_complex():
    data = case("loop.txt", ["loop"], scale="frequency", complex_names=["loop"], header=True)
    assert np.iscomplexobj(data["loop"])
    assert data["frequency"][0] == 1.0
    assert data["loop"][0] == pytest.approx(999.89996 - 10.0039996j, rel=1e-8)


@pytest.mark.parametrize("single_scale", [False, True])
@pytest.mark.parametrize("header", [False, True])
def test_read_layouts(tmp_path, single_scale, header):
    x = np.linspace(1, 2, 7)
    vectors = [("v(a)", -x), ("v(b) - v(a)", x * (1 + 2j)), ("i(vdd)", x ** 2)]
    path = tmp_path / "layout.txt"
    path.write_text(gen_cases.wrdata_text("frequency", x, vectors, single_scale, header))
    data = read_wrdata(path, [name for name, _ in vectors], scale="frequency",
                       complex_names=["v(b) - v(a)"], single_scale=single_scale, header=header)
    for name, values in vectors:
        assert data[name] == pytest.approx(values, rel=1e-8)
    assert data["frequency"] == pytest.approx(x, rel=1e-8)


def test_read_wrong_layout_raises():
    with pytest.raises(MeasureError, match=r"4 columns, expected 3 for 2 vectors with one scale column"):
        case("settle.txt", ["v(in)", "v(out)"], single_scale=True)
    with pytest.raises(MeasureError, match="header .* does not match"):
        case("loadstep.txt", ["v(out)", "i(vload)"], header=True)
    with pytest.raises(MeasureError, match="header .* does not match"):
        case("loadstep.txt", ["vout", "iload"], single_scale=True, header=True)
    with pytest.raises(MeasureError, match="header .* does not match"):
        case("loop.txt", ["loop"], scale="frequency", header=True)
    with pytest.raises(MeasureError, match="non-numeric text 'time'"):
        case("loadstep.txt", ["v(out)", "i(vload)"], single_scale=True)


def test_read_damaged_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(tmp_path / "empty.txt", ["v(out)"])
    with pytest.raises(MeasureError, match="truncated"):
        case("truncated.txt", ["v(in)", "v(out)"])
    with pytest.raises(MeasureError, match=r"garbled.txt:42: non-numeric text '4.90000000e-O5'"):
        case("garbled.txt", ["v(in)", "v(out)"])
    with pytest.raises(MeasureError, match=r"short_row.txt:32: 3 columns, expected 4"):
        case("short_row.txt", ["v(in)", "v(out)"])
    with pytest.raises(MeasureError, match=r"decreasing.txt:5: v-sweep decreases from 1 to 0"):
        case("decreasing.txt", ["v(out)"], scale="v-sweep")
    (tmp_path / "nan.txt").write_text(" 0.00000000e+00  nan \n 1.00000000e+00  1.00000000e+00 \n")
    with pytest.raises(MeasureError, match="non-numeric text 'nan'"):
        read_wrdata(tmp_path / "nan.txt", ["v(out)"])
    (tmp_path / "crlf.txt").write_text(" 0.00000000e+00  1.00000000e+00 \r\n 1.00000000e+00  1.00000000e+00 \r\n")
    assert read_wrdata(tmp_path / "crlf.txt", ["v(out)"])["time"] == pytest.approx([0, 1])
    (tmp_path / "feed.txt").write_text(" 0.00000000e+00  1.00000000e+00\f\n 1.00000000e+00  1.00000000e+00 \n")
    with pytest.raises(MeasureError, match="feed.txt:1: stray characters"):
        read_wrdata(tmp_path / "feed.txt", ["v(out)"])
    with pytest.raises(MeasureError, match="not the string"):
        read_wrdata(CASES / "noise.txt", "onoise_spectrum", scale="frequency")


def test_read_too_few_rows_raises(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.00000000e+00  1.00000000e+00 \n")
    with pytest.raises(MeasureError, match="1 data rows, at least 2 needed"):
        read_wrdata(path, ["v(out)"])
    path.write_text(" 0.00000000e+00  1.00000000e+00 \n 0.00000000e+00  1.00000000e+00 \n")
    with pytest.raises(MeasureError, match="1 distinct time points"):
        read_wrdata(path, ["v(out)"])
    path.write_text("# comment only\n")
    with pytest.raises(MeasureError, match="0 data rows"):
        read_wrdata(path, ["v(out)"])


def test_read_mixed_scales_raise(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00 \n"
                    " 1.00000000e+00  1.00000000e+00  2.00000000e+00  2.00000000e+00 \n")
    with pytest.raises(MeasureError, match="scale column of 'v\\(b\\)' differs"):
        read_wrdata(path, ["v(a)", "v(b)"])


NGSPICE_DECK = """\
layout check
V1 in 0 DC 0 AC 1 PULSE(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
tran 50n 5u
wrdata pairs.txt v(in) v(out)
set wr_vecnames
set wr_singlescale
wrdata single.txt v(in) v(out)
ac dec 10 1k 10meg
wrdata ac.txt v(out) vdb(out)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_read_real_ngspice(tmp_path):
    (tmp_path / "deck.cir").write_text(NGSPICE_DECK)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    pairs = read_wrdata(tmp_path / "pairs.txt", ["v(in)", "v(out)"])
    single = read_wrdata(tmp_path / "single.txt", ["v(in)", "v(out)"], single_scale=True, header=True)
    assert pairs["time"] == pytest.approx(single["time"])
    settled = 1 - math.exp(-(5e-6 - 1e-6) / 1e-6)
    assert pairs["v(out)"][-1] == pytest.approx(settled, rel=1e-3)
    assert crossing(pairs["time"], pairs["v(out)"], 0.5) == pytest.approx(1e-6 + 1e-6 * math.log(2), rel=1e-2)
    ac = read_wrdata(tmp_path / "ac.txt", ["v(out)", "vdb(out)"], scale="frequency", complex_names=["v(out)"],
                     single_scale=True, header=True)
    pole = 1 / (2 * math.pi * 1e-6)
    expected = 1 / (1 + 1j * ac["frequency"] / pole)
    assert ac["v(out)"] == pytest.approx(expected, rel=1e-6)
    assert ac["vdb(out)"] == pytest.approx(20 * np.log10(np.abs(expected)), abs=1e-6)


# CROSSINGS AND SETTLING

def test_crossing_edges():
    data = case("edges.txt", ["v(en)"])
    t, v = data["time"], data["v(en)"]
    assert crossing(t, v, 0.6, "rise") == pytest.approx(10.5e-6, rel=1e-12)
    assert crossing(t, v, 0.6, "fall") == pytest.approx(50.5e-6, rel=1e-12)
    assert crossing(t, v, 0.3, "fall", after=20e-6) == pytest.approx(50.75e-6, rel=1e-12)
    with pytest.raises(MeasureError, match=r"no rise through 0.6 after t=2e-05: the signal only falls"):
        crossing(t, v, 0.6, "rise", after=20e-6)
    with pytest.raises(MeasureError, match=r"never crosses 1.5 .*spans 0 to 1.2"):
        crossing(t, v, 1.5, "rise")
    with pytest.raises(MeasureError, match="edge must be"):
        crossing(t, v, 0.6, "up")


def test_crossings_lists_every_edge():
    data = case("edges.txt", ["v(en)"])
    t, v = data["time"], data["v(en)"]
    assert crossings(t, v, 0.6, "rise") == pytest.approx([10.5e-6], rel=1e-12)
    assert crossings(t, v, 0.6, "fall") == pytest.approx([50.5e-6], rel=1e-12)
    falling = case("falling.txt", ["v(out)"])
    assert crossings(falling["time"], falling["v(out)"], 0.6, "rise").size == 0
    with pytest.raises(MeasureError, match="edge must be"):
        crossings(t, v, 0.6, "down")


def test_crossing_reversed_edge():
    data = case("falling.txt", ["v(out)"])
    t, v = data["time"], data["v(out)"]
    expected = gen_cases.FALL_STEP + gen_cases.FALL_TAU * math.log(2)
    assert crossing(t, v, 0.6, "fall") == pytest.approx(expected, rel=2e-3)
    with pytest.raises(MeasureError, match="only falls .*reversed edge"):
        crossing(t, v, 0.6, "rise")


def test_settle_time():
    data = case("settle.txt", ["v(in)", "v(out)"])
    t, v = data["time"], data["v(out)"]
    step, tau = gen_cases.SETTLE_STEP, gen_cases.SETTLE_TAU
    assert settle_time(t, v, step) == pytest.approx(tau * math.log(50), rel=2e-3)
    assert settle_time(t, v, step, final=1.2) == pytest.approx(tau * math.log(50), rel=2e-3)
    assert settle_time(t, v, step, tol=0.05) == pytest.approx(tau * math.log(20), rel=2e-3)
    # measured from the given start
    assert settle_time(t, v, 10e-6, final=1.2) == pytest.approx(10e-6 + tau * math.log(50), rel=2e-3)


def test_settle_time_unjudgeable():
    data = case("settle.txt", ["v(in)", "v(out)"])
    t, v = data["time"], data["v(out)"]
    step, tau = gen_cases.SETTLE_STEP, gen_cases.SETTLE_TAU
    short = t <= step + 4 * tau
    with pytest.raises(MeasureError, match="too short to judge"):
        settle_time(t[short], v[short], step, final=1.2)
    shorter = t <= step + 3 * tau
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t[shorter], v[shorter], step, final=1.2)
    ramp = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="still drifting"):
        settle_time(ramp, 0.5 + 0.5 * ramp, 0.0)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(t, v, 1.0)


# EXCURSIONS AND AVERAGES

def test_undershoot_and_overshoot():
    data = case("loadstep.txt", ["v(out)", "i(vload)"], single_scale=True, header=True)
    t, v = data["time"], data["v(out)"]
    assert undershoot(t, v, gen_cases.LOAD_RISE) == pytest.approx(0.087, abs=1e-7)
    assert undershoot(t, v, gen_cases.LOAD_RISE, before=1.25) == pytest.approx(0.137, abs=1e-7)
    # the dip peaks 30 us after the step
    early = 0.087 * (2 / 3) * math.exp(1 / 3)
    assert undershoot(t, v, gen_cases.LOAD_RISE, window=20e-6) == pytest.approx(early, abs=1e-7)
    assert overshoot(t, v, gen_cases.LOAD_FALL) == pytest.approx(0.041, abs=5e-5)
    assert peak(t, v, 0, 1e-3, "min") == pytest.approx((230e-6, 1.2 - 0.087), abs=1e-9)
    with pytest.raises(MeasureError, match="never goes below its pre-step level"):
        undershoot(t, v, gen_cases.LOAD_FALL)
    with pytest.raises(MeasureError, match="never goes above its pre-step level"):
        overshoot(t, v, gen_cases.LOAD_RISE, window=300e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        undershoot(t, v, gen_cases.LOAD_RISE, window=1e-3)


def test_average():
    data = case("edges.txt", ["v(en)"])
    t, v = data["time"], data["v(en)"]
    # time-weighted: the plain mean of the six samples is 0.4
    assert average(t, v, 0, 60e-6) == pytest.approx(0.8, rel=1e-12)
    assert average(t, v, 5e-6, 10.5e-6) == pytest.approx(0.15e-6 / 5.5e-6, rel=1e-12)
    with pytest.raises(MeasureError, match="outside the record"):
        average(t, v, 0, 61e-6)
    with pytest.raises(MeasureError, match="empty window"):
        average(t, v, 20e-6, 20e-6)


# LOOP AND NOISE

def two_pole_margins():
    a, p1, p2 = gen_cases.LOOP_DC, gen_cases.LOOP_POLE1, gen_cases.LOOP_POLE2
    # |T| = 1: x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a^2 = 0 with x = f^2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 / (p1 * p2) ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * c * (1 - a * a))) / (2 * c))
    pm = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    return pm, ugf


def test_loop_margins():
    data = case("loop.txt", ["loop"], scale="frequency", complex_names=["loop"], header=True)
    pm, ugf = two_pole_margins()
    found = loop_margins(data["frequency"], data["loop"])
    assert found.pm_deg == pytest.approx(pm, abs=0.05)
    assert found.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert found.gain_db == pytest.approx(60, abs=1e-3)
    with pytest.raises(MeasureError, match="sign error"):
        loop_margins(data["frequency"], -data["loop"])
    low = data["frequency"] < 1e3
    with pytest.raises(MeasureError, match=r"never crosses 1 .*\(it spans"):
        loop_margins(data["frequency"][low], data["loop"][low])


def test_loop_margins_unstable():
    # phase passes -180 deg before unity gain: unwrapped, the margin is negative
    poles = [100.0, 20e3, 20e3]
    f = 10 ** np.linspace(0, 7, 141)

    def gain(x):
        return 1000 / np.prod([1 + 1j * x / pole for pole in poles], axis=0)

    ugf = brentq(lambda x: abs(gain(x)) - 1, 1e3, 1e6, xtol=1e-9)
    pm = 180 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles)
    assert pm < -20
    found = loop_margins(f, gain(f))
    assert found.pm_deg == pytest.approx(pm, abs=0.1)
    assert found.ugf_hz == pytest.approx(ugf, rel=2e-3)


def test_loop_margins_three_crossings():
    f = 10 ** np.linspace(0, 7, 141)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 1e6
    gain = 1000 / (1 + s / (2 * np.pi * 100)) / (1 + s / (20 * w0) + (s / w0) ** 2)
    with pytest.raises(MeasureError, match=r"crosses 1 3 times, at 1\.\d+e\+05, 9\.\d+e\+05, 1\.\d+e\+06 Hz"):
        loop_margins(f, gain)


def noise_power(f):
    s0, fk, fc = gen_cases.NOISE_WHITE, gen_cases.NOISE_CORNER, gen_cases.NOISE_POLE
    return s0 ** 2 * (fc * math.atan(f / fc) + fk * (math.log(f) - 0.5 * math.log(1 + (f / fc) ** 2)))


def test_noise_rms():
    data = case("noise.txt", ["onoise_spectrum"], scale="frequency")
    f, density = data["frequency"], data["onoise_spectrum"]
    for low, high in [(10, 1e5), (123, 45.6e3), (10, 1e6)]:
        expected = math.sqrt(noise_power(high) - noise_power(low))
        assert noise_rms(f, density, low, high) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        noise_rms(f, density, 1, 1e5)
    with pytest.raises(MeasureError, match="negative"):
        noise_rms(f, -density, 10, 1e5)


# FIGURES

def test_worst():
    corners = [("tt", 1.21), ("ss_cold", 1.15), ("ff_hot", 1.25)]
    for order in (corners, corners[::-1]):
        assert worst(order, "min") == ("ss_cold", 1.15)
        assert worst(order, "max") == ("ff_hot", 1.25)
    with pytest.raises(MeasureError, match="worst of no values"):
        worst([], "min")
    with pytest.raises(MeasureError, match="not a finite number"):
        worst([("tt", float("nan"))], "max")
    with pytest.raises(MeasureError, match="kind must be"):
        worst(corners, "low")


def test_figure_line(capsys):
    assert figure_line("pm_deg", 63.25) == "pm_deg = 63.25"
    assert figure_line("failures", 0) == "failures = 0"
    assert figure_line("undershoot_mv", 0.1 + 0.2) == "undershoot_mv = 0.3"
    assert figure_line("iq_na", np.float64(312.5)) == "iq_na = 312.5"
    print_figure("wake_us", 412.0)
    assert capsys.readouterr().out == "wake_us = 412\n"
    with pytest.raises(MeasureError, match="is not a measurement"):
        figure_line("vout_v", float("nan"))
    with pytest.raises(MeasureError, match="figure name"):
        figure_line("Vout V", 1.2)
    with pytest.raises(MeasureError, match="truth value"):
        figure_line("ready", True)


# PLOT

def test_plot_burst(tmp_path):
    data = tmp_path / "burst.txt"
    data.write_text(gen_cases.burst())
    png = tmp_path / "burst.png"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_burst.py"), str(data), str(png)],
                   check=True, capture_output=True, timeout=60)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size > 10000
