# ----------------------------------------------------------------------------
# medrik/netlist.py   subcircuits of a SPICE netlist, flattened and searched
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from medrik.measure import MeasureError

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


@dataclass
class Subcircuit:
    name: str
    pins: list
    lines: list = field(default_factory=list)     # body lines, continuations joined


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s+\$.*$|\s*;.*$", "", line) for line in lines]


def subcircuits(text):
    """Every .subckt of the text by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current.name}")
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), pins)
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return found


def instance_parts(line):
    """(name, nets, subcircuit or model, parameters) of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"instance line without nets and subcircuit: {line[:60]!r}")
    parameters = " ".join(word for word in words[1:] if "=" in word)
    return words[0], plain[:-1], plain[-1].lower(), parameters


def flatten(cells, name):
    """Body lines of subcircuit name with every subcircuit of cells expanded.

    Inner nets become PATH_net and instances PATH_name, PATH being the
    instance names joined by '_'; the subcircuit's own pins keep their names.
    """
    if name not in cells:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    cell = cells[name]
    lines = []
    for line in cell.lines:
        if line[0] not in "xX":
            lines.append(line)
            continue
        instance, nets, target, parameters = instance_parts(line)
        if target not in cells:
            lines.append(line)
            continue
        inner = cells[target]
        if len(nets) != len(inner.pins):
            raise MeasureError(f"{instance} gives {len(nets)} nets to {target}, which has {len(inner.pins)} pins")
        mapping = {pin.lower(): net for pin, net in zip(inner.pins, nets)}
        for body in flatten(cells, target):
            lines.append(_rename(body, mapping, instance))
    return lines


def _rename(line, mapping, instance):
    mapping = dict(mapping, **{"0": "0"})
    words = line.split()
    if words[0][0] in "xX":
        name, nets, target, parameters = instance_parts(line)
        renamed = [mapping.get(net.lower(), f"{instance}_{net}") for net in nets]
        return " ".join([f"{instance}_{name}", *renamed, target, parameters]).strip()
    if words[0][0] in "rRcClLvViI":
        kept = [mapping.get(word.lower(), f"{instance}_{word}") for word in words[1:3]]
        return " ".join([f"{words[0][0]}{instance}_{words[0][1:]}", *kept, *words[3:]])
    raise MeasureError(f"cannot flatten the line {line[:60]!r}")


def rewrite(text, name, body):
    """The netlist text with subcircuit name's body replaced by the given lines."""
    lines = text.split("\n")
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[n])), None)
    if end is None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    header = [lines[start]]
    n = start + 1
    while n < end and lines[n].lstrip().startswith("+"):
        header.append(lines[n])
        n += 1
    return "\n".join(lines[:start] + header + list(body) + lines[end:])


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def kind(self):
        return MOS_MODELS[self.model]


def transistors(lines):
    """Every kit MOS among the lines, as subcircuit instances of the kit's devices."""
    found = []
    for line in lines:
        if line[0] not in "xX":
            continue
        name, nets, target, _ = instance_parts(line)
        if target in MOS_MODELS:
            if len(nets) != 4:
                raise MeasureError(f"{name}: a MOS with {len(nets)} nets")
            found.append(Mos(name, *[net.lower() for net in nets], target))
    return found


def select(devices, **nets):
    """The devices whose named terminals are on the given nets.

    Terminals are drain, gate, source and bulk, and `channel`, which matches
    either end of the channel: an extraction names a symmetric device's drain
    and source in either order.
    """
    wanted = {terminal: net.lower() for terminal, net in nets.items()}

    def matches(device, terminal, net):
        if terminal == "channel":
            return net in (device.drain, device.source)
        return getattr(device, terminal) == net

    return [device for device in devices if all(matches(device, terminal, net) for terminal, net in wanted.items())]
