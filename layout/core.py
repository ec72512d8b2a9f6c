import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "core.gds")

# STACK
# The schematic's switch and cascode are split into these repeated instances (spice/sw.spice)
SWITCH = dict(w=500, l=0.13, ng=100, count=2, gap=1.0)
CASCODE = dict(w=1200, l=0.45, ng=60, count=2, gap=3.4)
DECAP = (80, 40)                         # xdec1 to xdec8, the kit's MIM stops at 5625 um2

# DRIVER
# Sizes and nets come from spice/drv.spice; the shunt capacitor's size comes from spice/sw.spice.
# The on-time limit is outside the core: its output enters on the lim track, the NAND3's third input.
NMOS_ORDER = ["xc3n", "xc2n", "xc1n", "xgn3", "xgn2", "xgn1"]
PMOS_ORDER = ["xc3p", "xc2p", "xc1p", "xgp1", "xgp2", "xgp3"]
TRACKS = [("out", 2.0), ("vdrv", 2.0), ("vss", 2.0), ("en", 0.5), ("s2", 1.0), ("s1", 0.6),
          ("s0", 0.5), ("g1", 0.5), ("g2", 0.5), ("lim", 0.5), ("in", 0.5)]
BAR = {"xc3p": 2.5, "xc3n": 2.5, "xc2p": 1.0, "xc2n": 1.0}   # drain bar height, um

# FLOORPLAN, um from the axis and from the bottom of the vss spine
COLUMN = 1.5                             # vss column, each side of the axis
AXIS = 2.7                               # shunt plates to the vss spine, Metal2 to Metal5
X_DEV = 4.0
VSS_TOP = 12.0
MID_GAP = 1.6                            # row top to the next spine
Y_SWITCH = VSS_TOP + MID_GAP
# Inside the rows the fingers cross the gate straps on Metal2 and Metal3, so the straps are Metal1
# alone and widen under the spine beside their row.
GATE_STRAP = 3.5
SPINE = 6.0
FEED = 3.0                               # vdrv feeds on Metal4
D_SPINE = 6.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
PIN = {"M3": (30, 2), "TM1": (126, 2)}
TEXT = {"M3": (30, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
# cut size, space, enclosure below, enclosure above
CUT_RULE = {"V1": (0.19, 0.29, 0.05, 0.05), "V2": (0.19, 0.29, 0.05, 0.05),
            "V3": (0.19, 0.29, 0.05, 0.05), "V4": (0.19, 0.29, 0.05, 0.05),
            "TV1": (0.42, 0.42, 0.1, 0.42)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                             snap(max(x0, x1)), snap(max(y0, y1))))


def cut_array(cell, cut, x0, y0, x1, y1, margin, margin_y=None):
    size, space, _, _ = CUT_RULE[cut]
    pitch = size + space
    margin_y = margin if margin_y is None else margin_y
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin_y - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {cut} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Metal on every level from lower to upper over one box, with full cut arrays."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    counts = {}
    for name in levels:
        rect(cell, name, x0, y0, x1, y1)
    for name in levels[:-1]:
        cut = CUTS[name]
        _, _, below, above = CUT_RULE[cut]
        counts[cut] = cut_array(cell, cut, x0, y0, x1, y1, max(below, above))
    return counts


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} not found")
    return cell


def place(parent, child, x, y):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.each())),
                  key=lambda b: b.left)


# SCHEMATIC SIZES
def subckt_devices(name):
    text = open(os.path.join(ROOT, "spice", f"{name}.spice")).read()
    body = text.split(f".subckt {name}", 1)[1].split(".ends", 1)[0]
    devices = {}
    for line in body.splitlines():
        line = line.split("$", 1)[0]
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        nodes = [w for w in words[1:] if "=" not in w]
        devices[words[0]] = dict(nodes=nodes[:-1], model=nodes[-1], params=params)
    return devices


def micro(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


# DRIVER DEVICE
def small_device(cell, device, x0, y0, bar):
    """A driver MOS with the gate strap above, the source strip over the channel and the drain bar
    below. Returns the stubs (net, y0, y1, x_right) that run left to the tracks."""
    d, g, s = device["nodes"][:3]
    w = micro(device["params"]["w"])
    l = micro(device["params"]["l"])
    ng = int(device["params"].get("ng", "1"))
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[device["model"]]
    master = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    place(cell, master, x0, y0)
    finger = w / ng
    stripes = [b for b in boxes(master, "M1") if b.height() > finger * 0.9]
    polys = boxes(master, "GatPoly")
    sources, drains = stripes[0::2], stripes[1::2]

    # gate strap
    px0, px1 = polys[0].left - 0.1, polys[-1].right + 0.1
    rect(cell, "GatPoly", x0 + px0, y0 + finger + 0.18, x0 + px1, y0 + finger + 0.54)
    count = max(1, int((px1 - px0 - 0.14 - 0.16) / 0.34) + 1)
    left = (px0 + px1 - (count - 1) * 0.34 - 0.16) / 2
    for i in range(count):
        cx = x0 + left + i * 0.34
        rect(cell, "Cont", cx, y0 + finger + 0.28, cx + 0.16, y0 + finger + 0.44)
    middle = (px0 + px1) / 2
    gx0 = x0 + min(left - 0.05, middle - 0.2)
    gx1 = x0 + max(left + (count - 1) * 0.34 + 0.21, middle + 0.2)
    rect(cell, "M1", gx0, y0 + finger + 0.23, gx1, y0 + finger + 0.49)
    cut_array(cell, "V1", gx0, y0 + finger + 0.23, gx1, y0 + finger + 0.49, 0.05, 0.035)
    stubs = [(g, y0 + finger + 0.16, y0 + finger + 0.56, gx1)]

    # source strip
    top = finger - 0.1
    for stripe in sources:
        cx = x0 + stripe.center().x
        rect(cell, "M1", cx - 0.105, y0 + 0.08, cx + 0.105, y0 + top - 0.03)
        cut_array(cell, "V1", cx - 0.105, y0 + 0.08, cx + 0.105, y0 + top - 0.03, 0.0, 0.05)
    sx0, sx1 = x0 + sources[0].center().x - 0.15, x0 + sources[-1].center().x + 0.15
    rect(cell, "M2", sx0, y0 + 0.05, sx1, y0 + top)
    stubs.append((s, y0 + 0.05, y0 + top, sx1))

    # drain bar
    for stripe in drains:
        rect(cell, "M1", x0 + stripe.left, y0 - 0.25, x0 + stripe.right, y0 + 0.01)
    bx0 = x0 + min(drains[0].left, drains[0].center().x - 0.2)
    bx1 = x0 + max(drains[-1].right, drains[-1].center().x + 0.2)
    rect(cell, "M1", bx0, y0 - 0.25 - bar, bx1, y0 - 0.25)
    rect(cell, "M2", bx0, y0 - 0.25 - bar, bx1, y0 - 0.25)
    cut_array(cell, "V1", bx0, y0 - 0.25 - bar, bx1, y0 - 0.25, 0.05)
    stubs.append((d, y0 - 0.25 - bar, y0 - 0.25, bx1))
    return stubs, y0 + finger + 0.56, x0 + master.dbbox().right


# STACK ROW
def power_row(cell, kind, spec, y0):
    """One row of repeated multi-finger instances. Every source and drain stripe carries its own
    metal2 and metal3 finger, sources down into the spine below and drains up into the one above."""
    finger = spec["w"] / spec["ng"]
    master = pcell(kind, w=f"{spec['w']}u", l=f"{spec['l']}u", ng=spec["ng"])
    active = max(boxes(master, "Activ"), key=lambda b: b.width())
    stripes = [b for b in boxes(master, "M1") if b.height() > finger * 0.9]
    polys = boxes(master, "GatPoly")
    pitch = stripes[1].center().x - stripes[0].center().x
    metal2 = 0.25 if pitch < 0.6 else 0.3         # the cascode keeps wide gaps between d and mid
    origins = [X_DEV + i * (active.width() + spec["gap"]) for i in range(spec["count"])]
    x_end = origins[-1] + active.width()
    vias = [0, 0]                                  # source side, drain side
    strap = [(finger + 0.23, finger + 0.23 + GATE_STRAP), (-0.23 - GATE_STRAP, -0.23)]

    for x in origins:
        place(cell, master, x, y0)

        # poly bars at both ends of the fingers
        px0, px1 = x + polys[0].left, x + polys[-1].right
        for low, high in ((finger + 0.18, finger + 0.54), (-0.54, -0.18)):
            rect(cell, "GatPoly", px0, y0 + low, px1, y0 + high)
            count = int((px1 - px0 - 0.14 - 0.16) / 0.34) + 1
            left = (px0 + px1 - (count - 1) * 0.34 - 0.16) / 2
            for i in range(count):
                cx = left + i * 0.34
                rect(cell, "Cont", cx, y0 + low + 0.1, cx + 0.16, y0 + low + 0.26)

        # metal2 and metal3 fingers
        for index, stripe in enumerate(stripes):
            cx = x + stripe.center().x
            rect(cell, "M1", cx - 0.105, y0, cx + 0.105, y0 + finger)
            vias[index % 2] += cut_array(cell, "V1", cx - 0.105, y0, cx + 0.105, y0 + finger,
                                         0.0, 0.05)
            stack(cell, "M2", "M3", cx - metal2 / 2, y0, cx + metal2 / 2, y0 + finger)
            if index % 2 == 0:
                low, high = y0 - MID_GAP - 0.5, y0
            else:
                low, high = y0 + finger, y0 + finger + MID_GAP + 0.5
            for metal in ("M2", "M3"):
                rect(cell, metal, cx - metal2 / 2, low, cx + metal2 / 2, high)

    # metal1 gate straps, run on past the row to the driver
    # Over each instance a strap is as wide as its share of the row's gate current.
    gate_straps = [(y0 + low, y0 + high) for low, high in strap]
    for index, x in enumerate(origins):
        width = (index + 1) / spec["count"] * GATE_STRAP
        x0 = x - spec["gap"] if index else X_DEV - 0.5
        for low, high in strap:
            low, high = (low, low + width) if low > 0 else (high - width, high)
            rect(cell, "M1", x0, y0 + low, x + active.width(), y0 + high)
    return dict(x_end=x_end, gate_straps=gate_straps, top=y0 + finger, vias=vias,
                stripes=len(stripes) * spec["count"], metal2=metal2, finger=finger)


# HALF
half = layout.create_cell("core_half")

# stack rows and spines
switch_row = power_row(half, "nmos", SWITCH, Y_SWITCH)
x_end = switch_row["x_end"]
mid0 = switch_row["top"] + MID_GAP
mid1 = mid0 + SPINE
y_cascode = mid1 + MID_GAP + 0.4
cascode_row = power_row(half, "nmosHV", CASCODE, y_cascode)
d0 = cascode_row["top"] + MID_GAP
d1 = d0 + D_SPINE

stack(half, "M2", "M4", X_DEV - 1.0, mid0, x_end + 0.5, mid1)
stack(half, "M2", "TM1", X_DEV - 1.0, d0, x_end + 0.5, d1)

# substrate taps under the three spines, clear of the gate straps
for y in (1.5, mid0 + 2.7, d0 + 2.7):
    tap = pcell("ptap1", w=f"{snap(x_end - 2.0)}u", l="1u")
    place(half, tap, 2.0, y)
    rect(half, "M1", 0.0, y + 0.08, 2.4, y + 0.92)
rect(half, "M1", 0.0, 0.0, COLUMN, d0 + 2.0)
for x in range(6, int(x_end) - 4, 8):
    stack(half, "M1", "M2", x, 1.58, x + 1.5, 2.42)

# driver tracks
track_x = {}
x = x_end + 3.0
for net, width in TRACKS:
    track_x[net] = (x, x + width)
    x += width + 0.6
channel_end = x
column_x = channel_end + 1.0

# driver devices
devices = subckt_devices("drv")
stubs = []
rights = []


def device_column(names, y):
    """Stack the named driver devices upwards from y; returns the top."""
    for name in names:
        bar = BAR.get(name, 0.35)
        y += 0.25 + bar
        more, y, right = small_device(half, devices[name], column_x, y, bar)
        stubs.extend(more)
        rights.append(right)
        y += 0.5
    return y


nmos_top = device_column(NMOS_ORDER, Y_SWITCH + 0.6)

# pmos group in one well with its tap on vdrv
well0 = nmos_top + 1.5
well1 = device_column(PMOS_ORDER, nmos_top + 2.5) + 0.5
column_right = max(rights) + 1.0

# nmos tap, tied into the vss spine
tap = pcell("ptap1", w="1u", l=f"{snap(nmos_top - 1.5)}u")
place(half, tap, column_right + 1.0, 1.5)
ntap = pcell("ntap1", w="1u", l=f"{snap(well1 - well0 - 2.0)}u")
place(half, ntap, column_right + 1.0, well0 + 1.0)
rect(half, "NWell", column_x - 1.0, well0, column_right + 2.5, well1)

# stubs to the tracks, out through the track's own Metal2 and vias
for net, low, high, right in stubs:
    left = track_x[net][0]
    rect(half, "M2", left, low, right, high)
    if net != "out":
        cut_array(half, "V2", left, low, track_x[net][1], high, 0.05)

# gate straps to the driver and to vdrv
# Both switch straps land on one block at the out track, clear of the vss and mid spines.
for row, net in ((switch_row, "out"), (cascode_row, "vdrv")):
    for low, high in row["gate_straps"]:
        rect(half, "M1", x_end, low, track_x[net][1], high)
for low, high in cascode_row["gate_straps"]:
    stack(half, "M1", "M3", track_x["vdrv"][0], low, track_x["vdrv"][1], high)
landing_top = switch_row["gate_straps"][0][1]
stack(half, "M1", "M3", x_end + 0.75, VSS_TOP + 0.25, track_x["out"][1], landing_top)

# tracks, out on Metal2 as well up to the pmos stub, vss on Metal4 as well down from the last nmos
for net, (left, right) in track_x.items():
    bottom = 0.0 if net == "vss" else VSS_TOP + 0.6
    rect(half, "M3", left, bottom, right, well1)
out_top = max(high for net, low, high, right in stubs if net == "out")
vss_top = min(high for net, low, high, right in stubs if net == "vss")
rect(half, "M2", track_x["out"][0], landing_top, track_x["out"][1], out_top)
cut_array(half, "V2", track_x["out"][0], landing_top + 0.3, track_x["out"][1], out_top, 0.05)
rect(half, "M4", track_x["vss"][0], 0.0, track_x["vss"][1], vss_top)
cut_array(half, "V3", track_x["vss"][0], VSS_TOP + 0.3, track_x["vss"][1], vss_top, 0.05)

# decoupling, four a side, bottom plates on the vss spine
decap_w, decap_l = DECAP
decap = pcell("cmim", w=f"{decap_w}u", l=f"{decap_l}u")
decap_x = column_right + 5.0
for k in range(4):
    place(half, decap, decap_x + 0.6, VSS_TOP + k * (decap_l + 1.2))
vdrv_bar = (decap_x - 2.4, decap_x - 0.6)
top = VSS_TOP + 4 * (decap_l + 1.2) - 0.6
for k in range(4):
    y0 = VSS_TOP + k * (decap_l + 1.2)
    rect(half, "TM1", vdrv_bar[0] - 0.4, y0 + 0.22, decap_x + 0.6 + 2.0, y0 + decap_l - 0.22)
rect(half, "TM1", vdrv_bar[0] - 0.4, VSS_TOP + 1.6, vdrv_bar[1] + 0.4, top + 4.0)
stack(half, "M4", "TM1", vdrv_bar[0], VSS_TOP + 1.6, vdrv_bar[1], top)

# vdrv feeds on metal4 from the decoupling bar to the vdrv track and the well tap
# The first runs over the last pmos's source and takes its current straight up to the bar.
source_low, source_high, source_right = next(stub[1:] for stub in stubs if stub[0] == "vdrv")
feeds = [(source_low + source_high - FEED) / 2, (well0 + well1 - FEED) / 2, well1 - 1.5 - FEED,
         nmos_top - 10.0, Y_SWITCH + 20.0]
for y in feeds:
    rect(half, "M4", track_x["vdrv"][0], y, vdrv_bar[1], y + FEED)
    stack(half, "M3", "M4", track_x["vdrv"][0], y, track_x["vdrv"][1], y + FEED)
for y in feeds[:3]:
    stack(half, "M1", "M4", column_right + 1.1, y, column_right + 1.9, y + FEED)
stack(half, "M2", "M4", column_x, feeds[0], source_right, feeds[0] + FEED)

# vdrv across both halves on top metal 1
rect(half, "TM1", 0.0, top + 1.0, vdrv_bar[1] + 0.4, top + 4.0)

# vss spine across the whole half, on every level under the stack
right_edge = decap_x + 0.6 + decap_w + 0.6
stack(half, "M2", "M5", 0.0, 0.0, right_edge, VSS_TOP)
stack(half, "M5", "TM1", 0.0, 0.0, x_end + 0.5, VSS_TOP)
shunt_y = d1 + 1.7
shunt_w, shunt_l = (micro(subckt_devices("sw")["xcs"]["params"][key]) for key in ("w", "l"))
# The column's vias keep clear of the spine's and of the mirrored half's.
for metal in ("M2", "M3", "M4", "M5"):
    rect(half, metal, 0.0, 0.0, AXIS, shunt_y + shunt_l + 0.6)
stack(half, "M2", "M5", 0.15, VSS_TOP + 0.3, AXIS, shunt_y + shunt_l + 0.6)
stack(half, "M1", "M2", column_right + 1.1, 1.6, column_right + 1.9, 2.4)

# shunt capacitor above the drain spine, top plate joined to it on top metal 1
shunt = pcell("cmim", w=f"{shunt_w:g}u", l=f"{shunt_l:g}u")
place(half, shunt, 0.8, shunt_y)
rect(half, "TM1", 0.8 + 0.22, d0, 0.8 + shunt_w - 0.22, shunt_y + 2.0)

# STRAP RESISTANCE
# Sheet and via resistances are the kit's typical values (parasitics/itf/sg13g2_typ.itf).
# Current enters evenly along a finger or a spine and leaves at one end (R/3), or at its
# middle (R/12). The fingers are metal2 and metal3 in parallel; the via2 arrays along them and
# the arrays inside the spines are taken as ideal.
SPINE_SHEET = 1 / (4 / 0.088 + 1 / 0.018)


def finger_path(row, side):
    metal = 0.044 * (row["finger"] / 3 + MID_GAP) / row["metal2"] / (row["stripes"] / 2)
    return metal + 9.0 / row["vias"][side]


spine_length = x_end - X_DEV
straps = {
    "vss spine, to the axis": SPINE_SHEET * spine_length / (3 * VSS_TOP),
    "switch sources": finger_path(switch_row, 0),
    "switch drains": finger_path(switch_row, 1),
    "cascode sources": finger_path(cascode_row, 0),
    "cascode drains": finger_path(cascode_row, 1),
    "drain spine, to its middle": SPINE_SHEET * spine_length / (12 * D_SPINE),
}
for name, value in straps.items():
    print(f"strap {name}: {1000 * value:.1f} mohm")
print(f"strap total: {1000 * sum(straps.values()):.1f} mohm a side")

# Off the drain path: the shunt plates' common-mode current, and each row's two Metal1 gate
# straps (0.110 ohm/sq), fed from the driver end. With the inner half at half width a strap
# has 3/8 of its full-width end-to-end resistance, against 1/3 for a uniform one.
axis = 0.088 / 4 * (shunt_y - 0.6 - VSS_TOP) / (2 * AXIS)
gate = 0.110 * (x_end + 0.75 - X_DEV + 0.5) / GATE_STRAP * 3 / 8 / 2
print(f"strap shunt plates to the vss spine: {1000 * axis:.1f} mohm")
print(f"strap gate straps, each row: {1000 * gate:.1f} mohm a side")

# TOP
top_cell = layout.create_cell("core")
top_cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0)))
top_cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90)))


def label(name, metal, x, y, port=True):
    spec = PIN[metal] if port else TEXT[metal]
    index = layout.layer(*spec)
    if port:
        top_cell.shapes(index).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top_cell.shapes(index).insert(pya.DText(name, x, y))


label("vss", "M3", 0.0, VSS_TOP / 2)
label("vdrv", "TM1", 0.0, top + 2.5)
for side, sign in (("n", 1), ("p", -1)):
    label(f"d{side}", "M3", sign * (x_end / 2), (d0 + d1) / 2)
    label(f"in{side}", "M3", sign * sum(track_x["in"]) / 2, VSS_TOP + 1.0)
    label(f"drv_en_{side}", "M3", sign * sum(track_x["en"]) / 2, VSS_TOP + 1.0)
    label(f"lim_{side}", "M3", sign * sum(track_x["lim"]) / 2, VSS_TOP + 1.0)
    label(f"g{side}", "M3", sign * sum(track_x["out"]) / 2, VSS_TOP + 1.0, port=False)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top_cell.dbbox()
print(f"core: {bbox.width():.1f} x {bbox.height():.1f} um, wrote {OUT}")
