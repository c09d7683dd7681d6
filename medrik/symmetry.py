# ----------------------------------------------------------------------------
# medrik/symmetry.py   capacitance balance of drawn cells' partner nets
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from medrik import deck, netlist
from medrik.measure import MeasureError

FLOOR = 2e-15                 # F, the smallest difference that is judged against
SHARE = 0.02                  # of the larger capacitance
TOP = "channel"

# instances that form a differential pair of one cell each, their nets partners one by one
PARTNER_INSTANCES = [("xpa", "xpd")]


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"   $ {unit}" if unit else ""))


def drawn_cells(text):
    """Subcircuits that the netlist holds as extractions, by the header line signoff writes above each."""
    return sorted({name.lower() for name in re.findall(r"(?m)^\*\s*(\w+), extracted\b", text)})


def capacitances(lines):
    """Total capacitance on each net from every capacitor element among flattened lines."""
    totals = {}
    for line in lines:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"a capacitor without a value: {line[:60]!r}")
        try:
            value = netlist_value(words[3])
        except ValueError:
            raise MeasureError(f"cannot read the capacitance in {line[:60]!r}") from None
        for net in {words[1].lower(), words[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def netlist_value(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum])?f?", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def instances(cells, top):
    """(instance, cell, {cell pin: top net}) of every subcircuit instance in top."""
    found = []
    for line in cells[top].lines:
        if line[0] not in "xX":
            continue
        name, nets, target, _ = netlist.instance_parts(line)
        if target in cells:
            pins = [pin.lower() for pin in cells[target].pins]
            found.append((name.lower(), target, dict(zip(pins, [net.lower() for net in nets]))))
    return found


def cell_nets(cells, cell, instance, ports):
    """{net name inside the cell: net name in the flattened top} of one instance."""
    inner = set()
    for line in netlist.flatten(cells, cell):
        words = line.split()
        if words[0][0] in "xX":
            _, nets, _, _ = netlist.instance_parts(line)
        elif words[0][0] in "cCrR":
            nets = words[1:3]
        else:
            continue
        inner.update(net.lower() for net in nets)
    mapping = {net: f"{instance}_{net}" for net in inner if net not in ports and net != "0"}
    mapping.update(ports)
    return mapping


def partner_pairs(names):
    """Pairs of names that differ only in a final p and n."""
    return sorted((name, name[:-1] + "n") for name in names if name.endswith("p") and name[:-1] + "n" in names)


def balance(totals, pairs):
    """Rows (ratio, difference in F, share of the larger, a, b, Ca, Cb) of pairs of top nets, worst first."""
    rows = []
    for a, b in pairs:
        ca, cb = totals.get(a, 0.0), totals.get(b, 0.0)
        larger = max(ca, cb)
        difference = abs(ca - cb)
        rows.append((difference / max(FLOOR, SHARE * larger), difference, difference / larger if larger else 0.0, a, b, ca, cb))
    return sorted(rows, reverse=True)


def judge(text, channel_text):
    """Balance rows of every drawn cell, worst first: {cell: rows}."""
    cells = netlist.subcircuits(text + "\n" + channel_text)
    if TOP not in cells:
        raise MeasureError("no channel subcircuit to place the cells in")
    drawn = drawn_cells(text)
    if not drawn:
        raise MeasureError("the netlist holds no extracted cell")
    totals = capacitances(netlist.flatten(cells, TOP))
    placed = instances(cells, TOP)
    results = {}
    for cell in drawn:
        users = [(name, ports) for name, target, ports in placed if target == cell]
        if not users:
            raise MeasureError(f"the drawn cell {cell} is not used in the channel")
        pairs = []
        for name, ports in users:
            mapping = cell_nets(cells, cell, name, ports)
            pairs += [(mapping[a], mapping[b]) for a, b in partner_pairs(set(mapping))]
        by_name = dict(users)
        for first, second in PARTNER_INSTANCES:
            if first in by_name and second in by_name:
                one = cell_nets(cells, cell, first, by_name[first])
                other = cell_nets(cells, cell, second, by_name[second])
                pairs += [(one[net], other[net]) for net in sorted(one) if one[net] != other[net]]
        if not pairs:
            raise MeasureError(f"the drawn cell {cell} has no partner nets")
        results[cell] = balance(totals, pairs)
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not str(path) or not path.is_file():
        sys.exit("medrik.symmetry: no netlist (give one or set SIGNOFF_NETLIST)")
    try:
        results = judge(path.read_text(), deck.channel_without_includes())
    except MeasureError as error:
        sys.exit(f"medrik.symmetry: {error}")
    for cell, rows in results.items():
        print(f"* {cell}: {len(rows)} partner pairs, fF each side")
        for ratio, difference, share, a, b, ca, cb in rows:
            print(f"*   {a:<28} {ca * 1e15:9.2f}   {b:<28} {cb * 1e15:9.2f}   {difference * 1e15:7.2f} fF {100 * share:6.2f}%")
        ratio, difference, share = rows[0][:3]
        figure(f"{cell}_ratio", ratio, f"worst difference over max(2 fF, 2% of the larger), extracted {cell}")
        figure(f"{cell}_diff_ff", difference * 1e15, "fF")
        figure(f"{cell}_diff_pct", 100 * share, "% of the larger")


if __name__ == "__main__":
    main()
