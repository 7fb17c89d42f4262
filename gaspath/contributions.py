"""Random width-error budget of input phase 0 by device, from gate-offset sensitivities and the kit's mismatch."""

import ast
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaspath import decks, fingers
from gaspath.netlist import NetlistError, flatten, logical_lines
from gaspath.phases import SETTLE, MeasurementError, phase_timing
from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures

DECK = Path("crossings/contributions.sp")
WAVES = "contributions.txt"
GATE = "v(xcore.ph0)"
SUPPLY = "i(vdd)"

CELL = "gp_input_core"
SCHEMATICS = [Path("spice") / f"{name}.spice" for name in ("gp_input_core", "gp_phase_gen", "gp_input_switches", "gp_decap")]

PERIOD = 1 / 1.5e9
STEP = 5e-3
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# the source in series with the gate under test, on a net of its own
OFFSET_SOURCE = "voffset"
OFFSET_NET = "offset_gate"

# phase 0 is started by receiver i, ended by receiver q, and shaped by slice 0
RECEIVERS = {"xgen.xri": "receiver_i", "xgen.xrq": "receiver_q"}
SLICE = "xgen.xs0"
SLICE_STAGES = {
    "xna": "nand", "xnb": "nand", "xpa": "nand", "xpb": "nand",
    "xn1": "inverter1", "xp1": "inverter1",
    "xn2": "inverter2", "xp2": "inverter2",
    "xn3": "inverter3", "xp3": "inverter3",
}
STAGES = ["receiver_i", "receiver_q", "nand", "inverter1", "inverter2", "inverter3"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class ContributionError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    """A MOS device of phase 0: its schematic path and stage, and the extracted instance that it became."""
    path: str
    stage: str
    instance: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: float
    mult: float

    @property
    def tag(self):
        return self.path.removeprefix("xgen.").replace(".", "_")


# devices of the schematic

def stage_of(path):
    parent, _, name = path.rpartition(".")
    if parent in RECEIVERS:
        return RECEIVERS[parent]
    if parent == SLICE:
        if name not in SLICE_STAGES:
            raise ContributionError(f"{path}: no stage of the slice is named for {name}")
        return SLICE_STAGES[name]
    return None


def schematic_devices(texts):
    """Path, model and extraction-style nets (xgen.xs0.nx as xgen_xs0_nx) of phase 0's MOS devices."""
    text = "\n".join(texts)
    cell = next((line.split() for line in logical_lines(text) if line.startswith(f".subckt {CELL} ")), None)
    if cell is None:
        raise ContributionError(f"the schematics hold no subcircuit {CELL}")
    ports = [word for word in cell[2:] if "=" not in word]
    try:
        devices = flatten(text + f"\nxtop {' '.join(ports)} {CELL}\n")
    except NetlistError as error:
        raise ContributionError(f"schematic: {error}") from None

    found = []
    for device in devices:
        path = device.path.removeprefix("xtop.")
        stage = stage_of(path)
        if stage is None or not device.transistor:
            continue
        if device.model not in MODELS:
            raise ContributionError(f"{path}: model {device.model} has no mismatch formula here")
        nets = tuple(net.removeprefix("xtop.").replace(".", "_") for net in device.nodes)
        found.append((path, stage, device.model, nets))
    missing = [stage for stage in STAGES if not any(entry[1] == stage for entry in found)]
    if missing:
        raise ContributionError(f"the schematic has no device in {', '.join(missing)}")
    return found


# devices of the extraction

def cell_lines(text, cell=CELL):
    """Indices of the physical lines inside the cell's subcircuit, and the cell's logical lines with their first index."""
    lines = text.splitlines()
    inside = False
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, start = True, index
        elif keyword == ".ends" and inside:
            end = index
            break
    if start is None or end is None:
        raise ContributionError(f"the netlist holds no whole subcircuit {cell}")

    logical = []
    for index in range(start + 1, end):
        line = lines[index]
        if line.startswith("+"):
            if not logical:
                raise ContributionError(f"line {index + 1}: a continuation line has nothing to continue")
            logical[-1][1].append(index)
            logical[-1][0] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            logical.append([line.strip(), [index]])
    return lines, logical


def extracted_transistors(text):
    """Instance, model, nodes and sizes of every MOS device of the extracted cell."""
    _, logical = cell_lines(text)
    found = []
    for line, _ in logical:
        try:
            device = fingers.transistor(line.split())
        except fingers.FingerError as error:
            raise ContributionError(f"netlist: {error}") from None
        if device is not None:
            nodes, model, sizes = device
            found.append((line.split()[0], model.lower(), tuple(node.lower() for node in nodes), sizes))
    if not found:
        raise ContributionError(f"the netlist's {CELL} holds no transistor")
    return found


def same_terminals(schematic_nets, extracted_nets):
    """Equal gate and body, and the same pair of channel nets in either order, as extraction may swap them."""
    drain, gate, source, body = schematic_nets
    other_drain, other_gate, other_source, other_body = extracted_nets
    return gate == other_gate and body == other_body and sorted((drain, source)) == sorted((other_drain, other_source))


def match(schematic, extracted):
    """Each schematic device of phase 0 with the one extracted instance that has its model and terminals."""
    matched = []
    used = set()
    for path, stage, model, nets in schematic:
        candidates = [entry for entry in extracted if entry[1] == model and same_terminals(nets, entry[2])]
        described = f"{model} with gate {nets[1]}, channel {nets[0]} to {nets[2]} and body {nets[3]}"
        if not candidates:
            raise ContributionError(f"{path}: the netlist has no {described}")
        if len(candidates) > 1:
            names = ", ".join(entry[0] for entry in candidates)
            raise ContributionError(f"{path}: the netlist has {len(candidates)} devices ({names}) that are a {described}")
        instance, _, (drain, gate, source, body), sizes = candidates[0]
        if instance in used:
            raise ContributionError(f"{path}: {instance} already stands for another device")
        used.add(instance)
        matched.append(Transistor(path, stage, instance, model, drain, gate, source, body,
                                  sizes["w"], sizes["l"], sizes.get("nf", 1.0), sizes.get("mult", sizes.get("m", 1.0))))
    return matched


def phase_transistors(netlist_text, schematic_texts):
    return match(schematic_devices(schematic_texts), extracted_transistors(netlist_text))


# gate source

def with_offset(text, instance, offset):
    """The netlist with a source of offset volts between the instance's gate net and its gate, gate side positive."""
    lines, logical = cell_lines(text)
    chosen = [(line, indices) for line, indices in logical if line.split()[0].lower() == instance.lower()]
    if len(chosen) != 1:
        raise ContributionError(f"the netlist's {CELL} holds {len(chosen)} lines of instance {instance}")
    line, indices = chosen[0]
    used = {word.lower() for entry, _ in logical for word in entry.split()}
    if OFFSET_NET in used or OFFSET_SOURCE in used:
        raise ContributionError(f"the netlist already uses the name {OFFSET_NET} or {OFFSET_SOURCE}")

    words = line.split()
    if fingers.transistor(words) is None:
        raise ContributionError(f"{instance} is not a transistor")
    gate = words[2]
    words[2] = OFFSET_NET
    replacement = [" ".join(words), f"{OFFSET_SOURCE} {OFFSET_NET} {gate} {offset:.9g}"]
    result = lines[:indices[0]] + replacement + [entry for index, entry in enumerate(lines) if index > indices[0] and index not in indices]
    return "\n".join(result) + "\n"


# threshold mismatch of the kit
#
# the kit's continuous models add sw_mm_vth0_<model> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1)
# / sqrt(l*w*mult) to the threshold, with w the total width of all fingers, so nf does not enter. nfet_01v8
# adds it inside swx_vth, which delvto then multiplies by a geometry factor in 1/l, 1/w and 1/(w*l), and
# pfet_01v8 adds it to delvto outside its factor. The sigma is delvto at a draw of 1 less delvto at 0,
# evaluated from the kit's own expressions.

KIT_GLOBAL = "models_global.spice"
KIT_FET = "models_fet.spice"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.IGNORECASE)


def header_includes(header):
    """Paths of the kit's global parameters and fet models from the header's includes."""
    found = {}
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = Path(words[1]).name
            if name in (KIT_GLOBAL, KIT_FET):
                if name in found:
                    raise ContributionError(f"the header includes {name} twice")
                found[name] = Path(words[1])
    for name in (KIT_GLOBAL, KIT_FET):
        if name not in found:
            raise ContributionError(f"the header includes no {name}")
    return found[KIT_GLOBAL], found[KIT_FET]


def header_parameter(header, name):
    values = []
    for line in logical_lines(header):
        if line.startswith(".param"):
            values += [value for key, value in ASSIGNMENT.findall(line[len(".param"):]) if key == name.lower()]
    if len(values) != 1:
        raise ContributionError(f"the header sets {name} {len(values)} times")
    if not NUMBER.fullmatch(values[0]):
        raise ContributionError(f"the header's {name} is not a number: {values[0]!r}")
    return float(values[0])


def matching_constants(text):
    """The kit's plain-number matching constants, sw_mm_* by name."""
    constants = {}
    for line in logical_lines(text):
        if not line.startswith(".param"):
            continue
        for key, value in ASSIGNMENT.findall(line):
            if key.startswith("sw_mm_") and NUMBER.fullmatch(value):
                constants[key] = float(value)
    if not constants:
        raise ContributionError("the kit's global parameters hold no matching constant sw_mm_*")
    return constants


def model_expressions(text, model):
    """Parameter and instance assignments of the model's subcircuit, by name."""
    expressions = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == model
            if inside and expressions:
                raise ContributionError(f"the kit defines {model} twice")
        elif words[0] == ".ends":
            if inside:
                break
        elif inside and words[0] != ".model":
            for key, value in ASSIGNMENT.findall(line):
                expressions.setdefault(key, value.strip("{}"))
    if "delvto" not in expressions:
        raise ContributionError(f"the kit's {model} has no delvto")
    return expressions


class Expression:
    """A SPICE parameter expression of numbers, names, + - * /, sqrt and agauss, evaluated without eval."""

    def __init__(self, text):
        self.text = text
        try:
            self.tree = ast.parse(text.lower(), mode="eval").body
        except SyntaxError:
            raise ContributionError(f"not an expression: {text!r}") from None

    def value(self, names, draw):
        return self.visit(self.tree, names, draw)

    def visit(self, node, names, draw):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = self.visit(node.operand, names, draw)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = self.visit(node.left, names, draw), self.visit(node.right, names, draw)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise ContributionError(f"{self.text}: division by zero")
            return left / right
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self.visit(argument, names, draw) for argument in node.args]
            if node.func.id == "sqrt" and len(arguments) == 1 and arguments[0] >= 0:
                return math.sqrt(arguments[0])
            # ngspice's agauss(nominal, variation, sigma) has a standard deviation of variation/sigma
            if node.func.id == "agauss" and len(arguments) == 3 and arguments[2] != 0:
                return arguments[0] + arguments[1] / arguments[2] * draw
        raise ContributionError(f"{self.text}: cannot evaluate {ast.unparse(node)}")


@dataclass(frozen=True)
class Kit:
    constants: dict
    expressions: dict
    mismatch_factor: float

    @classmethod
    def from_header(cls, header):
        global_path, fet_path = header_includes(header)
        for path in (global_path, fet_path):
            if not path.is_file():
                raise ContributionError(f"{path}: no such kit file")
        fet = fet_path.read_text()
        return cls(matching_constants(global_path.read_text()), {model: model_expressions(fet, model) for model in MODELS},
                   header_parameter(header, "mismatch_factor"))

    def delvto(self, model, w, l, mult, nf, draw):
        if model not in self.expressions:
            raise ContributionError(f"the kit's expressions for {model} were not read")
        expressions = self.expressions[model]
        fixed = {"w": w, "l": l, "mult": mult, "nf": nf, "mismatch_factor": self.mismatch_factor, "mc_mm_switch": 1.0}

        def names(name, depth=0):
            if name in fixed:
                return fixed[name]
            if name in self.constants:
                return self.constants[name]
            # the corner's and process draw's shifts add to every device alike and drop out of the difference
            if name.startswith("sw_vth0_"):
                return 0.0
            if name in expressions and depth < 10:
                return Expression(expressions[name]).value(lambda inner: names(inner, depth + 1), draw)
            raise ContributionError(f"{model}: the kit's delvto needs {name}, which is not known here")

        return Expression(expressions["delvto"]).value(names, draw)

    def threshold_sigma(self, model, w, l, mult=1.0, nf=1.0):
        """Standard deviation of the device's threshold shift in volts."""
        if not (w > 0 and l > 0 and mult > 0):
            raise ContributionError(f"{model}: w={w:g}, l={l:g}, mult={mult:g} are not all positive")
        centre = self.delvto(model, w, l, mult, nf, 0.0)
        high = self.delvto(model, w, l, mult, nf, 1.0) - centre
        low = self.delvto(model, w, l, mult, nf, -1.0) - centre
        if not abs(high + low) <= 1e-9 * abs(high):
            raise ContributionError(f"{model}: the kit's delvto is not linear in its mismatch draw")
        if not high != 0:
            raise ContributionError(f"{model}: the kit's delvto has no mismatch term")
        return abs(high)


# budget

def sensitivity(plus, minus, step=STEP):
    """Width change in ps per mV of gate offset, from widths in seconds at +step and -step volts."""
    return (plus - minus) / (2 * step) * 1e12 / 1e3


def shares(contributions):
    """Each contribution's part of the summed variance in %, and the root-sum-square."""
    total = sum(value * value for value in contributions.values())
    if not total > 0:
        raise ContributionError("no device moves the width, so there is no budget to share")
    return {name: 100 * value * value / total for name, value in contributions.items()}, math.sqrt(total)


def largest(values):
    if not values:
        raise ContributionError("no shares to pick from")
    name = max(values, key=values.get)
    return name, values[name]


def stage_sigmas(transistors, contributions):
    """Root-sum-square width sigma of each stage in ps."""
    result = {}
    for stage in STAGES:
        members = [contributions[device.tag] for device in transistors if device.stage == stage]
        if not members:
            raise ContributionError(f"no device belongs to {stage}")
        result[stage] = math.sqrt(sum(value * value for value in members))
    return result


def budget(transistors, sigmas, width, step=STEP):
    """Figures of the budget, with width(device, offset) the mean width in seconds with that gate offset."""
    figures = {}
    contributions = {}
    for device in transistors:
        plus, minus = width(device, step), width(device, -step)
        slope = sensitivity(plus, minus, step)
        sigma_mv = 1e3 * sigmas[device.tag]
        contributions[device.tag] = abs(slope) * sigma_mv
        figures[f"{device.tag}_sigma_mv"] = sigma_mv
        figures[f"{device.tag}_sensitivity_ps_per_mv"] = slope
        figures[f"{device.tag}_width_plus_ps"] = 1e12 * plus
        figures[f"{device.tag}_width_minus_ps"] = 1e12 * minus
        figures[f"{device.tag}_sigma_ps"] = contributions[device.tag]

    parts, rss = shares(contributions)
    for tag, share in parts.items():
        figures[f"{tag}_share_pct"] = share
    stages = stage_sigmas(transistors, contributions)
    stage_parts, _ = shares(stages)
    for stage in STAGES:
        figures[f"{stage}_sigma_ps"] = stages[stage]
        figures[f"{stage}_share_pct"] = stage_parts[stage]
    figures["rss_ps"] = rss
    figures["rss_pct"] = 100 * rss * 1e-12 / PERIOD
    return figures


# runs

def mean_over(time, values, start, stop):
    """Time average of values from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ContributionError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def supply_power(time, current, vdd, start=SETTLE, period=PERIOD):
    """Power drawn from the supply in watts, over the whole periods after start."""
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if periods < 1:
        raise ContributionError("the record holds no whole period after the settling time")
    power = -vdd * mean_over(time, current, start, start + periods * period)
    if not power > 0:
        raise ContributionError(f"the supply delivers {power:g} W")
    return power


def measure(path, vdd):
    """Mean half-height width of phase 0 in seconds and the supply's power in watts."""
    waves = read_waves(path, [GATE, SUPPLY])
    width, _ = phase_timing(waves["time"], waves[GATE], vdd / 2, PERIOD, SETTLE, "ph0")
    return width, supply_power(waves["time"], waves[SUPPLY], vdd)


class Runner:
    """Runs the deck in the run folder on the given netlist, one deck and log per run."""

    def __init__(self, directory, header, netlist, vdd):
        self.directory = Path(directory)
        self.header = header
        self.netlist = Path(netlist)
        self.vdd = vdd
        if not DECK.is_file():
            raise ContributionError(f"{DECK}: no such file")
        self.deck = DECK.read_text()

    def run(self, name, netlist):
        waves = self.directory / WAVES
        waves.unlink(missing_ok=True)
        try:
            decks.run(self.directory, name, decks.complete(self.deck, self.header, str(netlist)))
        except decks.DeckError as error:
            raise ContributionError(str(error)) from None
        return measure(waves, self.vdd)

    def nominal(self):
        return self.run("nominal", self.netlist)

    def width(self, text, device, offset):
        name = f"{device.tag}_{'plus' if offset > 0 else 'minus'}"
        path = self.directory / f"{name}.spice"
        path.write_text(with_offset(text, device.instance, offset))
        width, _ = self.run(name, path)
        return width


# logs

def read_figures(path, names=()):
    """Figures printed as 'name = value' in a run's log, each once and finite, with the named ones present."""
    path = Path(path)
    if not path.is_file():
        raise ContributionError(f"{path}: no such log")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = FIGURE.match(line)
        if not found:
            raise ContributionError(f"{path}:{number}: not a figure: {line.strip()!r}")
        name, text = found.groups()
        if name in figures:
            raise ContributionError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ContributionError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ContributionError(f"{path}:{number}: {name} is not finite")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ContributionError(f"{path}: no {', '.join(missing)}")
    return figures


def device_names(tag):
    return [f"{tag}_{name}" for name in ("sigma_mv", "sensitivity_ps_per_mv", "sigma_ps", "share_pct")]


def summary_names():
    names = ["width_error_pct", "power_mw", "rss_ps", "rss_pct"]
    for stage in STAGES:
        names += [f"{stage}_sigma_ps", f"{stage}_share_pct"]
    return names


# the phases bench's mean width where it prints one, else its width, which is then the mean
SAMPLE_FIGURES = ("in{k}_width_mean_pct", "in{k}_width_error_pct")


def sample_widths(path, phases=range(4)):
    """Width errors in % of the period of the input phases from one phases run's post.log, and the figure read."""
    figures = read_figures(path)
    for pattern in SAMPLE_FIGURES:
        names = [pattern.format(k=k) for k in phases]
        if all(name in figures for name in names):
            return [figures[name] for name in names], pattern.format(k="K")
    raise ContributionError(f"{path}: no width of every input phase ({' or '.join(SAMPLE_FIGURES)})")


def sample_sigmas(rows):
    """Sample sigma of phase 0's width and the sigma pooled over the phases about their own means, in %."""
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[0] < 2:
        raise ContributionError("a sample sigma needs two samples or more")
    phase0 = float(np.std(data[:, 0], ddof=1))
    pooled = float(np.sqrt(np.sum((data - data.mean(axis=0)) ** 2) / (data.size - data.shape[1])))
    return phase0, pooled


def samples(folder, corner, count):
    """Widths of every sample of the phases bench at the corner, seeds 1 to count, and the figure read."""
    root = Path(folder) / "spec" / "phases"
    present = sorted(path.name for path in root.glob(f"{corner}_sample_*"))
    expected = sorted(f"{corner}_sample_{seed}" for seed in range(1, count + 1))
    if present != expected:
        raise ContributionError(f"{root}: samples {', '.join(present) or 'none'} where seeds 1 to {count} were run")
    rows, figure = [], None
    for seed in range(1, count + 1):
        widths, read = sample_widths(root / f"{corner}_sample_{seed}" / "post.log")
        if figure not in (None, read):
            raise ContributionError(f"{corner} sample {seed} prints {read}, the others {figure}")
        rows.append(widths)
        figure = read
    return rows, figure


# command

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ContributionError(f"{name} is not set")
    return value


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        supply = environment("SIGNOFF_VDD")
        try:
            vdd = float(supply)
        except ValueError:
            raise ContributionError(f"SIGNOFF_VDD is not a number: {supply!r}") from None
        for path in (header, netlist, *SCHEMATICS):
            if not path.is_file():
                raise ContributionError(f"{path}: no such file")

        text = netlist.read_text()
        transistors = phase_transistors(text, [path.read_text() for path in SCHEMATICS])
        kit = Kit.from_header(header.read_text())
        sigmas = {device.tag: kit.threshold_sigma(device.model, device.w, device.l, device.mult, device.nf)
                  for device in transistors}

        runner = Runner(directory, str(header), netlist, vdd)
        width, power = runner.nominal()
        figures = {
            "width_error_pct": 100 * (width - PERIOD / 4) / PERIOD,
            "width_ps": 1e12 * width,
            "power_mw": 1e3 * power,
        }
        figures.update(budget(transistors, sigmas, lambda device, offset: runner.width(text, device, offset)))
    except (ContributionError, MeasurementError, WaveformError, NetlistError, OSError) as error:
        print(f"contributions: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
