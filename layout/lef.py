import os
import re
import sys

import klayout.db as db

from kit import LABEL, LAYERS, METALS

TECH_LEF = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

# direction and use of every port of the core and of the top cell
PORTS = {
    "in": ("INPUT", "SIGNAL"),
    "out": ("OUTPUT", "SIGNAL"),
    "ld1": ("INOUT", "SIGNAL"),
    "ld2": ("INOUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "gstep": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "ANALOG"),
    "irefi": ("INPUT", "ANALOG"),
    "vb1": ("INOUT", "ANALOG"),
    "vb1r": ("INOUT", "ANALOG"),
    "vb2": ("INOUT", "ANALOG"),
    "vb2r": ("INOUT", "ANALOG"),
    "vcas": ("INOUT", "ANALOG"),
    "pd": ("INPUT", "SIGNAL"),
    "pdb": ("INPUT", "SIGNAL"),
    "qc": ("INPUT", "SIGNAL"),
    "gs": ("INPUT", "SIGNAL"),
    "gf": ("INPUT", "SIGNAL"),
    "rtn1": ("INOUT", "GROUND"),
    "rtn2": ("INOUT", "GROUND"),
    "rtnc1": ("INOUT", "GROUND"),
    "rtnc2": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


def routing_layers(path):
    """[(name, least spacing in um)] of the tech LEF's routing layers, from the bottom up."""
    found = []
    for name, body in re.findall(r"(?ms)^LAYER\s+(\S+)\s*$(.*?)^END\s+\1", open(path).read()):
        if re.search(r"TYPE\s+ROUTING", body):
            spacing = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M) or \
                re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH[\d.\s]+?WIDTH\s+[\d.]+\s+([\d.]+)", body)
            found.append((name, float(spacing[1])))
    return found


def fail(message):
    sys.exit(f"lef.py: {message}")


def number(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def shapes(region, dbu):
    """RECT and POLYGON lines of a merged region. LEF polygons have no holes, so a polygon with holes is cut into trapezoids."""
    lines = []
    for polygon in region.each_merged():
        pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids) if polygon.holes() else [polygon]
        for piece in pieces:
            if piece.is_box():
                box = piece.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append("RECT " + " ".join(number(value, dbu) for value in corners) + " ;")
            else:
                points = " ".join(f"{number(point.x, dbu)} {number(point.y, dbu)}" for point in piece.each_point_hull())
                lines.append(f"POLYGON {points} ;")
    return lines


gds, name, out = sys.argv[1:4]
layout = db.Layout()
layout.read(gds)
cell = layout.cell(name)
if cell is None:
    fail(f"{gds} has no cell {name}")
dbu = layout.dbu

# lef names of the kit's metals
routing = routing_layers(TECH_LEF)
if len(routing) != len(METALS):
    fail(f"{TECH_LEF} has {len(routing)} routing layers, the kit table {len(METALS)} metals")
lef_names = dict(zip(METALS, (lef_name for lef_name, _ in routing)))
spacings = dict(zip(METALS, (round(spacing / dbu) for _, spacing in routing)))

# flattened metal, merged
metal = {}
for metal_name in METALS:
    index = layout.find_layer(*LAYERS[metal_name])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    metal[metal_name] = region.merged()

# ports from the labels of the top cell
pins = {}
for metal_name in METALS:
    layer_number, _ = LAYERS[metal_name]
    index = layout.find_layer(layer_number, LABEL)
    if index is None:
        continue
    for shape in cell.shapes(index).each():
        if not shape.is_text():
            continue
        text, point = shape.text_string, shape.text_pos
        if text not in PORTS:
            fail(f"the label {text} has no direction in the port table")
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        held = metal[metal_name].interacting(probe)
        if held.is_empty():
            fail(f"the label {text} at {number(point.x, dbu)} {number(point.y, dbu)} is on no {metal_name}")
        places = pins.setdefault(text, [])
        if not any(metal_name == other and (held ^ region).is_empty() for other, region in places):
            places.append((metal_name, held))

# a piece of metal holds the labels of one port only
owners = {}
for text, places in pins.items():
    for metal_name, region in places:
        for polygon in region.each():
            key = (metal_name, polygon.to_s())
            if owners.setdefault(key, text) != text:
                fail(f"{text} and {owners[key]} label the same {metal_name} at {polygon.bbox().to_dtype(dbu)}")

# each layer's obstruction is its metal's box less the pins and one spacing around them
obstructions = {}
for metal_name in METALS:
    if metal[metal_name].is_empty():
        continue
    moat = db.Region()
    for places in pins.values():
        for pin_metal, region in places:
            if pin_metal == metal_name:
                moat += region.sized(spacings[metal_name])
    obstruction = (db.Region(metal[metal_name].bbox()) - moat).merged()
    if not obstruction.is_empty():
        obstructions[metal_name] = obstruction

# Shapes stay in the cell's own coordinates, and ORIGIN takes the box's lower-left
# corner to the placement point. signoff's lef check reads a LEF this way and
# fails one whose shapes are shifted to a zero origin instead.
box = cell.bbox()
lines = [
    "VERSION 5.7 ;",
    'BUSBITCHARS "[]" ;',
    'DIVIDERCHAR "/" ;',
    "",
    f"MACRO {name}",
    "  CLASS BLOCK ;",
    f"  ORIGIN {number(-box.left, dbu)} {number(-box.bottom, dbu)} ;",
    f"  FOREIGN {name} 0 0 ;",
    f"  SIZE {number(box.width(), dbu)} BY {number(box.height(), dbu)} ;",
    "  SYMMETRY X Y ;",
]
for text in sorted(pins, key=list(PORTS).index):
    direction, use = PORTS[text]
    lines += [f"  PIN {text}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    for metal_name, region in pins[text]:
        lines += ["    PORT", f"      LAYER {lef_names[metal_name]} ;"]
        lines += [f"        {line}" for line in shapes(region, dbu)]
        lines.append("    END")
    lines.append(f"  END {text}")
if obstructions:
    lines.append("  OBS")
    for metal_name, region in obstructions.items():
        lines.append(f"    LAYER {lef_names[metal_name]} ;")
        lines += [f"      {line}" for line in shapes(region, dbu)]
    lines.append("  END")
lines += [f"END {name}", "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
with open(out, "w") as file:
    file.write("\n".join(lines))
print(f"{out}: {name} {number(box.width(), dbu)} by {number(box.height(), dbu)} um, "
      f"{len(pins)} pins, {sum(len(shapes(region, dbu)) for region in obstructions.values())} obstruction shapes")
