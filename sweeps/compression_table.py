"""Writes doc/tables/compression.csv from the post logs of a make sweep-compression run."""

import re
import sys
from pathlib import Path

from gaspath.compression import CompressionError, level_name, p1db_dbm
from sweeps.tables import TableError, parse_figures, table_main

TARGET = "sweep-compression"
SCRIPT = "sweeps/compression_table.py"
BENCH = "compression"

GAIN = re.compile(r"gain_([mp])(\d+(?:p\d+)?)dbm_db")

# the post prints six significant digits, so its 1 dB point and the one found here agree far better than this
AGREEMENT_DB = 0.01


def level_of(name):
    """Input level in dBm of a gain figure such as gain_m26dbm_db, or None for another figure."""
    match = GAIN.fullmatch(name)
    if not match:
        return None
    sign, digits = match.groups()
    level = float(digits.replace("p", "."))
    if sign == "m":
        level = -level
    if f"gain_{level_name(level)}_db" != name:
        raise TableError(f"{name}: level name is not in the form that the post prints")
    return level


def corner_result(folder, corner):
    """Gains by input level, the 1 dB point and the reason for a miss, for one corner's run."""
    log = Path(folder) / "spec" / BENCH / corner / "post.log"
    if not log.is_file():
        return {}, None, f"no {log}, so the run did not reach its post"

    figures = parse_figures(log.read_text(), log)
    gains = {}
    for name, value in figures.items():
        level = level_of(name)
        if level is not None:
            gains[level] = value
    if not gains:
        return {}, None, f"{log} holds no gains"
    gains = dict(sorted(gains.items()))

    printed = figures.get("p1db_dbm")
    try:
        point = p1db_dbm(list(gains), list(gains.values()))
    except CompressionError as error:
        if printed is not None:
            raise TableError(f"{log}: the post printed p1db_dbm = {printed:g} from gains that give none") from None
        return gains, None, str(error)
    if printed is not None and abs(printed - point) > AGREEMENT_DB:
        raise TableError(f"{log}: the post printed p1db_dbm = {printed:g} where the gains give {point:.4f}")
    return gains, point, None


def formatted(value, digits):
    return None if value is None else f"{value:.{digits}f}"


def render(folder, corners):
    """Comment lines, columns and rows of the table, and the misses by corner."""
    results = {corner: corner_result(folder, corner) for corner in corners}
    levels = sorted({level for gains, _, _ in results.values() for level in gains})

    columns = ["figure", "input_dbm", *corners]
    rows = []
    for level in levels:
        rows.append(["gain_db", f"{level:g}", *(formatted(results[corner][0].get(level), 4) for corner in corners)])
    rows.append(["p1db_dbm", None, *(formatted(results[corner][1], 3) for corner in corners)])

    notes = [
        "gain_db: 450 MHz output tone over the available source voltage (half the emf), "
        "at each available input power input_dbm.",
        "p1db_dbm: available input power at which the gain is 1 dB below its value at the lowest level.",
        "An empty cell was not measured.",
    ]
    misses = {corner: miss for corner, (_, _, miss) in results.items() if miss}
    notes += [f"{corner} missed: {miss}" for corner, miss in misses.items()]
    return notes, columns, rows, misses


def main():
    return table_main("compression table", __doc__, TARGET, SCRIPT, render)


if __name__ == "__main__":
    sys.exit(main())
