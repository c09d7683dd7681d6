# ----------------------------------------------------------------------------
# tests/test_overload.py   overload counts and ladder, known answers
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "medrik.post", "overload", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
            for line in text.splitlines() if "=" in line and not line.startswith("*")}


def test_a_second_pulse_in_the_middle_caps_the_ladder():
    done = run_post(CASES / "overload_middle")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pulses_lone"] == 1
    assert (values["pulses_800"], values["follow_800"]) == (1, 1)
    assert (values["pulses_1600"], values["follow_1600"]) == (2, 1)
    assert (values["pulses_3200"], values["follow_3200"]) == (1, 1)
    for charge in (800, 1600, 3200):
        assert values[f"second_ratio_{charge}"] == pytest.approx(1.0, abs=2e-3)
    assert values["max_single_fc"] == 800


def test_a_second_pulse_at_the_end_leaves_the_lower_charges():
    done = run_post(CASES / "overload_last")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pulses_1600"] == 1      # a 0.05 V lobe stays below the 110 mV threshold
    assert values["pulses_3200"] == 2
    assert values["max_single_fc"] == 1600


def test_a_small_follow_up_is_not_clean():
    done = run_post(CASES / "overload_small_follow")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["second_ratio_1600"] == pytest.approx(0.8, abs=2e-3)
    assert values["follow_1600"] == 1
    assert values["max_single_fc"] == 800


def test_a_clean_ladder_is_reported_as_a_lower_bound():
    done = run_post(CASES / "overload_clean")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["second_ratio_1600"] == pytest.approx(0.97, abs=2e-3)
    assert values["max_single_fc"] == 1600
    assert "lower bound" in done.stdout


def test_measured_charges_are_printed():
    done = run_post(CASES / "overload_middle")
    assert "* 1600: 1600.0 fC, then 30.00 fC" in done.stdout


def copy_case(tmp_path, times=None, table=None):
    source = CASES / "overload_middle"
    (tmp_path / "overload.txt").write_text(table if table is not None else (source / "overload.txt").read_text())
    (tmp_path / "overload_times.txt").write_text(times if times is not None else (source / "overload_times.txt").read_text())
    return tmp_path


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("follow", "later"), "no follow"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("charge2")), "only one of"),
    (lambda text: text.replace("stop = 4.200000e-06", "stop = 3.0e-06"), "do not fit"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(("event", "charge"))), "no large charge"),
])
def test_a_garbled_schedule_fails(tmp_path, edit, words):
    times = edit((CASES / "overload_middle" / "overload_times.txt").read_text())
    done = run_post(copy_case(tmp_path, times=times))
    assert done.returncode != 0
    assert words in done.stderr
    assert " = " not in done.stdout


def test_a_waveform_without_comp_fails(tmp_path):
    lines = (CASES / "overload_middle" / "overload.txt").read_text().splitlines()
    table = "\n".join(line.replace("comp", "bump", 1) if index == 0 else line for index, line in enumerate(lines))
    done = run_post(copy_case(tmp_path, table=table))
    assert done.returncode != 0
    assert "no vector 'comp'" in done.stderr


def test_an_empty_folder_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such" in done.stderr
    assert " = " not in done.stdout
