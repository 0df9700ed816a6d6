from scipy.optimize import brentq

from model import (BOLTZMANN_OVER_Q, DECKS, VSG_HELD, centre_parameters, compile_model, divider,
                   pass_current, settled_deck, with_model)
from perlow_command import BenchError, environment, main, printed_values, report, run_ngspice
from settled import prepare, require_transient_op

GAINS_END = "* CAPACITORS TO VOUT"   # blocks.sp's analyses from here on do not bear on the centre
GAINS = ["vref_v", "iota0_a", "iblocks_a", "ipass_a", "gm_s", "gout_s"]
# blocks.sp's 2 ms point serves cgate_pass_f alone, which this bench does not read: gout_s
# comes from the same ac at 0.5 ms
LONG_POINT = "optran 0 0 0 2u 2m 0\n"
VOUT_HELD = 1.2                      # blocks.sp's vvout

# The pass device bears on the centre only through vsg at the load, which the error amplifier's
# output conductance turns into an error at fb. The law keeps the model's default slope and
# specific current, and its threshold is set so that it passes blocks.sp's pass current at vsg0.
# Against the model with the full parameter set of benches/model.py, the output moved by 10 to
# 40 uV at tt, ss_cold and ff_hot (the model's operating points); with the default threshold as
# well, by up to 0.48 mV.
PASS_LAW = {"is_p": 10e-6, "n_p": 1.4, "lambda": 0.02}


def gains(env):
    """The open loop's operating point and the error amplifier's gains, blocks.sp's first analyses."""
    log = run_ngspice(settled_deck("blocks", env, [(LONG_POINT, "")], stop=GAINS_END), "gains", env["folder"])
    require_transient_op(log)
    return printed_values(log, GAINS)


def pass_threshold(env, current):
    """vt_p at which PASS_LAW passes current at vsg0, vout held."""
    ut = BOLTZMANN_OVER_Q * (env["temp"] + 273.15)

    def excess(vt):
        law = (PASS_LAW["is_p"], vt, PASS_LAW["n_p"], PASS_LAW["lambda"])
        return pass_current(law, VSG_HELD, env["vdd"] - VOUT_HELD, ut) - current

    if current <= 0 or excess(-1.0) * excess(2.0) > 0:
        raise BenchError(f"no pass threshold gives {current:.3g} A at vsg0")
    return brentq(excess, -1.0, 2.0, xtol=1e-9)


def bench():
    env = environment()
    small = gains(env)
    values = centre_parameters(env, small, divider(env))
    values.update(PASS_LAW, vt_p=pass_threshold(env, small["ipass_a"]))
    osdi = compile_model(env)
    deck = with_model(prepare((DECKS / "centre.sp").read_text(), env), osdi, values)
    centre = printed_values(run_ngspice(deck, "centre", env["folder"]), ["vout_nominal_v"])
    report({**{f"p_{name}": value for name, value in values.items()}, **centre})


if __name__ == "__main__":
    main(bench)
