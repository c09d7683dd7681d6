# ----------------------------------------------------------------------------
# medrik/calib.py   calibration bench: power-up or operating-point start
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from medrik import deck, post
from medrik.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "rtl" / "sar_cosim.inc"

# schedule of a run from a supply ramp, s; RSTN is released exactly 10 us after the
# supplies are valid (end of the ramp at 1 us), and the trip in reset is taken before
SCHEDULE = {"pre_start": 9.0e-6, "pre_turn": 9.8e-6, "pre_end": 10.6e-6, "pre_zero": 10.7e-6, "release": 11.0e-6,
            "post_up": 13.5e-6, "post_down": 14.3e-6, "post_end": 15.1e-6, "post_zero": 15.2e-6,
            "pulse": 15.3e-6, "end": 15.65e-6}
RAMP = 1e-6                   # s, supplies from zero
# A run from the operating point has no power-up to wait for: the same schedule, this much earlier.
EARLIER = 8.7e-6
PRE_SPAN = 0.15               # V, the threshold ramps down from +PRE_SPAN and back in reset
POST_SPAN = 0.0125            # V, and up from -POST_SPAN and back after DONE
# At the operating point the threshold sits above the first ramp's start, so the comparator is
# decided low, as the node set has it, and the approach to that start crosses no trip: a fast
# crossing straight after the start stopped a run on a time step too small (ss_hot, one seed),
# and a start decided high failed the operating point at ff_cold.
START_THRESHOLD = 0.2         # V
EDGE = 1e-9
STEP = 0.6                    # V on the 50 fF injection capacitor: 30 fC
MAX_STEP = 10e-9              # s, largest step that still resolves the clock's edges and the pulse's peak


def start_of_run():
    """'op' for a mismatch sample, 'ramp' for the nominal run; MEDRIK_CALIB_START may choose either."""
    chosen = os.environ.get("MEDRIK_CALIB_START") or ("op" if os.environ.get("SIGNOFF_SEED") else "ramp")
    if chosen not in ("op", "ramp"):
        raise MeasureError(f"MEDRIK_CALIB_START is {chosen!r}, not op or ramp")
    return chosen


def schedule(start):
    """Times of the run, shifted earlier for an operating-point start."""
    shift = EARLIER if start == "op" else 0.0
    return {name: time - shift for name, time in SCHEDULE.items()}


def vector(points):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def sources(start, times, vdd, vddd):
    """PWL vectors of the deck's sources."""
    if start == "ramp":
        supplies = {"vdda": [(0, 0), (RAMP, vdd)], "vddd": [(0, 0), (RAMP, vddd)], "vthmid": [(0, 0), (RAMP, vdd / 2)]}
        first = 0.0
    else:
        supplies = {"vdda": [(0, vdd), (1, vdd)], "vddd": [(0, vddd), (1, vddd)], "vthmid": [(0, vdd / 2), (1, vdd / 2)]}
        first = START_THRESHOLD
    threshold = [(0, first), (times["pre_start"], PRE_SPAN), (times["pre_turn"], -PRE_SPAN),
                 (times["pre_end"], PRE_SPAN), (times["pre_zero"], 0), (times["post_up"], -POST_SPAN),
                 (times["post_down"], POST_SPAN), (times["post_end"], -POST_SPAN), (times["post_zero"], 0)]
    result = {name: vector(points) for name, points in supplies.items()}
    result["vthp"] = vector([(time, value / 2) for time, value in threshold])
    result["vthn"] = vector([(time, -value / 2) for time, value in threshold])
    result["vrstctl"] = vector([(0, 0), (times["release"], 0), (times["release"] + EDGE, 1)])
    result["vinj"] = vector([(0, 0), (times["pulse"], 0), (times["pulse"] + 2 * EDGE, -STEP)])
    return result


def logic_model(folder):
    """The trim logic's d_cosim card, its image linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the image is reached by a
    lower-case name in the folder where ngspice runs.
    """
    if not COSIM.is_file():
        raise MeasureError(f"no {COSIM}: build the trim logic first (make rtl)")
    card = COSIM.read_text()
    found = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', card)
    if not found or not Path(found[1]).is_file():
        raise MeasureError(f"{COSIM} names no built logic image")
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(found[1])
    return card.replace(found[1], "./sar_cosim.vvp")


def body(folder, start, vdd, vddd):
    text = deck.bench_body("calib")
    logic = (ROOT / "benches" / "sar.inc").read_text()
    logic = re.sub(r"(?im)^\.include\s+\S*sar_cosim\.inc\s*$", lambda _: logic_model(folder), logic)
    text = re.sub(r"(?im)^\.include\s+sar\.inc\s*$", lambda _: logic, text)
    if start == "op":
        # the comparator decided low, as the positive threshold holds it at the operating point
        text += (f"\n.include {ROOT / 'benches' / 'op.inc'}\n"
                 f".nodeset v(xdut.xdisc.o3)={vdd:g} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd:g} v(comp)=0\n")
    return text


def control(start, times, vdd, vddd):
    lines = [f"alter @{name}[pwl] = {points}" for name, points in sources(start, times, vdd, vddd).items()]
    lines += [f"tran 0.2n {times['end']:.6g} 0 {MAX_STEP:g}" + (" uic" if start == "ramp" else ""),
              "let threshold = v(thp) - v(thn)", "let comp = v(comp)", "let rstn = v(rstn)", "let done = v(done)",
              "let shaper = v(xdut.d3p) - v(xdut.d3n)", "let current = i(vqsense)", "let inj = v(inj)",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata calib.txt threshold comp rstn done shaper current inj"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, header, netlist = deck.environment("medrik.calib", argv)
    try:
        start = start_of_run()
        vdd, vddd = deck.parameter(header, "vdd"), deck.parameter(header, "vddd")
        times = schedule(start)
        path = folder / "calib.sp"
        path.write_text(deck.compose(f"calibration bench, {start} start", header, netlist,
                                     body(folder, start, vdd, vddd), control(start, times, vdd, vddd)))
        deck.run_ngspice(folder, path, "calib")
        names = ("pre_start", "pre_turn", "pre_end", "release", "post_up", "post_down", "post_end", "pulse", "end")
        (folder / "calib_times.txt").write_text("".join(f"{name} = {times[name]:.9g}\n" for name in names))
        print(f"* start: {'operating point with RSTN low' if start == 'op' else 'supply ramp from zero'}")
        post.calib(folder)
    except MeasureError as error:
        sys.exit(f"medrik.calib: {error}")


if __name__ == "__main__":
    main()
