import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44),
}
PIN = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

cell = gdstk.Cell("cml_div23")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=number, datatype=datatype))


def cuts(layer, size, space, x1, y1, x2, y2):
    """Centred array of square cuts that fits in the box."""
    nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def label(net, layer, x, y):
    rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    number = PIN[layer]
    cell.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), layer=number, datatype=16))
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=16))
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=5))


# CHANNELS
TRACK = 0.5  # met2 pitch, 0.3 wide


class Channel:
    def __init__(self, upward):
        self.upward = upward
        self.pins = []   # met1 stubs: net, x, row, dy
        self.feeds = []  # via2 points: net, x
        self.y = {}

    def pin(self, net, x, row, dy):
        self.pins.append((net, x, row, dy))

    def feed(self, net, x):
        self.feeds.append((net, x))

    def nets(self):
        return {p[0] for p in self.pins} | {f[0] for f in self.feeds}

    def assign(self, plan=("*",)):
        """Tracks in the order of the plan: a tuple of nets shares one track, "shield" is a vss
        track, None is left empty, and "*" takes the other nets by the left-edge rule."""
        spans = {}
        for net, x in [(p[0], p[1]) for p in self.pins] + self.feeds:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.spans = spans
        planned = [net for entry in plan if isinstance(entry, tuple) for net in entry]
        assert set(planned) <= set(spans), set(planned) - set(spans)
        tracks = []
        rest = {}
        for net in sorted(set(spans) - set(planned), key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            free = [i for i, taken in enumerate(tracks)
                    if all(high + 1.2 < a or b + 1.2 < low for a, b in taken)]
            i = free[0] if free else len(tracks)
            if i == len(tracks):
                tracks.append([])
            tracks[i].append((low, high))
            rest[net] = i
        self.index = {}
        self.shields = []
        i = 0
        for entry in plan:
            if entry == "*":
                for net, k in rest.items():
                    self.index[net] = i + k
                i += len(tracks)
                continue
            if entry == "shield":
                self.shields.append(i)
            elif entry:
                ordered = sorted(entry, key=lambda n: spans[n][0])
                for first, second in zip(ordered, ordered[1:]):
                    assert spans[first][1] + 0.8 < spans[second][0], (first, second)
                for net in entry:
                    self.index[net] = i
            i += 1
        self.count = i
        self.ties = []
        return self.count * TRACK

    def place(self, edge):
        sign = 1 if self.upward else -1
        for net, i in self.index.items():
            self.y[net] = edge + sign * (i + 0.5) * TRACK
        self.shield_y = [edge + sign * (i + 0.5) * TRACK for i in self.shields]

    def draw(self):
        for net, (low, high) in self.spans.items():
            y = self.y[net]
            rect("met2", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
        for i, y in zip(self.shields, self.shield_y):
            for distance in (1, 2, 3):
                near = [self.spans[net] for net in self.index if abs(self.index[net] - i) == distance]
                if near:
                    break
            low = min(span[0] for span in near) - 0.8
            high = max(span[1] for span in near) + 0.8
            rect("met2", low, y - 0.15, high, y + 0.15)
            ties = [x for x in self.ties if low + 0.4 < x < high - 0.4]
            assert ties, (i, low, high)
            for x in ties:
                rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for net, x, row, dy in self.pins:
            y = self.y[net]
            start = row.y0 + dy
            rect("met1", x - 0.145, min(start, y - 0.16), x + 0.145, max(start, y + 0.16))
            rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for net, x in self.feeds:
            y = self.y[net]
            rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# DEVICE ROWS
class Row:
    def __init__(self, kind, sd, gate):
        self.kind, self.sd, self.gate = kind, sd, gate
        self.items = []
        self.x = 0.0
        self.height = 0.0
        self.y0 = 0.0

    def skip(self, dx):
        self.x += dx

    def mos(self, cols, gates, w, l=0.15, lvt=False):
        pitch = l + 0.45
        x0 = self.x + 0.225
        xs = [x0 + k * pitch for k in range(len(cols))]
        for net, x in zip(cols, xs):
            self.sd.pin(net, x, self, 0.0)
        for j, net in enumerate(gates):
            self.gate.pin(net, xs[j] + pitch / 2, self, -0.19)
        self.items.append(("mos", xs, w, l, lvt))
        self.height = max(self.height, w)
        self.x = xs[-1] + 0.225 + 0.75
        return xs

    def tap(self, net, h=2.0):
        x = self.x + 0.225
        self.sd.pin(net, x, self, 0.04)
        self.items.append(("tap", x, h))
        self.x = x + 0.225 + 0.75

    def draw(self):
        y0 = self.y0
        implant = "nsdm" if self.kind == "n" else "psdm"
        tap_implant = "psdm" if self.kind == "n" else "nsdm"
        left, right = 1e9, -1e9
        for item in self.items:
            if item[0] == "tap":
                _, x, h = item
                rect("tap", x - 0.225, y0, x + 0.225, y0 + h)
                rect(tap_implant, x - 0.35, y0 - 0.125, x + 0.35, y0 + h + 0.125)
                cuts("licon", 0.17, 0.17, x - 0.085, y0 + 0.12, x + 0.085, y0 + h - 0.12)
                rect("li", x - 0.165, y0 + 0.04, x + 0.165, y0 + h - 0.04)
                cuts("mcon", 0.17, 0.19, x - 0.085, y0 + 0.12, x + 0.085, y0 + h - 0.12)
                left, right = min(left, x - 0.225), max(right, x + 0.225)
                continue
            _, xs, w, l, lvt = item
            pitch = l + 0.45
            x1, x2 = xs[0] - 0.225, xs[-1] + 0.225
            rect("diff", x1, y0, x2, y0 + w)
            rect(implant, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + w + 0.125)
            if lvt:
                rect("lvtn", x1 - 0.25, y0 - 0.25, x2 + 0.25, y0 + w + 0.25)
            left, right = min(left, x1), max(right, x2)
            for x in xs:
                cuts("licon", 0.17, 0.17, x - 0.085, y0 + 0.1, x + 0.085, y0 + w - 0.1)
                count = max(1, int((w - 0.37) / 0.34 + 1e-6) + 1)
                span = count * 0.34 - 0.17
                bottom = y0 + (w - span) / 2
                li_bottom, li_top = min(bottom - 0.08, y0 + 0.02), max(bottom + span + 0.08, y0 + 0.35)
                rect("li", x - 0.165, li_bottom, x + 0.165, li_top)
                cuts("mcon", 0.17, 0.19, x - 0.085, li_bottom + 0.05, x + 0.085, li_top - 0.05)
            for x in xs[:-1]:
                xc = x + pitch / 2
                half = max(l / 2, 0.165)
                rect("poly", xc - l / 2, y0 - 0.47, xc + l / 2, y0 + w + 0.13)
                rect("poly", xc - half, y0 - 0.47, xc + half, y0 - 0.2)
                rect("licon", xc - 0.085, y0 - 0.42, xc + 0.085, y0 - 0.25)
                rect("li", xc - 0.165, y0 - 0.5, xc + 0.165, y0 - 0.17)
                rect("mcon", xc - 0.085, y0 - 0.42, xc + 0.085, y0 - 0.25)
                rect("met1", xc - 0.145, y0 - 0.48, xc + 0.145, y0 - 0.19)
        rect("npc", left, y0 - 0.52, right, y0 - 0.15)
        if self.kind == "p":
            rect("nwell", left - 0.4, y0 - 0.6, right + 0.4, y0 + self.height + 0.4)


ch_nsd, ch_ngate, ch_psd, ch_pgate = Channel(True), Channel(False), Channel(True), Channel(True)
nrow = Row("n", ch_nsd, ch_ngate)
prow = Row("p", ch_psd, ch_pgate)
islands = []

# DEVICE SIZES
DATA_W = 8.0      # per device, two fingers
REGEN_W = 24.0    # per device, four fingers
TAIL_DATA_W = 2.8
TAIL_REGEN_W = 4.3
SWALLOW_W = 6.0
SWALLOW_TAIL_W = 4.0
STEER_W = 3.0
BUFFER_N = (2.0, 2.0)  # first and second inverter
BUFFER_P = (4.0, 4.0)
MIN_SLICE = 21.0  # two node caps and a column between slices


def buffer(net_in, net_mid, net_out):
    """Two inverters, the pfets in their own nwell island in the n row."""
    nrow.mos([net_mid, "vss"], [net_in], BUFFER_N[0])
    nrow.mos(["vss", net_out], [net_mid], BUFFER_N[1])
    island = Row("p", ch_nsd, ch_ngate)
    island.x = nrow.x + 0.4
    island.tap("vdd")
    island.mos([net_mid, "vdd"], [net_in], BUFFER_P[0])
    island.mos(["vdd", net_out], [net_mid], BUFFER_P[1])
    islands.append(island)
    nrow.x = island.x + 0.4


# LATCHES
# Every latch is the same slice. Each pair is split into mirrored halves (ABBA), so both
# outputs see the same drain area, and the two clocked tails sit together in the middle.
# Latch 4 sits beside latch 1, so that sp and sn reach the swallow switches directly.
LATCHES = [
    # q+, q-, data+, data-, tail, clock of data tail, clock of cross tail
    dict(name=2, qp="op", qn="on", dp="q1n", dn="q1p", sd="sd2", sc="sd2", sn="sn2", ckd="ckp", ckc="ckn"),
    dict(name=1, qp="q1p", qn="q1n", dp="op", dn="on", sd="sd1", sc="sd1", sn="sn1", ckd="ckn", ckc="ckp"),
    dict(name=4, qp="sp", qn="sn", dp="mon", dn="mop", sd="sd4", sc="sc4", sn="sn4", ckd="ckp", ckc="ckn"),
    dict(name=3, qp="mop", qn="mon", dp="on", dn="op", sd="sd3", sc="sc3", sn="sn3", ckd="ckn", ckc="ckp"),
]
starts = []
x = 0.0
for latch in LATCHES:
    starts.append(x)
    nrow.x = x
    qp, qn, sn = latch["qp"], latch["qn"], latch["sn"]
    nrow.tap("vss")
    nrow.mos([qn, latch["sd"], qp], [latch["dn"], latch["dp"]], DATA_W / 2)
    nrow.mos([qp, latch["sd"], qn], [latch["dp"], latch["dn"]], DATA_W / 2)
    nrow.mos([latch["sc"], "vss"], [latch["ckd"]], TAIL_DATA_W)
    nrow.mos(["vss", sn], [latch["ckc"]], TAIL_REGEN_W)
    nrow.mos([qn, sn, qp, sn, qn], [qp, qn, qn, qp], REGEN_W / 4)
    nrow.mos([qp, sn, qn, sn, qp], [qn, qp, qp, qn], REGEN_W / 4)
    nrow.tap("vss")
    body = nrow.x - x
    if latch["name"] == 1:
        nrow.mos(["q1p", "ss1", "vdd"], ["sp", "sn"], SWALLOW_W)
        nrow.mos(["ss1", "vss"], ["ckn"], SWALLOW_TAIL_W)
    elif latch["name"] == 3:
        nrow.mos(["sd3", "sc3", "mop"], ["mit", "mib"], STEER_W)
        buffer("mi", "mib", "mit")
    elif latch["name"] == 4:
        nrow.mos(["sd4", "sc4", "sp"], ["pt", "pb"], STEER_W)
        buffer("p", "pb", "pt")
    x = max(nrow.x + 0.2, x + MIN_SLICE)
ends = starts[1:] + [x]

# REPLICA, N SIDE
RIGHT = x
nrow.x = RIGHT
nrow.tap("vss")
nrow.mos(["vbias", "vss"], ["vbias"], 0.71)
nrow.mos(["ib_cml", "vss"], ["ib_cml"], 2, l=1)
nrow.mos(["pbias", "vss"], ["ib_cml"], 1, l=1)
nrow.tap("vss")
nrow.mos(["oa", "vss", "vg"], ["oa", "oa"], 2, l=1)
nrow.skip(0.3)
nrow.mos(["vrep", "mir", "vrep"], ["vg", "vg"], 5, l=0.5, lvt=True)
nrow.skip(0.3)
nrow.tap("vss")
right_n = nrow.x

# REPLICA, P SIDE
# The p row sits above the right end of the n row, under the long resistors.
prow.x = RIGHT
prow.tap("vdd")
prow.mos(["pbias", "vdd", "ota"], ["pbias", "pbias"], 4, l=1)
prow.mos(["oa", "ota", "vg"], ["vref", "vrep"], 4, l=0.5)
prow.tap("vdd")
prow.mos(["mir", "vdd", "vbias", "vdd", "mir"], ["mir", "mir", "mir", "mir"], 4, l=0.5)
prow.tap("vdd")

# MET3 COLUMNS
used = []


def column(x, fixed=False, low=-1e9):
    """Reserve a met3 column near x, 0.9 from every other."""
    step = 0
    while True:
        for candidate in ([x] if step == 0 else [x + step, x - step]):
            if candidate >= low and all(abs(candidate - other) >= 0.9 for other in used):
                used.append(candidate)
                return candidate
        assert not fixed, x
        step += 0.1


# PASSIVES, X PLACEMENT
LOAD_W, LOAD_L = 1.41, 2.5
loads = []
for start, latch in zip(starts, LATCHES):
    for k, net in enumerate([latch["qp"], latch["qn"]]):
        x = start + 6.0 + k * 3.0
        loads.append((x, net, column(x + LOAD_W / 2, fixed=True)))

# node caps centred over the latch body
NODE_CAP = 5.5
node_caps = []
for start, latch in zip(starts, LATCHES):
    centre = start + body / 2
    for k, net in enumerate([latch["qp"], latch["qn"]]):
        x = centre - 0.42 - NODE_CAP if k == 0 else centre + 0.42
        node_caps.append((x, net, column(x + NODE_CAP / 2)))


def gap_centre(k):
    """Middle of the gap between the node caps of slices k and k + 1."""
    return (node_caps[2 * k + 1][0] + NODE_CAP + node_caps[2 * k + 2][0]) / 2


# The coupling caps stand apart and their columns 2.8 apart, because ckp and ckn swing in opposition.
CLOCK_CAP = 14.0
CLOCK_SPREAD = 3.0
middle = gap_centre(1)
clock_caps = [(middle - CLOCK_SPREAD - CLOCK_CAP, "clkp", "ckp", column(middle - 1.4, fixed=True)),
              (middle + CLOCK_SPREAD, "clkn", "ckn", column(middle + 1.4, fixed=True))]

# The replica resistors stay whole, along the bottom, because each extra head would shift the swing.
PRECISION = [("vrep", "vss", 1.41, 33.0), ("vss", "vref", 0.69, 8.5), ("vref", "vdd", 0.69, 40.0)]
precision = []
x = 16.16  # puts the vrep head at a tap of the first latch and the vref heads beside the p buffer
for first, second, width, length in PRECISION:
    heads = []
    for net, centre in ((first, x + 1.04), (second, x + length + 3.12)):
        cx = column(centre)
        assert abs(cx - centre) < 0.8, (net, cx)
        heads.append((net, cx))
    precision.append((x, width, length, heads))
    x += length + 4.16 + 1.0

BIAS_CAP = 15.0
# the bias caps flank the clock caps, with their columns outside the node cap plates
first_cap = node_caps[0][0]
last_cap = node_caps[-1][0] + NODE_CAP
bias_caps = [(first_cap, "vg", column(first_cap - 1.68, fixed=True)),
             (last_cap - BIAS_CAP, "vbias", column(last_cap + 1.68, fixed=True))]

vss_columns = [column(gap_centre(k), fixed=True) for k in (0, 2)]
vdd_columns = [column(start + 3.0) for start in starts]

# met3 columns from the passives down to their channel
anchors = [(net, cx) for x, net, cx in loads]
anchors += [head for _, _, _, heads in precision for head in heads]
anchors += [(net, cx) for x, net, cx in node_caps + bias_caps]
anchors += [(plate, cx) for x, source, plate, cx in clock_caps]
anchors += [("vss", cx) for cx in vss_columns] + [("vdd", cx) for cx in vdd_columns]
for net, cx in anchors:
    target = ch_ngate if net in ("ckp", "ckn") else ch_nsd
    target.feed(net, cx)

# SPINES
channels = [ch_nsd, ch_ngate, ch_psd, ch_pgate]
spines = {}
for net in sorted(set().union(*[c.nets() for c in channels])):
    where = [c for c in channels if net in c.nets()]
    if len(where) < 2:
        continue
    xs = [p[1] for c in where for p in c.pins if p[0] == net] + [f[1] for c in where for f in c.feeds if f[0] == net]
    # columns that reach the p row stay clear of the node cap plates
    cx = column(sum(xs) / len(xs), low=RIGHT + 0.5 if ch_psd in where or ch_pgate in where else -1e9)
    for c in where:
        c.feed(net, cx)
    spines[net] = (cx, where)

# Y PLACEMENT
# Each output pair runs on two adjacent tracks between two quiet ones (vss or vdd), so that both
# sides of a pair see the same neighbours. The clocks take the outer gate tracks, so that every latch
# output crosses them alike. They keep two empty tracks to every neighbour and share one vss shield
# between them, because a shield beside each clock track added more load than the shield saves.
# ckn takes the inner one, because its one gate more (the swallow tail) matches ckp's longer stubs.
nrow.y0 = 0.0
for island in islands:
    island.y0 = 0.0
PAIRS = (("op", "q1p", "sp", "mop"), ("on", "q1n", "sn", "mon"))
h1 = ch_nsd.assign(("*", ("vss",)) + PAIRS + (("vdd",), ("vg",), ("vrep",), ("vref",)))
h2 = ch_ngate.assign(("shield", ("q1p", "sp"), ("q1n", "sn"), "shield", ("op",), ("on",), "shield",
                      ("mop",), ("mon",), "shield", "*", "shield", None, ("ckn",), None, None, "shield", None, None, ("ckp",)))
h3 = ch_psd.assign()
h4 = ch_pgate.assign()
top_n = max([nrow.height] + [island.height for island in islands]) + 0.5
ch_nsd.place(top_n)
ch_ngate.place(-0.65)
ch_pgate.place(top_n + h1 + 0.6)
prow.y0 = top_n + h1 + 0.6 + h4 + 0.75
ch_psd.place(prow.y0 + prow.height + 0.5)
RES_Y = top_n + h1 + 1.0
RAIL_Y = RES_Y + LOAD_L + 2.08 + 1.08
PLATE_Y = RES_Y + LOAD_L + 4.16 + 2.8

ch_ngate.ties = vss_columns
for row in [nrow, prow] + islands:
    row.draw()
for c in channels:
    c.draw()

for net, (cx, where) in spines.items():
    ys = [c.y[net] for c in where]
    rect("met3", cx - 0.25, min(ys) - 0.2, cx + 0.25, max(ys) + 0.2)


# RESISTORS
def resistor(x, y, w, l, across=False):
    """High_po strip, vertical unless across; returns the head centres along its length."""
    def draw(layer, a1, b1, a2, b2):
        if across:
            rect(layer, x + (b1 - y), y + (a1 - x), x + (b2 - y), y + (a2 - x))
        else:
            rect(layer, a1, b1, a2, b2)

    draw("poly", x, y, x + w, y + l + 4.16)
    draw("polyres", x, y + 2.08, x + w, y + 2.08 + l)
    slots = 2 if w > 1.0 else 1
    spread = slots * 0.19 + (slots - 1) * 0.52
    sx = x + (w - spread) / 2
    heads = []
    # Each slot starts at the marker's end and stays 0.08 inside the poly's end (licon.8),
    # so the implants' 0.095 around the poly leaves 0.175 of NPC around it (licon.15).
    for hy, slot_y in ((y, y + 0.08), (y + l + 2.08, y + l + 2.08)):
        for s in range(slots):
            draw("licon", sx + s * 0.71, slot_y, sx + s * 0.71 + 0.19, slot_y + 2.0)
        draw("li", x, hy, x + w, hy + 2.16)
        if across:
            cuts("mcon", 0.17, 0.19, x + (hy - y) + 0.1, y + 0.06, x + (hy - y) + 2.06, y + w - 0.06)
        else:
            cuts("mcon", 0.17, 0.19, x + 0.06, hy + 0.1, x + w - 0.06, hy + 2.06)
        draw("met1", x, hy + 0.04, x + w, hy + 2.12)
        heads.append(hy + 1.08)
    return heads


def implants(x1, y1, x2, y2):
    rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def drop(net, cx, y, target):
    """met2 pad under a head or plate, then met3 down to the track."""
    rect("via1", cx - 0.075, y - 0.075, cx + 0.075, y + 0.075)
    rect("met2", cx - 0.225, y - 0.225, cx + 0.225, y + 0.225)
    rect("via2", cx - 0.1, y - 0.1, cx + 0.1, y + 0.1)
    rect("met3", cx - 0.25, target.y[net] - 0.2, cx + 0.25, y + 0.2)


for start, end in zip(starts, ends):
    group = [load for load in loads if start <= load[0] < end]
    for x, net, cx in group:
        bottom, top = resistor(x, RES_Y, LOAD_W, LOAD_L)
        drop(net, cx, bottom, ch_nsd)
        cuts("via1", 0.15, 0.17, x + 0.1, top - 0.075, x + LOAD_W - 0.1, top + 0.075)
    implants(group[0][0], RES_Y, group[-1][0] + LOAD_W, RES_Y + LOAD_L + 4.16)
rect("met2", 0.5, RAIL_Y - 0.25, RIGHT - 0.5, RAIL_Y + 0.25)
for cx in vdd_columns:
    rect("via2", cx - 0.1, RAIL_Y - 0.1, cx + 0.1, RAIL_Y + 0.1)
    rect("met3", cx - 0.25, ch_nsd.y["vdd"] - 0.2, cx + 0.25, RAIL_Y + 0.2)
label("vdd", "met2", 1.0, RAIL_Y)

bottom_y = -0.65 - h2 - 1.5
for x, width, length, heads in precision:
    resistor(x, bottom_y - width, width, length, across=True)
    for net, cx in heads:
        rect("via1", cx - 0.075, bottom_y - width / 2 - 0.075, cx + 0.075, bottom_y - width / 2 + 0.075)
        rect("met2", cx - 0.225, bottom_y - width / 2 - 0.3, cx + 0.225, bottom_y - width / 2 + 0.3)
        rect("via2", cx - 0.1, bottom_y - width / 2 - 0.1, cx + 0.1, bottom_y - width / 2 + 0.1)
        rect("met3", cx - 0.25, bottom_y - width / 2 - 0.3, cx + 0.25, ch_nsd.y[net] + 0.2)
implants(precision[0][0], bottom_y - 1.41, x + length + 4.16, bottom_y)


# CAPACITORS
def mim(x, y, size):
    rect("capm", x, y, x + size, y + size)
    rect("met4", x, y, x + size, y + size)
    cuts("via3", 0.2, 0.2, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)


def top_drop(net, cx, cap_y, island, target):
    """met4 from the top plate down past the plate edge, then via3 onto a met3 column."""
    rect("met4", cx - 0.4, island - 0.4, cx + 0.4, cap_y + 1.0)
    cuts("via3", 0.2, 0.2, cx - 0.2, island - 0.3, cx + 0.2, island + 0.1)
    rect("met3", cx - 0.25, target.y[net] - 0.2, cx + 0.25, island + 0.25)


for index in range(4):
    group = node_caps[2 * index:2 * index + 2]
    rect("met3", group[0][0] - 0.2, PLATE_Y, group[1][0] + NODE_CAP + 0.2, PLATE_Y + NODE_CAP + 0.4)
    for x, net, cx in group:
        mim(x, PLATE_Y + 0.2, NODE_CAP)
        top_drop(net, cx, PLATE_Y + 0.2, PLATE_Y - 1.6, ch_nsd)
for k, cx in zip((1, 3), vss_columns):
    rect("met3", cx - 0.25, ch_ngate.shield_y[-1] - 0.2, cx + 0.25, PLATE_Y + 0.5)
    left = node_caps[2 * k - 1][0] + NODE_CAP + 0.2
    right = node_caps[2 * k][0] - 0.2
    rect("met3", left - 0.1, PLATE_Y, right + 0.1, PLATE_Y + 1.0)
label("vss", "met3", vss_columns[0], PLATE_Y + 0.5)

# The clock side (ckp, ckn) is the top plate, so that the bottom plate's substrate capacitance loads the source.
CLOCK_Y = PLATE_Y + NODE_CAP + 0.4 + 1.6
for x, source, plate, cx in clock_caps:
    rect("met3", x - 0.2, CLOCK_Y - 0.2, x + CLOCK_CAP + 0.2, CLOCK_Y + CLOCK_CAP + 0.2)
    mim(x, CLOCK_Y, CLOCK_CAP)
    top_drop(plate, cx, CLOCK_Y, CLOCK_Y - 1.8, ch_ngate)
    edge = x + CLOCK_CAP - 0.5 if cx > x else x + 0.5
    rect("met4", min(cx, edge) - 0.4, CLOCK_Y, max(cx, edge) + 0.4, CLOCK_Y + 1.0)
    tab = x - 1.2 if cx > x + CLOCK_CAP / 2 else x + CLOCK_CAP + 0.2
    rect("met3", tab, CLOCK_Y + CLOCK_CAP / 2 - 0.5, tab + 1.0, CLOCK_Y + CLOCK_CAP / 2 + 0.5)
    label(source, "met3", tab + 0.5, CLOCK_Y + CLOCK_CAP / 2)

# The clock bias resistors lie across the top, each pair joined at its far end, with the clock head
# on the clock's own column and the vbias heads joined to the vbias cap along the top edge. The clock
# tracks then end at the last tail, and no vbias wire runs beside the latches.
BIAS_R_W, BIAS_R_L = 0.35, 20.0
strip_y = CLOCK_Y + BIAS_CAP + 0.6
strip_length = BIAS_R_L + 4.16
for x, source, plate, cx in clock_caps:
    outward = cx < middle
    start = cx + 0.6 - strip_length if outward else cx - 0.6
    for k, net in enumerate((plate, "vbias")):
        y = strip_y + k * 1.4
        resistor(start, y, BIAS_R_W, BIAS_R_L, across=True)
        head_y = y + BIAS_R_W / 2
        rect("via1", cx - 0.075, head_y - 0.075, cx + 0.075, head_y + 0.075)
        rect("met2", cx - 0.225, head_y - 0.225, cx + 0.225, head_y + 0.225)
        if net == plate:
            rect("via2", cx - 0.1, head_y - 0.1, cx + 0.1, head_y + 0.1)
            rect("met3", cx - 0.25, CLOCK_Y - 2.0, cx + 0.25, head_y + 0.25)
    far = start if outward else start + strip_length - 2.16
    rect("met1", far, strip_y, far + 2.16, strip_y + 1.4 + BIAS_R_W)
vbias_y = strip_y + 1.4 + BIAS_R_W / 2
vbias_tab = bias_caps[1][0] + BIAS_CAP - 1.0
rect("met2", clock_caps[0][3] - 0.225, vbias_y - 0.225, vbias_tab + 0.225, vbias_y + 0.225)
rect("via2", vbias_tab - 0.1, vbias_y - 0.1, vbias_tab + 0.1, vbias_y + 0.1)
rect("met3", vbias_tab - 0.25, vbias_y - 0.25, vbias_tab + 0.25, vbias_y + 0.25)
cuts("via3", 0.2, 0.2, vbias_tab - 0.1, vbias_y - 0.1, vbias_tab + 0.1, vbias_y + 0.1)
rect("met4", vbias_tab - 0.4, CLOCK_Y + BIAS_CAP - 1.0, vbias_tab + 0.4, vbias_y + 0.4)
implants(clock_caps[0][3] + 0.6 - strip_length, strip_y, clock_caps[1][3] - 0.6 + strip_length, strip_y + 1.4 + BIAS_R_W)

for x, net, cx in bias_caps:
    join = x + 3.0 if cx < x else x + BIAS_CAP - 5.0
    rect("met3", x - 0.2, CLOCK_Y - 0.2, x + BIAS_CAP + 0.2, CLOCK_Y + BIAS_CAP + 0.2)
    rect("met3", join, PLATE_Y + NODE_CAP, join + 2.0, CLOCK_Y)
    mim(x, CLOCK_Y, BIAS_CAP)
    island = CLOCK_Y + 1.0
    edge = x + 1.0 if cx < x else x + BIAS_CAP - 1.0
    rect("met4", min(cx, edge) - 0.4, island - 0.4, max(cx, edge) + 0.4, island + 0.4)
    cuts("via3", 0.2, 0.2, cx - 0.2, island - 0.2, cx + 0.2, island + 0.2)
    rect("met3", cx - 0.25, ch_nsd.y[net] - 0.2, cx + 0.25, island + 0.25)

# PORTS
for net in ("op", "on", "mop", "mon", "ib_cml"):
    low, high = ch_nsd.spans[net]
    label(net, "met2", low, ch_nsd.y[net])
for net in ("mi", "p"):
    low, high = ch_ngate.spans[net]
    label(net, "met2", low, ch_ngate.y[net])

library = gdstk.Library("cml_div23")
library.add(cell)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml_div23.gds")
