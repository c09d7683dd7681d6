# ----------------------------------------------------------------------------
# medrik/threshold.py   threshold accuracy and DA4's threshold gain
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from medrik import measure, post
from medrik.measure import MeasureError

LOW, HIGH = 0.95, 1.05         # test charges, as fractions of Vth / S
CHARGE_TOLERANCE = 0.01        # relative, between a planned and an injected charge
SENS_TOLERANCE = 0.01          # relative, between the deck's sensitivity and the waveform's
STEP_TOLERANCE = 0.1           # relative, between the planned and the measured gain step
PULSE_WINDOW = 300e-9          # s after an injection in which DA4's peak is taken
SAMPLE = 50e-9                 # s of quiet level averaged on each side of a gain step
SETTLE = 150e-9                # s from a gain step to its second sample
SENS_PULSES = ((100e-9, 400e-9, (40e-9, 95e-9), (90e-9, 640e-9)),
               (700e-9, 1000e-9, (640e-9, 695e-9), (690e-9, 1290e-9)))


# ---------------------------------------------------------------- plan
def read_plan(path):
    """Sensitivity, injection capacitor, gain step, end, and one dict a threshold setting."""
    values = post.read_scalars(path)
    for name in ("sens", "cinj", "delta", "end"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    settings = []
    number = 1
    while f"threshold{number}" in values:
        setting = {"threshold": values[f"threshold{number}"]}
        for name in ("start", "gain_step", "low", "high"):
            key = f"{name}{number}"
            if key not in values:
                raise MeasureError(f"{path}: no {key}")
            setting[name] = values[key]
        settings.append(setting)
        number += 1
    if not settings:
        raise MeasureError(f"{path}: no threshold setting")
    if values["sens"] <= 0 or values["cinj"] <= 0 or values["delta"] <= 0:
        raise MeasureError(f"{path}: sensitivity, injection capacitor and gain step must be positive")
    times = [time for setting in settings for time in (setting["start"], setting["gain_step"], setting["low"], setting["high"])]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[-1] >= values["end"]:
        raise MeasureError(f"{path}: the settings' times are not in order within the run")
    return values, settings


# ---------------------------------------------------------------- sensitivity
def sensitivity(table):
    """Least-squares slope of two pulses' peaks against their charges, in V/C."""
    t = table["time"]
    charges, peaks = [], []
    for start, stop, base, inject in SENS_PULSES:
        charge = -measure.injected_charge(t, table["current"], *inject)
        if charge <= 0:
            raise MeasureError(f"the sensitivity pulse at {start:g} s is not of the tube's (negative) sign")
        peak, _ = measure.leading_peak(t, table["shaper"], base, start, stop)
        charges.append(charge)
        peaks.append(peak)
    if charges[1] <= charges[0]:
        raise MeasureError("the second sensitivity pulse is not the larger")
    return (peaks[1] - peaks[0]) / (charges[1] - charges[0]), charges, peaks


# ---------------------------------------------------------------- one setting
def rises(t, comp, level, start, stop):
    return [time for time, rising in measure.crossings(t, comp, level, start, stop) if rising]


def high_at(t, comp, level, time):
    return float(np.interp(time, t, comp)) > level


def setting_figures(table, setting, stop, sens, delta, level):
    """Gain, common mode, and for each test pulse its charge, DA4 peak and COMP rises."""
    t, da4, threshold = table["time"], table["da4"], table["threshold"]
    step = setting["gain_step"]
    before = (step - SAMPLE, step)
    after = (step + SETTLE, step + SETTLE + SAMPLE)
    moved = measure.baseline(t, threshold, *after) - measure.baseline(t, threshold, *before)
    if abs(moved / delta - 1) > STEP_TOLERANCE:
        raise MeasureError(f"the gain step at {step:g} s moves the pins by {moved * 1e3:.3g} mV, not {delta * 1e3:.3g} mV")
    gain = -(measure.baseline(t, da4, *after) - measure.baseline(t, da4, *before)) / moved
    level_at = measure.baseline(t, threshold, *before)
    if abs(level_at / setting["threshold"] - 1) > STEP_TOLERANCE:
        raise MeasureError(f"the pins hold {level_at * 1e3:.4g} mV before {step:g} s, not the planned threshold")
    result = {"threshold": setting["threshold"], "gain": gain, "cm": measure.baseline(t, table["cm4"], *before),
              "quiet_rises": rises(t, table["comp"], level, setting["start"], setting["low"]), "pulses": []}
    for kind, fraction, begin, end in (("low", LOW, setting["low"], setting["high"]),
                                       ("high", HIGH, setting["high"], stop)):
        planned = fraction * setting["threshold"] / sens
        charge = -measure.injected_charge(t, table["current"], begin - 10e-9, end - 10e-9)
        if abs(charge / planned - 1) > CHARGE_TOLERANCE:
            raise MeasureError(f"the {kind} pulse at {begin:g} s carries {charge * 1e15:.4g} fC, not the planned {planned * 1e15:.4g} fC")
        _, window = measure._window(t, da4, begin, begin + PULSE_WINDOW)
        _, shaper = measure._window(t, table["shaper"], begin, begin + PULSE_WINDOW)
        base = measure.baseline(t, table["shaper"], begin - SAMPLE, begin)
        result["pulses"].append({"kind": kind, "fraction": fraction, "charge": charge,
                                 "overdrive": float(np.max(window)), "peak": float(np.max(shaper)) - base,
                                 "high_at_start": high_at(t, table["comp"], level, begin),
                                 "rises": rises(t, table["comp"], level, begin, end)})
    return result


def resolved(pulse):
    """The lower pulse never makes COMP rise, the higher makes it rise once; COMP low before either."""
    if pulse["high_at_start"]:
        return False
    return len(pulse["rises"]) == (1 if pulse["kind"] == "high" else 0)


def firing_ratio(low, high, sens, threshold):
    """Charge at which DA4's peak crosses zero, between the two pulses, over Vth/S; None unless they straddle it."""
    if not low["overdrive"] < 0 < high["overdrive"]:
        return None
    share = -low["overdrive"] / (high["overdrive"] - low["overdrive"])
    charge = low["charge"] + share * (high["charge"] - low["charge"])
    return charge * sens / threshold


# ---------------------------------------------------------------- bench
def threshold(folder):
    """threshold_ok and, for each threshold, DA4's overdrive and threshold gain."""
    folder = Path(folder)
    values, settings = read_plan(folder / "threshold_plan.txt")
    sens, charges, peaks = sensitivity(measure.read_table(folder / "threshold_sens.txt", ["time", "shaper", "current", "inj"]))
    if abs(values["sens"] / sens - 1) > SENS_TOLERANCE:
        raise MeasureError(f"the deck's sensitivity {values['sens'] * 1e-12:.4g} mV/fC differs from its pulses' {sens * 1e-12:.4g} mV/fC")
    table = measure.read_table(folder / "threshold.txt", ["time", "threshold", "da4", "cm4", "comp", "logic", "shaper", "current", "inj"])
    t = table["time"]
    if t[-1] < values["end"] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {t[-1]:g} s, before the planned {values['end']:g} s")
    vddd = float(np.median(table["logic"]))
    if vddd <= 0:
        raise MeasureError("the logic supply is not positive")
    level = post.LOGIC_LEVEL_FRACTION * vddd
    stops = [setting["start"] for setting in settings[1:]] + [values["end"]]
    results = [setting_figures(table, setting, stop, values["sens"], values["delta"], level)
               for setting, stop in zip(settings, stops)]

    ok = not high_at(t, table["comp"], level, t[-1])
    if not ok:
        print("* COMP is high at the end of the run")
    for result in results:
        if result["quiet_rises"]:
            print(f"* {result['threshold'] * 1e3:g} mV: COMP rose on the quiet input at "
                  f"{[round(x * 1e6, 4) for x in result['quiet_rises']]} us")
            ok = False
        for pulse in result["pulses"]:
            if not resolved(pulse):
                ok = False
                print(f"* {result['threshold'] * 1e3:g} mV, {pulse['fraction']:g} Vth/S: COMP rose "
                      f"{len(pulse['rises'])} times" + (", high before the pulse" if pulse["high_at_start"] else ""))

    post.figure("threshold_ok", 1 if ok else 0)
    post.figure("sens_mv_fc", sens * 1e-12, "mV/fC, this run's, from two pulses")
    first = results[0]
    for result in results:
        name = f"{result['threshold'] * 1e3:g} mV"
        low, high = result["pulses"]
        post.figure("overdrive_low_mv", low["overdrive"] * 1e3, f"mV, DA4's peak for 0.95 Vth/S at {name}")
        post.figure("overdrive_high_mv", high["overdrive"] * 1e3, f"mV, DA4's peak for 1.05 Vth/S at {name}")
        post.figure("threshold_gain", result["gain"], f"DA4 output per THP - THN at {name}, "
                    f"{100 * result['gain'] / first['gain']:.1f}% of the first")
        post.figure("cm_shift_mv", (result["cm"] - first["cm"]) * 1e3, f"mV, DA4's common mode at {name} against the first")
        ratio = firing_ratio(low, high, sens, result["threshold"])
        if ratio is None:
            print(f"* {name}: the two pulses do not straddle DA4's zero, so no firing charge is interpolated")
        else:
            post.figure("firing_ratio", ratio, f"charge at DA4's zero over Vth/S at {name}, interpolated")
        for pulse in (low, high):
            print(f"* {name}: {pulse['charge'] * 1e15:.3f} fC, DA3 peak {pulse['peak'] / result['threshold']:.4f} Vth, "
                  f"COMP rises {len(pulse['rises'])}")
    print(f"* sensitivity pulses {charges[0] * 1e15:.2f} and {charges[1] * 1e15:.2f} fC, "
          f"peaks {peaks[0] * 1e3:.2f} and {peaks[1] * 1e3:.2f} mV")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit("medrik.threshold: no run folder (give one or set SIGNOFF_DIR)")
    try:
        threshold(folder)
    except MeasureError as error:
        sys.exit(f"medrik.threshold: {error}")


if __name__ == "__main__":
    main()
