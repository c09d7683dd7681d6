# ----------------------------------------------------------------------------
# medrik/run.py   ngspice run of a block deck at one corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "medrik.limits.toml"


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in data["corner"]}


def header(corner, mismatch=False):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {kit}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, corner, mismatch=False):
    """Title, corner header, then the deck body with $ROOT resolved."""
    text = deck.read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    body = re.sub(r"(?m)^(\.include\s+)(?!/)(['\"]?)", lambda m: f"{m[1]}{m[2]}{deck.resolve().parent}/", body)
    return f"{title}\n{header(corner, mismatch)}{body}"


# A transient start of the operating point leaves latches anywhere, so it voids a run as an error does.
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open input file|^Undefined parameter|Transient op started", re.M)


def run(deck, corner_name="tt", out=None, mismatch=False, quiet=False):
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"unknown corner {corner_name!r}; the corners are {', '.join(table)}")
    deck = Path(deck)
    if not deck.is_file():
        raise SystemExit(f"no deck at {deck}")
    folder = Path(out or ROOT / "build" / "run" / f"{deck.stem}_{corner_name}")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(compose(deck, table[corner_name], mismatch))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if not quiet:
        sys.stdout.write(done.stdout)
    bad = ERROR.findall(done.stdout)
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed on {deck} at {corner_name} (exit {done.returncode}); see {folder / 'run.log'}")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block deck at one locked corner (block benches are no signoff benches).")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args(argv)
    run(args.deck, args.corner, args.out, args.mismatch)


if __name__ == "__main__":
    main()
