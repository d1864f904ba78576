# hg_pair: drawn input pair of hammock-gain, run as klayout -zz -r layout/hg_pair.py
import os

import klayout.db as db

# sizes
PAIR_W, PAIR_L, PAIR_FINGERS = 5.0, 0.3, 20
TAIL_W, TAIL_L, TAIL_FINGERS = 4.5, 1.0, 10
SWITCH_W, SWITCH_L, SWITCH_FINGERS = 5.0, 0.13, 4
SHORT_W = 2.0
INVERTER_P_W, INVERTER_N_W = 2.0, 1.0

# channel runs on Metal4, at this distance from the axis; p nets above, n nets below
RUN_A = {"g": 0.8, "s": 2.0, "d": 3.2}
CHANNEL = 3.9
SWITCH_CHANNEL = 1.6
# the two rows' straps that cross the axis would meet, so the lower row's sit this far right
STRAP_SHIFT = 0.75
WELL_GAP = 2.0
RAIL_V = -1.2

TRACK_W = 0.3
STRAP_W = 0.3
RUN_W = 0.3
PAD = 0.4

OUTPUT = os.environ.get("HG_PAIR_GDS", "build/gds/hg_pair.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hg_pair")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4"]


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


def snap(value):
    return round(value / 0.005) * 0.005


def label(metal, text, x, y):
    x, y = snap(x), snap(y)
    number = LAYERS[metal][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, mirror, x, y)))
    return cell.dbbox()


def um(value):
    return "%gu" % value


class Frame:
    # A device's own coordinates (u along its row, v up its fingers) placed in one half of the
    # block: y = side * (base + direction * v), so the lower half is the upper one mirrored.

    def __init__(self, x0, side, base, direction):
        self.x0, self.side, self.base, self.direction = x0, side, base, direction

    def x(self, u):
        return self.x0 + u

    def y(self, v):
        return self.side * (self.base + self.direction * v)

    def rect(self, name, u1, v1, u2, v2):
        rect(name, self.x(u1), self.y(v1), self.x(u2), self.y(v2))

    def via(self, u, v, bottom, high, pads=None):
        via(self.x(u), self.y(v), bottom, high, pads=pads)

    def pcell(self, name, params, u, v):
        return pcell(name, params, self.x(u), self.y(v), mirror=self.side * self.direction < 0)


# Channel runs: gate, source and drain of each side, and pbias on the axis under the tails
run_y = {"pbias": 0.0}
for kind, distance in RUN_A.items():
    run_y[kind + "p"] = distance
    run_y[kind + "n"] = -distance
run_span = {}


def on_run(net, x):
    low, high = run_span.get(net, (x, x))
    run_span[net] = (min(low, x), max(high, x))
    via(x, run_y[net], "m3", "m4")


def strap(net, x, y, bottom):
    # Metal3 from a device's bar or rail to its run
    x = snap(x)
    via(x, y, bottom, "m3")
    vline("m3", x, min(y, run_y[net]), max(y, run_y[net]), STRAP_W)
    on_run(net, x)


# PMOS row device. Fingers 2 to n+1 are the device, fingers 1 and n+2 are dummies on the
# same diffusion. Sources and dummies go out to the n-well tie on the outer side, which
# holds the body, the gate bar is on the inner side and the drains meet on a Metal2 bar.

def pmos_row(frame, width, length, fingers, gate, drain, source, straps):
    pitch = length + 0.38
    total = fingers + 2
    active = total * pitch + 0.3

    def strip(k):
        return 0.15 + k * pitch

    def finger(i):
        return 0.34 + length / 2 + (i - 1) * pitch

    frame.pcell("pmos", {"w": um(total * width), "l": um(length), "ng": total}, 0.0, 0.0)
    sources = [0, total] + list(range(1, total, 2))
    drains = list(range(2, total - 1, 2))

    # sources down to the tie
    for k in sources:
        frame.rect("m1", strip(k) - 0.08, RAIL_V, strip(k) + 0.08, 0.0)
    frame.pcell("ntap1", {"w": um(active - 1.2), "l": um(0.6)}, 0.6, RAIL_V - 0.3)
    frame.rect("m1", 0.07, RAIL_V - 0.15, active - 0.07, RAIL_V + 0.15)

    # dummy gates to their own sources
    for i in (1, total):
        centre = finger(i)
        frame.rect("poly", centre - length / 2, -0.64, centre + length / 2, -0.1)
        frame.rect("cont", centre - 0.08, -0.49, centre + 0.08, -0.33)
        frame.rect("m1", strip(i - 1) - 0.08, -0.57, strip(i) + 0.08, -0.25)

    # gate bar over the live fingers
    frame.rect("poly", finger(2) - length / 2, width + 0.08, finger(total - 1) + length / 2, width + 0.64)
    for i in range(2, total):
        frame.rect("cont", finger(i) - 0.08, width + 0.41, finger(i) + 0.08, width + 0.57)
    frame.rect("m1", finger(2) - 0.2, width + 0.36, finger(total - 1) + 0.2, width + 0.62)

    # drains on a Metal2 bar across the fingers
    for k in drains:
        frame.via(strip(k), width / 2, "m1", "m2", pads={"m1"})
    frame.rect("m2", strip(drains[0]) - 0.25, width / 2 - TRACK_W / 2, strip(drains[-1]) + 0.25, width / 2 + TRACK_W / 2)

    starts = {"gate": (width + 0.49, "m1", gate), "drain": (width / 2, "m2", drain), "source": (RAIL_V, "m1", source)}
    shift = STRAP_SHIFT if frame.side < 0 else 0.0
    for role, fraction in straps:
        v, bottom, net = starts[role]
        strap(net, frame.x(fraction * active + shift), frame.y(v), bottom)
    return active


def pair_frame(x0, side):
    return Frame(x0, side, CHANNEL + PAIR_W + 0.64, -1)


def tail_frame(x0, side):
    return Frame(x0, side, CHANNEL + TAIL_W + 0.64, -1)


PAIR_ACTIVE = (PAIR_FINGERS + 2) * (PAIR_L + 0.38) + 0.3
TAIL_ACTIVE = (TAIL_FINGERS + 2) * (TAIL_L + 0.38) + 0.3
PAIR_STRAPS = [("source", 0.1), ("drain", 0.3), ("gate", 0.5), ("drain", 0.7), ("source", 0.9)]
TAIL_STRAPS = [("drain", 0.3), ("gate", 0.5), ("drain", 0.7)]


# Input pair: the halves of XMP and XMN cross-coupled in four n-wells, XMP1 top left and
# XMP2 bottom right, each well on its own source
PAIR_X = {-1: -(WELL_GAP / 2 + 0.31 + PAIR_ACTIVE), 1: WELL_GAP / 2 + 0.31}
PAIR_NAMES = {(1, -1): "p", (1, 1): "n", (-1, -1): "n", (-1, 1): "p"}
for side in (1, -1):
    for column in (-1, 1):
        polarity = PAIR_NAMES[(side, column)]
        frame = pair_frame(PAIR_X[column], side)
        pmos_row(frame, PAIR_W, PAIR_L, PAIR_FINGERS, "g" + polarity, "d" + polarity, "s" + polarity, PAIR_STRAPS)
        frame.rect("nwell", -0.31, RAIL_V - 0.61, PAIR_ACTIVE + 0.31, PAIR_W + 0.31)
PAIR_RIGHT = PAIR_X[1] + PAIR_ACTIVE + 0.31
PAIR_LEFT = PAIR_X[-1] - 0.31


# Tails right of the pair in one n-well at vdd, cross-coupled the same way
TAIL_GAP = 1.0
TAIL_X0 = PAIR_RIGHT + WELL_GAP + 1.6
TAIL_X = {-1: TAIL_X0, 1: TAIL_X0 + TAIL_ACTIVE + TAIL_GAP}
TAIL_X1 = TAIL_X[1] + TAIL_ACTIVE
TAIL_BASE = CHANNEL + TAIL_W + 0.64
for side in (1, -1):
    for column in (-1, 1):
        polarity = PAIR_NAMES[(side, column)]
        pmos_row(tail_frame(TAIL_X[column], side), TAIL_W, TAIL_L, TAIL_FINGERS, "pbias", "s" + polarity, "vdd", TAIL_STRAPS)
    # one rail a row, joined at both ends of the well
    hline("m1", TAIL_X0 - 1.05, TAIL_X1 + 1.05, side * (TAIL_BASE - RAIL_V), 0.3)
TAIL_OUTER = TAIL_BASE - RAIL_V + 0.61
rect("nwell", TAIL_X0 - 1.6, -TAIL_OUTER, TAIL_X1 + 1.6, TAIL_OUTER)
for x in (TAIL_X0 - 0.8, TAIL_X1 + 0.8):
    vline("m1", x, -(TAIL_BASE - RAIL_V + 0.15), TAIL_BASE - RAIL_V + 0.15, 0.5)


# Switches left of the pair on the substrate: XSP with XCP beside it above the axis, XSN and
# XCN mirrored below. Gates face outwards, so the gate lines stay clear of the gp and gn straps.
SWITCH_ACTIVE = SWITCH_FINGERS * (SWITCH_L + 0.38) + 0.3
SHORT_ACTIVE = SWITCH_L + 0.38 + 0.3
SWITCH_X = PAIR_LEFT - 1.5 - SWITCH_ACTIVE
SHORT_X = SWITCH_X - 0.7 - SHORT_ACTIVE
CALB_X = SHORT_X - 0.9
GP_V, INP_V, VICM_V = 0.6, 3.8, 1.4
TIE_V = SWITCH_W + 1.2
INVERTER_P_X = CALB_X - 0.6 - 2.22
INVERTER_N_X = INVERTER_P_X - 1.51
CAL_X = snap((INVERTER_N_X + 0.47 + INVERTER_P_X + 0.34) / 2)
VSS_X = INVERTER_N_X - 0.8


def switch_strip(k):
    return 0.15 + k * (SWITCH_L + 0.38)


def gate_contact(frame, u, v):
    # narrow gate out to a contact pad
    frame.rect("poly", u - 0.065, v + 0.1, u + 0.065, v + 0.35)
    frame.rect("poly", u - 0.15, v + 0.3, u + 0.15, v + 0.6)
    frame.rect("cont", u - 0.08, v + 0.37, u + 0.08, v + 0.53)
    frame.rect("m1", u - 0.15, v + 0.29, u + 0.15, v + 0.61)


for side in (1, -1):
    polarity = "p" if side > 0 else "n"
    frame = Frame(SWITCH_X, side, SWITCH_CHANNEL, 1)
    short = Frame(SHORT_X, side, SWITCH_CHANNEL, 1)

    # series switch: input on the outer strips, gate net on the inner two
    frame.pcell("nmos", {"w": um(SWITCH_FINGERS * SWITCH_W), "l": um(SWITCH_L), "ng": SWITCH_FINGERS}, 0.0, 0.0)
    for k in range(SWITCH_FINGERS + 1):
        frame.via(switch_strip(k), INP_V if k % 2 == 0 else GP_V, "m1", "m2", pads={"m1"})
    frame.rect("m2", switch_strip(0) - 0.25, INP_V - TRACK_W / 2, switch_strip(SWITCH_FINGERS) + 0.25, INP_V + TRACK_W / 2)
    label("m2", "in" + polarity, frame.x(SWITCH_ACTIVE / 2), frame.y(INP_V))
    frame.rect("poly", 0.25, SWITCH_W + 0.08, SWITCH_ACTIVE - 0.25, SWITCH_W + 0.64)
    for i in range(SWITCH_FINGERS):
        centre = 0.34 + SWITCH_L / 2 + i * (SWITCH_L + 0.38)
        frame.rect("cont", centre - 0.08, SWITCH_W + 0.41, centre + 0.08, SWITCH_W + 0.57)
    frame.rect("m1", 0.2, SWITCH_W + 0.36, SWITCH_ACTIVE - 0.2, SWITCH_W + 0.62)

    # shorting switch: gate net on the strip next to the series switch, vicm on the far one
    short.pcell("nmos", {"w": um(SHORT_W), "l": um(SWITCH_L), "ng": 1}, 0.0, 0.0)
    short.via(switch_strip(1), GP_V, "m1", "m2", pads={"m1"})
    rect("m2", short.x(switch_strip(1) - 0.25), frame.y(GP_V - TRACK_W / 2),
         frame.x(switch_strip(SWITCH_FINGERS - 1) + 0.25), frame.y(GP_V + TRACK_W / 2))
    strap("g" + polarity, frame.x(switch_strip(2)), frame.y(GP_V), "m2")
    short.via(switch_strip(0), VICM_V, "m1", "m3")
    gate_contact(short, 0.34 + SWITCH_L / 2, SHORT_W)

    # cal from the shorting switch and calb from the series switch, out to the inverter's columns
    cal_v = SHORT_W + 0.45
    rect("m1", CAL_X, short.y(cal_v - 0.15), short.x(0.34 + SWITCH_L / 2), short.y(cal_v + 0.15))
    via(CAL_X, short.y(cal_v), "m1", "m3")
    rect("m1", CALB_X - 0.2, frame.y(SWITCH_W + 0.36), frame.x(0.2), frame.y(SWITCH_W + 0.62))
    via(CALB_X, frame.y(SWITCH_W + 0.49), "m1", "m2", pads={"m1", "m2"})

    # substrate tie on the outer side
    tie_x1 = VSS_X - 0.3
    tie_x2 = frame.x(SWITCH_ACTIVE + 0.2)
    pcell("ptap1", {"w": um(tie_x2 - tie_x1), "l": um(0.6)}, tie_x1, frame.y(TIE_V + (0.0 if side > 0 else 0.6)))
    rect("m1", tie_x1, frame.y(TIE_V + 0.15), tie_x2, frame.y(TIE_V + 0.45))

# vicm across the axis between the shorting switches
vline("m3", SHORT_X + switch_strip(0), -(SWITCH_CHANNEL + VICM_V), SWITCH_CHANNEL + VICM_V, STRAP_W)
label("m3", "vicm", SHORT_X + switch_strip(0), 0.0)


# Cal inverter on the axis, left of the switches: tie, XIN, XIP and its n-well tie
pcell("nmos", {"w": um(INVERTER_N_W), "l": um(SWITCH_L), "ng": 1}, INVERTER_N_X, -INVERTER_N_W / 2)
pcell("pmos", {"w": um(INVERTER_P_W), "l": um(SWITCH_L), "ng": 1}, INVERTER_P_X, -INVERTER_P_W / 2)
TAP_X = INVERTER_P_X + 0.81 + 0.5
pcell("ntap1", {"w": um(0.6), "l": um(1.0)}, TAP_X, -0.5)
rect("nwell", INVERTER_P_X - 0.31, -INVERTER_P_W / 2 - 0.31, TAP_X + 0.6 + 0.31, INVERTER_P_W / 2 + 0.31)
pcell("ptap1", {"w": um(0.6), "l": um(1.0)}, VSS_X - 0.3, -0.5)

# calb joins the two drains and goes over the p device to its column
rect("m1", INVERTER_N_X + 0.58, -0.2, INVERTER_P_X + 0.23, 0.2)
via(INVERTER_P_X + 0.15, -0.6, "m1", "m2", pads={"m1"})
hline("m2", INVERTER_P_X - 0.05, CALB_X + 0.15, -0.6, TRACK_W)
vline("m2", CALB_X, -(SWITCH_CHANNEL + SWITCH_W + 0.69), SWITCH_CHANNEL + SWITCH_W + 0.69, TRACK_W)

# gates joined by a poly bar over the p device, to the cal column
rect("poly", INVERTER_N_X + 0.34, INVERTER_N_W / 2, INVERTER_N_X + 0.47, 1.4)
rect("poly", INVERTER_N_X + 0.34, 1.1, INVERTER_P_X + 0.47, 1.4)
rect("cont", CAL_X - 0.08, 1.17, CAL_X + 0.08, 1.33)
rect("m1", CAL_X - 0.16, 1.1, CAL_X + 0.16, 1.4)
via(CAL_X, 1.25, "m1", "m3", pads={"m2", "m3"})
vline("m3", CAL_X, -(SWITCH_CHANNEL + SHORT_W + 0.45), SWITCH_CHANNEL + SHORT_W + 0.45, STRAP_W)
label("m3", "cal", CAL_X, 0.0)

# vss: source of XIN to its tie and the column joining the switch rows' ties
rect("m1", VSS_X, -0.2, INVERTER_N_X + 0.23, 0.2)
vline("m1", VSS_X, -(SWITCH_CHANNEL + TIE_V + 0.45), SWITCH_CHANNEL + TIE_V + 0.45, 0.5)
label("m1", "vss", VSS_X, 0.0)

# vdd along the axis, from XIP's source and tie to the tail well
rect("m1", INVERTER_P_X + 0.58, -0.2, TAP_X + 0.3, 0.2)
hline("m1", TAP_X + 0.3, TAIL_X0 - 0.8, 0.0, 0.4)
label("m1", "vdd", (TAP_X + PAIR_LEFT) / 2, 0.0)


# runs, labelled where they are ports
for net, (x1, x2) in run_span.items():
    hline("m4", x1 - 0.2, x2 + 0.2, run_y[net], RUN_W)
for net in ("sp", "sn", "dp", "dn", "pbias"):
    x1, x2 = run_span[net]
    label("m4", net, (x1 + x2) / 2, run_y[net])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print("hg_pair: %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
