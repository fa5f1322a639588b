import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WIRE = 0.3
PAD = 0.3
CUT = 0.19
TRACK = 0.6
POWER = 1.0
POWER_NETS = ("vdd", "vss")
GAP = 0.5
MARGIN = 0.5
PORT_HEIGHT = 1.5
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

BOTTOM_PORTS = ["vss", "iref", "pd", "pdb", "qc", "vb1r", "vb1s", "vb2r", "vb2s", "vdd"]
TOP_PORTS = ["vb1", "vcas", "vb2"]
PARTNERS = {"vb1s": "vb1r", "vb2s": "vb2r"}  # tied together by the core, so their ports sit side by side

PORTS = {}


def um(value):
    return f"{value:g}u"


def box(cell, name, x1, y1, x2, y2):
    return kit.rect(cell, name, x1, y1, x2, y2)


def square(cell, name, x, y, size):
    return box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut(cell, bottom, x, y):
    """One via from `bottom` to the metal above it, with a landing pad on each."""
    upper = kit.METALS[kit.METALS.index(bottom) + 1]
    if bottom == "Metal5":
        square(cell, "TopVia1", x, y, 0.42)
        square(cell, "Metal5", x, y, 0.8)
        square(cell, "TopMetal1", x, y, 1.7)
        return
    square(cell, CUTS[bottom], x, y, CUT)
    square(cell, bottom, x, y, PAD if bottom == "Metal1" else 0.4)
    square(cell, upper, x, y, PAD if upper == "Metal2" else 0.4)


def stack(cell, bottom, top, x, y):
    for index in range(kit.METALS.index(bottom), kit.METALS.index(top)):
        cut(cell, kit.METALS[index], x, y)


def cut_array(cell, bottom, x1, y1, x2, y2):
    """As many vias from `bottom` as fit in a box where two wires overlap."""
    pitch = CUT + 0.22
    columns = max(1, int((x2 - x1 - 0.1 - CUT) // pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.1 - CUT) // pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, CUTS[bottom], x0 + column * pitch, y0 + row * pitch, CUT)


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
    kit.place(cell, kit.device(layout, kind, w=um(w), l=um(l), ng=ng), 0, 0)
    pitch = l + 0.38
    finger = w / ng
    strips = [0.15 + index * pitch for index in range(ng + 1)]
    gates = [(0.34 + index * pitch, 0.34 + index * pitch + l) for index in range(ng)]

    # gate contact below the channel, brought up the left side
    for left, right in gates:
        box(cell, "GatPoly", left, -0.75, right, -0.18)
        square(cell, "Cont", (left + right) / 2, -0.57, 0.16)
    box(cell, "GatPoly", gates[0][0], -0.75, gates[-1][1], -0.39)
    box(cell, "Metal1", -0.8, -0.72, gates[-1][1], -0.42)
    gate = -0.65
    cut(cell, "Metal1", gate, -0.57)
    box(cell, "Metal2", gate - WIRE / 2, -0.72, gate + WIRE / 2, finger + 1.15)

    # drains on a Metal2 bar just above the channel
    drains = strips[1::2]
    for x in drains:
        box(cell, "Metal1", x - 0.08, finger, x + 0.08, finger + 0.3)
        box(cell, "Metal1", x - PAD / 2, finger + 0.25, x + PAD / 2, finger + 0.55)
        cut(cell, "Metal1", x, finger + 0.4)
    box(cell, "Metal2", drains[0] - PAD / 2, finger + 0.25, drains[-1] + PAD / 2, finger + 0.55)

    # sources on a Metal1 bar above the drains
    sources = strips[0::2]
    for x in sources:
        box(cell, "Metal1", x - 0.08, finger, x + 0.08, finger + 1.15)
    box(cell, "Metal1", sources[0] - PAD / 2, finger + 0.85, sources[-1] + 0.08, finger + 1.15)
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
    box(cell, "Metal1", x - PAD / 2, base.bottom, base.left + 0.1, base.top)
    box(cell, "Metal1", x - PAD / 2, base.bottom - 0.06, x + PAD / 2, base.bottom + 0.24)
    cut(cell, "Metal1", x, base.bottom + 0.09)
    box(cell, "Metal2", x - WIRE / 2, base.bottom - 0.06, x + WIRE / 2, collector.top + 0.1)

    xc = collector.left + 0.42
    yc = collector.top - 0.05
    box(cell, "Metal1", xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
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
    device = kit.device(layout, kind, w=um(w), l=um(l))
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
        box(cell, "Metal1", (node - 1) * pitch + head.left, head.bottom, node * pitch + head.right, head.top)

    pins = {}
    centre = (top.left + top.right) / 2
    for node in taps:
        if node == count and count % 2 == 1:
            x = (count - 1) * pitch + bottom.right + 0.45
            box(cell, "Metal1", (count - 1) * pitch + bottom.left, bottom.bottom, x + PAD / 2, bottom.top)
            box(cell, "Metal1", x - PAD / 2, bottom.top - PAD, x + PAD / 2, bottom.top)
            cut(cell, "Metal1", x, bottom.top - PAD / 2)
            box(cell, "Metal2", x - WIRE / 2, bottom.top - PAD, x + WIRE / 2, top.bottom + PAD)
            pins[f"n{node}"] = [(x, top.bottom + PAD / 2)]
            continue
        if node in (0, count):
            x = max(node - 1, 0) * pitch + centre
        elif node % 2 == 0:
            x = (node - 1) * pitch + centre + pitch / 2
        else:
            raise ValueError(f"{cell.name}: node {node} is on a bottom head")
        box(cell, "Metal1", x - PAD / 2, top.bottom, x + PAD / 2, top.bottom + PAD)
        cut(cell, "Metal1", x, top.bottom + PAD / 2)
        pins[f"n{node}"] = [(x, top.bottom + PAD / 2)]
    return Unit(cell, pins, "resistor")


def resistor_stack(layout, name, lines, spacing=0.45, gap=0.6):
    """Single rppd resistors lying along x, in lines stacked upward.

    Each line lists (w, l, left net, right net). Every head rises on Metal2 to the top of the stack,
    so each line is shifted right until its heads keep clear of the heads of the lines below.
    """
    cell = unit_cell(layout, name)
    heads = []
    below = None
    for resistors in lines:
        devices = [kit.device(layout, "rppd", w=um(w), l=um(l)) for w, l, _, _ in resistors]
        frames = [device.dbbox() for device in devices]
        ends = [metal_boxes(device, "Metal1") for device in devices]
        lift = max(frame.right - w for frame, (w, *_) in zip(frames, resistors))
        base = 0.0 if below is None else below + spacing + lift

        def line_heads(offset, draw):
            x = offset
            found = []
            for device, frame, (bottom, top), (w, l, left_net, right_net) in zip(devices, frames, ends, resistors):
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
        box(cell, "Metal2", hx - WIRE / 2, hy - PAD / 2, hx + WIRE / 2, ceiling)
        pins.setdefault(net, []).append((hx, ceiling - PAD / 2))
    return Unit(cell, pins, "resistor")


# mim capacitors with both plates brought down to Metal2 along the top edge

def cap_unit(layout, size):
    cell = unit_cell(layout, f"cmim_{size:g}")
    device = kit.device(layout, "cmim", w=um(size), l=um(size))
    kit.place(cell, device, 0, 0)
    plate = metal_boxes(device, "TopMetal1")[0]
    y = size + 1.6

    xb = -0.1
    box(cell, "Metal5", -0.6, size, 0.4, y + 0.4)
    stack(cell, "Metal2", "Metal5", xb, y)

    # the top plate lands on Metal5 0.6 um clear of the bottom plate (M5.f)
    xt = plate.right - 0.85
    box(cell, "TopMetal1", xt - 0.85, plate.top - 1.0, xt + 0.85, y + 0.85)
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
            box(cell, "Metal2", offset + px - WIRE / 2, y + py, offset + px + WIRE / 2, top)
            pins[f"{pin}{index}"] = [(offset + px, top)]
    return Unit(cell, pins, "cap")


# substrate and well ties

def tap_unit(layout, kind):
    cell = unit_cell(layout, kind)
    kit.place(cell, kit.device(layout, kind, w="1u", l="1u"), 0, 0)
    cut(cell, "Metal1", 0.5, 0.5)
    return Unit(cell, {"vss" if kind == "ptap1" else "vdd": [(0.5, 0.5)]}, kind)


class Floor:
    """Rows in pairs around a channel of Metal3 tracks.

    The lower row of a pair drops its pins up to the tracks on Metal2, the upper row is mirrored
    and drops its pins down on Metal4. Nets that reach several channels or a port climb on Metal4.
    """

    def __init__(self, cell, local, hints=None):
        self.cell = cell
        self.local = local
        self.hints = hints
        self.risers = {}
        self.y = 0.0
        self.width = 0.0
        self.channels = []

    def columns(self, items):
        x = 0.5
        result = []
        for item in items:
            if isinstance(item, (int, float)):
                x += item
                continue
            unit, nets = item
            result.append((unit, nets, x - unit.bbox.left))
            x += unit.bbox.width() + GAP
        self.width = max(self.width, x - GAP)
        return result

    def place(self, items, y, mirror):
        placed = []
        sign = -1 if mirror else 1
        for unit, nets, dx in self.columns(items):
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
                area = area.enlarged(0.4, 0.4)
                box(self.cell, "NWell", area.left, area.bottom, area.right, area.top)
                box(self.cell, "ThickGateOx", area.left, area.bottom, area.right, area.top)
                run = []

    def pair(self, lower=(), upper=(), extra=()):
        """Nets share a track where their spans lie apart: local nets always, climbing nets once
        their riser places are known."""
        up, down = [], []
        top = self.y
        if lower:
            placed = self.place(lower, self.y, False)
            up = [pin for _, _, unit_pins in placed for pin in unit_pins]
            top = max(frame.top for _, frame, _ in placed)
        hanging = [(nets.get(pin, pin), px + dx) for unit, nets, dx in self.columns(upper)
                   for pin, points in unit.pins.items() for px, _ in points]
        spans = {}
        for net, px in [(net, px) for net, px, _ in up] + hanging + [(net, None) for net in extra]:
            left, right = spans.get(net, (px, px))
            if px is not None:
                left = px if left is None else min(left, px)
                right = px if right is None else max(right, px)
            spans[net] = (left, right)
        if self.hints:
            for net, x in self.hints.items():
                if net in spans and net not in extra:
                    spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        sharing = [net for net in spans if net not in POWER_NETS and net not in extra
                   and (net in self.local or self.hints)]

        # own tracks for power and the rest, shared ones where allowed
        groups = [[net] for net in spans if net in POWER_NETS]
        groups += [[net] for net in spans if net not in POWER_NETS and net not in sharing]
        shared = []
        for net in sorted(sharing, key=lambda net: spans[net][0]):
            left, right = spans[net]
            for index, end in enumerate(shared):
                if left - end > 1.5:
                    groups[len(groups) - len(shared) + index].append(net)
                    shared[index] = right
                    break
            else:
                groups.append([net])
                shared.append(right)

        bottom = top
        y = top + MARGIN
        tracks = {}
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
        self.channels.append({"up": up, "down": down, "tracks": tracks, "bottom": bottom})

    def finish(self):
        cell = self.cell
        present = {}
        pins = {}
        for index, channel in enumerate(self.channels):
            for net in channel["tracks"]:
                present.setdefault(net, []).append(index)
            for net, px, _ in channel["up"] + channel["down"]:
                pins.setdefault(net, []).append(px)
        for net, where in present.items():
            if len(pins.get(net, ())) < 2 and len(where) < 2 and net not in BOTTOM_PORTS + TOP_PORTS:
                raise ValueError(f"net {net} has a single pin")
        top_edge = self.y + PORT_HEIGHT

        # drops onto the tracks; a riser keeps clear of a Metal4 drop anywhere in its channel
        blocked = []
        for channel in self.channels:
            for net, px, py in channel["up"]:
                ty = channel["tracks"][net][0]
                box(cell, "Metal2", px - WIRE / 2, py - PAD / 2, px + WIRE / 2, ty + WIRE / 2)
                square(cell, "Via2", px, ty, CUT)
            for net, px, py in channel["down"]:
                ty = channel["tracks"][net][0]
                stack(cell, "Metal2", "Metal4", px, py)
                box(cell, "Metal4", px - WIRE / 2, ty - WIRE / 2, px + WIRE / 2, py + PAD / 2)
                square(cell, "Via3", px, ty, CUT)
                blocked.append(db.DBox(px - 0.2, channel["bottom"], px + 0.2, py + 0.2))

        # top ports
        PORTS.clear()
        spots = {}
        last = self.channels[-1]["tracks"]
        for index, net in enumerate(TOP_PORTS):
            x = round(self.width * (2 * index + 1) / (2 * len(TOP_PORTS)) / 0.05) * 0.05
            spots[net] = x
            square(cell, "Via3", x, last[net][0], CUT)
            box(cell, "Metal4", x - 0.5, last[net][0] - WIRE / 2, x + 0.5, top_edge)
            blocked.append(db.DBox(x - 0.5, self.channels[-1]["bottom"], x + 0.5, top_edge))
            port = box(cell, "Metal3", x - 0.75, top_edge - PORT_HEIGHT + 0.3, x + 0.75, top_edge)
            cut_array(cell, "Metal3", x - 0.5, top_edge - PORT_HEIGHT + 0.3, x + 0.5, top_edge)
            kit.label(cell, "Metal3", x, top_edge - PORT_HEIGHT / 2, net)
            PORTS[net] = ("Metal3", port)

        # risers, clear of the drops and never under a capacitor
        blocked += metal_boxes(cell, "Metal4")
        blocked += [item.enlarged(0.3, 0.3) for item in metal_boxes(cell, "Metal5")]
        climbing = [net for net in BOTTOM_PORTS] + [net for net in present
                                                    if len(present[net]) > 1 and net not in BOTTOM_PORTS]
        risers = {}
        for net in climbing:
            width = POWER if net in POWER_NETS else WIRE
            ys = [self.channels[index]["tracks"][net][0] for index in present[net]]
            low = 0.0 if net in BOTTOM_PORTS else min(ys) - width / 2
            high = max(ys) + width / 2
            span = (3.0 if net in POWER_NETS else 1.0) if net in BOTTOM_PORTS else width
            if self.hints:
                preferred = self.hints[net]
            elif PARTNERS.get(net) in risers:
                preferred = risers[PARTNERS[net]] + 1.5
            else:
                preferred = sum(pins[net]) / len(pins[net])
            x = self.lane(blocked, low, high, span / 2 + 0.35, preferred)
            box(cell, "Metal4", x - width / 2, low, x + width / 2, high)
            blocked.append(db.DBox(x - span / 2, low, x + span / 2, high))
            risers[net] = x
            self.risers[net] = x
            if net in BOTTOM_PORTS:
                port = box(cell, "Metal3", x - span / 2, 0.0, x + span / 2, PORT_HEIGHT)
                cut_array(cell, "Metal3", x - width / 2, 0.0, x + width / 2, PORT_HEIGHT)
                kit.label(cell, "Metal3", x, PORT_HEIGHT / 2, net)
                PORTS[net] = ("Metal3", port)

        # tracks
        for channel in self.channels:
            for net, (ty, width) in channel["tracks"].items():
                xs = [px for name, px, _ in channel["up"] + channel["down"] if name == net]
                if net in risers:
                    xs.append(risers[net])
                    square(cell, "Via3", risers[net], ty, CUT)
                if channel is self.channels[-1] and net in spots:
                    xs.append(spots[net])
                box(cell, "Metal3", min(xs) - 0.5, ty - width / 2, max(xs) + 0.5, ty + width / 2)

        # origin on the lower-left corner
        frame = cell.dbbox()
        shift = db.DTrans(-frame.left, -frame.bottom)
        cell.transform(shift)
        for net, (metal, port) in PORTS.items():
            PORTS[net] = (metal, port.transformed(shift))

    def lane(self, blocked, low, high, half, preferred):
        """The x nearest `preferred` at which a wire from low to high keeps `half` from every blocked box."""
        spans = sorted((item.left - half, item.right + half) for item in blocked
                       if item.top > low - 0.3 and item.bottom < high + 0.3)
        free = []
        start = 0.5 + half
        for left, right in spans:
            if left > start:
                free.append((start, left))
            start = max(start, right)
        free.append((start, start + self.width))
        best = None
        for left, right in free:
            low_step, high_step = math.ceil(left / 0.05 - 1e-6), math.floor(right / 0.05 + 1e-6)
            if low_step > high_step:
                continue
            x = round(min(max(round(preferred / 0.05), low_step), high_step) * 0.05, 3)
            if best is None or abs(x - preferred) < abs(best - preferred):
                best = x
        return best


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

    # power-down divider, its switch and the kick capacitors
    # The divider is 80 rhigh units of 25 um in series, 32 for xrdt and 48 for xrdb. lvs merges
    # series resistors, so they match the two long resistors of the schematic.
    divider = [tie, (chain_unit(layout, "rhigh", 0.5, 25, 80, [0, 32, 80], gap=0), dict(n0="vdd", n32="vcas", n80="db")),
               (clamp, mos("db", "pd", "vss")), tie,
               0.5, (cap_unit(layout, 8), dict(t="iref", b="pdb")), 0.5,
               (cap_unit(layout, 14), dict(t="pg", b="pd")), 0.5, tie]

    # nmos mirror and power-down clamps
    mirror_n = [tie, (nmos, mos("pg", "iref", "vss")), (nmos, mos("pg", "iref", "vss")),
                (nmos, mos("iref", "iref", "vss")), (nmos, mos("pg", "iref", "vss")),
                (nmos, mos("iref", "iref", "vss")), (nmos, mos("pg", "iref", "vss")),
                (nmos, mos("pg", "iref", "vss")), (nmos, mos("vcr", "iref", "vss")), tie,
                (mos_unit(layout, "nmosHV", 32, 1, 16), mos("vcas", "iref", "vss")), tie,
                (clamp, mos("vcr", "pd", "vss")), (clamp, mos("iref", "pd", "vss")),
                (clamp, mos("c1", "pd", "vss")), (clamp, mos("c2", "pd", "vss")),
                (clamp, mos("h1", "pd", "vss")), (clamp, mos("h2", "pd", "vss")),
                (mos_unit(layout, "nmosHV", 2, 0.45), mos("qcb", "qc", "vss")), tie]

    # pmos mirror, line units interleaved about the diode, then the quick-charge switches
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
                (mos_unit(layout, "pmosHV", 40, 0.45, 4), mos("cs", "pd", "vdd")),
                (switch, mos("qcb", "qc", "vdd")), well,
                (switch, mos("c2", "qcb", "f2")), (switch, mos("c2", "qcb", "a2")),
                (dummy_f, mos("f2", "qc", "f2")), (dummy_a, mos("a2", "qc", "a2")), well]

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

    # helpers and drivers in pairs
    helpers = [tie, (helper, npn("h1", "a1", "vb1r")), (helper, npn("h1", "f1", "vb1")), tie, 2.0, tie,
               (helper, npn("h2", "a2", "vb2r")), (helper, npn("h2", "f2", "vb2")), tie]

    # line resistors and bleeds along x, the helper collector and cascode bias resistors
    resistors = [tie, (resistor_stack(layout, "line_resistors", [
        [(0.5, 64, "vb1r", "vss"), (0.5, 39, "c1", "a1")],
        [(0.5, 64, "vb1", "vss"), (0.5, 39, "c1", "f1")],
        [(0.5, 122, "vcs", "vcr")],
        [(0.5, 34, "c2", "a2"), (0.5, 34, "c2", "f2"), (1, 8, "cs", "vcas"), (0.5, 4, "hs1", "h1"), (1, 5, "hs2", "h2")],
        [(1, 34, "vb2", "vss"), (1, 34, "vb2r", "vss")],
    ]), {}), tie]

    # filter and bypass capacitors, with lanes between them for the nets that climb to the top edge
    caps = [tie, 0.5, (cap_unit(layout, 8), dict(t="a1", b="vss")), 2.0,
            (cap_unit(layout, 33.7), dict(t="f1", b="vss")), 2.0,
            (cap_column(layout, "line_caps", [(18, 0), (18, 1.0)]), dict(t0="vb1", b0="vss", t1="vb2", b1="vss")),
            2.0, (cap_unit(layout, 36.5), dict(t="f2", b="vss")), 0.5, tie]

    return [(divider, mirror_n, ()), (mirror_p, references, ()), (helpers, resistors, ()), ((), caps, ()),
            ((), (), TOP_PORTS)]


def build(layout, hints=None):
    cell = layout.create_cell("bias")
    pairs = rows(layout)
    channels = {}
    for lower, upper, extra in pairs:
        nets = set(extra)
        for item in list(lower) + list(upper):
            if not isinstance(item, (int, float)):
                nets.update(item[1].get(pin, pin) for pin in item[0].pins)
        for net in nets:
            channels[net] = channels.get(net, 0) + 1
    local = {net for net, count in channels.items() if count == 1} - set(BOTTOM_PORTS) - set(TOP_PORTS)

    floor = Floor(cell, local, hints)
    for lower, upper, extra in pairs:
        floor.pair(lower, upper, extra)
    floor.finish()
    return cell, floor.risers


def draw(layout):
    """Draw the bias cell into `layout`, fill PORTS and return the cell.

    Drafts on scratch layouts place the risers, and the tracks are packed around those places.
    Packing moves the rows, so drafts repeat until the risers stay put; without that the tracks
    are left unshared.
    """
    _, hints = build(kit.new_layout())
    for _ in range(8):
        _, risers = build(kit.new_layout(), hints)
        if risers == hints:
            break
        hints = risers
    else:
        hints = None
    cell, risers = build(layout, hints)
    if hints and risers != hints:
        raise RuntimeError("bias risers moved after the tracks were packed")
    return cell


def main():
    layout = kit.new_layout()
    cell = draw(layout)
    kit.write(layout, os.path.join(ROOT, "build", "gds", "bias.gds"))
    frame = cell.dbbox()
    print(f"bias {frame.width():.2f} x {frame.height():.2f} um")


if __name__ == "__main__":
    main()
