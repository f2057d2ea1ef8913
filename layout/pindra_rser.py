"""Layout of pindra_rser on sky130A: python3 layout/pindra_rser.py [build/gds/pindra_rser.gds]"""

import sys
from pathlib import Path

from draw import begin, cuts, label, mark, rect, ring, schematic_devices, stack, write

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "pindra_rser.spice"
devices = schematic_devices(SCHEMATIC)
HEAD = 2.16
GAP = 3.0  # between the two strips, inside one ring

begin("pindra_rser")

# Two strips side by side, current along x: follower end on the left, load pin on the right.
# The n side sits above the p side, each drawn from its own schematic size.
strips = {}
y = 0.0
for name, (out_net, load_net) in (("xrsp", ("outp", "loadp")), ("xrsn", ("outn", "loadn"))):
    nets, _, size = devices[name]
    assert nets[:2] == [out_net, load_net], f"{name} is not {out_net} to {load_net} in the schematic"
    width, length = size["w"], size["l"]
    y0, y1 = y, y + width
    rect("poly", 0, y0, 2 * HEAD + length, y1)
    rect("polyres", HEAD, y0, HEAD + length, y1)
    rect("rpm", -0.2, y0 - 0.2, 2 * HEAD + length + 0.2, y1 + 0.2)
    rect("npc", -0.095, y0 - 0.095, 2 * HEAD + length + 0.095, y1 + 0.095)
    rect("psdm", -0.3, y0 - 0.3, 2 * HEAD + length + 0.3, y1 + 0.3)
    for net, h0 in ((out_net, 0.0), (load_net, HEAD + length)):
        slot = y0 + 0.285
        while slot + 0.19 <= y1 - 0.285 + 1e-6:
            rect("licon", h0 + 0.08, slot, h0 + 2.08, slot + 0.19)
            slot += 0.71
        rect("li", h0, y0, h0 + HEAD, y1)
        cuts("mcon", h0 + 0.06, y0 + 0.06, h0 + HEAD - 0.06, y1 - 0.06, 0.17, 0.19)
        rect("met1", h0, y0, h0 + HEAD, y1)
    strips[name] = (y0, y1, length)
    mark(f"R {load_net[-1]}", (0, y0, 2 * HEAD + length, y1))
    y = y1 + GAP

# wide metal from each head out to its own side, stacked to metal 4 for the pin wiring
REACH = 4.0
for name, (out_net, load_net) in (("xrsp", ("outp", "loadp")), ("xrsn", ("outn", "loadn"))):
    y0, y1, length = strips[name]
    left = (-REACH - 2.5, y0, -REACH + 0.0, y1)
    right = (2 * HEAD + length + REACH, y0, 2 * HEAD + length + REACH + 2.5, y1)
    stack((0, y0, HEAD, y1), "met1", "met2")
    rect("met2", left[0], y0, HEAD, y1)
    stack(left, "met2", "met4")
    stack((HEAD + length, y0, 2 * HEAD + length, y1), "met1", "met2")
    rect("met2", HEAD + length, y0, right[2], y1)
    stack(right, "met2", "met4")
    label(out_net, "met4", (left[0] + left[2]) / 2, (y0 + y1) / 2)
    label(load_net, "met4", (right[0] + right[2]) / 2, (y0 + y1) / 2)

# one p-tap ring around both strips, the resistors' body terminal
top = strips["xrsn"][1]
length = max(s[2] for s in strips.values())
guard = ring(-1.0, -1.0, 2 * HEAD + length + 1.0, top + 1.0, "p")
rect("met2", guard[0], guard[1], guard[2], guard[1] + 0.5)
stack((guard[0], guard[1], guard[2], guard[1] + 0.5), "met1", "met2")
label("vss", "met2", (guard[0] + guard[2]) / 2, guard[1] + 0.25)

box = write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pindra_rser.gds")
print(f"pindra_rser: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
