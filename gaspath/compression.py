"""Post of the compression bench: gain against available input power, from compression_LEVEL.txt in $SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gaspath.spectrum import SpectrumError, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures

WANTED = 450e6
SOURCE_OHMS = 50.0

# 20 ns after 10 ns of settling, nine whole periods of 450 MHz
START = 10e-9
STOP = 30e-9

LEVELS = "levels.txt"
FILE = re.compile(r"compression_(-?\d+(?:\.\d+)?)\.txt")
COLUMNS = ("v(out)", "source_vds", "follower_id")


class CompressionError(Exception):
    pass


def source_emf(dbm):
    """Open-circuit voltage amplitude of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def gain_db(amplitude, dbm):
    """Output tone over the available source voltage, half the emf."""
    if not amplitude > 0:
        raise CompressionError(f"output tone at {dbm:g} dBm is {amplitude:g} V, with no level in dB")
    return 20 * math.log10(amplitude / (source_emf(dbm) / 2))


def p1db_dbm(levels, gains):
    """Available input power at which the gain is 1 dB below its value at the lowest level."""
    if len(levels) != len(gains):
        raise CompressionError(f"{len(levels)} levels against {len(gains)} gains")
    if len(levels) < 2:
        raise CompressionError("a compression point needs at least two levels")
    if len(set(levels)) != len(levels):
        raise CompressionError("a level is given twice")
    if not all(math.isfinite(value) for value in (*levels, *gains)):
        raise CompressionError("a level or gain is not a finite number")

    points = sorted(zip(levels, gains))
    reference = points[0][1]
    for (low, low_gain), (high, high_gain) in zip(points, points[1:]):
        low_drop = reference - low_gain
        high_drop = reference - high_gain
        if high_drop >= 1:
            # the drop is interpolated against power in mW, because a third-order term makes it grow in
            # proportion to power, and a straight line in dBm would place the point up to 0.2 dB low
            low_power = 10 ** (low / 10)
            high_power = 10 ** (high / 10)
            power = low_power + (1 - low_drop) / (high_drop - low_drop) * (high_power - low_power)
            return 10 * math.log10(power)

    largest = max(reference - gain for _, gain in points)
    raise CompressionError(
        f"the gain falls by at most {largest:.2f} dB up to {points[-1][0]:g} dBm, "
        "so the 1 dB point lies above the swept levels"
    )


def level_name(dbm):
    sign = "m" if dbm < 0 else "p"
    return f"{sign}{abs(dbm):g}dbm".replace(".", "p")


def listed_levels(directory):
    """Input levels in dBm that the deck wrote to levels.txt before its runs."""
    path = Path(directory) / LEVELS
    if not path.is_file():
        raise CompressionError(f"{path}: no list of input levels")
    try:
        levels = [float(field) for field in path.read_text().split()]
    except ValueError:
        raise CompressionError(f"{path}: not a list of numbers") from None
    if not levels:
        raise CompressionError(f"{path}: empty list of input levels")
    return levels


def records(directory):
    """Input level in dBm and record path for each compression_LEVEL.txt, one for every listed level."""
    found = {}
    for path in Path(directory).glob("compression_*.txt"):
        match = FILE.fullmatch(path.name)
        if not match:
            raise CompressionError(f"{path}: no input level in the name")
        found[float(match.group(1))] = path
    if not found:
        raise CompressionError(f"{directory}: no compression_LEVEL.txt records")

    listed = set(listed_levels(directory))
    missing = sorted(listed - set(found))
    extra = sorted(set(found) - listed)
    if missing:
        raise CompressionError(f"{directory}: no record for the listed levels {missing} dBm")
    if extra:
        raise CompressionError(f"{directory}: records for levels {extra} dBm that levels.txt does not list")
    return dict(sorted(found.items()))


def level_figures(path, dbm):
    waves = read_waves(path, COLUMNS)
    amplitude = tone_amplitudes(waves["time"], waves["v(out)"], [WANTED], START, STOP)[0]
    inside = (waves["time"] >= START - 1e-12) & (waves["time"] <= STOP + 1e-12)
    return {
        "gain": gain_db(amplitude, dbm),
        "follower_min_ma": 1e3 * float(np.min(waves["follower_id"][inside])),
        "source_vds_min_v": float(np.min(waves["source_vds"][inside])),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise CompressionError("SIGNOFF_DIR is not set")
        per_level = {dbm: level_figures(path, dbm) for dbm, path in records(directory).items()}
    except (CompressionError, SpectrumError, WaveformError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    result = {}
    for dbm, values in per_level.items():
        name = level_name(dbm)
        result[f"gain_{name}_db"] = values["gain"]
        result[f"follower_min_{name}_ma"] = values["follower_min_ma"]
        result[f"source_vds_min_{name}_v"] = values["source_vds_min_v"]
    print_figures(result)

    levels = list(per_level)
    try:
        point = p1db_dbm(levels, [per_level[dbm]["gain"] for dbm in levels])
    except CompressionError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    print_figures({"p1db_dbm": point})
    return 0


if __name__ == "__main__":
    sys.exit(main())
