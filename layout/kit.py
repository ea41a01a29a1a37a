"""Kit access for the layout scripts"""

import atexit
import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

# Load the kit's PCell library, which expects KLayout's own pya and the cni shim. It writes
# and removes fixed file names in the temporary folder, so give each process its own, or two
# layout builds at once (planted faults) delete each other's files
sys.modules.setdefault("pya", db)
tempfile.tempdir = tempfile.mkdtemp(prefix="qbg-kit-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
_KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [_KIT, _KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "TRANS": (26, 0),
    "EmWind": (33, 0),
    "HeatTrans": (51, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
            "Metal4": (50, 25), "Metal5": (67, 25)}

# Metal stack, bottom up, with the via above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Via rules (V1.a, V1.b, V1.b1, V1.c1 and Vn likewise): size, space, space in arrays
# of more than three a side, end enclosure by the metal below and above
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29
VIA_ENCLOSURE = 0.05


def new_layout():
    """An empty layout in the kit's database unit."""
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    """Layer index of a drawing layer by name."""
    return layout.layer(*LAYERS[name])


def device(layout, pcell, **params):
    """One variant of a kit PCell, parameters as in the schematic ("10u", or counts)."""
    cell = layout.create_cell(pcell, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    return cell


def place(top, cell, x, y, mirror=False, rotation=0):
    """Instance of cell in top with its origin at (x, y) um."""
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle on a drawing layer, in um."""
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def _via_array(cell, via, box):
    """Fill box with as many vias as fit, inside the enclosure of the metals."""
    inner = box.enlarged(-VIA_ENCLOSURE, -VIA_ENCLOSURE)
    counts = []
    for span in (inner.width(), inner.height()):
        count = max(1, int(math.floor((span + VIA_SPACE) / (VIA_SIZE + VIA_SPACE) + 1e-9)))
        if count > 3:
            count = max(1, int(math.floor((span + VIA_SPACE_ARRAY)
                                          / (VIA_SIZE + VIA_SPACE_ARRAY) + 1e-9)))
        counts.append(count)
    if inner.width() < VIA_SIZE - 1e-9 or inner.height() < VIA_SIZE - 1e-9:
        raise ValueError(f"{via} does not fit in {box}")
    pitch = [VIA_SIZE + (VIA_SPACE_ARRAY if n > 3 else VIA_SPACE) for n in counts]
    used = [counts[i] * VIA_SIZE + (counts[i] - 1) * (pitch[i] - VIA_SIZE) for i in (0, 1)]
    x0 = inner.left + (inner.width() - used[0]) / 2
    y0 = inner.bottom + (inner.height() - used[1]) / 2
    grid = 0.005
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = round((x0 + i * pitch[0]) / grid) * grid
            y = round((y0 + j * pitch[1]) / grid) * grid
            rect(cell, via, x, y, x + VIA_SIZE, y + VIA_SIZE)


def via_stack(cell, box, bottom, top):
    """Metal pads on every level from bottom to top over box, joined by via arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"no via from {bottom} to {top}")
    for level in range(low, high + 1):
        rect(cell, METALS[level], box.left, box.bottom, box.right, box.top)
    for level in range(low, high):
        _via_array(cell, VIAS[level], box)


def label(cell, net, metal, x, y):
    """A port text on a metal's pin layer at (x, y) um; the metal must lie under it."""
    index = cell.layout().layer(*PIN_TEXT[metal])
    cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))
