import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import core  # noqa: E402
import enable  # noqa: E402

WIRE = 1.0
JOG_PITCH = 1.6
SUPPLY = 4.0
LEAD = 6.0

# enable outputs that rise straight into the bias, the leftmost on the highest jog so
# that no rising wire meets another net's wire on Metal3
RISING = ["irefi", "pdb", "pd", "qc", "glim", "goff"]

# enable outputs that climb the left side to their channel tracks, and the x of each column
CLIMBING = {"gs": -10.0, "gf": -8.0, "vcas": -6.0}

# room under the enable for its supply wires
FOOT = 6.0

# lengths, widths and metals of the coil leads, from the core node to the pin
LEADS = {}

PORTS = {}


def wire(cell, metal, x1, y1, x2, y2, width=WIRE):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    return kit.rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw(layout):
    core_cell = core.draw(layout)
    enable_cell = enable.draw(layout)
    top = layout.create_cell("top")
    kit.place(top, core_cell, 0, 0)
    frame = core_cell.dbbox()
    ports = core.PORTS

    # enable under the bias, with its irefi port a little left of the bias's
    levels = [frame.bottom - 1.5 - JOG_PITCH * index for index in range(len(RISING))]
    enable_box = enable_cell.dbbox()
    enable_x = ports["irefi"][1].center().x - enable.PORTS["irefi"][1].center().x - 2.0
    enable_y = levels[-1] - 1.5 - enable_box.top
    kit.place(top, enable_cell, enable_x, enable_y)
    bottom = enable_y + enable_box.bottom - FOOT

    def enable_port(name):
        metal, box = enable.PORTS[name]
        return metal, box.moved(enable_x, enable_y)

    # pd, pdb, qc and irefi up into the bias
    for level, name in zip(levels, RISING):
        start = enable_port(name)[1]
        end = ports[name][1]
        x_start, x_end = start.center().x, end.center().x
        wire(top, "Metal3", x_start, start.top - 0.5, x_start, level)
        wire(top, "Metal2", x_start, level, x_end, level)
        kit.via(top, "Metal2", "Metal3", x_start, level)
        kit.via(top, "Metal2", "Metal3", x_end, level)
        wire(top, "Metal3", x_end, level, x_end, end.bottom + 0.5)

    # gs, gf and vcas up the left side, then along the channel on Metal5 to the core's tracks
    for level, (name, column) in zip(levels, CLIMBING.items()):
        start = enable_port(name)[1]
        track = ports[name][1]
        x_start, y_track = start.center().x, track.center().y
        landing = track.left - 1.5
        wire(top, "Metal3", x_start, start.top - 0.5, x_start, level)
        wire(top, "Metal2", x_start, level, column, level)
        kit.via(top, "Metal2", "Metal3", x_start, level)
        kit.via(top, "Metal2", "Metal3", column, level)
        wire(top, "Metal3", column, level, column, y_track)
        kit.via(top, "Metal3", "Metal5", column, y_track)
        wire(top, "Metal5", column, y_track, landing, y_track)
        kit.via(top, "Metal4", "Metal5", landing, y_track)
        wire(top, "Metal4", landing, y_track, track.left + 0.5, y_track)

    # vss strap down the left of the bias, vdd strap down the right
    straps = {}
    for name in ("vss", "vdd"):
        riser = ports[name][1]
        x = riser.center().x
        kit.rect(top, "Metal5", x - SUPPLY / 2, bottom, x + SUPPLY / 2, riser.bottom + 20.0)
        for y in (riser.bottom + 5.0, riser.bottom + 15.0):
            kit.via(top, "Metal4", "Metal5", x, y, columns=2, rows=20)
        straps[name] = x

    # enable supply along its foot, vss above vdd
    for name, y in (("vss", bottom + 4.5), ("vdd", bottom + 1.75)):
        port = enable_port(name)[1]
        x = port.center().x
        kit.rect(top, "Metal3", port.left, y - 0.5, port.right, port.bottom + 0.5)
        kit.via(top, "Metal3", "Metal4", x, y, columns=6, rows=3)
        wire(top, "Metal4", x, y, straps[name], y, width=2.0)
        kit.via(top, "Metal4", "Metal5", straps[name], y, columns=6, rows=3)

    # en, gstep and iref straight down to the edge
    for name in ("en", "gstep", "iref"):
        port = enable_port(name)[1]
        PORTS[name] = ("Metal3", kit.rect(top, "Metal3", port.left, bottom, port.right, port.bottom + 0.5))
    for name, x in straps.items():
        PORTS[name] = ("Metal5", kit.rect(top, "Metal5", x - SUPPLY / 2, bottom, x + SUPPLY / 2, bottom + 1.0))

    # coil leads on TopMetal2 from the core nodes to the top edge
    for name in ("ld1", "ld2"):
        node = ports[name][1]
        x = node.center().x if name == "ld1" else node.left + LEAD / 2 + 0.5
        kit.rect(top, "TopMetal2", x - LEAD / 2, node.bottom, x + LEAD / 2, frame.top)
        kit.via(top, "TopMetal1", "TopMetal2", x, node.center().y, 2, 2, 2, 2)
        LEADS[name] = (frame.top - node.center().y, LEAD, ["TopMetal2"])
        PORTS[name] = ("TopMetal2", kit.rect(top, "TopMetal2", x - LEAD / 2, frame.top - 1.0, x + LEAD / 2, frame.top))

    # the cascode bypass returns already end on the top edge
    for name in ("rtnc1", "rtnc2"):
        PORTS[name] = ports[name]

    # The emitter returns land on TopMetal2 pads over their straps, where the chip's ground
    # plane meets them from above. A strap to the edge would add 20 pH or more in Q2's
    # emitter, which takes the stage K below 1.
    for name in ("rtn1", "rtn2"):
        strap = ports[name][1]
        pad = kit.rect(top, "TopMetal2", strap.left, strap.bottom, strap.right, strap.bottom + 8.0)
        kit.via(top, "Metal5", "TopMetal2", strap.center().x, strap.bottom + 4.0, 3, 2, 3, 2)
        kit.rect(top, "TopMetal1", strap.left, strap.bottom, strap.right, strap.bottom + 8.0)
        PORTS[name] = ("TopMetal2", pad)

    # out on TopMetal2 over the Cout strip, in on TopMetal1 out to the left edge
    out = ports["out"][1]
    out_pad = kit.rect(top, "TopMetal2", out.left + 1.0, out.bottom, out.right, out.top)
    kit.rect(top, "TopMetal1", out.left + 1.7, out.bottom, out.right, out.top)
    for y in (out.bottom + 3.0, out.center().y, out.top - 3.0):
        kit.via(top, "Metal5", "TopMetal2", out.center().x + 1.0, y, 1, 2, 1, 2)
    PORTS["out"] = ("TopMetal2", out_pad)

    left = top.dbbox().left
    rf_in = ports["in"][1]
    PORTS["in"] = ("TopMetal1", kit.rect(top, "TopMetal1", left, rf_in.bottom, rf_in.right, rf_in.top))
    LEADS["in"] = (rf_in.center().x - left, rf_in.height(), ["TopMetal1"])

    # origin on the lower-left corner
    frame = top.dbbox()
    shift = db.DTrans(-frame.left, -frame.bottom)
    top.transform(shift)
    for name, (metal, box) in PORTS.items():
        PORTS[name] = (metal, box.transformed(shift))
        kit.label(top, metal, PORTS[name][1].center().x, PORTS[name][1].center().y, name)
    return top


def main():
    layout = kit.new_layout()
    cell = draw(layout)
    kit.write(layout, os.path.join("build", "gds", "top.gds"))
    frame = cell.dbbox()
    print(f"top {frame.width():.2f} x {frame.height():.2f} um")


if __name__ == "__main__":
    main()
