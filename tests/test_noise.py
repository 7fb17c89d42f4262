import math
from pathlib import Path

import pytest

from gaspath.model import Converter
from gaspath.noise import (
    NoiseError,
    converter_noise_factor,
    decibels,
    device_totals,
    group_shares,
    noise_factor,
    read_densities,
)
from gaspath.noise_bench import DECK, GROUPS, TOP, TOP_INCLUDE, circuit, classify, complete, figures

BOLTZMANN = 1.380649e-23


def thermal(ohms, celsius):
    return 4 * BOLTZMANN * (celsius + 273.15) * ohms


def series_pair(celsius):
    # 50 ohm source and 50 ohm series resistor into an open output: each adds its own 4kTR
    source = thermal(50, celsius)
    return 2 * source, source


def test_series_resistor_at_85_c():
    total, source = series_pair(85)
    assert decibels(noise_factor(total, source, 85)) == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=0.01)
    assert decibels(noise_factor(total, source, 85)) == pytest.approx(3.49, abs=0.01)


def test_series_resistor_at_290_k():
    total, source = series_pair(290 - 273.15)
    assert decibels(noise_factor(total, source, 290 - 273.15)) == pytest.approx(3.01, abs=0.01)


def test_cold_corner_lowers_the_factor():
    total, source = series_pair(-20)
    assert noise_factor(total, source, -20) == pytest.approx(1 + 253.15 / 290, rel=1e-9)


def test_converter_factor_of_the_source_alone_is_its_folding():
    # the source's own temperature drops out, because the factor refers to a source at 290 K
    for celsius in (-20, 27, 85):
        source = thermal(50, celsius)
        assert converter_noise_factor(source, 0.0, 0.0, celsius, 1.4, 1.7) == pytest.approx(1.4, rel=1e-12)


def test_converter_factor_of_a_series_resistor_at_85_c():
    # R7's case with no folding: a 50 ohm source and a 50 ohm series resistor, both at 85 C
    source = thermal(50, 85)
    assert decibels(converter_noise_factor(source, source, 0.0, 85, 1.0, 1.0)) == pytest.approx(3.49, abs=0.01)


def test_converter_factor_weighs_each_side_by_its_own_factor():
    source = thermal(50, 290 - 273.15)
    factor = converter_noise_factor(source, source, 2 * source, 290 - 273.15, 1.5, 3.0)
    assert factor == pytest.approx(1.5 * 2 + 3.0 * 2, rel=1e-12)
    swapped = converter_noise_factor(source, 2 * source, source, 290 - 273.15, 1.5, 3.0)
    assert swapped == pytest.approx(1.5 * 3 + 3.0 * 1, rel=1e-12)


@pytest.mark.parametrize(
    "input_side, output_side, folding, loss",
    [(-1e-18, 0.0, 1.2, 1.5), (0.0, float("nan"), 1.2, 1.5), (0.0, 0.0, 0.5, 1.5), (0.0, 0.0, 1.2, float("inf"))],
)
def test_impossible_converter_terms_fail(input_side, output_side, folding, loss):
    with pytest.raises(NoiseError):
        converter_noise_factor(1e-18, input_side, output_side, 27, folding, loss)


@pytest.mark.parametrize(
    "total, source, celsius",
    [(1e-18, 0.0, 27), (1e-18, 2e-18, 27), (2e-18, 1e-18, -300)],
)
def test_impossible_densities_fail(total, source, celsius):
    with pytest.raises(NoiseError):
        noise_factor(total, source, celsius)


CASES = Path(__file__).parent / "cases"
SPICE = Path(__file__).parent.parent / "spice"


def bench_devices(cells=None):
    # the renumbered core and generator stand in for extracted cells, the rest is the project's schematic
    cells = cells or (CASES / "renumbered_cells.spice").read_text()
    netlist = cells + (SPICE / "gp_output_switches.spice").read_text() + (SPICE / "gp_output_buffer.spice").read_text()
    completed = complete(DECK.read_text(), TOP.read_text(), "header.spice", "cells.spice")
    return circuit(completed, netlist)


OUTPUT = """\
No. of Data Rows : 1
frequency = 5.000000e+07
inoise_spectrum = 5.0e-18
onoise.m.xdut.xbuf.xfol.msky130_fd_pr__pfet_01v8 = 3.0e-18
onoise.m.xdut.xbuf.xfol.msky130_fd_pr__pfet_01v8.id = 2.9e-18
onoise.m.xdut.xbuf.xfol.msky130_fd_pr__pfet_01v8.1overf = 1.0e-19
onoise.m.xdut.xbuf.xcs.msky130_fd_pr__pfet_01v8 = 1.0e-18
onoise_r.xdut.xbuf.xrf.rbody = 0.5e-18
onoise_r.xdut.xbuf.xrf.rbody_thermal = 0.5e-18
onoise_rsrc = 2.0e-18
onoise_rsrc_thermal = 2.0e-18
onoise_rsrc_1overf = 0.000000e+00
onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8_lvt = 0.25e-18
onoise.m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8_lvt = 0.25e-18
onoise_r.xdut.xcore.x11.rbody = 0.1e-18
onoise_r.xdut.xout.xcm.rbody = 0.1e-18
onoise.m.xdut.xout.xsw0.msky130_fd_pr__nfet_01v8_lvt = 0.3e-18
onoise.m.xdut.xgen2.x1.msky130_fd_pr__pfet_01v8 = 0.5e-18
onoise_spectrum = 8.0e-18
"""


def test_device_totals_drop_their_parts():
    totals = device_totals(read_densities(OUTPUT))
    assert totals["m.xdut.xbuf.xfol.msky130_fd_pr__pfet_01v8"] == 3.0e-18
    assert totals["r.xdut.xbuf.xrf.rbody"] == 0.5e-18
    assert totals["rsrc"] == 2.0e-18
    assert len(totals) == 10


def test_groups_follow_terminals_of_renumbered_devices():
    totals = device_totals(read_densities(OUTPUT))
    shares = group_shares(totals, classify(bench_devices(), totals))
    assert shares["source"] == pytest.approx(25)
    assert shares["input_switch"] == pytest.approx(6.25)
    assert shares["output_switch"] == pytest.approx(3.75)
    assert shares["cm_resistors"] == pytest.approx(2.5)
    assert shares["follower"] == pytest.approx(37.5)
    assert shares["current_source"] == pytest.approx(12.5)
    assert shares["mirror"] == pytest.approx(6.25)
    assert shares["other"] == pytest.approx(6.25)


def test_a_group_with_no_device_fails():
    # every switch drain moved off rf, as a mis-wired extraction would have it
    cells = (CASES / "renumbered_cells.spice").read_text()
    cells = cells.replace(" rf ph", " rf_stub ph").replace(" ph2 rf ", " ph2 rf_stub ").replace(" ph0 rf ", " ph0 rf_stub ")
    totals = device_totals(read_densities(OUTPUT))
    with pytest.raises(NoiseError, match="no device of the netlist belongs to the input_switch"):
        classify(bench_devices(cells), totals)


def test_a_group_with_no_noise_vector_fails():
    text = OUTPUT.replace("onoise.m.xdut.xcore.x5.", "onoise.m.xdut.xcore.x50.").replace(
        "onoise.m.xdut.xcore.x6.", "onoise.m.xdut.xcore.x60."
    )
    totals = device_totals(read_densities(text))
    with pytest.raises(NoiseError, match="no noise contribution belongs to the input_switch"):
        classify(bench_devices(), totals)


def test_deck_needs_its_top_include():
    with pytest.raises(NoiseError, match="exactly once"):
        complete(DECK.read_text().replace(TOP_INCLUDE, ""), TOP.read_text(), "h", "n")


PHASES = """\
v(vdd) = 1.8
v(xdut.xcore.ph0) = 1.8
v(xdut.ph2_0) = 1.79
v(xdut.xcore.ph1) = 1e-7
v(xdut.xcore.ph2) = 1e-7
v(xdut.xcore.ph3) = 1e-7
v(xdut.ph2_1) = 1e-7
v(xdut.ph2_2) = 1e-7
v(xdut.ph2_3) = 1e-7
"""

RON, CAP, READOUT = 40.0, 3.5e-12, 0.125e-12


def ac_lines(ron=RON, capacitance=CAP):
    # a 50 ohm source driving Ron into C at 50 MHz, with the source's phasor at 1 V
    impedance = 1 / (2j * math.pi * 50e6 * capacitance)
    current = 1 / (50 + ron + impedance)
    rf, path = 1 - 50 * current, current * impedance
    return (f"vr(rf) = {rf.real:.12e}\nvi(rf) = {rf.imag:.12e}\n"
            f"vr(xdut.path0) = {path.real:.12e}\nvi(xdut.path0) = {path.imag:.12e}\n")


def readout_lines(capacitance=READOUT):
    # the second readout driven by 1 V at 450 MHz, whose source carries -j omega C into the circuit
    current = -2j * math.pi * 450e6 * capacitance
    return f"vr(ro) = 1.0\nvi(ro) = 0.0\nreal(i(vro)) = {current.real:.12e}\nimag(i(vro)) = {current.imag:.12e}\n"


def test_bench_figures_at_290_k():
    result = figures(PHASES + ac_lines() + readout_lines() + OUTPUT, 290 - 273.15, bench_devices(), {})
    assert result["path_ron_ohms"] == pytest.approx(RON, rel=1e-6)
    assert result["path_cap_pf"] == pytest.approx(CAP * 1e12, rel=1e-6)
    assert result["readout_cap_ff"] == pytest.approx(READOUT * 1e15, rel=1e-6)

    # the on-state path holds the readout, so the share is the readout over the whole on-state capacitance
    assert result["readout_share"] == pytest.approx(READOUT / CAP, rel=1e-6)

    # total 4 times the source: F = 1 + 3 before folding
    assert result["path_nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-9)
    model = Converter.matched(1.5e9, 0.4e9, 1.45e9, 50.0, RON, CAP - READOUT, READOUT)
    folding, loss = model.folding(), model.conversion_loss()
    assert result["folding_db"] == pytest.approx(10 * math.log10(folding), abs=1e-6)

    # source 2, input switches 0.5, the rest 5.5 of 8 (in 1e-18 V^2/Hz)
    expected = (folding * 2.5 + loss * 5.5) / 2
    assert result["nf_db"] == pytest.approx(10 * math.log10(expected), abs=1e-6)


def test_charge_sharing_raises_the_referred_output_noise():
    # the sharing takes about 0.3 dB off the converter's gain at a = 0.036, so the output side weighs more
    shared = Converter.matched(1.5e9, 0.4e9, 1.45e9, 50.0, RON, CAP - READOUT, READOUT).conversion_loss()
    alone = Converter.matched(1.5e9, 0.4e9, 1.45e9, 50.0, RON, CAP - READOUT, 0.0).conversion_loss()
    assert 10 * math.log10(shared / alone) == pytest.approx(0.3, abs=0.05)


def test_top_wire_load_adds_to_the_readout():
    result = figures(PHASES + ac_lines() + readout_lines() + OUTPUT, 27, bench_devices(), {"readout": 10e-15})
    assert result["readout_cap_ff"] == pytest.approx(READOUT * 1e15 + 10, rel=1e-6)


@pytest.mark.parametrize("lines, message", [
    ("", "does not print vr\\(rf\\)"),
    (ac_lines().replace("vi(xdut.path0) = ", "vi(xdut.path0) = x"), "not a number"),
    (ac_lines(capacitance=-CAP), "reads as"),
    (ac_lines(), "does not print vr\\(ro\\)"),
    (ac_lines() + readout_lines().replace("imag(i(vro)) = ", "imag(i(vro)) = q"), "not a number"),
    (ac_lines() + readout_lines(-READOUT), "not positive"),
    (ac_lines() + readout_lines(CAP), "not less than"),
])
def test_bench_refuses_a_missing_or_garbled_ac_run(lines, message):
    with pytest.raises(NoiseError, match=message):
        figures(PHASES + lines + OUTPUT, 27, bench_devices(), {})


def test_second_readout_belongs_to_no_group():
    devices = bench_devices()
    copies = [device for device in devices if device.path.split(".")[0] in ("xroff", "xrobuf")]
    assert len(copies) == 10
    for label, belongs in GROUPS.items():
        assert not any(belongs(device) for device in copies), label


def test_bench_refuses_a_phase_left_off():
    with pytest.raises(NoiseError, match="ph2_0 is at"):
        figures(PHASES.replace("v(xdut.ph2_0) = 1.79", "v(xdut.ph2_0) = 0.9") + ac_lines() + OUTPUT, 27,
                bench_devices(), {})
    with pytest.raises(NoiseError, match="ph3 is at"):
        figures(PHASES.replace("v(xdut.xcore.ph3) = 1e-7", "v(xdut.xcore.ph3) = 1.8") + ac_lines() + OUTPUT, 27,
                bench_devices(), {})
    with pytest.raises(NoiseError, match="does not print"):
        figures(OUTPUT, 27, bench_devices(), {})


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no onoise_spectrum"),
        (OUTPUT.replace("onoise_spectrum = 8.0e-18\n", ""), "no onoise_spectrum"),
        (OUTPUT.replace("= 3.0e-18", "= 3.0e-1x"), "not a number"),
        (OUTPUT.replace("= 3.0e-18", "= nan"), "not a number"),
        (OUTPUT.replace("= 3.0e-18", "= -3.0e-18"), "non-negative"),
        (OUTPUT + "onoise_rsrc = 2.0e-18\n", "printed twice"),
        (OUTPUT.replace("onoise_spectrum = 8.0e-18", "onoise_spectrum = 9.0e-18"), "add up"),
    ],
)
def test_garbled_output_fails(text, message):
    with pytest.raises(NoiseError, match=message):
        device_totals(read_densities(text))


def test_output_without_devices_fails():
    with pytest.raises(NoiseError, match="no device"):
        device_totals(read_densities("onoise_spectrum = 1e-18\n"))


def test_bench_needs_the_source():
    text = PHASES + OUTPUT.replace("onoise_rsrc", "onoise_rload")
    with pytest.raises(NoiseError, match="rsrc"):
        figures(text, 27, bench_devices(), {})


def test_missing_run_prints_no_figure(monkeypatch, capsys):
    from gaspath import noise_bench

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_bench.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "SIGNOFF_DIR is not set" in captured.err
