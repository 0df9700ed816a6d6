import re
import sys
from pathlib import Path

from perlow_command import BenchError, ROOT, drawn, environment, main, run_ngspice

# An .ac, .noise or .dc deck needs its operating point, and this macro has more than one:
# Newton can land in the reference's zero-current state or with a latch the wrong way, and on the
# extracted core Newton from a settled transient's nodesets failed at 1 uA (singular matrix at a
# node of the split R, then source stepping into a dead state with vin at 0.18 V). So every
# operating point here is ngspice's transient operating point alone: no Newton from a guess, no
# gmin or source stepping, but a transient from rest with the sources at their values, the
# enables high as in the product's 'rail ramp with enable high' case, whose last point becomes
# the operating point.
#
# Its length: the feedforward's sensing nodes are left behind by the rail's rise (perlow_pass).
# In the loop deck's transient from rest at 1 uA, nominal draw, vout, the boost's diodes, the
# clamp and vup stayed within 0.03 mV of their 3 ms values from 1.25 ms on at tt, ss_cold and
# ff_hot (hand runs on f0b6487).
#
# Its steps: the loop and noise decks take steps of up to 1 us (vref.sp sets its own). ngspice
# makes the first step from rest a hundredth of the maximum step, and where Newton fails at that
# point every shorter retry fails too ('timestep too small' at vin). Which mismatch draws fail is
# erratic: the loop deck's transient from rest at tt and 1 uA, run by hand, failed for 7 of seeds
# 6 to 125 at 0.5 us and 10 of them at 1 us, and 4 of the loop bench's samples 1 to 60 at 1 us.
# A run that stops so is run again at each of RETRY_STEPS in turn: the first step from rest
# moves with the maximum step (on 62e3f3e's circuit, samples 6, 27 and 40 at tt converged at
# 2 us, development run). A run that fails at every step fails the bench, as does any other error.
BENCH_OPTRAN = "optran 0 0 0 1u 1.25m 0"
RETRY_STEPS = ("2u", "0.5u")
OPTRAN_LINE = re.compile(r"^(optran \S+ \S+ \S+ )(\S+)( .*)$", re.M)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.I | re.M | re.S)


def prepare(text, env):
    """The deck's text with the run's header and sweep parameter."""
    # the run's own parameters (the corner's and a swept iload) come from the header
    for name in re.findall(r"^\.param (\w+)=", Path(env["header"]).read_text(), re.M):
        text = re.sub(rf"^\.param {name}=\S+\n", "", text, flags=re.I | re.M)
    head = f".include {env['header']}\n.include {env['netlist']}\n"
    title, _, rest = text.partition("\n")
    if drawn(env, "perlow_core"):
        rest = rest.replace(".include circuits/perlow_core.spice\n", "")
    rest = rest.replace(".include circuits/", f".include {ROOT}/circuits/").replace(
        ".include benches/", f".include {ROOT}/benches/")
    return title + "\n" + head + rest


def with_transient_op(text, optran):
    """The deck with ngspice's transient operating point set first in its .control block."""
    return re.sub(r"^\.control\b", f".control\n{optran}", text, count=1, flags=re.I | re.M)


def run_settled(text, name, folder, steps=RETRY_STEPS):
    """Run a deck whose operating points are transients from rest; where one stops with 'timestep
    too small', run the deck again with every optran's maximum step at each of steps in turn."""
    try:
        return run_ngspice(text, name, folder)
    except BenchError as error:
        last = error
        if "timestep too small" not in str(error).lower():
            raise
    for step in steps:
        print(f"retry: {name} stopped with 'timestep too small'; optran steps now {step}", file=sys.stderr)
        try:
            return run_ngspice(OPTRAN_LINE.sub(rf"\g<1>{step}\g<3>", text), f"{name}_{step}", folder)
        except BenchError as error:
            last = error
            if "timestep too small" not in str(error).lower():
                raise
    raise last


def require_transient_op(log):
    """Fail unless the log shows that ngspice's transient operating point finished."""
    if "Transient op finished successfully" not in log:
        raise BenchError("the operating point did not come from the transient operating point")


def bench(deck):
    env = environment()
    text = prepare(Path(deck).read_text(), env)
    if not CONTROL.search(text):
        raise BenchError(f"{deck} has no .control block")
    if re.search(r"^\.nodeset\b", text, re.I | re.M):
        raise BenchError(f"{deck} sets nodesets, which would seed the transient operating point")
    log = run_settled(with_transient_op(text, BENCH_OPTRAN), "settled", env["folder"])
    require_transient_op(log)
    printed = re.findall(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not printed:
        raise BenchError("the deck printed no figure")
    for name, value in printed:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/settled.py DECK")
    main(lambda: bench(sys.argv[1]))
