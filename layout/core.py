#!/usr/bin/env python3
# ==============================================================================
# core.py  layout of the core, drawn from the kit's PCells
# ==============================================================================

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

# ==============================================================================
# Unit tables
# ==============================================================================

# ---- output row: one cascode over each slot, pair B mirrors pair A ----
CE_NX       = 4
CASCODE_NX  = 8
REPLICA_NX  = 1
SLOT        = ["ce", "replica", "ce"]
PAIR_A      = "p n n p p n n p"
PAIR_GAP    = 4.0      # at each pair's centre line, for the neutralization caps
CENTRE_GAP  = 4.0      # between the pairs

# ---- tails: net, units, w, l, bypass cap ----
TAILS = [
    ("ta", 8, "4u", "2.13u", "30u"),
    ("tr", 2, "4u", "2.13u", "15u"),
    ("tb", 8, "4u", "2.13u", "30u"),
]

# ---- neutralization: base to opposite collector ----
NEUTRAL_W = "4.6u"

# ---- detector row: p and n detector units, r dummy units ----
DETECTOR    = "r p r n r n r p p r n r n r p r"
DETECTOR_NX = 1

# ---- bias row, left and right of the detector ----
# npn: Nx, (collector, base, emitter); rppd: (w, l), (first, second), rotated
BIAS_LEFT = [
    ("npn",  "qf",   8,               ("vcc", "vbref", "vbf")),
    ("rppd", "rpd",  ("2u", "2.04u"), ("vbf", "gnd"), False),
    ("rppd", "riso", ("2u", "1.3u"),  ("vbf", "vbo"), False),
    ("rppd", "rbd",  ("2u", "0.65u"), ("vbf", "vbd"), False),
    ("npn",  "qt",   8,               ("vbf", "vbo", "tt")),
    ("rppd", "rt",   ("2u", "1.1u"),  ("tt", "gnd"), False),
    ("rppd", "rbp",  ("1u", "19u"),   ("dtp", "idet"), True),
]
BIAS_RIGHT = [
    ("rppd", "rbn",  ("1u", "19u"),   ("dtn", "idet"), True),
    ("rppd", "rdc",  ("2u", "6u"),    ("dc", "vcc"), False),
    ("rppd", "rxd",  ("1u", "18u"),   ("xd", "vcc"), True),
    ("rppd", "roff", ("1u", "0.5u"),  ("idet", "xd"), True),
    ("npn",  "qdd",  4,               ("xd", "xd", "vbf")),
]
BASE_CHAIN = ("2u", "1.3u", ["vbf", "rb1", "rb2", "rb3", "rb4", "rb5", "rb6", "rb7", "rb"])

# ---- capacitors: w, top plate, its channel, bottom plate, its channel ----
CAP_TOP = [("cca", "30u", "vcas", "strap", "gnd", "top_gnd")]
CAP_BIAS_LEFT = [
    ("cbd", "35u", "vbd", "bias", "gnd", "bottom_gnd"),
    ("cbf", "20u", "vbf", "bias", "gnd", "bottom_gnd"),
    ("cnd", "20u", "idet", "bias", "gnd", "bottom_gnd"),
]
CAP_DETECTOR = [        # left of the centre line, mirrored to the right
    ("cdp1", "12u", "dp", None, "dtp", "bias"),
    ("cdp2", "3u", "dtp", "bias", "gnd", "bottom_gnd"),
]
CAP_MIRRORED = {"cdp1": ("cdn1", "dn", "dtn"), "cdp2": ("cdn2", "dtn", "gnd")}
CAP_BIAS_RIGHT = [
    ("cdc", "35u", "dc", "bias", "gnd", "bottom_gnd"),
    ("crb", "35u", "rb", "bias", "gnd", "bottom_gnd"),
]

# ---- channels, tracks from top to bottom; nets on one line share it ----
CHANNELS = {
    "top_gnd":    [["gnd"]],
    "out":        [["oan", "obn"], ["oap", "obp"]],
    "mid":        [["ma_n", "mb_n"], ["ma_p", "mb_p"], ["repc"]],
    "base":       [["ta", "tb"], ["tr"], ["rb"], ["inp"], ["inn"]],
    "ground":     [["gnd"]],
    "bias":       [["vcc"], ["vbref", "xd"], ["vbf"], ["tt", "dc"], ["vbo"],
                   ["dtp"], ["dtn"], ["idet"], ["rb1"], ["vbd", "rb"]],
    "bottom_gnd": [["gnd"]],
}
TRACK_WIDTH = {"oap": 3.0, "oan": 3.0, "obp": 3.0, "obn": 3.0, "gnd": 3.0,
               "ma_p": 1.5, "ma_n": 1.5, "mb_p": 1.5, "mb_n": 1.5,
               "inp": 1.2, "inn": 1.2, "ta": 3.0, "tb": 3.0, "tr": 1.5, "vbo": 1.5,
               "vbf": 1.2, "vcc": 1.2}
TRACK_GAP     = {"base": 2.0, "mid": 2.0, "out": 1.5}   # elsewhere 0.6
CHANNEL_EDGE  = 1.0

# ---- bands from top to bottom ----
BANDS = ["top_gnd", "cap_top", "out", "cascode", "mid", "ce", "base", "tail",
         "ground", "bias_row", "bias", "cap_bias", "bottom_gnd"]

# ---- cascode bases on a Metal5 strap over their row, local y span ----
# The strap keeps vcas out of the channel, where its crossings with the
# cascode emitters added about 60 fF to each ma_ and mb_ net.
STRAPS = {"vcas": ("cascode", -2.4, -0.9)}

# ---- nets joined at the sides ----
RISERS = {"gnd": ("left", "right"), "rb": ("right",)}

PORTS = ["inp", "inn", "dp", "dn", "oap", "oan", "obp", "obn", "vbo", "vbd",
         "vbref", "vcas", "idet", "repc", "vcc", "gnd"]

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYER = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "M1": (8, 0), "V1": (19, 0),
         "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
         "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25),
        "TM1": (126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUT    = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4"}
SPACE  = {"M1": 0.25, "M2": 0.25, "M3": 0.25, "M4": 0.25, "M5": 0.3, "TM1": 1.7}

VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.29, 0.06
TOPVIA_SIZE, TOPVIA_SPACE = 0.42, 0.42
TM1_WIDTH  = 1.64
STUB_WIDTH = 0.36
FINGER     = 1.85
GRID       = 0.005

# ==============================================================================
# Drawing helpers
# ==============================================================================

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layers = {name: layout.layer(*spec) for name, spec in LAYER.items()}
texts = {name: layout.layer(*spec) for name, spec in TEXT.items()}
drawn = {name: [] for name in list(LAYER)}


def um(value):
    return float(value.rstrip("u")) if isinstance(value, str) else float(value)


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(layer, area, net=None):
    area = box(area.left, area.bottom, area.right, area.top)
    top.shapes(layers[layer]).insert(area)
    drawn[layer].append((area, net))
    return area


def clear(layer, area, net):
    margin = SPACE[layer]
    grown = area.enlarged(margin - 0.001, margin - 0.001)
    for shape, other in drawn[layer]:
        if grown.overlaps(shape):
            # a shape of the same net must join, since a near miss is a notch
            if other != net or not (area.overlaps(shape) or area.touches(shape)):
                return False
    return True


def cuts(layer, area, size, space, enclosure):
    width = area.width() - 2 * enclosure
    height = area.height() - 2 * enclosure
    columns = int((width + space) // (size + space) + 1e-9)
    rows = int((height + space) // (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise RuntimeError(f"no room for {layer} in {area}")
    x0 = snap(area.center().x - (columns * size + (columns - 1) * space) / 2)
    y0 = snap(area.center().y - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            top.shapes(layers[layer]).insert(box(x, y, x + size, y + size))


def via(lower, area, net):
    upper = METALS[METALS.index(lower) + 1]
    rect(lower, area, net)
    rect(upper, area, net)
    cuts(CUT[lower], area, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)


def stack(lower, upper, area, net):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via(METALS[index], area, net)


def label(layer, name, x, y):
    top.shapes(texts[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def shapes_of(cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [item.shape().dbbox().transformed(item.dtrans())
            for item in cell.begin_shapes_rec(index) if not item.shape().is_text()]


# ==============================================================================
# Parts: placed PCells with their terminals
# ==============================================================================

class Terminal:
    def __init__(self, net, layer, pads, strip=None):
        self.net, self.layer, self.pads, self.strip = net, layer, pads, strip


def orientation(rotation, mirror, x=0.0, y=0.0):
    if mirror:
        return db.DTrans(2, True, db.DVector(snap(x), snap(y)))
    return db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))


class Part:
    def __init__(self, cell, terminals, extent, body):
        self.cell, self.local_terminals = cell, terminals
        self.local_extent, self.body = extent, body
        self.rotation, self.mirror = 0, False

    def orient(self, rotation=0, mirror=False):
        self.rotation, self.mirror = rotation, mirror
        return self

    def span(self):
        turned = orientation(self.rotation, self.mirror)
        shift = -self.body.transformed(turned).center().y
        return self.local_extent.transformed(turned).moved(db.DVector(0, shift))

    def place(self, x, y):
        turned = orientation(self.rotation, self.mirror)
        y -= self.body.transformed(turned).center().y
        self.trans = orientation(self.rotation, self.mirror, x, y)
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.terminals = [Terminal(t.net, t.layer, [p.transformed(self.trans) for p in t.pads],
                                   t.strip.transformed(self.trans))
                          for t in self.local_terminals]
        return self


def npn(nx, nets):
    cell = pcell("npn13G2", {"Nx": nx})
    pins = sorted(shapes_of(cell, (8, 2)), key=lambda b: b.bottom)
    base_strip, collector_strip = pins[0], pins[-1]
    emitter_strip = shapes_of(cell, (10, 0))[0]
    fingers = [k * FINGER for k in range(nx)]
    half = STUB_WIDTH / 2
    collector = [box(x - half, collector_strip.bottom + 0.03, x + half, collector_strip.bottom + 0.58)
                 for x in fingers]
    # Base and emitter stubs take alternate fingers, 1.5 um apart, since at the
    # minimum spacing their coupling put about 40 fF from inp to the tail.
    base = [box(x + 0.6 - half, base_strip.bottom - 0.49, x + 0.6 + half, base_strip.top - 0.06)
            for x in fingers[::2]]
    emitter_x = [x + 0.6 for x in fingers[1::2]] if nx > 1 else [-0.6]
    emitter = [box(x - half, -0.55, x + half, 0.55) for x in emitter_x]
    terminals = [Terminal(nets[0], "M1", collector, collector_strip),
                 Terminal(nets[1], "M1", base, base_strip),
                 Terminal(nets[2], "M2", emitter, emitter_strip)]
    extent = db.DBox()
    for shape in shapes_of(cell, (14, 0)):
        extent += shape
    return Part(cell, terminals, extent, box(-0.1, -0.1, 0.1, 0.1))


def rppd(w, l, nets):
    cell = pcell("rppd", {"w": w, "l": l})
    width, length = um(w), um(l)
    count = max(1, round(width / 2.0))
    low = [0.02 + (k + 0.5) * (width / 2 - 0.12) / count for k in range(count)]
    high = [width / 2 + 0.1 + (k + 0.5) * (width / 2 - 0.12) / count for k in range(count)]
    half = STUB_WIDTH / 2
    first = Terminal(nets[0], "M1", [box(x - half, -0.6, x + half, -0.13) for x in low],
                     box(0.02, -0.43, width - 0.02, -0.13))
    second = Terminal(nets[1], "M1", [box(x - half, length + 0.13, x + half, length + 0.6) for x in high],
                      box(0.02, length + 0.13, width - 0.02, length + 0.43))
    return Part(cell, [first, second], box(-0.2, -0.61, width + 0.2, length + 0.61),
                box(0, 0, width, length))


def rppd_rotated(w, l, nets):
    cell = pcell("rppd", {"w": w, "l": l})
    width, length = um(w), um(l)
    first = Terminal(nets[0], "M1", [box(0.02, -0.6, width - 0.02, -0.13)],
                     box(0.02, -0.43, width - 0.02, -0.13))
    second = Terminal(nets[1], "M1", [box(0.02, length + 0.13, width - 0.02, length + 0.6)],
                      box(0.02, length + 0.13, width - 0.02, length + 0.43))
    return Part(cell, [first, second], box(-0.2, -0.61, width + 0.2, length + 0.61),
                box(0, 0, width, length))


class Cap:
    def __init__(self, name, w, top_net, top_channel, bottom_net, bottom_channel):
        self.name, self.width = name, um(w)
        self.top_net, self.top_channel = top_net, top_channel
        self.bottom_net, self.bottom_channel = bottom_net, bottom_channel
        self.cell = pcell("cmim", {"w": w, "l": w})

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        self.plate = box(self.x - 0.6, self.y - 0.6, self.x + self.width + 0.6, self.y + self.width + 0.6)
        self.top_plate = box(self.x + 0.41, self.y + 0.41, self.x + self.width - 0.41, self.y + self.width - 0.41)
        if not (clear("M5", self.plate, self.bottom_net) and clear("TM1", self.top_plate, self.top_net)):
            return False
        self.instance = top.insert(db.DCellInstArray(self.cell.cell_index(),
                                                     db.DTrans(db.DVector(self.x, self.y))))
        drawn["M5"].append((self.plate, self.bottom_net))
        drawn["TM1"].append((self.top_plate, self.top_net))
        return True

    def remove(self):
        drawn["M5"].remove((self.plate, self.bottom_net))
        drawn["TM1"].remove((self.top_plate, self.top_net))
        self.instance.delete()


# ==============================================================================
# Placement of the rows
# ==============================================================================

def unit_width(nx):
    return (nx - 1) * FINGER + 6.6


slots = PAIR_A.split()
slot_width = sum(unit_width(CE_NX if kind == "ce" else REPLICA_NX) for kind in SLOT)
pair_width = len(slots) * slot_width + PAIR_GAP
middle = pair_width + CENTRE_GAP / 2
pair_centre = {"a": pair_width / 2, "b": 2 * middle - pair_width / 2}
rows = {"cascode": [], "ce": [], "tail": [], "bias_row": []}


def slot_left(index):
    return index * slot_width + (PAIR_GAP if index >= len(slots) // 2 else 0)


def output_nets(pair, side):
    collector = {"a": "oa", "b": "ob"}[pair] + side
    middle_net = {"a": "ma_", "b": "mb_"}[pair] + side
    tail = {"a": "ta", "b": "tb"}[pair]
    base = "in" + side
    return collector, middle_net, tail, base


def add(row, part, x, mirror=False):
    rows[row].append((part.orient(0, mirror), 2 * middle - x if mirror else x))


# ---- output units, replica units and cascodes ----
for pair in ("a", "b"):
    for index, side in enumerate(slots):
        collector, middle_net, tail, base = output_nets(pair, side)
        left = slot_left(index)
        for kind in SLOT:
            nx = CE_NX if kind == "ce" else REPLICA_NX
            nets = (middle_net, base, tail) if kind == "ce" else ("repc", "rb", "tr")
            add("ce", npn(nx, nets), left + 3.3, pair == "b")
            left += unit_width(nx)
        centre = slot_left(index) + slot_width / 2
        cascode = npn(CASCODE_NX, (collector, "vcas", middle_net))
        add("cascode", cascode, centre - (CASCODE_NX - 1) * FINGER / 2, pair == "b")

# ---- tail units either side of their bypass cap ----
tail_centre = {"ta": pair_centre["a"], "tr": middle, "tb": pair_centre["b"]}
tail_caps = []
for net, units, w, l, cap_w in TAILS:
    pitch = um(w) + 1.0
    cap = Cap("c" + net, cap_w, net, "base", "gnd", "ground")
    cap_span = cap.width + 3.2
    left = tail_centre[net] - cap_span / 2 - (units // 2) * pitch
    for k in range(units):
        x = left + k * pitch + (cap_span if k >= units // 2 else 0) + 0.5
        rows["tail"].append((rppd(w, l, ("gnd", net)), x))
    tail_caps.append((cap, tail_centre[net] - cap.width / 2))


# ---- bias row, detector on the centre line ----
def bias_part(item, rotation):
    kind, name, size, nets = item[:4]
    if kind == "npn":
        return npn(size, nets)
    if item[4]:
        return rppd_rotated(size[0], size[1], nets).orient(rotation)
    return rppd(size[0], size[1], nets)


units = DETECTOR.split()
detector_nets = {"p": ("dc", "dtp", "vbo"), "n": ("dc", "dtn", "vbo"), "r": ("dc", "idet", "rb1")}
pitch = unit_width(DETECTOR_NX)
start = middle - len(units) * pitch / 2
for k, kind in enumerate(units):
    mirror = k >= len(units) / 2
    x = start + (len(units) - 1 - k if mirror else k) * pitch + 3.3
    add("bias_row", npn(DETECTOR_NX, detector_nets[kind]), x, mirror)

BIAS_GAP = 1.5
right = start + len(units) * pitch + BIAS_GAP
for item in BIAS_RIGHT:
    part = bias_part(item, 3)
    span = part.span()
    rows["bias_row"].append((part, right - span.left))
    right += span.width() + BIAS_GAP
chain_w, chain_l, chain = BASE_CHAIN
for k in range(len(chain) - 1):
    nets = (chain[k], chain[k + 1]) if k % 2 == 0 else (chain[k + 1], chain[k])
    part = rppd(chain_w, chain_l, nets)
    rows["bias_row"].append((part, right - part.span().left))
    right += part.span().width() + 0.6

left = start - BIAS_GAP
for item in reversed(BIAS_LEFT):
    part = bias_part(item, 1)
    span = part.span()
    rows["bias_row"].append((part, left - span.right))
    left -= span.width() + BIAS_GAP

# ==============================================================================
# Vertical stack of bands
# ==============================================================================

top_caps = [Cap(*entry) for entry in CAP_TOP]
bias_caps_left = [Cap(*entry) for entry in CAP_BIAS_LEFT]
bias_caps_right = [Cap(*entry) for entry in CAP_BIAS_RIGHT]
detector_caps = [Cap(*entry) for entry in CAP_DETECTOR]
mirror_caps = []
for name, w, top_net, top_channel, bottom_net, bottom_channel in CAP_DETECTOR:
    twin, twin_top, twin_bottom = CAP_MIRRORED[name]
    mirror_caps.append(Cap(twin, w, twin_top, top_channel, twin_bottom, bottom_channel))
cap_rows = {"cap_top": top_caps, "tail": [cap for cap, x in tail_caps],
            "cap_bias": bias_caps_left + bias_caps_right + detector_caps}

track_y = {}
band_top = {}
row_origin = {}
y = 0.0
for band in BANDS:
    band_top[band] = y
    if band in CHANNELS:
        y -= CHANNEL_EDGE
        for level in CHANNELS[band]:
            width = max(TRACK_WIDTH.get(net, 0.8) for net in level)
            for net in level:
                track_y[(band, net)] = (y - width, y)
            y -= width + TRACK_GAP.get(band, 0.6)
        y += TRACK_GAP.get(band, 0.6) - CHANNEL_EDGE
    elif band in cap_rows:
        height = max(cap.width for cap in cap_rows[band]) + 1.2
        row_origin[band] = y - 1.0 - height / 2
        y -= height + 2.0
    else:
        spans = [part.span() for part, x in rows[band]]
        high = max(span.top for span in spans)
        low = min(span.bottom for span in spans)
        row_origin[band] = y - 1.0 - high
        y = row_origin[band] + low - 1.0

for band in ("cascode", "ce", "bias_row"):
    rows[band] = [part.place(x, row_origin[band]) for part, x in rows[band]]
tail_top = band_top["tail"] - 1.0
rows["tail"] = [part.place(x, tail_top - part.span().top) for part, x in rows["tail"]]
# ==============================================================================
# Wiring: pins to tracks
# ==============================================================================

ROW_CHANNELS = {"cascode": ("out", "mid"), "ce": ("mid", "base"),
                "tail": ("base", "ground"), "bias_row": ("ground", "bias")}
track_x = {}


def reach(channel, net, x):
    span = track_x.setdefault((channel, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def channel_of(row, net):
    above, below = ROW_CHANNELS[row]
    if (above, net) in track_y:
        return above, "up"
    if (below, net) in track_y:
        return below, "down"
    raise RuntimeError(f"net {net} of row {row} has no track next to it")


def connect(row, terminal):
    channel, direction = channel_of(row, terminal.net)
    low, high = track_y[(channel, terminal.net)]
    for pad in terminal.pads:
        if direction == "up":
            if terminal.layer == "M1":
                via("M1", pad, terminal.net)
            stub = rect("M2", box(pad.left, pad.bottom, pad.right, high), terminal.net)
            cuts("V2", box(pad.left, low, pad.right, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
        else:
            stack(terminal.layer, "M4", pad, terminal.net)
            stub = rect("M4", box(pad.left, low, pad.right, pad.top), terminal.net)
            cuts("V3", box(pad.left, low, pad.right, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
        reach(channel, terminal.net, stub.left)
        reach(channel, terminal.net, stub.right)


# The inner nodes of the replica's base resistor are joined pin to pin on Metal1.
chain_nets = set(chain[2:-1])
for net in chain_nets:
    ends = sorted((terminal for part in rows["bias_row"] for terminal in part.terminals
                   if terminal.net == net), key=lambda terminal: terminal.strip.left)
    first, second = ends
    rect("M1", box(first.strip.left, first.strip.bottom, second.strip.right, first.strip.top), net)

strap_x = {}
for row in ROW_CHANNELS:
    for part in rows[row]:
        for terminal in part.terminals:
            if STRAPS.get(terminal.net, ("",))[0] == row:
                for pad in terminal.pads:
                    stack(terminal.layer, "M5", pad, terminal.net)
                    strap_x.setdefault(terminal.net, []).extend([pad.left, pad.right])
            elif terminal.net not in chain_nets:
                connect(row, terminal)

for net, (row, low, high) in STRAPS.items():
    track_y[("strap", net)] = (row_origin[row] + low, row_origin[row] + high)
    rect("M5", box(min(strap_x[net]) - 0.5, row_origin[row] + low,
                   max(strap_x[net]) + 0.5, row_origin[row] + high), net)

# ==============================================================================
# Capacitor landings
# ==============================================================================


def landing_fits(cap, plate_net, channel, x):
    low, high = track_y[(channel, plate_net)]
    if channel == "strap":
        return clear("TM1", box(x - TM1_WIDTH / 2, low - 0.45, x + TM1_WIDTH / 2, cap.top_plate.top), plate_net)
    island = box(x - 0.5, (low + high) / 2 - 0.5, x + 0.5, (low + high) / 2 + 0.5)
    pad = box(x - 0.5, min(low, island.bottom), x + 0.5, max(high, island.top))
    if not clear("M4", pad, plate_net):
        return False
    if plate_net == cap.top_net:
        strap = box(x - TM1_WIDTH / 2, min(island.bottom - 0.25, cap.top_plate.bottom),
                    x + TM1_WIDTH / 2, max(island.top + 0.25, cap.top_plate.top))
        return clear("M5", island, plate_net) and clear("TM1", strap, plate_net) and \
            not island.overlaps(cap.plate.enlarged(0.3, 0.3))
    strap = box(x - 0.5, min(low, cap.plate.bottom), x + 0.5, max(high, cap.plate.top))
    return clear("M5", strap, plate_net)


def land(cap, plate_net, channel, preferred):
    if channel is None:
        return None
    if plate_net == cap.top_net:
        lowest, highest = cap.top_plate.left + TM1_WIDTH / 2, cap.top_plate.right - TM1_WIDTH / 2
    else:
        lowest, highest = cap.plate.left + 0.5, cap.plate.right - 0.5
    # Candidates step out from the preferred spot, to the left first on the right
    # of the centre line, so that mirrored caps land on mirrored spots.
    signs = (-1, 1) if preferred > middle else (1, -1)
    steps = int(max(abs(preferred - lowest), abs(highest - preferred)) / 0.05) + 1
    for k in range(steps):
        for sign in signs:
            x = snap(preferred + sign * k * 0.05)
            if lowest <= x <= highest and landing_fits(cap, plate_net, channel, x):
                return x
    return None


def draw_landing(cap, plate_net, channel, x):
    low, high = track_y[(channel, plate_net)]
    middle_y = (low + high) / 2
    if channel == "strap":
        rect("TM1", box(x - TM1_WIDTH / 2, low - 0.45, x + TM1_WIDTH / 2, cap.top_plate.top), plate_net)
        cuts("TV1", box(x - 0.5, low, x + 0.5, high), TOPVIA_SIZE, TOPVIA_SPACE, 0.1)
        return
    if plate_net == cap.top_net:
        island = box(x - 0.5, middle_y - 0.5, x + 0.5, middle_y + 0.5)
        rect("M5", island, plate_net)
        rect("M4", box(x - 0.5, min(low, island.bottom), x + 0.5, max(high, island.top)), plate_net)
        cuts("V4", island, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
        cuts("TV1", island, TOPVIA_SIZE, TOPVIA_SPACE, 0.1)
        rect("TM1", box(x - TM1_WIDTH / 2, min(island.bottom - 0.25, cap.top_plate.bottom),
                        x + TM1_WIDTH / 2, max(island.top + 0.25, cap.top_plate.top)), plate_net)
    else:
        rect("M5", box(x - 0.5, min(low, cap.plate.bottom), x + 0.5, max(high, cap.plate.top)), plate_net)
        rect("M4", box(x - 0.5, low, x + 0.5, high), plate_net)
        cuts("V4", box(x - 0.5, low, x + 0.5, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
    cuts("V3", box(x - 0.5, low, x + 0.5, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
    reach(channel, plate_net, x - 0.5)
    reach(channel, plate_net, x + 0.5)


def try_cap(cap, x, y, preferred):
    if not cap.place(x, y):
        return None
    found = []
    for net, channel in ((cap.top_net, cap.top_channel), (cap.bottom_net, cap.bottom_channel)):
        if channel is None:
            continue
        spot = land(cap, net, channel, preferred)
        if spot is None:
            cap.remove()
            return None
        found.append((net, channel, spot))
    return found


def finish_cap(cap, found):
    for net, channel, x in found:
        draw_landing(cap, net, channel, x)
    if cap.top_channel is None:
        label("TM1", cap.top_net, cap.top_plate.center().x, cap.top_plate.center().y)


def place_cap(cap, x, y, preferred, direction=1):
    for step in range(120):
        shift = direction * 0.5 * step
        found = try_cap(cap, x + shift, y, preferred + shift)
        if found is not None:
            finish_cap(cap, found)
            return cap.plate
    raise RuntimeError(f"no landing for {cap.name}")


def place_twins(cap, twin, x, y):
    for step in range(120):
        shift = -0.5 * step
        left = x + shift
        right = 2 * middle - left - cap.width
        found = try_cap(cap, left, y, left + cap.width / 2)
        if found is None:
            continue
        twin_found = try_cap(twin, right, y, right + cap.width / 2)
        if twin_found is None:
            cap.remove()
            continue
        finish_cap(cap, found)
        finish_cap(twin, twin_found)
        return cap.plate
    raise RuntimeError(f"no landing for {cap.name}")


# ---- tail bypass caps, landing off the pair's centre line ----
for cap, x in tail_caps:
    offset = slot_width / 2 - 3.3
    centre = x + cap.width / 2
    place_cap(cap, x, row_origin["tail"] - cap.width / 2, centre - offset if centre > middle else centre + offset)

# ---- neutralization over the output row, mirrored about each pair's centre ----
NEUTRAL_NETS = {"a": (("inp", "ma_n"), ("inn", "ma_p")), "b": (("inn", "mb_p"), ("inp", "mb_n"))}
neutral_w = um(NEUTRAL_W)
neutral_y = row_origin["ce"] + 0.225 - neutral_w / 2
for pair, (left_nets, right_nets) in NEUTRAL_NETS.items():
    centre = pair_centre[pair]
    for nets, x in ((left_nets, centre - 1.2 - neutral_w), (right_nets, centre + 1.2)):
        cap = Cap("cn", NEUTRAL_W, nets[0], "base", nets[1], "mid")
        found = try_cap(cap, x, neutral_y, centre)
        if found is None:
            raise RuntimeError(f"no landing for the neutralization cap at {x:.2f}")
        finish_cap(cap, found)

# ---- cascode base decoupling on the centre line ----
for cap in top_caps:
    place_cap(cap, middle - cap.width / 2, row_origin["cap_top"] - cap.width / 2, middle)

# ---- detector dividers mirrored about the centre line, then the other bias caps ----
cap_y = row_origin["cap_bias"]
edge = middle - 1.5
for cap, twin in zip(detector_caps, mirror_caps):
    plate = place_twins(cap, twin, edge - 0.6 - cap.width, cap_y - cap.width / 2)
    edge = plate.left - 2.0
for cap in bias_caps_left:
    plate = place_cap(cap, edge - 0.6 - cap.width, cap_y - cap.width / 2, edge - cap.width / 2, -1)
    edge = plate.left - 2.0
edge = max(twin.plate.right for twin in mirror_caps) + 2.0
for cap in bias_caps_right:
    plate = place_cap(cap, edge + 0.6, cap_y - cap.width / 2, edge + cap.width / 2)
    edge = plate.right + 2.0

# ==============================================================================
# Tracks, risers, substrate ties and labels
# ==============================================================================

everything = top.dbbox()
riser_x = {"left": everything.left - 2.0, "right": everything.right + 2.0}
riser_step = {"left": -3.0, "right": 3.0}
riser_width = {"gnd": 2.0, "rb": 0.8}
risers = []
for net in ("rb", "gnd"):
    for side in RISERS[net]:
        x = riser_x[side]
        riser_x[side] += riser_step[side]
        channels = [channel for (channel, name) in track_y if name == net]
        lows = [track_y[(channel, net)][0] for channel in channels]
        highs = [track_y[(channel, net)][1] for channel in channels]
        half = riser_width[net] / 2
        risers.append((net, box(x - half, min(lows), x + half, max(highs))))
        rect("M2", risers[-1][1], net)
        for channel in channels:
            low, high = track_y[(channel, net)]
            cuts("V2", box(x - half, low, x + half, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
            reach(channel, net, x - half)
            reach(channel, net, x + half)

for (channel, net), (left, right) in track_x.items():
    low, high = track_y[(channel, net)]
    rect("M3", box(left - 0.3, low, right + 0.3, high), net)

for channel, levels in CHANNELS.items():
    for level in levels:
        spans = sorted((track_x[(channel, net)], net) for net in level if (channel, net) in track_x)
        for (first, name), (second, other) in zip(spans, spans[1:]):
            if first[1] + 0.6 + 0.21 > second[0]:
                raise RuntimeError(f"tracks {name} and {other} overlap in {channel}")

for net, area in risers:
    if net != "gnd":
        continue
    y = area.bottom + 1.0
    while y + 1.2 < area.top - 1.0:
        x = area.center().x
        tie = box(x - 0.6, y, x + 0.6, y + 1.2)
        rect("Activ", tie)
        rect("pSD", tie.enlarged(0.15, 0.15))
        rect("M1", tie, net)
        cuts("Cont", tie, 0.16, 0.18, 0.07)
        cuts("V1", tie, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
        y += 12.0

for net in PORTS:
    spans = [(channel, span) for (channel, name), span in track_x.items() if name == net]
    if net in STRAPS:
        low, high = track_y[("strap", net)]
        label("M5", net, (min(strap_x[net]) + max(strap_x[net])) / 2, (low + high) / 2)
    if not spans:
        continue
    channel, (left, right) = spans[0]
    low, high = track_y[(channel, net)]
    label("M3", net, (left + right) / 2, (low + high) / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
area = top.dbbox()
print(f"core: {area.width():.1f} x {area.height():.1f} um, {len(list(top.each_inst()))} devices")
