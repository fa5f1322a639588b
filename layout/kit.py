import os
import shutil
import sys
import tempfile

import klayout.db as db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"),
                os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temp
# folder and deletes them once loaded, so two layout runs at once delete each other's
# files. Each run loads the library from a temp folder of its own.
_pycell_temp = tempfile.mkdtemp(prefix="pycell-")
tempfile.tempdir = _pycell_temp
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    tempfile.tempdir = None
    shutil.rmtree(_pycell_temp, ignore_errors=True)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
CUT = 0.19
LABEL = 25


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def device(layout, name, **params):
    """A variant of an SG13_dev PCell. Sizes go in as strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no cell {name}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def um(value):
    return f"{value:g}u"


def square(cell, name, x, y, size):
    return rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut(cell, bottom, x, y, upper_pad=0.4):
    """One via from `bottom` to the metal above it, with a landing pad on each."""
    upper = METALS[METALS.index(bottom) + 1]
    if bottom == "Metal5":
        square(cell, "TopVia1", x, y, 0.42)
        square(cell, "Metal5", x, y, 0.8)
        square(cell, "TopMetal1", x, y, 1.7)
        return
    square(cell, CUTS[bottom], x, y, CUT)
    square(cell, bottom, x, y, 0.3 if bottom == "Metal1" else 0.4)
    square(cell, upper, x, y, upper_pad)


def via(cell, bottom, top, x, y, columns=2, rows=2, top_columns=1, top_rows=1):
    """The kit's via stack from bottom to top metal, centred on (x, y), with its own count of
    cuts in TopVia1 and TopVia2."""
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows,
                   vt2_columns=top_columns, vt2_rows=top_rows)
    return place(cell, stack, x, y)


def label(cell, metal, x, y, text):
    """A port label on a metal, which signoff's lvs reads in the top cell."""
    cell.shapes(layer(cell.layout(), metal, LABEL)).insert(db.DText(text, x, y))


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
