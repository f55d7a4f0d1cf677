# ---------------------------------------------------------------------------
# ringamp.py    ring amplifier with its sense and decoupling capacitors
# ---------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import LABEL_DATATYPE, LAYERS  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB  = "SG13_dev"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

WIRE = 0.2        # Metal1 to Metal3 wire width
PAD  = 0.36       # gate pad height, 0.26 wide

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The lower half drives inn and outn. The upper half is the same cell
# mirrored about y = HEIGHT / 2. The vocm capacitor fills the middle, and
# its vss plate covers both halves' transistors. The input and feedback
# capacitors share one g plate in each outer band, with nothing drawn
# under it, and the sense capacitor's cmx plates are joined by a Metal5
# strap along the east edge.
WIDTH  = 26.4
HEIGHT = 46.4
MIDDLE = HEIGHT / 2

# Metal4 trunks on the west edge, pins at the bottom
TRUNKS = {"vcm": 0.23, "vdd": 0.85, "vss": 1.6, "rst": 2.25, "rstb": 2.75, "vtgn": 3.25, "vtgp": 3.75}
SUPPLY_TRUNK = 0.5

# transistor rows
ROW_X0  = 5.0     # first Activ edge
ROW_GAP = 0.6     # Activ to Activ between columns
NMOS_TOP    = 16.2
LEVEL_1     = NMOS_TOP + 0.36
LEVEL_2     = LEVEL_1 + 0.56
PMOS_BOTTOM = LEVEL_2 + 0.36

# Columns west to east as (nmos, pmos), each (w, l, fingers). A shared gate
# runs one poly across the rows.
COLUMNS = {
    "az":     ((1.0,  0.13, 1), (1.0,  0.13, 1)),
    "stage1": ((0.5,  0.18, 1), (1.0,  0.18, 1)),
    "diode":  ((0.15, 0.5,  1), (0.3,  0.5,  1)),
    "stage2": ((1.2,  0.18, 1), (1.5,  0.18, 1)),
    "dead":   ((0.15, 0.33, 1), (0.15, 0.33, 1)),
    "stage3": ((0.15, 0.5,  1), (0.3,  0.5,  1)),
    "reset":  ((1.0,  0.13, 1), None),
}

# horizontal feeds and rails below and above the rows
VOCM_Y    = 13.0
VSS_RAIL  = (13.5, 13.9)
VTGN_Y    = 14.3
VDD_RAIL  = (20.3, 20.7)
VTGP_Y    = 19.4
VPS_LINE  = (19.5, 19.9)

# vns and vps verticals east of the rows
VNS_X = 16.56
VPS_X = 17.4

# capacitors of one half: (side, MIM x, MIM y)
XCC = (8.2,  5.0,   3.2)
XCF = (3.65, 14.4,  7.75)
XCS = (5.8,  19.85, 3.2)
G_DROP_Y   = 11.7
INP_DROP   = (8.82, 1.5)
OUT_DROP   = (23.6, 11.6)
CMX_LINK   = (19.75, 11.1)
CMX_STRAP  = (25.3, 25.7)

# reset switch on the input, in the bottom strip
XRIN      = (5.0, 0.7)
XRIN_PTAP = (3.7, 1.0)

# shared devices
VOCM_CAP   = (20.0, 1.5, 13.2)
XFOOT_X    = 15.9
XFOOT_Y    = 21.6
XHEAD_X    = 17.8
XSVC_X     = 22.6
MID_ROW_Y  = 22.7
RSTB_MID_Y = 21.24
RST_MID_Y  = 24.06
VCM_MID    = (22.9, 25.0)
MID_NTAP   = (19.6, 20.0)


def um(value):
    return int(round(value * 1000))


class Sheet:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(
            pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def centred(self, name, x, y, width, height):
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, name, x0, x1, y, width=WIRE):
        self.box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, name, x, y0, y1, width=WIRE):
        self.box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def place(self, pcell, x, y):
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(um(x), um(y))))

    def pcell(self, name, params, x, y):
        pcell = self.layout.create_cell(name, LIB, params)
        self.place(pcell, x, y)
        return pcell

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": columns, "vn_rows": rows,
                                 "vt1_columns": 1, "vt1_rows": 1}, x, y)

        # Middle pads of a small stack fall under the 0.144 um2 area rule.
        low, high = METALS.index(bottom), METALS.index(top)
        for name in METALS[low + 1:high]:
            if name != "Metal5":
                self.centred(name, x, y, 0.4 + 0.36 * (columns - 1), 0.4 + 0.36 * (rows - 1))

    def label(self, name, text, x, y):
        self.centred(name, x, y, 0.2, 0.2)
        self.cell.shapes(self.layer(name, LABEL_DATATYPE)).insert(
            pya.Text(text, pya.Trans(um(x), um(y))))


def shapes_of(pcell, layer):
    return sorted((shape.bbox() for shape in pcell.each_shape(layer)), key=lambda box: box.left)


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
class Device:
    """One MOS placed by its Activ box. Strips are (x, bottom, top) in um."""

    def __init__(self, sheet, kind, w, l, fingers, x, top=None, bottom=None):
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)}
        pcell = sheet.layout.create_cell(kind, LIB, params)
        dbu = sheet.layout.dbu
        activ = pya.Region(pcell.begin_shapes_rec(sheet.layer("Activ"))).bbox()
        y = top - activ.top * dbu if top is not None else bottom - activ.bottom * dbu
        sheet.place(pcell, x, y)
        polys = shapes_of(pcell, sheet.layer("GatPoly"))
        strips = shapes_of(pcell, sheet.layer("Metal1"))
        strips = [box for index, box in enumerate(strips) if index == 0 or box != strips[index - 1]]
        polys = [box for index, box in enumerate(polys) if index == 0 or box != polys[index - 1]]
        self.sheet = sheet
        self.l = l
        self.left = x
        self.right = x + activ.right * dbu
        self.bottom = y + activ.bottom * dbu
        self.top = y + activ.top * dbu
        self.gate = x + (polys[0].left + polys[-1].right) / 2 * dbu
        self.poly_x = (x + polys[0].left * dbu, x + polys[-1].right * dbu)
        self.poly_y = (y + polys[0].bottom * dbu, y + polys[0].top * dbu)
        self.polys = [(x + box.left * dbu, x + box.right * dbu) for box in polys]
        self.strips = [(x + box.center().x * dbu, y + box.bottom * dbu, y + box.top * dbu) for box in strips]

    def strip(self, index):
        return self.strips[index][0]

    def middle(self, index):
        x, low, high = self.strips[index]
        return x, (low + high) / 2

    def extend(self, index, y):
        """Metal1 from a strip to y."""
        x, low, high = self.strips[index]
        self.sheet.box("Metal1", x - 0.08, min(low, y), x + 0.08, max(high, y))

    def pad(self, y, offset=0.0):
        """Gate contact at y, reached by every finger's poly."""
        sheet = self.sheet
        x = self.gate + offset
        sheet.box("GatPoly", min(self.poly_x[0], x - 0.15), y - 0.15, max(self.poly_x[1], x + 0.15), y + 0.15)
        for x0, x1 in self.polys:
            if y > self.top:
                sheet.box("GatPoly", x0, self.poly_y[1] - 0.01, x1, y)
            else:
                sheet.box("GatPoly", x0, y, x1, self.poly_y[0] + 0.01)
        sheet.centred("Cont", x, y, 0.16, 0.16)
        sheet.centred("Metal1", x, y, 0.26, PAD)
        return x, y

    def outer_pad(self, side):
        """Gate contact 0.18 clear of the strip ends, below (-1) or above (+1)."""
        if side > 0:
            return self.pad(max(high for _, _, high in self.strips) + 0.18 + PAD / 2)
        return self.pad(min(low for _, low, _ in self.strips) - 0.18 - PAD / 2)


def activ_width(layout, kind, w, l, fingers):
    pcell = layout.create_cell(kind, LIB, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
    return pya.Region(pcell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().width() * layout.dbu


def ntap(sheet, x, y):
    """1 um square well tap, drawn by hand because the kit's ntap1 brings
    an nBuLay that fails NBL.a here."""
    sheet.box("Activ", x, y, x + 1.0, y + 1.0)
    sheet.box("Metal1", x + 0.08, y + 0.03, x + 0.92, y + 0.97)
    sheet.box("NWell", x - 0.24, y - 0.24, x + 1.24, y + 1.24)
    for cx in (0.25, 0.75):
        for cy in (0.25, 0.75):
            sheet.centred("Cont", x + cx, y + cy, 0.16, 0.16)


def mim(sheet, side, x, y):
    size = f"{side:g}u"
    sheet.pcell("cmim", {"w": size, "l": size}, x, y)


# ---------------------------------------------------------------------------
# One half
# ---------------------------------------------------------------------------
def draw_half(layout):
    cell = layout.create_cell("ringamp_side")
    sheet = Sheet(layout, cell)

    # columns, nmos tops and pmos bottoms aligned
    rows = {}
    x = ROW_X0
    for name, (nmos, pmos) in COLUMNS.items():
        widths = [activ_width(layout, "nmos", *nmos)]
        if pmos:
            widths.append(activ_width(layout, "pmos", *pmos))
        span = max(widths)
        n = Device(sheet, "nmos", *nmos, x + (span - widths[0]) / 2, top=NMOS_TOP)
        p = Device(sheet, "pmos", *pmos, x + (span - widths[1]) / 2, bottom=PMOS_BOTTOM) if pmos else None
        rows[name] = (n, p)
        x += span + ROW_GAP
    az, stage1, diode, stage2, dead, stage3 = (rows[name] for name in
                                                ("az", "stage1", "diode", "stage2", "dead", "stage3"))
    reset = rows["reset"][0]

    # shared polys
    for n, p in (stage1, diode, stage2):
        sheet.box("GatPoly", n.poly_x[0], NMOS_TOP, n.poly_x[1], PMOS_BOTTOM)

    # g: az strips, stage 1 gate, down to the capacitor plate
    left = min(az[0].strip(1), az[1].strip(1)) - 0.08
    right = max(az[0].strip(1), az[1].strip(1)) + 0.08
    sheet.box("Metal1", left, NMOS_TOP - 0.5, right, PMOS_BOTTOM + 0.5)
    gate = stage1[0].pad(LEVEL_1, -0.12)
    sheet.hline("Metal1", az[0].strip(1), gate[0], LEVEL_1)
    drop = az[0].middle(1)
    sheet.via(*drop, "Metal1", "Metal2")
    sheet.vline("Metal2", drop[0], drop[1], G_DROP_Y)
    sheet.via(drop[0], G_DROP_Y, "Metal2", "Metal5")

    # o1: az, stage 1 drains, diode, stage 2 gate
    for n, p, index in ((az[0], az[1], 0), (stage1[0], stage1[1], 1), (diode[0], diode[1], 0)):
        left = min(n.strip(index), p.strip(index)) - 0.08
        right = max(n.strip(index), p.strip(index)) + 0.08
        sheet.box("Metal1", left, NMOS_TOP - 0.3, right, PMOS_BOTTOM + 0.3)
    for x in (az[0].strip(0), stage1[0].strip(1)):
        sheet.via(x, LEVEL_2, "Metal1", "Metal2")
    sheet.hline("Metal2", az[0].strip(0), stage1[0].strip(1), LEVEL_2)
    sheet.hline("Metal1", stage1[0].strip(1), diode[0].strip(0), LEVEL_2)
    diode[0].pad(LEVEL_1)
    stage2_gate = stage2[0].pad(LEVEL_1, -0.12)
    sheet.hline("Metal1", diode[0].strip(0), stage2_gate[0], LEVEL_1)

    # dn and dp: stage 2 drains bridged to the dead-zone pair in each row
    sheet.box("Metal1", stage2[0].strip(1), NMOS_TOP - 0.25, dead[0].strip(0), NMOS_TOP - 0.05)
    sheet.box("Metal1", stage2[1].strip(1), PMOS_BOTTOM + 0.04, dead[1].strip(0), PMOS_BOTTOM + 0.24)
    dn_gate = stage3[0].pad(LEVEL_1)
    dp_gate = stage3[1].pad(LEVEL_2)
    dead[0].extend(0, LEVEL_1)
    dead[1].extend(1, LEVEL_1)
    sheet.hline("Metal1", dead[0].strip(0), dn_gate[0], LEVEL_1)
    dead[1].extend(0, LEVEL_2)
    sheet.via(dead[1].strip(0), LEVEL_2, "Metal1", "Metal2")
    sheet.via(*dead[0].middle(1), "Metal1", "Metal2")
    sheet.centred("Metal1", *dead[0].middle(1), 0.26, PAD)
    sheet.vline("Metal2", dead[0].strip(1), dead[0].middle(1)[1], LEVEL_2)
    sheet.hline("Metal2", dead[1].strip(0), dp_gate[0], LEVEL_2)
    sheet.via(*dp_gate, "Metal1", "Metal2")

    # out: stage 3 drains and the output reset, east to the sense capacitor
    n, p = stage3
    sheet.box("Metal1", min(n.strip(1), p.strip(1)) - 0.08, NMOS_TOP - 0.2,
              max(n.strip(1), p.strip(1)) + 0.08, PMOS_BOTTOM + 0.2)
    sheet.box("Metal1", n.strip(1), NMOS_TOP - 0.25, reset.strip(0), NMOS_TOP - 0.05)
    out = p.middle(1)
    turn = reset.right + 0.3
    sheet.via(*out, "Metal1", "Metal2")
    sheet.hline("Metal2", out[0], turn, out[1])
    sheet.via(turn, out[1], "Metal2", "Metal3")
    sheet.hline("Metal3", turn, OUT_DROP[0], out[1])
    sheet.vline("Metal3", OUT_DROP[0], out[1], OUT_DROP[1])
    sheet.via(*OUT_DROP, "Metal3", "TopMetal1")
    sheet.hline("Metal3", OUT_DROP[0], WIDTH - 0.2, OUT_DROP[1])

    # vns and vps: stage 3 sources out to their verticals
    n.extend(0, VSS_RAIL[0])
    sheet.box("Metal1", n.strip(0) - 0.08, VSS_RAIL[0], VNS_X + 0.15, VSS_RAIL[1])
    sheet.via(VNS_X, sum(VSS_RAIL) / 2, "Metal1", "Metal2")
    sheet.vline("Metal2", VNS_X, sum(VSS_RAIL) / 2, XFOOT_Y + 0.5)
    p.extend(0, VPS_LINE[1])
    sheet.box("Metal1", p.strip(0) - 0.08, VPS_LINE[0], VPS_X + 0.15, VPS_LINE[1])
    sheet.via(VPS_X, sum(VPS_LINE) / 2, "Metal1", "Metal2")
    sheet.vline("Metal2", VPS_X, sum(VPS_LINE) / 2, MIDDLE)

    # supplies
    for device, index in ((stage1[0], 0), (diode[0], 1), (stage2[0], 0)):
        device.extend(index, VSS_RAIL[1])
    for device, index in ((stage1[1], 0), (diode[1], 1), (stage2[1], 0)):
        device.extend(index, VDD_RAIL[0])
    east = stage2[0].strip(0) + 0.08
    sheet.box("Metal1", TRUNKS["vss"] - 0.3, VSS_RAIL[0], east, VSS_RAIL[1])
    sheet.via(TRUNKS["vss"], sum(VSS_RAIL) / 2, "Metal1", "Metal4")
    sheet.pcell("ptap1", {"w": "1u", "l": "1u"}, 3.7, sum(VSS_RAIL) / 2 - 0.5)
    sheet.box("Metal1", TRUNKS["vdd"] - 0.3, VDD_RAIL[0], MID_NTAP[0] + 0.9, VDD_RAIL[1])
    sheet.via(TRUNKS["vdd"], sum(VDD_RAIL) / 2, "Metal1", "Metal4")
    ntap(sheet, 3.5, sum(VDD_RAIL) / 2 - 0.5)
    pmos = [device for _, device in rows.values() if device]
    sheet.box("pSD", ROW_X0 - 0.18, PMOS_BOTTOM - 0.3, stage3[1].right + 0.18, max(d.top for d in pmos) + 0.3)
    sheet.box("NWell", 3.2, PMOS_BOTTOM - 0.31, stage3[1].right + 0.5, sum(VDD_RAIL) / 2 + 0.8)

    # control gates
    rst = az[0].outer_pad(-1)
    rst_reset = reset.outer_pad(-1)
    sheet.hline("Metal1", rst[0], ROW_X0 - 0.15, rst[1])
    sheet.via(ROW_X0 - 0.15, rst[1], "Metal1", "Metal3")
    sheet.hline("Metal1", rst_reset[0], rst_reset[0] - 0.5, rst[1])
    sheet.via(rst_reset[0] - 0.5, rst[1], "Metal1", "Metal3")
    sheet.hline("Metal3", TRUNKS["rst"], rst_reset[0] - 0.5, rst[1])
    sheet.via(TRUNKS["rst"], rst[1], "Metal3", "Metal4")
    rstb = az[1].outer_pad(1)
    sheet.via(*rstb, "Metal1", "Metal3")
    sheet.hline("Metal3", TRUNKS["rstb"], rstb[0], rstb[1])
    sheet.via(TRUNKS["rstb"], rstb[1], "Metal3", "Metal4")
    for device, side, net, y in ((dead[0], -1, "vtgn", VTGN_Y), (dead[1], 1, "vtgp", VTGP_Y)):
        gate = device.outer_pad(side)
        sheet.via(*gate, "Metal1", "Metal2")
        sheet.vline("Metal2", gate[0], gate[1], y)
        sheet.via(gate[0], y, "Metal2", "Metal3")
        sheet.hline("Metal3", TRUNKS[net], gate[0], y)
        sheet.via(TRUNKS[net], y, "Metal3", "Metal4")

    # vocm to the output reset
    vocm = reset.middle(1)
    sheet.via(*vocm, "Metal1", "Metal2")
    sheet.vline("Metal2", vocm[0], vocm[1], VOCM_Y)
    sheet.via(vocm[0], VOCM_Y, "Metal2", "Metal3")
    sheet.hline("Metal3", TRUNKS["vcm"], vocm[0], VOCM_Y)
    sheet.via(TRUNKS["vcm"], VOCM_Y, "Metal3", "Metal4")

    # capacitors
    for side, mx, my in (XCC, XCF, XCS):
        mim(sheet, side, mx, my)

    # xcf top plate onto the xcs plate
    side, mx, my = XCF
    link_x, link_y = CMX_LINK
    sheet.box("TopMetal1", mx + 0.6, link_y - 0.82, link_x + 0.82, link_y + 0.82)
    sheet.via(link_x, link_y, "Metal5", "TopMetal1")
    sheet.box("Metal5", link_x - 0.31, XCS[2] + XCS[0], link_x + 0.31, link_y)

    # out from the xcs top plate
    side, mx, my = XCS
    sheet.box("TopMetal1", OUT_DROP[0] - 0.82, my + side - 0.6, OUT_DROP[0] + 0.82, OUT_DROP[1] + 0.82)

    # inp from the xcc top plate, and its reset switch
    side, mx, my = XCC
    inp_x, inp_y = INP_DROP
    sheet.box("TopMetal1", inp_x - 0.82, inp_y - 0.82, inp_x + 0.82, my + 0.6)
    sheet.via(inp_x, inp_y, "Metal2", "TopMetal1")
    sheet.hline("Metal3", inp_x, WIDTH - 0.2, inp_y)
    switch = Device(sheet, "nmos", 6.0, 0.13, 4, XRIN[0], bottom=XRIN[1])
    for index in (1, 3):
        sheet.via(*switch.middle(index), "Metal1", "Metal2")
    sheet.hline("Metal2", switch.strip(1), inp_x, switch.middle(1)[1])
    for index in (0, 2, 4):
        switch.extend(index, 0.35)
    sheet.box("Metal1", TRUNKS["vcm"] - 0.15, 0.25, switch.strip(4) + 0.08, 0.45)
    sheet.via(TRUNKS["vcm"], 0.35, "Metal1", "Metal4")
    gate = switch.outer_pad(1)
    sheet.via(*gate, "Metal1", "Metal3")
    sheet.hline("Metal3", TRUNKS["rst"], gate[0], gate[1])
    sheet.via(TRUNKS["rst"], gate[1], "Metal3", "Metal4")
    sheet.pcell("ptap1", {"w": "1u", "l": "1u"}, *XRIN_PTAP)
    sheet.box("Metal1", TRUNKS["vss"] - 0.3, XRIN_PTAP[1] + 0.3, XRIN_PTAP[0] + 0.5, XRIN_PTAP[1] + 0.7)
    sheet.via(TRUNKS["vss"], XRIN_PTAP[1] + 0.5, "Metal1", "Metal4")

    return cell


# ---------------------------------------------------------------------------
# Shared devices
# ---------------------------------------------------------------------------
def draw_middle(sheet):
    # footer, vns on its east strip, vss up to the vocm plate
    foot = Device(sheet, "nmos", 1.0, 0.13, 1, XFOOT_X, bottom=XFOOT_Y)
    sheet.vline("Metal2", VNS_X, XFOOT_Y + 0.5, HEIGHT - XFOOT_Y - 0.5)
    sheet.via(*foot.middle(1), "Metal1", "Metal2")
    ground = (XFOOT_X - 0.35, foot.middle(0)[1] + 0.2)
    sheet.hline("Metal1", foot.strip(0), ground[0], ground[1])
    sheet.via(*ground, "Metal1", "Metal5")
    gate = foot.outer_pad(-1)
    sheet.hline("Metal1", gate[0], XFOOT_X - 0.5, RSTB_MID_Y)
    sheet.via(XFOOT_X - 0.5, RSTB_MID_Y, "Metal1", "Metal3")
    sheet.hline("Metal3", TRUNKS["rstb"], XFOOT_X - 0.5, RSTB_MID_Y)
    sheet.via(TRUNKS["rstb"], RSTB_MID_Y, "Metal3", "Metal4")

    # header, vps on its middle strip
    head = Device(sheet, "pmos", 2.0, 0.13, 2, XHEAD_X, bottom=MID_ROW_Y)
    sheet.via(*head.middle(1), "Metal1", "Metal2")
    sheet.hline("Metal2", VPS_X, head.strip(1), MIDDLE)
    for index in (0, 2):
        head.extend(index, VDD_RAIL[1])
        head.extend(index, HEIGHT - VDD_RAIL[1])
    rst_head = head.outer_pad(1)
    ntap(sheet, *MID_NTAP)
    sheet.box("NWell", XHEAD_X - 0.31, VDD_RAIL[0] - 0.6, MID_NTAP[0] + 1.3, HEIGHT - VDD_RAIL[0] + 0.6)

    # cmx reset switch, cmx east to the strap
    svc = Device(sheet, "nmos", 1.0, 0.13, 1, XSVC_X, bottom=MID_ROW_Y)
    rst_svc = svc.outer_pad(1)
    cmx = svc.middle(1)
    strap = sum(CMX_STRAP) / 2
    sheet.hline("Metal1", cmx[0], strap, cmx[1])
    sheet.via(strap, cmx[1], "Metal1", "Metal5")
    vcm = svc.middle(0)
    sheet.via(*vcm, "Metal1", "Metal2")
    sheet.vline("Metal2", vcm[0], vcm[1], VCM_MID[1])
    sheet.via(vcm[0], VCM_MID[1], "Metal2", "Metal3")

    # rst and vcm lines from the trunks
    # The svc contact steps east, clear of the vcm riser.
    sheet.via(*rst_head, "Metal1", "Metal3")
    sheet.hline("Metal1", rst_svc[0], rst_svc[0] + 0.5, RST_MID_Y)
    sheet.via(rst_svc[0] + 0.5, RST_MID_Y, "Metal1", "Metal3")
    sheet.hline("Metal3", TRUNKS["rst"], rst_svc[0] + 0.5, RST_MID_Y)
    sheet.via(TRUNKS["rst"], RST_MID_Y, "Metal3", "Metal4")
    sheet.hline("Metal3", TRUNKS["vcm"], VCM_MID[0], VCM_MID[1])
    sheet.via(TRUNKS["vcm"], VCM_MID[1], "Metal3", "Metal4")


# ---------------------------------------------------------------------------
# Ring amplifier
# ---------------------------------------------------------------------------
def draw(layout):
    side = draw_half(layout)
    cell = layout.create_cell("ringamp")
    sheet = Sheet(layout, cell)
    cell.insert(pya.CellInstArray(side.cell_index(), pya.Trans(0, 0)))
    cell.insert(pya.CellInstArray(side.cell_index(), pya.Trans(pya.Trans.M0, 0, um(HEIGHT))))
    draw_middle(sheet)

    # trunks
    for net, x in TRUNKS.items():
        width = SUPPLY_TRUNK if net in ("vdd", "vss") else WIRE
        sheet.box("Metal4", x - width / 2, 0.0, x + width / 2, HEIGHT)

    # cmx strap between the sense capacitor plates
    low = XCS[2] + XCS[0] + 0.5
    sheet.box("Metal5", CMX_STRAP[0], low, CMX_STRAP[1], HEIGHT - low)

    # vocm decoupling, top plate east to the vcm line
    side_um, mx, my = VOCM_CAP
    mim(sheet, side_um, mx, my)
    vcm_x, vcm_y = VCM_MID
    sheet.box("TopMetal1", mx + side_um - 1.0, vcm_y - 0.82, vcm_x + 0.82, vcm_y + 0.82)
    sheet.via(vcm_x, vcm_y, "Metal3", "TopMetal1")
    for y in (my + 2.0, MIDDLE, my + side_um - 2.0):
        sheet.via(TRUNKS["vss"], y, "Metal4", "Metal5", 1, 2)

    # pins
    for net in ("rst", "rstb", "vtgn", "vtgp", "vcm", "vdd", "vss"):
        sheet.label("Metal4", net, TRUNKS[net], 0.2)
    for inp, out, flip in (("inn", "outn", False), ("inp", "outp", True)):
        inp_y, out_y = INP_DROP[1], OUT_DROP[1]
        if flip:
            inp_y, out_y = HEIGHT - inp_y, HEIGHT - out_y
        sheet.label("Metal3", inp, WIDTH - 0.3, inp_y)
        sheet.label("Metal3", out, WIDTH - 0.3, out_y)
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "ringamp.gds"))
