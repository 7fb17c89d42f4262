"""Writes doc/tables/pins.csv from the post logs of a make sweep-pins run."""

import sys
from pathlib import Path

from gaspath import pins
from sweeps.tables import TableError, post_figures, table_main

TARGET = "sweep-pins"
SCRIPT = "sweeps/pins_table.py"
BENCH = "pins"


def corner_result(folder, corner):
    """Figures of one corner's run, and the reason for a miss."""
    try:
        figures = post_figures(Path(folder) / "spec" / BENCH / corner, pins.names())
    except TableError as error:
        return {}, str(error)
    return figures, None


def formatted(value, digits):
    return None if value is None else f"{value:.{digits}f}"


def render(folder, corners):
    """Comment lines, columns and rows of the table, and the misses by corner."""
    results = {corner: corner_result(folder, corner) for corner in corners}
    columns = ["figure", *corners]
    rows = []
    for name in pins.names():
        digits = 4 if name.endswith("_v") else 2
        rows.append([name, *(formatted(results[corner][0].get(name), digits) for corner in corners)])

    notes = [
        "ibias_v, ibias_min_v: mean and least voltage at the ibias pin over 10 ns while the bench draws 100 uA "
        "out of it, with both clock groups running.",
        "clk*_rise_ff, clk*_fall_ff: charge into the clock pin over a rising or falling swing of its driver, "
        "over the supply, averaged over the whole periods in 10 ns.",
        "The drivers are the converter bench's, rail to rail with 40 ps edges from 10 to 90 % behind 100 ohm.",
        "An empty cell was not measured.",
    ]
    misses = {corner: miss for corner, (_, miss) in results.items() if miss}
    notes += [f"{corner} missed: {miss}" for corner, miss in misses.items()]
    return notes, columns, rows, misses


def main():
    return table_main("pins table", __doc__, TARGET, SCRIPT, render)


if __name__ == "__main__":
    sys.exit(main())
