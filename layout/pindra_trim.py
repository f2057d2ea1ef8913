"""Layout of pindra_trim on sky130A: python3 layout/pindra_trim.py [build/gds/pindra_trim.gds]"""

import sys
from collections import Counter
from pathlib import Path

from draw import (HEAD_GAP, HEAD_HEIGHT, SD, Row, begin, cuts, label, mark, rect, ring,
                  schematic_devices, stack, write)

DEVICES = schematic_devices(Path(__file__).resolve().parent.parent / "spice" / "pindra_trim.spice")


def size(name):
    parameters = DEVICES[name][2]
    return {"w": parameters["w"], "l": parameters["l"]}


def same_size(names):
    sizes = {tuple(size(name).items()) for name in names}
    assert len(sizes) == 1, f"{names} differ in size"
    return size(names[0])


BITS = 6
UNITS = [name for name in DEVICES if name.startswith("xu")]
unit = same_size(UNITS)
nfet = same_size([f"x{kind}{k}" for kind in ("ib", "it") for k in range(BITS)] + ["xic", "xit"])
pfet = same_size([f"x{kind}{k}" for kind in ("pb", "pt") for k in range(BITS)] + ["xpc", "xpt"])
switch_sizes = [same_size([f"xsp{k}", f"xsn{k}"]) for k in range(BITS)] + [same_size(["xsh", "xsd"])]
assert len({sw["l"] for sw in switch_sizes} | {nfet["l"], pfet["l"]}) == 1, "switches and inverters share one length"

# Unit sources, bottom row first: a digit is its bit, h the calibration half unit.
# Every bit is point-symmetric about the centre; bit 0 and h mirror each other.
ARRAY = [
    "45354535",
    "53545354",
    "45254515",
    "52545054",
    "45h54525",
    "51545254",
    "45354535",
    "53545354",
]


def bit_net(symbol):
    return "nh" if symbol == "h" else f"n{symbol}"


drawn = Counter(bit_net(symbol) for line in ARRAY for symbol in line)
wanted = Counter(DEVICES[name][0][0] for name in UNITS)
assert drawn == wanted, f"array {dict(drawn)} against schematic {dict(wanted)}"

begin("pindra_trim")

# Array rows: tracks below the diffusion, gate line and tap strip with the vss rail above
PITCH = 6.2
GAP = 1.0
W, L = unit["w"], unit["l"]
PAIR_W = 2 * (L + SD) + SD
SINGLE_W = L + 2 * SD
GATE_LINE = (W + HEAD_GAP, W + HEAD_GAP + HEAD_HEIGHT)
TAP = (GATE_LINE[1] + 0.35, GATE_LINE[1] + 0.85)
TRACK_TOP, TRACK_HEIGHT, TRACK_PITCH = -0.45, 0.4, 0.7
PAIR_X = [SINGLE_W + GAP + p * (PAIR_W + GAP) for p in range(4)]
RIGHT_X = PAIR_X[-1] + PAIR_W + GAP
CORE = (PAIR_X[0], PAIR_X[-1] + PAIR_W)
ROWS = len(ARRAY) + 2

# one vbn strip on metal 1 at the left joins the gate lines of every row
strip = (-1.2, -0.6)
ring_in = (strip[0] - 0.6, -HEAD_GAP - HEAD_HEIGHT - 0.35,
           RIGHT_X + SINGLE_W + 0.6, (ROWS - 1) * PITCH + TAP[1])
rail_left = strip[1] + 0.45

# Switch slices below the array, one per bit and the half unit, centred under the core
SLICE_PITCH = 5.6
SWITCH_PITCH = switch_sizes[0]["l"] + SD
SWITCH_WIDTH = 2 * SWITCH_PITCH + SD
slice_x = [(CORE[0] + CORE[1]) / 2 - (len(switch_sizes) - 1) * SLICE_PITCH / 2 - SWITCH_WIDTH / 2 + k * SLICE_PITCH
           for k in range(len(switch_sizes))]
TRUNK = {("nh" if k == BITS else f"n{k}"): x + 0.145 + SWITCH_PITCH for k, x in enumerate(slice_x)}


def drain_stub(x, y_track, y_top):
    rect("met1", x - 0.145, y_track, x + 0.145, y_top + 0.1)
    cuts("via1", x - 0.075, y_track + 0.085, x + 0.075, y_track + TRACK_HEIGHT - 0.085, 0.15, 0.17)


track_top = {}
for r in range(ROWS):
    y0 = r * PITCH
    core = 1 <= r <= len(ARRAY)
    rows = []

    # dummies at both ends, gates tied down to their own vss columns
    for x in (0.0, RIGHT_X):
        rows.append(Row(x, y0, unit, ["vss"], ["vss", "vss"], ["bottom"], "n", False))
    for p, x in enumerate(PAIR_X):
        if core:
            left, right = (bit_net(symbol) for symbol in ARRAY[r - 1][2 * p:2 * p + 2])
            rows.append(Row(x, y0, unit, ["vbn", "vbn"], [left, "vss", right], ["top", "top"], "n", False))
        else:
            rows.append(Row(x, y0, unit, ["vss", "vss"], ["vss"] * 3, ["bottom", "bottom"], "n", False))
    for row in rows:
        if row.gates[0] == "vss":
            row.bar_metal()
            row.tie_dummy_to_column()
        for j, net in enumerate(row.columns):
            if net == "vss":
                x = row.column_x(j)
                rect("met1", x - 0.115, row.y1, x + 0.115, y0 + TAP[0] + 0.05)

    # tap strip and rail
    rect("tap", ring_in[0], y0 + TAP[0], ring_in[2], y0 + TAP[1])
    rect("psdm", ring_in[0], y0 + TAP[0] - 0.125, ring_in[2], y0 + TAP[1] + 0.125)
    rect("li", ring_in[0], y0 + TAP[0], ring_in[2], y0 + TAP[1])
    rect("met1", rail_left, y0 + TAP[0], ring_in[2] + 0.5, y0 + TAP[1])
    middle = y0 + (TAP[0] + TAP[1]) / 2
    cuts("licon", rail_left + 0.3, middle - 0.085, ring_in[2] - 0.3, middle + 0.085, 0.17, 0.17)
    cuts("mcon", rail_left + 0.3, middle - 0.085, ring_in[2] - 0.3, middle + 0.085, 0.17, 0.19)

    if not core:
        continue

    # gate line on local interconnect, across the unit bars to the vbn strip
    line = rect("li", strip[0], y0 + GATE_LINE[0], CORE[1] - SD, y0 + GATE_LINE[1])
    cuts("mcon", strip[0] + 0.06, line[1] + 0.06, strip[1] - 0.06, line[3] - 0.06, 0.17, 0.19)

    # bit tracks under the row, each reaching its own trunk
    drains = {}
    for row in rows[2:]:
        for j in (0, 2):
            drains.setdefault(row.columns[j], []).append(row.column_x(j))
    for i, net in enumerate(sorted(drains)):
        top = y0 + TRACK_TOP - i * TRACK_PITCH
        bottom = top - TRACK_HEIGHT
        xs = drains[net] + [TRUNK[net]]
        rect("met2", min(xs) - 0.3, bottom, max(xs) + 0.3, top)
        for x in drains[net]:
            drain_stub(x, bottom, y0)
        stack((TRUNK[net] - 0.25, bottom, TRUNK[net] + 0.25, top), "met2", "met3")
        track_top[net] = max(top, track_top.get(net, top))

rect("met1", strip[0], PITCH + GATE_LINE[0], strip[1], len(ARRAY) * PITCH + GATE_LINE[1])
array_ring = ring(*ring_in, "p")
array_box = (0.0, -HEAD_GAP - HEAD_HEIGHT, RIGHT_X + SINGLE_W, (ROWS - 1) * PITCH + GATE_LINE[1])
mark("unit array", array_box)

# vbn pad, left of the bottom dummy row
vbn_pad = (strip[0], 0.0, strip[1], 0.8)
rect("met1", strip[0], vbn_pad[1], strip[1], PITCH + GATE_LINE[1])
stack(vbn_pad, "met1", "met3")
label("vbn", "met3", (strip[0] + strip[1]) / 2, 0.4)

# Switch pairs: xp | tp | n | tb | xn in one diffusion, so each pair is mirrored about its n column.
# The half unit's pair is xn | calp | nh | calb | vdd.
YS = array_ring[1] - 6.2
XP_BUS = (YS - 1.7, YS - 1.3)
XN_BUS = (YS - 2.4, YS - 2.0)
JOG = (YS - 3.2, YS - 2.9)
NTAP = (JOG[0] - 0.9, JOG[0] - 0.4)
YP = NTAP[0] - pfet["w"] - 2 * HEAD_GAP - HEAD_HEIGHT + 0.05
YN = YP - HEAD_GAP - HEAD_HEIGHT - 0.3 - HEAD_HEIGHT - HEAD_GAP - nfet["w"]
PIN = (YN - HEAD_GAP - HEAD_HEIGHT - 0.9, YN - HEAD_GAP - HEAD_HEIGHT - 0.5)


def bar_of(row, net):
    return next(bar for name, _, bar in row.bars if name == net)


def li_pad(bar, x0, x1):
    """Local interconnect from a gate bar out to a metal 1 pad between x0 and x1."""
    rect("li", min(bar[0], x0), bar[1], max(bar[2], x1), bar[3])
    cuts("mcon", x0 + 0.06, bar[1] + 0.06, x1 - 0.06, bar[3] - 0.06, 0.17, 0.19)
    return rect("met1", x0, bar[1], x1, bar[3])


switches, inverters = [], []
xp_span, xn_span = [], []
for k, (x0, sw) in enumerate(zip(slice_x, switch_sizes)):
    half = k == BITS
    if half:
        ends, gates, node = ("xn", "vdd"), ("calp", "calb"), "nh"
        names = {"in": "cal", "first": "calb", "second": "calp"}
    else:
        ends, gates, node = ("xp", "xn"), (f"tp{k}", f"tb{k}"), f"n{k}"
        names = {"in": f"t{k}", "first": f"tb{k}", "second": f"tp{k}"}
    pair = Row(x0, YS, sw, list(gates), [ends[0], node, ends[1]], ["top", "bottom"], "n", False)
    switches.append(pair)
    x1 = pair.x1
    left, middle, right = (pair.column_x(j) for j in range(3))

    # n column up to its trunk
    rect("met1", middle - 0.115, pair.y1, middle + 0.115, pair.y1 + 1.2)
    stack((middle - 0.3, pair.y1 + 1.1, middle + 0.3, pair.y1 + 1.7), "met1", "met3")
    rect("met3", TRUNK[node] - 0.25, pair.y1 + 1.1, TRUNK[node] + 0.25, track_top[node])

    # gate bars out to the vertical lines beside the pair
    second = li_pad(bar_of(pair, gates[0]), x0 - 0.95, x0 - 0.45)
    first = li_pad(bar_of(pair, gates[1]), x1 + 0.45, x1 + 0.95)

    # ends down to the xp and xn buses; the half unit's vdd end climbs to metal 3
    for x, net in ((left, ends[0]), (right, ends[1])):
        if net == "vdd":
            rect("met1", x - 0.145, XP_BUS[0] - 0.1, x + 0.145, YS + 0.1)
            stack((x - 0.3, XP_BUS[0] - 0.1, x + 0.3, XP_BUS[1] + 0.1), "met1", "met3")
            vdd_drop = x
            continue
        bus = XP_BUS if net == "xp" else XN_BUS
        (xp_span if net == "xp" else xn_span).append(x)
        rect("met1", x - 0.145, bus[0], x + 0.145, YS + 0.1)
        cuts("via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085, 0.15, 0.17)

    # inverter pair under the switch pair: columns second | supply | first, gates first and input
    p_row = Row(x0, YP, pfet, [names["first"], names["in"]], [names["second"], "vdd", names["first"]],
                ["top", "bottom"], "p", False)
    n_row = Row(x0, YN, nfet, [names["first"], names["in"]], [names["second"], "vss", names["first"]],
                ["bottom", "top"], "n", False)
    inverters += [p_row, n_row]
    c_second, c_first = p_row.column_x(0), p_row.column_x(2)

    # input gates joined in poly between the rows, out to the pin on the right
    p_in, n_in = bar_of(p_row, names["in"]), bar_of(n_row, names["in"])
    rect("poly", p_in[0], n_in[3], p_in[2], p_in[1])
    pin_pad = li_pad(p_in, x1 + 0.45, x1 + 0.95)
    rect("met1", x1 + 0.55, PIN[0], x1 + 0.85, pin_pad[3])
    stack((x1 + 0.45, PIN[0], x1 + 0.95, PIN[1]), "met1", "met2")
    label(names["in"], "met2", x1 + 0.7, (PIN[0] + PIN[1]) / 2)

    # first inverter's output: both gate bars of the second inverter, then up to the pair
    li_pad(bar_of(p_row, names["first"]), c_first - 0.115, c_first + 0.115)
    li_pad(bar_of(n_row, names["first"]), c_first - 0.115, c_first + 0.115)
    rect("met1", c_first - 0.115, bar_of(n_row, names["first"])[1], c_first + 0.115, JOG[1])
    rect("met1", c_first - 0.115, JOG[0], x1 + 0.85, JOG[1])
    rect("met1", x1 + 0.55, JOG[0], x1 + 0.85, first[3])

    # second inverter's output
    rect("met1", c_second - 0.115, n_row.y1, c_second + 0.115, JOG[1])
    rect("met1", x0 - 0.85, JOG[0], c_second + 0.115, JOG[1])
    rect("met1", x0 - 0.85, JOG[0], x0 - 0.55, second[3])

# buses
xp_bus = rect("met2", min(xp_span) - 0.3, XP_BUS[0], max(xp_span) + 0.3, XP_BUS[1])
xn_bus = rect("met2", min(xn_span) - 0.3, XN_BUS[0], max(xn_span) + 0.3, XN_BUS[1])
label("xp", "met2", (xp_bus[0] + xp_bus[2]) / 2, (XP_BUS[0] + XP_BUS[1]) / 2)
label("xn", "met2", (xn_bus[0] + xn_bus[2]) / 2, (XN_BUS[0] + XN_BUS[1]) / 2)
mark("switches", (switches[0].x0 - 0.95, YS - HEAD_GAP - HEAD_HEIGHT,
                  switches[-1].x1 + 0.95, max(s.y1 for s in switches) + HEAD_GAP + HEAD_HEIGHT))

# supplies of the inverters
span = (switches[0].x0 - 2.0, switches[-1].x1 + 2.0)
for row in inverters:
    if "vdd" in row.columns:
        row.bus("vdd", 0.1, pfet["w"] - 0.1)
    else:
        row.bus("vss", 0.05, nfet["w"] - 0.05, left=ring_in[0], right=ring_in[2])
rect("met2", span[0], YP + 0.1, span[1], NTAP[1])
stack((vdd_drop - 0.3, NTAP[0], vdd_drop + 0.3, NTAP[1]), "met2", "met3")
rect("met3", vdd_drop - 0.3, NTAP[0], vdd_drop + 0.3, XP_BUS[1] + 0.1)
label("vdd", "met2", span[0] + 0.5, (YP + NTAP[1]) / 2)

# n-well with its tap strip above the PMOS row, tied to the sheet between the slices
rect("tap", span[0], NTAP[0], span[1], NTAP[1])
rect("nsdm", span[0] - 0.125, NTAP[0] - 0.125, span[1] + 0.125, NTAP[1] + 0.125)
rect("li", span[0], NTAP[0], span[1], NTAP[1])
rect("nwell", span[0] - 0.4, YP - 0.5, span[1] + 0.4, NTAP[1] + 0.4)
for x in [span[0] + 0.3] + [x + SWITCH_WIDTH + 1.7 for x in slice_x[:-1]] + [span[1] - 1.1]:
    cuts("licon", x + 0.1, NTAP[0] + 0.165, x + 0.7, NTAP[1] - 0.165, 0.17, 0.17)
    stack((x, NTAP[0], x + 0.8, NTAP[1]), "li", "met2")
mark("inverters", (span[0], YN - HEAD_GAP - HEAD_HEIGHT, span[1], YP + pfet["w"] + HEAD_GAP + HEAD_HEIGHT))

# ring of the lower half, its top side shared with the array's ring
ring(ring_in[0], PIN[0] - 0.6, ring_in[2], array_ring[1], "p")
for x in (ring_in[0] - 0.5, ring_in[2]):
    stack((x, YN + 0.05, x + 0.5, YN + nfet["w"] - 0.05), "met1", "met2")
label("vss", "met1", ring_in[0] - 0.25, (array_ring[1] + array_ring[3]) / 2)

box = write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pindra_trim.gds")
print(f"pindra_trim: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
