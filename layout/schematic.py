# ----------------------------------------------------------------------------
# layout/schematic.py   flat device list of a SPICE subcircuit
# ----------------------------------------------------------------------------
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}

# terminals and sizes of the kit devices that the layout can draw
DEVICES = {
    "sg13_hv_nmos": (("d", "g", "s", "b"), ("w", "l")),
    "sg13_hv_pmos": (("d", "g", "s", "b"), ("w", "l")),
    "rppd":         (("plus", "minus", "bulk"), ("w", "l")),
    "cap_cmim":     (("plus", "minus"), ("w", "l")),
}


class SchematicError(Exception):
    pass


class Device:
    def __init__(self, path, model, terminals, sizes):
        self.path = path
        self.model = model
        self.terminals = terminals
        self.sizes = sizes

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def parent(self):
        return ".".join(self.path[:-1])

    @property
    def leaf(self):
        return self.path[-1]

    def __repr__(self):
        return f"Device({self.name} {self.model} {self.terminals} {self.sizes})"


def number(text):
    """SPICE value in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SchematicError(f"cannot read the value '{text}'")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def read(path):
    """Subcircuits of a SPICE file: name -> (ports, [(instance, nodes, model, params)])."""
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    circuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            circuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise SchematicError(f"{path}: instance outside a subcircuit: {line}")
        elif keyword.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            circuits[current][1].append((words[0], plain[:-1], plain[-1], params))
        else:
            raise SchematicError(f"{path}: the layout draws subcircuit instances only: {line}")
    return circuits


def flatten(circuits, top):
    """Kit devices of subcircuit top, with nets named as in the extracted netlist."""
    if top not in circuits:
        raise SchematicError(f"no subcircuit {top}")
    devices = []

    def walk(name, path, binding):
        ports, instances = circuits[name]
        for instance, nodes, model, params in instances:
            nets = [binding.get(node, "_".join(path + [node])) for node in nodes]
            where = ".".join(path + [instance])
            if "m" in params:
                raise SchematicError(f"{where}: m= is not drawn; repeat the instance")
            if model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(nets):
                    raise SchematicError(f"{where}: {len(nets)} nodes for the {len(inner_ports)} ports of {model}")
                walk(model, path + [instance], dict(zip(inner_ports, nets)))
            elif model in DEVICES:
                names, needed = DEVICES[model]
                if len(nets) != len(names):
                    raise SchematicError(f"{where}: {model} takes {len(names)} nodes, not {len(nets)}")
                missing = [key for key in needed if key not in params]
                if missing:
                    raise SchematicError(f"{where}: {model} without {', '.join(missing)}")
                sizes = {key: number(value) * (1e6 if key in ("w", "l", "ps") else 1)
                         for key, value in params.items() if key in ("w", "l", "ng", "b", "ps")}
                devices.append(Device(path + [instance], model, dict(zip(names, nets)), sizes))
            else:
                raise SchematicError(f"{where}: no layout for the model or subcircuit '{model}'")

    walk(top, [], {port: port for port in circuits[top][0]})
    return circuits[top][0], devices
