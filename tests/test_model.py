# ----------------------------------------------------------------------------
# tests/test_model.py   model bench: agreement and parameter reading
# ----------------------------------------------------------------------------
import pytest

from medrik import model
from medrik.measure import MeasureError


def test_agreement_known_answer():
    error, signed = model.agreement(10.5e-3, 10.0e-3)
    assert error == pytest.approx(5.0)
    assert signed == pytest.approx(5.0)


def test_agreement_order_and_sign_of_error():
    error, signed = model.agreement(10.0e-3, 20.0e-3)
    assert error == pytest.approx(50.0)
    assert signed == pytest.approx(-50.0)
    error, signed = model.agreement(20.0e-3, 10.0e-3)
    assert error == pytest.approx(100.0)
    assert signed == pytest.approx(100.0)


def test_agreement_refuses_opposite_signs_and_zero():
    with pytest.raises(MeasureError):
        model.agreement(-10e-3, 10e-3)
    with pytest.raises(MeasureError):
        model.agreement(10e-3, 0.0)


def test_parameters_read_from_model_file():
    parameters = model.model_parameters()
    assert set(parameters) == set(model.PARAMETERS)
    assert parameters["tz"] > parameters["tp"] > parameters["t3"] > parameters["t3o"]


def test_parameters_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "VERILOG_A", tmp_path / "none.va")
    with pytest.raises(MeasureError):
        model.model_parameters()


def test_parameters_garbled_file_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.va"
    garbled.write_text("module x; parameter real rf = 1; endmodule\n")
    monkeypatch.setattr(model, "VERILOG_A", garbled)
    with pytest.raises(MeasureError):
        model.model_parameters()


def test_sensitivity_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        model.sensitivity(tmp_path, "model")
