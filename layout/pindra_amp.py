"""Layout of pindra_amp on sky130A: python3 layout/pindra_amp.py [build/gds/pindra_amp.gds]"""

import sys
from pathlib import Path

import gdstk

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

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cuts between metals: size, space, enclosure by the metal below and above
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
CUT_OF = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

GRID = 0.005
SD = 0.29  # gate to gate gap that holds one diffusion contact
HEAD_GAP, HEAD_HEIGHT = 0.35, 0.6

cell = gdstk.Cell("pindra_amp")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    return (x0, y0, x1, y1)


def label(text, layer, x, y):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


placed = {}


def clear(layer, x, y, size, space):
    """Whether a cut at (x, y) keeps its spacing to the cuts already placed on its layer."""
    grid = placed.setdefault(layer, {})
    key = (int(x // 2), int(y // 2))
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            for ox, oy in grid.get((key[0] + i, key[1] + j), ()):
                if abs(ox - x) < size + space - 1e-6 and abs(oy - y) < size + space - 1e-6:
                    return False
    grid.setdefault(key, []).append((x, y))
    return True


def cuts(layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in a box. A cut that would crowd one placed before is left out."""
    pitch = size + space
    count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch + size) / 2
    start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch + size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = snap(start_x + i * pitch), snap(start_y + j * pitch)
            if clear(layer, x, y, size, space):
                rect(layer, x, y, x + size, y + size)


def stack(box, low, high):
    """Metals from low to high over one box, with every cut between them."""
    x0, y0, x1, y1 = box
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, *box)
    for metal in levels[:-1]:
        cut = CUT_OF[metal]
        size, space, below, above = CUTS[cut]
        margin = max(below, above)
        cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def ring(x0, y0, x1, y1, kind, width=0.5, metal=True):
    """A tap ring whose inner edge is the box given."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for side in sides:
        rect("tap", *side)
        rect("li", *side)
        if metal:
            rect("met1", *side)
    rect(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    rect(implant, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    rect(implant, x0 - width - 0.125, y0, x0 + 0.125, y1)
    rect(implant, x1 - 0.125, y0, x1 + width + 0.125, y1)
    half = width / 2
    for horizontal, (a0, b0, a1, b1) in ((True, sides[0]), (True, sides[1]), (False, sides[2]), (False, sides[3])):
        if horizontal:
            box = (a0 + 0.3, b0 + half - 0.085, a1 - 0.3, b0 + half + 0.085)
        else:
            box = (a0 + half - 0.085, b0 + 0.4, a0 + half + 0.085, b1 - 0.4)
        cuts("licon", *box, 0.17, 0.17)
        if metal:
            cuts("mcon", *box, 0.17, 0.19)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


class Row:
    """One diffusion with gates along it. gates[i] and columns[j] are net names."""

    def __init__(self, x0, y0, size, gates, columns, heads, kind, lvt):
        self.x0, self.y0 = x0, y0
        self.w, self.l = size["w"], size["l"]
        self.pitch = self.l + SD
        self.gates, self.columns = gates, columns
        assert len(columns) == len(gates) + 1
        self.width = len(gates) * self.pitch + SD
        self.x1, self.y1 = x0 + self.width, y0 + self.w
        self.bars = []
        w, l = self.w, self.l

        rect("diff", x0, y0, self.x1, self.y1)
        rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if lvt:
            rect("lvtn", x0 - 0.18, y0 - 0.18, self.x1 + 0.18, self.y1 + 0.18)

        # diffusion contacts
        for j in range(len(columns)):
            centre = self.column_x(j)
            cuts("licon", centre - 0.085, y0 + 0.13, centre + 0.085, self.y1 - 0.13, 0.17, 0.17)
            rect("li", centre - 0.085, y0, centre + 0.085, self.y1)
            cuts("mcon", centre - 0.085, y0 + 0.06, centre + 0.085, self.y1 - 0.06, 0.17, 0.19)
            rect("met1", centre - 0.115, y0, centre + 0.115, self.y1)

        # gates, grouped into one contact bar per run of a net on one side
        groups = []
        for i, (net, side) in enumerate(zip(gates, heads)):
            if groups and groups[-1][0] == (net, side) and groups[-1][2] == i - 1:
                groups[-1][2] = i
            else:
                groups.append([(net, side), i, i])
        for i in range(len(gates)):
            left = self.gate_x(i)
            side = heads[i]
            bottom = y0 - HEAD_GAP if side in ("bottom", "both") else y0 - 0.13
            top = self.y1 + HEAD_GAP if side in ("top", "both") else self.y1 + 0.13
            rect("poly", left, bottom, left + l, top)
        for (net, side), first, last in groups:
            for where in (("top", "bottom") if side == "both" else (side,)):
                left, right = self.gate_x(first), self.gate_x(last) + l
                if right - left < 0.33:
                    middle = (left + right) / 2
                    left, right = middle - 0.165, middle + 0.165
                if where == "top":
                    b0 = self.y1 + HEAD_GAP
                else:
                    b0 = y0 - HEAD_GAP - HEAD_HEIGHT
                bar = (snap(left), snap(b0), snap(right), snap(b0 + HEAD_HEIGHT))
                rect("poly", *bar)
                middle = b0 + HEAD_HEIGHT / 2
                cuts("licon", left + 0.08, middle - 0.085, right - 0.08, middle + 0.085, 0.17, 0.17)
                rect("li", *bar)
                self.bars.append((net, where, bar))
        for where in ("top", "bottom"):
            bars = [bar for _, side, bar in self.bars if side == where]
            if bars:
                middle = (bars[0][1] + bars[0][3]) / 2
                rect("npc", min(b[0] for b in bars) - 0.02, middle - 0.185, max(b[2] for b in bars) + 0.02, middle + 0.185)

    def gate_x(self, i):
        return self.x0 + SD + i * self.pitch

    def column_x(self, j):
        return self.x0 + 0.145 + j * self.pitch

    def bar_metal(self, skip=()):
        """Metal 1 over the gate bars of every net but those skipped."""
        for net, where, bar in self.bars:
            if net not in skip:
                x0, y0, x1, y1 = bar
                cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)
                rect("met1", *bar)

    def bus(self, net, y0, y1, left=None, right=None):
        """A metal 2 bus across the diffusion, with via 1 down to each column of its net."""
        for j, name in enumerate(self.columns):
            if name == net:
                centre = self.column_x(j)
                rect("met1", centre - 0.145, self.y0 + y0, centre + 0.145, self.y0 + y1)
                cuts("via1", centre - 0.075, self.y0 + y0 + 0.085, centre + 0.075, self.y0 + y1 - 0.085, 0.15, 0.17)
        return rect("met2", self.x0 if left is None else left, self.y0 + y0,
                    self.x1 if right is None else right, self.y0 + y1)

    def gate_bus(self, net, where, left=None, right=None):
        """A metal 2 bus over one row of gate bars, with via 1 down to the bars of its net."""
        bars = [bar for name, side, bar in self.bars if side == where]
        for name, side, bar in self.bars:
            if name == net and side == where:
                cuts("via1", bar[0] + 0.085, bar[1] + 0.085, bar[2] - 0.085, bar[3] - 0.085, 0.15, 0.17)
        return rect("met2", min(b[0] for b in bars) if left is None else left, bars[0][1],
                    max(b[2] for b in bars) if right is None else right, bars[0][3])

    def tie_dummy_to_column(self):
        """Metal 1 from each end gate's bar to the outer column beside it."""
        for net, where, bar in self.bars:
            if bar[0] < self.x0 + SD + self.l:
                column, reach = self.column_x(0), bar[2]
            elif bar[2] > self.x1 - SD - self.l:
                column, reach = self.column_x(len(self.columns) - 1), bar[0]
            else:
                continue
            edge = self.y1 if where == "top" else self.y0
            rect("met1", column - 0.115, edge, column + 0.115, bar[3] if where == "top" else bar[1])
            rect("met1", min(column - 0.115, reach), bar[1], max(column + 0.115, reach), bar[3])


def drop(bus, x0, x1, low="met2", high="met3"):
    """Cuts from a horizontal bus up to the trunk over it, between x0 and x1."""
    stack((x0, bus[1], x1, bus[3]), low, high)


def centred_row(size, gates, columns, heads, kind, lvt, y0):
    width = len(gates) * (size["l"] + SD) + SD
    return Row(-width / 2, y0, size, gates, columns, heads, kind, lvt)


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

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pindra_amp.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("pindra", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)
box = cell.bounding_box()
print(f"pindra_amp: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")


def size(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return f"area {width * height:.2f} um2, perimeter {2 * (width + height):.2f} um"


# Magic extracts no junction diode for an isolated well, so the testbenches add them from these
for net, (hole, deep) in wells.items():
    print(f"{net} p-well: {size(hole)}; deep n-well: {size(deep)}")
