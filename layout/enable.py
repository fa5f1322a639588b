import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WIRE = 0.28
TRACK = 0.3
EXTBLOCK = (111, 0)

VSS_RAIL = (0.4, 1.4)
VDD_RAIL = (26.1, 27.1)

# channel-side edges of the rows; nmos pins rise on Metal2 and pmos pins drop on Metal4
# to the Metal3 tracks between the rows
NMOS_EDGE = 6.3
PMOS_EDGE = 19.1

# name, x, w, l, drain, gate, source
NMOS = [
    ("xmsn", 5.2, 2, 0.45, "gs", "gf", "goff"),
    ("xmgn2", 7.5, 1, 0.45, "gnand", "pdb", "vss"),
    ("xmgn1", 9.8, 1, 0.45, "gf", "stepb", "gnand"),
    ("xmg2", 12.1, 3, 0.45, "stepb", "en", "gstep"),
    ("xmg1", 14.4, 3, 0.45, "stepa", "gstep", "vss"),
    ("xmin", 16.7, 3, 0.45, "level", "en", "vss"),
    ("xmn1", 20.3, 1, 0.45, "wake", "level", "vss"),
    ("xmn2", 22.6, 3, 0.45, "pd", "wake", "vss"),
    ("xmn3", 24.9, 1, 0.45, "sleep", "wake", "vss"),
    ("xmn4", 27.2, 3, 0.45, "pdb", "sleep", "vss"),
    ("xmn7", 29.5, 1, 0.45, "stack", "running", "vss"),
    ("xmn6", 31.8, 1, 0.45, "qcb", "pdb", "stack"),
    ("xmn5", 34.1, 0.5, 0.45, "running", "timer", "vss"),
    ("xmn8", 36.4, 2, 0.45, "qc", "qcb", "vss"),
    ("xmref", 38.7, 4, 0.45, "iref", "pdb", "irefi"),
    ("xmclamp", 41.0, 1, 0.45, "irefi", "pd", "vss"),
]

PMOS = [
    ("xmgq1", 7.5, 1, 0.45, "gf", "stepb", "vdd"),
    ("xmgq2", 9.8, 1, 0.45, "gf", "pdb", "vdd"),
    ("xmgp2", 12.1, 0.5, 2, "stepb", "stepa", "vdd"),
    ("xmgp1", 16.0, 0.5, 2, "stepa", "stepb", "vdd"),
    ("xmload", 19.9, 0.5, 3, "level", "vss", "vdd"),
    ("xmp1", 24.8, 1, 0.45, "wake", "level", "vdd"),
    ("xmp2", 27.1, 6, 0.45, "pd", "wake", "vdd"),
    ("xmp3", 29.4, 2, 0.45, "sleep", "wake", "vdd"),
    ("xmp4", 31.7, 6, 0.45, "pdb", "sleep", "vdd"),
    ("xmp5", 34.0, 1, 0.45, "running", "timer", "vdd"),
    ("xmp6", 36.3, 1, 0.45, "qcb", "pdb", "vdd"),
    ("xmp7", 38.6, 1, 0.45, "qcb", "running", "vdd"),
    ("xmp8", 40.9, 4, 0.45, "qc", "qcb", "vdd"),
]

# the reference pmos sits in a well of its own, tied to iref
REFERENCE_P = ("xmrefp", 45.2, 4, 0.45, "irefi", "pd", "iref")

# the reset nmos stands on the vss rail beside the one-shot, taller than the row
RESET = ("xmreset", 43.3, 8, 0.45, "timer", "pd", "vss")
RESET_EDGE = 10.3

# drain to source on Metal1 below the nmos row, in place of a track
LINKS = {"gnand": (4.7, 5.0), "stack": (4.7, 5.0)}

# channel tracks; the bottom ports' nets lie lowest, so that their Metal4 risers end below
# every pmos drop, and the top ports' nets highest, except glim and goff, whose port drops
# lie clear of both rows
TRACKS = {
    "en": 7.3, "gstep": 7.9, "iref": 8.5, "vss": 9.1,
    "stepa": 9.7, "stepb": 10.3, "level": 10.9, "wake": 11.5, "sleep": 12.1,
    "glim": 13.3, "goff": 13.9,
    "gs": 14.5, "gf": 15.1, "vcas": 15.7, "irefi": 16.3, "pdb": 16.9, "pd": 17.5, "qc": 18.1,
}

# Right of x = 29 um the one-shot nets share tracks with nets that end further left, with
# an empty track between each, to keep the coupling between running, qcb and timer low.
TRACKS.update({"running": 9.7, "qcb": 10.9, "timer": 12.1})

# vss reaches its track beside xmin, for the gate of xmload
VSS_RISER = 18.75

PTAPS = [3.0, 18.2, 33.0, 46.5]
NTAPS = [-8.6, 4.2, 18.6, 33.0]
REFERENCE_TAP = 45.2

VDD_WELL = db.DBox(-9.0, 18.1, 42.7, 27.8)
LIMITER_WELL = db.DBox(-9.0, 13.6, 1.6, 18.1)
REFERENCE_WELL = db.DBox(44.5, 18.1, 47.2, 27.8)
VDD_RISER = (42.6, 44.2)

# xmlim stands left of the pmos row, its fingers reaching down into the channel. xmsp heads the
# row with its middle gs strip under the gs port, and both join on a lim bar along their tops.
LIMITER_X = -8.3
LIMITER_Y = 14.7
SWITCH_X = 1.69
LIM_Y = 25.1

# xrgsp in two rhigh units of 8 um under the xmsp gate bar, because 16 um does not fit between the
# vss rail and the well. They are joined at the bottom, so that both heads lie on top.
GATE_UNIT = 8.0
GATE_X = 2.3
GATE_Y = 9.3
GATE_PITCH = 0.9

# xrshot in series units joined alternately at the top and the bottom, so that both ends lie on top
SHOT_UNITS = 10
SHOT_LENGTH = 20.5
SHOT_X = 48.5
SHOT_Y = 2.3
SHOT_PITCH = 0.9
CAP = 26.0
CAP_X = 59.6
CAP_Y = 1.0
ISLAND = 57.9

PORTS = {
    "gs": ("Metal3", db.DBox(3.0, 27.0, 4.0, 28.0)),
    "gf": ("Metal3", db.DBox(7.15, 27.0, 8.15, 28.0)),
    "vcas": ("Metal3", db.DBox(12.2, 27.0, 13.2, 28.0)),
    "irefi": ("Metal3", db.DBox(20.5, 27.0, 21.5, 28.0)),
    "pdb": ("Metal3", db.DBox(26.75, 27.0, 27.75, 28.0)),
    "pd": ("Metal3", db.DBox(31.35, 27.0, 32.35, 28.0)),
    "qc": ("Metal3", db.DBox(40.55, 27.0, 41.55, 28.0)),
    "glim": ("Metal3", db.DBox(46.4, 27.0, 47.4, 28.0)),
    "goff": ("Metal3", db.DBox(49.4, 27.0, 50.4, 28.0)),
    "en": ("Metal3", db.DBox(10.5, 0.0, 11.5, 1.0)),
    "gstep": ("Metal3", db.DBox(14.5, 0.0, 15.5, 1.0)),
    "iref": ("Metal3", db.DBox(38.5, 0.0, 39.5, 1.0)),
    "vdd": ("Metal3", db.DBox(41.9, 0.0, 44.9, 1.0)),
    "vss": ("Metal3", db.DBox(60.0, 0.0, 63.0, 1.0)),
}


def stack(cell, bottom, top, x, y):
    for index in range(kit.METALS.index(bottom), kit.METALS.index(top)):
        kit.cut(cell, kit.METALS[index], x, y)


def vertical(cell, metal, x, y1, y2):
    """A wire along y whose ends reach past a via at either end."""
    kit.rect(cell, metal, x - WIRE / 2, min(y1, y2) - 0.15, x + WIRE / 2, max(y1, y2) + 0.15)


class Channel:
    """The x of every connection to each track, gathered as the pins are drawn."""

    def __init__(self, cell):
        self.cell = cell
        self.points = {net: [] for net in TRACKS}

    def rise(self, net, x, y):
        """Metal2 from a pin to its track."""
        vertical(self.cell, "Metal2", x, y, TRACKS[net])
        kit.square(self.cell, "Via2", x, TRACKS[net], kit.CUT)
        self.points[net].append(x)

    def drop(self, net, x, y):
        """Metal4 from a pin or a port to its track."""
        vertical(self.cell, "Metal4", x, y, TRACKS[net])
        kit.square(self.cell, "Via3", x, TRACKS[net], kit.CUT)
        self.points[net].append(x)

    def finish(self):
        drawn = []
        for net, xs in self.points.items():
            if len(xs) < 2:
                raise ValueError(f"track {net} has {len(xs)} connections")
            y = TRACKS[net]
            track = kit.rect(self.cell, "Metal3", min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)
            for other, area in drawn:
                if track.enlarged(0.3, 0).overlaps(area):
                    raise ValueError(f"tracks {other} and {net} overlap")
            drawn.append((net, track))


def mos(cell, channel, kind, device, edge, rail, well, links):
    """One HV MOS with its gate contacted beyond the channel-side edge.

    Offsets are taken toward the channel, which lies above the nmos row and below the pmos
    row. Strips of the `well` net run to the middle of the rail at `rail`.
    """
    _, x, w, l, drain, gate, source = device
    layout = cell.layout()
    nmos = kind == "nmosHV"
    sign = 1 if nmos else -1

    def at(offset):
        return edge + sign * offset

    kit.place(cell, kit.device(layout, kind, w=kit.um(w), l=kit.um(l), ng=1), x, edge - w if nmos else edge)

    # gate contact
    centre = x + 0.34 + l / 2
    kit.rect(cell, "GatPoly", x + 0.34, at(0), x + 0.34 + l, at(0.62))
    kit.rect(cell, "Cont", centre - 0.08, at(0.32), centre + 0.08, at(0.48))
    kit.rect(cell, "Metal1", x - 0.65, at(0.25), centre + 0.13, at(0.55))

    def pin(net, px, py):
        if nmos:
            kit.cut(cell, "Metal1", px, py)
            channel.rise(net, px, py)
        else:
            stack(cell, "Metal1", "Metal4", px, py)
            channel.drop(net, px, py)

    pin(gate, x - 0.5, at(0.4))

    for net, strip in ((drain, x + l + 0.53), (source, x + 0.15)):
        if net in LINKS:
            kit.rect(cell, "Metal1", strip - 0.08, LINKS[net][0], strip + 0.08, at(-w))
            links.setdefault(net, []).append(strip)
            continue
        if net == well:
            kit.rect(cell, "Metal1", strip - 0.08, rail, strip + 0.08, at(-w))
        if net not in ("vss", "vdd"):
            pin(net, strip, at(-0.15))


def fingers(cell, x, y, w, l, ng):
    """An HV pmos with its gates joined on poly below the channel. Returns the x of every strip."""
    kit.place(cell, kit.device(cell.layout(), "pmosHV", w=kit.um(w), l=kit.um(l), ng=ng), x, y)
    pitch = l + 0.38
    gates = [x + 0.34 + index * pitch for index in range(ng)]
    for left in gates:
        kit.rect(cell, "GatPoly", left, y - 0.62, left + l, y)
        kit.square(cell, "Cont", left + l / 2, y - 0.4, 0.16)
    kit.rect(cell, "GatPoly", gates[0], y - 0.62, gates[-1] + l, y - 0.26)
    kit.rect(cell, "Metal1", x - 0.65, y - 0.55, gates[-1] + l / 2 + 0.13, y - 0.25)
    return [x + 0.15 + index * pitch for index in range(ng + 1)]


def limiter(cell, channel):
    # xmlim, lim on its inner strips and vcas on a Metal1 bar above them
    strips = fingers(cell, LIMITER_X, LIMITER_Y, 100, 0.5, 10)
    drains, sources = strips[1::2], strips[0::2]
    top = LIMITER_Y + 10
    for x in drains:
        kit.rect(cell, "Metal1", x - 0.08, top, x + 0.08, LIM_Y)
        kit.cut(cell, "Metal1", x, LIM_Y)
    for x in sources:
        kit.rect(cell, "Metal1", x - 0.08, top, x + 0.08, top + 1.15)
    kit.rect(cell, "Metal1", sources[0] - 0.08, top + 0.85, sources[-1] + 0.08, top + 1.15)
    stack(cell, "Metal1", "Metal4", sources[-2], top + 1.0)
    channel.drop("vcas", sources[-2], top + 1.0)
    glim = (strips[-2] + strips[-1]) / 2
    stack(cell, "Metal1", "Metal4", glim, LIMITER_Y - 0.4)
    channel.drop("glim", glim, LIMITER_Y - 0.4)

    # xmsp, gs on its outer strips and lim on the inner ones
    strips = fingers(cell, SWITCH_X, PMOS_EDGE, 16, 0.45, 4)
    pin = PMOS_EDGE + 0.15
    for x in strips[0::2]:
        kit.cut(cell, "Metal1", x, pin)
    kit.rect(cell, "Metal2", strips[0], pin - WIRE / 2, strips[-1], pin + WIRE / 2)
    stack(cell, "Metal2", "Metal4", strips[2], pin)
    for x in strips[1::2]:
        kit.rect(cell, "Metal1", x - 0.08, PMOS_EDGE + 4, x + 0.08, LIM_Y)
        kit.cut(cell, "Metal1", x, LIM_Y)

    # xrgsp, gsp up to the gate bar and gf down to its track
    unit = kit.device(cell.layout(), "rhigh", w="0.5u", l=kit.um(GATE_UNIT))
    right = GATE_X + GATE_PITCH
    for x in (GATE_X, right):
        kit.place(cell, unit, x, GATE_Y)
    for layer in ("pSD", "nSD"):
        kit.rect(cell, layer, GATE_X - 0.18, GATE_Y - 0.61, right + 0.68, GATE_Y + GATE_UNIT + 0.61)
    extension = db.DBox(GATE_X - 0.2, GATE_Y - 0.61, right + 0.7, GATE_Y + GATE_UNIT + 0.61)
    cell.shapes(cell.layout().layer(*EXTBLOCK)).insert(extension)
    kit.rect(cell, "Metal1", GATE_X + 0.02, GATE_Y - 0.41, right + 0.48, GATE_Y - 0.15)
    kit.rect(cell, "Metal1", GATE_X + 0.02, GATE_Y + GATE_UNIT + 0.15, GATE_X + 0.48, PMOS_EDGE - 0.4)
    head = GATE_Y + GATE_UNIT + 0.28
    kit.cut(cell, "Metal1", right + 0.25, head)
    channel.rise("gf", right + 0.25, head)

    # lim
    kit.rect(cell, "Metal2", drains[0], LIM_Y - WIRE / 2, strips[3], LIM_Y + WIRE / 2)


def one_shot(cell, channel):
    layout = cell.layout()

    # xrshot
    unit = kit.device(layout, "rppd", w="0.5u", l=kit.um(SHOT_LENGTH))
    for index in range(SHOT_UNITS):
        kit.place(cell, unit, SHOT_X + index * SHOT_PITCH, SHOT_Y)
    right = SHOT_X + (SHOT_UNITS - 1) * SHOT_PITCH

    # pSD and EXTBlock over the whole row, because the units leave slivers between them
    kit.rect(cell, "pSD", SHOT_X - 0.18, SHOT_Y - 0.61, right + 0.68, SHOT_Y + SHOT_LENGTH + 0.61)
    extension = db.DBox(SHOT_X - 0.2, SHOT_Y - 0.61, right + 0.7, SHOT_Y + SHOT_LENGTH + 0.61)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(extension)

    bottom = (SHOT_Y - 0.43, SHOT_Y - 0.13)
    top = (SHOT_Y + SHOT_LENGTH + 0.13, SHOT_Y + SHOT_LENGTH + 0.43)
    for node in range(1, SHOT_UNITS):
        low, high = top if node % 2 == 0 else bottom
        kit.rect(cell, "Metal1", SHOT_X + (node - 1) * SHOT_PITCH + 0.02, low, SHOT_X + node * SHOT_PITCH + 0.48, high)

    # pdb and timer ends down to their tracks
    head = (top[0] + top[1]) / 2
    for net, x in (("pdb", SHOT_X + 0.25), ("timer", right + 0.25)):
        kit.cut(cell, "Metal1", x, head)
        channel.rise(net, x, head)

    # xcshot, its top plate on the timer track beside the bottom plate
    kit.place(cell, kit.device(layout, "cmim", w=kit.um(CAP), l=kit.um(CAP)), CAP_X, CAP_Y)
    timer = TRACKS["timer"]
    stack(cell, "Metal3", "Metal5", ISLAND, timer)
    kit.cut(cell, "Metal5", ISLAND, timer)
    kit.rect(cell, "TopMetal1", ISLAND - 0.85, timer - 0.85, CAP_X + 1.4, timer + 0.85)
    channel.points["timer"].append(ISLAND)

    # bottom plate to the vss rail and port, in the plate's margin
    kit.via(cell, "Metal1", "Metal5", PORTS["vss"][1].center().x, CAP_Y - 0.3, 6, 1)


def draw(layout):
    cell = layout.create_cell("enable")
    channel = Channel(cell)
    links = {}

    # rows
    for device in NMOS + [RESET]:
        edge = RESET_EDGE if device is RESET else NMOS_EDGE
        mos(cell, channel, "nmosHV", device, edge, sum(VSS_RAIL) / 2, "vss", links)
    for device in PMOS:
        mos(cell, channel, "pmosHV", device, PMOS_EDGE, sum(VDD_RAIL) / 2, "vdd", links)
    mos(cell, channel, "pmosHV", REFERENCE_P, PMOS_EDGE, sum(VDD_RAIL) / 2, "iref", links)
    limiter(cell, channel)
    for net, xs in links.items():
        low, high = LINKS[net]
        kit.rect(cell, "Metal1", min(xs) - 0.08, low, max(xs) + 0.08, high)

    # thick oxide and wells
    kit.rect(cell, "ThickGateOx", 4.4, 1.78, 42.4, NMOS_EDGE + 0.96)
    kit.rect(cell, "ThickGateOx", 42.4, 1.78, 44.8, RESET_EDGE + 0.96)
    kit.rect(cell, "ThickGateOx", SWITCH_X - 0.62, PMOS_EDGE - 0.96, 46.8, 25.72)
    kit.rect(cell, "ThickGateOx", LIMITER_X - 0.62, LIMITER_Y - 0.96, LIMITER_WELL.right, 25.72)
    for well in (VDD_WELL, LIMITER_WELL, REFERENCE_WELL):
        kit.rect(cell, "NWell", well.left, well.bottom, well.right, well.top)

    # rails and ties
    kit.rect(cell, "Metal1", 0.0, VSS_RAIL[0], PORTS["vss"][1].right + 0.5, VSS_RAIL[1])
    kit.rect(cell, "Metal1", VDD_WELL.left + 0.2, VDD_RAIL[0], VDD_RISER[1], VDD_RAIL[1])
    ptap = kit.device(layout, "ptap1", w="1u", l="1u")
    for x in PTAPS:
        kit.place(cell, ptap, x, VSS_RAIL[0])
    ntap = kit.device(layout, "ntap1", w="1u", l="1u")
    for x in NTAPS + [REFERENCE_TAP]:
        kit.place(cell, ntap, x, VDD_RAIL[0])

    # vss up to its track for xmload
    kit.cut(cell, "Metal1", VSS_RISER, sum(VSS_RAIL) / 2)
    channel.rise("vss", VSS_RISER, sum(VSS_RAIL) / 2)

    one_shot(cell, channel)

    # signal ports to their tracks
    for net, (metal, port) in PORTS.items():
        if net in ("vdd", "vss"):
            continue
        x, y = port.center().x, port.center().y
        kit.rect(cell, metal, port.left, port.bottom, port.right, port.top)
        kit.square(cell, "Via3", x, y, kit.CUT)
        channel.drop(net, x, y)

    channel.finish()

    # vdd rail down to its port on a wide riser
    vdd = PORTS["vdd"][1]
    kit.rect(cell, "Metal3", vdd.left, vdd.bottom, vdd.right, vdd.top)
    kit.rect(cell, "Metal4", VDD_RISER[0], vdd.bottom + 0.1, VDD_RISER[1], VDD_RAIL[1])
    riser = sum(VDD_RISER) / 2
    kit.via(cell, "Metal3", "Metal4", riser, vdd.center().y, 3, 2)
    kit.via(cell, "Metal1", "Metal4", riser, sum(VDD_RAIL) / 2, 3, 2)

    # vss port over the rail
    vss = PORTS["vss"][1]
    kit.rect(cell, "Metal3", vss.left, vss.bottom, vss.right, vss.top)

    # port labels
    for port, (metal, area) in PORTS.items():
        kit.label(cell, metal, area.center().x, area.center().y, port)

    return cell


def main():
    layout = kit.new_layout()
    cell = draw(layout)
    kit.write(layout, os.path.join(ROOT, "build", "enable_work", "enable.gds"))
    frame = cell.dbbox()
    print(f"enable {frame.width():.2f} x {frame.height():.2f} um, origin {frame.left:g}, {frame.bottom:g}")


if __name__ == "__main__":
    main()
