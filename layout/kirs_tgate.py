"""Layout of the KIRS bootstrapped sampling switch from IHP's PCells."""

from common import RING, Sheet

# Devices
# Instance -> (kind, total width, length, fingers, strip nets, gate nets) in um, strips from left to right, as in
# spice/kirs_tgate.sp. A size changed here must be changed there too.
DEVICES = {
    "xmn1": ("nmos", 0.5, 0.13, 1, ["ctl_n", "vss"], ["ctl"]),
    "xmp1": ("pmos", 1.0, 0.13, 1, ["vdd", "ctl_n"], ["ctl"]),
    "xmn2": ("nmos", 1.0, 0.13, 1, ["vss", "on"], ["ctl_n"]),
    "xmp2": ("pmos", 2.0, 0.13, 1, ["on", "vdd"], ["ctl_n"]),
    "xmn3": ("nmos", 2.0, 0.13, 1, ["off", "vss"], ["on"]),
    "xmp3": ("pmos", 4.0, 0.13, 1, ["vdd", "off"], ["on"]),
    "xmn4": ("nmos", 0.15, 0.26, 1, ["vss", "release"], ["on"]),
    "xmp4": ("pmos", 2.0, 0.13, 1, ["release", "vdd"], ["on"]),
    "xmn": ("nmos", 16.0, 0.13, 8, ["a", "b"] * 4 + ["a"], ["gate"] * 8),
    "xmp": ("pmos", 8.0, 0.13, 4, ["a", "b"] * 2 + ["a"], ["off"] * 4),
    "xmcharge": ("pmos", 1.0, 0.13, 1, ["boot_top", "vdd"], ["gate"]),
    "xmreset": ("nmos", 4.0, 0.13, 1, ["vss", "boot_bot"], ["release"]),
    "xmfollow": ("nmos", 4.0, 0.13, 1, ["boot_bot", "a"], ["gate"]),
    "xmboost": ("pmos", 4.0, 0.13, 1, ["gate", "boot_top"], ["pass_gate"]),
    "xmstart": ("nmos", 1.0, 0.13, 1, ["boot_bot", "pass_gate"], ["on"]),
    "xmtrack": ("nmos", 1.0, 0.13, 1, ["pass_gate", "boot_bot"], ["gate"]),
    "xmhold": ("pmos", 1.0, 0.13, 1, ["pass_gate", "vdd"], ["on"]),
    "xmcasc": ("nmos", 8.0, 0.13, 2, ["casc", "gate", "casc"], ["vdd", "vdd"]),
    "xmoff": ("nmos", 4.0, 0.13, 1, ["casc", "vss"], ["off"]),
}
BOOT = (14.0, 14.0)  # xcb, boot_top on TopMetal1 and boot_bot on the Metal5 plate
CROSS = (1.27, 1.27)  # xcross, b on TopMetal1 and opposite on the Metal5 plate

TRACK = 0.6  # pitch of Metal2 tracks and Metal3 trunks
MARGIN = 0.6  # from devices and tracks to the inside of a ring
GAP = 1.2  # between the outer edges of two rings
WELL_GAP = 2.8  # the same between two NWells, for NW.b1 (1.8 um)

sheet = Sheet("kirs_tgate")
box, square, pcell, instance = sheet.box, sheet.square, sheet.pcell, sheet.instance
shapes_of, via1, via_stack, gate_contact = sheet.shapes_of, sheet.via1, sheet.via_stack, sheet.gate_contact


# Floorplan
# Two bands of rings, each a row of columns that share their channels. The lower band holds the devices on the
# boosted gate, between the boot_top well and the switch PMOS: xmn at the right end of its ring and xmp alone
# in the next, so a and b run straight across on two Metal2 tracks and b touches nothing else. Every fF on gate
# or boot_top takes its share of the boost (about 1.4 ohm a fF at slow_cold), so those nets and the boot_top
# well are kept short. The control devices fill the upper band, and the boot capacitor sits left of the lower
# band, beside its well.
BANDS = [
    [("pmos", "boot_top", [["xmboost", "xmcharge"]]),
     ("nmos", "vsub", [["xmcasc", "xmtrack", "xmfollow", "xmn"]]),
     ("pmos", "vdd", [["xmp"]])],
    [("nmos", "vsub", [["xmoff", "xmreset", "xmstart", "xmn4", "xmn3", "xmn2", "xmn1"]]),
     ("pmos", "vdd", [["xmp3", "xmp2", "xmp4", "xmp1", "xmhold"]])],
]
PORTS = ["a", "b", "opposite", "ctl", "vdd", "vss", "vsub"]

# The input is joined on one Metal2 track across the tops of its fingers, away from b's channel. On tracks
# beside b the off switch coupled 4.7 fF from a to the top plate, and an input step during a conversion moved
# the residue by 0.7 LSB.
OVER = "a"


class Device:
    def __init__(self, name, x):
        kind, w, l, ng, self.strips, self.gates = DEVICES[name]
        self.name, self.kind, self.l, self.x = name, kind, l, x
        self.finger = w / ng
        self.cell = pcell(kind, {"w": f"{w:.3f}u", "l": f"{l}u", "ng": ng})
        active = shapes_of(self.cell, "activ")[0]
        self.width, self.height = active.width(), active.height()
        self.strip_x = [x + b.center().x for b in shapes_of(self.cell, "m1") if b.height() > self.finger - 0.01]
        self.poly = shapes_of(self.cell, "poly")
        self.gate_x = [x + b.center().x for b in self.poly]
        assert len(self.strip_x) == len(self.strips) and len(self.gate_x) == len(self.gates), name


# Columns and devices, left to right
# Devices of a row are placed 0.5 um apart from the left edge of their column.
columns = []  # per band: [kind, net, rows of devices, left, right]
for band in BANDS:
    placed, left = [], 0.0
    for index, (kind, net, rows) in enumerate(band):
        if index:
            wells = kind == "pmos" and band[index - 1][0] == "pmos"
            left = placed[-1][4] + 2 * (MARGIN + RING) + (WELL_GAP if wells else GAP)
        devices, right = [], left
        for names in rows:
            x, row = left, []
            for name in names:
                row.append(Device(name, x))
                x += row[-1].width + 0.5
            devices.append(row)
            right = max(right, x - 0.5)
        placed.append([kind, net, devices, left, right])
    columns.append(placed)

# Every band starts at x = 0.
cell_left = -MARGIN - RING
cell_right = max(column[4] for band in columns for column in band) + MARGIN + RING

# Boot capacitor stacks
# Both plates come down beside the capacitor to the lower band's strip channel, boot_top through a TopMetal1
# tab that clears the Metal5 plate.
stack_top = cell_left - 1.3
stack_bot = stack_top - 2.2
cap_x = stack_bot - 1.2 - 0.6 - BOOT[0]


# Channels and their nets
# A channel is named by (band, row, side), side 0 below the row (strips) and 1 above it (gates), and a ring bar
# by (band, "ring", side). Their order in y is known before any y is fixed, which lets the trunks be chosen
# first.
def channel_pins():
    pins = {}  # (band, row, side) -> net -> xs
    for b, band in enumerate(columns):
        count = max(len(column[2]) for column in band)
        for r in range(count):
            for side in (0, 1):
                pins[(b, r, side)] = {}
            for kind, net, rows, left, right in band:
                for device in rows[r] if r < len(rows) else []:
                    for net_name, x in zip(device.strips, device.strip_x):
                        if net_name != OVER:
                            pins[(b, r, 0)].setdefault(net_name, []).append(x)
                    for net_name, x in zip(device.gates, device.gate_x):
                        pins[(b, r, 1)].setdefault(net_name, []).append(x)
    pins[(0, 0, 0)].setdefault("boot_bot", []).append(stack_bot)
    pins[(0, 0, 0)].setdefault("boot_top", []).append(stack_top)
    return pins


pins = channel_pins()
ring_pins = {}  # (band, column) -> net, x range of its bars
for b, band in enumerate(columns):
    for c, (kind, net, rows, left, right) in enumerate(band):
        ring_pins[(b, c)] = (net, left - MARGIN - RING / 2, right + MARGIN + RING / 2)


def order(key):
    """Position of a channel or ring bar in y, bottom first."""
    band, row, side = key
    if row == "ring":
        return band * 100 + (0 if side == 0 else 99)
    return band * 100 + 1 + 2 * row + side


# Trunks
# One vertical Metal3 trunk joins every track of a net that has more than one. It is placed on the 0.3 um grid
# nearest the middle of the net's pins where it clears every trunk already placed, rails first and inside
# their rings, because a ring's own track must not leave its ring.
# The boot_top ring takes no tracks of its own. Its strips are strapped down to its bottom bar on Metal1, which
# leaves boot_top one track and no trunk.
STRAPPED = ["boot_top"]
strapped_bar = strapped_box = None
slots = {}  # net -> list of (order, xs)
for key, nets in pins.items():
    for net, xs in nets.items():
        slots.setdefault(net, []).append((order(key), xs))
for (b, c), (net, x0, x1) in ring_pins.items():
    if net in STRAPPED:
        continue
    for side in (0, 1):
        slots.setdefault(net, []).append((order((b, "ring", side)), [x0, x1]))

trunk_x = {}
placed_trunks = []  # net, x, first order, last order


def pick_trunk(net, low, high):
    entries = slots[net]
    first, last = min(o for o, _ in entries), max(o for o, _ in entries)
    xs = [x for _, group in entries for x in group]
    middle = (min(xs) + max(xs)) / 2
    candidates = sorted((round(k * 0.3, 3) for k in range(int(low / 0.3) - 1, int(high / 0.3) + 2)
                         if low <= k * 0.3 <= high), key=lambda x: abs(x - middle))
    for x in candidates:
        if all(other == net or abs(ox - x) >= TRACK - 1e-6 or olast < first or ofirst > last
               for other, ox, ofirst, olast in placed_trunks):
            placed_trunks.append((net, x, first, last))
            trunk_x[net] = x
            return
    raise AssertionError(f"no room for the trunk of {net}")


ring_nets = {}
for (b, c), (net, x0, x1) in ring_pins.items():
    low, high = ring_nets.get(net, (-float("inf"), float("inf")))
    ring_nets[net] = (max(low, x0 + 0.3), min(high, x1 - 0.3))
for net, (low, high) in ring_nets.items():
    if len(slots[net]) > 1:
        pick_trunk(net, low, high) if low < high else pick_trunk(net, cell_left + 0.6, cell_right - 0.6)
for net in sorted(slots, key=lambda n: -len(slots[n])):
    if net not in trunk_x and len(slots[net]) > 1:
        pick_trunk(net, cell_left + 0.6, cell_right - 0.6)


# Track levels
# b, gate and boot_top take the levels nearest the devices, so their stubs are short.
NEAREST = ["b", "gate", "boot_top"]


def levels(spans):
    """Gives each net the lowest level in the channel that its span clears."""
    taken, level = [], {}
    rank = {net: NEAREST.index(net) if net in NEAREST else len(NEAREST) for net in spans}
    ranked = sorted(spans.items(), key=lambda item: (rank[item[0]], item[1][0]))
    for net, span in ranked:
        for index, used in enumerate(taken):
            if all(span[1] + 0.25 < x0 or x1 + 0.25 < span[0] for x0, x1 in used):
                used.append(span)
                level[net] = index
                break
        else:
            level[net] = len(taken)
            taken.append([span])
    return level, len(taken)


def spans(nets):
    result = {}
    for net, xs in nets.items():
        xs = xs + ([trunk_x[net]] if net in trunk_x else [])
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if x1 - x0 < 0.5:
            x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
        result[net] = (x0, x1)
    return result


tracks = []  # [net, y, x0, x1]


def track(net, y, x0, x1):
    tracks.append([net, y, min(x0, x1), max(x0, x1)])
    return tracks[-1]


def ring(x0, y0, x1, y1, kind, net):
    """Tap bars outside the box, ptap on vsub around NMOS and ntap in NWell around PMOS, with a Metal2 track
    along the bottom and top bars."""
    sheet.tap_ring(x0, y0, x1, y1, "p" if kind == "nmos" else "n")
    if net in STRAPPED:
        return
    for bar_y in (y0 - RING / 2, y1 + RING / 2):
        for bx in (x0 - RING / 2, x1 + RING / 2):
            via1(bx, bar_y)
        track(net, bar_y, x0 - RING / 2 - 0.3, x1 + RING / 2 + 0.3)


# Bands, bottom up
y = 0.0
outlines = []
for b, band in enumerate(columns):
    if b:
        wells = [{column[0] for column in group} for group in (columns[b - 1], band)]
        y += WELL_GAP if all("pmos" in kinds for kinds in wells) else GAP
    bottom = y + RING + MARGIN
    y = bottom
    count = max(len(column[2]) for column in band)
    for r in range(count):
        row = [device for column in band for device in (column[2][r] if r < len(column[2]) else [])]
        height = max(device.height for device in row)
        strip_spans, gate_spans = spans(pins[(b, r, 0)]), spans(pins[(b, r, 1)])
        strip_level, strip_count = levels(strip_spans)
        gate_level, gate_count = levels(gate_spans)
        base = y + 0.25 + TRACK * (strip_count - 1) + 0.45
        strip_y = {n: base - 0.45 - TRACK * i for n, i in strip_level.items()}
        gate_y = {n: base + height + 0.85 + TRACK * i for n, i in gate_level.items()}
        if b == 0 and r == 0:
            boot_y = (strip_y["boot_bot"], strip_y["boot_top"])
        # A strapped well's ring closes round its own tracks only, so its NWell stays small.
        for kind, net, rows, left, right in band:
            if net in STRAPPED:
                assert len(rows) == 1, net
                strips = {n for device in rows[0] for n in device.strips}
                gates = {n for device in rows[0] for n in device.gates}
                strapped_box = (left - MARGIN, min(strip_y[n] for n in strips) - 0.45,
                                right + MARGIN, max(gate_y[n] for n in gates) + 0.45)
                strapped_bar = strapped_box[1] - RING / 2

        over = [(device, sx) for device in row for net, sx in zip(device.strips, device.strip_x) if net == OVER]
        if over:
            over_y = base + min(device.height for device, _ in over) - 0.25
            track(OVER, over_y, min(sx for _, sx in over) - 0.15, max(sx for _, sx in over) + 0.15)
        for device in row:
            instance(device.cell, device.x, base)
            contact_y = base + device.height + 0.32
            for net, sx in zip(device.strips, device.strip_x):
                if net == OVER:
                    via1(sx, over_y)
                    continue
                low = strapped_bar if net in STRAPPED else strip_y[net]
                box("m1", sx - 0.08, base + 0.1, sx + 0.08, low)
                via1(sx, strip_y[net])
            for net, gx, poly in zip(device.gates, device.gate_x, device.poly):
                # a dogbone device's poly is carried up to its contact
                if base + poly.top < contact_y - 0.15:
                    box("poly", gx - device.l / 2, base + poly.top - 0.05, gx + device.l / 2, contact_y)
                gate_contact(gx, contact_y, device.l)
                box("m1", gx - 0.08, contact_y, gx + 0.08, gate_y[net])
                via1(gx, gate_y[net])
        for kind, net, rows, left, right in band:
            if kind == "pmos" and r < len(rows):
                # one implant over the row, because the PCells' own pSD would leave gaps under pSD.b
                row_right = rows[r][-1].x + rows[r][-1].width
                box("psd", left - 0.18, base - 0.3, row_right + 0.18, base + height + 0.3)
        for nets, ys in ((strip_spans, strip_y), (gate_spans, gate_y)):
            for net, (x0, x1) in nets.items():
                track(net, ys[net], x0, x1)
        y = base + height + 0.85 + TRACK * (gate_count - 1) + 0.35 if gate_y else base + height + 0.35
    top = y
    for kind, net, rows, left, right in band:
        if net in STRAPPED:
            ring(*strapped_box, kind, net)
        else:
            ring(left - MARGIN, bottom - MARGIN, right + MARGIN, top + MARGIN, kind, net)
    band_top = top + MARGIN + RING
    outlines.append((bottom - MARGIN - RING, band_top))
    y = band_top

# Boot capacitor
# Its Metal5 plate starts at the lower band's bottom, and a tab of each plate meets its stack.
cap = pcell("cmim", {"w": f"{BOOT[0]}u", "l": f"{BOOT[1]}u"})
cap_y = outlines[0][0]
instance(cap, cap_x, cap_y)
bot_y, top_y = boot_y
via_stack(stack_bot, bot_y, "m2", "m5")
box("m5", cap_x + BOOT[0], bot_y - 0.3, stack_bot + 0.3, bot_y + 0.3)
via_stack(stack_top, top_y, "m2", "tm1")
box("tm1", cap_x + BOOT[0] - 1.0, top_y - 0.82, stack_top + 0.82, top_y + 0.82)


# Cancellation capacitor
# Right of the switch PMOS ring, where b's track leaves the ring to a stack up to the TopMetal1 plate. The Metal5
# plate carries opposite out to the right.
b_track = next(t for t in tracks if t[0] == "b")
cross_stack = cell_right + 1.2
b_track[3] = cross_stack + 0.2
via_stack(cross_stack, b_track[1], "m2", "tm1")
cross = pcell("cmim", {"w": f"{CROSS[0]}u", "l": f"{CROSS[1]}u"})
cross_plate = shapes_of(cross, "m5")[0]
cross_x = cross_stack + 1.4 - cross_plate.left
cross_y = b_track[1] - cross_plate.center().y
instance(cross, cross_x, cross_y)
box("tm1", cross_stack - 0.82, b_track[1] - 0.82, cross_x + cross_plate.right - 0.3, b_track[1] + 0.82)
plate_right = cross_x + cross_plate.right
box("m5", plate_right - 0.1, b_track[1] - 0.3, plate_right + 1.0, b_track[1] + 0.3)
sheet.label("m5", "opposite", plate_right + 0.7, b_track[1])


# Trunks and ports
for net, x in trunk_x.items():
    joined = [t for t in tracks if t[0] == net]
    for t in joined:
        t[2], t[3] = min(t[2], x - 0.15), max(t[3], x + 0.15)
        square("via2", x, t[1], 0.19)
    y0, y1 = min(t[1] for t in joined), max(t[1] for t in joined)
    box("m3", x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)
    if net in PORTS:
        sheet.label("m3", net, x, y0)
for net in PORTS:
    if net not in trunk_x and net != "opposite":
        t = next(t for t in tracks if t[0] == net)
        sheet.label("m2", net, (t[2] + t[3]) / 2, t[1])

for index, (net, y, x0, x1) in enumerate(tracks):
    for other, oy, ox0, ox1 in tracks[:index]:
        assert other == net or abs(oy - y) >= TRACK - 1e-6 or ox1 + 0.2 < x0 or x1 + 0.2 < ox0, (net, other, y)
    box("m2", x0, y - 0.15, x1, y + 0.15)

sheet.write("build/gds/kirs_tgate.gds")
