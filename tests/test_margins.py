# ----------------------------------------------------------------------------
# tests/test_margins.py   bias devices and their saturation margins
# ----------------------------------------------------------------------------
import pytest

from medrik import margins, netlist
from medrik.measure import MeasureError

CORE = """.subckt cmfb OUTP OUTN VCM CONTROL IB VDDA VSS
xsensep sense OUTP VSS VSS sg13_hv_nmos w=1u l=5u
xrefp reference VCM VSS VSS sg13_hv_nmos w=1u l=5u
xcass mirror IB sense VSS sg13_hv_nmos w=1u l=2u
xmirra mirror mirror VDDA VDDA sg13_hv_pmos w=1u l=4u
.ends cmfb
.subckt core INP INN CAL OUTP OUTN IB VCM VDDA VSS
xinp OUTN INP sp VSS sg13_hv_nmos w=8u l=0.5u
xinn OUTP INN sn VSS sg13_hv_nmos w=8u l=0.5u
xcal INP CAL INN VSS sg13_hv_nmos w=1u l=0.5u
xtailp sp control VSS VSS sg13_hv_nmos w=4u l=2u
xtailn sn control VSS VSS sg13_hv_nmos w=4u l=2u
xload VDDA OUTP VSS rppd w=1u l=10u b=0
xdummy VSS VSS VSS VSS sg13_hv_nmos w=8u l=0.5u
xdummyp VDDA VDDA VDDA VDDA sg13_hv_pmos w=1u l=4u
xdiode IB IB VSS VSS sg13_hv_nmos w=1u l=2u
xcm OUTP OUTN VCM control IB VDDA VSS cmfb
.ends core
"""


def test_signal_pairs_and_switches_are_left_out():
    cells = netlist.subcircuits(CORE)
    lines = netlist.flatten(cells, "core")
    chosen = margins.bias_devices(lines, {"inp", "inn"}, {"outp", "outn"})
    names = {device.name: triode for device, triode in chosen}
    # shorted dummies carry no current and are left out; a diode is a bias device
    assert names == {"xtailp": False, "xtailn": False, "xcm_xsensep": True, "xcm_xrefp": True,
                     "xcm_xcass": False, "xcm_xmirra": False, "xdiode": False}


@pytest.mark.parametrize("vds, vdsat, triode, expected", [
    (0.5, 0.2, False, 0.3), (0.2, 0.5, True, 0.3), (0.2, 0.5, False, -0.3),
    (-1.9, -0.5, False, 1.4), (-0.2, -0.6, True, 0.4)])
def test_margin_is_taken_on_the_side_the_device_must_stay(vds, vdsat, triode, expected):
    assert margins.margin(vds, vdsat, triode) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(0.31, 0.12), (0.12, 0.31)])
def test_report_finds_the_smallest_in_either_order(first, second):
    probes = [("core.a", "n.a", False), ("da4.b", "n.b", False)]
    values = {"device_0_vds": first + 0.2, "device_0_vdsat": 0.2, "device_1_vds": second + 0.2, "device_1_vdsat": 0.2}
    worst, notes = margins.report(values, probes)
    assert worst[0] == pytest.approx(0.12)
    assert worst[1] == ("core.a" if first < second else "da4.b")
    assert len(notes) == 2


def test_report_fails_on_a_missing_value():
    with pytest.raises(MeasureError, match="no operating point"):
        margins.report({"device_0_vds": 0.5}, [("core.a", "n.a", False)])


def test_prepare_names_the_devices_inside_the_channel():
    text = CORE.replace("core", "core") + CORE.split(".subckt core")[0].replace("cmfb", "da4x") \
        + ".subckt da4 INP INN OUTP OUTN CMC VSS\nxmt1 sp1 CMC VSS VSS sg13_hv_nmos w=1u l=1u\n" \
        + "xm1 DN1 INP sp1 VSS sg13_hv_nmos w=1u l=1u\nxmk1 OUTN VC DN1 VSS sg13_hv_nmos w=1u l=1u\n.ends da4\n"
    flat, probes = margins.prepare(text)
    paths = {label: path for label, path, _ in probes}
    assert paths["core.xcm_xsensep"] == "n.xdut.xcore.xcm_xsensep.nsg13_hv_nmos"
    assert paths["da4.xmt1"] == "n.xdut.xda4.xmt1.nsg13_hv_nmos"
    assert "da4.xm1" not in paths          # the signal device drains its cascode
    assert paths["da4.xmk1"] == "n.xdut.xda4.xmk1.nsg13_hv_nmos"
    assert "xcm_xsensep sense OUTP VSS VSS" not in flat
    assert "xcm_xsensep xcm_sense OUTP VSS VSS sg13_hv_nmos w=1u l=5u" in flat


EXTRACTED = """.subckt core INP INN CAL OUTP OUTN IB2 IB3 VCM VDDA VSS
X1 xda3_xcm_sense OUTN VSS VSS sg13_hv_nmos w=1.5u l=5u pre_layout=0
X2 VSS OUTP xda3_xcm_sense VSS sg13_hv_nmos w=1.5u l=5u pre_layout=0
X3 xda3_xcm_mirror IB3 xda3_xcm_sense VSS sg13_hv_nmos w=10u l=2u pre_layout=0
X4 OUTP d3inn xda3_sourcen VSS sg13_hv_nmos w=10u l=0.5u pre_layout=0
X5 xda3_sourcep d3inp OUTN VSS sg13_hv_nmos w=10u l=0.5u pre_layout=0
X6 VSS xda3_control xda3_tailp VSS sg13_hv_nmos w=20u l=1u pre_layout=0
X7 d3inn CAL d3inp VSS sg13_hv_nmos w=5u l=0.5u pre_layout=0
X8 OUTP OUTN cap_cmim l=19u w=19u
.ends core
"""


def test_extracted_devices_are_found_with_drain_and_source_either_way():
    lines = netlist.flatten(netlist.subcircuits(EXTRACTED), "core")
    chosen = {device.name: triode for device, triode in
              margins.bias_devices(lines, {"inp", "inn", "d3inp", "d3inn"}, {"d2p", "d2n", "outp", "outn"})}
    assert chosen == {"X1": True, "X2": True, "X3": False, "X6": False}
