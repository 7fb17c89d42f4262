"""Post of the pins bench: the ibias pin's voltage and the clock pins' charge per swing, from pins.txt in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures

RECORD = "pins.txt"
SUPPLY = "v(vdd)"
IBIAS = "v(ibias)"

# each clock pin with the voltage of its driver in front of the bench's 100 ohm
CLOCKS = {
    "clk1_ip": "v(c1ip)", "clk1_in": "v(c1in)", "clk1_qp": "v(c1qp)", "clk1_qn": "v(c1qn)",
    "clk2_ip": "v(c2ip)", "clk2_in": "v(c2in)", "clk2_qp": "v(c2qp)", "clk2_qn": "v(c2qn)",
}

# the driver must reach both rails within this fraction of the supply, so that a swing is the whole supply
RAIL_TOLERANCE = 0.01


class PinsError(Exception):
    pass


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (or downwards), interpolated between samples."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def running_integral(time, values):
    return np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))])


def swing_charges(time, drive, current, supply, name):
    """Charge into the pin over each whole rising swing and each whole falling swing of its driver.

    Each swing's charge is counted from an eighth of a period before the driver's edge to an eighth of a
    period before its next edge, so that both ends lie where the pin has settled."""
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    current = np.asarray(current, dtype=float)
    if abs(drive.min()) > RAIL_TOLERANCE * supply or abs(drive.max() - supply) > RAIL_TOLERANCE * supply:
        raise PinsError(f"{name}: driver swings from {drive.min():.3f} to {drive.max():.3f} V, not rail to rail")

    rises = crossings(time, drive, supply / 2, rising=True)
    falls = crossings(time, drive, supply / 2, rising=False)
    if rises.size < 2:
        raise PinsError(f"{name}: fewer than two rising edges in the record")
    period = float(np.mean(np.diff(rises)))
    margin = period / 8

    charge = running_integral(time, current)
    rising, falling = [], []
    for start, end in zip(rises, rises[1:]):
        middle = falls[(falls > start) & (falls < end)]
        if middle.size != 1 or start - margin < time[0] or end - margin > time[-1]:
            continue
        low, mid, high = np.interp([start - margin, middle[0] - margin, end - margin], time, charge)
        rising.append(mid - low)
        falling.append(high - mid)
    if not rising:
        raise PinsError(f"{name}: no whole period of the driver lies in the record")
    return np.array(rising), np.array(falling)


def input_capacitance(time, drive, current, supply, name):
    """Rising and falling charge per swing over the supply, averaged over the whole periods in the record."""
    rising, falling = swing_charges(time, drive, current, supply, name)
    return float(np.mean(rising)) / supply, -float(np.mean(falling)) / supply


def names():
    """The names of the bench's figures, in print order."""
    return ["ibias_v", "ibias_min_v", *(f"{pin}_{swing}_ff" for pin in CLOCKS for swing in ("rise", "fall"))]


def figures(waves):
    """The bench's figures, in print order, from the columns of pins.txt."""
    time = waves["time"]
    supply = float(np.mean(waves[SUPPLY]))
    if not supply > 0:
        raise PinsError(f"supply of {supply:g} V")

    ibias = waves[IBIAS]
    result = {
        "ibias_v": float(running_integral(time, ibias)[-1] / (time[-1] - time[0])),
        "ibias_min_v": float(np.min(ibias)),
    }
    for pin, drive in CLOCKS.items():
        rise, fall = input_capacitance(time, waves[drive], waves[f"{pin}_i"], supply, pin)
        result[f"{pin}_rise_ff"] = 1e15 * rise
        result[f"{pin}_fall_ff"] = 1e15 * fall
    return result


def columns():
    return [SUPPLY, IBIAS, *CLOCKS.values(), *(f"{pin}_i" for pin in CLOCKS)]


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise PinsError("SIGNOFF_DIR is not set")
        result = figures(read_waves(Path(directory) / RECORD, columns()))
    except (PinsError, WaveformError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
