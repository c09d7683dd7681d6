# ----------------------------------------------------------------------------
# tests/test_channel.py   whole-channel verdict on generated runs
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDDD = 1.2
TIMES = {"release": 11.0e-6, "big": 14.0e-6, "small": 15.5e-6, "end": 16.5e-6}


def write_run(folder, highs, done_at=13.3e-6):
    """A channel run whose COMP is high over each (start, stop) of highs, times after the 30 fC edge."""
    t = np.arange(10e-6, TIMES["end"] + 0.1e-9, 0.2e-9)
    comp = np.zeros_like(t)
    for start, stop in highs:
        comp[(t >= TIMES["big"] + 1e-9 + start) & (t < TIMES["big"] + 1e-9 + stop)] = VDDD
    rstn = np.where(t >= TIMES["release"], VDDD, 0.0)
    done = np.where(t >= done_at, VDDD, 0.0)
    inj = -0.6 * np.clip((t - TIMES["big"]) / 2e-9, 0, 1) - 0.06 * np.clip((t - TIMES["small"]) / 2e-9, 0, 1)
    data = np.column_stack([t, comp, done, rstn, inj])
    lines = ["time comp done rstn inj"] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / "channel.txt").write_text("\n".join(lines) + "\n")
    (folder / "channel_times.txt").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))


def run(folder):
    done = subprocess.run([sys.executable, "-m", "medrik.post", "channel", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    works = [line for line in done.stdout.splitlines() if line.startswith("works")]
    return done, (float(works[0].split("=")[1].split()[0]) if works else None)


def test_one_pulse_that_falls_again_works(tmp_path):
    write_run(tmp_path, [(9e-9, 60e-9)])
    done, works = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert works == 1


@pytest.mark.parametrize("highs, why", [
    ([(9e-9, 2e-6)], "fell 0 times"),                          # latched high after the 30 fC pulse
    ([(9e-9, 260e-9)], "fell 0 times"),                        # falls, but too late
    ([], "rose 0 times"),                                      # never fires
    ([(30e-9, 80e-9)], "rose 0 times"),                        # fires late
    ([(9e-9, 60e-9), (1.52e-6, 1.55e-6)], "must not"),         # fires on the 3 fC pulse
    ([(9e-9, 30e-9), (40e-9, 70e-9)], "must not"),             # fires twice on the 30 fC pulse
    ([(-300e-9, -200e-9), (9e-9, 60e-9)], "quiet input before"),
])
def test_a_comp_that_misbehaves_fails(tmp_path, highs, why):
    write_run(tmp_path, highs)
    done, works = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert works == 0
    assert why in done.stdout


def test_a_calibration_that_never_ends_fails(tmp_path):
    write_run(tmp_path, [(9e-9, 60e-9)], done_at=20e-6)
    done, works = run(tmp_path)
    assert works == 0
    assert "DONE rose 0 times" in done.stdout


def test_a_garbled_or_missing_file_fails(tmp_path):
    write_run(tmp_path, [(9e-9, 60e-9)])
    text = (tmp_path / "channel.txt").read_text().splitlines()
    text[50] = "1.0e-05 high 0 0 0"
    (tmp_path / "channel.txt").write_text("\n".join(text) + "\n")
    done, works = run(tmp_path)
    assert done.returncode != 0 and works is None
    write_run(tmp_path, [(9e-9, 60e-9)])
    (tmp_path / "channel_times.txt").write_text("release = 11e-6\nbig = 14e-6\nend = 16.5e-6\n")
    done, works = run(tmp_path)
    assert done.returncode != 0 and "no small" in done.stderr
