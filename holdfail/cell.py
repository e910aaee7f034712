# ==============================================================================
# cell.py : bitcell netlist reader and open-loop copies
# ==============================================================================

import re

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PORTS = ("bl", "blb", "wl", "vdda", "vssa", "vss")

SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, unit = float(match.group(1)), match.group(2)
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    return value


class Device:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.kind = MOS_MODELS[model]
        self.params = params
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name}: no {key}=")
        self.w = spice_number(params["w"])
        self.l = spice_number(params["l"])
        if "m" in params and spice_number(params["m"]) != 1:
            raise NetlistError(f"{name}: m= other than 1")


class Cell:
    """The bitcell as devices, with its storage nodes and inverter halves."""

    def __init__(self, name, ports, devices):
        self.name = name
        self.ports = ports
        self.devices = devices
        if tuple(ports) != PORTS:
            raise NetlistError(f"{name}: ports {ports}, expected {list(PORTS)}")

        # storage nodes
        storage = sorted({d.gate for d in devices if d.gate not in ports})
        if len(storage) != 2:
            raise NetlistError(f"{name}: {len(storage)} internal gate nodes, expected 2")
        on_bl = [n for n in storage
                 if any({d.drain, d.source} == {n, "bl"} for d in devices)]
        if len(on_bl) != 1:
            raise NetlistError(f"{name}: no single storage node reaches BL")
        self.q = on_bl[0]
        self.qb = storage[1 - storage.index(self.q)]

        # halves: left drives Q from QB, right drives QB from Q
        self.left = [d for d in devices if d.gate == self.qb]
        self.right = [d for d in devices if d.gate == self.q]
        self.access = [d for d in devices if d.gate in ports]
        for half, out in ((self.left, self.q), (self.right, self.qb)):
            kinds = sorted(d.kind for d in half)
            if kinds != ["nmos", "pmos"] or not all(out in (d.drain, d.source) for d in half):
                raise NetlistError(f"{name}: inverter driving {out} is not one NMOS and one PMOS")

    def half_of(self, device):
        """The output node a device acts on in the open loop."""
        if device in self.left:
            return self.q
        if device in self.right:
            return self.qb
        touched = {device.drain, device.source}
        if self.q in touched:
            return self.q
        if self.qb in touched:
            return self.qb
        raise NetlistError(f"{device.name} touches no storage node")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_cell(text, name="awahold_cell"):
    """Find subcircuit NAME in a netlist and return it as a Cell."""
    body = None
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            body, ports = [], tokens[2:]
            continue
        if body is None:
            continue
        if tokens[0] == ".ends":
            break
        body.append(tokens)
    else:
        if body is None:
            raise NetlistError(f"subcircuit {name} not found")
        raise NetlistError(f"subcircuit {name} has no .ends")

    if tuple(ports) != PORTS:
        raise NetlistError(f"{name}: ports {ports}, expected {list(PORTS)}")
    devices = []
    for tokens in body:
        if not tokens[0].startswith("x"):
            raise NetlistError(f"{name}: element {tokens[0]} is not handled")
        words = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        if len(words) != 5 or words[4] not in MOS_MODELS:
            raise NetlistError(f"{name}: {tokens[0]} is not a sg13_lv MOS instance")
        devices.append(Device(tokens[0], words[:4], words[4], params))
    if not devices:
        raise NetlistError(f"subcircuit {name} is empty")
    return Cell(name, ports, devices)


# ------------------------------------------------------------------------------
# Open-loop copy
# ------------------------------------------------------------------------------
# Every latch gate is cut from its storage node and driven from DRIVE through
# its own offset source, so one sweep of DRIVE gives both transfer curves.

def open_copy(cell, tag, bias, gate_offset=None, geometry=None):
    """Netlist lines of one open-loop copy.

    bias maps each port to a node; gate_offset maps a device name to the volts
    added to its gate; geometry maps a device name to (dw, dl, m).
    """
    gate_offset = gate_offset or {}
    geometry = geometry or {}
    lines = []

    def node(n):
        return bias[n] if n in cell.ports else f"{n}_{tag}"

    for d in cell.devices:
        gate = f"g{d.name}_{tag}"
        source = "drive" if d.gate in (cell.q, cell.qb) else bias[d.gate]
        lines.append(f"v{d.name}_{tag} {gate} {source} {gate_offset.get(d.name, 0.0):.9g}")
        dw, dl, m = geometry.get(d.name, (0.0, 0.0, 1.0))
        extra = " ".join(f"{k}={v}" for k, v in d.params.items() if k not in ("w", "l", "m"))
        mult = f" m={m:.9g}" if m != 1.0 else ""
        lines.append(f"{d.name}_{tag} {node(d.drain)} {gate} {node(d.source)} {node(d.bulk)} "
                     f"{d.model} w={d.w + dw:.9g} l={d.l + dl:.9g}{mult} {extra}".rstrip())
    return lines


def outputs(cell, tag):
    """Node names of the two storage nodes of a copy."""
    return f"{cell.q}_{tag}", f"{cell.qb}_{tag}"
