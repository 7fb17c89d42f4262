import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

from test_model import F1, F2, converter, parameters  # noqa: E402

from sweeps.model_sweeps import (  # noqa: E402
    PATTERNS,
    SOURCE_EMF,
    SweepError,
    find_run,
    load_models,
    measure,
    run_folders,
    with_widths,
)

T1 = 1 / F1


def test_width_pattern_changes_each_duration_and_keeps_the_phases_tiled():
    model = converter()
    errors = PATTERNS["4cycle"](0.006)
    changed = with_widths(model, errors)
    for before, after, error in zip(model.input_phases, changed.input_phases, errors):
        assert after.duration - before.duration == pytest.approx(error * T1, abs=1e-18)
    phases = sorted(changed.input_phases, key=lambda phase: phase.rise)
    for first, second in zip(phases, phases[1:]):
        assert second.rise == pytest.approx(first.fall, abs=1e-18)
    assert phases[-1].fall - phases[0].rise == pytest.approx(T1, abs=1e-18)


def test_two_cycle_pattern_alternates_and_sums_to_nothing():
    errors = PATTERNS["2cycle"](0.01)
    assert errors == (-0.01, 0.01, -0.01, 0.01)
    assert sum(PATTERNS["4cycle"](0.01)) == pytest.approx(0, abs=1e-15)
    assert PATTERNS["4cycle"](0.01)[3] == 0.01


def write_model_run(folder, corner, values):
    path = folder / "spec" / "model" / corner
    path.mkdir(parents=True)
    (path / "parameters.json").write_text(json.dumps(values))


def test_models_load_from_each_corner(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_model_run(tmp_path, corner, parameters())
    models = load_models(tmp_path)
    assert set(models) == {"tt", "ss_cold", "ff_hot"}


def test_a_missing_corner_or_garbled_parameters_fail(tmp_path):
    write_model_run(tmp_path, "tt", parameters())
    with pytest.raises(SweepError, match="ss_cold"):
        load_models(tmp_path)
    broken = parameters()
    broken.pop("readout_cap_f")
    write_model_run(tmp_path, "ss_cold", broken)
    with pytest.raises(SweepError, match="readout_cap_f"):
        load_models(tmp_path, ("tt", "ss_cold"))


def test_run_folders_read_their_swept_parameters(tmp_path):
    for name in ("tt_delta_0.005_four_1.0", "tt_fin_1400000000.0", "tt"):
        (tmp_path / "spec" / "skew" / name).mkdir(parents=True)
    runs = run_folders(tmp_path)
    assert find_run(runs, delta=0.005, four=1.0).name == "tt_delta_0.005_four_1.0"
    assert find_run(runs, fin=1.4e9).name == "tt_fin_1400000000.0"
    assert find_run(runs, delta=0.0, four=0.0, fin=1.45e9).name == "tt"
    assert find_run(runs, delta=0.005, four=0.0) is None


def test_garbled_run_folder_names_fail(tmp_path):
    (tmp_path / "spec" / "skew" / "tt_delta").mkdir(parents=True)
    with pytest.raises(SweepError):
        run_folders(tmp_path)
    with pytest.raises(SweepError, match="no runs"):
        run_folders(tmp_path / "nothing")


def write_record(path, wanted, image, widths):
    time = np.arange(0, 120e-9 + 1e-13, 2.5e-12)
    out = wanted * np.cos(2 * np.pi * 450e6 * time) + image * np.cos(2 * np.pi * 350e6 * time + 1.0)
    gates = []
    start = 0.0
    for width in widths:
        phase = (time - start) % T1
        gates.append(np.where(phase < width * T1, 1.8, 0.0))
        start += width * T1
    columns = np.column_stack([time, out, *gates])
    names = "time v(out) " + " ".join(f"v(xdut.xcore.ph{k})" for k in range(4))
    path.mkdir(parents=True)
    np.savetxt(path / "skew.txt", columns, header=names, comments="")


def test_transistor_run_known_answer(tmp_path):
    widths = (0.248, 0.252, 0.245, 0.255)
    write_record(tmp_path / "run", 0.02, 0.0002, widths)
    result = measure(tmp_path / "run", converter(), 1.45e9)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.02 / (SOURCE_EMF / 2)), abs=0.01)
    assert result["levels"]["spur_350_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.01)
    # square gates sampled every 2.5 ps land within a step of their widths
    for measured, width in zip(result["width_errors_pct"], widths):
        assert measured == pytest.approx(100 * (width - 0.25), abs=0.05)


def test_transistor_run_without_its_record_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(SweepError, match="skew.txt"):
        measure(tmp_path / "run", converter(), 1.45e9)
