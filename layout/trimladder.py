# ---------------------------------------------------------------------------
# trimladder.py    layout of the dead-zone bias ladder
# ---------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import LABEL_DATATYPE, LAYERS  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "trimladder.gds")


# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
WIDTH       = 31.0
PITCH       = 3.5       # rppd unit pitch along a column
COLUMN_X    = 2.4       # left column origin, the right one is mirrored
UNIT_BASE   = 7.8       # origin of the bottom dummy unit
UNITS       = 17        # dummy, 15 units, dummy
LEVEL_X     = [4.0, 6.6, 9.2, 11.8]
TRIM_BUS    = 1.5       # bus offsets from a level's device origin
TRIMB_BUS   = 2.0
LANE        = 1.06      # width of the vss lanes at both sides
VOCM_X      = 1.5
VTGP_X      = (14.5, 21.5)
VTGN_X      = (16.5, 24.0)
VDD_SPINE_X = 27.5
VDD_PIN_X   = 26.5
TRACK_Y     = 5.6       # lowest gate-signal track
TRACK_PITCH = 0.5
INVERTER_X  = [9.0, 11.6, 18.1, 20.7]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("trimladder")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcells = {}


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                            grid(max(x1, x2)), grid(max(y1, y2))))


def place(name, params, x, y, angle=0.0):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    cell = pcells[key]
    trans = pya.DCplxTrans(1.0, angle, False, grid(x), grid(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


# A single cut leaves the inner metals of a stack under the minimum area
# (0.144 um2 from Metal2 up), so each inner metal gets its own pad.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(bottom, top_layer, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                        "vn_columns": 1, "vn_rows": 1}, x, y)
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        box(name, x - 0.15, y - 0.26, x + 0.15, y + 0.26)


def label(name, text, x, y):
    index = layout.layer(LAYERS[name][0], LABEL_DATATYPE)
    top.shapes(index).insert(pya.DText(text, grid(x), grid(y)))


def metal1_boxes(cell, trans):
    region = pya.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == LAYERS["Metal1"]:
            region += pya.Region(cell.begin_shapes_rec(index))
    return [polygon.bbox().to_dtype(layout.dbu).transformed(trans)
            for polygon in region.merged().each()]


# ---------------------------------------------------------------------------
# Resistor columns
# ---------------------------------------------------------------------------
# Each column holds a dummy, 15 units and a dummy, stacked end to end with
# the same orientation. Tap m sits between unit m and unit m + 1.
# The bottom tap of the vdd column and the top tap of both columns face a
# dummy head on vss, so they are taken from their own head alone.
def column(origin_x, bottom_net, lane_x):
    for unit in range(UNITS):
        place("rppd", {"w": "0.5u", "l": "2.4u", "b": "0"}, origin_x, UNIT_BASE + unit * PITCH)

    taps = []
    for m in range(16):
        base = UNIT_BASE + m * PITCH
        if m == 0 and bottom_net == "vdd":
            taps.append(base + 3.22)
        elif m == 15:
            taps.append(base + 2.68)
        else:
            box("Metal1", origin_x + 0.02, base + 2.53, origin_x + 0.48, base + 3.37)
            taps.append(base + 2.95)

    # dummy heads to the vss lane
    ties = [UNIT_BASE - 0.28, UNIT_BASE + 15 * PITCH + 3.22, UNIT_BASE + 16 * PITCH + 2.68]
    if bottom_net != "vss":
        ties.append(UNIT_BASE + 2.68)
    for y in ties:
        box("Metal1", lane_x, y - 0.15, origin_x + 0.25, y + 0.15)
    if bottom_net == "vss":
        box("Metal1", lane_x, taps[0] - 0.15, origin_x + 0.25, taps[0] + 0.15)
    return taps


def mirror(x):
    return WIDTH - x


taps_low = column(COLUMN_X, "vss", LANE - 0.1)
taps_high = column(mirror(COLUMN_X) - 0.5, "vdd", mirror(LANE) + 0.1)

# ---------------------------------------------------------------------------
# Long body for taps 16 to 24
# ---------------------------------------------------------------------------
long_y = UNIT_BASE + 16 * PITCH + 3.90
long_cell, long_trans = place("rppd", {"w": "0.5u", "l": "26.485u", "b": "0"},
                              WIDTH / 2 + 13.245, long_y, 90.0)
long_heads = sorted(metal1_boxes(long_cell, long_trans), key=lambda b: b.left)
long_center_y = long_heads[0].center().y
for head, column_x, tap_y in ((long_heads[0], COLUMN_X + 0.25, taps_low[15]),
                              (long_heads[-1], mirror(COLUMN_X) - 0.25, taps_high[15])):
    head_x = head.center().x
    via("Metal1", "Metal2", column_x, tap_y)
    via("Metal1", "Metal2", head_x, long_center_y)
    box("Metal2", column_x - 0.1, tap_y, column_x + 0.1, long_center_y + 0.1)
    box("Metal2", min(column_x, head_x) - 0.1, long_center_y - 0.1,
        max(column_x, head_x) + 0.1, long_center_y + 0.1)
TOP_Y = grid(long_center_y + 1.3)


# ---------------------------------------------------------------------------
# Pass-gate trees
# ---------------------------------------------------------------------------
def track_y(signal):
    bit = int(signal[-1])
    return TRACK_Y + TRACK_PITCH * (2 * bit + (1 if "trimb" in signal else 0))


def tree(device, taps, flip, upper_gate, lower_gate):
    """Draw one tree in local x (mirrored when flip) and return its output bar."""
    def fx(x):
        return mirror(x) if flip else x

    def lbox(name, x1, y1, x2, y2):
        box(name, fx(x1), y1, fx(x2), y2)

    nodes = list(taps)
    previous_x = COLUMN_X + 0.25
    bus_span = {}
    for level, level_x in enumerate(LEVEL_X):
        outputs = []
        for index, y in enumerate(nodes):
            origin = level_x + 0.81 if flip else level_x
            place(device, {"w": "0.5u", "l": "0.13u", "ng": "1"}, fx(origin), y - 0.25)
            gate_y = y - 0.70
            lbox("GatPoly", level_x + 0.34, y - 0.60, level_x + 0.47, y - 0.43)
            lbox("GatPoly", level_x + 0.255, gate_y - 0.15, level_x + 0.555, gate_y + 0.15)
            lbox("Cont", level_x + 0.325, gate_y - 0.08, level_x + 0.485, gate_y + 0.08)
            lbox("Metal1", level_x + 0.225, gate_y - 0.15, level_x + 0.585, gate_y + 0.15)

            signal = (upper_gate if index % 2 else lower_gate) + str(level)
            bus_x = level_x + (TRIMB_BUS if "trimb" in signal else TRIM_BUS)
            via("Metal1", "Metal2", fx(level_x + 0.405), gate_y)
            via("Metal2", "Metal3", fx(bus_x), gate_y)
            lbox("Metal2", level_x + 0.26, gate_y - 0.1, bus_x + 0.145, gate_y + 0.1)
            bus_span[signal] = (bus_x, max(bus_span.get(signal, (0, gate_y))[1], gate_y))

            lbox("Metal1", previous_x, y - 0.1, level_x + 0.23, y + 0.1)
            lbox("Metal1", level_x + 0.58, y - 0.1, level_x + 1.15, y + 0.1)
            if index % 2:
                lbox("Metal1", level_x + 0.95, nodes[index - 1] - 0.1, level_x + 1.15, y + 0.1)
                outputs.append((nodes[index - 1] + y) / 2)
        nodes = outputs
        previous_x = level_x + 0.95

    for signal, (bus_x, high) in bus_span.items():
        lbox("Metal3", bus_x - 0.1, track_y(signal) - 0.1, bus_x + 0.1, high + 0.1)
        via("Metal3", "Metal4", fx(bus_x), track_y(signal))
    return fx(LEVEL_X[-1] + 1.05)


# Every level passes the input drawn above when its bit is low. The vdd column
# is drawn upside down, so code 0 takes t15 and t25, the taps nearest mid-rail.
vtgp_bar = tree("nmos", taps_low, False, "trimb", "trim")
vtgn_bar = tree("pmos", taps_high, True, "trim", "trimb")

# PMOS tree well and its ties
nwell_low = taps_high[0] - 1.2
nwell_high = taps_high[15] + 0.9
box("NWell", mirror(LEVEL_X[-1]) - 0.81 - 0.5, nwell_low, VDD_SPINE_X, nwell_high)
ntap_x = mirror(LEVEL_X[0]) - 0.81 - 0.6
spine_high = 0.0
for gap in (3, 7, 11):
    y = taps_high[gap] + 1.4
    place("ntap1", {"w": "1u", "l": "1u"}, ntap_x, y - 0.5)
    box("Metal1", ntap_x + 0.5, y - 0.15, VDD_SPINE_X + 0.145, y + 0.15)
    via("Metal1", "Metal2", VDD_SPINE_X, y)
    spine_high = max(spine_high, y)

# NMOS tree ties in the vss lanes
for m in range(0, 16, 2):
    y = taps_low[m] + 1.75
    for x in (0.03, mirror(1.03)):
        place("ptap1", {"w": "1u", "l": "1u"}, x, y - 0.5)

# ---------------------------------------------------------------------------
# Outputs to the top edge
# ---------------------------------------------------------------------------
bar_middle = (taps_low[3] + taps_low[12]) / 2
VTGP_Y = grid(bar_middle + 3.0)
VTGN_Y = grid(bar_middle - 3.0)
for bar_x, (via_x, lane_x), y in ((vtgp_bar, VTGP_X, VTGP_Y), (vtgn_bar, VTGN_X, VTGN_Y)):
    box("Metal1", bar_x, y - 0.1, via_x, y + 0.1)
    via("Metal1", "Metal4", via_x, y)
    box("Metal4", via_x - 0.1, y - 0.1, lane_x + 0.1, y + 0.1)

# vocm from tap 9 of the low column
via("Metal1", "Metal4", VOCM_X, taps_low[9])
box("Metal1", VOCM_X, taps_low[9] - 0.1, COLUMN_X + 0.25, taps_low[9] + 0.1)

# ---------------------------------------------------------------------------
# Decoupling capacitors
# ---------------------------------------------------------------------------
# The MIMs sit over the ladder and the trees. Metal5 is kept for their vss
# bottom plates, so every route under them stays on Metal1 to Metal4.
CAP_X = 2.9
caps = (("vocm", 25.0, 2.0, VOCM_X),
        ("vtgp", 16.0, 28.5, VTGP_X[1]),
        ("vtgn", 16.0, 46.0, VTGN_X[1]))
lane_low = {}
for net, size, cap_y, lane_x in caps:
    side = "%gu" % size
    place("cmim", {"w": side, "l": side}, CAP_X, cap_y)

    tie_y = cap_y + 3.0
    box("Metal5", LANE / 2 - 0.2, tie_y - 1.0, CAP_X, tie_y + 1.0)
    via("Metal1", "Metal5", LANE / 2, tie_y)

    island_y = cap_y + size / 2
    via("Metal4", "TopMetal1", lane_x, island_y)
    plate_x = CAP_X + size / 2
    box("TopMetal1", min(plate_x, lane_x - 0.82), island_y - 0.82,
        max(plate_x, lane_x + 0.82), island_y + 0.82)
    lane_low[net] = island_y

# The bottom plates enclose their MIMs by 0.6 um (MIM.c), so neighbours stand
# 0.3 um apart, under the 0.6 um that Metal5 keeps beside a line wider than
# 10 um over a run of more than 10 um (M5.f). All three plates are vss, so the
# gaps are filled and the plates are one.
PLATE_ENCLOSURE = 0.6
for (_, low_size, low_y, _), (_, high_size, high_y, _) in zip(caps, caps[1:]):
    box("Metal5", CAP_X - PLATE_ENCLOSURE, low_y + low_size + PLATE_ENCLOSURE,
        CAP_X + min(low_size, high_size) + PLATE_ENCLOSURE, high_y - PLATE_ENCLOSURE)

for net, lane_x, start in (("vocm", VOCM_X, min(lane_low["vocm"], taps_low[9])),
                           ("vtgp", VTGP_X[1], min(lane_low["vtgp"], VTGP_Y)),
                           ("vtgn", VTGN_X[1], min(lane_low["vtgn"], VTGN_Y))):
    box("Metal4", lane_x - 0.1, start - 0.1, lane_x + 0.1, TOP_Y)
    label("Metal4", net, lane_x, TOP_Y - 0.3)

# ---------------------------------------------------------------------------
# Trim inverters and rails
# ---------------------------------------------------------------------------
box("Metal1", 0.0, 0.0, WIDTH, 1.0)
box("Metal1", 0.0, 0.0, LANE, TOP_Y)
box("Metal1", mirror(LANE), 0.0, WIDTH, TOP_Y)
for x in (2.0, 4.0, 6.0, 14.5, 16.0, 23.5, 26.0, 28.0):
    place("ptap1", {"w": "1u", "l": "1u"}, x, 0.03)

VDD_RAIL = (3.9, 4.5)
box("Metal1", INVERTER_X[0] - 0.6, VDD_RAIL[0], VDD_SPINE_X + 0.2, VDD_RAIL[1])
box("NWell", INVERTER_X[0] - 0.5, 2.5, INVERTER_X[-1] + 1.5, 5.0)
for x in (14.35, 15.75):
    place("ntap1", {"w": "1u", "l": "1u"}, x, 3.7)

via("Metal1", "Metal2", VDD_SPINE_X, sum(VDD_RAIL) / 2)
box("Metal2", VDD_SPINE_X - 0.1, sum(VDD_RAIL) / 2, VDD_SPINE_X + 0.1, spine_high + 0.1)
via("Metal1", "Metal2", VDD_SPINE_X, taps_high[0])

for bit, x in enumerate(INVERTER_X):
    place("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, x, 1.5)
    place("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, x, 2.9)
    box("GatPoly", x + 0.34, 1.95, x + 0.47, 2.75)
    box("GatPoly", x + 0.0, 2.2, x + 0.47, 2.5)
    box("Cont", x + 0.07, 2.27, x + 0.23, 2.43)
    box("Metal1", x - 0.05, 2.2, x + 0.33, 2.5)
    box("Metal1", x + 0.07, 0.9, x + 0.23, 1.6)
    box("Metal1", x + 0.07, 3.1, x + 0.23, VDD_RAIL[0] + 0.05)
    box("Metal1", x + 0.58, 1.5, x + 0.74, 3.2)
    box("Metal1", x + 0.58, 2.25, x + 1.295, 2.45)

    # input from the bottom pin, complement up to its track
    input_x = x + 0.15
    output_x = x + 1.15
    via("Metal1", "Metal3", input_x, 2.35)
    box("Metal3", input_x - 0.1, 0.0, input_x + 0.1, track_y("trim%d" % bit) + 0.1)
    via("Metal3", "Metal4", input_x, track_y("trim%d" % bit))
    label("Metal3", "trim%d" % bit, input_x, 0.2)
    via("Metal1", "Metal2", output_x, 2.35)
    box("Metal2", output_x - 0.1, 2.35, output_x + 0.1, track_y("trimb%d" % bit) + 0.1)
    via("Metal2", "Metal4", output_x, track_y("trimb%d" % bit))

    # tracks from the low tree's bus past the inverter to the high tree's
    for signal, offset, tap_x in (("trim%d" % bit, TRIM_BUS, input_x),
                                  ("trimb%d" % bit, TRIMB_BUS, output_x)):
        bus_x = LEVEL_X[bit] + offset
        y = track_y(signal)
        box("Metal4", min(bus_x, tap_x) - 0.145, y - 0.1,
            max(mirror(bus_x), tap_x) + 0.145, y + 0.1)

# supply pins
via("Metal1", "Metal3", LANE / 2, 0.5)
box("Metal3", LANE / 2 - 0.15, 0.0, LANE / 2 + 0.15, 0.7)
label("Metal3", "vss", LANE / 2, 0.2)
via("Metal1", "Metal3", VDD_PIN_X, sum(VDD_RAIL) / 2)
box("Metal3", VDD_PIN_X - 0.1, 0.0, VDD_PIN_X + 0.1, sum(VDD_RAIL) / 2)
label("Metal3", "vdd", VDD_PIN_X, 0.2)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print("trimladder %.2f um x %.2f um (%.0f um2)" % (size.width(), size.height(),
                                                  size.width() * size.height()))
