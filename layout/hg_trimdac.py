# hg_trimdac: both trim DACs of hammock-gain, run as klayout -zz -r layout/hg_trimdac.py
import os

import klayout.db as db

OUTPUT = os.environ.get("HG_TRIMDAC_GDS", "build/gds/hg_trimdac.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hg_trimdac")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4"]
PAD = 0.4


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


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


def um(value):
    return "%gu" % value


def tap(name, x1, x2, y1, y2):
    # ptap1 or ntap1 lying along x, its active on the box given
    length, width = x2 - x1, y2 - y1
    cell = layout.create_cell(name, "SG13_dev", {"w": um(width), "l": um(length)})
    turn = db.DTrans(1, False, 0, 0)
    active = db.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu).transformed(turn)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, x1 - active.left, y1 - active.bottom)))


class Half:
    # One DAC on one side of the middle rail. Its own coordinate u grows away from the rail,
    # so the input DAC (above) and the output DAC (below) are drawn by the same code.

    def __init__(self, sign):
        self.sign = sign

    def rect(self, name, x1, u1, x2, u2):
        rect(name, x1, self.sign * u1, x2, self.sign * u2)

    def hline(self, name, x1, x2, u, width):
        self.rect(name, x1, u - width / 2, x2, u + width / 2)

    def vline(self, name, x, u1, u2, width):
        self.rect(name, x - width / 2, u1, x + width / 2, u2)

    def via(self, x, u, bottom, high, pad=PAD, pads=None):
        via(x, self.sign * u, bottom, high, pad, pads)

    def label(self, metal, text, x, u):
        label(metal, text, x, self.sign * u)

    def pcell(self, name, params, x, u):
        # the device's own y points away from the rail
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, self.sign < 0, x, self.sign * u)))

    def tap(self, name, x1, x2, u1, u2):
        tap(name, x1, x2, min(self.sign * u1, self.sign * u2), max(self.sign * u1, self.sign * u2))


# Middle rail: substrate tie and vss for the sources of both arrays
BLOCK_X = 47.0
RAIL = 0.39
tap("ptap1", -BLOCK_X, BLOCK_X, -RAIL, RAIL)
rect("m1", -BLOCK_X, -0.25, BLOCK_X, 0.25)
label("m1", "vss", 0.0, 0.0)

# nbias: a poly bar along each array joins the gates; its M2 line is fed from the left end
BAR = (0.85, 1.25)
ROW0 = 1.55
NBIAS_U = 1.05
TRACK_PITCH = 0.7
NBIAS_X = -45.6
END_BAR_X = 46.9


def check_centroids(spec):
    # every bit has its count, and every bit of two units or more sits on the array's centre
    slots = {}
    columns = spec["columns"]
    for index, kind in enumerate(columns):
        nets = spec["mixed"].get(kind, [kind] * spec["rows"])
        for row, net in enumerate(nets):
            slots.setdefault(net, []).append((index - (len(columns) - 1) / 2.0, row - (spec["rows"] - 1) / 2.0))
    for net, places in slots.items():
        wanted = 1 if net == spec["half_net"] else 2 ** int(net[1:])
        x = sum(place[0] for place in places) / len(places)
        y = sum(place[1] for place in places) / len(places)
        if len(places) != wanted or (wanted > 1 and (abs(x) > 1e-9 or abs(y) > 1e-9)):
            raise ValueError("%s: %d units, centroid %.2f, %.2f slots off centre" % (net, len(places), x, y))


def draw_dac(half, spec):
    check_centroids(spec)
    unit_w, unit_l = spec["unit"]
    rows, pitch_y, pitch_x = spec["rows"], spec["pitch_y"], spec["pitch_x"]
    pattern = spec["columns"]
    columns = len(pattern) + 2
    drain_x = unit_l + 0.53
    poly = (0.34, 0.34 + unit_l)

    def column_x(c):
        return (c - (columns - 1) / 2.0) * pitch_x - (unit_l + 0.68) / 2

    def row_u(r):
        return ROW0 + r * pitch_y

    array_top = row_u(rows - 1) + unit_w
    tracks = spec["tracks"]
    track_u = {net: array_top + 1.0 + index * TRACK_PITCH for index, net in enumerate(tracks)}
    track_span = {}
    track_x = {}

    def on_track(net, x):
        # two drops onto one track must share a pad or clear each other's
        for other in track_x.setdefault(net, []):
            if 0 < abs(other - x) < 0.65:
                raise ValueError("drops onto %s at %.2f and %.2f too close" % (net, other, x))
        track_x[net].append(x)
        low, high = track_span.get(net, (x, x))
        track_span[net] = (min(low, x), max(high, x))

    # Dummy columns at both ends, each one device of the column's height with all terminals on vss.
    # One device a column rather than one a slot, because every extracted device is simulated.
    dummy_w = (rows - 1) * pitch_y + unit_w
    for c in (0, columns - 1):
        x = column_x(c)
        half.pcell("nmos", {"w": um(dummy_w), "l": um(unit_l), "ng": 1}, x, ROW0)
        half.rect("poly", x + poly[0], BAR[0], x + poly[1], ROW0)
        centre = x + (poly[0] + poly[1]) / 2
        half.rect("cont", centre - 0.08, NBIAS_U - 0.08, centre + 0.08, NBIAS_U + 0.08)
        half.rect("m1", x + 0.07, 0.0, x + drain_x + 0.08, ROW0 + 0.2)

    # units: every column's poly is one strip from the bar through all rows
    lane_of = spec["lanes"]
    for index, kind in enumerate(pattern):
        c = index + 1
        x = column_x(c)
        half.rect("poly", x + poly[0], BAR[0], x + poly[1], array_top + 0.18)
        half.vline("m1", x + 0.15, 0.0, array_top, 0.16)
        centre = x + (poly[0] + poly[1]) / 2
        half.rect("cont", centre - 0.08, NBIAS_U - 0.08, centre + 0.08, NBIAS_U + 0.08)
        half.rect("m1", centre - 0.17, NBIAS_U - 0.17, centre + 0.17, NBIAS_U + 0.17)
        half.via(centre, NBIAS_U, "m1", "m2")
        slots = spec["mixed"][kind] if kind in spec["mixed"] else [kind] * rows
        lowest = {}
        for r, net in enumerate(slots):
            u = row_u(r)
            if net == spec["half_net"]:
                width, shift = spec["half"], spec["half_shift"]
            else:
                width, shift = unit_w, 0.0
            half.pcell("nmos", {"w": um(width), "l": um(unit_l), "ng": 1}, x + shift, u)
            if kind in spec["mixed"]:
                # own drain to its net's lane, the lanes kept near the drains
                lane = x + poly[1] - 0.6 - 0.6 * lane_of[net]
                middle = u + round(max(width, 0.3) / 2 / 0.005) * 0.005
                half.hline("m1", lane - 0.2, x + drain_x + shift + 0.08, middle, 0.16)
                half.via(lane, middle, "m1", "m2")
                lowest.setdefault(net, (lane, middle))
        if kind in spec["mixed"]:
            for net, (lane, start) in lowest.items():
                half.vline("m2", lane, start, track_u[net], 0.2)
                half.via(lane, track_u[net], "m2", "m3")
                on_track(net, lane)
        else:
            half.vline("m1", x + drain_x, ROW0, track_u[kind], 0.16)
            half.via(x + drain_x, track_u[kind], "m1", "m3")
            on_track(kind, x + drain_x)

    first, last = column_x(1), column_x(columns - 2)
    half.rect("poly", first + poly[0], BAR[0], last + poly[1], BAR[1])
    half.hline("m2", NBIAS_X - 0.15, last + (poly[0] + poly[1]) / 2 + 0.2, NBIAS_U, 0.3)

    # steering: switch pair, bit inverter under it, control line out to the edge
    switch_u = track_u[tracks[-1]] + 3.2
    bus = {"a": switch_u - 0.8, "b": switch_u - 1.5}
    stack_u = switch_u - 2.2
    tallest = max(width for _, width, _, _ in spec["steer"])
    rail_u = switch_u + tallest + 1.0
    inverter_u = rail_u + 1.28
    pmos_u = inverter_u + 1.1
    ntap_u = pmos_u + 1.4
    edge_u = ntap_u + 1.0 + 0.24 + 0.6
    count = len(spec["steer"])
    bus_span = []
    for index, (net, width, control, swapped) in enumerate(spec["steer"]):
        x = (index - (count - 1) / 2.0) * 2.8 - 0.66
        half.pcell("nmos", {"w": um(2 * width), "l": "0.13u", "ng": 2}, x, switch_u)
        left, right = ("b", "a") if swapped else ("a", "b")
        for strip, side in ((0.15, left), (1.17, right)):
            half.vline("m1", x + strip, bus[side] - 0.145, switch_u, 0.16)
            half.via(x + strip, bus[side], "m1", "m2", pad=0.29)
            bus_span.append(x + strip)
        # the cell's node climbs to Metal4 and drops onto its track
        half.vline("m1", x + 0.66, stack_u - 0.2, switch_u, 0.16)
        half.via(x + 0.66, stack_u, "m1", "m4")
        half.vline("m4", x + 0.66, track_u[net], stack_u, 0.2)
        half.via(x + 0.66, track_u[net], "m3", "m4")
        on_track(net, x + 0.66)

        # gate heads beyond the switch
        for gate in (0.405, 0.915):
            gx, gu = x + gate, switch_u + width
            half.rect("poly", gx - 0.065, gu + 0.1, gx + 0.065, gu + 0.35)
            half.rect("poly", gx - 0.15, gu + 0.3, gx + 0.15, gu + 0.6)
            half.rect("cont", gx - 0.08, gu + 0.37, gx + 0.08, gu + 0.53)
            half.rect("m1", gx - 0.15, gu + 0.29, gx + 0.15, gu + 0.61)
            half.via(gx, gu + 0.45, "m1", "m2", pad=0.26, pads={"m2"})

        # inverter: N on the rail side, P in the well, inputs joined in poly with a head to the left
        xi = x + 0.255
        half.pcell("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, xi, inverter_u)
        half.pcell("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}, xi, pmos_u)
        half.rect("poly", xi + 0.34, inverter_u + 0.3, xi + 0.47, pmos_u)
        half.rect("poly", xi, inverter_u + 0.55, xi + 0.47, inverter_u + 0.85)
        half.rect("cont", xi + 0.07, inverter_u + 0.62, xi + 0.23, inverter_u + 0.78)
        half.rect("m1", xi, inverter_u + 0.54, xi + 0.3, inverter_u + 0.86)
        half.via(xi + 0.15, inverter_u + 0.7, "m1", "m2", pad=0.26, pads={"m2"})
        half.vline("m1", xi + 0.66, inverter_u, pmos_u + 0.6, 0.16)
        half.via(xi + 0.66, inverter_u + 0.7, "m1", "m2", pad=0.29)
        half.vline("m1", xi + 0.15, rail_u + 0.5, inverter_u, 0.16)
        half.vline("m1", xi + 0.15, pmos_u + 0.6, ntap_u + 0.5, 0.16)

        # bit from the edge to the inverter and the first switch, its complement to the second
        half.vline("m2", x + 0.405, switch_u + width + 0.3, edge_u, 0.26)
        half.vline("m2", x + 0.915, switch_u + width + 0.3, inverter_u + 0.85, 0.26)
        half.label("m2", control, x + 0.405, edge_u - 0.2)

    # buses
    names = spec["buses"]
    for side in ("a", "b"):
        half.hline("m2", min(bus_span) - 0.6, max(bus_span) + 0.2, bus[side], 0.24)
        half.label("m2", names[side], min(bus_span) - 0.45, bus[side])

    # collector tracks
    for net, (x1, x2) in track_span.items():
        half.hline("m3", x1 - 0.2, x2 + 0.2, track_u[net], 0.22)

    # switch-row substrate tie, well and its tie
    half.tap("ptap1", -BLOCK_X, BLOCK_X, rail_u, rail_u + 0.78)
    half.rect("m1", -BLOCK_X, rail_u + 0.14, BLOCK_X, rail_u + 0.64)
    row_x1 = -((count - 1) / 2.0) * 2.8 - 0.66
    row_x2 = -row_x1
    half.rect("nwell", row_x1 - 0.6, pmos_u - 0.31, row_x2 + 1.9, ntap_u + 1.24)
    half.tap("ntap1", row_x1 - 0.3, row_x2 + 1.6, ntap_u, ntap_u + 1.0)
    half.rect("m1", row_x1 - 0.3, ntap_u + 0.08, BLOCK_X - 0.9, ntap_u + 0.92)
    half.via(45.8, ntap_u + 0.5, "m1", "m2")
    return {"rail_u": rail_u, "ntap_u": ntap_u}


OUTPUT_DAC = {
    "unit": (1.25, 4.0), "half": 0.625, "half_shift": 0.0, "half_net": "dh",
    "rows": 4, "pitch_y": 1.7, "pitch_x": 5.0,
    # bit 5 and 4 spread over the row, bit 3 once a side, the rest in the two middle columns
    "columns": ["d5", "d4", "d5", "d3", "d5", "d4", "d5", "left", "right", "d5", "d4", "d5", "d3", "d5", "d4", "d5"],
    # rows from the rail outwards; each middle slot has its image through the array's centre
    "mixed": {"left": ["d2", "d0", "d2", "d1"], "right": ["d1", "d2", "dh", "d2"]},
    "lanes": {"d2": 0, "d1": 1, "d0": 2, "dh": 2},
    "tracks": ["d5", "d4", "d3", "d2", "d1", "d0", "dh"],
    # net, switch width, control, half cell (outn while its control is high)
    "steer": [("d5", 4.0, "t5", False), ("d3", 1.0, "t3", False), ("dh", 0.5, "ocal", True), ("d1", 0.5, "t1", False),
              ("d0", 0.5, "t0", False), ("d2", 0.5, "t2", False), ("d4", 2.0, "t4", False)],
    "buses": {"a": "outp", "b": "outn"},
}

INPUT_DAC = {
    "unit": (0.3, 8.0), "half": 0.15, "half_shift": -0.03, "half_net": "eh",
    "rows": 8, "pitch_y": 0.75, "pitch_x": 9.0,
    "columns": ["e5", "e4", "e5", "left", "right", "e5", "e4", "e5"],
    "mixed": {"left": ["e3", "e2", "e3", "e0", "e3", "e2", "e3", "e1"],
              "right": ["e1", "e3", "e2", "e3", "eh", "e3", "e2", "e3"]},
    "lanes": {"e3": 0, "e2": 1, "e1": 2, "e0": 3, "eh": 3},
    "tracks": ["e5", "e4", "e3", "e2", "e1", "e0", "eh"],
    "steer": [("e5", 0.3, "i5", False), ("e1", 0.3, "i1", False), ("e3", 0.3, "i3", False), ("eh", 0.3, "done", False),
              ("e0", 0.3, "i0", False), ("e2", 0.3, "i2", False), ("e4", 0.3, "i4", False)],
    "buses": {"a": "dn", "b": "dp"},
}

lower = draw_dac(Half(-1), OUTPUT_DAC)
upper = draw_dac(Half(1), INPUT_DAC)

# nbias lines of both arrays meet at the left end
rect("m2", NBIAS_X - 0.15, -NBIAS_U - 0.15, NBIAS_X + 0.15, NBIAS_U + 0.15)
label("m2", "nbias", NBIAS_X, 0.6)

# vss bars join the three substrate rails at both ends
for side in (-1, 1):
    rect("m1", side * END_BAR_X - 0.25, -(lower["rail_u"] + 0.64), side * END_BAR_X + 0.25, upper["rail_u"] + 0.64)

# vdd of both well ties on one Metal2 line at the right end
rect("m2", 45.8 - 0.2, -(lower["ntap_u"] + 0.5), 45.8 + 0.2, upper["ntap_u"] + 0.5)
label("m1", "vdd", 0.0, upper["ntap_u"] + 0.5)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print("hg_trimdac: %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
