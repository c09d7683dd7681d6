# ----------------------------------------------------------------------------
# medrik/measure.py   pulse, tail and trip measurements on waveforms
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# ---------------------------------------------------------------- waveform files
def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays keyed by the header's names. A missing,
    empty, ragged or non-numeric file raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: first line holds no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or ():
        if name.lower() not in table:
            raise MeasureError(f"{path}: no vector {name!r} (has {', '.join(names)})")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale {names[0]!r} runs backwards")
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------- windows
def _window(t, v, start, stop):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value vectors differ in shape")
    if start >= stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return t[inside], v[inside]


def baseline(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], the pre-pulse baseline."""
    tw, vw = _window(t, v, start, stop)
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


# ---------------------------------------------------------------- pulse figures
def leading_peak(t, v, base_window, start, stop):
    """Signed leading peak of a bipolar pulse, from the pre-pulse baseline.

    Returns (peak, time of peak). The leading lobe is the larger of the two
    lobes; a pulse whose larger lobe is negative raises MeasureError, so an
    inverted chain never passes on an unsigned peak.
    """
    base = baseline(t, v, *base_window)
    tw, vw = _window(t, v, start, stop)
    excursion = vw - base
    high, low = int(np.argmax(excursion)), int(np.argmin(excursion))
    if excursion[high] <= 0:
        raise MeasureError("the pulse never rises above its baseline")
    if -excursion[low] > excursion[high]:
        raise MeasureError(f"the larger lobe is negative ({excursion[low]:.4g} against {excursion[high]:.4g}): inverted chain")
    if tw[low] < tw[high] and -excursion[low] > 0.5 * excursion[high]:
        raise MeasureError("a negative lobe leads the positive one: inverted chain")
    return float(excursion[high]), float(_refine_peak_time(tw, excursion, high))


def _refine_peak_time(t, v, index):
    """Vertex of the parabola through the peak sample and its neighbours."""
    if index == 0 or index == len(t) - 1:
        return t[index]
    t0, t1, t2 = t[index - 1:index + 2]
    v0, v1, v2 = v[index - 1:index + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return t[index]
    return float(min(max(-b / (2 * a), t0), t2))


def edge_midpoint(t, v, start, stop):
    """Time at which a step in [start, stop] passes halfway between its end levels."""
    tw, vw = _window(t, v, start, stop)
    first, last = vw[0], vw[-1]
    if math.isclose(first, last, rel_tol=0, abs_tol=1e-12):
        raise MeasureError(f"no step between {start:g} and {stop:g} s")
    half = 0.5 * (first + last)
    rising = last > first
    crossed = np.nonzero(vw >= half if rising else vw <= half)[0]
    index = int(crossed[0])
    if index == 0:
        return float(tw[0])
    t0, t1, v0, v1 = tw[index - 1], tw[index], vw[index - 1], vw[index]
    return float(t0 + (half - v0) * (t1 - t0) / (v1 - v0))


def injected_charge(t, current, start, stop):
    """Charge carried by the current through the injection capacitor in [start, stop]."""
    tw, iw = _window(t, current, start, stop)
    return float(np.trapezoid(iw, tw))


def linear_fit(charges, peaks):
    """Least-squares line of peak against charge.

    Returns (slope, intercept, nonlinearity in %): the largest deviation from
    the line over the line's value at the largest charge.
    """
    q = np.asarray(charges, float)
    p = np.asarray(peaks, float)
    if q.shape != p.shape or q.size < 3:
        raise MeasureError("a linearity fit needs at least three charges with one peak each")
    if np.ptp(q) == 0:
        raise MeasureError("all charges are equal")
    slope, intercept = np.polyfit(q, p, 1)
    fitted = slope * q + intercept
    full_scale = slope * q[np.argmax(np.abs(q))] + intercept
    if full_scale == 0:
        raise MeasureError("the fitted line is zero at full scale")
    deviation = np.max(np.abs(p - fitted))
    return float(slope), float(intercept), float(100 * deviation / abs(full_scale))


# ---------------------------------------------------------------- recovery
def tail_excursion(t, v, base_window, start, stop):
    """Largest excursion from the pre-pulse baseline in [start, stop], with its sign."""
    base = baseline(t, v, *base_window)
    _, vw = _window(t, v, start, stop)
    excursion = vw - base
    index = int(np.argmax(np.abs(excursion)))
    return float(excursion[index])


def largest_excursion(t, v, base_window, start, stop):
    """Largest absolute excursion from the baseline in [start, stop]."""
    return abs(tail_excursion(t, v, base_window, start, stop))


# ---------------------------------------------------------------- comparator
def crossings(t, v, level, start, stop):
    """Times at which v crosses level in [start, stop], linearly interpolated, as (time, rising)."""
    tw, vw = _window(t, v, start, stop)
    above = vw > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = tw[index], tw[index + 1], vw[index], vw[index + 1]
        found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(above[index + 1])))
    return found


def trip_point(t, threshold, comp, logic_level, up_window, down_window):
    """Threshold voltage at which the comparator toggles, the mean of the up and down trips.

    The threshold ramps up through the trip in up_window and down in
    down_window. COMP is high while the signal exceeds the threshold, so it
    falls on the up ramp and rises on the down ramp. Returns (trip, up, down).
    """
    up = _trip_on_ramp(t, threshold, comp, logic_level, up_window, rising=False)
    down = _trip_on_ramp(t, threshold, comp, logic_level, down_window, rising=True)
    return 0.5 * (up + down), up, down


def _trip_on_ramp(t, threshold, comp, level, window, rising):
    edges = [time for time, edge in crossings(t, comp, level, *window) if edge == rising]
    if not edges:
        kind = "rise" if rising else "fall"
        raise MeasureError(f"COMP does not {kind} between {window[0]:g} and {window[1]:g} s")
    if len(edges) > 1:
        raise MeasureError(f"COMP toggles {len(edges)} times on one ramp between {window[0]:g} and {window[1]:g} s")
    return float(np.interp(edges[0], t, threshold))
