"""Writes doc/tables/contributions.csv from the runs of make contributions."""

import argparse
import sys
from pathlib import Path

from gaspath import contributions
from gaspath.contributions import STAGES, ContributionError
from sweeps.tables import TableError, corner_list, provenance, write_and_report

TARGET = "contributions"
SCRIPT = "sweeps/contributions_table.py"
BENCH = "contributions"

COLUMNS = ["corner", "kind", "name", "stage", "model", "drain", "gate", "source", "body", "w_um", "l_um", "nf",
           "sigma_vth_mv", "sensitivity_ps_per_mv", "sigma_ps", "sigma_pct", "share_pct", "samples",
           "width_error_pct", "power_mw", "fom"]


def fixed(value, digits):
    return None if value is None else f"{value:.{digits}f}"


def row(corner, kind, name, **cells):
    values = {"corner": corner, "kind": kind, "name": name, **cells}
    unknown = set(values) - set(COLUMNS)
    if unknown:
        raise TableError(f"no column {', '.join(sorted(unknown))}")
    return [values.get(column) for column in COLUMNS]


def figure_of_merit(sigma_pct, power_mw):
    if sigma_pct is None or power_mw is None:
        return None
    return sigma_pct ** 2 * power_mw


def corner_budget(folder, corner, schematics):
    """Devices and figures of one corner's run of the contributions bench."""
    run = Path(folder) / "spec" / BENCH / corner
    netlist = run / "cells.spice"
    if not netlist.is_file():
        raise ContributionError(f"no {netlist}, so the run did not start")
    transistors = contributions.phase_transistors(netlist.read_text(), schematics)
    names = contributions.summary_names()
    for device in transistors:
        names += contributions.device_names(device.tag)
    return transistors, contributions.read_figures(run / "command.log", names)


def corner_samples(folder, corner, count):
    """Sample sigmas of the phases bench at the corner, the figure read, and the nominal run's phase 0 width error."""
    rows, figure = contributions.samples(folder, corner, count)
    phase0, pooled = contributions.sample_sigmas(rows)
    nominal, _ = contributions.sample_widths(Path(folder) / "spec" / "phases" / corner / "post.log", [0])
    return phase0, pooled, figure, nominal[0]


def device_rows(corner, transistors, figures):
    rows = []
    for device in transistors:
        tag = device.tag
        sigma = figures[f"{tag}_sigma_ps"]
        rows.append(row(corner, "device", device.path, stage=device.stage, model=device.model, drain=device.drain,
                        gate=device.gate, source=device.source, body=device.body, w_um=f"{device.w:g}",
                        l_um=f"{device.l:g}", nf=f"{device.nf:g}", sigma_vth_mv=fixed(figures[f"{tag}_sigma_mv"], 3),
                        sensitivity_ps_per_mv=fixed(figures[f"{tag}_sensitivity_ps_per_mv"], 5),
                        sigma_ps=fixed(sigma, 4), sigma_pct=fixed(100 * sigma * 1e-12 / contributions.PERIOD, 4),
                        share_pct=fixed(figures[f"{tag}_share_pct"], 2)))
    for stage in STAGES:
        sigma = figures[f"{stage}_sigma_ps"]
        rows.append(row(corner, "stage", stage, sigma_ps=fixed(sigma, 4),
                        sigma_pct=fixed(100 * sigma * 1e-12 / contributions.PERIOD, 4),
                        share_pct=fixed(figures[f"{stage}_share_pct"], 2)))
    return rows


def render(folder, corners, sampled, count, power_corner):
    """Comment lines, columns and rows of the table, and the misses by corner."""
    schematics = [path.read_text() for path in contributions.SCHEMATICS]
    budgets, sample_results, misses = {}, {}, {}
    for corner in corners:
        try:
            budgets[corner] = corner_budget(Path(folder) / "budget", corner, schematics)
        except (ContributionError, OSError) as error:
            misses[corner] = str(error)
    for corner in sampled:
        try:
            sample_results[corner] = corner_samples(Path(folder) / "samples", corner, count)
        except (ContributionError, OSError) as error:
            misses[f"{corner} samples"] = str(error)

    power = budgets[power_corner][1]["power_mw"] if power_corner in budgets else None
    if power is None:
        misses.setdefault(power_corner, f"no power at {power_corner}, so no figure of merit")

    rows, notes = [], []
    for corner in corners:
        if corner in budgets:
            transistors, figures = budgets[corner]
            rows += device_rows(corner, transistors, figures)
            rss = figures["rss_pct"]
            rows.append(row(corner, "total", "rss", sigma_ps=fixed(figures["rss_ps"], 4), sigma_pct=fixed(rss, 4),
                            share_pct=fixed(100.0, 2), fom=fixed(figure_of_merit(rss, power), 4)))
            rows.append(row(corner, "nominal", "contributions_deck", width_error_pct=fixed(figures["width_error_pct"], 4)))
            rows.append(row(corner, "power", "input_core", power_mw=fixed(figures["power_mw"], 3)))

            shares = {device.path: figures[f"{device.tag}_share_pct"] for device in transistors}
            device, share = contributions.largest(shares)
            stage, stage_share = contributions.largest({name: figures[f"{name}_share_pct"] for name in STAGES})
            notes.append(f"{corner}: largest device share {device} ({share:.1f}%), largest stage {stage} "
                         f"({stage_share:.1f}%), root-sum-square {rss:.4f}% of the period.")
        if corner in sample_results:
            phase0, pooled, figure, nominal = sample_results[corner]
            for name, sigma in (("phases_in0", phase0), ("phases_pooled", pooled)):
                rows.append(row(corner, "samples", name, sigma_ps=fixed(sigma / 100 * contributions.PERIOD * 1e12, 4),
                                sigma_pct=fixed(sigma, 4), samples=count, fom=fixed(figure_of_merit(sigma, power), 4)))
            rows.append(row(corner, "nominal", "phases_bench", width_error_pct=fixed(nominal, 4)))
            notes.append(f"{corner}: the phases bench's samples give {phase0:.4f}% for phase 0 and {pooled:.4f}% "
                         f"pooled, read from {figure}.")

    header = [
        "Netlist: each run's cells.spice, the merged extraction of gp_input_core (build/merged/gp_input_core.spice).",
        "device: a MOS device of phase 0 (both clock receivers and slice 0), by its schematic path, with the "
        "terminals, model and size of the extracted device that has its terminals.",
        "sensitivity_ps_per_mv: change of ph0's mean half-height width per mV of a source in series with the gate, "
        "gate side positive, from runs at +5 and -5 mV, one device a run, over the pulses from 2.5 to 6 ns.",
        "sigma_vth_mv: the kit's threshold mismatch for the model and size, delvto at a draw of 1 less delvto at 0. "
        "It is sw_mm_vth0 times mismatch_factor over sqrt(w l mult), times delvto's geometry factor for nfet_01v8, "
        "with w the total width of all fingers.",
        "sigma_ps: the device's width sigma, the sensitivity times sigma_vth; share_pct is its part of the summed "
        "variance. A stage row is the root-sum-square of its devices.",
        "total rss: the root-sum-square of every device. samples: the phases bench's mismatch runs, seeds 1 to "
        f"{count}, as phase 0 alone (phases_in0) and pooled over the four input phases about their own means "
        "(phases_pooled). A sigma from 16 samples is known to about 18%.",
        f"power_mw: the input core's supply power with its own supply over whole periods from 2.5 ns. fom is "
        f"sigma_pct squared times the power at {power_corner}.",
        "An empty cell was not measured.",
    ]
    notes = header + notes + [f"{key} missed: {miss}" for key, miss in misses.items()]
    return notes, COLUMNS, rows, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the folder that holds the budget and samples runs")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corners", required=True, help="the corners of the budget run, with commas between them")
    parser.add_argument("--sampled", required=True, help="the corners of the samples run, with commas between them")
    parser.add_argument("--samples", required=True, type=int, help="the number of samples at each sampled corner")
    parser.add_argument("--power", required=True, help="the corner whose power goes into the figure of merit")
    parser.add_argument("--command", required=True, help="the commands that made the folder")
    arguments = parser.parse_args()

    def made():
        if arguments.samples < 2:
            raise TableError("a sample sigma needs two samples or more")
        corners = corner_list(arguments.corners)
        if arguments.power not in corners:
            raise TableError(f"the power corner {arguments.power} is not a corner of the budget run")
        return render(arguments.folder, corners, corner_list(arguments.sampled), arguments.samples, arguments.power)

    return write_and_report("contributions table", arguments.output, provenance(TARGET, SCRIPT, arguments.command),
                            made, errors=(ContributionError,))


if __name__ == "__main__":
    sys.exit(main())
