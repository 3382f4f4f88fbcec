"""The drawing conventions of the project's analog cells, shared by the scripts of the drawn cells.

A cell's script holds its design: NAME, PORTS, DEVICES, CAPACITORS, UNIT, CORE, COLUMN_GAP, ROWS, DRAIN_DOWN,
GUARDED, QUIET, HELD and CLOCKED, and hands its own module to build(). Above the capacitor array, which is a
core of unit capacitors in a ring of dummies, each device row has its tie strip under the units and a routing
channel of Metal3 tracks above them; Metal4 spines join the channels. The kit's PCells are placed as they are.
"""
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

# PITCHES
STUB = 0.6  # Metal2 stubs from device bars to their net's track
TRACK = 0.9  # Metal3 tracks, one per net in each channel
SPINE = 1.2  # Metal4 spines, one per net that reaches two channels
SLOT_MARGIN = 0.4
WELL_GAP = 2.0  # NWell space between different bodies is 1.8 um
LATCHUP_REACH = 20.0  # LU.a, LU.b: every part of an active area lies within 20 um of its well or substrate tie
TIE_BELOW = 1.24  # from a row's lowest active up to the top edge of its tie strip's active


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
    def __init__(self, library, name):
        self.top = gdstk.Cell(name)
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


def draw_unit(d, drawing, row, name, fingers, x, cells, geometry):
    """One PCell with its source, drain and gate bars, returning the slot width used."""
    kind, finger, length, _, drain, gate, source, _ = d.DEVICES[name]
    if name in d.DRAIN_DOWN:
        drain, source = source, drain
    cell = variant_name(kind, finger, length, fingers)
    shape = geometry[cell]
    # stub order left to right: source, drain, gate, with a grounded shield where a held node meets a clock
    order = ["source", "drain", "gate"]
    if gate in d.CLOCKED and drain in d.HELD:
        order.insert(2, "shield")
    if gate in d.CLOCKED and source in d.HELD:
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


def draw_tap(drawing, row, x0, x1, net, well, y=None):
    """A substrate or well tie along the row, under the units unless y is given, with one stub at its left end."""
    y = row.y0 - TIE_BELOW - 0.18 if y is None else y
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


def draw_device_row(d, drawing, row, units, cells, geometry, x_start):
    tallest = max(geometry[variant_name(*d.DEVICES[name][:3], fingers)]["height"] for name, fingers in units)
    row.top_active = row.y0 + tallest
    row.bottom = row.y0 - 2.1
    x = x_start
    group_start, group_body = None, None
    for name, fingers in units:
        body = d.DEVICES[name][7]
        if row.kind == "p" and body != group_body:
            if group_body is not None:
                draw_tap(drawing, row, group_start, x, group_body, True)
                x += WELL_GAP
            group_start, group_body = x, body
            x += 1.0  # room for the tie's own stub
        elif group_start is None:
            group_start, group_body = x, body
            x += 1.0
        x += draw_unit(d, drawing, row, name, fingers, x, cells, geometry)
    draw_tap(drawing, row, group_start, x, group_body, row.kind == "p")
    row.x1 = x
    # Units taller than LU.a's and LU.b's reach from the tie below them would leave their upper ends too far from
    # any tie, so such a row of NMOS gets a second substrate tie above its gate bars, 0.3 um of Metal1 clear of
    # them. It lies under the channel's Metal3 and leaves the row's height, and so every stub and spine, as they
    # were; its stub lands on the lower tie's stub at the row's left end.
    if tallest + TIE_BELOW > LATCHUP_REACH:
        if row.kind == "p":
            raise SystemExit(f"PMOS row at y = {row.y0:.2f}: units of {tallest:g} um reach past {LATCHUP_REACH:g} um "
                             "from their well tie, and no well tie is drawn above a row")
        draw_tap(drawing, row, group_start, x, group_body, False, row.top + 0.48)


# CAPACITOR ROWS


def draw_capacitor_row(d, drawing, row, names, cells, x_start, pitch=None, resume=None):
    """Capacitors left to right from x_start. A "|" in names moves on to resume, so that the row keeps clear of
    the spines in the middle of the array."""
    x = x_start
    tallest = max(d.CAPACITORS[name][0] for name in names if name != "|")
    for name in names:
        if name == "|":
            x = resume
            continue
        side, top_net, bottom_net = d.CAPACITORS[name]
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


def order_tracks(d, nets):
    """Tracks of a channel, bottom up, with a spare track on each side of a quiet net. Quiet nets come first, nearest
    the array, whose spines reach them from below."""
    slots, used = [], sorted(set(nets), key=lambda net: (net not in d.QUIET, net))
    for net in used:
        if net in d.QUIET:
            slots += [None, net, None]
        else:
            slots.append(net)
    return slots


def draw_channel(d, drawing, row):
    slots = order_tracks(d, [stub.net for stub in row.stubs])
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


def spine_places(d, rows, gaps):
    """Spines of the array's nets go into the gaps between its columns, nearest their units. Every other spine
    stands near the middle of its net's stubs, clear of the spines and capacitor stubs beside it."""
    channels = {}
    for row in rows:
        for net in row.tracks:
            channels.setdefault(net, []).append(row)
    spined = [net for net, where in channels.items() if len(where) > 1 or net in d.PORTS]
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
    for net in sorted(array_nets & set(spined) - set(spines), key=lambda net: (net not in d.QUIET, net)):
        xs = [stub.x for row in rows if row.kind == "array" for stub in row.stubs if stub.net == net]
        centre = sum(xs) / len(xs)
        low, high = extent(net)
        gap = min((gap for gap in gaps if any(clear(x, low, high, False) for x in free[gap])),
                  key=lambda gap: abs(gap - centre))
        spines[net] = next(x for x in free[gap] if clear(x, low, high, False))
        free[gap].remove(spines[net])
        if net in d.QUIET:
            free[gap] = []
        placed.append((spines[net], low, high, net in d.QUIET))

    # vss also ties the array's dummies, so its spine runs left of the array
    spines["vss"] = min(stub.x for row in rows for stub in row.stubs) - 4.0
    spines["vdd"] = spines["vss"] - SPINE
    placed.extend([(spines[net], *extent(net), False) for net in ("vss", "vdd")])

    others = [net for net in spined if net not in spines]
    for net in sorted(others, key=lambda net: (net not in d.QUIET, extent(net)[0] - extent(net)[1], net)):
        xs = sorted(stub.x for row in channels[net] for stub in row.stubs if stub.net == net)
        low, high = extent(net)
        quiet = net in d.QUIET
        for step in range(2000):
            x = xs[len(xs) // 2] + (step + 1) // 2 * 0.2 * (1 if step % 2 else -1)
            if clear(x, low, high, quiet):
                break
        spines[net] = x
        placed.append((x, low, high, quiet))
    return spines, channels


def draw_wiring(d, drawing, rows, spines, channels):
    for row in rows:
        for net, y in row.tracks.items():
            xs = [stub.x for stub in row.stubs if stub.net == net] + ([spines[net]] if net in spines else [])
            drawing.box(METAL3, min(xs) - 0.2, y - 0.15, max(max(xs) + 0.2, min(xs) + 0.4), y + 0.15)
            if net in spines:
                drawing.via(VIA3, spines[net], y, 0.19)
    for net, x in spines.items():
        ys = [row.tracks[net] for row in channels[net]]
        drawing.box(METAL4, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        if net in d.PORTS:
            drawing.label(METAL4, net, x, max(ys))
        for row in rows:
            for stub in row.stubs:
                near = abs(stub.x - x) < 0.8 and min(ys) - 1 < row.tracks[stub.net] < max(ys) + 1
                if stub.layer == "m4" and stub.net != net and near:
                    raise SystemExit(f"spine {net} at x = {x:.2f} runs into the stub of {stub.net}")


def unused_ports(d, drawing, rows, x, y):
    """Ports that no device of integrator1 uses get a labelled piece of Metal4 of their own."""
    used = {net for row in rows for net in row.tracks}
    for net in d.PORTS:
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


def guard_rings(d, drawing, rows):
    """A substrate ring round the OTA inside an NWell ring, tied to vss and vdd where their tracks cross the rings'
    left sides."""
    inner = [rows[index] for index in d.GUARDED]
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


def build(d, output):
    library = gdstk.Library("lirette", unit=1e-6, precision=1e-9)
    drawing = Drawing(library, d.NAME)

    variants = {}
    for kind, units in d.ROWS:
        if kind == "c":
            for name in units:
                if name == "|":
                    continue
                side = d.CAPACITORS[name][0]
                variants[f"cmim_{side:g}".replace(".", "p")] = ("cmim", {"w": side * 1e-6, "l": side * 1e-6})
            continue
        for name, fingers in units:
            kind_, finger, length = d.DEVICES[name][:3]
            variants[variant_name(kind_, finger, length, fingers)] = (
                f"{kind_}mos", {"w": round(finger * fingers, 4) * 1e-6, "l": length * 1e-6, "ng": fingers})
    variants[f"cmim_{d.UNIT:g}".replace(".", "p")] = ("cmim", {"w": d.UNIT * 1e-6, "l": d.UNIT * 1e-6})

    check_fingers(d)
    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder) / "kit.gds"
        geometry = kit_cells(variants, scratch)
        kit = gdstk.read_gds(str(scratch))
    cells = {cell.name: cell for cell in kit.cells}
    for cell in kit.cells:
        library.add(cell)

    # capacitor array at the bottom: the core with a ring of dummies, a channel above each row
    pitch = d.UNIT + 1.2 + d.COLUMN_GAP
    columns = len(d.CORE[0]) + 2
    layout = [["dummy"] * columns] + [["dummy"] + line + ["dummy"] for line in d.CORE] + [["dummy"] * columns]
    rows, y = [], 0.0
    for line in layout:
        row = Row("array")
        row.y0 = y + 1.0
        draw_capacitor_row(d, drawing, row, line, cells, 0.0, pitch)
        y = draw_channel(d, drawing, row)
        rows.append(row)
    gaps = [column * pitch - (d.COLUMN_GAP + 1.2) / 2 for column in range(1, columns)]
    centre = columns * pitch / 2

    # device rows, each centred over the array
    for kind, units in d.ROWS:
        trial = Row(kind)
        if kind != "c":
            draw_device_row(d, Skip(), trial, units, cells, geometry, 0.0)
        row = Row(kind)
        if kind == "c" and "|" not in units:
            row.y0 = y + 1.0
            draw_capacitor_row(d, drawing, row, units, cells, centre - 10.0)
        elif kind == "c":
            split = units.index("|")
            draw_capacitor_row(d, Skip(), trial, units[:split], cells, 0.0)
            middle = sorted(gaps, key=lambda gap: abs(gap - centre))[:2]
            row.y0 = y + 1.0
            draw_capacitor_row(d, drawing, row, units, cells, min(middle) - 3.0 - trial.x1, resume=max(middle) + 3.0)
        else:
            # room for the guard rings below the first row inside them
            row.y0 = y + 2.6 + (4.5 if len(rows) - len(layout) in (0, d.GUARDED.start, d.GUARDED.stop) else 0.0)
            draw_device_row(d, drawing, row, units, cells, geometry, centre - trial.x1 / 2)
        y = draw_channel(d, drawing, row)
        rows.append(row)

    spines, channels = spine_places(d, rows, gaps)
    draw_wiring(d, drawing, rows, spines, channels)
    unused_ports(d, drawing, rows, min(spines.values()) - 5 * SPINE, rows[0].y0)
    guard_rings(d, drawing, rows[len(layout):])

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))


def alternate(first, second, fingers, units):
    """A row's units of a matched pair interleaved, ABAB, each unit with the given fingers."""
    return [(name, fingers) for _ in range(units) for name in (first, second)]


def main(d):
    """Command line of a cell's script: the output GDS, by default build/gds/NAME.gds."""
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=f"build/gds/{d.NAME}.gds")
    build(d, Path(parser.parse_args().output))


def check_fingers(d):
    placed = {}
    for kind, units in d.ROWS:
        if kind != "c":
            for name, fingers in units:
                placed[name] = placed.get(name, 0) + fingers
    for name, device in d.DEVICES.items():
        if placed.get(name) != device[3]:
            raise SystemExit(f"{name}: {placed.get(name, 0)} fingers placed, {device[3]} in the netlist")

