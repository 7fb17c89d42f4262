"""Half-height durations of the eight switch-gate phases, pulse by pulse, from the phases bench."""

import os
import sys
from pathlib import Path

import numpy as np

from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures, worst

WAVES = "phases.txt"

# the first output period is left out, so every edge has settled from the operating point
SETTLE = 2.5e-9

GROUPS = {
    "in": (1 / 1.5e9, [f"v(xdut.xcore.ph{k})" for k in range(4)]),
    "out": (1 / 0.4e9, [f"v(xdut.ph2_{k})" for k in range(4)]),
}

RISE, FALL = 1, -1


# inner nets of the drawn core, flattened by extraction (xgen/xs0/nx is xgen_xs0_nx)
def node(name):
    return f"v(xdut.xcore.xgen_{name})"


def slice_node(name):
    return node(f"xs0_{name}")


GATE = "v(xdut.xcore.ph0)"

# slice 0 of the input group: (stage, input making the rising output, input making the falling output, output)
STAGES = [
    ("nand", node("qb"), node("i"), slice_node("nx")),
    ("inverter1", slice_node("nx"), slice_node("nx"), slice_node("n1")),
    ("inverter2", slice_node("n1"), slice_node("n1"), slice_node("n2")),
    ("inverter3", slice_node("n2"), slice_node("n2"), GATE),
]

RECEIVERS = {
    "receiver_i": (node("i"), node("ib")),
    "receiver_q": (node("q"), node("qb")),
}


class MeasurementError(Exception):
    pass


def crossings(time, values, level, direction):
    """Times at which values pass level in the given direction, linearly interpolated."""
    above = values >= level
    if direction == RISE:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def pulses(time, values, level, start):
    """Rising and falling crossing of every whole pulse that rises after start."""
    rises = crossings(time, values, level, RISE)
    falls = crossings(time, values, level, FALL)
    found = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    return np.array(found).reshape(-1, 2)


def wrap(offset, period):
    return (np.asarray(offset) + period / 2) % period - period / 2


def pulse_timing(time, values, level, period, start, name="phase"):
    """Half-height width of every pulse after start, and the mean pulse centre folded into the first pulse's period."""
    found = pulses(time, values, level, start)
    if not len(found):
        raise MeasurementError(f"{name}: no whole pulse through {level:.3g} V after {start * 1e9:.3g} ns")
    spacing = np.diff(found[:, 0])
    if np.any(np.abs(spacing - period) > 0.02 * period):
        listed = ", ".join(f"{value * 1e12:.1f}" for value in spacing)
        raise MeasurementError(f"{name}: pulses rise {listed} ps apart, not once a period of {period * 1e12:.1f} ps")
    widths = found[:, 1] - found[:, 0]
    centres = found.mean(axis=1)
    folded = centres[0] + wrap(centres - centres[0], period)
    return widths, folded.mean()


def phase_timing(time, values, level, period, start, name="phase"):
    """Mean half-height width and mean pulse centre."""
    widths, centre = pulse_timing(time, values, level, period, start, name)
    return widths.mean(), centre


def group_figures(waves, prefix, period, names, level, start):
    """Signed error of each phase's worst pulse, and each phase's mean error and centre."""
    widths = {}
    means = {}
    centres = []
    for k, name in enumerate(names):
        found, centre = pulse_timing(waves["time"], waves[name], level, period, start, name)
        errors = 100 * (found - period / 4) / period
        widths[f"{prefix}{k}_width_error_pct"] = float(errors[np.argmax(np.abs(errors))])
        means[f"{prefix}{k}_width_mean_pct"] = float(errors.mean())
        centres.append(centre - k * period / 4)

    # centres against the group's mean, after each phase's quarter-period step
    offsets = wrap(np.array(centres) - centres[0], period)
    skews = {f"{prefix}{k}_centre_ps": 1e12 * (offset - offsets.mean()) for k, offset in enumerate(offsets)}
    return widths, means, skews


def spans(begins, ends, start):
    """Time from the latest begin to each end after start."""
    ends = ends[ends >= start]
    if not ends.size:
        raise MeasurementError("no edge after the settling time")
    result = []
    for end in ends:
        earlier = begins[begins < end]
        if not earlier.size:
            raise MeasurementError("an edge has no cause before it")
        result.append(end - earlier[-1])
    return np.array(result)


def rise_minus_fall(time, rise_input, fall_input, output, level, start):
    """Mean rise delay less mean fall delay of an inverting stage, all at level."""
    rise = spans(crossings(time, rise_input, level, FALL), crossings(time, output, level, RISE), start)
    fall = spans(crossings(time, fall_input, level, RISE), crossings(time, output, level, FALL), start)
    return rise.mean() - fall.mean()


def skew(time, first, second, level, start):
    """Mean time of each rise of first after start against the nearest fall of second."""
    rises = crossings(time, first, level, RISE)
    rises = rises[rises >= start]
    falls = crossings(time, second, level, FALL)
    if not rises.size or not falls.size:
        raise MeasurementError("no edge pair after the settling time")
    return float(np.mean([when - falls[np.argmin(np.abs(falls - when))] for when in rises]))


def stage_figures(waves, level, start):
    time = waves["time"]
    figures = {}
    for name, (positive, negative) in RECEIVERS.items():
        try:
            value = skew(time, waves[positive], waves[negative], level, start)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        figures[f"{name}_rise_minus_fall_ps"] = 1e12 * value

    for name, rise_input, fall_input, output in STAGES:
        try:
            value = rise_minus_fall(time, waves[rise_input], waves[fall_input], waves[output], level, start)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        figures[f"{name}_rise_minus_fall_ps"] = 1e12 * value
    return figures


def edge_times(time, values, vdd, start):
    """Mean 10-90 % rise and fall times."""
    low, high = 0.1 * vdd, 0.9 * vdd
    rise = spans(crossings(time, values, low, RISE), crossings(time, values, high, RISE), start)
    fall = spans(crossings(time, values, high, FALL), crossings(time, values, low, FALL), start)
    return rise.mean(), fall.mean()


def gate_extremes(waves, start, prefixes=GROUPS):
    """Highest and lowest voltage of every switch gate after start, for the device rating."""
    after = waves["time"] >= start
    figures = {}
    for prefix in prefixes:
        for k, name in enumerate(GROUPS[prefix][1]):
            figures[f"{prefix}{k}_gate_max_v"] = float(waves[name][after].max())
            figures[f"{prefix}{k}_gate_min_v"] = float(waves[name][after].min())
    figures["gate_max_v"] = max(value for key, value in figures.items() if key.endswith("_max_v"))
    figures["gate_min_v"] = min(value for key, value in figures.items() if key.endswith("_min_v"))
    return figures


def measure(path, vdd, start=SETTLE):
    names = [name for _, group in GROUPS.values() for name in group]
    names += [node(name) for name in ("i", "ib", "q", "qb")]
    names += [slice_node(name) for name in ("nx", "n1", "n2")]
    waves = read_waves(path, names)
    level = vdd / 2

    widths = {}
    means = {}
    centres = {}
    for prefix, (period, group) in GROUPS.items():
        group_widths, group_means, group_centres = group_figures(waves, prefix, period, group, level, start)
        widths.update(group_widths)
        means.update(group_means)
        centres.update(group_centres)

    # signoff refuses a figure that meets a lone max only by being negative
    _, value = worst(widths, score=abs)
    figures = {"width_error_pct": abs(value)}
    figures.update(widths)
    figures.update(means)
    figures.update(centres)
    figures.update(stage_figures(waves, level, start))

    try:
        rise, fall = edge_times(waves["time"], waves[GATE], vdd, start)
    except MeasurementError as error:
        raise MeasurementError(f"gate edges: {error}") from None
    figures["in0_gate_rise_ps"] = 1e12 * rise
    figures["in0_gate_fall_ps"] = 1e12 * fall
    figures.update(gate_extremes(waves, start))
    return figures


def measure_group(path, vdd, prefix, start=SETTLE):
    """Widths and gate extremes of one group alone, for the benches of the drawn cells."""
    period, group = GROUPS[prefix]
    waves = read_waves(path, group)
    widths, means, centres = group_figures(waves, prefix, period, group, vdd / 2, start)
    _, value = worst(widths, score=abs)
    figures = {"width_error_pct": abs(value)}
    figures.update(widths)
    figures.update(means)
    figures.update(centres)
    figures.update(gate_extremes(waves, start, [prefix]))
    return figures


def parse(arguments):
    """An optional group and an optional --settle SECONDS, in any order."""
    group, start = None, SETTLE
    words = list(arguments)
    while words:
        word = words.pop(0)
        if word == "--settle":
            if not words:
                raise ValueError("--settle needs a time in seconds")
            text = words.pop(0)
            try:
                start = float(text)
            except ValueError:
                raise ValueError(f"--settle is not a number: {text!r}") from None
            if not 0 < start < 1e-6:
                raise ValueError(f"--settle of {text} s is not a settling time")
        elif word in GROUPS and group is None:
            group = word
        else:
            raise ValueError(f"the optional arguments are a group, {' or '.join(GROUPS)}, and --settle SECONDS")
    return group, start


def main(arguments=()):
    try:
        group, start = parse(arguments)
    except ValueError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        print("phases: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(supply)
    except ValueError:
        print(f"phases: SIGNOFF_VDD is not a number: {supply!r}", file=sys.stderr)
        return 2

    try:
        if group:
            figures = measure_group(Path(folder) / WAVES, vdd, group, start)
        else:
            figures = measure(Path(folder) / WAVES, vdd, start)
    except (WaveformError, MeasurementError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
