# hg_latch: drawn latch of hammock-gain, run as klayout -zz -r layout/hg_latch.py
import math
import os

import klayout.db as db

OUTPUT = os.environ.get("HG_LATCH_GDS", "build/gds/hg_latch.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hg_latch")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3"]
PAD = {"m1": 0.31, "m2": 0.39, "m3": 0.39}
TRACK_W = 0.24
STRIP_W = 0.16


def snap(value):
    # 5 nm grid, rounded alike on both sides of the axis
    return math.copysign(math.floor(abs(value) / 0.005 + 0.5 + 1e-9) * 0.005, value)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width=TRACK_W):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=STRIP_W):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, bottom, high, pads=None):
    # 0.19 um cuts with square pads, on every metal between unless told which
    first, last = METALS.index(bottom), METALS.index(high)
    for index in range(first, last + 1):
        name = METALS[index]
        if pads is None or name in pads:
            rect(name, x - PAD[name] / 2, y - PAD[name] / 2, x + PAD[name] / 2, y + PAD[name] / 2)
    for index in range(first, last):
        rect("v%d" % (index + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strip_via(x, y):
    # via onto a track from a 0.16 um strip: the pad is narrow across the strip and long along it
    rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, text, x, y):
    pin = layout.layer(LAYERS[metal][0], 2)
    top.shapes(pin).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def um(value):
    return "%gu" % value


class Mos:
    """One PCell device with its activ from x to x + width and from y to y + w.

    Mirrored devices are drawn flipped about their own vertical axis, so a right-half device
    is the exact image of its left twin. strips and gates are drawing x positions, left to right.
    """

    def __init__(self, kind, w, l, x, y, mirror=False, ng=1):
        self.l, self.y = l, y
        self.width = 0.6 + ng * l + (ng - 1) * 0.38 + 0.08
        params = {"w": um(w), "l": um(l), "ng": ng}
        cell = layout.create_cell(kind, "SG13_dev", params)
        if mirror:
            trans = db.DTrans(2, True, x + self.width, y)
        else:
            trans = db.DTrans(0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        step = l + 0.38
        strips = [0.15 + k * step for k in range(ng + 1)]
        gates = [0.34 + l / 2 + k * step for k in range(ng)]
        self.strips = sorted(x + u for u in strips)
        self.gates = sorted(x + u for u in gates)
        self.top = y + w / ng

    def gate_pad(self, gate_x, end, offset=0.0):
        """Poly pad and contact beyond one end of the activ ('top' or 'bottom'), moved sideways by offset.

        Returns the M1 pad's centre. A pad that moves sideways sits over the strip on that side,
        which then must not leave the activ at that end.
        """
        edge = self.top if end == "top" else self.y
        sign = 1 if end == "top" else -1
        near, far = edge + sign * 0.2, edge + sign * 0.5
        centre_y = (near + far) / 2
        centre_x = snap(gate_x + offset)
        half_l = self.l / 2
        rect("poly", gate_x - half_l, edge, gate_x + half_l, far)
        rect("poly", min(gate_x - half_l, centre_x - 0.15), near, max(gate_x + half_l, centre_x + 0.15), far)
        rect("cont", centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)
        rect("m1", centre_x - 0.15, centre_y - 0.15, centre_x + 0.15, centre_y + 0.15)
        return centre_x, centre_y


def half_mos(kind, w, l, side, from_axis, y, ng=1):
    # A device of one half, its activ starting from_axis out from the axis. The right half's
    # device is the mirror image of the left's.
    width = 0.6 + ng * l + (ng - 1) * 0.38 + 0.08
    if side < 0:
        return Mos(kind, w, l, -(from_axis + width), y, mirror=False, ng=ng)
    return Mos(kind, w, l, from_axis, y, mirror=True, ng=ng)


def inner(device, side):
    # strip nearest the axis
    return device.strips[-1] if side < 0 else device.strips[0]


def outer(device, side):
    return device.strips[0] if side < 0 else device.strips[-1]


def tap_rail(kind, y, x1, x2):
    # horizontal substrate or well tie centred on y, its Metal1 0.5 um (ptap) or 0.84 um (ntap) tall
    across = 0.78 if kind == "ptap1" else 1.0
    length = x2 - x1
    cell = layout.create_cell(kind, "SG13_dev", {"w": um(across), "l": um(length)})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, x2, y - across / 2)))


def tap_column(kind, x, y1, y2):
    across = 0.78 if kind == "ptap1" else 1.0
    cell = layout.create_cell(kind, "SG13_dev", {"w": um(across), "l": um(y2 - y1)})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, False, x - across / 2, y1)))


def twist(y_left, y_right, own_reach, other_reach, reach=0.75, spur=0.0):
    """Two tracks that swap rows at the axis, so each half is the other's mirror image.

    The left net on y_left crosses in Metal2 through a jog on the axis and ends other_reach
    right of it. The other net hops over the jog in Metal3. Each net runs own_reach out on its
    own side.
    """
    half = TRACK_W / 2
    hline("m2", -own_reach, half, y_left)
    vline("m2", 0.0, min(y_left, y_right) - half, max(y_left, y_right) + half, TRACK_W)
    hline("m2", -half, other_reach, y_right)
    middle = (y_left + y_right) / 2
    hline("m2", -other_reach, -reach + 0.145, y_right)
    hline("m2", reach - 0.145, own_reach, y_left)
    via(-reach, y_right, "m2", "m3", pads=())
    via(reach, y_left, "m2", "m3", pads=())
    vline("m3", -reach, min(y_right, middle) - 0.15, max(y_right, middle) + 0.15, 0.2)
    hline("m3", -reach - 0.1, reach + 0.1, middle, 0.2)
    vline("m3", reach, min(y_left, middle) - 0.15, max(y_left, middle) + 0.15, 0.2)
    # The hopping net's Metal3 and vias carry more than the jog, so the jogging net gets a
    # short Metal2 spur on each side, its length balanced against the extraction.
    if spur > 0:
        for side, y in ((-1, y_left), (1, y_right)):
            away = -1 if middle > y else 1
            vline("m2", side * (reach + 0.5), min(y, y + away * spur), max(y, y + away * spur), TRACK_W)


SIDES = (-1, 1)
INPUT = {-1: "outp", 1: "outn"}

# Sizes from circuit/hg_latch.spice
PAIR_W, PAIR_L = 12.0, 0.625
REGEN_P_W, REGEN_P_L = 1.0, 0.5
REGEN_N_W, REGEN_N_L = 1.0, 1.0
SWITCH_W, LOGIC_L = 1.0, 0.13

# Vertical plan, y = 0 at the bottom of the input pair's activ. Over the pair: input tracks, a
# vdd shield, the tail track, the tail, the clkb track, the vdd rail and the clock gate.
PAIR_Y = 0.0
PAIR_TOP = PAIR_Y + PAIR_W
GATE_OWN_Y, GATE_OTHER_Y, SHIELD_Y, TAIL_Y = (PAIR_TOP + offset for offset in (1.0, 1.6, 2.2, 2.8))
TAIL_DEVICE_Y = PAIR_TOP + 3.4
CLOCK_Y = PAIR_TOP + 4.8
VDD_Y = PAIR_TOP + 5.8
P_TRACK_Y = PAIR_TOP + 6.9
P_BAR_Y = PAIR_TOP + 8.05
LOGIC_P_TOP = PAIR_TOP + 9.4
LOGIC_GAP_Y = PAIR_TOP + 10.35
LOGIC_N_BOTTOM = PAIR_TOP + 11.3
N_BAR_Y = PAIR_TOP + 12.65
N_TRACK_Y = PAIR_TOP + 13.8
VSS_TOP_Y = PAIR_TOP + 14.6
# Under it: drain tracks, regenerating PMOS, the lp and ln channel, regenerating NMOS, the vss
# rail, the NOR latch and the bottom vdd rail.
DRAIN_OWN_Y, DRAIN_OTHER_Y = -1.6, -1.0
BUFFER_VDD_Y = -2.2
REGEN_P_Y = -3.6
REGEN_OWN_Y, REGEN_OTHER_Y = -4.6, -5.6
REGEN_N_TOP = -6.6
RESET_VIA_Y = -7.6
VSS_Y = -8.6
NOR_N_BAR_Y = -9.75
NOR_N_BOTTOM = -10.6
NOR_GATE_OWN_Y, NOR_GATE_OTHER_Y = -11.5, -12.0
NOR_P_TOP = -12.9
NOR_P_BAR_Y = -14.25
NOR_P_TRACK_Y = -14.9
VDD_BOTTOM_Y = -15.8

# twist balance spurs, from the extraction
DRAIN_SPUR, REGEN_SPUR = 0.35, 0.2

# Columns, as distance of the inner activ edge from the axis
NOR_INPUT_SLOT, NOR_CROSS_SLOT, NOR_OUTPUT_SLOT = 11.0, 9.0, 13.0
NOR_OUTPUT_RUN = 10.4
PAIR_PITCH = 2.0
ROW_PITCH = 2.2
CENTRE = 1.0


def pair_slot(k):
    return CENTRE + k * PAIR_PITCH


def row_slot(k):
    return CENTRE + k * ROW_PITCH


SWITCH_X = row_slot(6)
CLOCK_RUN = SWITCH_X + 0.63
VSS_BAR = 16.8
VDD_BAR = 17.8
WELL_EDGE = row_slot(5) + 0.81 + 0.31


# Input pair: one row A B B A | B A A B with a dummy at each end. Each side's own fingers take
# slots 0 and 3 from the axis and the other side's fingers slots 1 and 2, so the two centroids
# meet on the axis and every finger has a mirror twin of the other input.
PAIR_ROLES = ["own", "other", "other", "own"]
centroid = {"outp": [], "outn": []}
pair = {}
for side in SIDES:
    for k, role in enumerate(PAIR_ROLES + ["dummy"]):
        device = half_mos("pmos", PAIR_W, PAIR_L, side, pair_slot(k), PAIR_Y)
        pair[(side, k)] = device
        if role == "dummy":
            continue
        net_side = side if role == "own" else -side
        centroid[INPUT[net_side]].append(device.gates[0])
        gate_x, gate_y = device.gate_pad(device.gates[0], "top")
        track = GATE_OWN_Y if role == "own" else GATE_OTHER_Y
        vline("m1", gate_x, gate_y, track + 0.145, 0.26)
        strip_via(gate_x, track)
        drain = inner(device, side)
        drain_track = DRAIN_OWN_Y if role == "own" else DRAIN_OTHER_Y
        vline("m1", drain, drain_track - 0.1, PAIR_Y)
        strip_via(drain, drain_track)
        source = outer(device, side)
        vline("m1", source, PAIR_Y + PAIR_W, TAIL_Y + 0.1)
        strip_via(source, TAIL_Y)
for net, xs in centroid.items():
    if len(xs) != 4 or abs(sum(xs)) > 1e-6:
        raise ValueError("input pair centroid of %s off the axis: %s" % (net, xs))

# pair tracks: inputs and drains swap rows at the axis, the tail runs across
track_end = pair_slot(3) + PAIR_L + 0.68
twist(GATE_OWN_Y, GATE_OTHER_Y, track_end, track_end)
label("m2", "outp", -track_end + 0.2, GATE_OWN_Y)
label("m2", "outn", track_end - 0.2, GATE_OWN_Y)
hline("m2", -track_end - 0.2, track_end + 0.2, TAIL_Y)
# vdd shield between the inputs and the tail, which swings by most of the supply at every decision
hline("m2", -(pair_slot(5) + 0.65), pair_slot(5) + 0.65, SHIELD_Y)
for side in SIDES:
    via(side * (pair_slot(5) + 0.5), SHIELD_Y, "m1", "m2", pads=())
drain_reach = SWITCH_X + 0.3
twist(DRAIN_OWN_Y, DRAIN_OTHER_Y, drain_reach, pair_slot(2) + 0.4, spur=DRAIN_SPUR)

# dummies and the pair's well tie, all on vdd
for side in SIDES:
    device = pair[(side, 4)]
    tie_x = side * (pair_slot(5) + 0.5)
    tap_column("ntap1", tie_x, PAIR_Y, PAIR_Y + PAIR_W)
    gate_x, gate_y = device.gate_pad(device.gates[0], "top")
    hline("m1", gate_x, tie_x, gate_y, 0.3)
    for strip in device.strips:
        vline("m1", strip, PAIR_Y - 0.5, PAIR_Y + PAIR_W + 0.5)
    hline("m1", device.strips[0] - 0.08, device.strips[-1] + 0.08, PAIR_Y - 0.35, 0.3)
    hline("m1", min(tie_x, inner(device, side)), max(tie_x, inner(device, side)), PAIR_Y - 0.35, 0.3)
    vline("m1", tie_x, -2.2, VDD_Y, 0.4)


# Regenerating pairs: each slot is one cross-coupled inverter finger, PMOS over NMOS, its gate on
# the other side's node and its drain on its own. Odd slots are flipped, so drains face drains and
# gates face gates across the slot boundaries, and each gate pad sits over its source end, away
# from the drain. This keeps the lp to ln coupling down, which the regeneration sees twice.
OUTWARD_PAD = 0.225
for side in SIDES:
    for k in range(4):
        flip = k % 2 == 1
        # a flipped PMOS moves out by the width difference, so both drains stay on one line
        shift = REGEN_N_L - REGEN_P_L if flip else 0.0
        upper = half_mos("pmos", REGEN_P_W, REGEN_P_L, side, row_slot(k) + shift, REGEN_P_Y)
        lower = half_mos("nmos", REGEN_N_W, REGEN_N_L, side, row_slot(k), REGEN_N_TOP - REGEN_N_W)
        pick = outer if flip else inner
        away = inner if flip else outer
        drain = pick(upper, side)
        vline("m1", drain, REGEN_N_TOP, REGEN_P_Y)
        strip_via(drain, REGEN_OWN_Y)
        vline("m1", away(upper, side), REGEN_P_Y + REGEN_P_W, DRAIN_OWN_Y + 0.1)
        strip_via(away(upper, side), DRAIN_OWN_Y)
        vline("m1", away(lower, side), VSS_Y, REGEN_N_TOP - REGEN_N_W)
        towards = -side if flip else side
        upper_x, upper_y = upper.gate_pad(upper.gates[0], "bottom", towards * 0.37)
        lower_x, lower_y = lower.gate_pad(lower.gates[0], "top", towards * 0.49)
        vline("m1", upper_x, REGEN_OTHER_Y, upper_y, 0.26)
        vline("m1", lower_x, lower_y, REGEN_OTHER_Y, 0.26)
        hline("m1", min(upper_x, lower_x) - 0.13, max(upper_x, lower_x) + 0.13, REGEN_OTHER_Y, 0.3)
        via(snap((upper_x + lower_x) / 2), REGEN_OTHER_Y, "m1", "m2", pads=())
    # one pSD over the row, since a flipped PMOS comes too close to its neighbour's implant edge
    rect("psd", side * (row_slot(0) - 0.18), REGEN_P_Y - 0.3, side * (row_slot(5) + 0.99), REGEN_P_Y + REGEN_P_W + 0.3)

    # buffers: gate pads moved outwards, so the drains can meet straight across the channel
    buffers = []
    for k, (upper_w, lower_w) in ((4, (0.6, 0.3)), (5, (1.0, 0.5))):
        upper = half_mos("pmos", upper_w, LOGIC_L, side, row_slot(k), REGEN_P_Y)
        lower = half_mos("nmos", lower_w, LOGIC_L, side, row_slot(k), REGEN_N_TOP - lower_w)
        upper_x, upper_y = upper.gate_pad(upper.gates[0], "bottom", side * OUTWARD_PAD)
        lower_x, lower_y = lower.gate_pad(lower.gates[0], "top", side * OUTWARD_PAD)
        vline("m1", upper_x, lower_y, upper_y, 0.26)
        vline("m1", inner(upper, side), REGEN_N_TOP, REGEN_P_Y)
        vline("m1", outer(upper, side), REGEN_P_Y + upper_w, BUFFER_VDD_Y + 0.15)
        vline("m1", outer(lower, side), VSS_Y, REGEN_N_TOP - lower_w)
        buffers.append((upper, lower, upper_x))
    (first, _, first_gate), (second, second_lower, second_gate) = buffers
    via(first_gate, REGEN_OWN_Y, "m1", "m2", pads=())
    strip_via(inner(first, side), REGEN_OTHER_Y)
    hline("m2", min(inner(first, side), second_gate) - 0.15, max(inner(first, side), second_gate) + 0.15, REGEN_OTHER_Y)
    via(second_gate, REGEN_OTHER_Y, "m1", "m2", pads=())
    hline("m1", outer(first, side), outer(second, side), BUFFER_VDD_Y, 0.3)
    # the second buffer's output leaves downwards, under the vss rail
    reset_x = inner(second_lower, side)
    vline("m1", reset_x, RESET_VIA_Y - 0.1, REGEN_N_TOP)
    strip_via(reset_x, RESET_VIA_Y)
    vline("m2", reset_x, NOR_GATE_OWN_Y - 0.15, RESET_VIA_Y + 0.15, TRACK_W)

    # reset switches in the outer column, clocked from one Metal3 run a side
    drain_switch = half_mos("nmos", SWITCH_W, LOGIC_L, side, SWITCH_X, REGEN_P_Y)
    vline("m1", inner(drain_switch, side), REGEN_P_Y + SWITCH_W, DRAIN_OWN_Y + 0.1)
    strip_via(inner(drain_switch, side), DRAIN_OWN_Y)
    hline("m1", outer(drain_switch, side), side * VSS_BAR, REGEN_P_Y + 0.5, 0.3)
    gate_x, gate_y = drain_switch.gate_pad(drain_switch.gates[0], "top", side * OUTWARD_PAD)
    via(gate_x, gate_y, "m1", "m3")
    node_switch = half_mos("nmos", SWITCH_W, LOGIC_L, side, SWITCH_X, REGEN_N_TOP - SWITCH_W)
    vline("m1", inner(node_switch, side), REGEN_N_TOP, REGEN_OWN_Y + 0.1)
    strip_via(inner(node_switch, side), REGEN_OWN_Y)
    vline("m1", outer(node_switch, side), VSS_Y, REGEN_N_TOP - SWITCH_W)
    low_x, low_y = node_switch.gate_pad(node_switch.gates[0], "top", side * OUTWARD_PAD)
    via(low_x, low_y, "m1", "m3")
    vline("m3", low_x, low_y - 0.2, CLOCK_Y + 0.2, 0.3)
    via(low_x, CLOCK_Y, "m2", "m3", pads=())
    tap_column("ptap1", side * VSS_BAR, REGEN_P_Y - 0.4, REGEN_P_Y + 1.4)

twist(REGEN_OWN_Y, REGEN_OTHER_Y, SWITCH_X + 0.3, row_slot(3) + 0.97, spur=REGEN_SPUR)


# Tail: one finger turned on its side at the axis, so its drain and source strips and its two
# gate contacts are mirror images
cell = layout.create_cell("pmos", "SG13_dev", {"w": um(1.0), "l": um(LOGIC_L), "ng": 1})
top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, 0.5, TAIL_DEVICE_Y)))
gate_y = TAIL_DEVICE_Y + 0.405
for side in SIDES:
    rect("poly", side * 0.5, gate_y - 0.065, side * 1.0, gate_y + 0.065)
    rect("poly", side * 0.7, gate_y - 0.15, side * 1.0, gate_y + 0.15)
    rect("cont", side * 0.77, gate_y - 0.08, side * 0.93, gate_y + 0.08)
    vline("m1", side * 0.85, gate_y - 0.15, CLOCK_Y + 0.15, 0.3)
    via(side * 0.85, CLOCK_Y, "m1", "m2", pads=())
vline("m1", 0.0, TAIL_Y - 0.1, TAIL_DEVICE_Y + 0.2)
strip_via(0.0, TAIL_Y)
vline("m1", 0.0, TAIL_DEVICE_Y + 0.6, VDD_Y)
hline("m2", -CLOCK_RUN - 0.15, CLOCK_RUN + 0.15, CLOCK_Y)

# vdd rail over the clock track, and its joins to the bottom rail at both ends
tap_rail("ntap1", VDD_Y, -12.8, 12.8)
hline("m1", -13.3, 13.3, VDD_Y, 0.84)
label("m1", "vdd", -10.0, VDD_Y)
for side in SIDES:
    via(side * 13.1, VDD_Y, "m1", "m2", pads=())
    hline("m2", side * 12.95, side * (VDD_BAR + 0.2), VDD_Y, 0.4)
    vline("m2", side * VDD_BAR, VDD_BOTTOM_Y - 0.2, VDD_Y + 0.2, 0.4)
    via(side * VDD_BAR, VDD_BOTTOM_Y, "m1", "m2", pads=())


# Clock gate over the vdd rail: NAND of clk and cal, then two inverters, the last one on the
# axis so clkb drops straight onto its track. PMOS below, NMOS above, gates joined in Metal1.
def logic_column(x, upper_w, lower_w, ng=1):
    lower = Mos("pmos", upper_w, LOGIC_L, x, LOGIC_P_TOP - upper_w / ng, ng=ng)
    upper = Mos("nmos", lower_w, LOGIC_L, x, LOGIC_N_BOTTOM)
    pads = [lower.gate_pad(gate, "top") for gate in lower.gates]
    upper_x, upper_y = upper.gate_pad(upper.gates[0], "bottom")
    vline("m1", upper_x, pads[0][1], upper_y, 0.26)
    if ng > 1:
        hline("m1", pads[0][0], pads[-1][0], pads[0][1], 0.3)
    return lower, upper, upper_x


nand_a, nand_a_n, clk_x = logic_column(-6.66, 1.0, 1.0)
nand_b, nand_b_n, cal_x = logic_column(-4.66, 1.0, 1.0)
third, third_n, third_x = logic_column(-2.66, 1.0, 0.5)
fourth, fourth_n, fourth_x = logic_column(-0.66, 4.0, 2.0, ng=2)
label("m1", "clk", clk_x, LOGIC_GAP_Y)
label("m1", "cal", cal_x, LOGIC_GAP_Y)

for device, index in ((nand_a, 0), (nand_b, 1), (third, 0), (fourth, 0), (fourth, 2)):
    vline("m1", device.strips[index], VDD_Y, device.y)
for device, index in ((nand_b_n, 1), (third_n, 0), (fourth_n, 0)):
    vline("m1", device.strips[index], device.top, VSS_TOP_Y)

# clkn: the parallel PMOS drains, the series NMOS's top drain, the third inverter's gate
for device, index in ((nand_a, 1), (nand_b, 0)):
    vline("m1", device.strips[index], P_BAR_Y, device.y)
hline("m1", nand_a.strips[1] - 0.08, nand_b.strips[0] + 0.08, P_BAR_Y, 0.3)
clkn_x = snap((nand_a.strips[1] + nand_b.strips[0]) / 2)
via(clkn_x, P_BAR_Y, "m1", "m3", pads={"m2", "m3"})
vline("m3", clkn_x, P_BAR_Y - 0.2, N_TRACK_Y + 0.2, 0.3)
via(clkn_x, N_TRACK_Y, "m2", "m3", pads=())
vline("m1", nand_a_n.strips[0], nand_a_n.top, N_TRACK_Y + 0.1)
strip_via(nand_a_n.strips[0], N_TRACK_Y)
hline("m2", nand_a_n.strips[0] - 0.15, clkn_x + 0.15, N_TRACK_Y)
via(clkn_x, LOGIC_GAP_Y, "m2", "m3", pads=())
hline("m2", clkn_x - 0.15, third_x + 0.15, LOGIC_GAP_Y)
via(third_x, LOGIC_GAP_Y, "m1", "m2", pads=())

# gx between the series NMOS
for device, index in ((nand_a_n, 1), (nand_b_n, 0)):
    vline("m1", device.strips[index], device.top, N_BAR_Y)
hline("m1", nand_a_n.strips[1] - 0.08, nand_b_n.strips[0] + 0.08, N_BAR_Y, 0.3)

# clkg
clkg_x = snap((third.strips[1] + fourth.strips[0]) / 2)
for device, y in ((third, P_TRACK_Y), (third_n, N_TRACK_Y)):
    strip = device.strips[1]
    vline("m1", strip, min(y - 0.1, device.y), max(y + 0.1, device.top))
    strip_via(strip, y)
    hline("m2", strip - 0.15, clkg_x + 0.15, y)
    via(clkg_x, y, "m2", "m3", pads=())
vline("m3", clkg_x, P_TRACK_Y - 0.15, N_TRACK_Y + 0.15, 0.2)
via(clkg_x, LOGIC_GAP_Y, "m2", "m3", pads=())
hline("m2", clkg_x - 0.15, fourth_x + 0.15, LOGIC_GAP_Y)
via(fourth_x, LOGIC_GAP_Y, "m1", "m2", pads=())

# clkb down the axis to its track
vline("m1", fourth.strips[1], P_TRACK_Y - 0.1, fourth.y)
strip_via(fourth.strips[1], P_TRACK_Y)
vline("m2", 0.0, CLOCK_Y - 0.12, P_TRACK_Y + 0.15, TRACK_W)
vline("m1", fourth_n.strips[1], fourth_n.top, N_TRACK_Y + 0.1)
strip_via(fourth_n.strips[1], N_TRACK_Y)
via(0.0, N_TRACK_Y, "m2", "m3", pads={"m2"})
vline("m3", 0.0, P_TRACK_Y - 0.15, N_TRACK_Y + 0.15, 0.2)
via(0.0, P_TRACK_Y, "m2", "m3", pads=())

tap_rail("ptap1", VSS_TOP_Y, -VSS_BAR - 0.25, VSS_BAR + 0.25)
label("m1", "vss", -10.0, VSS_TOP_Y)


# NOR SR latch under the vss rail, its two gates mirrored, and the output inverter beside the
# right one. q runs in the gap on NOR_GATE_OWN_Y and qb on NOR_GATE_OTHER_Y.
tap_rail("ptap1", VSS_Y, -VSS_BAR - 0.25, VSS_BAR + 0.25)
for side in SIDES:
    vline("m1", side * VSS_BAR, VSS_Y, VSS_TOP_Y, 0.5)

cross = {}
for side in SIDES:
    columns = {}
    for name, slot in (("input", NOR_INPUT_SLOT), ("cross", NOR_CROSS_SLOT)):
        lower = half_mos("pmos", 1.0, LOGIC_L, side, slot, NOR_P_TOP - 1.0)
        upper = half_mos("nmos", 0.5, LOGIC_L, side, slot, NOR_N_BOTTOM)
        lower_x, lower_y = lower.gate_pad(lower.gates[0], "top")
        upper_x, upper_y = upper.gate_pad(upper.gates[0], "bottom")
        vline("m1", lower_x, lower_y, upper_y, 0.26)
        columns[name] = (lower, upper, lower_x)
    (input_p, input_n, input_x), (cross_p, cross_n, cross_x) = columns["input"], columns["cross"]
    vline("m1", outer(input_p, side), VDD_BOTTOM_Y, input_p.y)
    vline("m1", outer(input_n, side), input_n.top, VSS_Y)
    vline("m1", inner(cross_n, side), cross_n.top, VSS_Y)
    # the PMOS stack's middle node
    first, second = inner(input_p, side), outer(cross_p, side)
    vline("m1", first, NOR_P_BAR_Y, input_p.y)
    vline("m1", second, NOR_P_BAR_Y, cross_p.y)
    hline("m1", min(first, second) - 0.08, max(first, second) + 0.08, NOR_P_BAR_Y, 0.3)
    # the NMOS drains
    first, second = inner(input_n, side), outer(cross_n, side)
    vline("m1", first, input_n.top, NOR_N_BAR_Y)
    vline("m1", second, cross_n.top, NOR_N_BAR_Y)
    hline("m1", min(first, second) - 0.08, max(first, second) + 0.08, NOR_N_BAR_Y, 0.3)
    # the gate's output: a Metal3 drop from the NMOS bar to the PMOS drain
    output_x = side * NOR_OUTPUT_RUN
    via(output_x, NOR_N_BAR_Y, "m1", "m3", pads={"m2", "m3"})
    vline("m3", output_x, NOR_P_TRACK_Y - 0.15, NOR_N_BAR_Y + 0.2, 0.3)
    strip = inner(cross_p, side)
    vline("m1", strip, NOR_P_TRACK_Y - 0.1, cross_p.y)
    strip_via(strip, NOR_P_TRACK_Y)
    hline("m2", min(strip, output_x) - 0.15, max(strip, output_x) + 0.15, NOR_P_TRACK_Y)
    via(output_x, NOR_P_TRACK_Y, "m2", "m3", pads=())
    track_y = NOR_GATE_OWN_Y if side < 0 else NOR_GATE_OTHER_Y
    via(output_x, track_y, "m2", "m3", pads=())
    cross[side] = (output_x, track_y, cross_x)
    # set or reset in from its buffer
    reset_x = side * (row_slot(5) + 0.15)
    hline("m2", min(reset_x, input_x) - 0.15, max(reset_x, input_x) + 0.15, NOR_GATE_OWN_Y)
    via(input_x, NOR_GATE_OWN_Y, "m1", "m2", pads=())

# q to the right gate's cross input, qb to the left gate's and to the output inverter
output = half_mos("pmos", 1.0, LOGIC_L, 1, NOR_OUTPUT_SLOT, NOR_P_TOP - 1.0)
output_n = half_mos("nmos", 0.5, LOGIC_L, 1, NOR_OUTPUT_SLOT, NOR_N_BOTTOM)
output_x, output_y = output.gate_pad(output.gates[0], "top", OUTWARD_PAD)
output_n_x, output_n_y = output_n.gate_pad(output_n.gates[0], "bottom", OUTWARD_PAD)
vline("m1", output_x, output_y, output_n_y, 0.26)
vline("m1", inner(output, 1), output.top, NOR_N_BOTTOM)
vline("m1", outer(output, 1), VDD_BOTTOM_Y, output.y)
vline("m1", outer(output_n, 1), output_n.top, VSS_Y)
label("m1", "cmp", inner(output, 1), (NOR_P_TOP + NOR_N_BOTTOM) / 2)
run_x, run_y, _ = cross[-1]
hline("m2", run_x - 0.15, cross[1][2] + 0.15, run_y)
via(cross[1][2], run_y, "m1", "m2", pads=())
run_x, run_y, _ = cross[1]
hline("m2", cross[-1][2] - 0.15, output_x + 0.15, run_y)
via(cross[-1][2], run_y, "m1", "m2", pads=())
via(output_x, run_y, "m1", "m2", pads=())

tap_rail("ntap1", VDD_BOTTOM_Y, -14.2, 14.2)
hline("m1", -(VDD_BAR + 0.2), VDD_BAR + 0.2, VDD_BOTTOM_Y, 0.84)


# wells
rect("nwell", -WELL_EDGE, REGEN_P_Y - 0.31, WELL_EDGE, LOGIC_P_TOP + 0.31)
rect("nwell", -14.6, VDD_BOTTOM_Y - 0.74, 14.6, NOR_P_TOP + 0.31)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("hg_latch: %s, %.1f x %.1f um" % (OUTPUT, box.width(), box.height()))
