import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# the npn13G2 cells are turned by 270 degrees, so that each base strip faces
# the input on the left and each collector strip the output on the right
NPN_ROTATION = 270

PORTS = {
    "in": ("TopMetal1", db.DBox(0.0, 25.7, 2.4, 29.7)),
    "out": ("TopMetal1", db.DBox(61.2, 25.7, 63.2, 29.7)),
    "vb1": ("Metal3", db.DBox(0.0, 0.0, 1.0, 1.0)),
    "vb2": ("Metal3", db.DBox(4.15, 0.0, 5.15, 1.0)),
    "vcas": ("Metal3", db.DBox(39.5, 0.0, 40.5, 1.0)),
    "rtn": ("Metal5", db.DBox(22.7, 0.0, 29.8, 1.0)),
    "rtnc": ("Metal5", db.DBox(41.4, 0.0, 62.6, 1.4)),
    "vss": ("Metal1", db.DBox(32.1, 0.0, 36.7, 1.0)),
}

# returns as drawn: length from the middle of what they carry to the port, width, metals
STRAPS = {
    "rtn": (15.7, 7.1, ["Metal3", "Metal4", "Metal5"]),
    "rtnc": (12.0, 21.2, ["Metal5"]),
}


def stack(cell, bottom, top, x, y, columns, rows, top_columns=1, top_rows=1):
    """A via stack with its own count of top vias (kit.via draws one)."""
    via = kit.device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                     vn_columns=columns, vn_rows=rows,
                     vt1_columns=top_columns, vt1_rows=top_rows,
                     vt2_columns=1, vt2_rows=1)
    return kit.place(cell, via, x, y)


def draw(layout):
    cell = layout.create_cell("stage")

    # devices
    npn = kit.device(layout, "npn13G2", Nx=10)
    kit.place(cell, npn, 26.0, 48.0, NPN_ROTATION)      # q1
    kit.place(cell, npn, 26.0, 24.0, NPN_ROTATION)      # q2
    kit.place(cell, npn, 33.8, 36.0, NPN_ROTATION)      # q3

    kit.place(cell, kit.device(layout, "cmim", w="4.5u", l="4.5u"), 1.0, 18.8)   # xcsh
    kit.place(cell, kit.device(layout, "cmim", w="20u", l="20u"), 1.6, 25.2)     # xcin
    kit.place(cell, kit.device(layout, "cmim", w="14u", l="14u"), 6.8, 2.9)      # xcc
    kit.place(cell, kit.device(layout, "cmim", w="20u", l="20u"), 42.0, 2.0)     # xccas
    kit.place(cell, kit.device(layout, "cmim", w="12u", l="12u"), 30.2, 40.6)    # xcf
    kit.place(cell, kit.device(layout, "cmim", w="8u", l="8u"), 31.2, 1.2)       # xcsn

    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="10u"), 0.3, 5.5)     # xrb1
    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="4u"), 4.4, 6.0)      # xrb2
    kit.place(cell, kit.device(layout, "rppd", w="0.5u", l="2u"), 39.75, 10.6)   # xrcas
    kit.place(cell, kit.device(layout, "rppd", w="1u", l="3u"), 44.0, 33.0)      # xrf
    kit.place(cell, kit.device(layout, "rppd", w="1u", l="1u"), 34.55, 13.8)     # xrsn
    kit.place(cell, kit.device(layout, "rsil", w="2u", l="20u"), 23.0, 0.5, 90)  # xre1

    tap = kit.device(layout, "ptap1")
    for x in (32.0, 34.0, 36.0):
        kit.place(cell, tap, x, 0.2)
    for x in (26.0, 28.0):
        kit.place(cell, tap, x, 2.8)

    # in: port, xcin and xcsh top plates
    kit.rect(cell, "TopMetal1", 0.0, 19.16, 2.4, 29.7)

    # b1: xcin plate to q1 base, xcf plate and xrb1
    for y in (34.0, 40.0, 46.0):
        kit.via(cell, "Metal1", "Metal5", 22.0, y)
        kit.rect(cell, "Metal1", 21.65, y - 0.31, 24.98, y + 0.31)
    kit.rect(cell, "Metal5", 17.0, 45.8, 22.2, 51.4)
    kit.rect(cell, "Metal5", 17.0, 49.4, 29.6, 51.4)
    kit.rect(cell, "Metal1", 0.32, 15.63, 0.78, 25.51)
    kit.rect(cell, "Metal1", 0.32, 24.89, 1.55, 25.51)
    kit.via(cell, "Metal1", "Metal5", 1.2, 25.2)

    # vb1
    kit.rect(cell, "Metal1", 0.32, 3.89, 0.78, 5.37)
    kit.via(cell, "Metal1", "Metal3", 0.55, 4.2)
    kit.rect(cell, "Metal3", 0.0, 0.0, 1.0, 4.51)

    # e1: q1 emitter to xcc top plate and xre1
    stack(cell, "Metal2", "TopMetal1", 25.99, 39.675, 3, 40, 1, 18)
    kit.rect(cell, "TopMetal1", 22.9, 12.0, 26.9, 47.8)
    kit.rect(cell, "TopMetal1", 19.5, 12.0, 26.9, 16.0)
    kit.rect(cell, "Metal1", 2.2, 0.52, 2.93, 9.31)
    kit.via(cell, "Metal1", "TopMetal1", 2.55, 9.0)
    kit.rect(cell, "TopMetal1", 1.73, 8.18, 8.5, 9.82)

    # b2: xcc bottom plate to q2 base and xrb2
    for y in (6.5, 10.0, 13.5):
        kit.via(cell, "Metal1", "Metal5", 21.6, y)
        kit.rect(cell, "Metal1", 21.25, y - 0.31, 24.98, y + 0.31)
    kit.rect(cell, "Metal1", 4.42, 10.13, 6.75, 10.75)
    kit.via(cell, "Metal1", "Metal5", 6.4, 10.44)

    # vb2
    kit.rect(cell, "Metal1", 4.42, 4.19, 4.88, 5.87)
    kit.via(cell, "Metal1", "Metal3", 4.65, 4.5)
    kit.rect(cell, "Metal3", 4.15, 0.0, 5.15, 4.81)

    # x: q1 and q2 collectors to q3 emitter
    for y in (39.675, 15.675):
        kit.rect(cell, "Metal1", 27.02, y - 9.25, 29.3, y + 9.25)
        kit.via(cell, "Metal1", "Metal2", 28.3, y, 3, 44)
    kit.rect(cell, "Metal2", 27.1, 6.425, 29.3, 48.925)
    kit.rect(cell, "Metal2", 27.1, 18.425, 33.1, 36.925)

    # rtn strap: q2 emitter down to the port, with xre1, xcsh and xcsn on it
    for metal in ("Metal3", "Metal4", "Metal5"):
        kit.rect(cell, metal, 22.7, 0.0, 29.8, 25.3)
    stack(cell, "Metal2", "Metal5", 25.99, 15.675, 3, 44)
    kit.via(cell, "Metal3", "Metal5", 26.25, 3.3, 16, 13)
    kit.via(cell, "Metal3", "Metal5", 24.2, 15.4, 4, 43)
    kit.via(cell, "Metal3", "Metal5", 28.4, 15.4, 6, 43)
    kit.rect(cell, "Metal1", 23.07, 0.52, 24.4, 2.48)
    kit.via(cell, "Metal1", "Metal3", 23.95, 1.5)
    kit.rect(cell, "Metal5", 6.1, 18.2, 22.7, 23.9)
    kit.rect(cell, "Metal5", 29.8, 0.6, 30.6, 9.8)

    # out: q3 collector to the port and to xrf and xrsn
    kit.rect(cell, "Metal1", 34.82, 18.425, 37.3, 36.925)
    stack(cell, "Metal1", "TopMetal1", 36.3, 27.675, 4, 44, 1, 20)
    kit.rect(cell, "TopMetal1", 35.4, 18.6, 37.3, 36.7)
    kit.rect(cell, "TopMetal1", 35.4, 25.7, 63.2, 29.7)
    kit.rect(cell, "Metal1", 44.02, 31.3, 44.98, 32.87)
    kit.via(cell, "Metal1", "TopMetal1", 44.5, 31.6)
    kit.rect(cell, "TopMetal1", 43.68, 29.0, 45.32, 32.42)
    kit.rect(cell, "Metal1", 34.82, 14.93, 35.26, 18.6)

    # f: xrf to xcf top plate
    kit.rect(cell, "Metal1", 44.02, 36.13, 44.98, 37.9)
    kit.via(cell, "Metal1", "TopMetal1", 44.5, 37.6)
    kit.rect(cell, "TopMetal1", 40.0, 36.78, 45.32, 42.0)

    # sn: xrsn to xcsn top plate
    kit.rect(cell, "Metal1", 34.57, 11.0, 35.53, 13.67)
    kit.via(cell, "Metal1", "TopMetal1", 35.05, 11.4)
    kit.rect(cell, "TopMetal1", 34.23, 7.0, 35.87, 12.22)

    # b3: q3 base to xccas top plate and xrcas
    kit.rect(cell, "Metal1", 32.3, 14.19, 33.0, 18.5)
    kit.via(cell, "Metal1", "Metal2", 32.65, 14.5)
    kit.rect(cell, "Metal2", 32.3, 14.19, 40.35, 14.81)
    kit.via(cell, "Metal1", "TopMetal1", 40.0, 14.5)
    kit.rect(cell, "TopMetal1", 39.18, 13.68, 43.5, 15.32)
    kit.rect(cell, "Metal1", 39.77, 12.73, 40.23, 14.5)

    # vcas
    kit.rect(cell, "Metal1", 39.77, 9.29, 40.23, 10.47)
    kit.via(cell, "Metal1", "Metal3", 40.0, 9.6)
    kit.rect(cell, "Metal3", 39.5, 0.0, 40.5, 9.91)

    # rtnc strap: xccas bottom plate down to the port
    kit.rect(cell, "Metal5", 41.4, 0.0, 62.6, 1.4)

    # vss: substrate taps
    kit.rect(cell, "Metal1", 32.1, 0.0, 36.7, 1.0)
    kit.rect(cell, "Metal1", 26.1, 2.9, 32.6, 3.5)
    kit.rect(cell, "Metal1", 32.1, 0.0, 32.6, 3.5)

    # port labels
    for port, (metal, box) in PORTS.items():
        kit.label(cell, metal, box.center().x, box.center().y, port)

    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    draw(layout)
    kit.write(layout, os.path.join("build", "gds", "stage.gds"))
