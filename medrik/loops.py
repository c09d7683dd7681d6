# ----------------------------------------------------------------------------
# medrik/loops.py   phase margin of the preamp and CMFB loops
# ----------------------------------------------------------------------------
"""Loop gain of every feedback loop of the channel, one ngspice run a loop.

Runs as a signoff command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the
corner and the cells. For each loop, a copy of its cell has the listed gates
moved to a break node, held at the operating point by a 1 MH inductor from
the original net (through a 0 V source, so the return has a name inside the cell) and driven through 1 F from one AC source, so the DC point
does not move. The return ratio is T = -v(return) / v(drive), the mean over
the opened nets; the phase margin is 180 deg plus the phase of T where |T|
falls through 1. The intact channel's operating point is solved first and set
as .nodeset in each opened copy, whose own operating point does not always
converge from scratch with the 1 F and 1 MH elements in it.

    python3 -m medrik.loops [FOLDER]
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from medrik import measure, run
from medrik.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# loop: (subcircuit opened, its gates as (instance, pin number from 1), path of the probed copy, figure)
LOOPS = [
    ("preamp_active", "preamp", [("xfollower", 2)], "xpa", "pm_preamp_deg"),
    ("preamp_dummy", "preamp", [("xfollower", 2)], "xpd", "pm_preamp_deg"),
    ("cmfb_da2", "da2", [("xsensep", 2), ("xsensen", 2)], "xda2", "pm_cmfb_deg"),
    ("cmfb_da3", "da3", [("xsensep", 2), ("xsensen", 2)], "xda3", "pm_cmfb_deg"),
    ("cmfb_da4", "da4", [("xmc1", 2), ("xmc3", 2)], "xda4", "pm_cmfb_deg"),
]


def subcircuit_span(lines, cell):
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return start, end


def join_continuations(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def opened(netlist, cell, gates):
    """The netlist with the given gates of cell moved onto break nodes. Returns (text, original nets)."""
    lines = join_continuations(netlist)
    start, end = subcircuit_span(lines, cell)
    nets = []
    for instance, pin in gates:
        for n in range(start + 1, end):
            words = lines[n].split()
            if words and words[0].lower() == instance.lower():
                if len(words) <= pin:
                    raise MeasureError(f"{cell}.{instance} has no pin {pin}")
                nets.append(words[pin])
                words[pin] = f"loopbreak{len(nets)}"
                lines[n] = " ".join(words)
                break
        else:
            raise MeasureError(f"subcircuit {cell} has no instance {instance}")
    added = ["Vloopdrive loopdrive 0 dc 0 ac 1"]
    for index, net in enumerate(nets, start=1):
        added += [f"Vloopreturn{index} {net} loopreturn{index} 0",
                  f"Lloopbreak{index} loopreturn{index} loopbreak{index} 1meg",
                  f"Cloopbreak{index} loopbreak{index} loopdrive 1"]
    lines[end:end] = added
    return "\n".join(lines), nets


def channel_without_includes():
    text = (ROOT / "cells" / "channel.sp").read_text()
    return "\n".join(line for line in text.split("\n") if not re.match(r"(?i)\s*\.include\b", line))


def bench_body():
    text = (ROOT / "benches" / "loops.sp").read_text().split("\n", 1)[1]
    text = text.replace(".include tube.inc", f".include {ROOT / 'benches' / 'tube.inc'}")
    text = text.replace(".include ../cells/channel.sp", channel_without_includes())
    return re.sub(r"(?im)^\.end\s*$", "", text)


def phase_margin(frequency, magnitude, phase):
    """Phase margin in degrees from |T| and its continuous phase in radians."""
    degrees = np.degrees(phase)
    degrees -= 360 * np.round(degrees[0] / 360)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz never exceeds 1")
    if abs(degrees[0]) > 90:
        raise MeasureError(f"loop phase {degrees[0]:.1f} deg at low frequency: positive feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain stays above 1 up to the last frequency")
    k = int(below[0])
    x0, x1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = x0 / (x0 - x1)
    crossing = degrees[k - 1] + share * (degrees[k] - degrees[k - 1])
    unity = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return 180 + crossing, unity


def run_ngspice(folder, deck, name):
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or run.ERROR.search(text):
        raise MeasureError(f"ngspice failed on {name}; see {log}")
    return text


def intact_point(folder, header, netlist):
    """Node voltages of the intact channel at rest, as .nodeset lines."""
    deck = folder / "loop_intact.sp"
    deck.write_text("\n".join([
        "* intact channel at rest",
        f".include {header}",
        netlist,
        bench_body(),
        ".control",
        "op",
        "print all > loop_intact_point.txt",
        ".endc",
        ".end",
    ]) + "\n")
    run_ngspice(folder, deck, "loop_intact")
    lines = []
    for line in (folder / "loop_intact_point.txt").read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or not name:
            continue
        lines.append(f".nodeset v({name})={float(value):.9g}")
    if not lines:
        raise MeasureError("the intact channel's operating point gave no node voltages")
    return "\n".join(lines)


def run_loop(folder, header, netlist, point, name, cell, gates, instance):
    text, nets = opened(netlist, cell, gates)
    returns = " + ".join(f"v(xdut.{instance}.loopreturn{index})" for index in range(1, len(nets) + 1))
    deck = folder / f"loop_{name}.sp"
    deck.write_text("\n".join([
        f"* loop {name}",
        f".include {header}",
        text,
        bench_body(),
        point,
        ".control",
        "op",
        "ac dec 40 1k 20g",
        f"let loop = -({returns}) / {len(nets)} / v(xdut.{instance}.loopdrive)",
        "let magnitude = mag(loop)",
        "let phase = cph(loop)",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata loop_{name}.txt magnitude phase",
        ".endc",
        ".end",
    ]) + "\n")
    run_ngspice(folder, deck, f"loop_{name}")
    table = measure.read_table(folder / f"loop_{name}.txt", ["frequency", "magnitude", "phase"])
    return phase_margin(table["frequency"], table["magnitude"], table["phase"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not str(folder) or not folder.is_dir() or not header or not cells:
        sys.exit("medrik.loops: run as a signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    netlist = Path(cells).read_text()
    try:
        point = intact_point(folder, header, netlist)
    except MeasureError as error:
        sys.exit(f"medrik.loops: {error}")
    failed = False
    for name, cell, gates, instance, figure in LOOPS:
        try:
            margin, unity = run_loop(folder, header, netlist, point, name, cell, gates, instance)
        except MeasureError as error:
            print(f"* loop {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {margin:.4g}   $ deg, loop {name}, unity gain at {unity / 1e6:.4g} MHz")
    if failed:
        sys.exit("medrik.loops: a loop could not be measured")


if __name__ == "__main__":
    main()
