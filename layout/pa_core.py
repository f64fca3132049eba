import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# stage rows as in cells/stage1.sp and cells/stage2.sp, sense positions counted from 1
# ballast as drawn length and bends, capacitor as side
# upper row tokens: b bypass unit, c common-base device, d dump cascode
BYPASS = 12.8
STAGE1 = {"n": 1, "count": 27, "pitch": 6.1, "sense": list(range(2, 27, 3)), "ballast": (111.0, 2), "cap": 3.64,
          "feed": 9.5, "cascodes": [8, 8], "dumps": [1, 1], "upper": "bbcddcbb"}
STAGE2 = {"n": 2, "count": 12, "pitch": 6.0, "sense": [2, 5, 8, 11], "ballast": (64.0, 0), "cap": 4.45,
          "feed": 9.5, "cascode": 6, "dump": 2}

# stage 2 as a 2 by 2 block of clusters, each a mirror image of the lower left one, drawn from the
# block's centre: x from the centre, y from the cluster's instance row, which lies ROW below the centre
ROW = 15.8
INNER = -9.0
COMMON_Y = 12.9
COMMON_LAST = -5.3
DUMP_Y = 6.24
DUMP_X = -7.65
COLLECTOR_TAP = -6.2
BYPASS_RIGHT = -19.2
OUTER_RISERS = {"E": -77.3, "VB": -78.4, "S": -78.6, "GND": -80.0}

# the mirror's reference in the corridor between the lower clusters, one instance on each bus's ballast
REFERENCE = [(-3.0, "VB1"), (3.0, "VB2")]

# rest of the mirror as in cells/bias_mirror.sp, in the bias row: npn (Nx, collector, base, emitter),
# rhigh and rppd (width, length, top, bottom), tap
MIRROR = [
    ("rhigh", 0.5, 22.0, "VCC", "N"),
    ("npn", 1, "N", "N", "m"),
    ("rhigh", 0.5, 16.5, "VCC", "m"),
    ("rhigh", 0.5, 8.3, "m", "GND"),
    ("npn", 1, "IREF", "N", "RC"),
    ("npn", 3, "VCC", "IREF", "VB1"),
    ("rppd", 1.0, 31.5, "VB1", "GND"),
    ("npn", 8, "VCC", "IREF", "VB2"),
    ("rppd", 2.0, 23.6, "VB2", "GND"),
    ("tap", "GND"),
]

# cascode-base bias as in cells/bias_cascode.sp, lower-case nets local to each instance
CASCODE = [
    ("rhigh", 0.5, 22.0, "VCC", "h"),
    ("npn", 1, "h", "h", "l"),
    ("rhigh", 0.5, 17.5, "VCC", "l"),
    ("rhigh", 0.5, 8.3, "l", "GND"),
    ("npn", 1, "CAS", "CAS", "e"),
    ("npn", 1, "p", "h", "e"),
    ("rppd", 1.0, 23.0, "e", "GND"),
    ("rhigh", 0.5, 4.0, "VCC", "p"),
    ("npn", 1, "VCC", "p", "g"),
    ("rhigh", 0.5, 5.2, "g", "GND"),
    ("npn", 2, "CAS", "g", "GND"),
    ("rppd", 2.0, 9.0, "VCC", "CAS"),
    ("rsil", 10.0, 7.0, "CAS", "comp"),
    ("tap", "GND"),
]

# capacitors as net, side and count, every bottom plate on GND; IREF's 16 pF as three units under the kit's limits
CAPACITORS = [("cas1.comp", 66.0, 3), ("cas2.comp", 66.0, 3), ("IREF", 59.12, 3), ("VB2", 36.2, 1), ("VB1", 25.6, 1),
              ("N", 25.6, 1), ("VCC", 25.6, 1), ("cas1.h", 18.3, 1), ("cas2.h", 18.3, 1), ("D1", 12.8, 1), ("D2", 12.8, 1)]
PORTS_BELOW = ["S1", "S2", "D1", "D2", "IREF", "VCC"]

# heights in a row, from the centre line of its instances
Y_BUS = (-3.4, -1.4)
Y_EMITTER = 0.8
Y_BASE = -3.65
Y_RES = -4.6
Y_SENSE = (1.6, 2.2)
Y_BAND = (3.4, 4.4)
Y_CB = 7.8
Y_DUMP_BASE = Y_CB - 2.8
Y_BYPASS = 1.1
Y_STRAPS = (Y_BYPASS + BYPASS - 0.46, Y_BYPASS + BYPASS + 1.18)
TRACKS = 12
# base tabs of a common-base device, this far past its last emitter
TAB = 2.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
          "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
# the cut above each metal: size, pitch, enclosure
CUTS = {"Metal1": ("Via1", 0.19, 0.48, 0.05), "Metal2": ("Via2", 0.19, 0.48, 0.05), "Metal3": ("Via3", 0.19, 0.48, 0.05),
        "Metal4": ("Via4", 0.19, 0.48, 0.05), "Metal5": ("TopVia1", 0.42, 0.84, 0.42), "TopMetal1": ("TopVia2", 0.9, 1.96, 0.5)}
NARROWEST = {"TopMetal1": 1.64, "TopMetal2": 2.0}
# half widths of the risers; a Metal5 riser fits between two of stage 1's capacitors
HALF = {"Metal5": 0.4, "TopMetal2": 1.2}
MIRRORS = {(1, 1): db.DTrans.R0, (-1, 1): db.DTrans.M90, (1, -1): db.DTrans.M0, (-1, -1): db.DTrans.R180}


def reset():
    global layout, top, pcells, links, report, down, landings, frame, side, drop
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pa_core")
    pcells, links, report, down, landings = {}, [], {}, [], []
    frame, side, drop = (0.0, 0.0, 1, 1), "low", None


def snap(value):
    return round(value / 0.005) * 0.005


# drawing goes through a frame (offset and mirror), so the four clusters share one description
def at(x, y):
    ox, oy, sx, sy = frame
    return ox + sx * x, oy + sy * y


def rect(layer, x1, y1, x2, y2):
    (x1, y1), (x2, y2) = at(x1, y1), at(x2, y2)
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(box)


def cuts(metal, x1, y1, x2, y2):
    name, size, pitch, enclosure = CUTS[metal]
    counts = [max(1, int((span - 2 * enclosure - size) / pitch + 1e-6) + 1) for span in (x2 - x1, y2 - y1)]
    left, bottom = [snap((a + b - (n - 1) * pitch - size) / 2) for a, b, n in zip((x1, y1), (x2, y2), counts)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = left + i * pitch, bottom + j * pitch
            rect(name, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        need = NARROWEST.get(level, 0)
        if level != high:
            need = max(need, CUTS[level][1] + 2 * CUTS[level][3])
        gx, gy = (max(0, need - span) / 2 for span in (x2 - x1, y2 - y1))
        rect(level, x1 - gx, y1 - gy, x2 + gx, y2 + gy)
        if level != high:
            cuts(level, x1 - gx, y1 - gy, x2 + gx, y2 + gy)


def label(layer, text, x, y):
    x, y = at(x, y)
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(text, snap(x), snap(y)))


def insert(cell, x, y, flip=False):
    ox, oy, sx, sy = frame
    local = db.DTrans(db.DVector(snap(x), snap(y))) * (db.DTrans.M0 if flip else db.DTrans.R0)
    whole = db.DTrans(db.DVector(ox, oy)) * MIRRORS[(sx, sy)] * local
    top.insert(db.DCellInstArray(cell.cell_index(), whole))


def pcell(device, **params):
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(device, "SG13_dev", dict(params))
    return pcells[key]


def place(device, x, y, flip=False, **params):
    cell = pcell(device, **params)
    insert(cell, x, y, flip)
    return cell


def um(value):
    return f"{value:g}u"


def npn(x, y, nx, flip=False):
    place("npn13G2", x, y, flip, Nx=nx)


def resistor(kind, w, l, x, y):
    place(kind, x, y, w=um(w), l=um(l))


def mim(side, x, y):
    place("cmim", x, y, w=um(side), l=um(side))


def pins(cell):
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(8, 2)).each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def ballast_cell(length, bends):
    if bends:
        stripe = math.floor((length - bends * 1.18) / (bends + 1) * 100 + 0.5) / 100
        return pcell("rhigh", w="0.5u", l=um(stripe), b=bends)
    return pcell("rhigh", w="0.5u", l=um(length))


# a resistor hung below a base at x, its upper contact under the base strap; gives its lower contact
# the PCell's l is a stripe's, so a bent ballast gets the stripe that makes up the drawn length
def hang(cell, x):
    low, high = pins(cell)[0], pins(cell)[-1]
    dx, dy = snap(x - high.center().x), snap(Y_RES + 0.15 - high.bottom)
    insert(cell, dx, dy)
    return low.center().x + dx, low.top + dy


def ballast(x, length, bends):
    return hang(ballast_cell(length, bends), x)


def ballast_depth(spec):
    contacts = pins(ballast_cell(*spec["ballast"]))
    return contacts[-1].bottom - contacts[0].bottom


def via(metal, x, y):
    name, size, _, _ = CUTS[metal]
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def ring(nx):
    return 6.7 + (nx - 1) * 1.85


def clear(x, taken, gap):
    while any(abs(x - other) < gap for other in taken):
        x += 0.5
    return x


# stubs and risers to the tracks, drawn once the tracks are packed; a stage-1 riser on Metal5
# steps down to Metal3 under its row, so that it passes under the capacitors there
def attach(net, x, y, layer="Metal3"):
    x, y = at(x, y)
    bend = drop if layer == "Metal5" else None
    links.append((net, x, y, layer, side, bend))
    if layer != "Metal3" and bend is None:
        landings.append(x)


def npn_straps(cx, y, nets):
    collector, base, emitter = nets
    rect("Metal2", cx + 0.25, y + 1.03, cx + 1.0, y + 1.23)
    via("Metal1", cx + 0.5, y + 1.13)
    via("Metal2", cx + 0.85, y + 1.13)
    attach(collector, cx + 0.85, y + 1.13)
    if base:
        rect("Metal2", cx - 0.375, y - 1.24, cx + 0.375, y - 1.04)
        via("Metal1", cx, y - 1.14)
        via("Metal2", cx, y - 1.14)
        attach(base, cx, y - 1.14)
    if emitter:
        via("Metal2", cx - 0.75, y)
        attach(emitter, cx - 0.75, y)


# a bias resistor hung from y_top, folded where it is longer than a row is deep; the near contact
# is brought up on a stub, the far one out to a lane on its right
def bias_resistor(kind, w, l, x, y_top, near, far):
    bends = 2 if kind == "rhigh" and l > 100.0 else 0
    if bends:
        stripe = math.floor((l - bends * 1.18) / (bends + 1) * 100 + 0.5) / 100
        cell = pcell(kind, w=um(w), l=um(stripe), b=bends)
    else:
        cell = pcell(kind, w=um(w), l=um(l))
    box = cell.dbbox()
    dx, dy = snap(x - box.left), snap(y_top - box.top)
    insert(cell, dx, dy)
    low, high = pins(cell)[0], pins(cell)[-1]
    px, py = high.center().x + dx, high.center().y + dy
    rect("Metal2", px - 0.375, py - 0.1, px + 0.375, py + 0.1)
    via("Metal1", px, py)
    via("Metal2", px, py)
    attach(near, px, py)
    lane = x + box.width() + 0.5
    py = low.center().y + dy
    rect("Metal1", low.left + dx, py - 0.13, lane + 0.15, py + 0.13)
    rect("Metal2", lane - 0.375, py - 0.1, lane + 0.375, py + 0.1)
    via("Metal1", lane, py)
    via("Metal2", lane, py)
    attach(far, lane, py)
    return box.width()


def item_lanes(item, x):
    if item[0] == "npn":
        return [x + 3.35 - 0.75, x + 3.35, x + 3.35 + 0.85]
    if item[0] == "tap":
        return [x + 0.5]
    return [x + 0.2 + item[1] / 2, x + item[1] + 0.9] + ([x + 0.2 + item[1] / 2 + 3.36] if item[2] > 100 else [])


def bias_row(items, x, y_top, name):
    def net(word):
        return {"CAS": f"CAS{name[-1]}", "D": f"D{name[-1]}"}.get(word, word if word.isupper() else f"{name}.{word}")

    for item in items:
        kind = item[0]
        # step past the stubs that come down from the rows, which share Metal3
        while any(abs(lane - above) < 1.0 for lane in item_lanes(item, x) for above in down):
            x += 0.5
        if kind == "npn":
            nx = item[1]
            cx, y = x + 3.35, y_top - 3.78
            npn(cx, y, nx)
            npn_straps(cx, y, [net(word) for word in item[2:]])
            x += ring(nx) + 1.3
        elif kind == "tap":
            place("ptap1", x, y_top - 1.0, w="1u", l="1u")
            via("Metal1", x + 0.5, y_top - 0.5)
            rect("Metal2", x + 0.15, y_top - 0.85, x + 0.85, y_top - 0.15)
            via("Metal2", x + 0.5, y_top - 0.5)
            attach(net(item[1]), x + 0.5, y_top - 0.5)
            x += 2.3
        else:
            x += bias_resistor(kind, item[1], item[2], x, y_top, net(item[3]), net(item[4])) + 2.1
    return x


def spot(lo, hi, taken=()):
    x = lo
    while x <= hi and any(abs(x - other) < 4.5 for other in landings + list(taken)):
        x += 0.25
    return x if x <= hi else None


def risers(x, side):
    tap = spot(x + 1.5, x + side - 1.5)
    plate = None if tap is None else spot(x + 1.0, x + side - 1.0, [tap])
    return None if plate is None else (tap, plate)


# capacitors packed in shelves that grow downward from start; both plates rise on TopMetal2 toward
# the tracks, which crosses the other shelves' plates without touching them
def shelves(caps, x1, x2, start, floor, toward):
    left = []
    x, y, height = x1, start, 0.0
    for net, side, count in caps:
        for _ in range(count):
            side = snap(side)
            if x + side > x2:
                x, y, height = x1, y - height - 6.0, 0.0
            # a capacitor steps right until both of its risers find room between the others
            while x + side <= x2 and risers(x, side) is None:
                x += 2.0
            if y - side < floor or x + side > x2:
                left.append((net, side, 1))
                continue
            mim(side, x, y - side)
            edge = y - side if toward < 0 else y
            tap, plate = risers(x, side)
            cuts("TopMetal1", tap - 1.2, edge - toward * 0.6, tap + 1.2, edge - toward * 2.6)
            attach(net, tap, edge - toward * 2.6, "TopMetal2")
            # bottom plate brought out past the top plate's edge before it rises
            rect("Metal5", plate - 0.9, edge, plate + 0.9, edge + toward * 3.4)
            stack("Metal5", "TopMetal2", plate - 0.9, edge + toward * 2.2, plate + 0.9, edge + toward * 3.4)
            attach("GND", plate, edge + toward * 2.8, "TopMetal2")
            x += side + 3.0
            height = max(height, side)
    return left


# upper row items from left to right as (token, left, right, nx), left and right being the outer emitters
def upper_items(spec):
    sizes = iter(spec["cascodes"])
    dumps = iter(spec["dumps"])
    gaps = {"bb": 2.0, "bc": TAB + 3.28, "cb": TAB + 3.28, "cd": 5.8, "dc": 5.8, "dd": 5.8, "bd": 3.95, "db": 3.95}
    items, face, prev = [], 0.0, None
    for token in spec["upper"]:
        left = face + gaps[prev + token] if prev else 0.0
        if token == "b":
            items.append(("b", left, left + BYPASS, 0))
        else:
            nx = next(sizes if token == "c" else dumps)
            items.append((token, left, left + (nx - 1) * 1.85, nx))
        face = items[-1][2]
        prev = token
    return items


def outer(item):
    return {"b": 0.0, "c": 3.35, "d": 3.35}[item[0]]


def shifted(items, shift):
    return [(token, left + shift, right + shift, nx) for token, left, right, nx in items]


def common_base(cx, end, nx):
    npn(cx, Y_CB, nx)
    # take the emitters from the lower half of the pad, which keeps X away from the collector
    rect("Metal3", cx - 0.925, Y_CB - 0.785, end + 0.925, Y_CB - 0.1)
    cuts("Metal2", cx - 0.925, Y_CB - 0.785, end + 0.925, Y_CB - 0.1)
    cuts("Metal3", cx - 0.925, Y_CB - 0.785, end + 0.925, Y_CB - 0.1)
    rect("Metal4", cx - 0.925, Y_BAND[0], end + 0.925, Y_CB - 0.1)
    rect("Metal1", cx - TAB - 1.64, Y_CB - 1.26, end + TAB + 1.64, Y_CB - 1.02)
    for x1 in (cx - TAB - 1.64, end + TAB):
        stack("Metal1", "TopMetal1", x1, Y_CB - 1.96, x1 + 1.64, Y_CB - 0.32)
    return [cx - TAB - 0.82, end + TAB + 0.82]


# a dump cascode's base comes down to the dump line, its emitter down to the sense strap past the collector stacks
def dump(d, end, nx, stacks):
    npn(d, Y_CB, nx)
    rect("Metal1", d - 0.75, Y_DUMP_BASE - 0.15, d - 0.45, Y_CB - 1.1)
    e = next(d + offset for offset in (0.5, -0.5, 0.0, 1.0, 1.5, 2.0, 2.5)
             if -0.725 <= offset <= end - d + 0.725 and all(abs(d + offset - c) >= 0.71 for c in stacks))
    rect("Metal2", e - 0.2, Y_SENSE[0], e + 0.2, Y_CB - 0.5)
    return e


# one instance with its own ballast and its own capacitor from the base bus
def instance(c, sense, spec, y_vb, stacks):
    npn(c, 0, 1)
    cuts("Metal2", c - 0.925, -0.785, c + 0.925, 0.77)
    if sense:
        rect("Metal1", c - 0.15, 1.01, c + 0.15, Y_SENSE[1])
        cuts("Metal1", c - 0.15, Y_SENSE[0], c + 0.15, Y_SENSE[1])
    else:
        rect("Metal1", c - 0.15, 1.01, c + 0.15, Y_BAND[0] + 0.6)
        stack("Metal1", "Metal4", c - 0.3, Y_BAND[0], c + 0.3, Y_BAND[0] + 0.6)
        stacks.append(c)
    side = spec["cap"]
    mim(side, c - side / 2, -0.5 - side)
    rect("Metal1", c - 0.23, Y_RES + 0.15, c + 0.23, -1.02)
    stack("Metal1", "Metal5", c - 0.3, Y_BASE - 0.3, c + 0.3, Y_BASE + 0.3)
    x_low, y_low = ballast(c, *spec["ballast"])
    rect("Metal1", x_low - 0.23, y_vb - 0.3, x_low + 0.23, y_low)
    stack("Metal1", "Metal2", x_low - 0.3, y_vb - 0.3, x_low + 0.3, y_vb + 0.3)


# candidate riser places: clear of every capacitor plate in the row and of the blocked spans
def riser_places(lo, hi, plates, blocked):
    places, x = [], snap(lo)
    while x <= hi:
        if all(x + HALF["Metal5"] + 0.21 <= a or x - HALF["Metal5"] - 0.21 >= b for a, b in plates + blocked):
            places.append(x)
        x = snap(x + 0.01)
    return places


def near(places, x, risers, keep=()):
    free = [g for g in places if all(abs(g - r) >= 3.0 for r in risers) and all(abs(g - t) >= 1.0 for t in keep)]
    return min(free, key=lambda g: abs(g - x))


def stage1(spec, x0):
    n, pitch = spec["n"], spec["pitch"]
    y_vb = Y_RES - ballast_depth(spec) - 1.2
    centres = [x0 + (k + 0.5) * pitch for k in range(spec["count"])]
    lo, hi = x0, x0 + spec["count"] * pitch
    stacks, sense, risers = [], [], []
    for k, c in enumerate(centres):
        instance(c, k + 1 in spec["sense"], spec, y_vb, stacks)
        if k + 1 in spec["sense"]:
            sense.append(c)
    first, last = centres[0], centres[-1]

    # emitter strap, base bus, collector band and ballast feed
    rect("Metal3", first - 3, -Y_EMITTER, last + 3, Y_EMITTER)
    label("Metal3", f"E{n}", first - 2, 0)
    side = spec["cap"]
    rect("TopMetal1", first - side / 2, Y_BUS[0], last + side / 2, Y_BUS[1])
    rect("Metal4", first - 3, Y_BAND[0], last + 3, Y_BAND[1])
    rect("Metal2", first - 3, y_vb - 0.5, last + 3, y_vb + 0.5)
    stack("Metal2", "Metal3", first - 3.5, y_vb - 0.3, first - 2.9, y_vb + 0.3)
    attach(f"VB{n}", first - 3.2, y_vb)

    # common-base row over the collector band, centred on the row
    items = upper_items(spec)
    extent = (items[0][1] - outer(items[0]), items[-1][2] + outer(items[-1]))
    items = shifted(items, (lo + hi) / 2 - sum(extent) / 2)
    bypass = [(left, right) for token, left, right, nx in items if token == "b"]
    for left, right in bypass:
        mim(BYPASS, left, Y_BYPASS)
    cascodes = [(left, right, nx) for token, left, right, nx in items if token == "c"]
    tabs = [x for cx, end, nx in cascodes for x in common_base(cx, end, nx)]
    dumps = [(left, right, nx) for token, left, right, nx in items if token == "d"]
    emitters = [dump(d, end, nx, stacks) for d, end, nx in dumps]

    # base-to-bypass distances, from the end of each base contact to the nearest bypass unit
    report[f"stage{n}_bypass_um"] = [round(min(min(abs(cx - 0.975 - b), abs(a - end - 0.975)) for a, b in bypass), 2)
                                     for cx, end, nx in cascodes]

    # base straps between the tabs, then the collectors
    # the collectors are joined by a thin Metal1 strap between the devices' own bars and one small stack,
    # because C2 is the node where the driver's gain is most sensitive to capacitance
    for a, b in zip(tabs[1::2], tabs[2::2]):
        rect("Metal3", a, Y_CB - 2.2, b, Y_CB - 1.9)
    label("TopMetal1", f"CB{n}", tabs[0], Y_CB - 1.14)
    ends = [x for a, b, nx in cascodes + dumps for x in (a - 0.925, b + 0.925)]
    tap = (dumps[0][0] + dumps[-1][1]) / 2
    rect("Metal1", min(ends), Y_CB + 1.05, max(ends), Y_CB + 1.35)
    stack("Metal1", "TopMetal2", tap - 0.3, Y_CB + 1.05, tap + 0.3, Y_CB + 1.35)

    # risers: sense strap, dump bases, bypass top and bottom plates
    # a riser on Metal5 passes the row between the instances' capacitors, and clear of the upper row
    plates = [(c - side / 2 - 0.6, c + side / 2 + 0.6) for c in centres]
    blocked = [(a - 1.5, b + 1.5) for a, b in bypass] + [(cx - TAB - 2.2, end + TAB + 2.2) for cx, end, nx in cascodes]
    places = riser_places(lo - 3.0, hi, plates, blocked)
    x_d = near(places, tap, risers, keep=emitters)
    rect("Metal1", min([d for d, end, nx in dumps] + [x_d]) - 0.75, Y_DUMP_BASE - 0.15,
         max([d for d, end, nx in dumps] + [x_d]) + 0.3, Y_DUMP_BASE + 0.15)
    stack("Metal1", "Metal5", x_d - 0.3, Y_DUMP_BASE - 0.3, x_d + 0.3, Y_DUMP_BASE + 0.3)
    attach(f"D{n}", x_d, Y_DUMP_BASE, "Metal5")
    risers.append(x_d)
    x_s = near(places, (sense[0] + sense[-1]) / 2, risers)
    stack("Metal2", "Metal5", x_s - 0.6, Y_SENSE[0], x_s + 0.6, Y_SENSE[1])
    attach(f"S{n}", x_s, Y_SENSE[1], "Metal5")
    risers.append(x_s)
    strap = sense + [x_s] + emitters
    rect("Metal2", min(strap) - 0.6, Y_SENSE[0], max(strap) + 0.6, Y_SENSE[1])

    # plate straps on each side of the collector tap, so that C2 crosses none of them
    for group in ([b for b in bypass if b[1] < tap], [b for b in bypass if b[0] > tap]):
        toward = -1 if group[-1][1] < tap else 1
        far, inner = (group[0][0], group[-1][1]) if toward < 0 else (group[-1][1], group[0][0])
        x_gnd = near(places, far + toward * 1.0, risers)
        x_cas = near(places, x_gnd + toward * 3.0, risers + [x_gnd])
        assert toward * (x_cas - x_gnd) > 0 and toward * (x_gnd - far) > 0, "plate risers inside the upper row"
        rect("TopMetal1", x_cas + toward * 1.0, Y_STRAPS[0], inner, Y_STRAPS[1])
        rect("Metal5", x_gnd + toward * HALF["Metal5"], Y_STRAPS[0], inner - toward * 0.6, Y_STRAPS[1])
        stack("Metal5", "TopMetal1", x_cas - 1.0, Y_STRAPS[0], x_cas + 1.0, Y_STRAPS[1])
        attach(f"CAS{n}", x_cas, Y_STRAPS[0] + 0.5, "Metal5")
        attach("GND", x_gnd, Y_STRAPS[0] + 0.5, "Metal5")
        risers.extend([x_cas, x_gnd])
    label("TopMetal1", f"CAS{n}", x_cas, Y_STRAPS[0] + 0.82)
    label("Metal5", "GND", x_gnd, Y_STRAPS[0] + 0.82)

    report[f"stage{n}_row_um"] = round(hi - lo, 2)
    return {"lo": lo, "hi": hi, "centres": centres, "y_vb": y_vb, "tap": tap}


# one cluster of stage 2 in the lower left quadrant's terms: instances from the inner end outward,
# the common-base device upside down at the inner end with its base tabs toward the block's centre,
# the dump under it and the two bypass units beside its outer tab
def cluster(spec, k, y_vb):
    pitch, count, side = spec["pitch"], spec["count"], spec["cap"]
    centres = [INNER - j * pitch for j in range(count)]
    stacks = []
    for j, c in enumerate(centres):
        instance(c, count - j in spec["sense"], spec, y_vb, stacks)
    inner, outer_end = centres[0], centres[-1]

    # emitter strap, base bus, collector band and ballast feed
    rect("Metal3", outer_end - 3, -Y_EMITTER, inner + 2.5, Y_EMITTER)
    attach("E2", OUTER_RISERS["E"], -Y_EMITTER + 0.2)
    rect("TopMetal1", outer_end - side / 2, Y_BUS[0], inner + side / 2, Y_BUS[1])
    label("TopMetal1", f"B3_{k}", inner + side / 2 - 0.5, sum(Y_BUS) / 2)
    rect("Metal4", outer_end - 1.0, Y_BAND[0], inner + 1.0, Y_BAND[1])
    label("Metal4", f"X2_{k}", inner, sum(Y_BAND) / 2)
    rect("Metal2", OUTER_RISERS["VB"] - 0.5, y_vb - 0.5, inner + 0.6, y_vb + 0.5)
    stack("Metal2", "Metal3", OUTER_RISERS["VB"] - 0.3, y_vb - 0.3, OUTER_RISERS["VB"] + 0.3, y_vb + 0.3)
    attach("VB2", OUTER_RISERS["VB"], y_vb)

    # common-base device, upside down, emitters joined on Metal3 and brought down to the band on Metal4
    # clear of the collector stack
    nx = spec["cascode"]
    last = COMMON_LAST
    first = last - (nx - 1) * 1.85
    y = COMMON_Y
    npn(first, y, nx, flip=True)
    rect("Metal3", first - 0.925, y - 0.6, last + 0.925, y + 0.6)
    cuts("Metal2", first - 0.925, y - 0.6, last + 0.925, y + 0.6)
    rect("Metal4", first - 0.925, Y_BAND[0], COLLECTOR_TAP - 0.8, y + 0.6)
    cuts("Metal3", first - 0.925, y - 0.6, COLLECTOR_TAP - 0.8, y + 0.6)
    rect("Metal1", first - TAB - 1.64, y + 1.02, last + TAB + 1.64, y + 1.26)
    tabs = []
    for x1 in (first - TAB - 1.64, last + TAB):
        stack("Metal1", "TopMetal1", x1, y + 1.26 - 1.64, x1 + 1.64, y + 1.26)
        tabs.append((x1 + 0.82, y + 1.26 - 0.82))
    label("TopMetal1", f"CB2_{k}", *tabs[1])

    # dump under it, collector up to the common-base collector bar, emitter down to the sense strap,
    # base out to a riser past the inner end
    nd = spec["dump"]
    npn(DUMP_X, DUMP_Y, nd)
    rect("Metal1", DUMP_X - 0.75, DUMP_Y + 1.02, DUMP_X - 0.25, y - 1.02)
    rect("Metal2", DUMP_X - 0.2, Y_SENSE[0], DUMP_X + 0.2, DUMP_Y - 0.5)
    dump_end = DUMP_X + (nd - 1) * 1.85
    x_d = dump_end + 1.6
    rect("Metal1", dump_end, DUMP_Y - 1.26, x_d + 0.3, DUMP_Y - 1.02)
    stack("Metal1", "Metal5", x_d - 0.3, DUMP_Y - 1.44, x_d + 0.3, DUMP_Y - 0.84)
    attach("D2", x_d, DUMP_Y - 1.14, "Metal5")

    # collector tap at the bar's inner part
    y_bar = y - 1.24
    stack("Metal1", "TopMetal2", COLLECTOR_TAP - 0.3, y - 1.46, COLLECTOR_TAP + 0.3, y - 1.02)
    rect("TopMetal2", COLLECTOR_TAP - 1.0, y_bar - 1.0, COLLECTOR_TAP + 1.0, y_bar + 1.0)
    label("TopMetal2", f"C4_{k}", COLLECTOR_TAP, y_bar)

    # bypass units beside the outer tab, top plates onto it, bottom plates to a ground riser past the outer end
    right = BYPASS_RIGHT
    units = [(right - BYPASS, right), (right - 2 * BYPASS - 2.0, right - BYPASS - 2.0)]
    for a, b in units:
        mim(BYPASS, a, Y_BYPASS)
    tab_x, tab_y = tabs[0]
    rect("TopMetal1", units[1][0] + 0.1, tab_y - 0.82, tab_x, tab_y + 0.82)
    rect("TopMetal1", units[1][1] - 0.5, Y_BYPASS + 0.5, units[0][0] + 0.5, Y_BYPASS + BYPASS - 0.5)
    rect("Metal5", units[1][0], Y_BYPASS, units[0][1], Y_BYPASS + BYPASS)
    x_gnd = OUTER_RISERS["GND"]
    # the strip runs above the collector band, not over it, to keep X off ground
    rect("Metal5", x_gnd - HALF["Metal5"], 8.0, units[1][0], 9.0)
    attach("GND", x_gnd, 8.5, "Metal5")

    # sense strap from the sense instances and the dump to its riser past the outer end
    x_s = OUTER_RISERS["S"]
    stack("Metal2", "Metal5", x_s - 0.6, Y_SENSE[0], x_s + 0.6, Y_SENSE[1])
    attach("S2", x_s, Y_SENSE[1], "Metal5")
    rect("Metal2", x_s - 0.6, Y_SENSE[0], DUMP_X + 0.2, Y_SENSE[1])

    return {"B3": (inner + side / 2 - 0.5, sum(Y_BUS) / 2), "C4": (COLLECTOR_TAP, y_bar), "CB2": tabs[1],
            "bypass": [round(abs(tab_x - b) - 0.82, 1) for a, b in units]}


# the mirror's reference, two stage-2 instances on their own ballasts with their collectors joined
def reference(spec, y_vb):
    for c, bus in REFERENCE:
        npn(c, 0, 1)
        rect("Metal1", c - 0.23, Y_RES + 0.15, c + 0.23, -1.02)
        x_low, y_low = ballast(c, *spec["ballast"])
        rect("Metal1", x_low - 0.23, y_vb - 0.3, x_low + 0.23, y_low)
        stack("Metal1", "Metal3", x_low - 0.3, y_vb - 0.3, x_low + 0.3, y_vb + 0.3)
        attach(bus, x_low, y_vb)
        via("Metal2", c - 0.75, 0)
        attach("GND", c - 0.75, 0)
    a, b = REFERENCE[0][0], REFERENCE[-1][0]
    rect("Metal1", a - 0.925, 1.01, b + 0.925, 1.25)
    npn_straps(a, 0, ["RC", None, None])


def stage2(spec, centre):
    global frame, side
    y_vb = Y_RES - ballast_depth(spec) - 1.2
    xc, yc = centre
    ports = {}
    # clusters 1 and 2 on top, 3 and 4 below, 1 and 3 on the left
    for k, (sx, sy) in enumerate([(1, -1), (-1, -1), (1, 1), (-1, 1)], 1):
        frame, side = (xc, yc - sy * ROW, sx, sy), "low" if sy > 0 else "high"
        drawn = cluster(spec, k, y_vb)
        ports[k] = {name: at(*point) for name, point in drawn.items() if name != "bypass"}
        ports[k]["bypass"] = drawn["bypass"]
    frame, side = (xc, yc - ROW, 1, 1), "low"
    reference(spec, y_vb)
    frame = (0.0, 0.0, 1, 1)

    # CAS2's pad at the block's centre, its riser down the corridor
    rect("TopMetal2", xc - 1.0, yc - 1.0, xc + 1.0, yc + 1.0)
    label("TopMetal2", "CAS2", xc, yc)
    attach("CAS2", xc, yc, "TopMetal2")
    label("Metal3", "E2", xc + INNER - 2.0, yc - ROW)

    def distance(point, origin=(xc, yc)):
        return round(math.hypot(point[0] - origin[0], point[1] - origin[1]), 1)

    report["centre_to_port_um"] = {f"{name}_{k}": distance(ports[k][name]) for name in ("B3", "C4", "CB2")
                                   for k in ports}
    report["cas2_pad_to_cb2_um"] = {f"CB2_{k}": distance(ports[k]["CB2"]) for k in ports}
    report["bypass_from_outer_tab_um"] = ports[1]["bypass"]
    report["reference_from_centre_um"] = round(math.hypot(REFERENCE[-1][0], ROW), 1)
    report["cluster_um"] = round(spec["count"] * spec["pitch"], 1)
    return {"lo": xc + OUTER_RISERS["GND"] - 1.0, "hi": xc - OUTER_RISERS["GND"] + 1.0,
            "bottom": yc - ROW + y_vb, "top": yc + ROW - y_vb}


# tracks of one side, packed by extent; gives each net's track height
def pack(side_links, base, step):
    spans = {}
    for net, x, _, _, _, _ in side_links:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    return spans, base, step


def draw_tracks(spans, base, step, extend):
    for net, x in extend.items():
        if net in spans:
            spans[net] = (spans[net][0], max(spans[net][1], x))
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda net: (net != "GND", spans[net][0])):
        lo, hi = spans[net]
        k = next((k for k, end in enumerate(ends) if end + 3.0 < lo), len(ends))
        ends[k:k + 1] = [hi]
        tracks[net] = base + step * k
        rect("Metal4", lo - 1.3, tracks[net] - 0.3, hi + 1.3, tracks[net] + 0.3)
    return tracks


def build(path):
    global frame, side, drop
    reset()

    # stage 2's block on the right, stage 1's row on the left with its top on the block's top edge
    spec = STAGE2
    y_vb = Y_RES - ballast_depth(spec) - 1.2
    half = ROW - y_vb
    x_stage1 = 2.0
    stage1_width = STAGE1["count"] * STAGE1["pitch"]
    xc = x_stage1 + stage1_width + 4.0 - OUTER_RISERS["GND"] + 1.0
    block = stage2(spec, (xc, 0.0))
    high_base = half + 1.0
    y_edge = high_base + 1.5 * 7
    y_row1 = y_edge - Y_STRAPS[1]
    frame, drop = (0.0, y_row1, 1, 1), y_row1 + Y_RES - ballast_depth(STAGE1) - 3.2
    first = stage1(STAGE1, x_stage1)
    frame = (0.0, 0.0, 1, 1)
    y_drop = drop
    drop = None

    # bias rows below the tracks, stepping past the stubs that end on the tracks and the joins
    both = sorted({link[0] for link in links if link[4] == "high"})
    joins = {net: block["hi"] + 2.0 + 1.5 * k for k, net in enumerate(both)}
    down.extend(joins.values())
    down.extend(x for net, x, y, layer, where, bend in links if where == "low" and (layer == "Metal3" or bend))
    y_ch = -half - 1.0
    y_rows = y_ch - 1.5 * TRACKS - 1.0
    x = bias_row(CASCODE + [("rppd", 0.5, STAGE1["feed"], "CAS", "D")], 2.0, y_rows, "cas1")
    x = bias_row(MIRROR, x + 4.0, y_rows, "mirror")
    x = bias_row(CASCODE + [("rppd", 0.5, STAGE2["feed"], "CAS", "D")], x + 4.0, y_rows, "cas2")
    right = max(x, block["hi"]) + 12.0

    # capacitors under stage 1, then over the bias rows
    left = shelves(CAPACITORS, 2.0, block["lo"] - 3.0, y_drop - 3.0, y_ch + 4.0, -1)
    left = shelves(left, 2.0, right - 10.0, y_rows - 1.5, -1e9, 1)
    assert not left
    bottom = top.dbbox().bottom - 4.0

    # ports below
    for net in PORTS_BELOW:
        x = clear(max(2.0, min(x for other, x, _, _, _, _ in links if other == net) - 6.0), landings, 5.0)
        links.append((net, x, bottom, "TopMetal2", "low", None))
        landings.append(x)
        label("TopMetal2", net, x, bottom + 1.0)

    # tracks on both sides of the block, joined past its right edge
    low = [link for link in links if link[4] == "low"]
    high = [link for link in links if link[4] == "high"]
    spans, _, _ = pack(low, y_ch, -1.5)
    tracks = {"low": draw_tracks(spans, y_ch - 0.5, -1.5, joins)}
    spans, _, _ = pack(high, high_base, 1.5)
    tracks["high"] = draw_tracks(spans, high_base + 0.5, 1.5, joins)
    assert len(set(tracks["low"].values())) <= TRACKS, f"{len(set(tracks['low'].values()))} tracks"
    assert len(set(tracks["high"].values())) <= 7, "tracks above the block"
    for net, x in joins.items():
        a, b = tracks["low"][net], tracks["high"][net]
        rect("Metal3", x - 0.15, a - 0.15, x + 0.15, b + 0.15)
        via("Metal3", x, a)
        via("Metal3", x, b)
    label("Metal4", "GND", min(x for net, x, *_ in low if net == "GND"), tracks["low"]["GND"])

    for net, x, y, layer, where, bend in links:
        track = tracks[where][net]
        if bend is not None:
            rect("Metal5", x - HALF["Metal5"], y, x + HALF["Metal5"], bend)
            stack("Metal3", "Metal5", x - HALF["Metal5"], bend - 0.3, x + HALF["Metal5"], bend + 0.3)
            layer, y = "Metal3", bend
        if layer == "Metal3":
            toward = math.copysign(1.0, track - y)
            rect("Metal3", x - 0.15, y - 0.25 * toward, x + 0.15, track + 0.15 * toward)
            via("Metal3", x, track)
        else:
            rect(layer, x - HALF[layer], y, x + HALF[layer], track)
            stack("Metal4", layer, x - HALF[layer], track - 0.3, x + HALF[layer], track + 0.3)

    # radio-frequency ports of stage 1: B1 on the left edge, C2 on the top edge
    rect("TopMetal1", 0.0, y_row1 + Y_BUS[0], first["centres"][0] - STAGE1["cap"] / 2, y_row1 + Y_BUS[1])
    label("TopMetal1", "B1", 0.5, y_row1 + sum(Y_BUS) / 2)
    rect("TopMetal2", first["tap"] - 1.0, y_row1 + Y_CB + 0.2, first["tap"] + 1.0, y_edge)
    label("TopMetal2", "C2", first["tap"], y_edge - 1.0)
    report["rf_feeds_um"] = {"B1": round(first["centres"][0] - STAGE1["cap"] / 2, 1),
                             "C2": round(y_edge - y_row1 - Y_CB - 1.2, 1)}
    report["cas2_riser_um"] = round(-tracks["low"]["CAS2"], 1)

    layout.write(path)
    box = top.dbbox()
    report["size_um"] = (round(box.width(), 1), round(box.height(), 1))
    report["tracks"] = (len(set(tracks["low"].values())), len(set(tracks["high"].values())))
    for key, value in report.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
