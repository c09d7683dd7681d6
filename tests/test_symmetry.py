# ----------------------------------------------------------------------------
# tests/test_symmetry.py   partner-net capacitance balance, known answers
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from medrik import symmetry
from medrik.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

CHANNEL = """.subckt channel VDDA VSS IN INB
xpa  IN  pa  VDDA VSS  amp
xpd  INB pd  VDDA VSS  amp
xcore pa pd d3p d3n VDDA VSS  core
Cw_pa  pa  VSS 40f
Cw_pd  pd  VSS 40f
.ends channel
"""


def core(midp="100f", midn="100f", outp="20f", outn="20f"):
    return f"""* core, extracted by Magic
.subckt core INP INN OUTP OUTN VDDA VSS
X0 OUTN INP sourcep VSS sg13_hv_nmos w=10u l=0.5u
X1 OUTP INN sourcen VSS sg13_hv_nmos w=10u l=0.5u
X2 midp midn cap_cmim w=10u l=10u
Cw0 midp VSS {midp}
Cw1 midn VSS {midn}
Cw2 OUTP VSS {outp}
Cw3 OUTN VSS {outn}
Cw4 sourcep midp 5f
Cw5 sourcen midn 5f
.ends core
"""


AMP = """* amp, extracted by Magic
.subckt amp IN OUT VDDA VSS
X0 drain IN VSS VSS sg13_hv_nmos w=10u l=0.5u
X1 OUT drain VDDA VSS sg13_hv_nmos w=10u l=0.5u
Cw0 drain VSS 30f
Cw1 IN drain 4f
.ends amp
"""

SCHEMATIC_AMP = ".subckt amp IN OUT VDDA VSS\nX0 OUT IN VSS VSS sg13_hv_nmos w=10u l=0.5u\n.ends amp\n"


def test_balanced_partners_pass_and_the_worst_pair_leads():
    results = symmetry.judge(core(midn="101.5f") + AMP, CHANNEL)
    rows = results["core"]
    ratio, difference, share, a, b, ca, cb = rows[0]
    assert (a, b) == ("xcore_midp", "xcore_midn")
    assert difference == pytest.approx(1.5e-15)
    assert ca == pytest.approx(105e-15) and cb == pytest.approx(106.5e-15)
    assert ratio == pytest.approx(1.5 / 2.13)          # 2% of 106.5 fF is above the 2 fF floor
    assert {(row[3], row[4]) for row in rows} >= {("xcore_sourcep", "xcore_sourcen"), ("d3p", "d3n"), ("pa", "pd")}


@pytest.mark.parametrize("midp, midn", [("175f", "249f"), ("249f", "175f")])
def test_an_unbalanced_pole_zero_node_fails_in_either_order(midp, midn):
    ratio, difference, share = symmetry.judge(core(midp, midn) + AMP, CHANNEL)["core"][0][:3]
    assert difference == pytest.approx(74e-15)
    assert share == pytest.approx(74 / 254)
    assert ratio > 10


def test_small_nets_are_held_to_two_femtofarads():
    rows = symmetry.judge(core(outp="10f", outn="11.5f") + AMP, CHANNEL)["core"]
    outputs = [row for row in rows if row[3] == "d3p"][0]
    assert outputs[0] == pytest.approx(0.75)           # 1.5 fF of the 2 fF floor, though 13% of 11.5 fF


def test_a_cell_used_twice_as_a_pair_is_compared_net_by_net():
    rows = symmetry.judge(core() + AMP, CHANNEL)["amp"]
    assert ("xpa_drain", "xpd_drain") in {(row[3], row[4]) for row in rows}
    assert rows[0][0] == pytest.approx(0.0)
    unequal = CHANNEL.replace("Cw_pd  pd  VSS 40f", "Cw_pd  pd  VSS 45f")
    worst = symmetry.judge(core() + AMP, unequal)["amp"][0]
    assert (worst[3], worst[4]) == ("pa", "pd") and worst[1] == pytest.approx(5e-15)


def test_only_extracted_cells_are_judged():
    results = symmetry.judge(core() + SCHEMATIC_AMP, CHANNEL)
    assert set(results) == {"core"}
    with pytest.raises(MeasureError, match="no extracted cell"):
        symmetry.judge(core().replace("* core, extracted by Magic", "") + SCHEMATIC_AMP, CHANNEL)


def test_a_garbled_capacitor_or_an_unused_cell_fails():
    with pytest.raises(MeasureError, match="capacitance"):
        symmetry.judge(core(midp="lots") + AMP, CHANNEL)
    with pytest.raises(MeasureError, match="not used"):
        symmetry.judge(core() + AMP.replace("amp", "other"), CHANNEL)


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "medrik.symmetry", str(tmp_path / "none.spice")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no netlist" in done.stderr
