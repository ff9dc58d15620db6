# ---------------------------------------------------------------------------
# tacrx_core.py  layout of the divider, followers and switching quads
# ---------------------------------------------------------------------------
import os
import sys

import gdstk

# ===========================================================================
# Design constants
# ===========================================================================
QUAD_UNITS = 8          # repeated npn13G2 of each quad device (even)
PAIR_UNITS = 4          # repeated npn13G2 of each latch and follower device
LOAD = "rppd_w4_l2p6"   # latch loads, 186 ohm
TAIL = "rppd_w4_l6p4"   # latch tails, 407 ohm
PULL = "rppd_w2_l9p5"   # follower pull-downs, 1.27 kohm
BIAS = "rppd_w1_l7p4"   # quad base bias, 2 kohm
COUPLER = "cmim_w20_l20"  # 600 fF

PITCH = 6.7             # npn13G2 cell pitch, pSD rings abut
AXIS = 8.0              # first device column from the core axis
OUT = "build/gds/tacrx_core.gds"
PCELLS = "build/gds/pcells"

# Widths of the lines that carry DC, against the kit's rule of 2 mA per um
# on Metal2 to Metal5 and 0.4 mA a via (process specification, maximum
# current densities, 105 C). Currents are at ff_hot, where the core draws
# 9.5 mA, so each half at most 4.8 mA.
VDD_RAIL = 5.0          # Metal3, 4.8 mA each side of the port, 0.96 mA/um
VDD_TRUNK = 4.0         # Metal4, followers of a half, under 4.8 mA, 1.2 mA/um
VSS_RAIL = 3.0          # Metal3, 4.8 mA near the port, 1.6 mA/um
VSS_TRUNK = 4.0         # Metal4, one tail, under 4.8 mA, 1.2 mA/um
WIDE = 0.8              # Metal3 quad lines, 1.1 mA, 1.4 mA/um
TAIL_LINE = 1.2         # Metal3 latch tail, 1.6 mA at tt, 1.3 mA/um
FOOT_RAIL = 2.0         # Metal3, follower feet, 2.8 mA a half, 1.4 mA/um
SIGNAL = 0.4

LAYER = {
    "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25),
        "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# npn13G2 terminals in the kit cell: via centres on the C and B strips
C_Y, B_Y = 1.13, -1.14
C_DX, E_DX = -0.6, 0.6
TIE_Y = -2.88           # middle of the lower Activ ring strip

# ===========================================================================
# Drawing helpers
# ===========================================================================
lib = gdstk.Library("tacrx_core")
half = gdstk.Cell("tacrx_core_half")
top = gdstk.Cell("tacrx_core")


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cuts(cell, level, x0, y0, x1, y1):
    """Via array of one level (1 to 4) inside a rectangle, with its pads."""
    size, space = 0.19, 0.3
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    nx = max(1, int((x1 - x0 - 0.1 + space) // (size + space)))
    ny = max(1, int((y1 - y0 - 0.1 + space) // (size + space)))
    xs = (x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2
    ys = (y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = xs + i * (size + space), ys + j * (size + space)
            box(cell, "v%d" % level, x, y, x + size, y + size)
    for layer in (METALS[level - 1], METALS[level]):
        box(cell, layer, x0, y0, x1, y1)


def via(cell, level, x, y, size=0.5):
    cuts(cell, level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high, size=0.5):
    for level in range(low, high):
        via(cell, level, x, y, size)


def stub(cell, x, y_pin, y_bus, width=0.3, via1=True, reach=None):
    """Metal2 strap from a Metal1 pin (or Metal2 at y_pin) to a Metal3 bus.

    reach carries the strap on past its bus, so that it crosses the same
    lines as the strap of its twin net."""
    up = 1 if y_bus > y_pin else -1
    y_end = y_bus if reach is None or (reach - y_bus) * up < 0 else reach
    box(cell, "m2", x - width / 2, y_pin - up * 0.105, x + width / 2, y_end + up * 0.15)
    if via1:
        cuts(cell, 1, x - width / 2 + 0.05, y_pin - 0.105, x + width / 2 - 0.05, y_pin + 0.105)
        box(cell, "m2", x - width / 2, y_pin - 0.105, x + width / 2, y_pin + 0.105)
    cuts(cell, 2, x - width / 2 + 0.05, y_bus - 0.15, x + width / 2 - 0.05, y_bus + 0.15)


def hline(cell, layer, y, x0, x1, width):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ===========================================================================
# Kit cells
# ===========================================================================
def size(name):
    """Width and length in um from a PCell name such as rppd_w4_l1p8."""
    _, w, length = name.split("_")
    return float(w[1:].replace("p", ".")), float(length[1:].replace("p", "."))


# the Makefile asks for the PCells to make before the layout
if sys.argv[1:] == ["--pcells"]:
    print(" ".join(sorted({LOAD, TAIL, PULL, BIAS, COUPLER})))
    sys.exit(0)

kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"],
                                  "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = kit["npn13G2"]
lib.add(npn, *npn.dependencies(True))

device = {}
for name in (LOAD, TAIL, PULL, BIAS, COUPLER):
    pcell = gdstk.read_gds(os.path.join(PCELLS, name + ".gds"))[name]
    lib.add(pcell)
    device[name] = pcell


def rppd(name, x, y):
    """Place an rppd with its body from y upwards; return its head centres."""
    half.add(gdstk.Reference(device[name], (x, y)))
    w, length = size(name)
    return (x + w / 2, y - 0.28), (x + w / 2, y + length + 0.28)


# ===========================================================================
# Device rows
# ===========================================================================
def row(y, kinds, flip, c_bus, b_bus, e_bus, b_dx=0.0, widths=None, tie=True, reach=None):
    """Row of npn13G2 cells from AXIS outwards, each strapped to its buses.

    kinds lists (collector, base, emitter) nets a cell; the bus maps give the
    y of each net's Metal3 line. A flipped row has its collector below."""
    s = -1 if flip else 1
    widths, reach = widths or {}, reach or {}
    for i, (c, b, e) in enumerate(kinds):
        x = AXIS + PITCH * (i + 0.5)
        half.add(gdstk.Reference(npn, (x, y), x_reflection=flip))
        stub(half, x + C_DX, y + s * C_Y, c_bus[c], widths.get(c, 0.3), reach=reach.get(c))
        stub(half, x + b_dx, y + s * B_Y, b_bus[b], reach=reach.get(b))
        stub(half, x + E_DX, y, e_bus[e], widths.get(e, 0.3), via1=False, reach=reach.get(e))

        # substrate tie on the cell's own ring
        tie_y = y + s * TIE_Y
        for k in range(12 if tie else 0):
            cx = x - 2.75 + 0.5 * k
            box(half, "cont", cx - 0.08, tie_y - 0.08, cx + 0.08, tie_y + 0.08)
    if tie:
        hline(half, "m1", tie_y, AXIS + 0.3, X_VSS, 0.34)
        stack(half, X_VSS, tie_y, 1, 4)


def interleave(count, names):
    """Common-centroid order: ABBA for two devices, ABCDDCBA for four."""
    order = []
    for group in range(count):
        order += names if group % 2 == 0 else names[::-1]
    return order


pair = interleave(PAIR_UNITS, ["a", "b"])
# The clock row turns its second half round, so that the hold collector
# straps, which rise past ia and ib, lie beside as many ia as ib base straps
clock = pair[:PAIR_UNITS] + interleave(PAIR_UNITS // 2, ["b", "a"])
quad_top = interleave(QUAD_UNITS // 2, ["1", "2", "3", "4"])
quad_bottom = quad_top[::-1]

X_ROW = AXIS + PITCH * len(pair)                # latch and follower rows
X_QUAD = AXIS + PITCH * len(quad_top)           # quad rows
X_OUT = max(X_ROW, X_QUAD) + 1.0
X_OA, X_HOLD, X_OB = X_ROW + 1.4, X_ROW + 2.8, X_ROW + 4.2
X_VDD = X_OUT + 5.0 + VDD_TRUNK / 2
X_VSS = X_OUT + 10.0 + VSS_TRUNK / 2
X_EDGE = X_VSS + VSS_TRUNK / 2
X_LATCH = AXIS + PITCH * len(pair) / 2          # latch and follower centre
X_QC = AXIS + PITCH * len(quad_top) / 2         # quad and coupler centre

# axis straps (Metal4) of the nets that cross to the other half
AXIS_X = {"oa": 0.8, "ob": 1.8, "ia": 2.8, "ib": 3.8, "ckt": 4.8, "ckh": 5.8}

# ===========================================================================
# Switching quad, two rows
# ===========================================================================
# The emitter lines (ea, eb) run between the collector lines in both
# channels, and ca and cb trade places between them: ca lies next to ea and
# the top row in one, cb next to ea and the bottom row in the other. A vss
# rail lies beyond each channel. The collector lines then see the same
# neighbours under the swap of the two sides, and each sees ea as much as eb.
Y_Q2 = 9.0
Y_Q1 = Y_Q2 + 6.66
QUAD_LOW = {"cb": Y_Q2 - 1.9, "ea": Y_Q2 - 3.9, "eb": Y_Q2 - 5.9, "ca": Y_Q2 - 7.9}
QUAD_HIGH = {"ca": Y_Q1 + 1.9, "ea": Y_Q1 + 3.9, "eb": Y_Q1 + 5.9, "cb": Y_Q1 + 7.9}
Y_LA = Y_Q1 - 1.66                      # LO lines apart, each 1.2 um from a tie
Y_LB = Y_Q2 + 1.66
LO = {"la": Y_LA, "lb": Y_LB}

# unit: (collector, base, emitter)
QUAD = {"1": ("ca", "la", "ea"), "2": ("cb", "lb", "ea"),
        "3": ("ca", "lb", "eb"), "4": ("cb", "la", "eb")}
row(Y_Q1, [QUAD[k] for k in quad_top], False, QUAD_HIGH, LO, QUAD_HIGH)
row(Y_Q2, [QUAD[k] for k in quad_bottom], True, QUAD_LOW, LO, QUAD_LOW, b_dx=C_DX)

# Two eb trunks flank the others, so that ea and eb each lie beside both ca
# and cb
TRUNKS = ["eb", "ca", "ea", "cb", "eb"]
x_first = AXIS + PITCH / 2 - 1.2
x_last = X_OUT + 0.6 + 2.0 * (len(TRUNKS) - 1) + WIDE / 2
for k, net in enumerate(TRUNKS):
    x = X_OUT + 0.6 + 2.0 * k
    for bus in (QUAD_LOW, QUAD_HIGH):
        hline(half, "m3", bus[net], x_first, x_last, WIDE)
        cuts(half, 3, x - WIDE / 2, bus[net] - WIDE / 2, x + WIDE / 2, bus[net] + WIDE / 2)
    vline(half, "m4", x, QUAD_LOW[net] - WIDE / 2, QUAD_HIGH[net] + WIDE / 2, WIDE)

# LO lines run inwards to the bias resistors; both end at the same x
for net in ("la", "lb"):
    hline(half, "m3", LO[net], 1.6, X_QUAD - PITCH / 2 + 0.5, SIGNAL)

# ===========================================================================
# Quad bias resistors, beside the axis
# ===========================================================================
Y_BIAS = Y_LB - 1.44 - size(BIAS)[1]
Y_VQ = Y_BIAS - 1.22
for net, x in (("la", 1.5), ("lb", 3.5)):
    low, high = rppd(BIAS, x, Y_BIAS)
    stub(half, high[0], high[1], LO[net])
    stub(half, low[0], low[1], Y_VQ)
hline(half, "m3", Y_VQ, 0.0, 4.5, SIGNAL)

# ===========================================================================
# Couplers, pull-downs and LO routes
# ===========================================================================
Y_RAIL0 = min(QUAD_LOW.values()) - 2.6
Y_RAIL2 = max(QUAD_HIGH.values()) + 2.6
Y_FOOT = Y_RAIL2 + VSS_RAIL / 2 + 0.6 + FOOT_RAIL / 2
Y_JOG = Y_FOOT + 2.0
Y_CAP = Y_JOG + 1.6                             # MIM corner, plate 0.6 below
CAP = size(COUPLER)[0]
W_PULL, L_PULL = size(PULL)
CAP_X = {"a": X_QC - 1.0 - CAP, "b": X_QC + 1.0}
for part in "ab":
    half.add(gdstk.Reference(device[COUPLER], (CAP_X[part], Y_CAP)))

# Both LO routes leave the plate, bend twice and drop to their line. The jog
# of la is longer by the spacing of the lines, so both are of equal length.
ROUTE = {"la": (X_QC - 1.8 - (Y_LA - Y_LB), X_QC - 0.8), "lb": (X_QC + 1.8, X_QC + 0.8)}
for net, (x_exit, x_drop) in ROUTE.items():
    vline(half, "m5", x_exit, Y_JOG - 0.25, Y_CAP - 0.3, 0.5)
    hline(half, "m5", Y_JOG, min(x_exit, x_drop) - 0.25, max(x_exit, x_drop) + 0.25, 0.5)
    vline(half, "m5", x_drop, LO[net] - 0.25, Y_JOG + 0.25, 0.5)

# pull-downs beside the couplers, heads to fa or fb and the foot line
# The follower outputs run between two vdd lines, and every strap to fb
# reaches on to fa and every strap to fa on to fb, so both see vdd alike.
Y_FVDD2 = Y_CAP + max(CAP, L_PULL) + 2.4
Y_FB = Y_FVDD2 + 1.9
Y_FA = Y_FB + 1.8
Y_FVDD = Y_FA + 1.9
FOLLOWER = {"fa": Y_FA, "fb": Y_FB, "vdd": Y_FVDD}
for net, x in (("fa", X_QC - CAP - 4.3 - W_PULL), ("fb", X_QC + CAP + 4.3)):
    low, high = rppd(PULL, x, Y_CAP)
    stub(half, high[0], high[1], FOLLOWER[net], 1.9, reach=Y_FA)
    stub(half, low[0], low[1], Y_FOOT, 1.9)
hline(half, "m3", Y_FOOT, 0.0, X_QC + CAP + 5.3 + W_PULL, FOOT_RAIL)

# coupler top plates (TopMetal1) to the follower outputs
for net, part in (("fa", "a"), ("fb", "b")):
    x = CAP_X[part] + CAP / 2
    stack(half, x, FOLLOWER[net], 3, 5)
    box(half, "m5", x - 0.45, FOLLOWER[net] - 0.45, x + 0.45, FOLLOWER[net] + 0.45)
    box(half, "tv1", x - 0.21, FOLLOWER[net] - 0.21, x + 0.21, FOLLOWER[net] + 0.21)
    box(half, "tm1", x - 1.0, Y_CAP + CAP - 1.0, x + 1.0, Y_FA + 1.0)

for y in (Y_RAIL0, Y_RAIL2):
    hline(half, "m3", y, 0.0, X_EDGE, VSS_RAIL)
    cuts(half, 3, X_VSS - VSS_TRUNK / 2, y - VSS_RAIL / 2, X_VSS + VSS_TRUNK / 2, y + VSS_RAIL / 2)

# ===========================================================================
# Emitter followers, one flipped row
# ===========================================================================
Y_F = Y_FVDD + 2.3
# Each latch output line runs between two lines of one fixed net (vss here,
# hold beside the hold pair), so oa and ob see the rows and rails alike
F1 = {"oa": Y_F + 1.68, "ob": Y_F + 4.08}
F1_VSS = [Y_F + 0.48, Y_F + 2.88, Y_F + 5.28]
FOLLOW = {"a": ("vdd", "oa", "fa"), "b": ("vdd", "ob", "fb")}
row(Y_F, [FOLLOW[k] for k in pair], True, FOLLOWER, F1, FOLLOWER,
    widths={"vdd": 0.6}, reach={"fa": Y_FB, "oa": F1["ob"]})
for y in (Y_FVDD, Y_FVDD2):
    hline(half, "m3", y, AXIS + 1.0, X_VDD + VDD_TRUNK / 2, 2.0)
    cuts(half, 3, X_VDD - VDD_TRUNK / 2, y - 1.0, X_VDD + VDD_TRUNK / 2, y + 1.0)
for net in ("fa", "fb"):
    hline(half, "m3", FOLLOWER[net], AXIS + 1.0, max(X_ROW - 1.0, X_QC + CAP + 4.8), WIDE)
for y in F1_VSS:
    hline(half, "m3", y, x_first, X_VSS + VSS_TRUNK / 2, SIGNAL)
    cuts(half, 3, X_VSS + 0.8, y - 0.2, X_VSS + VSS_TRUNK / 2, y + 0.2)  # clear of the tie stack

# ===========================================================================
# Latch: tail, clock, data and hold rows, loads
# ===========================================================================
Y_RAIL1 = Y_F + 11.0
hline(half, "m3", Y_RAIL1, 0.0, X_EDGE, VSS_RAIL)
cuts(half, 3, X_VSS - VSS_TRUNK / 2, Y_RAIL1 - VSS_RAIL / 2,
     X_VSS + VSS_TRUNK / 2, Y_RAIL1 + VSS_RAIL / 2)

low, high = rppd(TAIL, X_LATCH - size(TAIL)[0] / 2, Y_RAIL1 + 3.6)
Y_TAIL = Y_RAIL1 + 6.4 + size(TAIL)[1]
stub(half, X_LATCH, high[1], Y_TAIL, 2.6)
stub(half, X_LATCH, low[1], Y_RAIL1, 2.6)

Y_K = Y_TAIL + 2.7
Y_D = Y_K + 7.11
Y_H = Y_D + 7.11
D = {"ckh": Y_TAIL - 1.2, "tail": Y_TAIL, "ckt": Y_TAIL + 1.2}
# ia and ib lie each between hold and a track line, and every strap that
# crosses one of a twin pair crosses the other
C = {"trk": Y_K + 1.5, "ia": Y_K + 2.6, "hold": Y_K + 3.7, "ib": Y_K + 4.8, "trk2": Y_K + 5.9}
B = {"oa": Y_D + 2.4, "ob": Y_D + 4.8, "hold": Y_D + 6.0}
B_HOLD = [Y_D + 1.2, Y_D + 3.6, Y_D + 6.0]
A = {"oa": Y_H + 2.4, "ob": Y_H + 4.8}
A_HOLD = [Y_H + 1.2, Y_H + 3.6, Y_H + 6.0]

CLOCK = {"a": ("trk", "ckt", "tail"), "b": ("hold", "ckh", "tail")}
DATA = {"a": ("oa", "ia", "trk"), "b": ("ob", "ib", "trk")}
HOLD = {"a": ("ob", "oa", "hold"), "b": ("oa", "ob", "hold")}
row(Y_K, [CLOCK[k] for k in clock], False, C, D, D, reach={"hold": C["ib"]})
row(Y_D, [DATA[k] for k in pair], False, B, C, C, tie=False,
    reach={"oa": B["ob"], "ib": C["ia"]})
row(Y_H, [HOLD[k] for k in pair], False, A, B, B, tie=False,
    reach={"oa": A["ob"], "ob": B["oa"], "hold": B_HOLD[0]})
# track and hold lines joined at every emitter strap
for i in range(len(pair)):
    x = AXIS + PITCH * (i + 0.5) + E_DX
    for y in [C["trk2"]] + B_HOLD[:2]:
        cuts(half, 2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)

x_first = AXIS + PITCH / 2 - 1.0
x_last = X_ROW - PITCH / 2 + 1.0
hline(half, "m3", D["tail"], x_first, x_last, TAIL_LINE)
hline(half, "m3", D["ckt"], AXIS_X["ckt"] - 0.2, x_last, SIGNAL)
hline(half, "m3", D["ckh"], AXIS_X["ckh"] - 0.2, x_last, SIGNAL)
hline(half, "m3", C["hold"], x_first, X_OB + 0.3, 0.6)
hline(half, "m3", C["trk"], x_first, x_last, 0.6)
hline(half, "m3", C["trk2"], x_first, x_last, 0.6)
hline(half, "m3", C["ia"], AXIS_X["ia"] - 0.2, x_last, SIGNAL)
hline(half, "m3", C["ib"], AXIS_X["ib"] - 0.2, x_last, SIGNAL)
for y in B_HOLD + A_HOLD:
    hline(half, "m3", y, x_first, X_OB + 0.3, SIGNAL)

# Both outputs run their lines out to the ob strap, so oa and ob are of one
# length and cross the same straps
hline(half, "m3", B["oa"], AXIS_X["oa"] - 0.2, X_OB + 0.3, 0.6)
hline(half, "m3", B["ob"], AXIS_X["oa"] - 0.2, X_OB + 0.3, 0.6)
for net in ("oa", "ob"):
    hline(half, "m3", A[net], x_first, X_OB + 0.3, 0.6)
    hline(half, "m3", F1[net], x_first, X_OB + 0.4, SIGNAL)

# loads
W_LOAD, L_LOAD = size(LOAD)
Y_VDD = Y_H + 8.4 + L_LOAD
for net, x in (("oa", X_LATCH - 1.0 - W_LOAD), ("ob", X_LATCH + 1.0)):
    low, high = rppd(LOAD, x, Y_H + 5.0)
    xs = X_LATCH - 1.7 if net == "oa" else X_LATCH + 1.7
    stub(half, xs, low[1], A[net], 1.2, reach=A["oa"])
    stub(half, xs, high[1], Y_VDD, 1.2)
hline(half, "m3", Y_VDD, 0.0, X_VDD + VDD_TRUNK / 2, VDD_RAIL)
cuts(half, 3, X_VDD - VDD_TRUNK / 2, Y_VDD - VDD_RAIL / 2, X_VDD + VDD_TRUNK / 2, Y_VDD + VDD_RAIL / 2)

# ===========================================================================
# Outer straps and trunks (Metal4)
# ===========================================================================
for net, x in (("oa", X_OA), ("ob", X_OB)):
    vline(half, "m4", x, F1_VSS[0] - 0.3, A["ob"] + 0.3, 0.6)
    via(half, 3, x, F1[net], 0.4)
    for y in (B[net], A[net]):
        cuts(half, 3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
vline(half, "m4", X_HOLD, C["hold"] - 0.4, A_HOLD[-1] + 0.4, 0.8)
cuts(half, 3, X_HOLD - 0.4, C["hold"] - 0.3, X_HOLD + 0.4, C["hold"] + 0.3)
for y in B_HOLD + A_HOLD:
    cuts(half, 3, X_HOLD - 0.4, y - 0.2, X_HOLD + 0.4, y + 0.2)
vline(half, "m4", X_VDD, Y_FVDD2 - 1.0, Y_VDD + VDD_RAIL / 2, VDD_TRUNK)
vline(half, "m4", X_VSS, Y_RAIL0 - VSS_RAIL / 2, Y_K + TIE_Y + 0.3, VSS_TRUNK)

# ===========================================================================
# Axis straps (Metal4), joined across the axis by Metal5 jumpers
# ===========================================================================
# clock jumpers above the output lines, away from the latch jumpers
Y_JUMP = {"sp": Y_D - 2.4, "sn": Y_D - 1.6, "mn": Y_D - 0.8,
          "mp": Y_D, "clkp": Y_D + 6.5, "clkn": Y_D + 7.3}
# net of each axis strap on the right half (slave) and the left (master)
RIGHT = {"oa": "sp", "ob": "sn", "ia": "mn", "ib": "mp", "ckt": "clkn", "ckh": "clkp"}
LEFT = {"oa": "mp", "ob": "mn", "ia": "sp", "ib": "sn", "ckt": "clkp", "ckh": "clkn"}
BUS_Y = {"oa": B["oa"], "ob": B["ob"], "ia": C["ia"], "ib": C["ib"],
         "ckt": D["ckt"], "ckh": D["ckh"]}
for strap, x in AXIS_X.items():
    ends = [BUS_Y[strap], Y_JUMP[RIGHT[strap]], Y_JUMP[LEFT[strap]]]
    vline(half, "m4", x, min(ends) - 0.25, max(ends) + 0.25, SIGNAL)
    via(half, 3, x, BUS_Y[strap], 0.4)

# ===========================================================================
# Top cell: both halves, jumpers, ports
# ===========================================================================
top.add(gdstk.Reference(half, (0, 0)))                                  # Q, slave
top.add(gdstk.Reference(half, (0, 0), rotation=3.141592653589793, x_reflection=True))

for net, y in Y_JUMP.items():
    xs = [x for strap, x in AXIS_X.items() if RIGHT[strap] == net]
    xs += [-x for strap, x in AXIS_X.items() if LEFT[strap] == net]
    hline(top, "m5", y, min(xs) - 0.25, max(xs) + 0.25, SIGNAL)
    for x in xs:
        cuts(top, 4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
# LO route ends, one via stack a side
for side in (-1, 1):
    for net, (x_exit, x_drop) in ROUTE.items():
        via(top, 3, side * x_drop, LO[net])
        via(top, 4, side * x_drop, LO[net])

label(top, "m5", "clkp", 0.0, Y_JUMP["clkp"])
label(top, "m5", "clkn", 0.0, Y_JUMP["clkn"])
label(top, "m3", "vdd", 0.0, Y_VDD)
label(top, "m3", "vss", 0.0, Y_RAIL2)
label(top, "m3", "vq", 0.0, Y_VQ)
label(top, "m3", "foot", 0.0, Y_FOOT)
x_port = AXIS + PITCH / 2
for net, left, right in (("ca", "bbip", "bbqp"), ("cb", "bbin", "bbqn"),
                         ("ea", "ip", "qp"), ("eb", "in", "qn")):
    label(top, "m3", left, -x_port, QUAD_LOW[net])
    label(top, "m3", right, x_port, QUAD_LOW[net])

lib.add(half, top)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
lib.write_gds(OUT)
(x0, y0), (x1, y1) = top.bounding_box()
print("%s: %.1f x %.1f um" % (OUT, x1 - x0, y1 - y0))
