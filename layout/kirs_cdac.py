"""Layout of one side of the KIRS capacitor array with its bottom-plate drivers, from IHP's PCells."""

import os
import sys

from common import RING, Sheet

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
import gen_cdac  # noqa: E402

PITCH = 2.59  # Metal5 plate of 2.35 um and the 0.24 um wide-metal space
PLATE = 1.175  # half of the Metal5 plate
CAP_TOP = 0.63  # half of the PCell's TopMetal1 over a unit
GRID = 32
MIDDLE = (GRID - 1) / 2
# The sheet reaches 0.25 um past the edge units' plates, which gives them the fringe that an inner unit gets from
# the sheet over its gaps. With the sheet only to the plate edge, bit 9b, which has the outer columns, came out
# 0.3 LSB light in the extraction.
OVERHANG = 0.25
# The dummy ring's TopMetal1 would be allowed 1.64 um (TM1.b) from the sheet, at an offset of 3.7 um. At 5.3 um
# the sheet sees 17 fF of the ring instead of 31 fF.
RING_OFFSET = 5.3
LEVEL = 0.8  # pitch of the Metal3 joins below the array
GAP = 1.2  # between the outer edges of two guard rings

sheet = Sheet("kirs_cdac")
box, square, pcell, instance, via_stack = sheet.box, sheet.square, sheet.pcell, sheet.instance, sheet.via_stack


def x_of(column):
    return (column - MIDDLE) * PITCH


def y_of(row):
    return (row - MIDDLE) * PITCH


# Placement
# Columns are counted from the array's middle outward on both sides (offset 1 is next to the two middle columns),
# and both sides carry the same halves, so every half that takes whole columns has its centroid on the middle line.
# Bit 6 has one column a side, split at the middle row and crossed over. The two middle columns hold bits 1 to 5
# and the two top-plate dummies, each half in one column and mirrored about the middle row.
OFFSETS = ["a7", "b7", "a8", "b8", "a8", "b8"] + ["a9", "b9"] * 4
LEFT_MIDDLE = ["a1", "b2", "a3", "a3", "b4", "b4", "b4", "b4"] + ["a5"] * 8
RIGHT_MIDDLE = ["b1", "a2", "b3", "b3", "a4", "a4", "a4", "a4"] + ["b5"] * 8

columns = {}
for offset, half in enumerate(OFFSETS, start=2):
    columns[15 - offset] = columns[16 + offset] = [half] * GRID
columns[14] = ["b6"] * 16 + ["a6"] * 16
columns[17] = ["a6"] * 16 + ["b6"] * 16
columns[15] = LEFT_MIDDLE[::-1] + ["ref"] + LEFT_MIDDLE[1:]
columns[16] = RIGHT_MIDDLE[::-1] + ["gnd"] + RIGHT_MIDDLE[1:]

# Tracks under each column, left to right: Metal4 of the given width, one for each half in the column.
SLOTS = {1: ([0.0], 0.6), 2: ([-0.35, 0.35], 0.4), 6: ([-1.025, -0.615, -0.205, 0.205, 0.615, 1.025], 0.2)}
ORDER = {14: ["a6", "b6"], 17: ["a6", "b6"],
         15: ["a5", "b4", "a3", "b2", "a1", "ref"], 16: ["gnd", "b1", "a2", "b3", "a4", "b5"]}

placement = {}
for column, halves in columns.items():
    assert len(halves) == GRID
    for row, half in enumerate(halves):
        placement[column, row] = half
counts = {}
for half in placement.values():
    counts[half] = counts.get(half, 0) + 1
for bit in range(1, 10):
    for side in "ab":
        assert counts[f"{side}{bit}"] == gen_cdac.unit_count(bit, side), (side, bit)

# Drivers
# One driver pair a half, below the array. A half that takes whole columns has its driver under one of its own
# columns, and the rest sit under columns whose tracks end higher up.
DRIVERS = {"a9": x_of(7), "a8": x_of(11), "a7": x_of(13), "a6": x_of(14) - 0.35,
           "a5": x_of(12), "a4": x_of(10), "a3": x_of(9), "a2": x_of(8), "a1": x_of(6),
           "b9": x_of(25), "b8": x_of(21), "b7": x_of(19), "b6": x_of(17) + 0.35,
           "b5": x_of(18), "b4": x_of(20), "b3": x_of(22), "b2": x_of(23), "b1": x_of(24)}
LEVELS = ["a9", "b9", "a8", "b8", "a7", "b7", "a6", "b6",
          "a5", "b5", "a4", "b4", "a3", "b3", "a2", "b2", "a1", "b1", "ring"]


# Units
unit = pcell("cmim", {"w": "1.15u", "l": "1.15u"})
extent = MIDDLE * PITCH
for column in range(GRID):
    for row in range(GRID):
        instance(unit, x_of(column) - 0.575, y_of(row) - 0.575)
sheet_edge = extent + PLATE + OVERHANG
box("tm1", -sheet_edge, -sheet_edge, sheet_edge, sheet_edge)
sheet.label("tm1", "top", 0, 0)

# Dummy ring
# Both plates of every ring unit are on vss, so LVS drops them. The ring's Metal5 is one band and its TopMetal1
# another, joined by TopVia1 between the units.
ring = extent + RING_OFFSET
ring_units = [x_of(index) for index in range(GRID)] + [-ring, ring]
for along in ring_units:
    for x, y in ((along, -ring), (along, ring), (-ring, along), (ring, along)):
        instance(unit, x - 0.575, y - 0.575)
for sign in (-1, 1):
    box("m5", -ring - PLATE, sign * (ring - PLATE), ring + PLATE, sign * (ring + PLATE))
    box("m5", sign * (ring - PLATE), -ring - PLATE, sign * (ring + PLATE), ring + PLATE)
    inner, outer = ring - CAP_TOP, ring + CAP_TOP + 0.38
    box("tm1", -outer, sign * inner, outer, sign * outer)
    box("tm1", sign * inner, -outer, sign * outer, outer)
between = sorted(ring_units)
for left, right in zip(between, between[1:]):
    along = (left + right) / 2
    for sign in (-1, 1):
        square("topvia1", along, sign * (ring + 0.19), 0.42)
        square("topvia1", sign * (ring + 0.19), along, 0.42)


# Tracks
# Every unit drops through Via4 onto its half's Metal4 track under its own plate. A track runs down from its
# topmost unit, under the plates and across the bottom ring, to its half's Metal3 join. Nothing runs along a gap
# between plates, because there the sheet would see it.
tracks = []  # half, x, width, top
for column, order in ORDER.items():
    assert sorted(order) == sorted(set(columns[column]))
for column in range(GRID):
    halves = ORDER.get(column, [columns[column][0]])
    offsets, width = SLOTS[len(halves)]
    for half, offset in zip(halves, offsets):
        x = x_of(column) + offset
        rows = [row for row in range(GRID) if placement[column, row] == half]
        for row in rows:
            square("via4", x, y_of(row), 0.19)
        tracks.append([half, x, width, y_of(max(rows)) + 0.25])

level_y = {half: -ring - PLATE - 1.0 - LEVEL * index for index, half in enumerate(LEVELS)}
wires = []  # layer, x or y, width, low, high, half
for half, x, width, top in tracks:
    if half in ("ref", "gnd"):
        continue
    wires.append(["m4", x, width, level_y[half] - 0.25, top, half])
    square("via3", x, level_y[half], 0.19)

# The two top-plate dummies' tracks run straight down to the rails. The ring reaches vss through its own track
# from the bottom-left corner to the lowest join.
square("via4", -ring, -ring, 0.19)
wires.append(["m4", -ring, 0.6, level_y["ring"] - 0.25, -ring + 0.25, "ring"])
square("via3", -ring, level_y["ring"], 0.19)
ground_x = next(x for half, x, width, top in tracks if half == "gnd")
reference_x = next(x for half, x, width, top in tracks if half == "ref")
square("via3", ground_x, level_y["ring"], 0.19)

for half, y in level_y.items():
    xs = [x for name, x, width, top in tracks if name == half]
    xs += [DRIVERS[half]] if half in DRIVERS else [-ring, ground_x]
    wires.append(["m3", y, 0.4 if half[1:] in ("6", "7", "8", "9") else 0.3, min(xs) - 0.25, max(xs) + 0.25, half])
    if half in DRIVERS and DRIVERS[half] not in xs[:-1]:
        square("via3", DRIVERS[half], y, 0.19)


# Drivers
# PMOS to vref in one ntap ring on vdd and NMOS to vss in one ptap ring on vsub, one pair a half, each pair's
# drains on the Metal4 line that comes down from its half. The PMOS gates face the NMOS gates across the rings,
# joined on Metal2, which carries the half's control label.
def device(kind, units):
    per_unit = gen_cdac.PMOS_PER_UNIT if kind == "pmos" else gen_cdac.NMOS_PER_UNIT
    width = gen_cdac.width(units, per_unit)
    count = gen_cdac.fingers(width)
    cell = pcell(kind, {"w": f"{width:.3f}u", "l": "0.13u", "ng": count})
    strips = [b.center().x for b in sheet.shapes_of(cell, "m1") if b.height() >= width / count - 0.01]
    gates = [b.center().x for b in sheet.shapes_of(cell, "poly")]
    active = sheet.shapes_of(cell, "activ")
    return cell, max(b.top for b in active) - min(b.bottom for b in active), strips, gates


def gate_pad(gates, contact_y, finger_edge):
    for gate in gates:
        box("poly", gate - 0.065, finger_edge, gate + 0.065, contact_y)
        sheet.gate_contact(gate, contact_y, 0.13)
    box("m1", gates[0] - 0.15, contact_y - 0.16, gates[-1] + 0.15, contact_y + 0.16)
    square("via1", gates[0], contact_y, 0.19)


def drain(x, y):
    """Via stack from a drain strip to its half's Metal4 line, with enough Metal1 for M1.d on a short strip."""
    box("m1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    via_stack(x, y, "m1", "m4")


units_of = {half: gen_cdac.unit_count(int(half[1]), half[0]) for half in DRIVERS}
pmos = {half: device("pmos", count) for half, count in units_of.items()}
nmos = {half: device("nmos", count) for half, count in units_of.items()}
tallest_p = max(finger for cell, finger, strips, gates in pmos.values())
tallest_n = max(finger for cell, finger, strips, gates in nmos.values())
left = min(DRIVERS.values()) - 1.5
right = max(DRIVERS.values()) + 1.5

ring_top = level_y["ring"] - 1.0
p_inside_top = ring_top - RING
vref_y = p_inside_top - 0.6 - 0.2
p_base = vref_y - 0.6 - tallest_p
p_gate_y = p_base - 0.45
p_inside_bottom = p_gate_y - 0.15 - 0.6
sheet.tap_ring(left, p_inside_bottom, right, p_inside_top, "n")

n_inside_top = p_inside_bottom - RING - 0.4 - GAP - RING
n_gate_y = n_inside_top - 0.6 - 0.15
n_top = n_gate_y - 0.45
vss_y = n_top - tallest_n - 0.6
n_inside_bottom = vss_y - 0.2 - 0.6
sheet.tap_ring(left, n_inside_bottom, right, n_inside_top, "p")

for half, x in DRIVERS.items():
    cell, finger, strips, gates = pmos[half]
    origin = x - strips[1]
    instance(cell, origin, p_base)
    for strip in strips[0::2]:
        box("m1", origin + strip - 0.08, p_base + finger - 0.1, origin + strip + 0.08, vref_y)
        sheet.via1(origin + strip, vref_y)
    drain(x, p_base + finger / 2)
    gate_pad([origin + gate for gate in gates], p_gate_y, p_base)
    gate_x = origin + gates[0]

    cell, finger, strips, gates = nmos[half]
    origin = x - strips[1]
    instance(cell, origin, n_top - finger)
    for strip in strips[0::2]:
        box("m1", origin + strip - 0.08, vss_y, origin + strip + 0.08, n_top - finger + 0.1)
        sheet.via1(origin + strip, vss_y)
    drain_bottom = n_top - finger / 2
    drain(x, drain_bottom)
    gate_pad([origin + gate for gate in gates], n_gate_y, n_top)

    box("m2", gate_x - 0.15, n_gate_y, gate_x + 0.15, p_gate_y + 0.15)
    box("m2", min(gate_x, origin + gates[0]) - 0.15, n_gate_y - 0.15, max(gate_x, origin + gates[0]) + 0.15,
        n_gate_y + 0.15)
    sheet.label("m2", f"ctl_{half}", gate_x, (n_gate_y + p_gate_y) / 2)
    own = [wire for wire in wires if wire[0] == "m4" and wire[5] == half and wire[1] == x]
    if own:
        own[0][3] = drain_bottom - 0.2
    else:
        wires.append(["m4", x, 0.3, drain_bottom - 0.2, level_y[half] + 0.25, half])

# Rails and ports
box("m2", left, vref_y - 0.2, right, vref_y + 0.2)
box("m2", left, vss_y - 0.2, right, vss_y + 0.2)
via_stack(reference_x, vref_y, "m2", "m4")
via_stack(ground_x, vss_y, "m2", "m4")
wires.append(["m4", reference_x, 0.2, vref_y - 0.2, next(t[3] for t in tracks if t[0] == "ref"), "ref"])
wires.append(["m4", ground_x, 0.2, vss_y - 0.2, next(t[3] for t in tracks if t[0] == "gnd"), "gnd"])
sheet.label("m2", "vref", left + 0.3, vref_y)
sheet.label("m2", "vss", left + 0.3, vss_y)
sheet.label("m1", "vdd", left - RING / 2, (p_inside_bottom + p_inside_top) / 2)
sheet.label("m1", "vsub", left - RING / 2, (n_inside_bottom + n_inside_top) / 2)

# Wires of two nets on one layer keep their space (M3.b, M4.b, or M3.e and M4.e beside a wide one) wherever
# their spans come near
for index, (layer, position, width, low, high, half) in enumerate(wires):
    for other in wires[:index]:
        if other[0] == layer and other[5] != half and low < other[4] + 0.3 and other[3] < high + 0.3:
            space = 0.24 if max(width, other[2]) > 0.39 else 0.21
            assert abs(position - other[1]) >= (width + other[2]) / 2 + space - 1e-6, (layer, half, other[5])

for layer, position, width, low, high, half in wires:
    if layer == "m4":
        box("m4", position - width / 2, low, position + width / 2, high)
    else:
        box("m3", low, position - width / 2, high, position + width / 2)

sheet.write("build/gds/kirs_cdac.gds")
