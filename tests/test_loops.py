# ----------------------------------------------------------------------------
# tests/test_loops.py   phase margin and loop opening on known cases
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from medrik import loops, netlist
from medrik.measure import MeasureError


def two_pole(gain, first, second, frequency):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


@pytest.mark.parametrize("second", [10e6, 30e6, 100e6])
def test_phase_margin_of_a_two_pole_loop(second):
    frequency = np.logspace(3, 10, 600)
    loop = two_pole(1000, 1e3, second, frequency)
    margin, unity = loops.phase_margin(frequency, np.abs(loop), np.unwrap(np.angle(loop)))
    # unity gain where |T| = 1, margin from the second pole's phase there
    exact_unity = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    exact = 180 - np.degrees(np.arctan(exact_unity / 1e3) + np.arctan(exact_unity / second))
    assert unity == pytest.approx(exact_unity, rel=0.03)
    assert margin == pytest.approx(exact, abs=1.0)


def test_positive_feedback_is_refused():
    frequency = np.logspace(3, 9, 200)
    loop = -two_pole(100, 1e4, 1e7, frequency)
    with pytest.raises(MeasureError, match="positive feedback"):
        loops.phase_margin(frequency, np.abs(loop), np.unwrap(np.angle(loop)))


def test_loop_gain_below_one_is_refused():
    frequency = np.logspace(3, 9, 200)
    loop = two_pole(0.5, 1e4, 1e7, frequency)
    with pytest.raises(MeasureError, match="never exceeds 1"):
        loops.phase_margin(frequency, np.abs(loop), np.unwrap(np.angle(loop)))


NETLIST = """.subckt amp IN OUT VDD VSS
xa OUT IN VSS VSS sg13_hv_nmos w=1u l=1u
xb OUT OUT VDD VDD sg13_hv_pmos w=1u
+ l=1u
xc MID OUT VSS VSS sg13_hv_nmos w=1u l=1u
.ends amp
.subckt pair A B VDD VSS
x1 A B VDD VSS amp
x2 B A VDD VSS amp
.ends pair
"""


def test_opened_moves_only_the_selected_gate():
    text, nets = loops.opened(NETLIST, "amp", [{"gate": "out", "drain": "out"}])
    assert nets == ["out"]
    assert "xb OUT loopbreak1 VDD VDD sg13_hv_pmos w=1u l=1u" in text
    assert "xa OUT IN VSS VSS" in text
    assert "xc MID OUT VSS VSS" in text
    assert "Vloopreturn1 out loopreturn1 0" in text
    assert text.index("Cloopbreak1") < text.index(".ends amp")


def test_opened_names_a_missing_device():
    with pytest.raises(MeasureError, match="no MOS"):
        loops.opened(NETLIST, "amp", [{"gate": "in", "drain": "mid"}])
    with pytest.raises(MeasureError, match="no subcircuit"):
        loops.opened(NETLIST, "other", [{"gate": "in"}])


def test_flattened_names_inner_nets_by_instance():
    cells = netlist.subcircuits(NETLIST)
    lines = netlist.flatten(cells, "pair")
    assert "x1_xa B A VSS VSS sg13_hv_nmos w=1u l=1u" in lines
    assert "x2_xc x2_MID A VSS VSS sg13_hv_nmos w=1u l=1u" in lines
    devices = netlist.transistors(lines)
    assert [device.name for device in netlist.select(devices, drain="x1_mid")] == ["x1_xc"]
    assert [device.name for device in netlist.select(devices, gate="a", drain="x2_mid")] == ["x2_xc"]
