import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gaspath import converter
from gaspath.plan import TonePlan

ROOT = Path(__file__).resolve().parent.parent
PLAN = TonePlan(1.5e9, 0.4e9, 1.45e9)

# half the emf of a -26 dBm source in 50 ohm
AVAILABLE = 0.0317 / 2


def level(dbc, reference):
    return reference * 10 ** (dbc / 20)


def output(tones, start=40e-9, stop=120e-9, step=5e-12):
    time = start + np.arange(int(round((stop - start) / step)) + 1) * step
    values = np.full_like(time, 0.95)
    for number, (mhz, amplitude) in enumerate(tones.items()):
        values += amplitude * np.cos(2 * np.pi * mhz * 1e6 * time + 0.7 * number)

    # a floor far below every tone, so that no bin is exactly zero
    values += 1e-9 * np.random.default_rng(1).standard_normal(time.size)
    return time, values


def write(directory, time, values, fin="1.450000000000000e+09"):
    # the record and the plan, as benches/converter.sp writes them
    path = Path(directory) / "converter.txt"
    lines = [" time              v(out)           "]
    lines += [f" {t:.10e}  {v:.10e} " for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    write_plan(directory, fin)
    return path


def write_plan(directory, fin):
    lines = ["f1 = 1.500000000000000e+09", "f2 = 4.000000000000000e+08"]
    if fin is not None:
        lines.append(f"fin = {fin}")
    (Path(directory) / "converter_plan.txt").write_text("\n".join(lines) + "\n")


def run(monkeypatch, capsys, directory, arguments=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = converter.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


WANTED = level(3.0, AVAILABLE)
KNOWN = {450: WANTED, 350: level(-40, WANTED), 1250: level(-30, WANTED), 100: level(-20, WANTED)}


def test_known_tones():
    figures = converter.figures(*output(KNOWN), PLAN)
    assert figures["peak_mhz"] == pytest.approx(450)
    assert figures["gain_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-30, abs=0.01)
    assert figures["spur_1250_dbc"] == pytest.approx(-30, abs=0.01)
    assert figures["spur_350_dbc"] == pytest.approx(-40, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-40, abs=0.01)
    assert figures["clock_dbc"] == pytest.approx(-20, abs=0.01)
    assert figures["spur_50_dbc"] < -100
    assert figures["even_dbc"] < -100
    assert figures["harmonics_dbc"] < -100


def test_strong_neighbour_bin_does_not_leak_into_450():
    figures = converter.figures(*output({**KNOWN, 462.5: 0.9 * WANTED}), PLAN)
    assert figures["peak_mhz"] == pytest.approx(450)
    assert figures["gain_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-30, abs=0.01)


def test_a_neighbour_above_the_wanted_tone_fails():
    with pytest.raises(converter.ConverterError, match="at 462.5 MHz, not at the planned wanted tone of 450"):
        converter.figures(*output({**KNOWN, 462.5: 0.1}), PLAN)


def test_peak_ignores_dc_and_tones_above_2_ghz():
    figures = converter.figures(*output({**KNOWN, 12.5: 0.1, 2012.5: 0.1}), PLAN)
    assert figures["peak_mhz"] == pytest.approx(450)


# a second input frequency: 1.4625 GHz puts the wanted tone at 437.5 MHz and the baseband at 37.5 MHz
SECOND = TonePlan(1.5e9, 0.4e9, 1.4625e9)
SHIFTED = {437.5: WANTED, 362.5: level(-40, WANTED), 1237.5: level(-30, WANTED), 100: level(-20, WANTED),
           762.5: level(-27, WANTED), 1162.5: level(-15, WANTED)}


def test_known_tones_at_a_second_input_frequency():
    figures = converter.figures(*output(SHIFTED), SECOND)
    assert figures["peak_mhz"] == pytest.approx(437.5)
    assert figures["gain_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-30, abs=0.01)
    assert figures["spur_1237p5_dbc"] == pytest.approx(-30, abs=0.01)
    assert figures["spur_362p5_dbc"] == pytest.approx(-40, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-40, abs=0.01)
    assert figures["even_dbc"] == pytest.approx(-27, abs=0.01)
    assert figures["harmonics_dbc"] == pytest.approx(-15, abs=0.01)
    assert figures["clock_dbc"] == pytest.approx(-20, abs=0.01)
    assert figures["spur_37p5_dbc"] < -100
    assert sorted(name for name in figures if name.startswith("spur_") and name != "spur_dbc") == sorted(
        f"spur_{mhz}_dbc" for mhz in ("37p5", "362p5", "1237p5", "1562p5", "1637p5", "1962p5"))


def test_second_input_frequency_read_by_the_first_plan_fails():
    # the fault of the fixed plan: 450 MHz holds nothing, and the post once printed -112 dB of gain
    with pytest.raises(converter.ConverterError, match="at 437.5 MHz, not at the planned wanted tone of 450"):
        converter.figures(*output(SHIFTED), PLAN)


def test_post_reads_the_deck_plan(tmp_path, monkeypatch, capsys):
    write(tmp_path, *output(SHIFTED), fin="1.462500000000000e+09")
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["peak_mhz"]) == pytest.approx(437.5)
    assert float(printed["gain_db"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["spur_dbc"]) == pytest.approx(-30, abs=0.01)


@pytest.mark.parametrize(
    "fin, message",
    [
        (None, "does not print fin"),
        ("1.4625g", "not a number"),
        ("nan", "not a finite number"),
        ("-1.4625e+09", "positive frequency"),
        ("1.46e+09", "off the record's 12.5 MHz bins"),
        ("1.4e+09", "tones share the bin at"),
        ("1.5e+09", "at DC"),
    ],
)
def test_garbled_plan_fails_without_figures(tmp_path, monkeypatch, capsys, fin, message):
    write(tmp_path, *output(SHIFTED), fin=fin)
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code != 0
    assert out == ""
    assert message in err


def test_missing_or_doubled_plan_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, *output(KNOWN))
    plan = tmp_path / "converter_plan.txt"
    plan.write_text(plan.read_text() + "fin = 1.450000000000000e+09\n")
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code != 0 and out == "" and "printed 2 times" in err

    plan.unlink()
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code != 0 and out == "" and "tone plan is unknown" in err


@pytest.mark.parametrize(
    "tones, figure, worst",
    [
        ({350: -33, 1250: -45}, "spur_dbc", -33),
        ({350: -45, 1250: -33}, "spur_dbc", -33),
        ({50: -36, 1950: -34}, "spur_dbc", -34),
        ({50: -34, 1950: -36}, "spur_dbc", -34),
        ({750: -27, 850: -37}, "even_dbc", -27),
        ({750: -37, 850: -27}, "even_dbc", -27),
        ({1150: -15, 2050: -22}, "harmonics_dbc", -15),
        ({1150: -22, 2050: -15}, "harmonics_dbc", -15),
        ({100: -50, 2000: -28}, "clock_dbc", -28),
        ({100: -28, 2000: -50}, "clock_dbc", -28),
    ],
)
def test_worst_of_unequal_tones_in_both_orders(tones, figure, worst):
    figures = converter.figures(*output({450: WANTED, **{mhz: level(dbc, WANTED) for mhz, dbc in tones.items()}}), PLAN)
    assert figures[figure] == pytest.approx(worst, abs=0.01)
    if figure == "spur_dbc":
        for mhz, dbc in tones.items():
            assert figures[f"spur_{mhz}_dbc"] == pytest.approx(dbc, abs=0.01)


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, *output(KNOWN))
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["peak_mhz"]) == pytest.approx(450)
    assert float(printed["gain_db"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["spur_dbc"]) == pytest.approx(-30, abs=0.01)


def shifted(time, values):
    time = time.copy()
    time[5000] += 2e-12
    return time, values


@pytest.mark.parametrize(
    "make, message",
    [
        (None, "no such"),
        (lambda path: path.write_text(""), "empty"),
        (lambda path: path.write_text(" time v(out)\n 4e-08 1.0\n 4.0005e-08 abc\n"), "not a number"),
        (lambda path: write(path.parent, *shifted(*output(KNOWN))), "not uniformly sampled"),
        (lambda path: write(path.parent, *output(KNOWN, stop=100e-9)), "too short"),
        (lambda path: write(path.parent, *output(KNOWN, stop=124e-9, step=6e-12)), "whole number"),
        (lambda path: write(path.parent, *output(KNOWN, step=1e-9)), "outside"),
    ],
)
def test_bad_records_fail_without_figures(tmp_path, monkeypatch, capsys, make, message):
    write_plan(tmp_path, "1.450000000000000e+09")
    if make:
        make(tmp_path / "converter.txt")
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code != 0
    assert out == ""
    assert message in err


# the packaged-supply bench records 40 ns after 40 ns of settling, on 25 MHz bins
SHORT = ["--start", "40e-9", "--stop", "80e-9"]


def test_known_tones_in_a_40_ns_window(tmp_path, monkeypatch, capsys):
    figures = converter.figures(*output(KNOWN, stop=80e-9), PLAN, 40e-9, 80e-9)
    assert figures["peak_mhz"] == pytest.approx(450)
    assert figures["gain_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-30, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-40, abs=0.01)
    assert figures["clock_dbc"] == pytest.approx(-20, abs=0.01)

    write(tmp_path, *output(KNOWN, stop=80e-9))
    code, out, err = run(monkeypatch, capsys, tmp_path, SHORT)
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["spur_1250_dbc"]) == pytest.approx(-30, abs=0.01)
    assert float(printed["image_dbc"]) == pytest.approx(-40, abs=0.01)

    # the bench's own 80 ns window does not fit the short record
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code != 0 and out == "" and "too short" in err


@pytest.mark.parametrize("arguments, image", [(SHORT, -40), (["--start", "80e-9", "--stop", "120e-9"], -25)])
def test_window_reads_its_own_part_of_the_record(tmp_path, monkeypatch, capsys, arguments, image):
    time, first = output(KNOWN)
    _, second = output({**KNOWN, 350: level(-25, WANTED)})
    values = np.where(time < 80e-9 - 2.5e-12, first, second)
    write(tmp_path, time, values)
    code, out, err = run(monkeypatch, capsys, tmp_path, arguments)
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["image_dbc"]) == pytest.approx(image, abs=0.01)
    assert float(printed["spur_dbc"]) == pytest.approx(max(image, -30), abs=0.01)


def test_window_off_the_plan_bins_fails(tmp_path, monkeypatch, capsys):
    # 30 ns gives 33.3 MHz bins, on which the 50 MHz products do not fall
    write(tmp_path, *output(KNOWN))
    code, out, err = run(monkeypatch, capsys, tmp_path, ["--start", "40e-9", "--stop", "70e-9"])
    assert code != 0 and out == ""
    assert "off the record's 33.3333 MHz bins" in err


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--start"], "--start needs a time"),
        (["--start", "40e-9", "--stop"], "--stop needs a time"),
        (["--start", "40ns", "--stop", "80e-9"], "--start is not a number"),
        (["--start", "40e-9"], "given together"),
        (["--stop", "80e-9"], "given together"),
        (["--start", "80e-9", "--stop", "40e-9"], "is empty"),
        (["--start", "40e-9", "--stop", "40e-9"], "is empty"),
        (["--start", "-1e-9", "--stop", "40e-9"], "not a time within a record"),
        (["--start", "40e-9", "--stop", "2"], "not a time within a record"),
        (["--start", "40e-9", "--start", "40e-9", "--stop", "80e-9"], "given twice"),
        (["--window", "40e-9"], "unknown argument"),
    ],
)
def test_garbled_window_fails_without_figures(tmp_path, monkeypatch, capsys, arguments, message):
    write(tmp_path, *output(KNOWN))
    code, out, err = run(monkeypatch, capsys, tmp_path, arguments)
    assert code == 2
    assert out == ""
    assert message in err


def test_unset_directory_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert converter.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_module_exit_code(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "gaspath.converter"]
    failed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert failed.returncode != 0 and failed.stdout == ""

    write(tmp_path, *output(KNOWN))
    passed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert "spur_dbc = " in passed.stdout

    write(tmp_path, *output(KNOWN, stop=80e-9))
    passed = subprocess.run(command + SHORT, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    printed = dict(line.split(" = ") for line in passed.stdout.splitlines())
    assert float(printed["spur_dbc"]) == pytest.approx(-30, abs=0.01)
    failed = subprocess.run(command + ["--start"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert failed.returncode == 2 and failed.stdout == ""
