# ----------------------------------------------------------------------------
# medrik/fit.py   rational fits of the block transfer functions
# ----------------------------------------------------------------------------
import math

import numpy as np

from medrik.measure import MeasureError


class FitError(MeasureError):
    """Block data that the model's form cannot carry."""


def rational(s, h, numerator, order, weight=None, iterations=6, scale=None):
    """Levy / Sanathanan-Koerner fit of H(s) = N(s) / D(s).

    s, h: complex arrays; numerator: the powers of s in N (such as (1,) or (0, 1));
    order: the degree of D, whose constant term is 1. weight: extra real weight a
    point. Of the iterations, the one with the smallest largest relative error is
    kept, since the iteration need not settle. Returns (n, d): n a dict
    power -> coefficient, d the list d1..d_order.
    """
    s = np.asarray(s, dtype=complex)
    h = np.asarray(h, dtype=complex)
    if s.shape != h.shape or s.size < len(numerator) + order + 1:
        raise FitError("too few points for the fit")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise FitError("a response point is zero or not finite")
    scale = scale or float(np.exp(np.mean(np.log(np.abs(s)))))
    x = s / scale
    base = np.ones(s.size) if weight is None else np.asarray(weight, dtype=float)
    denominator = np.ones(s.size, dtype=complex)
    best = None
    for _ in range(max(1, iterations)):
        w = base / (np.abs(h) * np.abs(denominator))
        columns = [x ** p for p in numerator] + [-(x ** k) * h for k in range(1, order + 1)]
        matrix = np.array(columns).T * w[:, None]
        target = h * w
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        d_scaled = solution[len(numerator):]
        denominator = 1 + sum(d_scaled[k - 1] * x ** k for k in range(1, order + 1))
        fitted = sum(solution[i] * x ** p for i, p in enumerate(numerator)) / denominator
        error = float(np.max(np.abs(fitted / h - 1)))
        if best is None or error < best[0]:
            best = (error, solution.copy())
    solution = best[1]
    d_scaled = solution[len(numerator):]
    n = {p: float(solution[i]) / scale ** p for i, p in enumerate(numerator)}
    d = [float(d_scaled[k - 1]) / scale ** k for k in range(1, order + 1)]
    return n, d


def polynomial(s, y, order, weight):
    """Least-squares real polynomial c0 + c1 s + ... in s through complex points y, weighted."""
    s = np.asarray(s, dtype=complex)
    scale = float(np.exp(np.mean(np.log(np.abs(s)))))
    x = s / scale
    w = np.asarray(weight, dtype=float)
    matrix = np.array([x ** k for k in range(order + 1)]).T * w[:, None]
    target = np.asarray(y) * w
    c, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                            np.concatenate([target.real, target.imag]), rcond=None)
    return [float(c[k]) / scale ** k for k in range(order + 1)]


def relative_error(model, data):
    """Largest |model / data - 1| over the points."""
    return float(np.max(np.abs(np.asarray(model) / np.asarray(data) - 1)))


def evaluate(s, n, d):
    """N(s) / D(s) of a fit."""
    s = np.asarray(s, dtype=complex)
    numerator = sum(c * s ** p for p, c in n.items())
    return numerator / (1 + sum(c * s ** (k + 1) for k, c in enumerate(d)))


def time_constants(d):
    """Real, positive time constants tau_i with D(s) = prod (1 + s tau_i), largest first."""
    # roots of D in s are -1/tau
    roots = np.roots(list(reversed([1.0] + list(d))))
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise FitError(f"poles {roots} are not real and in the left half-plane")
    return sorted((-1 / roots.real).tolist(), reverse=True)


def band(f, h, low, high):
    """The points with low <= f <= high."""
    f = np.asarray(f, dtype=float)
    keep = (f >= low) & (f <= high)
    if keep.sum() < 5:
        raise FitError(f"fewer than five points between {low:g} and {high:g} Hz")
    return f[keep], np.asarray(h)[keep]


# ---------------------------------------------------------------- blocks
def amplifier(f, gain):
    """Open-loop gain A(s) = a0 / ((1 + s/wa)(1 + s/wb)), from A = -v(out)/v(in).

    1/A is a polynomial of the second degree in s, fitted for relative error.
    Returns a0, fa, fb (Hz), fa < fb.
    """
    s = 2j * math.pi * np.asarray(f)
    gain = np.asarray(gain, dtype=complex)
    c0, c1, c2 = polynomial(s, 1 / gain, 2, np.abs(gain))
    if c0 <= 0:
        raise FitError(f"open-loop gain 1/{c0:g} not positive")
    taus = time_constants([c1 / c0, c2 / c0])
    return {"a0": 1 / c0, "fa": 1 / (2 * math.pi * taus[0]), "fb": 1 / (2 * math.pi * taus[1])}


def feedback(f, current, vin, vout):
    """Input current I = s cin vin + (vin - vout)(1/rf + s cf), least squares, relative error.

    Returns rf, cf, cin.
    """
    s = 2j * math.pi * np.asarray(f)
    current = np.asarray(current, dtype=complex)
    across = np.asarray(vin) - np.asarray(vout)
    w = 1 / np.abs(current)
    columns = np.array([s * vin, across, s * across]).T * w[:, None]
    target = current * w
    (cin, g, cf), *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
    if g <= 0 or cf <= 0:
        raise FitError(f"feedback conductance {g:g} S or capacitance {cf:g} F not positive")
    return {"rf": 1 / g, "cf": cf, "cin": cin}


def _split_slowest(roots):
    """(time constant of the slowest root, which must be real; the other roots)."""
    roots = np.asarray(roots, dtype=complex)
    index = int(np.argmin(np.abs(roots)))
    slowest = roots[index]
    if abs(slowest.imag) > 1e-6 * abs(slowest) or slowest.real >= 0:
        raise FitError(f"slowest root {slowest} is not real and in the left half-plane")
    return -1 / slowest.real, np.delete(roots, index)


def _quadratic(roots):
    """(k1, k2) with (1 + k1 s + k2 s^2) having the two given roots."""
    a, b, c = np.real(np.poly(roots))       # s^2 + b/a s + c/a
    if c <= 0 or b <= 0:
        raise FitError(f"roots {roots} not in the left half-plane")
    return b / c, a / c


def pole_zero(f, h):
    """DA2 with the RC section into DA3's input, from DA2's inputs to DA3's inputs.

    g2 (1 + s tz)/(1 + s tp) x (1 + s c1 + s^2 c2)/((1 + s b1 + s^2 b2)(1 + s tx)):
    the slow pole-zero pair of the network, and the fast response of DA2's
    output into the RC section and DA3's input as a biquad and a real pole.
    """
    s = 2j * math.pi * np.asarray(f)
    n, d = rational(s, h, (0, 1, 2, 3), 4)
    if n[0] <= 0:
        raise FitError(f"DA2 gain {n[0]:g} not positive")
    zeros = np.roots([n[3], n[2], n[1], n[0]])
    poles = np.roots([d[3], d[2], d[1], d[0], 1.0])
    tz, fast_zeros = _split_slowest(zeros)
    tp, fast_poles = _split_slowest(poles)
    c1, c2 = _quadratic(fast_zeros)
    real = [i for i, root in enumerate(fast_poles) if abs(root.imag) <= 1e-6 * abs(root)]
    if not real:
        raise FitError(f"no real fast pole in {fast_poles}")
    fastest = max(real, key=lambda i: abs(fast_poles[i]))
    if fast_poles[fastest].real >= 0:
        raise FitError(f"pole {fast_poles[fastest]} in the right half-plane")
    tx = -1 / fast_poles[fastest].real
    b1, b2 = _quadratic(np.delete(fast_poles, fastest))
    return {"g2": n[0], "tz": tz, "tp": tp, "c1": c1, "c2": c2, "b1": b1, "b2": b2, "tx": tx}


def pole_zero_response(s, p):
    return (p["g2"] * (1 + s * p["tz"]) / (1 + s * p["tp"]) * (1 + s * p["c1"] + s * s * p["c2"])
            / ((1 + s * p["b1"] + s * s * p["b2"]) * (1 + s * p["tx"])))


def shaper(f, h):
    """DA3: g3 (r3 + s t3)/((1 + s t3)(1 + s t3o)) x (1 + s t3z)/(1 + s t3p).

    The CR high-pass t3 with its small DC leak r3, the output pole t3o, and a
    lead-lag at the output; t3 > t3o > t3p, the three real poles in order. Where
    the response holds no lead-lag, the fit finds a zero and a pole that cancel
    off the left half-plane, and the form without it is fitted (t3z = t3p = 0).
    """
    s = 2j * math.pi * np.asarray(f)
    n, d = rational(s, h, (0, 1, 2), 3)
    try:
        t3, t3o, t3p = time_constants(d)
        zeros = np.roots([n[2], n[1], n[0]])
        fast = zeros[int(np.argmax(np.abs(zeros)))]
        if abs(fast.imag) > 1e-6 * abs(fast) or fast.real >= 0:
            raise FitError(f"DA3's fast zero {fast} is not real and in the left half-plane")
    except FitError:
        n, d = rational(s, h, (0, 1), 2)
        t3, t3o = time_constants(d)
        g3 = n[1] / t3
        return {"g3": g3, "r3": n[0] / g3, "t3": t3, "t3o": t3o, "t3z": 0.0, "t3p": 0.0}
    t3z = -1 / fast.real
    g3 = n[2] / (t3 * t3z)
    return {"g3": g3, "r3": n[0] / g3, "t3": t3, "t3o": t3o, "t3z": t3z, "t3p": t3p}


def shaper_response(s, p):
    return (p["g3"] * (p["r3"] + s * p["t3"]) / ((1 + s * p["t3"]) * (1 + s * p["t3o"]))
            * (1 + s * p["t3z"]) / (1 + s * p["t3p"]))


def single_pole(f, h):
    """DA4: g4 / (1 + s t4)."""
    s = 2j * math.pi * np.asarray(f)
    n, d = rational(s, h, (0,), 1)
    (t4,) = time_constants(d)
    return {"g4": n[0], "t4": t4}


def single_pole_response(s, p):
    return p["g4"] / (1 + s * p["t4"])


def expansion(x1, y1, x2, y2):
    """k of y = G x (1 + k y): a block's gain against its own output, from two amplitudes.

    (x1, y1) and (x2, y2) are the signed input and output peaks of a small and a
    large pulse; with r the ratio of the two gains, k = (r - 1) / (y2 - r y1).
    """
    if 0 in (x1, x2, y1) or (x1 > 0) != (x2 > 0) or (y1 > 0) != (y2 > 0):
        raise FitError(f"peaks {x1:g}, {y1:g}, {x2:g}, {y2:g}: zero or of opposite signs")
    ratio = (y2 / x2) / (y1 / x1)
    if y2 == ratio * y1:
        raise FitError("two pulses of the same size")
    return (ratio - 1) / (y2 - ratio * y1)


def hysteresis(width, gain, current):
    """rhys: the comparator's hysteresis at DA3's output an ampere of IHYS.

    width: distance between the up and down trips at the comparator's input (V);
    the model trips at DA4's output +-g4 hyst, so its half width over g4 is hyst.
    """
    if width <= 0 or gain <= 0 or current <= 0:
        raise FitError(f"hysteresis width {width:g} V, gain {gain:g}, current {current:g} A: not all positive")
    return width / (2 * gain * current)


def levenberg_marquardt(residual, start, iterations=60):
    """Least squares of a real residual vector over log-scaled positive parameters.

    residual(values) -> real array; start: dict of positive values. Returns the dict
    that gives the smallest sum of squares, from Levenberg-Marquardt steps with a
    forward-difference Jacobian.
    """
    names = list(start)
    x = np.log(np.array([start[name] for name in names], dtype=float))
    if not np.all(np.isfinite(x)):
        raise FitError(f"start values {start} not all positive")

    def r(point):
        return np.asarray(residual(dict(zip(names, np.exp(point)))), dtype=float)

    current = r(x)
    cost = float(current @ current)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((current.size, x.size))
        for i in range(x.size):
            step = np.zeros(x.size)
            step[i] = 1e-6
            jacobian[:, i] = (r(x + step) - current) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        while damping < 1e10:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = r(x + delta)
            trial_cost = float(trial @ trial)
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, current, cost = x + delta, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < 1e-9:
            break
    return dict(zip(names, np.exp(x).tolist()))


def preamp_impedances(s, p):
    """(transimpedance v(out)/i(in), input impedance v(in)/i(in)) of the preamp model.

    Rf is a T section, rf/2 on each side of crf to ground (its distributed
    capacitance); cf spans IN to the output; cin loads IN; ccl, the power-up
    clamp's gate capacitance, spans IN to a node that follows the output through tcl.
    """
    gain = p["a0"] / ((1 + s / (2 * math.pi * p["fa"])) * (1 + s / (2 * math.pi * p["fb"])))
    g = 2 / p["rf"]
    shared = g * g / (2 * g + s * p["crf"])
    own = s * (p["cin"] + p["cf"] + p["ccl"]) + g - shared                  # a volt on IN
    transfer = -s * p["cf"] - shared - s * p["ccl"] / (1 + s * p["tcl"])   # a volt on the output
    transimpedance = 1 / (-own / gain + transfer)
    return transimpedance, -transimpedance / gain


def preamp(f, current, vin, vout):
    """Preamp: a0, fa, fb, rf, crf, cf, cin fitted together on its transimpedance and input impedance.

    Starts from the open-loop gain and the feedback fitted apart, then minimises the
    relative error of both impedances at once.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    vin = np.asarray(vin, dtype=complex)
    vout = np.asarray(vout, dtype=complex)
    current = np.asarray(current, dtype=complex)
    start = {**amplifier(f, -vout / vin), **feedback(f, current, vin, vout)}
    if start["cin"] <= 0:
        start["cin"] = 1e-13
    start["crf"] = 0.1 * start["cf"]
    start["ccl"] = 0.1 * start["cf"]
    start["tcl"] = 1e-7
    transimpedance = vout / current
    impedance = vin / current

    def residual(p):
        zt, zin = preamp_impedances(s, p)
        e = np.concatenate([zt / transimpedance - 1, zin / impedance - 1])
        return np.concatenate([e.real, e.imag])

    return levenberg_marquardt(residual, start)
