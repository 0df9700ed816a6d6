#!/usr/bin/env python3
"""perlow_seq through the kit's stock OpenROAD flow, judged as routed.

    python3 flow/run_flow.py [OUT]

Runs ORFS ($FLOW_HOME, platform ihp-sg13g2, flow/config.mk) from synthesis to finish in OUT/orfs,
then times 6_final.odb at the slow and at the fast corner (flow/timing.tcl, one Liberty at a
time). OUT is $SIGNOFF_DIR under signoff (bench 'flow'), else a new temporary folder. Prints, as
'name = value':

    violations       drc_violations + antenna_violations + the max slew, max capacitance and
                     max fanout violations at both corners, each also printed on its own
    slack_slow_ns    the worse of setup and hold slack at the slow corner (recovery counts as
                     setup, removal as hold), with a 5% derate on cells and nets
    slack_fast_ns    the same at the fast corner; setup_slack_* and hold_slack_* beside them

Exits non-zero if a tool is missing, a step fails, or a report or figure is missing or can't be
read.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "perlow_seq"
PLATFORM = "ihp-sg13g2"

# Each corner: the kit's Liberty (the platform's SLOW and FAST corners) and the factor on the
# extracted R and C, 11% either side of the kit flow's nominal rules ('signoff help timing').
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                  "max_capacitance_violations", "max_fanout_violations"]


class FlowError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is unset or not a folder")
    return Path(value)


def run(command, log_path, cwd=None, env=None):
    """Runs a step with its output in log_path; a non-zero exit is a failure."""
    log(f"run: {' '.join(str(part) for part in command)}  (log {log_path})")
    with open(log_path, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; the end of {log_path}:\n"
                        + "\n".join(tail))


def required(path):
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path


def drc_count(report, route_log):
    """The detailed router's violations: entries in its final DRC report, checked against the
    count that its log gives for the last iteration."""
    entries = 0
    for number, line in enumerate(required(report).read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("violation type:"):
            entries += 1
        elif text and not text.startswith(("srcs:", "bbox =")):
            raise FlowError(f"{report}:{number}: unread line: {text}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)",
                        required(route_log).read_text())
    if not counts:
        raise FlowError(f"{route_log}: no 'Number of violations' line")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations, {route_log} says {counts[-1]}")
    return entries


def timing(corner, odb, out, flow_home, pdk_root):
    library, rc_scale = CORNERS[corner]
    env = dict(os.environ,
               PERLOW_CORNER=corner,
               PERLOW_LIB=str(required(pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / library)),
               PERLOW_ODB=str(odb),
               PERLOW_SDC=str(required(FLOW / "perlow_seq.sdc")),
               PERLOW_RCX_RULES=str(required(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules")),
               PERLOW_RC_SCALE=str(rc_scale),
               PERLOW_OUT=str(out))
    session_log = out / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "timing.tcl"],
        session_log, cwd=out, env=env)
    figures = {}
    for line in session_log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"perlow (\w+) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{session_log}: unread figure: {line.strip()}")
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{session_log}: {match.group(1)} = {match.group(2)}: "
                                "no path was timed")
            figures[match.group(1)] = value
    needed = TIMING_FIGURES + (["antenna_violations"] if corner == "slow" else [])
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"{session_log}: missing figures {', '.join(missing)}")
    for name in needed:
        if name.endswith("_violations") and figures[name] != int(figures[name]):
            raise FlowError(f"{session_log}: {name} = {figures[name]} is not a count")
    return figures


def main():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")

    if len(sys.argv) > 2:
        raise FlowError("usage: run_flow.py [OUT]")
    if len(sys.argv) == 2:
        out = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        out = Path(tempfile.mkdtemp(prefix="perlow_flow_"))
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # FLOW
    # A fresh work folder each run: the flow's make does not see a change to config.mk or the SDC.
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], out / "orfs.log")
    stage = f"{PLATFORM}/{DESIGN}/base"
    results, reports, logs = (work / kind / stage for kind in ("results", "reports", "logs"))
    odb = required(results / "6_final.odb")
    required(results / "6_final.gds")

    # VIOLATIONS AND SLACK
    drc = drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    timed = {corner: timing(corner, odb, out, flow_home, pdk_root) for corner in CORNERS}

    parts = {"drc_violations": drc, "antenna_violations": int(timed["slow"]["antenna_violations"])}
    for corner, figures in timed.items():
        for kind in ("max_slew", "max_capacitance", "max_fanout"):
            parts[f"{kind}_violations_{corner}"] = int(figures[f"{kind}_violations"])
    print(f"violations = {sum(parts.values())}")
    for name, value in parts.items():
        print(f"{name} = {value}")
    for corner, figures in timed.items():
        setup, hold = figures["setup_slack_ns"], figures["hold_slack_ns"]
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    log(f"reports: {out}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        log(f"run_flow.py: {error}")
        sys.exit(1)
