"""The datasheet's main curves, drawn from the run folders that `make datasheet-plots` leaves.

Each run folder is a `signoff sim ... --out RUNS/NAME` folder with the command that made it in
command.txt. Every plot names its corner, the circuit that ran and the commit and command of its
run; a missing file, an unparsed record or a figure that disagrees with the bench's own fails.
"""
import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, loop_margins, noise_rms, read_wrdata
from perlow_command import CHECK_POINTS, CHECK_TEMPS, TRIM_LOAD_A, TRIM_TEMP, TRIM_VIN
from plot_burst import ROLES, layout

SIZE = (6.0, 3.5)   # inches, at DPI
DPI = 100
FOOT_LINE = 0.027   # fraction of the figure's height for each line that names the run
FOOT_WIDTH = 125    # characters a line at 6 pt
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
LOAD_COLOURS = {"1u": "tab:blue", "20u": "tab:red"}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)

# cross-checks of what a plot marks against the figure the bench printed
PM_TOLERANCE_DEG = 0.5
UGF_TOLERANCE = 0.02
NOISE_TOLERANCE = 0.05


class PlotError(RuntimeError):
    """A run folder that cannot give its plot."""


# RUN FOLDERS

class Run:
    """One `signoff sim --out` folder: its command, circuit and the folders of its cases."""

    def __init__(self, runs, name, bench):
        self.folder = Path(runs) / name
        self.bench = bench
        command = self.folder / "command.txt"
        if not command.is_file():
            raise PlotError(f"{command}: no such file (run `make datasheet-plots`)")
        self.command = command.read_text().strip()
        if not self.command:
            raise PlotError(f"{command}: empty")
        self.circuit = circuit(self.folder)

    def case(self, case):
        folder = self.folder / "spec" / self.bench / case
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such run folder")
        return folder

    def cases(self):
        """The names of the run's case folders (a corner, a sample, a load point)."""
        return sorted(path.name for path in (self.folder / "spec" / self.bench).iterdir() if path.is_dir())

    def only_case(self):
        """The run's one case, for a bench run at one corner and no samples."""
        cases = self.cases()
        if len(cases) != 1:
            raise PlotError(f"{self.folder}: {len(cases)} {self.bench} cases, expected one: {cases}")
        return cases[0]


def circuit(folder):
    """Which netlists the run simulated: the core's extracted view, the other blocks' schematics."""
    core = folder / "netlists" / "perlow_core.spice"
    if not core.is_file():
        raise PlotError(f"{core}: no such file")
    text = core.read_text()
    if "extracted" not in text.split("\n", 1)[0]:
        raise PlotError(f"{core}: not an extracted netlist")
    capacitors = len(re.findall(r"^c\S*\s", text, re.I | re.M))
    if capacitors == 0:
        raise PlotError(f"{core}: extracted without capacitors")
    return "perlow_core extracted with its parasitic C, the other blocks schematic"


def printed(path, names):
    """The last value a log printed under each name; a missing log or name fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def conditions(folder):
    """Input voltage, temperature and load of one case, from the deck and header it ran."""
    text = "".join((folder / name).read_text() for name in ("header.spice", "run.sp", "settled.sp")
                   if (folder / name).is_file())
    if not text:
        raise PlotError(f"{folder}: no deck or header")
    values = {}
    for key, pattern in (("vdd", r"^\.param vdd=(\S+)"), ("temp", r"^\.temp (\S+)"),
                         ("vlogic", r"^\.param vlogic=(\S+)"), ("iload", r"^\.param iload=(\S+)")):
        match = re.search(pattern, text, re.I | re.M)
        if match:
            values[key] = match.group(1)
    for key in ("vdd", "temp", "vlogic"):
        if key not in values:
            raise PlotError(f"{folder}: its deck sets no {key}")
    return values


def describe(corner, values):
    return f"{corner}, {float(values['vdd']):g} V, {float(values['temp']):g} °C"


def microamps(setting):
    """A load setting as the deck writes it (10u) in words (10 µA)."""
    match = re.fullmatch(r"([0-9.]+)u", setting)
    if not match:
        raise PlotError(f"load setting {setting!r} is not in uA")
    return f"{float(match.group(1)):g} µA"


# FIGURES

def figure(rows, ratios):
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, height_ratios=ratios)
    return fig, axes


def finish(fig, path, title, run, commit, note=""):
    """Title, the lines that name the run, and the PNG."""
    lines = []
    for text in (f"{run.circuit}{'; ' + note if note else ''}",
                 f"commit {commit}: {run.command} (make datasheet-plots)"):
        lines += textwrap.wrap(text, FOOT_WIDTH, break_on_hyphens=False)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout(rect=(0, FOOT_LINE * len(lines) + 0.01, 1, 1), h_pad=0.3)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.3", va="bottom", ha="left")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plot: {path} ({Path(path).stat().st_size // 1024} kB)")


def small(axis):
    axis.tick_params(labelsize=7)
    axis.xaxis.label.set_size(8)
    axis.yaxis.label.set_size(8)
    axis.grid(alpha=0.3)


# LOAD STEP

def plot_loadstep(runs, out, commit):
    run = Run(runs, "loadstep", "loadstep")
    corners = sorted(run.cases(),
                     key=lambda name: list(CORNER_COLOURS).index(name) if name in CORNER_COLOURS else 99)
    if not corners:
        raise PlotError(f"{run.folder}: no load-step case")
    fig, (vout, load) = figure(2, (3, 1.3))
    for corner in corners:
        folder = run.case(corner)
        data = read_wrdata(folder / "loadstep.txt", ["v(vout)", "iload"], single_scale=True, header=True)
        figures = printed(folder / "run.log", ["undershoot_mv", "overshoot_mv"])
        keep = (data["time"] >= 1.3e-3)
        ms = data["time"][keep] * 1e3
        colour = CORNER_COLOURS.get(corner, "tab:gray")
        label = (f"{describe(corner, conditions(folder))}: "
                 f"−{figures['undershoot_mv']:.0f} / +{figures['overshoot_mv']:.0f} mV")
        vout.plot(ms, data["v(vout)"][keep], color=colour, lw=1, label=label)
        load.plot(ms, data["iload"][keep] * 1e6, color=colour, lw=1)
    vout.set_ylabel("vout (V)")
    # the legend above the traces, between the two edges
    bottom, top = vout.get_ylim()
    vout.set_ylim(bottom, top + 0.35 * (top - bottom))
    vout.legend(fontsize=6.5, frameon=False, loc="upper left", bbox_to_anchor=(0.12, 1.0))
    load.set_ylabel("load (µA)")
    load.set_xlabel("time (ms)")
    for axis in (vout, load):
        small(axis)
    finish(fig, Path(out) / "loadstep.png",
           "Load step 1 → 5 µA → 1 µA, 10 µs edges, trim code 8 (untrimmed)", run, commit,
           "load: the sink's drain current; under/overshoot: the bench's figures")


# LOOP GAIN

def plot_loop(runs, out, commit):
    run = Run(runs, "loop", "loop")
    fig, (magnitude, phase) = figure(2, (1, 1))
    corner = None
    for load in ("1u", "20u"):
        cases = sorted(path.name for path in (run.folder / "spec" / "loop").glob(f"*_iload_{load}"))
        if len(cases) != 1:
            raise PlotError(f"{run.folder}: {len(cases)} loop cases at {load}A, expected one: {cases}")
        folder = run.case(cases[0])
        corner = cases[0].split("_iload_")[0]
        data = read_wrdata(folder / "loop.txt", ["magnitude", "phase"], scale="frequency",
                           single_scale=True, header=True)
        f, db, degrees = data["frequency"], data["magnitude"], data["phase"]
        margins = loop_margins(f, 10 ** (db / 20) * np.exp(1j * np.radians(degrees)))
        figures = printed(folder / "command.log", ["pm_deg", "ugf_hz"])
        if abs(margins.pm_deg - figures["pm_deg"]) > PM_TOLERANCE_DEG:
            raise PlotError(f"{folder}: phase margin {margins.pm_deg:.2f} deg from loop.txt, "
                            f"{figures['pm_deg']:.2f} deg printed by the bench")
        if abs(margins.ugf_hz / figures["ugf_hz"] - 1) > UGF_TOLERANCE:
            raise PlotError(f"{folder}: unity gain at {margins.ugf_hz:.4g} Hz from loop.txt, "
                            f"{figures['ugf_hz']:.4g} Hz printed by the bench")
        colour = LOAD_COLOURS[load]
        label = f"{load[:-1]} µA: unity gain {figures['ugf_hz'] / 1e3:.2f} kHz, PM {figures['pm_deg']:.1f}°"
        magnitude.semilogx(f, db, color=colour, lw=1, label=label)
        phase.semilogx(f, degrees, color=colour, lw=1)
        magnitude.plot([margins.ugf_hz], [0], "o", color=colour, ms=3.5)
        phase.plot([margins.ugf_hz], [margins.pm_deg - 180], "o", color=colour, ms=3.5)
        for axis in (magnitude, phase):
            axis.axvline(margins.ugf_hz, color=colour, lw=0.6, ls=":")
    magnitude.axhline(0, color="0.4", lw=0.6)
    phase.axhline(-180, color="0.4", lw=0.6, ls="--")
    phase.set_yticks(np.arange(0, phase.get_ylim()[0] - 1, -90))
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (°)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6.5, frameon=False, loc="lower left")
    for axis in (magnitude, phase):
        small(axis)
    values = conditions(run.case(f"{corner}_iload_1u"))
    finish(fig, Path(out) / "loop.png",
           f"Loop gain T, broken at fb, {describe(corner, values)}, trim code 8", run, commit,
           "operating point from a transient from rest; dots: unity gain, where the phase margin is "
           "read above −180°")


# NOISE

def plot_noise(runs, out, commit):
    run = Run(runs, "noise", "noise")
    corner = run.only_case()
    folder = run.case(corner)
    data = read_wrdata(folder / "noise.txt", ["onoise_spectrum"], scale="frequency",
                       single_scale=True, header=True)
    f, density = data["frequency"], data["onoise_spectrum"]
    total = printed(folder / "command.log", ["vn_uvrms"])["vn_uvrms"]
    low, high = 10.0, 100e3
    ours = noise_rms(f, density, low, high) * 1e6
    if abs(ours / total - 1) > NOISE_TOLERANCE:
        raise PlotError(f"{folder}: {ours:.1f} uVrms integrated from noise.txt, {total:.1f} uVrms printed")
    values = conditions(folder)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.loglog(f, density * 1e6, color="tab:blue", lw=1)
    axis.set_xlim(low, high)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (µV/√Hz)")
    small(axis)
    axis.grid(which="minor", alpha=0.15)
    if "iload" not in values:
        raise PlotError(f"{folder}: its deck sets no iload")
    axis.text(0.98, 0.95, f"{low:g} Hz to {high / 1e3:g} kHz: {total:.0f} µVrms\n"
              "(the bench's onoise_total)", transform=axis.transAxes, ha="right", va="top", fontsize=7.5)
    finish(fig, Path(out) / "noise.png",
           f"Output noise density, {describe(corner, values)}, {microamps(values['iload'])}, trim code 8",
           run, commit,
           "an estimate from ngspice .noise at the operating point of a transient from rest")


# TRIM

def trim_window():
    """The trimmed output's window, from the locked rows."""
    limits = tomllib.loads((ROOT / "signoff" / "perlow.limits.toml").read_text())
    rows = {row["name"]: row for row in limits.get("spec", [])}
    try:
        return rows["output_trimmed_low"]["min"], rows["output_trimmed_high"]["max"]
    except KeyError as missing:
        raise PlotError(f"signoff/perlow.limits.toml: no {missing} in the trimmed-output rows") from None


def plot_trim(runs, out, commit):
    run = Run(runs, "trim", "trim")
    cases = run.cases()
    samples = sorted((case for case in cases if re.fullmatch(r"\w+_sample_\d+", case)),
                     key=lambda case: int(case.rsplit("_", 1)[1]))
    if not samples or len(samples) != len(cases):
        raise PlotError(f"{run.folder}: trim cases {sorted(cases)}, expected mismatch samples alone")
    corner = samples[0].rsplit("_sample_", 1)[0]
    names = ["vout_untrimmed_v", "code", "vout_min_v", "vout_max_v"]
    table = [printed(run.case(case) / "command.log", names) for case in samples]
    numbers = [int(case.rsplit("_", 1)[1]) for case in samples]
    low, high = trim_window()

    fig, (volts, codes) = figure(2, (3, 1.4))
    volts.axhspan(low, high, color="tab:green", alpha=0.08, lw=0)
    for level in (low, high):
        volts.axhline(level, color="tab:green", lw=0.8)
    volts.axhline(1.2, color="0.5", lw=0.6, ls=":")
    untrimmed = [row["vout_untrimmed_v"] for row in table]
    volts.plot(numbers, untrimmed, "x", color="tab:gray", ms=5,
               label=f"untrimmed (code 8), {TRIM_TEMP} °C, {TRIM_VIN:g} V, {TRIM_LOAD_A * 1e6:g} µA")
    lows = np.array([row["vout_min_v"] for row in table])
    highs = np.array([row["vout_max_v"] for row in table])
    vins = [vin for vin, _ in CHECK_POINTS]
    loads = [load * 1e6 for _, load in CHECK_POINTS]
    volts.vlines(numbers, lows, highs, color="tab:blue", lw=3,
                 label=f"trimmed, min to max over {', '.join(str(temp) for temp in sorted(CHECK_TEMPS))} °C, "
                 f"{min(vins):g} to {max(vins):g} V, {min(loads):g} to {max(loads):g} µA")
    volts.set_ylabel("vout (V)")
    volts.legend(fontsize=6.5, frameon=False, loc="upper right", ncol=1)
    top = max(high, max(untrimmed), highs.max())
    volts.set_ylim(low - 0.02, top + 0.07)
    codes.plot(numbers, [row["code"] for row in table], "o", color="tab:purple", ms=4)
    codes.set_ylim(-0.5, 15.5)
    codes.set_yticks([0, 4, 8, 12, 15])
    codes.set_ylabel("code")
    codes.set_xlabel("mismatch sample")
    codes.set_xticks(numbers)
    for axis in (volts, codes):
        small(axis)
    # the bench sets its own inputs and temperatures: the corner gives the models alone
    finish(fig, Path(out) / "trim.png",
           f"Trim over {len(samples)} mismatch samples, {corner} models, window {low:g} to {high:g} V",
           run, commit,
           f"trimmed output {lows.min():.4f} to {highs.max():.4f} V")


# WAKE-UP

def plot_wake(runs, out, commit):
    run = Run(runs, "top", "top")
    corner = run.only_case()
    folder = run.case(corner)
    path = folder / "burst.txt"
    single, names = layout(path)
    data = read_wrdata(path, names or ROLES, single_scale=single, header=names is not None)
    signals = dict(zip(ROLES, (data[name] for name in (names or ROLES))))
    time = data["time"]
    figures = printed(folder / "command.log", ["wake_us", "vout_v", "wake_sync_us", "wake_reference_us",
                                               "wake_gate_us", "wake_output_us", "wake_settle_us", "code"])
    values = conditions(folder)
    half = float(values["vlogic"]) / 2
    rising = np.nonzero((signals["en"][:-1] < half) & (signals["en"][1:] >= half))[0]
    if not rising.size:
        raise PlotError(f"{path}: en never rises")
    enable = time[rising[0]]
    wake = figures["wake_us"] * 1e-6
    final = figures["vout_v"]
    # the bench's wake time: vout inside 2% of its final value from there on
    at = float(np.interp(enable + wake, time, signals["vout"]))
    if abs(at - final) > 0.021 * final:
        raise PlotError(f"{path}: vout {at:.4f} V at enable + wake_us, outside 2% of {final:.4f} V")

    # from en to ready, the sequencer's answer to pgood
    rises = np.nonzero((signals["ready"][:-1] < half) & (signals["ready"][1:] >= half) & (time[1:] > enable))[0]
    if not rises.size:
        raise PlotError(f"{path}: ready never rises after en")
    ready = time[rises[0] + 1]
    start, stop = enable - 0.1 * wake, enable + 1.15 * max(wake, ready - enable)
    keep = (time >= start) & (time <= stop)
    load = float(np.interp(stop, time, signals["iload"]))
    us = (time[keep] - enable) * 1e6
    fig, (vout, logic) = figure(2, (3, 2))
    vout.plot(us, signals["vout"][keep], color="tab:blue", lw=1, label="vout")
    vout.axhspan(0.98 * final, 1.02 * final, color="tab:green", alpha=0.12, lw=0, label="±2% of the final vout")
    vout.axvline(figures["wake_us"], color="tab:green", lw=0.8, ls="--")
    vout.annotate(f"wake-up {figures['wake_us']:.0f} µs", (figures["wake_us"], 0.25 * final), xytext=(-4, 0),
                  textcoords="offset points", fontsize=7.5, color="tab:green", ha="right")
    vout.set_ylabel("vout (V)")
    vout.legend(fontsize=6.5, frameon=False, loc="center left")
    lines = ("en", "ref_en", "pass_en", "pgood", "ready")
    swing = float(values["vlogic"])
    for number, name in enumerate(lines):
        offset = 1.5 * swing * (len(lines) - 1 - number)
        logic.plot(us, signals[name][keep] + offset, color="tab:gray", lw=1)
    logic.set_yticks([1.5 * swing * (len(lines) - 1 - number) + 0.5 * swing for number in range(len(lines))], lines)
    logic.tick_params(axis="y", length=0)
    logic.set_xlabel("time from en (µs)")
    for axis in (vout, logic):
        small(axis)
    logic.grid(axis="y", visible=False)
    parts = (f"sync {figures['wake_sync_us']:.0f}, reference {figures['wake_reference_us']:.0f}, "
             f"gate {figures['wake_gate_us']:.0f}, output {figures['wake_output_us']:.0f}, "
             f"settling {figures['wake_settle_us']:.0f} µs")
    finish(fig, Path(out) / "wake.png",
           f"Wake-up from en, {describe(corner, values)}, {load * 1e6:.0f} µA, trim code {figures['code']:.0f}",
           run, commit,
           f"whole circuit with its sequencer (RTL co-simulation); {parts}")


PLOTS = {"loadstep": plot_loadstep, "loop": plot_loop, "noise": plot_noise, "trim": plot_trim, "wake": plot_wake}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", required=True, help="folder of the run folders (build/datasheet)")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--commit", required=True, help="the commit of the tree that ran")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"some of {', '.join(PLOTS)}")
    arguments = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", arguments.commit):
        sys.exit(f"plot_datasheet: {arguments.commit!r} is not a commit")
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        sys.exit(f"plot_datasheet: no plot {', '.join(unknown)}")
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    try:
        for name in arguments.plots:
            PLOTS[name](arguments.runs, arguments.out, arguments.commit)
    except (PlotError, MeasureError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
