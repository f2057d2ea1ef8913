"""Layout of pindra_comp on sky130A: python3 layout/pindra_comp.py [build/gds/pindra_comp.gds]"""

import sys
from pathlib import Path

from draw import (HEAD_GAP, HEAD_HEIGHT, Row, begin, cuts, label, mark, rect, ring, schematic_devices,
                  stack, write)

DEVICES = schematic_devices(Path(__file__).resolve().parent.parent / "spice" / "pindra_comp.spice")


def finger(name, count):
    """One finger of a device drawn as count fingers, at the schematic's total width."""
    _, _, parameters = DEVICES[name]
    assert count % int(parameters.get("nf", 1)) == 0, name
    return {"w": parameters["w"] / count, "l": parameters["l"]}


begin("pindra_comp")

# The decision rests on fractions of a femtofarad: 0.2 fF more from ck to o1 than to o2
# moved the offset by 1.7 mV in simulation. So every wire on the o1 side is the mirror of
# one on the o2 side about x = 0. The input pair, whose gate wiring cannot be mirrored that
# way, is instead the mirror of itself about its own horizontal axis.
BAR = HEAD_GAP + HEAD_HEIGHT
X_O, X_DI, X_CONN, X_VDD = 7.0, 8.0, 8.9, 10.2  # trunk centres, right side
RES_X = 11.0
# common-centroid, and unit i of one device mirrors unit 7 - i of the other
UNITS = "ABBABAAB"


def about(x, half):
    return (x - half, x + half)


def mirror(span):
    return (-span[1], -span[0])


def tap_strip(x0, x1, y0, kind, shield=False):
    """A tap strip 0.5 um high with its metal 1, and metal 2 over it as a shield if asked."""
    rect("tap", x0, y0, x1, y0 + 0.5)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
    rect("li", x0, y0, x1, y0 + 0.5)
    rect("met1", x0, y0, x1, y0 + 0.5)
    cuts("licon", x0 + 0.3, y0 + 0.165, x1 - 0.3, y0 + 0.335, 0.17, 0.17)
    cuts("mcon", x0 + 0.3, y0 + 0.165, x1 - 0.3, y0 + 0.335, 0.17, 0.19)
    if shield:
        rect("met2", x0, y0, x1, y0 + 0.5)
        cuts("via1", x0 + 0.3, y0 + 0.175, x1 - 0.3, y0 + 0.325, 0.15, 0.17)


def levels(start, names, direction):
    """Strips 0.4 um high at a 0.6 um pitch, from start upwards (1) or downwards (-1)."""
    out = {}
    for k, name in enumerate(names):
        near = start + direction * (0.2 + 0.6 * k)
        out[name] = tuple(sorted((near, near + direction * 0.4)))
    return out


def via1_at(x, y):
    """Via 1 with the least metal around it, 0.26 wide for vertical wires."""
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2_at(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3_at(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def column_via(row, j, y):
    """Via 1 on column j of a row at height y, the column's metal 1 widened to hold it."""
    x = row.column_x(j)
    rect("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    via1_at(x, y)
    return x


def risers(bars, strips, end):
    """Metal 1 from every gate bar of the nets in strips to the edge end, via 1 at its own strip."""
    for net, side, bar in bars:
        if net not in strips:
            continue
        s0, s1 = strips[net]
        if side == "top":
            rect("met1", bar[0], bar[3], bar[2], end)
        else:
            rect("met1", bar[0], end, bar[2], bar[1])
        cuts("via1", bar[0] + 0.055, s0 + 0.085, bar[2] - 0.055, s1 - 0.085, 0.15, 0.17)


def shield(span, strip, pads):
    """A metal 2 shield over span, tied down to metal 1 at the x spans in pads."""
    rect("met2", span[0], strip[0], span[1], strip[1])
    for x0, x1 in pads:
        stack((x0, strip[0], x1, strip[1]), "met1", "met2")


# Input pair: two rows, ABABAB in two-finger units over BABABA, a dummy at each end of
# each. Each row is the mirror of the other about the pair's horizontal axis with inpf and
# innf swapped, so both gates see the same drain, tail and clock wiring. Every gate bar of
# a row faces out; the nearer strip takes one gate and the farther one the other.
pair = finger("xin1", DEVICES["xin1"][2]["nf"])
units = int(DEVICES["xin1"][2]["nf"]) // 4
high = pair["w"]
GATE = {"A": "inpf", "B": "innf"}
DRAIN = {"A": "di1", "B": "di2"}
ROW_Y = {"upper": high + 2 * BAR + 1.6, "lower": 0.0}
pair_rows = {}
for name, pattern, face in (("upper", "AB" * units, "top"), ("lower", "BA" * units, "bottom")):
    dummy = "bottom" if face == "top" else "top"
    gates, columns, heads = ["tail"], ["tail", "tail"], [dummy]
    for side in pattern:
        gates += [GATE[side]] * 2
        heads += [face] * 2
        columns += [DRAIN[side], "tail"]
    gates.append("tail")
    heads.append(dummy)
    columns.append("tail")
    width = len(gates) * (pair["l"] + 0.29) + 0.29
    one = Row(-width / 2, ROW_Y[name], pair, gates, columns, heads, "p", True)
    one.bar_metal()
    one.tie_dummy_to_column()
    pair_rows[name] = one
upper, lower = pair_rows["upper"], pair_rows["lower"]
pair_buses = {}
for name, one in pair_rows.items():
    for net, (b0, b1) in (("di1", (0.75, 0.95)), ("tail", (0.4, 0.6)), ("di2", (0.05, 0.25))):
        span = (None, None) if net == "tail" else (-X_DI - 0.3, X_DI + 0.3)
        pair_buses[name, net] = one.bus(net, b0 * high, b1 * high, left=span[0], right=span[1])

# Gate strips: each reaches its own connector and stops short of the other one.
GATE_SPAN = {"inpf": (-X_CONN + 0.3, X_CONN - 0.45), "innf": (-X_CONN + 0.45, X_CONN - 0.3)}
for one, near, far, face in ((upper, "inpf", "innf", "top"), (lower, "innf", "inpf", "bottom")):
    strip = one.gate_bus(near, face, left=GATE_SPAN[near][0], right=GATE_SPAN[near][1])
    far_strip = (strip[3] + 0.2, strip[3] + 0.6) if face == "top" else (strip[1] - 0.6, strip[1] - 0.2)
    rect("met2", GATE_SPAN[far][0], far_strip[0], GATE_SPAN[far][1], far_strip[1])
    risers(one.bars, {far: far_strip}, far_strip[1] if face == "top" else far_strip[0])
PAIR_TOP = upper.y1 + BAR + 0.6
PAIR_BOTTOM = lower.y0 - BAR - 0.6
mark("input pair", (lower.x0, lower.y0 - BAR, upper.x1, upper.y1 + BAR))

# connectors from the gate strips down to the input resistors, the same length a side
for sign in (-1, 1):
    span = about(sign * X_CONN, 0.3)
    rect("met2", span[0], PAIR_BOTTOM, span[1], PAIR_TOP)

# Tail above the pair, two fingers about the axis
tail = finger("xtail", 2)
STRIP_A = PAIR_TOP + 0.5
TAIL_Y = STRIP_A + 1.0
tail_width = 2 * (tail["l"] + 0.29) + 0.29
tail_row = Row(-tail_width / 2, TAIL_Y, tail, ["ck", "ck"], ["vdd", "tail", "vdd"], ["top", "top"], "p", False)
tail_row.bar_metal()
tail_top = tail_row.bus("tail", 0.1 * tail["w"], 0.9 * tail["w"], left=-0.3, right=0.3)
stack(tail_top, "met2", "met3")
tail_bar = tail_row.bars[0][2]
stack((-0.25, tail_bar[1], 0.25, tail_bar[3]), "met1", "met4")
mark("tail", (tail_row.x0, TAIL_Y, tail_row.x1, tail_row.y1 + BAR))

# Cross-coupled PMOS: ABBABAAB in single fingers, each in its own diffusion because the
# sources di1 and di2 differ. Gate strips above the bars and buses over the diffusion,
# each between the same kinds of neighbour as its mirror, with shields at the ends.
cross_p = finger("xlp1", 4)
STRIP_C = PAIR_BOTTOM - 0.5 - 0.5
xlp_strips = levels(STRIP_C, ["shield2", "o1", "o2", "shield1"], -1)
XLP_TOP = xlp_strips["shield1"][0] - 0.2 - BAR
XLP_Y = XLP_TOP - cross_p["w"]
unit_width = cross_p["l"] + 2 * 0.29
xlp_left = -(8 * unit_width + 7 * 0.35) / 2
xlp_rows = []
for k, side in enumerate(UNITS):
    source, drain, gate = ("di1", "o1", "o2") if side == "A" else ("di2", "o2", "o1")
    columns = [source, drain] if k < 4 else [drain, source]
    one = Row(xlp_left + k * (unit_width + 0.35), XLP_Y, cross_p, [gate], columns, ["top"], "p", True)
    one.bar_metal()
    xlp_rows.append(one)
rect("psdm", xlp_left - 0.125, XLP_Y - 0.125, -xlp_left + 0.125, XLP_TOP + 0.125)
mark("cross-coupled PMOS", (xlp_left, XLP_Y, -xlp_left, XLP_TOP + BAR))

# n-well ring of the PMOS stages, with shielded tap strips between them
PMOS_HALF = max(-xlp_left, upper.x1) + 0.6
pmos_ring = ring(-PMOS_HALF, XLP_Y - 0.6, PMOS_HALF, tail_row.y1 + BAR + 0.6, "n")
inside = (pmos_ring[0] + 0.5, pmos_ring[2] - 0.5)
STRIP_B = (lower.y1 + upper.y0) / 2 - 0.25
for y0 in (STRIP_A, STRIP_B, STRIP_C):
    tap_strip(*inside, y0, "n", shield=True)
for j in (0, 2):
    x = tail_row.column_x(j)
    rect("met1", x - 0.115, STRIP_A + 0.25, x + 0.115, TAIL_Y)
rect("nwell", pmos_ring[0] - 0.3, pmos_ring[1] - 0.3, pmos_ring[2] + 0.3, pmos_ring[3] + 0.3)
pmos_sides = [(pmos_ring[0] + 0.05, pmos_ring[0] + 0.45), (pmos_ring[2] - 0.45, pmos_ring[2] - 0.05)]

# tail riser, carried as far below the lower row as above the upper one
rect("met3", -0.3, STRIP_C - 0.1, 0.3, tail_top[3])
for name in ("upper", "lower"):
    bus = pair_buses[name, "tail"]
    stack((-0.3, bus[1], 0.3, bus[3]), "met2", "met3")

# cross-coupled PMOS buses, top to bottom
BUS_ORDER = ["shield_top", "o2", "di2", "di1", "o1", "shield_bottom"]
bus_levels = {name: (XLP_TOP - 0.9 - 0.96 * k, XLP_TOP - 0.3 - 0.96 * k) for k, name in enumerate(BUS_ORDER)}
SPANS = {"o1": (-X_O - 0.3, -xlp_left), "o2": (xlp_left, X_O + 0.3),
         "di1": (-X_DI - 0.3, -xlp_left), "di2": (xlp_left, X_DI + 0.3)}
xlp_buses = {}
for net in ("o1", "o2", "di1", "di2"):
    b0, b1 = bus_levels[net]
    for one in xlp_rows:
        if net in one.columns:
            xlp_buses[net] = one.bus(net, b0 - XLP_Y, b1 - XLP_Y, left=SPANS[net][0], right=SPANS[net][1])
for name in ("shield_top", "shield_bottom"):
    shield((pmos_ring[0], pmos_ring[2]), bus_levels[name], pmos_sides)

# cross-coupled PMOS gates: o2 on the A bars, o1 on the B bars
xlp_bars = [bar for one in xlp_rows for bar in one.bars]
risers(xlp_bars, {"o1": xlp_strips["o1"], "o2": xlp_strips["o2"]}, xlp_strips["o1"][1])
a_left = min(bar[0] for net, _, bar in xlp_bars if net == "o2")
rect("met2", a_left, xlp_strips["o2"][0], X_O + 0.3, xlp_strips["o2"][1])
rect("met2", -X_O - 0.3, xlp_strips["o1"][0], -a_left, xlp_strips["o1"][1])
for name in ("shield1", "shield2"):
    shield((pmos_ring[0], pmos_ring[2]), xlp_strips[name], pmos_sides)

# Input resistors beside the pair, mirrored, the pair's end at the top
HEAD = 2.16
res = DEVICES["xrip"][2]
res_length = 2 * HEAD + res["l"]
RES_Y = (lower.y0 + upper.y1) / 2 - res_length / 2
res_rings = []
for sign, port in ((-1, "inp"), (1, "inn")):
    x = sign * RES_X
    x0, x1 = x - res["w"] / 2, x + res["w"] / 2
    y0, y1 = RES_Y, RES_Y + res_length
    strip = rect("poly", x0, y0, x1, y1)
    rect("polyres", x0, y0 + HEAD, x1, y1 - HEAD)
    rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    rect("psdm", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    heads = {}
    for where, h0 in (("bottom", y0), ("top", y1 - HEAD)):
        rect("licon", x - 0.095, h0 + 0.08, x + 0.095, h0 + 2.08)
        rect("li", x0, h0, x1, h0 + HEAD)
        cuts("mcon", x0 + 0.06, h0 + 0.06, x1 - 0.06, h0 + HEAD - 0.06, 0.17, 0.19)
        heads[where] = rect("met1", x0, h0, x1, h0 + HEAD)
    res_rings.append(ring(x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0, "p"))
    head = heads["top"]
    stack((x0, head[1] + 0.3, x1, head[3] - 0.3), "met1", "met2")
    conn = about(sign * X_CONN, 0.3)
    rect("met2", min(x0, conn[0]), head[1] + 0.3, max(x1, conn[1]), head[3] - 0.3)
    label(port, "met1", x, (heads["bottom"][1] + heads["bottom"][3]) / 2)
    mark(f"input resistor {port[-1]}", strip)

# Cross-coupled NMOS in the same ABBABAAB order, with the reset switches beside them and the
# clock strip over everything, under one p-tap ring. Its o buses sit under the diffusion.
YA = pmos_ring[1] - 0.3 - 1.0 - 0.5  # inner edge of the p-tap ring's top side
nmos_strips = levels(YA, ["ck", "shield2", "o1", "o2", "shield1"], -1)
NMOS_TOP = nmos_strips["shield1"][0] - 0.2 - BAR
# 1 um fingers at l=0.3 sit where the kit's 0.55 to 1 um and 1 to 3 um bins meet, both with Pclm
# +0.33, and pass ngspice's model check. The merged w=4 nf=4 device needs ngbehavior=hsa, without
# which ngspice bins it by its total width and finds Pclm -0.047.
cross_n = finger("xln1", 4)
reset_o = finger("xro1", 1)
reset_d = finger("xrd1", 2)
unit_width = cross_n["l"] + 2 * 0.29
xln_left = -(8 * unit_width + 7 * 0.35) / 2
XLN_Y = NMOS_TOP - cross_n["w"]
xln_rows = []
for k, side in enumerate(UNITS):
    drain, gate = ("o1", "o2") if side == "A" else ("o2", "o1")
    columns = ["vss", drain] if k < 4 else [drain, "vss"]
    one = Row(xln_left + k * (unit_width + 0.35), XLN_Y, cross_n, [gate], columns, ["top"], "n", False)
    one.bar_metal()
    xln_rows.append(one)
rect("nsdm", xln_left - 0.125, XLN_Y - 0.125, -xln_left + 0.125, NMOS_TOP + 0.125)
mark("cross-coupled NMOS", (xln_left, XLN_Y, -xln_left, NMOS_TOP + BAR))

rd_width = 2 * (reset_d["l"] + 0.29) + 0.29
ro_width = reset_o["l"] + 2 * 0.29
resets = {}
for sign, o, di in ((-1, "o1", "di1"), (1, "o2", "di2")):
    ro_x0 = -6.6 if sign < 0 else 6.6 - ro_width
    ro = Row(ro_x0, NMOS_TOP - reset_o["w"], reset_o, ["ck"], [o, "vss"] if sign < 0 else ["vss", o],
             ["top"], "n", False)
    rd = Row(sign * X_DI - rd_width / 2, NMOS_TOP - reset_d["w"], reset_d, ["ck", "ck"], ["vss", di, "vss"],
             ["top", "top"], "n", False)
    ro.bar_metal()
    rd.bar_metal()
    resets[o], resets[di] = ro, rd
    mark(f"reset {o}", (min(ro.x0, rd.x0), rd.y0, max(ro.x1, rd.x1), NMOS_TOP + BAR))

# o buses under the cross-coupled NMOS, between shields tied to its sources
under = levels(XLN_Y, ["shield1", "o1", "o2", "shield2"], -1)
for one in xln_rows:
    for j, net in enumerate(one.columns):
        x = one.column_x(j)
        if net != "vss":
            rect("met1", x - 0.115, under["o2"][0], x + 0.115, XLN_Y)
SPANS_N = {"o1": (-X_O - 0.3, -xln_left), "o2": (xln_left, X_O + 0.3)}
xln_buses = {}
for net in ("o1", "o2"):
    b0, b1 = under[net]
    for one in xln_rows:
        if net in one.columns:
            xln_buses[net] = one.bus(net, b0 - XLN_Y, b1 - XLN_Y, left=SPANS_N[net][0], right=SPANS_N[net][1])

# Gate strips over the NMOS bars, and the clock strip above a shield
nmos_bars = [bar for one in xln_rows for bar in one.bars]
risers(nmos_bars, {"o1": nmos_strips["o1"], "o2": nmos_strips["o2"]}, nmos_strips["o1"][1])
a_left = min(bar[0] for net, _, bar in nmos_bars if net == "o2")
rect("met2", a_left, nmos_strips["o2"][0], X_O + 0.3, nmos_strips["o2"][1])
rect("met2", -X_O - 0.3, nmos_strips["o1"][0], -a_left, nmos_strips["o1"][1])
ck_bars = [bar for one in resets.values() for bar in one.bars]
risers(ck_bars, {"ck": nmos_strips["ck"]}, nmos_strips["ck"][1])
ck_strip = nmos_strips["ck"]
rect("met2", -X_DI - 0.3, ck_strip[0], X_DI + 0.3, ck_strip[1])
stack((-0.35, ck_strip[0], 0.35, ck_strip[1]), "met2", "met4")

nmos_ring = ring(resets["di1"].x0 - 0.6, under["shield2"][0] - 0.5, resets["di2"].x1 + 0.6, YA, "p")
nmos_sides = [(nmos_ring[0] + 0.05, nmos_ring[0] + 0.45), (nmos_ring[2] - 0.45, nmos_ring[2] - 0.05)]
for name in ("shield1", "shield2"):
    shield((nmos_ring[0], nmos_ring[2]), nmos_strips[name], nmos_sides)

# sources down to the ring, and the shields under the diffusion tied to them
sources = []
for one in (*xln_rows, *resets.values()):
    for j, net in enumerate(one.columns):
        if net == "vss":
            x = one.column_x(j)
            rect("met1", x - 0.115, nmos_ring[1] + 0.25, x + 0.115, one.y0)
            if one in xln_rows:
                sources.append((x - 0.145, x + 0.145))
for name in ("shield1", "shield2"):
    shield((xln_left, -xln_left), under[name], sources)

# reset drains to their trunks
for sign, o, di in ((-1, "o1", "di1"), (1, "o2", "di2")):
    ro, rd = resets[o], resets[di]
    y = ro.y0 + reset_o["w"] / 2
    x = column_via(ro, ro.columns.index(o), y)
    via2_at(x, y)
    trunk = about(sign * X_O, 0.3)
    rect("met3", min(x - 0.2, trunk[0]), y - 0.2, max(x + 0.2, trunk[1]), y + 0.2)
    stack(rd.bus(di, 0.1 * reset_d["w"], 0.9 * reset_d["w"], left=sign * X_DI - 0.3, right=sign * X_DI + 0.3),
          "met2", "met3")

# resistor rings down to the NMOS ring, and the PMOS ring out to the vdd trunks
for res_ring in res_rings:
    x0, x1 = (res_ring[2] - 0.5, res_ring[2] - 0.1) if res_ring[0] < 0 else (res_ring[0] + 0.1, res_ring[0] + 0.5)
    rect("met1", x0, nmos_ring[3] - 0.5, x1, res_ring[1] + 0.5)
for sign, side in ((-1, pmos_sides[0]), (1, pmos_sides[1])):
    trunk = about(sign * X_VDD, 0.3)
    stack((side[0], pmos_ring[1], side[1], pmos_ring[1] + 0.5), "met1", "met2")
    rect("met2", min(side[0], trunk[0]), pmos_ring[1], max(side[1], trunk[1]), pmos_ring[1] + 0.5)
    stack((trunk[0], pmos_ring[1], trunk[1], pmos_ring[1] + 0.5), "met2", "met3")

# Logic under the NMOS ring: NMOS devices with their gate bars facing down, PMOS below
# with theirs facing up, and a channel of metal 1 tracks between. Each slot holds one NMOS
# over one PMOS with the same gate. Wires leave a device on metal 2 at one column, and the
# gate contact sits over the other column. The skewed inverters take the two ends, so no
# track passes under the o1 and o2 gate wires.
N_TALL = max(finger(n, 1)["w"] for n in ("xgc0", "xgn0", "xla0", "xqn", "xsn1", "xei0"))
P_TALL = max(finger(n, 1)["w"] for n in ("xgc1", "xgp0", "xla2", "xqp", "xsp1", "xei1"))
YN = nmos_ring[1] - 0.5 - N_TALL  # bottom of every NMOS diffusion
TRACK = {"ckn": 1, "qi": 2, "qbi": 3, "rb": 4, "sb": 4, "enb": 5}
track_y = {net: YN - BAR - 0.25 - 0.16 - 0.52 * (k - 1) for net, k in TRACK.items()}
YP = YN - BAR - 0.25 - 0.52 * 4 - 0.32 - 0.25 - BAR  # top of every PMOS diffusion

# slot: left edge, NMOS (device, columns), PMOS (device, columns), gate column, and per
# column what leaves on metal 2: "wire" joins NMOS to PMOS, "n" or "p" goes to a track alone
SLOTS = [
    (-X_O - 0.145, ("xsn1", ["vss", "rb"]), ("xsp1", ["vdd", "rb"]), 0, {1: "wire"}),
    (-5.585, ("xei0", ["vss", "enb"]), ("xei1", ["vdd", "enb"]), 0, {1: "wire"}),
    (-4.385, ("xqn", ["vss", "q"]), ("xqp", ["vdd", "q"]), 0, {1: "wire"}),
    (-3.185, ("xlb0", ["qbi", "lb"]), ("xlb2", ["qbi", "vdd"]), 1, {0: "wire"}),
    (-1.985, ("xlb1", ["lb", "vss"]), ("xlb3", ["vdd", "qbi"]), 0, {1: "p"}),
    (-0.585, ("xgc0", ["vss", "ck"]), ("xgc1", ["vdd", "ck"]), 0, {1: "wire"}),
    (0.815, ("xla1", ["vss", "la"]), ("xla3", ["qi", "vdd"]), 1, {0: "p"}),
    (2.015, ("xla0", ["la", "qi"]), ("xla2", ["vdd", "qi"]), 0, {1: "wire"}),
    (3.215, ("xgn1", ["vss", "ckn"]), ("xgp0", ["vdd", "gate"]), 0, {1: "n"}),
    (4.415, ("xgn0", ["vss", "ckn"]), ("xgp1", ["gate", "ckn"]), 0, {1: "wire"}),
    (X_O - 0.585, ("xsn2", ["sb", "vss"]), ("xsp2", ["sb", "vdd"]), 1, {0: "wire"}),
]
logic, pad_y, links = {}, {}, {}
track_points = {net: [] for net in TRACK}
n_link_y, p_link_y = YN + 1.25, YP - 3.55
for x0, (n_name, n_columns), (p_name, p_columns), gate_column, leaving in SLOTS:
    gate = DEVICES[n_name][0][1]
    assert DEVICES[p_name][0][1] == gate, (n_name, p_name)
    n_size, p_size = finger(n_name, 1), finger(p_name, 1)
    n_row = Row(x0, YN, n_size, [gate], n_columns, ["bottom"], "n", False)
    p_row = Row(x0, YP - p_size["w"], p_size, [gate], p_columns, ["top"], "p", False)
    n_row.bar_metal()
    p_row.bar_metal()

    # gate: metal 1 from the bar over the gate column, metal 2 from NMOS to PMOS
    x = n_row.column_x(gate_column)
    n_bar, p_bar = n_row.bars[0][2], p_row.bars[0][2]
    y_n, y_p = (n_bar[1] + n_bar[3]) / 2, (p_bar[1] + p_bar[3]) / 2
    for bar, y in ((n_bar, y_n), (p_bar, y_p)):
        rect("met1", min(bar[0], x - 0.13), bar[1], max(bar[2], x + 0.13), bar[3])
        via1_at(x, y)
    rect("met2", x - 0.13, y_p, x + 0.13, y_n)
    pad_y[gate] = (y_p, y_n)
    if gate in track_points:
        track_points[gate].append(x)
    logic[gate] = x

    # drains
    for j, how in leaving.items():
        x = n_row.column_x(j)
        net = n_columns[j] if how in ("wire", "n") else p_columns[j]
        assert how != "wire" or n_columns[j] == p_columns[j], (n_name, p_name)
        y_top = YN + 0.21 if how in ("wire", "n") else track_y[net]
        y_bottom = YP - 0.21 if how in ("wire", "p") else track_y[net]
        if how in ("wire", "n"):
            column_via(n_row, j, YN + 0.21)
        if how in ("wire", "p"):
            column_via(p_row, j, YP - 0.21)
        rect("met2", x - 0.13, y_bottom, x + 0.13, y_top)
        if net in track_points:
            track_points[net].append(x)
        logic[net] = x

    # sources out to the rails, inner nodes to their links
    for row, names, link_y in ((n_row, n_columns, n_link_y), (p_row, p_columns, p_link_y)):
        for j, net in enumerate(names):
            column = row.column_x(j)
            if net in ("la", "lb", "gate"):
                edge = row.y1 if row is n_row else row.y0
                rect("met1", column - 0.115, min(edge, link_y), column + 0.115, max(edge, link_y + 0.3))
                links.setdefault(net, []).append(column)
            elif net == "vss":
                rect("met1", column - 0.115, row.y1, column + 0.115, nmos_ring[1] + 0.25)
            elif net == "vdd":
                links.setdefault("vdd", []).append((column, row.y0))
for net in ("la", "lb", "gate"):
    y = n_link_y if net != "gate" else p_link_y
    rect("met1", min(links[net]) - 0.115, y, max(links[net]) + 0.115, y + 0.3)

# one implant over each row of logic devices, whose gaps are narrower than its spacing
logic_left, logic_right = SLOTS[0][0], SLOTS[-1][0] + 0.73
rect("nsdm", logic_left - 0.125, YN - 0.125, logic_right + 0.125, YN + N_TALL + 0.125)
rect("psdm", logic_left - 0.125, YP - P_TALL - 0.125, logic_right + 0.125, YP + 0.125)
mark("latch", (SLOTS[2][0], YP - P_TALL, SLOTS[7][0] + 0.73, YN + N_TALL))
mark("clock gate", (SLOTS[8][0], YP - P_TALL, SLOTS[9][0] + 0.73, YN + N_TALL))

# metal 1 tracks
for net, points in track_points.items():
    y = track_y[net]
    rect("met1", min(points) - 0.13, y - 0.16, max(points) + 0.13, y + 0.16)
    for x in points:
        via1_at(x, y)

# n-tap strip under the PMOS, fed by the vdd trunks
strip_y = YP - P_TALL - 0.6 - 0.5
tap_strip(-X_VDD - 0.3, X_VDD + 0.3, strip_y, "n")
for column, y0 in links["vdd"]:
    rect("met1", column - 0.115, strip_y + 0.25, column + 0.115, y0)
rect("nwell", -X_VDD - 0.6, strip_y - 0.3, X_VDD + 0.6, YP + BAR + 0.6)
for sign in (-1, 1):
    trunk = about(sign * X_VDD, 0.3)
    stack((trunk[0], strip_y, trunk[1], strip_y + 0.5), "met1", "met3")
    rect("met3", trunk[0], strip_y, trunk[1], pmos_ring[1] + 0.5)

# o trunks from the cross-coupled PMOS down to the skewed inverters' gates
for sign, o in ((-1, "o1"), (1, "o2")):
    span = about(sign * X_O, 0.3)
    assert abs(logic[o] - sign * X_O) < 1e-6, (o, logic[o])
    y_pad = pad_y[o][1]
    via2_at(sign * X_O, y_pad)
    rect("met3", span[0], y_pad - 0.2, span[1], xlp_strips["o1"][1])
    for box in (xlp_strips[o], bus_levels[o], nmos_strips[o], under[o]):
        stack((span[0], box[0], span[1], box[1]), "met2", "met3")

# di trunks from the pair down to the reset switches
for sign, di in ((-1, "di1"), (1, "di2")):
    span = about(sign * X_DI, 0.3)
    rect("met3", span[0], resets[di].y0, span[1], pair_buses["upper", "di1"][3])
    for box in (pair_buses["upper", di], pair_buses["lower", di], xlp_buses[di]):
        stack((span[0], box[1], span[1], box[3]), "met2", "met3")

# clock trunk on metal 4 up the axis, from the clock inverter to the tail
ck_y = pad_y["ckn"][1]
via2_at(0.0, ck_y)
via3_at(0.0, ck_y)
rect("met4", -0.3, ck_y - 0.25, 0.3, tail_bar[3])

# ports at the foot of the cell on metal 2
foot = strip_y - 0.8
for net in ("q", "en", "clk"):
    x = logic[net]
    rect("met2", x - 0.13, foot, x + 0.13, pad_y[net][0] if net in pad_y else YP - 0.21)
    label(net, "met2", x, foot + 0.2)
label("vdd", "met1", 0.0, strip_y + 0.25)
label("vss", "met1", 0.0, nmos_ring[3] - 0.25)

box = write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pindra_comp.gds")
print(f"pindra_comp: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
