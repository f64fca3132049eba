import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# unit rows as in cells/stage1.sp and cells/stage2.sp, sense positions counted from 1
# upper row tokens: b bypass unit, c common-base device, d dump cascode
PITCH = 5.8
COUPLING = 6.3
BYPASS = 12.8
STAGES = [
    {"n": 1, "units": 9, "instances": 3, "sense": [3, 7], "ballast": 37.0, "feed": 19.0,
     "cascodes": [8, 8], "upper": "bbcddcbb", "align": "centre"},
    {"n": 2, "units": 24, "instances": 2, "sense": [4, 10, 15, 21], "ballast": 32.0, "feed": 9.5,
     "cascodes": [10, 10, 10], "upper": "bbbbcbbcbbcdddd", "align": "right", "mirror": True},
]

# mirror as in cells/bias_mirror.sp, its reference and helpers at the centre of the second row
REFERENCE = (2, 64.0)
HELPERS = [(3, "VB1"), (8, "VB2")]
MIRROR = [
    ("rhigh", 0.5, 22.0, "VCC", "N"),
    ("npn", 1, "N", "N", "M"),
    ("rhigh", 0.5, 16.5, "VCC", "M"),
    ("rhigh", 0.5, 8.3, "M", "GND"),
    ("npn", 1, "IREF", "N", "RC"),
    ("rppd", 1.0, 31.5, "VB1", "GND"),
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

# capacitors as net, side and count, every bottom plate on GND
# IREF is split between the second row's ballasts and the bias rows, 10486 um2 in all
OVER_BALLASTS = {1: [("VB1", 25.6, 1), ("VCC", 25.6, 1), ("VB2", 25.6, 2), ("D1", 12.8, 1), ("cas1.h", 18.3, 1)],
                 2: [("N", 25.6, 1), ("IREF", 33.5, 5), ("cas2.h", 18.3, 1), ("D2", 12.8, 1)]}
OVER_BIAS = [("cas1.comp", 66.0, 3), ("IREF", 49.37, 2), ("cas2.comp", 66.0, 3)]
PORTS_BELOW = ["S1", "S2", "D1", "D2", "IREF", "VCC"]

# heights in a row, from the centre line of its units
Y_BUS = (-3.4, -1.4)
Y_EMITTER = 0.8
Y_CAP = -0.5 - COUPLING
Y_BASE = -3.65
Y_RES = -4.6
Y_SENSE = (1.6, 2.2)
Y_BAND = (3.4, 4.4)
Y_CB = 7.8
Y_DUMP_BASE = Y_CB - 2.8
Y_BYPASS = 1.1
Y_STRAPS = (Y_BYPASS + BYPASS - 0.46, Y_BYPASS + BYPASS + 1.18)
Y_ZONE = -9.5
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
HALF = {"Metal5": 0.6, "TopMetal2": 1.2}


class Overfull(Exception):
    pass


def reset():
    global layout, top, pcells, links, report, down, landings, risers
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pa_core")
    pcells, links, report, down, landings, risers = {}, [], {}, [], [], []


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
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
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(text, snap(x), snap(y)))


def place(device, x, y, **params):
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(device, "SG13_dev", dict(params))
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def um(value):
    return f"{value:g}u"


def npn(x, y, nx):
    place("npn13G2", x, y, Nx=nx)


def resistor(kind, w, l, x, y):
    place(kind, x, y, w=um(w), l=um(l))


def mim(side, x, y):
    place("cmim", x, y, w=um(side), l=um(side))


def via(metal, x, y):
    name, size, _, _ = CUTS[metal]
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def ring(nx):
    return 6.7 + (nx - 1) * 1.85


def clear(x, taken, gap):
    while any(abs(x - other) < gap for other in taken):
        x += 0.5
    return x


# stubs and risers to the tracks, drawn once the tracks are packed
def attach(net, x, y, layer="Metal3"):
    links.append((net, x, y, layer))
    if layer != "Metal3":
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
    via("Metal2", cx - 0.75, y)
    attach(emitter, cx - 0.75, y)


def resistor_straps(kind, w, x, y, l, near, far):
    inset = {"rsil": 0.2}.get(kind, 0.28)
    ends = (y + l + inset, y - inset)
    rect("Metal2", x + w / 2 - 0.375, ends[0] - 0.1, x + w / 2 + 0.375, ends[0] + 0.1)
    via("Metal1", x + w / 2, ends[0])
    via("Metal2", x + w / 2, ends[0])
    attach(near, x + w / 2, ends[0])
    lane = x + w + 0.7
    rect("Metal1", x + 0.02, ends[1] - 0.13, lane + 0.15, ends[1] + 0.13)
    rect("Metal2", lane - 0.375, ends[1] - 0.1, lane + 0.375, ends[1] + 0.1)
    via("Metal1", lane, ends[1])
    via("Metal2", lane, ends[1])
    attach(far, lane, ends[1])


def item_lanes(item, x):
    if item[0] == "npn":
        return [x + 3.35 - 0.75, x + 3.35, x + 3.35 + 0.85]
    if item[0] == "tap":
        return [x + 0.5]
    return [x + item[1] / 2, x + item[1] + 0.7]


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
            w, l = item[1], item[2]
            y = y_top - 0.61 - l
            resistor(kind, w, l, x, y)
            resistor_straps(kind, w, x, y, l, net(item[3]), net(item[4]))
            x += w + 2.5
    return x


def spot(lo, hi, gap=5.0):
    x = lo
    while x <= hi and any(abs(x - other) < gap for other in landings):
        x += 0.5
    assert x <= hi, "no room for a riser"
    return x


# a run of capacitors joined on both plates
def capacitors(net, side, count, x, y_top, toward):
    for k in range(count):
        mim(side, x + k * (side + 2.0), y_top - side)
    right = x + count * (side + 2.0) - 2.0
    if count > 1:
        rect("TopMetal1", x + side - 0.5, y_top - side + 0.5, right - side + 0.5, y_top - 0.5)
        rect("Metal5", x, y_top - side - 0.6, right, y_top + 0.6)
    tap = spot(x + 1.5, right - 1.5)
    edge = y_top - side if toward < 0 else y_top
    cuts("TopMetal1", tap - 1.2, edge - toward * 0.6, tap + 1.2, edge - toward * 2.6)
    attach(net, tap, edge - toward * 2.6, "TopMetal2")
    attach("GND", spot(x, right), edge + toward * 0.3, "Metal5")
    return right


# runs of capacitors from left to right, split where a riser or a sense line passes
def bank(caps, x, y_top, toward, keep, margin):
    for net, side, count in caps:
        side = snap(side)
        while count:
            while any(x - margin < k < x + side + margin for k in keep):
                x += 0.5
            run = 1
            while run < count and not any(x - margin < k < x + run * (side + 2.0) + side + margin for k in keep):
                run += 1
            x = capacitors(net, side, run, x, y_top, toward) + 3.0
            count -= run
    return x - 3.0


def upper_positions(spec):
    nxs = iter(spec["cascodes"])
    gaps = {"bb": 2.0, "bc": TAB + 3.28, "cb": TAB + 3.28, "cd": 5.8, "dc": 5.8, "dd": 5.8, "bd": 3.95, "db": 3.95}
    items, face, prev = [], 0.0, None
    for token in spec["upper"]:
        left = face + gaps[prev + token] if prev else 0.0
        if token == "b":
            items.append(("b", left, left + BYPASS))
            face = left + BYPASS
        elif token == "c":
            nx = next(nxs)
            items.append(("c", left, left + (nx - 1) * 1.85, nx))
            face = left + (nx - 1) * 1.85
        else:
            items.append(("d", left))
            face = left
        prev = token
    return items


def stage(spec, x0):
    n, m = spec["n"], spec["instances"]
    length = spec["ballast"]
    y_vb = Y_RES - length - 1.2
    row = ["sense" if k + 1 in spec["sense"] else "main" for k in range(spec["units"])]
    if spec.get("mirror"):
        half = spec["units"] // 2
        row[half:half] = [("helper", *HELPERS[0]), "reference", ("helper", *HELPERS[1])]
    slots, x = [], x0
    for item in row:
        if item in ("main", "sense", "reference"):
            width = (m if item != "reference" else REFERENCE[0]) * PITCH
        else:
            width = ring(item[1])
        slots.append((item, x, width))
        x += width

    # unit row
    centres, sense, stacks = [], [], []
    for item, x, width in slots:
        if item in ("main", "sense"):
            instances = [x + (j + 0.5) * PITCH for j in range(m)]
            u = x + width / 2
            centres.append(u)
            for c in instances:
                npn(c, 0, 1)
                cuts("Metal2", c - 0.925, -0.785, c + 0.925, 0.77)
                if item == "main":
                    rect("Metal1", c - 0.15, 1.01, c + 0.15, Y_BAND[0] + 0.6)
                    stack("Metal1", "Metal4", c - 0.3, Y_BAND[0], c + 0.3, Y_BAND[0] + 0.6)
                    stacks.append(c)
                else:
                    rect("Metal1", c - 0.15, 1.01, c + 0.15, Y_SENSE[1])
                    cuts("Metal1", c - 0.15, Y_SENSE[0], c + 0.15, Y_SENSE[1])
            rect("Metal1", instances[0] - 0.975, -1.26, instances[-1] + 0.975, -1.02)
            resistor("rhigh", 0.5, length, u - 0.25, Y_RES - length)
            mim(COUPLING, u - COUPLING / 2, Y_CAP)
            rect("Metal1", u - 0.23, Y_RES + 0.15, u + 0.23, -1.02)
            stack("Metal1", "Metal5", u - 0.3, Y_BASE - 0.3, u + 0.3, Y_BASE + 0.3)
            rect("Metal1", u - 0.23, y_vb - 0.3, u + 0.23, Y_RES - length - 0.15)
            stack("Metal1", "Metal2", u - 0.3, y_vb - 0.3, u + 0.3, y_vb + 0.3)
            if item == "sense":
                sense.extend(instances)
        elif item == "reference":
            instances = [x + (j + 0.5) * PITCH for j in range(REFERENCE[0])]
            r = x + width / 2
            for c in instances:
                npn(c, 0, 1)
            rect("Metal1", instances[0] - 0.975, -1.26, instances[-1] + 0.975, -1.02)
            rect("Metal1", instances[0] - 0.925, 1.01, instances[-1] + 0.925, 1.25)
            rect("Metal2", instances[0], -0.785, instances[-1], 0.77)
            npn_straps(instances[0], 0, ["RC", None, "GND"])
            rect("Metal1", r - 0.23, Y_RES + 0.15, r + 0.23, -1.02)
            rect("Metal1", r - 1.23, Y_RES + 0.15, r + 1.23, Y_RES + 0.41)
            for side, vb in ((-1, "VB1"), (1, "VB2")):
                x_r, bottom = r + side * 1.0, Y_RES - REFERENCE[1]
                resistor("rhigh", 0.5, REFERENCE[1], x_r - 0.25, bottom)
                rect("Metal2", x_r - 0.375, bottom - 0.38, x_r + 0.375, bottom - 0.18)
                via("Metal1", x_r, bottom - 0.28)
                via("Metal2", x_r, bottom - 0.28)
                attach(vb, x_r, bottom - 0.28)
        else:
            cx = x + 3.35
            npn(cx, 0, item[1])
            npn_straps(cx, 0, ["VCC", "IREF", item[2]])
    first, last = slots[0][1] + PITCH / 2, slots[-1][1] + slots[-1][2] - PITCH / 2
    lo, hi = slots[0][1], slots[-1][1] + slots[-1][2]

    # emitter strap, bridged on Metal4 past the mirror's devices
    others = [(x, x + width) for item, x, width in slots if item not in ("main", "sense")]
    if others:
        left, right = others[0][0] - PITCH / 2, others[-1][1] + PITCH / 2
        rect("Metal3", first - 3, -Y_EMITTER, left + 3, Y_EMITTER)
        rect("Metal3", right - 3, -Y_EMITTER, last + 3, Y_EMITTER)
        rect("Metal4", left + 1, -Y_EMITTER, right - 1, Y_EMITTER)
        cuts("Metal3", left + 1, -Y_EMITTER, left + 3, Y_EMITTER)
        cuts("Metal3", right - 3, -Y_EMITTER, right - 1, Y_EMITTER)
    else:
        rect("Metal3", first - 3, -Y_EMITTER, last + 3, Y_EMITTER)
    label("Metal3", f"E{n}", first - 2, 0)

    # base bus, collector band and ballast feed
    rect("TopMetal1", centres[0] - COUPLING / 2, Y_BUS[0], centres[-1] + COUPLING / 2, Y_BUS[1])
    rect("Metal4", first - 3, Y_BAND[0], last + 3, Y_BAND[1])
    rect("Metal2", first - 3, y_vb - 0.5, last + 3, y_vb + 0.5)
    stack("Metal2", "Metal3", centres[0] - 3.5, y_vb - 0.3, centres[0] - 2.9, y_vb + 0.3)
    attach(f"VB{n}", centres[0] - 3.2, y_vb)

    # common-base row over the collector band
    items = upper_positions(spec)
    outer = {"b": (0.0, 0.0), "c": (3.35, 3.35), "d": (3.35, 3.35 + 4.5 * (spec["align"] == "right"))}
    extent = (items[0][1] - outer[items[0][0]][0], items[-1][2 if items[-1][0] != "d" else 1] + outer[items[-1][0]][1])
    shift = (lo + hi) / 2 - sum(extent) / 2 if spec["align"] == "centre" else hi - extent[1]
    bypass, cascodes, dumps = [], [], []
    for item in items:
        if item[0] == "b":
            left = item[1] + shift
            mim(BYPASS, left, Y_BYPASS)
            bypass.append((left, left + BYPASS))
        elif item[0] == "c":
            cx, end, nx = item[1] + shift, item[2] + shift, item[3]
            npn(cx, Y_CB, nx)
            # take the emitters from the lower half of the pad, which keeps X away from the collector
            rect("Metal3", cx - 0.925, Y_CB - 0.785, end + 0.925, Y_CB - 0.1)
            cuts("Metal2", cx - 0.925, Y_CB - 0.785, end + 0.925, Y_CB - 0.1)
            cuts("Metal3", cx - 0.925, Y_CB - 0.785, end + 0.925, Y_CB - 0.1)
            rect("Metal4", cx - 0.925, Y_BAND[0], end + 0.925, Y_CB - 0.1)
            rect("Metal1", cx - TAB - 1.64, Y_CB - 1.26, end + TAB + 1.64, Y_CB - 1.02)
            for x1 in (cx - TAB - 1.64, end + TAB):
                stack("Metal1", "TopMetal1", x1, Y_CB - 1.96, x1 + 1.64, Y_CB - 0.32)
            cascodes.append((cx, end))
        else:
            dumps.append(item[1] + shift)

    # dump emitters come down to the sense strap past the collector stacks of the units
    emitters = []
    for d in dumps:
        npn(d, Y_CB, 1)
        rect("Metal1", d - 0.75, Y_DUMP_BASE - 0.15, d - 0.45, Y_CB - 1.1)
        e = next(d + offset for offset in (0.5, -0.5, 0.0) if all(abs(d + offset - c) >= 0.71 for c in stacks))
        rect("Metal2", e - 0.2, Y_SENSE[0], e + 0.2, Y_CB - 0.5)
        emitters.append(e)

    # base-to-bypass distances, from the end of each base contact to the nearest bypass unit
    report[f"stage{n}_bypass_um"] = [round(min(min(abs(cx - 0.975 - b), abs(a - end - 0.975)) for a, b in bypass), 2)
                                     for cx, end in cascodes]

    # base straps between the tabs, then the collectors
    # the collectors are joined by a thin Metal1 strap between the devices' own bars and one small stack,
    # because C2 is the node where the driver's gain is most sensitive to capacitance
    tabs = [x for cx, end in cascodes for x in (cx - TAB - 0.82, end + TAB + 0.82)]
    for a, b in zip(tabs[1::2], tabs[2::2]):
        rect("Metal3", a, Y_CB - 2.2, b, Y_CB - 1.9)
    label("TopMetal1", f"CB{n}", tabs[0], Y_CB - 1.14)
    ends = [x for a, b in cascodes + [(d, d) for d in dumps] for x in (a - 0.925, b + 0.925)]
    if spec["align"] == "centre":
        tap = (dumps[0] + dumps[-1]) / 2
    else:
        tap = dumps[-1] + 3.35 + 1.5
        ends.append(tap + 0.3)
    rect("Metal1", min(ends), Y_CB + 1.05, max(ends), Y_CB + 1.35)
    stack("Metal1", "TopMetal2", tap - 0.3, Y_CB + 1.05, tap + 0.3, Y_CB + 1.35)

    # risers: sense strap, dump bases, bypass top and bottom plates
    # a riser on Metal5 passes the row between the units' capacitors, and clear of the upper row:
    # half a capacitor, its plate's 0.6 um beyond it, 0.24 um (M5.e: plate and riser are both wide) and half the riser
    edge = COUPLING / 2 + 0.6 + 0.24 + HALF["Metal5"]
    gaps = [a + edge + 0.5 * k for a, b in zip(centres, centres[1:]) if b - a < 2 * PITCH * m
            for k in range(int((b - a - 2 * edge) / 0.5) + 1)] + [lo - 2.0]
    blocked = [(a - 1.5, b + 1.5) for a, b in bypass] + [(cx - TAB - 2.2, end + TAB + 2.2) for cx, end in cascodes]

    def gap_near(x, extra=(), keep=()):
        free = [g for g in gaps if all(not a < g < b for a, b in blocked)
                and all(abs(g - r) >= 3.0 for r in risers + list(extra)) and all(abs(g - t) >= 1.0 for t in keep)]
        return min(free, key=lambda g: abs(g - x))

    x_d = gap_near((dumps[0] + dumps[-1]) / 2, keep=emitters)
    rect("Metal1", min(dumps + [x_d]) - 0.75, Y_DUMP_BASE - 0.15, max(dumps + [x_d]) + 0.3, Y_DUMP_BASE + 0.15)
    stack("Metal1", "Metal5", x_d - 0.3, Y_DUMP_BASE - 0.3, x_d + 0.3, Y_DUMP_BASE + 0.3)
    attach(f"D{n}", x_d, Y_DUMP_BASE, "Metal5")
    risers.append(x_d)
    x_s = gap_near((sense[0] + sense[-1]) / 2)
    stack("Metal2", "Metal5", x_s - 0.6, Y_SENSE[0], x_s + 0.6, Y_SENSE[1])
    attach(f"S{n}", x_s, Y_SENSE[1], "Metal5")
    risers.append(x_s)
    strap = sense + [x_s] + emitters
    rect("Metal2", min(strap) - 0.6, Y_SENSE[0], max(strap) + 0.6, Y_SENSE[1])

    # plate straps on each side of the collector tap, so that C2 crosses none of them
    for group in ([b for b in bypass if b[1] < tap], [b for b in bypass if b[0] > tap]):
        if not group:
            continue
        toward = -1 if group[-1][1] < tap else 1
        outer, inner = (group[0][0], group[-1][1]) if toward < 0 else (group[-1][1], group[0][0])
        x_gnd = gap_near(outer + toward * 1.0)
        x_cas = gap_near(x_gnd + toward * 3.0, [x_gnd])
        assert toward * (x_cas - x_gnd) > 0 and toward * (x_gnd - outer) > 0, "plate risers inside the upper row"
        rect("TopMetal1", x_cas + toward * 1.0, Y_STRAPS[0], inner, Y_STRAPS[1])
        rect("Metal5", x_gnd + toward * 0.6, Y_STRAPS[0], inner - toward * 0.6, Y_STRAPS[1])
        stack("Metal5", "TopMetal1", x_cas - 1.0, Y_STRAPS[0], x_cas + 1.0, Y_STRAPS[1])
        attach(f"CAS{n}", x_cas, Y_STRAPS[0] + 0.5, "Metal5")
        attach("GND", x_gnd, Y_STRAPS[0] + 0.5, "Metal5")
        risers.extend([x_cas, x_gnd])
    label("TopMetal1", f"CAS{n}", x_cas, Y_STRAPS[0] + 0.82)
    label("Metal5", "GND", x_gnd, Y_STRAPS[0] + 0.82)

    report[f"stage{n}_row_um"] = round(hi - lo, 2)
    return {"lo": lo, "hi": hi, "centres": centres, "y_vb": y_vb, "tap": tap,
            "right": max(hi, bypass[-1][1] + 0.6, tap + 1.0), "sense": x_s}


def build(path, gap):
    reset()

    # rows
    first = stage(STAGES[0], 2.0)
    second = stage(STAGES[1], first["hi"] + gap)
    right = max(second["right"], second["hi"]) + 1.0
    y_top = Y_STRAPS[1]
    for spec, lo, hi in ((STAGES[0], first["lo"], second["lo"] - 2.0), (STAGES[1], second["lo"], second["hi"])):
        if bank(OVER_BALLASTS[spec["n"]], lo + 1.0, Y_ZONE, -1, risers, 2.0) > hi:
            raise Overfull

    # bias rows below the tracks, with the large capacitors over them
    down.extend(x for net, x, y, layer in links if layer == "Metal3")
    y_ch = min(first["y_vb"], second["y_vb"]) - 1.0
    y_rows = min(y_ch - 1.5 * TRACKS - 1.0, Y_RES - REFERENCE[1] - 2.0)
    x = bias_row(CASCODE + [("rppd", 0.5, STAGES[0]["feed"], "CAS", "D")], 2.0, y_rows, "cas1")
    x = bias_row(MIRROR, max(x + 4.0, second["lo"] + 20.0), y_rows, "mirror")
    bias_row(CASCODE + [("rppd", 0.5, STAGES[1]["feed"], "CAS", "D")], max(x + 4.0, right - 110.0), y_rows, "cas2")
    # the sense lines come straight down from their risers, between the capacitors
    y_caps = y_rows - 1.5
    sense = [first["sense"], second["sense"]]
    if bank(OVER_BIAS, 1.0, y_caps, 1, sense, 6.0) > right:
        raise Overfull
    bottom = y_caps - max(snap(side) for _, side, _ in OVER_BIAS) - 2.0

    # ports below
    for net in PORTS_BELOW:
        layer = "Metal5" if net.startswith("S") else "TopMetal2"
        if net.startswith("S"):
            x = sense[int(net[1]) - 1]
        else:
            x = clear(max(1.5, min(x for other, x, _, _ in links if other == net) - 6.0), landings, 5.0)
        attach(net, x, bottom, layer)
        label(layer, net, x, bottom + 1.0)

    # tracks, packed by extent
    spans = {}
    for net, x, _, _ in links:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda net: (net != "GND", spans[net][0])):
        lo, hi = spans[net]
        k = next((k for k, end in enumerate(ends) if end + 3.0 < lo), len(ends))
        ends[k:k + 1] = [hi]
        tracks[net] = y_ch - 0.5 - 1.5 * k
        rect("Metal4", lo - 1.3, tracks[net] - 0.3, hi + 1.3, tracks[net] + 0.3)
    assert len(ends) <= TRACKS, f"{len(ends)} tracks"
    label("Metal4", "GND", spans["GND"][0], tracks["GND"])
    for net, x, y, layer in links:
        track = tracks[net]
        if layer == "Metal3":
            toward = math.copysign(1.0, track - y)
            rect("Metal3", x - 0.15, y - 0.25 * toward, x + 0.15, track + 0.15 * toward)
            via("Metal3", x, track)
        else:
            rect(layer, x - HALF[layer], y, x + HALF[layer], track)
            stack("Metal4", layer, x - HALF[layer], track - 0.3, x + HALF[layer], track + 0.3)

    # radio-frequency ports
    rect("TopMetal1", 0.0, Y_BUS[0], first["centres"][0] - COUPLING / 2, Y_BUS[1])
    label("TopMetal1", "B1", 0.5, sum(Y_BUS) / 2)
    feed = second["centres"][0] - COUPLING / 2 - 0.6 - 1.2
    rect("TopMetal1", feed - 1.2, Y_BUS[0], second["centres"][0], Y_BUS[1])
    stack("TopMetal1", "TopMetal2", feed - 1.2, Y_BUS[0], feed + 1.2, Y_BUS[1])
    rect("TopMetal2", feed - 1.2, Y_BUS[0], feed + 1.2, y_top)
    label("TopMetal2", "B3", feed, y_top - 1.0)
    rect("TopMetal2", first["tap"] - 1.0, Y_CB + 0.2, first["tap"] + 1.0, y_top)
    label("TopMetal2", "C2", first["tap"], y_top - 1.0)
    rect("TopMetal2", second["tap"] - 1.0, Y_CB + 0.2, right, Y_CB + 2.2)
    label("TopMetal2", "C4", right - 1.0, Y_CB + 1.2)
    bus = sum(Y_BUS) / 2
    report["rf_feeds_um"] = {"B1": round(first["centres"][0] - COUPLING / 2, 1),
                             "C2": round(y_top - Y_CB - 1.2, 1),
                             "B3": round(y_top - bus + second["centres"][0] - COUPLING / 2 - feed, 1),
                             "C4": round(right - second["tap"], 1)}

    layout.write(path)
    box = top.dbbox()
    report["size_um"] = (round(box.width(), 1), round(box.height(), 1))
    report["tracks"] = len(ends)
    report["gap_um"] = gap
    for key, value in report.items():
        print(f"{key} = {value}")


# the gap between the rows widens until the capacitors below fit under the rows
if __name__ == "__main__":
    for gap in range(6, 200, 2):
        try:
            build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds", gap)
            break
        except Overfull:
            continue
    else:
        sys.exit("the capacitors do not fit under the rows")
