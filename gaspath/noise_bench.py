"""Noise bench: benches/noise.sp on the cells that signoff supplies, with contributions grouped by terminals."""

import math
import os
import sys
from pathlib import Path

from gaspath import decks, model_bench
from gaspath.model import Converter, ModelError
from gaspath.netlist import NetlistError, flatten, owner
from gaspath.noise import (NoiseError, converter_noise_factor, decibels, device_totals, group_shares, noise_factor,
                           read_densities)
from gaspath.worst import print_figures

DECK = Path("benches/noise.sp")
TOP = Path("spice/gaspath.spice")
TOP_INCLUDE = ".include ../spice/gaspath.spice"

# an on phase must sit within this fraction of vdd from its rail
RAIL_MARGIN = 0.05

ON = ("xdut.xcore.ph0", "xdut.ph2_0")
OFF = ("xdut.xcore.ph1", "xdut.xcore.ph2", "xdut.xcore.ph3", "xdut.ph2_1", "xdut.ph2_2", "xdut.ph2_3")

PATHS = [f"xdut.path{k}" for k in range(4)]

# the converter bench's clocks and input; the source's ac phasor is 1 V
F1, F2, FIN = 1.5e9, 0.4e9, 1.45e9
BASEBAND = 50e6
SOURCE_OHMS = 50.0

# the second readout's ac run, at the output tone
READOUT_FREQUENCY = 450e6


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
    if sum(line.strip() == TOP_INCLUDE for line in deck.splitlines()) != 1:
        raise NoiseError(f"{DECK} must hold the line '{TOP_INCLUDE}' exactly once")
    try:
        return decks.complete(deck, header, netlist, top)
    except decks.DeckError as error:
        raise NoiseError(str(error)) from None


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


def printed(text, names):
    try:
        return decks.printed(text, names)
    except decks.DeckError as error:
        raise NoiseError(str(error)) from None


def check_phases(text):
    voltages = printed(text, [f"v({node})" for node in ("vdd", *ON, *OFF)])
    supply = voltages["v(vdd)"]
    for node in ON:
        if voltages[f"v({node})"] < (1 - RAIL_MARGIN) * supply:
            raise NoiseError(f"{node} is at {voltages[f'v({node})']:.3g} V, not high")
    for node in OFF:
        if voltages[f"v({node})"] > RAIL_MARGIN * supply:
            raise NoiseError(f"{node} is at {voltages[f'v({node})']:.3g} V, not low")


def run(directory, completed):
    try:
        return decks.run(directory, "noise", completed)
    except decks.DeckError as error:
        raise NoiseError(str(error)) from None


def ac_phasor(text, node):
    values = printed(text, [f"vr({node})", f"vi({node})"])
    return complex(values[f"vr({node})"], values[f"vi({node})"])


def on_state_path(text):
    """Ron and C of path 0 from the ac phasors of rf and the path, with the source's phasor at 1 V."""
    rf, path = ac_phasor(text, "rf"), ac_phasor(text, "xdut.path0")
    current = (1 - rf) / SOURCE_OHMS
    if path == 0 or current == 0:
        raise NoiseError("the ac run carries no signal to path 0")
    ron = ((rf - path) / current).real
    capacitance = (current / path).imag / (2 * math.pi * BASEBAND)
    if not (ron > 0 and capacitance > 0):
        raise NoiseError(f"path 0 reads as {ron:g} ohm and {capacitance:g} F")
    return ron, capacitance


def readout_capacitance(text, loads):
    """Capacitance of the second readout from its ac phasor and source current, with the top's wire load."""
    values = printed(text, ["vr(ro)", "vi(ro)", "real(i(vro))", "imag(i(vro))"])
    voltage = complex(values["vr(ro)"], values["vi(ro)"])
    current = complex(values["real(i(vro))"], values["imag(i(vro))"])
    try:
        return model_bench.capacitance(READOUT_FREQUENCY, current, voltage) + loads.get("readout", 0.0)
    except model_bench.BenchError as error:
        raise NoiseError(f"readout: {error}") from None


def figures(text, temperature_c, devices, loads):
    check_phases(text)
    densities = read_densities(text)
    totals = device_totals(densities)
    if "rsrc" not in totals:
        raise NoiseError("the noise output holds no contribution of the source resistor rsrc")
    tests = classify(devices, totals)

    # the on-state path carries the readout, which the model keeps apart to share it at each read
    ron, joined = on_state_path(text)
    readout = readout_capacitance(text, loads)
    if not readout < joined:
        raise NoiseError(f"the readout's {readout:g} F is not less than the on-state path's {joined:g} F")
    try:
        model = Converter.matched(F1, F2, FIN, SOURCE_OHMS, ron, joined - readout, readout)
        folding, loss = model.folding(), model.conversion_loss()
    except ModelError as error:
        raise NoiseError(f"model: {error}") from None

    source = totals["rsrc"]
    input_side = sum(value for name, value in totals.items() if name != "rsrc" and tests["input_switch"](name))
    output_side = sum(totals.values()) - source - input_side
    factor = converter_noise_factor(source, input_side, output_side, temperature_c, folding, loss)
    path = noise_factor(densities["onoise_spectrum"], source, temperature_c)
    result = {
        "nf_db": decibels(factor),
        "path_nf_db": decibels(path),
        "folding_db": decibels(folding),
        "conversion_loss_db": decibels(loss),
        "path_ron_ohms": ron,
        "path_cap_pf": joined * 1e12,
        "readout_cap_ff": readout * 1e15,
        "readout_share": model.share,
    }
    for label, share in group_shares(totals, tests).items():
        result[f"{label}_pct"] = share
    return result


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        temperature = float(environment("SIGNOFF_TEMP"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        top = read(TOP)
        completed = complete(read(DECK), top, environment("SIGNOFF_HEADER"), netlist)
        devices = circuit(completed, read(netlist))
        loads = model_bench.wire_loads(top)
        result = figures(run(directory, completed), temperature, devices, loads)
    except (NoiseError, model_bench.BenchError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    print("The noise figure is an estimate from .noise of the on-state path. The model adds the folding of the source "
          "and input switches over the clock harmonics and refers the rest through the conversion gain, with matched "
          "sharp phases, the corner's Ron and C of path 0, and the readout's charge sharing.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
