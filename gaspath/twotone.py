"""Post of the two-tone bench: tone levels and input third-order intercept, from twotone.txt in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from gaspath.spectrum import SpectrumError, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures, worst

MHZ = 1e6
F1 = 1500 * MHZ
F2 = 400 * MHZ
LOW = 1437.5 * MHZ
HIGH = 1462.5 * MHZ

# 80 ns after 40 ns of settling, so every tone and product falls on a 12.5 MHz bin
START = 40e-9
STOP = 120e-9

SOURCE_OHMS = 50.0

# the bench sets both tones to one level, so a larger difference means that a source is missing or wrong
TONE_MATCH_DB = 0.1

RECORD = "twotone.txt"
COLUMNS = ("v(out)", "v(src)")


class TwoToneError(Exception):
    pass


def translated(frequency):
    return F1 + F2 - frequency


def label(frequency):
    return f"{frequency / MHZ:g}".replace(".", "p")


TONES = (LOW, HIGH)

# third-order products 2 fa - fb by output frequency, with the tone fa that they carry squared
PRODUCTS = {translated(2 * squared - other): (squared, other) for squared, other in ((LOW, HIGH), (HIGH, LOW))}


def available_dbm(emf):
    """Available power from the source resistance of a tone of this emf amplitude."""
    if not emf > 0:
        raise TwoToneError(f"source tone of {emf:g} V has no power in dBm")
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def level_dbv(amplitude, frequency):
    if not amplitude > 0:
        raise TwoToneError(f"output tone at {frequency / MHZ:g} MHz is {amplitude:g} V, with no level in dB")
    return 20 * math.log10(amplitude)


def intercept_dbm(squared_dbm, other_dbm, fundamental_dbv, product_dbv):
    """Input intercept of the product 2 fa - fb, from the available powers of fa and fb and the output
    levels of fa and of the product; with equal tones it is the power per tone plus half their difference."""
    return (squared_dbm + other_dbm) / 2 + (fundamental_dbv - product_dbv) / 2


def names():
    """The names of the bench's figures, in print order."""
    return [
        *(f"tone_{label(tone)}_dbm" for tone in TONES),
        *(f"out_{label(translated(tone))}_dbv" for tone in TONES),
        *(f"im3_{label(product)}_dbv" for product in PRODUCTS),
        *(f"iip3_{label(product)}_dbm" for product in PRODUCTS),
        "iip3_dbm",
    ]


def figures(time, source, output):
    """The bench's figures, in print order, from the source emf and the output voltage against time."""
    powers = dict(zip(TONES, (available_dbm(emf) for emf in tone_amplitudes(time, source, TONES, START, STOP))))
    if abs(powers[LOW] - powers[HIGH]) > TONE_MATCH_DB:
        raise TwoToneError(
            f"source tones of {powers[LOW]:.2f} and {powers[HIGH]:.2f} dBm, where the bench sets them equal")

    frequencies = [translated(tone) for tone in TONES] + list(PRODUCTS)
    amplitudes = tone_amplitudes(time, output, frequencies, START, STOP)
    levels = {frequency: level_dbv(amplitude, frequency) for frequency, amplitude in zip(frequencies, amplitudes)}

    result = {f"tone_{label(tone)}_dbm": powers[tone] for tone in TONES}
    result.update({f"out_{label(translated(tone))}_dbv": levels[translated(tone)] for tone in TONES})
    result.update({f"im3_{label(product)}_dbv": levels[product] for product in PRODUCTS})

    intercepts = {}
    for product, (squared, other) in PRODUCTS.items():
        intercepts[f"iip3_{label(product)}_dbm"] = intercept_dbm(
            powers[squared], powers[other], levels[translated(squared)], levels[product])
    result.update(intercepts)
    result["iip3_dbm"] = worst(intercepts, score=lambda value: -value)[1]
    return result


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise TwoToneError("SIGNOFF_DIR is not set")
        waves = read_waves(Path(directory) / RECORD, COLUMNS)
        result = figures(waves["time"], waves["v(src)"], waves["v(out)"])
    except (TwoToneError, SpectrumError, WaveformError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
