import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import table  # noqa: E402


def test_corners_follow_the_command():
    names = [corner["name"] for corner in table.corners("signoff sim x phases --corner ff_hot,ss_cold --samples 2")]
    assert names == ["ss_cold", "ff_hot"]


def test_unknown_corner_fails():
    with pytest.raises(table.TableError):
        table.corners("signoff sim x phases --corner ss_cold,nocorner")


def test_missing_corner_list_fails():
    with pytest.raises(table.TableError):
        table.corners("signoff sim x phases --samples 2")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(order):
    values = {"halfheight_mismatch": [("ss_cold sample 1", 0.21), ("ss_cold sample 2", 0.34), ("ff_hot sample 1", 0.9)][::order]}
    assert table.mismatch_worst(values, "ss_cold") == ((0.34, 2), 2)


def test_signed_width_keeps_the_sign(tmp_path):
    folder = tmp_path / "spec" / "phases" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("in0_width_error_pct = 0.05\nin1_width_error_pct = -0.12\nout0_width_error_pct = 0.11\n")
    assert table.signed_width(tmp_path, "ss_cold") == ("in1", -0.12)


def test_garbled_log_fails(tmp_path):
    folder = tmp_path / "spec" / "phases" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("in0_width_error_pct = nothing\n")
    with pytest.raises(ValueError):
        table.signed_width(tmp_path, "ss_cold")
