import pytest

from gaspath.fingers import FingerError, main, merge

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.9 ps=6 w=3 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=0.5 ps=3 w=3 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8
+ ad=0.5 pd=3 as=0.4 ps=2 w=3 l=0.15
X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=7 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.3
X5 y vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X6 y vss sky130_fd_pr__cap_mim_m3_1 l=20.77 w=20.77
X7 a vss vss sky130_fd_pr__res_high_po_0p35 l=43
C0 y vss 1.5e-15
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words if "=" in word))
    return found


def test_fingers_of_one_device_merge_with_their_areas():
    merged = devices(merge(EXTRACTED))
    nodes, sizes = merged["X0"]
    # drain and source are sorted, so X1's swapped areas land on the same sides
    assert nodes == ["vss", "a", "y", "vss"]
    assert float(sizes["w"]) == pytest.approx(9)
    assert sizes["nf"] == "3"
    assert float(sizes["ad"]) == pytest.approx(0.9 + 0.4 + 0.4)
    assert float(sizes["as"]) == pytest.approx(0.5 + 0.5 + 0.5)
    assert float(sizes["pd"]) == pytest.approx(6 + 2 + 2)
    assert float(sizes["ps"]) == pytest.approx(3 + 3 + 3)
    assert "X1" not in merged and "X2" not in merged


def test_other_devices_stay_apart():
    merged = devices(merge(EXTRACTED))
    # another model, another length and another gate each keep their own device
    assert {"X3", "X4", "X5", "X6", "X7"} <= set(merged)
    assert merged["X4"][1]["nf"] == "1" and float(merged["X4"][1]["l"]) == pytest.approx(0.3)
    text = merge(EXTRACTED)
    assert "X6 y vss sky130_fd_pr__cap_mim_m3_1 l=20.77 w=20.77" in text
    assert "C0 y vss 1.5e-15" in text and text.rstrip().endswith(".ends cell")


def test_scaled_sizes_are_read():
    # Magic gives one finger the whole net's diffusion, in thousands of um2
    text = EXTRACTED.replace("as=0.9 ps=6 w=3", "as=1.31938k ps=8.45244k w=3")
    nodes, sizes = devices(merge(text))["X0"]
    assert float(sizes["ad"]) == pytest.approx(1319.38 + 0.4 + 0.4)
    assert float(sizes["pd"]) == pytest.approx(8452.44 + 2 + 2)
    assert float(sizes["as"]) == pytest.approx(1.5)


def test_merging_twice_changes_nothing():
    once = merge(EXTRACTED)
    assert merge(once) == once


@pytest.mark.parametrize(
    "line, message",
    [
        ("X9 y a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "3 nodes"),
        ("X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1", "no l"),
        ("X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1x l=0.15", "not a size"),
        ("X9 y a vss vss sky130_fd_pr__nfet_01v8 w l=0.15", "not a size"),
        ("X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1kk l=0.15", "not a size"),
    ],
)
def test_garbled_transistors_fail(line, message):
    with pytest.raises(FingerError, match=message):
        merge(EXTRACTED.replace(".ends cell", line + "\n.ends cell"))


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
    assert main([]) == 2
