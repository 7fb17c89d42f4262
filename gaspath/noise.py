"""Noise figure of the on-state path from an ngspice .noise run."""

import math
import re

# reference temperature of the source, in kelvin
T0 = 290.0
ZERO_CELSIUS = 273.15

# device totals must add up to the printed total within this fraction
SUM_TOLERANCE = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*(onoise\S*)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def noise_factor(total, source, temperature_c):
    """Noise factor for a source at T0, from output densities with the source at the corner temperature."""
    kelvin = temperature_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise NoiseError(f"temperature {temperature_c:g} C is below absolute zero")
    if not source > 0:
        raise NoiseError(f"source noise {source:g} V^2/Hz is not positive")
    if not total >= source:
        raise NoiseError(f"total noise {total:g} V^2/Hz is less than the source's own {source:g} V^2/Hz")
    return 1 + (total - source) / (source * T0 / kelvin)


def converter_noise_factor(source, input_side, output_side, temperature_c, folding, loss):
    """Noise factor of the converter for a source at T0, from output densities of the on-state path.

    The source and the input switches fold over the clock harmonics (folding). The rest sits behind the
    commutators, so it is referred to the input through the converter's gain rather than the on-state
    path's (loss, their power ratio)."""
    kelvin = temperature_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise NoiseError(f"temperature {temperature_c:g} C is below absolute zero")
    if not source > 0:
        raise NoiseError(f"source noise {source:g} V^2/Hz is not positive")
    for name, value in (("input side", input_side), ("output side", output_side)):
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"{name} noise {value:g} V^2/Hz is not a finite, non-negative number")
    for name, value in (("folding", folding), ("loss", loss)):
        if not (math.isfinite(value) and value >= 1):
            raise NoiseError(f"{name} {value:g} is not a finite factor of at least 1")
    reference = source * T0 / kelvin
    return (folding * (reference + input_side) + loss * output_side) / reference


def decibels(factor):
    if not factor > 0:
        raise NoiseError(f"noise factor {factor:g} has no level in dB")
    return 10 * math.log10(factor)


def read_densities(text):
    """Output noise densities in V^2/Hz by vector name, from ngspice's print of the noise1 plot."""
    densities = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise NoiseError(f"{name}: not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name}: density {value:g} is not a finite, non-negative number")
        if name in densities:
            raise NoiseError(f"{name} is printed twice")
        densities[name] = value
    if "onoise_spectrum" not in densities:
        raise NoiseError("no onoise_spectrum in the noise output")
    return densities


def device_name(vector):
    # ngspice names device totals onoise_NAME for resistors and onoise.NAME for transistors
    return vector[len("onoise") + 1:]


def device_totals(densities):
    """Each device's total, dropping its parts (NAME.id, NAME_thermal and the like)."""
    names = {name for name in densities if name != "onoise_spectrum"}
    totals = {}
    for name in sorted(names):
        part = any(name[:index] in names for index, char in enumerate(name) if char in "._")
        if not part:
            totals[device_name(name)] = densities[name]
    if not totals:
        raise NoiseError("the noise output holds no device contributions")

    total = densities["onoise_spectrum"]
    if abs(sum(totals.values()) - total) > SUM_TOLERANCE * total:
        raise NoiseError(
            f"device contributions add up to {sum(totals.values()):g} V^2/Hz, not the total {total:g} V^2/Hz"
        )
    return totals


def group_shares(totals, groups):
    """Percent of the summed output noise in each group; groups maps a label to a name test."""
    total = sum(totals.values())
    if not total > 0:
        raise NoiseError("total output noise is zero")
    shares = {label: 0.0 for label in groups}
    shares["other"] = 0.0
    for name, value in totals.items():
        label = next((label for label, test in groups.items() if test(name)), "other")
        shares[label] += 100 * value / total
    return shares
