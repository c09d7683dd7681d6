# ----------------------------------------------------------------------------
# tests/test_sweeps.py   model sweeps: math and report on known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from medrik import measure, sweeps
from medrik.measure import MeasureError


# ---------------------------------------------------------------- ion tail
@pytest.mark.parametrize("t0, expected", [(5e-9, 9.94136e-6), (10e-9, 7.28191e-6), (20e-9, 5.77078e-6)])
def test_ion_current_known_answers(t0, expected):
    assert sweeps.ion_current(t0) == pytest.approx(expected, rel=1e-5)


def test_ion_current_carries_80_fc_in_20_ns():
    for t0 in sweeps.ION_T0:
        current = sweeps.ion_current(t0)
        t = np.linspace(0, 20e-9, 200001)
        charge = np.trapezoid(current / (1 + t / t0), t)
        assert charge == pytest.approx(80e-15, rel=1e-6)


def test_ion_current_refuses_zero_t0():
    with pytest.raises(MeasureError):
        sweeps.ion_current(0)


# ---------------------------------------------------------------- linearity
def test_deviation_known_answer_inside_range():
    # symmetric charges: the middle point moves only the intercept, by d/3
    nominal = [10, 45, 80]
    peaks = [100e-3, 480e-3, 800e-3]
    slope, intercept, nonlinearity, deviations = sweeps.line_deviation(nominal, nominal, peaks, 10, 80)
    assert slope == pytest.approx(10e-3)
    assert intercept == pytest.approx(10e-3)
    full_scale = 810e-3
    assert deviations == pytest.approx([-100 / 81, 200 / 81, -100 / 81])
    assert nonlinearity == pytest.approx(100 * 20e-3 / full_scale)
    assert nonlinearity == pytest.approx(measure.linear_fit(nominal, peaks)[2])


def test_deviation_outside_range_uses_the_range_line():
    nominal = [2, 10, 20, 40, 80, 100]
    peaks = [10e-3 * q for q in nominal]
    peaks[-1] *= 0.95
    _, _, nonlinearity, deviations = sweeps.line_deviation(nominal, nominal, peaks, 10, 80)
    assert nonlinearity == pytest.approx(0, abs=1e-9)
    assert deviations[-1] == pytest.approx(-100 * 50e-3 / 800e-3)
    assert deviations[0] == pytest.approx(0, abs=1e-9)
    _, _, whole, _ = sweeps.line_deviation(nominal, nominal, peaks, 2, 100)
    assert whole > 1


def test_deviation_selects_by_nominal_and_fits_measured_charge():
    nominal = [10, 45, 80, 100]
    measured = [11, 49.5, 88, 110]            # a cap 10% large
    peaks = [110e-3, 495e-3, 880e-3, 0.5]
    slope, _, nonlinearity, _ = sweeps.line_deviation(nominal, measured, peaks, 10, 80)
    assert slope == pytest.approx(10e-3)
    assert nonlinearity == pytest.approx(0, abs=1e-9)


def test_deviation_refuses_ragged_input():
    with pytest.raises(MeasureError):
        sweeps.line_deviation([10, 20, 30], [10, 20], [1, 2, 3], 10, 80)


# ---------------------------------------------------------------- efficiency
def test_efficiency_known_answers():
    assert sweeps.efficiency(25, 100) == pytest.approx((0.25, math.sqrt(0.25 * 0.75 / 100)))
    assert sweeps.efficiency(50, 100) == pytest.approx((0.5, 0.05))
    assert sweeps.efficiency(0, 50) == (0.0, 0.0)
    assert sweeps.efficiency(50, 50) == (1.0, 0.0)


def test_efficiency_refuses_bad_counts():
    for hits, pulses in ((1, 0), (51, 50), (-1, 50)):
        with pytest.raises(MeasureError):
            sweeps.efficiency(hits, pulses)


def test_scan_thresholds_span_four_sigma():
    points = sweeps.scan_thresholds(10, 0.8)
    assert len(points) == 17
    assert points[0] == pytest.approx(6.8)
    assert points[-1] == pytest.approx(13.2)
    assert points[8] == pytest.approx(10)


def test_scan_schedule_repeats_and_draws_anew():
    times, nominal, drawn = sweeps.scan_schedule([0.1, 0.2], 0.01, 500, seed=3)
    assert list(nominal[:500]) == [0.1] * 500 and list(nominal[500:]) == [0.2] * 500
    offsets = drawn - nominal
    assert np.std(offsets) == pytest.approx(0.01, rel=0.1)
    assert len(set(np.round(offsets, 12))) == 1000
    assert np.allclose(np.diff(times), sweeps.SCAN_PERIOD)
    again = sweeps.scan_schedule([0.1, 0.2], 0.01, 500, seed=3)[2]
    assert np.array_equal(drawn, again)


# ---------------------------------------------------------------- s-curve
def s_curve(x, middle, sigma):
    return [0.5 * math.erfc((value - middle) / (math.sqrt(2) * sigma)) for value in x]


def test_s_curve_fit_exact_curve():
    x = sweeps.scan_thresholds(10, 0.8)
    middle, width = sweeps.s_curve_fit(x, s_curve(x, 10.3, 0.8))
    assert middle == pytest.approx(10.3, abs=1e-6)
    assert width == pytest.approx(1.6, rel=1e-5)


def test_s_curve_fit_order_of_points():
    x = sweeps.scan_thresholds(30, 1.2)
    y = s_curve(x, 29.5, 0.6)
    forward = sweeps.s_curve_fit(x, y)
    backward = sweeps.s_curve_fit(x[::-1], y[::-1])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(1.2, rel=1e-5)


def test_s_curve_fit_binomial_sample():
    rng = np.random.default_rng(7)
    x = sweeps.scan_thresholds(10, 0.8, step=0.25)
    y = [rng.binomial(200, p) / 200 for p in s_curve(x, 10, 0.8)]
    middle, width = sweeps.s_curve_fit(x, y)
    assert middle == pytest.approx(10, abs=0.1)
    assert width == pytest.approx(1.6, rel=0.1)


def test_s_curve_fit_refuses_partial_or_rising_curves():
    x = sweeps.scan_thresholds(10, 0.8)
    with pytest.raises(MeasureError):
        sweeps.s_curve_fit(x, s_curve(x, 14, 0.8))
    with pytest.raises(MeasureError):
        sweeps.s_curve_fit(x, [1 - y for y in s_curve(x, 10, 0.8)])
    with pytest.raises(MeasureError):
        sweeps.s_curve_fit(x[:3], s_curve(x, 10, 0.8)[:3])


# ---------------------------------------------------------------- detections
def comp_wave(times, fired, high=1.2):
    t = np.arange(0, times[-1] + 400e-9, 1e-9)
    comp = np.zeros_like(t)
    for at, fire in zip(times, fired):
        if fire:
            comp[(t >= at + 15e-9) & (t < at + 25e-9)] = high
    return t, comp


def test_count_detections_per_window():
    times = np.array([300e-9, 900e-9, 1500e-9])
    t, comp = comp_wave(times, [True, False, True])
    counts, stray = sweeps.count_detections(t, comp, 1.2, times)
    assert counts == [1, 0, 1]
    assert stray == 0


def test_count_detections_stray_and_stuck():
    times = np.array([300e-9, 900e-9])
    t, comp = comp_wave(times, [False, False])
    comp[(t > 700e-9) & (t < 710e-9)] = 1.2
    assert sweeps.count_detections(t, comp, 1.2, times) == ([0, 0], 1)
    comp[(t > 850e-9) & (t < 1000e-9)] = 1.2
    with pytest.raises(MeasureError):
        sweeps.count_detections(t, comp, 1.2, times)


# ---------------------------------------------------------------- decks
def test_replace_line_needs_exactly_one():
    assert sweeps.replace_line("Va 1 0 1\nVb 2 0 1", "Vb", "Vb 2 0 5") == "Va 1 0 1\nVb 2 0 5"
    with pytest.raises(MeasureError):
        sweeps.replace_line("Va 1 0 1", "Vb", "Vb 2 0 5")
    with pytest.raises(MeasureError):
        sweeps.replace_line("Vb 1 0 1\nvb 2 0 1", "Vb", "Vb 2 0 5")


def test_recovery_body_sets_the_ion_tail(tmp_path):
    body = sweeps.recovery_body(tmp_path, tmp_path / "channel_model.sp", 5e-9, 9.94136e-6)
    assert ".param t0ion = 5e-09" in body
    assert ".param i0ion = 9.94136e-06" in body
    assert ".control" not in body.lower() and ".nodeset" not in body.lower()
    assert f".include {tmp_path / 'channel_model.sp'}" in body


# ---------------------------------------------------------------- report
def write_corner(run, bench, corner, log, table=None):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    if table is not None:
        (folder / f"{bench}.csv").write_text(table)
        (folder / "parameters.csv").write_text("parameter,value\nrf,360000\n")


LINEARITY_TABLE = "charge_nominal_fc,charge_fc,peak_mv,dev_10_80_pct,dev_2_100_pct\n10,10.1,101,0.1,0.2\n"


def test_report_keeps_failed_missing_and_missed_corners(tmp_path):
    run = tmp_path / "linearity"
    write_corner(run, "linearity", "tt",
                 "sens_mv_fc = 10.1   $ mV/fC\nnonlin_10_80_pct = 0.5\nnonlin_2_100_pct = 1.2\n", LINEARITY_TABLE)
    write_corner(run, "linearity", "ss_hot", "medrik.sweeps linearity: ngspice failed on charges\n")
    write_corner(run, "linearity", "ff_cold",
                 "sens_mv_fc = 13.5\nnonlin_10_80_pct = 2.5\nnonlin_2_100_pct = 3\n", LINEARITY_TABLE)
    text, bad = sweeps.report_text("linearity", run, sweeps.CORNERS, sweeps.specification_limits(),
                                   stamp="now", revision="test")
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `python3 -m medrik.sweeps report linearity")
    assert "model" in lines[0]
    table = lines[lines.index("| Limit | 8.8 to 13.2 | at most 2 | none |  |") + 1:]
    table = table[:table.index("")]
    rows = {line.split("|")[1].strip(): line for line in table}
    assert rows["tt"].rstrip(" |").endswith("met")
    assert "run failed" in rows["ss_hot"] and "ngspice failed on charges" in rows["ss_hot"]
    assert "not run" in rows["ss_cold"]
    assert "miss" in rows["ff_cold"] and "sens_mv_fc above 13.2" in rows["ff_cold"]
    assert "nonlin_10_80_pct above 2" in rows["ff_cold"]
    assert bad == 3


def test_report_counts_a_garbled_figure_as_failed(tmp_path):
    run = tmp_path / "peaking"
    write_corner(run, "peaking", "tt", "tpeak_min_ns = 13.4\ntpeak_max_ns = many\n",
                 "charge_nominal_fc,charge_fc,tpeak_ns\n2,2,13.4\n")
    state = sweeps.read_corner(run, "peaking", "tt")
    assert state["status"] == "failed"


def test_report_below_limit_and_reported_only(tmp_path):
    run = tmp_path / "peaking"
    write_corner(run, "peaking", "tt", "tpeak_min_ns = 11.5\ntpeak_max_ns = 13\n",
                 "charge_nominal_fc,charge_fc,tpeak_ns\n2,2,11.5\n")
    text, bad = sweeps.report_text("peaking", run, ["tt"], sweeps.specification_limits(), stamp="now",
                                   revision="test")
    assert "tpeak_min_ns below 12" in text and bad == 1


def test_judge_both_sides():
    assert sweeps.judge(5, (1, 10)) == ""
    assert sweeps.judge(0.5, (1, 10)) == "below 1"
    assert sweeps.judge(11, (1, 10)) == "above 10"
    assert sweeps.judge(11, (None, None)) == ""
    assert sweeps.judge(float("nan"), (1, 10)) == "not a number"


def test_report_refuses_unknown_bench_and_run(tmp_path):
    with pytest.raises(MeasureError):
        sweeps.report("nothing", tmp_path)
    with pytest.raises(MeasureError):
        sweeps.report("linearity", tmp_path / "absent")


# ---------------------------------------------------------------- ENC of the same run
def fake_noise_run(noise_text, sensitivity=10e-3, charge=30.0):
    """A stand-in for ngspice that writes the noise deck's two files."""
    def run(folder, path, name):
        assert "noise v(xdut.d3p, xdut.d3n)" in path.read_text()
        (folder / "enc_values.txt").write_text(noise_text)
        t = np.arange(0, 500e-9, 0.5e-9)
        x = np.clip((t - 101e-9) / 15e-9, 0, None)
        shaper = sensitivity * charge * x * np.exp(1 - x)
        current = np.where((t >= 100e-9) & (t < 102e-9), -charge * 1e-15 / 2e-9, 0.0)
        inj = -0.6 * np.clip((t - 100e-9) / 2e-9, 0, 1)
        rows = ["time shaper current inj"] + [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in
                                               zip(t, shaper, current, inj)]
        (folder / "enc_pulse.txt").write_text("\n".join(rows) + "\n")
        return ""
    return run


def test_the_scan_takes_its_enc_from_noise_in_the_same_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps.deck, "run_ngspice", fake_noise_run("onoise_shaper = 8e-3\n"))
    monkeypatch.setattr(sweeps.deck, "bench_body", lambda name: ".include x\n.control\nnoise\n.endc\n")
    enc = sweeps.enc_here(tmp_path, tmp_path / "header.spice", "")
    assert enc == pytest.approx(0.8, rel=0.01)          # 8 mV rms at 10 mV/fC
    assert ".control\nnoise\n.endc" not in (tmp_path / "enc.sp").read_text()


@pytest.mark.parametrize("text", ["onoise_shaper = -1e-3\n", "other = 1\n", "onoise_shaper 8e-3\n"])
def test_a_missing_or_garbled_noise_figure_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(sweeps.deck, "run_ngspice", fake_noise_run(text))
    monkeypatch.setattr(sweeps.deck, "bench_body", lambda name: "")
    with pytest.raises(MeasureError):
        sweeps.enc_here(tmp_path, tmp_path / "header.spice", "")
