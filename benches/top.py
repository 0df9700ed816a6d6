import math
import shutil
import tempfile
from pathlib import Path

import numpy as np

from perlow_command import (ROOT, STORAGE_TAU, chosen_code, deck_head, environment, held_code, main, printed_values,
                            report, run_ngspice)
from measure import MeasureError, average, crossing, crossings, peak, read_wrdata, settle_time

# BURST TIMING
# rail up, enable, wake, 10 uA, a step to 20 uA and back, a 60 us source dropout, the rail lost
# and back with enable high, enable low, a second wake-up, a slow sag through pgood's falling
# trip, enable low, rail down; the large-signal events follow in the same run
RAIL_UP = 20e-6
ENABLE = 300e-6
STEP_UP = 1.2e-3
STEP_DOWN = 1.5e-3
DROPOUT = 1.6e-3
DROPOUT_END = 1.66e-3
RAIL_LOST = 2.1e-3
RAIL_BACK = 2.4e-3
ENABLE_LOW = 3.2e-3
ENABLE_AGAIN = 3.4e-3
SAG = 3.9e-3           # after the second rise of ready (3.83 ms at ss_cold)
ENABLE_END = 5.3e-3
RAIL_DOWN = 5.4e-3
BURST_STOP = 5.7e-3

# EVENTS TIMING
# The events start where the burst ends, with the rail and the macro off, so they need no operating
# point of their own: the whole run starts from rest (uic). The rail returns at 3.0 V, en rises
# after a power-down hold, and the first input fall comes about 0.6 ms after pass_en. Each
# excursion is judged against the mean over the 50 us before its event.
EVENTS_RAIL = BURST_STOP
EVENTS_ENABLE = EVENTS_RAIL + 500e-6
FALL_10 = EVENTS_ENABLE + 800e-6
RISE_20 = FALL_10 + 0.7e-3
LOAD_UP = FALL_10 + 0.75e-3
FALL_20 = FALL_10 + 1.4e-3
BACK_TO_VDD = FALL_10 + 2.1e-3
RELEASE = FALL_10 + 2.8e-3
FALL_1 = FALL_10 + 3.2e-3
LINE_BURST = FALL_10 + 4.0e-3
RAIL_SAG = FALL_10 + 4.8e-3
SAG_BURST = FALL_10 + 5.6e-3
STOP = FALL_10 + 6.4e-3
BEFORE = 50e-6
EVENT_FIGURES = ["fall_dip10_mv", "fall_dip20_mv", "fall_dip_mv", "release_rise_mv", "vout_line_peak_v",
                 "vout_line_min_v"]
MAX_STEP = 3e-6        # edges and excursions are held far shorter by the truncation error
CLOCK_PERIOD = 1 / 32768
CLOCK_EDGE = 100e-9
# The clock stops low once the events' wake-up is through: every edge is a breakpoint, and the
# events need the enables held, not the sequencer. The bench fails unless pass_en and ready are
# high there.
CLOCK_STOP = FALL_10 - 200e-6

# PGOOD SAG
# pgood's falling trip is read as vout where pgood falls on a slow sag at 10 uA, as in the pgood
# bench. vin falls to SAG_FROM in 300 us, then at SAG_RATE to SAG_TO at ENABLE_END, less the
# load's 10 mV across the supply's 1 kohm; it met the trip at 1.20 to 1.22 V at tt, ss_cold and
# ff_hot. The bench fails if pgood falls outside the slow part or vout starts it less than
# SAG_CLEAR above the trip.
SAG_SLOW = 4.2e-3
SAG_FROM = 1.28
SAG_TO = 1.17
SAG_RATE = (SAG_FROM - SAG_TO) / (ENABLE_END - SAG_SLOW)   # 0.1 mV/us
SAG_CLEAR = 10e-3

# READY VALIDITY
# ready may stand over an output under the window only for the time pgood takes to fall, read in
# this run at the rail loss from the last fall of fb/vref through its value at the sag's trip to
# pgood's fall at the sequencer's pin. The trip is followed as fb/vref because vref droops by
# 2 to 4% while the rail falls: at tt vout passed the sag's trip 40 us before pgood fell, with
# fb/vref still above it. The last fall, because at ff_hot vout first dips while the rail still
# falls from 3.0 V and recovers before pgood can fall. The path from the pin to ready (the
# asynchronous clear and the kit buffers, tens of nanoseconds) is not allowed for.
# Before the co-simulation's start edge (2 ns) the bridge shows the sequencer's unknown outputs
# as vlogic/2, which a kit buffer may read as high: ready is judged from here on
READY_FROM = 1e-6
SIGNALS = ["vin", "vout", "en", "ref_en", "pass_en", "ready", "pgood", "iout"]


def cosim_block():
    text = (ROOT / "benches" / "seq_cosim.inc").read_text()
    vvp = ROOT / "build" / "rtl" / "perlow_seq.vvp"
    if not vvp.exists():
        raise MeasureError(f"{vvp} is missing: run make rtl first")
    # ngspice lower-cases the netlist, quoted paths too: give it a lower-case copy if needed
    if str(vvp) != str(vvp).lower():
        copy = Path(tempfile.mkdtemp(prefix="perlow_seq_")) / "perlow_seq.vvp"
        if str(copy) != str(copy).lower():
            raise MeasureError(f"no lower-case path for the sequencer's vvp: {copy}")
        shutil.copyfile(vvp, copy)
        vvp = copy
    return text.replace("$ROOT/build/rtl/perlow_seq.vvp", str(vvp))


def sag_points(vdd):
    """PWL points of the source from SAG to RAIL_DOWN.

    Each ramp is offset by the storage capacitor's time constant times its slope, so that vin
    turns onto the slow sag at SAG_SLOW instead of creeping onto it along an exponential."""
    fast = STORAGE_TAU * (vdd - SAG_FROM) / (SAG_SLOW - SAG)
    slow = STORAGE_TAU * SAG_RATE
    points = [(SAG, vdd), (SAG + 1e-6, vdd - fast), (SAG_SLOW, SAG_FROM - fast), (SAG_SLOW + 1e-6, SAG_FROM - slow),
              (ENABLE_END, SAG_TO - slow), (RAIL_DOWN, SAG_TO - slow)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def source_points(vdd):
    """PWL of the source: the burst, then the events at 3.0 V."""
    burst = (f"0 0 {RAIL_UP} 0 {RAIL_UP + 10e-6} {{vdd}} {DROPOUT} {{vdd}} {DROPOUT + 1e-6} 0 "
             f"{DROPOUT_END} 0 {DROPOUT_END + 1e-6} {{vdd}} {RAIL_LOST} {{vdd}} {RAIL_LOST + 1e-6} 0 "
             f"{RAIL_BACK} 0 {RAIL_BACK + 10e-6} {{vdd}} {sag_points(vdd)} {RAIL_DOWN + 1e-6:.6g} 0")
    # 3.0 V to 1.6 V at 10 uA and at 20 uA, back to the corner's supply for the load release, to
    # 1.6 V at 1 uA, a burst to 3.0 V, a sag to 1.15 V and a burst from there
    levels = [(FALL_10, 1.6), (RISE_20, 3.0), (FALL_20, 1.6), (BACK_TO_VDD, "{vdd}"), (FALL_1, 1.6),
              (LINE_BURST, 3.0), (RAIL_SAG, 1.15), (SAG_BURST, 3.0)]
    points = [f"{EVENTS_RAIL:.6g} 0", f"{EVENTS_RAIL + 1e-6:.6g} 3.0"]
    previous = 3.0
    for time, level in levels:
        points += [f"{time:.6g} {previous}", f"{time + 1e-6:.6g} {level}"]
        previous = level
    return f"PWL({burst} " + " ".join(points) + ")"


def clock_source(level):
    """The 32 kHz clock as a PULSE whose last pulse ends after CLOCK_STOP; it then stays low."""
    pulses = math.ceil((CLOCK_STOP - CLOCK_PERIOD / 2) / CLOCK_PERIOD)
    return (f"PULSE(0 {level} {CLOCK_PERIOD / 2} {CLOCK_EDGE} {CLOCK_EDGE} {CLOCK_PERIOD / 2 - CLOCK_EDGE} "
            f"{CLOCK_PERIOD} {pulses})")


def event_lines():
    """Control lines that read the events' figures."""

    def settled(name, start):
        return f"meas tran {name} avg v(vout) from={start - BEFORE:.6g} to={start:.6g}"

    def extreme(name, kind, start, end):
        return f"meas tran {name} {kind} v(vout) from={start:.6g} to={end:.6g}"

    return "\n".join([
        settled("before10", FALL_10), extreme("low10", "min", FALL_10, RISE_20),
        settled("before20", FALL_20), extreme("low20", "min", FALL_20, BACK_TO_VDD),
        settled("before_release", RELEASE), extreme("high_release", "max", RELEASE, FALL_1),
        extreme("burst_peak", "max", LINE_BURST, RAIL_SAG), extreme("burst_low", "min", LINE_BURST, RAIL_SAG),
        extreme("sag_peak", "max", SAG_BURST, STOP), extreme("sag_low", "min", SAG_BURST, STOP),
        "let dips[0] = (before10 - low10)*1e3", "let dips[1] = (before20 - low20)*1e3",
        "let peaks[0] = burst_peak", "let peaks[1] = sag_peak",
        "let lows[0] = burst_low", "let lows[1] = sag_low",
        "let fall_dip10_mv = dips[0]", "let fall_dip20_mv = dips[1]", "let fall_dip_mv = vecmax(dips)",
        "let release_rise_mv = (high_release - before_release)*1e3",
        "let vout_line_peak_v = vecmax(peaks)", "let vout_line_min_v = vecmin(lows)",
        "print " + " ".join(EVENT_FIGURES)])


def burst_deck(env, code):
    level = "{vlogic}"
    enable = (f"PWL(0 0 {ENABLE} 0 {ENABLE + 20e-9} {level} {ENABLE_LOW} {level} {ENABLE_LOW + 20e-9} 0 "
              f"{ENABLE_AGAIN} 0 {ENABLE_AGAIN + 20e-9} {level} {ENABLE_END:.6g} {level} {ENABLE_END + 20e-9:.6g} 0 "
              f"{EVENTS_ENABLE:.6g} 0 {EVENTS_ENABLE + 20e-9:.6g} {level})")
    load = (f"PWL(0 10u {STEP_UP} 10u {STEP_UP + 10e-6} 20u {STEP_DOWN} 20u {STEP_DOWN + 10e-6} 10u "
            f"{LOAD_UP:.6g} 10u {LOAD_UP + 10e-6:.6g} 20u {RELEASE:.6g} 20u {RELEASE + 10e-6:.6g} 1u)")
    return deck_head(env, "Perlow whole circuit with its sequencer through one burst and the large-signal events") + f"""
{cosim_block()}

* SUPPLY, CLOCK AND LOGIC
vsource src 0 {source_points(env["vdd"])}
xsupply src vin 0 bench_supply
vlogic vlogic 0 {level}
vclock clock_source 0 {clock_source(level)}
rclock clock_source clk 1k
vreset reset_source 0 PWL(0 0 5u 0 5.1u {level})
xdreset reset_source rst_n vlogic 0 bench_drive
venable enable_source 0 {enable}
xdenable enable_source en vlogic 0 bench_drive
{held_code(code)}

* SEQUENCER AND MACRO
xseq clk rst_n en pgood ref_en pass_en ready vlogic 0 perlow_seq_cosim
xdut vin vout 0 vlogic ref_en pass_en trim3 trim2 trim1 trim0 pgood perlow
isetting 0 iset {load}
vload vout vout_load 0
xload vout_load 0 iset bench_load
xreadyload ready ready_buffered vlogic 0 bench_drive

.control
let dips = vector(2)
let peaks = vector(2)
let lows = vector(2)
save v(vin) v(vout) v(en) v(ref_en) v(pass_en) v(ready) v(pgood) i(vload) v(xdut.fb) v(xdut.vref)
tran 0.5u {STOP:.6g} 0 {MAX_STEP:.3g} uic
let iout = i(vload)
wrdata record.txt v(vin) v(vout) v(en) v(ref_en) v(pass_en) v(ready) v(pgood) iout
wrdata comparator.txt v(xdut.fb) v(xdut.vref)
{event_lines()}
.endc
.end
"""


def keep_burst(record, burst):
    """The burst's rows of a wrdata record, up to BURST_STOP, written as its own file."""
    rows = []
    for line in record.read_text().splitlines():
        fields = line.split()
        if fields and float(fields[0]) > BURST_STOP * (1 + 1e-9):
            break
        rows.append(line)
    burst.write_text("\n".join(rows) + "\n")


def bench():
    env = environment()
    code = chosen_code(env)
    text = run_ngspice(burst_deck(env, code), "burst", env["folder"])
    events = printed_values(text, EVENT_FIGURES)
    record = read_wrdata(env["folder"] / "record.txt", SIGNALS)
    for signal in ("pass_en", "ready"):
        level = float(np.interp(CLOCK_STOP, record["time"], record[signal]))
        if level < env["vlogic"] / 2:
            raise MeasureError(f"{signal} was {level:.3g} V where the clock stops, before the events")
    report(events)
    keep_burst(env["folder"] / "record.txt", env["folder"] / "burst.txt")
    in_burst = record["time"] <= BURST_STOP * (1 + 1e-9)
    data = {name: values[in_burst] for name, values in record.items()}
    time, vout = data["time"], data["vout"]
    half = env["vlogic"] / 2

    # wake-up and regulated output at 10 uA
    enable_at = crossing(time, data["en"], half, "rise", after=ENABLE / 2)
    final = average(time, vout, STEP_UP - 200e-6, STEP_UP)
    settled = settle_time(time[time < STEP_UP], vout[time < STEP_UP], enable_at, final=final, tol=0.02)
    wake_us = settled * 1e6

    # its parts: en through the synchroniser, the reference count, the gate slewing from vin to
    # conduction, the output slewing to 98% and the rest of its settling
    ref_en_at = crossing(time, data["ref_en"], half, "rise", after=enable_at)
    pass_en_at = crossing(time, data["pass_en"], half, "rise", after=ref_en_at)
    moving = crossing(time, vout, 0.02 * final, "rise", after=pass_en_at)
    near = crossing(time, vout, 0.98 * final, "rise", after=moving)

    # ready falls in the dropout only if vout leaves the window long enough for pgood to fall: at
    # ff_hot the rail falls from 3.0 V and vout may stay inside it. The rows below judge vout at
    # every rise of ready and wherever ready is high, whichever way the dropout went.
    falls = crossings(time, data["ready"], half, "fall")
    dropout_falls = falls[(falls > DROPOUT) & (falls < RAIL_LOST)]
    expected_falls = 3 + len(dropout_falls)
    if len(falls) < expected_falls:
        raise MeasureError(f"ready fell {len(falls)} times in the burst, not {expected_falls} or more "
                           f"({'dropout, ' if len(dropout_falls) else ''}rail lost, enable low, sag)")

    # ready may only rise over an output inside the window
    rises = crossings(time, data["ready"], half, "rise")
    expected_rises = 3 + (1 if len(dropout_falls) else 0)
    if len(rises) < expected_rises:
        raise MeasureError(f"ready rose {len(rises)} times in the burst, not {expected_rises} (wake, "
                           f"{'after the dropout, ' if len(dropout_falls) else ''}rail back, second wake)")
    ready_rise_vout = min(float(np.interp(rise, time, vout)) for rise in rises)

    # pgood's falling trip: vout where pgood falls on the slow sag, which must start well above it
    pgood_falls = crossings(time, data["pgood"], half, "fall")
    sag_falls = pgood_falls[(pgood_falls > SAG) & (pgood_falls < ENABLE_END)]
    if not len(sag_falls):
        raise MeasureError(f"pgood did not fall in the sag, the source down to {SAG_TO:g} V")
    if sag_falls[0] < SAG_SLOW:
        raise MeasureError(f"pgood fell at {sag_falls[0] * 1e3:.4f} ms, before the slow sag")
    trip = float(np.interp(sag_falls[0], time, vout))
    inputs = read_wrdata(env["folder"] / "comparator.txt", ["fb", "vref"])
    ratio = inputs["fb"] / inputs["vref"]
    trip_ratio = float(np.interp(sag_falls[0], inputs["time"], ratio))
    sag_start = float(np.interp(SAG_SLOW, time, vout))
    if sag_start < trip + SAG_CLEAR:
        raise MeasureError(f"vout {sag_start:.4f} V where the slow sag starts, not {SAG_CLEAR * 1e3:g} mV "
                           f"above pgood's trip ({trip:.4f} V)")

    # pgood's delay at the rail loss, from fb/vref's last fall through the trip
    loss_falls = pgood_falls[(pgood_falls > RAIL_LOST) & (pgood_falls < RAIL_BACK)]
    if not len(loss_falls):
        raise MeasureError("pgood did not fall when the rail was lost")
    through = crossings(inputs["time"], ratio, trip_ratio, "fall")
    through = through[(through > RAIL_LOST) & (through < loss_falls[0])]
    if not len(through):
        raise MeasureError(f"pgood fell at the rail loss before fb/vref fell through its trip ({trip_ratio:.4f})")
    delay = float(loss_falls[0] - through[-1])

    # ready may stand over an output under the window only for pgood's delay: the lowest vout
    # that delay before any instant at which ready is high
    high = np.concatenate([time[(data["ready"] > half) & (time >= READY_FROM)], falls[falls >= READY_FROM]])
    ready_vout_min = float(np.interp(high - delay, time, vout).min())
    second_enable = crossing(time, data["en"], half, "rise", after=ENABLE_LOW)
    second_ready = crossing(time, data["ready"], half, "rise", after=second_enable)
    if second_ready > SAG:
        raise MeasureError(f"ready rose at {second_ready * 1e3:.4f} ms after the second enable, once the sag had begun")

    report({
        "vout_v": final,
        "wake_us": wake_us,
        "wake_sync_us": (ref_en_at - enable_at) * 1e6,
        "wake_reference_us": (pass_en_at - ref_en_at) * 1e6,
        "wake_gate_us": (moving - pass_en_at) * 1e6,
        "wake_output_us": (near - moving) * 1e6,
        "wake_settle_us": wake_us - (near - enable_at) * 1e6,
        "vout_peak_v": peak(time, vout, time[0], time[-1], "max")[1],
        "vout_min_v": peak(time, vout, time[0], time[-1], "min")[1],
        "code": code,
        "ready_rise_vout_v": ready_rise_vout,
        "ready_rises": len(rises),
        "ready_vout_min_v": ready_vout_min,
        "dropout_ready_falls": len(dropout_falls),
        "dropout_vout_min_v": peak(time, vout, DROPOUT, RAIL_LOST, "min")[1],
        "second_ready_us": (second_ready - second_enable) * 1e6,
        "pgood_trip_v": trip,
        "pgood_delay_us": delay * 1e6,
    })


if __name__ == "__main__":
    main(bench)
