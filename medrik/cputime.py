# ----------------------------------------------------------------------------
# medrik/cputime.py   CPU time of each bench of a sign-off run
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

LINE = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_seconds(folder):
    """Analysis seconds of one run folder: the last total printed in each log."""
    total = 0.0
    for log in sorted(folder.glob("*.log")):
        found = LINE.findall(log.read_text(errors="replace"))
        if found:
            total += float(found[-1])
    return total


def table(config):
    """(bench, runs, runs with a time, CPU-minutes) of every bench of one configuration's run."""
    rows = []
    for bench in sorted(path for path in (config / "spec").glob("*") if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        seconds = [run_seconds(run) for run in runs]
        rows.append((bench.name, len(runs), sum(1 for value in seconds if value > 0), sum(seconds) / 60))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.exit("usage: python3 -m medrik.cputime build/signoff/CONFIG ...")
    grand = 0.0
    empty = []
    for name in argv:
        config = Path(name)
        if not (config / "spec").is_dir():
            print(f"{config}: no spec runs")
            empty.append(str(config))
            continue
        print(f"{config}: bench, runs, CPU-minutes (ngspice analysis time)")
        for bench, runs, timed, minutes in table(config):
            missing = "" if timed == runs else f"   ({runs - timed} runs printed no time)"
            print(f"  {bench:<12} {runs:>4} {minutes:8.1f}{missing}")
            grand += minutes
    print(f"total CPU-minutes: {grand:.1f}")
    if empty:
        sys.exit(f"medrik.cputime: no bench ran in {', '.join(empty)}")


if __name__ == "__main__":
    main()
