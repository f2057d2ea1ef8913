"""Layout of pindra_amp on sky130A: python3 layout/pindra_amp.py [build/gds/pindra_amp.gds]"""

import sys

from draw import (HEAD_GAP, HEAD_HEIGHT, SD, Row, begin, centred_row, cuts, drop, label, mark,
                  rect, ring, stack, write)

# Device sizes, in um. Each MOS finger has the schematic's width per finger.
SIZES = {
    "pair": {"w": 10.0, "l": 0.25, "nf": 40},  # xm1, xm2
    "load": {"w": 10.0, "l": 1.0, "nf": 64},  # xm3, xm4
    "follower": {"w": 10.0, "l": 0.15, "nf": 60},  # xm5, xm6
    "sink": {"w": 7.5, "l": 0.5, "nf": 40},  # xm7, xm8
    "switch": {"w": 10.0, "l": 0.15, "nf": 10},  # xst0 to xst2
    "tail": {"w": 80.0, "l": [6.9, 2.14, 1.96, 1.44]},  # xrt0 to xrt3
    "cap": {"w": 30.0, "l": 30.0},  # xcp, xcn
}

begin("pindra_amp")

# Trunks on metal 3, mirrored about x = 0: (left edge, right edge) on the left side
TRUNK = {"x": (-26.5, -24.5), "vcmfb": (-29.0, -27.5), "vdd": (-33.0, -30.0), "vss": (-37.0, -34.0)}


def mirror(span):
    return (-span[1], -span[0])


def both_sides(net):
    return [TRUNK[net], mirror(TRUNK[net])]


# Input pair: ABBA in two-finger units, one dummy at each end
pair = SIZES["pair"]
units = 2 * (pair["nf"] // 2)
gates, columns, heads = ["tail"], ["tail", "tail"], ["top"]
for unit in range(units):
    side = "ABBA"[unit % 4]
    gates += ["sump" if side == "A" else "sumn"] * 2
    heads += ["top" if side == "A" else "bottom"] * 2
    columns += ["xp" if side == "A" else "xn", "tail"]
gates.append("tail")
heads.append("top")
columns.append("tail")
PAIR_Y = 0.0
pair_row = centred_row(pair, gates, columns, heads, "n", True, PAIR_Y)
pair_row.bar_metal()
pair_row.tie_dummy_to_column()
pair_xp = pair_row.bus("xp", 1.1, 3.1, left=TRUNK["x"][0])
pair_tail = pair_row.bus("tail", 3.6, 6.4)
pair_xn = pair_row.bus("xn", 6.9, 8.9, right=mirror(TRUNK["x"])[1])
sump_bus = pair_row.gate_bus("sump", "top")
sumn_bus = pair_row.gate_bus("sumn", "bottom")
pair_ring = ring(pair_row.x0 - 0.6, PAIR_Y - 1.55, pair_row.x1 + 0.6, pair_row.y1 + 1.55, "p")
label("sump", "met2", 0, (sump_bus[1] + sump_bus[3]) / 2)
label("sumn", "met2", 0, (sumn_bus[1] + sumn_bus[3]) / 2)

# PMOS loads: four rows, ABBA and BAAB in turn
load = SIZES["load"]
ROWS = 4
per_row = load["nf"] * 2 // ROWS // 2
LOAD_PITCH = 12.5
LOAD_Y = [15.0 + LOAD_PITCH * row for row in range(ROWS)]
load_rows = []
for row in range(ROWS):
    gates, columns, heads = ["vdd"], ["vdd", "vdd"], ["top"]
    for unit in range(per_row):
        side = ("ABBA" if row % 2 == 0 else "BAAB")[unit % 4]
        gates += ["vcmfb"] * 2
        heads += ["top"] * 2
        columns += ["xp" if side == "A" else "xn", "vdd"]
    gates.append("vdd")
    heads.append("top")
    columns.append("vdd")
    one = centred_row(load, gates, columns, heads, "p", True, LOAD_Y[row])
    one.bar_metal()
    one.tie_dummy_to_column()
    bus_vdd = one.bus("vdd", 3.6, 6.4, left=TRUNK["vdd"][0], right=mirror(TRUNK["vdd"])[1])
    low, high = (1.9, 3.1), (6.9, 8.1)
    bus_xp = one.bus("xp", *(low if row % 2 == 0 else high), left=TRUNK["x"][0])
    bus_xn = one.bus("xn", *(high if row % 2 == 0 else low), right=mirror(TRUNK["x"])[1])
    bus_cm = one.gate_bus("vcmfb", "top", left=TRUNK["vcmfb"][0], right=mirror(TRUNK["vcmfb"])[1])
    for span in both_sides("vdd"):
        drop(bus_vdd, *span)
    for span in both_sides("vcmfb"):
        drop(bus_cm, *span)
    drop(bus_xp, *TRUNK["x"])
    drop(bus_xn, *mirror(TRUNK["x"]))
    load_rows.append(one)
top_load = load_rows[-1]
load_ring = ring(top_load.x0 - 0.6, LOAD_Y[0] - 0.6, top_load.x1 + 0.6, LOAD_Y[-1] + load["w"] + HEAD_GAP + HEAD_HEIGHT + 0.6, "n")
# n-tap strips between the rows keep every p-diffusion near a tap
for below in load_rows[:-1]:
    strip_y = below.y1 + HEAD_GAP + HEAD_HEIGHT + 0.45
    rect("tap", load_ring[0], strip_y, load_ring[2], strip_y + 0.5)
    rect("nsdm", load_ring[0], strip_y - 0.125, load_ring[2], strip_y + 0.625)
    rect("li", load_ring[0], strip_y, load_ring[2], strip_y + 0.5)
    rect("met1", load_ring[0], strip_y, load_ring[2], strip_y + 0.5)
    cuts("licon", load_ring[0] + 0.8, strip_y + 0.165, load_ring[2] - 0.8, strip_y + 0.335, 0.17, 0.17)
    cuts("mcon", load_ring[0] + 0.8, strip_y + 0.165, load_ring[2] - 0.8, strip_y + 0.335, 0.17, 0.19)
rect("nwell", load_ring[0] - 0.3, load_ring[1] - 0.3, load_ring[2] + 0.3, load_ring[3] + 0.3)
for span in both_sides("vdd"):
    tie = rect("met2", span[0] if span[0] < 0 else load_ring[2] - 0.5, load_ring[1], load_ring[0] + 0.5 if span[0] < 0 else span[1], load_ring[1] + 0.5)
    stack((load_ring[0] if span[0] < 0 else load_ring[2] - 0.5, load_ring[1], load_ring[0] + 0.5 if span[0] < 0 else load_ring[2], load_ring[1] + 0.5), "met1", "met2")
    drop(tie, *span)
drop(pair_xp, *TRUNK["x"])
drop(pair_xn, *mirror(TRUNK["x"]))

# Followers and their sinks, the left one drawn on xp and outp, the right one mirrored
follower, sink = SIZES["follower"], SIZES["sink"]
OUT_TRUNK = (-75.5, -72.5)
vbn_pads, wells = [], {}
for sign, (gate_net, out_net) in ((-1, ("xp", "outp")), (1, ("xn", "outn"))):
    def span(left, right):
        return (left, right) if sign < 0 else (-right, -left)

    trunk_x, trunk_vdd, trunk_vss = span(*TRUNK["x"]), span(*TRUNK["vdd"]), span(*TRUNK["vss"])
    trunk_out = span(*OUT_TRUNK)
    inner = trunk_vss[0] - 1.0 if sign < 0 else trunk_vss[1] + 1.0

    # follower in its own p-well over deep n-well, body on the source
    nf = follower["nf"]
    width = nf * (follower["l"] + SD) + SD
    # tap gap, p-tap ring, gap to the n-well, n-well inside and outside the deep n-well edge
    margin = 0.6 + 0.5 + 0.5 + 1.2 + 0.5
    # The top gate bus lands on the top load row's xp (xn) bus where both reach the trunk.
    diff_top = LOAD_Y[-1] + 6.5
    x0 = inner - margin - width if sign < 0 else inner + margin
    columns = [out_net if j % 2 == 0 else "vdd" for j in range(nf + 1)]
    upper = Row(x0, diff_top - follower["w"], follower, [gate_net] * nf, columns, ["both"] * nf, "n", True)
    upper.bar_metal()
    well = ring(upper.x0 - 0.6, upper.y0 - HEAD_GAP - HEAD_HEIGHT - 0.6, upper.x1 + 0.6, upper.y1 + HEAD_GAP + HEAD_HEIGHT + 0.6, "p")
    hole = (well[0] - 0.5, well[1] - 0.5, well[2] + 0.5, well[3] + 0.5)
    deep = (hole[0] - 1.2, hole[1] - 1.2, hole[2] + 1.2, hole[3] + 1.2)
    outer = (deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, deep[3] + 0.5)
    rect("dnwell", *deep)
    rect("nwell", outer[0], outer[1], outer[2], hole[1])
    rect("nwell", outer[0], hole[3], outer[2], outer[3])
    rect("nwell", outer[0], hole[1], hole[0], hole[3])
    rect("nwell", hole[2], hole[1], outer[2], hole[3])
    guard = ring(hole[0] - 0.6, hole[1] - 0.6, hole[2] + 0.6, hole[3] + 0.6, "n")
    wells[out_net] = (hole, deep)

    out_left, out_right = (trunk_out[0], well[2]) if sign < 0 else (well[0], trunk_out[1])
    vdd_left, vdd_right = (guard[0], trunk_vdd[1]) if sign < 0 else (trunk_vdd[0], guard[2])
    bus_out = upper.bus(out_net, 0.3, 4.8, left=out_left, right=out_right)
    bus_vdd = upper.bus("vdd", 5.2, 9.7, left=vdd_left, right=vdd_right)
    for x in (well[0], well[2] - 0.5):
        stack((x, bus_out[1], x + 0.5, bus_out[3]), "met1", "met2")
    for x in (guard[0], guard[2] - 0.5):
        stack((x, bus_vdd[1], x + 0.5, bus_vdd[3]), "met1", "met2")
    drop(bus_out, *trunk_out)
    drop(bus_vdd, *trunk_vdd)
    vdd_top = bus_vdd[3]
    for where in ("top", "bottom"):
        left, right = (upper.x0, trunk_x[1]) if sign < 0 else (trunk_x[0], upper.x1)
        drop(upper.gate_bus(gate_net, where, left=left, right=right), *trunk_x)
    follower_bottom = outer[1]

    # sink under the follower, one dummy at each end
    nf = sink["nf"]
    width = (nf + 2) * (sink["l"] + SD) + SD
    centre = (upper.x0 + upper.x1) / 2
    diff_top = follower_bottom - 1.5 - 0.5 - 0.6
    columns = ["vss", "vss"] + [out_net if j % 2 == 0 else "vss" for j in range(2, nf + 1)] + ["vss", "vss"]
    gates = ["vss"] + ["vbn"] * nf + ["vss"]
    lower = Row(centre - width / 2, diff_top - sink["w"], sink, gates, columns, ["bottom"] * (nf + 2), "n", False)
    lower.bar_metal()
    lower.tie_dummy_to_column()
    base = ring(lower.x0 - 0.6, lower.y0 - HEAD_GAP - HEAD_HEIGHT - 0.6, lower.x1 + 0.6, lower.y1 + 0.6, "p")
    vss_left, vss_right = (base[0], trunk_vss[1]) if sign < 0 else (trunk_vss[0], base[2])
    bus_vss = lower.bus("vss", 0.3, 3.5, left=vss_left, right=vss_right)
    bus_sink = lower.bus(out_net, 4.0, 7.2, left=min(trunk_out[0], lower.x0), right=max(trunk_out[1], lower.x1))
    for x in (base[0], base[2] - 0.5):
        stack((x, bus_vss[1], x + 0.5, bus_vss[3]), "met1", "met2")
    drop(bus_vss, *trunk_vss)
    drop(bus_sink, *trunk_out)
    bias = lower.gate_bus("vbn", "bottom", left=min(trunk_out[0], lower.x0), right=max(trunk_out[1], lower.x1))
    vbn_pads.append((trunk_out[0], bias[1], trunk_out[1], bias[3]))
    stack(vbn_pads[-1], "met2", "met4")
    rect("met3", trunk_out[0], bus_sink[1], trunk_out[1], bus_out[3])
    label(out_net, "met3", (trunk_out[0] + trunk_out[1]) / 2, (bus_sink[1] + bus_out[3]) / 2)
    sink_bottom = base[1]
    vss_top = bus_vss[3]

    # compensation capacitor under the sink, bottom plate on vss
    cap = SIZES["cap"]
    capm_right = trunk_vss[0] - 2.0 if sign < 0 else trunk_vss[1] + 2.0
    capm = (capm_right - cap["w"], sink_bottom - 2.0 - cap["l"], capm_right, sink_bottom - 2.0) if sign < 0 else \
        (capm_right, sink_bottom - 2.0 - cap["l"], capm_right + cap["w"], sink_bottom - 2.0)
    rect("capm", *capm)
    side = out_net[-1]
    mark(f"follower {side}", outer)
    mark(f"sink {side}", base)
    mark(f"Cc {side}", capm)
    plate = (capm[0] - 0.2, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
    rect("met3", *plate)
    rect("met3", *((plate[2], capm[1], trunk_vss[1], capm[3]) if sign < 0 else (trunk_vss[0], capm[1], plate[0], capm[3])))
    top = (capm[0] + 0.195, capm[1] + 0.195, capm[2] - 0.195, capm[3] - 0.195)
    rect("met4", *top)
    cuts("via3", capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3, 0.2, 0.2)
    middle = (capm[1] + capm[3]) / 2
    strap = (top[2], middle - 2.0, trunk_x[1], middle + 2.0) if sign < 0 else (trunk_x[0], middle - 2.0, top[0], middle + 2.0)
    rect("met4", *strap)
    stack((trunk_x[0], middle - 2.0, trunk_x[1], middle + 2.0), "met3", "met4")

    gate_top = max(LOAD_Y[-1] + 8.1, upper.y1 + HEAD_GAP + HEAD_HEIGHT)
    rect("met3", trunk_x[0], min(middle - 2.0, PAIR_Y + 0.3), trunk_x[1], gate_top)
    label(gate_net, "met3", (trunk_x[0] + trunk_x[1]) / 2, middle)

rect("met4", vbn_pads[0][0], vbn_pads[0][1], vbn_pads[1][2], vbn_pads[0][3])
label("vbn", "met4", 0, (vbn_pads[0][1] + vbn_pads[0][3]) / 2)

# Tail string: two strips, each two mirrored halves out from its own tail head, so that
# every segment is four bodies of w/4 in parallel. The switches sit between the strips.
tail = SIZES["tail"]
HEAD = 2.16
body_w = tail["w"] / 4
R_TOP = PAIR_Y - 4.5
r_y0, r_y1 = R_TOP - body_w, R_TOP
switch = SIZES["switch"]
switch_width = 3 * switch["nf"] * (switch["l"] + SD) + SD
STRIP_GAP = switch_width / 2 + 1.1 + 1.5
taps = ["tail", "t1", "t2", "t3", "vss"]
half = HEAD / 2 + sum(tail["l"]) + 4 * HEAD
heads = []
for centre in (-STRIP_GAP - half, STRIP_GAP + half):
    x = centre - HEAD / 2
    heads.append(("tail", x, x + HEAD))
    edge = x + HEAD
    for k, length in enumerate(tail["l"]):
        rect("polyres", edge, r_y0, edge + length, r_y1)
        rect("polyres", 2 * centre - edge - length, r_y0, 2 * centre - edge, r_y1)
        heads.append((taps[k + 1], edge + length, edge + length + HEAD))
        heads.append((taps[k + 1], 2 * centre - edge - length - HEAD, 2 * centre - edge - length))
        edge += length + HEAD
    strip = rect("poly", 2 * centre - edge, r_y0, edge, r_y1)
    rect("rpm", strip[0] - 0.2, strip[1] - 0.2, strip[2] + 0.2, strip[3] + 0.2)
    rect("npc", strip[0] - 0.095, strip[1] - 0.095, strip[2] + 0.095, strip[3] + 0.095)
    rect("psdm", strip[0] - 0.3, strip[1] - 0.3, strip[2] + 0.3, strip[3] + 0.3)
    string_ring = ring(strip[0] - 1.0, strip[1] - 1.0, strip[2] + 1.0, strip[3] + 1.0, "p")
for net, h0, h1 in heads:
    y = r_y0 + 0.285
    while y + 0.19 <= r_y1 - 0.285 + 1e-6:
        rect("licon", h0 + 0.08, y, h0 + 2.08, y + 0.19)
        y += 0.71
    rect("li", h0, r_y0, h1, r_y1)
    cuts("mcon", h0 + 0.06, r_y0 + 0.06, h1 - 0.06, r_y1 - 0.06, 0.17, 0.19)
    rect("met1", h0, r_y0, h1, r_y1)
band_left, band_right = -string_ring[2], string_ring[2]

# tail switches, xst0 to xst2 in one diffusion sharing their sources
nf = switch["nf"]
gates = [f"sel{k}" for k in range(3) for _ in range(nf)]
columns = ["vss" if j % 2 == 0 else taps[1 + (j - 1) // nf] for j in range(3 * nf + 1)]
switches = Row(-switch_width / 2, R_TOP - 0.3 - switch["w"], switch, gates, columns, ["bottom"] * (3 * nf), "n", False)
switches.bar_metal()
base = ring(switches.x0 - 0.6, switches.y0 - HEAD_GAP - HEAD_HEIGHT - 0.6, switches.x1 + 0.6, switches.y1 + 0.6, "p")
for net, where, bar in switches.bars:
    label(net, "met1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)

# one vss bus across the band: switch sources, end heads, rings and both vss trunks
bus_vss = switches.bus("vss", 0.3, 4.8, left=band_left, right=band_right)
for net, h0, h1 in heads:
    if net == "vss":
        stack((h0, bus_vss[1], h1, bus_vss[3]), "met1", "met2")
for x in (band_left, band_right - 0.5, base[0], base[2] - 0.5, -STRIP_GAP + 1.0, STRIP_GAP - 1.5):
    stack((x, bus_vss[1], x + 0.5, bus_vss[3]), "met1", "met2")
for span in both_sides("vss"):
    drop(bus_vss, *span)

# tap buses under the switches, joining the four bodies of each segment
TAP_BUS = {"t3": (r_y0 + 5.9, r_y0 + 7.1), "t2": (r_y0 + 3.9, r_y0 + 5.1), "t1": (r_y0 + 1.9, r_y0 + 3.1)}
for net, (b0, b1) in TAP_BUS.items():
    ends = [h for name, *h in heads if name == net]
    rect("met2", min(h[0] for h in ends), b0, max(h[1] for h in ends), b1)
    for h0, h1 in ends:
        stack((h0, b0, h1, b1), "met1", "met2")
for k in range(3):
    net = taps[k + 1]
    first, last = switches.column_x(k * nf + 1), switches.column_x(k * nf + nf - 1)
    segment = switches.bus(net, 5.2, 9.7, left=first - 0.3, right=last + 0.3)
    centre = (first + last) / 2
    rect("met3", centre - 0.75, TAP_BUS[net][0], centre + 0.75, segment[3])
    stack((centre - 0.75, segment[1], centre + 0.75, segment[3]), "met2", "met3")
    stack((centre - 0.75, TAP_BUS[net][0], centre + 0.75, TAP_BUS[net][1]), "met2", "met3")

# tail heads up to the pair's sources, on metal 3 over the strips
for net, h0, h1 in heads:
    if net == "tail":
        riser = (pair_row.x1 - 2.0, pair_row.x1 - 0.4) if h0 > 0 else (pair_row.x0 + 0.4, pair_row.x0 + 2.0)
        jog = (r_y1 - 2.4, r_y1 - 0.2)
        stack((h0, jog[0], h1, jog[1]), "met1", "met3")
        rect("met3", min(riser[0], h0), jog[0], max(riser[1], h1), jog[1])
        rect("met3", riser[0], jog[0], riser[1], pair_tail[3])
        stack((riser[0], pair_tail[1], riser[1], pair_tail[3]), "met2", "met3")

# pair ring to vss
for sign, span_vss in ((-1, TRUNK["vss"]), (1, mirror(TRUNK["vss"]))):
    r0 = pair_ring[0] if sign < 0 else pair_ring[2] - 0.5
    y0 = pair_ring[3] - 0.5
    stack((r0, y0, r0 + 0.5, pair_ring[3]), "met1", "met2")
    bus = rect("met2", span_vss[0] if sign < 0 else r0, y0, r0 + 0.5 if sign < 0 else span_vss[1], pair_ring[3])
    drop(bus, *span_vss)

# supply trunks
for span in both_sides("vdd"):
    rect("met3", span[0], load_ring[1], span[1], max(vdd_top, LOAD_Y[-1] + 6.4))
for span in both_sides("vss"):
    rect("met3", span[0], bus_vss[1], span[1], vss_top)
for span in both_sides("vcmfb"):
    rect("met3", span[0], LOAD_Y[0] + HEAD_GAP + load["w"], span[1], LOAD_Y[-1] + load["w"] + HEAD_GAP + HEAD_HEIGHT)
label("vdd", "met3", sum(TRUNK["vdd"]) / 2, LOAD_Y[1])
label("vss", "met3", sum(TRUNK["vss"]) / 2, PAIR_Y)
label("vcmfb", "met3", sum(TRUNK["vcmfb"]) / 2, LOAD_Y[1])

mark("input pair", pair_ring)
mark("PMOS loads", load_ring)
mark("tail string and switches", (-string_ring[2], string_ring[1], string_ring[2], string_ring[3]))

box = write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pindra_amp.gds")
print(f"pindra_amp: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")


def size(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return f"area {width * height:.2f} um2, perimeter {2 * (width + height):.2f} um"


# Magic extracts no junction diode for an isolated well, so the testbenches add them from these
for net, (hole, deep) in wells.items():
    print(f"{net} p-well: {size(hole)}; deep n-well: {size(deep)}")
