# ----------------------------------------------------------------------------
# medrik/loops.py   phase margin of the preamp and CMFB loops
# ----------------------------------------------------------------------------
import sys

import numpy as np

from medrik import deck, measure, netlist
from medrik.measure import MeasureError

# cells whose hierarchy is flattened before a loop is opened in them
FLATTENED = ("core",)

# loop: cell opened, its instance in the channel, gates to open as terminal nets, figure
LOOPS = [
    ("preamp_active", "preamp", "xpa", [{"gate": "out", "channel": "feedback"}], "pm_preamp_deg"),
    ("preamp_dummy", "preamp", "xpd", [{"gate": "out", "channel": "feedback"}], "pm_preamp_deg"),
    ("booster_active", "preamp", "xpa", [{"gate": "drain", "channel": "ncascode"}], "pm_preamp_deg"),
    ("booster_dummy", "preamp", "xpd", [{"gate": "drain", "channel": "ncascode"}], "pm_preamp_deg"),
    ("cmfb_da2", "core", "xcore", [{"gate": "d2p", "channel": "xda2_xcm_sense"},
                                   {"gate": "d2n", "channel": "xda2_xcm_sense"}], "pm_cmfb_deg"),
    ("cmfb_da3", "core", "xcore", [{"gate": "outp", "channel": "xda3_xcm_sense"},
                                   {"gate": "outn", "channel": "xda3_xcm_sense"}], "pm_cmfb_deg"),
    ("cmfb_da4", "da4", "xda4", [{"gate": "outp", "channel": "cmx"}, {"gate": "outn", "channel": "cmx"}], "pm_cmfb_deg"),
    ("dac_current", "bias", "xbias", [{"gate": "dac_sense", "channel": "amplifier_mirror"}], "pm_dac_deg"),
]


def flattened(text):
    """The cells' netlist with the cells of FLATTENED expanded to one level."""
    cells = netlist.subcircuits(text)
    for cell in FLATTENED:
        if cell in cells:
            text = netlist.rewrite(text, cell, netlist.flatten(cells, cell))
    return text


# A loop is opened at the gates that its selectors name by their nets. The gates move to a
# break node held at the operating point by 1 MH from the original net and driven through
# 1 F from one AC source, so the DC point stays; T = -v(return)/v(drive). The intact run's
# operating point is set as .nodeset, since the opened copy does not always converge alone.
def opened(text, cell, selectors):
    """The netlist with the gates that selectors name moved onto break nodes. Returns (text, original nets)."""
    cells = netlist.subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    lines = list(cells[cell].lines)
    devices = netlist.transistors(lines)
    nets = []
    for selector in selectors:
        chosen = netlist.select(devices, **selector)
        if not chosen:
            raise MeasureError(f"subcircuit {cell} has no MOS with {selector}")
        gate = chosen[0].gate
        if gate not in nets:
            nets.append(gate)
        names = {device.name.lower() for device in chosen}
        for n, line in enumerate(lines):
            words = line.split()
            if words[0].lower() in names:
                words[2] = f"loopbreak{nets.index(gate) + 1}"
                lines[n] = " ".join(words)
    for index, net in enumerate(nets, start=1):
        lines += [f"Vloopreturn{index} {net} loopreturn{index} 0",
                  f"Lloopbreak{index} loopreturn{index} loopbreak{index} 1meg",
                  f"Cloopbreak{index} loopbreak{index} loopdrive 1"]
    lines.append("Vloopdrive loopdrive 0 dc 0 ac 1")
    return netlist.rewrite(text, cell, lines), nets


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


def intact_point(folder, header, text):
    """Node voltages of the intact channel at rest, as .nodeset lines."""
    path = folder / "loop_intact.sp"
    path.write_text(deck.compose("intact channel at rest", header, text, deck.bench_body("rest"),
                                 ["op", "print all > loop_intact_point.txt"]))
    deck.run_ngspice(folder, path, "loop_intact")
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


def run_loop(folder, header, text, point, name, cell, instance, selectors):
    text, nets = opened(text, cell, selectors)
    returns = " + ".join(f"v(xdut.{instance}.loopreturn{index})" for index in range(1, len(nets) + 1))
    path = folder / f"loop_{name}.sp"
    path.write_text(deck.compose(f"loop {name}", header, text, deck.bench_body("rest") + "\n" + point, [
        "op",
        "ac dec 40 1k 20g",
        f"let loop = -({returns}) / {len(nets)} / v(xdut.{instance}.loopdrive)",
        "let magnitude = mag(loop)",
        "let phase = cph(loop)",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata loop_{name}.txt magnitude phase"]))
    deck.run_ngspice(folder, path, f"loop_{name}")
    table = measure.read_table(folder / f"loop_{name}.txt", ["frequency", "magnitude", "phase"])
    return phase_margin(table["frequency"], table["magnitude"], table["phase"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, header, cells = deck.environment("medrik.loops", argv)
    try:
        text = flattened(cells)
        point = intact_point(folder, header, text)
    except MeasureError as error:
        sys.exit(f"medrik.loops: {error}")
    failed = False
    for name, cell, instance, selectors, figure in LOOPS:
        try:
            margin, unity = run_loop(folder, header, text, point, name, cell, instance, selectors)
        except MeasureError as error:
            print(f"* loop {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {margin:.4g}   $ deg, loop {name}, unity gain at {unity / 1e6:.4g} MHz")
    if failed:
        sys.exit("medrik.loops: a loop could not be measured")


if __name__ == "__main__":
    main()
