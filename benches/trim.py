import sys

from perlow_command import (CHECK_TEMPS, BenchError, check_control, environment, main, printed_values, report,
                            run_ngspice, search_control, searched_code, trim_bench)

FIGURES = ["vout_untrimmed_v", "vout_min_v", "vout_max_v", "sample_shift_mv", "check_moved_mv", "search_moved_mv",
           "pgood_on_v", "pgood_reg_v", "pgood_fall_vout_v", "pgood_rise_vout_v", "pgood_delay_us"]


def pgood_figures(values, vlogic):
    """pgood's trips as fractions of the regulated output before the sag, and as vout at the
    sample's own lowest trimmed output. A trip that the sag did not reach is left out, so that its
    row finds no value rather than a wrong one, and the reason goes to the log."""
    figures = {"pgood_on_v": values["pgood_on_v"]}
    if values["pgood_on_v"] < 0.9 * vlogic:
        print(f"pgood was {values['pgood_on_v']:.3g} V, not high, at the last check point: no trip read", file=sys.stderr)
        return figures
    regulated, lowest = values["pgood_reg_v"], values["vout_min_v"]
    if values["pgood_fall_vout_v"] > 0:
        figures["fall_pct"] = 100 * values["pgood_fall_vout_v"] / regulated
        figures["pgood_fall_v"] = figures["fall_pct"] / 100 * lowest
    else:
        print("pgood did not fall on the sag", file=sys.stderr)
    if values["pgood_rise_vout_v"] > 0:
        figures["rise_pct"] = 100 * values["pgood_rise_vout_v"] / regulated
        figures["pgood_rise_v"] = figures["rise_pct"] / 100 * lowest
        figures["pgood_rise_margin_pct"] = 100 - figures["rise_pct"]
    else:
        print("pgood did not rise again on the sag's return: its rising trip is above the output there", file=sys.stderr)
    if "fall_pct" in figures and "rise_pct" in figures:
        figures["hysteresis_pct"] = figures["rise_pct"] - figures["fall_pct"]
    if values["pgood_delay_us"] > 0:
        figures["pgood_delay_us"] = values["pgood_delay_us"]
    return figures


def bench():
    env = environment()
    corner_temperature = round(env["temp"])
    if corner_temperature not in CHECK_TEMPS:
        raise BenchError(f"the corner's {env['temp']} C is none of the check's temperatures {CHECK_TEMPS}")
    deck = (trim_bench(env) + ".control\n" + search_control(corner_temperature) +
            check_control(corner_temperature) + ".endc\n.end\n")
    text = run_ngspice(deck, "trim", env["folder"])
    values = printed_values(text, FIGURES)
    code = searched_code(text)
    trim = {name: values[name] for name in FIGURES[:6]}
    report({**trim, **pgood_figures(values, env["vlogic"]), "code": code, "end_code": int(code in (0, 15))})


if __name__ == "__main__":
    main(bench)
