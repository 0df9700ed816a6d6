import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/perlow_crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
JOBS = 3

# BENCHES
# name, the run it is in, blocks it covers, figures shown
BENCHES = [
    ("vref", "blocks", "reference voltage and slope (iref, vref)", ["vref_v", "tc_ppm"]),
    ("ota", "blocks", "error amplifier (ota)", ["gm_us", "gain_db"]),
    ("startup", "blocks", "reference start-up (iref)", ["iref_na"]),
    ("pdn", "blocks", "power-down (pass, shifters, bias switches)", ["ipd_na"]),
    ("loop", "loop", "loop at 1 uA (ota, pass, divider)", ["pm_deg", "ugf_hz"]),
    ("line", "blocks", "line regulation (pass, loop, reference)", ["dv_mv"]),
    ("loadstep", "blocks", "load step (pass, loop)", ["undershoot_mv", "vout_min_v"]),
    ("modes", "modes", "mode changes (pass gate holds, shifters, pgood)", ["vout_peak_v", "vout_min_v"]),
    ("top", "events", "input bursts and falls, load release (boost, feedforward, clamp)",
     ["fall_dip_mv", "release_rise_mv", "vout_line_peak_v", "vout_line_min_v"]),
]
# each run's --at setting; the longest run goes last
RUNS = {"blocks": None, "loop": "iload=1u", "modes": None, "events": None}
FIGURE_LINE = re.compile(r"^(\w+) (\w+)[^:]*: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
LIMIT = re.compile(r"^\S+ ?([^(]*?) \((at (?:least|most)[^)]*)\)")


def crossings():
    """The configuration's own corners, in its order, with a few words on each."""
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    described = []
    for corner in corners:
        passives = corner.get("res", "typical")
        described.append((corner["name"], f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                                          f"passives {passives}, vlogic {corner['params']['vlogic']} V"))
    return described


def command(corner, group):
    """The signoff sim command of one crossing and one run of benches."""
    names = [bench for bench, run, _, _ in BENCHES if run == group]
    line = ["signoff", "sim", CONFIG, *names, "--corner", corner, "-j", "1",
            "--out", f"build/crossings/{corner}_{group}"]
    if RUNS[group]:
        line += ["--at", RUNS[group]]
    return line


def run(corner, group, head):
    """Run one group at one crossing; its output and exit status, kept whatever they are."""
    line = command(corner, group)
    start = time.monotonic()
    result = subprocess.run(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    minutes = (time.monotonic() - start) / 60
    (OUT / f"{corner}_{group}.log").write_text(
        f"{' '.join(line)}\n# commit {head}, exit {result.returncode}, {minutes:.1f} min\n{result.stdout}")
    return corner, group, result.returncode, result.stdout, minutes


def from_log(corner, group):
    """A run's result as its log kept it; a missing or unreadable log is a run that failed."""
    path = OUT / f"{corner}_{group}.log"
    try:
        _, status, output = path.read_text().split("\n", 2)
        found = re.match(r"# commit (\S+), exit (-?\d+), ([\d.]+) min$", status)
        return corner, group, int(found.group(2)), output, float(found.group(3)), found.group(1)
    except (OSError, ValueError, AttributeError):
        return corner, group, 1, "", 0.0, "unknown"


def parse(output):
    """Figures by (bench, name) and row outcomes by figure name, from signoff's output."""
    figures, rows = {}, {}
    for line in output.splitlines():
        row = ROW_LINE.match(line)
        if row:
            limit = LIMIT.search(row.group(3))
            rows[row.group(1)] = (row.group(2), f"{limit.group(2)} {limit.group(1)}".strip() if limit else "")
            continue
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) in {bench for bench, _, _, _ in BENCHES}:
            for item in figure.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[(figure.group(1), name.strip())] = value.strip()
    return figures, rows


def row_figures():
    """Row name to its figure, from the configuration and its includes."""
    found = {}
    for path in ("signoff/perlow.toml", "signoff/perlow.limits.toml"):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            found[spec["name"]] = spec["figure"]
    return found


def pending_rows():
    """Rows of the sign-off configuration that stand in signoff/pending."""
    return set(re.findall(r"^perlow:spec:(\w+)", (ROOT / "signoff" / "pending").read_text(), re.M))


def cell(value, outcome):
    if value is None:
        return "**FAIL: no figure**"
    if outcome is None:
        return value
    status, _ = outcome
    return value if status.startswith("met") else f"**FAIL: {value}** ({status})"


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossing corners; results in doc/crossings.md")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="signoff runs at once, one core each")
    parser.add_argument("--from-logs", action="store_true", help="write the table from the last runs' logs")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    corners = crossings()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "signoff"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    jobs = [(corner, group) for group in RUNS for corner, _ in corners]
    if arguments.from_logs:
        logged = [from_log(*job) for job in jobs]
        results = [result[:5] for result in logged]
        heads = sorted({result[5] for result in logged})
        head, dirty = ", ".join(heads), ""
    else:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda job: run(*job, head), jobs))

    # FIGURES AND ROWS
    by_figure = {}
    for row, figure in row_figures().items():
        by_figure.setdefault(figure, []).append(row)
    table, limits, failures, crashes = {}, {}, [], []
    pending = pending_rows()
    for corner, group, code, output, _ in results:
        figures, rows = parse(output)
        # signoff sim exits 1 for a missed row; any other failure leaves a figure missing below
        if code != 0 and all(status.startswith("met") for status, _ in rows.values()):
            crashes.append(f"`{' '.join(command(corner, group))}` exited {code} with no row missed")
        for bench, run_name, _, names in BENCHES:
            if run_name != group:
                continue
            at = RUNS[group]
            for name in names:
                value = figures.get((bench, name))
                outcome, open_row = None, ""
                # a figure judged by several rows (the loop's margin, nominal and over mismatch)
                # shows the first row it missed, or else any row it met
                for row in by_figure.get(f"{bench}.{name}", []):
                    if row in rows:
                        limits.setdefault((bench, name), set()).add(f"{rows[row][1]} ({row})")
                        if outcome is None or (outcome[0].startswith("met") and not rows[row][0].startswith("met")):
                            outcome = rows[row]
                            if row in pending:
                                open_row = f" (row {row} stands in signoff/pending)"
                            else:
                                open_row = "" if outcome[0].startswith("met") else f" (row {row})"
                table[(bench, name, corner)] = cell(value, outcome)
                if value is None or (outcome and not outcome[0].startswith("met")):
                    limit = f", limit {outcome[1]}" if outcome and outcome[1] else ""
                    failures.append(f"{bench} {name}{' at ' + at if at else ''}, {corner}: "
                                    f"{table[(bench, name, corner)]}{limit}{open_row}")

    # DOCUMENT
    names = [name for name, _ in corners]
    lines = ["# Crossing runs", "",
             "The block benches run once at the corners that the specification's input, temperature and process "
             "ranges allow beyond the three locked ones. They run outside CI, by `make crossings`, from "
             f"`{CONFIG}`, which includes signoff/perlow.toml and adds these corners. Every figure is of the "
             "drawn core's extracted netlist (reference, diode, OTA and Miller capacitor) beside the other "
             "blocks' schematics with estimated wire loads, as in signoff/perlow.toml. A limit is shown where a row of the sign-off configuration "
             "applies, and a figure that misses it, or that no run gave, is marked FAIL. `signoff sim --corner` "
             "holds every row at the corners it names, so rows that the specification holds at one corner "
             "(the power-down current at ff_hot) are shown against their limit here too. The trim "
             "and whole-circuit benches (trim, top) and the benches of rows held at one corner (iq, noise, "
             "dropout) are not run here. signoff sim exits 1 when a row is missed, and `make crossings` fails "
             "while any figure here fails.", "",
             f"Run at commit {head}{' with uncommitted changes in circuits/, benches/ or signoff/' if dirty else ''}; "
             f"table written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}. The runs, with their exit status "
             "and minutes on one core:", ""]
    for corner, group, code, _, minutes in results:
        lines.append(f"    {' '.join(command(corner, group))}    # exit {code}, {minutes:.1f} min")
    lines += ["", "## Crossings", "", "| crossing | process, input, temperature, passives, logic supply |", "|---|---|"]
    lines += [f"| {name} | {about} |" for name, about in corners]
    lines += ["", "The mixed corners take the supply and temperature that hurt their slow device most. fs has the "
              "slow pMOS, and the pass device, the reference diode and the pMOS mirrors need the most "
              "source-gate voltage when cold, so it runs at 1.6 V and 0 C. sf has the slow nMOS, and the "
              "up-shifters' nMOS pull-downs, driven from 1.08 V, must overturn a fast pMOS latch on 3.0 V, "
              "weakest when cold, so it runs at 3.0 V and 0 C. The passives stay typical in both. The last two "
              "crossings keep the locked slow and fast corners' supply and temperature and turn the resistors "
              "and capacitors to the other extreme."]
    lines += ["", "## Results", "", "| bench | covers | figure | limit (row) | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for bench, group, covers, figure_names in BENCHES:
        for name in figure_names:
            limit = "; ".join(sorted(limits.get((bench, name), []))) or "none"
            shown = f"{name}{' at ' + RUNS[group] if RUNS[group] else ''}"
            lines.append(f"| {bench} | {covers} | {shown} | {limit} | "
                         + " | ".join(table.get((bench, name, corner), "**FAIL: not run**") for corner in names) + " |")
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures + crashes] or ["None."]
    DOC.write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC.relative_to(ROOT)}: {len(failures)} failed figures, {len(crashes)} failed runs")
    return 1 if failures or crashes else 0


if __name__ == "__main__":
    sys.exit(main())
