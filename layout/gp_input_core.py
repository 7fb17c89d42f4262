"""Layout of gp_phase_gen and gp_input_core, written to build/gds by klayout.db."""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

SPICE = Path(__file__).resolve().parent.parent / "spice"
OUT = Path(__file__).resolve().parent.parent / "build" / "gds"

# database unit 1 nm, so every coordinate below is in um
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "rpm": (86, 20),
    "poly_res": (66, 13),
    "li1_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "met5_label": (72, 5),
}

UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class LayoutError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in UNITS:
        raise LayoutError(f"not a size in um: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def devices(filename, subcircuit):
    """Instance name to model, nodes, w, l and nf of each kit device in one subcircuit of spice/."""
    path = SPICE / filename
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    found = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        sizes = dict(word.split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
        device = {"model": model, "nodes": nodes}
        for key in ("w", "l"):
            if key not in sizes:
                raise LayoutError(f"{path}: {words[0]} has no {key}")
            device[key] = number(sizes[key])
        device["nf"] = int(sizes.get("nf", "1"))
        found[words[0]] = device
    if not found:
        raise LayoutError(f"{path}: subcircuit {subcircuit} holds no kit device")
    return found


# geometry: kit rules, some with a small margin, from Magic's device generator and the kit's decks

GRID = 0.005

# contacts and their enclosures
LICON = 0.17          # licon square
LICON_PITCH = 0.34    # licon.2 spacing 0.17
MCON = 0.17           # mcon square
MCON_PITCH = 0.36     # ct.2 spacing 0.19
VIA1 = 0.15           # via square (met1 to met2)
VIA2 = 0.20           # via2 square (met2 to met3)
VIA3 = 0.20           # via3 square (met3 to met4)
PAD1 = 0.32           # met1 or met2 around a via: 0.085 on every side (via.5a, m2.5)
PAD2 = 0.37           # met2 or met3 around a via2: 0.085 on every side (via2.5, m3.4)
PAD3 = 0.40           # met3 or met4 around a via3: 0.1 on every side (via3.5, m4.3)

# a transistor, drawn with its fingers vertical (gate length along x, finger width along y)
SD_END = 0.31         # outer source/drain: diff over licon 0.06, licon 0.17, licon to gate 0.08
SD_IN = 0.33          # inner source/drain: 0.08 + 0.17 + 0.08
SD_CENTRE = 0.145     # outer contact column centre from the diff edge
STRAP1 = 0.26         # met1 strap over a contact column (mcon 0.045 inside, via1 0.055 inside)
ENDCAP = 0.13         # poly.8, poly beyond diff at the open end
GATE_LICON = {"n": 0.19, "p": 0.235}   # poly licon to ndiff (licon.14), to pdiff (licon.9 + psdm.5a)
IMPLANT = 0.125       # nsdm/psdm around diff and tap
NWELL_PDIFF = 0.18    # nwell around pdiff and ntap
NWELL_NDIFF = 0.34    # nwell to ndiff
LVTN_GATE = 0.18      # lvtn around the gates

# metal wires
W2 = 0.30             # met2 wire
W3 = 0.34             # met3 wire (m3.1 0.3; 0.34 holds a via2 with 0.07)
S3 = 0.30             # met3 spacing
W4 = 1.00             # met4 power strap

# rails and taps
TAP_H = 0.41          # tap strip: licon with 0.12 on both sides
RAIL_H = 0.48         # met1 rail over a tap strip
TAP_GAP = 0.30        # diff to tap (difftap.3 0.27, and nsdm/psdm must not overlap)

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw a rectangle in um on a named layer of LAYERS; return it as a DBox."""
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(index).insert(box)
    return box


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def centres(length, size, pitch, margin):
    """Centres of as many cuts of one size at one pitch as fit in length with margin at both ends."""
    room = length - 2 * margin
    if room < size - 1e-9:
        return []
    count = int((room - size) / pitch + 1e-9) + 1
    first = math.floor((length - (count - 1) * pitch) / 2 / GRID + 1e-6) * GRID
    return [snap(first + k * pitch) for k in range(count)]


def via1(cell, x, y, met1=True, met2=True):
    """A via (met1 to met2) with its pads."""
    square(cell, "via", x, y, VIA1)
    if met1:
        square(cell, "met1", x, y, PAD1)
    if met2:
        square(cell, "met2", x, y, PAD1)


def via2(cell, x, y, met2=True, met3=True):
    """A via2 (met2 to met3) with its pads."""
    square(cell, "via2", x, y, VIA2)
    if met2:
        square(cell, "met2", x, y, PAD2)
    if met3:
        square(cell, "met3", x, y, PAD2)


def via3(cell, x, y, met3=True, met4=True):
    """A via3 (met3 to met4) with its pads."""
    square(cell, "via3", x, y, VIA3)
    if met3:
        square(cell, "met3", x, y, 0.5)   # m3.6: a lone met3 pad needs 0.24 um2
    if met4:
        square(cell, "met4", x, y, PAD3)


_MOS_CELLS = {}


def mos(layout, model, w, l, nf, name=None, gate="top"):
    """One kit MOSFET as rectangles, as (cell, terminals).

    w is the total width over nf vertical fingers. Source and drain columns alternate from a
    source at x = 0, each with a met1 strap; the gates meet in a met1 bar above (gate="top") or
    below the diffusion. Taps are the caller's. terminals holds DBoxes: "sd", "source", "drain",
    "gate", "diff" and "extent", with "finger", "width" and "type".
    """
    if model not in MODELS:
        raise LayoutError(f"mos: no drawing for {model}")
    kind, lvt = MODELS[model]
    nf = int(nf)
    finger = snap(w / nf)
    l = snap(l)
    if finger < 0.42 - 1e-9 or l < 0.15 - 1e-9:
        raise LayoutError(f"mos: {model} w/nf {finger} or l {l} below the kit's minimum")
    if abs(finger * nf - w) > 0.01 * w:
        raise LayoutError(f"mos: {model} w {w} nf {nf} does not fit the 5 nm grid within 1%")
    width = snap(2 * SD_END + nf * l + (nf - 1) * SD_IN)
    if name is None:
        name = f"{model.replace('sky130_fd_pr__', '')}_w{finger:g}_l{l:g}_nf{nf}".replace(".", "p")
        name += "_" + gate
    key = (id(layout), name)
    if key in _MOS_CELLS:
        return _MOS_CELLS[key]
    cell = layout.create_cell(name)
    flip = gate == "bottom"
    if gate not in ("top", "bottom"):
        raise LayoutError("mos: gate is top or bottom")

    def r(layer, x0, y0, x1, y1):
        if flip:
            y0, y1 = finger - y1, finger - y0
        return rect(cell, layer, x0, y0, x1, y1)

    r("diff", 0, 0, width, finger)
    fingers = [snap(SD_END + k * (l + SD_IN)) for k in range(nf)]
    columns = [snap(SD_CENTRE + k * (l + SD_IN)) for k in range(nf + 1)]
    gate_y = finger + GATE_LICON[kind] + LICON / 2  # centre of the gate contacts
    for x in fingers:
        r("poly", x, -ENDCAP, x + l, gate_y)
    mids = [snap(x + l / 2) for x in fingers]
    r("poly", mids[0] - LICON / 2 - 0.08, gate_y - LICON / 2 - 0.08,
      mids[-1] + LICON / 2 + 0.08, gate_y + LICON / 2 + 0.08)
    r("npc", mids[0] - LICON / 2 - 0.1, gate_y - LICON / 2 - 0.1,
      mids[-1] + LICON / 2 + 0.1, gate_y + LICON / 2 + 0.1)
    r("li1", mids[0] - LICON / 2 - 0.08, gate_y - LICON / 2, mids[-1] + LICON / 2 + 0.08, gate_y + LICON / 2)
    for x in mids:
        r("licon", x - LICON / 2, gate_y - LICON / 2, x + LICON / 2, gate_y + LICON / 2)
        r("mcon", x - MCON / 2, gate_y - MCON / 2, x + MCON / 2, gate_y + MCON / 2)
    gate_bar = r("met1", mids[0] - MCON / 2 - 0.06, gate_y - 0.115, mids[-1] + MCON / 2 + 0.06, gate_y + 0.175)

    straps = []
    licons = centres(finger, LICON, LICON_PITCH, 0.08)
    mcons = centres(finger, MCON, MCON_PITCH, 0.06)
    if not licons or not mcons:
        raise LayoutError(f"mos: finger {finger} too short for a contact")
    for x in columns:
        for y in licons:
            r("licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        for y in mcons:
            r("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        r("li1", x - LICON / 2, 0, x + LICON / 2, finger)
        straps.append(r("met1", x - STRAP1 / 2, 0, x + STRAP1 / 2, finger))

    r("nsdm" if kind == "n" else "psdm", -IMPLANT, -IMPLANT, width + IMPLANT, finger + IMPLANT)
    if kind == "p":
        r("nwell", -NWELL_PDIFF, -NWELL_PDIFF, width + NWELL_PDIFF, finger + NWELL_PDIFF)
    if lvt:
        r("lvtn", fingers[0] - LVTN_GATE, -LVTN_GATE, fingers[-1] + l + LVTN_GATE, finger + LVTN_GATE)
    layout.update()
    extent = cell.dbbox()
    terminals = {
        "sd": straps, "source": list(range(0, nf + 1, 2)), "drain": list(range(1, nf + 1, 2)),
        "gate": gate_bar, "diff": db.DBox(0, 0, width, finger), "extent": extent,
        "finger": finger, "width": width, "type": kind, "columns": columns, "fingers": fingers,
    }
    _MOS_CELLS[key] = (cell, terminals)
    return cell, terminals


def tap_strip(cell, kind, x0, x1, y):
    """A tap strip centred on y from x0 to x1 (nwell tap for kind "n", substrate tap for "p"),
    with licons, li1, mcons and a met1 rail RAIL_H high; returns the rail."""
    rect(cell, "tap", x0, y - TAP_H / 2, x1, y + TAP_H / 2)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y - TAP_H / 2 - IMPLANT,
         x1 + IMPLANT, y + TAP_H / 2 + IMPLANT)
    for x in centres(x1 - x0, LICON, LICON_PITCH, 0.12):
        square(cell, "licon", x0 + x, y, LICON)
    rect(cell, "li1", x0, y - LICON / 2, x1, y + LICON / 2)
    for x in centres(x1 - x0, MCON, MCON_PITCH, 0.1):
        square(cell, "mcon", x0 + x, y, MCON)
    return rect(cell, "met1", x0, y - RAIL_H / 2, x1, y + RAIL_H / 2)


class Row:
    """Standard-cell-like strip of slots: nfets at the bottom (gates up), pfets at the top
    (gates down), a substrate tap under a vss rail below and an nwell tap under a vdd rail
    above. Slot k holds one nfet and one pfet with their left diff edges aligned; the gates of
    a slot meet in a met1 connector in the channel between the rows.

    Every size comes from the device dicts of devices(); placement follows the drawn extents.
    """

    LEFT = 0.6        # rail beyond the first slot
    GAP = 0.5         # between slots (difftap.3 0.27 plus room for a met2 vertical)
    MIN_SLOT = 1.05   # connector pad, spacing and a met2 vertical

    def __init__(self, layout, name, slots, channel, right=0.6, connector_side=None):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.slots = []
        cell = self.cell
        parts = []
        for pair in slots:
            got = []
            for dev, gate in zip(pair, ("top", "bottom")):
                c, t = mos(layout, dev["model"], dev["w"], dev["l"], dev["nf"], gate=gate)
                if t["type"] != ("n" if gate == "top" else "p"):
                    raise LayoutError(f"{name}: slot {pair} wants an nfet below a pfet")
                got.append((c, t))
            parts.append(got)
        nmax = max(t["finger"] for (c, t), _ in parts)
        pmax = max(t["finger"] for _, (c, t) in parts)
        self.vss_y = RAIL_H / 2
        self.ntop = snap(self.vss_y + TAP_H / 2 + TAP_GAP + nmax)
        self.pbot = snap(self.ntop + channel)
        self.vdd_y = snap(self.pbot + pmax + TAP_GAP + TAP_H / 2)
        self.height = snap(self.vdd_y + RAIL_H / 2)
        x = self.LEFT
        for k, ((nc, nt), (pc, pt)) in enumerate(parts):
            slot_w = snap(max(nt["width"], pt["width"], self.MIN_SLOT))
            ny = snap(self.ntop - nt["finger"])
            cell.insert(db.DCellInstArray(nc.cell_index(), db.DTrans(db.DVector(x, ny))))
            cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DVector(x, self.pbot))))
            slot = {"x": x, "w": slot_w, "n": self._moved(nt, x, ny), "p": self._moved(pt, x, self.pbot)}
            self.slots.append(slot)
            x = snap(x + slot_w + self.GAP)
        self.width = snap(x - self.GAP + right)
        # rails with their taps, implants and the nwell over the whole strip
        self.vss = tap_strip(cell, "p", 0, self.width, self.vss_y)
        self.vdd = tap_strip(cell, "n", 0, self.width, self.vdd_y)
        first, last = self.slots[0]["x"], self.slots[-1]["x"] + self.slots[-1]["w"]
        rect(cell, "nsdm", first - IMPLANT, self.ntop - nmax - IMPLANT, last + IMPLANT, self.ntop + IMPLANT)
        rect(cell, "psdm", first - IMPLANT, self.pbot - IMPLANT, last + IMPLANT, self.pbot + pmax + IMPLANT)
        rect(cell, "nwell", -NWELL_PDIFF, self.pbot - NWELL_PDIFF, self.width + NWELL_PDIFF,
             self.vdd_y + TAP_H / 2 + NWELL_PDIFF)
        if self.pbot - NWELL_PDIFF - self.ntop < NWELL_NDIFF:
            raise LayoutError(f"{name}: channel too low for the nwell edge")
        # sources of grounded devices to the rails
        for slot, pair in zip(self.slots, slots):
            for side, dev, rail in (("n", pair[0], self.vss), ("p", pair[1], self.vdd)):
                t = slot[side]
                source = dev["nodes"][2]
                body = dev["nodes"][3]
                if body != ("vss" if side == "n" else "vdd"):
                    raise LayoutError(f"{name}: body of {dev} is not the rail")
                if source == body:
                    for k in t["source"]:
                        s = t["sd"][k]
                        if side == "n":
                            rect(cell, "met1", s.left, rail.top - 0.01, s.right, s.bottom + 0.01)
                        else:
                            rect(cell, "met1", s.left, s.top - 0.01, s.right, rail.bottom + 0.01)
                drain = dev["nodes"][0]
                if drain == body:
                    raise LayoutError(f"{name}: drain on the rail is not drawn")
        # gate connectors
        self.connectors = []
        for k, slot in enumerate(self.slots):
            gn, gp = slot["n"]["gate"], slot["p"]["gate"]
            side = connector_side[k] if connector_side else "left"
            if side == "left":
                x0 = max(gn.left, gp.left)
            else:
                x0 = min(gn.right, gp.right) - 0.29
            c = rect(cell, "met1", x0, gn.bottom, x0 + 0.29, gp.top)
            self.connectors.append(c)

    @staticmethod
    def _moved(t, dx, dy):
        out = dict(t)
        move = db.DVector(dx, dy)
        out["sd"] = [b.moved(move) for b in t["sd"]]
        for key in ("gate", "diff", "extent"):
            out[key] = t[key].moved(move)
        out["columns"] = [snap(c + dx) for c in t["columns"]]
        return out

    def bar(self, side, slot_columns, y, x_to=None):
        """A met2 bar at y joining met1 straps by via1s: slot_columns is a list of (slot, column)
        on the side "n" or "p"; x_to stretches the bar to a vertical. Returns the bar."""
        xs = []
        for k, col in slot_columns:
            strap = self.slots[k][side]["sd"][col]
            if not (strap.bottom + 0.16 <= y <= strap.top - 0.16):
                raise LayoutError(f"{self.cell.name}: bar at {y} misses a strap of slot {k}")
            x = (strap.left + strap.right) / 2
            via1(self.cell, x, y, met1=False, met2=False)
            xs.append(x)
        if x_to is not None:
            xs.append(x_to)
        return rect(self.cell, "met2", min(xs) - W2 / 2 - 0.01, y - W2 / 2, max(xs) + W2 / 2 + 0.01, y + W2 / 2)

    def bar_heights(self):
        """Heights of the drain bars of the nfet and the pfet row: 0.4 um into the shortest
        finger from the channel, or its middle when it is shorter than 0.8 um."""
        n = min(slot["n"]["finger"] for slot in self.slots)
        p = min(slot["p"]["finger"] for slot in self.slots)
        return snap(self.ntop - min(0.4, n / 2)), snap(self.pbot + min(0.4, p / 2))

    def vertical_x(self, k):
        slot = self.slots[k]
        return snap(slot["x"] + slot["w"] - W2 / 2)

    def vertical(self, k, y0, y1, x=None):
        x = self.vertical_x(k) if x is None else x
        return rect(self.cell, "met2", x - W2 / 2, y0 - W2 / 2, x + W2 / 2, y1 + W2 / 2)

    def land(self, k, y, x_from=None):
        """A via1 on the gate connector of slot k at y; with x_from, a met2 wire from there."""
        c = self.connectors[k]
        x = (c.left + c.right) / 2
        if not (c.bottom + 0.2 <= y <= c.top - 0.2):
            raise LayoutError(f"{self.cell.name}: landing at {y} off the connector of slot {k}")
        via1(self.cell, x, y, met1=False)
        if x_from is not None:
            rect(self.cell, "met2", min(x, x_from) - W2 / 2, y - W2 / 2, max(x, x_from) + W2 / 2, y + W2 / 2)
        return x

    def input(self, k, y, reach=None):
        """Gate of slot k reached from the strip's left edge on met3 at y (via1 and via2 stacked);
        reach carries the met3 on past the gate to that x."""
        x = self.land(k, y)
        via2(self.cell, x, y, met3=False)
        square(self.cell, "met2", x, y, PAD2)
        end = x if reach is None else max(x, reach)
        return rect(self.cell, "met3", 0, y - W3 / 2, end + PAD2 / 2, y + W3 / 2)


def check_nodes(devs, expected, where):
    """The layout's wiring assumes this topology; stop if the schematic's changed."""
    for name, nodes in expected.items():
        if name not in devs:
            raise LayoutError(f"{where}: no device {name} in the schematic")
        if devs[name]["nodes"] != nodes:
            raise LayoutError(f"{where}: {name} has nodes {devs[name]['nodes']}, layout expects {nodes}")
    if set(devs) != set(expected):
        raise LayoutError(f"{where}: devices {sorted(set(devs) ^ set(expected))} are not drawn")


SLICE_CHANNEL = 2.2     # room for the a and b inputs 1.36 um apart in y
RECEIVER_TRACKS = 4     # met3 input tracks through a receiver's channel
PIN_INSET = 0.42        # input landing from the edge of the channel


def phase_slice(layout, filename="gp_phase_gen.spice"):
    """gp_phase_slice: nand2 (b stack device at the rail, a next to the output) and three
    inverters. Inputs a and b are met3 pins at the left edge, ph a met2 pin at the right edge."""
    devs = devices(filename, "gp_phase_slice")
    check_nodes(devs, {
        "xna": ["nx", "a", "mid", "vss"], "xnb": ["mid", "b", "vss", "vss"],
        "xpa": ["nx", "a", "vdd", "vdd"], "xpb": ["nx", "b", "vdd", "vdd"],
        "xn1": ["n1", "nx", "vss", "vss"], "xp1": ["n1", "nx", "vdd", "vdd"],
        "xn2": ["n2", "n1", "vss", "vss"], "xp2": ["n2", "n1", "vdd", "vdd"],
        "xn3": ["ph", "n2", "vss", "vss"], "xp3": ["ph", "n2", "vdd", "vdd"],
    }, "gp_phase_slice")
    slots = [(devs["xnb"], devs["xpb"]), (devs["xna"], devs["xpa"]), (devs["xn1"], devs["xp1"]),
             (devs["xn2"], devs["xp2"]), (devs["xn3"], devs["xp3"])]
    row = Row(layout, "gp_phase_slice", slots, SLICE_CHANNEL, right=0.6)
    cell = row.cell
    n_hi, p_hi = row.bar_heights()       # drain bars next to the channel
    n_lo = snap(n_hi - 0.6)              # the stack's middle node, below the nx bar
    mid_y = snap(row.ntop + SLICE_CHANNEL / 2)
    nets = {}
    # the stack: xnb drain and xna source form mid
    row.bar("n", [(0, c) for c in row.slots[0]["n"]["drain"]] + [(1, c) for c in row.slots[1]["n"]["source"]], n_lo)
    # nx: xna drain, xpa and xpb drains, up to the first inverter's gate
    xv = row.vertical_x(1)
    nets["nx"] = [row.bar("n", [(1, c) for c in row.slots[1]["n"]["drain"]], n_hi, x_to=xv)]
    nets["nx"].append(row.bar("p", [(0, c) for c in row.slots[0]["p"]["drain"]] +
                              [(1, c) for c in row.slots[1]["p"]["drain"]], p_hi, x_to=xv))
    row.vertical(1, n_hi, p_hi)
    row.land(2, mid_y, x_from=xv)
    nets["nx"].append(db.DBox(xv, mid_y - W2 / 2, row.connectors[2].left, mid_y + W2 / 2))
    # inverters
    for k, net in ((2, "n1"), (3, "n2"), (4, "ph")):
        xv = row.vertical_x(k)
        row.bar("n", [(k, c) for c in row.slots[k]["n"]["drain"]], n_hi, x_to=xv)
        row.bar("p", [(k, c) for c in row.slots[k]["p"]["drain"]], p_hi, x_to=xv)
        row.vertical(k, n_hi, p_hi)
        if k < 4:
            row.land(k + 1, mid_y, x_from=xv)
            nets[net] = [db.DBox(xv, mid_y - W2 / 2, row.connectors[k + 1].left, mid_y + W2 / 2)]
        else:
            nets[net] = [rect(cell, "met2", xv, mid_y - W2 / 2, row.width, mid_y + W2 / 2)]
    # inputs: a lands in the lower half of the channel, b in the upper half
    ya = snap(row.ntop + PIN_INSET)
    yb = snap(row.pbot - PIN_INSET)
    row.input(1, ya)
    row.input(0, yb)
    row.pins = {"a": ya, "b": yb, "ph": mid_y}
    row.nets = nets
    return row


def clock_receiver(layout, name, tracks, filename="gp_phase_gen.spice"):
    """gp_clock_receiver: two main inverters and the cross-coupled pair, in the slot order
    inp inverter, outp-gated pair half, outn-gated pair half, inn inverter. tracks names the
    channel's met3 tracks (0..3) for inp, inn and the met2 wires of outn and outp."""
    devs = devices(filename, "gp_clock_receiver")
    check_nodes(devs, {
        "xn1": ["outn", "inp", "vss", "vss"], "xp1": ["outn", "inp", "vdd", "vdd"],
        "xn2": ["outp", "inn", "vss", "vss"], "xp2": ["outp", "inn", "vdd", "vdd"],
        "xn3": ["outn", "outp", "vss", "vss"], "xp3": ["outn", "outp", "vdd", "vdd"],
        "xn4": ["outp", "outn", "vss", "vss"], "xp4": ["outp", "outn", "vdd", "vdd"],
    }, "gp_clock_receiver")
    slots = [(devs["xn1"], devs["xp1"]), (devs["xn3"], devs["xp3"]), (devs["xn4"], devs["xp4"]),
             (devs["xn2"], devs["xp2"])]
    channel = snap(2 * PIN_INSET + (RECEIVER_TRACKS - 1) * (W3 + S3))
    row = Row(layout, name, slots, channel, right=0.8, connector_side=["left", "right", "left", "left"])
    cell = row.cell
    ys = [snap(row.ntop + PIN_INSET + k * (W3 + S3)) for k in range(RECEIVER_TRACKS)]
    t_inp, t_inn, t_outn, t_outp = (ys[k] for k in tracks)
    n_hi, p_hi = row.bar_heights()
    # outn: drains of slots 0 and 1, vertical at slot 0's right, to the gate of slot 2
    xn = row.vertical_x(0)
    row.bar("n", [(0, c) for c in row.slots[0]["n"]["drain"]] + [(1, c) for c in row.slots[1]["n"]["drain"]], n_hi, x_to=xn)
    row.bar("p", [(0, c) for c in row.slots[0]["p"]["drain"]] + [(1, c) for c in row.slots[1]["p"]["drain"]], p_hi, x_to=xn)
    row.vertical(0, n_hi, p_hi)
    row.land(2, t_outn, x_from=xn)
    # outp: drains of slots 2 and 3, vertical at slot 3's right, to the gate of slot 1
    xp = row.vertical_x(3)
    row.bar("n", [(2, c) for c in row.slots[2]["n"]["drain"]] + [(3, c) for c in row.slots[3]["n"]["drain"]], n_hi, x_to=xp)
    row.bar("p", [(2, c) for c in row.slots[2]["p"]["drain"]] + [(3, c) for c in row.slots[3]["p"]["drain"]], p_hi, x_to=xp)
    row.vertical(3, n_hi, p_hi)
    row.land(1, t_outp, x_from=xp)
    # inp runs on across the row as far as inn, so that both inputs load their drivers alike
    reach = (row.connectors[3].left + row.connectors[3].right) / 2
    row.input(0, t_inp, reach=reach)
    row.input(3, t_inn)
    row.pins = {"inp": t_inp, "inn": t_inn}
    row.outputs = {"outn": (xn, n_hi, p_hi), "outp": (xp, n_hi, p_hi)}
    row.exits = {"outn": (xn, t_outn), "outp": (xp, t_outp)}
    return row


# gp_phase_gen

SLICE_GAP = 0.4        # between stacked slices (ptap to the nwell below)
SLICE_PITCH_MIN = 18.24  # phase outputs' spacing that the gate wires' folds need
SLICE_ORDER = [0, 1, 3, 2]   # slices from the bottom: every clock's two taps lie two pitches
#                              or one pitch apart, and each receiver's two outputs split at
#                              heights symmetric about the column's centre
RECEIVER_GAP = 0.4     # between the stacked receivers, as between slices
# both receivers sit this much above the column's centre (below it when negative), which keeps
# the short qb riser's two via2 pads, and one clock's exit from another's trunk, 0.3 um apart
# on met3; the receivers' height moves with their sizes, and for these only -0.2 um clears both
RECEIVER_LIFT = -0.2
TRACK_W = 0.40         # met2 clock track and riser
TRACK_PITCH = 0.80
EXIT_W = 0.30          # met3 out of a receiver, 0.3 um clear of the other output's via2 pad
# receiver output to slice inputs: (receiver, its output, slice taking it on a, slice taking it on b)
CLOCKS = {"i": ("xri", "outp", 0, 1), "q": ("xrq", "outp", 1, 2),
          "ib": ("xri", "outn", 2, 3), "qb": ("xrq", "outn", 3, 0)}
PORTS_IN = {("xri", "inp"): "ip", ("xri", "inn"): "in", ("xrq", "inp"): "qp", ("xrq", "inn"): "qn"}
# tracks from the left: q and qb, whose spans overlap, lie farthest apart
LANE = ["q", "i", "ib", "qb"]
# riser column of each clock counted from the receivers, and the column a fold returns on
RISERS = {"q": (0, None), "i": (1, 0), "ib": (2, 3), "qb": (2, None)}
# the i and ib tracks span one slice pitch, q and qb two; folds in the i and ib risers make
# up the difference, so that each of these clocks has its partner's met2 and met3
PARTNERS = {"i": "q", "ib": "qb"}
# met2 that a fold adds beyond its partner's. q and qb couple to each other more than i and ib
# do, so the q receiver's edges came about 0.3 ps late and ph0 and ph2 0.05 % wide; the extra met2
# loads i and ib to match
FOLD_EXTRA = {"i": 37.0, "ib": 53.0}


def via_stack(cell, x, y, count=3):
    """met1 to met4 at (x, y): count vias in a row at each level, with their pads."""
    pitch = 0.5
    xs = [x + (k - (count - 1) / 2) * pitch for k in range(count)]
    for xv in xs:
        square(cell, "via", xv, y, VIA1)
        square(cell, "via2", xv, y, VIA2)
        square(cell, "via3", xv, y, VIA3)
    half = (count - 1) * pitch / 2
    rect(cell, "met2", x - half - PAD2 / 2, y - PAD2 / 2, x + half + PAD2 / 2, y + PAD2 / 2)
    rect(cell, "met3", x - half - 0.25, y - 0.25, x + half + 0.25, y + 0.25)
    rect(cell, "met4", x - half - PAD3 / 2, y - PAD3 / 2, x + half + PAD3 / 2, y + PAD3 / 2)


def phase_gen(layout):
    """The top cell gp_phase_gen, recording where its phases leave (outputs) and its met4 vss
    and vdd straps (vss_straps, vdd_straps)."""
    top = layout.create_cell("gp_phase_gen")
    sl = phase_slice(layout)
    receiver = clock_receiver(layout, "gp_clock_receiver", (0, 1, 3, 2))
    rx = {"xri": receiver, "xrq": receiver}
    # a pitch of whole 0.02 um steps puts the i and q splits, 1.5 pitches apart, on the grid;
    # the least pitch keeps the phase outputs as far apart as the gate wires' folds need
    pitch = snap(math.ceil(max(sl.height + SLICE_GAP, SLICE_PITCH_MIN) / 0.02 - 1e-6) * 0.02)
    ya, yb = sl.pins["a"], sl.pins["b"]
    centre = (ya + yb) / 2

    # x plan, left to right
    x_rvdd, x_rvss = 1.0, 2.6
    x_rx = 3.4
    r_w, r_h = receiver.width, receiver.height
    column_x = [snap(x_rx + r_w + 0.8 + k * TRACK_PITCH) for k in range(4)]
    x_lane = snap(column_x[-1] + 1.0)
    track_x = {net: snap(x_lane + k * TRACK_PITCH) for k, net in enumerate(LANE)}
    x_sl = snap(x_lane + 3 * TRACK_PITCH + 1.2)
    x_svdd = snap(x_sl + sl.width + 1.0)
    x_svss = snap(x_svdd + 1.5)
    x_end = snap(x_svss + 1.0)

    # slices, by translation only
    pos = {k: p for p, k in enumerate(SLICE_ORDER)}
    for k in range(4):
        top.insert(db.DCellInstArray(sl.cell.cell_index(), db.DTrans(db.DVector(x_sl, pos[k] * pitch))))

    # receivers, xrq below the column's centre and xri above it
    y_low = snap(1.5 * pitch + centre - RECEIVER_GAP / 2 - r_h + RECEIVER_LIFT)
    # the receivers' offset is kept on the 0.01 um grid, as the slice pitch is, so the i and q
    # pairs' met2 can be matched by a fold of whole grid steps
    step = math.ceil((r_h + RECEIVER_GAP) / 0.01 - 1e-6) * 0.01
    origin = {"xrq": (x_rx, y_low), "xri": (x_rx, snap(y_low + step))}
    for name in ("xrq", "xri"):
        top.insert(db.DCellInstArray(receiver.cell.cell_index(), db.DTrans(db.DVector(*origin[name]))))

    # clock plan: exit height, split height and the met2 of each clock before its fold
    plan = {}
    for net, (rname, out, sa, sb) in CLOCKS.items():
        y1 = snap(pos[sa] * pitch + ya)
        y2 = snap(pos[sb] * pitch + yb)
        ym = snap((y1 + y2) / 2)
        if abs(2 * ym - y1 - y2) > 1e-6:
            raise LayoutError(f"{net}: split point off the grid")
        ox, oy = origin[rname]
        xv, ty = receiver.exits[out]
        plan[net] = {"taps": (y1, y2), "split": ym, "out": (snap(ox + xv), snap(oy + ty))}
        plan[net]["met2"] = abs(ym - plan[net]["out"][1]) + abs(y2 - y1)
        if 1e-6 < abs(ym - plan[net]["out"][1]) < PAD2 + S3:
            raise LayoutError(f"{net}: riser too short for its two via2 pads")
    folds = {}
    for net, partner in PARTNERS.items():
        jog = abs(column_x[RISERS[net][1]] - column_x[RISERS[net][0]])
        rise = snap((plan[partner]["met2"] - plan[net]["met2"] - jog) / 2)
        if rise < TRACK_W:
            raise LayoutError(f"{net}: no room for a fold against {partner}")
        folds[net] = snap(rise + FOLD_EXTRA.get(net, 0.0) / 2)

    # a trunk that passes between another clock's two stubs lifts onto met4 from the nearest
    # of those tracks to its own, and its partner lifts as far, which keeps the pair's met3 equal
    bridges = {net: 0.0 for net in plan}
    for net, item in plan.items():
        ym, xt = item["split"], track_x[net]
        near = [track_x[other] for other in plan if other != net and track_x[other] < xt
                and any(abs(y - ym) < TRACK_PITCH for y in plan[other]["taps"])]
        if near:
            bridges[net] = snap(xt - min(near))
    for net, partner in PARTNERS.items():
        bridges[net] = bridges[partner] = max(bridges[net], bridges[partner])
    for net, span in bridges.items():
        reach = track_x[net] - column_x[RISERS[net][0] if RISERS[net][1] is None else RISERS[net][1]]
        if span and span > reach - VIA3 + 1e-6:
            raise LayoutError(f"{net}: a {span} um bridge does not fit a {reach:.2f} um trunk")

    lengths = {}
    for net, item in plan.items():
        (y1, y2), ym, (xo, ye) = item["taps"], item["split"], item["out"]
        xt = track_x[net]
        column, back = RISERS[net]
        xc = column_x[column]
        half = TRACK_W / 2

        # track, split at the middle of its two taps, met3 stubs to the slices
        rect(top, "met2", xt - half, min(y1, y2) - PAD2 / 2, xt + half, max(y1, y2) + PAD2 / 2)
        for y in (y1, y2):
            via2(top, xt, y, met2=False)
            rect(top, "met3", xt, y - W3 / 2, x_sl, y + W3 / 2)

        # out of the receiver on met3 to the riser
        via2(top, xo, ye)
        via2(top, xc, ye)
        rect(top, "met3", xo, ye - EXIT_W / 2, xc, ye + EXIT_W / 2)

        # riser, with a fold past the split for the i pair
        if back is None:
            rect(top, "met2", xc - half, min(ye, ym) - half, xc + half, max(ye, ym) + half)
            xf, riser = xc, abs(ym - ye)
        else:
            xf = column_x[back]
            far = snap(ym + math.copysign(folds[net], ym - ye))
            rect(top, "met2", xc - half, min(ye, far) - half, xc + half, max(ye, far) + half)
            rect(top, "met2", min(xc, xf) - half, far - half, max(xc, xf) + half, far + half)
            rect(top, "met2", xf - half, min(ym, far) - half, xf + half, max(ym, far) + half)
            riser = abs(far - ye) + abs(xf - xc) + abs(far - ym)
        item["reach"] = (min(ye, ym) if back is None else min(ye, far), max(ye, ym) if back is None else max(ye, far))

        # trunk on met3 to the track's middle
        via2(top, xf, ym)
        via2(top, xt, ym, met2=False)
        xb = snap(xt - bridges[net])
        rect(top, "met3", xf, ym - W3 / 2, xb, ym + W3 / 2)
        if bridges[net]:
            for x in (xb, xt):
                square(top, "via3", x, ym, VIA3)
                rect(top, "met3", x - 0.36, ym - W3 / 2, x + 0.36, ym + W3 / 2)
            rect(top, "met4", xb - PAD3 / 2, ym - PAD3 / 2, xt + PAD3 / 2, ym + PAD3 / 2)
        label(top, "met2_label", net, xt, ym)
        branch = [abs(ym - y1) + (x_sl - xt), abs(ym - y2) + (x_sl - xt)]
        if abs(branch[0] - branch[1]) > 1e-6:
            raise LayoutError(f"{net}: branches {branch} differ")
        lengths[net] = {"exit_met3": xc - xo, "riser_met2": riser, "trunk_met3": xb - xf, "bridge_met4": xt - xb,
                        "track_met2": abs(y2 - y1), "stubs_met3": 2 * (x_sl - xt)}

    # every clock against its partner, layer by layer
    for net, partner in PARTNERS.items():
        for layer in ("met2", "met3", "met4"):
            mine = sum(v for k, v in lengths[net].items() if k.endswith(layer))
            theirs = sum(v for k, v in lengths[partner].items() if k.endswith(layer))
            if abs(mine - theirs - (FOLD_EXTRA.get(net, 0.0) if layer == "met2" else 0.0)) > 1e-6:
                raise LayoutError(f"{net} has {mine:.3f} um of {layer}, {partner} {theirs:.3f}")

    # vss shield between the outer tracks where both run, tied to the nearest slice vss rail
    # it stops short of the inner tracks' met2, which leave it no room beside them
    outer = (LANE[0], LANE[-1])
    spans = {net: sorted(plan[net]["taps"]) for net in plan}
    low = max(spans[net][0] for net in outer)
    high = min(spans[net][1] for net in outer)
    x_shield = snap((track_x[outer[0]] + track_x[outer[1]]) / 2)
    keep = W2 / 2 + 0.3
    for net in LANE[1:-1]:
        if abs(track_x[net] - x_shield) < TRACK_W / 2 + keep:
            y0, y1 = spans[net]
            if y1 < (low + high) / 2:
                low = max(low, y1 + PAD2 / 2 + keep)
            else:
                high = min(high, y0 - PAD2 / 2 - keep)
    rails = [pos[k] * pitch + sl.vss_y for k in range(4)]
    rail = min(rails, key=lambda y: abs(y - (low + high) / 2))
    if not low + PAD1 <= rail <= high - PAD1:
        raise LayoutError("no slice vss rail reaches the shield between the outer tracks")
    rect(top, "met2", x_shield - W2 / 2, low, x_shield + W2 / 2, high)
    rect(top, "met1", x_shield - PAD1 / 2, rail - RAIL_H / 2, x_sl + 0.01, rail + RAIL_H / 2)
    via1(top, x_shield, rail)

    # receiver inputs: met3 from the left edge
    for (rname, pin), port in PORTS_IN.items():
        ox, oy = origin[rname]
        y = oy + rx[rname].pins[pin]
        rect(top, "met3", 0, y - W3 / 2, ox + 0.01, y + W3 / 2)
        label(top, "met3_label", port, 0.2, y)

    # phase outputs: met2 from each slice to the right edge, all of one length
    top.outputs = {}
    for k in range(4):
        y = pos[k] * pitch + sl.pins["ph"]
        rect(top, "met2", x_sl + sl.width - 0.01, y - W2 / 2, x_end, y + W2 / 2)
        label(top, "met2_label", f"ph{k}", x_end - 0.2, y)
        top.outputs[f"ph{k}"] = db.DPoint(x_end, y)

    # probed inner nets of slice 0
    for net, boxes in sl.nets.items():
        if net == "ph":
            continue
        b = boxes[-1].moved(db.DVector(x_sl, pos[0] * pitch))
        rect(top, "met2", b.left, b.bottom, b.right, b.top)
        label(top, "met2_label", f"xs0_{net}", b.center().x, b.center().y)

    # power: rails stretched to met4 straps, joined over the top (vdd) and under the bottom (vss)
    y_high = snap(origin["xri"][1] + r_h)
    y_top = snap(max(3 * pitch + sl.height, y_high, max(pos[CLOCKS[n][2]] * pitch + ya for n in CLOCKS),
                     max(item["reach"][1] for item in plan.values())) + 1.5)
    y_bot = snap(min(0.0, y_low, min(item["reach"][0] for item in plan.values())) - 1.5)
    for k in range(4):
        y0 = pos[k] * pitch
        for y, xs, kind in ((y0 + sl.vdd_y, x_svdd, "vdd"), (y0 + sl.vss_y, x_svss, "vss")):
            rect(top, "met1", x_sl + sl.width - 0.01, y - RAIL_H / 2, xs + 1.0, y + RAIL_H / 2)
            via_stack(top, xs, y)
    for _, oy in origin.values():
        for y, xs in ((oy + receiver.vdd_y, x_rvdd), (oy + receiver.vss_y, x_rvss)):
            rect(top, "met1", x_rvdd - 0.7, y - RAIL_H / 2, x_rx + 0.01, y + RAIL_H / 2)
            via_stack(top, xs, y)
    low_vdd = min(pos[k] * pitch for k in range(4)) + sl.vdd_y
    high_vss = max(pos[k] * pitch for k in range(4)) + sl.vss_y
    # both receiver straps pass over all four inputs, so that each input sees both rails alike
    top.vdd_straps = [
        rect(top, "met4", x_svdd - W4 / 2, low_vdd - 0.3, x_svdd + W4 / 2, y_top + W4 / 2),
        rect(top, "met4", x_rvdd - W4 / 2, y_low, x_rvdd + W4 / 2, y_top + W4 / 2),
        rect(top, "met4", x_rvdd - W4 / 2, y_top - W4 / 2, x_svdd + W4 / 2, y_top + W4 / 2),
    ]
    top.vss_straps = [
        rect(top, "met4", x_svss - W4 / 2, y_bot - W4 / 2, x_svss + W4 / 2, high_vss + 0.3),
        rect(top, "met4", x_rvss - W4 / 2, y_bot - W4 / 2, x_rvss + W4 / 2, y_high),
        rect(top, "met4", x_rvss - W4 / 2, y_bot - W4 / 2, x_svss + W4 / 2, y_bot + W4 / 2),
    ]
    y0 = pos[0] * pitch
    for y, kind in ((y0 + sl.vdd_y, "vdd"), (y0 + sl.vss_y, "vss")):
        label(top, "met1_label", kind, x_sl + sl.width + 0.3, y)
    top.lengths = lengths
    return top


# gp_input_switches

# rows of the common-centroid array from the top; letters are paths in port order
PATTERN = ("ABCD", "CDAB", "BADC", "DCBA")

SWITCHES = "gp_input_switches"

# sheet resistance in ohm per square and resistance of one cut in ohm, typical corner, from the
# extract section (style ngspice) of the kit's Magic tech file, libs.tech/magic/sky130A.tech,
# whose resist and contact lines are in milliohm (its m3c is via2)
SHEET = {"met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"via2": 3.41, "via3": 3.41, "via4": 0.38}
ROUTE_LIMIT = 0.5     # ohm, rf pin to a switch's drain strap and a source strap to its array

# cut, spacing, and enclosure by the metal below and by the metal above
VIAS = {"via2": (0.20, 0.20, 0.085, 0.065), "via3": (0.20, 0.20, 0.09, 0.065),
        "via4": (0.80, 0.80, 0.19, 0.31)}

# trunks and branches
TRUNK = 5.80          # met3 and met4 trunk; it sets the switch pitch, wider than the switch needs
SHIELD = 0.30         # vss shield at every slot boundary, met3 and met4
TRUNK_SPACE = 0.40    # beside metal over 3 um wide (m3.3c, m4.5a)
CAPM_KEEP = 1.34      # unrelated met3 to capm (capm.11)
BRANCH = 3.10         # met5 branch where it lands: two rows of via4 on its trunk
NECK = 1.60           # met5 branch between its landings, narrow where it crosses the other trunks (m5.1)
M5_SPACE = 1.60       # m5.2
CHANNEL_EDGE = 0.50   # met5 track to the units above and below
RISER = 5.00          # met5 over a unit's corner or edge, holding its via4 array
PAD_RISE = 1.50       # source pad above the tap ladder
RF_LOW = 0.60         # rf bar above the gate pins' via1 pads
STITCH = 1.00         # via3 spacing along a trunk


def um(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(string, db.Trans(um(x), um(y))))

    def cuts(self, layer, x0, y0, x1, y1, size, space, avoid=()):
        """Centred array of square cuts filling a box, leaving out any that overlap a box of
        avoid; returns how many."""
        low_x, low_y, high_x, high_y = um(x0), um(y0), um(x1), um(y1)
        side, pitch = um(size), um(size + space)
        if high_x - low_x < side or high_y - low_y < side:
            raise LayoutError(f"no room for a {layer} cut in ({x0}, {y0}, {x1}, {y1})")
        columns = (high_x - low_x - side) // pitch + 1
        rows = (high_y - low_y - side) // pitch + 1
        start_x = low_x + ((high_x - low_x - (columns - 1) * pitch - side) // 10) * 5
        start_y = low_y + ((high_y - low_y - (rows - 1) * pitch - side) // 10) * 5
        shapes = self.cell.shapes(self.index[layer])
        keep = [db.Box(um(box[0]), um(box[1]), um(box[2]), um(box[3])) for box in avoid]
        count = 0
        for column in range(columns):
            for row in range(rows):
                x, y = start_x + column * pitch, start_y + row * pitch
                cut = db.Box(x, y, x + side, y + side)
                if not any(cut.overlaps(box) for box in keep):
                    shapes.insert(cut)
                    count += 1
        return count


def cut_line(room, size, space):
    """Count and centred offset of cuts along one axis of a given length."""
    pitch = size + space
    count = int((room - size) / pitch + 1e-9) + 1
    used = count * pitch - space
    return count, snap((room - used) / 2)


def mim(canvas, x, y, width, length, avoid=()):
    """cap_mim_m3_1 from (x, y): capm, its via3 array and the met4 plate, which it returns; met3 is
    drawn apart. The via3s leave out the boxes of avoid, where via4s land on the plate, because
    Magic reads a via3 on capm that a via4 covers in part as a contact narrower than it allows."""
    canvas.rect("capm", x, y, x + width, y + length)
    canvas.cuts("via3", x + 0.285, y + 0.285, x + width - 0.285, y + length - 0.285, 0.2, 0.2, avoid)
    return canvas.rect("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)


# poly beyond the resistor body at each end, holding the 2 um licon slot
HEAD = 2.08


def high_po(canvas, x, y, width, length):
    """Straight res_high_po along x; (x, y) is the lower left corner of its poly.

    Implant and rpm are left to the caller, who merges them over a group. Returns the met1 of both heads.
    """
    total = snap(length + 2 * HEAD)
    canvas.rect("poly", x, y, x + total, y + width)
    canvas.rect("poly_res", x + HEAD, y, x + total - HEAD, y + width)
    canvas.rect("npc", x - 0.095, y - 0.095, x + total + 0.095, y + width + 0.095)
    heads = []
    for end, sign in ((x, 1), (x + total, -1)):
        def span(near, far):
            return sorted((snap(end + sign * near), snap(end + sign * far)))
        licon = span(0.08, HEAD)
        canvas.rect("licon", licon[0], y + 0.08, licon[1], y + width - 0.08)
        li = span(0, HEAD + 0.08)
        canvas.rect("li1", li[0], y, li[1], y + width)
        mcon = span(0.095, 2.065)
        canvas.cuts("mcon", mcon[0], y + 0.09, mcon[1], y + width - 0.09, 0.17, 0.19)
        metal = span(0.03, 2.135)
        heads.append(canvas.rect("met1", metal[0], y + 0.05, metal[1], y + width - 0.05))
    return {"heads": heads, "poly": (x, y, x + total, y + width)}


def tap_ladder(canvas, left, bottom, right, top, rungs, strip=0.34):
    """Ring of p+ tap around a box with vertical strips at the given x centres; li1 all round, met1 on verticals."""
    verticals = [left + strip / 2] + list(rungs) + [right - strip / 2]
    horizontals = [bottom + strip / 2, top - strip / 2]
    for middle in verticals:
        canvas.rect("tap", middle - strip / 2, bottom, middle + strip / 2, top)
        canvas.rect("li1", middle - 0.085, bottom + 0.085, middle + 0.085, top - 0.085)
    for middle in horizontals:
        canvas.rect("tap", left, middle - strip / 2, right, middle + strip / 2)
        canvas.rect("li1", left + 0.085, middle - 0.085, right - 0.085, middle + 0.085)
    canvas.rect("psdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + strip + 0.125)
    canvas.rect("psdm", left - 0.125, top - strip - 0.125, right + 0.125, top + 0.125)
    for middle in verticals:
        canvas.rect("psdm", middle - strip / 2 - 0.125, bottom, middle + strip / 2 + 0.125, top)

    # licons keep clear of the corners where strips cross
    clear = strip + 0.17
    for middle in horizontals:
        for low, high in zip(verticals, verticals[1:]):
            canvas.cuts("licon", low + clear, middle - 0.085, high - clear, middle + 0.085, 0.17, 0.17)
    metals = []
    for middle in verticals:
        canvas.cuts("licon", middle - 0.085, bottom + clear, middle + 0.085, top - clear, 0.17, 0.17)
        count, offset = cut_line(top - bottom - 2 * clear, 0.17, 0.19)
        low = bottom + clear + offset
        high = low + count * 0.36 - 0.19
        canvas.cuts("mcon", middle - 0.085, low, middle + 0.085, high, 0.17, 0.19)
        metals.append(canvas.rect("met1", middle - 0.145, low - 0.06, middle + 0.145, high + 0.06))
    return metals


def same_size(parts, word):
    found = {name: part for name, part in parts.items() if word in part["model"]}
    if not found:
        raise LayoutError(f"{SWITCHES}: no {word} device in the schematic")
    sizes = {(part["w"], part["l"], part["nf"]) for part in found.values()}
    if len(sizes) != 1:
        raise LayoutError(f"{SWITCHES}: {word} devices differ in size: {sorted(sizes)}")
    return found


def field(canvas, via, box, margin_x=None, margin_y=None, space=None):
    """Cuts of one via layer filling a box in which both of its metals lie; returns the count."""
    size, least, below, above = VIAS[via]
    space = least if space is None else space
    edge = max(below, above)
    margin_x = edge if margin_x is None else margin_x
    margin_y = edge if margin_y is None else margin_y
    x0, y0, x1, y1 = box
    return canvas.cuts(via, x0 + margin_x, y0 + margin_y, x1 - margin_x, y1 - margin_y, size, space)


def along(layers, length, width):
    """Resistance of a straight run of stitched layers, taken in parallel."""
    return abs(length) / width / sum(1 / SHEET[layer] for layer in layers)


def through(via, count):
    return CUT[via] / count


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def weighted(root, per_um, start, taps):
    """Series resistance of a trunk that feeds equal units at taps (height, branch resistance):
    the one that dissipates as much when every unit takes the same current. Also returns the
    resistance to the farthest unit and that unit's index in taps."""
    order = sorted(range(len(taps)), key=lambda k: taps[k][0])
    count = len(taps)
    total, y = root, start
    for rank, k in enumerate(order):
        height, branch = taps[k]
        if height < start:
            raise LayoutError("a tap lies below the trunk's root")
        total += per_um * (height - y) * ((count - rank) / count) ** 2 + branch / count ** 2
        y = height
    reach = [root + per_um * (height - start) + branch for height, branch in taps]
    far = max(range(count), key=lambda k: reach[k])
    return total, reach[far], far


def switch_bank(layout):
    """gp_input_switches: the four switches at the bottom middle, under the array of path
    capacitors, with the common-mode resistors under its bottom row. Besides the cell's
    shapes, it records the gate pins (gates), the rf pin (rf), the switches' tap ladder
    (ladder), a strip of the vss bottom plate that a met4 riser may land on from below
    (ground), and the pieces of every rf and path route with their resistance (routes), all
    in the cell's um."""
    parts = devices("gp_input_switches.spice", SWITCHES)
    switches = same_size(parts, "nfet_01v8_lvt")
    units = same_size(parts, "cap_mim_m3_1")
    resistors = same_size(parts, "res_high_po")

    # nets from the schematic: a switch is drain, gate, source, body
    switch_list = sorted(switches.items(), key=lambda item: item[1]["nodes"][2])
    names = [name for name, _ in switch_list]
    switch_list = [part for _, part in switch_list]
    paths = [part["nodes"][2] for part in switch_list]
    phases = [part["nodes"][1] for part in switch_list]
    rf = switch_list[0]["nodes"][0]
    ground = switch_list[0]["nodes"][3]
    common = next(iter(resistors.values()))["nodes"][1]
    if len(paths) != len(PATTERN):
        raise LayoutError(f"{SWITCHES}: the array is drawn for {len(PATTERN)} paths, the schematic has {len(paths)}")
    for path in paths:
        count = sum(part["nodes"][0] == path for part in units.values())
        if count != len(PATTERN):
            raise LayoutError(f"{SWITCHES}: {path} has {count} capacitor units, the array holds {len(PATTERN)}")
        if sum(part["nodes"][0] == path for part in resistors.values()) != 1:
            raise LayoutError(f"{SWITCHES}: {path} needs exactly one common-mode resistor")

    switch = switch_list[0]
    unit = next(iter(units.values()))
    resistor = next(iter(resistors.values()))

    cell = layout.create_cell(SWITCHES)
    canvas = Canvas(layout, cell)

    # switch slot: diffusion, at least 0.34 um to the ladder, then a shared tap strip; each
    # trunk with its shields takes one slot, so every trunk rises straight from its switch
    device_cell, terminals = mos(layout, switch["model"], switch["w"], switch["l"], switch["nf"], gate="bottom")
    span = terminals["width"]
    finger = terminals["finger"]
    strip = 0.34
    slot = snap(max(span + 2 * 0.34 + strip, TRUNK + SHIELD + 2 * TRUNK_SPACE))
    trunk = snap(slot - SHIELD - 2 * TRUNK_SPACE)
    below = snap(0.35 - terminals["extent"].bottom)

    # the array, from its lower left corner at the origin of x; the outer trunks' met3 keeps
    # CAPM_KEEP from the inner columns
    side_x, side_y = unit["w"], unit["l"]
    column_gap = 1.5
    margin = 0.5
    middle_gap = snap(2 * (2 * slot - SHIELD / 2 - TRUNK_SPACE + CAPM_KEEP))
    column_x = [margin, margin + side_x + column_gap]
    column_x += [column_x[1] + side_x + middle_gap, column_x[1] + 2 * side_x + middle_gap + column_gap]
    column_x = [snap(value) for value in column_x]
    array_width = snap(column_x[3] + side_x + margin)
    centre = snap(column_x[1] + side_x + middle_gap / 2)
    channel = snap(2 * CHANNEL_EDGE + 2 * BRANCH + M5_SPACE)
    row_pitch = snap(side_y + channel)

    # heights of the switch band, from the gate pins at y = 0
    ladder_bottom = 2.4
    diff_y = snap(ladder_bottom + strip + below)
    middle = snap(diff_y + finger / 2)
    ladder_top = snap(diff_y + finger + 0.34 + strip)
    pad_top = snap(ladder_top + PAD_RISE)
    array_y = snap(pad_top + 0.3)
    # drain side below the middle of the fingers, source side above, 0.4 apart on met3 and met4
    drain_top = snap(middle - 0.2)
    source_bottom = snap(middle + 0.2)

    switch_x = [snap(centre + (k - 1.5) * slot) for k in range(4)]
    bounds = [snap(centre + (k - 2) * slot) for k in range(5)]

    # switches in their tap ladder
    ladder = tap_ladder(canvas, snap(bounds[0] - strip / 2), ladder_bottom, snap(bounds[4] + strip / 2),
                        ladder_top, bounds[1:4], strip)
    cell.ladder = db.DBox(bounds[0] - strip / 2, ladder_bottom, bounds[4] + strip / 2, ladder_top)

    cell.gates = {}
    for k, x in enumerate(switch_x):
        left = snap(x - span / 2)
        cell.insert(db.CellInstArray(device_cell.cell_index(), db.Trans(db.Vector(um(left), um(diff_y)))))
        columns = {name: [terminals["sd"][j].moved(db.DVector(left, diff_y)) for j in terminals[name]]
                   for name in ("source", "drain")}
        for name, low, high in (("drain", diff_y + 0.085, middle - 0.2), ("source", middle + 0.2, diff_y + finger - 0.085)):
            for column in columns[name]:
                canvas.cuts("via", column.left + 0.055, low, column.right - 0.055, high, 0.15, 0.17)
        canvas.rect("met2", x - trunk / 2, middle + 0.14, x + trunk / 2, pad_top)

        # gate strip straight down to its pin
        gate = terminals["gate"].moved(db.DVector(left, diff_y))
        canvas.rect("met1", x - 0.15, 0, x + 0.15, gate.top)
        canvas.rect("met1", x - 0.2, 0, x + 0.2, 0.6)
        canvas.text("met1_label", phases[k], x, 0.3)
        cell.gates[phases[k]] = db.DPoint(x, 0.3)

    # rf: one drain strap across the bank under a met3 and met4 bar, through fields of via2
    # and via3 over each switch's slot
    canvas.rect("met2", bounds[0], diff_y, bounds[4], middle - 0.14)
    # met5 of the feed stays M5_SPACE under the bottom row's branches
    feed_left = snap(bounds[4] + 0.75)
    feed_top = snap(array_y - 0.4)
    feed_top5 = snap(array_y + CHANNEL_EDGE - M5_SPACE)
    for layer in ("met3", "met4"):
        canvas.rect(layer, bounds[0], RF_LOW, feed_left, drain_top)
        canvas.rect(layer, feed_left, RF_LOW, array_width, feed_top)
    canvas.rect("met5", feed_left, RF_LOW, array_width, feed_top5)
    drains = {"via2": [], "via3": []}
    for k in range(4):
        low, high = bounds[k] + 0.015, bounds[k + 1] - 0.015
        drains["via2"].append(field(canvas, "via2", (low, diff_y, high, middle - 0.18)))
        drains["via3"].append(field(canvas, "via3", (low, RF_LOW, high, drain_top)))
    feed = (feed_left, RF_LOW, array_width, feed_top)
    feed_cuts = field(canvas, "via4", (feed_left, RF_LOW, array_width, feed_top5))
    field(canvas, "via3", feed)
    pin = db.DPoint(snap(array_width - 0.5), snap((RF_LOW + feed_top) / 2))
    canvas.text("met4_label", rf, pin.x, pin.y)
    cell.rf = pin

    # the ladder's end verticals to the outer shields; pads lean outward, off the trunks
    for metal, lean in ((ladder[0], -1), (ladder[-1], 1)):
        x = (metal[0] + metal[2]) / 2
        y = snap(metal[3] - 0.16)
        canvas.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        canvas.rect("via2", x + lean * 0.05 - 0.1, y - 0.1, x + lean * 0.05 + 0.1, y + 0.1)
        canvas.rect("met2", min(x - 0.16, x + lean * 0.235), y - 0.185, max(x + 0.16, x + lean * 0.235), y + 0.185)
        canvas.rect("met3", min(x - lean * 0.15, x + lean * 0.35), y - 0.25, max(x - lean * 0.15, x + lean * 0.35), y + 0.25)

    # array rows bottom up, each with its channel underneath: per row the outer units' branches
    # run left on the lower met5 track and right on the upper, the inner units' at the height
    # of the units, and each rises onto its unit's corner or edge
    rows = list(reversed(PATTERN))
    taps = {k: [] for k in range(4)}
    for r, letters in enumerate(rows):
        base = snap(array_y + r * row_pitch)
        cap_y = snap(base + channel)
        tracks = (snap(base + CHANNEL_EDGE + BRANCH / 2), snap(base + CHANNEL_EDGE + 1.5 * BRANCH + M5_SPACE))
        heights = (snap(cap_y + M5_SPACE - CHANNEL_EDGE + BRANCH / 2),
                   snap(cap_y + M5_SPACE - CHANNEL_EDGE + 1.5 * BRANCH + M5_SPACE))
        for c, letter in enumerate(letters):
            path = "ABCD".index(letter)
            x = switch_x[path]
            leftward = c < 2
            outer = c in (0, 3)
            y = tracks[0 if leftward else 1] if outer else heights[0 if leftward else 1]
            plate_bottom = snap(cap_y + 0.195)
            edge = snap(column_x[c] + side_x - 0.195 if leftward else column_x[c] + 0.195)
            inward = snap(edge - RISER if leftward else edge + RISER)
            left, right = min(edge, inward), max(edge, inward)
            landing = (left, plate_bottom, right, snap(cap_y + RISER)) if outer else \
                (left, y - BRANCH / 2, right, y + BRANCH / 2)
            mim(canvas, column_x[c], cap_y, side_x, side_y, [(landing[0] - 0.2, landing[1] - 0.2,
                                                              landing[2] + 0.2, landing[3] + 0.2)])
            # the branch overhangs its trunk enough to enclose the via4s
            end = snap(x + trunk / 2 + 0.15 if leftward else x - trunk / 2 - 0.15)
            # a neck shorter than the met5 spacing would leave a notch, so it keeps the full width
            gap = (x - trunk / 2 - 0.15 - right) if leftward else (left - x - trunk / 2 - 0.15)
            width = BRANCH if gap < M5_SPACE else NECK
            canvas.rect("met5", x - trunk / 2 - 0.15, y - BRANCH / 2, x + trunk / 2 + 0.15, y + BRANCH / 2)
            canvas.rect("met5", inward, y - width / 2, end, y + width / 2)
            canvas.rect("met5", left, y - BRANCH / 2, right, y + BRANCH / 2)
            tap = field(canvas, "via4", (x - trunk / 2, y - BRANCH / 2, x + trunk / 2, y + BRANCH / 2),
                        margin_x=VIAS["via4"][2])
            run = along(["met5"], x - (edge + inward) / 2, width)
            if outer:
                canvas.rect("met5", left, y - BRANCH / 2, right, landing[3])
                run += along(["met5"], (landing[1] + landing[3]) / 2 - y, RISER)
            onto = field(canvas, "via4", landing)
            branch = through("via4", tap) + run + through("via4", onto)
            taps[path].append((y, branch, (PATTERN.index(letters), c)))

        # vss shields on met4 between side by side units
        for c in (0, 2):
            middle_x = snap((column_x[c] + side_x + column_x[c + 1]) / 2)
            canvas.rect("met4", middle_x - 0.5, cap_y + 0.195, middle_x + 0.5, cap_y + side_y - 0.195)
            canvas.cuts("via3", middle_x - 0.335, cap_y + 1, middle_x + 0.335, cap_y + side_y - 1, 0.2, 1.8)

    # trunks: met3 and met4, stitched, from each switch's source pad to the highest tap
    trunk_top = snap(max(y for values in taps.values() for y, _, _ in values) + BRANCH / 2)
    slot_top = snap(trunk_top + 0.4)
    cell.routes = {"rf": {}, "paths": {}}
    for k, x in enumerate(switch_x):
        pad = field(canvas, "via2", (x - trunk / 2, middle + 0.18, x + trunk / 2, pad_top))
        for layer in ("met3", "met4"):
            canvas.rect(layer, x - trunk / 2, source_bottom, x + trunk / 2, trunk_top)
        field(canvas, "via3", (x - trunk / 2, source_bottom, x + trunk / 2, trunk_top), space=STITCH)
        canvas.text("met3_label", paths[k], x, snap(pad_top - 0.5))
        # the pad's via2s in parallel, behind the met2 of half the pad's height
        root = through("via2", pad) + along(["met2"], (pad_top - middle) / 2, trunk)
        start = (middle + pad_top) / 2
        total, far, index = weighted(root, along(["met3", "met4"], 1, trunk), start,
                                     [(y, branch) for y, branch, _ in taps[k]])
        cell.routes["paths"][paths[k]] = {"weighted": total, "farthest": far, "unit": taps[k][index][2],
                                         "trunk_um": trunk_top - start}
        cell.routes["rf"][names[k]] = [
            ("met3, met4 and met5 feed", parallel(along(["met3", "met4"], pin.x - feed_left, feed_top - RF_LOW),
                                                  along(["met5"], pin.x - feed_left, feed_top5 - RF_LOW))),
            (f"{feed_cuts} via4 in the feed", through("via4", feed_cuts)),
            ("met3 and met4 bar", along(["met3", "met4"], feed_left - x, drain_top - RF_LOW)),
            (f"{drains['via3'][k]} via3", through("via3", drains["via3"][k])),
            (f"{drains['via2'][k]} via2", through("via2", drains["via2"][k])),
        ]

    # shields at the slot boundaries: the outer ones on met3 up to the bottom plate, whose slot
    # edge carries on for them, the inner ones on met3 to the top of the slot, and all on met4
    # to pads above it that land on the plate
    for k, x in enumerate(bounds):
        outer = k in (0, 4)
        canvas.rect("met3", x - SHIELD / 2, source_bottom, x + SHIELD / 2, array_y if outer else slot_top)
        canvas.rect("met4", x - SHIELD / 2, source_bottom, x + SHIELD / 2, slot_top + 0.8)
        canvas.rect("met4", x - 0.25, slot_top + 0.2, x + 0.25, slot_top + 0.8)
        canvas.rect("via3", x - 0.1, slot_top + 0.4, x + 0.1, slot_top + 0.6)

    # bottom plate: one met3 sheet, slotted up the middle for the trunks
    array_top = snap(array_y + 4 * row_pitch + margin)
    sheet = db.Region(db.Box(um(0), um(array_y), um(array_width), um(array_top)))
    sheet -= db.Region(db.Box(um(bounds[0] + SHIELD / 2), um(array_y), um(bounds[4] - SHIELD / 2), um(slot_top)))
    sheet.merge()
    canvas.region("met3", sheet)
    canvas.text("met3_label", ground, 1.0, array_y + 0.25)
    cell.ground = db.DBox(margin, array_y, snap(bounds[0] - 1.0), snap(array_y + 0.45))

    # common-mode resistors under the bottom row's left half, stacked
    resistor_pitch = 2.0
    resistor_left = 1.5
    resistor_y = [snap(array_y + channel + 1.0 + k * resistor_pitch) for k in range(4)]
    drawn = []
    for k in range(4):
        drawn.append(high_po(canvas, resistor_left, resistor_y[k] - resistor["w"] / 2, resistor["w"], resistor["l"]))
    first, last = drawn[0]["poly"], drawn[-1]["poly"]
    canvas.rect("rpm", first[0] - 0.2, first[1] - 0.46, last[2] + 0.2, last[3] + 0.46)
    for piece in drawn:
        poly = piece["poly"]
        canvas.rect("psdm", poly[0] - 0.11, poly[1] - 0.11, poly[2] + 0.11, poly[3] + 0.11)

    # vcm bar on the resistors' left heads, down to the bottom edge
    common_x = snap(resistor_left - 0.8)
    canvas.rect("met1", common_x - 0.25, 0, common_x + 0.25, resistor_y[-1] + 0.25)
    for piece in drawn:
        head = piece["heads"][0]
        canvas.rect("met1", common_x, head[1], head[2], head[3])
    canvas.text("met1_label", common, common_x, 0.3)

    # sources up on met2 under their trunks to each resistor's right head
    for k, x in enumerate(switch_x):
        y = resistor_y[k]
        canvas.rect("met2", x - 0.4, pad_top - 0.1, x + 0.4, y + 0.4)
        canvas.cuts("via", x - 0.345, y - 0.25, x + 0.345, y + 0.25, 0.15, 0.17)
        head = drawn[k]["heads"][1]
        canvas.rect("met1", min(x - 0.4, head[0]), y - 0.3, max(x + 0.4, head[2]), y + 0.3)

    return cell


# gp_decap

DECAP = "gp_decap"
DECAP_STRAP = 3.0     # met4 over every tap rail and gate row
DECAP_COLUMN = 4.0    # met4 column at each side, vss on the left and vdd on the right
DECAP_SIDE = 0.6      # rows to a column
LANE_KEEP = 0.8       # via stacks keep this far from a clock input that crosses the block


class Decap:
    """gp_decap: pairs of nfet rows, one schematic device a row, that share a row of gate
    contacts between them and a substrate tap rail with each neighbouring pair. The gates are
    on vdd and every source, drain and body on vss. Met4 straps over the rails (vss) and the
    gate rows (vdd) reach a column at the block's left (vss) and right (vdd) side.

    The size is known from the schematic alone (width, height); draw() takes the x of the
    clock inputs that will cross the block on met3, which its via stacks keep clear of."""

    def __init__(self, filename="gp_decap.spice"):
        ports, _ = subcircuit(filename, DECAP)
        if len(ports) != 2:
            raise LayoutError(f"{DECAP}: ports {ports}, the layout draws vdd and vss")
        self.vdd, self.vss = ports
        devs = devices(filename, DECAP)
        for name, dev in devs.items():
            if dev["model"] != "sky130_fd_pr__nfet_01v8":
                raise LayoutError(f"{DECAP}: {name} is {dev['model']}, the rows are drawn as nfet_01v8")
            if dev["nodes"] != [self.vss, self.vdd, self.vss, self.vss]:
                raise LayoutError(f"{DECAP}: {name} has nodes {dev['nodes']}, the layout expects gate on "
                                  f"{self.vdd} and the rest on {self.vss}")
        sizes = {(dev["w"], dev["l"], dev["nf"]) for dev in devs.values()}
        if len(sizes) != 1:
            raise LayoutError(f"{DECAP}: the rows differ in size: {sorted(sizes)}")
        if len(devs) % 2:
            raise LayoutError(f"{DECAP}: {len(devs)} rows, the layout draws them in pairs")
        w, self.l, self.nf = sizes.pop()
        self.finger = snap(w / self.nf)
        if abs(self.finger * self.nf - w) > 0.01 * w:
            raise LayoutError(f"{DECAP}: w {w} nf {self.nf} does not fit the 5 nm grid within 1%")
        self.pairs = len(devs) // 2
        self.row_width = snap(2 * SD_END + self.nf * self.l + (self.nf - 1) * SD_IN)
        self.x_row = snap(DECAP_COLUMN + DECAP_SIDE)
        self.width = snap(2 * self.x_row + self.row_width)
        # tap rail to the first row, the row, and on to the middle of the gate contacts
        self.half = snap(TAP_H / 2 + TAP_GAP + self.finger + GATE_LICON["n"] + LICON / 2)
        self.rails = [snap(DECAP_STRAP / 2 + j * 2 * self.half) for j in range(self.pairs + 1)]
        self.height = snap(self.rails[-1] + DECAP_STRAP / 2)
        self.gate_area = len(devs) * w * self.l

    def draw(self, layout, lanes):
        cell = layout.create_cell(DECAP)
        l, nf, finger, x_row = self.l, self.nf, self.finger, self.x_row
        right = snap(x_row + self.row_width)
        if any(not x_row + LANE_KEEP <= x <= right - LANE_KEEP for x in lanes):
            raise LayoutError(f"{DECAP}: a clock input crosses the block outside its rows")
        fingers = [snap(x_row + SD_END + k * (l + SD_IN)) for k in range(nf)]
        mids = [snap(x + l / 2) for x in fingers]
        columns = [snap(x_row + SD_CENTRE + k * (l + SD_IN)) for k in range(nf + 1)]
        stacks = [x for x in mids if all(abs(x - lane) >= LANE_KEEP for lane in lanes)]

        def stack(x, y):
            square(cell, "via", x, y, VIA1)
            square(cell, "met2", x, y, PAD2)
            square(cell, "via2", x, y, VIA2)
            square(cell, "met3", x, y, 0.5)
            square(cell, "via3", x, y, VIA3)

        for y in self.rails:
            tap_strip(cell, "p", x_row - 0.3, right + 0.3, y)
            for x in stacks:
                stack(x, y)
            rect(cell, "met4", 0, y - DECAP_STRAP / 2, right + DECAP_SIDE - 0.4, y + DECAP_STRAP / 2)

        for j in range(self.pairs):
            low, high = self.rails[j], self.rails[j + 1]
            a = snap(low + TAP_H / 2 + TAP_GAP)
            contact = snap(low + self.half)
            b = snap(contact + GATE_LICON["n"] + LICON / 2)
            rect(cell, "diff", x_row, a, right, a + finger)
            rect(cell, "diff", x_row, b, right, b + finger)
            rect(cell, "nsdm", x_row - IMPLANT, a - IMPLANT, right + IMPLANT, b + finger + IMPLANT)
            for x in fingers:
                rect(cell, "poly", x, a - ENDCAP, x + l, b + finger + ENDCAP)

            # gate contacts: two a finger, joined on poly, li1 and met1
            rect(cell, "poly", fingers[0], contact - 0.165, fingers[-1] + l, contact + 0.165)
            rect(cell, "npc", fingers[0], contact - 0.185, fingers[-1] + l, contact + 0.185)
            for x in mids:
                for dx in (-0.17, 0.17):
                    square(cell, "licon", x + dx, contact, LICON)
                for dx in (-0.18, 0.18):
                    square(cell, "mcon", x + dx, contact, MCON)
            rect(cell, "li1", mids[0] - 0.335, contact - LICON / 2, mids[-1] + 0.335, contact + LICON / 2)
            rect(cell, "met1", mids[0] - 0.325, contact - 0.145, mids[-1] + 0.325, contact + 0.145)
            for x in stacks:
                stack(x, contact)
            rect(cell, "met4", x_row - DECAP_SIDE + 0.4, contact - DECAP_STRAP / 2, self.width, contact + DECAP_STRAP / 2)

            # sources and drains, each strap down or up to its rail
            for x in columns:
                for bottom in (a, b):
                    for y in centres(finger, LICON, LICON_PITCH, 0.08):
                        square(cell, "licon", x, bottom + y, LICON)
                    for y in centres(finger, MCON, MCON_PITCH, 0.09):
                        square(cell, "mcon", x, bottom + y, MCON)
                    rect(cell, "li1", x - LICON / 2, bottom, x + LICON / 2, bottom + finger)
                rect(cell, "met1", x - STRAP1 / 2, low + RAIL_H / 2 - 0.01, x + STRAP1 / 2, a + finger - 0.01)
                rect(cell, "met1", x - STRAP1 / 2, b + 0.01, x + STRAP1 / 2, high - RAIL_H / 2 + 0.01)

        rect(cell, "met4", 0, 0, DECAP_COLUMN, self.height)
        rect(cell, "met4", self.width - DECAP_COLUMN, 0, self.width, self.height)
        cell.vss_column = db.DBox(0, 0, DECAP_COLUMN, self.height)
        cell.vdd_column = db.DBox(self.width - DECAP_COLUMN, 0, self.width, self.height)
        return cell


# gp_input_core

CORE = "gp_input_core"
RING_GAP = 0.30     # generator's edge to the ptap ring's tap
ROW_START = 1.50    # generator edge to the lowest met3 row of the gate wires, beyond the ring
ROW_PITCH = 0.70    # via2 pads on neighbouring rows keep 0.33 apart
ROW_GAP = 2.00      # folded wires' upper row to the straight wires' row
GATE_RISE = 1.20    # straight wires' row to the gate pins
DECAP_GAP = 1.00    # ring to the decoupling block
SPREAD = 2.00       # each line of a clock pair steps this far aside before crossing the block


def subcircuit(filename, name):
    """Ports and instances of one subcircuit of spice/: (ports, {instance: (nodes, cell)})."""
    path = SPICE / filename
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    ports, parts, inside = None, {}, False
    for line in path.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            parts[words[0]] = (words[1:-1], words[-1])
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {name}")
    return ports, parts


def placed(parts, cell_name, filename):
    """The one instance of cell_name among parts, and how its ports are named outside."""
    found = [(name, nodes) for name, (nodes, cell) in parts.items() if cell == cell_name]
    if len(found) != 1:
        raise LayoutError(f"{CORE}: the schematic places {len(found)} {cell_name}, the layout draws one")
    name, nodes = found[0]
    ports, _ = subcircuit(filename, cell_name)
    if len(ports) != len(nodes):
        raise LayoutError(f"{CORE}: {name} has {len(nodes)} nodes, {cell_name} {len(ports)} ports")
    return name, dict(zip(ports, nodes))


def promote_labels(top, child, trans, instance, nets):
    """Copy the labels of a placed cell into top. A port takes the name of the net outside;
    an inner net takes the instance's name as a prefix, as the flat netlist spells it."""
    layout = top.layout()
    for name, pair in LAYERS.items():
        if not name.endswith("_label"):
            continue
        index = layout.layer(*pair)
        for shape in child.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                where = trans * db.DPoint(text.x, text.y)
                named = nets.get(text.string, f"{instance}_{text.string}")
                top.shapes(index).insert(db.DText(named, db.DTrans(where)))


def polyline(cell, points, layers):
    """A wire through points, segment k on layers[k] (met2 or met3), with a via2 where the
    layer changes; returns its centreline length on each layer and its via2 count."""
    widths = {"met2": W2, "met3": W3}
    length = {"met2": 0.0, "met3": 0.0, "via2": 0}
    for k, layer in enumerate(layers):
        (x0, y0), (x1, y1) = points[k], points[k + 1]
        half = widths[layer] / 2
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        length[layer] += abs(x1 - x0) + abs(y1 - y0)
        if k and layers[k - 1] != layer:
            via2(cell, x0, y0)
            length["via2"] += 1
    return length


def gate_wires(cell, starts, ends, rows):
    """The phase wires from the generator's outputs (starts, on its top edge) up to the gate
    pins (ends), all of one length on met2 and one on met3.

    Every wire climbs one row pitch on met3, so met2 takes the same height in all of them.
    The wires that run farthest sideways go along the top row and climb where they leave
    met2; the others first run away from their gate on the lowest row, climb, and come back
    on the row above, the fold making up their shorter run."""
    low, high, top = rows
    climb = snap(high - low)
    reach = max(abs(ends[net].x - starts[net].x) for net in starts)
    lengths, folds, runs = {}, {}, []
    for net, start in starts.items():
        end = ends[net]
        run = end.x - start.x
        fold = snap((reach - abs(run)) / 2)
        if abs(2 * fold + abs(run) - reach) > 1e-6:
            raise LayoutError(f"{net}: a fold of {(reach - abs(run)) / 2:.4f} um is off the grid")
        if fold > 0:
            turn = snap(start.x - math.copysign(fold, run))
            points = [(start.x, start.y), (start.x, low), (turn, low), (turn, high), (end.x, high), (end.x, end.y)]
            folds[net] = (min(turn, end.x), max(turn, end.x))
        else:
            points = [(start.x, start.y), (start.x, top - climb), (start.x, top), (end.x, top), (end.x, end.y)]
            runs.append((min(start.x, end.x), max(start.x, end.x)))
        layers = ["met2"] + ["met3"] * (len(points) - 3) + ["met2"]
        lengths[net] = polyline(cell, points, layers)
        via1(cell, end.x, end.y)
        lengths[net]["via1"] = 1

    # equal wires, and rows that meet no other net's via
    first = next(iter(lengths.values()))
    for net, length in lengths.items():
        if any(abs(length[key] - first[key]) > 1e-6 for key in first):
            raise LayoutError(f"gate wires differ: {net} {length}, against {first}")
    keep = PAD2 + S3
    for net, (left, right) in folds.items():
        vias = [starts[other].x for other in starts if other != net]
        vias += [ends[other].x for other in folds if other != net]
        if any(left - keep < x < right + keep for x in vias):
            raise LayoutError(f"the fold of {net} runs into another wire")
    runs.sort()
    if any(right + keep > left for (_, right), (left, _) in zip(runs, runs[1:])):
        raise LayoutError("the straight gate wires overlap on the top row")
    return lengths


def via_column(cell, x, y):
    """via, via2 and via3 stacked from met1 to met4, with their met2 and met3 pads."""
    square(cell, "via", x, y, VIA1)
    square(cell, "met2", x, y, PAD2)
    square(cell, "via2", x, y, VIA2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "via3", x, y, VIA3)


def ring(cell, box):
    """A p+ tap ring with li1, mcon and met1 round box, RING_GAP outside it; returns the box
    through the middle of its sides."""
    offset = RING_GAP + RAIL_H / 2
    left, bottom = snap(box.left - offset), snap(box.bottom - offset)
    right, top = snap(box.right + offset), snap(box.top + offset)
    for layer, half in (("tap", TAP_H / 2), ("psdm", TAP_H / 2 + IMPLANT), ("li1", LICON / 2), ("met1", RAIL_H / 2)):
        for y in (bottom, top):
            rect(cell, layer, left - half, y - half, right + half, y + half)
        for x in (left, right):
            rect(cell, layer, x - half, bottom - half, x + half, top + half)
    # contacts: the horizontal sides take the corners
    for size, pitch, margin, layer in ((LICON, LICON_PITCH, 0.12, "licon"), (MCON, MCON_PITCH, 0.1, "mcon")):
        for y in (bottom, top):
            for x in centres(right - left - 2 * 0.2, size, pitch, 0):
                square(cell, layer, left + 0.2 + x, y, size)
        for x in (left, right):
            for y in centres(top - bottom - 2 * 0.4, size, pitch, 0):
                square(cell, layer, x, bottom + 0.4 + y, size)
    return db.DBox(left, bottom, right, top)


def clear_of(generator, trans, box, straps):
    """Stop if a met4 shape of the placed generator other than straps overlaps box."""
    layout = generator.layout()
    for shape in generator.shapes(layout.layer(*LAYERS["met4"])).each():
        placed_box = shape.dbox.transformed(trans)
        if placed_box.overlaps(box) and not any(placed_box == strap for strap in straps):
            raise LayoutError(f"a supply connection at {box} meets the generator's met4 at {placed_box}")


def input_core(layout):
    """gp_input_core: gp_phase_gen under gp_input_switches, mirrored about its diagonal so
    that the phase outputs face the switch gates, with the gate wires in the gap between, a ptap
    ring round the generator and the decoupling block gp_decap under it. The clock inputs cross
    the block on met3 to the core's bottom edge."""
    _, parts = subcircuit("gp_input_core.spice", CORE)
    generator_name, generator_nets = placed(parts, "gp_phase_gen", "gp_phase_gen.spice")
    switches_name, switches_nets = placed(parts, SWITCHES, "gp_input_switches.spice")
    _, decap_nets = placed(parts, DECAP, "gp_decap.spice")
    generator = phase_gen(layout)
    switches = switch_bank(layout)
    decap = Decap()
    supplies = {decap_nets[decap.vdd]: generator_nets.get("vdd"), decap_nets[decap.vss]: generator_nets.get("vss")}
    if any(outside != inside for outside, inside in supplies.items()):
        raise LayoutError(f"{DECAP} is joined to the generator's vdd and vss, the schematic ties it to {sorted(supplies)}")
    layout.update()
    top = layout.create_cell(CORE)

    # generator turned, phase outputs along its top edge and clock inputs along its bottom edge
    turn = db.DTrans(db.DTrans.M45)
    generator_box = generator.dbbox().transformed(turn)
    outputs = {net: turn * point for net, point in generator.outputs.items()}
    if any(abs(point.y - generator_box.top) > 1e-6 for point in outputs.values()):
        raise LayoutError("the phase outputs do not end on the generator's edge")
    gates = switches.gates
    if set(gates) != set(outputs):
        raise LayoutError(f"phases {sorted(outputs)} against switch gates {sorted(gates)}")
    inputs = {}
    for shape in generator.shapes(layout.layer(*LAYERS["met3_label"])).each():
        if shape.is_text():
            inputs[shape.dtext.string] = turn * db.DPoint(shape.dtext.x, shape.dtext.y)
    if len(inputs) != 4 or any(abs(point.y - generator_box.bottom) > 0.5 for point in inputs.values()):
        raise LayoutError(f"clock inputs {sorted(inputs)} are not the generator's four met3 pins on its edge")

    # switches centred so the two outermost wires run equally far
    offsets = [gates[net].x - outputs[net].x for net in outputs]
    shift = snap(-(max(offsets) + min(offsets)) / 2)
    low = snap(generator_box.top + ROW_START)
    high = snap(low + ROW_PITCH)
    row = snap(high + ROW_GAP)
    pins_y = {round(point.y, 4) for point in gates.values()}
    if len(pins_y) != 1:
        raise LayoutError("the switch gate pins are not in one line")
    lift = snap(row + GATE_RISE - pins_y.pop())
    switches_box = switches.dbbox().moved(db.DVector(shift, lift))

    # decoupling centred under the generator, beyond the ring; the two inputs of a pair lie 0.3 um
    # apart, so each steps SPREAD aside, away from its partner, before crossing the block
    outside = RING_GAP + RAIL_H / 2 + TAP_H / 2 + IMPLANT
    decap_left = snap(generator_box.center().x - decap.width / 2)
    decap_bottom = snap(generator_box.bottom - RING_GAP - RAIL_H - DECAP_GAP - decap.height)
    order = sorted(inputs, key=lambda pin: inputs[pin].x)
    lanes = {}
    for left, right in (order[0:2], order[2:4]):
        if inputs[right].x - inputs[left].x > 2 * SPREAD:
            raise LayoutError(f"clock inputs {left} and {right} are not a pair side by side")
        lanes[left] = snap(inputs[left].x - SPREAD)
        lanes[right] = snap(inputs[right].x + SPREAD)
    decap_cell = decap.draw(layout, [x - decap_left for x in lanes.values()])
    decap_box = db.DBox(decap_left, decap_bottom, decap_left + decap.width, decap_bottom + decap.height)

    # core origin at the lower left
    boxes = (generator_box.enlarged(db.DVector(outside, outside)), switches_box, decap_box)
    corner = db.DVector(-min(box.left for box in boxes), -min(box.bottom for box in boxes))
    generator_trans = db.DTrans(corner) * turn
    switches_trans = db.DTrans(corner + db.DVector(shift, lift))
    decap_trans = db.DTrans(corner + db.DVector(decap_left, decap_bottom))
    top.insert(db.DCellInstArray(generator.cell_index(), generator_trans))
    top.insert(db.DCellInstArray(switches.cell_index(), switches_trans))
    top.insert(db.DCellInstArray(decap_cell.cell_index(), decap_trans))
    rows = [snap(y + corner.y) for y in (low, high, row)]
    starts = {net: generator_trans * point for net, point in generator.outputs.items()}
    ends = {net: switches_trans * point for net, point in gates.items()}
    top.lengths = gate_wires(top, starts, ends, rows)
    top.generator = generator
    top.decap = decap
    placed_generator = generator.dbbox().transformed(generator_trans)
    band = ring(top, placed_generator)
    canvas = Canvas(layout, top)

    # vss: the generator's strap up its left side to the bottom plate of the array
    vss_straps = [box.transformed(generator_trans) for box in generator.vss_straps]
    vdd_straps = [box.transformed(generator_trans) for box in generator.vdd_straps]
    strap = max(vss_straps, key=lambda box: box.top)
    ground = switches.ground.transformed(switches_trans)
    if not (ground.left <= strap.left and strap.left + W4 <= ground.right):
        raise LayoutError("the generator's vss strap does not reach the array's bottom plate")
    rect(top, "met4", strap.left, strap.bottom, strap.left + W4, ground.top)
    field(canvas, "via3", (strap.left, ground.bottom, strap.left + W4, ground.top))
    via_column(top, strap.left + W4 / 2, band.top)

    # decoupling: each side column up and across into the generator's strap on that side
    joins = {}
    for column, straps, edge in ((decap_cell.vss_column, vss_straps, "left"), (decap_cell.vdd_column, vdd_straps, "right")):
        column = column.transformed(decap_trans)
        sides = [box for box in straps if box.height() > box.width()]
        if not sides:
            raise LayoutError(f"the generator has no upright met4 strap of the supply on its {edge}")
        side = min(sides, key=lambda box: box.left) if edge == "left" else max(sides, key=lambda box: box.right)
        # the join abuts the strap's end, so that no corner of it meets the strap's own corner
        up = db.DBox(column.left, column.top - 1.0, column.right, side.bottom)
        across = db.DBox(min(column.left, side.left), column.top + 0.5, max(column.right, side.right), side.bottom)
        for box in (up, across):
            clear_of(generator, generator_trans, box, straps)
            rect(top, "met4", box.left, box.bottom, box.right, box.top)
        joins[edge] = across
    # the ring's left side to vss where the vss join crosses it
    across = joins["left"]
    if not across.left + 0.3 <= band.left <= across.right - 0.3:
        raise LayoutError("the vss join does not cross the ptap ring")
    for y in (band.bottom, snap(band.bottom + 1.0)):
        if across.bottom + 0.3 <= y <= across.top - 0.3:
            via_column(top, band.left, y)

    # clock inputs down to the core's bottom edge across the decoupling block
    step = snap(decap_bottom + decap.height + DECAP_GAP / 2 + corner.y)
    for pin, point in inputs.items():
        x, lane = snap(point.x + corner.x), snap(lanes[pin] + corner.x)
        rect(top, "met3", x - W3 / 2, step - W3 / 2, x + W3 / 2, snap(point.y + corner.y + 0.2))
        rect(top, "met3", min(x, lane) - W3 / 2, step - W3 / 2, max(x, lane) + W3 / 2, step + W3 / 2)
        rect(top, "met3", lane - W3 / 2, 0, lane + W3 / 2, step + W3 / 2)
        label(top, "met3_label", generator_nets.get(pin, pin), lane, 0.3)

    layout.update()
    if abs(switches.dbbox().transformed(switches_trans).right - top.dbbox().right) > 1e-6:
        raise LayoutError("the rf feed does not reach the core's right edge")
    top.routes = switches.routes

    promote_labels(top, generator, generator_trans, generator_name, generator_nets)
    promote_labels(top, switches, switches_trans, switches_name, switches_nets)
    return top


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)


def resistances(core):
    """Print the rf and path routes' resistance and stop when one exceeds ROUTE_LIMIT."""
    routes = core.routes
    print(f"series resistance by the kit's sheet and via values, limit {ROUTE_LIMIT} ohm:")
    worst = []
    for name, pieces in routes["rf"].items():
        total = sum(value for _, value in pieces)
        worst.append((total, f"rf to {name}"))
        print(f"  rf pin to {name}'s drain strap: {total:.3f} ohm (" +
              ", ".join(f"{what} {value:.3f}" for what, value in pieces) + ")")
    print("  the feed enters the rf bar at its right end, so the switches further left see more of it")
    for path, route in routes["paths"].items():
        worst.append((route["weighted"], f"{path} to its array"))
        row, column = route["unit"]
        print(f"  {path} source strap to its four units: {route['weighted']:.3f} ohm, current-weighted; "
              f"{route['farthest']:.3f} ohm to the farthest (row {row}, column {column} from the top left)")
    values = [route["weighted"] for route in routes["paths"].values()]
    print(f"  the four trunks are alike ({next(iter(routes['paths'].values()))['trunk_um']:.1f} um of met3 and met4); "
          f"the paths' units lie in different rows, so their taps differ in height and their "
          f"current-weighted values by {max(values) - min(values):.3f} ohm")
    over = [what for value, what in worst if value > ROUTE_LIMIT]
    if over:
        raise LayoutError(f"over {ROUTE_LIMIT} ohm: {', '.join(over)}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    try:
        core = input_core(layout)
        resistances(core)
        for cell in (core.generator, core):
            path = OUT / f"{cell.name}.gds"
            write(cell, path)
            box = cell.dbbox()
            print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
        print("clock wires of gp_phase_gen:")
        for net, parts in core.generator.lengths.items():
            print(f"  {net}: " + ", ".join(f"{k} {v:.2f}" for k, v in parts.items()))
        print("gate wires of gp_input_core:")
        for net, parts in sorted(core.lengths.items()):
            print(f"  {net}: met2 {parts['met2']:.3f}, met3 {parts['met3']:.3f}, "
                  f"{parts['via2']} via2, {parts['via1']} via1")
        decap = core.decap
        print(f"{DECAP}: {2 * decap.pairs} rows of {decap.nf} fingers of {decap.finger:g} by {decap.l:g} um, "
              f"{decap.gate_area:.0f} um2 of gate, {decap.width:.2f} x {decap.height:.2f} um")
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
