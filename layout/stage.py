import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# the npn13G2 cells are turned by 270 degrees, so that each base strip faces
# the input on the left and each collector strip the output on the right
NPN_ROTATION = 270

# npn centres; q1, q4a, q4b and q3 share one row, and the emitters of that row lie on x
Q1 = (27.5, 48.0)
Q2 = (27.5, 24.0)
Q4A = (36.3, 48.0)
Q4B = (45.1, 48.0)
Q3 = (53.9, 48.0)

# substrate taps in the 1.69 um gaps between the npn columns, beside q1, q2, q4a, q4b and q3
TAPS = [(31.625, 8.5), (31.625, 18.0), (31.625, 34.5), (31.625, 42.5),
        (40.425, 34.5), (40.425, 42.5), (49.225, 34.5), (49.225, 42.5)]

PORTS = {
    "in": ("TopMetal1", db.DBox(0.0, 30.0, 2.4, 34.0)),
    "out": ("TopMetal1", db.DBox(69.6, 30.0, 72.0, 34.0)),
    "vb1": ("Metal3", db.DBox(2.75, 0.0, 3.75, 1.0)),
    "vb2": ("Metal3", db.DBox(11.75, 0.0, 12.75, 1.0)),
    "rtn": ("Metal5", db.DBox(24.2, 0.0, 31.3, 1.0)),
    "gs": ("Metal3", db.DBox(31.6, 0.0, 32.6, 1.0)),
    "vss": ("Metal1", db.DBox(33.6, 0.0, 35.6, 1.0)),
    "vdd": ("Metal4", db.DBox(37.04, 0.0, 38.04, 1.0)),
    "vcas": ("Metal3", db.DBox(49.2, 0.0, 50.2, 1.0)),
    "gf": ("Metal3", db.DBox(68.75, 0.0, 69.75, 1.0)),
    "rtnc": ("Metal5", db.DBox(27.4, 94.6, 69.8, 95.6)),
}

# returns as drawn: length from the middle of what they carry to the port, width, metals
STRAPS = {
    "rtn": (15.7, 7.1, ["Metal3", "Metal4", "Metal5"]),
    "rtnc": (15.9, 42.4, ["Metal5"]),
}


def post(cell, bottom, top, x, y, across=False):
    """Two vias from bottom to top metal in a column (or a row), with pads large enough
    for the minimum metal area; it fits the 0.6 um margin of a MIM bottom plate."""
    columns, rows, half_x, half_y = (2, 1, 0.35, 0.15) if across else (1, 2, 0.15, 0.35)
    kit.via(cell, bottom, top, x, y, columns, rows)
    for metal in kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]:
        kit.rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def base(device):
    """Base strip of an npn13G2 as placed here."""
    x, y = device
    return db.DBox(x - 1.26, y - 17.625, x - 1.02, y + 0.975)


def collector(device):
    x, y = device
    return db.DBox(x + 1.02, y - 17.575, x + 1.46, y + 0.925)


def emitter(device):
    x, y = device
    return db.DBox(x - 0.785, y - 17.575, x + 0.77, y + 0.925)


def draw(layout):
    cell = layout.create_cell("stage")

    # devices
    npn = kit.device(layout, "npn13G2", Nx=10)
    for device in (Q1, Q2, Q4A, Q4B, Q3):
        kit.place(cell, npn, device[0], device[1], NPN_ROTATION)

    kit.place(cell, kit.device(layout, "cmim", w="22u", l="22u"), 1.2, 35.0)     # xcin
    kit.place(cell, kit.device(layout, "cmim", w="14u", l="14u"), 9.0, 18.2)     # xcc
    kit.place(cell, kit.device(layout, "cmim", w="18u", l="18u"), 33.6, 1.2)     # xcdd
    kit.place(cell, kit.device(layout, "cmim", w="12u", l="12u"), 52.8, 7.2)     # xcsn
    kit.place(cell, kit.device(layout, "cmim", w="12u", l="12u"), 25.0, 53.2)    # xcf
    kit.place(cell, kit.device(layout, "cmim", w="12u", l="12u"), 42.4, 53.2)    # xcf2
    kit.place(cell, kit.device(layout, "cmim", w="20u", l="20u"), 28.0, 75.0)    # xcgs
    kit.place(cell, kit.device(layout, "cmim", w="20u", l="20u"), 49.2, 67.0)    # xccas

    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="10u"), 3.0, 22.0)    # xrb1
    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="4u"), 12.0, 12.4)    # xrb2
    kit.place(cell, kit.device(layout, "rsil", w="2u", l="20u"), 5.0, 2.8)       # xre1
    kit.place(cell, kit.device(layout, "rppd", w="1u", l="2u"), 37.9, 56.0)      # xrgs
    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="2u"), 58.5, 53.5)    # xrcas
    kit.place(cell, kit.device(layout, "rppd", w="1u", l="3u"), 58.5, 36.8)      # xrf
    kit.place(cell, kit.device(layout, "rppd", w="2u", l="1.2u"), 61.5, 37.0)    # xrf2
    kit.place(cell, kit.device(layout, "rppd", w="2u", l="1u"), 59.0, 23.0)      # xrsn
    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="40u"), 69.0, 8.0)    # xrgf
    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="40u"), 70.5, 8.0)    # xrbl
    kit.place(cell, kit.device(layout, "pmosHV", w="30u", l="0.45u", ng=6), 60.0, 43.0)  # xmf

    # substrate taps in the gaps of the npn rows, with pSD across each gap so
    # that no sliver of pSD spacing is left beside a tap
    tap = kit.device(layout, "ptap1", w="1u", l="1u")
    for x, y in TAPS:
        kit.place(cell, tap, x, y)
        kit.rect(cell, "pSD", x - 0.345, y - 0.03, x + 1.345, y + 1.03)

    # in: port to xcin top plate
    kit.rect(cell, "TopMetal1", 0.0, 30.0, 3.2, 37.0)

    # b1: xcin plate to q1 base, xrb1, and the plates of xcf and xcf2
    for y in (36.0, 39.0, 42.0, 45.0, 48.0):
        post(cell, "Metal1", "Metal5", 23.5, y)
        kit.rect(cell, "Metal1", 23.35, y - 0.31, base(Q1).right, y + 0.31)
    kit.rect(cell, "Metal1", 3.02, 32.13, 3.48, 34.85)
    post(cell, "Metal1", "Metal5", 3.25, 34.7, across=True)
    kit.rect(cell, "Metal5", 23.8, 52.6, 24.4, 57.6)
    kit.rect(cell, "Metal5", 37.6, 52.6, 41.8, 54.6)

    # vb1
    kit.rect(cell, "Metal1", 3.02, 20.69, 3.48, 21.87)
    kit.via(cell, "Metal1", "Metal3", 3.25, 21.0)
    kit.rect(cell, "Metal3", 2.75, 0.0, 3.75, 21.31)

    # e1: q1 emitter to xcc top plate and xre1
    kit.via(cell, "Metal2", "TopMetal1", Q1[0] - 0.01, 31.6)
    kit.rect(cell, "TopMetal1", 20.5, 30.78, Q1[0] + 0.81, 32.42)
    kit.rect(cell, "Metal1", 5.02, 22.87, 6.98, 24.31)
    kit.via(cell, "Metal1", "TopMetal1", 6.0, 24.0)
    kit.rect(cell, "TopMetal1", 5.18, 23.18, 9.6, 24.82)

    # b2: xcc bottom plate to q2 base and xrb2
    for y in (19.5, 21.5, 23.5):
        post(cell, "Metal1", "Metal5", 23.3, y)
        kit.rect(cell, "Metal1", 23.15, y - 0.31, base(Q2).right, y + 0.31)
    kit.rect(cell, "Metal1", 12.02, 16.53, 12.48, 18.05)
    post(cell, "Metal1", "Metal5", 12.25, 17.9, across=True)

    # vb2
    kit.rect(cell, "Metal1", 12.02, 10.99, 12.48, 12.27)
    kit.via(cell, "Metal1", "Metal3", 12.25, 11.3)
    kit.rect(cell, "Metal3", 11.75, 0.0, 12.75, 11.61)

    # x: q1 and q2 collectors to the emitters of q4a, q4b and q3
    for device in (Q1, Q2):
        kit.rect(cell, "Metal1", collector(device).left, collector(device).bottom,
                 device[0] + 3.3, collector(device).top)
    kit.via(cell, "Metal1", "Metal2", Q2[0] + 2.3, collector(Q2).center().y, 3, 44)
    kit.via(cell, "Metal1", "Metal2", Q1[0] + 2.3, 39.7, 3, 13)
    kit.rect(cell, "Metal2", Q1[0] + 1.4, collector(Q2).bottom, Q1[0] + 3.3, 42.7)
    kit.rect(cell, "Metal2", Q1[0] + 1.4, 36.7, emitter(Q3).left + 0.085, 42.7)

    # rtn strap: q2 emitter down to the port, with xre1, xcdd and xcsn on it
    for metal in ("Metal3", "Metal4", "Metal5"):
        kit.rect(cell, metal, 24.2, 0.0, 31.3, 25.3)
    kit.via(cell, "Metal2", "Metal5", Q2[0] - 0.01, emitter(Q2).center().y, 3, 44)
    kit.via(cell, "Metal3", "Metal5", 27.75, 3.3, 14, 13)
    kit.via(cell, "Metal3", "Metal5", 25.7, 15.4, 4, 43)
    kit.via(cell, "Metal3", "Metal5", 29.9, 15.4, 6, 43)
    kit.rect(cell, "Metal5", 0.0, 0.0, 24.2, 3.0)
    kit.rect(cell, "Metal1", 5.02, 1.69, 6.98, 2.73)
    kit.via(cell, "Metal1", "Metal5", 6.0, 2.0)
    kit.rect(cell, "Metal5", 31.3, 0.6, 33.0, 19.8)

    # out: q3 collector to the port, xrf, xrf2 and xrsn
    kit.rect(cell, "Metal1", collector(Q3).left, collector(Q3).bottom, Q3[0] + 3.3, collector(Q3).top)
    kit.via(cell, "Metal1", "TopMetal1", Q3[0] + 2.4, collector(Q3).center().y, 4, 44, 1, 20)
    kit.rect(cell, "TopMetal1", Q3[0] + 1.6, 30.6, Q3[0] + 3.5, 48.75)
    kit.rect(cell, "TopMetal1", Q3[0] + 1.6, 30.0, 72.0, 34.0)
    for x in (59.0, 62.5):
        kit.rect(cell, "Metal1", x - 0.48, 35.39, x + 0.48, 36.67)
        kit.via(cell, "Metal1", "TopMetal1", x, 35.7)
    kit.rect(cell, "TopMetal1", Q3[0] + 1.6, 30.0, 63.32, 36.52)
    kit.rect(cell, "Metal1", 59.02, 24.13, 60.98, 25.81)
    kit.via(cell, "Metal1", "TopMetal1", 60.0, 25.5)
    kit.rect(cell, "TopMetal1", 59.18, 24.68, 60.82, 30.5)

    # sn: xrsn to xcsn top plate
    kit.rect(cell, "Metal1", 59.02, 20.4, 60.98, 22.87)
    kit.via(cell, "Metal1", "TopMetal1", 60.0, 20.71)
    kit.rect(cell, "TopMetal1", 59.18, 18.5, 60.82, 21.53)

    # f: xrf to xcf top plate, along the top of the npn row
    kit.rect(cell, "Metal1", 58.52, 39.93, 59.48, 40.91)
    kit.via(cell, "Metal1", "Metal3", 59.0, 40.6)
    kit.rect(cell, "Metal3", 58.7, 40.3, 59.3, 50.2)
    kit.rect(cell, "Metal3", 29.7, 49.7, 59.3, 50.2)
    kit.rect(cell, "Metal3", 29.7, 49.7, 30.3, 51.69)
    kit.via(cell, "Metal3", "TopMetal1", 30.0, 51.69)
    kit.rect(cell, "TopMetal1", 29.18, 50.87, 30.82, 54.0)

    # f2: xrf2 to the switch drains
    kit.rect(cell, "Metal1", 62.3, 38.33, 62.7, 41.8)

    # switch: drains down, sources on Metal2 across the fingers, gates joined at the top
    strips = [60.15 + index * 0.83 for index in range(7)]
    gates = [(60.34 + index * 0.83, 60.79 + index * 0.83) for index in range(6)]
    for x in strips[1::2]:
        kit.rect(cell, "Metal1", x - 0.08, 41.5, x + 0.08, 43.0)
    kit.rect(cell, "Metal1", strips[1] - 0.08, 41.5, strips[5] + 0.08, 41.8)
    for x in strips[0::2]:
        kit.rect(cell, "Metal1", x - 0.15, 45.35, x + 0.15, 45.65)
        post(cell, "Metal1", "Metal2", x, 45.5)
    kit.rect(cell, "Metal2", 59.7, 45.35, strips[6] + 0.15, 45.65)
    for left, right in gates:
        kit.rect(cell, "GatPoly", left, 48.18, right, 48.75)
        kit.rect(cell, "Cont", (left + right) / 2 - 0.08, 48.49, (left + right) / 2 + 0.08, 48.65)
    kit.rect(cell, "GatPoly", gates[0][0], 48.39, gates[-1][1], 48.75)
    kit.place(cell, kit.device(layout, "ntap1", w="1u", l="1u"), 66.4, 44.9)
    kit.rect(cell, "NWell", 59.38, 42.38, 68.1, 49.15)
    kit.rect(cell, "ThickGateOx", 59.38, 42.38, 68.1, 49.15)

    # g2: switch gates to xrgf
    kit.rect(cell, "Metal1", 60.2, 48.42, 69.48, 48.72)
    kit.rect(cell, "Metal1", 69.02, 48.13, 69.48, 48.72)

    # gf
    kit.rect(cell, "Metal1", 69.02, 6.59, 69.48, 7.87)
    kit.via(cell, "Metal1", "Metal3", 69.25, 6.9)
    kit.rect(cell, "Metal3", 68.75, 0.0, 69.75, 7.21)

    # s2: switch sources to xcf2 top plate and xrbl
    kit.rect(cell, "Metal2", 59.7, 45.35, 60.1, 51.1)
    kit.rect(cell, "Metal2", 47.7, 50.6, 60.1, 51.1)
    kit.rect(cell, "Metal2", 47.7, 50.6, 48.3, 51.8)
    kit.via(cell, "Metal2", "TopMetal1", 48.0, 51.69)
    kit.rect(cell, "TopMetal1", 47.18, 50.87, 48.82, 54.0)
    kit.rect(cell, "Metal2", strips[6] - 0.15, 45.35, strips[6] + 0.15, 49.15)
    kit.rect(cell, "Metal2", strips[6] - 0.15, 48.75, 70.9, 49.15)
    kit.rect(cell, "Metal1", 70.52, 48.13, 70.98, 49.21)
    kit.via(cell, "Metal1", "Metal2", 70.75, 48.9)

    # vdd: steering collectors to xcdd top plate, the switch well, xrbl and the port
    for device in (Q4A, Q4B):
        x = collector(device).center().x
        kit.rect(cell, "Metal1", collector(device).left, 26.7, collector(device).right, collector(device).bottom)
        kit.via(cell, "Metal1", "Metal4", x, 27.0)
        kit.via(cell, "Metal4", "TopMetal1", x, 20.71)
        kit.rect(cell, "TopMetal1", x - 0.82, 18.5, x + 0.82, 21.53)
        kit.rect(cell, "Metal4", x - 0.5, 20.4, x + 0.5, 27.4)
    kit.rect(cell, "Metal4", 37.04, 26.6, 71.25, 27.4)
    kit.rect(cell, "Metal4", 37.04, 0.0, 38.04, 20.4)
    kit.via(cell, "Metal1", "Metal4", 66.9, 45.4)
    kit.rect(cell, "Metal4", 66.4, 26.6, 67.4, 45.7)
    kit.rect(cell, "Metal1", 70.52, 6.59, 70.98, 7.87)
    kit.via(cell, "Metal1", "Metal4", 70.75, 6.9)
    kit.rect(cell, "Metal4", 70.25, 6.59, 71.25, 27.4)

    # b4: steering bases to xcgs top plate and xrgs
    for device in (Q4A, Q4B):
        x = base(device).center().x
        kit.rect(cell, "Metal1", base(device).left, base(device).top, base(device).right, 52.0)
        kit.via(cell, "Metal1", "Metal3", x, 51.7)
    kit.rect(cell, "Metal3", base(Q4A).center().x - 0.3, 51.4, base(Q4B).center().x + 0.3, 52.0)
    kit.rect(cell, "Metal3", 39.1, 51.4, 40.3, 65.8)
    kit.via(cell, "Metal3", "TopMetal1", 39.7, 65.49)
    kit.rect(cell, "TopMetal1", 38.88, 64.67, 40.52, 75.6)
    kit.rect(cell, "Metal1", 37.92, 58.13, 38.88, 59.31)
    kit.via(cell, "Metal1", "Metal3", 38.4, 59.0)
    kit.rect(cell, "Metal3", 38.1, 58.7, 39.2, 59.3)

    # gs: up the gap between q1 and q4a, then to xrgs
    kit.rect(cell, "Metal3", 31.8, 0.0, 32.4, 49.3)
    kit.via(cell, "Metal3", "Metal4", 32.1, 49.0)
    kit.rect(cell, "Metal4", 31.8, 48.7, 38.7, 49.3)
    kit.rect(cell, "Metal4", 38.1, 48.7, 38.7, 55.3)
    kit.rect(cell, "Metal1", 37.92, 54.69, 38.88, 55.87)
    kit.via(cell, "Metal1", "Metal4", 38.4, 55.0)

    # b3: q3 base over the top of q3 to xccas top plate and xrcas
    kit.rect(cell, "Metal1", base(Q3).left, base(Q3).top, base(Q3).right, 52.0)
    kit.rect(cell, "Metal1", base(Q3).left, 51.4, 56.9, 52.0)
    kit.via(cell, "Metal1", "Metal3", 56.6, 51.7)
    kit.rect(cell, "Metal3", 56.0, 51.4, 57.2, 65.8)
    kit.via(cell, "Metal3", "TopMetal1", 56.6, 65.49)
    kit.rect(cell, "TopMetal1", 55.78, 64.67, 57.42, 67.9)
    kit.rect(cell, "Metal1", 58.52, 55.63, 58.98, 56.61)
    kit.via(cell, "Metal1", "Metal3", 58.75, 56.3)
    kit.rect(cell, "Metal3", 56.0, 56.0, 59.05, 56.6)

    # vcas: up the gap between q4b and q3, then to xrcas
    kit.rect(cell, "Metal3", 49.2, 0.0, 50.2, 49.1)
    kit.via(cell, "Metal3", "Metal4", 49.7, 48.8)
    kit.rect(cell, "Metal4", 49.4, 48.5, 50.0, 50.1)
    kit.rect(cell, "Metal4", 49.4, 49.5, 59.05, 50.1)
    kit.rect(cell, "Metal4", 58.45, 49.5, 59.05, 52.9)
    kit.rect(cell, "Metal1", 58.52, 52.29, 58.98, 53.37)
    kit.via(cell, "Metal1", "Metal4", 58.75, 52.6)

    # rtnc strap: xcgs and xccas bottom plates up to the port on the top edge
    kit.rect(cell, "Metal5", 48.6, 87.6, 69.8, 95.6)

    # vss: taps down the gaps to the port
    for x in sorted({x for x, _ in TAPS}):
        kit.rect(cell, "Metal1", x + 0.35, 0.0, x + 0.65, max(y for tap_x, y in TAPS if tap_x == x) + 0.9)
    kit.rect(cell, "Metal1", 31.9, 0.0, 49.95, 1.0)

    # port labels
    for port, (metal, box) in PORTS.items():
        kit.label(cell, metal, box.center().x, box.center().y, port)

    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    draw(layout)
    kit.write(layout, os.path.join("build", "gds", "stage.gds"))
