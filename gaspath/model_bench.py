"""Model bench: the model's parameters from block runs at the corner, and its gain against the transistors."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gaspath.converter import SOURCE_EMF, SOURCE_OHMS, ConverterError, dbc
from gaspath.decks import DeckError, complete, run
from gaspath.decks import printed as decks_printed
from gaspath.model import PHASE_KEYS, Converter, ModelError
from gaspath.netlist import NetlistError, logical_lines
from gaspath.phases import MeasurementError, edge_times, pulses, wrap
from gaspath.plan import PlanError, TonePlan, label
from gaspath.spectrum import SpectrumError, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures, worst

BLOCKS = Path("benches/model_blocks.sp")
PHASES = Path("benches/model_phases.sp")
CONVERTER = Path("benches/model_converter.sp")
TOP = Path("spice/gaspath.spice")

F1 = 1.5e9
F2 = 0.4e9
FIN = 1.45e9

PATHS = range(4)

# an on gate must sit within this fraction of vdd from its rail
RAIL_MARGIN = 0.05

# the paths hold the baseband |f1 - fin|, where the 40 kohm resistors are real and the path
# capacitor's reactance is far above any series resistance
PATH_FREQUENCY = 50e6
# the follower's input capacitance is taken at the output tone, because it moves with frequency
READOUT_FREQUENCY = 450e6

# ac grid of the blocks deck, up to the converter spectrum's highest tone
GRID = np.arange(1, 211) * 10e6
GRID_TOLERANCE = 1.0

# the first output period is left out, so every edge has settled from the operating point
SETTLE = 2.5e-9

INPUT_GATES = [f"v(xdut.xcore.ph{k})" for k in PATHS]
# path k is read by output switch k, whose gate is output phase (4 - k) mod 4
OUTPUT_GATES = [f"v(xdut.ph2_{(4 - k) % 4})" for k in PATHS]

# 20 ns after 40 ns of settling, so the tones fall on 50 MHz bins
START = 40e-9
STOP = 60e-9

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
GROUNDS = ("0", "vss")



class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read(path):
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return path.read_text()


def finite(value, name):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number: {value!r}")
    return value


# wire loads of the top

def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def wire_loads(top, cell="gaspath"):
    """Capacitance in farads that the top cell's own capacitors put on each of its nets."""
    loads = {}
    inside = found = False
    for line in logical_lines(top):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise BenchError(f"{words[0]}: a capacitor needs two nodes and a value")
            value = spice_number(words[3])
            if not value > 0:
                raise BenchError(f"{words[0]}: capacitance {value:g} F is not positive")
            for net in words[1:3]:
                if net not in GROUNDS:
                    loads[net] = loads.get(net, 0.0) + value
    if not found:
        raise BenchError(f"the top holds no subcircuit {cell}")
    return loads


# operating point

def printed(text, names):
    try:
        return decks_printed(text, names)
    except DeckError as error:
        raise BenchError(str(error)) from None


def resistance(step, current):
    """Resistance from the voltage step across a switch and the current that the step drives through it."""
    if not step > 0:
        raise BenchError(f"voltage step {step:g} V across the switch is not positive")
    if not current > 0:
        raise BenchError(f"current {current:g} A does not flow with the {step:g} V step")
    return finite(step / current, "resistance")


def check_gates(voltages, supply, on, off):
    for node in on:
        if voltages[node] < (1 - RAIL_MARGIN) * supply:
            raise BenchError(f"{node} is at {voltages[node]:.3g} V, not high")
    for node in off:
        if voltages[node] > RAIL_MARGIN * supply:
            raise BenchError(f"{node} is at {voltages[node]:.3g} V, not low")


def switch_resistances(text):
    """Input and output switch resistances of every path from the blocks deck's operating point."""
    ron = [f"xron{k}" for k in PATHS]
    off = [f"xcin{k}" for k in PATHS]
    gates = [f"v({cell}.ph{j})" for cell in ron + off for j in PATHS]
    names = ["v(vdd)", "v(vcm)"]
    names += [f"v(ronrf{k})" for k in PATHS] + [f"v(ron{k})" for k in PATHS] + [f"v(rout{k})" for k in PATHS]
    names += [f"i(vronrf{k})" for k in PATHS] + [f"i(vrout{k})" for k in PATHS]
    values = printed(text, names + gates)

    on = [f"v(xron{k}.ph{k})" for k in PATHS]
    check_gates(values, values["v(vdd)"], on, [gate for gate in gates if gate not in on])

    # the input step drives current into the held rf node, the output step out of its own path source
    inputs, outputs = [], []
    for k in PATHS:
        try:
            inputs.append(resistance(values[f"v(ron{k})"] - values[f"v(ronrf{k})"], values[f"i(vronrf{k})"]))
            outputs.append(resistance(values[f"v(rout{k})"] - values["v(vcm)"], -values[f"i(vrout{k})"]))
        except BenchError as error:
            raise BenchError(f"path {k}: {error}") from None
    return inputs, outputs


# small-signal runs

def read_complex(path, names):
    """Frequency and complex vectors from a wrdata file of an ac run, which gives each vector two columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty file")
    header = lines[0].split()
    if not header or header[0] != "frequency" or len(header) % 2 != 1:
        raise BenchError(f"{path}: first line must be frequency and a pair of columns for each vector")
    columns = header[1::2]
    if columns != header[2::2]:
        raise BenchError(f"{path}: columns do not come in pairs of one vector")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no data")

    data = np.array(rows)
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(columns)}
    for name in names:
        if name not in vectors:
            raise BenchError(f"{path}: no vector {name}")
    return data[:, 0], vectors


def capacitance(frequency, current, voltage):
    """Im(Y)/omega of a node driven by a source whose ngspice current (into its positive end) is given."""
    if not frequency > 0:
        raise BenchError(f"frequency {frequency:g} Hz is not positive")
    if voltage == 0:
        raise BenchError("the driven node has no ac voltage")
    value = finite((-current / voltage).imag / (2 * math.pi * frequency), "capacitance")
    if not value > 0:
        raise BenchError(f"capacitance {value:g} F at {frequency:g} Hz is not positive")
    return value


def at(frequencies, frequency):
    """Index of the grid point at frequency."""
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > GRID_TOLERANCE:
        raise BenchError(f"the ac run has no point at {frequency:g} Hz")
    return index


def small_signal(path, loads):
    """Path and readout capacitances, and the follower's gain on the grid, from the blocks deck's ac run."""
    cap = [f"cap{k}" for k in PATHS]
    names = [f"i(v{node})" for node in cap] + [f"v({node})" for node in cap]
    names += ["i(vreadout)", "v(readout)", "v(out)"]
    frequencies, vectors = read_complex(path, names)
    if frequencies.shape != GRID.shape or np.any(np.abs(frequencies - GRID) > GRID_TOLERANCE):
        raise BenchError(f"{path}: the ac run is not on the grid of {GRID.size} points from 10 MHz to 2.1 GHz")

    index = at(frequencies, PATH_FREQUENCY)
    caps = []
    for k, node in enumerate(cap):
        try:
            value = capacitance(frequencies[index], vectors[f"i(v{node})"][index], vectors[f"v({node})"][index])
        except BenchError as error:
            raise BenchError(f"path {k}: {error}") from None
        caps.append(value + loads.get(f"path{k}", 0.0))

    index = at(frequencies, READOUT_FREQUENCY)
    try:
        readout = capacitance(frequencies[index], vectors["i(vreadout)"][index], vectors["v(readout)"][index])
    except BenchError as error:
        raise BenchError(f"readout: {error}") from None
    readout += loads.get("readout", 0.0)

    if np.any(vectors["v(readout)"] == 0):
        raise BenchError("the follower's input has no ac voltage")
    gain = vectors["v(out)"] / vectors["v(readout)"]
    return caps, readout, GRID.copy(), gain


# phases

def gate_timing(time, values, vdd, period, start, name="gate"):
    """Mean half-height rise in its clock period and mean fall after it, and mean 10 to 90 % edge times."""
    found = pulses(time, values, vdd / 2, start)
    if not len(found):
        raise MeasurementError(f"{name}: no whole pulse through {vdd / 2:.3g} V after {start * 1e9:.3g} ns")
    rises = found[:, 0]
    spacing = np.diff(rises)
    if np.any(np.abs(spacing - period) > 0.02 * period):
        raise MeasurementError(f"{name}: pulses are not once a period of {period * 1e12:.1f} ps")

    # rises are folded about the first, so a rise near the period's start is not split in two
    folded = rises[0] + wrap(rises - rises[0], period)
    rise = float(np.mean(folded) % period)
    duration = float(np.mean(found[:, 1] - found[:, 0]))
    try:
        rise_time, fall_time = edge_times(time, values, vdd, start)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    return {"rise_s": rise, "fall_s": rise + duration, "rise_time_s": float(rise_time), "fall_time_s": float(fall_time)}


def gate_timings(path, vdd):
    waves = read_waves(path, INPUT_GATES + OUTPUT_GATES)
    inputs = [gate_timing(waves["time"], waves[name], vdd, 1 / F1, SETTLE, name) for name in INPUT_GATES]
    outputs = [gate_timing(waves["time"], waves[name], vdd, 1 / F2, SETTLE, name) for name in OUTPUT_GATES]
    return inputs, outputs


# transistor converter

def transistor_tones(time, values):
    """Gain to the wanted tone over the available source voltage in dB, and each spur in dBc."""
    plan = TonePlan(F1, F2, FIN)
    spurs = plan.family("spur")
    wanted, *levels = tone_amplitudes(time, values, [plan.wanted, *spurs], START, STOP)
    spurs = {f"spur_{label(tone)}_dbc": dbc(level, wanted) for tone, level in zip(spurs, levels)}
    return dbc(wanted, SOURCE_EMF / 2), spurs


# parameters

def write_parameters(path, parameters):
    try:
        Converter.from_parameters(parameters)
    except ModelError as error:
        raise BenchError(f"parameters: {error}") from None
    Path(path).write_text(json.dumps(parameters, indent=1, allow_nan=False) + "\n")


def phase_entry(timing):
    return {key: timing[key] for key in PHASE_KEYS}


def parameters_from(input_ron, output_ron, caps, readout, frequencies, gain, input_phases, output_phases):
    return {
        "f1_hz": F1,
        "f2_hz": F2,
        "fin_hz": FIN,
        "source_ohms": SOURCE_OHMS,
        "paths": [
            {
                "input_ron_ohms": input_ron[k],
                "cap_f": caps[k],
                "input_phase": phase_entry(input_phases[k]),
                "output_ron_ohms": output_ron[k],
                "output_phase": phase_entry(output_phases[k]),
            }
            for k in PATHS
        ],
        "readout_cap_f": readout,
        "follower": {
            "freq_hz": [float(value) for value in frequencies],
            "gain_re": [float(value) for value in np.real(gain)],
            "gain_im": [float(value) for value in np.imag(gain)],
        },
    }


# figures

def block_figures(parameters):
    paths = parameters["paths"]
    figures = {}
    for k, path in enumerate(paths):
        figures[f"ron_in_{k}_ohms"] = path["input_ron_ohms"]
    for k, path in enumerate(paths):
        figures[f"ron_out_{k}_ohms"] = path["output_ron_ohms"]
    for k, path in enumerate(paths):
        figures[f"cap_{k}_pf"] = 1e12 * path["cap_f"]
    figures["readout_cap_ff"] = 1e15 * parameters["readout_cap_f"]
    for k, path in enumerate(paths):
        figures[f"settling_{k}_ps"] = 1e12 * path["output_ron_ohms"] * parameters["readout_cap_f"]
    for label, key, frequency in (("in", "input_phase", parameters["f1_hz"]), ("out", "output_phase", parameters["f2_hz"])):
        for k, path in enumerate(paths):
            phase = path[key]
            figures[f"width_{label}_{k}_pct"] = 100 * (phase["fall_s"] - phase["rise_s"]) * frequency

    follower = parameters["follower"]
    index = at(np.array(follower["freq_hz"]), READOUT_FREQUENCY)
    gain = complex(follower["gain_re"][index], follower["gain_im"][index])
    if gain == 0:
        raise BenchError("the follower has no gain at 450 MHz")
    figures["follower_gain_db"] = 20 * math.log10(abs(gain))
    figures["follower_phase_deg"] = math.degrees(math.atan2(gain.imag, gain.real))
    return figures


def comparison(parameters, transistor_gain, transistor_spurs):
    """The model's gain and spurs against the transistor run's."""
    model = Converter.from_parameters(parameters)
    gain = model.gain_db()
    spurs = model.spurs_dbc()
    if set(spurs) != set(transistor_spurs):
        raise BenchError(f"the model gives spurs {sorted(spurs)}, the transistor run {sorted(transistor_spurs)}")
    return {
        "model_gain_db": gain,
        "transistor_gain_db": transistor_gain,
        "gain_error_db": abs(gain - transistor_gain),
        "model_spur_dbc": worst(spurs)[1],
        "transistor_spur_dbc": worst(transistor_spurs)[1],
        "readout_share": model.share,
        "sharing_db": model.sharing_db(),
    }


def simulate(directory, header, netlist, top, vdd):
    ron_in, ron_out = switch_resistances(run(directory, "model_blocks", complete(read(BLOCKS), header, netlist, top)))
    caps, readout, frequencies, gain = small_signal(directory / "model_blocks.txt", wire_loads(top))

    run(directory, "model_phases", complete(read(PHASES), header, netlist, top))
    input_phases, output_phases = gate_timings(directory / "model_phases.txt", vdd)

    run(directory, "model_converter", complete(read(CONVERTER), header, netlist, top))
    waves = read_waves(directory / "model_converter.txt", ["v(out)"])
    transistor_gain, transistor_spurs = transistor_tones(waves["time"], waves["v(out)"])

    parameters = parameters_from(ron_in, ron_out, caps, readout, frequencies, gain, input_phases, output_phases)
    return parameters, transistor_gain, transistor_spurs


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        supply = environment("SIGNOFF_VDD")
        try:
            vdd = float(supply)
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {supply!r}") from None

        parameters, transistor_gain, transistor_spurs = simulate(directory, header, netlist, read(TOP), vdd)
        write_parameters(directory / "parameters.json", parameters)
        figures = comparison(parameters, transistor_gain, transistor_spurs)
        figures.update(block_figures(parameters))
    except (BenchError, DeckError, MeasurementError, WaveformError, SpectrumError, ConverterError, ModelError,
            PlanError, NetlistError, OSError, ValueError) as error:
        reason = " ".join(str(error).split())
        print(f"model: {reason}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
