#!/usr/bin/env python3
# ==============================================================================
# core.py  layout of the core, drawn from the kit's PCells
# ==============================================================================

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder, so two builds at once would remove each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="core_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

# ==============================================================================
# Unit tables
# ==============================================================================

# ---- output row: groups of four units under one cascode ----
UNIT_NX     = 1
CASCODE_NX  = 2
PITCH       = 6.3
GROUP       = ["ce", "replica", "ce", "ce", "replica", "ce"]
PAIR_A      = "p n n p n p p n"   # equal first and second moments of p and n
EXTRA_AT    = ()             # a replica unit before these groups
CENTRE_GAP  = 2.0

# ---- cascode emitter nodes, one for each group ----
GROUP_NETS = [f"m{pair}_{side}{number}" for pair in "ab" for side in "pn" for number in range(1, 5)]

# ---- tail resistors under each half's units: count, model, w, l ----
TAIL_UNITS = {"pair": (16, "rsil", "1u", "21.4u"), "tr": (8, "rsil", "1u", "21.4u")}
TAIL_OFFSET = 1.5   # body left edge from the unit centre

# ---- bias row: r dummy, d diode, p and n detector; the right half mirrors ----
DETECTOR_HALF = "r d p r d n n d r p d r"
DETECTOR_NETS = {"p": ("icap", "dtp", "vbo"), "n": ("icap", "dtn", "vbo"),
                 "d": ("idd", "idd", "vbf"), "r": ("vcc", "idd", "rb3")}

# npn: Nx, (collector, base, emitter)
# resistor and chain: model, (w, l), nets, turned across the row
BIAS_LEFT = [
    ("npn",      "qf",    6,                                      ("vcc", "vbref", "vbf")),
    ("resistor", "rpd",   ("rppd", "1u", "3.6u"),                 ("vbf", "gnd"), False),
    ("resistor", "rt",    ("rsil", "1u", "11.3u"),                ("tt", "gnd"), True),
    ("npn",      "qt",    3,                                      ("vbf", "vbo", "tt")),
    ("chain",    "riso",  ("rsil", "1u", "6u"),                   ["vbf", "ri1", "ri2", "vbo"]),
    ("resistor", "rbp",   ("rppd", "1u", "19u"),                  ("dtp", "idd"), True),
]
BIAS_RIGHT = [
    ("resistor", "rbn",   ("rppd", "1u", "19u"),                  ("dtn", "idd"), True),
    ("chain",    "rbase", ("rsil", "1u", "6u"),
     ["vbf", "rb1", "rb2", "rb3", "rb4", "rb5", "rb"]),
]
CHAIN_TAPS = {"rb3"}

# ---- capacitors: w, top plate, its channel, bottom plate, its channel ----
NEUTRAL_W = "1.6u"
NEUTRAL_LINE = 0.5    # Metal4 line up to the cascode emitter track
CAP_TAIL = {                 # centre as a fraction of the half row, from the middle
    "cta":  (-0.5,  "30u", "ta",   "base",  "gnd", "upper"),
    "ctb":  (0.5,   "30u", "tb",   "base",  "gnd", "upper"),
    "cca":  (-0.22, "30u", "vcas", "strap", "gnd", "upper"),
    "ccol": (0.22,  "35u", "icap", "upper", "gnd", "upper"),
    "ctr":  (0.0,   "25u", "tr",   "base",  "gnd", "upper"),
}
CAP_COUPLING = ("ccp", "8u", "inp", "base", "dtp", "bias")
COUPLING_CLEARANCE = 1.0   # from the tail units either side
COUPLING_TWIN = ("ccn", "inn", "dtn")
CAP_DIVIDER = ("cdp", "5u", "dtp", "bias", "gnd", "bottom_gnd")
DIVIDER_TWIN = ("cdn", "dtn", "gnd")
CAP_BIAS_LEFT = [
    ("cbo", "20u", "vbo", "bias", "gnd", "bottom_gnd"),
    ("cbf", "20u", "vbf", "bias", "gnd", "bottom_gnd"),
]
CAP_BIAS_RIGHT = [
    ("cxd", "20u", "idd", "bias", "gnd", "bottom_gnd"),
    ("crb", "35u", "rb",  "bias", "gnd", "bottom_gnd"),
]

# ---- channels, tracks from top to bottom with the gap below each ----
# Nets on one line share the level on either side of the centre line.
CHANNELS = {
    "out":        [(["oan", "obn"], 1.0), (["oap", "obp"], 0)],
    "mid":        [(["repc"], 2.0), (GROUP_NETS, 0)],
    "base":       [(["inp"], 1.8), (["inn"], 1.8), (["tr"], 1.5), (["ta", "tb"], 1.5), (["rb"], 0)],
    "tail_gnd":   [(["gnd"], 0)],
    "upper":      [(["gnd"], 1.0), (["vcc"], 1.0), (["icap"], 0)],
    "bias":       [(["vbo"], 2.0), (["dtp"], 0.8), (["dtn"], 0.8), (["idd"], 0.8), (["rb3"], 0.8),
                   (["vbf"], 0.8), (["tt"], 0.8), (["vbref"], 0.8), (["rb"], 0)],
    "bottom_gnd": [(["gnd"], 0)],
}
TRACK_WIDTH = {"oap": 2.0, "oan": 2.0, "obp": 2.0, "obn": 2.0, "gnd": 2.0,
               "ta": 1.0, "tb": 1.0, "tr": 0.6, "vbf": 0.8, "vcc": 1.0, "icap": 0.6,
               **dict.fromkeys(GROUP_NETS, 1.0)}
NARROW = 0.32

# ---- track layers, Metal3 elsewhere ----
# Neighbouring tracks alternate between Metal3 and Metal4 wherever only
# Metal2 stubs cross them, since tracks on different layers hardly couple.
TRACK_LAYER = {"oap": "M4", "obp": "M4", "inn": "M4", "tr": "M5", "ta": "M4", "tb": "M4",
               **dict.fromkeys(GROUP_NETS, "M4")}

# ---- tracks drawn to the same length, so both sides load alike ----
BALANCED = [("base", "inp", "inn")]

# ---- channel edges above and below, from the next band ----
# Negative edges put the tracks over the free lower and upper ends of the
# units, where no kit metal lies, so the stubs to them are short.
CHANNEL_EDGE = {"out": (1.0, -2.78), "mid": (-1.0, -2.78), "base": (-2.33, 1.0)}

# ---- bands from top to bottom ----
BANDS = ["out", "cascode", "mid", "ce", "base", "tail", "tail_gnd", "tail_cap",
         "upper", "bias_row", "bias", "cap_bias", "bottom_gnd"]
ROW_CHANNELS = {"cascode": ("out", "mid"), "ce": ("mid", "base"),
                "tail": ("base", "tail_gnd"), "bias_row": ("upper", "bias")}

# ---- straps over a row: row, local y span, layer ----
# The vcas strap keeps vcas out of the channel, where its crossings with the
# cascode emitters added about 60 fF to each ma_ and mb_ net. The tails run
# over their own units, so no emitter stub runs beside a base stub.
STRAPS = {"vcas": ("cascode", -2.4, -0.9, "M5"),
          "ta":   ("ce", -0.275, 0.275, "M5"),
          "tb":   ("ce", -0.275, 0.275, "M5")}

# ---- strap to track links, at the edge of every other group ----
LINKED = {"ta": "base", "tb": "base"}
LINK_EVERY = 2

# ---- nets joined at the sides ----
RISERS = {"gnd": ("left", "right"), "rb": ("right",)}

PORTS = ["inp", "inn", "oap", "oan", "obp", "obn", "vbo", "vbref", "vcas", "repc",
         "idd", "icap", "vcc", "gnd"]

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
WIDE   = {"M5": (5.0, 0.6)}   # width above which a wider space holds (M5.f)

VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.29, 0.06
TOPVIA_SIZE, TOPVIA_SPACE = 0.42, 0.42
TM1_WIDTH  = 1.64
STUB_WIDTH = 0.36
FINGER     = 1.85
GRID       = 0.005
MIN_AREA   = 0.145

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
    for shape, other in drawn[layer]:
        margin = SPACE[layer]
        if layer in WIDE and max(min(area.width(), area.height()), min(shape.width(), shape.height())) > WIDE[layer][0]:
            margin = WIDE[layer][1]
        grown = area.enlarged(margin - 0.001, margin - 0.001)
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
    def __init__(self, net, layer, pads, strip=None, over_emitter=False):
        self.net, self.layer, self.pads, self.strip = net, layer, pads, strip
        self.over_emitter = over_emitter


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
                                   t.strip.transformed(self.trans), t.over_emitter)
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
    # Base and emitter stubs sit 1.2 um apart or more, since at the minimum
    # spacing their coupling put about 40 fF from inp to the tail.
    base = [box(x + 0.6 - half, base_strip.bottom - 0.49, x + 0.6 + half, base_strip.top - 0.06)
            for x in fingers[::2]]
    emitter_x = [x + 0.6 for x in fingers[1::2]] if nx > 1 else [-0.6]
    emitter = [box(x - half, -0.55, x + half, 0.55) for x in emitter_x]
    terminals = [Terminal(nets[0], "M1", collector, collector_strip, True),
                 Terminal(nets[1], "M1", base, base_strip),
                 Terminal(nets[2], "M2", emitter, emitter_strip)]
    extent = db.DBox()
    for shape in shapes_of(cell, (14, 0)):
        extent += shape
    return Part(cell, terminals, extent, box(-0.1, -0.1, 0.1, 0.1))


def resistor(model, w, l, nets, turned=False):
    cell = pcell(model, {"w": w, "l": l})
    width = um(w)
    low, high = sorted(shapes_of(cell, (8, 2)), key=lambda b: b.bottom)
    half = STUB_WIDTH / 2
    if turned:
        first_x, second_x = [width / 2], [width / 2]
        half = width / 2 - 0.02
    else:
        count = max(1, round(width / 2.0))
        first_x = [0.02 + (k + 0.5) * (width / 2 - 0.12) / count for k in range(count)]
        second_x = [width / 2 + 0.1 + (k + 0.5) * (width / 2 - 0.12) / count for k in range(count)]
    first = Terminal(nets[0], "M1", [box(x - half, low.bottom - 0.17, x + half, low.top) for x in first_x],
                     low)
    second = Terminal(nets[1], "M1", [box(x - half, high.bottom, x + half, high.top + 0.17) for x in second_x],
                      high)
    return Part(cell, [first, second], cell.dbbox(), box(0, 0, width, um(l)))


class Cap:
    def __init__(self, name, w, top_net, top_channel, bottom_net, bottom_channel):
        self.name, self.width = name, um(w)
        self.top_net, self.top_channel = top_net, top_channel
        self.bottom_net, self.bottom_channel = bottom_net, bottom_channel
        self.cell = pcell("cmim", {"w": w, "l": w})
        self.local_top = shapes_of(self.cell, LAYER["TM1"])[0]

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        self.plate = box(self.x - 0.6, self.y - 0.6, self.x + self.width + 0.6, self.y + self.width + 0.6)
        self.top_plate = self.local_top.moved(db.DVector(self.x, self.y))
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

slots = PAIR_A.split()
group_width = len(GROUP) * PITCH
pair_width = len(slots) * group_width + len(EXTRA_AT) * PITCH
middle = pair_width + CENTRE_GAP / 2
rows = {"cascode": [], "ce": [], "tail": [], "bias_row": []}


def add(row, part, x, mirror=False):
    rows[row].append((part.orient(0, mirror), 2 * middle - x if mirror else x))


def output_nets(pair, side, number):
    collector = f"o{pair}{side}"
    middle_net = f"m{pair}_{side}{number}"
    return collector, middle_net, "t" + pair, "in" + side


# ---- unit centres of pair A, left to right ----
units = []
groups = []
x = PITCH / 2
for index, side in enumerate(slots):
    if index in EXTRA_AT:
        units.append((x, "replica", side, 0))
        x += PITCH
    number = slots[:index + 1].count(side)
    groups.append((x + (len(GROUP) - 1) * PITCH / 2, side, number))
    for kind in GROUP:
        units.append((x, kind, side, number))
        x += PITCH

# ---- output units, replica units and cascodes, pair B mirrored ----
for pair in ("a", "b"):
    for x, kind, side, number in units:
        collector, middle_net, tail, base = output_nets(pair, side, number)
        nets = (middle_net, base, tail) if kind == "ce" else ("repc", "rb", "tr")
        add("ce", npn(UNIT_NX, nets), x, pair == "b")
    for centre, side, number in groups:
        collector, middle_net, tail, base = output_nets(pair, side, number)
        cascode = npn(CASCODE_NX, (collector, "vcas", middle_net))
        add("cascode", cascode, centre - (CASCODE_NX - 1) * FINGER / 2, pair == "b")

# ---- tail resistors under the output units, spread evenly ----
# Each sits under a unit with its stubs between that unit's base stub and the
# next unit, so it meets no replica emitter stub on Metal2.
ce_x = [x for x, kind, side, number in units if kind == "ce"]
count = sum(entry[0] for entry in TAIL_UNITS.values())
replica_share = TAIL_UNITS["tr"][0]
chosen, tail_kind = [], []
for k in range(count // 2):
    chosen.append(int((k + 0.5) * len(ce_x) / count))
    step = (k + 1) * replica_share // count > k * replica_share // count
    tail_kind.append("tr" if step else "pair")
chosen += [len(ce_x) - 1 - index for index in reversed(chosen)]
tail_kind += list(reversed(tail_kind))
for pair in ("a", "b"):
    for index, kind in zip(chosen, tail_kind):
        net = "t" + pair if kind == "pair" else "tr"
        number, model, w, l = TAIL_UNITS[kind]
        add("tail", resistor(model, w, l, ("gnd", net)), ce_x[index] + TAIL_OFFSET, pair == "b")


# ---- bias row, detector block on the centre line ----
def bias_part(item, rotation):
    kind, name, size, nets = item[:4]
    if kind == "npn":
        return [npn(size, nets)]
    if kind == "chain":
        parts = []
        for k in range(len(nets) - 1):
            ends = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
            parts.append(resistor(*size, ends))
        return parts
    if item[4]:
        return [resistor(*size, nets, True).orient(rotation)]
    return [resistor(*size, nets)]


detector = DETECTOR_HALF.split()
detector += list(reversed(detector))
start = middle - len(detector) * PITCH / 2
for k, kind in enumerate(detector):
    mirror = k >= len(detector) / 2
    x = start + (len(detector) - 1 - k if mirror else k) * PITCH + PITCH / 2
    add("bias_row", npn(UNIT_NX, DETECTOR_NETS[kind]), x, mirror)

BIAS_GAP = 1.5
CHAIN_GAP = 0.6
chain_nets = set()
right = start + len(detector) * PITCH + BIAS_GAP
for item in BIAS_RIGHT:
    parts = bias_part(item, 3)
    for part in parts:
        span = part.span()
        rows["bias_row"].append((part, right - span.left))
        right += span.width() + (CHAIN_GAP if item[0] == "chain" else BIAS_GAP)
    if item[0] == "chain":
        chain_nets |= set(item[3][1:-1]) - CHAIN_TAPS
        right += BIAS_GAP - CHAIN_GAP

left = start - BIAS_GAP
for item in reversed(BIAS_LEFT):
    parts = bias_part(item, 1)
    for part in reversed(parts):
        span = part.span()
        rows["bias_row"].append((part, left - span.right))
        left -= span.width() + (CHAIN_GAP if item[0] == "chain" else BIAS_GAP)
    if item[0] == "chain":
        chain_nets |= set(item[3][1:-1]) - CHAIN_TAPS
        left -= BIAS_GAP - CHAIN_GAP

# ==============================================================================
# Vertical stack of bands
# ==============================================================================

tail_caps = {name: Cap(name, *entry[1:]) for name, entry in CAP_TAIL.items()}
coupling = Cap(*CAP_COUPLING)
coupling_twin = Cap(COUPLING_TWIN[0], CAP_COUPLING[1], COUPLING_TWIN[1], CAP_COUPLING[3],
                    COUPLING_TWIN[2], CAP_COUPLING[5])
divider = Cap(*CAP_DIVIDER)
divider_twin = Cap(DIVIDER_TWIN[0], CAP_DIVIDER[1], DIVIDER_TWIN[1], CAP_DIVIDER[3],
                   DIVIDER_TWIN[2], CAP_DIVIDER[5])
bias_caps_left = [Cap(*entry) for entry in CAP_BIAS_LEFT]
bias_caps_right = [Cap(*entry) for entry in CAP_BIAS_RIGHT]
cap_rows = {"tail_cap": list(tail_caps.values()),
            "cap_bias": bias_caps_left + bias_caps_right + [divider, divider_twin]}

track_y = {}
band_top = {}
row_origin = {}
y = 0.0
for band in BANDS:
    band_top[band] = y
    if band in CHANNELS:
        edge_top, edge_bottom = CHANNEL_EDGE.get(band, (1.0, 1.0))
        y -= edge_top
        for nets, gap in CHANNELS[band]:
            width = max(TRACK_WIDTH.get(net, NARROW) for net in nets)
            for net in nets:
                track_y[(band, net)] = (y - width, y)
            y -= width + gap
        y -= edge_bottom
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


def layer_of(net):
    return TRACK_LAYER.get(net, "M3")


def join(lower, upper, area, net):
    low, high = sorted((lower, upper), key=METALS.index)
    if area.width() * area.height() < MIN_AREA:
        grow = (MIN_AREA / area.width() - area.height()) / 2 + GRID
        area = box(area.left, area.bottom - grow, area.right, area.top + grow)
    if low != high:
        stack(low, high, area, net)


def connect(row, terminal):
    channel, direction = channel_of(row, terminal.net)
    low, high = track_y[(channel, terminal.net)]
    for pad in terminal.pads:
        if terminal.layer == "M1" and direction == "down" and terminal.over_emitter:
            stack("M1", "M4", pad, terminal.net)
            layer = "M4"
        else:
            # Every other stub runs on Metal2, which crosses tracks on Metal3
            # and Metal4 alike and never runs beside a Metal4 base stub.
            if terminal.layer == "M1":
                via("M1", pad, terminal.net)
            layer = "M2"
        if direction == "up":
            stub = rect(layer, box(pad.left, pad.bottom, pad.right, high), terminal.net)
        else:
            stub = rect(layer, box(pad.left, low, pad.right, pad.top), terminal.net)
        join(layer, layer_of(terminal.net), box(pad.left, low, pad.right, high), terminal.net)
        reach(channel, terminal.net, stub.left)
        reach(channel, terminal.net, stub.right)


# The inner nodes of each resistor chain are joined pin to pin on Metal1.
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
                    join(terminal.layer, STRAPS[terminal.net][3], pad, terminal.net)
                    strap_x.setdefault(terminal.net, []).extend([pad.left, pad.right])
            elif terminal.net not in chain_nets:
                connect(row, terminal)

for net, (row, low, high, layer) in STRAPS.items():
    track_y[("strap", net)] = (row_origin[row] + low, row_origin[row] + high)
    rect(layer, box(min(strap_x[net]) - 0.5, row_origin[row] + low,
                    max(strap_x[net]) + 0.5, row_origin[row] + high), net)

# ---- tail straps down to their tracks, at the left edge of each group ----
for net, channel in LINKED.items():
    row, strap_low, strap_high, strap_layer = STRAPS[net]
    low, high = track_y[(channel, net)]
    pair = "a" if net == "ta" else "b"
    half = STUB_WIDTH / 2
    for centre, side, number in groups[::LINK_EVERY]:
        x = centre - len(GROUP) * PITCH / 2
        x = 2 * middle - x if pair == "b" else x
        top_y = row_origin[row] + strap_high
        rect("M2", box(x - half, low, x + half, top_y), net)
        join("M2", strap_layer, box(x - half, row_origin[row] + strap_low, x + half, top_y), net)
        join("M2", layer_of(net), box(x - half, low, x + half, high), net)
        reach(channel, net, x - half)
        reach(channel, net, x + half)

# ==============================================================================
# Capacitor landings
# ==============================================================================


def strap_landing(cap, low, high, x):
    return box(x - TM1_WIDTH / 2, min(low - 0.45, cap.top_plate.bottom),
               x + TM1_WIDTH / 2, max(high + 0.45, cap.top_plate.top))


def landing_fits(cap, plate_net, channel, x):
    low, high = track_y[(channel, plate_net)]
    if channel == "strap":
        return clear("TM1", strap_landing(cap, low, high, x), plate_net)
    island = box(x - 0.5, (low + high) / 2 - 0.5, x + 0.5, (low + high) / 2 + 0.5)
    pad = box(x - 0.5, min(low, island.bottom), x + 0.5, max(high, island.top))
    if layer_of(plate_net) != "M5" and not clear("M4", pad, plate_net):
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
        if lowest > highest:
            lowest = highest = snap(cap.top_plate.center().x)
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
        rect("TM1", strap_landing(cap, low, high, x), plate_net)
        cuts("TV1", box(x - 0.5, low, x + 0.5, high), TOPVIA_SIZE, TOPVIA_SPACE, 0.1)
        return
    on_metal5 = layer_of(plate_net) == "M5"
    if plate_net == cap.top_net:
        island = box(x - 0.5, middle_y - 0.5, x + 0.5, middle_y + 0.5)
        rect("M5", island, plate_net)
        if not on_metal5:
            rect("M4", box(x - 0.5, min(low, island.bottom), x + 0.5, max(high, island.top)), plate_net)
            cuts("V4", island, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
        cuts("TV1", island, TOPVIA_SIZE, TOPVIA_SPACE, 0.1)
        rect("TM1", box(x - TM1_WIDTH / 2, min(island.bottom - 0.25, cap.top_plate.bottom),
                        x + TM1_WIDTH / 2, max(island.top + 0.25, cap.top_plate.top)), plate_net)
    else:
        rect("M5", box(x - 0.5, min(low, cap.plate.bottom), x + 0.5, max(high, cap.plate.top)), plate_net)
        if not on_metal5:
            rect("M4", box(x - 0.5, low, x + 0.5, high), plate_net)
            cuts("V4", box(x - 0.5, low, x + 0.5, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
    if layer_of(plate_net) == "M3":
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


# ---- neutralization under each group's middle unit, on its base track ----
# Each cap sits on the track of the base that feeds it, so its TopMetal1 runs
# only to the island beside it. The long way to the cascode emitter track is a
# narrow Metal4 line, since TopMetal1 is never narrower than 1.64 um.
def place_neutral(cap, x, island_side):
    low, high = track_y[("base", cap.top_net)]
    track_middle = (low + high) / 2
    island_x = x + island_side * (cap.width / 2 + 0.6 + SPACE["M5"] + 0.5)
    island = box(island_x - 0.5, track_middle - 0.5, island_x + 0.5, track_middle + 0.5)
    if not cap.place(x - cap.width / 2, track_middle - cap.width / 2):
        raise RuntimeError(f"no room for {cap.name} at {x:.2f}")
    if cap.plate.top > track_y[("strap", "t" + cap.pair)][0] - SPACE["M5"]:
        raise RuntimeError(f"{cap.name} at {x:.2f} reaches the tail strap")

    bar = island.enlarged(0.25, 0.25) + cap.top_plate
    bar = bar.enlarged(max(0.0, TM1_WIDTH - bar.width()) / 2, max(0.0, TM1_WIDTH - bar.height()) / 2)
    if not (clear("M5", island, cap.top_net) and clear("M4", island, cap.top_net)
            and clear("TM1", bar, cap.top_net)):
        raise RuntimeError(f"no landing for {cap.name} at {x:.2f}")
    rect("TM1", bar, cap.top_net)
    rect("M5", island, cap.top_net)
    rect("M4", island, cap.top_net)
    cuts("TV1", island, TOPVIA_SIZE, TOPVIA_SPACE, 0.1)
    cuts("V4", island, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
    if layer_of(cap.top_net) == "M3":
        cuts("V3", box(island.left, low, island.right, high), VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)

    low, high = track_y[("mid", cap.bottom_net)]
    landing = box(x - NEUTRAL_LINE / 2, cap.plate.top - 1.0, x + NEUTRAL_LINE / 2, cap.plate.top - 0.2)
    line = box(landing.left, landing.bottom, landing.right, high)
    if not clear("M4", line, cap.bottom_net):
        raise RuntimeError(f"no line from {cap.name} at {x:.2f}")
    rect("M4", line, cap.bottom_net)
    cuts("V4", landing, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)
    reach("mid", cap.bottom_net, line.left)
    reach("mid", cap.bottom_net, line.right)


# The islands point away from each pair's centre, so both halves mirror.
for pair in ("a", "b"):
    pair_centre = pair_width / 2 if pair == "a" else 2 * middle - pair_width / 2
    for centre, side, number in groups:
        x = 2 * middle - centre if pair == "b" else centre
        base = "inn" if side == "p" else "inp"
        cap = Cap("cn", NEUTRAL_W, base, None, output_nets(pair, side, number)[1], None)
        cap.pair = pair
        place_neutral(cap, x, 1 if x > pair_centre else -1)

# ---- replica tail cap on the centre line ----
cap_y = row_origin["tail_cap"]
ctr = tail_caps.pop("ctr")
place_cap(ctr, middle - ctr.width / 2, cap_y - ctr.width / 2, middle)

# ---- detector coupling at the top of the tail band, in the last gap before the centre ----
# The caps sit close to the base tracks, since their top plates load inp and
# inn, and a TopMetal1 strap down to the cap band cost about 4 fF on each.
tails = sorted((part.cell.dbbox().transformed(part.trans) for part in rows["tail"]), key=lambda b: b.left)
tails = [edge for edge in tails if edge.right < middle]
room = coupling.width + 1.2 + 2 * COUPLING_CLEARANCE
gaps = [(first.right, second.left) for first, second in zip(tails, tails[1:]) if second.left - first.right >= room]
if not gaps:
    raise RuntimeError("no gap in the tail band for the detector coupling")
gap_left, gap_right = gaps[-1]
place_twins(coupling, coupling_twin, (gap_left + gap_right - coupling.width) / 2,
            tail_top - 0.6 - coupling.width)

# ---- the other tail caps ----
for name, (where, *rest) in CAP_TAIL.items():
    if name not in tail_caps:
        continue
    cap = tail_caps[name]
    centre = middle + where * pair_width
    place_cap(cap, centre - cap.width / 2, cap_y - cap.width / 2, centre)

# ---- detector dividers mirrored about the centre line, then the other bias caps ----
cap_y = row_origin["cap_bias"]
plate = place_twins(divider, divider_twin, middle - 1.5 - 0.6 - divider.width, cap_y - divider.width / 2)
edge = plate.left - 2.0
for cap in bias_caps_left:
    plate = place_cap(cap, edge - 0.6 - cap.width, cap_y - cap.width / 2, edge - cap.width / 2, -1)
    edge = plate.left - 2.0
edge = divider_twin.plate.right + 2.0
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

for channel, first, second in BALANCED:
    spans = track_x[(channel, first)], track_x[(channel, second)]
    left, right = min(span[0] for span in spans), max(span[1] for span in spans)
    for span in spans:
        span[0], span[1] = left, right

for (channel, net), (left, right) in track_x.items():
    low, high = track_y[(channel, net)]
    rect(layer_of(net), box(left - 0.3, low, right + 0.3, high), net)

for channel, levels in CHANNELS.items():
    for nets, gap in levels:
        spans = sorted((track_x[(channel, net)], net) for net in nets if (channel, net) in track_x)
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

# The cascode emitter nets are named too, so that benches can probe them.
for net in PORTS + GROUP_NETS:
    spans = [(channel, span) for (channel, name), span in track_x.items() if name == net]
    if net in STRAPS:
        low, high = track_y[("strap", net)]
        label(STRAPS[net][3], net, (min(strap_x[net]) + max(strap_x[net])) / 2, (low + high) / 2)
        continue
    if not spans:
        raise RuntimeError(f"port {net} has no track")
    channel, (left, right) = spans[0]
    low, high = track_y[(channel, net)]
    label(layer_of(net), net, (left + right) / 2, (low + high) / 2)

# ==============================================================================
# Shorts between drawn nets
# ==============================================================================

for name, shapes in drawn.items():
    if name not in METALS + ["TM1"]:
        continue
    by_net = {}
    for area, net in shapes:
        if net is not None:
            by_net.setdefault(net, db.Region()).insert(area.to_itype(layout.dbu))
    nets = sorted(by_net)
    for k, net in enumerate(nets):
        for other in nets[k + 1:]:
            touching = by_net[net].interacting(by_net[other])
            if not touching.is_empty():
                raise RuntimeError(f"{net} touches {other} on {name} at {touching.bbox().to_dtype(layout.dbu)}")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
area = top.dbbox()
print(f"core: {area.width():.1f} x {area.height():.1f} um, {len(list(top.each_inst()))} devices")
