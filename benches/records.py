"""Burst records on the Verilog-A model, too long for CI: `make records`.

The rail comes from the piezoelectric source's equivalent circuit (strain mode, below resonance: a
voltage source behind its series capacitance; Shared references, 'Linearized hot-electron
injector', section II), a two-diode rectifier and the chip's storage capacitor. Each burst is a
strain event that rings at F_RING and dies away; the monitor wakes the regulator as the burst
begins and puts it to sleep after it. Records: bursts at 1 Hz over 5 s and at 10 Hz over 2 s, at
each corner whose model parameters `make records` has made (the bench `model` of
signoff/perlow.toml, run by signoff sim into build/records/params_CORNER).

usage: python3 benches/records.py BUILD_DIR OUT_MD OUT_PNG
Writes BUILD_DIR/record_CORNER_RATE.txt (waveforms), OUT_MD (the tables) and OUT_PNG (the 1 Hz
record at tt). A record whose simulation fails is written down as failed, and the script then
exits non-zero after writing the rest.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
from measure import MeasureError, read_wrdata  # noqa: E402
from model import model_card  # noqa: E402
from perlow_command import BenchError, run_ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RECORDS = ((1.0, 5.0), (10.0, 2.0))   # burst rate (Hz), record length (s)

# SOURCE AND RAIL (the application's, not the IP's; chosen here, not measured)
C_PIEZO = 47e-9       # F, a ceramic transducer's capacitance
V_PIEZO = 6.0         # V, open-circuit peak of a burst's first swing
F_RING = 100.0        # Hz, the structure's ringing within a burst
TAU_RING = 20e-3      # s, the ringing's decay
BURST_LENGTH = 60e-3  # s, until the ringing is below a tenth
C_STORE = 100e-9      # F, the chip's storage capacitor, as in every bench
I_LOAD = 10e-6        # A, the comparators while awake (the bench's mirror sink)

# SEQUENCER TIMING: en as the burst begins (after WAKE_DELAY), ref_en 3 clock edges later,
# pass_en 4 more (rtl/perlow_seq.sv, as the logic bench checks it), all low at SLEEP after the
# burst's start, while the ringing still charges the rail; the sequencer itself is not
# simulated here.
CLOCK = 1 / 32768
WAKE_DELAY = 2e-3
SLEEP = 30e-3
REF_AFTER_EN = 3 * CLOCK
PASS_AFTER_REF = 4 * CLOCK
SETTLE = 1e-3          # after pass_en, before the output is judged
EDGE = 20e-9


def strain_source(rate, length):
    """PWL of the piezoelectric source: damped 100 Hz bursts at the rate."""
    points = [(0.0, 0.0)]
    start = 10e-3
    while start + BURST_LENGTH < length:
        t = np.arange(0, BURST_LENGTH, 1 / (F_RING * 40))
        v = V_PIEZO * np.sin(2 * np.pi * F_RING * t) * np.exp(-t / TAU_RING)
        points += [(start + a, b) for a, b in zip(t, v)]
        points.append((start + BURST_LENGTH, 0.0))
        start += 1 / rate
    return points, [s for s in np.arange(10e-3, length, 1 / rate) if s + BURST_LENGTH < length]


def logic_source(starts, delay_on, level="{vlogic}"):
    points = ["0 0"]
    for start in starts:
        on = start + WAKE_DELAY + delay_on
        off = start + SLEEP
        points += [f"{on:.9g} 0", f"{on + EDGE:.9g} {level}", f"{off:.9g} {level}", f"{off + EDGE:.9g} 0"]
    return "PWL(" + " ".join(points) + ")"


def deck(params_dir, corner, rate, length, values, osdi):
    points, starts = strain_source(rate, length)
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    card = model_card(values)
    header = params_dir / "header.spice"
    netlist = params_dir / "cells.spice"
    return f"""Perlow burst record on the model, {corner}, {rate:g} Hz over {length:g} s
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.inc
.option klu

* PIEZOELECTRIC SOURCE: a voltage source behind its capacitance
vpiezo strain 0 PWL({pwl})
cpiezo strain pa {C_PIEZO}
rfloat_a pa 0 1g
* RECTIFIER: two diodes; the negative swing charges the transducer's capacitance from ground,
* the positive one passes that charge to the storage capacitor
drect1 pa vin drect
drect2 0 pa drect
.model drect d(is=1n n=1.05 cjo=20p)
* STORAGE AND CLAMP: the chip's storage capacitor and its shunt, which holds the rail under
* about 3.0 V (at bv=3.0 the peaks reached 3.05 V)
cstore vin 0 {C_STORE}
dclamp 0 vin dclamp
.model dclamp d(bv=2.9 ibv=10u is=1e-12)

* LOGIC: the sequencer's enables on each burst, through kit buffers on vlogic
vlogic vlogic 0 {{vlogic}}
vref_en ref_en_in 0 {logic_source(starts, REF_AFTER_EN)}
vpass_en pass_en_in 0 {logic_source(starts, REF_AFTER_EN + PASS_AFTER_REF)}
xdref ref_en_in ref_en vlogic 0 bench_drive
xdpass pass_en_in pass_en vlogic 0 bench_drive
vhigh high 0 {{vlogic}}
xdt3 high trim3 vlogic 0 bench_drive
xdt2 0 trim2 vlogic 0 bench_drive
xdt1 0 trim1 vlogic 0 bench_drive
xdt0 0 trim0 vlogic 0 bench_drive

* THE MODEL AND ITS LOAD
ndut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow_model
.model perlow_model perlow {card}
isetting 0 iset {I_LOAD}
xload vout 0 iset bench_load

.control
pre_osdi {osdi}
save v(vin) v(vout) v(pass_en) v(pgood)
tran 10u {length} 0 20u
set wr_singlescale
wrdata record_{corner}_{rate:g}hz.txt v(vin) v(vout) v(pass_en) v(pgood)
.endc
.end
""", starts


def judge(data, starts, vlogic):
    """Per burst: wake time, vout's range once settled, vin's range, and whether it held."""
    t, vin, vout, pass_en, pgood = (data[k] for k in ("time", "vin", "vout", "pass_en", "pgood"))
    rows = []
    for start in starts:
        on = start + WAKE_DELAY + REF_AFTER_EN + PASS_AFTER_REF
        off = start + SLEEP
        # the output is judged where the rail is at the specification's 1.6 V or more
        awake = (t >= on + SETTLE) & (t <= off) & (vin >= 1.6)
        if np.count_nonzero(awake) < 5:
            raise MeasureError(f"the rail never stood at 1.6 V or more in the burst at {start:g} s")
        low_rail = (t >= on) & (t <= off) & (vin < 1.6)
        low_time = float(np.sum(np.diff(t, append=t[-1])[low_rail]))
        settled = float(np.median(vout[awake]))
        near = (t >= on) & (np.abs(vout - settled) <= 0.02 * settled)
        wake = float(t[near][0] - (start + WAKE_DELAY)) if np.any(near) else float("nan")
        good = (t >= on) & (t <= off) & (pgood > vlogic / 2)
        rows.append({
            "start_s": start, "vin_min_v": float(np.min(vin[(t >= on) & (t <= off)])),
            "vin_max_v": float(np.max(vin[(t >= on) & (t <= off)])),
            "vout_min_v": float(np.min(vout[awake])), "vout_max_v": float(np.max(vout[awake])),
            "wake_us": wake * 1e6, "pgood": bool(np.any(good)), "low_rail_ms": low_time * 1e3,
            "held": bool(np.min(vout[awake]) >= 1.12 and np.max(vout[awake]) <= 1.28),
        })
    return rows


def parameters(params_dir):
    log = (params_dir / "command.log").read_text()
    values = {name: float(value) for name, value in re.findall(r"^p_(\w+) = ([-+0-9.eE]+)$", log, re.M)}
    if len(values) < 40:
        raise BenchError(f"{params_dir}/command.log gives {len(values)} model parameters")
    return values


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    build, out_md, out_png = Path(sys.argv[1]).resolve(), Path(sys.argv[2]), Path(sys.argv[3])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["# Burst records on the model", "",
             f"Generated by `make records` (benches/records.py) from commit {commit}; do not edit by hand.",
             "Each record runs the Verilog-A model (model/perlow.va) with the parameters that the bench",
             "`model` of signoff/perlow.toml took at the corner from its block simulations, fed by the",
             f"piezoelectric source's equivalent circuit ({C_PIEZO * 1e9:g} nF behind {V_PIEZO:g} V bursts ringing at",
             f"{F_RING:g} Hz), a two-diode rectifier, {C_STORE * 1e9:g} nF of storage and a shunt near 3.0 V; {I_LOAD * 1e6:g} uA load.",
             "The enables follow the sequencer's timing on each burst; the sequencer is not simulated.",
             f"The regulator is awake from {WAKE_DELAY * 1e3:g} ms to {SLEEP * 1e3:g} ms after each burst's start. Wake is from en to",
             f"vout within 2% of its settled value; vout's range is judged from {SETTLE * 1e3:g} ms after pass_en to sleep,",
             "wherever the rail is at 1.6 V or more. These are model figures, not transistor ones, and",
             "the model is not faithful to the rail's fast edges (doc/datasheet.md, Model).", ""]
    failed = []
    plotted = None
    for corner in CORNERS:
        params_dir = build / f"params_{corner}" / "spec" / "model" / corner
        if not params_dir.is_dir():
            failed.append(f"{corner}: no parameter run in {params_dir}")
            lines += [f"## {corner}", "", f"Not run: no parameter run in {params_dir}.", ""]
            continue
        values = parameters(params_dir)
        # the kit's compiled device models, as signoff loaded them for the parameter run
        (build / ".spiceinit").write_text((build / f"params_{corner}" / "spice" / ".spiceinit").read_text())
        vlogic = float(re.search(r"^\.param vlogic=(\S+)", (params_dir / "header.spice").read_text(), re.M).group(1))
        osdi = params_dir / "perlow.osdi"
        for rate, length in RECORDS:
            text, starts = deck(params_dir, corner, rate, length, values, osdi)
            name = f"record_{corner}_{rate:g}hz"
            lines += [f"## {corner}, bursts at {rate:g} Hz over {length:g} s", ""]
            try:
                run_ngspice(text, name, build)
                data = read_wrdata(build / f"{name}.txt", ["vin", "vout", "pass_en", "pgood"],
                                   single_scale=True)
                rows = judge(data, starts, vlogic)
            except (BenchError, MeasureError) as error:
                failed.append(f"{corner} {rate:g} Hz: {error}")
                lines += [f"Failed: {error}", ""]
                continue
            if corner == "tt" and rate == 1.0:
                plotted = data
            lines += ["| burst at (s) | vin low (V) | vin high (V) | rail under 1.6 V (ms) | wake (us) | vout low (V) | vout high (V) | pgood | held 1.12-1.28 V |",
                      "|---|---|---|---|---|---|---|---|---|"]
            for row in rows:
                lines.append(f"| {row['start_s']:.3f} | {row['vin_min_v']:.3f} | {row['vin_max_v']:.3f} | "
                             f"{row['low_rail_ms']:.2f} | {row['wake_us']:.0f} | {row['vout_min_v']:.4f} | {row['vout_max_v']:.4f} | "
                             f"{'yes' if row['pgood'] else 'no'} | {'yes' if row['held'] else 'NO'} |")
            misses = sum(not row["held"] for row in rows)
            lines += ["", f"{len(rows)} bursts, {misses} outside the window.", ""]
    if failed:
        lines += ["## Records that failed", ""] + [f"- {item}" for item in failed] + [""]
    out_md.write_text("\n".join(lines))
    if plotted is not None:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(2, 1, figsize=(6, 3.5), dpi=100, sharex=True)
        axes[0].plot(plotted["time"], plotted["vin"], lw=0.6)
        axes[0].set_ylabel("vin (V)")
        axes[1].plot(plotted["time"], plotted["vout"], lw=0.6)
        axes[1].set_ylabel("vout (V)")
        axes[1].set_xlabel("time (s)")
        axes[0].set_title(f"Model, tt: bursts at 1 Hz from the piezoelectric source ({commit})", fontsize=8)
        figure.tight_layout()
        figure.savefig(out_png)
    if failed:
        print("records failed: " + "; ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
