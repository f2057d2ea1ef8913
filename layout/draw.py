"""Drawing primitives for the sky130A cells of Pindra: layers, cuts, tap rings and MOS rows."""

import json
from pathlib import Path

import gdstk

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


cell = None
placed = {}
marks = {}


def begin(name):
    """Start a new top cell; every shape drawn after this goes into it."""
    global cell
    cell = gdstk.Cell(name)
    placed.clear()
    marks.clear()
    return cell


def mark(name, box):
    """Name a device group's outline for the layout plot; nothing is drawn."""
    marks[name] = [snap(value) for value in box]


def write(path):
    """Write the current cell alone to a GDS file and return its bounding box."""
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("pindra", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    out.with_suffix(".devices.json").write_text(json.dumps(marks, indent=1) + "\n")
    return cell.bounding_box()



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


def schematic_devices(path):
    """Each device line of a SPICE subcircuit file: name -> (nets, model, parameters).

    The drawn cells take their sizes from the schematic, so a size is typed once."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    devices = {}
    for line in lines:
        if line[0].lower() != "x":
            continue
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = float(value)
        devices[words[0].lower()] = (nets[:-1], nets[-1], parameters)
    if not devices:
        raise ValueError(f"{path}: no device lines")
    return devices
