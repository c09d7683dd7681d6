# ----------------------------------------------------------------------------
# tests/test_threshold.py   threshold bench measurement, known answers
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

SENS = 10e-3 / 1e-15          # V/C, 10 mV/fC
CINJ = 50e-15                 # F
GAIN = 2.7                    # DA4 output per volt at its inputs
DELTA = 0.01                  # V, the gain step
VDDD = 1.2
CM = 1.98
PEAKING = 15e-9
STEP = 1e-9
THRESHOLDS = (0.1, 0.2, 0.45)
PERIOD = 3.8e-6


def plan_times(k):
    start = k * PERIOD
    return {"start": start, "gain_step": start + 0.35e-6, "low": start + 0.8e-6, "high": start + 2.3e-6}


def shaped(t, start, amplitude):
    x = np.clip((t - start) / PEAKING, 0, None)
    return amplitude * x * np.exp(1 - x)


def square(t, start, charge):
    """Current through the injection capacitor: a 2 ns square carrying -charge."""
    return np.where((t >= start) & (t < start + 2e-9), -charge / 2e-9, 0.0)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_case(folder, scale=(1.0, 1.0, 1.0), charge_error=1.0, second_rise=None, stuck_high=False):
    """A run whose DA4 subtracts scale[k] x the threshold at setting k; the rest ideal.

    The pulses peak at exactly 0.95 and 1.05 of each threshold at the shaper.
    """
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 1.3e-6 + STEP / 2, STEP)
    shaper = shaped(t, 100e-9, SENS * 10e-15) + shaped(t, 700e-9, SENS * 40e-15)
    current = square(t, 100e-9, 10e-15) + square(t, 700e-9, 40e-15)
    write(folder / "threshold_sens.txt", {"time": t, "shaper": shaper, "current": current, "inj": -np.cumsum(current) * STEP / CINJ})

    end = len(THRESHOLDS) * PERIOD
    t = np.arange(0, end + STEP / 2, STEP)
    threshold = np.zeros_like(t)
    subtracted = np.zeros_like(t)
    shaper = np.zeros_like(t)
    current = np.zeros_like(t)
    plan = [f"sens = {SENS:.9e}", f"cinj = {CINJ:.9e}", f"delta = {DELTA}", f"end = {end:.9e}"]
    for k, vth in enumerate(THRESHOLDS):
        times = plan_times(k)
        inside = t >= times["start"]
        level = np.where(t > times["gain_step"], vth + DELTA, vth)
        level = np.where(t > times["gain_step"] + 0.2e-6, vth, level)
        threshold = np.where(inside, level, threshold)
        subtracted = np.where(inside, scale[k] * level, subtracted)
        for name, fraction in (("low", 0.95), ("high", 1.05)):
            charge = fraction * vth / SENS
            shaper += shaped(t, times[name], fraction * vth)
            current += square(t, times[name], charge * charge_error)
        plan += [f"threshold{k + 1} = {vth}"] + [f"{name}{k + 1} = {value:.9e}" for name, value in times.items()]
    da4 = GAIN * (shaper - subtracted)
    comp = np.where(da4 > 0, VDDD, 0.0)
    if second_rise is not None:
        drop = (t > second_rise) & (t < second_rise + 2e-9)
        comp = np.where(drop, 0.0, comp)
    if stuck_high:
        comp = np.where(t > plan_times(1)["gain_step"], VDDD, comp)
    write(folder / "threshold.txt", {"time": t, "threshold": threshold, "da4": da4, "cm4": np.full_like(t, CM),
                                     "comp": comp, "logic": np.full_like(t, VDDD), "shaper": shaper,
                                     "current": current, "inj": -np.cumsum(current) * STEP / CINJ})
    (folder / "threshold_plan.txt").write_text("\n".join(plan) + "\n")
    return folder


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "medrik.threshold", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=", 1)
            values.setdefault(name.strip(), []).append(float(value.split()[0]))
    return values


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return make_case(tmp_path_factory.mktemp("clean"))


def test_a_clean_run_resolves_every_pulse(clean):
    done = run_post(clean)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["threshold_ok"] == [1]
    assert values["sens_mv_fc"][0] == pytest.approx(10.0, rel=1e-6)
    assert values["overdrive_low_mv"] == pytest.approx([-GAIN * 0.05 * v * 1e3 for v in THRESHOLDS], rel=1e-3)
    assert values["overdrive_high_mv"] == pytest.approx([GAIN * 0.05 * v * 1e3 for v in THRESHOLDS], rel=1e-3)
    assert values["threshold_gain"] == pytest.approx([GAIN] * 3, rel=1e-6)
    assert values["cm_shift_mv"] == pytest.approx([0.0] * 3, abs=1e-9)


def test_a_lower_pulse_that_fires_fails(tmp_path):
    # the threshold path compressed to 90% at 0.45 V: 0.95 Vth then lies above it
    done = run_post(make_case(tmp_path, scale=(1.0, 1.0, 0.9)))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["threshold_ok"] == [0]
    assert "450 mV, 0.95 Vth/S: COMP rose 1 times" in done.stdout
    assert values["threshold_gain"][2] == pytest.approx(0.9 * GAIN, rel=1e-6)
    assert values["overdrive_low_mv"][2] == pytest.approx(GAIN * 0.05 * 0.45 * 1e3, rel=1e-3)


def test_a_higher_pulse_that_stays_quiet_fails(tmp_path):
    # the threshold path 6% strong at 0.1 V: 1.05 Vth stays below it
    done = run_post(make_case(tmp_path, scale=(1.06, 1.0, 1.0)))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["threshold_ok"] == [0]
    assert "100 mV, 1.05 Vth/S: COMP rose 0 times" in done.stdout


def test_a_comparator_that_fires_twice_fails(tmp_path):
    done = run_post(make_case(tmp_path, second_rise=plan_times(1)["high"] + 14e-9))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["threshold_ok"] == [0]
    assert "200 mV, 1.05 Vth/S: COMP rose 2 times" in done.stdout


def test_a_comparator_stuck_high_fails(tmp_path):
    done = run_post(make_case(tmp_path, stuck_high=True))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["threshold_ok"] == [0]
    assert "COMP is high at the end of the run" in done.stdout


def test_pulses_off_their_planned_charge_are_refused(tmp_path):
    done = run_post(make_case(tmp_path, charge_error=1.03))
    assert done.returncode != 0
    assert "not the planned" in done.stderr
    assert "threshold_ok" not in done.stdout


def test_a_missing_file_fails(tmp_path, clean):
    for name in ("threshold_sens.txt", "threshold.txt", "threshold_plan.txt"):
        (tmp_path / name).write_text((clean / name).read_text())
    (tmp_path / "threshold.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such waveform file" in done.stderr
    assert "threshold_ok" not in done.stdout


@pytest.mark.parametrize("name, edit, words", [
    ("threshold.txt", lambda text: text.replace("\n1.0", "\nx.0", 1), "not a number"),
    ("threshold.txt", lambda text: text.replace(" comp", " compare"), "no vector 'comp'"),
    ("threshold_sens.txt", lambda text: "", "empty waveform file"),
    ("threshold_plan.txt", lambda text: text.replace("high2", "hi2"), "no high2"),
    ("threshold_plan.txt", lambda text: re.sub(r"(?m)^sens = .*$", "sens = 1.1e13", text), "differs from its pulses"),
    ("threshold_plan.txt", lambda text: text + "garbage\n", "not a 'name = value' line"),
])
def test_a_garbled_file_fails(tmp_path, clean, name, edit, words):
    for each in ("threshold_sens.txt", "threshold.txt", "threshold_plan.txt"):
        (tmp_path / each).write_text((clean / each).read_text())
    (tmp_path / name).write_text(edit((tmp_path / name).read_text()))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert words in done.stderr
    assert "threshold_ok" not in done.stdout


def test_no_folder_fails(tmp_path):
    done = run_post(tmp_path / "absent")
    assert done.returncode != 0
    assert "no run folder" in done.stderr


def test_the_firing_charge_is_interpolated_between_the_pulses(tmp_path):
    done = run_post(make_case(tmp_path, scale=(1.0, 1.02, 0.98)))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["threshold_ok"] == [1]
    assert values["firing_ratio"] == pytest.approx([1.0, 1.02, 0.98], abs=2e-3)


def test_no_firing_charge_where_the_pulses_do_not_straddle_the_threshold(tmp_path):
    done = run_post(make_case(tmp_path, scale=(1.0, 1.0, 0.9)))
    values = figures(done.stdout)
    assert len(values["firing_ratio"]) == 2
    assert "450 mV: the two pulses do not straddle" in done.stdout
