# ----------------------------------------------------------------------------
# tests/test_flow.py   stock-flow report parsing
# ----------------------------------------------------------------------------
import pytest

from medrik import flow

ROUTE_LOG = """\
    Completing 80% with 1 violations.
[INFO DRT-0199]   Number of violations = 3.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def test_violations_are_the_final_route_count_and_the_last_antenna_check():
    assert flow.route_violations(ROUTE_LOG) == 3
    clean = ROUTE_LOG.replace("Found 2 net", "Found 0 net").replace("Found 1 pin", "Found 0 pin")
    assert flow.route_violations(clean) == 0


def test_a_route_log_without_its_counts_fails():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE_LOG.replace("= 0.", "= O."))


def test_slack_keeps_its_sign_and_tells_setup_from_hold():
    assert flow.slacks("worst slack max -1.2500\nworst slack min 0.6035\n") == (-1.25, 0.6035)
    assert flow.slacks("worst slack min -0.0300\nworst slack max 77.8756\n") == (77.8756, -0.03)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(ValueError):
        flow.slacks("worst slack max 77.8756\n")
    with pytest.raises(ValueError):
        flow.slacks("worst slack max 7x.8\nworst slack min 0.6\n")
    with pytest.raises(ValueError):
        flow.slacks("")


def test_derate_is_read_from_both_sides_and_the_smaller_counts():
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == 5
    assert flow.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0200\n") == 2
    assert flow.derate_pct("set_timing_derate -late 1.1000\nset_timing_derate -early 0.9700\n") == 3


def test_a_missing_or_garbled_derate_fails():
    with pytest.raises(ValueError):
        flow.derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(ValueError):
        flow.derate_pct("create_clock -period 100 clk\n")
    with pytest.raises(ValueError):
        flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late l.05\n")


def test_worst_takes_each_slack_from_its_own_worst_corner_in_either_order():
    assert flow.worst({"slow": (1.5, 0.6), "fast": (2.0, 0.1)}) == (1.5, 0.1)
    assert flow.worst({"fast": (2.0, 0.1), "slow": (1.5, 0.6)}) == (1.5, 0.1)
    assert flow.worst({"slow": (-0.2, 0.6), "fast": (2.0, -0.1)}) == (-0.2, -0.1)
    with pytest.raises(ValueError):
        flow.worst({})
