"""Layout of pindra_fbnet on sky130A: python3 layout/pindra_fbnet.py [build/gds/pindra_fbnet.gds]"""

import sys
from pathlib import Path

from draw import (HEAD_GAP, HEAD_HEIGHT, SD, Row, begin, cuts, label, mark, rect, ring, schematic_devices,
                  snap, stack, write)

ROOT = Path(__file__).resolve().parent.parent
devices = schematic_devices(ROOT / "spice" / "pindra_fbnet.spice")


def nets(name):
    return devices[name][0]


def size(name):
    return devices[name][2]


# res_high_po head: 2.16 um of poly holding one row of 0.19 x 2.0 um contact slots
HEAD = 2.16
SLOT, SLOT_LENGTH, SLOT_PITCH = 0.19, 2.0, 0.36


def resistor(x0, y0, width, length, horizontal=False):
    """Poly, body marker and both heads of one res_high_po; implants are drawn per group.

    Returns the two head boxes, the one at the origin first."""
    if horizontal:
        rect("poly", x0, y0, x0 + 2 * HEAD + length, y0 + width)
        rect("polyres", x0 + HEAD, y0, x0 + HEAD + length, y0 + width)
        heads = [(x0, y0, x0 + HEAD, y0 + width), (x0 + HEAD + length, y0, x0 + 2 * HEAD + length, y0 + width)]
    else:
        rect("poly", x0, y0, x0 + width, y0 + 2 * HEAD + length)
        rect("polyres", x0, y0 + HEAD, x0 + width, y0 + HEAD + length)
        heads = [(x0, y0, x0 + width, y0 + HEAD), (x0, y0 + HEAD + length, x0 + width, y0 + 2 * HEAD + length)]
    count = int((width - 0.16 - SLOT) / SLOT_PITCH + 1e-6) + 1
    start = width / 2 - ((count - 1) * SLOT_PITCH + SLOT) / 2
    for h0, g0, h1, g1 in heads:
        for i in range(count):
            across = start + i * SLOT_PITCH
            if horizontal:
                rect("licon", h0 + 0.08, g0 + across, h0 + 0.08 + SLOT_LENGTH, g0 + across + SLOT)
            else:
                rect("licon", h0 + across, g0 + 0.08, h0 + across + SLOT, g0 + 0.08 + SLOT_LENGTH)
        rect("li", h0, g0, h1, g1)
        cuts("mcon", h0 + 0.06, g0 + 0.06, h1 - 0.06, g1 - 0.06, 0.17, 0.19)
        rect("met1", h0, g0, h1, g1)
    return heads


def implants(box, across=0.0):
    """P+ implant, poly-resistor implant and NPC over a group of resistors."""
    x0, y0, x1, y1 = box
    rect("rpm", x0 - 0.2 - across, y0 - 0.2, x1 + 0.2 + across, y1 + 0.2)
    rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    rect("psdm", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


def span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


begin("pindra_fbnet")

# Resistor array: one strip a segment, p and n side by side in the same order, so that the
# n string is the p string moved one pitch and both ratios see one gradient
SEGMENTS = ["xrin", "xrf1", "xrf2", "xrf3", "xrf4"]
names = [segment + side for segment in SEGMENTS for side in "pn"]
widths = {size(name)["w"] for name in names}
if len(widths) != 1:
    raise SystemExit(f"pindra_fbnet: Rin and Rf must share one width, the schematic has {sorted(widths)}")
WIDTH = widths.pop()
GAP = 1.0
PITCH = WIDTH + GAP

# Lengths go on the grid before the heads are placed, so that no contact row is snapped apart
# from the edge it is measured from.
lengths = [snap(size(name)["l"]) for name in names]
# each end dummy copies the strip beside it
lengths = [lengths[0], *lengths, lengths[-1]]
names = [None, *names, None]

strips, ends = [], {}
for position, name in enumerate(names):
    x0 = position * PITCH
    bottom, top = resistor(x0, 0.0, WIDTH, lengths[position])
    strips.append((x0, 0.0, x0 + WIDTH, top[3]))
    if name:
        first, second = nets(name)[:2]
        # The strings run up and down in turn, so every segment's input end alternates.
        index = SEGMENTS.index(name[:-1])
        ends[name] = {"bottom": (first if index % 2 == 0 else second, bottom),
                      "top": (second if index % 2 == 0 else first, top)}
    else:
        ends[position] = (bottom, top)
array = span(strips)
implants(array)
array_ring = ring(array[0] - 1.0, array[1] - 1.0, array[2] + 1.0, array[3] + 1.0, "p")
AXIS = (array[0] + array[2]) / 2

# dummies tied to the ring at both heads
for position in (0, len(names) - 1):
    for head in ends[position]:
        inner = array_ring[0] + 0.25 if position == 0 else array_ring[2] - 0.25
        rect("met1", min(inner, head[0]), head[1], max(inner, head[2]), head[3])

for position, name in enumerate(names[1:-1], 1):
    segment, side = name[:-1], name[-1]
    mark(("Rin" if segment == "xrin" else "Rf" + segment[-1]) + " " + side, strips[position])
mark("dummy left", strips[0])
mark("dummy right", strips[-1])

# Risers on metal 2 from each head to its level, buses on metal 3 in the zones above and
# below the array, and metal 4 from the zones to the switches and the short
def riser(head, level):
    """A riser over its strip's centre from a head to a level, with the level's bus."""
    middle = (head[0] + head[2]) / 2
    box = (middle - 2.0, min(head[1], level[0]), middle + 2.0, max(head[3], level[1]))
    rect("met2", *box)
    stack((middle - 2.0, head[1], middle + 2.0, head[3]), "met1", "met2")
    stack((middle - 2.0, level[0], middle + 2.0, level[1]), "met2", "met3")
    return middle


def zone_nets(where):
    found = []
    for name in names[1:-1]:
        net = ends[name][where][0]
        if net not in found:
            found.append(net)
    return found


LEVEL, LEVEL_PITCH = 1.2, 1.8
BOTTOM_TOP = array_ring[1] - 1.5
TOP_BOTTOM = array_ring[3] + 1.5
levels = {}
for where in ("bottom", "top"):
    # The summing nodes take the top levels, nearest the short.
    order = sorted(zone_nets(where), key=lambda net: net.startswith("sum"))
    for j, net in enumerate(order):
        if where == "bottom":
            y1 = BOTTOM_TOP - j * LEVEL_PITCH
            levels[net] = (y1 - LEVEL, y1)
        else:
            y0 = TOP_BOTTOM + j * LEVEL_PITCH
            levels[net] = (y0, y0 + LEVEL)

# Tap switches: the p row left of the axis and the n row mirrored, so s3 sits at the
# axis on both sides. Each switch is its own diffusion, as in the schematic's junctions.
switches = {side: [f"xs{k}{side}" for k in range(4)] for side in "pn"}
SWITCH_GAP = 1.0
lowest = min(level[0] for level in levels.values())
SWITCH_TOP = lowest - 2.5
rows = {}
for side, sign in (("p", -1), ("n", 1)):
    edge = AXIS + sign * 3.0
    for name in reversed(switches[side]):
        drain, gate, source, _ = nets(name)
        one = size(name)
        finger = {"w": one["w"] / one["nf"], "l": one["l"]}
        count = int(one["nf"])
        width = count * (finger["l"] + SD) + SD
        x0 = edge - width if sign < 0 else edge
        columns = [source if j % 2 == 0 else drain for j in range(count + 1)]
        row = Row(x0, SWITCH_TOP - finger["w"], finger, [gate] * count, columns, ["bottom"] * count, "n", False)
        row.bar_metal()
        rows[name] = row
        edge = x0 - SWITCH_GAP if sign < 0 else x0 + width + SWITCH_GAP
for side in "pn":
    mark(f"switches {side}", span([(r.x0, r.y0, r.x1, r.y1) for r in (rows[n] for n in switches[side])]))
switch_box = span([(r.x0, r.y0, r.x1, r.y1) for r in rows.values()])
switch_ring = ring(switch_box[0] - 0.6, switch_box[1] - HEAD_GAP - HEAD_HEIGHT - 0.6,
                   switch_box[2] + 0.6, switch_box[3] + 0.6, "p")

# output buses along the lower half of each group, tap buses over each switch's drains
taps = {}
for side, sign in (("p", -1), ("n", 1)):
    group = [rows[name] for name in switches[side]]
    left = min(r.x0 for r in group) if sign > 0 else switch_ring[0] - 3.0
    right = max(r.x1 for r in group) if sign < 0 else switch_ring[2] + 3.0
    out = nets(switches[side][0])[2]
    for row in group:
        bus = row.bus(out, 0.3, 2.3, left=left, right=right)
    label(out, "met2", left + 1.0 if sign < 0 else right - 1.0, (bus[1] + bus[3]) / 2)
    for name in switches[side]:
        row = rows[name]
        drain = nets(name)[0]
        tap_bus = row.bus(drain, 2.7, 4.7)
        centre = (row.x0 + row.x1) / 2
        taps[drain] = (centre - 0.5, centre + 0.5)
        stack((centre - 0.5, tap_bus[1], centre + 0.5, tap_bus[3]), "met2", "met4")

# select lines under the switch ring, each shared by both sides
select_top = switch_ring[1] - 1.0
for k in range(4):
    y1 = select_top - k * LEVEL_PITCH
    y0 = y1 - LEVEL
    gate = nets(f"xs{k}p")[1]
    xs = []
    for side in "pn":
        row = rows[f"xs{k}{side}"]
        for _, _, bar in row.bars:
            middle = (bar[0] + bar[2]) / 2
            stack(bar, "met1", "met2")
            rect("met2", middle - 0.5, y0, middle + 0.5, bar[3])
            stack((middle - 0.5, y0, middle + 0.5, y1), "met2", "met3")
            xs.append(middle)
    rect("met3", min(xs) - 0.5, y0, max(xs) + 0.5, y1)
    label(gate, "met3", AXIS, (y0 + y1) / 2)

# risers from every head
reach = {}
for name in names[1:-1]:
    for where in ("bottom", "top"):
        net, head = ends[name][where]
        reach.setdefault(net, []).append(riser(head, levels[net]))

# short between the summing nodes, centred on the axis with sump fed from the left and
# sumn from the right
short = size("xsh")
drain, gate, source, _ = nets("xsh")
finger = {"w": short["w"] / short["nf"], "l": short["l"]}
count = int(short["nf"])
width = count * (finger["l"] + SD) + SD
top_zone = max(levels[net][1] for net in zone_nets("top"))
SHORT_Y = top_zone + 3.0
columns = [source if j % 2 == 0 else drain for j in range(count + 1)]
short_row = Row(AXIS - width / 2, SHORT_Y, finger, [gate] * count, columns, ["top"] * count, "n", True)
short_row.bar_metal()
short_ring = ring(short_row.x0 - 0.6, short_row.y0 - 0.6, short_row.x1 + 0.6,
                  short_row.y1 + HEAD_GAP + HEAD_HEIGHT + 0.6, "p")
mark("short", (short_row.x0, short_row.y0, short_row.x1, short_row.y1))
for net, band, sign in ((drain, (0.3, 2.3), -1), (source, (2.7, 4.7), 1)):
    outer = AXIS + sign * 7.5
    inner = AXIS + sign * 6.0
    bus = short_row.bus(net, *band, left=min(outer, short_row.x0), right=max(outer, short_row.x1))
    link = (min(inner, outer), max(inner, outer))
    stack((link[0], bus[1], link[1], bus[3]), "met2", "met4")
    level = levels[net]
    stack((link[0], level[0], link[1], level[1]), "met3", "met4")
    rect("met4", link[0], level[0], link[1], bus[3])
    reach[net].extend(link)
    label(net, "met2", (link[0] + link[1]) / 2, (bus[1] + bus[3]) / 2)

# taps down to their switches on metal 4
for net, (x0, x1) in taps.items():
    level = levels[net]
    stack((x0, level[0], x1, level[1]), "met3", "met4")
    row = next(rows[name] for name in rows if nets(name)[0] == net)
    rect("met4", x0, row.y0 + 2.7, x1, level[1])
    reach[net].extend((x0, x1))

for net, xs in reach.items():
    level = levels[net]
    rect("met3", min(xs) - 2.0, level[0], max(xs) + 2.0, level[1])

# input ends labelled on their buses
for name in ("xrinp", "xrinn"):
    net, head = ends[name]["bottom"]
    label(net, "met3", (head[0] + head[2]) / 2, sum(levels[net]) / 2)

# Gate RC of the short: the narrow resistor above it, the MIM capacitor at its right
gate_r = size("xrg")
first = nets("xrg")[0]
RG_Y = short_ring[3] + 2.5
rg_x0 = AXIS - HEAD - gate_r["l"] / 2
rg_heads = resistor(rg_x0, RG_Y, gate_r["w"], gate_r["l"], horizontal=True)
rg_box = (rg_x0, RG_Y, rg_x0 + 2 * HEAD + gate_r["l"], RG_Y + gate_r["w"])
# RPM must be 1.27 um wide, far wider than this strip.
rect("rpm", rg_box[0] - 0.2, rg_box[1] - 0.46, rg_box[2] + 0.2, rg_box[3] + 0.46)
rect("npc", rg_box[0] - 0.095, rg_box[1] - 0.095, rg_box[2] + 0.095, rg_box[3] + 0.095)
rect("psdm", rg_box[0] - 0.3, rg_box[1] - 0.3, rg_box[2] + 0.3, rg_box[3] + 0.3)
rg_ring = ring(rg_box[0] - 1.2, rg_box[1] - 1.2, rg_box[2] + 1.2, rg_box[3] + 1.2, "p")
mark("gate resistor", rg_box)
middle = (RG_Y + rg_box[3]) / 2

rect("met1", rg_heads[0][0] - 0.7, middle - 0.5, rg_heads[0][2], middle + 0.5)
label(first, "met1", (rg_heads[0][0] + rg_heads[0][2]) / 2, middle)
right_pad = rect("met1", rg_heads[1][0], middle - 0.5, rg_heads[1][2] + 0.7, middle + 0.5)
stack((right_pad[2] - 0.6, right_pad[1], right_pad[2], right_pad[3]), "met1", "met2")

# gate line: from the right head over the ring, down to the short's gate bars
CALG_X = (rg_ring[2] + 0.8, rg_ring[2] + 1.8)
gate_bus = short_row.gate_bus(gate, "top", right=CALG_X[1])
rect("met2", right_pad[2] - 0.6, middle - 0.5, CALG_X[1], middle + 0.5)
rect("met2", CALG_X[0], gate_bus[1], CALG_X[1], middle + 0.5)
stack((CALG_X[0], middle - 0.5, CALG_X[1], middle + 0.5), "met2", "met4")

capacitor = size("xcg")
capm = (CALG_X[1] + 2.5, middle - capacitor["l"] / 2, CALG_X[1] + 2.5 + capacitor["w"], middle + capacitor["l"] / 2)
rect("capm", *capm)
plate = (capm[0] - 0.2, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
rect("met3", *plate)
top_plate = (capm[0] + 0.195, capm[1] + 0.195, capm[2] - 0.195, capm[3] - 0.195)
rect("met4", *top_plate)
cuts("via3", capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3, 0.2, 0.2)
rect("met4", CALG_X[0], middle - 0.5, top_plate[0], middle + 0.5)
mark("gate capacitor", capm)

# bottom plate to vss at the ring's lower right corner
corner = (rg_ring[2] - 0.5, rg_ring[1], rg_ring[2], rg_ring[1] + 0.5)
stack(corner, "met1", "met3")
rect("met3", corner[0], corner[1], plate[0], corner[3])

# vss: every ring joined on metal 1 along the axis
for low, high in ((switch_ring, array_ring), (array_ring, short_ring), (short_ring, rg_ring)):
    rect("met1", AXIS - 0.5, low[3] - 0.5, AXIS + 0.5, high[1] + 0.5)
vss = nets("xs0p")[3]
label(vss, "met1", array_ring[0] + 0.25, (array_ring[1] + array_ring[3]) / 2)

# The schematic's vdd reaches no device, so its pin is a bare labelled pad.
pad = rect("met1", array_ring[0], array_ring[3] + 2.0, array_ring[0] + 2.0, array_ring[3] + 4.0)
label("vdd", "met1", pad[0] + 1.0, pad[1] + 1.0)

box = write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pindra_fbnet.gds")
print(f"pindra_fbnet: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
