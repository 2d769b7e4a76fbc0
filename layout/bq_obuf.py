# Layout of bq_obuf, written as GDS: $PYTHON_EXE layout/bq_obuf.py OUT.gds
import importlib
import math
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db

importlib.import_module("sg13g2_pycell_lib")  # registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = "vdd vss inp inn t0 t1 t2 t3 t4 ib en out".split()

# Device order, left to right. The loads and coupling caps of the input pair
# lie over it in mirror image. The coupling cap, the trim sinks and the
# inverter chain follow each other in the top row, so gp stays within it.
BOTTOM = ["xmt", "xm2", "xm1", "xmnb", "xmq", "xmqs", "xmpd", "xmb", "xmib", "xmsense", "xmpa", "xmpb"]
TOP = ["xcd", "xrtn", "xc2", "xr2", "xr1", "xc1", "xrtp", "xmps", "trim", "chain", "xcv"]

# Nets that carry the driver's current into 200 fF at 1.84 GHz (about 6 mA at
# the edges) get 1 um of Metal3 to Metal5; the rest are drawn narrow.
WIDE = {"vdd", "vss", "out"}

# The first inverter's input and the preamp outputs keep their distance from
# other wires, because their load is reflected through the coupling caps and
# slows the preamp, which widens the trim step.
QUIET = {"gp", "gn", "pan", "pap"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bq_obuf")


def layer(name, number, datatype=0):
    return layout.layer(number, datatype, name)


L = {"M1": layer("Metal1", 8), "M2": layer("Metal2", 10), "M3": layer("Metal3", 30),
     "M4": layer("Metal4", 50), "M5": layer("Metal5", 67), "TM1": layer("TopMetal1", 126),
     "poly": layer("GatPoly", 5), "cont": layer("Cont", 6), "nwell": layer("NWell", 31), "active": layer("Activ", 1),
     "M4pin": layer("Metal4.pin", 50, 2), "M4text": layer("Metal4.text", 50, 25)}
VIA_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(L[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


via_cache = {}


def via(cell, bottom, top_layer, x, y, columns=1):
    key = (bottom, top_layer, columns)
    if key not in via_cache:
        via_cache[key] = pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                                             "vn_columns": columns, "vt1_columns": columns,
                                             "vt2_columns": columns, "vn_rows": 1})
    cell.insert(db.CellInstArray(via_cache[key].cell_index(), db.Trans(um(x), um(y))))

    # landing pads in a stack, for the minimum metal area
    levels = []
    if bottom in VIA_LAYERS and top_layer in VIA_LAYERS:
        levels = VIA_LAYERS[VIA_LAYERS.index(bottom) + 1:VIA_LAYERS.index(top_layer)]
    half = 0.2 + 0.19 * (columns - 1)
    for level in levels:
        box(cell, "M" + level[-1], x - half, y - 0.2, x + half, y + 0.2)


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(L[name])).merged()
    return sorted([p.bbox() for p in region.each()], key=lambda b: b.left)


# Schematic
def read_schematic():
    text = open(os.path.join(ROOT, "cells/bq_obuf.sp")).read().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        devices[words[0]] = (nodes[-1], nodes[:-1], params)
    return devices


def size(value):
    return float(re.sub("u$", "", value))


# Slots
# Each slot is drawn in its own frame with the device at y = 0 and one Metal2
# bar a net above it. Every terminal reaches its bar on Metal1 and leaves it
# for the channel at its own x.
class Slot:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.risers = []     # (net, x, y) on Metal1
        self.plates = []     # (net, x, y) on Metal5 for the caps
        self.direct = []     # (net, x, y) on Metal1, led straight to the channel
        self.width = 0.0
        self.height = 0.0


# Substrate tie of an nMOS slot: a 0.78 um ptap1, 0.45 um from the device, reaching 20 um (LU.b)
TIE_SIDE, TIE_GAP, TIE_REACH = 0.78, 0.45, 20.0


def mos_slot(name, model, nodes, params):
    drain, gate, source, _ = nodes
    fingers = int(params.get("ng", 1))
    width, length = size(params["w"]), size(params["l"])
    slot = Slot(name)
    device = pcell("nmos" if "nmos" in model else "pmos",
                   {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})
    # An nMOS has a substrate tie at its right end, and one at its left end as well where its far top corner would
    # lie beyond 20 um of the right one (LU.b). The ties sit at the device's foot, so with two the farthest point
    # is the middle of its top edge; a device that two end ties don't reach would need a tie inside it, which this
    # slot does not draw.
    span, rise = device.bbox().width() / 1000, device.bbox().height() / 1000 - TIE_SIDE
    two_ties = "nmos" in model and math.hypot(span + TIE_GAP, rise) > TIE_REACH
    if two_ties and math.hypot(span / 2 + TIE_GAP, rise) > TIE_REACH:
        raise SystemExit(f"bq_obuf: {name} is {span:g} um long, beyond the reach of a tie at each end (LU.b)")
    left = 0.9 + TIE_SIDE + TIE_GAP if two_ties else 0.9
    slot.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(left), 0)))
    finger = width / fingers
    stripes = [b for b in shapes_of(device, "M1") if b.height() >= um(finger) - 1]
    polys = shapes_of(device, "poly")
    for index, stripe in enumerate(stripes):
        x = left + stripe.center().x / 1000
        slot.risers.append((source if index % 2 == 0 else drain, x, finger / 2))

    # gate strap and contact on the left
    poly_top = finger + 0.18
    box(slot.cell, "poly", 0.3, poly_top, left + polys[-1].right / 1000, poly_top + 0.22)
    for poly in polys:
        box(slot.cell, "poly", left + poly.left / 1000, finger, left + poly.right / 1000, poly_top + 0.22)
    via(slot.cell, "GatPoly", "Metal1", 0.45, poly_top + 0.11)
    box(slot.cell, "M1", 0.37, poly_top + 0.03, 0.53, poly_top + 0.19)
    slot.risers.append((gate, 0.45, poly_top + 0.11))

    # substrate or well tie on the right
    right = left + device.bbox().right / 1000
    if "nmos" in model:
        tie = pcell("ptap1", {"w": f"{TIE_SIDE:g}u", "l": f"{TIE_SIDE:g}u"})
        for tie_x in [right + TIE_GAP] + ([left - TIE_GAP - TIE_SIDE] if two_ties else []):
            slot.cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(um(tie_x), 0)))
            slot.risers.append(("vss", tie_x + TIE_SIDE / 2, TIE_SIDE / 2))
        slot.width = right + 1.5
    else:
        # The well tie is drawn here, because ntap1 brings its own nBuLay, which
        # leaves slivers under 1 um against the buried layer of a large well.
        box(slot.cell, "active", right + 0.5, 0.0, right + 1.5, 1.0)
        for cx in (0.75, 1.25):
            for cy in (0.25, 0.75):
                box(slot.cell, "cont", right + cx - 0.08, cy - 0.08, right + cx + 0.08, cy + 0.08)
        box(slot.cell, "M1", right + 0.62, 0.12, right + 1.38, 0.88)
        slot.risers.append(("vdd", right + 1.0, 0.5))
        box(slot.cell, "nwell", left - 0.31, -0.31, right + 1.74, max(finger, 1.0) + 0.31)
        slot.width = right + 2.3
    slot.height = poly_top + 0.22
    return slot


def device_slot(name, kind, params, x, y):
    """A slot holding one w-by-l PCell of the kit at (x, y): the slot, w and l in um."""
    width, length = size(params["w"]), size(params["l"])
    slot = Slot(name)
    device = pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u"})
    slot.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(x), um(y))))
    return slot, width, length


def res_slot(name, nodes, params):
    slot, width, length = device_slot(name, "rppd", params, 0.3, 0.7)
    middle = 0.3 + width / 2
    far, near = nodes[0], nodes[1]
    box(slot.cell, "M1", 0.32, 0.27, 1.46, 0.57)
    slot.risers.append((far, 1.3, 0.42))
    slot.risers.append((near, middle, 0.7 + length + 0.28))
    slot.width = 1.8
    slot.height = 0.7 + length + 0.61
    return slot


def cap_slot(name, nodes, params):
    slot, width, length = device_slot(name, "cmim", params, 0.8, 0.8)
    top_plate, bottom_plate = nodes
    plate_top = 0.8 + length + 0.6

    # top plate lands on Metal5 above the bottom plate's edge
    landing = plate_top + 0.6 + 0.31
    x = 0.8 + width / 2
    via(slot.cell, "Metal5", "TopMetal1", x, landing)
    box(slot.cell, "TM1", x - 0.82, 0.8 + length - 1.0, x + 0.82, landing)
    slot.plates.append((top_plate, x, landing))
    # the bottom plate leaves on the side of its other devices
    side = 0.8 + width - 1.0 if name in ("xc1", "xcv") else 0.8 + 1.0
    slot.plates.append((bottom_plate, side, plate_top - 0.5))
    slot.width = width + 1.6
    slot.height = landing + 0.31
    return slot


# Inverter chain
# The replica, the enable inverter, the header and the five inverters form one
# slot in the manner of a standard-cell row: nMOS over a vss rail, pMOS under a
# vdd rail, shared gates, and drains joined straight through the middle. Each
# output reaches the next gate on Metal1, so the fast nets never see the channel.
CHAIN = [("xnoff", "xh1"), ("xn1", "xp1"), ("xn2", "xp2"), ("xn3", "xp3"), ("xn4", "xp4"), ("xn5", "xp5"),
         ("xnen", "xpen"), ("xnr", "xpr"), (None, "xhr")]


def chain_slot(devices):
    slot = Slot("chain")
    columns_of = []
    for nmos, pmos in CHAIN:
        column = {}
        for role, name in (("n", nmos), ("p", pmos)):
            if name is None:
                continue
            model, (drain, gate, source, _), params = devices[name]
            fingers = int(params.get("ng", 1))
            width = size(params["w"])
            cell = pcell("nmos" if role == "n" else "pmos",
                         {"w": f"{width:g}u", "l": f"{size(params['l']):g}u", "ng": fingers})
            column[role] = dict(cell=cell, drain=drain, gate=gate, source=source, finger=width / fingers)
        columns_of.append(column)

    finger_n = max(c["n"]["finger"] for c in columns_of if "n" in c)
    finger_p = max(c["p"]["finger"] for c in columns_of)
    rail_n = (-1.45, -0.65)
    y_mid = finger_n + 0.4 + 0.6
    y_jump = y_mid - 0.75
    y_p = y_mid + 1.0
    y_up = y_p + finger_p + 0.5
    rail_p = (y_up + 0.6, y_up + 1.4)

    x = 1.5
    stripes = {}          # (column, role) -> [(x, net)]
    joined = []           # net joined through the middle, per column
    for index, column in enumerate(columns_of):
        column["x"] = x
        left = x + 0.9
        right = left
        for role, device in column.items():
            if role == "x":
                continue
            y0 = 0.0 if role == "n" else y_p
            slot.cell.insert(db.CellInstArray(device["cell"].cell_index(), db.Trans(um(left), um(y0))))
            found = [b for b in shapes_of(device["cell"], "M1") if b.height() >= um(device["finger"]) - 1]
            stripes[index, role] = [(left + b.center().x / 1000,
                                     device["source"] if k % 2 == 0 else device["drain"]) for k, b in enumerate(found)]
            polys = shapes_of(device["cell"], "poly")
            poly_right = left + polys[-1].right / 1000
            right = max(right, left + found[-1].right / 1000 + 0.07)
            if role == "n":
                strap = (device["finger"] + 0.18, device["finger"] + 0.40)
                for poly in polys:
                    box(slot.cell, "poly", left + poly.left / 1000, device["finger"], left + poly.right / 1000, strap[1])
            else:
                strap = (y_p - 0.40, y_p - 0.18)
                for poly in polys:
                    box(slot.cell, "poly", left + poly.left / 1000, strap[0], left + poly.right / 1000, y_p)
            box(slot.cell, "poly", x + 0.3, strap[0], poly_right, strap[1])

        # shared gate, contacted in the middle
        bottom = column["n"]["finger"] + 0.18 if "n" in column else y_mid - 0.15
        box(slot.cell, "poly", x + 0.3, bottom, x + 0.6, y_p - 0.18)
        via(slot.cell, "GatPoly", "Metal1", x + 0.45, y_mid)
        box(slot.cell, "M1", x + 0.3, y_mid - 0.17, x + 0.6, y_mid + 0.17)
        gate = column["p"]["gate"]
        if gate == "vss":
            box(slot.cell, "M1", x + 0.37, rail_n[1] - 0.1, x + 0.53, y_mid)

        # drains joined through the middle where the two devices share them
        same = "n" in column and column["n"]["drain"] == column["p"]["drain"]
        joined.append(column["p"]["drain"] if same else None)
        if same:
            drains_n = [xs for k, (xs, _) in enumerate(stripes[index, "n"]) if k % 2 == 1]
            drains_p = [xs for k, (xs, _) in enumerate(stripes[index, "p"]) if k % 2 == 1]
            if drains_n == drains_p:
                for xs in drains_n:
                    box(slot.cell, "M1", xs - 0.08, column["n"]["finger"], xs + 0.08, y_p)
            else:
                # Devices of unequal length or finger count: each drain meets the middle line on its own
                for xs in drains_n:
                    box(slot.cell, "M1", xs - 0.08, column["n"]["finger"] - 0.1, xs + 0.08, y_mid)
                for xs in drains_p:
                    box(slot.cell, "M1", xs - 0.08, y_mid, xs + 0.08, y_p + 0.1)
            column["odd"] = sorted(set(drains_n + drains_p))
            column["drain_n"] = drains_n[0]
            column["drain_p"] = drains_p[0]

        # sources and unjoined drains to the rails or the upper bars
        for k, (xs, net) in enumerate(stripes.get((index, "n"), [])):
            if k % 2 == 0:
                box(slot.cell, "M1", xs - 0.08, rail_n[1] - 0.1, xs + 0.08, 0.1)
            elif not same:
                box(slot.cell, "M1", xs - 0.08, column["n"]["finger"] - 0.1, xs + 0.08, y_jump)
                via(slot.cell, "Metal1", "Metal2", xs, y_jump)
                column["jump"] = (xs, net)
        for k, (xs, net) in enumerate(stripes[index, "p"]):
            if k % 2 == 1 and same:
                continue
            top_end = rail_p[0] + 0.1 if net == "vdd" else y_up
            box(slot.cell, "M1", xs - 0.08, y_p + column["p"]["finger"] - 0.1, xs + 0.08, top_end)
            if net != "vdd":
                via(slot.cell, "Metal1", "Metal2", xs, y_up)
        column["right"] = right
        x = right + 0.7
        if joined[-1] == "out":
            x_out = right + 1.2
            x = right + 2.4

    # upper bars (header nodes) and the drain jumper
    for net in {n for c in stripes for _, n in stripes[c]} - {"vdd", "vss"}:
        xs = [xs for (index, role), found in stripes.items() if role == "p"
              for k, (xs, n) in enumerate(found) if n == net and not (k % 2 == 1 and joined[index])]
        if len(xs) > 1:
            box(slot.cell, "M2", min(xs) - 0.15, y_up - 0.15, max(xs) + 0.15, y_up + 0.15)
    for index, column in enumerate(columns_of):
        if "jump" in column:
            xs, net = column["jump"]
            target = next(c["drain_n"] for c, j in zip(columns_of, joined) if j == net)
            via(slot.cell, "Metal1", "Metal2", target, y_jump)
            box(slot.cell, "M2", min(xs, target) - 0.15, y_jump - 0.15, max(xs, target) + 0.15, y_jump + 0.15)

    # middle lines: drains to the next gate, the replica's gate to its drain
    for index, column in enumerate(columns_of):
        if not joined[index]:
            continue
        net = joined[index]
        start, end = column["odd"][0], column["odd"][-1]
        if column["p"]["gate"] == net:
            start = column["x"] + 0.45
        if index + 1 < len(columns_of) and columns_of[index + 1]["p"]["gate"] == net:
            end = columns_of[index + 1]["x"] + 0.45
        half = 0.2 if net in WIDE else 0.1
        if net == "out":
            end = x_out + 0.5
        box(slot.cell, "M1", start - 0.08, y_mid - half, end + 0.08, y_mid + half)

        # a gate further away is reached on Metal2 above the middle line
        for other in columns_of:
            if other["p"]["gate"] == net and other is not column and \
                    (index + 1 == len(columns_of) or other is not columns_of[index + 1]):
                gate_x = other["x"] + 0.45
                y_far = y_mid + 0.62
                box(slot.cell, "M1", gate_x - 0.15, y_mid, gate_x + 0.15, y_far + 0.1)
                via(slot.cell, "Metal1", "Metal2", gate_x, y_far)
                via(slot.cell, "Metal1", "Metal2", column["drain_p"], y_far)
                box(slot.cell, "M2", min(gate_x, column["drain_p"]) - 0.15, y_far - 0.15,
                    max(gate_x, column["drain_p"]) + 0.15, y_far + 0.15)

    # rails and their ties
    width = x - 0.7 + 2.4
    box(slot.cell, "M1", 0.0, rail_n[0], width, rail_n[1])
    box(slot.cell, "M1", 0.0, rail_p[0], width, rail_p[1])
    tie = pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
    for tx in [1.2 + 3.0 * k for k in range(int((width - 2.7) / 3.0) + 1)]:
        slot.cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(um(tx), um(rail_n[0] + 0.01))))
        box(slot.cell, "active", tx, rail_p[0], tx + 1.0, rail_p[1])
        for cx in (0.25, 0.75):
            for cy in (0.23, 0.57):
                box(slot.cell, "cont", tx + cx - 0.08, rail_p[0] + cy - 0.08, tx + cx + 0.08, rail_p[0] + cy + 0.08)
    box(slot.cell, "nwell", 0.0, y_p - 0.31, width, rail_p[1] + 0.31)

    # leads to the channel
    outside = {"vm", "gp", "en"}
    for column in columns_of:
        if column["p"]["gate"] in outside:
            slot.direct.append((column["p"]["gate"], column["x"] + 0.45, y_mid))
    slot.direct.append(("out", x_out, y_mid))
    slot.direct.append(("vss", 0.6, sum(rail_n) / 2))
    slot.direct.append(("vdd", width - 0.8, sum(rail_p) / 2))
    slot.width = width
    slot.height = rail_p[1]
    return slot


# Trim sinks
# The five sinks stand in one column with their drains on a single Metal1 line
# (gp) and their gates on a Metal2 line (nb). Each switch sits beside its own
# sink, stepped sideways so that the code lines leave at separate places.
def trim_slot(devices):
    slot = Slot("trim")
    sink_x = 1.2 + 1.1 * 4 + 0.81 + 1.0
    vss_x = 0.5
    y = 0.0
    gate_pads = []
    for bit in (4, 3, 2, 1, 0):
        _, (drain, gate, source, _), params = devices[f"xmd{bit}"]
        width, length = size(params["w"]), size(params["l"])
        sink = pcell("nmos", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1})
        slot.cell.insert(db.CellInstArray(sink.cell_index(), db.Trans(um(sink_x), um(y))))
        stripes = [b for b in shapes_of(sink, "M1") if b.height() >= um(width) - 1]
        poly = shapes_of(sink, "poly")[0]
        source_x = sink_x + stripes[0].center().x / 1000
        drain_x = sink_x + stripes[-1].center().x / 1000
        strap = (y + width + 0.18, y + width + 0.40)
        box(slot.cell, "poly", sink_x - 0.6, strap[0], sink_x + poly.right / 1000, strap[1])
        via(slot.cell, "GatPoly", "Metal1", sink_x - 0.45, sum(strap) / 2)
        box(slot.cell, "M1", sink_x - 0.6, sum(strap) / 2 - 0.17, sink_x - 0.3, sum(strap) / 2 + 0.17)
        via(slot.cell, "Metal1", "Metal2", sink_x - 0.45, sum(strap) / 2)
        gate_pads.append(sum(strap) / 2)
        box(slot.cell, "M1", drain_x - 0.08, y - 0.1, drain_x + 0.08, y + width + 0.9)

        # switch beside the sink
        _, (s_drain, s_gate, s_source, _), s_params = devices[f"xms{bit}"]
        switch = pcell("nmos", {"w": s_params["w"], "l": s_params["l"], "ng": 1})
        switch_x = 1.2 + 1.1 * (4 - bit)
        switch_y = y + width / 2 - 0.15
        slot.cell.insert(db.CellInstArray(switch.cell_index(), db.Trans(um(switch_x), um(switch_y))))
        box(slot.cell, "M1", switch_x + 0.58, switch_y + 0.07, source_x + 0.08, switch_y + 0.23)
        box(slot.cell, "M1", vss_x - 0.08, switch_y + 0.07, switch_x + 0.23, switch_y + 0.23)
        box(slot.cell, "poly", switch_x + 0.34, switch_y + 0.3, switch_x + 0.47, switch_y + 0.75)
        via(slot.cell, "GatPoly", "Metal1", switch_x + 0.405, switch_y + 0.75)
        box(slot.cell, "M1", switch_x + 0.255, switch_y + 0.58, switch_x + 0.555, switch_y + 0.92)
        slot.direct.append((s_gate, switch_x + 0.405, switch_y + 0.75))
        y += width + 0.9

    top_y = y - 0.9 + 0.4
    box(slot.cell, "M2", sink_x - 0.6, gate_pads[0] - 0.15, sink_x - 0.3, gate_pads[-1] + 0.15)
    box(slot.cell, "M1", vss_x - 0.08, -1.0, vss_x + 0.08, top_y + 0.6)
    tie = pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
    slot.cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(um(vss_x - 0.39), um(-1.5))))
    slot.direct.append(("nb", sink_x - 0.45, gate_pads[-1]))
    slot.direct.append(("gp", drain_x, top_y + 0.6))
    slot.direct.append(("vss", vss_x, top_y + 0.6))
    box(slot.cell, "M1", drain_x - 0.08, top_y, drain_x + 0.08, top_y + 0.75)
    slot.width = sink_x + 5.2
    slot.height = top_y + 0.8
    return slot


def make_slot(name, devices):
    model, nodes, params = devices[name]
    if model.startswith("sg13_lv"):
        return mos_slot(name, model, nodes, params)
    if model == "rppd":
        return res_slot(name, nodes, params)
    return cap_slot(name, nodes, params)


# Rows
# A slot's bars are stacked right above its device. The top row is
# mirrored so that its bars also face the channel, and its leads to the channel
# run on Metal5 while the bottom row's run on Metal3.
BAR_PITCH = 0.7
GAP = 0.6


def lead_width(net):
    return 1.0 if net in WIDE else 0.3


def columns(net):
    return 2 if net in WIDE else 1


def draw_row(slots, leads):
    row_height = 0.0
    x0 = 0.0
    for slot in slots:
        nets = []
        for net, *_ in slot.risers:
            if net not in nets:
                nets.append(net)
        stub_x, cursor = {}, 0.3
        for net in nets:
            margin = 0.8 if net in QUIET else 0.0
            stub_x[net] = cursor + margin + lead_width(net) / 2
            cursor += lead_width(net) + 0.45 + 2 * margin
        slot.width = max(slot.width, cursor)
        bar_of = {net: slot.height + 0.5 + index * BAR_PITCH for index, net in enumerate(nets)}
        row_height = max([row_height, slot.height] + [y + 0.3 for y in bar_of.values()])

        for net, x, y in slot.risers:
            box(slot.cell, "M1", x - 0.08, y, x + 0.08, bar_of[net])
            via(slot.cell, "Metal1", "Metal2", x, bar_of[net])
        for net in nets:
            xs = [x for n, x, _ in slot.risers if n == net] + [stub_x[net]]
            half = 0.2 if net in WIDE else 0.15
            reach = max(0.15, lead_width(net) / 2)
            box(slot.cell, "M2", min(xs) - reach, bar_of[net] - half, max(xs) + reach, bar_of[net] + half)
            leads.append((net, x0 + stub_x[net], bar_of[net], "bar"))
        for net, x, y in slot.plates:
            leads.append((net, x0 + x, y, "plate"))
        for net, x, y in slot.direct:
            leads.append((net, x0 + x, y, "direct"))
        slot.x0 = x0
        x0 += slot.width + GAP
    return row_height


def kind(net):
    return "wide" if net in WIDE else "quiet" if net in QUIET else "plain"


def assign_tracks(spans, side):
    # The wide supply tracks lie lowest, beside the chain. Nets led only from
    # the bottom row come next and those led only from the top lie highest, so
    # most leads stop short of the channel.
    side = {net: -1 if net in WIDE else group for net, group in side.items()}
    order = sorted(spans, key=lambda n: (side[n], spans[n][0]))
    tracks = []
    track_of = {}
    for net in order:
        low, high = spans[net][0] - 0.7, spans[net][1] + 0.7
        for index, (group, wide, used) in enumerate(tracks):
            if group == side[net] and wide == kind(net) and all(high < a or low > b for a, b in used):
                used.append((low, high))
                track_of[net] = index
                break
        else:
            track_of[net] = len(tracks)
            tracks.append((side[net], kind(net), [(low, high)]))
    y, track_y = 0.0, []
    for _, wide, _ in tracks:
        width = 1.0 if wide == "wide" else 0.3
        space = 1.2 if wide == "quiet" else 0.4
        if wide == "quiet":
            y += space - 0.4
        track_y.append(y + width / 2)
        y += width + space
    return {net: track_y[index] for net, index in track_of.items()}, y


def main(path):
    devices = read_schematic()
    special = {"chain": chain_slot, "trim": trim_slot}
    bottom_slots = [special[n](devices) if n in special else make_slot(n, devices) for n in BOTTOM]
    top_slots = [special[n](devices) if n in special else make_slot(n, devices) for n in TOP]
    bottom_leads, top_leads = [], []
    bottom_height = draw_row(bottom_slots, bottom_leads)
    top_height = draw_row(top_slots, top_leads)

    # channel
    spans = {}
    for net, x, *_ in bottom_leads + top_leads:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in PORTS:
        low, high = spans[net]
        if high - low < 4.0:
            spans[net] = (low - 2.0, max(high, low + 2.0))
    rows = {}
    for net, *_ in bottom_leads:
        rows.setdefault(net, set()).add("bottom")
    for net, *_ in top_leads:
        rows.setdefault(net, set()).add("top")
    side = {net: 0 if found == {"bottom"} else 2 if found == {"top"} else 1 for net, found in rows.items()}
    offsets, channel = assign_tracks(spans, side)
    channel_bottom = bottom_height + 0.4
    track_y = {net: channel_bottom + offset for net, offset in offsets.items()}
    top_origin = channel_bottom + channel + 0.4 + top_height

    for slot in bottom_slots:
        top.insert(db.CellInstArray(slot.cell.cell_index(), db.Trans(um(slot.x0), 0)))
    for slot in top_slots:
        top.insert(db.CellInstArray(slot.cell.cell_index(), db.Trans(db.Trans.M0, um(slot.x0), um(top_origin))))

    for net, x, y, kind in bottom_leads:
        half = lead_width(net) / 2
        via(top, "Metal1" if kind == "direct" else "Metal2", "Metal3", x, y, columns(net))
        box(top, "M3", x - half, y - 0.1, x + half, track_y[net] + 0.1)
        via(top, "Metal3", "Metal4", x, track_y[net], columns(net))
    for net, x, y, kind in top_leads:
        half = lead_width(net) / 2
        y = top_origin - y
        if kind != "plate":
            via(top, "Metal2" if kind == "bar" else "Metal1", "Metal5", x, y, columns(net))
        box(top, "M5", x - half, track_y[net] - 0.1, x + half, y + 0.1)
        via(top, "Metal4", "Metal5", x, track_y[net], columns(net))
    for net, (low, high) in spans.items():
        half = lead_width(net) / 2
        box(top, "M4", low - 0.4, track_y[net] - half, high + 0.4, track_y[net] + half)

    # port labels on their tracks
    for net in PORTS:
        low, high = spans[net]
        half = lead_width(net) / 2
        box(top, "M4pin", low, track_y[net] - half, low + 1.0, track_y[net] + half)
        top.shapes(L["M4text"]).insert(db.Text(net, db.Trans(um(low + 0.5), um(track_y[net]))))

    layout.write(path)
    area = top.bbox().to_dtype(layout.dbu)
    print(f"bq_obuf: {area.width():.1f} x {area.height():.1f} um, {len(offsets)} nets on the channel")


if __name__ == "__main__":
    main(sys.argv[1])
