# ----------------------------------------------------------------------------
# tests/test_noise.py   spectra integration and noise shares, known answers
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from medrik import noise
from medrik.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


@pytest.fixture(scope="module")
def noise_folder(tmp_path_factory):
    """The noise case with known answers, written for this module's tests."""
    folder = tmp_path_factory.mktemp("noise")
    make_cases.noise_case(folder)
    return folder


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "medrik.post", "noise", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
            for line in text.splitlines() if "=" in line and not line.startswith("*")}


# integration
F = np.logspace(3, 10, 71)


def test_white_density_integrates_to_its_bandwidth():
    assert noise.integrate(F, np.full_like(F, 2e-16)) == pytest.approx(2e-16 * (1e10 - 1e3), rel=1e-12)


def test_one_over_f_integrates_to_a_logarithm():
    assert noise.integrate(F, 1e-10 / F) == pytest.approx(1e-10 * math.log(1e7), rel=1e-12)


def test_rising_density_integrates_exactly():
    assert noise.integrate(F, 1e-30 * F ** 2) == pytest.approx(1e-30 * (1e30 - 1e9) / 3, rel=1e-9)


def test_single_pole_within_a_percent():
    # white noise through one pole at 10 MHz carries (pi/2) S0 fp, sampled at 10 points a decade
    density = 1e-14 / (1 + (F / 1e7) ** 2)
    assert noise.integrate(F, density) == pytest.approx(1e-14 * 1e7 * math.pi / 2, rel=1e-2)


def test_integration_rejects_bad_inputs():
    with pytest.raises(MeasureError, match="negative"):
        noise.integrate(F, -np.ones_like(F))
    with pytest.raises(MeasureError, match="rising"):
        noise.integrate(F[::-1], np.ones_like(F))
    with pytest.raises(MeasureError, match="two points"):
        noise.integrate(F[:1], np.ones(1))


# raw file and devices
def test_devices_are_read_whole_and_add_up(noise_folder):
    names, data = noise.read_raw(noise_folder / "noise_shaper.raw")
    frequency, total, devices = noise.device_spectra(names, data)
    assert len(devices) == 4 + make_cases.NOISE_INPUTS
    assert "xdut.xbias.xibpa_source.nsg13_hv_pmos" in devices
    assert not any(name.endswith(("_flicker", "_thermal", "_idid")) for name in devices)
    power, powers = noise.contributions(frequency, total, devices)
    expected_total, expected = make_cases.noise_answers()
    assert power == pytest.approx(expected_total, rel=1e-6)
    assert powers["xdut.xbias.xibpa_source.nsg13_hv_pmos"] == pytest.approx(
        expected["n.xdut.xbias.xibpa_source.nsg13_hv_pmos"], rel=1e-6)


def test_a_device_left_out_fails_the_sum(tmp_path, noise_folder):
    names, data = noise.read_raw(noise_folder / "noise_shaper.raw")
    keep = [index for index, name in enumerate(names) if not name.startswith("onoise_n.xdut.xpa.xinput3.")]
    with pytest.raises(MeasureError, match="do not add up"):
        noise.device_spectra([names[index] for index in keep], data[:, keep])


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:-5], "numbers where"),
    (lambda lines: [line.replace("Flags: real", "Flags: complex") for line in lines], "real plot"),
    (lambda lines: [line for line in lines if line != "Values:"], "Values"),
    (lambda lines: [line.replace("1.000000000e+03", "x.x") for line in lines], "not a number"),
    (lambda lines: [], "Variables"),
])
def test_broken_raw_files_fail(tmp_path, change, words, noise_folder):
    lines = (noise_folder / "noise_shaper.raw").read_text().splitlines()
    broken = tmp_path / "noise_shaper.raw"
    broken.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(MeasureError, match=words):
        noise.read_raw(broken)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        noise.read_raw(tmp_path / "noise_shaper.raw")


# shares and contributors
def test_share_of_known_groups():
    powers = {"rterm": 6.0, "xdut.xbias.xa.n": 1.0, "xdut.xpa.xpgate_sink.n": 1.0, "xdut.xpa.xinput1.n": 2.0}
    assert noise.share(powers, (r"^xdut\.xbias\.", r"^xdut\.xp[ad]\.xpgate_"), 10.0) == pytest.approx(20.0)
    assert noise.share(powers, (r"^rterm$",), 10.0) == pytest.approx(60.0)


def test_share_with_a_pattern_that_matches_nothing_fails():
    with pytest.raises(MeasureError, match="no device matches"):
        noise.share({"rterm": 1.0}, (r"^rterm$", r"^xdut\.xbias\."), 1.0)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_largest_groups_numbered_instances_in_both_orders(first, second):
    powers = {"xdut.xpa.xinput1.n": first, "xdut.xpa.xinput2.n": first, "rterm": 5.0, "xdut.xpa.xboost.n": second * 2.5}
    ranked = noise.largest(powers, 2)
    if first > second:
        assert ranked[0] == ("xdut.xpa.xinput*.n", 6.0, 2)
        assert ranked[1] == ("rterm", 5.0, 1)
    else:
        assert ranked[0] == ("xdut.xpa.xboost.n", 7.5, 1)
        assert ranked[1] == ("rterm", 5.0, 1)


# the bench's post script
def test_noise_post_reports_enc_shares_and_contributors(noise_folder):
    done = run_post(noise_folder)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    total, powers = make_cases.noise_answers()
    sensitivity = make_cases.NOISE_SENSITIVITY
    assert values["enc_fc"] == pytest.approx(math.sqrt(total) / sensitivity, rel=2e-3)
    assert values["cal_noise_fc"] == pytest.approx(0.05, rel=2e-3)
    bias = powers["n.xdut.xbias.xibpa_source.nsg13_hv_pmos"] + powers["n.xdut.xpa.xpgate_filter.nr1"]
    assert values["bias_share_pct"] == pytest.approx(100 * bias / total, rel=1e-4)
    assert values["termination_share_pct"] == pytest.approx(100 * powers["rterm"] / total, rel=1e-4)
    assert values["input_share_pct"] == pytest.approx(100 * powers["inputs"] / total, rel=1e-4)
    contributors = [line for line in done.stdout.splitlines() if line.startswith("* contributor")]
    assert len(contributors) == 3
    assert "rterm" in contributors[0]
    assert "xinput*" in contributors[1] and "10 devices" in contributors[1]
    assert "xpgate_filter" in contributors[2]


def test_noise_post_fails_when_spectra_and_total_disagree(tmp_path, noise_folder):
    for name in ("noise_shaper.raw", "noise_pulse.txt"):
        (tmp_path / name).write_text((noise_folder / name).read_text())
    values = (noise_folder / "noise_values.txt").read_text().splitlines()
    scaled = float(values[0].split("=")[1]) * 1.1
    (tmp_path / "noise_values.txt").write_text("\n".join([f"onoise_shaper = {scaled:.9e}"] + values[1:]) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "integrated spectra" in done.stderr
    assert " = " not in done.stdout


def test_noise_post_fails_without_the_spectra(tmp_path, noise_folder):
    for name in ("noise_values.txt", "noise_pulse.txt"):
        (tmp_path / name).write_text((noise_folder / name).read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such raw file" in done.stderr
    assert " = " not in done.stdout


# the preamp's devices, told apart by their nets
def test_the_preamp_schematic_gives_its_bias_lines_and_inputs(tmp_path):
    from medrik import post
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "preamp.sp").read_text())
    bias, inputs = post.preamp_noise_devices(tmp_path)
    assert set(bias) == {"xbias_diode", "xpgate_sink", "xpgate_diode", "xpgate_degeneration", "xpgate_filter",
                         "xpcascode_sink", "xpcascode_diode", "xpcascode_resistor"}
    assert sorted(inputs) == sorted(f"xinput{index}" for index in range(1, 11))


def test_a_bias_device_without_a_spectrum_fails(tmp_path, noise_folder):
    for name in ("noise_values.txt", "noise_pulse.txt", "noise_shaper.raw"):
        (tmp_path / name).write_text((noise_folder / name).read_text())
    cells = make_cases.NOISE_CELLS.replace(".ends preamp", "X7 pcascode pcascode pcascode_source VDDA sg13_hv_pmos w=2u l=1u\n.ends preamp")
    (tmp_path / "cells.spice").write_text(cells)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "x7" in done.stderr


def test_a_run_without_its_cells_fails(tmp_path, noise_folder):
    for name in ("noise_values.txt", "noise_pulse.txt", "noise_shaper.raw"):
        (tmp_path / name).write_text((noise_folder / name).read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0 and "cells" in done.stderr
