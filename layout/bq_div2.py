# Layout of bq_div2, written as GDS: python3 layout/bq_div2.py OUT.gds
import importlib
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db

importlib.import_module("sg13g2_pycell_lib")  # registers SG13_dev

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

layout = db.Layout()
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


class Sheet:
    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(layout.layer(*LAYERS[layer])).insert(box)

    def vias(self, lower, x1, y1, x2, y2):
        # as many 0.19 um cuts as fit with 0.06 um inside the box
        size, pitch = 0.19, 0.41
        x1, x2 = min(x1, x2) + 0.06, max(x1, x2) - 0.06
        y1, y2 = min(y1, y2) + 0.06, max(y1, y2) - 0.06
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(VIAS[lower], x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, x1, y1, x2, y2, lower, upper):
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.vias(metal, x1, y1, x2, y2)

    def place(self, name, params, x, y, rotation=0):
        device = layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, False, um(x), um(y))))
        return device

    def label(self, metal, text, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        self.cell.shapes(layout.layer(number, 2)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        where = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
        self.cell.shapes(layout.layer(number, 25)).insert(db.Text(text, where))


class Mos:
    """An sg13_lv_nmos PCell; its strap joins the gates, and a bar on Metal2 joins the strips of one parity."""

    def __init__(self, sheet, x, y, w, l, ng):
        self.sheet, self.x, self.y, self.l, self.ng = sheet, x, y, l, ng
        self.height = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        sheet.place("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def strips(self, parity):
        return [self.strip(i) for i in range(parity, self.ng + 1, 2)]

    def bar(self, parity, y1, y2):
        # Metal1 strips widened to 0.26 um under the cuts
        centres = self.strips(parity)
        for centre in centres:
            self.sheet.rect("m1", centre - 0.13, self.y + y1, centre + 0.13, self.y + y2)
            self.sheet.vias("m1", centre - 0.13, self.y + y1, centre + 0.13, self.y + y2)
        self.sheet.rect("m2", self.x, self.y + y1, self.x + self.width, self.y + y2)
        return self.x, self.y + y1, self.x + self.width, self.y + y2

    def sources_down(self, rail_top):
        for centre in self.strips(0):
            self.sheet.rect("m1", centre - 0.08, rail_top, centre + 0.08, self.y + 0.1)

    def strap(self):
        # poly bar over the gate ends with one row of contacts, Metal1 on top
        left = self.x + 0.34
        right = self.x + 0.34 + (self.ng - 1) * self.pitch + self.l
        bottom = self.y + self.height + 0.18
        self.sheet.rect("poly", left, bottom, right, bottom + 0.4)
        self.sheet.rect("m1", left, bottom + 0.02, right, bottom + 0.38)
        count = int((right - left - 0.14 - 0.16) / 0.34) + 1
        start = (left + right - (count - 1) * 0.34 - 0.16) / 2
        for i in range(count):
            self.sheet.rect("cont", start + i * 0.34, bottom + 0.12, start + i * 0.34 + 0.16, bottom + 0.28)
        return left, bottom + 0.02, right, bottom + 0.38


def rppd(sheet, x, y, w, l, rotation=0):
    """A vertical (or turned) rppd whose body starts at (x, y); returns its two contact boxes."""
    sheet.place("rppd", {"w": f"{w}u", "l": f"{l}u"}, x, y, rotation)
    near = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
    far = (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
    if rotation == 1:
        near = (x + 0.13, y + 0.02, x + 0.43, y + w - 0.02)
        far = (x - l - 0.43, y + 0.02, x - l - 0.13, y + w - 0.02)
    return near, far


# Latch, drawn once and placed twice. Local x runs from the outer edge (0) to the edge facing the
# other latch (WIDTH). Column B holds the devices on output B, column A those on output A.
#   latch I: A = in, B = ip, clock A = gp, clock B = gn, sample gates A = qn, B = qp
#   latch Q: A = qn, B = qp, clock A = gn, clock B = gp, sample gates A = ip, B = in
WIDTH = 7.4
COL_B, COL_A = 0.8, 4.2
RAIL_VSS = (0.0, 1.0)
RAIL_VDD = (31.03, 32.4)
BN_LINE = (6.78, 7.18)
TRUNK = {"ta": (1.7, 2.5), "sa": (2.3, 3.1), "ob": (2.0, 2.4), "oa": (4.3, 4.7), "ha": (4.95, 5.55)}
PAD_B, PAD_A = COL_B + 0.34, COL_A + 1.6

latch = Sheet("bq_div2_latch")

# rails, doubled on Metal2 in the top cell
for rail in (RAIL_VSS, RAIL_VDD):
    latch.rect("m1", 0, rail[0], WIDTH, rail[1])

# tail, x30 mirror
tail = Mos(latch, 0.87, 1.6, 30, 0.5, 6)
tail.sources_down(RAIL_VSS[1])
tail_drain = tail.bar(1, 1.4, 4.7)
tail_gate = tail.strap()
latch.rect("m2", 0, BN_LINE[0], WIDTH, BN_LINE[1])
latch.vias("m1", tail_gate[0], tail_gate[1], tail_gate[2], tail_gate[3])

def pair(y, width, source, drain):
    """Devices of columns B and A at height y, sources joined on Metal2: the devices, source bar and drain bars."""
    device_b = Mos(latch, COL_B, y, width, 0.13, 4)
    device_a = Mos(latch, COL_A, y, width, 0.13, 4)
    source_bar = device_b.bar(0, *source)
    device_a.bar(0, *source)
    latch.rect("m2", source_bar[0], source_bar[1], COL_A, source_bar[3])
    return device_b, device_a, source_bar, device_b.bar(1, *drain), device_a.bar(1, *drain)


def gate_pads(device_b, device_a):
    """Gate straps up to Metal3 pads; returns the pads' lower edge."""
    for device, pad in ((device_b, PAD_B), (device_a, PAD_A)):
        strap = device.strap()
        latch.stack(pad, strap[1] - 0.02, pad + 0.4, strap[3] + 0.02, "m1", "m3")
    return strap[1] - 0.02


# clock pair, A on clock A in column B
clock_b, clock_a, clock_source, sa_drain, ha_drain = pair(8.2, 24, (0.2, 2.7), (3.3, 5.8))
CLOCK_PAD_Y = gate_pads(clock_b, clock_a)

# sample pair: A drives output A from sample gate A
sample_b, sample_a, sample_source, sample_b_drain, sample_a_drain = pair(15.8, 16, (0.2, 1.6), (2.2, 3.8))
SAMPLE_PAD_Y = gate_pads(sample_b, sample_a)

# hold pair, cross-coupled: A drives output A from output B
hold_b, hold_a, hold_source, hold_b_drain, hold_a_drain = pair(21.4, 10, (0.15, 1.05), (1.55, 2.35))
hold_b_gate = hold_b.strap()
hold_a_gate = hold_a.strap()

# loads
load_b = rppd(latch, 1.0, 26.0, 2, 4.9)
load_a = rppd(latch, 4.4, 26.0, 2, 4.9)
for near, far in (load_b, load_a):
    latch.rect("m1", far[0], far[1], far[2], RAIL_VDD[1])



def trunk(name, y1, y2, taps):
    x1, x2 = TRUNK[name]
    latch.rect("m3", x1, y1, x2, y2)
    for box in taps:
        latch.vias("m2", x1, max(box[1], y1), x2, min(box[3], y2))


# trunks on Metal3, the tail's current paths 0.6 to 0.8 um wide
trunk("ta", tail_drain[1], clock_source[3], [tail_drain, clock_source])
trunk("sa", sa_drain[1], sample_source[3], [sa_drain, sample_source])
trunk("ha", ha_drain[1], hold_source[3], [ha_drain, hold_source])
trunk("oa", sample_a_drain[1], load_a[0][3], [sample_a_drain, hold_a_drain])
trunk("ob", sample_b_drain[1], load_b[0][3], [sample_b_drain, hold_b_drain])
for (near, far), name in ((load_a, "oa"), (load_b, "ob")):
    x1, x2 = TRUNK[name]
    latch.stack(x1, near[1] - 0.05, x2, near[3] + 0.05, "m1", "m2")
    latch.vias("m2", x1, near[1] - 0.05, x2, near[3] + 0.05)

# hold gates: B's gate to output A on Metal2, A's gate to output B over Metal4
gate_y = (hold_b_gate[1], hold_b_gate[3])
latch.stack(2.4, gate_y[0], 2.8, gate_y[1], "m1", "m2")
latch.rect("m2", 2.4, gate_y[0], TRUNK["oa"][1], gate_y[1])
latch.vias("m2", TRUNK["oa"][0], gate_y[0], TRUNK["oa"][1], gate_y[1])
latch.stack(PAD_A, gate_y[0], PAD_A + 0.4, gate_y[1], "m1", "m3")
latch.rect("m3", PAD_A, gate_y[0], PAD_A + 0.4, 25.3)
latch.rect("m4", TRUNK["ob"][0], 24.9, PAD_A + 0.4, 25.3)
latch.vias("m3", PAD_A, 24.9, PAD_A + 0.4, 25.3)
latch.vias("m3", TRUNK["ob"][0], 24.9, TRUNK["ob"][1], 25.3)

# substrate tie under the ground rail
latch.place("ptap1", {"w": f"{WIDTH - 0.4}u", "l": "0.6u"}, 0.2, 0.2)


# Top cell: latch I left of x = 0, latch Q its mirror image, the clock capacitors above and the bias on the
# left. The four outputs run on Metal4 from edge to edge, so each has the same wire, and the MMD and the
# buffers attach at the pins. The MMD input copy sits 80 um to the right, at the end of its own Q line.
top = Sheet("bq_div2")
GAP = 1.2
EDGE = 20.5
left = -GAP - WIDTH
top.cell.insert(db.CellInstArray(latch.cell.cell_index(), db.Trans(0, False, um(left), 0)))
top.cell.insert(db.CellInstArray(latch.cell.cell_index(), db.Trans(um(-left), 0) * db.Trans.M90))


def mirror(x1, x2):
    return -x2, -x1


def latch_x(side, local1, local2):
    """Global x range of a local range in latch I (side -1) or latch Q (side +1)."""
    x1, x2 = left + local1, left + local2
    return (x1, x2) if side < 0 else mirror(x1, x2)


# rails and the mirror gate line across the whole cell
for rail in (RAIL_VSS, RAIL_VDD):
    top.stack(-EDGE, rail[0], EDGE, rail[1], "m1", "m2")
top.rect("m2", -EDGE + 1.0, BN_LINE[0], EDGE - 1.0, BN_LINE[1])
top.label("m1", "vss", -EDGE, RAIL_VSS[0], -EDGE + 1.0, RAIL_VSS[1])
top.label("m1", "vdd", -EDGE, RAIL_VDD[0], -EDGE + 1.0, RAIL_VDD[1])

# outputs and clock lines on Metal4. Ground lines keep the I pair from coupling to the Q pair, which
# would pull one latch's edge and push the other's.
BUS = {"gp": 15.0, "gn": 15.7, "qn": 20.95, "qp": 21.65, "ip": 23.05, "in": 23.75}
SHIELDS = (20.25, 22.35, 24.45)

# the Q line to the MMD input copy, its length, its pitch to the shields and qn's run past the copy
LINE = 80.0
PITCH = 1.6
STUB = 4.8
LINE_Y = {"qn": BUS["qn"], "qp": BUS["qn"] + 2 * PITCH}
for net, y in BUS.items():
    if net in ("gp", "gn"):
        top.rect("m4", -EDGE + 1.0, y - 0.2, EDGE - 1.0, y + 0.2)
    else:
        top.rect("m4", -EDGE, y - 0.2, EDGE, y + 0.2)
for y in SHIELDS:
    top.rect("m4", -EDGE, y - 0.2, EDGE, y + 0.2)


def riser(x1, x2, y1, net):
    y = BUS[net]
    top.rect("m3", x1, min(y1, y - 0.2), x2, max(y1, y + 0.2))
    top.vias("m3", x1, y - 0.2, x2, y + 0.2)


for side, names in ((-1, {"clock_a": "gp", "clock_b": "gn", "sample_a": "qn", "sample_b": "qp", "oa": "in", "ob": "ip"}),
                    (1, {"clock_a": "gn", "clock_b": "gp", "sample_a": "ip", "sample_b": "in", "oa": "qn", "ob": "qp"})):
    # clock A is the gate in column B, clock B the one in column A
    x1, x2 = latch_x(side, PAD_B, PAD_B + 0.4)
    riser(x1, x2, CLOCK_PAD_Y, names["clock_a"])
    x1, x2 = latch_x(side, PAD_A, PAD_A + 0.4)
    riser(x1, x2, CLOCK_PAD_Y, names["clock_b"])
    x1, x2 = latch_x(side, PAD_A, PAD_A + 0.4)
    riser(x1, x2, SAMPLE_PAD_Y, names["sample_a"])
    x1, x2 = latch_x(side, PAD_B, PAD_B + 0.4)
    riser(x1, x2, SAMPLE_PAD_Y, names["sample_b"])
    for trunk_name in ("oa", "ob"):
        x1, x2 = latch_x(side, *TRUNK[trunk_name])
        y = BUS[names[trunk_name]]
        top.vias("m3", x1, y - 0.2, x2, y + 0.2)

for net, x in (("in", -EDGE), ("ip", -EDGE), ("qp", EDGE - 1.0), ("qn", EDGE - 1.0)):
    top.label("m4", net, x, BUS[net] - 0.2, x + 1.0, BUS[net] + 0.2)

# substrate tie in the middle of the cell, on its own ground riser
top.place("ptap1", {"w": "0.78u", "l": "0.78u"}, -0.39, 19.4)
top.rect("m3", -0.2, 0.1, 0.2, SHIELDS[-1] + 0.2)
top.stack(-0.2, 0.1, 0.2, 0.9, "m2", "m3")
top.stack(-0.2, 19.5, 0.2, 20.1, "m1", "m3")
for y in SHIELDS:
    top.vias("m3", -0.2, y - 0.2, 0.2, y + 0.2)

# gate bias resistors, turned, gp and gn at the middle and ib at the ends
GATE_R_Y = 33.2
gate_p = rppd(top, -1.0, GATE_R_Y, 0.5, 16, rotation=1)
gate_n = rppd(top, 17.0, GATE_R_Y, 0.5, 16, rotation=1)
CAP_Y = 35.3
for net, contact, x in (("gp", gate_p[0], -0.87), ("gn", gate_n[1], 0.47)):
    top.stack(x, contact[1] - 0.02, x + 0.4, contact[3] + 0.02, "m1", "m3")
    top.rect("m3", x, BUS[net] - 0.2, x + 0.4, CAP_Y + 0.6)
    top.vias("m3", x, BUS[net] - 0.2, x + 0.4, BUS[net] + 0.2)
    top.stack(x, CAP_Y + 0.1, x + 0.4, CAP_Y + 0.6, "m3", "m5")

IB_Y = GATE_R_Y + 0.05
for contact in (gate_p[1], gate_n[0]):
    top.stack(contact[0] - 0.05, contact[1], contact[2] + 0.05, contact[3], "m1", "m4")
top.rect("m4", gate_p[1][0], IB_Y, gate_n[0][2], IB_Y + 0.4)
top.label("m4", "ib", gate_p[1][0], IB_Y, gate_p[1][2], IB_Y + 0.4)

# clock coupling capacitors, ckp over latch I and ckn over latch Q. A 12 um cap_cmim has a 13.2 um Metal5
# plate, and the two face each other over 13.2 um, so they stand 0.6 um apart, the least space beside a line
# over 10 um wide (M5.f).
PLATE, PLATE_GAP = 13.2, 0.6
for net, x in (("ckp", -PLATE_GAP / 2 - PLATE), ("ckn", PLATE_GAP / 2)):
    top.place("cmim", {"w": "12u", "l": "12u"}, x + 0.6, CAP_Y + 0.6)
    top.label("tm1", net, x + 0.93, CAP_Y + 0.93, x + 12.27, CAP_Y + 12.27)

# bias diode and resistor on the left
diode = Mos(top, -13.0, 1.6, 1, 0.5, 1)
diode.sources_down(RAIL_VSS[1])
diode_drain = diode.bar(1, 0.2, 0.8)
diode_gate = diode.strap()
drain_x = diode.strip(1)
top.rect("m2", drain_x - 0.2, diode_drain[1], drain_x + 0.2, BN_LINE[1])
top.vias("m1", drain_x - 0.13, diode_gate[1], drain_x + 0.13, diode_gate[3])
top.rect("m1", diode_gate[0], diode_gate[1], drain_x + 0.13, diode_gate[3])
bias_r = rppd(top, -11.0, 9.0, 0.5, 14)
near, far = bias_r
top.stack(near[0], near[1] - 0.05, near[2], near[3] + 0.05, "m1", "m2")
top.rect("m2", near[0], BN_LINE[0], near[2], near[3])
top.stack(far[0], far[1] - 0.05, far[2], far[3] + 0.05, "m1", "m3")
top.rect("m3", far[0], far[1], far[2], IB_Y + 0.4)
top.vias("m3", far[0], IB_Y, far[2], IB_Y + 0.4)

# MMD input copy: tail, pair, loads and the 25 fF that stand for the MMD's clock gates
copy = Sheet("bq_div2_copy")
copy_tail = Mos(copy, 10.2, 1.6, 12, 0.5, 2)
copy_tail.sources_down(RAIL_VSS[1])
copy_td = copy_tail.bar(1, 0.4, 4.6)
copy_gate = copy_tail.strap()
copy.stack(copy_gate[0], copy_gate[1] - 0.02, copy_gate[0] + 0.4, copy_gate[3] + 0.02, "m1", "m2")
copy.rect("m2", copy_gate[0], BN_LINE[0], copy_gate[0] + 0.4, copy_gate[3])

gate_x = {}
copy_p = Mos(copy, 10.2, 17.4, 4, 0.13, 2)
copy_n = Mos(copy, 12.0, 17.4, 4, 0.13, 2)
pair_source = copy_p.bar(0, 0.15, 0.8)
copy_n.bar(0, 0.15, 0.8)
copy.rect("m2", pair_source[2], pair_source[1], 12.0, pair_source[3])
copy.rect("m3", 11.1, copy_td[1], 11.5, pair_source[3])
copy.vias("m2", 11.1, copy_td[1], 11.5, copy_td[3])
copy.vias("m2", 11.1, pair_source[1], 11.5, pair_source[3])
dn_drain = copy_p.bar(1, 1.2, 1.85)
dp_drain = copy_n.bar(1, 1.2, 1.85)
copy.rect("m2", dn_drain[2], dn_drain[1], 11.75, dn_drain[3])
copy.rect("m2", dp_drain[2], dp_drain[1], 13.5, dp_drain[3])
for device, net in ((copy_p, "qp"), (copy_n, "qn")):
    strap = device.strap()
    copy.stack(strap[0], strap[1] - 0.02, strap[0] + 0.4, strap[3] + 0.02, "m1", "m3")
    copy.rect("m3", strap[0], strap[1], strap[0] + 0.4, LINE_Y[net] + 0.2)
    copy.vias("m3", strap[0], LINE_Y[net] - 0.2, strap[0] + 0.4, LINE_Y[net] + 0.2)
    gate_x[net] = strap[0]

load_dn = rppd(copy, 10.9, 24.2, 1, 6.4)
load_dp = rppd(copy, 12.75, 24.2, 1, 6.4)
for (near, far), x, drain, bottom in ((load_dn, 11.3, dn_drain, dn_drain[1]), (load_dp, 13.05, dp_drain, 9.89)):
    copy.rect("m1", far[0], far[1], far[2], RAIL_VDD[1])
    copy.stack(x, near[1] - 0.05, x + 0.4, near[3] + 0.05, "m1", "m3")
    copy.rect("m3", x, bottom, x + 0.4, near[3])
    copy.vias("m2", x, drain[1], x + 0.4, drain[3])

# the two plates share their ground Metal5; each top plate leaves on TopMetal1 to a landing on the left
for bottom, centre in ((2.0, 4.6), (7.6, 10.2)):
    copy.place("cmim", {"w": "4u", "l": "4u"}, 15.4, bottom + 0.6)
    copy.rect("tm1", 13.27, centre - 0.82, 15.6, centre + 0.82)
    copy.rect("m5", 13.59, centre - 0.31, 14.21, centre + 0.31)
    copy.rect("tv1", 13.69, centre - 0.21, 14.11, centre + 0.21)
    copy.stack(13.59, centre - 0.31, 14.21, centre + 0.31, "m4", "m5")
copy.rect("m5", 14.8, 7.2, 20.0, 7.6)
copy.rect("m5", 15.0, 0.1, 16.0, 2.0)
copy.stack(15.0, 0.1, 16.0, 0.9, "m2", "m5")

# dn from its plate up the channel beside dp, across on Metal4 at the drain
copy.rect("m3", 13.7, 4.29, 14.1, 19.2)
copy.vias("m3", 13.7, 4.29, 14.1, 4.91)
copy.rect("m4", 11.3, 18.8, 14.1, 19.2)
copy.vias("m3", 11.3, 18.8, 11.7, 19.2)
copy.vias("m3", 13.7, 18.8, 14.1, 19.2)
copy.rect("m4", 13.05, 9.89, 14.21, 10.51)
copy.vias("m3", 13.05, 9.89, 13.45, 10.51)

copy.place("ptap1", {"w": "9u", "l": "0.6u"}, 10.0, 0.2)

# Q line: qp and qn run 80 um on Metal4 lines 0.4 um wide between grounded lines, as the MMD's input
# route on I will, so each carries the 8 fF that bq_mmd puts on ip and in. The shields fix the line's
# capacitance whatever passes beside it, and keep qp from coupling to qn. qn runs on past the copy to
# make up for qp's step and longer riser.
COPY_X = EDGE + LINE - gate_x["qn"]
top.cell.insert(db.CellInstArray(copy.cell.cell_index(), db.Trans(um(COPY_X), 0)))
RIGHT = COPY_X + EDGE
for rail in (RAIL_VSS, RAIL_VDD):
    top.stack(EDGE, rail[0], RIGHT, rail[1], "m1", "m2")
top.rect("m2", EDGE - 1.0, BN_LINE[0], COPY_X + 12.0, BN_LINE[1])

JOG = EDGE + 0.5
top.rect("m4", EDGE, BUS["qn"] - 0.2, COPY_X + gate_x["qn"] + 0.4 + STUB, BUS["qn"] + 0.2)
top.rect("m4", EDGE, BUS["qp"] - 0.2, JOG + 0.4, BUS["qp"] + 0.2)
top.rect("m4", JOG, BUS["qp"] - 0.2, JOG + 0.4, LINE_Y["qp"] + 0.2)
top.rect("m4", JOG, LINE_Y["qp"] - 0.2, COPY_X + gate_x["qp"] + 0.4, LINE_Y["qp"] + 0.2)

GROUND_X = JOG + 1.2
line_shields = [BUS["qn"] + k * PITCH for k in (-1, 1, 3)]
for y in line_shields:
    top.rect("m4", GROUND_X, y - 0.2, COPY_X + 9.6, y + 0.2)
    top.vias("m3", GROUND_X, y - 0.2, GROUND_X + 0.4, y + 0.2)
top.rect("m3", GROUND_X, 0.1, GROUND_X + 0.4, line_shields[-1] + 0.2)
top.vias("m2", GROUND_X, 0.1, GROUND_X + 0.4, 0.9)

layout.write(sys.argv[1])
