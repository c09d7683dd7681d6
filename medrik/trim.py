# ----------------------------------------------------------------------------
# medrik/trim.py   trim DAC step and range, CAL shift, hysteresis
# ----------------------------------------------------------------------------
import sys
from dataclasses import dataclass

from medrik import deck, measure, post
from medrik.measure import MeasureError

LEAK = 60e-9                  # A into IN: about 60 mV at DA3's inputs at tt
REFERENCE_DIFFERENCE = 0.06   # V at DA3's inputs, the case the CAL shift is quoted at
IHYS = (1e-6, 2e-6)           # A, the two hysteresis settings
NOMINAL_LSB = 2.75e-3         # V of threshold a code, where the ramps are centred

# held states: name, code, CAL, input current, hold time; sampled over the last SAMPLE of each
HOLDS = [("out_32", 32, 0, 0.0, 0.5e-6), ("out_31", 31, 0, 0.0, 0.5e-6), ("out_33", 33, 0, 0.0, 0.5e-6),
         ("cal_quiet_1", 32, 1, 0.0, 0.5e-6), ("cal_leak_0", 32, 0, LEAK, 1.5e-6),
         ("cal_leak_1", 32, 1, LEAK, 0.5e-6)]
SAMPLE = 0.1e-6
START_THRESHOLD = 0.11        # V at the operating point, so that the comparator is decided there
START_HOLD = 50e-9            # s until the threshold drops to zero for the held states
RECOVER = 1.0e-6              # s after the held states before the first ramp

SPAN = 0.05                   # V, each ramp runs from centre - SPAN to centre + SPAN and back
RAMP = 0.5e-6                 # s per direction
SETTLE = 0.3e-6               # s from one ramp's end to the next ramp's start
SWITCH_DELAY = 0.05e-6        # s from a ramp's end to the code or IHYS change
EDGE = 1e-9                   # s, edges of the code, CAL and IHYS sources
PULSE_CHARGE_STEP = 0.6       # V on the 50 fF injection capacitor: 30 fC
PULSE_AFTER = 0.2e-6          # s from the last ramp's end to the pulse
PULSE_WINDOW = 0.4e-6         # s of pulse kept after the injection
HYSTERESIS_FLOOR = 0.01       # fC, below which the ramps cannot tell hysteresis from none


def hold_windows():
    """(name, start, end) of each held state."""
    windows, time = [], 0.0
    for name, _, _, _, length in HOLDS:
        windows.append((name, time, time + length))
        time += length
    return windows


FIRST = hold_windows()[-1][2] + RECOVER   # s, start of the first ramp


@dataclass
class Segment:
    """One threshold ramp up and back, from centre - span to centre + span."""
    name: str
    code: int
    ihys: float
    centre: float = 0.0
    span: float = SPAN
    begin: float = 0.0

    @property
    def ramp(self):
        """s per direction; every ramp has the same slope, SPAN over RAMP."""
        return RAMP * self.span / SPAN

    @property
    def end(self):
        return self.begin + 2 * self.ramp


def segments(ihys=IHYS):
    """The ramp schedule: codes 0, 32, 63 with hysteresis off, then 32 at each IHYS.

    The ramps of codes 0 and 63 run from code 32's nominal trip (zero) to
    twice the nominal range, so that any step from zero to twice NOMINAL_LSB of the
    intended sign is measured rather than refused; the others span SPAN.
    """
    def centre(code):
        return (code - 32) * NOMINAL_LSB

    plan = [Segment("code0", 0, 0.0, centre(0), 32 * NOMINAL_LSB), Segment("code32", 32, 0.0, centre(32)),
            Segment("code63", 63, 0.0, centre(63), 31 * NOMINAL_LSB)]
    plan += [Segment(f"ihys{index}", 32, current, centre(32)) for index, current in enumerate(ihys, start=1)]
    time = FIRST
    for segment in plan:
        segment.begin = time
        time = segment.end + SETTLE
    return plan


def bits(code):
    if not 0 <= code <= 63:
        raise MeasureError(f"trim code {code} outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def pwl(points):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def stepped(values, times, initial):
    """PWL points of a level that moves to values[k] at times[k] with EDGE edges."""
    points, level = [(0.0, initial)], initial
    for time, value in zip(times, values):
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    return points


def schedule(plan, vddd):
    """PWL vectors of every source for the transient, and the pulse's and the run's end times."""
    holds = hold_windows()
    switches = [segment.begin - SETTLE + SWITCH_DELAY for segment in plan]
    threshold = [(0.0, START_THRESHOLD), (START_HOLD, START_THRESHOLD), (START_HOLD + EDGE, 0.0),
                 (FIRST - SETTLE, 0.0), (FIRST - SETTLE + EDGE, plan[0].centre - plan[0].span)]
    for index, segment in enumerate(plan):
        start = segment.begin
        low, high = segment.centre - segment.span, segment.centre + segment.span
        if index:
            threshold += [(switches[index], threshold[-1][1]), (switches[index] + EDGE, low)]
        threshold += [(start, low), (start + segment.ramp, high), (segment.end, low)]
    last = plan[-1].end
    pulse = last + PULSE_AFTER
    threshold += [(last + EDGE, 0.0)]
    # codes: the held states, then each segment's from its switch (the first from the end of the holds)
    times = [start for _, start, _ in holds[1:]] + [holds[-1][2]] + switches[1:]
    codes = [code for _, code, _, _, _ in HOLDS[1:]] + [plan[0].code] + [segment.code for segment in plan[1:]]
    sources = {}
    for bit in range(6):
        levels = [vddd * bits(code)[5 - bit] for code in codes]
        sources[f"vt{bit}"] = pwl(stepped(levels, times, vddd * bits(HOLDS[0][1])[5 - bit]))
    hold_times = [start for _, start, _ in holds[1:]] + [holds[-1][2]]
    sources["vcals"] = pwl(stepped([vddd * state for _, _, state, _, _ in HOLDS[1:]] + [0.0], hold_times,
                                   vddd * HOLDS[0][2]))
    sources["ileak"] = pwl(stepped([current for _, _, _, current, _ in HOLDS[1:]] + [0.0], hold_times, HOLDS[0][3]))
    sources["iihys"] = pwl(stepped([segment.ihys for segment in plan][1:], switches[1:], plan[0].ihys)
                           + [(last, plan[-1].ihys), (last + EDGE, 0.0)])
    sources["vthp"] = pwl([(time, value / 2) for time, value in threshold])
    sources["vthn"] = pwl([(time, -value / 2) for time, value in threshold])
    sources["vinj"] = pwl([(0.0, 0.0), (pulse, 0.0), (pulse + 2e-9, -PULSE_CHARGE_STEP)])
    return sources, pulse, pulse + PULSE_WINDOW


# ---------------------------------------------------------------- decks
def tran_control(sources, end):
    lines = [f"alter @{name}[pwl] = {vector}" for name, vector in sources.items()]
    # 2 ns steps at most: with 5 ns the comparator's snap at the trips with hysteresis
    # stopped some corners on a time step too small
    lines += [f"tran 0.2n {end:.6g} 0 2n",
              "let threshold = v(thp) - v(thn)", "let comp = v(comp)",
              "let shaper = v(xdut.d3p) - v(xdut.d3n)", "let current = i(vqsense)", "let inj = v(inj)",
              "let da4 = v(xdut.d4p) - v(xdut.d4n)", "let da3in = v(xdut.xcore.d3inp) - v(xdut.xcore.d3inn)",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata trim.txt threshold comp shaper current inj da4 da3in"]
    return lines


# ---------------------------------------------------------------- figures
def held(table):
    """DA4's output and DA3's input difference at the end of each held state."""
    values = {}
    for name, start, end in hold_windows():
        values[name] = measure.baseline(table["time"], table["da4"], end - SAMPLE, end)
        values[name + "_in"] = measure.baseline(table["time"], table["da3in"], end - SAMPLE, end)
    return values


def cal_shift(dc, lsb_fc):
    """Shift of the offset between CAL high and low beyond the intended -0.5 LSB, in fC.

    Returns (shift at REFERENCE_DIFFERENCE, shift with no DC difference, the
    DC difference that LEAK made at DA3's inputs).
    """
    lsb_out = (dc["out_33"] - dc["out_31"]) / 2
    if lsb_out <= 0:
        raise MeasureError(f"DA4's output falls with the code ({lsb_out:.4g} V a code): DAC inverted")

    def shift(high, low):
        return ((dc[high] - dc[low]) / lsb_out + 0.5) * lsb_fc

    quiet, leak = shift("cal_quiet_1", "out_32"), shift("cal_leak_1", "cal_leak_0")
    difference = dc["cal_leak_0_in"] - dc["out_32_in"]
    if abs(difference) < 1e-3:
        raise MeasureError(f"the DC input current moved DA3's inputs by only {difference * 1e3:.3g} mV")
    return quiet + (leak - quiet) * REFERENCE_DIFFERENCE / abs(difference), quiet, difference


def trips(table, plan, logic_level):
    """(trip, up, down) of every segment, V of threshold."""
    found = {}
    for segment in plan:
        start, turn = segment.begin, segment.begin + segment.ramp
        found[segment.name] = measure.trip_point(table["time"], table["threshold"], table["comp"], logic_level,
                                                 (start, turn), (turn, segment.end))
    return found


def figures(table, plan, pulse, logic_level):
    """Every figure of the bench as (name, value, unit), and notes."""
    dc = held(table)
    charge, peak, _ = post.pulse_figures(table, pulse, pulse + 0.3e-6, (pulse - 10e-9, pulse + 0.3e-6),
                                         (pulse - 60e-9, pulse - 5e-9))
    sensitivity = peak / charge
    found = trips(table, plan, logic_level)
    code0, code32, code63 = (found[name][0] for name in ("code0", "code32", "code63"))
    lsb = (code63 - code0) / 63 / sensitivity
    width = {name: found[name][1] - found[name][2] for name in found}
    hysteresis = [(width[f"ihys{index}"] - width["code32"]) / sensitivity for index in range(1, len(IHYS) + 1)]
    shift, quiet, difference = cal_shift(dc, lsb)
    result = [("lsb_fc", lsb, "fC a code"),
              ("range_lo_fc", (code0 - code32) / sensitivity, "fC, code 0 against code 32"),
              ("range_hi_fc", (code63 - code32) / sensitivity, "fC, code 63 against code 32"),
              ("cal_shift_fc", abs(shift), f"fC, magnitude, at {REFERENCE_DIFFERENCE * 1e3:g} mV at DA3's inputs"),
              ("cal_shift_signed_fc", shift, "fC, signed"),
              ("cal_shift_quiet_fc", quiet, "fC, signed, no DC difference at DA3's inputs")]
    for current, value in zip(IHYS, hysteresis):
        result.append(("hyst_fc", value, f"fC at IHYS {current * 1e6:g} uA"))
    if hysteresis[0] < HYSTERESIS_FLOOR:
        raise MeasureError(f"no hysteresis at IHYS {IHYS[0] * 1e6:g} uA ({hysteresis[0]:.4g} fC)")
    result.append(("hyst_ratio", hysteresis[-1] / hysteresis[0], f"hysteresis at {IHYS[-1] * 1e6:g} uA over {IHYS[0] * 1e6:g} uA"))
    notes = [f"sensitivity {sensitivity * 1e3:.4f} mV/fC from {charge:.3f} fC",
             f"trips {code0 * 1e3:.3f}, {code32 * 1e3:.3f}, {code63 * 1e3:.3f} mV at codes 0, 32, 63",
             f"apparent width with IHYS off {width['code32'] * 1e3:.3f} mV (comparator delay on the ramps)",
             f"DC difference at DA3's inputs from the input current {difference * 1e3:.2f} mV"]
    return result, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, header, netlist = deck.environment("medrik.trim", argv)
    try:
        vddd = deck.parameter(header, "vddd")
        plan = segments()
        sources, pulse, end = schedule(plan, vddd)
        path = folder / "trim.sp"
        path.write_text(deck.compose("trim bench", header, netlist, deck.bench_body("trim"), tran_control(sources, end)))
        deck.run_ngspice(folder, path, "trim")
        table = measure.read_table(folder / "trim.txt", ["time", "threshold", "comp", "shaper", "current", "inj",
                                                          "da4", "da3in"])
        result, notes = figures(table, plan, pulse, post.LOGIC_LEVEL_FRACTION * vddd)
    except MeasureError as error:
        sys.exit(f"medrik.trim: {error}")
    for name, value, unit in result:
        post.figure(name, value, unit)
    for note in notes:
        print(f"* {note}")


if __name__ == "__main__":
    main()
