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
TRIM_LOAD = "10u"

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
    """Title, models, the sample's cells and the levels above them."""
    core = [] if drawn(env, "perlow_core") else [f".include {ROOT}/circuits/perlow_core.spice"]
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        *core,
        f".include {ROOT}/circuits/perlow.spice",
        f".include {ROOT}/benches/fixture.inc",
        "",
    ])


# TRIM SEARCH
# Operating points of this macro are not trusted: its reference starts from an edge, and Newton
# can settle in the zero-current state. Every figure comes from a transient that starts in
# power-down, raises the enables and lets the regulator settle, as it does in use.
WAKE = 500e-6          # enables at 10 us; settled well before this
CODE_TIME = 100e-6     # a 1.4% code step settles within 30 us
VIN_TIME = 700e-6      # seven 100 us time constants of the storage capacitor
LOAD_TIME = 300e-6
WINDOW = 20e-6         # each figure is the mean over the last 20 us of its interval
CHECK_POINTS = [(1.6, "1u", VIN_TIME + WAKE), (1.6, "20u", LOAD_TIME), (2.3, "20u", VIN_TIME),
                (2.3, "1u", LOAD_TIME), (3.0, "1u", VIN_TIME), (3.0, "20u", LOAD_TIME)]


def _steps(levels, times):
    """A PWL of held levels with 1 us edges, each level held until its time."""
    points = [f"0 {levels[0]}"]
    for level, time in zip(levels[1:], times[:-1]):
        points.append(f"{time:.6g} {points[-1].split()[1]}")
        points.append(f"{time + 1e-6:.6g} {level}")
    return "PWL(" + " ".join(points) + ")"


def search_times():
    return [WAKE + CODE_TIME * (code + 1) for code in range(16)]


def check_times():
    times, now = [], 0.0
    for _, _, length in CHECK_POINTS:
        now += length
        times.append(now)
    return times


def trim_bench(env, check):
    """The macro with its trim pins, supply and load driven by parameters the search alters."""
    search = search_times()
    lines = [deck_head(env, "Perlow trim search" + (" and trimmed output" if check else ""))]
    params = []
    for bit in (3, 2, 1, 0):
        params += [f"b{bit}_{code}={(code >> bit) & 1}" for code in range(16)]
    params += [f"s{index}={TRIM_VIN} l{index}={TRIM_LOAD}" for index in range(len(CHECK_POINTS))]
    lines.append(".param " + " ".join(params))
    lines.append(".csparam vlogic_level={vlogic}")
    lines.append("""
* SUPPLY AND LOGIC
xsupply src vin 0 bench_supply
vlogic vlogic 0 {vlogic}
venable enable 0 PWL(0 0 10u 0 10.02u {vlogic})
xdref enable ref_en vlogic 0 bench_drive
xdpass enable pass_en vlogic 0 bench_drive
xpgload pgood pgood_buffered vlogic 0 bench_drive""")
    for bit in (3, 2, 1, 0):
        levels = [f"{{b{bit}_{code}*vlogic}}" for code in range(16)]
        lines.append(f"vbit{bit} bit{bit} 0 {_steps(levels, search)}")
        lines.append(f"xdt{bit} bit{bit} trim{bit} vlogic 0 bench_drive")
    steps = check_times()
    lines.append(f"vsource src 0 {_steps([f'{{s{i}}}' for i in range(len(CHECK_POINTS))], steps)}")
    lines.append(f"isetting 0 iset {_steps([f'{{l{i}}}' for i in range(len(CHECK_POINTS))], steps)}")
    lines.append("""
* MACRO AND LOAD
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
xload vout 0 iset bench_load
""")
    return "\n".join(lines)


def search_control():
    """Control lines of the search: every code at 27 C, 2.3 V and 10 uA, then the code nearest 1.2 V.

    Results live in vectors made before the first analysis, so every later plot sees them: outputs
    holds each code's vout; kept[0] is vref at 27 C and 2.3 V in the search, the figure that must not
    move while the sample is kept (kept[2] is the same figure in the check), and kept[1] the chosen code."""
    search = search_times()
    lines = ["let outputs = vector(16)", "let kept = vector(3)", "let points = vector(18)", f"option temp = {TRIM_TEMP}",
             f"tran 1u {search[-1]:.6g} 0 0.5u"]
    for code, end in enumerate(search):
        lines.append(f"meas tran vcode avg v(vout) from={end - WINDOW:.6g} to={end:.6g}")
        lines.append(f"let outputs[{code}] = vcode")
    lines.append(f"meas tran vref_search avg v(xdut.vref) from={WAKE - WINDOW:.6g} to={WAKE:.6g}")
    lines.append("let kept[0] = vref_search")
    lines.append(f"let errors = abs(outputs - {TARGET_V})")
    # vector(n) counts 0 to n-1, so the running choice starts from code 0 explicitly
    lines.append("let kept[1] = 0")
    lines.append(f"foreach code {' '.join(str(code) for code in range(1, 16))}")
    lines.append("  if errors[$code] < errors[kept[1]]")
    lines.append("    let kept[1] = $code")
    lines.append("  end")
    lines.append("end")
    lines.append("let vout_untrimmed_v = outputs[8]")
    lines.append("let chosen = kept[1]")
    lines.append("print outputs")
    lines.append("print vout_untrimmed_v chosen")
    return "\n".join(lines) + "\n"


def hold_code_control():
    """Control lines that hold the chosen code on the pins for every later transient."""
    lines = []
    for bit in (3, 2, 1, 0):
        lines.append(f"let bit = floor(kept[1]/{2 ** bit}) - 2*floor(kept[1]/{2 ** (bit + 1)})")
        lines += [f"alterparam b{bit}_{code} = $&bit" for code in range(16)]
    return "\n".join(lines) + "\n"


def check_control():
    """Control lines of the check: the chosen code over 0, 27 and 70 C, input and load."""
    lines = [hold_code_control().rstrip()]
    for index, (vin, load, _) in enumerate(CHECK_POINTS):
        lines += [f"alterparam s{index} = {vin}", f"alterparam l{index} = {load}"]
    lines.append("reset")
    ends = check_times()
    for block, temperature in enumerate((0, 27, 70)):
        lines += [f"option temp = {temperature}", f"tran 1u {ends[-1]:.6g} 0 0.5u"]
        for index, end in enumerate(ends):
            vin, load, _ = CHECK_POINTS[index]
            lines.append(f"meas tran vpoint avg v(vout) from={end - WINDOW:.6g} to={end:.6g}")
            lines.append(f"let points[{6 * block + index}] = vpoint")
            lines.append(f"echo point {temperature} C {vin} V {load}A $&vpoint")
        if temperature == TRIM_TEMP:
            lines.append(f"meas tran vref_check avg v(xdut.vref) from={ends[3] - WINDOW:.6g} to={ends[3]:.6g}")
            lines.append("let kept[2] = vref_check")
    lines += ["let vout_min_v = vecmin(points)", "let vout_max_v = vecmax(points)",
              "let sample_shift_mv = abs(kept[2] - kept[0])*1e3",
              "print vout_min_v vout_max_v sample_shift_mv"]
    return "\n".join(lines) + "\n"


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
