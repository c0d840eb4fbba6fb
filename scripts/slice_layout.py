#!/usr/bin/env python3
import os

import klayout.db as db

KIT = "SG13_dev"
WIDTH = 20.0
OUT = "build/gds/slice.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("slice")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
          "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "topmetal1": (126, 0)}


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, net, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))


# VIAS
def contact(x, y, on="activ"):
    square("cont", x, y, 0.16)
    square(on, x, y, 0.30)
    box("m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def via1(x, y):
    square("via1", x, y, 0.19)
    box("m1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    box("m2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def via2(x, y):
    square("via2", x, y, 0.19)
    box("m2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    box("m3", x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def via3(x, y):
    square("via3", x, y, 0.19)
    box("m3", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
    box("m4", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def stack(x, y, low="m1", high="m4"):
    """Vias from one metal up to another at (x, y)."""
    order = ["m1", "m2", "m3", "m4"]
    for step in range(order.index(low), order.index(high)):
        (via1, via2, via3)[step](x, y)


def hwire(layer, x0, x1, y, width=0.2):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=0.2):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


# DEVICES
class Device:
    """A kit PCell, with its fingers' stripes and gates in the slice's coordinates."""

    def __init__(self, kind, w, l, x, y, ng=1, turn=0, flip=False):
        self.l, self.ng, self.wf = l, ng, w / ng
        self.pitch = l + 0.38
        cell = layout.create_cell(kind, KIT, {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
        self.trans = db.DCplxTrans(1, turn, flip, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def box(self, layer, x0, y0, x1, y1):
        shape = self.trans * db.DBox(x0, y0, x1, y1)
        box(layer, shape.left, shape.bottom, shape.right, shape.top)

    def stripe_x(self, i):
        return 0.15 + i * self.pitch

    def gate_x(self, i):
        return 0.34 + i * self.pitch

    def stripe(self, i, y):
        """Via1 on stripe i at height y of its finger (0 to wf), as (x, y)."""
        x, y = self.at(self.stripe_x(i), y)
        via1(x, y)
        return x, y

    def extend(self, i, y0, y1):
        """Metal1 of stripe i stretched from y0 to y1 (local)."""
        x = self.stripe_x(i)
        self.box("m1", x - 0.08, y0, x + 0.08, y1)

    def strap(self, i, length):
        """Metal1 of stripe i stretched along the fingers' length, for devices on end."""
        x = self.stripe_x(i)
        x0, x1 = (x - 0.08, x + length) if length > 0 else (x + length, x + 0.08)
        self.box("m1", x0, 0, x1, self.wf)

    def gate(self, i, side=1, reach=0.38):
        """Poly contact reach beyond finger i's end (side 1 above, -1 below), as (x, y)."""
        x0 = self.gate_x(i)
        y = self.wf + reach if side > 0 else -reach
        y0, y1 = (self.wf / 2, y + 0.15) if side > 0 else (y - 0.15, self.wf / 2)
        self.box("poly", x0, y0, x0 + self.l, y1)
        x, y = self.at(x0 + self.l / 2, y)
        contact(x, y, on="poly")
        return x, y

    def gate_bar(self, first, last, side=1):
        """Poly bar joining fingers first..last beyond their ends."""
        y0, y1 = (self.wf + 0.18, self.wf + 0.53) if side > 0 else (-0.53, -0.18)
        self.box("poly", self.gate_x(first), y0, self.gate_x(last) + self.l, y1)


def tap_row(y, x0, x1, substrate):
    """Tie strip of Activ, 0.3 um tall, with contacts every 0.5 um."""
    box("activ", x0, y - 0.15, x1, y + 0.15)
    if substrate:
        box("psd", x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    n = int((x1 - x0 - 0.3) / 0.5) + 1
    start = (x0 + x1) / 2 - (n - 1) * 0.25
    for k in range(n):
        square("cont", start + k * 0.5, y, 0.16)


def rail(net, y, substrate):
    """Supply rail on Metal1, edge to edge, over its tie strip."""
    box("m1", 0, y - 0.45, WIDTH, y + 0.45)
    margin = 0.4 if substrate else 0.62
    tap_row(y, margin, WIDTH - margin, substrate)
    label("m1", net, 0.2, y)


def column(x, y0, y1, layer="m2"):
    vwire(layer, x, y0, y1)


def trunk(net, y, x0, x1):
    hwire("m3", x0, x1, y)


# BOTTOM RAIL
rail("vss", 0.45, substrate=True)

# WTA INPUT
# Eight 10 um fingers with a dummy at each end, so every active finger sees the same
# neighbours. Each dummy has its gate and both sides on src, so it carries nothing and
# LVS drops it.
xmin = Device("nmosHV", 100, 1, 0.6, 2.0, ng=10)
xmin.gate_bar(1, 8, side=-1)
vin_pins = [xmin.gate(i, side=-1) for i in range(1, 9)]
hwire("m1", vin_pins[0][0], vin_pins[-1][0], vin_pins[0][1], 0.26)
for gate, stripe in ((0, 0), (9, 10)):
    x, y = xmin.gate(gate, side=-1)
    xmin.extend(stripe, -0.38, 0)
    hwire("m1", x, xmin.at(xmin.stripe_x(stripe), 0)[0], y, 0.26)
for i in (0, 1, 3, 5, 7, 9, 10):
    xmin.extend(i, 10, 10.8)
SRC_Y = 12.6
hwire("m1", 0.67, 17.79, SRC_Y, 0.4)
DIODE_Y = 13.4
for i in (2, 4, 6, 8):
    x, y = xmin.stripe(i, 9.6)
    column(x, y, DIODE_Y)
    via2(x, DIODE_Y)
trunk("diode", DIODE_Y, 3.51, 11.79)
x, y = vin_pins[4]
via1(x, y)
column(x, y, 0.1)
label("m2", "vin", x, 0.3)

# GATING SWITCH
# Beside the input device, so src stays a short Metal1 bar. The PMOS has a well of its own
# at vdda, fed from the rail above on Metal4.
switch_n = Device("nmosHV", 5, 0.45, 16.73, 9.5, ng=2)
switch_p = Device("pmosHV", 10, 0.4, 16.78, 2.6, ng=2)
switch_n.extend(1, 2.5, 3.3)
switch_n.gate_bar(0, 1, side=-1)
obj_pins = [switch_n.gate(i, side=-1) for i in (0, 1)]
hwire("m1", 15.5, obj_pins[1][0], obj_pins[0][1], 0.26)
stack(15.5, obj_pins[0][1])
switch_p.gate_bar(0, 1, side=1)
objb_pins = [switch_p.gate(i, side=1) for i in (0, 1)]
hwire("m1", objb_pins[0][0], 19.4, objb_pins[0][1], 0.26)
stack(19.4, objb_pins[0][1])
for i in (0, 1, 2):
    xn, yn = switch_n.stripe(i, 0.35)
    xp, yp = switch_p.stripe(i, 4.6)
    column(xn, yn, yp)
box("nwell", 15.58, 1.98, 19.5, 8.22)
box("activ", 16.2, 2.6, 16.5, 7.6)
for k in range(10):
    square("cont", 16.35, 2.85 + k * 0.5, 0.16)
box("m1", 16.27, 2.6, 16.43, 7.6)
stack(16.35, 5.1)

# SRC KEEPER
# In the free strip between the src bar and the middle vss rail, so no matched device
# moves. The 4 um sink lies flat to fit the strip, with its source stripe up to the rail.
# The park device's drain drops onto the src bar's right end, and Metal1 joins the park net.
KEEPER_Y = 13.1
park_sink = Device("nmosHV", 0.3, 4, 12.0, KEEPER_Y)
park = Device("nmosHV", 0.3, 0.45, 16.9, KEEPER_Y)
park_sink.extend(0, 0.3, 1.2)
park.extend(1, -0.4, 0)
hwire("m1", park_sink.at(park_sink.stripe_x(1), 0)[0], park.at(park.stripe_x(0), 0)[0], KEEPER_Y + 0.15, 0.16)
# The park gate joins objb's Metal4 drop at the right edge; the sink's gate climbs to the
# vbn track once the channel is drawn.
x, y = park.gate(0, side=1)
hwire("m1", x, 19.4, y, 0.26)
stack(19.4, y)
PARK_VBN = park_sink.gate(0, side=1)
stack(*PARK_VBN)

# MIDDLE RAIL
rail("vss", 14.6, substrate=True)

# CHANNEL TRACKS BETWEEN THE WTA'S NMOS AND PMOS
T_OUT2_LOW, T_OUT_LOW, T_VCOM, T_VBN, T_OUT_HIGH, T_OUT2_HIGH, T_OUTB, T_OUT2B = (
    21.2, 21.7, 22.2, 22.7, 23.2, 23.7, 24.2, 24.7)
for net, y in (("vcom", T_VCOM), ("vbn", T_VBN)):
    box("m3", 0, y - 0.1, WIDTH, y + 0.1)
    label("m3", net, 0.3, y)
# The park sink's gate comes up on Metal4, clear of the obj drop.
vwire("m4", PARK_VBN[0], PARK_VBN[1], T_VBN)
via3(PARK_VBN[0], T_VBN)

# TAIL AND COMPARISON SINKS
# One row of islands under one poly gate on vbn, all 4 um long. No legal unit divides
# 1 : 2.2 : 0.8 um, so the tail, the sink and the share sink are drawn as 2, 4 and 2
# fingers of 0.5, 0.55 and 0.4 um, in the same order from both ends.
SINK_Y = 15.5
sinks = [(0.4, "out2"), (0.55, "out"), (0.5, "vcom"), (0.55, "out"),
         (0.55, "out"), (0.5, "vcom"), (0.55, "out"), (0.4, "out2")]
tracks = {"out2": T_OUT2_LOW, "out": T_OUT_LOW, "vcom": T_VCOM}
left = 11.05
edges = []
for w, net in sinks:
    island = Device("nmosHV", w, 4, left + w, SINK_Y, turn=90)
    x, y = island.stripe(1, w / 2)
    column(x, y, tracks[net])
    via2(x, tracks[net])
    edges.append((left, left + w))
    left += w + 0.6
box("poly", edges[0][0] - 0.18, SINK_Y + 0.34, edges[-1][1] + 0.18, SINK_Y + 4.34)
box("m1", edges[0][0], 14.6, edges[-1][1], SINK_Y + 0.23)
x = (edges[3][1] + edges[4][0]) / 2
contact(x, SINK_Y + 2.34, on="poly")
via1(x, SINK_Y + 2.34)
column(x, SINK_Y + 2.34, T_VBN)
via2(x, T_VBN)
trunk("out2", T_OUT2_LOW, 2.41, edges[-1][1])
trunk("out", T_OUT_LOW, 0.75, 17.975)

# VCOM TO THE SWITCH
x, y = switch_n.stripe(2, 2.2)
column(x, y, T_VCOM)
via2(x, T_VCOM)
# The left stripes join the sink island's column just beside them.
x, y = switch_n.at(switch_n.stripe_x(0), 0.35)
column(x, y, SINK_Y + 4.53)

# POWER-DOWN PULL-DOWNS
# out and out2 sit on either side of the shared vss stripe.
pull = Device("nmosHV", 1, 0.45, 0.6, 19.5, ng=2)
pull.extend(1, -4.9, 0)
pull.gate_bar(0, 1, side=1)
pd_pins = [pull.gate(i, side=1) for i in (0, 1)]
hwire("m1", pd_pins[0][0], pd_pins[1][0], pd_pins[0][1], 0.26)
PD_X = 1.58
stack(PD_X, pd_pins[0][1])
for i, net in ((0, "out"), (2, "out2")):
    x, y = pull.stripe(i, 0.25)
    column(x, y, tracks[net])
    via2(x, tracks[net])

# WTA OUTPUT INVERTERS
# NMOS below the channel and PMOS above it, each pair on the same gate and drain
# columns. The 4 um and 3 um long first stages stand on end to fit the pitch.
R2_Y, R3_Y = 25.6, 35.2
INVERTER_P_Y = 30.82
first_stages = ((3.31, "out", "outb", T_OUT_LOW, T_OUT_HIGH, T_OUTB),
                (5.2, "out2", "out2b", T_OUT2_LOW, T_OUT2_HIGH, T_OUT2B))
for x, gate_net, drain_net, low, high, drain_track in first_stages:
    n = Device("nmosHV", 0.5, 4, x, SINK_Y, turn=90)
    p = Device("pmosHV", 1, 3, x + 0.25, INVERTER_P_Y, turn=90)
    box("m1", x - 0.5, 14.6, x, SINK_Y + 0.23)
    p.strap(1, R3_Y - INVERTER_P_Y - p.stripe_x(1))
    xg, yg = n.gate(0, side=-1, reach=0.63)
    _, yp = p.gate(0, side=-1)
    via1(xg, yg)
    via1(xg, yp)
    column(xg, yg, yp)
    for y in (low, high):
        via2(xg, y)
    xd, yd = n.stripe(1, 0.25)
    _, ydp = p.stripe(0, 0.5)
    column(xd, yd, ydp)
    via2(xd, drain_track)
second_stages = ((6.18, "outb", "win", T_OUTB), (7.52, "out2b", "share", T_OUT2B))
for x, gate_net, drain_net, gate_track in second_stages:
    n = Device("nmosHV", 1, 0.45, x, 19.0)
    p = Device("pmosHV", 2, 0.4, x + 0.025, R3_Y - 0.7, flip=True)
    n.extend(0, -3.95, 0)
    p.extend(0, -0.7, 0)
    xg = x + 0.365
    for device in (n, p):
        xc, yc = device.gate(0, side=1)
        hwire("m1", xg, xc, yc, 0.26)
        via1(xg, yc)
    column(xg, n.at(0, 1.38)[1], p.at(0, 2.38)[1])
    via2(xg, gate_track)
    xd, yd = n.stripe(1, 0.5)
    _, ydp = p.stripe(1, 1.7)
    column(xd, yd, ydp)
    label("m2", drain_net, xd, 26.0)
trunk("outb", T_OUTB, 3.06, 6.545)
trunk("out2b", T_OUT2B, 4.95, 7.885)

# WTA SUPPLY RAIL
rail("vdda", R2_Y, substrate=False)

# WTA LOAD AND COPIES
# Three rows of four 2 um fingers under one gate: diode load A, copy B and share copy
# C as A B / C C / B A, so each has its centroid in the middle of the block.
LOAD_X = 9.26
rows = [Device("pmosHV", 8, 2, LOAD_X, y, ng=4) for y in (26.7, 29.6, 32.5)]
for row in rows:
    for i in (0, 2, 4):
        row.extend(i, -0.9, 2.9)
rows[0].extend(0, -1.1, 0)
rows[0].gate_bar(0, 3, side=1)
rows[1].gate_bar(0, 3, side=-1)
rows[1].gate_bar(0, 3, side=1)
rows[2].gate_bar(0, 3, side=-1)
rows[0].extend(1, 2, 2.58)
contact(rows[0].at(rows[0].stripe_x(1), 2.45)[0], 29.15, on="poly")
rows[2].extend(3, -0.58, 0)
contact(rows[2].at(rows[2].stripe_x(3), 0)[0], 32.05, on="poly")
x, y = rows[0].stripe(1, 0.3)
column(x, DIODE_Y, y)
x, y = rows[0].stripe(3, 0.3)
column(x, y, T_OUT_HIGH)
via2(x, T_OUT_HIGH)
x, y = rows[2].stripe(1, 0.3)
xg = rows[2].at(rows[2].gate_x(1) + 1, 0)[0]
hwire("m2", x, xg, y)
column(xg, y, T_OUT_HIGH)
via2(xg, T_OUT_HIGH)
for stripe, gate in ((1, 0), (3, 2)):
    x, y = rows[1].stripe(stripe, 0.3)
    xg = rows[1].at(rows[1].gate_x(gate) + 1, 0)[0]
    hwire("m2", x, xg, y)
    column(xg, y, T_OUT2_HIGH)
    via2(xg, T_OUT2_HIGH)
trunk("out", T_OUT_HIGH, 3.94, 16.55)
trunk("out2", T_OUT2_HIGH, 5.83, 15.36)

# WTA WELL
# One well from the WTA's rail to the top of the comparator's PMOS, at vdda.
rail("vdda", R3_Y, substrate=False)
box("psd", LOAD_X - 0.18, 26.3, LOAD_X + 10, 34.9)
box("psd", 2.38, INVERTER_P_Y - 0.18, LOAD_X, 34.9)
box("nwell", 0, R2_Y - 0.77, WIDTH, 40.92)
hwire("m4", 16.35, 17.2, R2_Y, 0.29)
vwire("m4", 16.35, 5.1, R2_Y)
stack(17.2, R2_Y)

# COMPARATOR PMOS
# Stage one on the left half and stage two on the right, 10 um apart, in one
# orientation. Gates face the channel above, sources reach the rail below.
D_Y = 36.3
U_PD, U_OBJ, U_OBJB, U_PDB, U_NODE, U_AMP, U_S1, U_S2, U_SQ = (
    41.5, 42.0, 42.5, 43.0, 43.5, 44.0, 44.5, 45.0, 45.5)


def up(x, y, track):
    """Metal2 column from a via at (x, y) to its track, with the via onto the track."""
    column(x, y, track)
    via2(x, track)


def diode(x, w, l, ng=1):
    """Diode PMOS with its sources on the rail below and its drain tied to the gate above."""
    device = Device("pmosHV", w, l, x, D_Y, ng=ng)
    for i in range(0, ng + 1, 2):
        device.extend(i, -1.1, 0)
    if ng > 1:
        device.gate_bar(0, ng - 1, side=1)
    xg, yg = device.gate(0, side=1)
    xs = device.at(device.stripe_x(1), 0)[0]
    device.extend(1, w / ng, w / ng + 0.38)
    hwire("m1", xg, xs, yg, 0.34)
    via1(xs - 0.29, yg)
    return xs - 0.29, yg


up(*diode(0.62, 8, 0.5, ng=2), U_S1)
up(*diode(10.62, 4, 1), U_S2)

follower = Device("pmosHV", 2, 0.4, 3.3, D_Y)
xg, yg = follower.gate(0, side=1)
hwire("m1", xg, 4.24, yg, 0.26)
via1(4.24, yg)
up(4.24, yg, U_AMP)
x, y = follower.stripe(0, 1.0)
hwire("m2", 3.05, x, y, 0.5)
up(3.05, y, U_NODE)
x, y = follower.stripe(1, 1.0)
hwire("m2", x, 4.9, y)
stack(4.9, y, low="m2")
VSS_X = 4.9

releases = Device("pmosHV", 2, 0.4, 5.3, D_Y, ng=2)
releases.extend(1, -1.1, 0)
releases.gate_bar(0, 1, side=1)
for i in (0, 1):
    releases.gate(i, side=1)
xb = releases.at(releases.stripe_x(1), 0)[0]
yb = D_Y + 1 + 0.38
hwire("m1", releases.at(releases.gate_x(0), 0)[0] + 0.2, releases.at(releases.gate_x(1), 0)[0] + 0.2, yb, 0.26)
via1(xb, yb)
up(xb, yb, U_PDB)
up(*releases.stripe(0, 0.5), U_NODE)
up(*releases.stripe(2, 0.5), U_AMP)

inverter_pd = Device("pmosHV", 0.5, 0.4, 7.8, D_Y)
inverter_pd.extend(0, -1.1, 0)
xg, yg = inverter_pd.gate(0, side=1)
hwire("m1", xg - 0.2, xg, yg, 0.26)
via1(xg - 0.2, yg)
up(xg - 0.2, yg, U_PD)
up(*inverter_pd.stripe(1, 0.25), U_PDB)

second_p = Device("pmosHV", 1, 1, 13.4, D_Y)
second_p.extend(0, -1.1, 0)
xg, yg = second_p.gate(0, side=1)
via1(xg, yg)
up(xg, yg, U_SQ)
up(*second_p.stripe(1, 0.5), U_OBJB)

output_p = Device("pmosHV", 2, 0.4, 15.6, D_Y)
output_p.extend(0, -1.1, 0)
xg, yg = output_p.gate(0, side=1)
hwire("m1", xg - 0.2, xg, yg, 0.26)
via1(xg - 0.2, yg)
up(xg - 0.2, yg, U_OBJB)
up(*output_p.stripe(1, 1.0), U_OBJ)

holds = Device("pmosHV", 1, 0.4, 17.1, D_Y, ng=2)
holds.extend(1, -1.1, 0)
holds.gate_bar(0, 1, side=1)
for i in (0, 1):
    holds.gate(i, side=1)
xb = holds.at(holds.stripe_x(1), 0)[0]
yb = D_Y + 0.5 + 0.38
hwire("m1", holds.at(holds.gate_x(0), 0)[0] + 0.2, holds.at(holds.gate_x(1), 0)[0] + 0.2, yb, 0.26)
via1(xb, yb)
up(xb, yb, U_PDB)
up(*holds.stripe(0, 0.25), U_S1)
up(*holds.stripe(2, 0.25), U_S2)
box("psd", 0.15, D_Y - 0.4, 19.14, D_Y + 4.4)

# COMPARATOR CHANNEL
# obj, objb and pd come up from the WTA on Metal4.
box("m3", 0, U_PD - 0.1, WIDTH, U_PD + 0.1)
label("m3", "pd", 0.3, U_PD)
vwire("m4", PD_X, 20.38, U_PD)
via3(PD_X, U_PD)
vwire("m4", 15.5, 9.12, U_OBJ)
via3(15.5, U_OBJ)
vwire("m4", 19.4, 7.98, U_OBJB)
via3(19.4, U_OBJB)

# INPUT STAGES
# Each input PMOS has its body on its own source, so it sits in a well of its own,
# tied by a strip beside its source.
F_TOP = 46.5


def input_stage(x, w, l, source_track, gate_track, drain_track):
    device = Device("pmosHV", w, l, x, F_TOP, flip=True)
    box("nwell", x - 1.13, F_TOP - 1.62, x + 3.3, F_TOP + 0.62)
    box("activ", x - 0.51, F_TOP - 1, x - 0.21, F_TOP)
    for k in range(2):
        square("cont", x - 0.36, F_TOP - 0.75 + k * 0.5, 0.16)
    box("m1", x - 0.44, F_TOP - 1, x - 0.28, F_TOP + 0.38)
    device.extend(0, -0.38, 0)
    hwire("m1", x - 0.36, x + 0.15, F_TOP + 0.3, 0.16)
    xg, yg = device.gate(0, side=1)
    via1(xg, yg)
    up(xg, yg, gate_track)
    up(*device.stripe(0, min(0.7, w / 2)), source_track)
    up(*device.stripe(1, min(0.7, w / 2)), drain_track)


# The first stage's drain lands where the 2 um long device had it, on amp's column.
input_stage(2.71, 0.5, 1, U_S1, U_NODE, U_AMP)
input_stage(11.71, 1, 2, U_S2, U_AMP, U_SQ)

# COMPARATOR NMOS
# Sources face the top rail. Every other terminal drops to the channel on Metal4,
# over the input stages' wells.
E_Y = 48.0
R4_Y = 55.4


def down(x, y, track):
    stack(x, y)
    vwire("m4", x, y, track)
    via3(x, track)


sink = Device("nmosHV", 2, 4, 3.0, E_Y, turn=90)
bleed = Device("nmosHV", 0.3, 4, 3.9, E_Y, turn=90)
box("poly", 0.5, E_Y + 0.34, 4.08, E_Y + 4.34)
contact(0.65, E_Y + 2.34, on="poly")
stack(0.65, E_Y + 2.34)
vwire("m4", 0.65, T_VBN, E_Y + 2.34)
stack(0.65, T_VBN, low="m3")
for device, track in ((sink, U_AMP), (bleed, U_S1)):
    w = device.wf
    down(*device.stripe(0, w / 2), track)
    device.strap(1, R4_Y - E_Y - device.stripe_x(1))

# The second stage's bias load takes vbn on Metal4 from the WTA's channel.
load2 = Device("nmosHV", 2, 2, 12.0, E_Y, turn=90)
down(*load2.stripe(0, 1.0), U_SQ)
LOAD2_VBN = load2.gate(0, side=-1)
stack(*LOAD2_VBN)
vwire("m4", LOAD2_VBN[0], T_VBN, LOAD2_VBN[1])
via3(LOAD2_VBN[0], T_VBN)
load2.strap(1, R4_Y - E_Y - load2.stripe_x(1))

# The NMOS follower's drain is vdda, taken down to the rail under the comparator's PMOS.
follower_n = Device("nmosHV", 2, 0.45, 6.0, E_Y + 2, flip=True)
down(*follower_n.gate(0, side=1), U_AMP)
hwire("m1", 5.65, 6.15, E_Y + 1.5, 0.2)
down(5.65, E_Y + 1.5, U_NODE)
hwire("m1", 6.98, 7.48, E_Y + 1.5, 0.2)
stack(7.48, E_Y + 1.5)
vwire("m4", 7.48, R3_Y, E_Y + 1.5)
stack(7.48, R3_Y)

for x, w, gate_track, drain_track in ((8.2, 1, U_SQ, U_OBJB), (13.0, 1, U_OBJB, U_OBJ)):
    device = Device("nmosHV", w, 0.45, x, E_Y + w, flip=True)
    device.extend(0, -(R4_Y - E_Y - w), 0)
    down(*device.gate(0, side=1), gate_track)
    hwire("m1", x + 0.98, x + 1.18, E_Y + w / 2, 0.2)
    down(x + 1.18, E_Y + w / 2, drain_track)

# Power-down NMOS: the local inverter's pull-down and sq's hold share the vss stripe.
pd_pair = Device("nmosHV", 1, 0.45, 16.5, E_Y + 0.5, ng=2, flip=True)
pd_pair.extend(1, -(R4_Y - E_Y - 0.5), 0)
pd_pair.gate_bar(0, 1, side=1)
down(*pd_pair.gate(0, side=1), U_PD)
hwire("m1", 16.2, 16.65, E_Y + 0.25, 0.2)
down(16.2, E_Y + 0.25, U_PDB)
down(*pd_pair.at(pd_pair.stripe_x(2), 0.25), U_SQ)

# CLAMP FEEDBACK CAPACITOR
# Over the comparator channel, between the Metal4 drops of the node (under the bottom
# plate) and of amp (under the top plate's landing beside it).
feedback = layout.create_cell("cmim", KIT, {"w": "1.4u", "l": "1.4u"})
top.insert(db.DCellInstArray(feedback.cell_index(), db.DTrans(db.DVector(4.2, 44.8))))
square("via4", 5.65, 45.5, 0.19)
box("m5", 6.41, 45.09, 7.03, 45.91)
square("via4", 6.565, 45.5, 0.19)
square("topvia1", 6.72, 45.5, 0.42)
box("topmetal1", 4.27, 44.68, 7.54, 46.32)

for net, y, x0, x1 in (("obj", U_OBJ, 14.18, 16.53), ("objb", U_OBJB, 9.38, 19.4),
                       ("pdb", U_PDB, 6.23, 18.03), ("node", U_NODE, 3.05, 5.65),
                       ("amp", U_AMP, 2.0, 13.05), ("s1", U_S1, 1.36, 17.25),
                       ("s2", U_S2, 11.86, 18.81), ("sq", U_SQ, 8.765, 18.81)):
    trunk(net, y, x0, x1)
label("m3", "node", 3.05, U_NODE)
label("m3", "obj", 16.0, U_OBJ)

# TOP RAIL
# The PMOS follower's drain reaches vss here on Metal4.
rail("vss", R4_Y, substrate=True)
stack(VSS_X, R4_Y)
vwire("m4", VSS_X, 37.3, R4_Y)

# VSS SPINE
# The three vss rails meet on Metal4, not only through the substrate.
for y in (0.45, 14.6, R4_Y):
    stack(10.0, y)
vwire("m4", 10.0, 0.45, R4_Y)

# THICK OXIDE
box("tgo", 0, 0, WIDTH, top.dbbox().top)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
