"""Command bench of the wake-up sequencer in Icarus: the self-checking bench and the reset test.

Compiles each with iverilog -g2012 -Wall into $SIGNOFF_DIR (a new temporary folder when run by
hand), runs it in vvp and prints its figure, `failures = N` and `reset_unknowns = N`. Exits
non-zero, printing neither figure, when a compilation or a simulation fails: iverilog or vvp
ends non-zero, a bench's watchdog ends it with $fatal (its time-out in simulated time), or a
bench's figure line or its count of checks or samples is missing or not a whole number.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "perlow_seq.sv"
BENCH_DIR = ROOT / "benches" / "logic"

# name, sources, the figure it prints last, and the count that shows it did its work
BENCHES = (
    ("perlow_seq_tb", (RTL, BENCH_DIR / "perlow_reg_model.sv", BENCH_DIR / "perlow_seq_tb.sv"),
     "failures", "checks run"),
    ("perlow_seq_reset_tb", (RTL, BENCH_DIR / "perlow_seq_reset_tb.sv"),
     "reset_unknowns", "samples taken"),
)

# The benches end themselves by a watchdog in simulated time; no wall-clock limit is set (limits
# here are by count, never by seconds).

TROUBLE = re.compile(r"^\s*(FATAL|ERROR|error)\b|watchdog", re.M)


class BenchError(RuntimeError):
    """A bench that did not give its figure."""


def log(text):
    print(text, file=sys.stderr, flush=True)


def run(command, folder, log_name):
    """Run a tool in the folder; its output goes to a log there and is returned."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} ended with code {done.returncode} (log {folder / log_name}):\n{output.strip()}")
    return output


def count(output, label, separator):
    """The one whole number printed after `label` and the separator."""
    found = re.findall(rf"^{re.escape(label)}\s*{separator}\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"'{label}' printed {len(found)} times, not once")
    if not found[0].isdigit():
        raise BenchError(f"'{label}' is {found[0]!r}, not a whole number")
    return int(found[0])


def simulate(folder, name, sources, figure, work):
    """Compile and run one bench; its figure."""
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"{name}: missing {', '.join(missing)}")
    compiled = folder / f"{name}.vvp"
    warnings = run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(compiled), *map(str, sources)],
                   folder, f"{name}.iverilog.log")
    if warnings.strip():
        log(warnings.strip())
    output = run(["vvp", "-n", str(compiled)], folder, f"{name}.log")
    for line in output.splitlines():
        if line.startswith(("FAIL ", "failed: ", "first unknown")):
            log(f"{name}: {line}")
    if TROUBLE.search(output):
        raise BenchError(f"{name} reported an error (log {folder / (name + '.log')}):\n{output.strip()}")
    if count(output, work, ":") == 0:
        raise BenchError(f"{name}: {work} 0")
    return count(output, figure, "=")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="perlow_logic_"))
        log(f"not run by signoff: working in {folder}")
    try:
        log(run(["iverilog", "-V"], folder, "iverilog_version.log").splitlines()[0])
        figures = [(figure, simulate(folder, name, sources, figure, work))
                   for name, sources, figure, work in BENCHES]
    except BenchError as error:
        log(f"logic bench failed: {error}")
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
