import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from measure import MeasureError, print_figure  # noqa: E402

TARGET_V = 1.2
TRIM_VIN = 2.3
TRIM_TEMP = 27
TRIM_LOAD_A = 10e-6

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|mismatched xspice|"
                   r"no such vector|undefined parameter|unable to open|measure .* failed|out of interval", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    """A simulation that did not give its figures."""


def environment():
    """The folders and corner that signoff hands a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vlogic": float(os.environ["SIGNOFF_VLOGIC"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set") from None


def drawn(env, cell):
    """Whether the run's netlist brings the cell itself, as its extracted layout."""
    return re.search(rf"^\.subckt\s+{cell}\s", Path(env["netlist"]).read_text(), re.I | re.M) is not None


def deck_head(env, title):
    """Title, models, the sample's cells and the levels above them, solved by KLU.

    The extracted core's coupling capacitors make the default sparse solver four times slower in
    a transient; KLU is kept out of .noise decks, where it breaks the analysis."""
    core = [] if drawn(env, "perlow_core") else [f".include {ROOT}/circuits/perlow_core.spice"]
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        *core,
        f".include {ROOT}/circuits/perlow.spice",
        f".include {ROOT}/benches/fixture.inc",
        ".option klu",
        "",
    ])


# TRIM SEARCH
# Operating points of this macro are not trusted: its reference starts from an edge, and Newton
# can settle in the zero-current state. Every figure comes from a transient that starts in
# power-down, raises the enables and lets the regulator settle, as it does in use, and every
# figure is read settled: each bench prints how far its points moved over their last 100 us.
#
# The search predicts the code and then measures it. fb is regulated to the same voltage
# whatever the tap, and the string's taps carry no DC current, so the wake-up at code 8 gives
# every tap's ratio to vout, mismatch included, and the output of code k estimated from a
# measured code m is vout(m) v(tap m)/v(tap k). Rule: take the measured code nearest 1.2 V and the
# unmeasured code whose estimate from it is nearest; if that estimate is not at least MARGIN
# farther from 1.2 V than the measured code, measure it too (one trial), and repeat. The chosen
# code is the measured code nearest 1.2 V (a tie keeps the lower code), so it is always a
# measured one; a search that would need a trial more than TRIALS allows prints search_open = 1
# and the bench fails.
#
# Every code is measured in a transient of its own that wakes the macro with that code held. No
# figure follows a code step inside a transient: KLU keeps the pivot order of its last full
# factorization, which a step of the tree's switches can leave unfit (doc/failures.md, tt sample
# 7). The trim bench serves every sampled row from one draw. Each trial carries the 27 C check's
# supply and load and pauses at the end of its wake-up; when the search ends on the code just
# measured, that transient resumes through the check points, and otherwise the chosen code wakes
# again. Code 8's wake-up gives the taps and the untrimmed output, and its vref must equal that of
# the wake-up the check runs on in unless the sample was redrawn (DR-7). Then the chosen code
# wakes at 0 and 70 C. At the corner's own temperature the input then sags through pgood's trips
# and the rail is lost for pgood's delay.
#
# Where Newton fails in power-down, ngspice's fallback operating point leaves vin at 0.2 to 1.5 V
# whatever the .ic says, and the regulator wakes on a rail that charges its storage capacitor for
# 600 us; the output then steps by up to 22 mV near 0.9 ms (ss_cold sample 2), so the first
# readings wait until 1.2 ms (doc/failures.md). The input ramps between check levels and the
# load takes 20 us edges: against 1 us steps the output settles sooner after a fall and a run
# takes 15% fewer time points. A step is at most MAX_STEP in the holds; at a wake-up or a change
# of level the truncation error keeps it far shorter (doc/failures.md, trim bench CPU).
ENABLE_AT = 10e-6
WAKE = 1190e-6         # from the enables to the first reading (note above)
SEARCH_TIME = ENABLE_AT + WAKE  # a code's figure, the taps and vref: the last window of the wake-up
LOAD_TIME = 400e-6     # after a load step
VIN_SLOPE = 2e3        # V/s: the input ramps between check levels (note above)
LOAD_EDGE = 20e-6
VIN_FALL_TIME = 400e-6  # after vin arrives at a lower level
VIN_RISE_TIME = 1000e-6  # after it arrives at a higher one, where vout dips and overshoots first
WINDOW = 20e-6         # each figure is the mean over the last 20 us of its interval
SETTLE_LAG = 100e-6    # and its movement, against the window that ended 100 us earlier
EDGE = 1e-6
MAX_STEP = 3e-6
SAG_MAX_STEP = 2e-6    # at 3 us fresh ff_hot samples stopped in the sag ('timestep too small')
TRIALS = 3             # code 8, then up to two codes more
MARGIN = 2e-3          # estimates from a measured code one step away were within 0.2 mV
STORAGE_TAU = 100e-6   # bench supply, 1 kohm into 100 nF
CHECK_POINTS = [(2.3, 20e-6), (2.3, 1e-6), (1.6, 1e-6), (1.6, 20e-6), (3.0, 20e-6), (3.0, 1e-6)]
CHECK_TEMPS = (27, 0, 70)
TAPS = 16

# PGOOD SAG
# After the last check point (3.0 V, 1 uA) the source falls to SAG_TOP and sags at SAG_RATE
# through dropout, so that vout follows it past pgood's falling trip and back up past its rising
# one; each trip is read where pgood switches, so it carries the comparator's lag at that slope.
# From SAG_TOP the rail is then lost in 1 us, and fb crosses the trip once, at about 10 mV/us.
SAG_TOP = 1.28         # over every rising trip seen on fresh draws (99.7% of 1.24 V) and its dropout
SAG_BOTTOM = 1.08      # under every falling trip seen on fresh draws (94.1% of 1.18 V) and its dropout
SAG_RATE = 250.0       # V/s, 0.25 mV/us
SAG_SETTLE = 50e-6
RETURN_HOLD = 100e-6
LOSS_TIME = 150e-6
PGOOD_FIGURES = ["pgood_on", "vout_reg", "vout_fall", "vout_rise", "delay"]


def _steps(levels, times, edge=EDGE):
    """PWL points of held levels, each held until its time and left over edge."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[:-1]):
        points += [(time, points[-1][1]), (time + edge, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def _ramp_time(step):
    return abs(step) / VIN_SLOPE


def _ramp(previous, level, time):
    """PWL points that move vin from previous to level at VIN_SLOPE, starting at time: the source
    leads the ramp by the storage time constant's lag, so that vin itself is the ramp."""
    lag = math.copysign(STORAGE_TAU * VIN_SLOPE, level - previous)
    end = time + _ramp_time(level - previous)
    return [(time, previous), (time + EDGE, previous + lag), (end, level + lag), (end + EDGE, level)]


def _supply_steps(levels, times):
    """PWL points of the source, vin ramped to each new level from the time the level before ends."""
    points, previous = [(0.0, levels[0])], levels[0]
    for level, time in zip(levels[1:], times[:-1]):
        if level == previous:
            continue
        points += _ramp(previous, level, time)
        previous = level
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def hold_time(vin, previous):
    """How long a check point is held after the step that reached it."""
    if vin == previous:
        return LOAD_TIME
    return _ramp_time(vin - previous) + EDGE + (VIN_RISE_TIME if vin > previous else VIN_FALL_TIME)


def check_times(start, first):
    """End of each check point from start, the first held for first and each later one until settled."""
    times, now, previous = [], start, None
    for vin, _ in CHECK_POINTS:
        now += first if previous is None else hold_time(vin, previous)
        times.append(now)
        previous = vin
    return times


def sag_times(start):
    """Times of the pgood sag that follows the last check point at start: the sag's top, its
    bottom, its return, the rail's loss and the end."""
    top = start + _ramp_time(SAG_TOP - CHECK_POINTS[-1][0]) + EDGE + SAG_SETTLE
    bottom = top + (SAG_TOP - SAG_BOTTOM) / SAG_RATE
    back = bottom + (SAG_TOP - SAG_BOTTOM) / SAG_RATE
    loss = back + RETURN_HOLD
    return top, bottom, back, loss, loss + LOSS_TIME


def timeline(temperature, corner_temperature):
    """Source and load PWLs, check point ends, sag times (or None) and stop time of one check
    transient with the chosen code held: at 27 C the search's wake-up at 2.3 V and 10 uA comes
    first, elsewhere the macro wakes at the first point."""
    if temperature == TRIM_TEMP:
        ends = check_times(SEARCH_TIME, LOAD_TIME)
        start = [(TRIM_VIN, TRIM_LOAD_A)]
        times = [SEARCH_TIME] + ends
    else:
        ends = check_times(0, ENABLE_AT + WAKE)
        start = []
        times = ends
    vins = [level[0] for level in start] + [vin for vin, _ in CHECK_POINTS]
    loads = [level[1] for level in start] + [load for _, load in CHECK_POINTS]
    supply, load = _supply_steps(vins, times), _steps(loads, times, LOAD_EDGE)
    sag = None
    if temperature == corner_temperature:
        sag = sag_times(ends[-1])
        top, bottom, back, loss, _ = sag
        points = _ramp(CHECK_POINTS[-1][0], SAG_TOP, ends[-1]) + [
            (top, SAG_TOP), (bottom, SAG_BOTTOM), (back, SAG_TOP), (loss, SAG_TOP), (loss + EDGE, 0.0)]
        supply += " " + " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return supply, load, ends, sag, (sag[-1] if sag else ends[-1])


def trim_bench(env):
    """The macro with its trim pins, supply and load; the search sets the pins before each run."""
    supply, load = f"0 {TRIM_VIN} 1 {TRIM_VIN}", f"0 {TRIM_LOAD_A} 1 {TRIM_LOAD_A}"
    lines = [deck_head(env, "Perlow trim search, trimmed output and pgood's trips")]
    lines.append(".csparam vlogic_level={vlogic}")
    lines.append(f".ic v(vin)={TRIM_VIN}")
    lines.append(f"""
* SUPPLY AND LOGIC
xsupply src vin 0 bench_supply
vlogic vlogic 0 {{vlogic}}
venable enable 0 PWL(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 20e-9:.6g} {{vlogic}})
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive""")
    for bit in (3, 2, 1, 0):
        level = "{vlogic}" if bit == 3 else "0"
        lines.append(f"vbit{bit} bit{bit} 0 PWL(0 {level} 1 {level})")
        lines.append(f"xdt{bit} bit{bit} trim{bit} vlogic 0 bench_drive")
    lines.append(f"vsource src 0 PWL({supply})")
    lines.append(f"isetting 0 iset PWL({load})")
    lines.append("""
* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
xload vout 0 iset bench_load
""")
    return "\n".join(lines)


def _hold_code(code):
    """Control lines that hold the trim pins at code (an expression) from time 0."""
    lines = []
    for bit in (3, 2, 1, 0):
        lines += [f"let new = (floor(({code})/{2 ** bit}) - 2*floor(({code})/{2 ** (bit + 1)}))*vlogic_level",
                  f"alter @vbit{bit}[pwl] = [ 0 $&new 1 $&new ]"]
    return lines


def _wake(code, temperature, stop, sag=None, supply=None, load=None, pause=None):
    """Control lines of one transient from power-down with code (an expression) held on the pins, with
    the given supply and load PWLs if any, paused at pause if given; steps are SAG_MAX_STEP where a
    sag runs in it."""
    lines = ["delete all"]
    if supply is not None:
        lines += [f"alter @vsource[pwl] = [ {supply} ]", f"alter @isetting[pwl] = [ {load} ]"]
    lines += _hold_code(code) + [f"option temp = {temperature}", saved()]
    if pause is not None:
        lines.append(f"stop when time > {pause:.6g}")
    return lines + [f"tran 1u {stop:.6g} 0 {SAG_MAX_STEP if sag else MAX_STEP:.3g}"]


def saved():
    """The vectors that the search, the check and the sag read: the rest of the circuit is not kept."""
    taps = " ".join(f"v(xdut.xdiv.tap{tap})" for tap in range(TAPS))
    return f"save v(vout) v(xdut.vref) v(xdut.fb) v(pgood) {taps}"


def _settled(name, end):
    """Control lines that read vout's mean over the window ending at end into name, and how far
    it moved against the window SETTLE_LAG earlier into name_moved (mV)."""
    early = end - SETTLE_LAG
    return [f"meas tran {name} avg v(vout) from={end - WINDOW:.6g} to={end:.6g}",
            f"meas tran {name}_early avg v(vout) from={early - WINDOW:.6g} to={early:.6g}",
            f"let {name}_moved = abs({name} - {name}_early)*1e3"]


def _point_lines(block, ends):
    """Control lines that read the check points that end at ends into points and moves, at the
    slots of temperature block."""
    lines = []
    for index, end in enumerate(ends):
        slot = len(CHECK_POINTS) * block + index
        lines += _settled("vpoint", end) + [f"let points[{slot}] = vpoint", f"let moves[{slot}] = vpoint_moved"]
    return lines


def _nearest_codes():
    """Control lines that set best, the measured code nearest 1.2 V (a tie keeps the lower), and
    next, the unmeasured code whose estimate from best is nearest 1.2 V, and whether it is wanted."""
    target = TARGET_V
    return ["let best = -1", "let next = -1", "let code = 0", f"while code lt {TAPS}",
            "  if outputs[code] ge 0",
            "    if best lt 0", "      let best = code", "    end",
            f"    if abs(outputs[code] - {target}) lt abs(outputs[best] - {target})", "      let best = code", "    end",
            "  end", "  let code = code + 1", "end",
            "let code = 0", f"while code lt {TAPS}",
            "  if outputs[code] lt 0",
            "    let estimates[code] = outputs[best]*taps[best]/taps[code]",
            "    if next lt 0", "      let next = code", "    end",
            f"    if abs(estimates[code] - {target}) lt abs(estimates[next] - {target})", "      let next = code", "    end",
            "  end", "  let code = code + 1", "end",
            "let wanted = 0",
            "if next ge 0",
            f"  if abs(estimates[next] - {target}) lt abs(outputs[best] - {target}) + {MARGIN:.6g}",
            "    let wanted = 1", "  end", "end"]


def _pgood_lines(sag, ends, target):
    """Control lines that read pgood's trips and delay on the sag into target[0..4]: pgood before
    the sag, the regulated output there (the last check point), vout at pgood's fall and rise on
    the slow sag, and pgood's delay when the rail is lost. A figure whose edge does not come in
    its window stays at -1: where the regulated output sits inside pgood's hysteresis, pgood
    falls as the input leaves the last check point and never rises again."""
    top, bottom, back, loss, end = sag
    last = ends[-1]
    return ["let half = vlogic_level/2",
            *[f"let {target}[{index}] = -1" for index in range(len(PGOOD_FIGURES))],
            f"meas tran pg_on avg v(pgood) from={last - WINDOW:.6g} to={last:.6g}",
            f"meas tran pg_reg avg v(vout) from={last - WINDOW:.6g} to={last:.6g}",
            f"let {target}[0] = pg_on", f"let {target}[1] = pg_reg",
            f"meas tran pg_low min v(pgood) from={last:.6g} to={back:.6g}",
            f"meas tran pg_back max v(pgood) from={bottom:.6g} to={loss:.6g}",
            f"meas tran pg_lost avg v(pgood) from={loss - WINDOW:.6g} to={loss:.6g}",
            "let fell = 0",
            "if pg_on gt half", "  if pg_low lt half", "    let fell = 1", "  end", "end",
            "if fell gt 0",
            f"  meas tran t_fall when v(pgood)=$&half fall=last from={last:.6g} to={back:.6g}",
            "  meas tran pg_fall find v(vout) at=$&t_fall",
            f"  let {target}[2] = pg_fall",
            "  if pg_back gt half",
            f"    meas tran t_rise when v(pgood)=$&half rise=last from={bottom:.6g} to={loss:.6g}",
            "    meas tran pg_rise find v(vout) at=$&t_rise",
            f"    let {target}[3] = pg_rise",
            "  end",
            # vref droops as the rail falls, and the comparator sees fb against it: the delay runs
            # from fb's last fall through the ratio to vref at which pgood fell on the sag
            "  if pg_lost gt half",
            f"    meas tran t_low when v(pgood)=$&half fall=1 from={loss:.6g} to={end:.6g}",
            "    meas tran fb_trip find v(xdut.fb) at=$&t_fall",
            "    meas tran vref_trip find v(xdut.vref) at=$&t_fall",
            "    let over_trip = v(xdut.fb) - fb_trip/vref_trip*v(xdut.vref)",
            f"    meas tran t_cross when over_trip=0 fall=last from={loss:.6g} to=$&t_low",
            f"    let {target}[4] = (t_low - t_cross)*1e6",
            "  end",
            "end"]


def _measure_code(first, corner_temperature=None):
    """Control lines of one searched code's transient: the trial held on the pins from power-down,
    its output, vref and their movement at the end of the wake-up. Code 8's, first, also gives the
    taps and the untrimmed output. With corner_temperature the transient carries the 27 C check's
    supply and load, and pauses at the end of the wake-up, so that the check can run on in it."""
    if corner_temperature is None:
        lines = _wake("kept[3]", TRIM_TEMP, SEARCH_TIME)
    else:
        supply, load, _, sag, stop = timeline(TRIM_TEMP, corner_temperature)
        lines = _wake("kept[3]", TRIM_TEMP, stop, sag, supply, load, pause=SEARCH_TIME)
    window = f"from={SEARCH_TIME - WINDOW:.6g} to={SEARCH_TIME:.6g}"
    lines += ["let trial = kept[3]",
              f"meas tran vref_search avg v(xdut.vref) {window}", "let vrefs[$&trial] = vref_search"]
    lines += _settled("vcode", SEARCH_TIME)
    lines += ["let outputs[$&trial] = vcode", "let search_moves[$&trial] = vcode_moved"]
    if first:
        for tap in range(TAPS):
            lines += [f"meas tran vtap avg v(xdut.xdiv.tap{tap}) {window}", f"let taps[{tap}] = vtap"]
    return lines + _nearest_codes()


def _check_at_trim_temp(corner_temperature):
    """Control lines of the chosen code's 27 C check. Where the search ended on the chosen code, its
    paused transient runs on through the check points (and the sag, at a 27 C corner); otherwise
    the chosen code wakes again in a transient of its own with the same supply and load."""
    supply, load, ends, sag, stop = timeline(TRIM_TEMP, corner_temperature)
    lines = ["if kept[1] eq kept[3]", "delete all", "resume", "else"]
    lines += _wake("kept[1]", TRIM_TEMP, stop, sag, supply, load)
    lines += ["end",
              f"meas tran vref_check avg v(xdut.vref) from={SEARCH_TIME - WINDOW:.6g} to={SEARCH_TIME:.6g}",
              "let kept[2] = vref_check"]
    lines += _point_lines(CHECK_TEMPS.index(TRIM_TEMP), ends)
    if sag:
        lines += _pgood_lines(sag, ends, "pgood_figures")
    return lines


def _init_vectors():
    """Vectors made before the first analysis, so that they outlive each 'delete all'.

    outputs holds each measured code's vout (-1 where not measured), taps each tap's voltage at
    code 8, estimates the outputs estimated from the nearest measured code, vrefs each measured
    code's vref at the end of its wake-up; kept[0] is code 8's vref there and kept[2] the vref of
    the wake-up that the 27 C check runs on in, kept[1] the chosen code, kept[3] the code being
    measured and kept[4] the untrimmed output."""
    points = len(CHECK_POINTS)
    return [f"let outputs = vector({TAPS})*0 - 1", f"let taps = vector({TAPS})", f"let estimates = vector({TAPS})*0 - 1",
            f"let vrefs = vector({TAPS})", f"let search_moves = vector({TAPS})",
            f"let pgood_figures = vector({len(PGOOD_FIGURES)})",
            f"let points = vector({points * len(CHECK_TEMPS)})", f"let moves = vector({points * len(CHECK_TEMPS)})",
            "let kept = vector(5)", "let kept[3] = 8"]


def search_control(corner_temperature=None):
    """Control lines of the search at 27 C, 2.3 V and 10 uA, ending with the code nearest 1.2 V in
    kept[1] and the last measured code in kept[3]. With corner_temperature each trial pauses for
    the trim bench's check (_measure_code)."""
    lines = _init_vectors() + _measure_code(True, corner_temperature)
    lines += ["let kept[4] = outputs[8]"]
    # each further code only if one is wanted, nested in the one before: the search ends there
    for _ in range(TRIALS - 1):
        lines += ["if wanted gt 0", "let kept[3] = next"] + _measure_code(False, corner_temperature)
    lines += ["end"] * (TRIALS - 1)
    lines += ["let chosen = best", "let search_open = wanted", "let kept[1] = chosen",
              "let vout_untrimmed_v = kept[4]",
              "print outputs", "print estimates", "print vout_untrimmed_v chosen search_open"]
    return "\n".join(lines) + "\n"


def check_control(corner_temperature):
    """Control lines of the check after search_control(corner_temperature): the 27 C points, then
    the chosen code woken at 0 and 70 C, the pgood sag at the corner's temperature, and the
    figures."""
    points = len(CHECK_POINTS)
    lines = ["let kept[0] = vrefs[8]"] + _check_at_trim_temp(corner_temperature)
    for block, temperature in enumerate(CHECK_TEMPS):
        if temperature == TRIM_TEMP:
            continue
        supply, load, ends, sag, stop = timeline(temperature, corner_temperature)
        lines += _wake("kept[1]", temperature, stop, sag, supply, load)
        lines += _point_lines(block, ends)
        if sag:
            lines += _pgood_lines(sag, ends, "pgood_figures")
    for block, temperature in enumerate(CHECK_TEMPS):
        for index, (vin, load) in enumerate(CHECK_POINTS):
            lines += [f"let vpoint = points[{points * block + index}]", f"let vmoved = moves[{points * block + index}]",
                      f"echo point {temperature} C {vin} V {load * 1e6:g} uA $&vpoint moved $&vmoved mV"]
    lines += ["let vout_min_v = vecmin(points)", "let vout_max_v = vecmax(points)",
              "let check_moved_mv = vecmax(moves)",
              "let search_moved_mv = 0", "let code = 0", f"while code lt {TAPS}",
              "  if outputs[code] ge 0", "    if search_moves[code] gt search_moved_mv",
              "      let search_moved_mv = search_moves[code]", "    end", "  end", "  let code = code + 1", "end",
              "let sample_shift_mv = abs(kept[2] - kept[0])*1e3",
              "let pgood_on_v = pgood_figures[0]", "let pgood_reg_v = pgood_figures[1]",
              "let pgood_fall_vout_v = pgood_figures[2]", "let pgood_rise_vout_v = pgood_figures[3]",
              "let pgood_delay_us = pgood_figures[4]",
              "print vout_min_v vout_max_v sample_shift_mv check_moved_mv search_moved_mv",
              "print pgood_on_v pgood_reg_v pgood_fall_vout_v pgood_rise_vout_v pgood_delay_us"]
    return "\n".join(lines) + "\n"


def chosen_code(env):
    """The trim search alone, as the trim bench begins: the code nearest 1.2 V at 27 C and 2.3 V."""
    deck = trim_bench(env) + ".control\n" + search_control() + ".endc\n.end\n"
    text = run_ngspice(deck, "trim", env["folder"])
    return searched_code(text)


def searched_code(text):
    """The chosen code from a search's log; a search that needed more trials than it has fails."""
    values = printed_values(text, ["chosen", "search_open"])
    if values["search_open"]:
        raise BenchError("the trim search left a code within its margin unmeasured: it needs another trial")
    return int(round(values["chosen"]))


def held_code(code):
    """Trim pins held at code through kit buffers on vlogic."""
    return "\n".join(f"vbit{bit} bit{bit} 0 {'{vlogic}' if (code >> bit) & 1 else 0}\n"
                     f"xdt{bit} bit{bit} trim{bit} vlogic 0 bench_drive" for bit in (3, 2, 1, 0))


def run_ngspice(deck, name, folder):
    """Write and run one deck; return its log, or raise on any error line."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text()
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck_path}: ngspice exit {result.returncode}; {'; '.join(errors[:5]) or 'no error line'}")
    return text


def printed_values(text, names):
    """The last value printed under each name; a name never printed raises."""
    found = {}
    for match in VALUE.finditer(text):
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def report(figures):
    """Print the figures in the form signoff reads."""
    for name, value in figures.items():
        print_figure(name, value)


def main(body):
    """Run a bench body, turning a failed measurement into a non-zero exit."""
    try:
        body()
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
