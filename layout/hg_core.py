# hg_core: drawn core of hammock-gain, run as klayout -zz -r layout/hg_core.py
import math
import os
from itertools import combinations

import klayout.db as db

# sizes
FINGER_W = 0.56
FINGER_L = 0.6
SWITCH_L = 0.13
# select switches of the unit and of gain blocks 1 to 5, and their dummies
SWITCH_NAMES = ["u", "1", "2", "3", "4", "5"]
SWITCH_W = [23.0, 6.0, 7.5, 9.5, 12.0, 15.0]
DUMMY_SWITCH_W = [11.5, 3.0, 3.75, 4.75, 6.0, 7.5]
MIM_W = 20.0
MIM_L = 20.0
UNIT_W = 2.0
UNIT_L = 7.45
TAIL_W, TAIL_L, TAIL_FINGERS = 45.3, 1.0, 10
SINK_W, SINK_L = 2.8, 4.0
SHARE_W, SHARE_L = 5.0, 8.0

# fingers a side
DIODE = 19
UNIT = 46
BLOCKS = [12, 15, 19, 24, 30]
# each replica is a stack of two devices of this many fingers
REPLICA_DIODE = 20
SENSE = 16
ROWS = 4

# grid
PITCH_X = 1.5
PITCH_Y = 6.6
TRACK = {"ga": 1.45, "shield_gate": 2.15, "gb": 2.85, "da": 3.55, "shield_drain": 4.25, "db": 4.95}
SWAP = {"ga": "gb", "gb": "ga", "da": "db", "db": "da"}
TRACK_W = 0.24
STRAP_W = 0.3
RUN_W = 0.2
PAD = 0.4

OUTPUT = os.environ.get("HG_CORE_GDS", "build/gds/hg_core.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hg_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, bottom, high, pad=PAD, pads=None):
    # 0.19 um cuts with square pads, on every metal between unless told which
    first, last = METALS.index(bottom), METALS.index(high)
    for index in range(first, last + 1):
        if pads is None or METALS[index] in pads:
            rect(METALS[index], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for index in range(first, last):
        rect("v%d" % (index + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, params, x, y, rotation=0, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))
    return cell.dbbox()


def um(value):
    return "%gu" % value


# Array slots. Each group holds ceil(N / ROWS) fingers a half-row. p and n alternate along
# the row and mirror about the centre (ABBA), the rows mirror about the array's middle, and
# the spare slots become dummies where they disturb the group's centroid least.

def group_slots(width, rows=ROWS):
    return [(half, row, column) for half in (-1, 1) for row in range(rows) for column in range(width)]


def fold(row):
    return min(row, ROWS - 1 - row)


def finger_x(half, outward):
    return outward * PITCH_X + 0.11 if half > 0 else -(outward + 1) * PITCH_X + 0.11


def centroid(slots, offset):
    xs = [finger_x(h, offset + c) + 0.64 for h, r, c in slots]
    ys = [r * PITCH_Y for h, r, c in slots]
    return sum(xs) / len(xs), sum(ys) / len(ys) - (ROWS - 1) * PITCH_Y / 2


def choices(slots, count, offset):
    found = []
    for drop in combinations(range(len(slots)), len(slots) - count):
        kept = [slot for index, slot in enumerate(slots) if index not in drop]
        found.append((centroid(kept, offset), kept))
    return found


def keep_best(first, first_count, second, second_count, offset):
    # An odd count leaves one spare slot per side. We drop them on opposite sides of the
    # centre, so the p and n errors cancel in the differential gain.
    first_choices = choices(first, first_count, offset)
    second_choices = choices(second, second_count, offset)
    if len(first_choices) * len(second_choices) > 100000:
        first_choices = [min(first_choices, key=lambda item: item[0][0] ** 2 + item[0][1] ** 2)]
        second_choices = [min(second_choices, key=lambda item: item[0][0] ** 2 + item[0][1] ** 2)]
    best = None
    for (x1, y1), kept_first in first_choices:
        for (x2, y2), kept_second in second_choices:
            cost = ((x1 + x2) / 2) ** 2 + ((y1 + y2) / 2) ** 2 + 0.01 * (x1 * x1 + y1 * y1 + x2 * x2 + y2 * y2)
            if best is None or cost < best[0] - 1e-9:
                best = (cost, kept_first, kept_second)
    return best[1], best[2]


def replica_roles(width):
    # Both replicas fill their band without a spare slot. In the folded frame the V_base stack
    # takes the even columns and the sense stack the odd ones, with upper and lower devices
    # alternating, so each of the four devices sits on the array's centre.
    roles = {}
    for half, row, column in group_slots(width):
        pair = column // 2 + fold(row)
        if column % 2 == 0:
            roles[(half, row, column)] = "vbase_top" if pair % 2 == 0 else "vbase_bottom"
        else:
            roles[(half, row, column)] = "sense_top" if pair % 2 == 0 else "sense_bottom"
    counts = {role: list(roles.values()).count(role) for role in set(roles.values())}
    wanted = {"vbase_top": REPLICA_DIODE, "vbase_bottom": REPLICA_DIODE, "sense_top": SENSE, "sense_bottom": SENSE}
    if counts != wanted:
        raise ValueError("replica band holds %s, not %s" % (counts, wanted))
    return roles


width = math.ceil(2 * (REPLICA_DIODE + SENSE) / (2 * ROWS))
SECTIONS = [("replica", 0, width, replica_roles(width))]
offset = width
GROUPS = [("diode", (("p", DIODE), ("n", DIODE))), ("unit", (("p", UNIT), ("n", UNIT)))]
GROUPS += [("b%d" % (k + 1), (("p", n), ("n", n))) for k, n in enumerate(BLOCKS)]
for name, ((first, first_count), (second, second_count)) in GROUPS:
    width = math.ceil((first_count + second_count) / (2 * ROWS))
    slots = group_slots(width)
    even = [s for s in slots if (fold(s[1]) + s[2]) % 2 == 0]
    odd = [s for s in slots if (fold(s[1]) + s[2]) % 2 == 1]
    kept_first, kept_second = keep_best(even, first_count, odd, second_count, offset)
    roles = {slot: first for slot in kept_first}
    roles.update({slot: second for slot in kept_second})
    SECTIONS.append((name, offset, width, roles))
    offset += width
HALF = offset + 1

# Finger connections: gate, drain and source track, the source None on the rail. Over the
# replica band ga carries vbase, gb vrep, da vbm and db vcm. Over the diode ga and gb carry dp
# and dn, over the unit gpu and gnu, and over gain block k gpk and gnk.
CONNECT = {
    ("replica", "vbase_top"): ("ga", "ga", "da"), ("replica", "vbase_bottom"): ("ga", "da", None),
    ("replica", "sense_top"): ("ga", "gb", "db"), ("replica", "sense_bottom"): ("ga", "db", None),
    ("diode", "p"): ("ga", "ga", None), ("diode", "n"): ("gb", "gb", None),
}
for name in ["unit"] + ["b%d" % (k + 1) for k in range(5)]:
    CONNECT[(name, "p")] = ("ga", "da", None)
    CONNECT[(name, "n")] = ("gb", "db", None)


# Finger and row drawing

def rail(y, x1, x2):
    # substrate tie along a row, its Metal1 at y - 1.26 .. y - 0.76
    length = x2 - x1
    pcell("ptap1", {"w": um(0.78), "l": um(length)}, x1 + length, y - 1.40, rotation=1)


def dummy_finger(x, y):
    pcell("nmos", {"w": um(FINGER_W), "l": um(FINGER_L), "ng": 1}, x, y)
    rect("poly", x + 0.34, y + 0.74, x + 0.94, y + 1.06)
    rect("cont", x + 0.56, y + 0.83, x + 0.72, y + 0.99)
    rect("m1", x + 0.54, y + 0.78, x + 1.23, y + 1.04)
    rect("m1", x + 0.05, y - 0.9, x + 0.25, y + 0.56)
    rect("m1", x + 1.03, y - 0.9, x + 1.23, y + 1.04)


def track_y(row, name):
    # even rows swap p and n tracks, so both sides see the same neighbours over the array
    if row % 2 == 0:
        name = SWAP.get(name, name)
    return row * PITCH_Y + TRACK[name]


def live_finger(x, row, gate_track, drain_track):
    y = row * PITCH_Y
    pcell("nmos", {"w": um(FINGER_W), "l": um(FINGER_L), "ng": 1}, x, y)
    rect("poly", x + 0.34, y + 0.74, x + 0.94, y + 1.06)
    rect("cont", x + 0.56, y + 0.83, x + 0.72, y + 0.99)
    rect("m1", x + 0.05, y - 0.9, x + 0.25, y + 0.56)
    gate_y = track_y(row, gate_track)
    drain_y = track_y(row, drain_track)
    # The gate strip rises midway between this drain and the last finger's, which keeps
    # gate-to-own-drain coupling (Miller-multiplied) down.
    rect("m1", x + 0.28, y + 0.78, x + 0.74, y + 1.04)
    rect("m1", x + 0.28, y + 0.78, x + 0.48, gate_y)
    via(x + 0.38, gate_y, "m1", "m2", pads={"m1"})
    rect("m1", x + 1.03, y, x + 1.23, drain_y)
    via(x + 1.13, drain_y, "m1", "m2", pads={"m1"})
    if gate_track == drain_track:
        rect("m1", x + 0.18, gate_y - 0.2, x + 1.33, gate_y + 0.2)


def top_finger(x, row, gate_track, drain_track, source_track):
    # The upper finger of a stack takes its source up to a track, so its gate strip moves
    # right, clear of the source strip.
    y = row * PITCH_Y
    pcell("nmos", {"w": um(FINGER_W), "l": um(FINGER_L), "ng": 1}, x, y)
    rect("poly", x + 0.34, y + 0.74, x + 0.94, y + 1.06)
    rect("cont", x + 0.56, y + 0.83, x + 0.72, y + 0.99)
    source_y = track_y(row, source_track)
    rect("m1", x + 0.05, y, x + 0.25, source_y)
    via(x + 0.15, source_y, "m1", "m2", pads={"m1"})
    drain_y = track_y(row, drain_track)
    rect("m1", x + 1.03, y, x + 1.23, drain_y)
    via(x + 1.13, drain_y, "m1", "m2", pads={"m1"})
    if gate_track == drain_track:
        rect("m1", x + 0.54, y + 0.78, x + 1.23, y + 1.04)
    else:
        gate_y = track_y(row, gate_track)
        rect("m1", x + 0.54, y + 0.78, x + 0.74, gate_y)
        via(x + 0.64, gate_y, "m1", "m2", pads={"m1"})


ROW_X2 = finger_x(1, HALF - 1) + 1.28 + 1.6
ROW_X1 = -ROW_X2
ARRAY_ROWS = ROWS + 2

# one more rail over the top dummy row
rail(ARRAY_ROWS * PITCH_Y, ROW_X1, ROW_X2)
TOP_RAIL = ARRAY_ROWS * PITCH_Y - 1.01

for row in range(ARRAY_ROWS):
    y = row * PITCH_Y
    rail(y, ROW_X1, ROW_X2)
    data = 0 < row <= ROWS
    for half in (-1, 1):
        for outward in range(HALF):
            x = finger_x(half, outward)
            role = None
            if data:
                for name, start, width, roles in SECTIONS:
                    if start <= outward < start + width:
                        role = roles.get((half, row - 1, outward - start))
                        section = name
            if role is None:
                dummy_finger(x, y)
            else:
                gate_track, drain_track, source_track = CONNECT[(section, role)]
                if source_track is None:
                    live_finger(x, row, gate_track, drain_track)
                else:
                    top_finger(x, row, gate_track, drain_track, source_track)

ARRAY_TOP = (ARRAY_ROWS - 1) * PITCH_Y + 1.06
BOTTOM_RAIL = -37.0

# vss bars joining the rails at both ends
END_BAR = ROW_X2 - 0.6
for side in (-1, 1):
    rect("m1", side * END_BAR - 0.5, BOTTOM_RAIL - 1.26, side * END_BAR + 0.5, TOP_RAIL + 0.25)
label("m1", "vss", END_BAR, 0.5)


def section_span(half, start, width):
    xs = [finger_x(half, start), finger_x(half, start + width - 1)]
    return min(xs), max(xs) + 1.28


# tracks
spans = {}
for name, start, width, roles in SECTIONS:
    for half in (-1, 1):
        spans[(name, half)] = section_span(half, start, width)

for row in range(1, ROWS + 1):
    # the replica band's four tracks are one piece across the centre, every other band has its own gate tracks
    replica = (spans[("replica", -1)][0], spans[("replica", 1)][1])
    for track in ("ga", "gb", "da", "db"):
        hline("m2", replica[0], replica[1], track_y(row, track), TRACK_W)
    for gate_track in ("ga", "gb"):
        for half in (-1, 1):
            for name in ["diode", "unit"] + ["b%d" % (k + 1) for k in range(5)]:
                x1, x2 = spans[(name, half)]
                hline("m2", x1, x2, track_y(row, gate_track), TRACK_W)
    for drain_track in ("da", "db"):
        for half in (-1, 1):
            x1 = min(spans[("unit", half)][0], spans[("b5", half)][0])
            x2 = max(spans[("unit", half)][1], spans[("b5", half)][1])
            hline("m2", x1, x2, track_y(row, drain_track), TRACK_W)
    # vss shields between the gate tracks and between the drain tracks
    for shield in ("shield_gate", "shield_drain"):
        hline("m2", -END_BAR - 0.3, END_BAR + 0.3, track_y(row, shield), TRACK_W)
        for side in (-1, 1):
            via(side * END_BAR, track_y(row, shield), "m1", "m2", pads=())


def strap(x, track, y_end, going_up=True):
    # Metal3 over every data row, with a via on one track a row, then on to y_end
    ys = [track_y(row, track) for row in range(1, ROWS + 1)]
    for y in ys:
        via(x, y, "m2", "m3", pads={"m3"})
    y1 = min(ys) if going_up else y_end
    y2 = y_end if going_up else max(ys)
    vline("m3", x, y1, y2, STRAP_W)


def group_band(name):
    for section, start, width, roles in SECTIONS:
        if section == name:
            return start, width
    raise KeyError(name)


def group_centre(name):
    start, width = group_band(name)
    return start + width / 2.0


# Run channel over the array in Metal4. The p side's runs are kept together and apart from
# the n side's, because p and n runs side by side add twice their coupling to each gate net.
RUN_Y0 = ARRAY_TOP + 1.5
RUN_PITCH = 1.6
RUN_GAP = 3.0
RUNS = ["gp5", "gp4", "gp3", "gp2", "gp1", "gpu", "dp", "dn", "gnu", "gn1", "gn2", "gn3", "gn4", "gn5"]
run_y = {net: RUN_Y0 + index * RUN_PITCH + (RUN_GAP if index >= len(RUNS) // 2 else 0.0) for index, net in enumerate(RUNS)}
run_span = {}


def on_run(net, x):
    low, high = run_span.get(net, (x, x))
    run_span[net] = (min(low, x), max(high, x))
    via(x, run_y[net], "m3", "m4")


# Switches over the run channel, p side mirrored left of the centre and n side right
SWITCH_Y = run_y[RUNS[-1]] + 3.0
UNIT_PITCH = 4.2
BUS_LIVE = SWITCH_Y - 0.8
BUS_BASE = SWITCH_Y - 1.5
BUS_GATE = SWITCH_Y - 2.2
CONTROL_Y0 = SWITCH_Y + max(SWITCH_W) + 1.4
CONTROL_PITCH = 0.6
control_x = {}
live_span = {-1: [], 1: []}
base_span = []
stub_x = []

for k, suffix in enumerate(SWITCH_NAMES):
    for side in (-1, 1):
        anchor = side * (0.6 + k * UNIT_PITCH)
        width = SWITCH_W[k]

        def gx(local):
            return anchor + side * local

        # live and base switch share the gate-net diffusion in the middle
        pcell("nmos", {"w": um(2 * width), "l": um(SWITCH_L), "ng": 2}, anchor, SWITCH_Y, mirror=side < 0, rotation=2 if side < 0 else 0)
        for origin in (1.92, 3.0):
            pcell("nmos", {"w": um(DUMMY_SWITCH_W[k]), "l": um(SWITCH_L), "ng": 1}, gx(origin), SWITCH_Y,
                  mirror=side < 0, rotation=2 if side < 0 else 0)
        columns = {"live": gx(0.15), "gate": gx(0.66), "base": gx(1.17), "dummy_a": gx(2.07), "dummy_b": gx(2.58),
                   "live_dummy_a": gx(3.15), "live_dummy_b": gx(3.66)}
        gates = {"live": (gx(0.405), width), "base": (gx(0.915), width), "baseb": (gx(2.325), DUMMY_SWITCH_W[k])}

        for column in ("live", "live_dummy_a", "live_dummy_b"):
            vline("m1", columns[column], BUS_LIVE, SWITCH_Y, 0.16)
            via(columns[column], BUS_LIVE, "m1", "m2", pad=0.29)
            live_span[side].append(columns[column])
        for column in ("base", "dummy_a", "dummy_b"):
            vline("m1", columns[column], BUS_BASE, SWITCH_Y, 0.16)
            via(columns[column], BUS_BASE, "m1", "m2", pad=0.29)
            base_span.append(columns[column])
        vline("m1", columns["gate"], BUS_GATE, SWITCH_Y, 0.16)
        via(columns["gate"], BUS_GATE, "m1", "m3")
        net = ("gn" if side > 0 else "gp") + suffix
        vline("m3", columns["gate"], run_y[net], BUS_GATE, STRAP_W)
        on_run(net, columns["gate"])
        stub_x.append(columns["gate"])

        # the live-node dummy's gate joins base's control line
        contacts = [(control, x, height, index) for index, (control, (x, height)) in enumerate(gates.items())]
        contacts.append(("base", gx(3.405), DUMMY_SWITCH_W[k], 1))
        for control, x, height, index in contacts:
            y = SWITCH_Y + height
            rect("poly", x - 0.065, y + 0.1, x + 0.065, y + 0.35)
            rect("poly", x - 0.15, y + 0.3, x + 0.15, y + 0.6)
            rect("cont", x - 0.08, y + 0.37, x + 0.08, y + 0.53)
            rect("m1", x - 0.15, y + 0.29, x + 0.15, y + 0.61)
            via(x, y + 0.45, "m1", "m2", pad=0.26, pads={"m2"})
            level = CONTROL_Y0 + (3 * k + index) * CONTROL_PITCH
            vline("m2", x, y + 0.3, level + 0.15, 0.26)
            via(x, level, "m2", "m3", pads=())
            control_x.setdefault(control + suffix, []).append((x, level))

# buses under the switches
for side in (-1, 1):
    xs = live_span[side]
    hline("m2", min(xs) - 0.2, max(xs) + 0.2, BUS_LIVE, TRACK_W)
hline("m2", min(base_span) - 0.2, max(base_span) + 0.2, BUS_BASE, TRACK_W)

# control lines, labelled
for net, points in control_x.items():
    xs = [x for x, _ in points]
    level = points[0][1]
    hline("m3", min(xs) - 0.3, max(xs) + 0.3, level, 0.3)
    label("m3", net, (min(xs) + max(xs)) / 2, level)

# substrate ties beside the switches, joined to the top rail
SWITCH_X = 0.6 + (len(SWITCH_NAMES) - 1) * UNIT_PITCH + 3.81
# The centre tie keeps the inner switches within 20 um of a tie (LU.b).
for x, width in ((-(SWITCH_X + 1.5), 0.78), (0.0, 0.5), (SWITCH_X + 1.5, 0.78)):
    pcell("ptap1", {"w": um(width), "l": um(max(SWITCH_W))}, x - width / 2, SWITCH_Y)
    rect("m1", x - 0.2, TOP_RAIL - 0.25, x + 0.2, SWITCH_Y + max(SWITCH_W) - 0.2)


# Straps from the array
def pick(x, going_up=True):
    # straps share the array with each other and the run channel with the switch stubs
    for other in taken + (stub_x if going_up else []):
        if abs(other - x) < 0.65:
            raise ValueError("strap at %.2f too close to %.2f" % (x, other))
    taken.append(x)
    return x


taken = []
# gate buses fed at each group's centre
for group, suffix in zip(["unit"] + ["b%d" % (k + 1) for k in range(5)], SWITCH_NAMES):
    centre = group_centre(group)
    for half in (-1, 1):
        for net, track, shift in (("gp" + suffix, "ga", -0.5), ("gn" + suffix, "gb", 0.5)):
            x = pick(half * (centre + shift) * PITCH_X)
            strap(x, track, run_y[net])
            on_run(net, x)

# dp and dn, each half joined on its run, one strap a side carried on to its switch bus
diode_start = group_band("diode")[0]
for net, track, position in (("dp", "ga", diode_start + 1.5), ("dn", "gb", diode_start + 4.0)):
    for half in (-1, 1):
        x = pick(half * position * PITCH_X)
        goes_on = (net == "dp" and half < 0) or (net == "dn" and half > 0)
        strap(x, track, BUS_LIVE if goes_on else run_y[net])
        on_run(net, x)
        if goes_on:
            via(x, BUS_LIVE, "m2", "m3")
    label("m4", net, 0.0, run_y[net])

for net, (x1, x2) in run_span.items():
    hline("m4", x1 - 0.2, x2 + 0.2, run_y[net], RUN_W)


# Resistors under the array: 23 unit segments, the loads and Rd in the middle
RES_PITCH = 3.0
RES_Y = -13.5
RES_ORDER = [
    ("dummy", "vss", "vss"),
    ("RQ1", "rr9", "vrep"), ("RQ2", "rr9", "vrep"), ("RQ3", "rr9", "vrep"), ("RQ4", "rr9", "vrep"),
    ("RR4", "rr3", "rr4"), ("RR3", "rr3", "rr2"), ("RR2", "rr1", "rr2"), ("RR1", "rr1", "vc"),
    ("RLP1", "outp", "vc"), ("RLN1", "outn", "vc"), ("RD", "sp", "sn"), ("RLN2", "outn", "vc"), ("RLP2", "outp", "vc"),
    ("RR5", "rr5", "rr4"), ("RR6", "rr5", "rr6"), ("RR7", "rr7", "rr6"), ("RR8", "rr7", "rr8"), ("RR9", "rr9", "rr8"),
    ("RQ5", "rr9", "vrep"), ("RQ6", "rr9", "vrep"), ("RQ7", "rr9", "vrep"),
    ("dummy", "vss", "vss"),
]
HEAD_TOP = RES_Y + 7.73
HEAD_BOTTOM = RES_Y - 0.28
res_x = []
for index, (name, high, low) in enumerate(RES_ORDER):
    x = (index - len(RES_ORDER) // 2) * RES_PITCH - UNIT_W / 2
    pcell("rppd", {"w": um(UNIT_W), "l": um(UNIT_L), "b": 0}, x, RES_Y)
    res_x.append(x + UNIT_W / 2)


def join_heads(y, indices):
    for first, second in zip(indices, indices[1:]):
        rect("m1", res_x[first] - 0.98, y - 0.15, res_x[second] + 0.98, y + 0.15)


for end, y in ((1, HEAD_TOP), (2, HEAD_BOTTOM)):
    for index in range(len(RES_ORDER) - 1):
        if RES_ORDER[index][end] == RES_ORDER[index + 1][end] and RES_ORDER[index][end] != "vss":
            join_heads(y, [index, index + 1])

TOP_TRACKS = {"outn": HEAD_TOP + 0.8, "outp": HEAD_TOP + 1.5, "rr9": HEAD_TOP + 2.2}
BOTTOM_TRACKS = {"vc": HEAD_BOTTOM - 0.8, "rr4": HEAD_BOTTOM - 1.5, "vrep": HEAD_BOTTOM - 2.2, "vbase": HEAD_BOTTOM - 2.9}


def head_stub(index, y_head, y_track):
    vline("m1", res_x[index], y_head, y_track, 0.3)
    via(res_x[index], y_track, "m1", "m2")


track_span = {}


def on_track(net, x):
    low, high = track_span.get(net, (x, x))
    track_span[net] = (min(low, x), max(high, x))


for index in (4, 9, 10, 12, 13, 18):
    net = RES_ORDER[index][1]
    head_stub(index, HEAD_TOP, TOP_TRACKS[net])
    on_track(net, res_x[index])
for index in (4, 5, 9, 12, 14, 19):
    net = RES_ORDER[index][2]
    head_stub(index, HEAD_BOTTOM, BOTTOM_TRACKS[net])
    on_track(net, res_x[index])

# Rd ends come out as sp above and sn below
centre = len(RES_ORDER) // 2
vline("m1", res_x[centre], HEAD_TOP, TOP_TRACKS["rr9"] + 0.8, 0.3)
label("m1", "sp", res_x[centre], TOP_TRACKS["rr9"] + 0.6)
vline("m1", res_x[centre], HEAD_BOTTOM, BOTTOM_TRACKS["vbase"] - 0.8, 0.3)
label("m1", "sn", res_x[centre], BOTTOM_TRACKS["vbase"] - 0.6)

# dummy segments tied to vss and down to the bottom rail
for index, side in ((0, -1), (len(RES_ORDER) - 1, 1)):
    x = res_x[index] + side * 1.5
    rect("m1", res_x[index], HEAD_TOP - 0.15, x + side * 0.25, HEAD_TOP + 0.15)
    rect("m1", res_x[index], HEAD_BOTTOM - 0.15, x + side * 0.25, HEAD_BOTTOM + 0.15)
    vline("m1", x, BOTTOM_RAIL - 1.26, HEAD_TOP + 0.15, 0.5)

# outputs down from the unit group, two straps a side for each
for net, track, positions in (("outp", "da", (group_centre("unit") - 3.5, group_centre("unit") + 1.5)),
                              ("outn", "db", (group_centre("unit") - 1.5, group_centre("unit") + 3.5))):
    for half in (-1, 1):
        for position in positions:
            x = pick(half * position * PITCH_X, going_up=False)
            strap(x, track, TOP_TRACKS[net], going_up=False)
            via(x, TOP_TRACKS[net], "m2", "m3")
            on_track(net, x)

# vbase: up to the switches' base bus and down to the tail copy and the MIM; vrep down
x = pick(0.0)
strap(x, "ga", BUS_BASE)
via(x, BUS_BASE, "m2", "m3")
vline("m3", x, BOTTOM_TRACKS["vbase"], track_y(1, "ga"), STRAP_W)
via(x, BOTTOM_TRACKS["vbase"], "m2", "m3")
on_track("vbase", x)
x = pick(PITCH_X, going_up=False)
strap(x, "gb", BOTTOM_TRACKS["vrep"], going_up=False)
via(x, BOTTOM_TRACKS["vrep"], "m2", "m3")
on_track("vrep", x)

# the stacks' middle nodes vbm and vcm only join their rows
for net, track, x in (("vbm", "da", -PITCH_X), ("vcm", "db", -2 * PITCH_X)):
    x = pick(x, going_up=False)
    strap(x, track, max(track_y(row, track) for row in range(1, ROWS + 1)))


# V_base tail copy with its n-well tie, left of the resistors
TAIL_X = -66.0
TAIL_Y = BOTTOM_TRACKS["vbase"] - 2.33
finger_w = TAIL_W / TAIL_FINGERS
box = pcell("pmos", {"w": um(TAIL_W), "l": um(TAIL_L), "ng": TAIL_FINGERS}, TAIL_X, TAIL_Y)
pcell("ntap1", {"w": um(1.0), "l": um(finger_w)}, TAIL_X - 2.5, TAIL_Y)
rect("nwell", TAIL_X - 2.8, TAIL_Y - 0.31, box.right + TAIL_X, TAIL_Y + finger_w + 0.31)
step = TAIL_L + 0.38
VDD_Y = TAIL_Y - 1.4
for column in range(TAIL_FINGERS + 1):
    x = TAIL_X + 0.15 + column * step
    if column % 2 == 0:
        vline("m1", x, VDD_Y, TAIL_Y, 0.16)
    else:
        via(x, TAIL_Y + finger_w / 2, "m1", "m2", pad=0.29)
hline("m2", TAIL_X, TAIL_X + 0.3 + TAIL_FINGERS * step, TAIL_Y + finger_w / 2, TRACK_W)
on_track("vbase", TAIL_X + 0.3 + TAIL_FINGERS * step)
vline("m1", TAIL_X - 2.0, VDD_Y, TAIL_Y + 0.5, 0.5)
hline("m1", TAIL_X - 2.25, TAIL_X + 0.3 + TAIL_FINGERS * step, VDD_Y, 0.4)
label("m1", "vdd", TAIL_X + 2.0, VDD_Y)
gate_y = TAIL_Y + finger_w
rect("poly", TAIL_X + 0.34, gate_y + 0.08, TAIL_X + 0.34 + TAIL_FINGERS * step - 0.38, gate_y + 0.64)
for finger in range(TAIL_FINGERS):
    x = TAIL_X + 0.34 + TAIL_L / 2 + finger * step
    rect("cont", x - 0.08, gate_y + 0.41, x + 0.08, gate_y + 0.57)
hline("m1", TAIL_X + 0.5, TAIL_X + TAIL_FINGERS * step - 0.2, gate_y + 0.49, 0.26)
label("m1", "pbias", TAIL_X + 3.0, gate_y + 0.49)

# Sinks on nbias: XCT takes half the trim DAC current from vrep, XIR the replica diode's share of
# the input DAC's from vbase. XIR sits under XCT and their gate contacts meet on one bar between them.
SINK_X = -48.0
SINK_Y = BOTTOM_TRACKS["vbase"] - 1.2 - SINK_W
SHARE_Y = SINK_Y - 1.2 - SHARE_W
for y, width, length, net in ((SINK_Y, SINK_W, SINK_L, "vrep"), (SHARE_Y, SHARE_W, SHARE_L, "vbase")):
    box = pcell("nmos", {"w": um(width), "l": um(length), "ng": 1}, SINK_X, y)
    drain_x = SINK_X + box.right - 0.15
    vline("m1", drain_x, y, BOTTOM_TRACKS[net], 0.2)
    via(drain_x, BOTTOM_TRACKS[net], "m1", "m2")
    on_track(net, drain_x)
vline("m1", SINK_X + 0.15, BOTTOM_RAIL - 1.0, SINK_Y + SINK_W, 0.2)
for gate_x, edge, direction in ((SINK_X + 0.34 + SINK_L / 2, SINK_Y, -1), (SINK_X + 0.34 + SHARE_L / 2, SHARE_Y + SHARE_W, 1)):
    rect("poly", gate_x - 0.3, edge, gate_x + 0.3, edge + direction * 0.6)
    rect("cont", gate_x - 0.08, edge + direction * 0.32, gate_x + 0.08, edge + direction * 0.48)
bar_x1, bar_x2 = SINK_X + 0.34 + SINK_L / 2 - 0.5, SINK_X + 0.34 + SHARE_L / 2 + 0.5
rect("m1", bar_x1, SINK_Y - 0.95, bar_x2, SINK_Y - 0.25)
label("m1", "nbias", (bar_x1 + bar_x2) / 2, SINK_Y - 0.6)


# V_base MIM right of the resistors; top plate reaches vbase through an island of Metal5
MIM_X = 40.0
MIM_Y = BOTTOM_TRACKS["vbase"] - MIM_L + 2.0
pcell("cmim", {"w": um(MIM_W), "l": um(MIM_L)}, MIM_X, MIM_Y)
island_x, island_y = MIM_X - 3.0, BOTTOM_TRACKS["vbase"]
rect("tm1", island_x - 1.5, island_y - 1.5, MIM_X + 1.0, island_y + 1.5)
rect("m5", island_x - 1.0, island_y - 1.0, island_x + 1.0, island_y + 1.0)
rect("tv1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
via(island_x, island_y, "m2", "m5")
on_track("vbase", island_x)
# bottom plate to vss
tab_x = MIM_X + MIM_W + 0.6
rect("m5", tab_x - 0.1, MIM_Y + 2.0, tab_x + 2.0, MIM_Y + 4.0)
via(tab_x + 1.0, MIM_Y + 3.0, "m1", "m5")
rect("m1", tab_x + 0.8, BOTTOM_RAIL - 1.26, tab_x + 1.2, MIM_Y + 3.2)

# tracks over and under the resistors
for net, y in list(TOP_TRACKS.items()) + list(BOTTOM_TRACKS.items()):
    x1, x2 = track_span[net]
    hline("m2", x1 - 0.2, x2 + 0.2, y, TRACK_W)
label("m2", "outp", track_span["outp"][0], TOP_TRACKS["outp"])
label("m2", "outn", track_span["outn"][0], TOP_TRACKS["outn"])
label("m2", "vc", track_span["vc"][0], BOTTOM_TRACKS["vc"])
label("m2", "vrep", track_span["vrep"][0], BOTTOM_TRACKS["vrep"])

# bottom substrate tie and rail
rail(BOTTOM_RAIL, ROW_X1, ROW_X2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print("hg_core: %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
