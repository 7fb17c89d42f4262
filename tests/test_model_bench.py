import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaspath import decks, model_bench
from gaspath.decks import DeckError, complete
from gaspath.model import ModelError
from gaspath.model_bench import (
    GRID,
    BenchError,
    block_figures,
    capacitance,
    gate_timing,
    printed,
    read_complex,
    resistance,
    small_signal,
    spice_number,
    switch_resistances,
    transistor_tones,
    wire_loads,
    write_parameters,
)
from gaspath.phases import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "spice" / "gaspath.spice").read_text()

VDD = 1.8
VCM = 0.2
STEP = 5e-3
PS = 1e-12
T_IN = 1 / 1.5e9
T_OUT = 1 / 0.4e9


# deck completion

def test_top_include_brings_models_cells_and_top():
    deck = "title\n.include ../spice/gaspath.spice\nxdut a b gaspath\n.end\n"
    lines = complete(deck, "header.spice", "cells.spice", TOP).splitlines()
    assert lines[:3] == ["title", ".include header.spice", ".include cells.spice"]
    assert ".subckt gaspath rf clk1_ip" in "\n".join(lines)
    assert not any(line.startswith(".include gp_") for line in lines)
    assert lines[-2:] == ["xdut a b gaspath", ".end"]


def test_cell_includes_become_one_pair():
    deck = "title\n.include ../spice/gp_input_core.spice\n.include ../spice/gp_output_buffer.spice\nx1 a b c\n"
    completed = complete(deck, "h.spice", "n.spice")
    assert completed == "title\n.include h.spice\n.include n.spice\nx1 a b c\n"


@pytest.mark.parametrize(
    "deck, top, message",
    [
        ("title\nx1 a b c\n", TOP, "includes nothing"),
        ("title\n.include ../spice/gp_input_core.spice\n.include ../spice/gp_input_core.spice\n", TOP, "twice"),
        ("title\n.include ../spice/gaspath.spice\n", None, "no top"),
    ],
)
def test_deck_without_usable_includes_fails(deck, top, message):
    with pytest.raises(DeckError, match=message):
        complete(deck, "h", "n", top)


@pytest.mark.parametrize("deck", [model_bench.BLOCKS, model_bench.PHASES, model_bench.CONVERTER])
def test_bench_decks_complete(deck):
    completed = complete((ROOT / deck).read_text(), "header.spice", "cells.spice", TOP)
    assert completed.count(".include ") == 2
    assert "set num_threads=1" in completed


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


@pytest.mark.parametrize(
    "returncode, output, message",
    [
        (1, "", "exited with 1"),
        (0, "Error: no such vector nope\n", "no such vector"),
        (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
    ],
)
def test_failed_run_fails(tmp_path, monkeypatch, returncode, output, message):
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: Finished(returncode, output))
    with pytest.raises(DeckError, match=message):
        decks.run(tmp_path, "deck", "title\n.end\n")
    assert (tmp_path / "deck.sp").is_file()
    assert (tmp_path / "deck.log").read_text() == output


def test_clean_run_returns_its_output(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: Finished(0, "v(a) = 1.0\n"))
    assert decks.run(tmp_path, "deck", "title\n.end\n") == "v(a) = 1.0\n"


# wire loads

@pytest.mark.parametrize(
    "text, value",
    [("10f", 10e-15), ("8F", 8e-15), ("2p", 2e-12), ("1.5meg", 1.5e6), ("3m", 3e-3), ("2e-15", 2e-15), ("4.7ff", 4.7e-15)],
)
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_garbled_spice_number_fails():
    with pytest.raises(BenchError, match="not a SPICE number"):
        spice_number("f10")


def test_top_wire_loads():
    loads = wire_loads(TOP)
    assert [loads[f"path{k}"] for k in range(4)] == pytest.approx([10e-15] * 4, rel=1e-12, abs=0)
    assert loads["ph2_1"] == pytest.approx(10e-15, rel=1e-12, abs=0)
    assert "readout" not in loads
    assert "vss" not in loads


def test_wire_loads_need_the_cell_and_numbers():
    with pytest.raises(BenchError, match="no subcircuit gaspath"):
        wire_loads(TOP.replace(".subckt gaspath", ".subckt other"))
    with pytest.raises(BenchError, match="not a SPICE number"):
        wire_loads(TOP.replace("path2 vss 10f", "path2 vss x10f"))
    with pytest.raises(BenchError, match="not positive"):
        wire_loads(TOP.replace("path2 vss 10f", "path2 vss -10f"))


# switch resistances

INPUT_OHMS = (40.0, 41.0, 42.0, 43.0)
OUTPUT_OHMS = (50.0, 51.0, 52.0, 53.0)


def operating_point(input_ohms=INPUT_OHMS, output_ohms=OUTPUT_OHMS, gate=None):
    values = {"v(vdd)": VDD, "v(vcm)": VCM}
    for k in range(4):
        values[f"v(ronrf{k})"] = VCM
        values[f"v(ron{k})"] = VCM + STEP
        values[f"v(rout{k})"] = VCM + STEP
        values[f"i(vronrf{k})"] = STEP / input_ohms[k]
        values[f"i(vrout{k})"] = -STEP / output_ohms[k]
        for j in range(4):
            values[f"v(xron{k}.ph{j})"] = VDD if j == k else 1.2e-7
            values[f"v(xcin{k}.ph{j})"] = 1.2e-7
    if gate:
        values.update(gate)
    return "Doing analysis at TEMP = 27\n" + "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_resistance_from_step_and_current():
    assert resistance(5e-3, 1e-4) == pytest.approx(50, rel=1e-12, abs=0)
    with pytest.raises(BenchError, match="does not flow"):
        resistance(5e-3, -1e-4)
    with pytest.raises(BenchError, match="not positive"):
        resistance(0.0, 1e-4)


def test_switch_resistances_of_each_path():
    inputs, outputs = switch_resistances(operating_point())
    assert inputs == pytest.approx(INPUT_OHMS, rel=1e-9, abs=0)
    assert outputs == pytest.approx(OUTPUT_OHMS, rel=1e-9, abs=0)


def test_output_current_of_the_wrong_sign_fails():
    text = operating_point().replace("i(vrout2) = -", "i(vrout2) = ")
    with pytest.raises(BenchError, match="path 2: current"):
        switch_resistances(text)


@pytest.mark.parametrize(
    "gate, message",
    [
        ({"v(xron1.ph1)": 0.9}, r"xron1.ph1\) is at 0.9 V, not high"),
        ({"v(xron1.ph2)": 1.8}, r"xron1.ph2\) is at 1.8 V, not low"),
        ({"v(xcin3.ph0)": 1.8}, r"xcin3.ph0\) is at 1.8 V, not low"),
    ],
)
def test_wrong_gate_level_fails(gate, message):
    with pytest.raises(BenchError, match=message):
        switch_resistances(operating_point(gate=gate))


@pytest.mark.parametrize(
    "text, message",
    [
        ("v(a) = 1\n", "does not print v\\(b\\)"),
        ("v(a) = 1\nv(b) = 2\nv(b) = 2\n", "printed 2 times"),
        ("v(a) = 1\nv(b) = 2.0e-0x\n", "not a number"),
        ("v(a) = 1\nv(b) = nan\n", "not a finite number"),
    ],
)
def test_garbled_operating_point_fails(text, message):
    with pytest.raises(BenchError, match=message):
        printed(text, ["v(a)", "v(b)"])


# capacitances and follower

PATH_FARADS = (3.50e-12, 3.51e-12, 3.52e-12, 3.53e-12)
READOUT_FARADS = 150e-15
CM_OHMS = 40e3


def follower(frequency):
    return 0.8 / (1 + 1j * frequency / 1.5e9)


def write_ac(path, frequencies=GRID, path_farads=PATH_FARADS, readout_farads=READOUT_FARADS, drop=None):
    omega = 2 * np.pi * frequencies
    vectors = {}
    for k in range(4):
        admittance = 1 / CM_OHMS + 1j * omega * path_farads[k]
        vectors[f"i(vcap{k})"] = -admittance
        vectors[f"v(cap{k})"] = np.ones_like(omega, dtype=complex)
    # a follower's input conductance turns negative; only the susceptance counts
    vectors["i(vreadout)"] = -(-2e-4 + 1j * omega * readout_farads)
    vectors["v(readout)"] = np.ones_like(omega, dtype=complex)
    vectors["v(out)"] = follower(frequencies)
    if drop:
        del vectors[drop]

    header = " frequency " + " ".join(f"{name} {name}" for name in vectors)
    rows = [header]
    for index, frequency in enumerate(frequencies):
        fields = [f"{frequency:.10e}"]
        for values in vectors.values():
            fields += [f"{values[index].real:.10e}", f"{values[index].imag:.10e}"]
        rows.append(" " + " ".join(fields) + " ")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_capacitance_from_admittance():
    omega = 2 * math.pi * 50e6
    assert capacitance(50e6, -(1e-5 + 1j * omega * 1e-12), 1.0) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert capacitance(50e6, -(1j * omega * 1e-12) * 2.0, 2.0) == pytest.approx(1e-12, rel=1e-12, abs=0)
    with pytest.raises(BenchError, match="not positive"):
        capacitance(50e6, 1j * omega * 1e-12, 1.0)
    with pytest.raises(BenchError, match="no ac voltage"):
        capacitance(50e6, 1j, 0)


def test_small_signal_of_known_blocks(tmp_path):
    loads = {"path0": 10e-15, "path1": 10e-15, "path2": 10e-15, "path3": 20e-15, "readout": 5e-15}
    caps, readout, frequencies, gain = small_signal(write_ac(tmp_path / "ac.txt"), loads)
    expected = [farads + loads[f"path{k}"] for k, farads in enumerate(PATH_FARADS)]
    assert caps == pytest.approx(expected, rel=1e-8, abs=0)
    assert readout == pytest.approx(READOUT_FARADS + 5e-15, rel=1e-8, abs=0)
    assert frequencies[0] == 10e6 and frequencies[-1] == pytest.approx(2.1e9) and frequencies.size == 210
    assert gain == pytest.approx(follower(GRID), rel=1e-8, abs=0)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"drop": "v(out)"}, r"no vector v\(out\)"),
        ({"frequencies": GRID[:-1]}, "not on the grid"),
        ({"frequencies": GRID + 5e6}, "not on the grid"),
        ({"readout_farads": -1e-15}, "readout: capacitance"),
    ],
)
def test_wrong_ac_run_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        small_signal(write_ac(tmp_path / "ac.txt", **change), {})


def replaced(path, lines, number, old, new):
    lines = list(lines)
    lines[number] = lines[number].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_ac_file_fails(tmp_path):
    path = write_ac(tmp_path / "ac.txt")
    lines = path.read_text().splitlines()
    value = lines[9].split()[3]
    cases = [
        (0, "v(cap0) v(cap0)", "v(cap0) v(cap1)", "pairs"),
        (0, "frequency", "time", "first line"),
        (9, value, "nan", "not finite"),
        (9, value, "1.0e-0x", "not a number"),
        (9, value, "", "fields"),
    ]
    for number, old, new, message in cases:
        with pytest.raises(BenchError, match=message):
            read_complex(replaced(path, lines, number, old, new), [])
    with pytest.raises(BenchError, match="no such file"):
        read_complex(tmp_path / "missing.txt", [])


# gate timing

def trapezoid(time, rises, falls, rise_time, fall_time):
    """Rail-to-rail wave with half-height crossings at the given times and linear 10 to 90 % edges."""
    points = []
    for when, kind in sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls]):
        # a linear ramp covers the whole swing in 1.25 times its 10 to 90 % time
        half = 0.625 * (rise_time if kind == "rise" else fall_time)
        low, high = (0.0, VDD) if kind == "rise" else (VDD, 0.0)
        points += [(when - half, low), (when + half, high)]
    first = 0.0 if points[0][1] == 0.0 else VDD
    points = [(-1.0, first)] + points + [(1.0, points[-1][1])]
    x, y = zip(*points)
    return np.interp(time, x, y)


def pulse_train(start, period, width, stop=6e-9, jitter=(0.0,)):
    rises = [start + n * period + jitter[n % len(jitter)] for n in range(-1, int(stop / period) + 2)]
    return rises, [rise + width for rise in rises]


TIME = np.arange(0, 6e-9, 0.5 * PS)


def test_gate_timing_of_known_pulses():
    rises, falls = pulse_train(180 * PS, T_IN, 167 * PS)
    wave = trapezoid(TIME, rises, falls, 28 * PS, 20 * PS)
    timing = gate_timing(TIME, wave, VDD, T_IN, 2.5e-9)
    assert timing["rise_s"] == pytest.approx(180 * PS, abs=1e-15)
    assert timing["fall_s"] == pytest.approx(347 * PS, abs=1e-15)
    assert timing["rise_time_s"] == pytest.approx(28 * PS, abs=1e-15)
    assert timing["fall_time_s"] == pytest.approx(20 * PS, abs=1e-15)


def test_gate_timing_of_a_pulse_that_ends_in_the_next_period():
    rises, falls = pulse_train(2056 * PS, T_OUT, 626 * PS)
    timing = gate_timing(TIME, trapezoid(TIME, rises, falls, 29 * PS, 21 * PS), VDD, T_OUT, 2.5e-9)
    assert timing["rise_s"] == pytest.approx(2056 * PS, abs=1e-15)
    assert timing["fall_s"] == pytest.approx(2682 * PS, abs=1e-15)
    assert timing["fall_s"] > T_OUT


def test_gate_timing_across_the_start_of_the_period():
    # four whole pulses after 2.5 ns, rising alternately 3 ps after and 1 ps before the period's start
    time = TIME[TIME < 5.4e-9]
    rises, falls = pulse_train(0.0, T_IN, 167 * PS, jitter=(3 * PS, -1 * PS))
    timing = gate_timing(time, trapezoid(time, rises, falls, 28 * PS, 20 * PS), VDD, T_IN, 2.5e-9)
    assert timing["rise_s"] == pytest.approx(1 * PS, abs=1e-15)
    assert timing["fall_s"] == pytest.approx(168 * PS, abs=1e-15)


def test_gate_without_a_whole_pulse_fails():
    wave = trapezoid(TIME, [3e-9], [], 28 * PS, 20 * PS)
    with pytest.raises(MeasurementError, match="ph1.*no whole pulse"):
        gate_timing(TIME, wave, VDD, T_IN, 2.5e-9, "v(xdut.xcore.ph1)")


def test_gate_pulsing_twice_a_period_fails():
    rises, falls = pulse_train(100 * PS, T_IN / 2, 100 * PS)
    with pytest.raises(MeasurementError, match="not once a period"):
        gate_timing(TIME, trapezoid(TIME, rises, falls, 28 * PS, 20 * PS), VDD, T_IN, 2.5e-9)


# transistor converter

AVAILABLE = model_bench.SOURCE_EMF / 2


def converter_record(wanted_db=1.0, spurs=None):
    time = 40e-9 + np.arange(4001) * 5 * PS
    wanted = AVAILABLE * 10 ** (wanted_db / 20)
    values = 0.95 + wanted * np.cos(2 * np.pi * 450e6 * time + 0.3)
    for mhz, level in (spurs or {}).items():
        values += wanted * 10 ** (level / 20) * np.cos(2 * np.pi * mhz * 1e6 * time + 1.1)
    return time, values


def test_transistor_tones():
    gain, spurs = transistor_tones(*converter_record(1.0, {350: -40.0, 1250: -55.0}))
    assert gain == pytest.approx(1.0, abs=1e-6)
    assert spurs["spur_350_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert spurs["spur_1250_dbc"] == pytest.approx(-55.0, abs=1e-6)
    assert spurs["spur_50_dbc"] < -150
    assert set(spurs) == {f"spur_{tone}_dbc" for tone in (50, 350, 1250, 1550, 1650, 1950)}


# parameters

def phase(rise, width, period):
    return {"rise_s": rise * period, "fall_s": (rise + width) * period, "rise_time_s": 28 * PS, "fall_time_s": 20 * PS}


def known_parameters():
    return {
        "f1_hz": 1.5e9,
        "f2_hz": 4.0e8,
        "fin_hz": 1.45e9,
        "source_ohms": 50.0,
        "paths": [
            {
                "input_ron_ohms": 40.0 + k,
                "cap_f": 3.5e-12,
                "input_phase": phase(k / 4, 0.25, T_IN),
                "output_ron_ohms": 50.0,
                "output_phase": phase(((4 - k) % 4) / 4, 0.26 if k == 1 else 0.25, T_OUT),
            }
            for k in range(4)
        ],
        "readout_cap_f": 125e-15,
        "follower": {
            "freq_hz": [float(value) for value in GRID],
            "gain_re": [float(value) for value in follower(GRID).real],
            "gain_im": [float(value) for value in follower(GRID).imag],
        },
    }


def test_parameters_are_written_as_json(tmp_path):
    parameters = known_parameters()
    write_parameters(tmp_path / "parameters.json", parameters)
    assert json.loads((tmp_path / "parameters.json").read_text()) == parameters


def garble(change):
    parameters = known_parameters()
    change(parameters)
    return parameters


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda p: p.pop("readout_cap_f"), "missing parameter readout_cap_f"),
        (lambda p: p.update(extra=1.0), "unknown parameters"),
        (lambda p: p["paths"].pop(), "3 entries, not 4"),
        (lambda p: p["paths"][2].pop("cap_f"), "missing parameter cap_f"),
        (lambda p: p["paths"][1].update(cap_f=-3.5e-12), "cap_f must be positive"),
        (lambda p: p["paths"][0].update(input_ron_ohms=float("nan")), "not a finite number"),
        (lambda p: p["paths"][0].update(output_ron_ohms="50"), "not of the right kind"),
        (lambda p: p["paths"][3]["output_phase"].update(fall_s=0.0), "not after its rise"),
        (lambda p: p["paths"][3]["input_phase"].pop("rise_time_s"), "missing parameter rise_time_s"),
        (lambda p: p["follower"]["gain_im"].pop(), "equal lists"),
        (lambda p: p["follower"]["freq_hz"].reverse(), "must rise"),
        (lambda p: p["follower"]["gain_re"].__setitem__(3, float("inf")), "not a finite number"),
    ],
)
def test_garbled_parameters_fail(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        write_parameters(tmp_path / "parameters.json", garble(change))
    assert not (tmp_path / "parameters.json").exists()


def test_block_figures():
    figures = block_figures(known_parameters())
    assert figures["ron_in_3_ohms"] == 43.0
    assert figures["cap_2_pf"] == pytest.approx(3.5, rel=1e-12, abs=0)
    assert figures["readout_cap_ff"] == pytest.approx(125, rel=1e-12, abs=0)
    assert figures["settling_0_ps"] == pytest.approx(6.25, rel=1e-12, abs=0)
    assert figures["width_in_0_pct"] == pytest.approx(25, rel=1e-9, abs=0)
    assert figures["width_out_1_pct"] == pytest.approx(26, rel=1e-9, abs=0)
    assert figures["width_out_3_pct"] == pytest.approx(25, rel=1e-9, abs=0)
    gain = follower(450e6)
    assert figures["follower_gain_db"] == pytest.approx(20 * math.log10(abs(gain)), abs=1e-9)
    assert figures["follower_phase_deg"] == pytest.approx(-math.degrees(math.atan(0.3)), abs=1e-9)


# the whole bench, with the runs replaced by known results

def gate_waves(time):
    waves = {"time": time}
    for k in range(4):
        rises, falls = pulse_train(180 * PS + k * T_IN / 4, T_IN, T_IN / 4)
        waves[f"v(xdut.xcore.ph{k})"] = trapezoid(time, rises, falls, 28 * PS, 20 * PS)
    for k in range(4):
        rises, falls = pulse_train(180 * PS + k * T_OUT / 4, T_OUT, T_OUT / 4)
        waves[f"v(xdut.ph2_{k})"] = trapezoid(time, rises, falls, 29 * PS, 21 * PS)
    return waves


def write_waves(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="", fmt="%.10e")


def fake_run(ac=write_ac, transistor_db=1.0):
    def run(directory, name, completed):
        assert completed.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
        directory = Path(directory)
        if name == "model_blocks":
            ac(directory / "model_blocks.txt")
            return operating_point()
        if name == "model_phases":
            write_waves(directory / "model_phases.txt", gate_waves(np.arange(0, 6e-9, 2 * PS)))
            return ""
        time, values = converter_record(transistor_db, {350: -45.0})
        write_waves(directory / "model_converter.txt", {"time": time, "v(out)": values})
        return ""

    return run


def bench(monkeypatch, directory, run):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(model_bench, "run", run)
    for name, value in (("SIGNOFF_DIR", str(directory)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    return model_bench.main()


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_bench_of_known_runs(tmp_path, monkeypatch, capsys):
    assert bench(monkeypatch, tmp_path, fake_run()) == 0
    figures = figures_of(capsys.readouterr().out)
    parameters = json.loads((tmp_path / "parameters.json").read_text())

    assert parameters["paths"][2]["input_ron_ohms"] == pytest.approx(42.0, rel=1e-9, abs=0)
    assert parameters["paths"][2]["output_ron_ohms"] == pytest.approx(52.0, rel=1e-9, abs=0)
    assert parameters["paths"][3]["cap_f"] == pytest.approx(3.54e-12, rel=1e-8, abs=0)
    assert parameters["readout_cap_f"] == pytest.approx(150e-15, rel=1e-8, abs=0)
    # path 1 is read by output phase 3
    assert parameters["paths"][1]["input_phase"]["rise_s"] == pytest.approx(180 * PS + T_IN / 4, abs=1e-15)
    assert parameters["paths"][1]["output_phase"]["rise_s"] == pytest.approx(180 * PS + 3 * T_OUT / 4, abs=1e-15)
    assert parameters["paths"][1]["output_phase"]["rise_time_s"] == pytest.approx(29 * PS, abs=1e-15)
    assert parameters["paths"][1]["output_phase"]["fall_time_s"] == pytest.approx(21 * PS, abs=1e-15)

    assert figures["transistor_gain_db"] == pytest.approx(1.0, abs=1e-5)
    assert figures["transistor_spur_dbc"] == pytest.approx(-45.0, abs=1e-4)
    assert figures["gain_error_db"] == pytest.approx(abs(figures["model_gain_db"] - 1.0), abs=1e-4)
    assert figures["settling_3_ps"] == pytest.approx(53 * 150e-3, rel=1e-5, abs=0)
    assert figures["width_out_2_pct"] == pytest.approx(25, abs=1e-4)


def test_gain_error_is_a_magnitude(tmp_path, monkeypatch, capsys):
    assert bench(monkeypatch, tmp_path, fake_run(transistor_db=3.0)) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["transistor_gain_db"] == pytest.approx(3.0, abs=1e-5)
    assert figures["model_gain_db"] < 3.0
    assert figures["gain_error_db"] == pytest.approx(3.0 - figures["model_gain_db"], abs=1e-4)


def test_bench_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys):
    def broken(path):
        write_ac(path, path_farads=(3.5e-12, float("nan"), 3.5e-12, 3.5e-12))

    assert bench(monkeypatch, tmp_path, fake_run(broken)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("model: ") and captured.err.count("\n") == 1
    assert "not finite" in captured.err
    assert not (tmp_path / "parameters.json").exists()


def test_bench_fails_when_the_model_refuses(tmp_path, monkeypatch, capsys):
    class Refusing:
        @classmethod
        def from_parameters(cls, parameters):
            raise ModelError("missing parameter follower")

    monkeypatch.setattr(model_bench, "Converter", Refusing)
    assert bench(monkeypatch, tmp_path, fake_run()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "model: parameters: missing parameter follower\n"


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "model: SIGNOFF_DIR is not set\n"
