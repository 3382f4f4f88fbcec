import argparse
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = 25

PORTS = """vdd vss vinp vinn vcm vcmi vrefp vrefn outp outn vbp vbpc vbnc vbn
p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db
chop chopb fbp fbpb fbn fbnb rst rstb""".split()

# DEVICES
# name: (type, finger width, length, fingers, drain, gate, source, body), as in the cells' netlists
DEVICES = {
    # ota1 input chopper and pair
    "ci1": ("n", 10, 0.13, 1, "sp", "chop", "g1", "vss"),
    "ci2": ("n", 10, 0.13, 1, "sn", "chop", "g2", "vss"),
    "ci3": ("n", 10, 0.13, 1, "sp", "chopb", "g2", "vss"),
    "ci4": ("n", 10, 0.13, 1, "sn", "chopb", "g1", "vss"),
    "tail": ("p", 11.75, 0.5, 18, "tail", "vbp", "vdd", "vdd"),
    "in1": ("p", 12.5, 0.26, 12, "f1", "g1", "tail", "tail"),
    "in2": ("p", 12.5, 0.26, 12, "f2", "g2", "tail", "tail"),
    # folded cascode
    "sink1": ("n", 12, 1.0, 9, "f1", "ctrl", "vss", "vss"),
    "sink2": ("n", 12, 1.0, 9, "f2", "ctrl", "vss", "vss"),
    "nc1": ("n", 10.35, 0.26, 4, "d1", "gb1", "f1", "vss"),
    "nc2": ("n", 10.35, 0.26, 4, "d2", "gb2", "f2", "vss"),
    "pc1": ("p", 12, 0.26, 8, "d1", "vbpc", "s1", "vdd"),
    "pc2": ("p", 12, 0.26, 8, "d2", "vbpc", "s2", "vdd"),
    "top1": ("p", 12.75, 0.5, 9, "s1", "vbp", "vdd", "vdd"),
    "top2": ("p", 12.75, 0.5, 9, "s2", "vbp", "vdd", "vdd"),
    # cascode boosters
    "bt1": ("p", 1.8, 0.5, 1, "bs1", "vbp", "vdd", "vdd"),
    "ba1": ("p", 4, 0.26, 1, "bq1", "f1", "bs1", "bs1"),
    "bb1": ("p", 4, 0.26, 1, "bm1", "vbnc", "bs1", "bs1"),
    "bn1": ("n", 1, 1.0, 1, "bm1", "bm1", "vss", "vss"),
    "bo1": ("n", 1, 1.0, 1, "bq1", "bm1", "vss", "vss"),
    "sf1": ("p", 10, 0.13, 1, "vss", "bq1", "gb1", "gb1"),
    "si1": ("p", 3.6, 0.5, 1, "gb1", "vbp", "vdd", "vdd"),
    "bt2": ("p", 1.8, 0.5, 1, "bs2", "vbp", "vdd", "vdd"),
    "ba2": ("p", 4, 0.26, 1, "bq2", "f2", "bs2", "bs2"),
    "bb2": ("p", 4, 0.26, 1, "bm2", "vbnc", "bs2", "bs2"),
    "bn2": ("n", 1, 1.0, 1, "bm2", "bm2", "vss", "vss"),
    "bo2": ("n", 1, 1.0, 1, "bq2", "bm2", "vss", "vss"),
    "sf2": ("p", 10, 0.13, 1, "vss", "bq2", "gb2", "gb2"),
    "si2": ("p", 3.6, 0.5, 1, "gb2", "vbp", "vdd", "vdd"),
    # output chopper
    "co1n": ("n", 20, 0.13, 4, "d2", "chop", "outp", "vss"),
    "co1p": ("p", 12, 0.13, 7, "d2", "chopb", "outp", "vdd"),
    "co2n": ("n", 20, 0.13, 4, "d1", "chop", "outn", "vss"),
    "co2p": ("p", 12, 0.13, 7, "d1", "chopb", "outn", "vdd"),
    "co3n": ("n", 20, 0.13, 4, "d1", "chopb", "outp", "vss"),
    "co3p": ("p", 12, 0.13, 7, "d1", "chop", "outp", "vdd"),
    "co4n": ("n", 20, 0.13, 4, "d2", "chopb", "outn", "vss"),
    "co4p": ("p", 12, 0.13, 7, "d2", "chop", "outn", "vdd"),
    # common-mode feedback
    "s1an": ("n", 1, 0.13, 1, "ap", "p1", "vcm", "vss"),
    "s1ap": ("p", 1, 0.13, 1, "ap", "p1b", "vcm", "vdd"),
    "s2an": ("n", 1, 0.13, 1, "an", "p1", "vcm", "vss"),
    "s2ap": ("p", 1, 0.13, 1, "an", "p1b", "vcm", "vdd"),
    "s1b": ("n", 1, 0.13, 1, "bp", "p1", "vbn", "vss"),
    "s2b": ("n", 1, 0.13, 1, "bn", "p1", "vbn", "vss"),
    "s3an": ("n", 4, 0.13, 1, "ap", "p2", "outp", "vss"),
    "s3ap": ("p", 4, 0.13, 1, "ap", "p2b", "outp", "vdd"),
    "s4an": ("n", 4, 0.13, 1, "an", "p2", "outn", "vss"),
    "s4ap": ("p", 4, 0.13, 1, "an", "p2b", "outn", "vdd"),
    "s3b": ("n", 1, 0.13, 1, "bp", "p2", "cmfb", "vss"),
    "s4b": ("n", 1, 0.13, 1, "bn", "p2", "cmfb", "vss"),
    "rs": ("n", 10, 0.13, 1, "cmfb", "rstb", "ctrl", "vss"),
    # ota1 reset
    "r1": ("n", 1, 0.13, 1, "ctrl", "rst", "vbn", "vss"),
    "r2": ("n", 1, 0.13, 1, "cmfb", "rst", "vbn", "vss"),
    "r3n": ("n", 12, 0.13, 2, "outp", "rst", "vcm", "vss"),
    "r3p": ("p", 12, 0.13, 2, "outp", "rstb", "vcm", "vdd"),
    "r4n": ("n", 12, 0.13, 2, "outn", "rst", "vcm", "vss"),
    "r4p": ("p", 12, 0.13, 2, "outn", "rstb", "vcm", "vdd"),
}

# switch cells: (a, b, on, onb) for switch_tg, (a, b, on) for switch_n, (a, b, onb) for switch_p
TRANSMISSION_GATES = {
    "sap1": ("vinn", "lap", "e1d", "e1db"), "sap3": ("lap", "vcm", "o2d", "o2db"),
    "san1": ("vinp", "lan", "e1d", "e1db"), "san3": ("lan", "vcm", "o2d", "o2db"),
    "sbp1": ("vinn", "lbp", "o1d", "o1db"), "sbp3": ("lbp", "vcm", "e2d", "e2db"),
    "sbn1": ("vinp", "lbn", "o1d", "o1db"), "sbn3": ("lbn", "vcm", "e2d", "e2db"),
    "sdp1": ("ldp", "vcm", "p1d", "p1db"), "sdn1": ("ldn", "vcm", "p1d", "p1db"),
    "sro": ("outp", "outn", "rst", "rstb"),
}
NMOS_SWITCHES = {
    "sap2": ("rap", "vcmi", "e1"), "sap4": ("rap", "sp", "o2"),
    "san2": ("ran", "vcmi", "e1"), "san4": ("ran", "sn", "o2"),
    "sbp2": ("rbp", "vcmi", "o1"), "sbp4": ("rbp", "sp", "e2"),
    "sbn2": ("rbn", "vcmi", "o1"), "sbn4": ("rbn", "sn", "e2"),
    "sdp2": ("rdp", "vcmi", "p1"), "sdp3": ("ldp", "vrefn", "fbp"), "sdp5": ("rdp", "sp", "p2"),
    "sdn2": ("rdn", "vcmi", "p1"), "sdn4": ("ldn", "vrefn", "fbn"), "sdn5": ("rdn", "sn", "p2"),
    "srp": ("sp", "vcmi", "rst"), "srn": ("sn", "vcmi", "rst"),
}
PMOS_SWITCHES = {"sdp4": ("ldp", "vrefp", "fbnb"), "sdn3": ("ldn", "vrefp", "fbpb")}

for switch, (a, b, on, onb) in TRANSMISSION_GATES.items():
    DEVICES[switch + "n"] = ("n", 20, 0.13, 3, a, on, b, "vss")
    DEVICES[switch + "p"] = ("p", 12, 0.13, 5, a, onb, b, "vdd")
for switch, (a, b, on) in NMOS_SWITCHES.items():
    DEVICES[switch] = ("n", 20, 0.13, 1, a, on, b, "vss")
for switch, (a, b, onb) in PMOS_SWITCHES.items():
    DEVICES[switch] = ("p", 10, 0.13, 4, a, onb, b, "vdd")

# CAPACITORS
# name: (side in um, top plate, bottom plate)
UNIT = 25.78
CAPACITORS = {
    "cip": (UNIT, "sp", "outn"), "cin": (UNIT, "sn", "outp"),
    "cap": (UNIT, "lap", "rap"), "can": (UNIT, "lan", "ran"),
    "cbp": (UNIT, "lbp", "rbp"), "cbn": (UNIT, "lbn", "rbn"),
    "cdp": (UNIT, "ldp", "rdp"), "cdn": (UNIT, "ldn", "rdn"),
    "dummy": (UNIT, "vss", "vss"),
    "cb1": (5.77, "bq1", "vss"), "cb2": (5.77, "bq2", "vss"),
    "cc1": (10, "cmfb", "outp"), "cc2": (10, "cmfb", "outn"),
    "cs1": (5.77, "bp", "ap"), "cs2": (5.77, "bn", "an"),
}

# common-centroid core, point-symmetric about its centre, bottom row first, with a ring of dummies around it
CORE = [
    ["cap", "cdp", "cip", "cin", "cip", "cin", "cbp"],
    ["cbn", "cin", "cip", "cin", "cip", "cdn", "can"],
]
COLUMN_GAP = 5.0  # three spines between the Metal5 plates of neighbouring columns

# ROWS OF DEVICES, BOTTOM UP
# each entry is (device, fingers in this unit); interleaved entries are the matched pairs


def alternate(first, second, fingers, units):
    return [(name, fingers) for _ in range(units) for name in (first, second)]


SUMMING = [("sap4", 1), ("sbp4", 1), ("sdp5", 1), ("srp", 1), ("srn", 1), ("sdn5", 1), ("sbn4", 1), ("san4", 1)]
ROWS = [
    ("c", ["cs1", "cc1", "|", "cc2", "cs2"]),
    ("p", [("sdp4", 4)] + [(name + "p", 5) for name in ("sap1", "sap3", "sbp1", "sbp3", "sdp1")]
     + [("s1ap", 1), ("r3p", 2), ("s3ap", 1), ("co1p", 7), ("co3p", 7), ("srop", 5), ("co2p", 7), ("co4p", 7),
        ("s4ap", 1), ("r4p", 2), ("s2ap", 1)]
     + [(name + "p", 5) for name in ("sdn1", "sbn3", "sbn1", "san3", "san1")] + [("sdn3", 4)]),
    ("n", [(name, 1) for name in ("sap2", "sbp2", "sdp2", "sdp3")]
     + [(name + "n", 3) for name in ("sap1", "sap3", "sbp1", "sbp3", "sdp1")]
     + [(name, 1) for name in ("s1an", "s1b", "s3b", "r1", "rs", "r2")] + [("r3n", 2), ("s3an", 1)]
     + [("co1n", 4), ("co3n", 4)]
     + SUMMING[:4] + [("ci1", 1), ("ci3", 1), ("ci2", 1), ("ci4", 1)] + SUMMING[4:]
     + [("co2n", 4), ("co4n", 4), ("s4an", 1), ("r4n", 2), ("sron", 3), ("s4b", 1), ("s2b", 1), ("s2an", 1)]
     + [(name + "n", 3) for name in ("sdn1", "sbn3", "sbn1", "san3", "san1")]
     + [(name, 1) for name in ("sdn4", "sdn2", "sbn2", "san2")]),
    ("p", [("tail", 9)] + alternate("in1", "in2", 3, 4) + [("tail", 9)]),
    ("n", alternate("sink1", "sink2", 3, 3)),
    ("n", [("nc1", 4), ("nc2", 4)]),
    ("p", [("top1", 3), ("top2", 3), ("top1", 3), ("pc1", 8), ("pc2", 8), ("top2", 3), ("top1", 3), ("top2", 3)]),
    ("p", [("bt1", 1), ("si1", 1), ("bb1", 1), ("ba1", 1), ("sf1", 1), ("sf2", 1), ("ba2", 1), ("bb2", 1), ("si2", 1),
           ("bt2", 1)]),
    ("n", [("bn1", 1), ("bo1", 1), ("bo2", 1), ("bn2", 1)]),
    ("c", ["cb1", "cb2"]),
]
# The bar above a unit crosses its gate fingers, so a node that must stay light takes the bar below.
DRAIN_DOWN = {"sink1", "sink2", "in1", "in2", "pc1", "pc2", "top1", "top2"}
GUARDED = range(1, 10)  # the OTA's rows and the switches, inside the guard rings

# PITCHES
STUB = 0.6  # Metal2 stubs from device bars to their net's track
TRACK = 0.9  # Metal3 tracks, one per net in each channel
SPINE = 1.2  # Metal4 spines, one per net that reaches two channels
# nets that keep a wider space to other tracks and spines: the summing nodes and outputs, the OTA's inner signal
# nodes, the cascode boosters, whose compensation and mirror nodes are only tens of fF, and the common-mode
# feedback's held nodes, where charge from a neighbouring clock line stays and shifts the output common mode
QUIET = ("sp", "sn", "outp", "outn", "g1", "g2", "f1", "f2", "d1", "d2", "bq1", "bq2", "gb1", "gb2", "bm1", "bm2",
         "cmfb", "ctrl", "ap", "an", "bp", "bn")
SLOT_MARGIN = 0.4
# The common-mode feedback's switches take their held node (drain, and the source of s3b and s4b) up beside their
# own clocked gate stub. A grounded Metal2 stub between them keeps the clock's edges off the held node, whose
# charge would otherwise stay on the refresh capacitors and move the output common mode.
HELD = ("cmfb", "ctrl", "ap", "an", "bp", "bn")
CLOCKED = ("p1", "p1b", "p2", "p2b")
WELL_GAP = 2.0  # NWell space between different bodies is 1.8 um


def snap(value):
    return round(round(value / GRID) * GRID, 6)


@dataclass
class Stub:
    net: str
    x: float
    y: float  # where it leaves its bar
    layer: str = "m2"  # m2 for devices, m4 for capacitors, shield for a grounded Metal2 stub with no lower via


@dataclass
class Row:
    kind: str
    y0: float = 0.0
    top: float = 0.0
    bottom: float = 0.0
    stubs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    x1: float = 0.0


class Drawing:
    def __init__(self, library):
        self.top = gdstk.Cell("integrator1")
        library.add(self.top)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


# KIT CELLS
# IHP's PCells are built through KLayout one at a time, written to a scratch GDS and read back into gdstk.


def kit_cells(variants, scratch):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

    layout = pya.Layout()
    layout.dbu = 0.001
    geometry = {}
    for name, (kind, params) in variants.items():
        wrapper = layout.create_cell(name)
        device = layout.create_cell(kind, "SG13_dev", params)
        wrapper.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

        def region(layer):
            return pya.Region(wrapper.begin_shapes_rec(layout.layer(*layer))).merged()

        if kind == "cmim":
            geometry[name] = {}
            continue
        active = region(ACTIV).bbox()
        stripes = sorted((p.bbox().left * 1e-3, p.bbox().right * 1e-3) for p in region(METAL1).each())
        gates = sorted((p.bbox().left * 1e-3, p.bbox().right * 1e-3) for p in region(GATPOLY).each())
        geometry[name] = {"width": active.width() * 1e-3, "height": active.height() * 1e-3,
                          "stripes": stripes, "gates": gates}
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(scratch), options)
    return geometry


def variant_name(kind, finger, length, fingers):
    return f"{kind}mos_w{finger:g}_l{length:g}_ng{fingers}".replace(".", "p")


# DEVICE UNITS


def draw_unit(drawing, row, name, fingers, x, cells, geometry):
    """One PCell with its source, drain and gate bars, returning the slot width used."""
    kind, finger, length, _, drain, gate, source, _ = DEVICES[name]
    if name in DRAIN_DOWN:
        drain, source = source, drain
    cell = variant_name(kind, finger, length, fingers)
    shape = geometry[cell]
    # stub order left to right: source, drain, gate, with a grounded shield where a held node meets a clock
    order = ["source", "drain", "gate"]
    if gate in CLOCKED and drain in HELD:
        order.insert(2, "shield")
    if gate in CLOCKED and source in HELD:
        order.insert(0, "shield")
    slots = len(order)
    content = max(shape["width"], slots * STUB)
    left = x + SLOT_MARGIN + (content - shape["width"]) / 2
    bottom = row.y0
    height = shape["height"]
    drawing.place(cells[cell], left, bottom)

    places = [x + SLOT_MARGIN + STUB / 2 + i * STUB + (content - slots * STUB) / 2 for i in range(slots)]
    stubs = [places[order.index(role)] for role in ("source", "drain", "gate")]
    shields = [place for place, role in zip(places, order) if role == "shield"]
    stripes = [(left + a, left + b) for a, b in shape["stripes"]]
    gates = [(left + a, left + b) for a, b in shape["gates"]]

    # sources down, drains up
    sources, drains = stripes[0::2], stripes[1::2]
    for a, b in sources:
        drawing.box(METAL1, a, bottom - 0.55, b, bottom + 0.1)
    for a, b in drains:
        drawing.box(METAL1, a, bottom + height - 0.1, b, bottom + height + 0.55)
    span = (min(stubs[0] - 0.15, sources[0][0]), max(stubs[0] + 0.15, sources[-1][1]))
    drawing.box(METAL1, span[0], bottom - 0.85, span[1], bottom - 0.55)
    span = (min(stubs[1] - 0.15, drains[0][0]), max(stubs[1] + 0.15, drains[-1][1]))
    drawing.box(METAL1, span[0], bottom + height + 0.55, span[1], bottom + height + 0.85)

    # gate fingers joined by a contacted poly bar
    for a, b in gates:
        drawing.box(GATPOLY, a, bottom + height, b, bottom + height + 1.4)
    poly = (min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15),
            max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15))
    drawing.box(GATPOLY, poly[0], bottom + height + 1.1, poly[1], bottom + height + 1.4)
    for a, b in gates:
        centre = (a + b) / 2
        for offset in contact_offsets(b - a):
            drawing.via(CONT, centre + offset, bottom + height + 1.25, 0.16)
    span = (min(stubs[2] - 0.15, poly[0]), max(stubs[2] + 0.15, poly[1]))
    drawing.box(METAL1, span[0], bottom + height + 1.1, span[1], bottom + height + 1.4)

    row.stubs += [Stub(source, stubs[0], bottom - 0.7), Stub(drain, stubs[1], bottom + height + 0.7),
                  Stub(gate, stubs[2], bottom + height + 1.25)]
    # a shield starts level with the lower of its neighbours' vias and has no via of its own below
    row.stubs += [Stub("vss", place, bottom - 0.7, "shield") for place in shields]
    row.top = max(row.top, bottom + height + 1.4)
    return content + 2 * SLOT_MARGIN


def contact_offsets(length):
    count = max(1, int((length - 0.14 + 0.18) // 0.5))
    return [(i - (count - 1) / 2) * 0.5 for i in range(count)]


def draw_tap(drawing, row, x0, x1, net, well):
    """A substrate or well tie along the row under the units, with one stub at its left end."""
    y = row.y0 - 1.42
    x0, x1, outer = x0 + 0.3, x1 - 0.3, (x0, x1)
    drawing.box(ACTIV, x0, y - 0.18, x1, y + 0.18)
    drawing.box(METAL1, x0, y - 0.18, x1, y + 0.18)
    count = int((x1 - x0 - 0.3) // 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for i in range(count):
        drawing.via(CONT, start + i * 0.5, y, 0.16)
    if well:
        drawing.box(NWELL, outer[0], row.y0 - 2.1, outer[1], row.top_active + 0.5)
    else:
        drawing.box(PSD, x0 - 0.05, y - 0.23, x1 + 0.05, y + 0.23)
    row.stubs.append(Stub(net, x0 + 0.2, y))


def draw_device_row(drawing, row, units, cells, geometry, x_start):
    tallest = max(geometry[variant_name(*DEVICES[name][:3], fingers)]["height"] for name, fingers in units)
    row.top_active = row.y0 + tallest
    row.bottom = row.y0 - 2.1
    x = x_start
    group_start, group_body = None, None
    for name, fingers in units:
        body = DEVICES[name][7]
        if row.kind == "p" and body != group_body:
            if group_body is not None:
                draw_tap(drawing, row, group_start, x, group_body, True)
                x += WELL_GAP
            group_start, group_body = x, body
            x += 1.0  # room for the tie's own stub
        elif group_start is None:
            group_start, group_body = x, body
            x += 1.0
        x += draw_unit(drawing, row, name, fingers, x, cells, geometry)
    draw_tap(drawing, row, group_start, x, group_body, row.kind == "p")
    row.x1 = x


# CAPACITOR ROWS


def draw_capacitor_row(drawing, row, names, cells, x_start, pitch=None, resume=None):
    """Capacitors left to right from x_start. A "|" in names moves on to resume, so that the row keeps clear of
    the spines in the middle of the array."""
    x = x_start
    tallest = max(CAPACITORS[name][0] for name in names if name != "|")
    for name in names:
        if name == "|":
            x = resume
            continue
        side, top_net, bottom_net = CAPACITORS[name]
        drawing.place(cells[f"cmim_{side:g}".replace(".", "p")], x, row.y0)
        edge = row.y0 + side
        # bottom plate: via4 in the Metal5 border above the MIM
        drawing.via(VIA4, x + 0.5, edge + 0.3, 0.19)
        row.stubs.append(Stub(bottom_net, x + 0.5, edge + 0.3, "m4"))
        # top plate: TopMetal1 tab up to a TopVia1 landing clear of the bottom plate
        tab = x + 1.5
        drawing.box(TOPMETAL1, tab, edge - 1.0, tab + 1.64, edge + 2.0)
        drawing.box(METAL5, tab + 0.41, edge + 0.9, tab + 1.23, edge + 1.72)
        drawing.via(TOPVIA1, tab + 0.82, edge + 1.31, 0.42)
        drawing.via(VIA4, tab + 0.82, edge + 1.31, 0.19)
        row.stubs.append(Stub(top_net, tab + 0.82, edge + 1.31, "m4"))
        x += pitch if pitch else side + 2.2
    row.top = row.y0 + tallest + 2.1
    row.bottom = row.y0 - 0.6
    row.x1 = x


# CHANNELS AND SPINES


def order_tracks(nets):
    """Tracks of a channel, bottom up, with a spare track on each side of a quiet net. Quiet nets come first, nearest
    the array, whose spines reach them from below."""
    slots, used = [], sorted(set(nets), key=lambda net: (net not in QUIET, net))
    for net in used:
        if net in QUIET:
            slots += [None, net, None]
        else:
            slots.append(net)
    return slots


def draw_channel(drawing, row):
    slots = order_tracks(stub.net for stub in row.stubs)
    base = row.top + 0.8
    for i, net in enumerate(slots):
        if net is not None:
            row.tracks[net] = base + i * TRACK
    for stub in row.stubs:
        y = row.tracks[stub.net]
        if stub.layer == "m2":
            drawing.via(VIA1, stub.x, stub.y, 0.19)
            drawing.box(METAL2, stub.x - 0.15, stub.y - 0.2, stub.x + 0.15, y + 0.2)
            drawing.via(VIA2, stub.x, y, 0.19)
        elif stub.layer == "shield":
            drawing.box(METAL2, stub.x - 0.15, stub.y - 0.2, stub.x + 0.15, y + 0.2)
            drawing.via(VIA2, stub.x, y, 0.19)
        else:
            drawing.box(METAL4, stub.x - 0.15, min(stub.y, y) - 0.2, stub.x + 0.15, max(stub.y, y) + 0.2)
            drawing.via(VIA3, stub.x, y, 0.19)
    return base + len(slots) * TRACK + 0.4


def spine_places(rows, gaps):
    """Spines of the array's nets go into the gaps between its columns, nearest their units. Every other spine
    stands near the middle of its net's stubs, clear of the spines and capacitor stubs beside it."""
    channels = {}
    for row in rows:
        for net in row.tracks:
            channels.setdefault(net, []).append(row)
    spined = [net for net, where in channels.items() if len(where) > 1 or net in PORTS]
    array_nets = {stub.net for row in rows if row.kind == "array" for stub in row.stubs} - {"vss"}

    def extent(net):
        ys = [row.tracks[net] for row in channels[net]]
        return min(ys) - 1.0, max(ys) + 1.0

    placed = [(stub.x, min(stub.y, row.tracks[stub.net]), max(stub.y, row.tracks[stub.net]), False)
              for row in rows for stub in row.stubs if stub.layer == "m4"]

    def clear(x, low, high, quiet):
        return all(abs(x - other) >= (SPINE * 2 if quiet or loud else SPINE) for other, below, above, loud in placed
                   if below < high and above > low)

    # each summing node shares a central gap with the output that its integrating capacitor already ties it to
    free = {gap: [gap, gap - 1.6, gap + 1.6] for gap in gaps}
    spines = {}
    middle = sorted(gaps, key=lambda gap: abs(gap - (gaps[0] + gaps[-1]) / 2))[:2]
    for gap, (first, second) in zip(sorted(middle), (("sp", "outn"), ("sn", "outp"))):
        spines[first], spines[second] = gap - 1.6, gap + 1.6
        free[gap] = []
        placed.extend([(gap - 1.6, *extent(first), True), (gap + 1.6, *extent(second), True)])
    for net in sorted(array_nets & set(spined) - set(spines), key=lambda net: (net not in QUIET, net)):
        xs = [stub.x for row in rows if row.kind == "array" for stub in row.stubs if stub.net == net]
        centre = sum(xs) / len(xs)
        low, high = extent(net)
        gap = min((gap for gap in gaps if any(clear(x, low, high, False) for x in free[gap])),
                  key=lambda gap: abs(gap - centre))
        spines[net] = next(x for x in free[gap] if clear(x, low, high, False))
        free[gap].remove(spines[net])
        if net in QUIET:
            free[gap] = []
        placed.append((spines[net], low, high, net in QUIET))

    # vss also ties the array's dummies, so its spine runs left of the array
    spines["vss"] = min(stub.x for row in rows for stub in row.stubs) - 4.0
    spines["vdd"] = spines["vss"] - SPINE
    placed.extend([(spines[net], *extent(net), False) for net in ("vss", "vdd")])

    others = [net for net in spined if net not in spines]
    for net in sorted(others, key=lambda net: (net not in QUIET, extent(net)[0] - extent(net)[1], net)):
        xs = sorted(stub.x for row in channels[net] for stub in row.stubs if stub.net == net)
        low, high = extent(net)
        quiet = net in QUIET
        for step in range(2000):
            x = xs[len(xs) // 2] + (step + 1) // 2 * 0.2 * (1 if step % 2 else -1)
            if clear(x, low, high, quiet):
                break
        spines[net] = x
        placed.append((x, low, high, quiet))
    return spines, channels


def draw_wiring(drawing, rows, spines, channels):
    for row in rows:
        for net, y in row.tracks.items():
            xs = [stub.x for stub in row.stubs if stub.net == net] + ([spines[net]] if net in spines else [])
            drawing.box(METAL3, min(xs) - 0.2, y - 0.15, max(max(xs) + 0.2, min(xs) + 0.4), y + 0.15)
            if net in spines:
                drawing.via(VIA3, spines[net], y, 0.19)
    for net, x in spines.items():
        ys = [row.tracks[net] for row in channels[net]]
        drawing.box(METAL4, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        if net in PORTS:
            drawing.label(METAL4, net, x, max(ys))
        for row in rows:
            for stub in row.stubs:
                near = abs(stub.x - x) < 0.8 and min(ys) - 1 < row.tracks[stub.net] < max(ys) + 1
                if stub.layer == "m4" and stub.net != net and near:
                    raise SystemExit(f"spine {net} at x = {x:.2f} runs into the stub of {stub.net}")


def unused_ports(drawing, rows, x, y):
    """Ports that no device of integrator1 uses get a labelled piece of Metal4 of their own."""
    used = {net for row in rows for net in row.tracks}
    for net in PORTS:
        if net not in used:
            drawing.box(METAL4, x - 0.2, y, x + 0.2, y + 2.0)
            drawing.label(METAL4, net, x, y + 1.0)
            x -= SPINE


def ring(drawing, box, width, well):
    """A tie ring of the given active width: substrate (pSD) or, in its own NWell, well."""
    x0, y0, x1, y1 = box
    sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1))
    for a, b, c, d in sides:
        drawing.box(ACTIV, a, b, c, d)
        drawing.box(METAL1, a, b, c, d)
        if well:
            drawing.box(NWELL, a - 0.5, b - 0.5, c + 0.5, d + 0.5)
        else:
            drawing.box(PSD, a - 0.05, b - 0.05, c + 0.05, d + 0.05)
        along = abs(c - a) > abs(d - b)
        length = (c - a) if along else (d - b)
        margin = 0.3 if along else 0.8
        for i in range(int((length - 2 * margin + 0.16) // 0.5)):
            centre = a + margin + i * 0.5 if along else b + margin + i * 0.5
            drawing.via(CONT, centre if along else (a + c) / 2, (b + d) / 2 if along else centre, 0.16)


def guard_rings(drawing, rows):
    """A substrate ring round the OTA inside an NWell ring, tied to vss and vdd where their tracks cross the rings'
    left sides."""
    inner = [rows[index] for index in GUARDED]
    x0 = min(min(stub.x for stub in row.stubs) for row in inner) - 3.0
    x1 = max(row.x1 for row in inner) + 2.0
    y0 = inner[0].bottom - 1.5
    y1 = max(inner[-1].tracks.values()) + 1.5
    ring(drawing, (x0, y0, x1, y1), 0.36, False)
    ring(drawing, (x0 - 2.2, y0 - 2.2, x1 + 2.2, y1 + 2.2), 0.4, True)
    for net, x in (("vss", x0 + 0.18), ("vdd", x0 - 2.0)):
        for row in (row for row in inner if net in row.tracks):
            y = row.tracks[net]
            drawing.via(VIA1, x, y, 0.19)
            drawing.box(METAL2, x - 0.15, y - 0.3, x + 0.15, y + 0.3)
            drawing.via(VIA2, x, y, 0.19)


class Skip:
    """Takes a drawing's calls and draws nothing, to measure a row before it is placed."""

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


# TOP


def build(output):
    library = gdstk.Library("lirette", unit=1e-6, precision=1e-9)
    drawing = Drawing(library)

    variants = {}
    for kind, units in ROWS:
        if kind == "c":
            for name in units:
                if name == "|":
                    continue
                side = CAPACITORS[name][0]
                variants[f"cmim_{side:g}".replace(".", "p")] = ("cmim", {"w": side * 1e-6, "l": side * 1e-6})
            continue
        for name, fingers in units:
            kind_, finger, length = DEVICES[name][:3]
            variants[variant_name(kind_, finger, length, fingers)] = (
                f"{kind_}mos", {"w": round(finger * fingers, 4) * 1e-6, "l": length * 1e-6, "ng": fingers})
    variants[f"cmim_{UNIT:g}".replace(".", "p")] = ("cmim", {"w": UNIT * 1e-6, "l": UNIT * 1e-6})

    check_fingers()
    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder) / "kit.gds"
        geometry = kit_cells(variants, scratch)
        kit = gdstk.read_gds(str(scratch))
    cells = {cell.name: cell for cell in kit.cells}
    for cell in kit.cells:
        library.add(cell)

    # capacitor array at the bottom: the core with a ring of dummies, a channel above each row
    pitch = UNIT + 1.2 + COLUMN_GAP
    columns = len(CORE[0]) + 2
    layout = [["dummy"] * columns] + [["dummy"] + line + ["dummy"] for line in CORE] + [["dummy"] * columns]
    rows, y = [], 0.0
    for line in layout:
        row = Row("array")
        row.y0 = y + 1.0
        draw_capacitor_row(drawing, row, line, cells, 0.0, pitch)
        y = draw_channel(drawing, row)
        rows.append(row)
    gaps = [column * pitch - (COLUMN_GAP + 1.2) / 2 for column in range(1, columns)]
    centre = columns * pitch / 2

    # device rows, each centred over the array
    for kind, units in ROWS:
        trial = Row(kind)
        if kind != "c":
            draw_device_row(Skip(), trial, units, cells, geometry, 0.0)
        row = Row(kind)
        if kind == "c" and "|" not in units:
            row.y0 = y + 1.0
            draw_capacitor_row(drawing, row, units, cells, centre - 10.0)
        elif kind == "c":
            split = units.index("|")
            draw_capacitor_row(Skip(), trial, units[:split], cells, 0.0)
            middle = sorted(gaps, key=lambda gap: abs(gap - centre))[:2]
            row.y0 = y + 1.0
            draw_capacitor_row(drawing, row, units, cells, min(middle) - 3.0 - trial.x1, resume=max(middle) + 3.0)
        else:
            # room for the guard rings below the first row inside them
            row.y0 = y + 2.6 + (4.5 if len(rows) - len(layout) in (0, GUARDED.start, GUARDED.stop) else 0.0)
            draw_device_row(drawing, row, units, cells, geometry, centre - trial.x1 / 2)
        y = draw_channel(drawing, row)
        rows.append(row)

    spines, channels = spine_places(rows, gaps)
    draw_wiring(drawing, rows, spines, channels)
    unused_ports(drawing, rows, min(spines.values()) - 5 * SPINE, rows[0].y0)
    guard_rings(drawing, rows[len(layout):])

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))


def check_fingers():
    placed = {}
    for kind, units in ROWS:
        if kind != "c":
            for name, fingers in units:
                placed[name] = placed.get(name, 0) + fingers
    for name, device in DEVICES.items():
        if placed.get(name) != device[3]:
            raise SystemExit(f"{name}: {placed.get(name, 0)} fingers placed, {device[3]} in the netlist")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="build/gds/integrator1.gds")
    build(Path(parser.parse_args().output))


if __name__ == "__main__":
    main()
