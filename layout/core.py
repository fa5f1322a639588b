import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import stage  # noqa: E402
import bias  # noqa: E402

STAGE_GAP = 10.0
CHANNEL_TRACK = 2.5
LINE_WIDTH = 1.0
BIAS_LINES = ["vb1", "vb2", "vcas", "vss"]


def span(boxes):
    return min(box.left for box in boxes), max(box.right for box in boxes)


def join(cell, first, second, x, y):
    """A via stack between two metals, in either order."""
    low, high = sorted((first, second), key=kit.METALS.index)
    if low != high:
        kit.via(cell, low, high, x, y)


def drop(cell, port, y_bus):
    """A vertical Metal3 wire from a port box on a cell edge to a Metal4 bus at y_bus."""
    metal, box = port
    x = box.center().x
    half = LINE_WIDTH / 2
    y_port = box.center().y
    join(cell, metal, "Metal3", x, y_port)
    kit.rect(cell, "Metal3", x - half, min(y_bus, y_port) - half, x + half, max(y_bus, y_port) + half)
    kit.via(cell, "Metal3", "Metal4", x, y_bus)
    return x


def bus(cell, xs, y):
    kit.rect(cell, "Metal4", min(xs) - LINE_WIDTH, y - LINE_WIDTH / 2, max(xs) + LINE_WIDTH, y + LINE_WIDTH / 2)


def moved(box, dx, dy):
    return box.moved(dx, dy)


def draw(layout):
    stage_cell = stage.draw(layout)
    bias_cell = bias.draw(layout)
    stage_ports, bias_ports = stage.PORTS, bias.PORTS
    core = layout.create_cell("core")

    stage_box = stage_cell.dbbox()
    bias_box = bias_cell.dbbox()
    stage_width = stage_box.width()

    # bias at the bottom, routing channel, then both stages in one orientation
    channel = CHANNEL_TRACK * (len(BIAS_LINES) + 1)
    stages_width = 2 * stage_width + STAGE_GAP
    bias_x = (stages_width - bias_box.width()) / 2 - bias_box.left
    bias_y = -bias_box.bottom
    stage_y = bias_box.height() + channel - stage_box.bottom
    origins = [(-stage_box.left, stage_y), (stage_width + STAGE_GAP - stage_box.left, stage_y)]
    for x, y in origins:
        kit.place(core, stage_cell, x, y)
    kit.place(core, bias_cell, bias_x, bias_y)

    def stage_port(index, name):
        metal, box = stage_ports[name]
        return metal, moved(box, *origins[index])

    def bias_port(name):
        metal, box = bias_ports[name]
        return metal, moved(box, bias_x, bias_y)

    # bias lines from the top of the bias to the bottom of both stages
    for track, name in enumerate(BIAS_LINES):
        y = bias_box.height() + CHANNEL_TRACK * (track + 1)
        xs = [drop(core, stage_port(index, name), y) for index in (0, 1)]
        if name != "vss":
            xs.append(drop(core, bias_port(name), y))
        bus(core, xs, y)
        if name != "vss":
            kit.label(core, "Metal4", xs[0], y, name)

    # the stages' vss joins the bias vss around the left side of the bias
    vss_metal, vss_box = bias_port("vss")
    y_vss = bias_box.height() + CHANNEL_TRACK * (BIAS_LINES.index("vss") + 1)
    x_side = bias_x + bias_box.left - 3 * CHANNEL_TRACK
    y_under = vss_box.bottom - CHANNEL_TRACK
    kit.rect(core, "Metal4", x_side - LINE_WIDTH / 2, y_under - LINE_WIDTH / 2, x_side + LINE_WIDTH / 2, y_vss + LINE_WIDTH / 2)
    bus(core, [x_side, drop(core, (vss_metal, vss_box), y_under)], y_under)
    bus(core, [x_side, origins[0][0]], y_vss)
    kit.label(core, vss_metal, vss_box.center().x, vss_box.center().y, "vss")

    # interstage and output
    in_metal, in_box = stage_port(0, "in")
    out1_metal, out1_box = stage_port(0, "out")
    in2_metal, in2_box = stage_port(1, "in")
    kit.rect(core, out1_metal, out1_box.left, out1_box.bottom, in2_box.right, out1_box.top)
    kit.label(core, in_metal, in_box.center().x, in_box.center().y, "in")
    kit.label(core, out1_metal, (out1_box.right + in2_box.left) / 2, out1_box.center().y, "ld1")

    out2_metal, out2_box = stage_port(1, "out")
    cout = kit.device(layout, "cmim", w="26u", l="26u")
    cout_x = out2_box.right + 4.0
    cout_y = out2_box.center().y - 13.0
    kit.place(core, cout, cout_x, cout_y)
    kit.rect(core, out2_metal, out2_box.left, out2_box.bottom, cout_x + 3.0, out2_box.top)
    if out2_metal != "TopMetal1":
        kit.via(core, out2_metal, "TopMetal1", cout_x + 1.5, out2_box.center().y, columns=4, rows=4)
    kit.label(core, out2_metal, out2_box.right + 2.0, out2_box.center().y, "ld2")
    kit.rect(core, "Metal5", cout_x + 26.6, cout_y, cout_x + 32.0, cout_y + 26.0)
    kit.label(core, "Metal5", cout_x + 31.0, cout_y + 13.0, "out")

    # returns and the ports of the bias at the bottom edge
    for index in (0, 1):
        for name in ("rtn", "rtnc"):
            metal, box = stage_port(index, name)
            kit.label(core, metal, box.center().x, box.center().y, f"{name}{index + 1}")
    for name, port in (("iref", "irefi"), ("pd", "pd"), ("pdb", "pdb"), ("qc", "qc"),
                       ("vb1r", "vb1r"), ("vb2r", "vb2r"), ("vdd", "vdd")):
        metal, box = bias_port(name)
        kit.label(core, metal, box.center().x, box.center().y, port)

    # the helper loops close outside the bias block
    for line in ("1", "2"):
        near, far = bias_port(f"vb{line}r"), bias_port(f"vb{line}s")
        y = min(near[1].bottom, far[1].bottom) - CHANNEL_TRACK * (1 + int(line))
        xs = [drop(core, near, y), drop(core, far, y)]
        bus(core, xs, y)

    return core


def main():
    layout = kit.new_layout()
    draw(layout)
    kit.write(layout, os.path.join("build", "gds", "core.gds"))


if __name__ == "__main__":
    main()
