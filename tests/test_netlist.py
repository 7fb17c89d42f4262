from pathlib import Path

import pytest

from gaspath.netlist import Device, NetlistError, flatten, owner

CASES = Path(__file__).parent / "cases"

HIERARCHY = """\
.subckt inner a b vss
xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
r1 a mid 10
xr mid b
+ vss sky130_fd_pr__res_high_po w=0.35 l=4
c1 a vss 1f
.ends
.subckt outer p q vss
x1 p n vss inner
x2 n q vss inner
.ends
xtop in out 0 outer
rsrc src in 50
.control
run
reset
.endc
"""


def test_nets_follow_the_hierarchy():
    devices = {device.path: device for device in flatten(HIERARCHY)}
    assert set(devices) == {"xtop.x1.xm", "xtop.x1.r1", "xtop.x1.xr", "xtop.x2.xm", "xtop.x2.r1", "xtop.x2.xr", "rsrc"}
    assert devices["xtop.x1.xm"].nodes == ("in", "xtop.n", "0", "0")
    assert devices["xtop.x2.xm"].nodes == ("xtop.n", "out", "0", "0")
    assert devices["xtop.x2.r1"].nodes == ("xtop.n", "xtop.x2.mid")
    assert devices["xtop.x1.xr"].nodes == ("xtop.x1.mid", "xtop.n", "0")
    assert devices["rsrc"].nodes == ("src", "in")


def test_joins_ignores_order_and_the_gate():
    switch = Device("x5", "sky130_fd_pr__nfet_01v8_lvt", ("path0", "ph0", "rf", "vss"))
    assert switch.transistor and not switch.resistor
    assert switch.joins("rf", "path0") and switch.joins("path0", "rf")
    assert not switch.joins("rf", "ph0")
    resistor = Device("x9", "sky130_fd_pr__res_high_po", ("vcm", "path3", "vss"))
    assert resistor.resistor and resistor.joins("path3", "vcm")


def test_noise_vectors_find_their_device():
    devices = flatten(HIERARCHY)
    assert owner("m.xtop.x1.xm.msky130_fd_pr__nfet_01v8", devices).path == "xtop.x1.xm"
    assert owner("r.xtop.x2.xr.rbody", devices).path == "xtop.x2.xr"
    assert owner("r.xtop.x2.r1", devices).path == "xtop.x2.r1"
    assert owner("rsrc", devices).path == "rsrc"
    assert owner("m.xtop.x3.xm.msky130_fd_pr__nfet_01v8", devices) is None
    assert owner("rload", devices) is None


def test_renumbered_cells_flatten():
    devices = flatten(f"{(CASES / 'renumbered_cells.spice').read_text()}\nxcore rf a b c d vcm vdd 0 p0 p1 p2 p3 gp_input_core\n")
    switches = [device for device in devices if device.model.endswith("lvt")]
    assert len(switches) == 5
    assert {device.nodes[1] for device in switches} == {f"xcore.ph{k}" for k in range(4)}
    assert sum(device.joins("rf", "p0") for device in switches) == 2


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt a x\nr1 x 0 1\n", "no .ends"),
        (".ends\n", "no .subckt"),
        (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside"),
        ("x1 a b missing\n", "no subcircuit or kit device named missing"),
        (".subckt a x y\nr1 x y 1\n.ends\nx1 n a\n", "1 nodes for the 2 ports"),
        ("r1 a\n", "two nodes"),
        ("+ r1 a b 1\n", "nothing to continue"),
        ("c1 a 0 1f\n", "no device"),
    ],
)
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        flatten(text)
