# ----------------------------------------------------------------------------
# tests/test_startup.py   start-up settling against the operating point
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
OPERATING = {"in": 0.9, "inb": 0.9, "papd": 0.002, "cm2": 1.65, "cm3": 1.65, "cm4": 1.65, "dacgate": 0.7,
             "idda": 4.3e-3}
END = 12e-6


def write_run(folder, settle=4e-6, drift=None, reference=None, end=END):
    """Every node reaches its operating point exponentially, 1 us after the ramp, with settle as its 0.5 us scale.

    drift = (node, tau, short): that node instead still approaches its value with time constant tau,
    short volts away at the run's end.
    """
    t = np.arange(0, end + 1e-9, 5e-9)
    columns = {}
    for name, target in OPERATING.items():
        wave = target * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / (settle / 10)))
        if drift and drift[0] == name:
            wave = target - drift[2] * np.exp(-(t - end) / drift[1])
        columns[name] = wave
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    (folder / "startup_times.txt").write_text(f"ramp = 0\nend = {END}\n")
    op = dict(OPERATING, **(reference or {}))
    (folder / "startup_op.txt").write_text("".join(f"{name} = {value}\n" for name, value in op.items()))
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def run(folder):
    done = subprocess.run([sys.executable, "-m", "medrik.post", "startup", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    found = [line for line in done.stdout.splitlines() if line.startswith("settle_us")]
    return done, (float(found[0].split("=")[1].split()[0]) if found else None)


def test_nodes_that_reach_their_operating_point_settle(tmp_path):
    write_run(tmp_path, settle=4e-6)
    done, settle = run(tmp_path)
    assert done.returncode == 0, done.stderr
    # the slowest band is the DAC gate: 1 mV of 0.7 V, ln(700) scales of 0.4 us after 1 us
    assert settle == pytest.approx(1 + 0.4 * np.log(700), abs=0.02)


def test_a_slow_settling_is_measured_not_hidden(tmp_path):
    write_run(tmp_path, settle=8e-6)
    done, settle = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert settle == pytest.approx(1 + 0.8 * np.log(700), abs=0.03)


def test_a_node_drifting_with_a_170_us_time_constant_fails(tmp_path):
    # the coupling capacitor through Rf: 112 mV short at the end of the run, flat over its last 0.5 us
    write_run(tmp_path, drift=("in", 170e-6, 0.112))
    done, settle = run(tmp_path)
    assert done.returncode != 0 and settle is None
    assert "not settled" in done.stderr


def test_a_node_that_settles_elsewhere_than_its_operating_point_fails(tmp_path):
    write_run(tmp_path, reference={"cm3": 1.70})
    done, settle = run(tmp_path)
    assert done.returncode != 0 and "not settled" in done.stderr


def test_a_run_cut_short_or_a_missing_reference_fails(tmp_path):
    write_run(tmp_path, end=8e-6)
    done, _ = run(tmp_path)
    assert done.returncode != 0
    write_run(tmp_path)
    (tmp_path / "startup_op.txt").write_text("in = 0.9\n")
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "no inb" in done.stderr
    (tmp_path / "startup_op.txt").write_text("in 0.9\n")
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "not a 'name = value' line" in done.stderr


def test_an_operating_point_from_a_transient_start_is_no_reference(tmp_path):
    # a failed op falls back on the transient's time-zero sources: supplies at zero, everything off
    write_run(tmp_path, reference={name: 0.0 for name in OPERATING})
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                      "Note: Transient op finished successfully\n")
    done, settle = run(tmp_path)
    assert done.returncode != 0 and "transient start" in done.stderr
    (tmp_path / "run.log").unlink()
    done, settle = run(tmp_path)
    assert done.returncode != 0 and "no simulator log" in done.stderr
