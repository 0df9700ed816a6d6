"""The sequencer's command bench (benches/logic.py) on copies of what it reads: clean, with the
planted fault, and broken so that no figure may be printed."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "debounce_two_samples.patch"


def copy(tmp_path):
    """The RTL and the logic bench in a folder of their own."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", project / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", project / "benches" / "logic")
    shutil.copy(ROOT / "benches" / "logic.py", project / "benches" / "logic.py")
    return project


def bench(project):
    """Exit code and figures of one run of the command bench."""
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "run"))
    done = subprocess.run([sys.executable, "benches/logic.py"], cwd=project, env=environment,
                          capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    return done.returncode, {name: int(value) for name, value in figures.items()}, done.stdout


def test_clean_copy_passes(tmp_path):
    code, figures, _ = bench(copy(tmp_path))
    assert code == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_planted_fault_is_caught(tmp_path):
    project = copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project, check=True, capture_output=True)
    assert "FILTER_CLOCKS = 2;" in (project / "rtl" / "perlow_seq.sv").read_text()
    code, figures, _ = bench(project)
    assert code == 0
    assert figures["failures"] > 0


def test_compile_error_prints_no_figure(tmp_path):
    project = copy(tmp_path)
    with open(project / "rtl" / "perlow_seq.sv", "a") as rtl:
        rtl.write("not verilog;\n")
    code, _, stdout = bench(project)
    assert code != 0
    assert stdout == ""


def test_watchdog_prints_no_figure(tmp_path):
    project = copy(tmp_path)
    tb = project / "benches" / "logic" / "perlow_seq_tb.sv"
    text = tb.read_text()
    assert "WATCHDOG_NS = 20_000_000;" in text
    tb.write_text(text.replace("WATCHDOG_NS = 20_000_000;", "WATCHDOG_NS = 1_000_000;"))
    code, _, stdout = bench(project)
    assert code != 0
    assert stdout == ""
