# ----------------------------------------------------------------------------
# tests/test_supply.py   idle supply current on generated runs
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDDD = 1.2
TIMES = {"release": 0.3e-6, "quiet": 3.0e-6}


def write_run(folder, analog=4.2e-3, digital=0.2e-3, done_at=2.6e-6, sign=1.0):
    """Currents with a start-up surge and calibration activity before the quiet window, idle values in it."""
    t = np.arange(0, 4.1e-6, 0.5e-9)
    surge = 5e-3 * np.exp(-t / 0.1e-6)
    busy = np.where((t > TIMES["release"]) & (t < done_at), 1e-3 * (np.sin(t / 37e-9) > 0), 0.0)
    idda = sign * (analog + surge + busy)
    iddd = digital + 0.5 * busy
    rstn = np.where(t >= TIMES["release"], VDDD, 0.0)
    done = np.where(t >= done_at, VDDD, 0.0)
    data = np.column_stack([t, idda, iddd, done, rstn])
    lines = ["time idda iddd done rstn"] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / "supply.txt").write_text("\n".join(lines) + "\n")
    (folder / "supply_times.txt").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))


def run(folder):
    done = subprocess.run([sys.executable, "-m", "medrik.post", "supply", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    found = [line for line in done.stdout.splitlines() if line.startswith("idd_ma")]
    return done, (float(found[0].split("=")[1].split()[0]) if found else None)


@pytest.mark.parametrize("analog, digital", [(4.2e-3, 0.2e-3), (2.1e-3, 0.4e-3)])
def test_the_idle_current_is_the_sum_over_the_quiet_window(tmp_path, analog, digital):
    write_run(tmp_path, analog, digital)
    done, idd = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert idd == pytest.approx((analog + digital) * 1e3, rel=1e-3)


def test_a_calibration_still_running_in_the_window_fails(tmp_path):
    write_run(tmp_path, done_at=3.3e-6)
    done, idd = run(tmp_path)
    assert done.returncode != 0 and idd is None


def test_a_current_of_the_wrong_sign_fails(tmp_path):
    write_run(tmp_path, sign=-1.0)
    done, idd = run(tmp_path)
    assert done.returncode != 0 and "wrong sign" in done.stderr


def test_a_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "supply.txt").read_text().splitlines()
    (tmp_path / "supply.txt").write_text("\n".join(lines[:100] + ["1e-7 4e-3 2e-4"] + lines[101:]) + "\n")
    done, idd = run(tmp_path)
    assert done.returncode != 0 and idd is None
