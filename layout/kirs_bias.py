"""Layout of the KIRS constant-gm bias from IHP's PCells."""

from common import RING, Sheet

# Device sizes
# (width, length, fingers) in um, as in spice/kirs_bias.sp. A size changed here must be changed there too.
MIRROR = (2.0, 2.0, 1)  # a finger of xmirror_ref and xmirror_diode, two each
UNIT = (2.0, 1.0, 1)  # xref and each of xwide0..3
CLAMP_N = (1.0, 0.5, 1)  # xoff_n, and xarm and xstart of the start-up leg
SENSE = (1.0, 1.0, 1)
CLAMP_P = (1.0, 0.5, 1)
CHARGE = (0.5, 0.5, 1)
INVERTER = (0.5, 0.13, 1)
RESISTOR = (1.0, 62.0)
DECOUPLING = 8.0
KICK = 4.0

TRACK = 0.6  # pitch of Metal2 tracks and Metal3 trunks
GAP = 1.2  # between the outer edges of two rings
MARGIN = 0.6  # from the devices to the inside of their ring

sheet = Sheet("kirs_bias")
box, square, pcell, instance = sheet.box, sheet.square, sheet.pcell, sheet.instance
shapes_of, via1, via_stack, gate_contact = sheet.shapes_of, sheet.via1, sheet.via_stack, sheet.gate_contact

tracks = []  # [net, y, x0, x1], Metal2


def track(net, y, x0, x1):
    tracks.append([net, y, min(x0, x1), max(x0, x1)])


# Trunks
# Every net that leaves a group runs on a vertical Metal3 trunk in the channel between the resistor and the
# transistors, and every Metal2 track of that net is carried over to its trunk. source is the leftmost, so the
# resistor's track to it ends before any track from the transistors begins. The rails lie between nbias, pgate
# and kick, to keep the long trunks of the core from coupling to each other.
TRUNKS = ["source", "vsub", "nbias", "vss", "pgate", "vdd", "kick", "pd_b", "pd"]
CHANNEL = 8.7
TRUNK_X = {net: CHANNEL + TRACK * index for index, net in enumerate(TRUNKS)}
COLUMN = TRUNK_X[TRUNKS[-1]] + 1.0  # left edge of the transistors and caps
spans = {}  # net -> [y0, y1] reached on its trunk


def reach(net, y):
    low, high = spans.get(net, [y, y])
    spans[net] = [min(low, y), max(high, y)]


def device(kind, size, strips=None, gates=None):
    """A PCell with its strip and gate nets, left to right; no nets make a dummy."""
    w, l, ng = size
    cell = pcell(kind, {"w": f"{w * ng:.3f}u", "l": f"{l}u", "ng": ng})
    return {"cell": cell, "finger": w, "l": l, "strips": strips, "gates": gates,
            "width": shapes_of(cell, "activ")[0].width(),
            "strip_x": [b.center().x for b in shapes_of(cell, "m1") if b.height() > w - 0.01],
            "gate_x": [b.center().x for b in shapes_of(cell, "poly")]}


class Group:
    """Rows of one kind of transistor, centred on x, inside one guard ring."""

    def __init__(self, kind):
        self.kind, self.x, self.rows, self.bars = kind, 0.0, [], []

    def row(self, devices, below, above):
        """below and above list the nets of the Metal2 tracks under and over the row, nearest first."""
        self.rows.append((devices, below, above))

    def width(self):
        return max(sum(d["width"] for d in devices) + 0.5 * (len(devices) - 1) for devices, _, _ in self.rows)

    def place(self, y, net):
        """Builds the rows above y and closes them in a full tap ring. Returns the top of the ring."""
        half = self.width() / 2
        left, right = self.x - half, self.x + half
        bottom = y + RING + MARGIN
        y = bottom
        for devices, below, above in self.rows:
            base = y + 0.25 + TRACK * (len(below) - 1) + 0.45
            height = max(d["finger"] for d in devices)
            below_y = {n: base - 0.45 - TRACK * i for i, n in enumerate(below)}
            above_y = {n: base + height + 0.85 + TRACK * i for i, n in enumerate(above)}
            pins = {}
            x = self.x - (sum(d["width"] for d in devices) + 0.5 * (len(devices) - 1)) / 2
            for d in devices:
                instance(d["cell"], x, base)
                strip_x = [x + sx for sx in d["strip_x"]]
                gate_x = [x + gx for gx in d["gate_x"]]
                contact_y = base + d["finger"] + 0.32
                for gx in gate_x:
                    gate_contact(gx, contact_y, d["l"])
                if d["strips"] is None:
                    # gate, source and drain strapped on Metal1 to the ring, so LVS drops the dummy
                    for sx in strip_x:
                        box("m1", sx - 0.08, base + d["finger"], sx + 0.08, contact_y)
                    self.bars.append((min(strip_x) - 0.08, max(strip_x) + 0.08, contact_y))
                else:
                    for strip, sx in zip(d["strips"], strip_x):
                        if strip in below_y:
                            box("m1", sx - 0.08, base, sx + 0.08, below_y[strip])
                            via1(sx, below_y[strip])
                            pins.setdefault((strip, below_y[strip]), []).append(sx)
                    for gate, gx in zip(d["gates"], gate_x):
                        box("m1", gx - 0.08, contact_y, gx + 0.08, above_y[gate])
                        via1(gx, above_y[gate])
                        pins.setdefault((gate, above_y[gate]), []).append(gx)
                x += d["width"] + 0.5
            if self.kind == "pmos":
                # one implant over the row, because the PCells' own pSD would leave gaps under pSD.b
                box("psd", left - 0.18, base - 0.3, right + 0.18, base + height + 0.3)
            for (pin_net, pin_y), xs in pins.items():
                track(pin_net, pin_y, min(xs) - 0.15, max(xs) + 0.15)
            y = base + height + 0.85 + TRACK * (len(above) - 1) + 0.35
        x0, x1, y0, y1 = left - MARGIN, right + MARGIN, bottom - MARGIN, y + MARGIN
        tap_ring(x0, y0, x1, y1, "p" if self.kind == "nmos" else "n", net)
        sheet.strap_to_ring(self.bars, self.x, x0, x1)
        self.outline = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        return y1 + RING


def tap_ring(x0, y0, x1, y1, tap, net):
    sheet.tap_ring_tracked(x0, y0, x1, y1, tap, net, track)


# Resistor
# xres between two dummies, its source end at the bottom and its vss end at the top. The dummies' ends are
# strapped to the guard ring, so both of their pins sit on vsub.
width, length = RESISTOR
resistor = pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0})
pitch = width + 1.1
ring_inside = pitch + width / 2 + 0.75
center = ring_inside + RING
resistor_bottom = RING + 1.3
for index, net in enumerate((None, "source", None)):
    x = center + (index - 1) * pitch
    instance(resistor, x - width / 2, resistor_bottom)
    ends = (resistor_bottom - 0.28, resistor_bottom + length + 0.28)
    if net:
        for end_net, y in zip((net, "vss"), ends):
            via1(x, y)
            track(end_net, y, x - 0.3, x + 0.3)
    else:
        side = 1 if index else -1
        for y in ends:
            box("m1", x - side * (width / 2 - 0.02), y - 0.15, center + side * (ring_inside + 0.1), y + 0.15)
tap_ring(center - ring_inside, resistor_bottom - 1.3, center + ring_inside, resistor_bottom + length + 1.3, "p",
         "vsub")

# NMOS
# The reference sits in the middle of its four copies, W W R W W, with a dummy at each end. The copies share
# their drains in pairs. The clamp, the arm and the start-up device share one PCell, with the arm between the
# last two fingers.
nmos = Group("nmos")
nmos.row([device("nmos", UNIT),
          device("nmos", (UNIT[0], UNIT[1], 2), ["source", "pgate", "source"], ["nbias"] * 2),
          device("nmos", UNIT, ["vss", "nbias"], ["nbias"]),
          device("nmos", (UNIT[0], UNIT[1], 2), ["source", "pgate", "source"], ["nbias"] * 2),
          device("nmos", UNIT)],
         below=["source", "pgate", "vss", "nbias"], above=["nbias"])
nmos.row([device("nmos", (CLAMP_N[0], CLAMP_N[1], 3), ["nbias", "vss", "arm", "pgate"], ["pd", "pd_b", "kick"]),
          device("nmos", SENSE, ["kick", "vss"], ["nbias"]),
          device("nmos", INVERTER, ["vss", "pd_b"], ["pd"])],
         below=["vss", "nbias", "pgate", "kick", "pd_b"], above=["pd", "pd_b", "kick", "nbias"])

# PMOS
# The mirror is one common-centroid PCell, A B B A, with its shared sources inside and a dummy at each end.
pmos = Group("pmos")
pmos.row([device("pmos", MIRROR),
          device("pmos", (MIRROR[0], MIRROR[1], 4), ["nbias", "vdd", "pgate", "vdd", "nbias"], ["pgate"] * 4),
          device("pmos", MIRROR)],
         below=["vdd", "pgate", "nbias"], above=["pgate"])
pmos.row([device("pmos", CLAMP_P, ["pgate", "vdd"], ["pd_b"]),
          device("pmos", CHARGE, ["vdd", "kick"], ["pd_b"]),
          device("pmos", INVERTER, ["vdd", "pd_b"], ["pd"])],
         below=["vdd", "pgate", "kick", "pd_b"], above=["pd_b", "pd"])

column_width = max(nmos.width(), pmos.width()) + 2 * (MARGIN + RING) + 0.8
nmos.x = pmos.x = COLUMN + column_width / 2
y = nmos.place(0.0, "vsub") + GAP
y = pmos.place(y, "vdd") + GAP

# Caps
# The three cap_cmim sit above the PMOS, each with its top plate (TopMetal1) brought to its trunk by a strap in
# its upper half and its bottom plate (Metal5) by a strap in its lower half.
for size, top, bottom in ((DECOUPLING, "pgate", "vdd"), (KICK, "kick", "vdd"), (DECOUPLING, "nbias", "vss")):
    cap = pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
    x, y = COLUMN + 0.6, y + 0.6
    instance(cap, x, y)
    middle = y + size / 2
    top_y, bottom_y = middle + size / 4, middle - size / 4 - 0.2
    via_stack(TRUNK_X[top], top_y, "m3", "tm1")
    box("tm1", TRUNK_X[top], top_y - 0.82, x + 1.0, top_y + 0.82)
    via_stack(TRUNK_X[bottom], bottom_y, "m3", "m5")
    box("m5", TRUNK_X[bottom] - 0.3, bottom_y - 0.5, x, bottom_y + 0.5)
    reach(top, top_y)
    reach(bottom, bottom_y)
    y += size + 0.6 + GAP

# Trunks and ports
for t in tracks:
    net, ty, x = t[0], t[1], TRUNK_X[t[0]]
    t[2], t[3] = min(t[2], x - 0.15), max(t[3], x + 0.15)
    reach(net, ty)
for index, (net, ty, x0, x1) in enumerate(tracks):
    for other, oy, ox0, ox1 in tracks[:index]:
        assert other == net or abs(oy - ty) >= TRACK - 1e-6 or ox1 < x0 - 0.25 or x1 < ox0 - 0.25, (net, other, ty)
for net, ty, x0, x1 in tracks:
    square("via2", TRUNK_X[net], ty, 0.19)
    box("m2", x0, ty - 0.15, x1, ty + 0.15)
for net, (y0, y1) in spans.items():
    x = TRUNK_X[net]
    box("m3", x - 0.15, y0 - 0.15, x + 0.15, max(y1, y0 + 0.5) + 0.15)
for net in ("pd", "nbias", "vdd", "vss", "vsub"):
    sheet.label("m3", net, TRUNK_X[net], spans[net][0])

sheet.write("build/gds/kirs_bias.gds")
