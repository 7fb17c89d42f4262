"""Writes doc/tables/spectrum_tt.csv from the converter.txt of a make sweep-spectrum run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gaspath import converter
from gaspath.plan import FILE, PlanError, megahertz, read_plan
from gaspath.spectrum import SpectrumError, amplitude_spectrum, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from sweeps.tables import TableError, provenance, write_table

TARGET = "sweep-spectrum"
SCRIPT = "sweeps/spectrum_table.py"
RECORD = "converter.txt"

MHZ = 1e6
LOW_MHZ = 12.5
HIGH_MHZ = 2000.0

# a bin is named after a planned tone within this many hertz
SAME_TONE = 1.0


def find_record(folder):
    found = sorted(Path(folder).rglob(RECORD))
    if not found:
        raise TableError(f"{folder}: no {RECORD} in the run folder")
    if len(found) > 1:
        raise TableError(f"{folder}: {len(found)} copies of {RECORD}, where one run is expected: {found}")
    return found[0]


def tone_name(frequency, plan):
    """The class of the plan that the bin at frequency belongs to, or an empty name."""
    for name, tones in plan.classes().items():
        if any(abs(frequency - tone) <= SAME_TONE for tone in tones):
            return name
    return ""


def decibels(ratio, frequency):
    if not ratio > 0:
        raise SpectrumError(f"bin at {frequency / MHZ:g} MHz has an amplitude of {ratio:g}, with no level in dB")
    return 20 * math.log10(ratio)


def spectrum_rows(time, values, plan):
    """Frequency in MHz, level in dBV (peak), level in dBc and tone group of every bin in the band."""
    frequencies, amplitudes = amplitude_spectrum(time, values, converter.START, converter.STOP)
    reference = tone_amplitudes(time, values, [plan.wanted], converter.START, converter.STOP)[0]
    if not reference > 0:
        raise SpectrumError(f"the wanted tone at {megahertz(plan.wanted)} MHz has no amplitude")

    slack = 1e-6 * frequencies[1]
    inside = np.flatnonzero((frequencies >= LOW_MHZ * MHZ - slack) & (frequencies <= HIGH_MHZ * MHZ + slack))
    if inside.size == 0:
        raise SpectrumError(f"no bin between {LOW_MHZ:g} and {HIGH_MHZ:g} MHz")

    rows = []
    for index in inside:
        frequency = frequencies[index]
        amplitude = amplitudes[index]
        rows.append([
            f"{frequency / MHZ:.6g}",
            f"{decibels(amplitude, frequency):.2f}",
            f"{decibels(amplitude / reference, frequency):.2f}",
            tone_name(frequency, plan),
        ])
    return rows


def notes(plan):
    return [
        f"Spectrum of v(out) at tt over {converter.START * 1e9:g} to {converter.STOP * 1e9:g} ns, "
        f"every bin from {LOW_MHZ:g} MHz to {HIGH_MHZ:g} MHz.",
        f"level_dbv is the bin's peak amplitude in dB relative to 1 V, "
        f"level_dbc is relative to the {megahertz(plan.wanted)} MHz tone.",
        "tone names the group of the tone plan in gaspath/plan.py that the bin belongs to "
        "(spur bins are those that the spurs rows judge), and is empty for the other bins.",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True, help="the signoff sim command that made the folder")
    arguments = parser.parse_args()

    try:
        record = find_record(arguments.folder)
        plan = read_plan(record.parent / FILE)
        waves = read_waves(record, ["v(out)"])
        rows = spectrum_rows(waves["time"], waves["v(out)"], plan)
        comments = provenance(TARGET, SCRIPT, arguments.command) + [f"record: {record}"] + notes(plan)
        write_table(arguments.output, comments, ["frequency_mhz", "level_dbv", "level_dbc", "tone"], rows)
    except (TableError, SpectrumError, WaveformError, PlanError, OSError) as error:
        print(f"spectrum table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
