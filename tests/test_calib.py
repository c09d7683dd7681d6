# ----------------------------------------------------------------------------
# tests/test_calib.py   calibration figures on a generated run
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDDD = 1.2
SENSITIVITY = 11e-3
TIMES = {"pre_start": 5.5e-6, "pre_turn": 7.5e-6, "pre_end": 9.5e-6, "release": 11.0e-6, "post_up": 13.6e-6,
         "post_down": 14.4e-6, "post_end": 15.2e-6, "pulse": 15.4e-6, "end": 15.75e-6}


def ramps(t, start, top, end, span):
    """Threshold ramp from -span/2 to +span/2 and back (down first for a negative span), zero elsewhere."""
    up = np.interp(t, [start, top], [-span / 2, span / 2])
    down = np.interp(t, [top, end], [span / 2, -span / 2])
    return np.where((t >= start) & (t <= top), up, np.where((t > top) & (t <= end), down, 0.0))


def write_run(folder, pre, post, release=11.0e-6, cycles=22.5):
    """A calibration run whose trips lie exactly at pre and post volts of threshold."""
    t = np.arange(0, TIMES["end"] + 0.25e-9, 0.5e-9)
    threshold = ramps(t, TIMES["pre_start"], TIMES["pre_turn"], TIMES["pre_end"], -0.15)
    threshold += ramps(t, TIMES["post_up"], TIMES["post_down"], TIMES["post_end"], 0.0125)
    trip = np.where(t < release, pre, post)
    comp = np.where(threshold < trip, VDDD, 0.0)
    rstn = np.where(t >= release, VDDD, 0.0)
    done = np.where(t >= release + cycles * 100e-9, VDDD, 0.0)
    x = np.clip((t - TIMES["pulse"] - 1e-9) / 15e-9, 0, None)
    shaper = SENSITIVITY * 30 * x * np.exp(1 - x)
    current = np.where((t >= TIMES["pulse"]) & (t < TIMES["pulse"] + 2e-9), -30e-15 / 2e-9, 0.0)
    inj = -0.6 * np.clip((t - TIMES["pulse"]) / 2e-9, 0, 1)
    names = ["time", "threshold", "comp", "rstn", "done", "shaper", "current", "inj"]
    data = np.column_stack([t, threshold, comp, rstn, done, shaper, current, inj])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / "calib.txt").write_text("\n".join(lines) + "\n")
    (folder / "calib_times.txt").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))


def run(folder):
    done = subprocess.run([sys.executable, "-m", "medrik.post", "calib", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("*"):
            name, _, value = line.partition("=")
            values[name.strip()] = float(value.split()[0])
    return done, values


@pytest.mark.parametrize("post", [-3.3e-3, 3.3e-3, -0.55e-3, 0.55e-3])
def test_residual_is_a_magnitude_with_the_signed_value_beside_it(tmp_path, post):
    write_run(tmp_path, -20e-3, post)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["residual_fc"] == pytest.approx(abs(post) / SENSITIVITY, rel=0.02)
    assert values["residual_signed_fc"] == pytest.approx(post / SENSITIVITY, rel=0.02)
    assert values["offset_pre_fc"] == pytest.approx(-20e-3 / SENSITIVITY, rel=0.01)
    assert values["cal_cycles"] == pytest.approx(22.5, abs=0.01)


def test_a_search_stuck_at_code_zero_reads_a_large_residual(tmp_path):
    # about -8 fC left after DONE: it must read 8 fC, never a small or negative figure
    write_run(tmp_path, 0.0, -0.088 + 0.00625 - 1e-3)
    done, values = run(tmp_path)
    assert done.returncode != 0 or values["residual_fc"] > 0.3


def test_reset_released_early_fails(tmp_path):
    write_run(tmp_path, -20e-3, 1e-3, release=3.0e-6)
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert "scheduled" in done.stderr
