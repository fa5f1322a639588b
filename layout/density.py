import json
import os
import re
import sys

import klayout.db as db

from antenna import CannotRun, items_by_rule, place, run, stop

# layer, GDS layer number, the deck's global rules, then its window rules
LAYERS = [
    ("Activ", 1, ["AFil.g", "AFil.g1"], ["AFil.g2", "AFil.g3"]),
    ("GatPoly", 5, ["GFil.g"], []),
    ("Metal1", 8, ["M1.j", "M1.k"], ["M1Fil.h", "M1Fil.k"]),
    ("Metal2", 10, ["M2.j", "M2.k"], ["M2Fil.h", "M2Fil.k"]),
    ("Metal3", 30, ["M3.j", "M3.k"], ["M3Fil.h", "M3Fil.k"]),
    ("Metal4", 50, ["M4.j", "M4.k"], ["M4Fil.h", "M4Fil.k"]),
    ("Metal5", 67, ["M5.j", "M5.k"], ["M5Fil.h", "M5Fil.k"]),
    ("TopMetal1", 126, ["TM1.c", "TM1.d"], []),
    ("TopMetal2", 134, ["TM2.c", "TM2.d"], []),
]
DRAWING, MASK, FILLER, SLIT = 0, 20, 22, 24


def region(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def deck_percent(items):
    """The ratio_percent that the deck writes into a global violation's marker."""
    for item in items:
        for value in item.each_value():
            if value.is_string() and (found := re.match(r"ratio_percent\s*:\s*([\d.]+)", value.string())):
                return float(found[1])
    return None


gds, name = sys.argv[1:3]
folder = sys.argv[3] if len(sys.argv) > 3 else os.path.join("build", "density", name)
try:
    report, status, cpu, wall = run("density", gds, name, folder)
except CannotRun as error:
    stop(f"density {name}: cannot run: {error}")
rules = items_by_rule(report)
if not rules:
    stop(f"density {name}: cannot run: the report holds no rule")

# The deck drops every window that reaches past the cell, so a cell narrower than
# one window passes the window rules untested.
used = re.search(r"Using DRC JSON file: (\S+)", open(os.path.join(folder, "runner.log")).read())
limits = json.load(open(used[1]))["drc_rules"]
windows = {"Activ": limits["AFil_g_w"], "Metal": limits["MFil_h_w"]}

# own figures, the deck's derivation of each layer over the cell's box
layout = db.Layout()
layout.read(gds)
cell = layout.cell(name)
box_area = cell.dbbox().area()
print(f"density of {name} by klayout.db over the cell's box, {cell.dbbox()} ({box_area:.1f} um2); "
      "deck % is the deck's own figure, which its report gives for a failed global rule only")
print(f"{'layer':<10} {'area um2':>10} {'density %':>10} {'deck %':>7}  rules")
for layer, number, global_rules, window_rules in LAYERS:
    shapes = region(layout, cell, number, DRAWING) + region(layout, cell, number, FILLER)
    if layer == "Activ":
        shapes += region(layout, cell, number, MASK)
    shapes = shapes.merged()
    if layer not in ("Activ", "GatPoly"):
        shapes -= region(layout, cell, number, SLIT)
    area = shapes.area() * layout.dbu ** 2
    deck = deck_percent([item for rule in global_rules for item in rules.get(rule, [])])
    window = windows["Activ" if layer == "Activ" else "Metal"]
    untested = min(cell.dbbox().width(), cell.dbbox().height()) < window
    verdicts = [f"{rule} {'fail' if rules.get(rule) else 'pass'}" for rule in global_rules]
    verdicts += [f"{rule} {'fail' if rules.get(rule) else f'untested ({window:g} um window)' if untested else 'pass'}"
                 for rule in window_rules]
    verdicts = ", ".join(verdicts)
    print(f"{layer:<10} {area:>10.1f} {100 * area / box_area:>10.2f} {'' if deck is None else f'{deck:.2f}':>7}  {verdicts}")

# every other rule of the report, and the places of its markers
known = {rule for _, _, global_rules, window_rules in LAYERS for rule in global_rules + window_rules}
others = {rule: items for rule, items in rules.items() if rule not in known}
for rule, items in others.items():
    print(f"{rule:<10} {len(items)} markers")
    for item in items:
        print(f"    {rule} at {place(report, item)}")

failed = sorted(rule for rule, items in rules.items() if items)
if status != 0 and not failed:
    stop(f"density {name}: cannot run: the runner failed (exit {status}) with an empty report")
print(f"density {name}: {len(failed)} rules failed ({', '.join(failed) or 'none'}), left to the chip's fill; "
      f"cpu {cpu:.1f} s, wall {wall:.1f} s, report in {folder}")
