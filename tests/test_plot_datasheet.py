import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_cases  # noqa: E402
from measure import MeasureError, loop_margins  # noqa: E402
from plot_datasheet import PlotError, plot_loop, plot_noise  # noqa: E402

EXTRACTED = "* perlow_core, extracted by Magic\n.subckt perlow_core a b\nC0 a b 1f\n.ends\n"
HEADER = ".temp 27\n.param vdd=1.8\n.param vlogic=1.2\n"


def run_folder(runs, name, command=True, core=EXTRACTED):
    """An empty signoff sim --out folder with the core's netlist and the command file."""
    folder = runs / name
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "perlow_core.spice").write_text(core)
    if command:
        (folder / "command.txt").write_text(f"signoff sim signoff/perlow.toml {name} --corner tt\n")
    return folder


def loop_case(folder, load, pm_shift=0.0):
    """A two-pole loop gain as loop.sp writes it, and the figures the bench prints (PM moved by pm_shift)."""
    case = folder / "spec" / "loop" / f"tt_iload_{load}"
    case.mkdir(parents=True)
    f = 10 ** np.linspace(0, 7, 281)
    s = 2j * np.pi * f
    gain = gen_cases.LOOP_DC / ((1 + s / (2 * np.pi * gen_cases.LOOP_POLE1)) *
                                (1 + s / (2 * np.pi * gen_cases.LOOP_POLE2)))
    db, phase = 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))
    (case / "loop.txt").write_text(gen_cases.wrdata_text(
        "frequency", f, [("magnitude", db), ("phase", phase)], single_scale=True, header=True))
    margins = loop_margins(f, gain)
    (case / "command.log").write_text(f"pm_deg = {margins.pm_deg + pm_shift:.6e}\nugf_hz = {margins.ugf_hz:.6e}\n")
    (case / "header.spice").write_text(HEADER + f".param iload={load}\n")


def test_loop_plot(tmp_path):
    folder = run_folder(tmp_path / "runs", "loop")
    for load in ("1u", "20u"):
        loop_case(folder, load)
    plot_loop(tmp_path / "runs", tmp_path, "1234567")
    png = (tmp_path / "loop.png").read_bytes()
    assert png.startswith(b"\x89PNG") and len(png) < 80_000


def test_loop_plot_refuses_a_margin_unlike_the_bench(tmp_path):
    folder = run_folder(tmp_path / "runs", "loop")
    loop_case(folder, "1u", pm_shift=2.0)
    loop_case(folder, "20u")
    with pytest.raises(PlotError, match="phase margin"):
        plot_loop(tmp_path / "runs", tmp_path, "1234567")
    assert not (tmp_path / "loop.png").exists()


def test_loop_plot_needs_both_loads(tmp_path):
    folder = run_folder(tmp_path / "runs", "loop")
    loop_case(folder, "1u")
    with pytest.raises(PlotError, match="0 loop cases at 20uA"):
        plot_loop(tmp_path / "runs", tmp_path, "1234567")


def test_run_without_its_command_fails(tmp_path):
    run_folder(tmp_path / "runs", "noise", command=False)
    with pytest.raises(PlotError, match="command.txt: no such file"):
        plot_noise(tmp_path / "runs", tmp_path, "1234567")


def test_schematic_core_is_not_called_extracted(tmp_path):
    run_folder(tmp_path / "runs", "noise", core="* perlow_core\n.subckt perlow_core a b\n.ends\n")
    with pytest.raises(PlotError, match="not an extracted netlist"):
        plot_noise(tmp_path / "runs", tmp_path, "1234567")


def test_noise_without_its_record_fails(tmp_path):
    folder = run_folder(tmp_path / "runs", "noise")
    case = folder / "spec" / "noise" / "tt"
    case.mkdir(parents=True)
    (case / "command.log").write_text("vn_uvrms = 3.6e+02\n")
    with pytest.raises(MeasureError, match="noise.txt: no such file"):
        plot_noise(tmp_path / "runs", tmp_path, "1234567")
    assert not (tmp_path / "noise.png").exists()
