import math

import numpy as np
import pytest

from gaspath import compression
from gaspath.compression import CompressionError, gain_db, level_name, p1db_dbm, source_emf

COARSE = [-26, -16, -12, -9, -6, -3]
BENCH = [-26, -16, -12, -10, -9, -8, -7, -6, -5, -4, -3]
THETA = np.linspace(0, 2 * np.pi, 4096, endpoint=False)


def tanh_gain(dbm, limit):
    """Gain in dB of the fundamental through limit * tanh(x / limit), for the available source voltage."""
    amplitude = source_emf(dbm) / 2
    output = limit * np.tanh(amplitude * np.sin(THETA) / limit)
    return 20 * math.log10(2 * np.mean(output * np.sin(THETA)) / amplitude)


def tanh_p1db(limit, reference_dbm):
    # bisection on the continuous curve, 1 dB under the gain at the reference level
    target = tanh_gain(reference_dbm, limit) - 1
    low, high = -30.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_gain(middle, limit) > target:
            low = middle
        else:
            high = middle
    return low


def test_source_emf_at_zero_dbm():
    # 1 mW available from 50 ohm is 0.316 V rms across a matched load, so the emf is 0.632 V peak
    assert source_emf(0) == pytest.approx(0.6325, abs=1e-4)
    assert source_emf(-6) == pytest.approx(0.6325 / 10 ** 0.3, abs=1e-4)


def test_gain_of_the_available_voltage_is_zero():
    assert gain_db(source_emf(-26) / 2, -26) == pytest.approx(0, abs=1e-9)
    assert gain_db(source_emf(-26) / 4, -26) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(CompressionError):
        gain_db(0.0, -26)


@pytest.mark.parametrize("limit", [0.12, 0.2, 0.25])
@pytest.mark.parametrize("levels", [COARSE, BENCH])
def test_tanh_compression_point(limit, levels):
    gains = [tanh_gain(dbm, limit) for dbm in levels]
    assert p1db_dbm(levels, gains) == pytest.approx(tanh_p1db(limit, min(levels)), abs=0.05)


def test_levels_in_either_order():
    gains = [tanh_gain(dbm, 0.2) for dbm in COARSE]
    forward = p1db_dbm(COARSE, gains)
    assert p1db_dbm(COARSE[::-1], gains[::-1]) == pytest.approx(forward, abs=1e-12)
    order = [3, 0, 5, 1, 4, 2]
    assert p1db_dbm([COARSE[i] for i in order], [gains[i] for i in order]) == pytest.approx(forward, abs=1e-12)


def test_straight_line_drop_is_exact_in_power():
    # a drop in proportion to power crosses 1 dB at exactly 0.5 mW (-3.01 dBm) here
    levels = [-20.0, -6.0, 0.0]
    gains = [5.0 - 2 * 10 ** (level / 10) for level in levels]
    expected = 10 * math.log10(0.5 + 10 ** (-20 / 10))
    assert p1db_dbm(levels, gains) == pytest.approx(expected, abs=1e-9)


def test_reference_is_the_lowest_level_not_the_first_given():
    levels = [-6.0, -26.0, -3.0]
    gains = [1.2, 2.0, 0.0]
    # drop of 0.8 dB at -6 dBm and 2 dB at -3 dBm
    expected = 10 * math.log10(10 ** -0.6 + 0.2 / 1.2 * (10 ** -0.3 - 10 ** -0.6))
    assert p1db_dbm(levels, gains) == pytest.approx(expected, abs=1e-9)


def test_expansion_before_compression():
    levels = [-26.0, -12.0, -6.0, -3.0]
    gains = [0.0, 0.3, -0.5, -1.5]
    expected = 10 * math.log10(10 ** -0.6 + 0.5 / 1.0 * (10 ** -0.3 - 10 ** -0.6))
    assert p1db_dbm(levels, gains) == pytest.approx(expected, abs=1e-9)


def test_a_curve_that_never_compresses_fails():
    gains = [tanh_gain(dbm, 2.0) for dbm in COARSE]
    with pytest.raises(CompressionError, match="above the swept levels"):
        p1db_dbm(COARSE, gains)
    with pytest.raises(CompressionError, match="above the swept levels"):
        p1db_dbm(COARSE, [0.0, -0.1, -0.2, -0.4, -0.6, -0.99])


@pytest.mark.parametrize(
    "levels, gains, message",
    [
        ([-26.0], [0.0], "at least two"),
        ([-26.0, -26.0, -3.0], [0.0, 0.0, -2.0], "twice"),
        ([-26.0, -3.0], [0.0], "against"),
        ([-26.0, -3.0], [0.0, float("nan")], "finite"),
    ],
)
def test_bad_curves_fail(levels, gains, message):
    with pytest.raises(CompressionError, match=message):
        p1db_dbm(levels, gains)


def test_level_names():
    assert level_name(-26.0) == "m26dbm"
    assert level_name(-7.5) == "m7p5dbm"
    assert level_name(3.0) == "p3dbm"


STEP = 5e-12


def write_record(path, amplitude, follower_min=0.4e-3, vds_min=0.3):
    time = np.arange(compression.START, compression.STOP + STEP / 2, STEP)
    # a weaker 400 MHz neighbour catches a bin off by one
    out = 1.0 + amplitude * np.sin(2 * np.pi * 450e6 * time) + 0.5 * amplitude * np.sin(2 * np.pi * 400e6 * time)
    follower = 1e-3 + (1e-3 - follower_min) * np.cos(2 * np.pi * 450e6 * time)
    vds = 0.6 + (0.6 - vds_min) * np.cos(2 * np.pi * 450e6 * time + 1)
    rows = ["time v(out) source_vds follower_id"]
    rows += [f"{t:.11e} {v:.11e} {d:.11e} {i:.11e}" for t, v, d, i in zip(time, out, vds, follower)]
    path.write_text("\n".join(rows) + "\n")


def list_levels(directory):
    levels = []
    for path in directory.glob("compression_*.txt"):
        match = compression.FILE.fullmatch(path.name)
        if match:
            levels.append(float(match.group(1)))
    (directory / "levels.txt").write_text(" ".join(f"{level:g}" for level in sorted(levels)) + "\n")


def run_post(directory, monkeypatch, capsys, listed=True):
    if listed:
        list_levels(directory)
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    status = compression.main()
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed, captured.err


def test_post_reads_records(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "compression_-26.txt", source_emf(-26) / 2, follower_min=0.7e-3, vds_min=0.55)
    for dbm in COARSE[1:]:
        write_record(tmp_path / f"compression_{dbm}.txt", source_emf(dbm) / 2 * 10 ** (tanh_gain(dbm, 0.2) / 20))

    status, printed, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["gain_m26dbm_db"] == pytest.approx(0, abs=0.01)
    assert printed["follower_min_m26dbm_ma"] == pytest.approx(0.7, rel=1e-3)
    assert printed["source_vds_min_m26dbm_v"] == pytest.approx(0.55, rel=1e-3)
    assert printed["gain_m6dbm_db"] == pytest.approx(tanh_gain(-6, 0.2), abs=0.01)
    # the -26 dBm record is uncompressed here, which moves the reference by 0.003 dB
    assert printed["p1db_dbm"] == pytest.approx(tanh_p1db(0.2, -26), abs=0.05)


def test_post_without_compression_prints_levels_and_fails(tmp_path, monkeypatch, capsys):
    for dbm in COARSE:
        write_record(tmp_path / f"compression_{dbm}.txt", source_emf(dbm) / 2)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "p1db_dbm" not in printed
    assert "gain_m3dbm_db" in printed
    assert "above the swept levels" in error


@pytest.mark.parametrize(
    "name, text, message",
    [
        ("compression_-6.txt", "", "empty"),
        ("compression_-6.txt", "time v(out)\n0 1\n1 2\n", "no column"),
        ("compression_-6.txt", "time v(out) source_vds follower_id\n0 1 x 1\n1 2 3 4\n", "not a number"),
        ("compression_low.txt", "time v(out)\n0 1\n1 2\n", "no input level"),
    ],
)
def test_garbled_records_fail(tmp_path, monkeypatch, capsys, name, text, message):
    write_record(tmp_path / "compression_-26.txt", source_emf(-26) / 2)
    (tmp_path / name).write_text(text)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert printed == {}
    assert message in error


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "compression_-26.txt", source_emf(-26) / 2)
    lines = (tmp_path / "compression_-26.txt").read_text().splitlines()
    (tmp_path / "compression_-6.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    status, printed, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert printed == {}
    assert "too short" in error


def test_missing_records_fail(tmp_path, monkeypatch, capsys):
    status, printed, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert printed == {}
    assert "no compression_LEVEL.txt" in error


def test_a_listed_level_without_its_record_fails(tmp_path, monkeypatch, capsys):
    for dbm in COARSE:
        write_record(tmp_path / f"compression_{dbm}.txt", source_emf(dbm) / 2 * 10 ** (tanh_gain(dbm, 0.2) / 20))
    list_levels(tmp_path)
    (tmp_path / f"compression_{COARSE[-2]}.txt").unlink()
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, listed=False)
    assert status == 1
    assert printed == {}
    assert "no record for the listed levels" in error


def test_an_unlisted_record_fails(tmp_path, monkeypatch, capsys):
    for dbm in COARSE:
        write_record(tmp_path / f"compression_{dbm}.txt", source_emf(dbm) / 2)
    list_levels(tmp_path)
    write_record(tmp_path / "compression_-1.txt", source_emf(-1) / 2)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, listed=False)
    assert status == 1
    assert printed == {}
    assert "does not list" in error


@pytest.mark.parametrize("text, message", [(None, "no list of input levels"), ("", "empty list"), ("-26 x\n", "not a list")])
def test_a_missing_or_garbled_level_list_fails(tmp_path, monkeypatch, capsys, text, message):
    write_record(tmp_path / "compression_-26.txt", source_emf(-26) / 2)
    if text is not None:
        (tmp_path / "levels.txt").write_text(text)
    status, printed, error = run_post(tmp_path, monkeypatch, capsys, listed=False)
    assert status == 1
    assert printed == {}
    assert message in error
