"""Noise bench: benches/noise.sp on the cells that signoff supplies, with contributions grouped by terminals."""

import os
import re
import subprocess
import sys
from pathlib import Path

from gaspath.netlist import NetlistError, flatten, owner
from gaspath.noise import FOLDING, NoiseError, decibels, device_totals, group_shares, noise_factor, read_densities
from gaspath.worst import print_figures

DECK = Path("benches/noise.sp")
TOP = Path("spice/gaspath.spice")
TOP_INCLUDE = ".include ../spice/gaspath.spice"

# an on phase must sit within this fraction of vdd from its rail
RAIL_MARGIN = 0.05

ON = ("xdut.xcore.ph0", "xdut.ph2_0")
OFF = ("xdut.xcore.ph1", "xdut.xcore.ph2", "xdut.xcore.ph3", "xdut.ph2_1", "xdut.ph2_2", "xdut.ph2_3")

PATHS = [f"xdut.path{k}" for k in range(4)]


def cm_resistor(device):
    return device.resistor and any(device.joins(net, "vcm") for net in PATHS + ["xdut.readout"])


# devices by the nets on their terminals, because an extracted cell is flat and renumbered
GROUPS = {
    "source": lambda device: device.resistor and device.joins("src", "rf"),
    "input_switch": lambda device: device.transistor and any(device.joins("rf", net) for net in PATHS),
    "output_switch": lambda device: device.transistor and any(device.joins("xdut.readout", net) for net in PATHS),
    "cm_resistors": cm_resistor,
    "follower": lambda device: device.transistor and device.nodes[1] == "xdut.readout",
    "current_source": lambda device: device.transistor and device.nodes[1] == "xdut.xbuf.bias",
    "mirror": lambda device: (device.transistor and device.nodes[1] == "ibias")
    or (device.resistor and device.joins("ibias", "xdut.xbuf.bias")),
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def read(path):
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    return path.read_text()


def complete(deck, top, header, netlist):
    """The deck with the top's include replaced by the corner's models, the cells and the top itself."""
    lines = deck.splitlines()
    if sum(line.strip() == TOP_INCLUDE for line in lines) != 1:
        raise NoiseError(f"{DECK} must hold the line '{TOP_INCLUDE}' exactly once")
    # the blocks come from the netlist, so the top's own includes are dropped
    body = [line for line in top.splitlines() if not line.lower().startswith(".include")]
    replacement = [f".include {header}", f".include {netlist}", "", *body]
    completed = []
    for line in lines:
        completed.extend(replacement if line.strip() == TOP_INCLUDE else [line])
    return "\n".join(completed) + "\n"


def circuit(completed, netlist_text):
    """The bench's devices, from the completed deck (title dropped) and the cells it includes."""
    text = "\n".join(completed.splitlines()[1:]) + "\n" + netlist_text
    try:
        return flatten(text)
    except NetlistError as error:
        raise NoiseError(f"netlist: {error}") from None


def classify(devices, totals):
    """Name tests for group_shares, after checking that every group holds a device and a noise vector."""
    owners = {name: owner(name, devices) for name in totals}
    tests = {}
    for label, belongs in GROUPS.items():
        if not any(belongs(device) for device in devices):
            raise NoiseError(f"no device of the netlist belongs to the {label}")
        members = {name for name, device in owners.items() if device is not None and belongs(device)}
        if not members:
            raise NoiseError(f"no noise contribution belongs to the {label}")
        tests[label] = members.__contains__
    return tests


def node_voltages(text, nodes):
    voltages = {}
    for node in nodes:
        match = re.search(rf"^\s*v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise NoiseError(f"the operating point does not print v({node})")
        try:
            voltages[node] = float(match.group(1))
        except ValueError:
            raise NoiseError(f"v({node}) is not a number: {match.group(1)!r}") from None
    return voltages


def check_phases(text):
    voltages = node_voltages(text, ("vdd", *ON, *OFF))
    supply = voltages["vdd"]
    for node in ON:
        if voltages[node] < (1 - RAIL_MARGIN) * supply:
            raise NoiseError(f"{node} is at {voltages[node]:.3g} V, not high")
    for node in OFF:
        if voltages[node] > RAIL_MARGIN * supply:
            raise NoiseError(f"{node} is at {voltages[node]:.3g} V, not low")


def run(directory, completed):
    (directory / "noise.sp").write_text(completed)
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (directory / "noise.log").write_text(text)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}; see {directory / 'noise.log'}")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise NoiseError(f"ngspice: {errors[0].strip()}; see {directory / 'noise.log'}")
    return text


def figures(text, temperature_c, devices):
    check_phases(text)
    densities = read_densities(text)
    totals = device_totals(densities)
    if "rsrc" not in totals:
        raise NoiseError("the noise output holds no contribution of the source resistor rsrc")

    path = noise_factor(densities["onoise_spectrum"], totals["rsrc"], temperature_c)
    result = {"nf_db": decibels(FOLDING * path), "path_nf_db": decibels(path)}
    for label, share in group_shares(totals, classify(devices, totals)).items():
        result[f"{label}_pct"] = share
    return result


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        temperature = float(environment("SIGNOFF_TEMP"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        completed = complete(read(DECK), read(TOP), environment("SIGNOFF_HEADER"), netlist)
        devices = circuit(completed, read(netlist))
        result = figures(run(directory, completed), temperature, devices)
    except (NoiseError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    print(f"The folding is the ideal factor pi^2/8 ({decibels(FOLDING):.2f} dB), until the model gives its own.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
