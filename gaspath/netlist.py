"""Flattening of SPICE netlists into kit devices and resistors, with every terminal's net."""

from dataclasses import dataclass


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple

    @property
    def transistor(self):
        return "fet" in self.model

    @property
    def resistor(self):
        return self.model == "r" or "__res_" in self.model

    def joins(self, *nets):
        """True when the device's channel or body runs between exactly these nets."""
        ends = self.nodes[0:3:2] if self.transistor else self.nodes[:2]
        return sorted(ends) == sorted(nets)


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def element(words):
    """Name, nodes and model of an x or r line; other elements carry no noise of interest."""
    name = words[0]
    if name.startswith("x"):
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"{name}: no nodes or no subcircuit name")
        return name, tuple(positional[:-1]), positional[-1]
    if name.startswith("r"):
        if len(words) < 3:
            raise NetlistError(f"{name}: a resistor needs two nodes")
        return name, tuple(words[1:3]), "r"
    return None


def parse(text):
    """Subcircuit definitions, name to (ports, elements), and the elements outside any subcircuit."""
    definitions = {}
    top = []
    current = None
    control = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0]
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current[0]}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            name, ports, elements = current
            definitions[name] = (ports, elements)
            current = None
        elif not keyword.startswith("."):
            found = element(words)
            if found:
                (current[2] if current else top).append(found)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return definitions, top


def flatten(text):
    """Every kit device and resistor of the netlist's top level, with hierarchical paths and nets."""
    definitions, top = parse(text)
    devices = []

    def expand(elements, prefix, bindings, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest more than 20 deep")
        for name, nodes, model in elements:
            path = f"{prefix}{name}"
            nets = tuple(bindings.get(node, node if node == "0" or not prefix else f"{prefix}{node}") for node in nodes)
            if model in definitions:
                ports, inner = definitions[model]
                if len(ports) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {model}")
                expand(inner, f"{path}.", dict(zip(ports, nets)), depth + 1)
            elif model == "r" or model.startswith("sky130_fd_pr__"):
                devices.append(Device(path, model, nets))
            else:
                raise NetlistError(f"{path}: no subcircuit or kit device named {model}")

    expand(top, "", {}, 0)
    if not devices:
        raise NetlistError("the netlist holds no device")
    return devices


def owner(name, devices):
    """The device that an ngspice noise vector's name belongs to, or None."""
    paths = {device.path: device for device in devices}
    if name in paths:
        return paths[name]
    head, _, rest = name.partition(".")
    if len(head) != 1 or not rest:
        return None
    if rest in paths:
        return paths[rest]
    parent = rest.rsplit(".", 1)[0]
    return paths.get(parent)
