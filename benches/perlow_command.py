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
# The search predicts the code and then measures it. fb is regulated to the same voltage
# whatever the tap, and the string's taps carry no DC current, so the wake-up at code 8 gives
# every tap's ratio to vout, mismatch included, and the output of code k estimated from a
# measured code m is vout(m) v(tap m)/v(tap k). Rule: take the measured code nearest 1.2 V and the
# unmeasured code whose estimate from it is nearest; if that estimate is not at least MARGIN
# farther from 1.2 V than the measured code, measure it too (one trial), and repeat. The chosen
# code is the measured code nearest 1.2 V (a tie keeps the lower code), so it is always a
# measured one, and no code left unmeasured was estimated within MARGIN of beating it; a search
# that would need a trial more than TRIALS allows prints search_open = 1 and the bench fails.
# Every code is measured in a transient of its own that wakes the macro with that code held and
# runs for SEARCH_TIME, about where a trial ended in the successive-approximation search that
# came before (650 to 1100 us, a wake-up and 150 us code steps); code 8's transient also gives
# the taps and the untrimmed output at the end of the wake-up, and every code's transient its vref
# there. The search ends as soon as no code is wanted. The check wakes the macro again at 0, 70
# and 27 C with the chosen code held. The 27 C wake-up comes last and is DR-7's repeat: until
# SEARCH_TIME its code, input, load and steps are those of the chosen code's own search
# transient, so its vref at the end of the wake-up equals the search's unless a new analysis
# redrew the sample. It replaced a last wake-up at code 8 that repeated the search's first
# transient, one transient in six or seven; with 1 us steps every figure and check point of tt
# sample 1 stayed the same to the last printed digit. No figure follows a code step
# inside a transient: KLU keeps the pivot order of its last full factorization, which a step of
# the tree's switches can leave unfit, so that Newton fails at 0.5 us steps (doc/failures.md, tt
# sample 7). Against that search with 0.5 us steps, the 27 C check continuing its transient,
# every code was the same and every check point within 0.11 mV (tt and ss_cold samples 1 and 2,
# ff_hot sample 1); tt sample 7, where that bench stopped in its check, chose code 7 as its
# search had.
#
# STEPS
# A step is at most MAX_STEP in the holds; at a wake-up, a load step or the input's arrival the
# truncation error keeps it far shorter. MAX_STEP was 1 us. At 3 us, with the 27 C wake-up as
# DR-7's repeat, `signoff sim signoff/perlow.toml trim --corner C --samples N` chose every code
# as before, vout_min, vout_max and vout_untrimmed moved by at most 0.26 mV, every check point by
# at most 0.44 mV and sample_shift_mv stayed 0 (tt samples 1 to 10, ss_cold and ff_hot samples 1
# to 3, against the bench before), and the search alone, as the top and events benches run it,
# kept codes 8, 4 and 11 at tt, ss_cold and ff_hot without mismatch (run by hand on signoff's
# netlist). The points that move are those still settling at the end of
# their interval, chiefly 3.0 V and 20 uA, 200 us after the input arrives. Run side by side with
# the bench before, tt sample 1 took 96 CPU seconds against 131, ss_cold sample 1 91 against 113
# and ff_hot sample 3 114 against 149; the Newton iterations fell by 19.5 to 22.5% (those three
# and tt samples 2 and 7). The run's time is now in its five or six wake-ups from power-down
# (operating point, enable edge, reference start), its ten load steps and its operating points
# where ngspice falls back to a transient (doc/failures.md, trim bench CPU). At 2 us the check
# points moved by at most 0.28 mV (tt samples 1 and 7, ss_cold sample 1, ff_hot sample 3) and tt
# sample 1 took 104 s beside the 96; at 5 us one moved by 0.89 mV (ss_cold sample 1, 70 C); a
# step as long as WINDOW can leave a window without a time point.
WAKE = 500e-6          # enables at 10 us
SEARCH_TIME = 800e-6   # each searched code's figure is the mean over its last 20 us
VIN_TIME = 200e-6      # after vin arrives at its level
LOAD_TIME = 300e-6
WINDOW = 20e-6         # each figure is the mean over the last 20 us of its interval
EDGE = 1e-6
MAX_STEP = 3e-6        # see STEPS above
TRIALS = 3             # code 8, then up to two codes more
MARGIN = 2e-3          # estimates from a measured code one step away were within 0.2 mV
STORAGE_TAU = 100e-6   # bench supply, 1 kohm into 100 nF
CHECK_POINTS = [(2.3, 20e-6), (2.3, 1e-6), (1.6, 1e-6), (1.6, 20e-6), (3.0, 20e-6), (3.0, 1e-6)]
CHECK_TEMPS = (0, 70, 27)   # 27 C last: its wake-up is DR-7's repeat
TAPS = 16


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


def supply_and_load(times, first_levels=()):
    """PWL points of the source and the load setting through the check points."""
    vins = [level[0] for level in first_levels] + [vin for vin, _ in CHECK_POINTS]
    loads = [level[1] for level in first_levels] + [load for _, load in CHECK_POINTS]
    return _supply_steps(vins, times), _steps(loads, times)


def trim_bench(env, check):
    """The macro with its trim pins, supply and load; the search sets the pins before each run."""
    supply, load = f"0 {TRIM_VIN} 1 {TRIM_VIN}", f"0 {TRIM_LOAD_A} 1 {TRIM_LOAD_A}"
    lines = [deck_head(env, "Perlow trim search" + (" and trimmed output" if check else ""))]
    lines.append(".csparam vlogic_level={vlogic}")
    # the fallback operating point leaves vin anywhere from 0.2 to 1.2 V: start it at its level
    lines.append(f".ic v(vin)={TRIM_VIN}")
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


def _hold_code(code):
    """Control lines that hold the trim pins at code (an expression) from time 0."""
    lines = []
    for bit in (3, 2, 1, 0):
        lines += [f"let new = (floor(({code})/{2 ** bit}) - 2*floor(({code})/{2 ** (bit + 1)}))*vlogic_level",
                  f"alter @vbit{bit}[pwl] = [ 0 $&new 1 $&new ]"]
    return lines


def saved():
    """The vectors that the search and the check read: the rest of the circuit is not kept."""
    taps = " ".join(f"v(xdut.xdiv.tap{tap})" for tap in range(TAPS))
    return f"save v(vout) v(xdut.vref) {taps}"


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


def _measure_code(first):
    """Control lines of one searched code's transient: trial held on the pins from power-down,
    its output at the end of SEARCH_TIME; code 8's, first, also gives the taps, vref and the
    untrimmed output at the end of the wake-up."""
    lines = ["delete all"] + _hold_code("kept[3]")
    window = f"from={WAKE - WINDOW:.6g} to={WAKE:.6g}"
    lines += [f"option temp = {TRIM_TEMP}", saved(), f"tran 1u {SEARCH_TIME:.6g} 0 {MAX_STEP:.3g}",
              "let trial = kept[3]",
              f"meas tran vref_search avg v(xdut.vref) {window}", "let vrefs[$&trial] = vref_search"]
    if first:
        lines += [f"meas tran vuntrimmed avg v(vout) {window}", "let kept[4] = vuntrimmed"]
        for tap in range(TAPS):
            lines += [f"meas tran vtap avg v(xdut.xdiv.tap{tap}) {window}", f"let taps[{tap}] = vtap"]
    lines += [f"meas tran vcode avg v(vout) from={SEARCH_TIME - WINDOW:.6g} to={SEARCH_TIME:.6g}",
              "let outputs[$&trial] = vcode"]
    return lines + _nearest_codes()


def search_control():
    """Control lines of the search at 27 C, 2.3 V and 10 uA, ending with the code nearest 1.2 V.

    Results that later plots read live in vectors made before the first analysis: outputs holds
    each measured code's vout (-1 where not measured), taps each tap's voltage at code 8,
    estimates the outputs estimated from the nearest measured code, vrefs each measured code's
    vref at the end of its wake-up; kept[0] is vref at 27 C and 2.3 V in the chosen code's search
    transient, the figure that must not move while the sample is kept (kept[2] is the same figure
    after the check, in the check's 27 C wake-up), kept[1] the chosen code, kept[3] the code being
    measured and kept[4] the untrimmed output, code 8's at the end of the wake-up."""
    lines = [f"let outputs = vector({TAPS})*0 - 1", f"let taps = vector({TAPS})", f"let estimates = vector({TAPS})*0 - 1",
             f"let vrefs = vector({TAPS})", "let kept = vector(5)", "let kept[3] = 8",
             f"let points = vector({len(CHECK_POINTS) * len(CHECK_TEMPS)})"]
    lines += _measure_code(first=True)
    # each further code only if one is wanted, nested in the one before: the search ends there
    for _ in range(TRIALS - 1):
        lines += ["if wanted gt 0", "let kept[3] = next"] + _measure_code(first=False)
    lines += ["end"] * (TRIALS - 1)
    lines += ["let chosen = best", "let search_open = wanted", "let kept[1] = chosen", "let kept[0] = vrefs[$&chosen]",
              "let vout_untrimmed_v = kept[4]",
              "print outputs", "print estimates", "print vout_untrimmed_v chosen search_open"]
    return "\n".join(lines) + "\n"


def check_control():
    """Control lines of the check: the chosen code over 0, 70 and 27 C, input and load, each
    temperature a new transient from power-down with the chosen code held. At 0 and 70 C the
    macro wakes at the first point; at 27 C it wakes at 2.3 V and 10 uA and the points follow
    at the times they had when the check continued the search's transient.

    The 27 C transient comes last and is DR-7's repeat: until SEARCH_TIME its code, input, load
    and steps are those of the chosen code's own search transient, so vref at the end of its
    wake-up (kept[2]) must equal the search's (kept[0]) unless a new analysis redrew the sample."""
    lines = []
    for block, temperature in enumerate(CHECK_TEMPS):
        if temperature == TRIM_TEMP:
            # the search's timeline: 2.3 V and 10 uA for SEARCH_TIME, then the points
            ends = check_times(SEARCH_TIME, LOAD_TIME)
            supply, load = supply_and_load([SEARCH_TIME] + ends, [(TRIM_VIN, TRIM_LOAD_A)])
        else:
            ends = check_times(0, WAKE)
            supply, load = supply_and_load(ends)
        lines += ["delete all", f"alter @vsource[pwl] = [ {supply} ]", f"alter @isetting[pwl] = [ {load} ]"]
        lines += _hold_code("kept[1]")
        lines += [f"option temp = {temperature}", saved(), f"tran 1u {ends[-1]:.6g} 0 {MAX_STEP:.3g}"]
        if temperature == TRIM_TEMP:
            lines += [f"meas tran vref_check avg v(xdut.vref) from={WAKE - WINDOW:.6g} to={WAKE:.6g}",
                      "let kept[2] = vref_check"]
        for index, end in enumerate(ends):
            vin, load = CHECK_POINTS[index]
            lines += [f"meas tran vpoint avg v(vout) from={end - WINDOW:.6g} to={end:.6g}",
                      f"let points[{len(CHECK_POINTS) * block + index}] = vpoint",
                      f"echo point {temperature} C {vin} V {load * 1e6:g} uA $&vpoint"]
    lines += ["let vout_min_v = vecmin(points)", "let vout_max_v = vecmax(points)",
              "let sample_shift_mv = abs(kept[2] - kept[0])*1e3",
              "print vout_min_v vout_max_v sample_shift_mv"]
    return "\n".join(lines) + "\n"


def chosen_code(env):
    """The trim search alone, run as the trim bench runs it: the code nearest 1.2 V at 27 C and 2.3 V."""
    deck = trim_bench(env, check=False) + ".control\n" + search_control() + ".endc\n.end\n"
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
