"""Draw taivar_sensor: rows of kit devices, each row with a channel of Metal3 tracks above it."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

GRID = 0.005
LAYERS = {
    "active": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PIN_TEXT = (30, 25)
PIN_SHAPE = (30, 2)
PITCH = 0.5          # Metal3 tracks and Metal4 spines
WIRE = 0.2
VIA = 0.19
ITEM_GAP = 0.9
# The ramp nodes get two empty tracks on each side, since every fF on SENSE moves the target.
QUIET = ("SENSE", "reference")
QUIET_SPACE = 2.0
BOTTOM = "xreference_capacitor.bottom"
LOCAL = "xreference_capacitor."
TRIM_ORDER = (4, 2, 0, 1, 3)
# Bit 0's switches stand under its unit in the array's middle column.
TRIM_START = 28.0
# Column and rows of one bit's units, counted from the bottom row. Bits 3 and 4 stand point-symmetric about
# the middle column, the low bits nearest the switch channel and their switches.
ARRAY_COLUMNS = {(1, 4): 3, (2, 4): 4, (3, 4): 4, (4, 2): 2, (5, 1): 1, (6, 1): 0, (7, 1): 1, (8, 2): 2,
                 (9, 4): 4, (10, 4): 4, (11, 4): 3}
ARRAY_SIZE = (13, 5)
FIXED = (5, 1)
GROUP_GAP = 2.5
TAP_HEIGHT = 0.36
TAP_CLEARANCE = 0.6
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []          # (net, x, y, level) with level 1 for Metal1 pins and 5 for Metal5 pins
        self.m4 = []            # (x, y0, y1, net) of every vertical Metal4 wire

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, x, y, wide=0.26, tall=0.36):
        self.rect("m1", x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)

    def pin(self, net, x, y, level=1):
        self.pins.append((net, snap(x), snap(y), level))


# DEVICES

def variant_name(model, w, l, ng=None):
    name = f"{model}_w{w}_l{l}"
    return name + (f"_ng{ng}" if ng else "")


def um(text):
    return netlist.value(text) * 1e6


def fmt(v):
    return f"{round(v, 4):g}u"


class Placer:
    def __init__(self, drawing, geometry, devices_cell_library, kit_cells):
        self.d = drawing
        self.geometry = geometry
        self.library = devices_cell_library
        self.kit = kit_cells

    def reference(self, name, origin, rotation=0.0):
        self.d.cell.add(gdstk.Reference(self.library[name], (snap(origin[0]), snap(origin[1])), rotation=rotation))

    def mos(self, item, x, y):
        """Strips up, gate fingers joined by a poly bar above the active, gate contact to the right."""
        g = self.geometry[item["variant"]]
        self.reference(item["variant"], (x, y))
        strips = sorted({tuple(b) for b in g["metal1"]})
        right = max(b[2] for b in g["active"])
        top = max(b[3] for b in g["active"])
        gate_top = max(b[3] for b in g["poly"])
        nets = item["nets"]
        for k, (x0, y0, x1, y1) in enumerate(strips):
            net = nets["s"] if k % 2 == 0 else nets["d"]
            cx = (x0 + x1) / 2
            cy = y1 - 0.2 if y1 - y0 > 0.6 else (y0 + y1) / 2
            self.d.pad(x + cx, y + cy)
            self.d.pin(net, x + cx, y + cy)
        left = min(b[0] for b in g["poly"])
        self.d.rect("poly", x + left, y + gate_top, x + right + 0.48, y + gate_top + 0.30)
        cx, cy = x + right + 0.33, y + gate_top + 0.15
        self.d.square("cont", cx, cy, 0.16)
        self.d.pad(cx, cy)
        self.d.pin(nets["g"], cx, cy)
        return right + 0.5, max(top, gate_top + 0.33)

    def mos_turned(self, item, x, y):
        """A long single finger turned upright: source bar at the bottom, drain bar at the top."""
        g = self.geometry[item["variant"]]
        active = [b for b in g["active"] if b[2] - b[0] > 1][0]
        width = active[3]
        length = active[2]
        self.reference(item["variant"], (x + width, y), rotation=math.pi / 2)
        nets = item["nets"]
        strips = sorted({tuple(b) for b in g["metal1"]})
        bottom = (strips[0][0] + strips[0][2]) / 2
        top = (strips[-1][0] + strips[-1][2]) / 2
        self.d.pad(x + 0.5, y + bottom, 0.36, 0.26)
        self.d.pin(nets["s"], x + 0.5, y + bottom)
        self.d.pad(x + width - 0.5, y + top, 0.36, 0.26)
        self.d.pin(nets["d"], x + width - 0.5, y + top)
        poly = g["poly"][0]
        cy = y + poly[2] - 0.3
        self.d.rect("poly", x + width, cy - 0.15, x + width + 0.45, cy + 0.15)
        cx = x + width + 0.28
        self.d.square("cont", cx, cy, 0.16)
        self.d.pad(cx, cy)
        self.d.pin(nets["g"], cx, cy)
        return width + 0.45, length + 0.31

    def resistor(self, item, x, y):
        """A poly resistor laid along the row, contacts at both ends."""
        g = self.geometry[item["variant"]]
        bbox = g["bbox"]
        # Turned by -90 degrees: the body runs from x to x + l, the bar ends sit left and right.
        ox, oy = x - bbox[1], y + bbox[2]
        self.reference(item["variant"], (ox, oy), rotation=-math.pi / 2)
        heads = sorted({tuple(b) for b in g["metal1"]}, key=lambda b: b[1])
        for head, net in zip(heads, (item["nets"]["a"], item["nets"]["b"])):
            hx, hy = ox + (head[1] + head[3]) / 2, oy - (head[0] + head[2]) / 2
            self.d.pin(net, hx, hy)
        return bbox[3] - bbox[1], bbox[2] - bbox[0]

    def inverter(self, item, x, y):
        """Kit sg13g2_inv_1, its rails carried out to vias beside the cell."""
        ox, oy = x + 0.6, y + 0.22
        self.d.cell.add(gdstk.Reference(self.kit, (snap(ox), snap(oy))))
        nets = item["nets"]
        self.d.rect("m1", ox - 0.6, oy - 0.22, ox, oy + 0.22)
        self.d.pin(nets["vss"], ox - 0.35, oy)
        self.d.rect("m1", ox + 1.44, oy + 3.56, ox + 2.04, oy + 4.0)
        self.d.pin(nets["vdd"], ox + 1.79, oy + 3.78)
        self.d.pin(nets["a"], ox + 0.4675, oy + 1.685)
        self.d.pin(nets["y"], ox + 0.97, oy + 1.9)
        return 2.04 + 0.6, 4.4

    def tap_strip(self, x0, x1, y, kind, net, pin_x):
        self.d.rect("active", x0, y, x1, y + TAP_HEIGHT)
        if kind == "p":
            self.d.rect("psd", x0 - 0.1, y - 0.1, x1 + 0.1, y + TAP_HEIGHT + 0.1)
        count = int((x1 - x0 - 0.2) / 0.36)
        for k in range(count):
            self.d.square("cont", x0 + 0.18 + k * 0.36, y + TAP_HEIGHT / 2, 0.16)
        self.d.rect("m1", x0 + 0.05, y + 0.05, x0 + 0.18 + (count - 1) * 0.36 + 0.13, y + TAP_HEIGHT - 0.05)
        self.d.pad(pin_x, y + TAP_HEIGHT / 2)
        self.d.pin(net, pin_x, y + TAP_HEIGHT / 2)


DRAW = {"mos": Placer.mos, "turned": Placer.mos_turned, "resistor": Placer.resistor, "inverter": Placer.inverter}


def place_row(placer, groups, y, x=0.0):
    """Groups left to right from x; a MOS or resistor group gets tap strips at its bottom and top. Returns the
    row's top."""
    laid = []
    for group in groups:
        taps = group.get("taps")
        start = x
        x += 1.6 if taps else 0.0
        device_y = y + (TAP_HEIGHT + TAP_CLEARANCE + 0.3 if taps else 0.0)
        height = 0.0
        for item in group["items"]:
            advance, tall = DRAW[item["kind"]](placer, item, x, device_y)
            height = max(height, tall)
            x += advance + ITEM_GAP
        laid.append((group, start, x - ITEM_GAP + 0.4, device_y + height))
        x += GROUP_GAP
    row_top = max(top for _, _, _, top in laid)
    top_tap = row_top + TAP_CLEARANCE
    for group, x0, x1, _ in laid:
        if not group.get("taps"):
            continue
        kind, net = group["taps"]
        placer.tap_strip(x0, x1, y, kind, net, x0 + 0.3)
        placer.tap_strip(x0, x1, top_tap, kind, net, x0 + 0.8)
        if kind == "n":
            placer.d.rect("nwell", x0 - 0.5, y - 0.5, x1 + 0.5, top_tap + TAP_HEIGHT + 0.5)
    return top_tap + TAP_HEIGHT + 0.5


# CAPACITOR ARRAY

def place_array(placer, slots, y0, shield_tracks):
    """Units on a grid. Each column holds one bit's units from the bottom row up, and the bit's Metal4 lane runs
    up the column's middle under its own bottom plates, with a Via4 in each plate's lower margin, so a lane
    faces nothing but its own plates. Every top plate joins one TopMetal1 comb, which is TOP. Dummies have both
    plates on TOP. The fixed part's VSS lane stands alone in the gap left of its span."""
    d = placer.d
    pitch_x, pitch_y, gap = 7.65, 4.0, 5.0
    columns = max(c for c, _ in slots) + 1
    rows = max(r for _, r in slots) + 1
    top = y0 + 1.0 + rows * pitch_y
    for (c, r), slot in sorted(slots.items(), key=lambda s: (s[0][0], s[0][1])):
        if slot is None:
            continue
        cx = gap + c * pitch_x + 1.325
        cy = y0 + 1.0 + r * pitch_y + 1.325
        g = placer.geometry[slot["variant"]]
        mim = g["mim"][0]
        size = mim[2] - mim[0]
        if slot.get("span"):
            cx += slot["span"][0] * pitch_x / 2
            cy += slot["span"][1] * pitch_y / 2
        ox, oy = cx - size / 2, cy - size / 2
        placer.reference(slot["variant"], (ox, oy))
        plate_bottom = oy - 0.6
        if slot["net"] is None:
            d.rect("m5", ox - 0.6, plate_bottom - 0.7, ox + size + 0.6, plate_bottom)
            d.square("tv1", cx, plate_bottom - 0.3, 0.42)
            continue
        if slot.get("span"):
            # TopMetal1 over the whole fixed part, joined to the comb's teeth over it
            left = cx - slot["span"][0] * pitch_x / 2 - 1.325
            d.rect("tm1", left, oy - 0.6, left + slot["span"][0] * pitch_x + 2.65, oy + size + 0.6)
            lx = c * pitch_x + gap / 2
            ty = plate_bottom + 0.5
            d.rect("m5", lx - 0.15, ty - 0.2, ox, ty + 0.2)
            d.square("v4", lx, ty, VIA)
            d.rect("m4", lx - 0.15, ty - 0.2, lx + 0.15, ty + 0.2)
            d.pin(slot["net"], lx, ty, level=5)
            continue
        d.square("v4", cx, plate_bottom + 0.3, VIA)
        d.rect("m4", cx - 0.15, plate_bottom + 0.1, cx + 0.15, plate_bottom + 0.5)
        d.pin(slot["net"], cx, plate_bottom + 0.3, level=5)
    width = gap + columns * pitch_x
    for ty in shield_tracks:
        d.rect("m3", 0.2, ty - WIRE / 2, width, ty + WIRE / 2)
    for c in range(columns):
        cx = gap + c * pitch_x + 1.325
        d.rect("tm1", cx - 1.325, y0 - 0.2, cx + 1.325, top + 2.3)
    d.rect("tm1", 0.2, top + 0.5, width - 4.0 + 2.65, top + 2.3)
    d.rect("m5", 0.3, top + 0.8, 1.5, top + 2.0)
    d.square("tv1", 0.9, top + 1.4, 0.42)
    d.square("v4", 0.9, top + 1.4, VIA)
    return (0.9, top + 1.4), top + 2.3, width


# WIRING

def wire(d, channels):
    """Each pin climbs (Metal2) or falls (Metal4) to its net's Metal3 track; Metal4 spines join a net's tracks."""
    tracks = {}
    lanes = {}
    for index, (y0, pins, slots) in enumerate(channels):
        for net, slot in sorted(slots.items(), key=lambda s: s[1]):
            tracks.setdefault(net, []).append([index, y0 + 0.4 + slot * PITCH, [p[1] for p in pins if p[0] == net]])
        for net, x, y, level in pins:
            ty = tracks[net][-1][1]
            if level == 1:
                d.square("v1", x, y, VIA)
                low, high = min(y, ty) - 0.145, max(y, ty) + 0.145
                if high - low < 0.75:
                    high = low + 0.75
                d.rect("m2", x - WIRE / 2, low, x + WIRE / 2, high)
                d.square("v2", x, ty, VIA)
            elif (x, ty) not in lanes or lanes[(x, ty)] < y:
                lanes[(x, ty)] = y
                d.rect("m4", x - WIRE / 2, ty - 0.145, x + WIRE / 2, y + 0.145)
                d.m4.append((x, ty - 0.145, y + 0.145, net))
                d.square("v3", x, ty, VIA)
    for net, entries in sorted(tracks.items()):
        if len(entries) > 1:
            y0, y1 = entries[0][1] - 0.145, entries[-1][1] + 0.145
            xs = sorted(x for e in entries for x in e[2])
            x = spine_place(d, xs[len(xs) // 2], y0, y1, net)
            d.rect("m4", x - WIRE / 2, y0, x + WIRE / 2, y1)
            d.m4.append((x, y0, y1, net))
            for e in entries:
                d.square("v3", x, e[1], VIA)
                e[2].append(x)
        for _, y, xs in entries:
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if x1 - x0 < 0.8:
                x1 = x0 + 0.8
            d.rect("m3", x0, y - WIRE / 2, x1, y + WIRE / 2)
    return tracks


def track_slots(pins):
    """Track of each net in a channel, the quiet nets with two empty tracks below them."""
    nets = sorted({p[0] for p in pins}, key=lambda n: (n not in QUIET, n))
    return {net: k + 2 * sum(1 for q in nets[:k + 1] if q in QUIET) for k, net in enumerate(nets)}


def trim_slots(pins):
    """Tracks of the switch channel. Nets that stay among the switches share tracks where they do not overlap,
    then come the reference node and the bottom plates, bit 4 nearest the array, each between two TOP shield
    tracks (`shield_slots`) with an empty track either side.

    An off bit's bottom plate sits on the reference node, so its track must not run beside another bit's or VSS."""
    nets = {p[0] for p in pins}
    bottoms = sorted((n for n in nets if n.startswith(BOTTOM)), reverse=True)
    slots = {}
    spans = {n: (min(p[1] for p in pins if p[0] == n) - 0.8, max(p[1] for p in pins if p[0] == n) + 0.8)
             for n in nets}
    # VSS and the nets that leave the channel have tracks of their own, since a spine can stretch a track
    # beyond its pins.
    alone = sorted(n for n in nets - set(bottoms) - {"reference"} if not n.startswith(LOCAL))
    alone.remove("VSS")
    rows = [math.inf] * (len(alone) + 1)
    slots["VSS"] = 0
    slots.update({net: k + 1 for k, net in enumerate(alone)})
    for net in sorted(nets - set(bottoms) - set(slots) - {"reference"}, key=lambda n: spans[n]):
        x0, x1 = spans[net]
        for k, end in enumerate(rows):
            if end < x0:
                rows[k] = x1
                slots[net] = k
                break
        else:
            slots[net] = len(rows)
            rows.append(x1)
    slots["reference"] = len(rows) + 1
    for k, net in enumerate(reversed(bottoms)):
        slots[net] = len(rows) + 5 + 6 * k
    return slots


def shield_slots(slots):
    bottoms = sorted(v for n, v in slots.items() if n.startswith(BOTTOM))
    return [v - 3 for v in bottoms] + [bottoms[-1] + 3]


def spine_space(net, other):
    return QUIET_SPACE if net != other and (net in QUIET or other in QUIET) else 0.45


def spine_place(d, want, y0, y1, net=None):
    for step in range(4000):
        for x in (want + step * 0.05, want - step * 0.05):
            x = snap(x)
            if all(abs(x - ux) >= spine_space(net, other) or uy1 < y0 - 0.3 or uy0 > y1 + 0.3
                   for ux, uy0, uy1, other in d.m4):
                return x
    raise RuntimeError("no room for a Metal4 spine")


# FLOORPLAN

def mos_item(device, variant_of, pieces=1, dummy=None, turned=False):
    p = device["parameters"]
    w, l, ng = um(p["w"]), um(p["l"]), int(p.get("ng", "1"))
    if ng % pieces:
        raise ValueError(f"{device['name']}: {ng} fingers do not split into {pieces}")
    piece_ng = ng // pieces
    d, g, s, b = device["nets"]
    variant = variant_of(device["model"], fmt(w / pieces), fmt(l), piece_ng)
    nets = {"d": d, "g": g, "s": s, "b": b}
    if dummy:
        nets = {k: dummy for k in nets}
    return {"kind": "turned" if turned else "mos", "name": device["name"], "variant": variant, "nets": nets}


def floorplan(devices, variant_of):
    by_name = {d["name"]: d for d in devices}

    def item(name, **options):
        return mos_item(by_name[name], variant_of, **options)

    def pieces(name, count, **options):
        return [item(name, pieces=count, **options) for _ in range(count)]

    def centroid(a, b, pattern, dummy, **options):
        count = pattern.count("A")
        first = pieces(a, count, **options)
        second = pieces(b, count, **options)
        ends = item(a, pieces=count, dummy=dummy, **options)
        row = [dict(ends)]
        for letter in pattern:
            row.append(first.pop() if letter == "A" else second.pop())
        return row + [dict(ends)]

    def comparator(prefix, switches):
        n = lambda names: [item(prefix + x) for x in names]  # noqa: E731
        resistors = [resistor_item(by_name[prefix + x], variant_of) for x in ("xr1", "xr2", "xrf")]
        inverter = by_name[prefix + "xo"]
        rows = {
            "loads": [
                {"taps": ("p", "VSS"), "items": n(["xm7", "xm8", "xf1", "xn1", "xc1", "xf2", "xn2", "xc2", "xf3",
                                                   "xn3"])},
                {"taps": ("p", "VSS"), "items": resistors},
                {"items": [inverter_item(inverter)]},
            ],
            "pair": [
                {"taps": ("p", "VSS"), "items": switches},
                {"taps": ("n", prefix + "tail1"),
                 "items": centroid(prefix + "xm1", prefix + "xm2", "ABBA", prefix + "tail1")},
                {"taps": ("n", prefix + "ca"), "items": n(["xk1"])},
                {"taps": ("n", prefix + "cb"), "items": n(["xk2"])},
                {"taps": ("n", prefix + "tail2"), "items": n(["xm5", "xm6"])},
            ],
            "stages": [{"taps": ("n", "VDD"), "items": n(["xt2", "xs1", "xs2", "xh1", "xp1", "xh2", "xp2", "xh3",
                                                         "xp3", "xc3"])}],
            "tail": [{"taps": ("n", "VDD"), "items": n(["xt1"])}],
        }
        return rows

    # The devices on SENSE stand next to the pair, to keep its track short.
    leaks = [item(f"xsense_leak{k}b") for k in range(5)] + [item("xsense_ramp.xreset")]
    leaks += [item(f"xsense_leak{k}a") for k in range(5)]
    sense = comparator("xsense_comparator.", leaks)
    reference = comparator("xreference_comparator.", [item("xreference_ramp.xreset")])
    ramps = [
        {"taps": ("n", "VDD"), "items": centroid("xsense_ramp.xsource", "xreference_ramp.xsource",
                                                 "ABBAABBAABBA", "VDD", turned=True)},
    ]
    # Each bit's two bottom-plate contacts sit inside its four switches, so no two bits' risers stand side by side.
    switches = [item(f"xreference_capacitor.x{name}") for k in TRIM_ORDER
                for name in (f"short{k}a", f"short{k}b", f"ground{k}a", f"ground{k}b")]
    inverters = [inverter_item(by_name[f"xreference_capacitor.xinvert{k}"]) for k in TRIM_ORDER]
    trim = [{"taps": ("p", "VSS"), "items": switches}, {"items": inverters}]
    # SENSE's parasitic adds to the target itself, so its pair sits next to the ramps.
    return [sense["loads"], sense["stages"], sense["tail"], sense["pair"], ramps,
            reference["pair"], reference["tail"], reference["stages"], reference["loads"], trim]


def resistor_item(device, variant_of):
    p = device["parameters"]
    return {"kind": "resistor", "name": device["name"], "variant": variant_of(device["model"], p["w"], p["l"]),
            "nets": {"a": device["nets"][0], "b": device["nets"][1]}}


def inverter_item(device):
    y, a, vdd, vss = device["nets"]
    return {"kind": "inverter", "name": device["name"], "nets": {"y": y, "a": a, "vdd": vdd, "vss": vss}}


def array_slots(devices, variant_of):
    """Whole columns of one bit from the bottom row up, point-symmetric about the array's middle column for bits
    3 and 4, mirrored about it for bits 1 and 2 in the bottom rows, bit 0 in the middle of the bottom row under
    the fixed part, and dummies in every other slot."""
    units = {}
    main = None
    for d in devices:
        if d["model"] != "cap_cmim":
            continue
        variant = variant_of("cap_cmim", d["parameters"]["w"], d["parameters"]["l"])
        top, bottom = d["nets"]
        if bottom == "VSS":
            main = {"variant": variant, "net": "VSS", "span": (2, 3), "top": top}
        else:
            units.setdefault(int(bottom[len(BOTTOM):]), []).append({"variant": variant, "net": bottom})
    slots = {}
    for (c, rows), bit in ARRAY_COLUMNS.items():
        for r in range(rows):
            slots[(c, r)] = units[bit].pop()
    left = [bit for bit, found in units.items() if found]
    if left:
        raise ValueError(f"no slot for units of bits {left}")
    dummy_variant = variant_of("cap_cmim", "1.23u", "1.23u")
    fixed = {(c, r) for c in range(FIXED[0], FIXED[0] + 3) for r in range(FIXED[1], FIXED[1] + 4)}
    for c in range(ARRAY_SIZE[0]):
        for r in range(ARRAY_SIZE[1]):
            if (c, r) not in slots and (c, r) not in fixed:
                slots[(c, r)] = {"variant": dummy_variant, "net": None}
    slots[FIXED] = main
    return slots


def build(root, out):
    ports, devices = netlist.sensor_devices(root)
    devices = [d for d in devices if d["model"] != "cparasitic"]
    variants = {}

    def variant_of(model, w, l, ng=None):
        name = variant_name(model, w, l, ng)
        variants[name] = {"model": model, "w": w, "l": l} | ({"ng": ng} if ng else {})
        return name

    rows = floorplan(devices, variant_of)
    slots = array_slots(devices, variant_of)
    return ports, rows, slots, variants


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--variants", action="store_true", help="only write the device variants for the PCell step")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    ports, rows, slots, variants = build(args.root, out)
    top_net = next(s["top"] for s in slots.values() if s.get("top"))
    if args.variants:
        json.dump(variants, open(out / "variants.json", "w"), indent=1)
        return
    library = {c.name: c for c in gdstk.read_gds(str(out / "devices.gds")).cells}
    kit = {c.name: c for c in gdstk.read_gds(KIT_CELLS).cells}
    geometry = json.load(open(out / "devices.json"))
    d = Drawing("taivar_sensor")
    placer = Placer(d, geometry, library, kit["sg13g2_inv_1"])
    channels = []
    y = 0.0
    for row in rows:
        before = len(d.pins)
        channel = place_row(placer, row, y, TRIM_START if row is rows[-1] else 0.0)
        pins = d.pins[before:]
        assigned = trim_slots(pins) if row is rows[-1] else track_slots(pins)
        channels.append([channel, pins, assigned])
        if row is rows[-1]:
            shield_tracks = [channel + 0.4 + k * PITCH for k in shield_slots(assigned)]
            y = shield_tracks[-1] + 1.2
        else:
            y = channel + 0.8 + (max(assigned.values()) + 1) * PITCH
    before = len(d.pins)
    top_pin, top, width = place_array(placer, slots, y + 1.0, shield_tracks)
    # The shield tracks join the comb's wire down the array's left edge.
    for ty in shield_tracks:
        d.square("v3", top_pin[0], ty, VIA)
    channels[-1][1] = channels[-1][1] + d.pins[before:] + [(top_net, top_pin[0], top_pin[1], 5)]
    tracks = wire(d, [tuple(c) for c in channels])
    for port in ports:
        if port in tracks:
            _, ty, xs = tracks[port][0]
            x = (min(xs) + max(xs)) / 2
        else:
            x, ty = -3.0, 0.5 + ports.index(port) * 1.0
            d.rect("m3", x - 0.4, ty - WIRE / 2, x + 0.4, ty + WIRE / 2)
        d.cell.add(gdstk.Label(port, (snap(x), snap(ty)), layer=PIN_TEXT[0], texttype=PIN_TEXT[1]))
        d.cell.add(gdstk.rectangle((snap(x - 0.1), snap(ty - 0.1)), (snap(x + 0.1), snap(ty + 0.1)),
                                   layer=PIN_SHAPE[0], datatype=PIN_SHAPE[1]))
    lib = gdstk.Library("taivar_sensor", unit=1e-6, precision=1e-9)
    lib.add(d.cell, *d.cell.dependencies(True))
    lib.write_gds(str(out / "taivar_sensor.gds"))
    x0, y0 = d.cell.bounding_box()[0]
    x1, y1 = d.cell.bounding_box()[1]
    print(f"taivar_sensor {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(d.pins)} pins")


if __name__ == "__main__":
    main()
