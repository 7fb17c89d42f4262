import math
import sys
from pathlib import Path

import numpy as np
import pytest

from gaspath import contributions
from gaspath.contributions import (
    OFFSET_NET,
    OFFSET_SOURCE,
    PERIOD,
    STAGES,
    ContributionError,
    Expression,
    Kit,
    budget,
    header_includes,
    largest,
    measure,
    phase_transistors,
    read_figures,
    sample_sigmas,
    samples,
    sensitivity,
    shares,
    supply_power,
    with_offset,
)
from gaspath.netlist import flatten
from sweeps import contributions_table, tables
from sweeps.tables import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "contributions_core.spice").read_text()
SCHEMATIC = [(CASES / "contributions_schematic.spice").read_text()]
KIT = Path(__file__).parent / "fixtures" / "contributions_kit"

NFET, PFET = contributions.MODELS
PS = 1e-12


def transistors():
    return phase_transistors(NETLIST, SCHEMATIC)


def header(mismatch_factor=1, kit=KIT):
    return "\n".join([
        "* ss_cold",
        ".param MC_MM_SWITCH=0",
        f".param mismatch_factor={mismatch_factor}",
        f".include {kit / 'models_global.spice'}",
        f".include {kit / 'models_fet.spice'}",
        ".temp -20",
    ]) + "\n"


# devices by their terminals

def test_every_device_of_phase_0_is_found_by_its_terminals():
    found = {device.path: device for device in transistors()}
    assert len(found) == 26
    assert {device.stage for device in found.values()} == set(STAGES)
    assert not any(".xs1." in path for path in found)

    # extraction put the source first on the receiver's n device and the drain first on the last stage
    assert found["xgen.xri.xn1"].instance == "X322"
    assert (found["xgen.xri.xn1"].drain, found["xgen.xri.xn1"].source) == ("vss", "xgen_ib")
    assert found["xgen.xs0.xn3"].instance == "X2"
    assert found["xgen.xs0.xna"].instance == "X188"
    assert found["xgen.xs0.xnb"].instance == "X189"
    assert found["xgen.xs0.xn2"].instance == "X469"
    assert (found["xgen.xs0.xn2"].w, found["xgen.xs0.xn2"].l, found["xgen.xs0.xn2"].nf) == (5.57, 0.15, 2)
    assert found["xgen.xs0.xp3"].tag == "xs0_xp3"


def test_project_schematic_names_a_stage_for_every_device_of_phase_0():
    texts = [(ROOT / path).read_text() for path in contributions.SCHEMATICS]
    devices = contributions.schematic_devices(texts)
    assert len(devices) == 26
    assert {stage for _, stage, _, _ in devices} == set(STAGES)


def test_missing_device_fails():
    lines = [line for line in NETLIST.splitlines() if not line.startswith("X198 ")]
    with pytest.raises(ContributionError, match="xgen.xs0.xp2: the netlist has no"):
        phase_transistors("\n".join(lines), SCHEMATIC)


def test_device_with_another_gate_is_missing():
    text = NETLIST.replace("X198 vdd xgen_xs0_n1 xgen_xs0_n2", "X198 vdd xgen_xs0_nx xgen_xs0_n2")
    with pytest.raises(ContributionError, match="xgen.xs0.xp2"):
        phase_transistors(text, SCHEMATIC)


def test_two_devices_with_the_same_terminals_fail():
    extra = "X999 xgen_xs0_n2 xgen_xs0_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends gp_input_core"
    with pytest.raises(ContributionError, match="2 devices"):
        phase_transistors(NETLIST.replace(".ends gp_input_core", extra), SCHEMATIC)


def test_netlist_without_the_cell_fails():
    with pytest.raises(ContributionError, match="no whole subcircuit"):
        phase_transistors(NETLIST.replace(".ends gp_input_core", ""), SCHEMATIC)


# gate source

def test_offset_source_sits_in_series_with_the_gate():
    text = with_offset(NETLIST, "X469", 5e-3)
    devices = {device.path: device for device in flatten(text + "xcore " + " ".join(["n"] * 12) + " gp_input_core\n")}
    assert devices["xcore.x469"].nodes[1] == f"xcore.{OFFSET_NET}"
    lines = text.splitlines()
    source = [line for line in lines if line.startswith(OFFSET_SOURCE)]
    assert source == [f"{OFFSET_SOURCE} {OFFSET_NET} xgen_xs0_n1 0.005"]
    assert lines[lines.index(source[0]) - 1].startswith(f"X469 vss {OFFSET_NET} xgen_xs0_n2 vss sky130_fd_pr__nfet_01v8 ad=")

    # every other line is left as it was, and the continuation is folded into the device's line
    others = [line for line in lines if not line.startswith(("X469 ", OFFSET_SOURCE))]
    assert others == [line for line in NETLIST.splitlines() if not line.startswith(("X469 ", "+ ad=1.7267"))]


def test_negative_offset_and_other_devices():
    text = with_offset(NETLIST, "X2", -5e-3)
    assert f"{OFFSET_SOURCE} {OFFSET_NET} xgen_xs0_n2 -0.005" in text.splitlines()
    assert "X2 ph0 offset_gate vss vss sky130_fd_pr__nfet_01v8" in text


@pytest.mark.parametrize("instance, message", [("X9999", "0 lines"), ("X19", "not a transistor")])
def test_offset_needs_one_transistor(instance, message):
    with pytest.raises(ContributionError, match=message):
        with_offset(NETLIST, instance, 5e-3)


def test_offset_net_must_be_new():
    text = NETLIST.replace("Cw5 clk_in xgen_ib", f"Cw5 clk_in {OFFSET_NET}")
    with pytest.raises(ContributionError, match="already uses"):
        with_offset(text, "X469", 5e-3)


# sensitivity and budget

def linear_width(slopes, nominal=166.3 * PS):
    """Width from a fake run of the offset netlist: the nominal plus a slope in s/V times the source's value."""

    def width(device, offset):
        text = with_offset(NETLIST, device.instance, offset)
        lines = text.splitlines()
        source = next(line for line in lines if line.startswith(OFFSET_SOURCE))
        gated = next(line for line in lines if f" {OFFSET_NET} " in line and not line.startswith(OFFSET_SOURCE))
        return nominal + slopes[gated.split()[0]] * float(source.split()[3])

    return width


def test_known_slope_gives_exactly_that_sensitivity():
    devices = transistors()
    # ps per mV, both signs and sizes; 1 ps/mV is 1e-9 s/V
    wanted = {device.instance: 0.01 * (index + 1) * (-1) ** index for index, device in enumerate(devices)}
    figures = budget(devices, {device.tag: 4e-3 for device in devices}, linear_width({k: v * 1e-9 for k, v in wanted.items()}))
    for device in devices:
        assert figures[f"{device.tag}_sensitivity_ps_per_mv"] == pytest.approx(wanted[device.instance], rel=1e-9)
        assert figures[f"{device.tag}_sigma_ps"] == pytest.approx(abs(wanted[device.instance]) * 4.0, rel=1e-9)
        assert figures[f"{device.tag}_width_plus_ps"] - figures[f"{device.tag}_width_minus_ps"] == pytest.approx(
            wanted[device.instance] * 10, rel=1e-6)


def test_sensitivity_units_and_sign():
    # 1 ps wider at +5 mV and 1 ps narrower at -5 mV is 0.2 ps/mV
    assert sensitivity(167 * PS, 165 * PS) == pytest.approx(0.2)
    assert sensitivity(165 * PS, 167 * PS) == pytest.approx(-0.2)
    assert sensitivity(167 * PS, 165 * PS, step=10e-3) == pytest.approx(0.1)


def test_budget_shares_and_rss():
    devices = transistors()
    slopes = {device.instance: 0.0 for device in devices}
    slopes[next(d.instance for d in devices if d.path == "xgen.xs0.xn2")] = 0.3e-9
    slopes[next(d.instance for d in devices if d.path == "xgen.xs0.xp2")] = -0.4e-9
    figures = budget(devices, {device.tag: 2e-3 for device in devices}, linear_width(slopes))
    # 0.6 ps and 0.8 ps make 1 ps, of which 36 % and 64 %
    assert figures["rss_ps"] == pytest.approx(1.0, rel=1e-6)
    assert figures["rss_pct"] == pytest.approx(100 * PS / PERIOD, rel=1e-6)
    assert figures["xs0_xn2_share_pct"] == pytest.approx(36.0, rel=1e-6)
    assert figures["xs0_xp2_share_pct"] == pytest.approx(64.0, rel=1e-6)
    assert figures["inverter2_share_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["nand_share_pct"] == pytest.approx(0.0, abs=1e-9)
    assert sum(figures[f"{device.tag}_share_pct"] for device in devices) == pytest.approx(100.0)


def test_budget_with_no_sensitivity_fails():
    devices = transistors()
    with pytest.raises(ContributionError, match="no device moves"):
        budget(devices, {device.tag: 2e-3 for device in devices}, lambda device, offset: 166 * PS)


def test_shares_of_known_contributions():
    parts, rss = shares({"a": 3.0, "b": 4.0})
    assert rss == pytest.approx(5.0)
    assert parts == {"a": pytest.approx(36.0), "b": pytest.approx(64.0)}


@pytest.mark.parametrize("values", [{"small": 10.0, "large": 60.0, "middle": 30.0},
                                    {"large": 60.0, "middle": 30.0, "small": 10.0}])
def test_largest_share_in_either_order(values):
    assert largest(values) == ("large", 60.0)


def test_largest_of_nothing_fails():
    with pytest.raises(ContributionError):
        largest({})


# threshold sigma from the kit's formula

def nfet_sigma(w, l, mult=1.0):
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 3.356e-3 / math.sqrt(w * l * mult) * geometry


def test_nfet_sigma_carries_the_geometry_factor():
    kit = Kit.from_header(header())
    assert kit.threshold_sigma(NFET, 5.57, 0.15) == pytest.approx(nfet_sigma(5.57, 0.15), rel=1e-12)
    assert kit.threshold_sigma(NFET, 5.57, 0.15) == pytest.approx(5.6025e-3, rel=1e-4)


def test_pfet_sigma_has_no_geometry_factor():
    kit = Kit.from_header(header())
    assert kit.threshold_sigma(PFET, 13.58, 0.15) == pytest.approx(5.856e-3 / math.sqrt(13.58 * 0.15), rel=1e-12)


def test_sigma_scales_with_mult_and_mismatch_factor_and_not_fingers():
    kit = Kit.from_header(header())
    single = kit.threshold_sigma(PFET, 4.0, 0.15)
    assert kit.threshold_sigma(PFET, 4.0, 0.15, mult=4) == pytest.approx(single / 2, rel=1e-12)
    assert kit.threshold_sigma(PFET, 4.0, 0.15, nf=4) == pytest.approx(single, rel=1e-12)
    assert Kit.from_header(header(mismatch_factor=2)).threshold_sigma(PFET, 4.0, 0.15) == pytest.approx(2 * single)


def test_sigma_formula_must_be_linear_in_the_draw():
    kit = Kit.from_header(header())
    expressions = dict(kit.expressions)
    expressions[PFET] = {**expressions[PFET], "delvto": "1e-3*agauss(0,1.0,1)*agauss(0,1.0,1)"}
    with pytest.raises(ContributionError, match="not linear"):
        Kit(kit.constants, expressions, 1.0).threshold_sigma(PFET, 4.0, 0.15)


def test_sigma_formula_with_an_unknown_name_fails():
    kit = Kit.from_header(header())
    expressions = {**kit.expressions, PFET: {"delvto": "sw_mystery*agauss(0,1.0,1)"}}
    with pytest.raises(ContributionError, match="sw_mystery"):
        Kit(kit.constants, expressions, 1.0).threshold_sigma(PFET, 4.0, 0.15)


def test_sigma_of_a_formula_without_mismatch_fails():
    kit = Kit.from_header(header())
    expressions = {**kit.expressions, PFET: {"delvto": "sw_vth0_sky130_fd_pr__pfet_01v8*0.5"}}
    with pytest.raises(ContributionError, match="no mismatch"):
        Kit(kit.constants, expressions, 1.0).threshold_sigma(PFET, 4.0, 0.15)


def test_header_must_include_the_kit_and_set_the_factor():
    with pytest.raises(ContributionError, match="models_fet.spice"):
        header_includes(header().replace("models_fet.spice", "models_bjt.spice"))
    with pytest.raises(ContributionError, match="mismatch_factor"):
        Kit.from_header(header().replace(".param mismatch_factor=1\n", ""))
    with pytest.raises(ContributionError, match="no such kit file"):
        Kit.from_header(header(kit=CASES / "nokit"))


def test_expression_refuses_what_spice_would_not_mean():
    with pytest.raises(ContributionError):
        Expression("__import__('os')").value(lambda name: 0.0, 0.0)
    with pytest.raises(ContributionError):
        Expression("1/(w-w)").value(lambda name: 1.0, 0.0)


# runs

def write_waves(path, time, gate, current):
    rows = [f"{t:.12e} {v:.12e} {i:.12e}" for t, v, i in zip(time, gate, current)]
    path.write_text(f"time {contributions.GATE} {contributions.SUPPLY}\n" + "\n".join(rows) + "\n")


def pulse_train(width, vdd=1.8, stop=6e-9, step=1e-12, delay=200e-12, edge=20e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = (time - delay + PERIOD / 2) % PERIOD - PERIOD / 2
    gate = np.clip(np.minimum(phase + edge / 2, width + edge / 2 - phase) / edge, 0, 1) * vdd
    gate[time < delay] = 0
    return time, gate


def test_measure_reads_width_and_power(tmp_path):
    time, gate = pulse_train(160e-12)
    write_waves(tmp_path / "waves.txt", time, gate, np.full(time.shape, -4e-3))
    width, power = measure(tmp_path / "waves.txt", 1.8)
    assert width == pytest.approx(160e-12, abs=0.01e-12)
    assert power == pytest.approx(7.2e-3, rel=1e-9)


def test_power_is_taken_over_whole_periods():
    time = np.linspace(0, 6e-9, 6001)
    # the ripple averages out over whole periods, wherever the window starts
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD + 0.3))
    assert supply_power(time, current, 1.8, start=2.5e-9) == pytest.approx(1.8e-3, rel=1e-5)
    assert supply_power(time, current, 1.8, start=2.6e-9) == pytest.approx(1.8e-3, rel=1e-5)


def test_power_that_flows_back_fails():
    time = np.linspace(0, 6e-9, 601)
    with pytest.raises(ContributionError, match="delivers"):
        supply_power(time, np.full(time.shape, 1e-3), 1.8)


def test_record_shorter_than_a_period_fails():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(ContributionError, match="no whole period"):
        supply_power(time, np.full(time.shape, -1e-3), 1.8)


def test_main_without_a_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert contributions.main() == 1


# logs

def write_log(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_log_figures_are_read(tmp_path):
    write_log(tmp_path / "command.log", ["rss_ps = 1.02829", "", "xs0_xn2_sensitivity_ps_per_mv = -0.0832738"])
    assert read_figures(tmp_path / "command.log", ["rss_ps"]) == {"rss_ps": 1.02829, "xs0_xn2_sensitivity_ps_per_mv": -0.0832738}


@pytest.mark.parametrize("lines, message", [
    (["rss_ps = 1.0", "rss_ps = 1.1"], "twice"),
    (["rss_ps = many"], "not a number"),
    (["rss_ps = nan"], "not finite"),
    (["rss_ps = 1.0", "contributions: ph0: no whole pulse"], "not a figure"),
    (["rss_pct = 0.15"], "no rss_ps"),
])
def test_garbled_log_fails(tmp_path, lines, message):
    write_log(tmp_path / "command.log", lines)
    with pytest.raises(ContributionError, match=message):
        read_figures(tmp_path / "command.log", ["rss_ps"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ContributionError, match="no such log"):
        read_figures(tmp_path / "command.log")


def sample_folder(root, corner, widths, figure="in{k}_width_error_pct", extra=()):
    for seed, row in enumerate(widths, start=1):
        lines = [f"{figure.format(k=k)} = {value}" for k, value in enumerate(row)]
        write_log(root / "spec" / "phases" / f"{corner}_sample_{seed}" / "post.log", ["width_error_pct = 0.4", *lines, *extra])


def test_sample_sigmas_of_known_widths(tmp_path):
    widths = [[0.1, 0.0, 0.2, -0.1], [0.3, 0.1, 0.0, -0.2], [-0.1, 0.2, 0.1, 0.0]]
    sample_folder(tmp_path, "ss_cold", widths)
    rows, figure = samples(tmp_path, "ss_cold", 3)
    assert figure == "inK_width_error_pct"
    phase0, pooled = sample_sigmas(rows)
    assert phase0 == pytest.approx(0.2, rel=1e-12)
    data = np.array(widths)
    assert pooled == pytest.approx(math.sqrt(np.sum((data - data.mean(axis=0)) ** 2) / 8), rel=1e-12)


def test_mean_width_is_read_before_the_worst_pulse(tmp_path):
    sample_folder(tmp_path, "ss_cold", [[0.1, 0, 0, 0], [0.3, 0, 0, 0]], extra=[f"in{k}_width_mean_pct = {k}" for k in range(4)])
    rows, figure = samples(tmp_path, "ss_cold", 2)
    assert figure == "inK_width_mean_pct"
    assert rows == [[0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0]]


@pytest.mark.parametrize("count", [2, 4])
def test_sample_count_must_match_the_run(tmp_path, count):
    sample_folder(tmp_path, "ss_cold", [[0.1, 0, 0, 0], [0.2, 0, 0, 0], [0.3, 0, 0, 0]])
    with pytest.raises(ContributionError, match="seeds 1 to"):
        samples(tmp_path, "ss_cold", count)


def test_garbled_sample_log_fails(tmp_path):
    sample_folder(tmp_path, "ss_cold", [[0.1, 0, 0, 0], [0.2, 0, 0, 0]], extra=["in0_width_error_pct = 0.1"])
    with pytest.raises(ContributionError, match="twice"):
        samples(tmp_path, "ss_cold", 2)


def test_sample_without_every_phase_fails(tmp_path):
    sample_folder(tmp_path, "ss_cold", [[0.1, 0, 0], [0.2, 0, 0]])
    with pytest.raises(ContributionError, match="every input phase"):
        samples(tmp_path, "ss_cold", 2)


def test_one_sample_has_no_sigma():
    with pytest.raises(ContributionError):
        sample_sigmas([[0.1, 0.0, 0.0, 0.0]])


# table

FIXED = ["Generated by make test-case with tests/test_contributions.py.", "command: none", "date: today",
         "commit: abc1234"]


def budget_run(root, corner, slopes, power_mw):
    """A run folder of the contributions bench with a budget from known slopes in ps/mV."""
    devices = transistors()
    instances = {device.instance: slopes.get(device.path, 0.0) * 1e-9 for device in devices}
    figures = {"width_error_pct": -0.06, "width_ps": 166.3, "power_mw": power_mw}
    figures.update(budget(devices, {device.tag: 4e-3 for device in devices}, linear_width(instances)))
    folder = root / "budget" / "spec" / "contributions" / corner
    write_log(folder / "command.log", [f"{name} = {value:.6g}" for name, value in figures.items()])
    (folder / "cells.spice").write_text(NETLIST)


def test_table_of_known_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(contributions_table.contributions, "SCHEMATICS", [CASES / "contributions_schematic.spice"])
    budget_run(tmp_path, "ss_cold", {"xgen.xs0.xn2": 0.15, "xgen.xs0.xp2": -0.2}, 6.0)
    budget_run(tmp_path, "tt", {"xgen.xs0.xn2": 0.1}, 7.0)
    sample_folder(tmp_path / "samples", "ss_cold", [[0.1, 0, 0, 0], [0.3, 0, 0, 0], [-0.1, 0, 0, 0]])
    write_log(tmp_path / "samples" / "spec" / "phases" / "ss_cold" / "post.log",
              [f"in{k}_width_error_pct = -0.05" for k in range(4)])

    notes, columns, rows, misses = contributions_table.render(tmp_path, ["ss_cold", "tt"], ["ss_cold"], 3, "tt")
    assert misses == {}
    table = {(row[0], row[1], row[2]): dict(zip(columns, row)) for row in rows}

    # 0.6 ps and 0.8 ps of width sigma from 4 mV
    assert table["ss_cold", "device", "xgen.xs0.xp2"]["sensitivity_ps_per_mv"] == "-0.20000"
    assert table["ss_cold", "device", "xgen.xs0.xp2"]["share_pct"] == "64.00"
    assert table["ss_cold", "device", "xgen.xs0.xp2"]["gate"] == "xgen_xs0_n1"
    assert table["ss_cold", "stage", "inverter2"]["share_pct"] == "100.00"
    rss = table["ss_cold", "total", "rss"]
    assert rss["sigma_ps"] == "1.0000"
    assert float(rss["fom"]) == pytest.approx((100 * PS / PERIOD) ** 2 * 7.0, rel=1e-3)
    assert table["ss_cold", "samples", "phases_in0"]["sigma_pct"] == "0.2000"
    assert table["ss_cold", "samples", "phases_in0"]["samples"] == 3
    assert table["ss_cold", "samples", "phases_in0"]["fom"] == f"{0.04 * 7.0:.4f}"
    assert table["ss_cold", "nominal", "phases_bench"]["width_error_pct"] == "-0.0500"
    assert table["tt", "power", "input_core"]["power_mw"] == "7.000"
    assert ("tt", "samples", "phases_in0") not in table
    assert any(note.startswith("ss_cold: largest device share xgen.xs0.xp2 (64.0%)") for note in notes)


def test_table_is_written_when_a_corner_missed(tmp_path, monkeypatch):
    monkeypatch.setattr(contributions_table.contributions, "SCHEMATICS", [CASES / "contributions_schematic.spice"])
    monkeypatch.setattr(tables, "provenance", lambda *arguments: list(FIXED))
    monkeypatch.setattr(contributions_table, "provenance", lambda *arguments: list(FIXED))
    budget_run(tmp_path / "run", "tt", {"xgen.xs0.xn2": 0.1}, 7.0)
    write_log(tmp_path / "run" / "budget" / "spec" / "contributions" / "ss_cold" / "command.log", ["rss_ps = 1"])
    output = tmp_path / "doc" / "contributions.csv"
    monkeypatch.setattr(sys, "argv", ["contributions_table", str(tmp_path / "run"), str(output), "--corners", "ss_cold,tt",
                                      "--sampled", "ss_cold", "--samples", "16", "--power", "tt", "--command", "signoff sim"])
    assert contributions_table.main() == 1

    table = read_table(output, text_columns=contributions_table.COLUMNS[:9])
    assert table.comments[:4] == FIXED
    assert any(line.startswith("ss_cold missed: no ") for line in table.comments)
    assert any(line.startswith("ss_cold samples missed: ") for line in table.comments)
    assert {row["corner"] for row in table.rows} == {"tt"}
