"""Post of the converter bench: output tones of converter.txt in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from gaspath.spectrum import SpectrumError, amplitude_spectrum, strongest, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures, worst

MHZ = 1e6

# 80 ns after settling, so every tone of the plan falls on a 12.5 MHz bin
START = 40e-9
STOP = 120e-9

WANTED = 450
SPURS = (50, 350, 1250, 1550, 1650, 1950)
IMAGE = 350
EVEN = (750, 850)
HARMONICS = (1150, 1450, 1750, 2050)
CLOCK = tuple(range(100, 2001, 100))
PEAK_BAND = (25, 2000)

# available source voltage is half the emf of a -26 dBm source in 50 ohm
SOURCE_DBM = -26.0
SOURCE_OHMS = 50.0
SOURCE_EMF = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (SOURCE_DBM / 10))


class ConverterError(Exception):
    pass


def dbc(amplitude, reference):
    if not amplitude > 0:
        raise ConverterError(f"tone amplitude {amplitude:g} V has no level in dB")
    return 20 * math.log10(amplitude / reference)


def figures(time, values):
    """The bench's figures, in print order, from the output voltage against time."""
    frequencies, spectrum = amplitude_spectrum(time, values, START, STOP)
    tones = sorted({WANTED, *SPURS, *EVEN, *HARMONICS, *CLOCK})
    amplitudes = dict(zip(tones, tone_amplitudes(time, values, np.array(tones) * MHZ, START, STOP)))
    wanted = amplitudes[WANTED]
    levels = {tone: dbc(amplitudes[tone], wanted) for tone in tones}

    peak, _ = strongest(frequencies, spectrum, PEAK_BAND[0] * MHZ, PEAK_BAND[1] * MHZ)
    spurs = {f"spur_{tone}_dbc": levels[tone] for tone in SPURS}

    result = {
        "peak_mhz": peak / MHZ,
        "gain_db": dbc(wanted, SOURCE_EMF / 2),
        "spur_dbc": worst(spurs)[1],
        "image_dbc": levels[IMAGE],
        "even_dbc": worst({tone: levels[tone] for tone in EVEN})[1],
        "harmonics_dbc": worst({tone: levels[tone] for tone in HARMONICS})[1],
        "clock_dbc": worst({tone: levels[tone] for tone in CLOCK})[1],
    }
    result.update(spurs)
    return result


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise ConverterError("SIGNOFF_DIR is not set")
        waves = read_waves(Path(directory) / "converter.txt", ["v(out)"])
        result = figures(waves["time"], waves["v(out)"])
    except (ConverterError, SpectrumError, WaveformError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
