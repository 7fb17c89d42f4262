import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gaspath import converter

ROOT = Path(__file__).resolve().parent.parent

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


def write(directory, time, values):
    path = Path(directory) / "converter.txt"
    lines = [" time              v(out)           "]
    lines += [f" {t:.10e}  {v:.10e} " for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(monkeypatch, capsys, directory):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = converter.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


WANTED = level(3.0, AVAILABLE)
KNOWN = {450: WANTED, 350: level(-40, WANTED), 1250: level(-30, WANTED), 100: level(-20, WANTED)}


def test_known_tones():
    figures = converter.figures(*output(KNOWN))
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
    figures = converter.figures(*output({**KNOWN, 462.5: 0.1}))
    assert figures["peak_mhz"] == pytest.approx(462.5)
    assert figures["gain_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-30, abs=0.01)


def test_peak_ignores_dc_and_tones_above_2_ghz():
    figures = converter.figures(*output({**KNOWN, 12.5: 0.1, 2012.5: 0.1}))
    assert figures["peak_mhz"] == pytest.approx(450)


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
    figures = converter.figures(*output({450: WANTED, **{mhz: level(dbc, WANTED) for mhz, dbc in tones.items()}}))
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
    if make:
        make(tmp_path / "converter.txt")
    code, out, err = run(monkeypatch, capsys, tmp_path)
    assert code != 0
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
