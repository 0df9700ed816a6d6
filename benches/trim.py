from perlow_command import (check_control, environment, main, printed_values, report, run_ngspice,
                            search_control, searched_code, trim_bench)


def bench():
    env = environment()
    deck = trim_bench(env, check=True) + ".control\n" + search_control() + check_control() + ".endc\n.end\n"
    text = run_ngspice(deck, "trim", env["folder"])
    values = printed_values(text, ["vout_untrimmed_v", "vout_min_v", "vout_max_v", "sample_shift_mv"])
    code = searched_code(text)
    report({
        "vout_min_v": values["vout_min_v"],
        "vout_max_v": values["vout_max_v"],
        "vout_untrimmed_v": values["vout_untrimmed_v"],
        "code": code,
        "end_code": int(code in (0, 15)),
        "sample_shift_mv": values["sample_shift_mv"],
    })


if __name__ == "__main__":
    main(bench)
