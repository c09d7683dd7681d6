# ----------------------------------------------------------------------------
# medrik/margins.py   saturation margins of tails and common-mode devices
# ----------------------------------------------------------------------------
import re
import sys

from medrik import deck, netlist, post
from medrik.measure import MeasureError

# cell, its instance in the channel, gates of its signal devices, drains of those
STAGES = [
    ("core", "xcore", {"inp", "inn", "d3inp", "d3inn"}, {"d2p", "d2n", "outp", "outn"}),
    ("da4", "xda4", {"inp", "inn", "thpg", "thng"}, {"dn1", "dp1", "dn2", "dp2"}),
]
SWITCH_GATES = {"cal", "calb"}
SENSE_NET = re.compile(r"(^|_)(sense|reference)$")


def bias_devices(lines, inputs, outputs):
    """(device, triode) of every MOS among lines that is neither a signal device, a switch nor a dummy.

    Drain and source are taken in either order, as an extraction may name
    them. The triode devices are the common-mode sense devices: between a
    sense or reference net and VSS.
    """
    chosen = []
    for device in netlist.transistors(lines):
        ends = {device.drain, device.source}
        if device.drain == device.gate == device.source:
            continue                      # a dummy, every terminal on one net
        if device.gate in SWITCH_GATES:
            continue
        if device.gate in inputs and ends & outputs:
            continue
        triode = "vss" in ends and any(SENSE_NET.search(end) for end in ends)
        chosen.append((device, triode))
    return chosen


def margin(vds, vdsat, triode):
    """Distance from the saturation edge on the side the device must stay."""
    vds, vdsat = abs(vds), abs(vdsat)
    return vdsat - vds if triode else vds - vdsat


def prepare(text):
    """The cells' netlist with the core flattened, and the devices to read: (label, path, triode)."""
    cells = netlist.subcircuits(text)
    probes = []
    for cell, instance, inputs, outputs in STAGES:
        lines = netlist.flatten(cells, cell)
        text = netlist.rewrite(text, cell, lines)
        found = bias_devices(lines, inputs, outputs)
        if not found:
            raise MeasureError(f"no bias devices found in {cell}")
        for device, triode in found:
            path = f"n.xdut.{instance}.{device.name}.n{device.model}".lower()
            probes.append((f"{cell}.{device.name}", path, triode))
    return text, probes


def control(probes):
    lines = ["op"]
    for index, (label, path, _) in enumerate(probes):
        lines += [f"let vds = @{path}[vds]", f"let vdsat = @{path}[vdss]",
                  f"echo device_{index}_vds = $&vds >> margins.txt",
                  f"echo device_{index}_vdsat = $&vdsat >> margins.txt"]
    return lines


def report(values, probes):
    """Figures and notes from the echoed values: smallest margin overall and per cell."""
    rows = []
    for index, (label, _, triode) in enumerate(probes):
        try:
            vds, vdsat = values[f"device_{index}_vds"], values[f"device_{index}_vdsat"]
        except KeyError:
            raise MeasureError(f"no operating point for {label}") from None
        rows.append((margin(vds, vdsat, triode), label, vds, vdsat, triode))
    if not rows:
        raise MeasureError("no device was read")
    worst = min(rows)
    notes = []
    for cell, *_ in STAGES:
        mine = [row for row in rows if row[1].startswith(cell + ".")]
        low = min(mine)
        notes.append(f"{cell}: smallest margin {low[0]:.3f} V at {low[1]} (Vds {abs(low[2]):.3f} V, "
                     f"Vdsat {abs(low[3]):.3f} V, {'triode' if low[4] else 'saturated'}), {len(mine)} devices")
    return worst, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, header, cells = deck.environment("medrik.margins", argv)
    try:
        text, probes = prepare(cells)
        path = folder / "margins.sp"
        (folder / "margins.txt").unlink(missing_ok=True)
        path.write_text(deck.compose("saturation margins at rest", header, text, deck.bench_body("rest"), control(probes)))
        deck.run_ngspice(folder, path, "margins")
        worst, notes = report(post.read_scalars(folder / "margins.txt"), probes)
    except MeasureError as error:
        sys.exit(f"medrik.margins: {error}")
    post.figure("margin_v", worst[0], f"V, smallest, at {worst[1]}")
    for note in notes:
        print(f"* {note}")


if __name__ == "__main__":
    main()
