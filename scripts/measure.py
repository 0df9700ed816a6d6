import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""


# WRDATA FILES

# ngspice prints every number as "% .Ne " (N is numdgt, 8 unless set)
NUMBER = r"[-+]?\d(?:\.\d*)?[eE][-+]\d{2,3}"
NUMBER_PATTERN = re.compile(NUMBER)
ROW_PATTERN = re.compile(rf"[ \t]*(?:{NUMBER}[ \t]+)*{NUMBER}[ \t]*")


def read_wrdata(path, names, scale="time", complex_names=(), single_scale=False,
                header=False, min_rows=2):
    """Read an ngspice wrdata file into a dict of arrays keyed by scale and vector names."""
    path = Path(path)
    if isinstance(names, str):
        raise MeasureError(f"names must be a list of vector names, not the string {names!r}")
    if isinstance(complex_names, str):
        raise MeasureError(f"complex_names must be a list, not the string {complex_names!r}")
    names = list(names)
    complex_names = set(complex_names)
    if not names:
        raise MeasureError("read_wrdata needs at least one vector name")
    if len(set(names)) != len(names) or scale in names:
        raise MeasureError(f"vector names must be distinct from each other and from the scale: {names!r}")
    if complex_names - set(names):
        raise MeasureError(f"complex names not among the vector names: {sorted(complex_names - set(names))!r}")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    # ngspice ends every line, so a missing end means the file was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated: the last line has no line end")
    lines = text.split("\n")[:-1]

    # leading comment lines, never written by ngspice
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1

    # layout
    widths = [2 if name in complex_names else 1 for name in names]
    if single_scale:
        expected = [scale]
        for name, width in zip(names, widths):
            expected += [name] * width
        layout = "one scale column then the vectors"
    else:
        expected = []
        for name, width in zip(names, widths):
            expected += [scale] + [name] * width
        layout = "a scale column before each vector"
    columns = len(expected)

    # header
    if header:
        if first >= len(lines):
            raise MeasureError(f"{path}: no header line")
        found = " ".join(lines[first].split())
        # names may hold spaces, so compare the whole line
        if found != " ".join(" ".join(field.split()) for field in expected):
            raise MeasureError(
                f"{path}:{first + 1}: header {found!r} does not match the expected "
                f"{' '.join(expected)!r} ({layout})")
        first += 1

    body = lines[first:]
    if len(body) < min_rows:
        raise MeasureError(f"{path}: {len(body)} data rows, at least {min_rows} needed")
    for number, line in enumerate(body, start=first + 1):
        if not ROW_PATTERN.fullmatch(line):
            if not line.strip():
                raise MeasureError(f"{path}:{number}: blank line")
            token = next((field for field in line.split() if not NUMBER_PATTERN.fullmatch(field)), None)
            if token is None:
                raise MeasureError(f"{path}:{number}: stray characters in {line!r}")
            raise MeasureError(f"{path}:{number}: non-numeric text {token!r}")
        count = len(line.split())
        if count != columns:
            raise MeasureError(
                f"{path}:{number}: {count} columns, expected {columns} for "
                f"{len(names)} vectors with {layout}")
    data = np.array(" ".join(body).split(), dtype=float).reshape(len(body), columns)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}:{first + row + 1}: number out of range")

    # vectors
    values = {}
    x = data[:, 0]
    column = 1 if single_scale else 0
    for name, width in zip(names, widths):
        if not single_scale:
            if not np.array_equal(data[:, column], x):
                raise MeasureError(
                    f"{path}: the scale column of {name!r} differs from the first: "
                    "vectors from different plots?")
            column += 1
        if width == 2:
            values[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            values[name] = data[:, column].copy()
        column += width

    # scale order; ngspice may repeat a point at a breakpoint
    step = np.diff(x)
    if np.any(step < 0):
        row = int(np.nonzero(step < 0)[0][0])
        raise MeasureError(
            f"{path}:{first + row + 2}: {scale} decreases from {x[row]:g} to {x[row + 1]:g}: "
            "not a single increasing sweep")
    keep = np.concatenate(([True], step > 0))
    if np.count_nonzero(keep) < min_rows:
        raise MeasureError(
            f"{path}: {np.count_nonzero(keep)} distinct {scale} points, at least {min_rows} needed")
    result = {scale: x[keep]}
    for name in names:
        result[name] = values[name][keep]
    return result


# CHECKS

def _trace(x, y, what="signal"):
    x = np.asarray(x)
    y = np.asarray(y)
    if np.iscomplexobj(x) or np.iscomplexobj(y):
        raise MeasureError(f"{what} must be real")
    x = x.astype(float)
    y = y.astype(float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"scale and {what} differ in shape: {x.shape} and {y.shape}")
    if x.size < 2:
        raise MeasureError(f"{what} has {x.size} points, at least 2 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what} holds NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"the scale of {what} is not strictly increasing")
    return x, y


def _window(x, y, x0, x1):
    inside = (x > x0) & (x < x1)
    xs = np.concatenate(([x0], x[inside], [x1]))
    ys = np.concatenate(([np.interp(x0, x, y)], y[inside], [np.interp(x1, x, y)]))
    return xs, ys


def _integral(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def _inside(x, x0, x1, what):
    if not x0 < x1:
        raise MeasureError(f"{what}: empty window {x0:g} to {x1:g}")
    if x0 < x[0] or x1 > x[-1]:
        raise MeasureError(
            f"{what}: window {x0:g} to {x1:g} lies outside the record {x[0]:g} to {x[-1]:g}")


# TIME DOMAIN

def average(t, v, t0, t1):
    """Time-weighted mean of v from t0 to t1 (trapezoid)."""
    t, v = _trace(t, v)
    _inside(t, t0, t1, "average")
    tt, vv = _window(t, v, t0, t1)
    return _integral(tt, vv) / (t1 - t0)


def _crossings(t, v, level, edge):
    a, b = v[:-1], v[1:]
    if edge == "rise":
        hit = (a < level) & (b >= level)
    else:
        hit = (a > level) & (b <= level)
    i = np.nonzero(hit)[0]
    return t[i] + (level - a[i]) / (b[i] - a[i]) * (t[i + 1] - t[i])


def crossings(t, v, level, edge="rise"):
    """Times of every crossing of level on edge 'rise' or 'fall'; an empty array if there is none."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return _crossings(t, v, level, edge)


def crossing(t, v, level, edge="rise", after=None):
    """Time of the first crossing of level on edge 'rise' or 'fall', at or after `after`."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    start = t[0] if after is None else after
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"crossing: start {start:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    found = _crossings(t, v, level, edge)
    found = found[found >= start]
    if found.size:
        return float(found[0])
    other = "fall" if edge == "rise" else "rise"
    reverse = _crossings(t, v, level, other)
    reverse = reverse[reverse >= start]
    if reverse.size:
        raise MeasureError(
            f"no {edge} through {level:g} after t={start:g}: the signal only {other}s through it, "
            f"first at t={reverse[0]:g} (reversed edge?)")
    later = v[t >= start]
    raise MeasureError(
        f"the signal never crosses {level:g} after t={start:g} "
        f"(it spans {later.min():g} to {later.max():g})")


def settle_time(t, v, t_start, final=None, tol=0.02, hold=0.05):
    """Time from t_start until v enters and stays within tol*|final| of final."""
    t, v = _trace(t, v)
    if not 0 < tol < 1:
        raise MeasureError(f"settle_time: tol must lie between 0 and 1, not {tol!r}")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"settle_time: start {t_start:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    span = t[-1] - t_start
    tail = 0.05 * (t[-1] - t[0])
    given = final is not None
    if not given:
        final = average(t, v, t[-1] - tail, t[-1])
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"settle_time: final value {final!r} gives no relative band")
    band = tol * abs(final)
    tt, vv = _window(t, v, t_start, t[-1])
    outside = np.nonzero(np.abs(vv - final) > band)[0]
    if outside.size == 0:
        entry = t_start
    else:
        k = outside[-1]
        if k == tt.size - 1:
            raise MeasureError(
                f"never settles: {vv[-1]:g} at the end of the record lies outside "
                f"{final:g} +- {band:g}")
        edge = final + band if vv[k] > final else final - band
        entry = tt[k] + (edge - vv[k]) / (vv[k + 1] - vv[k]) * (tt[k + 1] - tt[k])
    if t[-1] - entry < hold * span:
        raise MeasureError(
            f"record too short to judge: the signal enters {final:g} +- {band:g} at t={entry:g}, "
            f"in the last {100 * (t[-1] - entry) / span:.2g}% of the record after t_start "
            f"(at least {100 * hold:g}% needed)")
    # a default final is only as good as the record is settled
    if not given:
        tw, vw = _window(t, v, t[-1] - tail, t[-1])
        drift = abs(np.polyfit((tw - t[-1]) / tail, vw, 1)[0])
        if drift > band / 10:
            raise MeasureError(
                f"still drifting: {drift:g} over the last 5% of the record against a band of "
                f"+- {band:g}; simulate longer or pass final")
    return float(entry - t_start)


def peak(t, v, t0, t1, kind):
    """(time, value) of the highest ('max') or lowest ('min') point from t0 to t1."""
    t, v = _trace(t, v)
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', not {kind!r}")
    _inside(t, t0, t1, "peak")
    tt, vv = _window(t, v, t0, t1)
    i = int(np.argmax(vv) if kind == "max" else np.argmin(vv))
    return float(tt[i]), float(vv[i])


def _excursion(t, v, t_step, before, base_window, window, kind):
    t, v = _trace(t, v)
    if not t[0] < t_step < t[-1]:
        raise MeasureError(f"step time {t_step:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    if before is None:
        if base_window is None:
            base_window = 0.05 * (t_step - t[0])
        before = average(t, v, t_step - base_window, t_step)
    end = t[-1] if window is None else t_step + window
    _, extreme = peak(t, v, t_step, end, kind)
    size = before - extreme if kind == "min" else extreme - before
    if size <= 0:
        direction = "below" if kind == "min" else "above"
        raise MeasureError(
            f"the signal never goes {direction} its pre-step level {before:g} after t={t_step:g} "
            "(wrong step time, direction or sign?)")
    return size


def undershoot(t, v, t_step, before=None, base_window=None, window=None):
    """Largest drop of v below its pre-step level after t_step, as a positive number."""
    return _excursion(t, v, t_step, before, base_window, window, "min")


def overshoot(t, v, t_step, before=None, base_window=None, window=None):
    """Largest rise of v above its pre-step level after t_step, as a positive number."""
    return _excursion(t, v, t_step, before, base_window, window, "max")


# FREQUENCY DOMAIN

LoopMargins = namedtuple("LoopMargins", "pm_deg ugf_hz gain_db")


def loop_margins(f, loop_gain):
    """PM, UGF and lowest-frequency gain of a return ratio T: closed loop 1/(1+T), T > 0 at low frequency."""
    f = np.asarray(f, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or f.shape != gain.shape or f.size < 2:
        raise MeasureError(f"frequency and loop gain differ in shape or are too short: {f.shape}, {gain.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasureError("loop gain holds NaN, infinite or zero values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    # sampling coarser than 180 degrees a point defeats the unwrap
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"loop gain at {f[0]:g} Hz has phase {phase[0]:.1f} deg: T must be large and positive "
            "at low frequency, the closed loop being 1/(1+T) (sign error?)")
    db = 20 * np.log10(np.abs(gain))
    above = db > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = -db[index] / (db[index + 1] - db[index])
    logf = np.log10(f)
    found = 10 ** (logf[index] + fraction * (logf[index + 1] - logf[index]))
    if index.size == 0:
        raise MeasureError(
            f"|T| never crosses 1 from {f[0]:g} to {f[-1]:g} Hz "
            f"(it spans {db.min():.1f} to {db.max():.1f} dB)")
    if index.size > 1:
        listed = ", ".join(f"{x:.4g}" for x in found)
        raise MeasureError(f"|T| crosses 1 {index.size} times, at {listed} Hz")
    i = index[0]
    if not above[i]:
        raise MeasureError(f"|T| rises through 1 at {found[0]:.4g} Hz instead of falling")
    phase_at = phase[i] + fraction[0] * (phase[i + 1] - phase[i])
    return LoopMargins(float(180 + phase_at), float(found[0]), float(db[0]))


def noise_rms(f, density, f_low, f_high):
    """RMS of a V/sqrt(Hz) noise density from f_low to f_high (trapezoid in linear frequency)."""
    f, density = _trace(f, density, "noise density")
    if np.any(density < 0):
        raise MeasureError("noise density has negative values")
    _inside(f, f_low, f_high, "noise band")
    ff, power = _window(f, density ** 2, f_low, f_high)
    return math.sqrt(_integral(ff, power))


# FIGURES

def worst(values, kind):
    """(label, value) of the lowest ('min') or highest ('max') of (label, value) pairs."""
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', not {kind!r}")
    pairs = [(label, value) for label, value in values]
    if not pairs:
        raise MeasureError("worst of no values")
    for label, value in pairs:
        if isinstance(value, (bool, np.bool_)) or not math.isfinite(value):
            raise MeasureError(f"value for {label!r} is not a finite number: {value!r}")
    pick = min if kind == "min" else max
    label, value = pick(pairs, key=lambda pair: pair[1])
    return label, float(value)


FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")


def figure_line(name, value):
    """The `name = value` line a bench prints for one figure."""
    if not isinstance(name, str) or not FIGURE_NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not lower-case letters, digits and underscores")
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"figure {name}: a truth value is not a figure")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {name}: {value!r} is not a measurement")
    # nine digits keep rounding clear of any limit
    return f"{name} = {value:.9g}"


def print_figure(name, value):
    """Print one figure as its bench line."""
    print(figure_line(name, value), flush=True)
