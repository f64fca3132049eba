import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# stages, as in cells/stage1.sp and cells/stage2.sp
PITCH = 8.0
BALLAST = ("rhigh", 0.5, 32.0)
COUPLING = 6.3
BYPASS = 12.8
STAGES = [
    {"n": 1, "units": 9, "sense": 2, "risers": "right",
     "upper": [8, 8, "dump", "dump", "bypass", "bypass", "bypass", "bypass", "decoupling"]},
    {"n": 2, "units": 24, "sense": 2, "risers": "left", "reference": True,
     "upper": ["decoupling"] + ["bypass"] * 8 + ["dump", "dump", 10, 10, 10]},
]

# mirror, as in cells/bias_mirror.sp: the reference unit and the helpers sit in the second stage's row
REFERENCE_BALLAST = ("rhigh", 0.5, 64.0)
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
MIRROR_CAPS = [("N", 4), ("IREF", 64), ("VB1", 4), ("VB2", 8)]

# cascode-base bias, as in cells/bias_cascode.sp; lower-case nets are its own
CASCODE = [
    ("rhigh", 0.5, 22.0, "VCC", "h"),
    ("npn", 1, "h", "h", "l"),
    ("rhigh", 0.5, 17.5, "VCC", "l"),
    ("rhigh", 0.5, 8.3, "l", "GND"),
    ("npn", 1, "CAS", "CAS", "e"),
    ("npn", 1, "p", "h", "e"),
    ("rppd", 1.0, 23.0, "e", "GND"),
    ("rhigh", 0.5, 8.0, "VCC", "p"),
    ("npn", 1, "VCC", "p", "g"),
    ("rhigh", 0.5, 5.2, "g", "GND"),
    ("npn", 2, "CAS", "g", "GND"),
    ("rppd", 2.0, 9.0, "VCC", "CAS"),
    ("rsil", 10.0, 3.0, "CAS", "cb"),
    ("rppd", 0.5, 19.0, "CAS", "D"),
    ("tap", "GND"),
]
CASCODE_CAPS = [("h", 8), ("CAS", 40), ("cb", 160)]
SUPPLY_CAPS = [("VCC", 4)]

# channel tracks below the stages, one a net
TRACKS = ["GND", "VCC", "IREF", "VB1", "VB2", "RC", "N", "M", "CAS1", "CAS2", "S1", "S2", "D1", "D2",
          "h", "l", "e", "p", "g", "cb"]
PORTS_BELOW = ["IREF", "S1", "S2", "D1", "D2", "VCC"]

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
          "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
# the cut above each metal: size, pitch, enclosure
CUTS = {"Metal1": ("Via1", 0.19, 0.48, 0.05), "Metal2": ("Via2", 0.19, 0.48, 0.05), "Metal3": ("Via3", 0.19, 0.48, 0.05),
        "Metal4": ("Via4", 0.19, 0.48, 0.05), "Metal5": ("TopVia1", 0.42, 0.84, 0.42), "TopMetal1": ("TopVia2", 0.9, 1.96, 0.5)}
NARROWEST = {"TopMetal1": 1.64, "TopMetal2": 2.0}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pa_core")
pcells = {}
tracks = {}
report = {}
overhead = []
risers = []


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(box)


def cuts(metal, x1, y1, x2, y2):
    name, size, pitch, enclosure = CUTS[metal]
    counts = [max(1, int((span - 2 * enclosure - size) / pitch + 1e-6) + 1) for span in (x2 - x1, y2 - y1)]
    left, bottom = [(a + b - (n - 1) * pitch - size) / 2 for a, b, n in zip((x1, y1), (x2, y2), counts)]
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


# straps to the channel tracks
def attach(net, x, y):
    track = tracks[net]
    rect("Metal3", x - 0.15, y, x + 0.15, track["y"] + math.copysign(0.15, track["y"] - y))
    via("Metal3", x, track["y"])
    track["xs"].append(x)
    if y > track["y"]:
        overhead.append(x)


def land(net, x, y, layer):
    track = tracks[net]
    half = {"Metal5": 0.6, "TopMetal1": 1.0, "TopMetal2": 1.2}[layer]
    rect(layer, x - half, y, x + half, track["y"])
    stack("Metal4", layer, x - half, track["y"] - 0.3, x + half, track["y"] + 0.3)
    track["xs"].append(x)
    risers.append(x)


def npn_straps(cx, y, nets, up):
    collector, base, emitter = nets
    rect("Metal2", cx + 0.25, y + 1.03, cx + 1.0, y + 1.23)
    via("Metal1", cx + 0.5, y + 1.13)
    via("Metal2", cx + 0.85, y + 1.13)
    attach(collector, cx + 0.85, y + 1.13 - 0.25 * up)
    if base:
        rect("Metal2", cx - 0.375, y - 1.24, cx + 0.375, y - 1.04)
        via("Metal1", cx, y - 1.14)
        via("Metal2", cx, y - 1.14)
        attach(base, cx, y - 1.14 - 0.15 * up)
    via("Metal2", cx - 0.75, y)
    attach(emitter, cx - 0.75, y - 0.25 * up)


def resistor_straps(kind, w, x, y, l, near, far):
    inset = {"rsil": 0.2}.get(kind, 0.28)
    ends = (y + l + inset, y - inset)
    rect("Metal2", x + w / 2 - 0.375, ends[0] - 0.1, x + w / 2 + 0.375, ends[0] + 0.1)
    via("Metal1", x + w / 2, ends[0])
    via("Metal2", x + w / 2, ends[0])
    attach(near, x + w / 2, ends[0] - 0.15)
    lane = x + w + 0.7
    rect("Metal1", x + 0.02, ends[1] - 0.13, lane + 0.15, ends[1] + 0.13)
    rect("Metal2", lane - 0.375, ends[1] - 0.1, lane + 0.375, ends[1] + 0.1)
    via("Metal1", lane, ends[1])
    via("Metal2", lane, ends[1])
    attach(far, lane, ends[1] - 0.15)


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
        # step past the stubs that come down from the stages, which share Metal3
        while any(abs(lane - above) < 1.0 for lane in item_lanes(item, x) for above in overhead):
            x += 0.5
        if kind == "npn":
            nx = item[1]
            cx, y = x + 3.35, y_top - 3.78
            npn(cx, y, nx)
            npn_straps(cx, y, [net(word) for word in item[2:]], 1)
            x += 6.7 + (nx - 1) * 1.85 + 1.3
        elif kind == "tap":
            place("ptap1", x, y_top - 1.0, w="1u", l="1u")
            via("Metal1", x + 0.5, y_top - 0.5)
            rect("Metal2", x + 0.15, y_top - 0.85, x + 0.85, y_top - 0.15)
            via("Metal2", x + 0.5, y_top - 0.5)
            attach(net(item[1]), x + 0.5, y_top - 0.65)
            x += 2.3
        else:
            w, l = item[1], item[2]
            y = y_top - 0.61 - l
            resistor(kind, w, l, x, y)
            resistor_straps(kind, w, x, y, l, net(item[3]), net(item[4]))
            x += w + 2.5
    return x


def sense_positions(units, sense):
    half = [int((i + 0.5) * units / sense) for i in range(sense // 2)]
    return sorted(half + [units // 2] * (sense % 2) + [units - 1 - p for p in half])


def ring(nx):
    return 6.7 + (nx - 1) * 1.85


def stage(spec, x0):
    n = spec["n"]
    sense = sense_positions(spec["units"], spec["sense"])
    row = ["sense" if i in sense else "main" for i in range(spec["units"])]
    if spec.get("reference"):
        half = spec["units"] // 2
        row[half:half] = [("helper", *HELPERS[0]), "reference", ("helper", *HELPERS[1])]
    slots = [PITCH if isinstance(item, str) else ring(item[1]) + PITCH - 6.7 for item in row]
    pitch = BYPASS + 2.0
    widths = {"bypass": pitch, "decoupling": pitch, "dump": PITCH + PITCH / 2}
    upper = sum(widths.get(item, 0) or ring(item) + 1.3 for item in spec["upper"])
    if spec["risers"] == "left":
        lanes = [x0 + 0.6 + 3.0 * k for k in range(4)]
        x_row = max(lanes[-1] + 5.0, lanes[-1] + 3.0 + upper - sum(slots))
        x_upper = x_row + sum(slots) - 0.65 - upper
    else:
        x_row = x0
        x_upper = x_row + 1.0
        start = max(x_upper + upper, x_row + sum(slots)) + 3.0
        lanes = [start + 0.6 + 3.0 * k for k in range(4)][::-1]

    # unit row
    centres = [x_row + sum(slots[:k]) + (PITCH - 6.7) / 2 + 3.35 for k in range(len(row))]
    units = [c for c, item in zip(centres, row) if item in ("main", "sense")]
    first, last = units[0], units[-1]
    kind, width, length = BALLAST
    y_res = -4.6
    y_vb = y_res - length - 1.2
    y_cap = -0.5 - COUPLING
    y_base = max(-0.5 - COUPLING / 2, y_res + 0.6)
    for cx, item in zip(centres, row):
        if item in ("main", "sense"):
            npn(cx, 0, 1)
            resistor(kind, width, length, cx - width / 2, y_res - length)
            mim(COUPLING, cx - COUPLING / 2, y_cap)
            rect("Metal1", cx - 0.23, y_res + 0.15, cx + 0.23, -1.02)
            stack("Metal1", "Metal5", cx - 0.3, y_base - 0.3, cx + 0.3, y_base + 0.3)
            cuts("Metal2", cx - 0.925, -0.785, cx + 0.925, 0.77)
            rect("Metal1", cx - 0.23, y_vb - 0.3, cx + 0.23, y_res - length - 0.15)
            stack("Metal1", "Metal2", cx - 0.3, y_vb - 0.3, cx + 0.3, y_vb + 0.3)
            if item == "main":
                rect("Metal1", cx - 0.23, 1.01, cx + 0.23, 4.6)
                stack("Metal1", "Metal4", cx - 0.3, 4.0, cx + 0.3, 4.6)
            else:
                rect("Metal1", cx - 0.23, 1.01, cx + 0.23, 2.6)
                cuts("Metal1", cx - 0.23, 2.0, cx + 0.23, 2.6)
        elif item == "reference":
            npn(cx, 0, 1)
            kind_r, width_r, length_r = REFERENCE_BALLAST
            rect("Metal1", cx - 0.23, y_res + 0.15, cx + 0.23, -1.02)
            rect("Metal1", cx - 2.48, y_res + 0.15, cx + 2.48, y_res + 0.41)
            for side, vb in ((-1, "VB1"), (1, "VB2")):
                x_r = cx + side * 2.25
                resistor(kind_r, width_r, length_r, x_r - width_r / 2, y_res - length_r)
                rect("Metal2", x_r - 0.375, y_res - length_r - 0.38, x_r + 0.375, y_res - length_r - 0.18)
                via("Metal1", x_r, y_res - length_r - 0.28)
                via("Metal2", x_r, y_res - length_r - 0.28)
                attach(vb, x_r, y_res - length_r - 0.13)
            npn_straps(cx, 0, ["RC", None, "GND"], -1)
        else:
            npn(cx, 0, item[1])
            npn_straps(cx, 0, ["VCC", "IREF", item[2]], -1)

    # emitter strap, bridged on Metal4 past the mirror's devices
    others = [c for c, item in zip(centres, row) if item not in ("main", "sense")]
    if others:
        left = max(c for c in units if c < others[0])
        right = min(c for c in units if c > others[0])
        rect("Metal3", first - 3, -1.5, left + 3, 1.5)
        rect("Metal3", right - 3, -1.5, last + 3, 1.5)
        rect("Metal4", left + 1, -1.5, right - 1, 1.5)
        cuts("Metal3", left + 1, -1.5, left + 3, 1.5)
        cuts("Metal3", right - 3, -1.5, right - 1, 1.5)
    else:
        rect("Metal3", first - 3, -1.5, last + 3, 1.5)
    label("Metal3", f"E{n}", first - 2, 0)

    # base bus, collector band, sense strap and ballast feed
    rect("TopMetal1", first - COUPLING / 2, y_cap, last + COUPLING / 2, -0.5)
    rect("Metal4", first - 3, 3.9, last + 3, 5.0)
    rect("Metal2", min(lanes[0], first) - 0.6, 2.0, max(lanes[0], last) + 0.6, 2.6)
    stack("Metal2", "Metal5", lanes[0] - 0.6, 1.7, lanes[0] + 0.6, 2.9)
    rect("Metal2", first - 3, y_vb - 0.5, last + 3, y_vb + 0.5)
    stack("Metal2", "Metal3", first - 0.3, y_vb - 0.3, first + 0.3, y_vb + 0.3)
    attach(f"VB{n}", first, y_vb + 0.3)

    # common-base row over the collector band
    y = 13.0
    x = x_upper
    cascodes, bypass, dumps = [], [], []
    for item in spec["upper"]:
        if item in ("bypass", "decoupling"):
            mim(BYPASS, x + 0.6, y - 11.3)
            rect("Metal5", x + 2.0, y, x + 4.0, y + 8.0)
            if item == "bypass":
                rect("TopMetal1", x + 2.0, y, x + 4.0, y + 8.0)
                bypass.append((x + 0.6, x + 0.6 + BYPASS))
            else:
                decoupling = x + 0.6 + BYPASS / 2
            x += pitch
        elif item == "dump":
            cx = x + 4.0
            cx = min([(a + b) / 2 for a, b in zip(units, units[1:]) if (a + b) / 2 >= cx] or [cx])
            npn(cx, y, 1)
            rect("Metal2", cx - 0.3, 2.0, cx + 0.3, y - 0.6)
            dumps.append(cx)
            x = cx + 4.0
        else:
            cx, end = x + 3.35, x + 3.35 + (item - 1) * 1.85
            assert first - 3 < cx - 0.925 and end + 0.925 < last + 3, "common-base device off the collector band"
            npn(cx, y, item)
            rect("Metal3", cx - 0.925, y - 0.785, end + 0.925, y + 0.77)
            cuts("Metal2", cx - 0.925, y - 0.785, end + 0.925, y + 0.77)
            cuts("Metal3", cx - 0.925, y - 0.785, end + 0.925, y + 0.77)
            rect("Metal4", cx - 0.925, 5.0, end + 0.925, y + 0.77)

            rect("Metal1", cx - 0.975, y - 2.6, end + 0.975, y - 1.02)
            rect("Metal2", cx - 0.975, y - 2.6, end + 0.975, y - 2.0)
            cuts("Metal1", cx - 0.975, y - 2.6, end + 0.975, y - 2.0)
            cuts("Metal2", cx - 0.975, y - 2.6, end + 0.975, y - 2.0)
            cascodes.append((cx - 0.975, end + 0.975))
            x += ring(item) + 1.3
    report[f"stage{n}_bypass_um"] = [round(min(abs(a - b) for a in base for b in cap), 2) for base in cascodes
                                     for cap in [min(bypass, key=lambda cap: min(abs(a - b) for a in base for b in cap))]]

    # straps along the row: bases, collectors, bypass, ground, dump bases
    near = [edge for pair in bypass + cascodes for edge in pair]
    rect("Metal3", min(near), y - 2.6, max(near), y - 2.0)
    label("Metal3", f"CB{n}", cascodes[0][0] + 0.5, y - 2.3)
    ends = sorted([lanes[-1], min(edge for pair in bypass for edge in pair), max(edge for pair in bypass for edge in pair)])
    # one narrow Metal1 strap and a single stack join the collectors, because the interstage match
    # absorbs only a few femtofarads on C2 and every wider or higher strap adds its edges
    collectors = [a for a, _ in cascodes] + [d - 0.925 for d in dumps] + [b for _, b in cascodes] + [d + 0.925 for d in dumps]
    rect("Metal1", min(collectors), y + 1.2, max(collectors), y + 1.9)
    tap = (min(collectors) + max(collectors)) / 2 if spec["risers"] == "right" else max(collectors) - 1.2
    stack("Metal1", "TopMetal2", tap - 1.2, y + 1.2, tap + 1.2, y + 3.2)
    rect("Metal5", ends[0] - 1.4, y + 6.0, ends[-1] + 1.4, y + 8.0)
    rect("TopMetal1", min(lanes[2] - 1.0, ends[0] + 1.4), y + 6.0, max(lanes[2] + 1.0, ends[-1] - 1.4), y + 8.0)
    stack("Metal5", "TopMetal1", lanes[2] - 1.0, y + 6.0, lanes[2] + 1.0, y + 8.0)
    label("TopMetal1", f"CAS{n}", lanes[2], y + 7.0)
    label("Metal5", "GND", lanes[3], y + 7.0)
    rect("Metal1", min(dumps + [lanes[1]]) - 0.975, y - 1.26, max(dumps + [lanes[1]]) + 0.975, y - 1.02)
    stack("Metal1", "TopMetal1", lanes[1] - 1.0, y - 1.8, lanes[1] + 1.0, y + 0.2)
    rect("TopMetal1", min(lanes[1], decoupling) - 1.0, y - 1.8, max(lanes[1], decoupling) + 1.0, y + 0.2)

    # risers to the channel
    land(f"S{n}", lanes[0], 2.3, "Metal5")
    land(f"D{n}", lanes[1], y - 0.8, "Metal5")
    land(f"CAS{n}", lanes[2], y + 7.0, "Metal5")
    land("GND", lanes[3], y + 7.0, "Metal5")
    report[f"stage{n}_row_um"] = round(last - first + 6.7, 2)
    return {"first": first, "last": last, "y_cap": y_cap, "lanes": lanes, "top": y + 8.0,
            "collector": (tap, y + 1.2, y + 3.2), "right": max(last + 3.75, x, max(lanes) + 0.6)}


MIM_MOST = 70.0


def bank(caps, x_left, x_right, y_top, shelf_gap=4.0):
    x, y, depth, shelf = x_left, y_top, 0.0, 0
    for net, area in caps:
        count = math.ceil(area / MIM_MOST ** 2)
        side = snap(math.sqrt(area / count))
        cols = count if count <= 2 else math.ceil(count / 2)
        rows = math.ceil(count / cols)
        width, height = cols * (side + 2.0), rows * (side + 2.0)
        if x + width > x_right:
            x, y, depth, shelf = x_left, y - depth - shelf_gap, 0.0, shelf + 1
        for k in range(count):
            left, cell_top = x + (k % cols) * (side + 2.0), y - 1.0 - (k // cols) * (side + 2.0)
            mim(side, left + 1.0, cell_top - side - 1.0)
            rect("TopMetal1", left, cell_top - side - 2.0, left + side + 2.0, cell_top)
            rect("Metal5", left, cell_top - side - 2.0, left + side + 2.0, cell_top)
        rect("Metal5", x_left - 3.0, y - 1.0, x + width, y + 1.0)
        riser = x + 3.0
        while any(abs(riser - other) < 5.0 for other in risers):
            riser += 1.0
        cuts("TopMetal1", riser - 1.2, y - 5.0, riser + 1.2, y - 1.0)
        land(net, riser, y - 5.0, "TopMetal2")
        x += width + shelf_gap
        depth = max(depth, height + 2.6)
    rect("Metal5", x_left - 4.2, y - 1.0, x_left - 3.0, y_top + 1.0)
    land("GND", x_left - 3.6, y_top, "Metal5")
    return y - depth


def build(path):
    y_ch = min(-4.6 - BALLAST[2] - 2.0, -4.6 - REFERENCE_BALLAST[2] - 0.6) - 2.0
    names = [name for name in TRACKS if not name.islower()]
    names += [f"{block}.{name}" for block in ("cas1", "cas2") for name in TRACKS if name.islower()]
    for k, name in enumerate(names):
        tracks[name] = {"y": y_ch - 0.5 - 1.5 * k, "xs": []}
    y_rows = y_ch - 1.5 * len(names) - 1.0

    # stages
    first = stage(STAGES[0], 0.0)
    second = stage(STAGES[1], first["right"] + 10.0)
    right = second["right"] + 3.0
    y_top = first["top"] + 2.0

    # bias rows below the channel, then the capacitor bank
    x = bias_row(CASCODE, 2.0, y_rows, "cas1")
    x = bias_row(MIRROR, x + 4.0, y_rows, "mirror")
    bias_row(CASCODE, x + 4.0, y_rows, "cas2")
    lowest = y_rows - max(item[2] for item in CASCODE + MIRROR if item[0] in ("rhigh", "rppd", "rsil")) - 3.0
    unit = BYPASS ** 2
    caps = ([("cas1." + net if net.islower() else "CAS1", m * unit) for net, m in CASCODE_CAPS] + [(net, m * unit) for net, m in MIRROR_CAPS]
            + [("cas2." + net if net.islower() else "CAS2", m * unit) for net, m in CASCODE_CAPS] + [(net, m * unit) for net, m in SUPPLY_CAPS])
    bottom = bank(caps, 6.0, right, lowest - 4.0) - 3.0

    # ports below, on TopMetal2
    for net in PORTS_BELOW:
        x = min(tracks[net]["xs"]) - 8.0
        while any(abs(x - other) < 5.0 for other in risers):
            x += 1.0
        land(net, x, bottom, "TopMetal2")
        label("TopMetal2", net, x, bottom + 1.0)

    # channel tracks
    for name, track in tracks.items():
        if track["xs"]:
            rect("Metal4", min(track["xs"]) - 1.3, track["y"] - 0.3, max(track["xs"]) + 1.3, track["y"] + 0.3)
    label("Metal4", "GND", min(tracks["GND"]["xs"]), tracks["GND"]["y"])

    # radio-frequency ports
    rect("TopMetal1", -2.0, first["y_cap"], first["first"], -0.5)
    label("TopMetal1", "B1", -1.0, first["y_cap"] / 2 - 0.25)
    feed = second["lanes"][-1] + 2.6
    rect("TopMetal1", feed - 1.2, second["y_cap"], second["first"], -0.5)
    stack("TopMetal1", "TopMetal2", feed - 1.2, second["y_cap"], feed + 1.2, -0.5)
    rect("TopMetal2", feed - 1.2, second["y_cap"], feed + 1.2, y_top)
    label("TopMetal2", "B3", feed, y_top - 1.0)
    tap, low, high = first["collector"]
    rect("TopMetal2", tap - 1.2, low, tap + 1.2, y_top)
    label("TopMetal2", "C2", tap, y_top - 1.0)
    feeds = {"B1": first["first"] + 2.0, "C2": y_top - low, "B3": y_top - second["y_cap"] / 2 + second["first"] - feed}
    end, low, high = second["collector"]
    rect("TopMetal2", end - 1.2, low, right, high)
    label("TopMetal2", "C4", right - 1.0, (low + high) / 2)

    feeds["C4"] = right - end
    report["rf_feeds_um"] = {key: round(value, 1) for key, value in feeds.items()}
    layout.write(path)
    box = top.dbbox()
    report["size_um"] = (round(box.width(), 1), round(box.height(), 1))
    for key, value in report.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
