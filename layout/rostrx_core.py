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
UNITS = 4   # npn13G2 instances a device, nx/4 emitters each


def stage_sizes(stage):
    nx = stage["nx"]
    return {
        "unit": nx // UNITS,                             # xqtx_p1 .. xqrx_n4 npn13G2 Nx
        "coupling": 5 * math.sqrt(nx),                   # xctx_p .. xcrx_n cap_cmim w = l
        "injection": (1.0, (8000 / nx - 70.2) / 256.9),  # xrtx_p .. xrrx_n rppd w, l
        "emitter_tx": (397.4 * nx / stage["re_tx"], 0.5),  # xretx rppd w, l
        "emitter_rx": (397.4 * nx / stage["re_rx"], 0.5),  # xrerx rppd w, l
    }


COM_LOAD = (1.0, 4.26)    # xrcom rppd w, l
LINE_DECOUPLING = 36.0    # xcbtx, xcbrx cap_cmim w = l

# FLOORPLAN
# Heights are those of the p half, above the centre line. The n half is its
# mirror image. Each half of a stage is one row of units along the chain, the
# TX units (T) interleaved with the RX units (R) that neutralize them, so that
# both devices share one centroid.
ROW = "TRRTTRRT"
UNIT_GAP = 0.0      # between npn13G2 outlines
SPINE = 0.6         # vss spine half height, Metal1
TRACK_W = 0.8       # collector tracks and crossings
BUS_H = 0.62        # base buses
EMITTER_H = 0.42    # emitter buses
EMITTER_TX = 0.75   # TX emitter buses, Metal3
TRACK_FAR = 2.1     # TX collectors to the far node, Metal4, crosses the centre line
TRACK_NEAR = 4.0    # RX collectors to the near node, Metal3
DEVICE_Y = 7.0      # npn13G2 centre, collector strip toward the centre line
BASE_STEP = 2.4     # RX base bus, Metal4, above the TX base bus, Metal3
NECK_W = 0.6        # RX base riser through the TX base bus
CROSS_GAP = 1.5     # half spacing of the two legs of a crossing
BAR_W = 1.8         # node bars, TopMetal1
PLATE_TAP = 3.0     # height of the TopMetal1 joint from a capacitor to its bar
STRAP_W = 3.0       # emitter straps, Metal2
LINE_W = 1.0        # btx and brx lines, Metal2
MIM_MARGIN = 0.6    # Metal5 around MIM (MIM.c)
BASE_RISE = 0.47    # base stack above the base strip
VSS_TAB = 1.3       # Metal5 tab from a line capacitor to its vss stack
RES_GAP = 2.6       # between emitter resistor outlines, for the vss spine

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
        "npn": npn_geometry(sizes["unit"]),
        "cap": cmim_geometry(sizes["coupling"]),
        "injection": rppd_geometry(*sizes["injection"]),
        "emitter_tx": rppd_geometry(*sizes["emitter_tx"]),
        "emitter_rx": rppd_geometry(*sizes["emitter_rx"]),
    }
    npn_box = geometry["npn"]
    outline = npn_box["outline"]
    res = geometry["injection"]
    pitch = outline.width() + UNIT_GAP
    geometry["pitch"] = pitch
    geometry["row"] = len(ROW) * pitch - UNIT_GAP

    # Bar to the row: the TX injection resistor. Row to the next bar: the RX
    # injection resistor with its stack, and the crossing.
    geometry["lead"] = BAR_W / 2 + 1.0 + res["w"] + 0.6
    tap_right = npn_box["collector"].right + 1.025 - outline.right
    geometry["cross"] = max(tap_right, 0) + 0.6 + TRACK_W / 2
    land = geometry["cross"] + 2 * CROSS_GAP + TRACK_W / 2 + 1.0
    feed = 0.6 + res["w"] + 1.0 + 0.6
    geometry["trail"] = max(land, feed) + BAR_W / 2

    # base buses, TX on Metal3 and RX on Metal4 above it
    base_top = DEVICE_Y - npn_box["base"].bottom
    geometry["base_tx"] = base_top + BASE_RISE
    geometry["base_rx"] = base_top + BASE_RISE + BASE_STEP
    geometry["cap_y"] = geometry["base_rx"] + BUS_H / 2 + MIM_MARGIN + 0.5
    geometry["top"] = max(geometry["cap_y"] + geometry["cap"]["bottom"].top,
                          geometry["base_rx"] - res["low"].center().y + res["outline"].top)
    return geometry


STAGE_GEOMETRY = [stage_geometry(stage) for stage in STAGES]
TOP = max(g["top"] for g in STAGE_GEOMETRY)
CAP_Y = max(g["cap_y"] for g in STAGE_GEOMETRY)
LINE_Y = {"brx": TOP + 1.5, "btx": TOP + 3.5}
BAR_TOP = CAP_Y - 0.04 + PLATE_TAP


def device(geometry, x, sign):
    # Mirrored, so that the collector strip faces the centre line. Boxes are
    # returned in p-half coordinates.
    centre = geometry["emitter"].center().x
    trans = db.DCplxTrans(1, 0, True, x - centre, DEVICE_Y)
    place(geometry["cell"], x - centre, DEVICE_Y, mirror=True, sign=sign)
    return {name: trans * geometry[name] for name in ("base", "collector", "emitter")}


def unit(geometry, kind, x, sign):
    # One unit with its collector tap and base stack. TX units reach the
    # Metal4 track and the Metal3 base bus, RX units the Metal3 track and the
    # Metal4 base bus.
    boxes = device(geometry["npn"], x, sign)
    collector, base = boxes["collector"], boxes["base"]
    track_y, tap_layer = (TRACK_FAR, "Metal4") if kind == "T" else (TRACK_NEAR, "Metal3")
    bus_y, bus_layer = (geometry["base_tx"], "Metal3") if kind == "T" else (geometry["base_rx"], "Metal4")

    # collector tap beyond the right end of the strip
    y = collector.center().y
    tap = collector.right + 0.675
    rect("Metal1", collector.right - 0.1, y - 0.31, tap + 0.35, y + 0.31, sign)
    via("Metal1", tap_layer, tap, y, 0.7, 0.62, sign)
    rect(tap_layer, tap - 0.35, track_y, tap + 0.35, y, sign)

    # base stack to its bus
    # The stack keeps 0.6 um from the emitter's Metal2, the M2.f space once a
    # strap is wider than 5 um. RX units rise to their bus through a narrow
    # neck, because coupling between the two base buses unbalances the
    # neutralization.
    width = base.width() - 0.1 if kind == "T" else NECK_W
    rect("Metal1", base.center().x - width / 2, base.bottom, base.center().x + width / 2, bus_y + BUS_H / 2, sign)
    via("Metal1", bus_layer, base.center().x, bus_y, max(width, 1.0), BUS_H, sign)
    return {"tap": tap, "base": base, "emitter": boxes["emitter"]}


def straps(geometry, kind, x, emitter):
    # Emitter strap across both halves. TX straps meet the Metal3 bus in each
    # half, RX straps the Metal4 bus on the centre line.
    strap = min(STRAP_W, emitter.width()) / 2
    rect("Metal2", x - strap, -(emitter.bottom + 0.1), x + strap, emitter.bottom + 0.1)
    if kind == "T":
        for sign in (1, -1):
            via("Metal2", "Metal3", x, EMITTER_TX, 2 * strap, EMITTER_H, sign)
    else:
        via("Metal2", "Metal4", x, 0, 2 * strap, EMITTER_H)
    return (x - strap, x + strap)


def injection(geometry, low_y, x_res, joint, sign):
    # Injection resistor with its lower head at low_y. joint gives the x span
    # of the Metal1 joint from the head to its base stack.
    res = geometry["injection"]
    res_y = low_y - res["low"].center().y
    place(res["cell"], x_res, res_y, sign=sign)
    low = res["low"].moved(db.DVector(x_res, res_y))
    high = res["high"].moved(db.DVector(x_res, res_y))
    rect("Metal1", min(joint[0], low.left), low.bottom, max(joint[1], low.right), low.top, sign)
    return high


def line_feed(high, line, sign):
    line_y = LINE_Y[line]
    rect("Metal1", high.left, high.bottom, high.right, line_y + LINE_W / 2, sign)
    via("Metal1", "Metal2", high.center().x, line_y, high.width(), LINE_W, sign)
    return high.center().x


def stage_half(geometry, columns, bar_near, bar_far, x_cross, sign):
    # TX collectors cross to the far node of the other half, RX collectors go
    # back to the near node of their own half.
    half = TRACK_W / 2
    units = [unit(geometry, kind, x, sign) for kind, x in zip(ROW, columns)]
    tx = [u for kind, u in zip(ROW, units) if kind == "T"]
    rx = [u for kind, u in zip(ROW, units) if kind == "R"]
    first = units[0]

    # base buses
    rect("Metal3", first["base"].left - 0.05, geometry["base_tx"] - BUS_H / 2,
         tx[-1]["base"].right, geometry["base_tx"] + BUS_H / 2, sign)
    res = geometry["injection"]
    row_right = columns[-1] + geometry["npn"]["outline"].width() / 2
    rx_res = row_right + 0.6
    rx_stack = rx_res + res["w"] + 0.6
    rect("Metal4", rx[0]["base"].left, geometry["base_rx"] - BUS_H / 2,
         rx_stack + 0.35, geometry["base_rx"] + BUS_H / 2, sign)

    # injection resistors, TX before the row and RX after it
    row_left = columns[0] - geometry["npn"]["outline"].width() / 2
    tx_res = row_left - 0.6 - res["w"]
    tx_high = injection(geometry, geometry["base_tx"], tx_res,
                        (tx_res, first["base"].left + 0.3), sign)
    rx_high = injection(geometry, geometry["base_rx"], rx_res, (rx_res, rx_stack + 0.35), sign)
    via("Metal1", "Metal4", rx_stack, geometry["base_rx"], 0.7, BUS_H, sign)
    feeds = [line_feed(tx_high, "btx", sign), line_feed(rx_high, "brx", sign)]

    # coupling capacitors, TX above the first unit and RX above the last,
    # each tied down to its bus beside the row's end
    cap = geometry["cap"]
    side = cap["mim"].width()
    plates = {}
    for kind, cap_x, x_tab, bus_y, bus_layer in (
            ("T", row_left + MIM_MARGIN, columns[0], geometry["base_tx"], "Metal3"),
            ("R", row_right - MIM_MARGIN - side, columns[-1], geometry["base_rx"], "Metal4")):
        place(cap["cell"], cap_x, CAP_Y, sign=sign)
        via(bus_layer, "Metal5", x_tab, bus_y, 1.5, BUS_H, sign)
        rect("Metal5", x_tab - 0.75, bus_y - BUS_H / 2, x_tab + 0.75, CAP_Y - MIM_MARGIN + 0.1, sign)
        plates[kind] = cap["top"].moved(db.DVector(cap_x, CAP_Y))

    # near track
    rect("Metal3", bar_near, TRACK_NEAR - half, rx[-1]["tap"] + 0.35, TRACK_NEAR + half, sign)
    via("Metal3", "TopMetal1", bar_near, TRACK_NEAR, 1.64, 1.64, sign)

    # crossing after the row, one step down to Metal3 in the p half and up to
    # Metal5 in the n half
    x_land = x_cross + 2 * CROSS_GAP
    bridge = "Metal3" if sign > 0 else "Metal5"
    rect("Metal4", tx[0]["tap"] - 0.35, TRACK_FAR - half, x_cross + half, TRACK_FAR + half, sign)
    via("Metal4", bridge, x_cross, TRACK_FAR, TRACK_W, TRACK_W, sign)
    rect(bridge, x_cross - half, -TRACK_FAR - half, x_cross + half, TRACK_FAR + half, sign)
    rect(bridge, x_cross - half, -TRACK_FAR - half, x_land + half, -TRACK_FAR + half, sign)
    via(bridge, "Metal4", x_land, -TRACK_FAR, TRACK_W, TRACK_W, sign)
    rect("Metal4", x_land - half, -TRACK_FAR - half, bar_far, -TRACK_FAR + half, sign)
    via("Metal4", "TopMetal1", bar_far, -TRACK_FAR, 1.64, 1.64, sign)

    # capacitor top plates to their bars
    plate = plates["T"]
    rect("TopMetal1", bar_near, plate.bottom, plate.left + 1.0, plate.bottom + PLATE_TAP, sign)
    plate = plates["R"]
    rect("TopMetal1", plate.right - 1.0, plate.bottom, bar_far, plate.bottom + PLATE_TAP, sign)
    return feeds, [u["emitter"] for u in units]


def emitter_resistor(geometry, pair, x, spans):
    # Centred on the centre line under one strap of its own pair. The upper
    # head is the emitter node, joined to every own strap that crosses it;
    # the other pair's straps pass over it on Metal2. The lower head is vss.
    res = geometry["emitter_" + pair]
    res_x = x - res["w"] / 2
    res_y = -res["l"] / 2
    place(res["cell"], res_x, res_y)
    high = res["high"].moved(db.DVector(res_x, res_y))
    for left, right in spans:
        left, right = max(left, high.left), min(right, high.right)
        if right - left > 0.5:
            via("Metal1", "Metal2", (left + right) / 2, high.center().y, right - left - 0.2, 0.21)
    return res["low"].moved(db.DVector(res_x, res_y))


def resistor_places(geometry, columns):
    # One own column for each emitter resistor, the pair nearest the row's
    # centre that keeps both inside the row with room for the spine between
    # them.
    centre = (columns[0] + columns[-1]) / 2
    reach = columns[-1] - centre + geometry["npn"]["outline"].width() / 2
    widths = {pair: geometry["emitter_" + pair]["outline"].width() for pair in ("tx", "rx")}
    best = None
    for tx in (x for kind, x in zip(ROW, columns) if kind == "T"):
        for rx in (x for kind, x in zip(ROW, columns) if kind == "R"):
            if abs(tx - rx) < (widths["tx"] + widths["rx"]) / 2 + RES_GAP:
                continue
            if max(abs(tx - centre) + widths["tx"] / 2, abs(rx - centre) + widths["rx"] / 2) > reach:
                continue
            key = (abs((tx + rx) / 2 - centre), tx)
            if best is None or key < best[0]:
                best = (key, tx, rx)
    return best[1], best[2]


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
rows = []
for geometry in STAGE_GEOMETRY:
    row_left = bars[-1] + geometry["lead"]
    first = row_left + geometry["npn"]["outline"].width() / 2
    rows.append([first + index * geometry["pitch"] for index in range(len(ROW))])
    bars.append(row_left + geometry["row"] + geometry["trail"])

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
for geometry, columns, bar_near, bar_far in zip(STAGE_GEOMETRY, rows, bars, bars[1:]):
    row_left = columns[0] - geometry["npn"]["outline"].width() / 2
    x_cross = row_left + geometry["row"] + geometry["cross"]
    for sign in (1, -1):
        stage_feeds, emitters = stage_half(geometry, columns, bar_near, bar_far, x_cross, sign)
        feeds += stage_feeds
    spans = {"T": [], "R": []}
    for kind, x, emitter in zip(ROW, columns, emitters):
        spans[kind].append(straps(geometry, kind, x, emitter))
    for kind, layer, y in (("T", "Metal3", EMITTER_TX), ("T", "Metal3", -EMITTER_TX), ("R", "Metal4", 0)):
        rect(layer, spans[kind][0][0], y - EMITTER_H / 2, spans[kind][-1][1], y + EMITTER_H / 2)
    x_tx, x_rx = resistor_places(geometry, columns)
    resistors.append(emitter_resistor(geometry, "tx", x_tx, spans["T"]))
    resistors.append(emitter_resistor(geometry, "rx", x_rx, spans["R"]))
    tie(row_left - 1.0)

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
