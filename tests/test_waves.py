import numpy as np
import pytest

from gaspath.waves import WaveformError, read_waves
from gaspath.worst import worst


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    path = write(tmp_path, " time  v(out)  v(a)\n0 1.0 2.0\n1e-12 1.5 -2.0\n2e-12 2.0 3e-3\n")
    waves = read_waves(path, ["v(out)", "v(a)"])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])
    assert np.allclose(waves["v(out)"], [1.0, 1.5, 2.0])
    assert np.allclose(waves["v(a)"], [2.0, -2.0, 3e-3])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("v(out)\n1\n2\n", "starting with time"),
        ("time v(out)\n0 1\n1 x\n", "not a number"),
        ("time v(out)\n0 1\n1\n", "fields"),
        ("time v(out)\n0 1\n1 nan\n", "not finite"),
        ("time v(out)\n0 1\n", "fewer than two"),
        ("time v(out)\n1 1\n0 2\n", "does not increase"),
    ],
)
def test_garbled_files_fail(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_waves(write(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_waves(tmp_path / "absent.txt")
    with pytest.raises(WaveformError, match="no column v\\(b\\)"):
        read_waves(write(tmp_path, "time v(a)\n0 1\n1 2\n"), ["v(b)"])


def test_worst_in_both_orders():
    assert worst({"a": -40.0, "b": -35.0}) == ("b", -35.0)
    assert worst({"b": -35.0, "a": -40.0}) == ("b", -35.0)
    assert worst({"a": 0.2, "b": -0.3}, score=abs) == ("b", -0.3)
    assert worst({"b": -0.3, "a": 0.2}, score=abs) == ("b", -0.3)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"a": float("nan"), "b": 1.0})
