# =============================================================================
# ota34_core.py  layout of OTA34, its VO common-mode loop and C2
# =============================================================================

import os
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = Path(os.environ.get("KLAYOUT_PATH", PDK_ROOT / "ihp-sg13g2/libs.tech/klayout"))
sys.path += [str(KLAYOUT_PATH / "python"), str(KLAYOUT_PATH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/ota34_core.gds"
KIT_CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# -----------------------------------------------------------------------------
# Device sizes, as in cells/ota34_core.sp, cells/unit_pair.sp and cells/cmfb.sp
# -----------------------------------------------------------------------------
#  name               w         l         ng
SIZES = {
    "pair_resistor":  ("1u",    "3.27u",  None),    # unit_pair xr1 xr2
    "pair_tail":      ("40u",   "1u",     8),       # unit_pair xmt
    "sense_resistor": ("1u",    "11.4u",  None),    # cmfb xr1..xr4
    "sense_tail":     ("20u",   "1u",     4),       # cmfb xmt1 xmt2
    "cascode":        ("40u",   "0.5u",   8),       # cmfb xmcx xmcc
    "diode":          ("20u",   "0.5u",   5),       # cmfb xmd xmx
    "load_fixed":     ("248u",  "0.5u",   62),      # xlfp xlfn, two halves each
    "load_control":   ("64u",   "0.5u",   16),      # xlcp xlcn, two halves each
    "c2":             ("23.4u", "23.4u",  None),    # xc2p xc2n, two units each
}

# -----------------------------------------------------------------------------
# Layers and cuts
# -----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),    "GatPoly": (5, 0),    "Cont":    (6, 0),    "pSD":       (14, 0),
    "NWell":     (31, 0),   "TGO":     (44, 0),   "Metal1":  (8, 0),    "Via1":      (19, 0),
    "Metal2":    (10, 0),   "Via2":    (29, 0),   "Metal3":  (30, 0),   "Via3":      (49, 0),
    "Metal4":    (50, 0),   "Via4":    (66, 0),   "Metal5":  (67, 0),   "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = 25                      # label datatype on each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
#  cut          size   space  enclosure
CUT_RULES = {
    "Via1":    (0.19,  0.29,  0.05),
    "Via2":    (0.19,  0.29,  0.05),
    "Via3":    (0.19,  0.29,  0.05),
    "Via4":    (0.19,  0.29,  0.05),
    "TopVia1": (0.42,  0.52,  0.42),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota34_core")


def um(value):
    return float(value.rstrip("u"))


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], TEXT)).insert(db.DText(text, x, y))


def cuts(layer, x1, y1, x2, y2):
    """As many cuts as fit in a box, centred in it."""
    size, space, _ = CUT_RULES[layer]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def cut(layer, x, y):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(bottom, upper, x1, y1, x2, y2):
    """Metal and cuts over one box, from one metal up to another."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        margin = CUT_RULES[CUTS[level]][2]
        cuts(CUTS[level], min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin)


def pcell(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(db.DVector(x, y)) * (db.DTrans.M0 if mirror else db.DTrans.R0)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def half(size):
    w, l, ng = size
    return f"{um(w) / 2:g}u", l, ng // 2


# -----------------------------------------------------------------------------
# npn13G2
# -----------------------------------------------------------------------------
# The kit's fixed cell, since generated npn13G2 layouts fail the DRC deck. Its
# p+ ring gets contacts and Metal1 here, so every transistor ties the substrate.

kit = db.Layout()
kit.read(str(KIT_CELLS))
npn_cell = layout.create_cell("npn13G2")
npn_cell.copy_tree(kit.cell("npn13G2"))


def npn(x, y):
    top.insert(db.DCellInstArray(npn_cell.cell_index(), db.DTrans(x, y)))

    # contacted ring; neighbouring rings overlap in Metal1
    for sign in (-1, 1):
        rect("Metal1", x + sign * 2.7, y - 3.08, x + sign * 3.2, y + 3.53)
        for k in range(12):
            rect("Cont", x + sign * 2.9 - 0.08, y - 2.93 + k * 0.54, x + sign * 2.9 + 0.08, y - 2.77 + k * 0.54)
    for y1, y2 in ((-3.08, -2.68), (3.13, 3.53)):
        rect("Metal1", x - 3.1, y + y1, x + 3.1, y + y2)
        for k in range(9):
            middle = y + (y1 + y2) / 2
            rect("Cont", x - 2.24 + k * 0.54, middle - 0.08, x - 2.08 + k * 0.54, middle + 0.08)


# -----------------------------------------------------------------------------
# MOS transistors
# -----------------------------------------------------------------------------
# Local frame: the active area runs from y = 0 to the finger width, the gates
# are joined below it, and the sources run up past it to a tap rail or join a
# Metal2 bar. flip mirrors the frame about y0.

class Transistor:
    def __init__(self, kind, size, x0, y0, flip=False, rail=(0.5, 0.9), sources="rail"):
        w, l, ng = size
        self.flip, self.y0 = flip, y0
        self.finger, self.length = um(w) / ng, um(l)
        # Fingers off the 10 nm grid come out of the PCell without contacts.
        assert abs(self.finger * 100 - round(self.finger * 100)) < 1e-6, f"{kind} {w}/{ng}: finger off the 10 nm grid"
        pitch = self.length + 0.38
        pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x0, y0, mirror=flip)
        self.strips = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
        gates = [x0 + 0.34 + i * pitch for i in range(ng)]
        self.x0, self.x1 = x0, x0 + ng * pitch + 0.3
        height = self.finger

        # gates
        self.gate_span = (gates[0], gates[-1] + self.length)
        self.box("GatPoly", *self.gate_span[:1], -0.62, self.gate_span[1], -0.18)
        for gate in gates:
            middle = gate + self.length / 2
            self.box("Cont", middle - 0.08, -0.48, middle + 0.08, -0.32)
        self.box("Metal1", self.gate_span[0], -0.54, self.gate_span[1], -0.26)
        self.gate_y = self.y(-0.4)

        # drains
        self.drain_y = self.y(height - 1.0)
        self.drain_span = self.bar(self.strips[1::2], height - 1.0)

        # sources
        if sources == "rail":
            for strip in self.strips[0::2]:
                self.box("Metal1", strip - 0.08, height, strip + 0.08, height + rail[1])
        else:
            self.source_y = self.y(1.0)
            self.source_span = self.bar(self.strips[0::2], 1.0)
        self.rail = (self.y(height + rail[0]) + self.y(height + rail[1])) / 2

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    def box(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.y(y1), x2, self.y(y2))

    def bar(self, strips, local):
        """A Metal2 bar across the given strips, two vias on each."""
        for strip in strips:
            self.box("Metal1", strip - 0.145, local - 0.35, strip + 0.145, local + 0.35)
            cut("Via1", strip, self.y(local - 0.205))
            cut("Via1", strip, self.y(local + 0.205))
        span = (strips[0] - 0.2, strips[-1] + 0.2)
        self.box("Metal2", span[0], local - 0.35, span[1], local + 0.35)
        return span

    def gate_vias(self):
        cuts("Via1", self.gate_span[0] + 0.1, self.gate_y - 0.095, self.gate_span[1] - 0.1, self.gate_y + 0.095)


def width(size):
    w, l, ng = size
    return ng * (um(l) + 0.38) + 0.3


def tap_rail(y, x1, x2, nwell=False):
    """A Metal1 rail on a contacted tap: p+ to the substrate, or n+ in the well."""
    rect("Activ", x1, y - 0.2, x2, y + 0.2)
    rect("Metal1", x1, y - 0.2, x2, y + 0.2)
    if not nwell:
        rect("pSD", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    count = int((x2 - x1 - 0.36) // 0.5) + 1
    first = (x1 + x2) / 2 - (count - 1) * 0.25
    for k in range(count):
        rect("Cont", first + k * 0.5 - 0.08, y - 0.08, first + k * 0.5 + 0.08, y + 0.08)


# -----------------------------------------------------------------------------
# Unit tiles: two npn13G2, their degeneration and the tail
# -----------------------------------------------------------------------------
# A tile is 12.6 um wide. Rows lie either side of a channel at y = 0 that holds
# the Metal3 buses, each 0.7 um high, and the npn rings stop 2.6 um from it.
# Straps of the two rows cross the channel 0.8 um apart, so they never meet.

TILE = 12.6
RING = 2.6
CHANNEL = {"v2p": -1.5, "vop": -0.5, "von": 0.5, "v2n": 1.5,
           "sp":  -2.0, "xc":  -1.0, "vcm": 0.0, "cc":  1.0, "sn": 2.0}
taps = {}                      # bus: x of everything that lands on it


def land(net, x, layer="Via2"):
    taps.setdefault(net, []).append(x)
    cuts(layer, x - 0.095 if layer == "Via2" else x - 0.3, CHANNEL[net] - 0.3,
         x + 0.095 if layer == "Via2" else x + 0.3, CHANNEL[net] + 0.3)


def tile(x, upper, resistor, tail, left, right):
    """left and right are (base net, collector net) of the two transistors."""
    side = 1 if upper else -1
    y_npn = RING + 3.13 if upper else -RING - 3.58
    strap = 2.4 if upper else 1.6
    length = um(SIZES[resistor][1])

    # distances from the channel
    body = (RING + 7.43, RING + 7.43 + length)
    near, far = body[0] - 0.28, body[1] + 0.28       # resistor head centres
    active_edge = far + 1.85                         # tap rail in between

    for place, (base, collector) in ((x + TILE / 4, left), (x + 3 * TILE / 4, right)):
        npn(place, y_npn)

        # base and collector out to their buses
        rect("Metal2", place - strap - 0.19, y_npn - 1.26, place + 0.9, y_npn - 1.03)
        rect("Metal2", place - 0.9, y_npn + 1.015, place + strap + 0.19, y_npn + 1.245)
        for dx in (-0.65, -0.2, 0.25):
            rect("Via1", place + dx - 0.095, y_npn - 1.24, place + dx + 0.095, y_npn - 1.05)
            rect("Via1", place - dx - 0.095, y_npn + 1.035, place - dx + 0.095, y_npn + 1.225)
        for x_strap, net, start in ((place - strap, base, y_npn - 1.26), (place + strap, collector, y_npn + 1.245)):
            rect("Metal2", x_strap - 0.19, start, x_strap + 0.19, CHANNEL[net] - side * 0.35)
            land(net, x_strap)

        # emitter to the near resistor head
        head = side * near
        for dx in (-0.205, 0.205):
            cut("Via2", place + dx, y_npn)
            cut("Via1", place + dx, head)
            cut("Via2", place + dx, head)
        rect("Metal2", place - 0.45, head - 0.15, place + 0.45, head + 0.15)
        rect("Metal3", place - 0.45, head + 0.15 * side, place + 0.45, y_npn - 0.25 * side)

        # resistor, far head to the tail drain
        pcell("rppd", {"w": SIZES[resistor][0], "l": SIZES[resistor][1]},
              place - um(SIZES[resistor][0]) / 2, body[0] if upper else -body[1])
        head = side * far
        for dx in (-0.205, 0.205):
            cut("Via1", place + dx, head)
        rect("Metal2", place - 0.45, head - 0.15 * side, place + 0.45, side * (active_edge + 1.35))

    # tail
    size = SIZES[tail]
    assert width(size) < TILE - 0.9, f"{tail} is wider than its tile"
    mos = Transistor("nmosHV", size, x + (TILE - width(size)) / 2, side * (active_edge + um(size[0]) / size[2]), flip=upper)
    rect("Metal2", min(mos.drain_span[0], x + TILE / 4 - 0.45), mos.drain_y - 0.35,
         max(mos.drain_span[1], x + 3 * TILE / 4 + 0.45), mos.drain_y + 0.35)
    return mos


# -----------------------------------------------------------------------------
# Unit pair array and the sense pairs
# -----------------------------------------------------------------------------
# Each row holds V2 units at 0, 2, 3, 5 and VO units at 1, 4, so both groups
# have their centroid at the array centre; alternate tiles swap their halves.

V2_PAIR = (("v2p", "von"), ("v2n", "vop"))
VO_PAIR = (("vop", "vop"), ("von", "von"))
ORDER = ["v2", "vo", "v2", "v2", "vo", "v2"]
ARRAY = len(ORDER) * TILE
CENTRE = ARRAY / 2
SENSE_X = ARRAY + 3.0
VTN_X = ARRAY + 1.5            # vtn riser between the array and the sense pairs

tails = {}
for upper in (False, True):
    row = []
    for k, group in enumerate(ORDER):
        first, second = V2_PAIR if group == "v2" else VO_PAIR
        if (k + upper) % 2:
            first, second = second, first
        row.append(tile(k * TILE, upper, "pair_resistor", "pair_tail", first, second))
    tails[upper] = row
    sense = ("sn", "xc") if upper else ("sp", "xc"), ("vcm", "cc")
    tails["sense", upper] = [tile(SENSE_X, upper, "sense_resistor", "sense_tail", *sense)]


def tail_row(row, x1, x2):
    """Tap rail, thick-oxide cover and vtn bus of one row of tails."""
    rail, gate_y = row[0].rail, row[0].gate_y
    tap_rail(rail, x1, x2)
    rect("TGO", x1 - 0.4, row[0].y(-0.92), x2 + 0.4, rail + (0.5 if rail < 0 else -0.5))
    rect("Metal2", min(x1, VTN_X - 0.3), gate_y - 0.2, max(x2, VTN_X + 0.3), gate_y + 0.2)
    for mos in row:
        mos.gate_vias()
    stack("Metal2", "Metal4", VTN_X - 0.3, gate_y - 0.3, VTN_X + 0.3, gate_y + 0.3)
    return rail, gate_y


def ring_ties(x1, x2, rail, upper):
    """Metal1 from the npn rings to the tap rail, and across the channel."""
    for j in range(int(round((x2 - x1) / (TILE / 2))) + 1):
        x = min(max(x1 + j * TILE / 2, x1 + 0.2), x2 - 0.2)
        rect("Metal1", x - 0.2, (RING + 6.56) * (1 if upper else -1), x + 0.2, rail)
        rect("Metal1", x - 0.2, -RING - 0.1, x + 0.2, RING + 0.1)


gates = []
for upper in (False, True):
    for row, x1 in ((tails[upper], 0.0), (tails["sense", upper], SENSE_X)):
        rail, gate_y = tail_row(row, x1, x1 + len(row) * TILE)
        ring_ties(x1, x1 + len(row) * TILE, rail, upper)
        gates.append(gate_y)
    ring_side = (RING + 6.51) * (1 if upper else -1)
    rect("Metal1", ARRAY - 0.4, ring_side - 0.2, SENSE_X + 0.4, ring_side + 0.2)
rect("Metal4", VTN_X - 0.3, min(gates) - 0.3, VTN_X + 0.3, max(gates) + 0.3)


def riser(x, start, net, reach):
    """A Metal4 riser into the channel that lands on the bus of net. It runs
    on, unconnected, to the depth of reach, where its mirror twin lands."""
    end = CHANNEL[reach] + (0.35 if CHANNEL[reach] > start else -0.35)
    rect("Metal4", x - 0.4, start, x + 0.4, end)
    land(net, x, "Via3")


# -----------------------------------------------------------------------------
# PMOS loads
# -----------------------------------------------------------------------------
# Two rows share one vdd rail. The halves of each load sit on a diagonal, and
# the vop routing mirrors the von routing about the array centre.

LOAD_GAP = 2.0                 # vpb link between the two fixed loads
LOAD_BOTTOM = 24.0             # lower row, gate side of the active area
fixed, control = half(SIZES["load_fixed"]), half(SIZES["load_control"])
finger = um(fixed[0]) / fixed[2]
assert finger == um(control[0]) / control[2], "both loads need one finger width to share the rail"
places = [CENTRE - LOAD_GAP / 2 - width(fixed) - 1.2 - width(control), CENTRE - LOAD_GAP / 2 - width(fixed),
          CENTRE + LOAD_GAP / 2, CENTRE + LOAD_GAP / 2 + width(fixed) + 1.2]
kinds = ["control", "fixed", "fixed", "control"]
left_edge, right_edge = places[0] - 1.2, places[3] + width(control) + 1.2
load_rail = LOAD_BOTTOM + finger + 0.9
load_top = LOAD_BOTTOM + 2 * finger + 1.8

loads = {}
for upper, nets in ((False, ("vop", "vop", "von", "von")), (True, ("von", "von", "vop", "vop"))):
    for column, (place, kind, net) in enumerate(zip(places, kinds, nets)):
        size = control if kind == "control" else fixed
        mos = Transistor("pmosHV", size, place, load_top if upper else LOAD_BOTTOM, flip=upper, rail=(0.7, 1.1))
        mos.gate_vias()
        loads[upper, column] = mos, net
tap_rail(load_rail, places[0], places[3] + width(control), nwell=True)
rect("NWell", left_edge - 0.4, LOAD_BOTTOM - 0.62, right_edge + 0.4, load_top + 0.62)
rect("TGO", left_edge - 0.4, LOAD_BOTTOM - 0.62, right_edge + 0.4, load_top + 0.62)

# gates: vpb in the middle, ctl at both ends and over the top
for upper in (False, True):
    row = [loads[upper, column][0] for column in range(4)]
    rect("Metal2", row[1].gate_span[0], row[1].gate_y - 0.2, row[2].gate_span[1], row[1].gate_y + 0.2)
    rect("Metal2", left_edge - 0.2, row[0].gate_y - 0.2, row[0].gate_span[1], row[0].gate_y + 0.2)
    rect("Metal2", row[3].gate_span[0], row[3].gate_y - 0.2, right_edge + 0.2, row[3].gate_y + 0.2)
vpb_low, vpb_high = loads[False, 1][0].gate_y, loads[True, 1][0].gate_y
ctl_low, ctl_high = loads[False, 0][0].gate_y, loads[True, 0][0].gate_y
rect("Metal2", CENTRE - 0.2, vpb_low - 0.2, CENTRE + 0.2, vpb_high + 0.2)
CTL_Y = ctl_high + 1.2
rect("Metal3", left_edge - 0.3, CTL_Y - 0.3, right_edge + 0.3, CTL_Y + 0.3)
for x in (left_edge, right_edge):
    rect("Metal2", x - 0.2, ctl_low - 0.2, x + 0.2, CTL_Y + 0.3)
    cuts("Via2", x - 0.095, CTL_Y - 0.2, x + 0.095, CTL_Y + 0.2)

# drains: one riser per half, placed from the half's left edge
RISERS = {(False, "control"): 2.32, (True, "control"): 4.52, (False, "fixed"): 11.78, (True, "fixed"): 16.78}
for (upper, column), (mos, net) in loads.items():
    mirrored = min(column, 3 - column)
    x = places[mirrored] + RISERS[upper, kinds[column]]
    x = x if column < 2 else ARRAY - x
    stack("Metal2", "Metal4", x - 0.4, mos.drain_y - 0.35, x + 0.4, mos.drain_y + 0.35)
    riser(x, mos.drain_y, net, reach="vop")

# -----------------------------------------------------------------------------
# Cascodes and diodes of the common-mode loop
# -----------------------------------------------------------------------------
# The cascodes face each other across the channel ends of xc and cc, and the
# two diodes above them reach down to their drains on Metal4.

CASCODE_X = SENSE_X + TILE + 2.0
cascode, diode = SIZES["cascode"], SIZES["diode"]
cascode_finger = um(cascode[0]) / cascode[2]
VCAS_X = CASCODE_X + width(cascode) + 0.8
cascodes = {}
for upper, drain, source in ((False, "x", "xc"), (True, "ctl", "cc")):
    mos = Transistor("nmosHV", cascode, CASCODE_X, (3.0 + cascode_finger) * (1 if upper else -1), flip=upper, sources="bar")
    x = mos.source_span[0] + 0.6
    cuts("Via2", x - 0.2, mos.source_y - 0.095, x + 0.2, mos.source_y + 0.095)
    rect("Metal3", x - 0.35, mos.source_y + (0.3 if upper else -0.3), x + 0.35, CHANNEL[source] + (-0.35 if upper else 0.35))
    taps[source].append(x)
    rect("TGO", mos.x0 - 0.4, mos.y(-0.92), mos.x1 + 0.4, mos.y(cascode_finger + 0.52))
    rect("Metal2", mos.gate_span[0], mos.gate_y - 0.2, VCAS_X + 0.2, mos.gate_y + 0.2)
    mos.gate_vias()
    cascodes[drain] = mos
rect("Metal2", VCAS_X - 0.2, cascodes["x"].gate_y, VCAS_X + 0.2, cascodes["ctl"].gate_y)

DIODE_BOTTOM = 11.5
diodes = {}
for k, net in enumerate(("ctl", "x")):
    mos = Transistor("pmosHV", diode, CASCODE_X + k * (width(diode) + 2.4), DIODE_BOTTOM, rail=(0.7, 1.1))
    mos.gate_vias()
    link = mos.x1 + 0.7
    rect("Metal2", mos.gate_span[0], mos.gate_y - 0.2, link + 0.2, mos.gate_y + 0.2)
    rect("Metal2", mos.drain_span[0], mos.drain_y - 0.35, link + 0.2, mos.drain_y + 0.35)
    rect("Metal2", link - 0.2, mos.gate_y, link + 0.2, mos.drain_y)
    diodes[net] = mos
diode_rail = diodes["ctl"].rail
diode_right = CASCODE_X + 2 * width(diode) + 2.4
tap_rail(diode_rail, CASCODE_X, diode_right, nwell=True)
rect("NWell", CASCODE_X - 1.0, DIODE_BOTTOM - 0.62, diode_right + 1.5, diode_rail + 0.9)
rect("TGO", CASCODE_X - 1.0, DIODE_BOTTOM - 0.62, diode_right + 1.5, diode_rail + 0.9)

# diode drains down to the cascodes; x turns across to its diode
DIODE_RISERS = {"ctl": CASCODE_X + 2.3, "x": CASCODE_X + 4.3}
for net, mos in diodes.items():
    x, below = DIODE_RISERS[net], cascodes[net]
    landing = x if net == "ctl" else mos.drain_span[0] + 0.6
    stack("Metal2", "Metal4", x - 0.4, below.drain_y - 0.35, x + 0.4, below.drain_y + 0.35)
    stack("Metal2", "Metal4", landing - 0.4, mos.drain_y - 0.35, landing + 0.4, mos.drain_y + 0.35)
    rect("Metal4", x - 0.4, below.drain_y, x + 0.4, mos.drain_y + 0.35)
    rect("Metal4", x - 0.4, mos.drain_y - 0.35, landing + 0.4, mos.drain_y + 0.35)

# ctl up to the load gates
x = DIODE_RISERS["ctl"]
rect("Metal4", x - 0.4, diodes["ctl"].drain_y, x + 0.4, CTL_Y + 0.3)
stack("Metal3", "Metal4", x - 0.4, CTL_Y - 0.3, x + 0.4, CTL_Y + 0.3)
rect("Metal3", right_edge, CTL_Y - 0.3, x + 0.4, CTL_Y + 0.3)

# vdd across to the load rail
VDD_X, VDD_Y = CASCODE_X + 0.6, load_rail + 1.1
load_tap = places[3] + width(control) - 0.6
stack("Metal1", "Metal3", VDD_X - 0.3, diode_rail - 0.2, VDD_X + 0.3, diode_rail + 0.2)
stack("Metal1", "Metal3", load_tap - 0.3, load_rail - 0.2, load_tap + 0.3, load_rail + 0.2)
rect("Metal3", VDD_X - 0.3, diode_rail, VDD_X + 0.3, VDD_Y + 0.3)
rect("Metal3", load_tap - 0.3, load_rail, load_tap + 0.3, VDD_Y + 0.3)
rect("Metal3", load_tap - 0.3, VDD_Y - 0.3, VDD_X + 0.3, VDD_Y + 0.3)

# -----------------------------------------------------------------------------
# C2
# -----------------------------------------------------------------------------
# Each side is two units, v2p outside and v2n inside, on one vss bottom plate.
# The v2p risers run on to the v2n bus so that both sides cross the same buses.

unit_w, unit_l = um(SIZES["c2"][0]) / 2, um(SIZES["c2"][1])
CAP_GAP = 1.5
CAP_TOP = -25.6
LANDING = CAP_TOP + 2.4
span = 4 * unit_w + 3 * CAP_GAP
for k, net in enumerate(("v2p", "v2n", "v2n", "v2p")):
    x = CENTRE - span / 2 + k * (unit_w + CAP_GAP)
    pcell("cmim", {"w": f"{unit_w:g}u", "l": f"{unit_l:g}u"}, x, CAP_TOP - unit_l)
    middle = x + unit_w / 2
    rect("TopMetal1", middle - 1.2, CAP_TOP - 1.0, middle + 1.2, LANDING + 1.2)
    stack("Metal4", "TopMetal1", middle - 1.2, LANDING - 1.2, middle + 1.2, LANDING + 1.2)
    riser(middle, LANDING, net, reach="v2n")
rect("Metal5", CENTRE - span / 2 - 0.6, CAP_TOP - unit_l - 0.6, CENTRE + span / 2 + 0.6, CAP_TOP + 0.6)

# bottom plate to the vss rail of the lower row
lower_rail = tails[False][0].rail
stack("Metal1", "Metal4", CENTRE - 0.3, lower_rail - 0.3, CENTRE + 0.3, lower_rail + 0.3)
stack("Metal4", "Metal5", CENTRE - 0.5, CAP_TOP - 0.1, CENTRE + 0.5, CAP_TOP + 0.5)
rect("Metal4", CENTRE - 0.4, CAP_TOP, CENTRE + 0.4, lower_rail)

# -----------------------------------------------------------------------------
# Channel buses and ports
# -----------------------------------------------------------------------------
for net, xs in taps.items():
    rect("Metal3", min(xs) - 0.4, CHANNEL[net] - 0.35, max(xs) + 0.4, CHANNEL[net] + 0.35)

for net in ("v2p", "v2n", "vop", "von", "sp", "sn", "vcm"):
    label("Metal3", net, min(taps[net]), CHANNEL[net])
label("Metal2", "vcas", VCAS_X, 0.0)

# tail nets, named as the schematic's instances for the benches' probes
names = {"v2": iter(f"x3{k}" for k in range(1, 9)), "vo": iter(f"x4{k}" for k in range(1, 5))}
for upper in (False, True):
    for k, group in enumerate(ORDER):
        label("Metal2", f"{next(names[group])}_tail", k * TILE + TILE / 2, tails[upper][k].drain_y)
label("Metal4", "vtn",  VTN_X, 0.0)
label("Metal2", "vpb",  CENTRE, load_rail)
label("Metal1", "vdd",  places[0] + 1.0, load_rail)
label("Metal1", "vss",  1.0, lower_rail)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
print(f"wrote {GDS}")
