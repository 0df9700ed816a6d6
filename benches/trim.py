from perlow_command import (CHECK_TEMPS, BenchError, check_control, environment, main, printed_values, report,
                            run_ngspice, search_control, searched_code, trim_bench)

FIGURES = ["vout_untrimmed_v", "vout_min_v", "vout_max_v", "sample_shift_mv", "check_moved_mv", "search_moved_mv",
           "pgood_on_v", "fall_pct", "rise_pct", "hysteresis_pct", "pgood_fall_v", "pgood_rise_v",
           "pgood_rise_margin_pct", "pgood_delay_us"]


def bench():
    env = environment()
    corner_temperature = round(env["temp"])
    if corner_temperature not in CHECK_TEMPS:
        raise BenchError(f"the corner's {env['temp']} C is none of the check's temperatures {CHECK_TEMPS}")
    deck = (trim_bench(env) + ".control\n" + search_control(corner_temperature) +
            check_control(corner_temperature) + ".endc\n.end\n")
    text = run_ngspice(deck, "trim", env["folder"])
    values = printed_values(text, FIGURES)
    # the trips mean nothing unless pgood was high when the sag began
    if values["pgood_on_v"] < 0.9 * env["vlogic"]:
        raise BenchError(f"pgood was {values['pgood_on_v']:.3g} V, not high, before the sag")
    code = searched_code(text)
    report({**values, "code": code, "end_code": int(code in (0, 15))})


if __name__ == "__main__":
    main(bench)
