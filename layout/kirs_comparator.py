"""Layout of the KIRS comparator core (preamplifier, StrongARM latch and SR latch) from IHP's PCells."""

from common import RING, Sheet

# Device sizes
# Instance -> (total width, length, fingers) in um, as in spice/kirs_preamp.sp, spice/kirs_strongarm.sp and
# spice/kirs_srlatch.sp. A size changed here must be changed there too. Paired instances share one entry.
SIZES = {
    "preamp.xinp/xinn": (8.0, 0.5, 2),
    "preamp.xload": (0.5, 42.0),
    "preamp.xswitch": (8.0, 0.13, 2),
    "preamp.xtail": (2.0, 1.0, 1),
    "preamp.xpd_p": (0.5, 0.13, 1),
    "preamp.xpd_n": (0.5, 0.13, 1),
    "strongarm.xtail": (4.0, 0.13, 2),
    "strongarm.xinp/xinn": (3.0, 0.2, 2),
    "strongarm.xlatch_nn/np": (2.0, 0.13, 1),
    "strongarm.xlatch_pn/pp": (2.0, 0.13, 1),
    "strongarm.xreset": (1.0, 0.13, 1),
    "srlatch.xset_p/xreset_p": (0.3, 0.13, 1),
    "srlatch.xset_keep/xreset_keep": (0.5, 0.13, 1),
    "srlatch.xset_hold/xreset_hold": (1.0, 0.13, 1),
    "srlatch.xset_n/xreset_n": (1.5, 0.3, 1),
    "srlatch.xq_p/xqb_p": (2.0, 0.13, 1),
    "srlatch.xq_n/xqb_n": (1.0, 0.13, 1),
}
TAIL_COPIES = 8

TRACK = 0.6  # pitch of Metal2 tracks and Metal3 trunks
GAP = 1.2  # between the outer edges of two rings

sheet = Sheet("kirs_comparator")
box, square, pcell, instance = sheet.box, sheet.square, sheet.pcell, sheet.instance
shapes_of, via1, gate_contact = sheet.shapes_of, sheet.via1, sheet.gate_contact


# Wiring
# Every net runs on horizontal Metal2 tracks in the channels below and above each row, and rows and groups are
# joined by vertical Metal3 trunks placed by hand, mirrored about x = 0. The two halves of a differential pair
# take one track level, mirrored, wherever their spans clear each other, and other nets share a level where they
# clear. A 0.2 fF imbalance of clock coupling is worth about 1 mV at the latch input, so every net of MIRROR
# must look like its partner to the rest of the core.
RAILS = ("vsub", "vss", "vdd")
MIRROR = {}
for left, right in [("inp", "inn"), ("amp_n", "amp_p"), ("inner_p", "inner_n"), ("latch_p", "latch_n"),
                    ("reset_node", "set_node"), ("reset_stack", "set_stack"), ("comp", "compb")]:
    MIRROR[left], MIRROR[right] = right, left
PORTS = {"inp": -1, "inn": 1, "nbias": -1, "pd": 1, "clk": -1, "comp": -1, "compb": 1}
TRUNKS = [  # net, x, group that bounds the trunk (None: every track of the net)
    ("amp_n", -0.8, None), ("amp_p", 0.8, None),
    ("tail", 0.0, None), ("mirror", 0.0, None),
    ("inp", -2.4, None), ("inn", 2.4, None),
    ("pd_b", -3.6, "preamp"), ("pd_b", 3.6, None), ("pd", -4.2, "preamp"), ("pd", 4.2, None),
    ("common", 0.0, None), ("clk", -3.6, None), ("clk", 3.6, None),
    ("inner_p", -2.4, None), ("inner_n", 2.4, None),
    ("latch_p", -1.2, None), ("latch_n", 1.2, None),
    ("reset_node", -2.0, None), ("set_node", 2.0, None),
    ("comp", -3.0, None), ("compb", 3.0, None),
]
tracks = []  # [net, y, x0, x1]
trunks = []  # (net, x, y0, y1)
port_tracks = {}


def track(net, y, x0, x1):
    tracks.append([net, y, min(x0, x1), max(x0, x1)])
    return tracks[-1]


def trunk(net, x, y_range=None):
    """Joins the tracks of net within y_range at x."""
    joined = [t for t in tracks if t[0] == net and (y_range is None or y_range[0] <= t[1] <= y_range[1])]
    for t in joined:
        t[2], t[3] = min(t[2], x - 0.15), max(t[3], x + 0.15)
        square("via2", x, t[1], 0.19)
    y0, y1 = min(t[1] for t in joined), max(t[1] for t in joined)
    if y1 - y0 < 0.5:
        y1 = y0 + 0.5
    trunks.append([net, x, y0, y1])


def draw_trunks():
    """Draws every trunk over its own span and its mirror image's, so that the two halves of a pair, or the two
    trunks of one net, are equally long."""
    spans = {(net, round(x, 3)): (y0, y1) for net, x, y0, y1 in trunks}
    for t in trunks:
        image = spans.get((MIRROR.get(t[0], t[0]), round(-t[1], 3)))
        if image:
            t[2], t[3] = min(t[2], image[0]), max(t[3], image[1])
    for index, (net, x, y0, y1) in enumerate(trunks):
        for other, ox, oy0, oy1 in trunks[:index]:
            assert other == net or abs(ox - x) >= TRACK - 1e-6 or oy1 < y0 - 0.4 or oy0 > y1 + 0.4, (net, other)
        box("m3", x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)


crossings = {}


def clear(span, used):
    return all(span[1] + 0.25 < a or b + 0.25 < span[0] for a, b in used)


def levels(spans, crossing=()):
    """Gives each net a track level in one channel, and returns the levels and their count.

    A net and its mirror partner take one level together, the lowest that both clear. Partners whose spans
    overlap can't, so they go on levels of their own after the rest, with an empty level either side, and the
    nets of a crossing group (listed in that order) do the same. That keeps a third track from lying beside
    one half of a pair only."""
    taken, level = [], {}
    grouped = [net for group in crossing for net in group]
    groups = [list(group) for group in crossing]
    for net, span in spans.items():
        if net in level or net in grouped:
            continue
        partner = MIRROR.get(net)
        if partner in spans and partner not in level and partner not in grouped:
            if not clear(span, [spans[partner]]):
                groups.append([net, partner])
                grouped += [net, partner]
                continue
            members = [net, partner]
        else:
            members = [net]
        for index, used in enumerate(taken):
            if all(clear(spans[member], used) for member in members):
                break
        else:
            index = len(taken)
            taken.append([])
        for member in members:
            taken[index].append(spans[member])
            level[member] = index
    for group in groups:
        # the next crossing of the same nets takes the opposite order, so that neither lies nearer the rows
        # every time
        key = frozenset(net for net in group if net in MIRROR)
        crossings[key] = crossings.get(key, 0) + 1
        if crossings[key] % 2 == 0:
            group = group[::-1]
        members = [net for net in group if net in spans]
        if not members:
            continue
        if taken:
            taken.append([])
        for member in members:
            level[member] = len(taken)
            taken.append([spans[member]])
        taken.append([])
    return level, len(taken)


class Group:
    """Rows of transistors of one kind inside one guard ring."""

    def __init__(self, kind, name, x=0.0):
        self.kind, self.name, self.x = kind, name, x
        self.rows, self.dummy_bars, self.left, self.right = [], [], float("inf"), -float("inf")

    def row(self, *devices, gate_group=()):
        """A device is (size key, strip nets, gate nets), strips from left to right; no nets marks a dummy.
        gate_group lists gate nets that cross each other, in the order of their levels."""
        self.rows.append((devices, gate_group))

    def spans(self, pins):
        """Extent of each net's track in one channel, with its trunks, and open to the side for rails and ports."""
        result = {}
        for net, xs in pins.items():
            xs = xs + [x for n, x, group in TRUNKS if n == net and group in (None, self.name)]
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if x1 - x0 < 0.5:
                x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
            if net in RAILS:
                x0, x1 = -float("inf"), float("inf")
            if net in PORTS and net not in port_tracks:
                # a port that has no partner leaves on both sides, so both halves of every pair cross it
                if net not in MIRROR:
                    x0, x1 = -float("inf"), float("inf")
                elif PORTS[net] < 0:
                    x0 = -float("inf")
                else:
                    x1 = float("inf")
            result[net] = (x0, x1)
        return result

    def build(self, y):
        self.bottom = y
        for devices, gate_group in self.rows:
            cells, x = [], self.x
            for key, strips, gates in devices:
                w, l, ng = SIZES[key]
                finger = w / ng
                cell = pcell(self.kind, {"w": f"{w:.3f}u", "l": f"{l}u", "ng": ng})
                strip_x = [b.center().x for b in shapes_of(cell, "m1") if b.height() > finger - 0.01]
                gate_x = [b.center().x for b in shapes_of(cell, "poly")]
                cells.append([cell, strips, gates, finger, l, x, strip_x, gate_x])
                x += shapes_of(cell, "activ")[0].width() + 0.5
            shift = self.x - (x - 0.5 + self.x) / 2
            for cell in cells:
                cell[5] += shift
                cell[6] = [cell[5] + sx for sx in cell[6]]
                cell[7] = [cell[5] + gx for gx in cell[7]]
            self.left, self.right = min(self.left, cells[0][5]), max(self.right, x - 0.5 + shift)
            height = max(c[3] for c in cells)

            source_pins, gate_pins = {}, {}
            for cell, strips, gates, finger, l, x, strip_x, gate_x in cells:
                for net, sx in zip(strips, strip_x):
                    source_pins.setdefault(net, []).append(sx)
                for net, gx in zip(gates, gate_x):
                    gate_pins.setdefault(net, []).append(gx)
            source_spans, gate_spans = self.spans(source_pins), self.spans(gate_pins)
            source_level, source_count = levels(source_spans)
            gate_level, gate_count = levels(gate_spans, [gate_group] if gate_group else ())
            base = y + 0.25 + TRACK * (source_count - 1) + 0.45
            source_y = {n: base - 0.45 - TRACK * i for n, i in source_level.items()}
            gate_y = {n: base + height + 0.85 + TRACK * i for n, i in gate_level.items()}

            for cell, strips, gates, finger, l, x, strip_x, gate_x in cells:
                instance(cell, x, base)
                contact_y = base + finger + 0.32
                if not strips:
                    self.dummy(strip_x, gate_x, base + finger, contact_y, l)
                for net, sx in zip(strips, strip_x):
                    box("m1", sx - 0.08, base, sx + 0.08, source_y[net])
                    via1(sx, source_y[net])
                for net, gx in zip(gates, gate_x):
                    gate_contact(gx, contact_y, l)
                    box("m1", gx - 0.08, contact_y, gx + 0.08, gate_y[net])
                    via1(gx, gate_y[net])
            if self.kind == "pmos":
                # one implant over the row, because the PCells' own pSD would leave gaps under pSD.b
                box("psd", self.left - 0.18, base - 0.3, self.right + 0.18, base + height + 0.3)
            for spans, pins, ys in ((source_spans, source_pins, source_y), (gate_spans, gate_pins, gate_y)):
                for net, (x0, x1) in spans.items():
                    x0 = min(pins[net]) - 0.15 if x0 == -float("inf") else x0
                    x1 = max(pins[net]) + 0.15 if x1 == float("inf") else x1
                    placed = track(net, ys[net], x0, x1)
                    if net in PORTS and net not in port_tracks:
                        port_tracks[net] = placed
            y = base + height + 0.85 + TRACK * (gate_count - 1) + 0.35 if gate_y else base + height + 0.35
        self.top = y
        return y

    def dummy(self, strip_x, gate_x, active_top, contact_y, l):
        """Gate, source and drain of a dummy are strapped on Metal1 to the guard ring, so LVS drops it."""
        for gx in gate_x:
            gate_contact(gx, contact_y, l)
        for sx in strip_x:
            box("m1", sx - 0.08, active_top, sx + 0.08, contact_y)
        self.dummy_bars.append((min(strip_x) - 0.08, max(strip_x) + 0.08, contact_y))

    def place(self, y, net, margin=0.6):
        """Builds the rows above y and closes them in a full tap ring: ptap on vsub around NMOS, ntap on vdd
        in NWell around PMOS. Returns the top of the ring."""
        self.build(y + RING + margin)
        x0, x1 = self.left - margin, self.right + margin
        y0, y1 = self.bottom - margin, self.top + margin
        tap_ring(x0, y0, x1, y1, "p" if self.kind == "nmos" else "n", net)
        sheet.strap_to_ring(self.dummy_bars, self.x, x0, x1)
        self.outline = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        return y1 + RING


def tap_ring(x0, y0, x1, y1, tap, net):
    sheet.tap_ring_tracked(x0, y0, x1, y1, tap, net, track)


# Load resistors
# Two loads between two dummies, vdd at the bottom ends and the outputs at the top ends, next to the input pair.
# The dummies' ends are strapped to the guard ring, so both of their pins sit on vsub.
width, length = SIZES["preamp.xload"]
resistor = pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0})
loads = {-2.4: None, -0.8: "amp_n", 0.8: "amp_p", 2.4: None}
resistor_bottom = 2.0
ring_inside = 3.35
for x, net in loads.items():
    instance(resistor, x - width / 2, resistor_bottom)
    low, high = resistor_bottom - 0.28, resistor_bottom + length + 0.28
    if net:
        via1(x, low)
        via1(x, high)
        track(net, high, x - 0.3, x + 0.3)
    else:
        for y in (low, high):
            box("m1", x - 0.23, y - 0.15, (ring_inside + 0.1) * (1 if x > 0 else -1), y + 0.15)
track("vdd", resistor_bottom - 0.28, -1.1, 1.1)
tap_ring(-ring_inside, resistor_bottom - 1.3, ring_inside, resistor_bottom + length + 1.3, "p", "vsub")
y = resistor_bottom + length + 1.3 + RING + GAP

# Preamplifier
# The input pair is a cross-quad with a dummy at each row end, so the two devices share one centroid and each
# half of the pair is the mirror image of the other.
preamp = Group("nmos", "preamp")
half = SIZES["preamp.xinp/xinn"]
SIZES["preamp.quad"] = (2 * half[0] / half[2], half[1], 2)
SIZES["preamp.dummy"] = (half[0] / half[2], half[1], 1)
preamp.row(("preamp.dummy", [], []),
           ("preamp.quad", ["amp_n", "tail", "amp_p"], ["inp", "inn"]),
           ("preamp.dummy", [], []))
preamp.row(("preamp.dummy", [], []),
           ("preamp.quad", ["amp_p", "tail", "amp_n"], ["inn", "inp"]),
           ("preamp.dummy", [], []))
# a dummy beside the switch mirrors the power-down NMOS
preamp.row(("preamp.xpd_n", [], []),
           ("preamp.xswitch", ["mirror", "tail", "mirror"], ["pd_b", "pd_b"]),
           ("preamp.xpd_n", ["pd_b", "vss"], ["pd"]))
SIZES["preamp.tails"] = (TAIL_COPIES * SIZES["preamp.xtail"][0], SIZES["preamp.xtail"][1], TAIL_COPIES)
preamp.row(("preamp.xtail", [], []),
           ("preamp.tails", ["vss", "mirror"] * (TAIL_COPIES // 2) + ["vss"], ["nbias"] * TAIL_COPIES),
           ("preamp.xtail", [], []))
y = preamp.place(y, "vsub") + GAP

# Power-down inverter PMOS, in its own well beside the load resistors
inverter = Group("pmos", "inverter", x=7.0)
inverter.row(("preamp.xpd_p", ["pd_b", "vdd"], ["pd"]))
inverter.place(resistor_bottom + length - 8.0, "vdd")

# StrongARM latch
# The input pair is a cross-quad like the preamplifier's, A B over B A, with a dummy at each row end.
strongarm = Group("nmos", "strongarm")
SIZES["strongarm.dummy"] = (SIZES["strongarm.xinp/xinn"][0] / 2, SIZES["strongarm.xinp/xinn"][1], 1)
SIZES["strongarm.quad"] = (SIZES["strongarm.xinp/xinn"][0], SIZES["strongarm.xinp/xinn"][1], 2)
strongarm.row(("strongarm.xtail", ["vss", "common", "vss"], ["clk", "clk"]))
strongarm.row(("strongarm.dummy", [], []),
              ("strongarm.quad", ["inner_p", "common", "inner_n"], ["amp_n", "amp_p"]),
              ("strongarm.dummy", [], []))
strongarm.row(("strongarm.dummy", [], []),
              ("strongarm.quad", ["inner_n", "common", "inner_p"], ["amp_p", "amp_n"]),
              ("strongarm.dummy", [], []))
strongarm.row(("strongarm.xlatch_nn/np", ["inner_p", "latch_p"], ["latch_n"]),
              ("strongarm.xlatch_nn/np", ["latch_n", "inner_n"], ["latch_p"]))
y = strongarm.place(y, "vsub") + GAP

load = Group("pmos", "load")
SIZES["strongarm.resets"] = (2 * SIZES["strongarm.xreset"][0], SIZES["strongarm.xreset"][1], 2)
SIZES["strongarm.loads"] = (2 * SIZES["strongarm.xlatch_pn/pp"][0], SIZES["strongarm.xlatch_pn/pp"][1], 2)
# The clock track lies between the two crossing output tracks, so it couples to both alike.
load.row(("strongarm.resets", ["inner_p", "vdd", "latch_p"], ["clk", "clk"]),
         ("strongarm.loads", ["latch_p", "vdd", "latch_n"], ["latch_n", "latch_p"]),
         ("strongarm.resets", ["latch_n", "vdd", "inner_n"], ["clk", "clk"]),
         gate_group=("latch_n", "clk", "latch_p"))
y = load.place(y, "vdd") + GAP

# SR latch
# The reset half, driven by latch_p, is on the left, and the set half on the right.
latch_n = Group("nmos", "latch_n")
latch_n.row(("srlatch.xq_n/xqb_n", ["comp", "vss"], ["reset_node"]),
            ("srlatch.xset_n/xreset_n", ["vss", "reset_stack"], ["latch_p"]),
            ("srlatch.xset_hold/xreset_hold", ["reset_stack", "reset_node"], ["set_node"]),
            ("srlatch.xset_hold/xreset_hold", ["set_node", "set_stack"], ["reset_node"]),
            ("srlatch.xset_n/xreset_n", ["set_stack", "vss"], ["latch_n"]),
            ("srlatch.xq_n/xqb_n", ["vss", "compb"], ["set_node"]))
y = latch_n.place(y, "vsub") + GAP

latch_p = Group("pmos", "latch_p")
latch_p.row(("srlatch.xq_p/xqb_p", ["comp", "vdd"], ["reset_node"]),
            ("srlatch.xset_keep/xreset_keep", ["vdd", "reset_node"], ["set_node"]),
            ("srlatch.xset_p/xreset_p", ["reset_node", "vdd"], ["latch_p"]),
            ("srlatch.xset_p/xreset_p", ["vdd", "set_node"], ["latch_n"]),
            ("srlatch.xset_keep/xreset_keep", ["set_node", "vdd"], ["reset_node"]),
            ("srlatch.xq_p/xqb_p", ["vdd", "compb"], ["set_node"]))
latch_p.place(y, "vdd")

# Trunks, rails and ports
# vsub, vss and vdd run as trunks down both sides of the core, and the signal ports leave on Metal2 at the sides.
for net, x, group in TRUNKS:
    outline = {"preamp": preamp.outline}.get(group)
    trunk(net, x, y_range=outline and (outline[1], outline[3]))

edge = max(-preamp.outline[0], preamp.outline[2], inverter.outline[2]) + 0.8
for index, net in enumerate(RAILS):
    for side in (-1, 1):
        for t in tracks:
            if t[0] == net:
                t[2], t[3] = min(t[2], -edge - TRACK * index - 0.15), max(t[3], edge + TRACK * index + 0.15)
        trunk(net, side * (edge + TRACK * index))
    rail_x, rail_bottom = trunks[-2][1:3]
    sheet.label("m3", net, rail_x, rail_bottom)

draw_trunks()

port_x = edge + 3 * TRACK
for net, side in PORTS.items():
    port = port_tracks[net]
    if side < 0 or net not in MIRROR:
        port[2] = -port_x
    if side > 0 or net not in MIRROR:
        port[3] = port_x
    sheet.label("m2", net, side * (port_x - 0.15), port[1])

for net, y, x0, x1 in tracks:
    box("m2", x0, y - 0.15, x1, y + 0.15)

sheet.write("build/gds/kirs_comparator.gds")
