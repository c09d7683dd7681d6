# ----------------------------------------------------------------------------
# tests/test_calib_bench.py   calibration bench's start and schedule
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from medrik import calib
from medrik.measure import MeasureError


def evaluate(vector, times):
    points = np.array([float(word) for word in vector.strip("[] ").split()]).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0), "PWL times must increase"
    return np.interp(times, points[:, 0], points[:, 1])


@pytest.mark.parametrize("seed, chosen, start", [("", "", "ramp"), ("3", "", "op"), ("", "op", "op"),
                                                  ("3", "ramp", "ramp")])
def test_mismatch_samples_start_from_the_operating_point(monkeypatch, seed, chosen, start):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setenv("MEDRIK_CALIB_START", chosen)
    assert calib.start_of_run() == start


def test_an_unknown_start_fails(monkeypatch):
    monkeypatch.setenv("MEDRIK_CALIB_START", "warm")
    with pytest.raises(MeasureError, match="warm"):
        calib.start_of_run()


def test_a_ramp_start_holds_reset_for_10_us_after_the_supplies_are_valid():
    times = calib.schedule("ramp")
    vectors = calib.sources("ramp", times, 3.3, 1.2)
    assert evaluate(vectors["vdda"], [0, 0.5e-6, 1e-6, 5e-6]) == pytest.approx([0, 1.65, 3.3, 3.3])
    assert times["release"] - calib.RAMP == pytest.approx(10e-6)
    assert evaluate(vectors["vrstctl"], [times["release"] - 1e-9, times["release"] + 2e-9]) == pytest.approx([0, 1])


def test_an_operating_point_start_runs_the_same_schedule_earlier_from_a_decided_comparator():
    ramp, op = calib.schedule("ramp"), calib.schedule("op")
    assert {name: ramp[name] - op[name] for name in ramp} == pytest.approx({name: calib.EARLIER for name in ramp})
    vectors = calib.sources("op", op, 3.3, 1.2)
    assert evaluate(vectors["vdda"], [0, 1e-6, op["end"]]) == pytest.approx([3.3, 3.3, 3.3])
    times = [0, op["pre_start"], op["pre_turn"], op["pre_end"]]
    threshold = evaluate(vectors["vthp"], times) - evaluate(vectors["vthn"], times)
    assert threshold == pytest.approx([calib.START_THRESHOLD, calib.PRE_SPAN, -calib.PRE_SPAN, calib.PRE_SPAN])
    assert calib.START_THRESHOLD > calib.PRE_SPAN      # above the first ramp's start: no crossing on the way
    assert evaluate(vectors["vinj"], [op["pulse"], op["pulse"] + 5e-9]) == pytest.approx([0, -0.6])


def test_the_logic_image_must_be_built(tmp_path, monkeypatch):
    monkeypatch.setattr(calib, "COSIM", tmp_path / "none.inc")
    with pytest.raises(MeasureError, match="make rtl"):
        calib.logic_model(tmp_path)
    card = tmp_path / "card.inc"
    card.write_text('.model sar d_cosim sim_args=["/nowhere/sar_cosim.vvp"]\n')
    monkeypatch.setattr(calib, "COSIM", card)
    with pytest.raises(MeasureError, match="no built logic image"):
        calib.logic_model(tmp_path)
