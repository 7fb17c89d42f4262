"""Post of the converter bench: output tones of converter.txt in $SIGNOFF_DIR, by the deck's own tone plan."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from gaspath.plan import FILE, PlanError, label, megahertz, read_plan
from gaspath.spectrum import SpectrumError, amplitude_spectrum, strongest, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from gaspath.worst import print_figures, worst

MHZ = 1e6

# the converter bench's window, 80 ns after settling, so every tone of the plan falls on a 12.5 MHz bin
START = 40e-9
STOP = 120e-9

PEAK_BAND = (25 * MHZ, 2000 * MHZ)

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


def figures(time, values, plan, start=START, stop=STOP):
    """The bench's figures, in print order, from the output voltage against time over start <= t < stop and
    the deck's tone plan."""
    resolution = 1 / (stop - start)
    try:
        plan.check(resolution)
    except PlanError as error:
        raise ConverterError(str(error)) from None

    # the wanted tone must stand above everything else in the band, or every level below is read against noise
    frequencies, spectrum = amplitude_spectrum(time, values, start, stop)
    peak, _ = strongest(frequencies, spectrum, *PEAK_BAND)
    if abs(peak - plan.wanted) > resolution / 2:
        raise ConverterError(f"the strongest tone from {megahertz(PEAK_BAND[0])} to {megahertz(PEAK_BAND[1])} MHz is "
                             f"at {megahertz(peak)} MHz, not at the planned wanted tone of {megahertz(plan.wanted)} MHz")

    classes = plan.classes()
    tones = sorted({frequency for members in classes.values() for frequency in members})
    amplitudes = dict(zip(tones, tone_amplitudes(time, values, tones, start, stop)))
    wanted = amplitudes[plan.wanted]
    levels = {frequency: dbc(amplitudes[frequency], wanted) for frequency in tones}
    spurs = {f"spur_{label(frequency)}_dbc": levels[frequency] for frequency in classes["spur"]}

    result = {
        "peak_mhz": peak / MHZ,
        "gain_db": dbc(wanted, SOURCE_EMF / 2),
        "spur_dbc": worst(spurs)[1],
        "image_dbc": levels[plan.image],
        "even_dbc": worst({frequency: levels[frequency] for frequency in classes["even"]})[1],
        "harmonics_dbc": worst({frequency: levels[frequency] for frequency in classes["harmonic"]})[1],
        "clock_dbc": worst({frequency: levels[frequency] for frequency in classes["clock"]})[1],
    }
    result.update(spurs)
    return result


def parse(arguments):
    """The record's window from --start SECONDS and --stop SECONDS, given both or neither."""
    window = {}
    words = list(arguments)
    while words:
        word = words.pop(0)
        if word not in ("--start", "--stop"):
            raise ValueError(f"unknown argument {word!r}; the options are --start SECONDS and --stop SECONDS")
        if word in window:
            raise ValueError(f"{word} is given twice")
        if not words:
            raise ValueError(f"{word} needs a time in seconds")
        text = words.pop(0)
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{word} is not a number: {text!r}") from None
        if not 0 <= value < 1e-6:
            raise ValueError(f"{word} of {text} s is not a time within a record")
        window[word] = value
    if not window:
        return START, STOP
    if len(window) == 1:
        raise ValueError("--start and --stop must be given together")
    start, stop = window["--start"], window["--stop"]
    if not stop > start:
        raise ValueError(f"the window from {start:g} s to {stop:g} s is empty")
    return start, stop


def main(arguments=()):
    try:
        start, stop = parse(arguments)
    except ValueError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise ConverterError("SIGNOFF_DIR is not set")
        plan = read_plan(Path(directory) / FILE)
        waves = read_waves(Path(directory) / "converter.txt", ["v(out)"])
        result = figures(waves["time"], waves["v(out)"], plan, start, stop)
    except (ConverterError, PlanError, SpectrumError, WaveformError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
