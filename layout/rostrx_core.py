import math
import os
import sys
import tempfile

import klayout.db as db

# SIZES
# As in cells/rostrx_core.sp and cells/rostrx_stage.sp, in um. Keep in step
# with the netlists: LVS compares every size.
STAGES = [  # xs1 and xs2, com side first: nx, and re_tx and re_rx in ohm an emitter
    {"nx": 4, "re_tx": 320, "re_rx": 240},
    {"nx": 20, "re_tx": 320, "re_rx": 240},
]


def stage_sizes(stage):
    nx = stage["nx"]
    return {
        "nx": nx,                                        # xqtx_p .. xqrx_n npn13G2 Nx
        "coupling": 5 * math.sqrt(nx),                   # xctx_p .. xcrx_n cap_cmim w = l
        "injection": (1.0, (8000 / nx - 70.2) / 256.9),  # xrtx_p .. xrrx_n rppd w, l
        "emitter_tx": (397.4 * nx / stage["re_tx"], 0.5),  # xretx rppd w, l
        "emitter_rx": (397.4 * nx / stage["re_rx"], 0.5),  # xrerx rppd w, l
    }


COM_LOAD = (1.0, 4.26)    # xrcom rppd w, l
LINE_DECOUPLING = 36.0    # xcbtx, xcbrx cap_cmim w = l

# FLOORPLAN
# Heights are those of the p half, above the centre line. The n half is its
# mirror image.
SPINE = 0.6         # vss spine half height, Metal1
TRACK_W = 1.2       # collector tracks and crossings
TRACK_FAR = 1.7     # TX collectors to the far node, Metal4, crosses the centre line
TRACK_NEAR = 4.0    # RX collectors to the near node, Metal3
DEVICE_Y = 7.0      # npn13G2 centre, collector strip toward the centre line
CAP_Y = 9.6         # coupling capacitors, lower edge of MIM
CROSS_GAP = 1.5     # half spacing of the two legs of a crossing
BAR_W = 1.8         # node bars, TopMetal1
PLATE_TAP = 3.0     # height of the TopMetal1 joint from a capacitor to its bar
STRAP_W = 3.0       # emitter straps, Metal2
LINE_W = 1.0        # btx and brx lines, Metal2
MIM_MARGIN = 0.6    # Metal5 around MIM (MIM.c)
BASE_RISE = 0.47    # base stack above the base strip
VSS_TAB = 1.3       # Metal5 tab from a line capacitor to its vss stack

OUT = "build/gds/rostrx_core.gds"

# KIT LIBRARY
# The library writes temporary modules while it registers, so it gets a
# folder of its own to avoid clashing with other processes.
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.chdir(root)
os.makedirs("build/layout/tmp", exist_ok=True)
tempfile.tempdir = os.path.abspath("build/layout/tmp")
if db.Library.library_by_name("SG13_dev") is None:
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rostrx_core")
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
DRAW = {name: layout.layer(number, 0) for name, number in LAYERS.items()}
TEXT = {name: layout.layer(number, 25) for name, number in LAYERS.items()}
pcells = {}


def um(value):
    return f"{round(value, 2):.2f}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def npn(nx):
    return pcell("npn13G2", Nx=nx)


def cmim(side):
    return pcell("cmim", w=um(side), l=um(side))


def rppd(w, l):
    return pcell("rppd", w=um(w), l=um(l))


def stack(bottom, top_layer, columns=2, rows=2):
    return pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)


def shapes(cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return sorted((shape.dbox for shape in cell.shapes(index).each()), key=lambda b: (b.bottom, b.left))


def bbox(cell, layer, datatype=0):
    box = db.DBox()
    for item in shapes(cell, layer, datatype):
        box += item
    return box


# DRAWING
# Coordinates are those of the p half. sign = -1 draws the mirror image in the
# n half.
def place(cell, x, y, mirror=False, sign=1):
    trans = db.DCplxTrans(1, 0, mirror != (sign < 0), x, sign * y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def rect(layer, x1, y1, x2, y2, sign=1):
    top.shapes(DRAW[layer]).insert(db.DBox(x1, sign * y1, x2, sign * y2))


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via(first, second, x, y, w, h, sign=1):
    # Via stack of as many cuts as fit in w by h, centred on x, y.
    bottom, top_layer = sorted((first, second), key=list(LAYERS).index)
    columns = max(1, int((w - 0.1 + 0.22) / 0.41 + 1e-6))
    rows = max(1, int((h - 0.02 + 0.22) / 0.41 + 1e-6))
    place(stack(bottom, top_layer, columns, rows), x, y, sign=sign)


# DEVICE GEOMETRY
# Local boxes of each PCell, read from the kit's own drawing.
def npn_geometry(nx):
    cell = npn(nx)
    base, collector = shapes(cell, 8, 2)
    return {
        "cell": cell,
        "base": base,
        "collector": collector,
        "emitter": bbox(cell, 10),
        "outline": cell.dbbox(),
    }


def rppd_geometry(w, l):
    # Sizes as the PCell draws them, so that placements stay on the grid.
    w, l = round(w, 2), round(l, 2)
    cell = rppd(w, l)
    low, high = shapes(cell, 8, 2)
    return {"cell": cell, "low": low, "high": high, "outline": cell.dbbox(), "w": w, "l": l}


def cmim_geometry(side):
    cell = cmim(side)
    return {"cell": cell, "mim": bbox(cell, 36), "bottom": bbox(cell, 67), "top": bbox(cell, 126)}


def stage_geometry(stage):
    sizes = stage_sizes(stage)
    geometry = {
        "npn": npn_geometry(sizes["nx"]),
        "cap": cmim_geometry(sizes["coupling"]),
        "injection": rppd_geometry(*sizes["injection"]),
        "emitter_tx": rppd_geometry(*sizes["emitter_tx"]),
        "emitter_rx": rppd_geometry(*sizes["emitter_rx"]),
    }
    device = geometry["npn"]["outline"]
    upper_half = max(device.width(), geometry["cap"]["bottom"].width()) / 2
    centre_half = max(geometry[name]["outline"].width() for name in ("emitter_tx", "emitter_rx")) / 2
    injection = geometry["injection"]["outline"].width()
    tap_reach = geometry["npn"]["collector"].width() / 2 + 1.4
    # Device centre to stage centre: the injection resistors, the emitter
    # resistors with the crossing between them, and the collector taps.
    geometry["offset"] = max(
        upper_half + 0.6 + injection + 0.5,
        centre_half + CROSS_GAP + TRACK_W / 2 + 1.0,
        tap_reach + CROSS_GAP + TRACK_W / 2 + 0.6,
    )
    geometry["half"] = max(upper_half, centre_half)

    # upper edge of the capacitors and the injection resistors
    res = geometry["injection"]
    base_y = DEVICE_Y - geometry["npn"]["base"].bottom + BASE_RISE
    geometry["top"] = max(CAP_Y + geometry["cap"]["bottom"].top,
                          base_y - res["low"].center().y + res["outline"].top)

    # emitter resistor heads that take both straps, with each resistor centred
    for pair in ("tx", "rx"):
        emitter = geometry["emitter_" + pair]
        geometry["head_" + pair] = emitter["high"].moved(db.DVector(-emitter["w"] / 2, -emitter["l"] / 2))
    return geometry


STAGE_GEOMETRY = [stage_geometry(stage) for stage in STAGES]
TOP = max(g["top"] for g in STAGE_GEOMETRY)
LINE_Y = {"brx": TOP + 1.5, "btx": TOP + 3.5}
BAR_TOP = CAP_Y - 0.04 + PLATE_TAP


def device(geometry, x, sign):
    # Mirrored, so that the collector strip faces the centre line. Boxes are
    # returned in p-half coordinates.
    centre = geometry["emitter"].center().x
    trans = db.DCplxTrans(1, 0, True, x - centre, DEVICE_Y)
    place(geometry["cell"], x - centre, DEVICE_Y, mirror=True, sign=sign)
    return {name: trans * geometry[name] for name in ("base", "collector", "emitter")}


def pair_half(geometry, pair, x, track_y, tap_layer, inner, sign):
    # One device with its emitter strap, collector tap and coupling capacitor.
    boxes = device(geometry["npn"], x, sign)
    emitter, collector, base = boxes["emitter"], boxes["collector"], boxes["base"]

    # emitter strap to the upper head of the emitter resistor
    strap = min(STRAP_W, emitter.width()) / 2
    head = geometry["head_" + pair]
    rect("Metal2", x - strap, head.bottom if sign > 0 else -head.top, x + strap, emitter.bottom + 0.1, sign)

    # collector tap beyond the strip end nearer the stage centre, clear of the
    # emitter's Metal2
    y = collector.center().y
    if inner > 0:
        tap = collector.right + 0.675
        rect("Metal1", collector.right - 0.1, y - 0.31, tap + 0.35, y + 0.31, sign)
    else:
        tap = collector.left - 0.675
        rect("Metal1", tap - 0.35, y - 0.31, collector.left + 0.1, y + 0.31, sign)
    via("Metal1", tap_layer, tap, y, 0.7, 0.62, sign)
    rect(tap_layer, tap - 0.35, track_y, tap + 0.35, y, sign)

    # base stack and coupling capacitor
    # The stack keeps 0.6 um from the emitter's Metal2, the M2.f space once a
    # strap is wider than 5 um.
    base_y = base.top + BASE_RISE
    rect("Metal1", base.left + 0.05, base.bottom, base.right - 0.05, base_y, sign)
    via("Metal1", "Metal5", base.center().x, base_y, base.width() - 0.1, 0.62, sign)
    cap = geometry["cap"]
    cap_x = x - cap["mim"].width() / 2
    cap_y = CAP_Y
    place(cap["cell"], cap_x, cap_y, sign=sign)
    rect("Metal5", min(base.left + 0.05, cap_x), base_y - 0.3,
         max(base.right - 0.05, cap_x + cap["mim"].width()), cap_y - 0.5, sign)
    return {
        "tap": tap,
        "base": db.DBox(base.left + 0.05, base_y - 0.31, base.right - 0.05, base_y + 0.31),
        "plate": cap["top"].moved(db.DVector(cap_x, cap_y)),
    }


def injection(geometry, x, side, pair, line, sign):
    # Beside the base, outside the device on the stage centre's side, fed
    # from its line above.
    res = geometry["injection"]
    edge = x + side * geometry["npn"]["outline"].width() / 2
    res_x = edge + 0.6 if side > 0 else edge - 0.6 - res["w"]
    res_y = pair["base"].center().y - res["low"].center().y
    place(res["cell"], res_x, res_y, sign=sign)
    low = res["low"].moved(db.DVector(res_x, res_y))
    high = res["high"].moved(db.DVector(res_x, res_y))
    base = pair["base"]
    if side > 0:
        rect("Metal1", base.right - 0.3, low.bottom, low.right, low.top, sign)
    else:
        rect("Metal1", low.left, low.bottom, base.left + 0.3, low.top, sign)
    line_y = LINE_Y[line]
    rect("Metal1", high.left, high.bottom, high.right, line_y + LINE_W / 2, sign)
    via("Metal1", "Metal2", high.center().x, line_y, high.width(), LINE_W, sign)
    return high.center().x


def stage_half(geometry, x_stage, bar_near, bar_far, sign):
    # TX device on the com side, RX device on the ant side. TX collectors
    # cross to the far node of the other half, RX collectors go back to the
    # near node of their own half.
    half = TRACK_W / 2
    x_tx = x_stage - geometry["offset"]
    x_rx = x_stage + geometry["offset"]
    tx = pair_half(geometry, "tx", x_tx, TRACK_FAR, "Metal4", +1, sign)
    rx = pair_half(geometry, "rx", x_rx, TRACK_NEAR, "Metal3", -1, sign)
    feeds = [injection(geometry, x_tx, +1, tx, "btx", sign), injection(geometry, x_rx, -1, rx, "brx", sign)]

    # near track
    rect("Metal3", bar_near, TRACK_NEAR - half, rx["tap"] + 0.35, TRACK_NEAR + half, sign)
    via("Metal3", "TopMetal1", bar_near, TRACK_NEAR, 1.64, 1.64, sign)

    # crossing, one step down to Metal3 in the p half and up to Metal5 in the n half
    x_cross = x_stage - CROSS_GAP
    x_land = x_stage + CROSS_GAP
    bridge = "Metal3" if sign > 0 else "Metal5"
    rect("Metal4", tx["tap"] - 0.35, TRACK_FAR - half, x_cross + half, TRACK_FAR + half, sign)
    via("Metal4", bridge, x_cross, TRACK_FAR, TRACK_W, TRACK_W, sign)
    rect(bridge, x_cross - half, -TRACK_FAR - half, x_cross + half, TRACK_FAR + half, sign)
    rect(bridge, x_cross - half, -TRACK_FAR - half, x_land + half, -TRACK_FAR + half, sign)
    via(bridge, "Metal4", x_land, -TRACK_FAR, TRACK_W, TRACK_W, sign)
    rect("Metal4", x_land - half, -TRACK_FAR - half, bar_far, -TRACK_FAR + half, sign)
    via("Metal4", "TopMetal1", bar_far, -TRACK_FAR, 1.64, 1.64, sign)

    # capacitor top plates to their bars
    plate = tx["plate"]
    rect("TopMetal1", bar_near, plate.bottom, plate.left + 1.0, plate.bottom + PLATE_TAP, sign)
    plate = rx["plate"]
    rect("TopMetal1", plate.right - 1.0, plate.bottom, bar_far, plate.bottom + PLATE_TAP, sign)
    return feeds


def emitter_resistor(geometry, pair, x):
    # Centred on the centre line. The upper head is the emitter node, which
    # both halves' straps reach. The lower head is vss.
    res = geometry["emitter_" + pair]
    res_x = x - res["w"] / 2
    res_y = -res["l"] / 2
    place(res["cell"], res_x, res_y)
    high = res["high"].moved(db.DVector(res_x, res_y))
    rect("Metal2", high.left, high.bottom, high.right, high.top)
    via("Metal1", "Metal2", x, high.center().y, high.width() - 0.2, 0.21)
    return res["low"].moved(db.DVector(res_x, res_y))


def spine(x_start, x_end, resistors):
    # vss along the centre line, around each emitter resistor through its
    # lower head.
    x = x_start
    for low in sorted(resistors, key=lambda b: b.left):
        rect("Metal1", x, -SPINE, low.left - 0.5, SPINE)
        rect("Metal1", low.left - 1.0, min(low.bottom, -SPINE), low.left - 0.5, SPINE)
        rect("Metal1", low.left - 1.0, low.bottom, low.left + 0.3, low.top)
        rect("Metal1", low.right + 0.5, min(low.bottom, -SPINE), low.right + 1.0, SPINE)
        rect("Metal1", low.right - 0.3, low.bottom, low.right + 1.0, low.top)
        x = low.right + 0.5
    rect("Metal1", x, -SPINE, x_end, SPINE)


def tie(x):
    cell = pcell("ptap1")
    outline = cell.dbbox()
    place(cell, x - outline.center().x, -outline.center().y)


# FLOORPLAN ALONG THE CHAIN
decoupling = cmim_geometry(LINE_DECOUPLING)
com_load = rppd_geometry(*COM_LOAD)
line_cap = decoupling["mim"].width()
x_btx = MIM_MARGIN + VSS_TAB + 0.1
x_brx = x_btx + line_cap + 2 * MIM_MARGIN + VSS_TAB + 0.8
x_rcom = x_brx + line_cap + MIM_MARGIN + 2.0
bars = [x_rcom + 2.5]
centres = []
for geometry in STAGE_GEOMETRY:
    reach = geometry["offset"] + geometry["half"] + 1.0 + BAR_W / 2
    centres.append(bars[-1] + reach)
    bars.append(centres[-1] + reach)

# LINE DECOUPLING
# Left of com, out of the signal path, centred on the centre line.
x_tab = x_btx - MIM_MARGIN - VSS_TAB / 2
for x in (x_btx, x_brx):
    place(decoupling["cell"], x, -line_cap / 2)
    rect("Metal5", x - MIM_MARGIN - VSS_TAB, -SPINE, x - MIM_MARGIN + 0.1, SPINE)
    via("Metal1", "Metal5", x - MIM_MARGIN - VSS_TAB / 2, 0, 0.7, 0.62)
for sign in (1, -1):
    for x, line in ((x_btx, "btx"), (x_brx, "brx")):
        centre = x + line_cap / 2
        rect("TopMetal1", centre - 1.0, line_cap / 2 - 1.0, centre + 1.0, LINE_Y[line] + 0.82, sign)
        via("Metal2", "TopMetal1", centre, LINE_Y[line], 1.64, 1.64, sign)

# COM LOADING
# Straddles the centre line, each head tied to the near track of its half.
place(com_load["cell"], x_rcom - COM_LOAD[0] / 2, -COM_LOAD[1] / 2)
head = com_load["high"].moved(db.DVector(x_rcom - COM_LOAD[0] / 2, -COM_LOAD[1] / 2))
for sign in (1, -1):
    rect("Metal1", head.left, head.bottom, head.right, TRACK_NEAR + 0.31, sign)
    via("Metal1", "Metal3", x_rcom, TRACK_NEAR, 0.7, 0.62, sign)
    rect("Metal3", x_rcom - 0.35, TRACK_NEAR - TRACK_W / 2, bars[0], TRACK_NEAR + TRACK_W / 2, sign)

# STAGES
feeds = []
resistors = []
for geometry, x_stage, bar_near, bar_far in zip(STAGE_GEOMETRY, centres, bars, bars[1:]):
    for sign in (1, -1):
        feeds += stage_half(geometry, x_stage, bar_near, bar_far, sign)
    for pair, x in (("tx", x_stage - geometry["offset"]), ("rx", x_stage + geometry["offset"])):
        resistors.append(emitter_resistor(geometry, pair, x))
    tie(x_stage)

# VSS
tie(x_tab)
spine(x_tab - 0.75, bars[-1], resistors)

# NODE BARS AND LINES
for index, x in enumerate(bars):
    low = TRACK_NEAR - 0.82 if index == 0 else TRACK_FAR - 0.82
    for sign in (1, -1):
        rect("TopMetal1", x - BAR_W / 2, low, x + BAR_W / 2, BAR_TOP, sign)
for sign in (1, -1):
    for line in ("btx", "brx"):
        rect("Metal2", x_btx, LINE_Y[line] - LINE_W / 2, max(feeds) + 0.5, LINE_Y[line] + LINE_W / 2, sign)

# PORTS
for x, node in zip(bars, ("com", "mid", "ant")):
    label("TopMetal1", node + "_p", x, BAR_TOP - 1.0)
    label("TopMetal1", node + "_n", x, -(BAR_TOP - 1.0))
label("Metal2", "btx", x_btx + 1.0, LINE_Y["btx"])
label("Metal2", "brx", x_btx + 1.0, LINE_Y["brx"])
label("Metal1", "vss", x_tab, 0)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
