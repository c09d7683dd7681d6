# ----------------------------------------------------------------------------
# tests/test_fit.py   block fits of the channel model on known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from medrik import fit, model
from medrik.measure import MeasureError

F = np.logspace(4, 9, 101)
S = 2j * math.pi * F

PREAMP = {"a0": 1.4e5, "fa": 7e4, "fb": 2.5e8, "rf": 4.3e5, "crf": 7.5e-14, "cf": 3.7e-13,
          "ccl": 7e-14, "tcl": 1.2e-7, "cin": 8.4e-12}
DA2 = {"g2": 1.5, "tz": 4.3e-7, "tp": 2.7e-7, "c1": 1.1e-8, "c2": 2.9e-17, "b1": 1.6e-8, "b2": 1.5e-16,
       "tx": 2.4e-9}
DA3 = {"g3": 6.2, "r3": 8e-4, "t3": 7.8e-9, "t3o": 3.0e-9, "t3z": 1.5e-9, "t3p": 1.1e-9}
DA4 = {"g4": 4.15, "t4": 1.3e-9}


def close(found, expected, rel=1e-4):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=rel), name


def test_rational_recovers_known_coefficients():
    h = (2.0 + 3e-8 * S) / (1 + 5e-8 * S + 4e-16 * S ** 2)
    n, d = fit.rational(S, h, (0, 1), 2)
    assert n[0] == pytest.approx(2.0, rel=1e-9)
    assert n[1] == pytest.approx(3e-8, rel=1e-9)
    assert d == pytest.approx([5e-8, 4e-16], rel=1e-9)


def test_time_constants_of_real_poles_and_refusal_of_complex_ones():
    assert fit.time_constants([3e-8, 2e-16]) == pytest.approx([2e-8, 1e-8])
    with pytest.raises(fit.FitError):
        fit.time_constants([1e-9, 1e-16])          # a resonant pair


def test_amplifier_known_answer():
    gain = 1.4e5 / ((1 + S / (2 * math.pi * 7e4)) * (1 + S / (2 * math.pi * 2.5e8)))
    close(fit.amplifier(F, gain), {"a0": 1.4e5, "fa": 7e4, "fb": 2.5e8}, rel=1e-6)


def test_preamp_recovers_its_parameters():
    transimpedance, impedance = fit.preamp_impedances(S, PREAMP)
    keep = (F >= 1e5) & (F <= 1e8)
    found = fit.preamp(F[keep], np.ones(keep.sum()), impedance[keep], transimpedance[keep])
    zt, zin = fit.preamp_impedances(S[keep], found)
    assert fit.relative_error(zt, transimpedance[keep]) < 1e-3
    assert fit.relative_error(zin, impedance[keep]) < 1e-3
    close(found, {"rf": PREAMP["rf"], "cf": PREAMP["cf"]}, rel=1e-2)


def test_preamp_low_frequency_transimpedance_is_rf():
    zt, _ = fit.preamp_impedances(np.array([2j * math.pi * 1.0]), PREAMP)
    assert abs(zt[0]) == pytest.approx(PREAMP["rf"], rel=1e-3)


def test_pole_zero_known_answer():
    h = fit.pole_zero_response(S, DA2)
    keep = F <= 6e7
    close(fit.pole_zero(F[keep], h[keep]), DA2)


def test_shaper_known_answer():
    h = fit.shaper_response(S, DA3)
    close(fit.shaper(F, h), DA3)


def test_shaper_without_a_lead_lag_is_fitted_without_one():
    plain = dict(DA3, t3z=0.0, t3p=0.0)
    found = fit.shaper(F, fit.shaper_response(S, plain))
    close(found, plain)


def test_single_pole_known_answer():
    close(fit.single_pole(F, fit.single_pole_response(S, DA4)), DA4)


def test_hysteresis_known_answer_and_bad_input():
    # 14 mV between the trips at the comparator, DA4 gain 4, 2 uA: 7 mV / 8 uA = 875 V/A
    assert fit.hysteresis(0.014, 4.0, 2e-6) == pytest.approx(875.0)
    with pytest.raises(fit.FitError):
        fit.hysteresis(-0.001, 4.0, 2e-6)


LINEAR = {"kpa": 0.0, "k2": 0.0, "k3": 0.0}


def synthetic_blocks():
    """AC probes and operating points of a channel made of the model's own equations."""
    zt, zin = fit.preamp_impedances(S, PREAMP)
    current = np.ones_like(S)
    v = {"in": zin * current, "xdut.pa": zt * current, "xdut.pd": np.zeros_like(S)}
    v["t"] = v["in"] + current / (S * model.COUPLING)
    d3in = fit.pole_zero_response(S, DA2) * v["xdut.pa"]
    d3 = fit.shaper_response(S, DA3) * d3in
    d4 = fit.single_pole_response(S, DA4) * d3
    for name, diff in (("xdut.xcore.d3in", d3in), ("xdut.d3", d3), ("xdut.d4", d4)):
        v[name + "p"], v[name + "n"] = diff / 2, -diff / 2
    g4, lsb, lcal, gth = DA4["g4"], 2.5e-3, 2.4e-3, 0.96
    zero = g4 * 8 * lsb
    word = {"code48": (1, 1, 0, 0), "code16": (0, 1, 0, 0), "thr": (0, 1, 1, 0), "zero": (0, 1, 1, 0),
            "cal": (0, 1, 1, 1)}
    ops = {"vin0": 0.6, "d3p": 1.63, "d3n": 1.63, "d4p": 1.4, "d4n": 1.9,
           "code48_d4": g4 * (16 * lsb - gth * 0.11), "code16_d4": g4 * (-16 * lsb - gth * 0.11),
           "thr_d4": zero - g4 * gth * 0.11, "zero_d4": zero, "cal_d4": zero + g4 * lcal}
    for label, bits in word.items():
        for node, bit in zip(model.WORD_NODES, bits):
            ops[f"{label}_{node}"] = 3.3 * bit
    return v, ops, {"lsb": lsb, "lcal": lcal, "gth": gth}


def test_block_fit_recovers_a_channel_of_known_parameters():
    v, ops, dc = synthetic_blocks()
    width = 2 * DA4["g4"] * 850.0 * model.HYSTERESIS_CURRENT
    terms = {"kpa": -0.03, "k2": 0.026, "k3": 0.026}
    p, errors = model.block_fit(F, v, ops, width, 3.3, terms)
    close(p, {**DA2, **DA3, **DA4, **dc, **terms, "rhys": 850.0, "vin0": 0.6, "vcm": 1.63}, rel=1e-3)
    assert p["vlim3"] == pytest.approx(2 * (3.3 - 1.63))
    assert max(errors.values()) < 1e-3
    assert set(p) == set(model.PARAMETERS)          # every parameter the model file declares for the fit


def test_block_fit_refuses_a_level_shifter_that_did_not_flip():
    v, ops, _ = synthetic_blocks()
    ops["code16_t5a"] = 3.3
    with pytest.raises(MeasureError):
        model.block_fit(F, v, ops, 0.014, 3.3, LINEAR)


def test_block_fit_refuses_a_block_outside_the_model_form():
    v, ops, _ = synthetic_blocks()
    # a notch in DA3's response that the shaper's form cannot carry
    v["xdut.d3p"] = v["xdut.d3p"] * (1 + 0.3j * np.sin(np.log(F)))
    v["xdut.d3n"] = -v["xdut.d3p"]
    with pytest.raises(MeasureError):
        model.block_fit(F, v, ops, 0.014, 3.3, LINEAR)


def test_comparator_width_from_trips():
    t = np.linspace(0, 4.4e-6, 4401)
    diff = np.interp(t, [0, 0.2e-6, 2.2e-6, 2.4e-6, 4.4e-6], [-0.03, -0.03, 0.03, 0.03, -0.03])
    state, comp = 0, []
    for value in diff:                    # trips at +7 mV going up and -5 mV going down
        state = 1 if value > 0.007 else 0 if value < -0.005 else state
        comp.append(1.2 * state)
    width = model.comparator_width({"time": t, "diff": diff, "comp": np.array(comp)}, 1.2)
    assert width == pytest.approx(0.012, abs=1e-4)


def test_comparator_width_refuses_no_trip():
    t = np.linspace(0, 4.4e-6, 101)
    with pytest.raises(MeasureError):
        model.comparator_width({"time": t, "diff": t * 0, "comp": t * 0}, 1.2)


def test_read_ac_refuses_other_columns(tmp_path):
    path = tmp_path / "blocks_ac.txt"
    path.write_text("frequency v(in) v(in)\n1e4 1 0\n2e4 1 0\n")
    with pytest.raises(MeasureError):
        model.read_ac(path)


def test_expansion_known_answer():
    # y = 2 x (1 + k y) with k = 0.5 solves to y = 2 x / (1 - x)
    x1, x2 = 0.1, 0.8
    y1, y2 = 0.2 / (1 - 0.1), 1.6 / (1 - 0.8)
    assert fit.expansion(x1, y1, x2, y2) == pytest.approx(0.5)
    assert fit.expansion(1.0, 2.0, 8.0, 16.0) == pytest.approx(0.0)


def test_expansion_refuses_peaks_of_opposite_sign_or_equal_pulses():
    with pytest.raises(fit.FitError):
        fit.expansion(0.1, 0.2, 0.8, -1.6)
    with pytest.raises(fit.FitError):
        fit.expansion(0.1, 0.2, 0.1, 0.2)


def test_amplitude_terms_of_a_linear_chain_are_zero():
    q1, q2 = model.LARGE_CHARGES
    small = (2.5e12 * q1, 5e12 * q1, 1e13 * q1)
    large = (2.5e12 * q2, 5e12 * q2, 1e13 * q2)
    terms = model.amplitude_terms(small, large)
    assert terms == pytest.approx({"kpa": 0.0, "k2": 0.0, "k3": 0.0}, abs=1e-9)
