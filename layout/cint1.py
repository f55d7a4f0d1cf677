# ---------------------------------------------------------------------------
# cint1.py    first complex integrator, unit array and switches
# ---------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import LABEL_DATATYPE, LAYERS  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# Top row first. Upper case is the plus unit of a capacitor, lower case its
# minus unit, and x a dummy with both plates on vss.
#   A a   integrating pair A        B b   integrating pair B
#   I i   input, I path             Q q   input, Q path
#   D d   DAC, I path               E e   DAC, Q path
# An integrating row holds only plus or only minus units. A plus and a minus
# unit side by side couple across the 0.28 um gap between their bottom
# plates, and a coupling across the amplifier's differential nodes slows its
# settling.
ARRAY_MAP = [
    "xxxxxxxxxx",
    "xaabbbbaax",
    "xAABBBBAAx",
    "xBBAAAABBx",
    "xIiQqqQiIx",
    "xEeDddDeEx",
    "xEeDddDeEx",
    "xIiQqqQiIx",
    "xbbaaaabbx",
    "xaabbbbaax",
    "xAABBBBAAx",
    "xxxxxxxxxx",
]

# top-plate net, bottom-plate net
PLATES = {
    "A": ("apg", "apo"),    "a": ("ang", "ano"),
    "B": ("bpg", "bpo"),    "b": ("bng", "bno"),
    "I": ("tip", "bip"),    "i": ("tin", "bin"),
    "Q": ("tqp", "bqp"),    "q": ("tqn", "bqn"),
    "D": ("dtip", "dbip"),  "d": ("dtin", "dbin"),
    "E": ("dtqp", "dbqp"),  "e": ("dtqn", "dbqn"),
}

UNIT    = 5.72    # MIM side
PITCH_X = 7.2     # unit pitch across a row
PITCH_Y = 9.0     # unit pitch between rows, wide enough for the top-plate drops
PLATE   = 0.6     # Metal5 bottom plate beyond the MIM
TOP_IN  = 0.34    # TopMetal1 top plate inside the MIM
DROP_X  = 1.0     # top-plate drop, from the MIM's left edge
DROP_Y  = 6.85    # top-plate drop, from the MIM's lower edge

# Metal4 tracks under each row, bottom first. Top plates take the lower
# slots, partly in the gap between rows, and bottom plates the upper ones,
# under the Metal5 they reach by a via. A top plate reaches its track by a
# Metal3 stub from its drop. A vss slot holds a shield, between the I and Q
# bottom plates in the input and DAC rows, and in the gap below an
# integrating row, where it parts the plus from the minus plates of the row
# beneath. An integrating row carries only its own four tracks, far apart.
TRACK_Y     = [-1.6, -0.6, 0.4, 1.4, 2.36, 3.32, 4.32, 5.32, 6.32]
ROW_TRACK_W = 0.2
TRACK_W     = 0.3
ROW_TRACKS = {
    "P": ["vss", "apg", None, "bpg", None, "apo", None, "bpo", None],
    "N": ["vss", "ang", None, "bng", None, "ano", None, "bno", None],
    "I": ["tqp", "tqn", "tip", "tin", "bip", "bin", "vss", "bqp", "bqn"],
    "E": ["dtqp", "dtqn", "dtip", "dtin", "dbip", "dbin", "vss", "dbqp", "dbqn"],
}
INTEGRATING = ["apg", "bpg", "apo", "bpo", "ang", "bng", "ano", "bno"]

# Metal3 risers that join the centre rows' tracks and leave the array, up to
# the top edge or down to the bottom edge (column, offset from its MIM edge)
RISER_SLOTS = [(column, offset) for column in range(8) for offset in (3.0, 4.5)]
RISERS_UP = {net: RISER_SLOTS[i][0] * PITCH_X + RISER_SLOTS[i][1] for i, net in enumerate(
    ["tip", "bip", "tin", "bin", "dtip", "dtin", "dtqp", "dtqn", "tqp", "bqp", "tqn", "bqn"])}
RISERS_DOWN = {net: RISER_SLOTS[12 + i][0] * PITCH_X + RISER_SLOTS[12 + i][1] for i, net in enumerate(
    ["dbip", "dbin", "dbqp", "dbqn"])}


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.vias = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, cell, name, x0, y0, x1, y1):
        cell.shapes(self.layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hline(self, cell, name, x0, x1, y, width):
        self.box(cell, name, x0, y - width / 2, x1, y + width / 2)

    def vline(self, cell, name, x, y0, y1, width):
        self.box(cell, name, x - width / 2, y0, x + width / 2, y1)

    def label(self, cell, name, text, x, y):
        cell.shapes(self.layer(name, LABEL_DATATYPE)).insert(pya.DText(text, pya.DTrans(x, y)))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1, rotation=0):
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            self.vias[key] = self.layout.create_cell("via_stack", "SG13_dev", {
                "b_layer": bottom, "t_layer": top,
                "vn_columns": columns, "vn_rows": rows,
                "vt1_columns": 1, "vt1_rows": 1}).cell_index()
        cell.insert(pya.DCellInstArray(self.vias[key], pya.DTrans(rotation, False, x, y)))

    def pcell(self, cell, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


# ---------------------------------------------------------------------------
# Array geometry
# ---------------------------------------------------------------------------
HALF = (len(ARRAY_MAP[0]) - 2) // 2


def unit_origin(column, row):
    """MIM lower-left of a unit; column and row count real units from 0."""
    return column * PITCH_X, row * PITCH_Y


def row_kind(row):
    letters = ARRAY_MAP[len(ARRAY_MAP) - 2 - row][1:-1]
    return "I" if "I" in letters else "E" if "E" in letters else "P" if "A" in letters else "N"


def integrating(row):
    return row_kind(row) in ("P", "N")


def row_nets(row):
    return [net for net in ROW_TRACKS[row_kind(row)] if net and net != "vss"]


def track_y(row, net):
    return row * PITCH_Y + TRACK_Y[ROW_TRACKS[row_kind(row)].index(net)]


# In the integrating rows a track runs from its spine to the last unit it
# serves on that side. Each net crosses the whole row in one row only, the
# one where its units sit nearest the middle, as a track's capacitance is
# set by its length.
def crossing_rows():
    """The one integrating row in which each net runs the full width."""
    rows = len(ARRAY_MAP) - 2
    chosen = {}
    for net in INTEGRATING:
        best = None
        for row in range(rows):
            if net not in row_nets(row):
                continue
            inner = max(column for column, _ in unit_taps(row, net) if column < HALF)
            if best is None or inner > best[0]:
                best = (inner, row)
        chosen[net] = best[1]
    return chosen


def unit_taps(row, net):
    """(column, x) of each unit in a row that a net's track joins."""
    letters = ARRAY_MAP[len(ARRAY_MAP) - 2 - row][1:-1]
    taps = []
    for column, letter in enumerate(letters):
        if letter == "x" or net not in PLATES[letter]:
            continue
        offset = DROP_X if PLATES[letter][0] == net else UNIT / 2
        taps.append((column, column * PITCH_X + offset))
    return taps


def track_pieces(row, net, spines):
    """x extents of a net's track in an integrating row."""
    x0, x1 = spines[net]
    if net not in row_nets(row):
        return []
    if crossing_rows()[net] == row:
        return [(x0 - 0.1, x1 + 0.1)]
    taps = unit_taps(row, net)
    inner_left = max(x for column, x in taps if column < HALF)
    inner_right = min(x for column, x in taps if column >= HALF)
    return [(x0 - 0.1, inner_left + 0.2), (inner_right - 0.2, x1 + 0.1)]


def shield_y(row):
    return [row * PITCH_Y + TRACK_Y[k] for k, net in enumerate(ROW_TRACKS[row_kind(row)]) if net == "vss"]


def real_units():
    rows = len(ARRAY_MAP) - 2
    for row in range(rows):
        letters = ARRAY_MAP[len(ARRAY_MAP) - 2 - row][1:-1]
        for column, letter in enumerate(letters):
            yield column, row, letter


def check_centroids():
    columns, rows = len(ARRAY_MAP[0]) - 2, len(ARRAY_MAP) - 2
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    sums = {}
    for column, row, letter in real_units():
        entry = sums.setdefault(letter, [0, 0, 0])
        entry[0] += column
        entry[1] += row
        entry[2] += 1
    worst = 0.0
    for letter in sorted(sums):
        sx, sy, count = sums[letter]
        dx, dy = sx / count - centre[0], sy / count - centre[1]
        worst = max(worst, abs(dx), abs(dy))
        print("centroid %s %-5s %2d units  offset %+.2f %+.2f pitch" % (letter, PLATES[letter][0], count, dx, dy))
    print("centroid check: worst offset %.2f pitch, %s" % (worst, "pass" if worst <= 0.5 else "FAIL"))
    return worst <= 0.5


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
def draw_array(drawing, spines):
    """The 80 units and the dummy ring, with their tracks and risers.

    spines: x of each integrating net's vertical line, left and right.
    """
    layout = drawing.layout
    cell = layout.create_cell("cint1_array")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % UNIT, "l": "%gu" % UNIT}).cell_index()
    columns, rows = len(ARRAY_MAP[0]) - 2, len(ARRAY_MAP) - 2
    stub_half = 0.82

    # units and plates
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            x, y = unit_origin(column, row)
            cell.insert(pya.DCellInstArray(unit, pya.DTrans(x, y)))
            letter = ARRAY_MAP[len(ARRAY_MAP) - 2 - row][column + 1]
            drop_x, drop_y = x + DROP_X, y + DROP_Y
            drawing.box(cell, "TopMetal1", drop_x - stub_half, y + UNIT - TOP_IN - 1.0, drop_x + stub_half, drop_y)
            if letter == "x":
                # dummy: its top plate drops onto its own bottom plate
                drawing.via(cell, "Metal5", "TopMetal1", drop_x, drop_y)
                drawing.box(cell, "Metal5", drop_x - 0.31, y + UNIT, drop_x + 0.31, drop_y)
                continue
            top, bottom = PLATES[letter]
            drawing.via(cell, "Metal3", "TopMetal1", drop_x, drop_y)
            drawing.box(cell, "Metal4", drop_x - 0.2, drop_y - 0.2, drop_x + 0.2, drop_y + 0.2)
            drawing.vline(cell, "Metal3", drop_x, track_y(row, top) - 0.1, drop_y, TRACK_W)
            drawing.via(cell, "Metal3", "Metal4", drop_x, track_y(row, top))
            drawing.via(cell, "Metal4", "Metal5", x + UNIT / 2, track_y(row, bottom))

    # dummy ring joined into one vss plate
    left, low = unit_origin(-1, -1)
    right, high = unit_origin(columns, rows)
    right += UNIT
    high += UNIT
    for y in (low, high - UNIT):
        drawing.box(cell, "Metal5", left - PLATE, y - PLATE, right + PLATE, y + UNIT + PLATE)
    for x in (left, right - UNIT):
        drawing.box(cell, "Metal5", x - PLATE, low - PLATE, x + UNIT + PLATE, high + PLATE)

    # row tracks, the integrating ones out to their spines
    first, last = unit_origin(0, 0)[0] - 0.2, unit_origin(columns - 1, 0)[0] + UNIT + 0.2
    ties = (left + UNIT / 2, right - UNIT / 2)
    for row in range(rows):
        if integrating(row):
            for net in row_nets(row):
                y = track_y(row, net)
                for x0, x1 in track_pieces(row, net, spines):
                    drawing.hline(cell, "Metal4", x0, x1, y, ROW_TRACK_W)
                drawing.via(cell, "Metal3", "Metal4", spines[net][0], y, rotation=1)
                drawing.via(cell, "Metal3", "Metal4", spines[net][1], y, rotation=1)
        else:
            for net in row_nets(row):
                drawing.hline(cell, "Metal4", first, last, track_y(row, net), ROW_TRACK_W)
        for y in shield_y(row):
            drawing.hline(cell, "Metal4", ties[0] - 0.3, ties[1] + 0.3, y, ROW_TRACK_W)
            for x in ties:
                drawing.via(cell, "Metal4", "Metal5", x, y)

    # risers of the centre rows
    for nets, up in ((RISERS_UP, True), (RISERS_DOWN, False)):
        for net, x in nets.items():
            ys = [track_y(row, net) for row in range(rows) if net in ROW_TRACKS.get(row_kind(row), [])]
            for y in ys:
                drawing.via(cell, "Metal3", "Metal4", x, y)
            y0, y1 = (min(ys) - 0.15, high + PLATE) if up else (low - PLATE, max(ys) + 0.15)
            drawing.vline(cell, "Metal3", x, y0, y1, TRACK_W)

    return cell


def array_edges():
    """Outer edges of the array's Metal5 (left, bottom, right, top)."""
    columns, rows = len(ARRAY_MAP[0]) - 2, len(ARRAY_MAP) - 2
    left, low = unit_origin(-1, -1)
    right, high = unit_origin(columns, rows)
    return left - PLATE, low - PLATE, right + UNIT + PLATE, high + UNIT + PLATE


# ---------------------------------------------------------------------------
# Switch netlists
# ---------------------------------------------------------------------------
def read_devices(name, sizes=None):
    """MOS lines of one subcircuit in circuits/NAME.spice: (name, d, g, s, kind, w)."""
    devices = []
    with open(os.path.join(ROOT, "circuits", name + ".spice")) as spice:
        for line in spice:
            words = line.split()
            if len(words) < 7 or not words[5].startswith("sg13_lv_"):
                continue
            width = words[6].split("=")[1]
            width = (sizes or {}).get(width.strip("{}"), width)
            devices.append((words[0], words[1], words[2], words[3], words[5][8], float(width.rstrip("u"))))
    return devices


def switch_groups():
    """Devices of cint_sw and refdac_sw sorted into the four switch banks."""
    network = read_devices("cint_sw", {"wn": "8u", "wp": "8u"})
    dac = []
    for name, drain, gate, source, kind, width in read_devices("refdac_sw"):
        rename = lambda net: "d" + net if net[:2] in ("ti", "tq", "bi", "bq") else net
        dac.append((name + "d", rename(drain), gate, rename(source), kind, width))
    pair = lambda device, modes: device[0][:3] in ("xna", "xnb") and device[0][3] in modes
    # virtual-ground switches at the column ends next to the top bank
    top_plate = lambda device: device[0].endswith("g")
    left = sorted((device for device in network if pair(device, "02")), key=lambda device: not top_plate(device))
    right = sorted((device for device in network if pair(device, "13")), key=top_plate)

    # top bank: each amplifier's top-plate switches at its own end
    top = [device for device in network if not pair(device, "0123")]
    top += [device for device in dac if device[0][:3] in ("xnv", "xns")]
    to_i = [device for device in top if device[0][:3] == "xnv" and device[3] in ("gip", "gin")]
    to_q = [device for device in top if device[0][:3] == "xnv" and device[3] in ("gqp", "gqn")]
    rest = [device for device in top if device not in to_i + to_q]
    top = to_i + sorted(rest, key=lambda device: device[4]) + to_q
    bottom = sorted((device for device in dac if device[0][:3] not in ("xnv", "xns")), key=lambda device: device[4])
    return left, right, top, bottom


# ---------------------------------------------------------------------------
# Switch bank
# ---------------------------------------------------------------------------
# A bank is a line of devices with horizontal Metal3 rails above them, one per
# net, and a Metal2 stub from every terminal to its rail. Strips, gate stubs
# and taps all sit on one 0.51 um grid, so stubs never meet.
GRID       = 0.51
RAIL_PITCH = 0.46  # columns, where pads cross the rails
ROW_PITCH  = 0.42  # top and bottom banks
RAIL_W     = 0.2
STUB_W     = 0.2
TAP_EVERY  = 8
JUMPER_W   = 0.2


def fingers(width, longest=2.0, kind="n"):
    # A well over 3 um tall grows a generated nBuLay, which the ntap's own
    # breaks into slivers (NBL.a), so PMOS fingers stay at 2 um.
    if kind == "p":
        longest = min(longest, 2.0)
    count = max(1, int(round(width / longest)))
    return count, width / count


def draw_bank(drawing, name, devices, rails, span=None, longest=2.0, pitch=RAIL_PITCH, spans=None, needs=None):
    """Draw a bank cell. rails: nets bottom to top, which run the bank's length
    (span), or as far as spans gives for a net, or from their own stubs to
    the points in needs (bank x) where the parent joins them. Devices are
    drawn in the order given, in runs of one kind.

    Any other net gets a short rail over its own stubs, above those, and
    short rails share a track where they do not overlap. Returns the cell,
    the rails' y and the bank's (length, depth).
    """
    layout = drawing.layout
    cell = layout.create_cell(name)
    height = max(fingers(device[5], longest, device[4])[1] for device in devices)
    offsets = pitch if isinstance(pitch, list) else [pitch * k for k in range(len(rails))]
    step = RAIL_PITCH if isinstance(pitch, list) else pitch
    rail_y = {net: height + 1.2 + offset for net, offset in zip(rails, offsets)}
    stubs = []
    x = 0.0

    def tap(kind, x):
        if kind == "n":
            drawing.pcell(cell, "ptap1", {"w": "1u", "l": "1u"}, x, 0.0)
            stubs.append((x + 0.5, 0.5, "vss"))
        else:
            drawing.pcell(cell, "ntap1", {"w": "1u", "l": "1u"}, x, 0.0)
            stubs.append((x + 0.5, 0.5, "vdd"))
        return x + 1.0 + 2 * GRID - 0.15

    runs = []
    for device in devices:
        if runs and runs[-1][0] == device[4]:
            runs[-1][1].append(device)
        else:
            runs.append((device[4], [device]))
    # a later run starts without a tap, as the run before ends with one
    for run, (kind, group) in enumerate(runs):
        well_left = x
        for count, (_, drain, gate, source, _, width) in enumerate(group):
            if count % TAP_EVERY == 0 and (count or not run):
                x = tap(kind, x)
            number, finger = fingers(width, longest, kind)
            drawing.pcell(cell, "nmos" if kind == "n" else "pmos",
                          {"w": "%gu" % width, "l": "0.13u", "ng": str(number)}, x, 0.0)
            for strip in range(number + 1):
                stubs.append((x + 0.15 + GRID * strip, finger - 0.2, source if strip % 2 == 0 else drain))
            gate_x = x + 0.15 + GRID * (number + 1)
            drawing.box(cell, "GatPoly", x + 0.34, finger + 0.1, gate_x + 0.15, finger + 0.5)
            drawing.box(cell, "Cont", gate_x - 0.08, finger + 0.25, gate_x + 0.08, finger + 0.41)
            drawing.box(cell, "Metal1", gate_x - 0.15, finger + 0.18, gate_x + 0.15, finger + 0.48)
            stubs.append((gate_x, finger + 0.33, gate))
            x = gate_x + GRID - 0.15
        x = tap(kind, x + 0.4)
        if kind == "p":
            well_top = max(fingers(device[5], longest, "p")[1] for device in group)
            drawing.box(cell, "NWell", well_left - 0.31, -0.31, x - 0.6, max(well_top, 1.0) + 0.31)
        x += 1.5

    # short rails
    reach = {}
    for stub_x, _, net in stubs:
        if net not in rail_y:
            low, high = reach.get(net, (stub_x, stub_x))
            reach[net] = (min(low, stub_x), max(high, stub_x))
    ends = []
    local = {}
    for net, (low, high) in sorted(reach.items(), key=lambda item: item[1]):
        track = next((k for k, end in enumerate(ends) if end + 0.5 < low - 0.3), len(ends))
        if track == len(ends):
            ends.append(0.0)
        ends[track] = high + 0.3
        local[net] = (height + 1.2 + offsets[-1] + step * (track + 1), low - 0.3, high + 0.3)
    rail_y.update({net: y for net, (y, _, _) in local.items()})

    for stub_x, stub_y, net in stubs:
        drawing.via(cell, "Metal1", "Metal2", stub_x, stub_y)
        drawing.vline(cell, "Metal2", stub_x, stub_y - 0.1, rail_y[net] + 0.1, STUB_W)
        drawing.via(cell, "Metal2", "Metal3", stub_x, rail_y[net])

    # an open end (None) stops just past the rail's last stub
    reach = {}
    for net in rails:
        x0, x1 = (spans or {}).get(net, span if span else (-0.5, x))
        own = [stub_x for stub_x, _, stub_net in stubs if stub_net == net]
        if needs and net in needs:
            x0, x1 = min(own + needs[net]) - 0.3, max(own + needs[net]) + 0.3
        x0 = min(own) - 0.3 if x0 is None else min([x0] + [x - 0.3 for x in own])
        x1 = max(own) + 0.3 if x1 is None else max([x1] + [x + 0.3 for x in own])
        drawing.hline(cell, "Metal3", x0, x1, rail_y[net], RAIL_W)
        reach[net] = (x0, x1)
    for net, (y, low, high) in local.items():
        drawing.hline(cell, "Metal3", low, high, y, RAIL_W)
    return cell, rail_y, (x - 1.5, max(rail_y.values())), reach


class Placed:
    """A bank placed in the parent, with its rails in parent coordinates."""

    def __init__(self, parent, cell, rail_y, trans, reach=None):
        parent.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.rail_y, self.trans, self.reach = rail_y, trans, reach or {}

    def ends(self, net):
        """Parent points at both ends of a rail."""
        return [self.point(net, along) for along in self.reach[net]]

    def point(self, net, along):
        """Parent point on a rail, along being the bank's own x."""
        return self.trans * pya.DPoint(along, self.rail_y[net])

    def across(self, net):
        """Rail position across its length: x for a column, y for a row."""
        point = self.point(net, 0.0)
        return point.x if self.trans.rot % 2 else point.y


# ---------------------------------------------------------------------------
# Array with its switch banks
# ---------------------------------------------------------------------------
# vss shield rails part the virtual grounds from the swap enables, from each
# other and from the outputs. Only the enables and vss reach down to the
# channel below the bottom bank. The plate spines, the column's last rails,
# lie under the dummy column's vss plate, spread over its width. The plus
# spines stand apart from the minus ones, with a vss spine between them that
# is tied to every row shield it crosses.
SHIELDS = ["shield%d" % k for k in range(1, 6)]
SPINES = ["apg", "bpg", "apo", "bpo", "spine_shield", "ang", "bng", "ano", "bno"]
LEFT_RAILS = ["vss", "ca0", "ca2", "cb0", "cb2", "shield1", "gip", "shield2", "gin", "shield3",
              "oip", "shield4", "oin", "shield5"] + SPINES
RIGHT_RAILS = ["vss", "ca1", "ca3", "cb1", "cb3", "shield1", "gqp", "shield2", "gqn", "shield3",
               "oqp", "shield4", "oqn", "shield5"] + SPINES
SPINE_IN = 0.3
# spine offsets from the last column shield
SPINE_AT = [1.1, 1.8, 2.5, 3.2, 4.0, 4.8, 5.5, 6.2, 6.9]
COLUMN_PITCH = [RAIL_PITCH * k for k in range(len(LEFT_RAILS) - len(SPINES))]
COLUMN_PITCH += [COLUMN_PITCH[-1] + offset for offset in SPINE_AT]
FLOOR_NETS = ["vss", "ca0", "ca1", "ca2", "ca3", "cb0", "cb1", "cb2", "cb3"]
# Nets that leave a row sideways are never neighbours, for the pads. Each
# virtual ground lies between top-plate rails of its own amplifier, which
# follow it during phi and sit at vocm while sampling, and vocm, vss and vdd
# part these from the inputs and from the other amplifier's rails. vocm
# and vrefn also part the I from the Q bottom plates.
TOP_RAILS = ["sbot", "vip", "sbotb", "vin", "phib", "vqp", "phi", "vqn", "stop",
             "bip", "bin", "vocm", "bqp", "bqn", "vdd", "tip", "gip", "tin", "gin", "dtip", "dtin",
             "vss", "dtqp", "dtqn", "tqp", "gqp", "tqn", "gqn"]
BOTTOM_RAILS = ["vss", "vdd", "di", "dib", "vrefp", "dq", "dqb", "phi_late", "phib_late",
                "sbot", "sbotb", "dbip", "dbin", "vrefn", "dbqp", "dbqn"]
# nets a column rail hands to the top or bottom bank
TOP_FROM_LEFT = ["gip", "gin"]
TOP_FROM_RIGHT = ["gqp", "gqn"]
BOTTOM_FROM_LEFT = ["vss"]
# Metal2 lines under the array, right of the bottom bank, from below it up
# to the top bank or into it
PASSING = ["phi", "phib", "stop", "sbot", "sbotb", "vocm", "vdd", "phib_late", "phi_late"]
PASSING_PITCH = 0.6
BANK_GAP = 0.6
# The columns and amplifiers sit above the array's middle, so that the
# virtual-ground rails to the top bank stay short.
RISE = 30.0
LONGEST = {"left": 4.0, "right": 4.0, "top": 4.0, "bottom": 2.0}
GAP = 1.0


def bank_size(drawing, devices, rails, longest, pitch):
    """Rail positions, length and depth of a bank, from a throw-away drawing."""
    scratch = Drawing(pya.Layout())
    scratch.layout.dbu = drawing.layout.dbu
    return draw_bank(scratch, "scratch", devices, rails, None, longest, pitch)[1:3]


def draw_core(drawing, floor=None):
    """The array, its four switch banks and the wiring between them.

    Column rails and the lines under the array reach down to floor (y), or
    just below the bottom bank. Returns the cell, the banks keyed left,
    right, top and bottom, and the lower ends of the lines under the array.
    """
    layout = drawing.layout
    core = layout.create_cell("cint1_core")
    left, low, right, high = array_edges()
    groups = dict(zip(("left", "right", "top", "bottom"), switch_groups()))
    rails = {"left": LEFT_RAILS, "right": RIGHT_RAILS, "top": TOP_RAILS, "bottom": BOTTOM_RAILS}
    pitch = {"left": COLUMN_PITCH, "right": COLUMN_PITCH, "top": ROW_PITCH, "bottom": ROW_PITCH}
    sizes = {side: bank_size(drawing, groups[side], rails[side], LONGEST[side], pitch[side]) for side in groups}
    length = {side: sizes[side][1][0] for side in groups}
    depth = {side: sizes[side][1][1] for side in groups}

    # columns placed so that their last rails fall under the dummy columns
    dummy = UNIT + 2 * PLATE
    left_x = left + dummy - SPINE_IN - sizes["left"][0][LEFT_RAILS[-1]]
    right_x = right - dummy + SPINE_IN + sizes["right"][0][RIGHT_RAILS[-1]]
    spines = {net: (left_x + sizes["left"][0][net], right_x - sizes["right"][0][net]) for net in INTEGRATING}
    array = draw_array(drawing, spines)
    core.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans()))

    # rows above and below, the lines under the array clear of the spines
    for side in ("top", "bottom"):
        assert length[side] < right - left - 1.0, "%s bank longer than the array" % side
    top_y = high + BANK_GAP + depth["top"]
    bottom_y = low - BANK_GAP - depth["bottom"]
    top_x = (left + right) / 2 - length["top"] / 2
    clear = right - dummy - 0.6 - 1.2 - PASSING_PITCH * (len(PASSING) - 1) - length["bottom"]
    bottom_x = min((left + right) / 2 - length["bottom"] / 2, clear)
    row_span = (left + 0.5, right - 0.5)

    # row rails end at the last point that joins them
    origin = {"top": top_x, "bottom": bottom_x}
    needs = {"top": {}, "bottom": {}}
    joins = [("top", net, x) for net, x in RISERS_UP.items()]
    joins += [("bottom", net, x) for net, x in RISERS_DOWN.items()]
    joins += [("top", net, row_span[0] + 0.3) for net in TOP_FROM_LEFT]
    joins += [("top", net, row_span[1] - 0.3) for net in TOP_FROM_RIGHT]
    joins += [("bottom", net, row_span[0] + 0.3) for net in BOTTOM_FROM_LEFT]
    joins += [(side, net, left + 0.8) for side, nets in EDGE_PORTS.items() for net in nets]
    joins += [("top", "vss", row_span[0] + 1.0)]
    for i, net in enumerate(PASSING):
        x = bottom_x + length["bottom"] + 1.2 + PASSING_PITCH * i
        joins += [(side, net, x) for side in ("top", "bottom") if net in rails[side]]
    for side, net, x in joins:
        needs[side].setdefault(net, []).append(x - origin[side])

    cell, rail_y, _, _ = draw_bank(drawing, "cint1_top", groups["top"], rails["top"],
                                   (row_span[0] - top_x, row_span[1] - top_x), LONGEST["top"], ROW_PITCH,
                                   needs=needs["top"])
    top = Placed(core, cell, rail_y, pya.DTrans(pya.DTrans.M0, top_x, top_y))
    cell, rail_y, _, _ = draw_bank(drawing, "cint1_bottom", groups["bottom"], rails["bottom"],
                                   (row_span[0] - bottom_x, row_span[1] - bottom_x), LONGEST["bottom"], ROW_PITCH,
                                   needs=needs["bottom"])
    bottom = Placed(core, cell, rail_y, pya.DTrans(bottom_x, bottom_y))

    # columns beside
    lowest = bottom.across(rails["bottom"][0]) - 1.0 if floor is None else floor
    column_low = lowest
    column_high = top.across(rails["top"][0]) + 0.5
    middle = (low + high) / 2 + RISE
    rows = len(ARRAY_MAP) - 2
    served = {net: [track_y(row, net) for row in range(rows) if net in row_nets(row)] for net in INTEGRATING}
    reach = {net: (min(ys) - 0.15, max(ys) + 0.15) for net, ys in served.items()}
    shields = [y for row in range(rows) for y in shield_y(row)]
    reach["spine_shield"] = (min(shields) - 0.15, max(high_y for _, high_y in reach.values()))
    grounds = {"left": ["gip", "gin"], "right": ["gqp", "gqn"]}
    outputs = {"left": ["oip", "oin"], "right": ["oqp", "oqn"]}

    dy = middle + length["left"] / 2
    spans = {net: (dy - column_high, dy - low) for net in rails["left"] if net not in FLOOR_NETS}
    spans.update({net: (dy - high_y, dy - low_y) for net, (low_y, high_y) in reach.items()})
    spans.update({net: (dy - top.across(net) - 0.3, None) for net in grounds["left"]})
    spans.update({net: (None, None) for net in outputs["left"]})
    cell, rail_y, _, ends = draw_bank(drawing, "cint1_left", groups["left"], rails["left"],
                                      (dy - column_high, dy - column_low), LONGEST["left"], COLUMN_PITCH, spans)
    west = Placed(core, cell, rail_y, pya.DTrans(3, False, left_x, dy), ends)
    dy = middle - length["right"] / 2
    spans = {net: (low - dy, column_high - dy) for net in rails["right"] if net not in FLOOR_NETS}
    spans.update({net: (low_y - dy, high_y - dy) for net, (low_y, high_y) in reach.items()})
    spans.update({net: (None, top.across(net) + 0.3 - dy) for net in grounds["right"]})
    spans.update({net: (None, None) for net in outputs["right"]})
    cell, rail_y, _, ends = draw_bank(drawing, "cint1_right", groups["right"], rails["right"],
                                      (column_low - dy, column_high - dy), LONGEST["right"], COLUMN_PITCH, spans)
    east = Placed(core, cell, rail_y, pya.DTrans(1, False, right_x, dy), ends)
    for column in (west, east):
        for net, (x0, x1) in spines.items():
            assert abs(column.across(net) - (x0 if column is west else x1)) < 1e-6, "spine off its rail"
        for y in shields:
            drawing.via(core, "Metal3", "Metal4", column.across("spine_shield"), y, rotation=1)

    # risers into the rows
    for risers, row, edge in ((RISERS_UP, top, high), (RISERS_DOWN, bottom, low)):
        for net, x in risers.items():
            y = row.across(net)
            drawing.via(core, "Metal3", "Metal4", x, edge - 0.3 if edge == high else edge + 0.3)
            drawing.vline(core, "Metal4", x, edge - 0.45 if edge == high else y - 0.15,
                          y + 0.15 if edge == high else edge + 0.45, TRACK_W)
            drawing.via(core, "Metal3", "Metal4", x, y)

    # rows to columns
    for row, column, nets, end in ((top, west, TOP_FROM_LEFT, row_span[0]), (top, east, TOP_FROM_RIGHT, row_span[1]),
                                   (bottom, west, BOTTOM_FROM_LEFT, row_span[0])):
        for net in nets:
            y, x = row.across(net), column.across(net)
            inner = end + (0.3 if end == row_span[0] else -0.3)
            drawing.hline(core, "Metal4", x, inner, y, JUMPER_W)
            drawing.via(core, "Metal3", "Metal4", inner, y)
            drawing.via(core, "Metal3", "Metal4", x, y, rotation=1)

    # phase lines and supplies under the array, right of the bottom bank
    passing = {}
    for i, net in enumerate(PASSING):
        x = bottom_x + length["bottom"] + 1.2 + PASSING_PITCH * i
        assert x < right - PLATE - 0.5, "lines under the array run out of room"
        upper = bottom.across(net) + 0.1 if net in rails["bottom"] else None
        if net in rails["top"]:
            upper = high - 0.15
            drawing.via(core, "Metal2", "Metal4", x, high - 0.3)
            drawing.box(core, "Metal3", x - 0.15, high - 0.55, x + 0.15, high - 0.05)
            drawing.vline(core, "Metal4", x, high - 0.45, top.across(net) + 0.15, TRACK_W)
            drawing.via(core, "Metal3", "Metal4", x, top.across(net))
        drawing.vline(core, "Metal2", x, lowest, upper, JUMPER_W)
        if net in rails["bottom"]:
            drawing.via(core, "Metal2", "Metal3", x, bottom.across(net))
        passing[net] = pya.DPoint(x, lowest)

    # dummy ring and column shields to vss, in the top and bottom dummy rows
    for ring_y in (low + PLATE + UNIT / 2, high - PLATE - UNIT / 2):
        for column, edge in ((west, left), (east, right)):
            x = column.across("vss")
            inner = edge + (PLATE + 1.0 if edge == left else -PLATE - 1.0)
            drawing.hline(core, "Metal4", x, inner, ring_y, TRACK_W)
            drawing.via(core, "Metal3", "Metal4", x, ring_y, rotation=1)
            for shield in SHIELDS:
                drawing.via(core, "Metal3", "Metal4", column.across(shield), ring_y, rotation=1)
            drawing.via(core, "Metal4", "Metal5", inner, ring_y)

    # top bank's vss down to the ring
    x = row_span[0] + 1.0
    drawing.vline(core, "Metal4", x, high - 1.15, top.across("vss") + 0.15, TRACK_W)
    drawing.via(core, "Metal3", "Metal4", x, top.across("vss"))
    drawing.via(core, "Metal4", "Metal5", x, high - 1.0)

    return core, {"left": west, "right": east, "top": top, "bottom": bottom}, passing


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
# Channel of Metal3 tracks between the driver row and the bottom bank. A
# track runs from its driver pin to a line under the array, or to the end of
# the channel, where a Metal4 leg crosses the column rails.
CHANNEL_PITCH = 0.46
CHANNEL_TO_LEFT = ["ca0", "ca2", "cb0", "cb2"]
CHANNEL_TO_RIGHT = ["ca1", "ca3", "cb1", "cb3"]
CHANNEL_TO_BOTH = ["rst", "rstb"]
# Metal4 lines over the driver row, feeding both amplifiers (row offset)
BIAS_LINES = {"vss": 1.9, "vtgn": 2.8, "vtgp": 3.5, "vocm": 4.2, "vdd": 5.68}
AMP_GAP = 0.6
DRIVER_INPUTS = ["hold", "st0", "st1", "st2", "st3", "phi_int", "samp_top", "samp_bot"]
# ports taken out to the west edge on Metal4
EDGE_PORTS = {"top": ["vip", "vin", "vqp", "vqn"], "bottom": ["vrefp", "vrefn", "di", "dib", "dq", "dqb"]}


def load(name):
    """Another block's layout script, as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "layout", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pins(cell):
    """Label text to position, in um, for the labels in a cell's own shapes."""
    found = {}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text_dpos
                found.setdefault(shape.text_string, []).append((info.layer, pya.DPoint(position.x, position.y)))
    return found


def pack(spans, gap=0.6):
    """Track index per net, nets on one track never closer than gap."""
    ends, track = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        index = next((k for k, end in enumerate(ends) if end + gap < low), len(ends))
        if index == len(ends):
            ends.append(0.0)
        ends[index] = high
        track[net] = index
    return track


def build():
    layout = pya.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout)
    check_centroids()
    top = layout.create_cell("cint1")
    amplifier = load("ringamp").draw(layout)
    driver = load("cint_drive").draw(layout)
    amp_pins, driver_pins = pins(amplifier), pins(driver)
    amp_box, driver_box = amplifier.dbbox(), driver.dbbox()
    pin = lambda found, net: found[net][0][1]

    # core, first drawn to find its extent
    scratch = Drawing(pya.Layout())
    scratch.layout.dbu = layout.dbu
    probe, banks, passing = draw_core(scratch)
    core_box = probe.dbbox()
    channel_top = core_box.bottom - 0.6

    # driver row, with its outputs under their lines
    row_x = -2.0 - driver_box.left
    outputs = {net: pin(driver_pins, net).x + row_x for net in driver_pins
               if pin(driver_pins, net).y > driver_box.height() / 2 and net not in ("vdd", "vss")}
    west_end, east_end = array_edges()[0] + 0.3, array_edges()[2] - 0.3
    assert max(outputs.values()) < min(point.x for point in passing.values()) - 0.6, "driver row too long"
    spans = {}
    for net, x in outputs.items():
        if net in CHANNEL_TO_LEFT:
            spans[net] = (west_end, x)
        elif net in CHANNEL_TO_RIGHT:
            spans[net] = (x, east_end)
        elif net in CHANNEL_TO_BOTH:
            spans[net] = (west_end, east_end)
        else:
            spans[net] = (min(x, passing[net].x), max(x, passing[net].x))
    tracks = pack(spans)
    track_y = {net: channel_top - CHANNEL_PITCH * k for net, k in tracks.items()}
    floor = min(track_y.values()) - 0.3
    row_y = floor - 0.6 - driver_box.height() - driver_box.bottom

    # core again, its lines reaching the channel
    core, banks, passing = draw_core(drawing, floor)
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    top.insert(pya.DCellInstArray(driver.cell_index(), pya.DTrans(row_x, row_y)))

    # amplifiers beside the columns, I unmirrored on the west
    amp_y = (array_edges()[1] + array_edges()[3]) / 2 + RISE - amp_box.height() / 2
    west_x = core_box.left - AMP_GAP - amp_box.right
    east_x = core_box.right + AMP_GAP + amp_box.right
    amps = [(pya.DTrans(west_x, amp_y), banks["left"], {"inp": "gip", "inn": "gin", "outp": "oip", "outn": "oin"}),
            (pya.DTrans(pya.DTrans.M90, east_x, amp_y), banks["right"],
             {"inp": "gqp", "inn": "gqn", "outp": "oqp", "outn": "oqn"})]
    for trans, column, nets in amps:
        top.insert(pya.DCellInstArray(amplifier.cell_index(), trans))
        for amp_net, net in nets.items():
            point = trans * pin(amp_pins, amp_net)
            rail = column.across(net)
            drawing.via(top, "Metal3", "Metal4", point.x, point.y)
            drawing.hline(top, "Metal4", point.x, rail, point.y, JUMPER_W)
            drawing.via(top, "Metal3", "Metal4", rail, point.y)
            reach = sorted(end.y for end in column.ends(net))
            if not reach[0] < point.y < reach[1]:
                drawing.vline(top, "Metal3", rail, min(reach[0], point.y - 0.15), max(reach[1], point.y + 0.15), RAIL_W)
            if amp_net.startswith("out"):
                drawing.label(top, "Metal4", net, (point.x + rail) / 2, point.y)

    def up_to_pin(net, trans, y):
        """Metal3 from a line at y up to an amplifier pin on its lower edge.

        A pin on Metal4 is met by a short Metal4 stub, so that no via of
        ours lands next to the amplifier's own via under the pin.
        """
        layer, point = amp_pins[net][0]
        point = trans * point
        end = point.y
        if layer == LAYERS["Metal4"][0]:
            end = point.y - 0.6
            drawing.vline(top, "Metal4", point.x, end - 0.15, point.y + 0.1, JUMPER_W)
        drawing.vline(top, "Metal3", point.x, y - 0.15, end + 0.1, JUMPER_W)
        drawing.via(top, "Metal3", "Metal4", point.x, end)

    # channel
    for net, y in track_y.items():
        x = outputs[net]
        low, high = spans[net]
        drawing.hline(top, "Metal3", low - 0.15, high + 0.15, y, RAIL_W)
        drawing.vline(top, "Metal2", x, row_y + driver_box.top - 0.2, y + 0.1, JUMPER_W)
        drawing.via(top, "Metal2", "Metal3", x, y)
        if net in passing:
            drawing.via(top, "Metal2", "Metal3", passing[net].x, y)
            continue
        legs = []
        if net in CHANNEL_TO_LEFT:
            legs.append((low, banks["left"].across(net)))
        if net in CHANNEL_TO_RIGHT:
            legs.append((high, banks["right"].across(net)))
        for end, rail in legs:
            drawing.via(top, "Metal3", "Metal4", end, y)
            drawing.hline(top, "Metal4", end, rail, y, JUMPER_W)
            drawing.via(top, "Metal3", "Metal4", rail, y, rotation=1)
        if net in CHANNEL_TO_BOTH:
            for end, (trans, _, _) in ((low, amps[0]), (high, amps[1])):
                trunk = trans * pin(amp_pins, net)
                drawing.via(top, "Metal3", "Metal4", end, y)
                drawing.hline(top, "Metal4", end, trunk.x, y, JUMPER_W)
                drawing.via(top, "Metal3", "Metal4", trunk.x, y)
                up_to_pin(net, trans, y)

    # supplies and biases over the driver row
    amp_nets = {"vss": "vss", "vtgn": "vtgn", "vtgp": "vtgp", "vocm": "vcm", "vdd": "vdd"}
    ends = [(trans * pin(amp_pins, "vcm")).x for trans, _, _ in amps]
    for net, offset in BIAS_LINES.items():
        y = row_y + offset
        drawing.hline(top, "Metal4", min(ends) - 0.3, max(ends) + 0.3, y, TRACK_W)
        drawing.label(top, "Metal4", net, min(ends) + 8.0, y)
        for trans, _, _ in amps:
            trunk = trans * pin(amp_pins, amp_nets[net])
            drawing.via(top, "Metal3", "Metal4", trunk.x, y, rotation=1)
            up_to_pin(amp_nets[net], trans, y)
        if net in passing:
            x = passing[net].x
            drawing.vline(top, "Metal2", x, y - 0.1, floor + 0.1, JUMPER_W)
            drawing.via(top, "Metal2", "Metal4", x, y)
            drawing.box(top, "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    for net in ("vss", "vdd"):
        y = row_y + BIAS_LINES[net]
        x = row_x + driver_box.left - 0.9
        drawing.hline(top, "Metal1", x - 0.2, row_x + driver_box.left + 0.4, y, 0.44)
        drawing.via(top, "Metal1", "Metal4", x, y)
        for name in ("Metal2", "Metal3"):
            drawing.box(top, name, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    for column in (banks["left"], banks["right"]):
        x = column.across("vss")
        y = row_y + BIAS_LINES["vss"]
        drawing.vline(top, "Metal3", x, y - 0.15, floor + 0.1, JUMPER_W)
        drawing.via(top, "Metal3", "Metal4", x, y, rotation=1)

    # ports
    for net in DRIVER_INPUTS:
        point = pin(driver_pins, net)
        x, y = point.x + row_x, point.y + row_y
        drawing.box(top, "Metal2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.label(top, "Metal2", net, x, y)
    edge = west_x + amp_box.left
    for side, nets in EDGE_PORTS.items():
        for net in nets:
            y = banks[side].across(net)
            inner = array_edges()[0] + 0.8
            drawing.via(top, "Metal3", "Metal4", inner, y)
            drawing.hline(top, "Metal4", edge, inner, y, JUMPER_W)
            drawing.label(top, "Metal4", net, edge + 0.2, y)

    return layout, top


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
if __name__ == "__main__":
    layout, top = build()
    box = top.dbbox()
    for net, places in sorted(pins(top).items()):
        for number, point in places:
            print("port %-9s layer %3d/25  x %8.2f  y %8.2f" % (net, number, point.x - box.left, point.y - box.bottom))
    print("cint1 size %.2f x %.2f um" % (box.width(), box.height()))
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "cint1.gds"))
