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
# power-down, raises the enables and lets the regulator settle, as it does in use.
#
# The output rises with the code, so the search is successive approximation: code 8 through the
# wake-up and one trial for each lower bit give the highest code at or below 1.2 V, and a fifth
# trial measures the code above it (or the result again, if both are known). The nearer of the two
# is chosen. The transient stops at the end of each trial while the next code is set on the pins,
# and the 27 C check continues it; 0 and 70 C wake the macro again, and a last short wake-up at
# 27 C repeats the search's vref for DR-7. Against runs with an 800 us wake-up, 200 us trials,
# 400 us load points and 600 us after each vin step, every check point stayed within 0.4 mV and
# every code the same (sample 1 at tt, ss_cold and ff_hot).
WAKE = 500e-6          # enables at 10 us
CODE_TIME = 150e-6     # a code step of up to 4 codes
VIN_TIME = 200e-6      # after vin arrives at its level
LOAD_TIME = 300e-6
WINDOW = 20e-6         # each figure is the mean over the last 20 us of its interval
EDGE = 1e-6
MAX_STEP = 0.5e-6      # 1 us steps stopped 2 of 18 runs at a resume or an edge
TRIALS = 5             # code 8, bits 2 to 0, the result's neighbour
STORAGE_TAU = 100e-6   # bench supply, 1 kohm into 100 nF
CHECK_POINTS = [(2.3, 20e-6), (2.3, 1e-6), (1.6, 1e-6), (1.6, 20e-6), (3.0, 20e-6), (3.0, 1e-6)]
CHECK_TEMPS = (27, 0, 70)


def _steps(levels, times):
    """PWL points of held levels with 1 us edges, each level held until its time."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[:-1]):
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def _boost_time(step):
    """Time the source is driven past a new level: one storage time constant for each 0.7 V."""
    return STORAGE_TAU * max(1.0, abs(step) / 0.7)


def _supply_steps(levels, times):
    """PWL points of the source, each new level overdriven so that vin arrives at it within its boost time.

    A plain step leaves vin settling on the storage capacitor's 100 us time constant for 700 us. The
    overdrive puts the step's charge on the capacitor in one to two time constants (to within about
    4 mV, from the 1 us edges), at an input slope of 11 to 16 mV/us."""
    points, previous = [(0.0, levels[0])], levels[0]
    for level, time in zip(levels[1:], times[:-1]):
        if level == previous:
            continue
        boost = _boost_time(level - previous)
        decay = math.exp(-boost / STORAGE_TAU)
        over = level + (level - previous) * decay / (1 - decay)
        points += [(time, previous), (time + EDGE, over), (time + EDGE + boost, over), (time + 2 * EDGE + boost, level)]
        previous = level
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def search_times():
    """End of each trial: the wake-up with code 8, then a code step each."""
    return [WAKE + CODE_TIME * trial for trial in range(TRIALS)]


def check_times(start, first):
    """End of each check point from start, the first held for first and each later one until settled."""
    times, now = [], start
    previous = None
    for vin, _ in CHECK_POINTS:
        if previous is None:
            now += first
        elif vin != previous:
            now += _boost_time(vin - previous) + VIN_TIME
        else:
            now += LOAD_TIME
        times.append(now)
        previous = vin
    return times


def search_check_times():
    """Check points of the 27 C transient, after the search, with the code and the load stepped at once."""
    return check_times(search_times()[-1], max(CODE_TIME, LOAD_TIME))


def supply_and_load(times, first_levels=()):
    """PWL points of the source and the load setting through the check points."""
    vins = [level[0] for level in first_levels] + [vin for vin, _ in CHECK_POINTS]
    loads = [level[1] for level in first_levels] + [load for _, load in CHECK_POINTS]
    return _supply_steps(vins, times), _steps(loads, times)


def trim_bench(env, check):
    """The macro with its trim pins, supply and load; the search sets the pins while it runs."""
    search = search_times()
    if check:
        times = [search[-1]] + search_check_times()
        supply, load = supply_and_load(times, [(TRIM_VIN, TRIM_LOAD_A)])
    else:
        times = search
        supply, load = f"0 {TRIM_VIN} 1 {TRIM_VIN}", f"0 {TRIM_LOAD_A} 1 {TRIM_LOAD_A}"
    lines = [deck_head(env, "Perlow trim search" + (" and trimmed output" if check else ""))]
    lines.append(".csparam vlogic_level={vlogic}")
    # the fallback operating point leaves vin anywhere from 0.2 to 1.2 V: start it at its level
    lines.append(f".ic v(vin)={TRIM_VIN}")
    lines.append(f".csparam trim_stop={times[-1]:.6g}")
    lines.append("""
* SUPPLY AND LOGIC
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 0 10u 0 10.02u {vlogic})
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


def _set_code(code, at):
    """Control lines that move the trim pins to code (an expression) with edges at time at.

    A paused transient stops up to one step past its stop time, so the edges start 2 us after it."""
    lines = []
    for bit in (3, 2, 1, 0):
        lines += [f"let old = pins[{bit}]",
                  f"let new = (floor(({code})/{2 ** bit}) - 2*floor(({code})/{2 ** (bit + 1)}))*vlogic_level",
                  f"alter @vbit{bit}[pwl] = [ 0 $&old {at:.6g} $&old {at + EDGE:.6g} $&new ]",
                  f"let pins[{bit}] = new"]
    return lines


def _run_to(end, last):
    """Control lines that let the transient run on to end, or to its stop time if last."""
    lines = ["delete all"]
    if not last:
        lines.append(f"stop when time > {end:.6g}")
    return lines + ["resume"]


def search_control():
    """Control lines of the search at 27 C, 2.3 V and 10 uA, ending with the code nearest 1.2 V.

    Results that later plots read live in vectors made before the first analysis: outputs holds
    each measured code's vout (-1 where not measured), pins the trim pins' levels; kept[0] is vref
    at 27 C and 2.3 V in the search, the figure that must not move while the sample is kept
    (kept[2] is the same figure after the check, in a transient of its own), and kept[1] the
    chosen code."""
    ends = search_times()
    lines = ["let outputs = vector(16)*0 - 1", "let pins = vector(4)*0", "let pins[3] = vlogic_level",
             "let kept = vector(3)", "let points = vector(18)", "let trial = 8", "let result = 0",
             f"option temp = {TRIM_TEMP}", f"stop when time > {ends[0]:.6g}", f"tran 1u $&trim_stop 0 {MAX_STEP:.3g}"]

    # code 8 through the wake-up, then bits 2, 1 and 0, then the neighbour
    for index, end in enumerate(ends[:-1]):
        lines += [f"meas tran vcode avg v(vout) from={end - WINDOW:.6g} to={end:.6g}",
                  "let outputs[$&trial] = vcode",
                  f"if vcode le {TARGET_V}", "  let result = trial", "end"]
        if index == 0:
            lines += [f"meas tran vref_search avg v(xdut.vref) from={end - WINDOW:.6g} to={end:.6g}",
                      "let kept[0] = vref_search"]
        if index < 3:
            lines.append(f"let trial = result + {2 ** (2 - index)}")
        else:
            # the result and the code above it: whichever of them is not measured yet
            lines += ["let trial = result + 1",
                      "if result eq 15", "  let trial = 15", "end",
                      "if outputs[trial] ge 0", "  let trial = result", "end"]
        lines += _set_code("trial", end + 2 * EDGE)
        lines += _run_to(ends[index + 1], last=False)
    lines += [f"meas tran vcode avg v(vout) from={ends[-1] - WINDOW:.6g} to={ends[-1]:.6g}",
              "let outputs[$&trial] = vcode"]

    # the nearer of the result and the code above it; a tie keeps the lower code
    lines += ["let chosen = result", "if result lt 15", "  let above = result + 1",
              f"  if abs(outputs[above] - {TARGET_V}) lt abs(outputs[result] - {TARGET_V})",
              "    let chosen = above", "  end", "end",
              "let kept[1] = chosen", "let vout_untrimmed_v = outputs[8]",
              "print outputs", "print vout_untrimmed_v chosen"]
    return "\n".join(lines) + "\n"


def check_control():
    """Control lines of the check: the chosen code over 0, 27 and 70 C, input and load."""
    search_end = search_times()[-1]
    lines = _set_code("kept[1]", search_end + 2 * EDGE) + _run_to(None, last=True)
    for block, temperature in enumerate(CHECK_TEMPS):
        if temperature == TRIM_TEMP:
            ends = search_check_times()
        else:
            # a new transient from power-down, waking at the first point with the chosen code held
            ends = check_times(0, WAKE)
            supply, load = supply_and_load(ends)
            lines += [f"alter @vsource[pwl] = [ {supply} ]", f"alter @isetting[pwl] = [ {load} ]"]
            for bit in (3, 2, 1, 0):
                lines += [f"let old = pins[{bit}]", f"alter @vbit{bit}[pwl] = [ 0 $&old 1 $&old ]"]
            lines += [f"option temp = {temperature}", f"tran 1u {ends[-1]:.6g} 0 {MAX_STEP:.3g}"]
        for index, end in enumerate(ends):
            vin, load = CHECK_POINTS[index]
            lines += [f"meas tran vpoint avg v(vout) from={end - WINDOW:.6g} to={end:.6g}",
                      f"let points[{len(CHECK_POINTS) * block + index}] = vpoint",
                      f"echo point {temperature} C {vin} V {load * 1e6:g} uA $&vpoint"]

    # DR-7: the search's first interval once more (code 8, 27 C, 2.3 V, 10 uA, from power-down),
    # in a transient of its own, so that a mismatch sample redrawn by a new analysis would show
    # against the search's vref
    for bit in (3, 2, 1, 0):
        level = "$&vlogic_level" if bit == 3 else "0"
        lines.append(f"alter @vbit{bit}[pwl] = [ 0 {level} 1 {level} ]")
    lines += [f"alter @vsource[pwl] = [ 0 {TRIM_VIN} 1 {TRIM_VIN} ]",
              f"alter @isetting[pwl] = [ 0 {TRIM_LOAD_A:.6g} 1 {TRIM_LOAD_A:.6g} ]",
              f"option temp = {TRIM_TEMP}", f"tran 1u {WAKE:.6g} 0 {MAX_STEP:.3g}",
              f"meas tran vref_check avg v(xdut.vref) from={WAKE - WINDOW:.6g} to={WAKE:.6g}",
              "let kept[2] = vref_check"]
    lines += ["let vout_min_v = vecmin(points)", "let vout_max_v = vecmax(points)",
              "let sample_shift_mv = abs(kept[2] - kept[0])*1e3",
              "print vout_min_v vout_max_v sample_shift_mv"]
    return "\n".join(lines) + "\n"


def chosen_code(env):
    """The trim search alone, run as the trim bench runs it: the code nearest 1.2 V at 27 C and 2.3 V."""
    deck = trim_bench(env, check=False) + ".control\n" + search_control() + ".endc\n.end\n"
    text = run_ngspice(deck, "trim", env["folder"])
    return int(round(printed_values(text, ["chosen"])["chosen"]))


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
