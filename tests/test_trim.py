# ----------------------------------------------------------------------------
# tests/test_trim.py   trim bench schedule and figures on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from medrik import trim
from medrik.measure import MeasureError

VDDD = 1.2
SENSITIVITY = 11e-3      # V/fC at the shaper
LSB = 2.8e-3             # V of threshold a code
OFFSET = 1.5e-3          # V of threshold at code 32
DELAY = 10e-9            # comparator delay on the ramps
HYSTERESIS = {0.0: 0.0, 1e-6: 1.1e-3, 2e-6: 2.2e-3}   # V of threshold


def evaluate(vector, times):
    """Value of an ngspice PWL vector string at the given times."""
    numbers = [float(word) for word in vector.strip("[] ").split()]
    points = np.array(numbers).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0), "PWL times must increase"
    return np.interp(times, points[:, 0], points[:, 1])


def synthetic_run(plan, sources, pulse, end, hysteresis=HYSTERESIS, sign=1.0, lsb_out=0.0115,
                  cal_extra=0.0, leak_extra=0.0, lsb=LSB):
    """Threshold, COMP, DA4's output and a 30 fC pulse as an ideal chain would give them.

    DA4's output is lsb_out (code - 32) - 0.5 lsb_out CAL + gain threshold, plus
    cal_extra with CAL high, and 4 mV plus leak_extra with CAL high while the
    input current flows, which sets 30 mV at DA3's inputs.
    """
    t = np.arange(0, end, 0.1e-9)
    threshold = evaluate(sources["vthp"], t) - evaluate(sources["vthn"], t)
    code = sum(np.round(evaluate(sources[f"vt{bit}"], t) / VDDD) * 2 ** bit for bit in range(6))
    cal = np.round(evaluate(sources["vcals"], t) / VDDD)
    leak = evaluate(sources["ileak"], t) / trim.LEAK
    ihys = evaluate(sources["iihys"], t)
    da4 = lsb_out * (code - 32) + 2e-5 - 0.5 * lsb_out * cal - 4.1 * threshold + cal * cal_extra \
        + leak * (0.004 + cal * leak_extra)
    da3in = 1e-5 + 0.03 * leak * (1 - cal)
    trip = OFFSET + sign * lsb * (code - 32)
    width = np.interp(ihys, [0, 1e-6, 2e-6], [hysteresis[0.0], hysteresis[1e-6], hysteresis[2e-6]])
    comp = np.zeros_like(t)
    state = 1.0
    lag = int(round(DELAY / 0.1e-9))
    for index in range(len(t)):
        seen = threshold[max(index - lag, 0)]
        if state and seen > trip[index] + width[index] / 2:
            state = 0.0
        elif not state and seen < trip[index] - width[index] / 2:
            state = 1.0
        comp[index] = state * VDDD
    x = np.clip((t - pulse - 1e-9) / 15e-9, 0, None)
    shaper = SENSITIVITY * 30 * x * np.exp(1 - x)
    # 30 fC over 2 ns, as the derivative of the charge so that its integral does not hang on the grid
    current = np.gradient(-30e-15 * np.clip((t - pulse) / 2e-9, 0, 1), t)
    inj = -0.6 * np.clip((t - pulse) / 2e-9, 0, 1)
    return {"time": t, "threshold": threshold, "comp": comp, "shaper": shaper, "current": current, "inj": inj,
            "da4": da4, "da3in": da3in}


def ideal_plan():
    plan = trim.segments()
    sources, pulse, end = trim.schedule(plan, VDDD)
    return plan, sources, pulse, end


def as_dict(result):
    found = {}
    for name, value, _ in result:
        found.setdefault(name, []).append(value)
    return found


def test_schedule_sets_each_code_and_current_during_its_ramps():
    plan, sources, pulse, end = ideal_plan()
    for index, segment in enumerate(plan):
        middle = segment.begin + segment.ramp
        code = sum(round(float(evaluate(sources[f"vt{bit}"], middle)) / VDDD) * 2 ** bit for bit in range(6))
        assert code == segment.code
        assert float(evaluate(sources["iihys"], middle)) == pytest.approx(segment.ihys)
        threshold = float(evaluate(sources["vthp"], middle) - evaluate(sources["vthn"], middle))
        assert threshold == pytest.approx(segment.centre + segment.span)
        assert float(evaluate(sources["vcals"], middle)) == 0.0
        assert float(evaluate(sources["ileak"], middle)) == 0.0
    for (name, code, cal, current, _), (_, start, stop) in zip(trim.HOLDS, trim.hold_windows()):
        held = (start + stop) / 2
        assert sum(round(float(evaluate(sources[f"vt{bit}"], held)) / VDDD) * 2 ** bit for bit in range(6)) == code
        assert float(evaluate(sources["vcals"], held)) == pytest.approx(cal * VDDD)
        assert float(evaluate(sources["ileak"], held)) == pytest.approx(current)
    assert pulse > plan[-1].end
    assert end > pulse


def test_figures_give_the_known_step_range_and_hysteresis():
    plan, sources, pulse, end = ideal_plan()
    table = synthetic_run(plan, sources, pulse, end)
    result, _ = trim.figures(table, plan, pulse, 0.5 * VDDD)
    found = as_dict(result)
    lsb_fc = LSB / SENSITIVITY
    assert found["lsb_fc"][0] == pytest.approx(lsb_fc, rel=2e-3)
    assert found["range_lo_fc"][0] == pytest.approx(-32 * lsb_fc, rel=2e-3)
    assert found["range_hi_fc"][0] == pytest.approx(31 * lsb_fc, rel=2e-3)
    assert found["hyst_fc"] == pytest.approx([1.1e-3 / SENSITIVITY, 2.2e-3 / SENSITIVITY], rel=0.02)
    assert found["hyst_ratio"][0] == pytest.approx(2.0, rel=0.03)
    assert found["cal_shift_fc"][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale", [0.5, 1.8])
def test_a_step_far_from_the_nominal_one_is_measured(scale):
    """A DAC at half its unit current, or nearly twice, is measured, so its rows can fail."""
    plan, sources, pulse, end = ideal_plan()
    table = synthetic_run(plan, sources, pulse, end, lsb=scale * LSB)
    result, _ = trim.figures(table, plan, pulse, 0.5 * VDDD)
    found = as_dict(result)
    assert found["lsb_fc"][0] == pytest.approx(scale * LSB / SENSITIVITY, rel=5e-3)
    assert found["range_lo_fc"][0] == pytest.approx(-32 * scale * LSB / SENSITIVITY, rel=5e-3)


def test_the_ramps_keep_one_slope():
    """The comparator's delay on the ramps cancels between segments only at one slope."""
    slopes = {round(segment.span / segment.ramp, 3) for segment in trim.segments()}
    assert slopes == {round(trim.SPAN / trim.RAMP, 3)}


def test_inverted_dac_gives_a_negative_step():
    plan, sources, pulse, end = ideal_plan()
    table = synthetic_run(plan, sources, pulse, end, sign=-1.0)
    # the ramps are centred for the right sign, so the trips of codes 0 and 63 fall outside them
    with pytest.raises(MeasureError):
        trim.figures(table, plan, pulse, 0.5 * VDDD)


def test_comparator_without_hysteresis_fails():
    plan, sources, pulse, end = ideal_plan()
    table = synthetic_run(plan, sources, pulse, end, hysteresis={0.0: 0.0, 1e-6: 0.0, 2e-6: 0.0})
    with pytest.raises(MeasureError, match="no hysteresis"):
        trim.figures(table, plan, pulse, 0.5 * VDDD)


@pytest.mark.parametrize("extra, leak", [(0.0, 0.002), (0.0, -0.002), (0.001, 0.0), (-0.001, 0.0)])
def test_cal_shift_is_a_magnitude_scaled_to_the_reference_difference(extra, leak):
    plan, sources, pulse, end = ideal_plan()
    table = synthetic_run(plan, sources, pulse, end, cal_extra=extra, leak_extra=leak)
    result, _ = trim.figures(table, plan, pulse, 0.5 * VDDD)
    found = as_dict(result)
    lsb_fc = LSB / SENSITIVITY
    expected = (extra + leak * trim.REFERENCE_DIFFERENCE / 0.03) / 0.0115 * lsb_fc
    assert found["cal_shift_signed_fc"][0] == pytest.approx(expected, rel=0.01, abs=1e-6)
    assert found["cal_shift_fc"][0] == pytest.approx(abs(expected), rel=0.01, abs=1e-6)
    assert found["cal_shift_quiet_fc"][0] == pytest.approx(extra / 0.0115 * lsb_fc, rel=0.01, abs=1e-6)


def test_inverted_dac_is_refused():
    plan, sources, pulse, end = ideal_plan()
    table = synthetic_run(plan, sources, pulse, end, lsb_out=-0.0115)
    with pytest.raises(MeasureError, match="DAC inverted"):
        trim.cal_shift(trim.held(table), 0.25)


def test_code_outside_the_word_is_refused():
    with pytest.raises(MeasureError):
        trim.bits(64)
    assert trim.bits(32) == [1, 0, 0, 0, 0, 0]
    assert trim.bits(5) == [0, 0, 0, 1, 0, 1]
