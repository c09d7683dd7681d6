# ----------------------------------------------------------------------------
# medrik/noise.py   per-device noise spectra from ngspice .noise
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from medrik.measure import MeasureError

TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
SUM_TOLERANCE = 1e-3


# ---------------------------------------------------------------- raw file
def read_raw(path):
    """One real plot of an ngspice ASCII raw file, as (names, data[points, variables])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise MeasureError(f"{path}: no 'Variables:' section (not an ASCII raw file)")
    if "real" not in header.get("flags", "").split():
        raise MeasureError(f"{path}: flags {header.get('flags')!r}, a real plot is needed")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable or point count") from None
    if count < 2 or points < 2:
        raise MeasureError(f"{path}: {count} variables and {points} points")

    names = []
    for number in range(index + 1, index + 1 + count):
        fields = lines[number].split("\t") if number < len(lines) else []
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise MeasureError(f"{path}:{number + 1}: not variable {len(names)}")
        names.append(fields[2].strip())
    start = index + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise MeasureError(f"{path}: no 'Values:' after the variables")

    words = " ".join(lines[start + 1:]).split()
    expected = points * (count + 1)
    if len(words) != expected:
        raise MeasureError(f"{path}: {len(words)} numbers where {points} points of {count} variables need {expected}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, data


# ---------------------------------------------------------------- integration
def integrate(frequency, density):
    """Integral of a power spectral density over frequency, each segment a power law."""
    f = np.asarray(frequency, float)
    s = np.asarray(density, float)
    if f.shape != s.shape or f.ndim != 1 or f.size < 2:
        raise MeasureError("a spectrum needs matching frequency and density vectors of two points or more")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(s < 0):
        raise MeasureError("a power density is negative")
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        ratio = math.log(f1 / f0)
        slope = math.log(s1 / s0) / ratio
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * ratio
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


# ---------------------------------------------------------------- devices
def device_name(vector):
    """onoise_n.xdut.xpa.xinput1.nsg13_hv_nmos -> xdut.xpa.xinput1.nsg13_hv_nmos."""
    name = vector[len(PREFIX):]
    return re.sub(r"^[a-z]\.", "", name)


def device_spectra(names, data):
    """Frequency, total output power density and each device's, from a noise1 plot.

    Returns (frequency, total, {device: power density}). The devices must add
    up to the total at every frequency, or MeasureError is raised.
    """
    if not names or names[0] != "frequency":
        raise MeasureError("the first vector is not frequency")
    if TOTAL not in names:
        raise MeasureError(f"no {TOTAL} in the plot")
    column = {name: number for number, name in enumerate(names)}
    candidates = sorted({name for name in names if name.startswith(PREFIX) and name != TOTAL})
    if not candidates:
        raise MeasureError("no per-device spectra (was .noise run with points per summary?)")
    wholes = [name for name in candidates
              if not any(name.startswith(other + "_") for other in candidates if other != name)]
    frequency = data[:, 0]
    total = data[:, column[TOTAL]] ** 2
    devices = {device_name(name): data[:, column[name]] ** 2 for name in wholes}
    summed = np.sum(list(devices.values()), axis=0)
    if np.any(total <= 0):
        raise MeasureError("the total output noise is zero at some frequency")
    if np.max(np.abs(summed / total - 1)) > SUM_TOLERANCE:
        raise MeasureError("the devices' spectra do not add up to the total spectrum")
    return frequency, total, devices


def contributions(frequency, total, devices):
    """Integrated output noise power: (total, {device: power}), in V^2."""
    power = integrate(frequency, total)
    return power, {name: integrate(frequency, density) for name, density in devices.items()}


def group_name(device):
    """Instances repeated by number (xinput1 .. xinput10) share one name, xinput*."""
    parts = device.split(".")
    if len(parts) >= 2:
        parts[-2] = re.sub(r"\d+$", "*", parts[-2])
    else:
        parts[-1] = re.sub(r"\d+$", "*", parts[-1])
    return ".".join(parts)


def largest(powers, count=3):
    """The largest contributors as (name, power, devices), repeated instances grouped."""
    groups = {}
    for device, power in powers.items():
        name = group_name(device)
        summed, members = groups.get(name, (0.0, 0))
        groups[name] = (summed + power, members + 1)
    ranked = sorted(groups.items(), key=lambda item: item[1][0], reverse=True)
    return [(name, power, members) for name, (power, members) in ranked[:count]]


def share(powers, patterns, total):
    """Share of the total power, in %, of the devices matching any of the patterns.

    Every pattern must match at least one device, so a renamed device cannot
    drop out of the share unnoticed.
    """
    if total <= 0:
        raise MeasureError("the total output noise power is zero")
    chosen = set()
    for pattern in patterns:
        found = {device for device in powers if re.search(pattern, device)}
        if not found:
            raise MeasureError(f"no device matches {pattern!r}")
        chosen |= found
    return 100 * sum(powers[device] for device in chosen) / total
