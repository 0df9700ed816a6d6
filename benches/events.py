from settled import OPTRAN, require_transient_op
from perlow_command import chosen_code, deck_head, environment, held_code, main, printed_values, report, run_ngspice

# EVENT TIMING
# Each excursion is judged against the mean over the 50 us before its event.
FALL_10 = 0.6e-3
LOAD_UP = 1.35e-3
RISE_20 = 1.3e-3
FALL_20 = 2.0e-3
BACK_TO_VDD = 2.7e-3
RELEASE = 3.4e-3
FALL_1 = 3.8e-3
BURST = 4.6e-3
SAG = 5.4e-3
BURST_FROM_SAG = 6.2e-3
STOP = 7.0e-3
BEFORE = 50e-6
FIGURES = ["fall_dip10_mv", "fall_dip20_mv", "fall_dip_mv", "release_rise_mv", "vout_line_peak_v", "vout_line_min_v"]


def events_deck(env, code):
    levels = [(FALL_10, 1.6), (RISE_20, 3.0), (FALL_20, 1.6), (BACK_TO_VDD, "{vdd}"), (FALL_1, 1.6),
              (BURST, 3.0), (SAG, 1.15), (BURST_FROM_SAG, 3.0)]
    points = ["0 3.0"]
    previous = 3.0
    for time, level in levels:
        points += [f"{time:.6g} {previous}", f"{time + 1e-6:.6g} {level}"]
        previous = level
    source = "PWL(" + " ".join(points) + ")"
    load = f"PWL(0 10u {LOAD_UP} 10u {LOAD_UP + 10e-6} 20u {RELEASE} 20u {RELEASE + 10e-6} 1u)"

    def settled(name, start):
        return f"meas tran {name} avg v(vout) from={start - BEFORE:.6g} to={start:.6g}"

    def extreme(name, kind, start, end):
        return f"meas tran {name} {kind} v(vout) from={start:.6g} to={end:.6g}"

    return deck_head(env, "Perlow large-signal events: input falls, load release and input bursts") + f"""
* SUPPLY AND LOGIC
* The source falls from 3.0 to 1.6 V at 10 uA, and again at 20 uA; at the corner's supply the
* load is released from 20 to 1 uA with a 10 us edge; at 1 uA the source bursts from 1.6 V to
* 3.0 V, and again from a rail sagged to 1.15 V. Every edge passes the bench's 1 kohm and 100 nF.
vsource src 0 {source}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {{vlogic}}
venable enable 0 PWL(0 0 10u 0 10.02u {{vlogic}})
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive
{held_code(code)}

* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {load}
xload vout 0 iset bench_load

.control
let dips = vector(2)
let peaks = vector(2)
let lows = vector(2)
save v(vout)
* The operating point (in power-down, vin at 3.0 V) is a transient from rest alone, as in
* benches/settled.py. Newton's result had depended on the netlist: where gmin and source
* stepping failed, ngspice's fallback returned vin at 0.29 V, the rail then rose through the
* first 500 us and the first fall found the feedforward's vfall still lifted (ss_cold: a fall
* dip of 92 mV against 54 mV from a settled start, development runs). An .ic on vin, which a
* Newton failure at ff_cold_30 once needed, is not honoured by that fallback.
{OPTRAN}
tran 1u {STOP} 0 0.5u
{settled("before10", FALL_10)}
{extreme("low10", "min", FALL_10, RISE_20)}
{settled("before20", FALL_20)}
{extreme("low20", "min", FALL_20, BACK_TO_VDD)}
{settled("before_release", RELEASE)}
{extreme("high_release", "max", RELEASE, FALL_1)}
{extreme("burst_peak", "max", BURST, SAG)}
{extreme("burst_low", "min", BURST, SAG)}
{extreme("sag_peak", "max", BURST_FROM_SAG, STOP)}
{extreme("sag_low", "min", BURST_FROM_SAG, STOP)}
let dips[0] = (before10 - low10)*1e3
let dips[1] = (before20 - low20)*1e3
let peaks[0] = burst_peak
let peaks[1] = sag_peak
let lows[0] = burst_low
let lows[1] = sag_low
let fall_dip10_mv = dips[0]
let fall_dip20_mv = dips[1]
let fall_dip_mv = vecmax(dips)
let release_rise_mv = (high_release - before_release)*1e3
let vout_line_peak_v = vecmax(peaks)
let vout_line_min_v = vecmin(lows)
print fall_dip10_mv fall_dip20_mv fall_dip_mv release_rise_mv vout_line_peak_v vout_line_min_v
.endc
.end
"""


def bench():
    env = environment()
    code = chosen_code(env)
    text = run_ngspice(events_deck(env, code), "events", env["folder"])
    require_transient_op(text)
    figures = printed_values(text, FIGURES)
    figures["code"] = code
    report(figures)


if __name__ == "__main__":
    main(bench)
