import re
import sys
from pathlib import Path

from perlow_command import BenchError, ROOT, drawn, environment, main, run_ngspice

# An .ac, .noise or .dc deck needs its operating point, and this macro has more than one:
# Newton can land in the reference's zero-current state or with a latch the wrong way. So the
# deck first runs as a transient from power-down, raising its enables as the product does, and
# every node's settled voltage becomes a .nodeset for the deck's own analysis.
WARM_UP = "tran 2u 1.5m 0 0.5u"
NODESET_LINE = re.compile(r"^\.nodeset\b.*$", re.I | re.M)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.I | re.M | re.S)
ENABLE_START = ".param enable_start={vlogic}"


def read_ascii_raw(path):
    """Last point of every voltage vector in an ngspice ASCII raw file, by node name."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise BenchError(f"{path}: no raw file was written") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path}: not an ASCII raw file") from None
    names, kinds = [], []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise BenchError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
        kinds.append(fields[2])
    values = [field for line in lines[values_at:] for field in line.split()]
    if len(values) < count + 1 or (len(values)) % (count + 1):
        raise BenchError(f"{path}: {len(values)} fields do not make whole points of {count} variables")
    last = values[-(count + 1):]
    try:
        point = [float(field) for field in last[1:]]
    except ValueError:
        raise BenchError(f"{path}: a value of the last point is not a number") from None
    voltages = {}
    for name, value, kind in zip(names, point, kinds):
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = value
    return voltages


def nodeset(voltages):
    """.nodeset lines for every circuit node, five to a line."""
    items = [f"v({name})={value:.6g}" for name, value in sorted(voltages.items())]
    return "\n".join(".nodeset " + " ".join(items[index:index + 5]) for index in range(0, len(items), 5))


def prepare(text, env):
    """The deck's text with the run's sweep parameter, ready for either pass."""
    if ENABLE_START not in text:
        raise BenchError(f"the deck has no '{ENABLE_START}' line for its enables")
    # the run's own parameters (the corner's and a swept iload) come from the header
    for name in re.findall(r"^\.param (\w+)=", Path(env["header"]).read_text(), re.M):
        text = re.sub(rf"^\.param {name}=\S+\n", "", text, flags=re.I | re.M)
    # a deck that steps temperature from the corner's own starts where the warm-up settled
    text = re.sub(r"^\.param corner_temp=\S+", f".param corner_temp={env['temp']:g}", text, flags=re.M)
    head = f".include {env['header']}\n.include {env['netlist']}\n"
    title, _, rest = text.partition("\n")
    if drawn(env, "perlow_core"):
        rest = rest.replace(".include circuits/perlow_core.spice\n", "")
    rest = rest.replace(".include circuits/", f".include {ROOT}/circuits/").replace(
        ".include benches/", f".include {ROOT}/benches/")
    return title + "\n" + head + rest


def bench(deck):
    env = environment()
    text = prepare(Path(deck).read_text(), env)
    if not CONTROL.search(text):
        raise BenchError(f"{deck} has no .control block")

    # warm-up from power-down
    warm = CONTROL.sub(f".control\n{WARM_UP}\nset filetype=ascii\nwrite warm.raw\n.endc", text)
    warm = warm.replace(".control", ".option klu\n.control", 1)   # a transient; see deck_head
    warm = NODESET_LINE.sub("", warm).replace(ENABLE_START, ".param enable_start=0")
    run_ngspice(warm, "warm", env["folder"])
    voltages = read_ascii_raw(env["folder"] / "warm.raw")

    # the deck's own analysis from that state
    final = NODESET_LINE.sub("", text).replace(".control", nodeset(voltages) + "\n.control", 1)
    log = run_ngspice(final, "settled", env["folder"])
    printed = re.findall(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not printed:
        raise BenchError("the deck printed no figure")
    for name, value in printed:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/settled.py DECK")
    main(lambda: bench(sys.argv[1]))
