"""Writes doc/crossings.rst from a run of make crossings."""

import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/gaspath.toml")

SYSTEMATIC_BUDGET = 0.15
MISMATCH_LIMIT = 0.5
NOISE_LIMIT = 12.0

WIDTH = re.compile(r"^((?:in|out)\d)_width_error_pct\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class TableError(Exception):
    pass


def load():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)


def corners(command):
    """The configuration's corners that the command ran, in the configuration's order."""
    match = re.search(r"--corner\s+(\S+)", command)
    if not match:
        raise TableError("the command names no --corner list")
    named = match.group(1).split(",")
    known = {corner["name"]: corner for corner in load()["corner"]}
    unknown = [name for name in named if name not in known]
    if unknown:
        raise TableError(f"the command names corners that crossings/gaspath.toml lacks: {', '.join(unknown)}")
    return [corner for name, corner in known.items() if name in named]


def sources():
    """Where the figures come from: the drawn cells' extraction and the others' schematics."""
    config = load()
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    plain = [name for name in config["library"]["cells"] if name not in drawn]
    if not drawn:
        return "the schematics"
    words = f"the extracted layouts of {listed(drawn)}"
    if plain:
        words += f", with {listed(plain)} from {'its schematic' if len(plain) == 1 else 'their schematics'}"
    return words


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe(corner):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file, so the run wrote no figures")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values, path


def signed_width(folder, corner):
    """Largest half-height error of the eight phases, with its sign, from the nominal run."""
    log = folder / "spec" / "phases" / corner / "post.log"
    if not log.is_file():
        return None
    found = [(phase, float(value)) for phase, value in WIDTH.findall(log.read_text())]
    if not found:
        return None
    return max(found, key=lambda item: abs(item[1]))


def mismatch_worst(values, corner):
    samples = []
    for where, value in values.get("halfheight_mismatch", []):
        match = SAMPLE.fullmatch(where)
        if match and match.group(1) == corner:
            samples.append((value, int(match.group(2))))
    if not samples:
        return None, 0
    return max(samples), len(samples)


def nominal(values, row, corner):
    for where, value in values.get(row, []):
        if where == corner:
            return value
    return None


def row_for(folder, values, corner):
    name = corner["name"]
    misses = []

    width = signed_width(folder, name)
    if width is None:
        systematic = "not measured"
        misses.append("no systematic width error")
    else:
        phase, value = width
        systematic = f"{value:+.3f} ({phase})"
        if abs(value) > SYSTEMATIC_BUDGET:
            misses.append(f"systematic error {abs(value):.3f}% is over the {SYSTEMATIC_BUDGET}% budget")

    worst, count = mismatch_worst(values, name)
    if worst is None:
        spread = "not measured"
        misses.append("no mismatch samples")
    else:
        value, sample = worst
        spread = f"{value:.3f} (sample {sample} of {count})"
        if value > MISMATCH_LIMIT:
            misses.append(f"sample {sample} reaches {value:.3f}%, over the {MISMATCH_LIMIT}% limit")

    noise = nominal(values, "noise_figure", name)
    if noise is None:
        figure = "not measured"
        misses.append("no noise figure")
    else:
        figure = f"{noise:.2f}"
        if noise > NOISE_LIMIT:
            misses.append(f"noise figure {noise:.2f} dB is over {NOISE_LIMIT:g} dB")

    status = "met" if not misses else "missed: " + "; ".join(misses)
    return [f"``{name}``", describe(corner), systematic, spread, figure, status]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def render(folder, command):
    values, source = read_values(folder)
    rows = [row_for(folder, values, corner) for corner in corners(command)]
    when = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    missed = [row[0] for row in rows if row[-1] != "met"]

    header = [
        "Crossing",
        "Process, supply, temperature, passives",
        "Systematic width error (% of period)",
        "Worst of the mismatch samples (% of period)",
        "Noise figure (dB)",
        "Status",
    ]
    lines = [
        f".. Generated by crossings/table.py from the output of make crossings. Edits here are lost on the next run.",
        "",
        "Crossings",
        "=========",
        "",
        "The specification allows every combination of process, supply (1.7 V to 1.9 V) and temperature "
        "(-20 C to 85 C), and the resistor and capacitor corners move independently of the transistors. "
        "The sign-off corners are tt, ss_cold and ff_hot, and CI adds the phases testbench at the eight combinations "
        "of supply and temperature at ss and ff without mismatch, and with 16 mismatch samples at two of them. Outside CI, the "
        "phases and noise testbenches run at the crossings below, once without mismatch and with 32 mismatch samples each, "
        "and the noise figure in the table is from the run without mismatch.",
        "",
        f"A crossing is met when the systematic half-height error of every phase is within {SYSTEMATIC_BUDGET}% "
        f"of the period, every mismatch sample is within {MISMATCH_LIMIT}%, and the noise figure is at most "
        f"{NOISE_LIMIT:g} dB. The systematic error is signed (positive is a wide pulse) and names its phase "
        "(in for the 1.5 GHz group, out for the 0.4 GHz group).",
        "",
        *list_table(header, rows),
        "",
        f"Figures from {sources()}, run on {when} with::",
        "",
        f"    {command}",
        "",
    ]
    if missed:
        lines.append("Missed at " + ", ".join(missed) + ".")
    else:
        lines.append("Every crossing is met.")
    lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True, help="the signoff sim command that made the folder")
    arguments = parser.parse_args()
    try:
        text = render(arguments.folder, arguments.command)
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
