import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WIRE = 0.3
PAD = 0.3
TRACK = 0.6
POWER = 1.0
POWER_NETS = ("vdd", "vss")
GAP = 0.5
MARGIN = 0.5
PORT_HEIGHT = 1.5
WELL = 0.4

# port boxes by net, and the top-edge ones again on their own, because goff has a port on each
# edge and PORTS keeps its bottom one
PORTS = {}
TOP_EDGE = {}


def cut(cell, bottom, x, y):
    kit.cut(cell, bottom, x, y, PAD if bottom == "Metal1" else 0.4)


def stack(cell, bottom, top, x, y):
    for index in range(kit.METALS.index(bottom), kit.METALS.index(top)):
        cut(cell, kit.METALS[index], x, y)


def cut_array(cell, bottom, x1, y1, x2, y2):
    """As many vias from `bottom` as fit in a box where two wires overlap."""
    pitch = kit.CUT + 0.22
    columns = max(1, int((x2 - x1 - 0.1 - kit.CUT) // pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.1 - kit.CUT) // pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            kit.square(cell, kit.CUTS[bottom], x0 + column * pitch, y0 + row * pitch, kit.CUT)


def metal_boxes(cell, name):
    """Bounding boxes of the merged shapes of one layer, lowest first."""
    region = db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name)))
    region.merge()
    return sorted((polygon.to_dtype(cell.layout().dbu).bbox() for polygon in region.each()),
                  key=lambda item: (item.bottom, item.left))


class Unit:
    """A cell whose pins end on Metal2 pads with a clear way up to the top of the cell."""

    def __init__(self, cell, pins, kind):
        self.cell = cell
        self.pins = pins
        self.kind = kind
        self.bbox = cell.dbbox()


def unit_cell(layout, name):
    return layout.create_cell("bias_" + name.replace(".", "p"))


# mos with gate, source and drain pins along the top

def mos_unit(layout, kind, w, l, ng=1):
    cell = unit_cell(layout, f"{kind}_{w:g}_{l:g}_{ng}")
    kit.place(cell, kit.device(layout, kind, w=kit.um(w), l=kit.um(l), ng=ng), 0, 0)
    pitch = l + 0.38
    finger = w / ng
    strips = [0.15 + index * pitch for index in range(ng + 1)]
    gates = [(0.34 + index * pitch, 0.34 + index * pitch + l) for index in range(ng)]

    # gate contact below the channel, brought up the left side
    for left, right in gates:
        kit.rect(cell, "GatPoly", left, -0.75, right, -0.18)
        kit.square(cell, "Cont", (left + right) / 2, -0.57, 0.16)
    kit.rect(cell, "GatPoly", gates[0][0], -0.75, gates[-1][1], -0.39)
    kit.rect(cell, "Metal1", -0.8, -0.72, gates[-1][1], -0.42)
    gate = -0.65
    cut(cell, "Metal1", gate, -0.57)
    kit.rect(cell, "Metal2", gate - WIRE / 2, -0.72, gate + WIRE / 2, finger + 1.15)

    # drains on a Metal2 bar just above the channel
    drains = strips[1::2]
    for x in drains:
        kit.rect(cell, "Metal1", x - 0.08, finger, x + 0.08, finger + 0.3)
        kit.rect(cell, "Metal1", x - PAD / 2, finger + 0.25, x + PAD / 2, finger + 0.55)
        cut(cell, "Metal1", x, finger + 0.4)
    kit.rect(cell, "Metal2", drains[0] - PAD / 2, finger + 0.25, drains[-1] + PAD / 2, finger + 0.55)

    # sources on a Metal1 bar above the drains
    sources = strips[0::2]
    for x in sources:
        kit.rect(cell, "Metal1", x - 0.08, finger, x + 0.08, finger + 1.15)
    kit.rect(cell, "Metal1", sources[0] - PAD / 2, finger + 0.85, sources[-1] + 0.08, finger + 1.15)
    cut(cell, "Metal1", sources[0], finger + 1.0)

    pins = {"g": [(gate, finger + 1.0)], "s": [(sources[0], finger + 1.0)], "d": [(drains[0], finger + 0.4)]}
    return Unit(cell, pins, kind)


# npn with the base brought up the left side

def npn_unit(layout, nx):
    cell = unit_cell(layout, f"npn13G2_{nx}")
    device = kit.device(layout, "npn13G2", Nx=nx)
    kit.place(cell, device, 0, 0)
    strips = metal_boxes(device, "Metal1")
    base, collector = strips[0], strips[-1]

    x = base.left - 0.58
    kit.rect(cell, "Metal1", x - PAD / 2, base.bottom, base.left + 0.1, base.top)
    kit.rect(cell, "Metal1", x - PAD / 2, base.bottom - 0.06, x + PAD / 2, base.bottom + 0.24)
    cut(cell, "Metal1", x, base.bottom + 0.09)
    kit.rect(cell, "Metal2", x - WIRE / 2, base.bottom - 0.06, x + WIRE / 2, collector.top + 0.1)

    xc = collector.left + 0.42
    yc = collector.top - 0.05
    kit.rect(cell, "Metal1", xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
    cut(cell, "Metal1", xc, yc)

    pins = {"b": [(x, collector.top)], "c": [(xc, yc)], "e": [(0.45, 0.5)]}
    return Unit(cell, pins, "npn")


# poly resistors as series units

def chain_unit(layout, kind, w, l, count, taps, gap=0.4):
    """Identical units side by side in one orientation, joined alternately at the top and the bottom.

    Node 0 is the free top end of the first unit and node `count` the free end of the last.
    Tapped nodes must lie on a top head, except the bottom end of a single unit.
    """
    cell = unit_cell(layout, f"{kind}_{w:g}_{l:g}_{count}")
    device = kit.device(layout, kind, w=kit.um(w), l=kit.um(l))
    frame = device.dbbox()
    bottom, top = metal_boxes(device, "Metal1")
    pitch = frame.width() + gap
    for index in range(count):
        kit.place(cell, device, index * pitch, 0)

    # pSD, nSD and EXTBlock drawn over the whole row, because abutted units leave slivers between them
    for number, datatype in ((14, 0), (7, 0), (111, 0)):
        layer = layout.find_layer(number, datatype)
        if layer is None:
            continue
        region = db.Region(device.begin_shapes_rec(layer))
        if not region.is_empty():
            area = region.bbox().to_dtype(layout.dbu)
            cell.shapes(layer).insert(db.DBox(area.left, area.bottom, area.right + (count - 1) * pitch, area.top))

    # links between neighbouring units
    for node in range(1, count):
        head = top if node % 2 == 0 else bottom
        kit.rect(cell, "Metal1", (node - 1) * pitch + head.left, head.bottom, node * pitch + head.right, head.top)

    pins = {}
    centre = (top.left + top.right) / 2
    for node in taps:
        if node == count and count % 2 == 1:
            x = (count - 1) * pitch + bottom.right + 0.45
            kit.rect(cell, "Metal1", (count - 1) * pitch + bottom.left, bottom.bottom, x + PAD / 2, bottom.top)
            kit.rect(cell, "Metal1", x - PAD / 2, bottom.top - PAD, x + PAD / 2, bottom.top)
            cut(cell, "Metal1", x, bottom.top - PAD / 2)
            kit.rect(cell, "Metal2", x - WIRE / 2, bottom.top - PAD, x + WIRE / 2, top.bottom + PAD)
            pins[f"n{node}"] = [(x, top.bottom + PAD / 2)]
            continue
        if node in (0, count):
            x = max(node - 1, 0) * pitch + centre
        elif node % 2 == 0:
            x = (node - 1) * pitch + centre + pitch / 2
        else:
            raise ValueError(f"{cell.name}: node {node} is on a bottom head")
        kit.rect(cell, "Metal1", x - PAD / 2, top.bottom, x + PAD / 2, top.bottom + PAD)
        cut(cell, "Metal1", x, top.bottom + PAD / 2)
        pins[f"n{node}"] = [(x, top.bottom + PAD / 2)]
    return Unit(cell, pins, "resistor")


def resistor_stack(layout, name, lines, spacing=0.45, gap=0.6):
    """Single rppd resistors lying along x, in lines stacked upward.

    Each line lists (w, l, left net, right net), or a number for extra room along x. Every head
    rises on Metal2 to the top of the stack, so each line is shifted right until its heads keep
    clear of the heads of the lines below.
    """
    cell = unit_cell(layout, name)
    heads = []
    below = None
    for items in lines:
        resistors = [item for item in items if not isinstance(item, (int, float))]
        devices = [kit.device(layout, "rppd", w=kit.um(w), l=kit.um(l)) for w, l, _, _ in resistors]
        frames = [device.dbbox() for device in devices]
        ends = [metal_boxes(device, "Metal1") for device in devices]
        lift = max(frame.right - w for frame, (w, *_) in zip(frames, resistors))
        base = 0.0 if below is None else below + spacing + lift

        def line_heads(offset, draw):
            x = offset
            found = []
            parts = iter(zip(devices, frames, ends, resistors))
            for item in items:
                if isinstance(item, (int, float)):
                    x += item
                    continue
                device, frame, (bottom, top), (w, l, left_net, right_net) = next(parts)
                x -= frame.bottom
                if draw:
                    kit.place(cell, device, x, base + w, rotation=270)
                for head, net in ((bottom, left_net), (top, right_net)):
                    found.append((net, x + (head.bottom + head.top) / 2, base + w - (head.left + head.right) / 2))
                x += frame.top + gap
            return found

        offset = 0.0
        while any(abs(hx - ox) < 0.7 for _, hx, _ in line_heads(offset, False) for _, ox, _ in heads):
            offset += 0.1
        line = line_heads(offset, True)
        for _, hx, hy in line:
            cut(cell, "Metal1", hx, hy)
        heads += line
        below = base + max(w - frame.left for frame, (w, *_) in zip(frames, resistors))

    ceiling = below + 0.3
    pins = {}
    for net, hx, hy in heads:
        kit.rect(cell, "Metal2", hx - WIRE / 2, hy - PAD / 2, hx + WIRE / 2, ceiling)
        pins.setdefault(net, []).append((hx, ceiling - PAD / 2))
    return Unit(cell, pins, "resistor")


# mim capacitors with both plates brought down to Metal2 along the top edge

def cap_unit(layout, size):
    cell = unit_cell(layout, f"cmim_{size:g}")
    device = kit.device(layout, "cmim", w=kit.um(size), l=kit.um(size))
    kit.place(cell, device, 0, 0)
    plate = metal_boxes(device, "TopMetal1")[0]
    y = size + 1.6

    xb = -0.1
    kit.rect(cell, "Metal5", -0.6, size, 0.4, y + 0.4)
    stack(cell, "Metal2", "Metal5", xb, y)

    # the top plate lands on Metal5 0.6 um clear of the bottom plate (M5.f)
    xt = plate.right - 0.85
    kit.rect(cell, "TopMetal1", xt - 0.85, plate.top - 1.0, xt + 0.85, y + 0.85)
    cut(cell, "Metal5", xt, y)
    stack(cell, "Metal2", "Metal5", xt, y)
    return Unit(cell, {"t": [(xt, y)], "b": [(xb, y)]}, "cap")


def cap_column(layout, name, sizes):
    """Capacitors stacked upward, each (size, x offset); the lower pins rise past the upper plates."""
    cell = unit_cell(layout, name)
    placed = []
    y = 0.0
    for size, offset in sizes:
        unit = cap_unit(layout, size)
        kit.place(cell, unit.cell, offset, y)
        placed.append((unit, offset, y))
        y += size + 4.4
    last, _, last_y = placed[-1]
    top = last_y + last.pins["t"][0][1]
    pins = {}
    for index, (unit, offset, y) in enumerate(placed):
        for pin, [(px, py)] in unit.pins.items():
            kit.rect(cell, "Metal2", offset + px - WIRE / 2, y + py, offset + px + WIRE / 2, top)
            pins[f"{pin}{index}"] = [(offset + px, top)]
    return Unit(cell, pins, "cap")


# substrate and well ties

def tap_unit(layout, kind):
    cell = unit_cell(layout, kind)
    kit.place(cell, kit.device(layout, kind, w="1u", l="1u"), 0, 0)
    cut(cell, "Metal1", 0.5, 0.5)
    return Unit(cell, {"vss" if kind == "ptap1" else "vdd": [(0.5, 0.5)]}, kind)


def mos(d, g, s):
    return dict(d=d, g=g, s=s)


def npn(c, b, e):
    return dict(c=c, b=b, e=e)


def rows(layout):
    tie = (tap_unit(layout, "ptap1"), {})
    well = (tap_unit(layout, "ntap1"), {})
    nmos = mos_unit(layout, "nmosHV", 2, 1)
    clamp = mos_unit(layout, "nmosHV", 1, 0.45)
    pmos = mos_unit(layout, "pmosHV", 12, 1, 2)
    switch = mos_unit(layout, "pmosHV", 8, 0.45)
    dummy_f = mos_unit(layout, "pmosHV", 5.2, 0.45)
    dummy_a = mos_unit(layout, "pmosHV", 5.6, 0.45)
    reference = npn_unit(layout, 1)
    helper = npn_unit(layout, 10)
    sink = mos_unit(layout, "nmosHV", 10, 1, 5)
    foot = mos_unit(layout, "nmosHV", 20, 0.45, 4)
    shift_rsil = chain_unit(layout, "rsil", 0.5, 25, 8, [0, 8], gap=0)

    # power-down divider, its switch, the kick capacitors and the level shifts of both cascode lines,
    # then the steering limit replica and the off-level pmos in a well of their own
    # The divider is 80 rhigh units of 25 um in series, 32 for xrdt and 24 each for xrdb1 and xrdb2,
    # and xrs1 and xrs2 are 8 rsil units each. lvs merges series resistors of one type between taps,
    # so they match the long resistors of the schematic.
    divider = [tie, (chain_unit(layout, "rhigh", 0.5, 25, 80, [0, 32, 56, 80], gap=0),
                     dict(n0="vdd", n32="vcas", n56="goff", n80="db")),
               (clamp, mos("db", "pd", "vss")), tie,
               0.5, (cap_unit(layout, 8), dict(t="iref", b="pdb")), 0.5,
               (cap_unit(layout, 14), dict(t="pg", b="pd")), 0.5, tie,
               (shift_rsil, dict(n0="vcas", n8="s1")),
               (chain_unit(layout, "rppd", 0.5, 8, 1, [0, 1]), dict(n0="s1", n1="t1")),
               (chain_unit(layout, "rppd", 0.5, 10.5, 1, [0, 1]), dict(n0="t2", n1="s2")),
               (shift_rsil, dict(n0="s2", n8="vcas2")), tie, 1.0, well,
               (mos_unit(layout, "pmosHV", 1.2, 1), mos("goff", "pg", "vdd")),
               (mos_unit(layout, "pmosHV", 40, 0.5, 4), mos("glim", "glim", "vcas"))]

    # nmos mirror and its cascode line sinks, power-down clamps, the stacks of both cascode lines,
    # then the limit replica's sink and the off-level diode
    # The gaps about the t2 sink put its pins between the c1 and vdd risers.
    mirror_n = [tie, (nmos, mos("pg", "iref", "vss")), (nmos, mos("pg", "iref", "vss")),
                (nmos, mos("iref", "iref", "vss")), (nmos, mos("pg", "iref", "vss")),
                (nmos, mos("iref", "iref", "vss")), (nmos, mos("pg", "iref", "vss")),
                (nmos, mos("pg", "iref", "vss")), (nmos, mos("vcr", "iref", "vss")), tie,
                (sink, mos("t1", "iref", "vss")), 0.78, (sink, mos("t2", "iref", "vss")), 5.63, tie,
                (clamp, mos("vcr", "pd", "vss")), (clamp, mos("iref", "pd", "vss")),
                (clamp, mos("c1", "pd", "vss")), (clamp, mos("c2", "pd", "vss")),
                (clamp, mos("h1", "pd", "vss")), (clamp, mos("h2", "pd", "vss")),
                (mos_unit(layout, "nmosHV", 2, 0.45), mos("qcb", "qc", "vss")), tie,
                (foot, mos("foot1", "pdb", "vss")), (reference, npn("m1", "m1", "foot1")),
                (reference, npn("vcas", "t1", "m1")), (clamp, mos("vcas2", "pd", "vcas")),
                (reference, npn("vcas2", "t2", "m2")), (reference, npn("m2", "m2", "foot2")),
                (foot, mos("foot2", "pdb", "vss")), tie,
                (nmos, mos("glim", "iref", "vss")), (reference, npn("goff", "goff", "foff")),
                (mos_unit(layout, "nmosHV", 4, 0.45, 2), mos("foff", "pdb", "vss")), tie]

    # pmos mirror, line units interleaved about the diode, then the quick-charge switches and the
    # first eight vcas feeds
    mirror_p = [well, (pmos, mos("c2", "pg", "vdd")), (pmos, mos("c1", "pg", "vdd")),
                (pmos, mos("c2", "pg", "vdd")), (pmos, mos("c1", "pg", "vdd")),
                (pmos, mos("pg", "pg", "vdd")), well,
                (pmos, mos("c2", "pg", "vdd")), (pmos, mos("c1", "pg", "vdd")),
                (pmos, mos("c2", "pg", "vdd")), (pmos, mos("c1", "pg", "vdd")),
                (pmos, mos("c2", "pg", "vdd")), well,
                (mos_unit(layout, "pmosHV", 1, 0.45), mos("pg", "pdb", "vdd")),
                (mos_unit(layout, "pmosHV", 2, 0.45), mos("vcs", "pd", "vdd")), well,
                (switch, mos("c1", "qcb", "f1")), (switch, mos("c1", "qcb", "a1")),
                (dummy_f, mos("f1", "qc", "f1")), (dummy_a, mos("a1", "qc", "a1")), well,
                (pmos, mos("vcas", "pg", "vdd")), (switch, mos("qcb", "qc", "vdd")), well,
                (switch, mos("c2", "qcb", "f2")), (switch, mos("c2", "qcb", "a2")),
                (dummy_f, mos("f2", "qc", "f2")), (dummy_a, mos("a2", "qc", "a2")), well]
    mirror_p += [(pmos, mos("vcas", "pg", "vdd"))] * 7 + [well]

    # references between their twin chains, helper collector feeds between the lines
    references = [0.5, (cap_unit(layout, 7), dict(t="br1", b="c1")), 0.5,
                  (chain_unit(layout, "rppd", 0.5, 10, 10, [0, 10], gap=0), dict(n0="vb1s", n10="br1")),
                  (reference, npn("k1", "br1", "er1")), (reference, npn("c1", "vcr", "k1")),
                  (chain_unit(layout, "rsil", 2, 20, 10, [0, 10], gap=0), dict(n0="er1", n10="vss")), tie, 1.0,
                  well, (mos_unit(layout, "pmosHV", 10, 0.45), mos("hs1", "pd", "vdd")),
                  (mos_unit(layout, "pmosHV", 20, 0.45), mos("hs2", "pd", "vdd")), well, 1.0, tie,
                  (reference, npn("c2", "vcr", "k2")), (reference, npn("k2", "br2", "vss")),
                  (chain_unit(layout, "rppd", 0.5, 4, 10, [0, 10], gap=0), dict(n0="vb2s", n10="br2")),
                  0.5, (cap_unit(layout, 10), dict(t="br2", b="c2")), 0.5, tie]

    # the last vcas feed and the vcas2 feeds
    references += [1.0, well, (pmos, mos("vcas", "pg", "vdd"))] + [(pmos, mos("vcas2", "pg", "vdd"))] * 4 + [well]

    # helpers and drivers in pairs
    helpers = [tie, (helper, npn("h1", "a1", "vb1r")), (helper, npn("h1", "f1", "vb1")), tie, 2.0, tie,
               (helper, npn("h2", "a2", "vb2r")), (helper, npn("h2", "f2", "vb2")), tie]

    # line resistors and bleeds along x, and the helper collector resistors
    # The gap in the fourth line keeps the helper collector heads on their risers.
    resistors = [tie, (resistor_stack(layout, "line_resistors", [
        [(0.5, 64, "vb1r", "vss"), (0.5, 39, "c1", "a1")],
        [(0.5, 64, "vb1", "vss"), (0.5, 39, "c1", "f1")],
        [(0.5, 122, "vcs", "vcr")],
        [(0.5, 34, "c2", "a2"), (0.5, 34, "c2", "f2"), 9.82, (0.5, 4, "hs1", "h1"), (1, 5, "hs2", "h2")],
        [(1, 34, "vb2", "vss"), (1, 34, "vb2r", "vss")],
    ]), {}), tie]

    # filter and bypass capacitors, with lanes between them for the nets that climb to the top edge
    caps = [tie, 0.5, (cap_unit(layout, 8), dict(t="a1", b="vss")), 2.0,
            (cap_unit(layout, 33.7), dict(t="f1", b="vss")), 2.0,
            (cap_column(layout, "line_caps", [(18, 0), (18, 1.0)]), dict(t0="vb1", b0="vss", t1="vb2", b1="vss")),
            2.0, (cap_unit(layout, 36.5), dict(t="f2", b="vss")), 0.5, tie]

    # the last channel carries the top ports alone
    return [(divider, mirror_n), (mirror_p, references), (helpers, resistors), ((), caps), ((), ())]


# channel tracks from the bottom up, one list for each pair of rows
# Nets in one group share a track and are listed from left to right.
TRACKS = [
    # divider and nmos mirror
    [["vss"], ["vdd"], ["iref"], ["pg"], ["vcr", "h2", "s1"], ["vcas"], ["h1", "qc", "glim"], ["c2", "qcb", "vcas2"],
     ["c1", "db", "m1", "foot2", "foff"], ["foot1", "m2", "s2"], ["t1"], ["t2"], ["pdb"], ["pd"], ["goff"]],

    # pmos mirror and references
    [["vdd"], ["vss"], ["c1", "k2", "f2"], ["pg"], ["f1", "br2"], ["c2", "vcas2"], ["br1", "er1", "vb2s"],
     ["vb1s", "pdb", "qcb"], ["k1", "pd", "a2"], ["vcr", "vcas"], ["vcs", "hs1"], ["a1"], ["hs2"], ["qc"]],

    # helpers and resistors
    [["vss"], ["vb1r", "c1", "hs1"], ["vcs", "a2"], ["a1"], ["vb1", "vb2r", "f2"], ["h1"], ["c2", "vcr"],
     ["vb2"], ["f1"], ["h2"], ["hs2"]],

    # capacitors
    [["vss"], ["a1", "vb2", "f2"], ["vb1"], ["f1"]],

    # top ports
    [["vb1", "goff"], ["vcas"], ["vcas2"], ["vb2"]],
]

# Metal4 risers and ports by x in the placement frame, before the origin moves to the lower-left
# corner. The core ties vb1s to vb1r and vb2s to vb2r, so those ports sit side by side. goff
# leaves at the top edge as well, for stage 2's gs, on one riser up the right side of the bias.
BOTTOM_PORTS = {"iref": 33.0, "vb1r": 36.35, "vb1s": 37.85, "vdd": 42.6, "vb2s": 44.95, "vb2r": 46.3,
                "pdb": 47.65, "vss": 50.0, "pd": 53.05, "qc": 105.9, "glim": 110.0, "goff": 138.2}
RISERS = {"vb1": 13.45, "pg": 27.85, "vcs": 32.1, "h1": 33.9, "c2": 34.55, "c1": 38.6, "vcr": 52.05,
          "a1": 57.25, "f1": 60.8, "vb2": 72.7, "hs1": 74.45, "h2": 78.2, "qcb": 78.85, "a2": 80.15,
          "hs2": 80.8, "f2": 90.4, "vcas": 123.23, "vcas2": 128.21}
TOP_PORTS = {"vb1": 21.25, "vcas": 63.75, "vcas2": 66.75, "vb2": 106.3, "goff": 138.2}


class Floor:
    """Rows in pairs around a channel of Metal3 tracks.

    The lower row of a pair drops its pins up to the tracks on Metal2, the upper row is mirrored
    and drops its pins down on Metal4. Nets that reach several channels or a port climb on Metal4.
    """

    def __init__(self, cell):
        self.cell = cell

        # room for the well of a pmos in the bottom row
        self.y = WELL
        self.channels = []

    def place(self, items, y, mirror):
        x = 0.5
        placed = []
        sign = -1 if mirror else 1
        for item in items:
            if isinstance(item, (int, float)):
                x += item
                continue
            unit, nets = item
            dx = x - unit.bbox.left
            x += unit.bbox.width() + GAP
            frame = unit.bbox
            dy = y + frame.top if mirror else y - frame.bottom
            kit.place(self.cell, unit.cell, dx, dy, mirror=mirror)
            pins = [(nets.get(pin, pin), px + dx, sign * py + dy)
                    for pin, points in unit.pins.items() for px, py in points]
            moved = db.DBox(frame.left + dx, sign * frame.bottom + dy, frame.right + dx, sign * frame.top + dy)
            placed.append((unit, moved, pins))
        self.wells(placed)
        return placed

    def wells(self, placed):
        """One NWell and one thick oxide over each run of pmos and well ties."""
        run = []
        for unit, frame, _ in placed + [(None, None, None)]:
            if unit is not None and unit.kind in ("pmosHV", "ntap1"):
                run.append(frame)
                continue
            if run:
                area = run[0]
                for other in run[1:]:
                    area = area + other
                area = area.enlarged(WELL, WELL)
                kit.rect(self.cell, "NWell", area.left, area.bottom, area.right, area.top)
                kit.rect(self.cell, "ThickGateOx", area.left, area.bottom, area.right, area.top)
                run = []

    def pair(self, lower, upper, groups):
        up, down = [], []
        bottom = self.y
        if lower:
            placed = self.place(lower, self.y, False)
            up = [pin for _, _, unit_pins in placed for pin in unit_pins]
            bottom = max(frame.top for _, frame, _ in placed)

        # tracks in table order
        tracks = {}
        y = bottom + MARGIN
        for group in groups:
            width = POWER if group[0] in POWER_NETS else WIRE
            for net in group:
                tracks[net] = (y + width / 2, width)
            y += width + TRACK - WIRE
        self.y = y + MARGIN - (TRACK - WIRE)

        if upper:
            placed = self.place(upper, self.y, True)
            down = [pin for _, _, unit_pins in placed for pin in unit_pins]
            self.y = max(frame.top for _, frame, _ in placed) + 1.2
        self.channels.append({"up": up, "down": down, "tracks": tracks})

    def finish(self):
        cell = self.cell
        last = self.channels[-1]
        risers = {**BOTTOM_PORTS, **RISERS}

        # the tables against the pins
        present = {}
        pins = {}
        for index, channel in enumerate(self.channels):
            for net in channel["tracks"]:
                present.setdefault(net, []).append(index)
            nets = {net for net, _, _ in channel["up"] + channel["down"]}
            if channel is last:
                nets |= set(TOP_PORTS)
            if nets != set(channel["tracks"]):
                raise ValueError(f"channel {index}: tracks without pins {sorted(set(channel['tracks']) - nets)}, "
                                 f"pins without tracks {sorted(nets - set(channel['tracks']))}")
            for net, px, _ in channel["up"] + channel["down"]:
                pins.setdefault(net, []).append(px)
        for net, where in present.items():
            if len(pins.get(net, ())) < 2 and len(where) < 2 and net not in BOTTOM_PORTS and net not in TOP_PORTS:
                raise ValueError(f"net {net} has a single pin")
        climbing = {net for net, where in present.items() if len(where) > 1} - set(BOTTOM_PORTS)
        if climbing != set(RISERS):
            raise ValueError(f"risers missing {sorted(climbing - set(RISERS))}, "
                             f"risers unused {sorted(set(RISERS) - climbing)}")
        top_edge = self.y + PORT_HEIGHT

        # drops onto the tracks
        for channel in self.channels:
            for net, px, py in channel["up"]:
                ty = channel["tracks"][net][0]
                kit.rect(cell, "Metal2", px - WIRE / 2, py - PAD / 2, px + WIRE / 2, ty + WIRE / 2)
                kit.square(cell, "Via2", px, ty, kit.CUT)
            for net, px, py in channel["down"]:
                ty = channel["tracks"][net][0]
                stack(cell, "Metal2", "Metal4", px, py)
                kit.rect(cell, "Metal4", px - WIRE / 2, ty - WIRE / 2, px + WIRE / 2, py + PAD / 2)
                kit.square(cell, "Via3", px, ty, kit.CUT)

        # top ports
        PORTS.clear()
        TOP_EDGE.clear()
        for net, x in TOP_PORTS.items():
            ty = last["tracks"][net][0]
            kit.square(cell, "Via3", x, ty, kit.CUT)
            kit.rect(cell, "Metal4", x - 0.5, ty - WIRE / 2, x + 0.5, top_edge)
            port = kit.rect(cell, "Metal3", x - 0.75, top_edge - PORT_HEIGHT + 0.3, x + 0.75, top_edge)
            cut_array(cell, "Metal3", x - 0.5, top_edge - PORT_HEIGHT + 0.3, x + 0.5, top_edge)
            kit.label(cell, "Metal3", x, top_edge - PORT_HEIGHT / 2, net)
            PORTS[net] = TOP_EDGE[net] = ("Metal3", port)

        # risers from the lowest track of a net to its highest, or from the bottom edge for a port
        for net, x in risers.items():
            width = POWER if net in POWER_NETS else WIRE
            ys = [self.channels[index]["tracks"][net][0] for index in present[net]]
            low = 0.0 if net in BOTTOM_PORTS else min(ys) - width / 2
            high = max(ys) + width / 2
            kit.rect(cell, "Metal4", x - width / 2, low, x + width / 2, high)
            if net in BOTTOM_PORTS:
                span = 3.0 if net in POWER_NETS else 1.0
                port = kit.rect(cell, "Metal3", x - span / 2, 0.0, x + span / 2, PORT_HEIGHT)
                cut_array(cell, "Metal3", x - width / 2, 0.0, x + width / 2, PORT_HEIGHT)
                kit.label(cell, "Metal3", x, PORT_HEIGHT / 2, net)
                PORTS[net] = ("Metal3", port)

        # tracks from their leftmost to their rightmost via
        for channel in self.channels:
            for net, (ty, width) in channel["tracks"].items():
                xs = [px for name, px, _ in channel["up"] + channel["down"] if name == net]
                if net in risers:
                    xs.append(risers[net])
                    kit.square(cell, "Via3", risers[net], ty, kit.CUT)
                if channel is last and net in TOP_PORTS:
                    xs.append(TOP_PORTS[net])
                kit.rect(cell, "Metal3", min(xs) - 0.5, ty - width / 2, max(xs) + 0.5, ty + width / 2)

        # origin on the lower-left corner
        frame = cell.dbbox()
        shift = db.DTrans(-frame.left, -frame.bottom)
        cell.transform(shift)
        for ports in (PORTS, TOP_EDGE):
            for net, (metal, port) in ports.items():
                ports[net] = (metal, port.transformed(shift))


def draw(layout):
    """Draw the bias cell into `layout`, fill PORTS and return the cell."""
    cell = layout.create_cell("bias")
    pairs = rows(layout)
    if len(pairs) != len(TRACKS):
        raise ValueError(f"{len(pairs)} pairs of rows against {len(TRACKS)} channels")
    floor = Floor(cell)
    for (lower, upper), groups in zip(pairs, TRACKS):
        floor.pair(lower, upper, groups)
    floor.finish()
    return cell


def main():
    layout = kit.new_layout()
    cell = draw(layout)
    kit.write(layout, os.path.join(ROOT, "build", "gds", "bias.gds"))
    frame = cell.dbbox()
    print(f"bias {frame.width():.2f} x {frame.height():.2f} um")


if __name__ == "__main__":
    main()
