# ----------------------------------------------------------------------------
# medrik/deck.py   decks of the command benches, and their ngspice runs
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

from medrik import run
from medrik.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def channel_without_includes():
    text = (ROOT / "cells" / "channel.sp").read_text()
    return "\n".join(line for line in text.split("\n") if not re.match(r"(?i)\s*\.include\b", line))


def bench_body(name):
    """benches/NAME.sp without its title and .end, with the tube network and the channel resolved."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    for name in ("tube.inc", "op.inc"):
        text = text.replace(f".include {name}", f".include {ROOT / 'benches' / name}")
    text = text.replace(".include ../cells/channel.sp", channel_without_includes())
    return re.sub(r"(?im)^\.end\s*$", "", text)


def compose(title, header, netlist, body, control):
    """A whole deck: title, corner header, cells, bench body, control lines."""
    return "\n".join([f"* {title}", f".include {header}", netlist, body,
                      ".control", *control, "rusage time", ".endc", ".end"]) + "\n"


def run_ngspice(folder, deck, name):
    """Run one deck in folder; any ngspice error or a non-zero exit raises MeasureError."""
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or run.ERROR.search(text):
        raise MeasureError(f"ngspice failed on {name}; see {log}")
    return text


def environment(tool, argv):
    """(folder, header path, netlist text) of a command bench, or exit with the reason."""
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not str(folder) or not folder.is_dir() or not header or not cells:
        sys.exit(f"{tool}: run as a signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    return folder, header, Path(cells).read_text()


def parameter(header, name):
    """A corner parameter: $SIGNOFF_<NAME>, else the header's .param line."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text())
        if not found:
            raise MeasureError(f"the corner gives no {name}")
        value = found.group(1)
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"corner parameter {name} = {value!r} is not a number") from None
