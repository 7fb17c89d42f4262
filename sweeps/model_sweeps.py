"""Writes the model's sweep tables, with the transistor points beside them, from make sweep-fin and sweep-width runs."""

import argparse
import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from gaspath.model import Converter, ModelError, Phase
from gaspath.phases import MeasurementError, phase_timing
from gaspath.plan import label
from gaspath.spectrum import SpectrumError, tone_amplitudes
from gaspath.waves import WaveformError, read_waves
from sweeps.tables import TableError, provenance, write_table

SCRIPT = "sweeps/model_sweeps.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
RECORD = "skew.txt"

# the skew bench's record and supply
START, STOP = 40e-9, 120e-9
VDD = 1.8
SOURCE_EMF = 31.7e-3
GATES = [f"v(xdut.xcore.ph{k})" for k in range(4)]

FIN_GRID = np.round(np.arange(1.400e9, 1.4901e9, 5e6))
DELTA_GRID = np.round(np.arange(-0.02, 0.02001, 0.0025), 6)

# input width patterns of the clock-imperfections paper, Section IV.A, in fractions of the period
PATTERNS = {
    "2cycle": lambda delta: (-delta, delta, -delta, delta),
    "4cycle": lambda delta: (-delta / 3, -delta / 3, -delta / 3, delta),
}
FOUR = {"2cycle": 0.0, "4cycle": 1.0}

# delta of the per-tone table, and the tones m f2 -+ the baseband that it lists
TONE_DELTA = 0.01
TONE_HARMONICS = range(6)


class SweepError(Exception):
    pass


# model side

def load_models(folder, corners=CORNERS):
    """The model at each corner, from the parameters.json that the model bench left in each run folder."""
    models = {}
    for corner in corners:
        path = Path(folder) / "spec" / "model" / corner / "parameters.json"
        if not path.is_file():
            raise SweepError(f"{path}: no model parameters for {corner}")
        try:
            models[corner] = Converter.from_parameters(json.loads(path.read_text()))
        except (json.JSONDecodeError, ModelError) as error:
            raise SweepError(f"{path}: {error}") from None
    return models


def with_widths(model, errors):
    """The model with each input phase's half-height duration changed by errors (fractions of the period),
    every later phase moved along so that they still follow one another."""
    period = 1 / model.f1
    order = sorted(range(len(model.input_phases)), key=lambda k: model.input_phases[k].rise)
    phases = list(model.input_phases)
    shift = 0.0
    for k in order:
        phase = phases[k]
        rise = phase.rise + shift
        shift += errors[k] * period
        phases[k] = Phase(rise, phase.fall + shift, phase.rise_time, phase.fall_time)
    return replace(model, input_phases=tuple(phases))


def spur_dbc(levels):
    return max(levels.values())


def tone_frequencies(model, fin):
    baseband = model.baseband(fin)
    found = {}
    for m in TONE_HARMONICS:
        for sign in (-1, 1):
            frequency = abs(m * model.f2 + sign * baseband)
            if frequency > 0:
                found.setdefault(frequency, m)
    return [(m, frequency) for frequency, m in sorted(found.items())]


# transistor side

def run_folders(folder, corner="tt"):
    """Each run of a swept skew bench, keyed by its swept parameters from the folder's name."""
    root = Path(folder) / "spec" / "skew"
    found = {}
    for path in sorted(root.glob(f"{corner}*")):
        rest = path.name[len(corner):]
        if rest and not rest.startswith("_"):
            continue
        fields = rest[1:].split("_") if rest else []
        if len(fields) % 2:
            raise SweepError(f"{path}: swept parameters can't be read from the name")
        try:
            key = tuple(sorted((name, float(value)) for name, value in zip(fields[::2], fields[1::2])))
        except ValueError:
            raise SweepError(f"{path}: swept parameters can't be read from the name") from None
        found[key] = path
    if not found:
        raise SweepError(f"{root}: no runs of the skew bench at {corner}")
    return found


def find_run(runs, **values):
    for key, path in runs.items():
        named = dict(key)
        if all(math.isclose(named.get(name, default), value, rel_tol=1e-9, abs_tol=1e-12)
               for name, value, default in ((n, v, DEFAULTS[n]) for n, v in values.items())):
            return path
    return None


DEFAULTS = {"delta": 0.0, "four": 0.0, "fin": 1.45e9}


def measure(path, model, fin):
    """Gain, spur levels and input width errors of one transistor run, as the model names them."""
    record = path / RECORD
    try:
        waves = read_waves(record, ["v(out)", *GATES])
        classes = model.classes(fin)
        tones = {"wanted": model.wanted(fin)}
        tones.update({f"spur_{label(frequency)}_dbc": frequency for frequency in classes["spur"]})
        tones.update({f"tone_{frequency / 1e6:g}": frequency for _, frequency in tone_frequencies(model, fin)})
        amplitudes = dict(zip(tones, tone_amplitudes(waves["time"], waves["v(out)"], list(tones.values()), START, STOP)))
        wanted = amplitudes["wanted"]
        if not wanted > 0:
            raise SweepError(f"{record}: no wanted tone")
        levels = {name: 20 * math.log10(max(value, 1e-15) / wanted) for name, value in amplitudes.items()}
        widths = [phase_timing(waves["time"], waves[gate], VDD / 2, 1 / model.f1, START, gate)[0] for gate in GATES]
    except (WaveformError, SpectrumError, MeasurementError) as error:
        raise SweepError(f"{record}: {error}") from None
    return {
        "gain_db": 20 * math.log10(wanted / (SOURCE_EMF / 2)),
        "spur_dbc": max(value for name, value in levels.items() if name.startswith("spur_")),
        "levels": levels,
        "width_errors_pct": [100 * (width * model.f1 - 0.25) for width in widths],
    }


# tables

def fin_rows(models, transistor):
    """Model gain and spur at each corner against fin, with the transistor points at tt."""
    points = {}
    for key, path in transistor.items():
        named = dict(key)
        if set(named) - {"fin"}:
            raise SweepError(f"{path}: the fin sweep has another swept parameter")
        points[named.get("fin", DEFAULTS["fin"])] = measure(path, models["tt"], named.get("fin", DEFAULTS["fin"]))

    rows = []
    for fin in sorted(set(FIN_GRID) | set(points)):
        row = [fin / 1e9]
        for corner in CORNERS:
            model = models[corner]
            row += [model.gain_db(fin), spur_dbc(model.spurs_dbc(fin))]
        point = points.get(fin)
        row += [point["gain_db"], point["spur_dbc"]] if point else [None, None]
        rows.append(row)
    columns = ["fin_ghz"]
    for corner in CORNERS:
        columns += [f"model_gain_db_{corner}", f"model_spur_dbc_{corner}"]
    columns += ["transistor_gain_db_tt", "transistor_spur_dbc_tt"]
    return columns, rows


def width_rows(model, transistor):
    """Model spur against the 2-cycle and 4-cycle width errors at tt, with the transistor points."""
    fin = model.fin
    image, low = f"spur_{label(model.f2 - model.baseband())}_dbc", f"spur_{label(model.baseband())}_dbc"
    measured = {}
    for name in PATTERNS:
        for key, path in transistor.items():
            named = dict(key)
            if named.get("four", 0.0) == FOUR[name] and named.get("delta", 0.0) != 0:
                measured[(name, round(named["delta"], 6))] = measure(path, model, fin)

    columns = ["delta_pct"]
    for name in PATTERNS:
        columns += [f"model_{name}_spur_dbc", f"model_{name}_{low[5:-4]}_dbc", f"model_{name}_{image[5:-4]}_dbc"]
    for name in PATTERNS:
        columns += [f"transistor_{name}_spur_dbc", f"transistor_{name}_{low[5:-4]}_dbc",
                    f"transistor_{name}_{image[5:-4]}_dbc", f"transistor_{name}_worst_width_error_pct"]

    rows = []
    for delta in sorted(set(DELTA_GRID) | {delta for _, delta in measured}):
        row = [100 * delta]
        for name, pattern in PATTERNS.items():
            levels = with_widths(model, pattern(delta)).spurs_dbc()
            row += [spur_dbc(levels), levels[low], levels[image]]
        for name in PATTERNS:
            point = measured.get((name, round(delta, 6)))
            if point:
                errors = point["width_errors_pct"]
                row += [point["spur_dbc"], point["levels"][low], point["levels"][image], max(errors, key=abs)]
            else:
                row += [None] * 4
        rows.append(row)
    return columns, rows


def tone_rows(model, transistor):
    """Every tone m f2 -+ baseband for m up to 5, matched and with each pattern at TONE_DELTA, model and transistors."""
    fin = model.fin
    cases = {"matched": (0.0, 0.0), "2cycle": (TONE_DELTA, 0.0), "4cycle": (TONE_DELTA, 1.0)}
    measured = {}
    for name, (delta, four) in cases.items():
        path = find_run(transistor, delta=delta, four=four)
        if path is None:
            raise SweepError(f"no transistor run of the {name} case at delta = {delta:g}")
        measured[name] = measure(path, model, fin)
    modelled = {"matched": model.tones(fin)}
    for name in PATTERNS:
        modelled[name] = with_widths(model, PATTERNS[name](TONE_DELTA)).tones(fin)

    columns = ["tone_mhz", "harmonic"] + [f"model_{name}_dbc" for name in cases] + [
        f"transistor_{name}_dbc" for name in cases]
    rows = []
    for m, frequency in tone_frequencies(model, fin):
        row = [frequency / 1e6, m]
        for name in cases:
            tones = modelled[name]
            reference = tones[round(model.wanted(fin))]
            row.append(20 * math.log10(max(tones.get(round(frequency), 0.0), 1e-15) / reference))
        for name in cases:
            row.append(measured[name]["levels"][f"tone_{frequency / 1e6:g}"])
        rows.append(row)
    return columns, rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=("fin", "width"))
    parser.add_argument("models", help="run folder of the model bench at every corner")
    parser.add_argument("transistors", help="run folder of the skew bench at tt")
    parser.add_argument("output", nargs="+", help="the table, or for width the table and the per-tone table")
    parser.add_argument("--command", required=True, help="the commands that made the runs")
    options = parser.parse_args(arguments)
    try:
        runs = run_folders(options.transistors)
        if options.table == "fin":
            models = load_models(options.models)
            columns, rows = fin_rows(models, runs)
            write_table(options.output[0], provenance("sweep-fin", SCRIPT, options.command) + [
                "model: gaspath/model.py with each corner's parameters from the model bench; transistors: sweeps/skew.sp "
                "at tt, -26 dBm, gain over half the emf, spur as the worst of the converter bench's spur tones"],
                columns, rows)
        else:
            if len(options.output) != 2:
                raise SweepError("the width sweep writes two tables")
            model = load_models(options.models, ("tt",))["tt"]
            comment = ("model: gaspath/model.py at tt with the input widths changed by the pattern of the "
                       "clock-imperfections paper, Section IV.A; transistors: sweeps/skew.sp at tt with skewed input "
                       "clocks, and the worst measured gate width error")
            columns, rows = width_rows(model, runs)
            write_table(options.output[0], provenance("sweep-width", SCRIPT, options.command) + [comment], columns, rows)
            columns, rows = tone_rows(model, runs)
            write_table(options.output[1], provenance("sweep-width", SCRIPT, options.command) + [
                comment, f"each pattern at a width error of {100 * TONE_DELTA:g} % of the period"], columns, rows)
    except (SweepError, TableError, ModelError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
