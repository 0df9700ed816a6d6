"""The Verilog-A model at one corner: its parameters from block simulations, then the load step.

Run by signoff once for each corner (command bench `model`). Three block decks on the run's own
netlist (benches/model/): blocks.sp (the core's and pass block's small-signal figures and the
reference's slope), sweeps.sp (a transient from power-down with large-signal sweeps) and
divider.sp (the tap ratio at every trim code). The parameters fitted from them go into the
model (model/perlow.va, compiled here with OpenVAF), and the load-step deck benches/loadstep.sp
runs twice, once with the macro's transistors and once with the model in its place. Prints the
parameters, both undershoots and undershoot_err_pct.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from perlow_command import BenchError, ROOT, environment, main, printed_values, report, run_ngspice
from settled import prepare, require_transient_op, with_transient_op

sys.path.insert(0, str(ROOT / "scripts"))
from measure import MeasureError, average, crossing, read_wrdata  # noqa: E402

DECKS = ROOT / "benches" / "model"
VERILOG_A = ROOT / "model" / "perlow.va"
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
TAPS = 16

# Phases of sweeps.sp, in seconds
ENABLE = 20e-6
PG_FALL = (0.4e-3, 1.0e-3)
PG_RISE = (1.0e-3, 1.6e-3)
AMP = (1.7e-3, 2.3e-3)
STEP_DN = 2.31e-3              # fb 40 mV under vref for 30 us, about the load step's error
STEP_UP = 2.35e-3              # and 40 mV over it
STEP_HOLD = 30e-6
PASS_SAT = (2.415e-3, 2.795e-3)
PASS_LIN = (2.905e-3, 3.295e-3)
FF_FALL = (3.41e-3, 3.42e-3)   # second half of the 20 us fall
FF_RISE = (3.51e-3, 3.52e-3)
SLOPE = 0.2 / 20e-6            # the input ramp's rate, V/s
VSG_HELD = 0.6                 # the gate's depth under vin where blocks.sp holds it (vgate dc 0.6)
TEMP_STEP = 5                  # blocks.sp's reference is taken this far either side of the corner
SWEEP_NAMES = ["vin", "vout", "gate", "fb", "vref", "bias_ok", "pgood_hv",
               "i_core", "i_pass_block", "i_vout", "i_source", "i_gate", "bal"]

# Operating points of the block decks: transients from rest at steps of up to 2 us. These decks
# drive the gate and vout from sources, so no loop rings, and draw no mismatch. At 0.5 us the
# power-down point of sweeps.sp alone took 67 s and a 2 ms point of blocks.sp 29 s, at 2 us 10 and
# 13 s (hand runs at tt), and every parameter stayed within 1% of the CI run of 14dcc64 at the
# three corners (p_lambda moved most, 0.8% at ff_hot). The power-down point keeps its 2 ms: its
# nodes drift by leakage, and at 0.5 ms vref stood 11 mV higher. blocks.sp sets its own lengths.
OPTRAN = "optran 0 0 0 2u 2m 0"


def settled_deck(name, env, substitutions=(), stop=None):
    """A block deck for this run, its operating point the transient one from rest; with stop, its
    control block ends at that line."""
    text = (DECKS / f"{name}.sp").read_text()
    if stop:
        text, found, _ = text.partition(stop)
        if not found:
            raise BenchError(f"{name}.sp has no line {stop.strip()!r}")
        text += ".endc\n.end\n"
    text = prepare(text, env)
    for key, value in substitutions:
        if key not in text:
            raise BenchError(f"{name}.sp has no {key.strip()!r}")
        text = text.replace(key, value)
    left = re.search(r"@\w+@", text)
    if left:
        raise BenchError(f"{name}.sp: the placeholder {left.group(0)} is left")
    return with_transient_op(text, OPTRAN)


# BLOCK SIMULATIONS

def small_signal(env):
    """Operating point, small-signal figures and the reference's slope (blocks.sp)."""
    text = settled_deck("blocks", env, [("@TEMP_HOT@", f"{env['temp'] + TEMP_STEP:g}"),
                                        ("@TEMP_COLD@", f"{env['temp'] - TEMP_STEP:g}")])
    log = run_ngspice(text, "blocks", env["folder"])
    require_transient_op(log)
    return printed_values(log, ["vref_v", "iota0_a", "iblocks_a", "ipass_a", "gm_s", "gout_s",
                                "cgate_core_f", "cgate_pass_f", "cc_f", "cgd_f",
                                "vref_hot_v", "vref_cold_v"])


def sweeps(env, vref):
    """The large-signal transient (sweeps.sp), as arrays."""
    text = settled_deck("sweeps", env, [("@HIGH@", f"{0.02 * vref:.6g}"),
                                        ("@LOW@", f"{-0.15 * vref:.6g}")])
    log = run_ngspice(text, "sweeps", env["folder"])
    require_transient_op(log)
    data = read_wrdata(env["folder"] / "sweeps.txt", SWEEP_NAMES, single_scale=True, min_rows=1000)
    # currents counted positive into the gate node from each block, into vout from the pass
    # device, and out of the input source
    data["i_core"] = -data["i_core"]
    data["i_pass_block"] = -data["i_pass_block"]
    data["i_source"] = -data["i_source"]
    return data


def divider(env):
    """Tap ratio at each code and the string's resistance (divider.sp, Newton points)."""
    lines = []
    for code in range(TAPS):
        for bit in range(4):
            high = (code >> bit) & 1
            lines.append(f"alter vt{bit} dc = {env['vdd'] if high else 0:g}")
            lines.append(f"alter vt{bit}b dc = {0 if high else env['vdd']:g}")
        lines += ["op", f"let ratio{code} = v(fb)/1.2", f"print ratio{code}"]
        if code == 8:
            lines += ["let rdiv_ohm = -1.2/i(vvd)", "print rdiv_ohm"]
    text = prepare((DECKS / "divider.sp").read_text(), env).replace("@CODES@", "\n".join(lines))
    log = run_ngspice(text, "divider", env["folder"])
    return printed_values(log, [f"ratio{code}" for code in range(TAPS)] + ["rdiv_ohm"])


# FITS

def window(data, span):
    keep = (data["time"] >= span[0]) & (data["time"] <= span[1])
    if np.count_nonzero(keep) < 5:
        raise BenchError(f"sweeps.txt has {np.count_nonzero(keep)} points in {span}")
    return {name: values[keep] for name, values in data.items()}


def ekv(v):
    """EKV interpolation, ln^2(1 + e^(v/2)), as model/perlow.va has it (its large-v branch kept
    as first written: np.logaddexp moved the fitted law in its ninth digit)."""
    return np.log1p(np.exp(np.minimum(v / 2, 60))) ** 2 + np.where(v / 2 > 60, (v / 2) ** 2 - 3600, 0)


def pass_current(parameters, vsg, vsd, ut):
    i_spec, vt, n, lam = parameters
    vp = (vsg - vt) / (n * ut)
    return i_spec * (ekv(vp) - ekv(vp - vsd / ut)) * (1 + lam * np.abs(vsd))


def fit_pass(data, ut):
    """The pass device's EKV law from both vsg sweeps, in log current from 0.2 to 200 uA (the loads and the step)."""
    vsg, vsd, current = [], [], []
    for span in (PASS_SAT, PASS_LIN):
        part = window(data, span)
        vsg.append(part["vin"] - part["gate"])
        vsd.append(part["vin"] - part["vout"])
        current.append(part["i_vout"])
    vsg, vsd, current = map(np.concatenate, (vsg, vsd, current))
    keep = (current > 0.2e-6) & (current < 200e-6)
    if np.count_nonzero(keep) < 20:
        raise BenchError("the pass device's sweep has too few points between 0.2 and 200 uA")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]

    def error(p):
        return np.log(pass_current((math.exp(p[0]), p[1], p[2], p[3]), vsg, vsd, ut)) - np.log(current)

    fit = least_squares(error, [math.log(1e-6), 0.6, 1.4, 0.02],
                        bounds=([math.log(1e-9), 0.0, 1.0, 0.0], [math.log(1e-2), 1.5, 3.0, 1.0]))
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    return {"is_p": math.exp(fit.x[0]), "vt_p": fit.x[1], "n_p": fit.x[2], "lambda": fit.x[3]}, rms


def boost_current(parameters, x):
    edge, g, limit = parameters
    w = 2e-3
    soft = w * np.logaddexp(0, (x - edge) / w)
    return limit * np.tanh(g * soft / limit)


def fit_boost(x, current):
    """Edge, conductance and limit of one side of the boost, x the error towards that side."""
    keep = x >= 0
    x, current = x[keep], current[keep]
    scale = max(float(np.max(current)), 1e-12)
    if scale < 1e-9:
        raise BenchError("a side of the boost passed under 1 nA over the whole sweep")
    above = x[current > 0.05 * scale]
    start = float(above[0]) if len(above) else 0.02

    def error(p):
        return (boost_current((p[0], p[1] * 1e-6, p[2] * 1e-9), x) - current) / scale

    fit = least_squares(error, [start, 10.0, scale * 1e9],
                        bounds=([0.0, 0.01, 0.1], [0.3, 1e4, 1e5]))
    return (fit.x[0], fit.x[1] * 1e-6, fit.x[2] * 1e-9), float(np.sqrt(np.mean(fit.fun ** 2)))


def lag(data, start, idle, sign):
    """Time for a side of the boost to reach 63% of its current at the end of a step of fb."""
    part = window(data, (start, start + STEP_HOLD))
    current = sign * (part["i_pass_block"] - idle)
    final = float(np.mean(current[-5:]))
    if final < 5e-9:
        raise BenchError(f"the boost passed {final:.3g} A at the end of the step at {start:g} s")
    return crossing(part["time"], current, 0.632 * final, "rise") - start


def centre_parameters(env, small, taps):
    """The parameters that set the regulated output: the reference, the error amplifier's offset
    and gains, the quiescent current and the divider."""
    p = {"tnom": env["temp"], "vref0": small["vref_v"], "iq": small["iblocks_a"] - small["ipass_a"],
         "gm": small["gm_s"], "gout": small["gout_s"], "vsg0": VSG_HELD,
         "vos": -small["iota0_a"] / small["gm_s"], "r_div": taps["rdiv_ohm"]}
    for code in range(TAPS):
        p[f"ratio{code}"] = taps[f"ratio{code}"]
    return p


def parameters(env):
    """Every parameter of the model at this corner, and the fits' residues."""
    ut = BOLTZMANN_OVER_Q * (env["temp"] + 273.15)
    small = small_signal(env)
    data = sweeps(env, small["vref_v"])
    taps = divider(env)
    p = centre_parameters(env, small, taps)
    p["vref_tc"] = (small["vref_hot_v"] - small["vref_cold_v"]) / (2 * TEMP_STEP)

    # supply and enable
    t, vin = data["time"], data["vin"]
    blocks_current = data["i_source"] - data["i_gate"] - data["i_vout"]
    p["ipd"] = average(t, blocks_current, 5e-6, 18e-6)
    bias_ok = crossing(t, data["bias_ok"] - vin / 2, 0.0, "rise", after=ENABLE)
    p["t_bias"] = bias_ok - ENABLE

    # power good: each trip as fb over vref where pgood_hv crosses half the input
    for name, span, edge in (("k_fall", PG_FALL, "fall"), ("k_rise", PG_RISE, "rise")):
        part = window(data, span)
        when = crossing(part["time"], part["pgood_hv"] - part["vin"] / 2, 0.0, edge)
        p[name] = float(np.interp(when, part["time"], part["fb"] / part["vref"]))

    # error amplifier: limits from the sweep; the boost against its own reference, bal
    amp = window(data, AMP)
    error = amp["fb"] - amp["bal"]
    p["itail"] = 0.5 * (float(np.max(amp["i_core"])) - float(np.min(amp["i_core"])))
    idle = float(np.interp(0.0, *zip(*sorted(zip(error, amp["i_pass_block"])))))
    boost = amp["i_pass_block"] - idle
    (p["e_dn"], p["g_dn"], p["i_dn"]), rms_dn = fit_boost(-error, -boost)
    (p["e_up"], p["g_up"], p["i_up"]), rms_up = fit_boost(error, boost)
    p["t_dn"] = lag(data, STEP_DN, idle, -1)
    p["t_up"] = lag(data, STEP_UP, idle, 1)

    # capacitors: the core's gate-to-vout (Miller), the pass side's, and the feedforward
    p["cc"] = small["cc_f"]
    p["c_gd"] = small["cgd_f"]
    p["c_gs"] = max(small["cgate_pass_f"] - small["cgd_f"], 0.0)
    fall = average(t, data["i_pass_block"], *FF_FALL) / -SLOPE
    rise = average(t, data["i_pass_block"], *FF_RISE) / SLOPE
    p["c_ff"] = 0.5 * (fall + rise)

    # pass device
    law, rms_pass = fit_pass(data, ut)
    p.update(law)

    fits = {"fit_pass_rms_log": rms_pass, "fit_boost_dn_rms": rms_dn, "fit_boost_up_rms": rms_up,
            "c_ff_fall_f": fall, "c_ff_rise_f": rise}
    return p, fits


# LOAD STEP

UNDERSHOOT = ["undershoot_mv"]
BEFORE = re.compile(r"^vbefore\s*=\s*([-+0-9.eE]+)\s+from=", re.M)


def before_step(log):
    """The deck's settled vout before the step (.meas prints it with its window)."""
    found = BEFORE.findall(log)
    if len(found) != 1:
        raise BenchError(f"the load-step log gives vbefore {len(found)} times, not once")
    return float(found[0])


def model_card(values):
    """The model's parameters as a .model line's assignments."""
    return " ".join(f"{name}={value:.8g}" for name, value in values.items())


def with_model(text, osdi, values):
    """A prepared bench deck with the model in the macro's place."""
    text = re.sub(rf"^\.include {ROOT}/circuits/perlow(_core)?\.spice\n", "", text, flags=re.M)
    instance = re.compile(r"^xdut (.*) perlow\s*$", re.M)
    if len(instance.findall(text)) != 1:
        raise BenchError("the deck does not instantiate the macro once as xdut")
    card = model_card(values)
    text = instance.sub(lambda m: f"ndut {m.group(1)} perlow_model\n.model perlow_model perlow {card}",
                        text)
    # OpenVAF's module comes in before the netlist is read; with no other control line, batch
    # mode then runs the deck's own analyses once
    if re.search(r"^\.control\b", text, re.M):
        return re.sub(r"^\.control\b", f".control\npre_osdi {osdi}", text, count=1, flags=re.M)
    return re.sub(r"^\.end\s*$", f".control\npre_osdi {osdi}\n.endc\n.end", text, count=1, flags=re.M)


def compile_model(env):
    osdi = env["folder"] / "perlow.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    return osdi


def bench():
    env = environment()
    values, fits = parameters(env)
    osdi = compile_model(env)
    # benches/loadstep.sp as the load-step row runs it, then with the model in the macro's place
    loadstep = prepare((ROOT / "benches" / "loadstep.sp").read_text(), env)
    log = run_ngspice(with_model(loadstep, osdi, values), "loadstep_model", env["folder"])
    model = printed_values(log, UNDERSHOOT)
    transistors = printed_values(run_ngspice(loadstep, "loadstep_transistors", env["folder"]), UNDERSHOOT)
    error = 100 * abs(model["undershoot_mv"] - transistors["undershoot_mv"]) / transistors["undershoot_mv"]
    report({**{f"p_{name}": value for name, value in values.items()}, **fits,
            "vout_nominal_v": before_step(log),
            "model_undershoot_mv": model["undershoot_mv"],
            "transistor_undershoot_mv": transistors["undershoot_mv"],
            "undershoot_err_pct": error})


if __name__ == "__main__":
    main(bench)
