"""Noise bench: .op and .noise of the on-state path, input phase 0 and output phase 0 held high."""

import os
import re
import subprocess
import sys
from pathlib import Path

from gaspath.noise import FOLDING, NoiseError, decibels, device_totals, group_shares, noise_factor, read_densities
from gaspath.worst import print_figures

TOP = Path("spice/gaspath.spice")

# the paths' own baseband, |fin - f1|
FREQUENCY = 50e6

# an on phase must sit within this fraction of vdd from its rail
RAIL_MARGIN = 0.05

DECK = """\
gaspath noise, on-state path of input phase 0 and output phase 0
.include {header}
.include {netlist}

{top}
.param vcm=0.2

vdd vdd 0 {{vdd}}
vss vss 0 0
vvcm vcm 0 {{vcm}}
iref ibias 0 100u

* source, whose resistor ngspice holds at the corner temperature
vsig src 0 dc {{vcm}} ac 1
rsrc src rf 50

* clocks at rest with ip and qn high, so phase 0 of both groups is on
v1ip clk1_ip 0 {{vdd}}
v1in clk1_in 0 0
v1qp clk1_qp 0 0
v1qn clk1_qn 0 {{vdd}}
v2ip clk2_ip 0 {{vdd}}
v2in clk2_in 0 0
v2qp clk2_qp 0 0
v2qn clk2_qn 0 {{vdd}}

xdut rf clk1_ip clk1_in clk1_qp clk1_qn clk2_ip clk2_in clk2_qp clk2_qn vcm ibias out vdd vss gaspath
cload out 0 2p

* KLU gives wrong .noise results in this ngspice build
.options sparse

.control
set num_threads=1
set sqrnoise
op
print v(vdd) {phases}
noise v(out) vsig lin 1 {frequency} {frequency} 1
setplot noise1
print all
.endc
.end
"""

ON = ("xdut.xcore.ph0", "xdut.ph2_0")
OFF = ("xdut.xcore.ph1", "xdut.xcore.ph2", "xdut.xcore.ph3", "xdut.ph2_1", "xdut.ph2_2", "xdut.ph2_3")

GROUPS = {
    "source": lambda name: name == "rsrc",
    "input_switch": lambda name: name.startswith("m.xdut.xcore.xsw.xsw"),
    "output_switch": lambda name: name.startswith("m.xdut.xout.xsw"),
    "cm_resistors": lambda name: name.startswith(("r.xdut.xcore.xsw.xcm", "r.xdut.xout.xcm")),
    "follower": lambda name: name.startswith("m.xdut.xbuf.xfol."),
    "current_source": lambda name: name.startswith("m.xdut.xbuf.xcs."),
    "mirror": lambda name: name.startswith(("m.xdut.xbuf.xref.", "r.xdut.xbuf.xrf.")),
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def top_subcircuit():
    # the blocks come from SIGNOFF_NETLIST, so the top's own includes are dropped
    if not TOP.is_file():
        raise NoiseError(f"{TOP}: no such file")
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines)


def node_voltages(text, nodes):
    voltages = {}
    for node in nodes:
        match = re.search(rf"^\s*v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise NoiseError(f"the operating point does not print v({node})")
        try:
            voltages[node] = float(match.group(1))
        except ValueError:
            raise NoiseError(f"v({node}) is not a number: {match.group(1)!r}") from None
    return voltages


def check_phases(text):
    voltages = node_voltages(text, ("vdd", *ON, *OFF))
    supply = voltages["vdd"]
    for node in ON:
        if voltages[node] < (1 - RAIL_MARGIN) * supply:
            raise NoiseError(f"{node} is at {voltages[node]:.3g} V, not high")
    for node in OFF:
        if voltages[node] > RAIL_MARGIN * supply:
            raise NoiseError(f"{node} is at {voltages[node]:.3g} V, not low")


def run(directory, header, netlist):
    phases = " ".join(f"v({node})" for node in (*ON, *OFF))
    deck = DECK.format(header=header, netlist=netlist, top=top_subcircuit(), phases=phases, frequency=f"{FREQUENCY:g}")
    (directory / "noise.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (directory / "noise.log").write_text(text)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}; see {directory / 'noise.log'}")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise NoiseError(f"ngspice: {errors[0].strip()}; see {directory / 'noise.log'}")
    return text


def figures(text, temperature_c):
    check_phases(text)
    densities = read_densities(text)
    totals = device_totals(densities)
    if "rsrc" not in totals:
        raise NoiseError("the noise output holds no contribution of the source resistor rsrc")

    path = noise_factor(densities["onoise_spectrum"], totals["rsrc"], temperature_c)
    result = {"nf_db": decibels(FOLDING * path), "path_nf_db": decibels(path)}
    for label, share in group_shares(totals, GROUPS).items():
        result[f"{label}_pct"] = share
    return result


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        temperature = float(environment("SIGNOFF_TEMP"))
        text = run(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        result = figures(text, temperature)
    except (NoiseError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    print(f"The folding is the ideal factor pi^2/8 ({decibels(FOLDING):.2f} dB), until the model gives its own.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
