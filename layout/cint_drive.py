# ---------------------------------------------------------------------------
# cint_drive.py    switch drivers and DAC delay chain of cint1
# ---------------------------------------------------------------------------
import os
import pya

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB      = "SG13_dev"
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PIN    = (8, 2)
LABEL  = 25

WIRE      = 0.2       # Metal2 and Metal3 width
PITCH     = 0.42      # track pitch
ROW_H     = 3.78      # kit row height
ROW_Y     = 1.9       # row origin above the bottom edge
BOTTOM_Y0 = 0.4       # lowest bottom track
TOP_Y0    = ROW_Y + ROW_H + 0.6

# ---------------------------------------------------------------------------
# Row, west to east
# ---------------------------------------------------------------------------
# (instance, kit cell, pin nets). The fill cell carries the Metal2 jumpers
# that take conn and reset under the row to the NOR inputs, because a
# nor2_1 has B right below Y.
ROW = [
    ("xholdn", "inv_1",   {"A": "hold",     "Y": "holdn"}),
    ("xconn",  "nor2_1",  {"A": "holdn",    "B": "reset",   "Y": "conn"}),
    ("xjump",  "fill_2",  {}),
    ("xreset", "nor2_1",  {"A": "hold",     "B": "conn",    "Y": "reset"}),
    ("xrst",   "buf_2",   {"A": "reset",    "X": "rst"}),
    ("xrstb",  "inv_2",   {"A": "reset",    "Y": "rstb"}),
    ("xsel0",  "nand2_1", {"A": "conn",     "B": "st0",     "Y": "sel0"}),
    ("xca0",   "inv_1",   {"A": "sel0",     "Y": "ca0"}),
    ("xcb1",   "inv_1",   {"A": "sel0",     "Y": "cb1"}),
    ("xsel1",  "nand2_1", {"A": "conn",     "B": "st1",     "Y": "sel1"}),
    ("xca1",   "inv_1",   {"A": "sel1",     "Y": "ca1"}),
    ("xcb2",   "inv_1",   {"A": "sel1",     "Y": "cb2"}),
    ("xsel2",  "nand2_1", {"A": "conn",     "B": "st2",     "Y": "sel2"}),
    ("xca2",   "inv_1",   {"A": "sel2",     "Y": "ca2"}),
    ("xcb3",   "inv_1",   {"A": "sel2",     "Y": "cb3"}),
    ("xsel3",  "nand2_1", {"A": "conn",     "B": "st3",     "Y": "sel3"}),
    ("xca3",   "inv_1",   {"A": "sel3",     "Y": "ca3"}),
    ("xcb0",   "inv_1",   {"A": "sel3",     "Y": "cb0"}),
    ("xphig",  "nand2_2", {"A": "phi_int",  "B": "conn",    "Y": "phig"}),
    ("xphi",   "inv_4",   {"A": "phig",     "Y": "phi"}),
    ("xphib",  "buf_4",   {"A": "phig",     "X": "phib"}),
    ("xdl1",   "inv_1",   {"A": "phib",     "Y": "phi_mid"}),
    ("xdl2",   "inv_1",   {"A": "phi_mid",  "Y": "phib_late"}),
    ("xdl3",   "inv_1",   {"A": "phib_late", "Y": "phi_late"}),
    ("xstop",  "buf_2",   {"A": "samp_top", "X": "stop"}),
    ("xsbot",  "buf_4",   {"A": "samp_bot", "X": "sbot"}),
    ("xsbotb", "inv_4",   {"A": "samp_bot", "Y": "sbotb"}),
]
JUMPERS = {"conn": 0.24, "reset": 0.72}     # x inside xjump

INPUTS  = ["hold", "st0", "st1", "st2", "st3", "phi_int", "samp_top", "samp_bot"]
OUTPUTS = ["rst", "rstb", "ca0", "ca1", "ca2", "ca3", "cb0", "cb1", "cb2", "cb3",
           "phi", "phib", "stop", "sbot", "sbotb", "phib_late", "phi_late"]

# Tracks by index, nets sharing one index never overlap in x
TOP_TRACKS = {
    "conn": 0,
    "holdn": 1, "reset": 1, "sel0": 1, "sel1": 1, "sel2": 1, "sel3": 1, "phig": 1, "phi_mid": 1,
    "phib": 2, "phib_late": 2,
}
BOTTOM_TRACKS = {"hold": 0, "samp_bot": 0, "conn": 1, "reset": 2}
DOWN = {("xconn", "B"), ("xreset", "B")}    # inner nets fed from below

TOP_EDGE = TOP_Y0 + (max(TOP_TRACKS.values()) + 1) * PITCH + 0.2


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


def kit_cells(layout, names):
    """Copy the kit's cells into layout once; returns {name: cell}."""
    library = pya.Layout()
    library.read(STDCELLS)
    cells = {}
    for name in names:
        full = "sg13g2_" + name
        if layout.has_cell(full):
            cells[name] = layout.cell(full)
            continue
        cell = layout.create_cell(full)
        cell.copy_tree(library.cell(full))
        cells[name] = cell
    return cells


def pins_of(cell):
    """Pin name to the pin box under its label, in um."""
    layout = cell.layout()
    boxes = [shape.bbox() for shape in cell.shapes(layout.layer(*PIN)).each()]
    found = {}
    for shape in cell.shapes(layout.layer(METAL1[0], LABEL)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(point):
                    found[shape.text.string] = pya.DBox(box.left / 1000, box.bottom / 1000,
                                                        box.right / 1000, box.top / 1000)
    return found


# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------
def draw(layout):
    cells = kit_cells(layout, sorted({kind for _, kind, _ in ROW}))
    row = layout.create_cell("cint_drive_row")
    metal = {layer: layout.layer(*layer) for layer in (METAL1, METAL2, METAL3)}

    def box(layer, x0, y0, x1, y1):
        row.shapes(metal[layer]).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def via(x, y, bottom, top, turned=False):
        stack = layout.create_cell("via_stack", LIB, {"b_layer": bottom, "t_layer": top,
                                                      "vn_columns": 1, "vn_rows": 1})
        rotation = pya.Trans.R90 if turned else pya.Trans.R0
        row.insert(pya.CellInstArray(stack.cell_index(), pya.Trans(rotation, um(x), um(y))))

    def label(layer, text, x, y):
        box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        row.shapes(layout.layer(layer[0], LABEL)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    spans = {}

    def reach(key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    def top_y(net):
        return TOP_Y0 + TOP_TRACKS[net] * PITCH

    def bottom_y(net):
        return BOTTOM_Y0 + BOTTOM_TRACKS[net] * PITCH

    # cells and pin stubs
    x = 0.0
    exits = set()
    for name, kind, nets in ROW:
        cell = cells[kind]
        row.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(ROW_Y))))
        pins = pins_of(cell)
        for pin, net in nets.items():
            pin_box = pins[pin].moved(pya.DVector(x, ROW_Y))
            px, py = snap(pin_box.center().x), snap(pin_box.center().y)
            via(px, py, "Metal1", "Metal2", pin_box.width() < 0.29)
            if net in INPUTS or (name, pin) in DOWN:
                end = 0.0 if net in INPUTS and net not in exits else bottom_y(net)
                if net in BOTTOM_TRACKS:
                    via(px, bottom_y(net), "Metal2", "Metal3")
                    reach(("bottom", net), px)
                if end == 0.0:
                    exits.add(net)
                    label(METAL2, net, px, 0.1)
            else:
                leaves = pin in ("X", "Y") and net in OUTPUTS
                end = TOP_EDGE if leaves else top_y(net)
                if net in TOP_TRACKS:
                    via(px, top_y(net), "Metal2", "Metal3")
                    reach(("top", net), px)
                if leaves:
                    label(METAL2, net, px, TOP_EDGE - 0.1)
            box(METAL2, px - WIRE / 2, min(py, end), px + WIRE / 2, max(py, end))
        if name == "xjump":
            for net, offset in JUMPERS.items():
                jx = x + offset
                box(METAL2, jx - WIRE / 2, bottom_y(net), jx + WIRE / 2, top_y(net))
                for side, y in (("bottom", bottom_y(net)), ("top", top_y(net))):
                    via(jx, y, "Metal2", "Metal3")
                    reach((side, net), jx)
        x += cell.dbbox().width() - 0.48

    # tracks
    for (side, net), (low, high) in spans.items():
        y = bottom_y(net) if side == "bottom" else top_y(net)
        box(METAL3, low - 0.145, y - WIRE / 2, high + 0.145, y + WIRE / 2)

    # rails, as the kit cells draw them
    box(METAL1, 0.0, ROW_Y - 0.22, x, ROW_Y + 0.22)
    box(METAL1, 0.0, ROW_Y + ROW_H - 0.22, x, ROW_Y + ROW_H + 0.22)
    label(METAL1, "vss", 0.3, ROW_Y)
    label(METAL1, "vdd", 0.3, ROW_Y + ROW_H)
    return row


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    draw(layout)
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "cint_drive_row.gds"))
