import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import stage  # noqa: E402
import bias  # noqa: E402

STAGE_GAP = 10.0
CHANNEL_TRACK = 2.5
LINE_WIDTH = 1.0

# channel tracks from the bias upward; gs and gf come from stage 1 alone, and
# stage 2 takes its cascode base from vcas2 and holds the high-gain state with
# its gs on the bias's off level goff and its gf on vdd
TRACKS = ["vb1", "vb2", "vcas", "vcas2", "vss", "vdd", "gs", "gf", "goff"]
STAGE_LINES = ["vb1", "vb2", "vcas", "vss", "vdd", "gs", "gf"]
BIAS_LINES = ["vb1", "vb2", "vcas", "vcas2", "goff"]
SECOND_STAGE = {"vcas": "vcas2", "gs": "goff", "gf": "vdd"}
COUT = 18.0

# port boxes in core coordinates, filled by draw(); the top cell wires to them
PORTS = {}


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
    return kit.rect(cell, "Metal4", min(xs) - LINE_WIDTH, y - LINE_WIDTH / 2, max(xs) + LINE_WIDTH, y + LINE_WIDTH / 2)


def riser(cell, x, y1, y2):
    return kit.rect(cell, "Metal4", x - LINE_WIDTH / 2, min(y1, y2) - LINE_WIDTH / 2, x + LINE_WIDTH / 2, max(y1, y2) + LINE_WIDTH / 2)


def draw(layout):
    stage_cell = stage.draw(layout)
    bias_cell = bias.draw(layout)
    stage_ports, bias_ports = stage.PORTS, bias.PORTS
    core = layout.create_cell("core")

    stage_box = stage_cell.dbbox()
    bias_box = bias_cell.dbbox()
    stage_width = stage_box.width()

    # bias at the bottom, routing channel, then both stages in one orientation
    channel = CHANNEL_TRACK * (len(TRACKS) + 1)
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
        return metal, box.moved(*origins[index])

    def bias_port(name, ports=bias_ports):
        metal, box = ports[name]
        return metal, box.moved(bias_x, bias_y)

    def track(name):
        return bias_box.height() + CHANNEL_TRACK * (TRACKS.index(name) + 1)

    # channel lines from the top of the bias and the bottom of both stages
    drops = {name: [] for name in TRACKS}
    for name in STAGE_LINES:
        for index in (0, 1):
            target = SECOND_STAGE.get(name, name) if index == 1 else name
            drops[target].append(drop(core, stage_port(index, name), track(target)))
    for name in BIAS_LINES:
        drops[name].append(drop(core, bias_port(name, bias.TOP_EDGE), track(name)))
    PORTS.clear()
    # vcas2 stays inside the core, so it has no label, and goff has its port on the bias's bottom edge
    for name, xs in drops.items():
        line = bus(core, xs, track(name))
        if name not in ("vss", "vdd", "vcas2", "goff"):
            kit.label(core, "Metal4", xs[0], track(name), name)
            PORTS[name] = ("Metal4", line)

    # the stages' vss joins the bias vss around the left side of the bias, and their
    # vdd the bias vdd around the right side, both below the helper loops of the bias
    left = min(min(xs) for xs in drops.values()) - LINE_WIDTH
    right = max(max(xs) for xs in drops.values()) + LINE_WIDTH
    x_side = min(left, bias_x + bias_box.left) - 2 * CHANNEL_TRACK
    x_far = max(right, bias_x + bias_box.right) + 2 * CHANNEL_TRACK
    vss_metal, vss_box = bias_port("vss")
    vdd_metal, vdd_box = bias_port("vdd")
    y_vss = vss_box.bottom - CHANNEL_TRACK
    y_vdd = vdd_box.bottom - 4 * CHANNEL_TRACK
    PORTS["vss"] = ("Metal4", riser(core, x_side, y_vss, track("vss")))
    bus(core, [x_side, drop(core, (vss_metal, vss_box), y_vss)], y_vss)
    bus(core, [x_side, min(drops["vss"])], track("vss"))
    PORTS["vdd"] = ("Metal4", riser(core, x_far, y_vdd, track("vdd")))
    bus(core, [x_far, drop(core, (vdd_metal, vdd_box), y_vdd)], y_vdd)
    bus(core, [x_far, max(drops["vdd"])], track("vdd"))
    kit.label(core, vss_metal, vss_box.center().x, vss_box.center().y, "vss")
    kit.label(core, vdd_metal, vdd_box.center().x, vdd_box.center().y, "vdd")

    # interstage and output
    in_metal, in_box = stage_port(0, "in")
    out1_metal, out1_box = stage_port(0, "out")
    in2_metal, in2_box = stage_port(1, "in")
    PORTS["ld1"] = (out1_metal, kit.rect(core, out1_metal, out1_box.left, out1_box.bottom, in2_box.right, out1_box.top))
    PORTS["in"] = (in_metal, in_box)
    kit.label(core, in_metal, in_box.center().x, in_box.center().y, "in")
    kit.label(core, out1_metal, (out1_box.right + in2_box.left) / 2, out1_box.center().y, "ld1")

    out2_metal, out2_box = stage_port(1, "out")
    cout = kit.device(layout, "cmim", w=f"{COUT:g}u", l=f"{COUT:g}u")
    cout_x = out2_box.right + 4.0
    cout_y = out2_box.center().y - COUT / 2
    kit.place(core, cout, cout_x, cout_y)
    PORTS["ld2"] = (out2_metal, kit.rect(core, out2_metal, out2_box.left, out2_box.bottom, cout_x + 3.0, out2_box.top))
    if out2_metal != "TopMetal1":
        kit.via(core, out2_metal, "TopMetal1", cout_x + 1.5, out2_box.center().y, columns=4, rows=4)
    kit.label(core, out2_metal, out2_box.right + 2.0, out2_box.center().y, "ld2")
    PORTS["out"] = ("Metal5", kit.rect(core, "Metal5", cout_x + COUT + 0.6, cout_y, cout_x + COUT + 6.0, cout_y + COUT))
    kit.label(core, "Metal5", cout_x + COUT + 5.0, cout_y + COUT / 2, "out")

    # returns and the ports of the bias at the bottom edge
    for index in (0, 1):
        for name in ("rtn", "rtnc"):
            metal, box = stage_port(index, name)
            kit.label(core, metal, box.center().x, box.center().y, f"{name}{index + 1}")
            PORTS[f"{name}{index + 1}"] = (metal, box)
    for name, port in (("iref", "irefi"), ("pd", "pd"), ("pdb", "pdb"), ("qc", "qc"),
                       ("glim", "glim"), ("goff", "goff"), ("vb1r", "vb1r"), ("vb2r", "vb2r")):
        metal, box = bias_port(name)
        kit.label(core, metal, box.center().x, box.center().y, port)
        PORTS[port] = (metal, box)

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
