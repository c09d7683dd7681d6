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


# ---------------------------------------------------------------- device stress in the preamp
def test_the_clamp_carries_the_largest_stress_of_the_ladder():
    done = run_post(CASES / "overload_clean")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["vds_max_v"] == pytest.approx(3.91, abs=1e-6)
    assert values["vgs_max_v"] == pytest.approx(1.31, abs=1e-6)
    assert "drain-source 3.910 V at Xclamp" in done.stdout


def stress_table(**nets):
    import numpy as np
    t = np.linspace(0, 1e-6, 11)
    table = {"time": t}
    for name, value in nets.items():
        table[name if name in ("in", "out", "vdda") else f"v(xdut.xpa.{name})"] = np.asarray(value, float) + 0 * t
    return table


def test_a_device_driven_backwards_counts_from_its_lower_end():
    import numpy as np
    from medrik.netlist import Mos
    from medrik.post import device_stress
    # NMOS whose schematic source rises above its drain; PMOS whose gate falls below its source
    spike = np.where(np.arange(11) == 6, 3.0, 0.5)
    table = stress_table(vdda=3.3, a=spike, b=0.4, g=2.0, p=3.3, q=1.0)
    devices = [Mos("Xn", "b", "g", "a", "vss", "sg13_hv_nmos"), Mos("Xp", "q", "in", "p", "vdda", "sg13_hv_pmos")]
    table["in"] = np.full(11, 0.2)
    (ds, ds_device, ds_time), (gs, gs_device, _) = device_stress(table, devices)
    assert (round(ds, 6), ds_device) == (2.6, "Xn")      # the NMOS's source spikes 2.6 V above its drain
    assert ds_time == pytest.approx(0.6e-6)
    assert (round(gs, 6), gs_device) == (3.1, "Xp")      # source 3.3 V, gate 0.2 V
    (ds, _, at), (gs, _, _) = device_stress(table, devices[:1])
    assert ds == pytest.approx(2.6) and at == pytest.approx(0.6e-6)
    assert gs == pytest.approx(1.6)        # gate 2.0 against the lower end at 0.4 V


def test_a_net_missing_from_the_run_or_no_device_fails():
    from medrik.measure import MeasureError
    from medrik.netlist import Mos
    from medrik.post import device_stress
    table = stress_table(vdda=3.3, a=1.0)
    with pytest.raises(MeasureError, match="net b"):
        device_stress(table, [Mos("Xn", "b", "a", "vss", "vss", "sg13_hv_nmos")])
    with pytest.raises(MeasureError, match="no transistors"):
        device_stress(table, [])


def test_a_run_without_the_preamp_file_fails(tmp_path):
    import shutil
    for name in ("overload.txt", "overload_times.txt"):
        shutil.copy(CASES / "overload_clean" / name, tmp_path / name)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "overload_preamp.txt" in done.stderr
