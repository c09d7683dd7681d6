# ----------------------------------------------------------------------------
# medrik/logic.py   run the trim logic benches under Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/sar_trim.sv"]
BENCHES = [
    ("tb/sar_trim_tb.sv", "failures"),
    ("tb/sar_trim_reset_tb.sv", "reset_unknowns"),
]


class LogicError(RuntimeError):
    pass


def parse_count(text, name):
    """The single integer of the line `name = N`; anything else raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{name}: {len(found)} count lines in the output")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name}: garbled count {found[0]!r}")
    return int(found[0])


def run_bench(bench, name, folder):
    image = folder / (Path(bench).stem + ".vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / f) for f in RTL + [bench]],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog {bench}: {compile_run.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / (Path(bench).stem + ".log")).write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise LogicError(f"vvp {bench}: exit {sim.returncode}")
    return parse_count(sim.stdout, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts = [(name, run_bench(bench, name, folder)) for bench, name in BENCHES]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, count in counts:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
