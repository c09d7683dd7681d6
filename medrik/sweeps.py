# ----------------------------------------------------------------------------
# medrik/sweeps.py   long sweeps of the Verilog-A channel model
# ----------------------------------------------------------------------------
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from medrik import deck, measure, model, post
from medrik.measure import MeasureError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LIMITS = deck.ROOT / "signoff" / "medrik.limits.toml"
DOC = deck.ROOT / "doc"

# ---------------------------------------------------------------- injection
INJECTION_FARAD = 50e-15                  # nominal cap_cmim of the tube network
CHARGES_FC = tuple(range(2, 101, 2))
FIT_RANGE_FC = (10, 80)
WHOLE_RANGE_FC = (2, 100)

# ---------------------------------------------------------------- ion tail
ION_T0 = (5e-9, 10e-9, 20e-9)
ION_CHARGE = 80e-15                       # C in the first ION_WINDOW
ION_WINDOW = 20e-9

# ---------------------------------------------------------------- threshold scan
SCAN_CHARGES_FC = (10, 30)
SCAN_SIGMAS = 4.0                         # thresholds span charge +- this many ENC
SCAN_STEP_SIGMA = 0.5
PULSES_A_POINT = 100
SCAN_SEED = 1
SCAN_PERIOD = 600e-9
SCAN_FIRST = 300e-9
THRESHOLD_MOVE = 150e-9                   # before each pulse
DECISION_WINDOW = (-20e-9, 300e-9)


# ================================================================ math
def ion_current(t0, charge=ION_CHARGE, window=ION_WINDOW):
    """I0 of I(t) = I0 / (1 + t/t0) that carries `charge` in its first `window`."""
    if t0 <= 0 or window <= 0:
        raise MeasureError("the ion tail needs a positive t0 and window")
    return charge / (t0 * math.log(1 + window / t0))


def line_deviation(nominal, charges, peaks, low, high):
    """Least-squares line of peak against charge over nominal low..high.

    Returns (slope, intercept, nonlinearity in %, deviations in % of full
    scale at every charge). The fit, its full scale and the nonlinearity are
    measure.linear_fit's on the points inside the range; the deviations of
    the points outside use the same line.
    """
    nominal = np.asarray(nominal, float)
    charges = np.asarray(charges, float)
    peaks = np.asarray(peaks, float)
    if not nominal.shape == charges.shape == peaks.shape:
        raise MeasureError("charges and peaks differ in number")
    inside = (nominal >= low) & (nominal <= high)
    slope, intercept, nonlinearity = measure.linear_fit(charges[inside], peaks[inside])
    full_scale = slope * charges[inside][np.argmax(np.abs(charges[inside]))] + intercept
    deviations = 100 * (peaks - (slope * charges + intercept)) / abs(full_scale)
    return slope, intercept, nonlinearity, deviations


def efficiency(hits, pulses):
    """(efficiency, binomial standard error) of `hits` detections in `pulses`."""
    if pulses <= 0:
        raise MeasureError("no pulses at a threshold")
    if not 0 <= hits <= pulses:
        raise MeasureError(f"{hits} detections out of {pulses} pulses")
    share = hits / pulses
    return share, math.sqrt(share * (1 - share) / pulses)


def _s_curve(x, middle, sigma):
    return np.array([0.5 * math.erfc((value - middle) / (math.sqrt(2) * sigma)) for value in x])


def s_curve_fit(thresholds, efficiencies):
    """(50% point, 16-84% width) of efficiency falling with threshold, by a Gaussian fit.

    Least squares of eff = erfc((x - mid) / (sqrt(2) sigma)) / 2 by
    Gauss-Newton from the moments; the width is 2 sigma. The scan must reach
    above 84% and below 16%.
    """
    x = np.asarray(thresholds, float)
    y = np.asarray(efficiencies, float)
    if x.shape != y.shape or x.size < 4:
        raise MeasureError("an s-curve needs at least four points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two points of the s-curve share a threshold")
    if not (y.max() >= 0.84 and y.min() <= 0.16):
        raise MeasureError(f"the scan spans efficiencies {y.min():.2f} to {y.max():.2f}, not across 16-84%")
    if y[0] < y[-1]:
        raise MeasureError("efficiency rises with threshold")

    drops = y[:-1] - y[1:]
    centres = 0.5 * (x[:-1] + x[1:])
    total = drops.sum()
    middle = float(np.sum(drops * centres) / total)
    sigma = float(math.sqrt(max(np.sum(drops * (centres - middle) ** 2) / total, (0.25 * np.min(np.diff(x))) ** 2)))

    for _ in range(100):
        z = (x - middle) / sigma
        residual = y - _s_curve(x, middle, sigma)
        density = np.exp(-0.5 * z * z) / (math.sqrt(2 * math.pi) * sigma)
        jacobian = np.column_stack([density, density * z])
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        middle += float(step[0])
        sigma = max(sigma + float(step[1]), 0.5 * sigma)
        if abs(step[0]) < 1e-9 * (abs(middle) + sigma) and abs(step[1]) < 1e-9 * sigma:
            break
    else:
        raise MeasureError("the s-curve fit does not converge")
    return middle, 2 * sigma


def scan_thresholds(charge_fc, enc_fc, sigmas=SCAN_SIGMAS, step=SCAN_STEP_SIGMA):
    """Thresholds in fC across charge +- sigmas ENC, step ENCs apart."""
    count = int(round(sigmas / step))
    return [charge_fc + index * step * enc_fc for index in range(-count, count + 1)]


# ================================================================ bench set-up
def setup(tool, argv):
    """(folder, header, cells, model file) of one command bench run."""
    folder, header, netlist = deck.environment(tool, argv)
    if not model.OSDI.is_file():
        raise MeasureError(f"{model.OSDI}: not built (make model)")
    parameters, errors = model.fit_blocks(folder, header, netlist)
    for name, error in errors.items():
        print(f"* {name} fit: {100 * error:.2f}% largest relative error in its band")
    model_path = model.write_model(folder, parameters)
    with (folder / "parameters.csv").open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["parameter", "value"])
        for name, value in parameters.items():
            writer.writerow([name, f"{value:.6g}"])
    return folder, header, netlist, model_path


def run_model_deck(folder, header, model_path, name, body, control):
    path = folder / f"{name}.sp"
    path.write_text(deck.compose(f"model sweep {name}", header, "", body, [f"pre_osdi {model.OSDI}", *control]))
    deck.run_ngspice(folder, path, name)


def replace_line(text, start, line):
    """text with its one line that begins with `start` (a device or card name) replaced."""
    pattern = re.compile(rf"(?im)^{re.escape(start)}\b.*$")
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"the bench body has not exactly one line {start!r}")
    return pattern.sub(lambda _: line, text)


def write_csv(path, header, rows):
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)


# ================================================================ charge sweep
def charge_sweep(folder, header, model_path):
    """(nominal fC, measured fC, signed peak in V, peaking time in s) at every charge of the sweep."""
    # Steps of at most 0.02 ns: at the pulse bench's 0.5 ns the measured charge jumped by 0.1% from one
    # charge to the next (the first step after the edge's breakpoints), as much as the nonlinearity.
    body = model.model_body(folder, model_path)
    control = ["op", "set wr_vecnames", "set wr_singlescale"]
    for index, charge in enumerate(CHARGES_FC, start=1):
        step = charge * 1e-15 / INJECTION_FARAD
        control += [f"alter @vinj[pwl] = [ 0 0 100n 0 102n {-step:.6g} ]",
                    "tran 0.1n 400n 0 0.02n",
                    "let shaper = v(xdut.d3p) - v(xdut.d3n)", "let current = i(vqsense)", "let inj = v(inj)",
                    f"wrdata charge{index}.txt shaper current inj"]
    run_model_deck(folder, header, model_path, "charges", body, control)
    charges, peaks, times = model.pulse_series(folder, "charge", len(CHARGES_FC))
    return list(zip(CHARGES_FC, charges, peaks, times))


def linearity(argv):
    folder, header, _, model_path = setup("medrik.sweeps linearity", argv)
    rows = charge_sweep(folder, header, model_path)
    nominal, charges, peaks, _ = (np.array(column) for column in zip(*rows))
    slope, intercept, nonlin_fit, deviation_fit = line_deviation(nominal, charges, peaks, *FIT_RANGE_FC)
    _, _, nonlin_whole, deviation_whole = line_deviation(nominal, charges, peaks, *WHOLE_RANGE_FC)
    write_csv(folder / "linearity.csv",
              ["charge_nominal_fc", "charge_fc", "peak_mv", "dev_10_80_pct", "dev_2_100_pct"],
              [(f"{n:g}", f"{q:.5f}", f"{p * 1e3:.5f}", f"{d1:.5f}", f"{d2:.5f}")
               for n, q, p, d1, d2 in zip(nominal, charges, peaks, deviation_fit, deviation_whole)])
    post.figure("sens_mv_fc", slope * 1e3, "mV/fC, model, fit over 10-80 fC")
    post.figure("nonlin_10_80_pct", nonlin_fit, "% of full scale, model")
    post.figure("nonlin_2_100_pct", nonlin_whole, "% of full scale, model")
    print(f"* {len(rows)} charges, {charges[0]:.3f} to {charges[-1]:.3f} fC measured; "
          f"intercept {intercept * 1e3:.3f} mV")


def peaking(argv):
    folder, header, _, model_path = setup("medrik.sweeps peaking", argv)
    rows = charge_sweep(folder, header, model_path)
    write_csv(folder / "peaking.csv", ["charge_nominal_fc", "charge_fc", "tpeak_ns"],
              [(f"{n:g}", f"{q:.5f}", f"{t * 1e9:.5f}") for n, q, _, t in rows])
    times = [row[3] for row in rows]
    shortest, longest = int(np.argmin(times)), int(np.argmax(times))
    post.figure("tpeak_min_ns", times[shortest] * 1e9, f"ns, model, at {rows[shortest][0]} fC")
    post.figure("tpeak_max_ns", times[longest] * 1e9, f"ns, model, at {rows[longest][0]} fC")


# ================================================================ ion tail
def recovery_body(folder, model_path, t0, current):
    """benches/recovery.sp's circuit around the model, with the ion tail's t0 and I0."""
    body = model.model_body(folder, model_path, "recovery")
    body = replace_line(body, ".param t0ion", f".param t0ion = {t0:.6g}")
    return replace_line(body, ".param i0ion", f".param i0ion = {current:.6g}")


def recovery_t0(argv):
    folder, header, _, model_path = setup("medrik.sweeps recovery_t0", argv)
    rows = []
    for t0 in ION_T0:
        current = ion_current(t0)
        name = f"ion_t0_{t0 * 1e9:g}ns"
        control = ["op", "tran 0.2n 1.7u 0 2n", "let shaper = v(xdut.d3p) - v(xdut.d3n)",
                   "set wr_vecnames", "set wr_singlescale", f"wrdata {name}.txt shaper"]
        run_model_deck(folder, header, model_path, name, recovery_body(folder, model_path, t0, current), control)
        table = measure.read_table(folder / f"{name}.txt", ["time", "shaper"])
        tail, early, peak = post.recovery_figures(table["time"], table["shaper"])
        rows.append((t0, current, peak, tail, early))
    write_csv(folder / "recovery_t0.csv", ["t0_ns", "i0_ua", "peak_mv", "tail_pct", "tail_early_pct"],
              [(f"{t0 * 1e9:g}", f"{i * 1e6:.5f}", f"{p * 1e3:.4f}", f"{a:.5f}", f"{b:.5f}") for t0, i, p, a, b in rows])
    for t0, _, _, tail, early in rows:
        post.figure(f"tail_pct_t0_{t0 * 1e9:g}", tail, f"% of peak, model, t0 = {t0 * 1e9:g} ns")
        post.figure(f"tail_early_pct_t0_{t0 * 1e9:g}", early, f"% of peak, model, t0 = {t0 * 1e9:g} ns")


# ================================================================ threshold scan
def pwl(points):
    """A PWL value list, a few points a continuation line."""
    pairs = [f"{t:.6g} {v:.6g}" for t, v in points]
    return "pwl(\n" + "\n".join("+ " + "  ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)) + " )"


def scan_schedule(thresholds_v, sigma_v, pulses, seed=SCAN_SEED):
    """Pulse times and the threshold of each pulse: every nominal threshold `pulses` times plus a Gaussian offset."""
    rng = np.random.default_rng(seed)
    nominal = np.repeat(np.asarray(thresholds_v, float), pulses)
    offsets = rng.standard_normal(nominal.size) * sigma_v
    times = SCAN_FIRST + SCAN_PERIOD * np.arange(nominal.size)
    return times, nominal, nominal + offsets


def scan_body(folder, model_path, step, times, thresholds):
    """The pulse circuit around the model, a train of injections, the threshold set before each.

    The injection source steps down by the same amount at every pulse, a
    staircase: returning it would inject the opposite charge between pulses.
    The kit's cap_cmim has no voltage coefficient, so every step injects the
    same charge.
    """
    body = model.model_body(folder, model_path)
    injection = [(0, 0)]
    threshold = [(0, thresholds[0])]
    for index, (at, level) in enumerate(zip(times, thresholds)):
        injection += [(at, -index * step), (at + 2e-9, -(index + 1) * step)]
        if index:
            threshold += [(at - THRESHOLD_MOVE, thresholds[index - 1]), (at - THRESHOLD_MOVE + 10e-9, level)]
    body = replace_line(body, "Vinj", "Vinj     INJ   0  " + pwl(injection))
    body = replace_line(body, "Vthp", "Vthp     THPS  THPM  " + pwl(threshold) + "\nVthpm    THPM  0  {vdd/2}")
    body = replace_line(body, "Vthn", "Vthn     THNS  0  {vdd/2}")
    return replace_line(body, ".save", ".save v(xdut.d3p) v(xdut.d3n) v(comp)")


def count_detections(t, comp, logic, times):
    """COMP rising edges in each pulse's decision window, and those outside every window."""
    level = post.LOGIC_LEVEL_FRACTION * logic
    edges = np.array([time for time, rising in measure.crossings(t, comp, level, t[0], t[-1]) if rising])
    counts = []
    inside = 0
    for at in times:
        start, stop = at + DECISION_WINDOW[0], at + DECISION_WINDOW[1]
        if np.interp(start, t, comp) > level:
            raise MeasureError(f"COMP is high before the pulse at {at * 1e6:.4f} us")
        found = int(np.count_nonzero((edges >= start) & (edges < stop)))
        counts.append(found)
        inside += found
    return counts, len(edges) - inside


def sensitivity_here(folder, header, model_path):
    """(sensitivity in V/fC, injected fC a volt of step) from the pulse bench's four charges, this run."""
    control = model.pulse_control("sens")
    run_model_deck(folder, header, model_path, "sensitivity", model.model_body(folder, model_path), control)
    charges, peaks, _ = model.pulse_series(folder, "sens")
    slope, _, _ = measure.linear_fit(charges, peaks)
    if slope <= 0:
        raise MeasureError("the model's sensitivity is not positive")
    per_volt, _ = np.polyfit(model.STEPS, charges, 1)
    return slope, float(per_volt)


def enc_here(folder, header, netlist):
    """ENC in fC rms of the transistor channel at this corner, from .noise and a 30 fC pulse of the noise bench."""
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck.bench_body("noise"))
    control = ["noise v(xdut.d3p, xdut.d3n) vthp dec 10 1k 10g",
               "let onoise_shaper = onoise_total", "echo onoise_shaper = $&onoise_shaper > enc_values.txt",
               "alter @vinj[pwl] = [ 0 0 100n 0 102n -0.6 ]", "tran 0.1n 500n 0 0.5n",
               "let shaper = v(xdut.d3p) - v(xdut.d3n)", "let current = i(vqsense)", "let inj = v(inj)",
               "set wr_vecnames", "set wr_singlescale", "wrdata enc_pulse.txt shaper current inj"]
    path = folder / "enc.sp"
    path.write_text(deck.compose("noise of the transistor channel", header, netlist, body, control))
    deck.run_ngspice(folder, path, "enc")
    values = post.read_scalars(folder / "enc_values.txt")
    if "onoise_shaper" not in values:
        raise MeasureError("enc_values.txt has no onoise_shaper")
    noise = values["onoise_shaper"]
    table = measure.read_table(folder / "enc_pulse.txt", ["time", "shaper", "current", "inj"])
    charge, peak, _ = post.pulse_figures(table, 100e-9, 400e-9, (90e-9, 400e-9), (40e-9, 95e-9))
    if noise <= 0:
        raise MeasureError(f"the shaper's output noise is {noise:.4g} V rms")
    enc = noise / (peak / charge)
    print(f"* ENC {enc:.4f} fC rms: .noise of the transistor channel in this run over its 30 fC sensitivity, estimate")
    return enc


def threshold_scan(argv):
    folder, header, netlist, model_path = setup("medrik.sweeps threshold_scan", argv)
    enc = enc_here(folder, header, netlist)
    slope, per_volt = sensitivity_here(folder, header, model_path)
    sigma = enc * slope
    logic = deck.parameter(header, "vddd")
    rows, figures = [], []
    for charge in SCAN_CHARGES_FC:
        thresholds_fc = scan_thresholds(charge, enc)
        times, nominal, drawn = scan_schedule([q * slope for q in thresholds_fc], sigma, PULSES_A_POINT,
                                              SCAN_SEED + charge)
        name = f"scan_{charge}fc"
        step = charge / per_volt
        stop = times[-1] + SCAN_PERIOD
        control = ["op", f"tran 0.5n {stop:.6g} 0 1n",
                   "let shaper = v(xdut.d3p) - v(xdut.d3n)", "let comp = v(comp)",
                   "set wr_vecnames", "set wr_singlescale", f"wrdata {name}.txt shaper comp"]
        run_model_deck(folder, header, model_path, name, scan_body(folder, model_path, step, times, drawn), control)
        table = measure.read_table(folder / f"{name}.txt", ["time", "shaper", "comp"])
        t = table["time"]
        counts, stray = count_detections(t, table["comp"], logic, times)
        if stray:
            raise MeasureError(f"{stray} COMP edges outside the pulses' windows at {charge} fC")
        base = measure.baseline(t, table["shaper"], times[0] - 100e-9, times[0] - 5e-9)
        before = np.interp(times - 5e-9, t, table["shaper"]) - base
        shift = float(np.max(np.abs(before))) / slope
        (folder / f"{name}.txt").unlink()        # some 60 MB a charge; the deck remakes it
        efficiencies = []
        for index, threshold in enumerate(thresholds_fc):
            hits = sum(1 for count in counts[index * PULSES_A_POINT:(index + 1) * PULSES_A_POINT] if count)
            share, error = efficiency(hits, PULSES_A_POINT)
            efficiencies.append(share)
            rows.append((f"{charge:g}", f"{threshold:.5f}", f"{threshold * slope * 1e3:.5f}", PULSES_A_POINT,
                         hits, f"{share:.4f}", f"{error:.4f}"))
        middle, width = s_curve_fit(thresholds_fc, efficiencies)
        figures.append((charge, middle, width, shift, max(counts)))
    write_csv(folder / "threshold_scan.csv",
              ["charge_fc", "threshold_fc", "threshold_mv", "pulses", "hits", "efficiency", "error"], rows)
    for charge, middle, width, shift, most in figures:
        post.figure(f"mid_{charge}_fc", middle, f"fC, model, 50% point at {charge} fC")
        post.figure(f"width_{charge}_fc", width, f"fC, model, 16-84% width at {charge} fC")
        print(f"* {charge} fC: baseline before a pulse within {shift:.4f} fC; at most {most} COMP edges a pulse")
    print(f"* step of {1 / per_volt:.5f} V a fC from the measured charges of the sensitivity run")
    print(f"* noise sampled at the peak: Gaussian threshold offset, sigma = ENC {enc:.4g} fC x "
          f"{slope * 1e3:.4f} mV/fC = {sigma * 1e3:.4f} mV, seed {SCAN_SEED} + charge")


BENCHES = {"linearity": linearity, "peaking": peaking, "recovery_t0": recovery_t0, "threshold_scan": threshold_scan}


# ================================================================ report
# figure, column title, unit, row of the specification that limits it (or none)
COLUMNS = {
    "linearity": [("sens_mv_fc", "Sensitivity, fit 10-80 fC", "mV/fC", "sensitivity"),
                  ("nonlin_10_80_pct", "Nonlinearity, 10-80 fC", "% FS", "nonlinearity"),
                  ("nonlin_2_100_pct", "Nonlinearity, 2-100 fC", "% FS", None)],
    "peaking": [("tpeak_min_ns", "Shortest peaking time", "ns", "peaking_time"),
                ("tpeak_max_ns", "Longest peaking time", "ns", "peaking_time")],
    "recovery_t0": [item for t0 in ION_T0 for item in (
        (f"tail_pct_t0_{t0 * 1e9:g}", f"Tail from 500 ns, t0 = {t0 * 1e9:g} ns", "% of peak",
         "recovery" if t0 == 10e-9 else None),
        (f"tail_early_pct_t0_{t0 * 1e9:g}", f"Tail 500-700 ns, t0 = {t0 * 1e9:g} ns", "% of peak", None))],
    "threshold_scan": [item for charge in SCAN_CHARGES_FC for item in (
        (f"mid_{charge}_fc", f"50% point, {charge} fC", "fC", None),
        (f"width_{charge}_fc", f"Width 16-84%, {charge} fC", "fC", None))],
}

TITLES = {
    "linearity": "Linearity from 2 to 100 fC",
    "peaking": "Peaking time against charge",
    "recovery_t0": "Recovery against the ion tail's t0",
    "threshold_scan": "Threshold scan at 10 and 30 fC",
}

ABOUT = {
    "linearity": "The signed DA3 differential peak is taken at 50 charges from 2 to 100 fC (steps of 2 fC through "
                 "the 50 fF injection capacitor, charge measured as the integral of its current). Sensitivity is "
                 "the slope of the least-squares line over 10-80 fC, and nonlinearity the largest deviation from "
                 "the line over the line's value at the range's largest charge.",
    "peaking": "Peaking time runs from the midpoint of the injection edge to the DA3 differential peak, at each "
               "of the 50 charges from 2 to 100 fC. The specification's limit holds at every charge.",
    "recovery_t0": "The ion tail I(t) = I0/(1 + t/t0) leaves the tube node with I0 set so that 80 fC flow in the "
                   "first 20 ns, cut at 700 ns with 2 ns edges. The tail is the largest excursion from the "
                   "pre-pulse baseline over the peak. The specification's recovery limit applies to t0 = 10 ns.",
    "threshold_scan": "Efficiency is the share of pulses that give a COMP pulse, hysteresis off, "
                      f"{PULSES_A_POINT} pulses a threshold. The model has no noise, so each pulse gets a Gaussian "
                      "offset on its threshold with sigma = ENC x sensitivity (ENC of the noise bench at the "
                      "corner). This models noise sampled at the peak. The 50% point and the width (16-84%, two "
                      "sigma) come from a Gaussian fit of the s-curve. Thresholds are referred to the input by the "
                      "sensitivity measured in the same run, and the injection step is set so that the measured "
                      "charge is 10 or 30 fC. The ENC is taken in the same run from .noise of the transistor "
                      "channel at the corner (the noise bench's circuit, an estimate) over the sensitivity of a "
                      "30 fC pulse of that deck. The specification sets no limit on these figures.",
}

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)")


def specification_limits(path=LIMITS):
    """(min, max) of each row of the locked limits file, by row name."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no limits file")
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def read_corner(run, bench, corner):
    """State of one corner's run: status 'done', 'failed' or 'missing', its figures and table, a reason."""
    folder = Path(run) / "spec" / bench / corner
    found = {"status": "missing", "figures": {}, "rows": [], "parameters": {}, "reason": "no run folder"}
    if not folder.is_dir():
        return found
    log = folder / "command.log"
    if not log.is_file():
        return dict(found, status="failed", reason="no command.log")
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found["figures"][match.group(1)] = float(match.group(2))
            except ValueError:
                return dict(found, status="failed", reason=f"unreadable figure line {line.strip()[:60]!r}")
    wanted = [name for name, *_ in COLUMNS[bench]]
    missing = [name for name in wanted if name not in found["figures"]]
    table = folder / f"{bench}.csv"
    errors = [line.strip() for line in lines if line.startswith("medrik.") or "Error" in line]
    if missing or not table.is_file():
        reason = errors[-1] if errors else (lines[-1].strip() if lines else "empty command.log")
        what = f"no figure {', '.join(missing)}" if missing else f"no {table.name}"
        return dict(found, status="failed", reason=f"{what}: {reason}"[:200])
    with table.open() as handle:
        found["rows"] = list(csv.DictReader(handle))
    parameters = folder / "parameters.csv"
    if parameters.is_file():
        with parameters.open() as handle:
            found["parameters"] = {row["parameter"]: row["value"] for row in csv.DictReader(handle)}
    return dict(found, status="done", reason="")


def judge(value, limits):
    """'' when value lies within (min, max), else how it misses."""
    low, high = limits
    if math.isnan(value):
        return "not a number"
    if low is not None and value < low:
        return f"below {low:g}"
    if high is not None and value > high:
        return f"above {high:g}"
    return ""


def run_stamp(run):
    logs = sorted(Path(run).glob("spec/*/*/command.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        return "no corner ran"
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(logs[-1].stat().st_mtime))


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=deck.ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=deck.ROOT,
                               capture_output=True, text=True)
    except OSError:
        return "unknown commit"
    if done.returncode != 0:
        return "unknown commit"
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def report_text(bench, run, corners, limits, command=None, stamp=None, revision=None):
    """The generated Markdown page of one sweep, and the count of corners that missed or failed."""
    command = command or f"python3 -m medrik.sweeps report {bench} {run}"
    columns = COLUMNS[bench]
    lines = [f"Generated by `{command}` from the run in {run} (`signoff sim benches/sweeps.toml {bench}`, "
             f"last corner {stamp or run_stamp(run)}, {revision or commit()}). Every figure comes from the "
             "Verilog-A channel model (model/medrik_channel.va) with the parameters of medrik.model.fit_blocks "
             "at each corner, not from transistors. Do not edit by hand.",
             "", f"# Model sweep: {TITLES[bench]}", "", ABOUT[bench], ""]
    header = ["Corner"] + [f"{title} ({unit})" for _, title, unit, _ in columns] + ["Status"]
    lines += ["The figures at each corner, with the specification's limit where it sets one:", "",
              "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    limit_row = ["Limit"]
    for _, _, _, row in columns:
        if row is None:
            limit_row.append("none")
            continue
        if row not in limits:
            raise MeasureError(f"the limits file has no row {row!r}")
        low, high = limits[row]
        limit_row.append(f"{low:g} to {high:g}" if low is not None and high is not None
                         else f"at most {high:g}" if high is not None else f"at least {low:g}")
    lines.append("| " + " | ".join(limit_row + [""]) + " |")
    bad = 0
    for corner in corners:
        state = read_corner(run, bench, corner)
        if state["status"] != "done":
            bad += 1
            status = "not run (no run folder)" if state["status"] == "missing" else f"run failed: {state['reason']}"
            lines.append("| " + " | ".join([corner] + ["failed" if state["status"] == "failed" else "not run"]
                                            * len(columns) + [status.replace("|", "/")]) + " |")
            continue
        cells, misses = [corner], []
        for name, _, _, row in columns:
            value = state["figures"][name]
            verdict = judge(value, limits[row]) if row else ""
            cells.append(f"{value:.4g}" + (" (miss)" if verdict else ""))
            if verdict:
                misses.append(f"{name} {verdict}")
        if misses:
            bad += 1
        cells.append("miss: " + ", ".join(misses) if misses else "met" if any(row for *_, row in columns)
                     else "reported")
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"Per-point tables: {bench}.csv in each corner's run folder, {run}/spec/{bench}/CORNER/.", ""]
    parameters = {corner: read_corner(run, bench, corner)["parameters"] for corner in corners}
    names = sorted({name for values in parameters.values() for name in values})
    if names:
        lines += ["The model's parameters at each corner, as the run used them:", "",
                  "| Corner | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
        for corner in corners:
            values = parameters[corner]
            lines.append("| " + " | ".join([corner] + [values.get(name, "") for name in names]) + " |")
        lines.append("")
    return "\n".join(lines), bad


def plot(bench, run, corners, path):
    """A small PNG of the sweep's main curve at every corner that ran."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    for corner in corners:
        state = read_corner(run, bench, corner)
        if state["status"] != "done":
            continue
        rows = state["rows"]
        if bench == "linearity":
            axes.plot([float(r["charge_fc"]) for r in rows], [float(r["dev_10_80_pct"]) for r in rows],
                      marker=".", label=corner)
            axes.set_xlabel("injected charge (fC)")
            axes.set_ylabel("deviation from 10-80 fC line (% FS)")
            axes.axvspan(*FIT_RANGE_FC, color="0.92", zorder=0)
        elif bench == "peaking":
            axes.plot([float(r["charge_fc"]) for r in rows], [float(r["tpeak_ns"]) for r in rows],
                      marker=".", label=corner)
            axes.set_xlabel("injected charge (fC)")
            axes.set_ylabel("peaking time (ns)")
        elif bench == "recovery_t0":
            t0 = [float(r["t0_ns"]) for r in rows]
            line, = axes.plot(t0, [float(r["tail_pct"]) for r in rows], marker="o", label=f"{corner}, from 500 ns")
            axes.plot(t0, [float(r["tail_early_pct"]) for r in rows], marker="x", linestyle="--",
                      color=line.get_color(), label=f"{corner}, 500-700 ns")
            axes.set_xlabel("ion tail t0 (ns)")
            axes.set_ylabel("tail (% of peak)")
        else:
            for charge in SCAN_CHARGES_FC:
                part = [r for r in rows if float(r["charge_fc"]) == charge]
                axes.errorbar([float(r["threshold_fc"]) for r in part], [float(r["efficiency"]) for r in part],
                              yerr=[float(r["error"]) for r in part], marker=".", capsize=2,
                              label=corner if charge == SCAN_CHARGES_FC[0] else None,
                              color=f"C{corners.index(corner)}")
            axes.set_xlabel("threshold (fC)")
            axes.set_ylabel("efficiency")
    if bench == "peaking":
        low, high = specification_limits()["peaking_time"]
        for level in (low, high):
            axes.axhline(level, color="0.4", linestyle=":", linewidth=1)
    if bench == "recovery_t0":
        axes.axhline(specification_limits()["recovery"][1], color="0.4", linestyle=":", linewidth=1)
    axes.set_title(f"{TITLES[bench]}, model, {Path(run).name}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(bench, run):
    if bench not in COLUMNS:
        raise MeasureError(f"no sweep {bench!r} (known: {', '.join(COLUMNS)})")
    if not Path(run).is_dir():
        raise MeasureError(f"{run}: no run folder")
    text, bad = report_text(bench, run, CORNERS, specification_limits())
    (DOC / "sweeps").mkdir(parents=True, exist_ok=True)
    page = DOC / "sweeps" / f"{bench}.md"
    page.write_text(text)
    (DOC / "plots").mkdir(parents=True, exist_ok=True)
    plot(bench, run, list(CORNERS), DOC / "plots" / f"model_{bench}.png")
    print(f"{page}: {bad} of {len(CORNERS)} corners missed or failed")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = f"usage: python3 -m medrik.sweeps {{{'|'.join(BENCHES)}}} [FOLDER] | report BENCH RUN"
    if not argv:
        sys.exit(usage)
    try:
        if argv[0] == "report":
            if len(argv) != 3:
                sys.exit(usage)
            report(argv[1], argv[2])
        elif argv[0] in BENCHES:
            BENCHES[argv[0]](argv[1:])
        else:
            sys.exit(usage)
    except MeasureError as error:
        sys.exit(f"medrik.sweeps {argv[0]}: {error}")


if __name__ == "__main__":
    main()
