# ----------------------------------------------------------------------------
# tests/test_measure.py   measurements on waveforms with known answers
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from medrik import measure
from medrik.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def run_post(bench, folder):
    return subprocess.run([sys.executable, "-m", "medrik.post", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("*"):
            name, _, value = line.partition("=")
            found.setdefault(name.strip(), []).append(float(value.split()[0]))
    return found


# pulse
def test_pulse_figures_match_the_generated_answers():
    done = run_post("pulse", CASES / "pulse_good")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["sens_mv_fc"][0] == pytest.approx(11.0, rel=2e-3)
    assert values["nonlin_pct"][0] < 0.05
    assert len(values["tpeak_ns"]) == 4
    for peaking in values["tpeak_ns"]:
        assert peaking == pytest.approx(16.0, abs=0.15)


def test_inverted_chain_fails_with_a_clear_error():
    done = run_post("pulse", CASES / "pulse_inverted")
    assert done.returncode != 0
    assert "inverted chain" in done.stderr
    assert "sens_mv_fc" not in done.stdout


def test_leading_peak_is_signed_from_the_baseline():
    table = measure.read_table(CASES / "pulse_good" / "pulse4.txt")
    peak, when = measure.leading_peak(table["time"], table["shaper"], (40e-9, 95e-9), 100e-9, 400e-9)
    assert peak == pytest.approx(0.88, rel=1e-3)      # baseline of 1 mV taken off
    assert when == pytest.approx(117e-9, abs=0.15e-9)


def test_injected_charge_is_the_current_integral():
    table = measure.read_table(CASES / "pulse_good" / "pulse2.txt")
    charge = measure.injected_charge(table["time"], table["current"], 90e-9, 400e-9)
    assert charge == pytest.approx(-30e-15, rel=1e-6)


def test_edge_midpoint_of_a_falling_step():
    table = measure.read_table(CASES / "pulse_good" / "pulse1.txt")
    assert measure.edge_midpoint(table["time"], table["inj"], 90e-9, 120e-9) == pytest.approx(101e-9, abs=1e-12)


# straight-line fit
def test_fit_of_a_line_has_no_deviation():
    slope, intercept, nonlinearity = measure.linear_fit([10, 30, 55, 80], [0.11, 0.33, 0.605, 0.88])
    assert slope == pytest.approx(0.011)
    assert intercept == pytest.approx(0, abs=1e-12)
    assert nonlinearity == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("where", [1, 2, 3])
def test_fit_finds_the_largest_deviation_wherever_it_lies(where):
    # x = 0..4 on a unit line; a bump d at the centre moves the intercept by d/5 only
    peaks = np.arange(5.0)
    if where == 2:
        peaks[2] += 0.1
        expected = 100 * 0.08 / 4.02
    else:
        # unequal bumps at two places, in both orders: the larger one is reported
        peaks[where] += 0.1
        peaks[4 - where] += 0.03
        slope, intercept = np.polyfit(np.arange(5.0), peaks, 1)
        residual = np.abs(peaks - (slope * np.arange(5.0) + intercept))
        expected = 100 * residual.max() / (slope * 4 + intercept)
    _, _, nonlinearity = measure.linear_fit(np.arange(5.0), peaks)
    assert nonlinearity == pytest.approx(expected, rel=1e-9)


def test_fit_rejects_too_few_points():
    with pytest.raises(MeasureError):
        measure.linear_fit([10, 30], [0.1, 0.3])


# recovery
def test_recovery_tail_is_the_largest_excursion_either_sign():
    table = measure.read_table(CASES / "recovery" / "recovery.txt")
    t, v = table["time"], table["shaper"]
    assert measure.largest_excursion(t, v, (40e-9, 95e-9), 100e-9, 500e-9) == pytest.approx(0.1, rel=1e-3)
    assert measure.tail_excursion(t, v, (40e-9, 95e-9), 600e-9, 1.6e-6) == pytest.approx(-1.5e-3, rel=1e-2)
    assert measure.tail_excursion(t, v, (40e-9, 95e-9), 1.2e-6, 1.6e-6) == pytest.approx(0.9e-3, rel=1e-2)


def test_recovery_post_reports_percent_of_peak():
    done = run_post("recovery", CASES / "recovery")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["tail_pct"][0] == pytest.approx(1.5, rel=1e-2)
    assert values["tail_early_pct"][0] < 0.01


@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (-3e-3, 2e-3), (3e-3, -2e-3), (-2e-3, 3e-3)])
def test_largest_excursion_in_both_orders(first, second):
    t = np.linspace(0, 1e-6, 1001)
    v = first * np.exp(-(((t - 0.4e-6) / 20e-9) ** 2)) + second * np.exp(-(((t - 0.7e-6) / 20e-9) ** 2))
    assert measure.largest_excursion(t, v, (0, 0.1e-6), 0.2e-6, 0.9e-6) == pytest.approx(3e-3, rel=1e-6)


# comparator trip
def test_trip_point_is_the_mean_of_both_ramps():
    table = measure.read_table(CASES / "trip" / "trip.txt")
    trip, up, down = measure.trip_point(table["time"], table["threshold"], table["comp"], 0.6,
                                        (0.5e-6, 1.5e-6), (1.5e-6, 2.5e-6))
    assert up == pytest.approx(3e-3 + 2e-3, abs=2e-4)   # 20 ns late at 100 mV/us
    assert down == pytest.approx(3e-3 - 2e-3, abs=2e-4)
    assert trip == pytest.approx(3e-3, abs=1e-4)


def test_trip_point_fails_when_comp_never_toggles():
    t = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError, match="does not"):
        measure.trip_point(t, t, np.zeros_like(t), 0.6, (0, 1e-6), (1e-6, 2e-6))


# bad files
@pytest.mark.parametrize("name, words", [
    ("missing.txt", "no such"), ("empty.txt", "empty"), ("header_only.txt", "fewer than two"),
    ("garbled.txt", "not a number"), ("ragged.txt", "values for"), ("backwards.txt", "backwards")])
def test_bad_waveform_files_fail_clearly(name, words):
    with pytest.raises(MeasureError, match=words):
        measure.read_table(CASES / "broken" / name)


def test_missing_vector_is_named():
    with pytest.raises(MeasureError, match="no vector 'comp'"):
        measure.read_table(CASES / "recovery" / "recovery.txt", ["time", "comp"])


@pytest.mark.parametrize("bench", ["pulse", "noise", "recovery", "calib", "channel", "supply", "startup"])
def test_post_on_an_empty_folder_fails(bench, tmp_path):
    done = run_post(bench, tmp_path)
    assert done.returncode != 0
    assert "no such" in done.stderr
    assert " = " not in done.stdout


def test_window_outside_the_waveform_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.baseline(t, t, 0.5e-6, 2e-6)


# ---------------------------------------------------------------- where the cells come from
def test_the_pulse_label_names_each_extracted_cell(tmp_path):
    from medrik import post
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n* core, extracted by Magic\n.subckt core A B\n.ends\n"
                                          "* preamp, extracted by Magic\n.subckt preamp A\n.ends\n.subckt da4 A\n.ends\n")
    assert post.cell_sources(tmp_path) == "extracted core and preamp, schematic elsewhere"
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n.subckt core A B\n.ends\n")
    assert post.cell_sources(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(MeasureError):
        post.cell_sources(tmp_path)
