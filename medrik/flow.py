# ----------------------------------------------------------------------------
# medrik/flow.py   stock-flow bench of the trim logic
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow" / "orfs"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_trim"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000[12]\] Found (\S+) (?:net|pin) violations", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
DERATE = re.compile(r"^\s*set_timing_derate\s+(.*)$", re.M)


def number(text):
    """A float from a report field; anything else is an error."""
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"not a number: {text!r}")
    return float(text)


def route_violations(log):
    """Detailed router's final count plus antenna violations after routing."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ValueError("no detailed-route violation count")
    total = int(number(counts[-1]))
    antenna = ANTENNA_COUNT.findall(log)
    if not antenna:
        raise ValueError("no antenna check")
    # last net and pin counts of the final check
    return total + sum(int(number(value)) for value in antenna[-2:])


def slacks(report):
    """Worst setup and hold slack (ns) of one timing session."""
    found = {}
    for kind, value in SLACK.findall(report):
        found[kind] = number(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"no {kind} slack")
    return found["max"], found["min"]


def derate_pct(sdc):
    """Smallest derate (%) of the early and late sides in an SDC."""
    sides = {}
    for line in DERATE.findall(sdc):
        words = line.split()
        value = number(words[-1])
        for side in ("early", "late"):
            if f"-{side}" in words:
                sides[side] = value
    if set(sides) != {"early", "late"}:
        raise ValueError("derate not set on both sides")
    return round(min(100 * (1 - sides["early"]), 100 * (sides["late"] - 1)), 6)


def worst(corners):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise ValueError("no corner timed")
    return min(value[0] for value in corners.values()), min(value[1] for value in corners.values())


TIMING = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end
"""


def time_corner(results, lib, folder):
    """Worst setup and hold slack of the final database at one corner's liberty."""
    script = folder / f"time_{Path(lib).stem}.tcl"
    script.write_text(TIMING.format(lib=lib, odb=results / "6_final.odb", sdc=results / "6_final.sdc",
                                    spef=results / "6_final.spef"))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=600)
    (folder / f"{script.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"openroad failed at {lib}")
    return slacks(done.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--no-run" not in argv:
        subprocess.run([str(ROOT / "flow" / "run.sh")], check=True, cwd=ROOT,
                       env={**os.environ, "FLOW_WORK": str(WORK)})
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"
    corners = {"slow": platform / "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    violations = route_violations((logs / "5_2_route.log").read_text())
    timed = {}
    for corner, lib in corners.items():
        timed[corner] = time_corner(results, lib, WORK)
        print(f"{corner}: setup {timed[corner][0]:.4f} ns, hold {timed[corner][1]:.4f} ns")
    setup, hold = worst(timed)
    derate = derate_pct((results / "6_final.sdc").read_text())
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    return 0 if violations == 0 and setup >= 0 and hold >= 0 and derate >= 5 else 1


if __name__ == "__main__":
    sys.exit(main())
