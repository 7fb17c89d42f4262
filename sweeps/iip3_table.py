"""Writes doc/tables/iip3.csv from the post logs of a make sweep-iip3 run."""

import sys

from gaspath import twotone
from sweeps.tables import TableError, post_figures, swept_runs, table_main

TARGET = "sweep-iip3"
SCRIPT = "sweeps/iip3_table.py"
BENCH = "twotone"
PARAMETER = "level"

# the source's measured power per tone and the level that the run was given
LEVEL_AGREEMENT_DB = 0.05

# the post prints six significant digits, so intercepts recomputed here agree far better than this
INTERCEPT_AGREEMENT_DB = 0.01

TONES = [f"tone_{twotone.label(tone)}_dbm" for tone in twotone.TONES]
OUTPUTS = [f"out_{twotone.label(twotone.translated(tone))}_dbv" for tone in twotone.TONES]
PRODUCTS = {
    f"im3_{twotone.label(product)}_dbv": (
        f"iip3_{twotone.label(product)}_dbm",
        f"tone_{twotone.label(squared)}_dbm",
        f"tone_{twotone.label(other)}_dbm",
        f"out_{twotone.label(twotone.translated(squared))}_dbv",
    )
    for product, (squared, other) in twotone.PRODUCTS.items()
}


def check_point(figures, level):
    """Raise TableError when the printed figures disagree with the run's level or with each other."""
    for name in TONES:
        if abs(figures[name] - level) > LEVEL_AGREEMENT_DB:
            raise TableError(f"{name} = {figures[name]:g} in a run at {level:g} dBm per tone")
    intercepts = []
    for product, (intercept, squared, other, fundamental) in PRODUCTS.items():
        value = twotone.intercept_dbm(figures[squared], figures[other], figures[fundamental], figures[product])
        if abs(value - figures[intercept]) > INTERCEPT_AGREEMENT_DB:
            raise TableError(f"{intercept} = {figures[intercept]:g} where the printed levels give {value:.4f}")
        intercepts.append(value)
    if abs(min(intercepts) - figures["iip3_dbm"]) > INTERCEPT_AGREEMENT_DB:
        raise TableError(f"iip3_dbm = {figures['iip3_dbm']:g} is not the lower product's intercept")


def point_result(folder, corner, level):
    """Figures of one corner and level, and the reason for a miss."""
    try:
        runs = swept_runs(folder, BENCH, corner, PARAMETER)
        path = next((path for value, path in runs.items() if abs(value - level) < 1e-9), None)
        if path is None:
            raise TableError(f"no run of {BENCH} at {corner} with {PARAMETER} = {level:g}")
        figures = post_figures(path, twotone.names())
        check_point(figures, level)
    except TableError as error:
        return {}, str(error)
    return figures, None


def slope(results, name):
    """Change of a level over the change of power per tone from the lowest to the highest level measured."""
    measured = sorted((level, figures) for level, figures in results.items() if figures)
    if len(measured) < 2:
        return None
    (_, low), (_, high) = measured[0], measured[-1]
    power = sum(high[tone] - low[tone] for tone in TONES) / len(TONES)
    return (high[name] - low[name]) / power


def formatted(value, digits):
    return None if value is None else f"{value:.{digits}f}"


def render(folder, corners, levels):
    """Comment lines, columns and rows of the table, and the misses by corner and level."""
    results = {corner: {level: point_result(folder, corner, level) for level in levels} for corner in corners}
    figures = {corner: {level: result[0] for level, result in by_level.items()} for corner, by_level in results.items()}

    columns = ["figure", "level_dbm", *corners]
    rows = []
    for level in sorted(levels):
        for name in twotone.names():
            rows.append([name, f"{level:g}", *(formatted(figures[corner][level].get(name), 3) for corner in corners)])
    for name in (*OUTPUTS, *PRODUCTS):
        rows.append([name.replace("_dbv", "_slope"), None,
                     *(formatted(slope(figures[corner], name), 3) for corner in corners)])

    notes = [
        "Two tones at 1437.5 and 1462.5 MHz, each at level_dbm of available power from 50 ohm, "
        "out at 462.5 and 437.5 MHz, third-order products at 487.5 and 412.5 MHz.",
        "tone_*_dbm: available power of each source tone, measured from the source emf.",
        "out_*_dbv, im3_*_dbv: output tone and third-order product amplitudes, dB relative to 1 V peak.",
        "iip3_*_dbm: input intercept of each product in available power per tone, the power per tone plus half "
        "the difference between the product and the tone that it carries squared.",
        "iip3_dbm: the lower of the two intercepts.",
        "*_slope: change of the output level over the change of power per tone between the lowest and highest "
        "level, 1 for a tone and 3 for a third-order product.",
        "An empty cell was not measured.",
    ]
    misses = {(corner, level): miss for corner, by_level in results.items()
              for level, (_, miss) in by_level.items() if miss}
    notes += [f"{corner} at {level:g} dBm missed: {miss}" for (corner, level), miss in misses.items()]
    return notes, columns, rows, misses


def numbers(text, what):
    try:
        values = [float(field) for field in text.split(",") if field]
    except ValueError:
        raise TableError(f"{what} {text!r} is not a list of numbers") from None
    if not values:
        raise TableError(f"no {what} given")
    return values


def main():
    return table_main("iip3 table", __doc__, TARGET, SCRIPT, render, levels=lambda text: numbers(text, "levels"),
                      missed=lambda key: f"{key[0]} at {key[1]:g} dBm")


if __name__ == "__main__":
    sys.exit(main())
