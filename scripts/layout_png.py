"""Draw a built GDS to a PNG with the kit's layer colours, its main devices outlined and named, and a scale bar."""

import argparse
import json
import math
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/gds/pindra_amp.gds")
parser.add_argument("png", nargs="?", default="doc/pindra_amp_layout.png")
parser.add_argument("--size", type=int, default=900, help="pixels along the longer side")
args = parser.parse_args()

gds = Path(args.gds)
if not gds.exists():
    raise SystemExit(f"{gds} does not exist: build it with `make layout`")
outlines = gds.with_suffix(".devices.json")
if not outlines.exists():
    raise SystemExit(f"{outlines} does not exist: the layout script writes it beside the GDS")
devices = json.loads(outlines.read_text())
if not devices:
    raise SystemExit(f"{outlines} names no device")
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(str(gds), True)
view.load_layer_props(str(properties))
view.max_hier()

# the implant, marker and well layers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (64, 20), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

# view box and scale, needed before the labels are placed
box = view.active_cellview().cell.dbbox()
margin = box.height() * 0.06
frame = db.DBox(box.left - margin, box.bottom - 2.5 * margin, box.right + margin, box.top + 1.5 * margin)
scale = args.size / max(frame.width(), frame.height())

# scale bar under the cell, a round length near a fifth of its width
target = box.width() / 5
length = max(step for step in (1, 2, 5, 10, 20, 50, 100, 200, 500) if step <= max(target, 1))
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, box.bottom - margin)
bar.p2 = db.DPoint(box.left + length, box.bottom - margin)
bar.style = lay.Annotation.StyleRuler
bar.fmt = f"{length} um"
view.insert_annotation(bar)

# KLayout draws a tag's text at a fixed pixel size, to the right of and above its point,
# whatever alignment is asked for. So each name is placed by moving its point, at the
# first spot beside its outline where it stays in the picture and clear of the names
# placed before it.
CHAR_WIDTH, TEXT_HEIGHT = 8 / scale, 15 / scale


def text_box(x, y, text):
    return db.DBox(x, y, x + len(text) * CHAR_WIDTH + 2 / scale, y + TEXT_HEIGHT)


def spots(x0, y0, x1, y1, text):
    """Points for a name: above the outline at its left and right ends, inside it, then below it."""
    width = len(text) * CHAR_WIDTH
    inset = 2 / scale
    yield x0, y1
    yield x1 - width, y1
    yield x0 + inset, y1 - TEXT_HEIGHT - inset
    yield x0, y0 - TEXT_HEIGHT - inset
    yield x1 - width, y0 - TEXT_HEIGHT - inset
    yield x0 + inset, y0 + inset


def clash(candidate, taken):
    """Area shared with the names placed before, each kept a character's width apart."""
    grown = candidate.enlarged(db.DVector(CHAR_WIDTH, 3 / scale))
    return sum((grown & other).area() for other in taken if grown.overlaps(other))


taken = [db.DBox(box.left, box.bottom - margin - TEXT_HEIGHT, box.left + length + 6 * CHAR_WIDTH,
                 box.bottom - margin + TEXT_HEIGHT)]
for name, (x0, y0, x1, y1) in devices.items():
    outline = lay.Annotation()
    outline.p1, outline.p2 = db.DPoint(x0, y0), db.DPoint(x1, y1)
    outline.style = lay.Annotation.StyleLine
    outline.outline = lay.Annotation.OutlineBox
    outline.fmt, outline.fmt_x, outline.fmt_y = "", "", ""
    view.insert_annotation(outline)

    # a spot that leaves the picture is taken only when every spot does
    choices = [(x, y, text_box(x, y, name)) for x, y in spots(x0, y0, x1, y1, name)]
    inside = [choice for choice in choices if frame.contains(choice[2].p1) and frame.contains(choice[2].p2)]
    x, y, placed = min(inside or choices, key=lambda choice: clash(choice[2], taken))
    taken.append(placed)
    tag = lay.Annotation()
    tag.p1 = tag.p2 = db.DPoint(x, y)
    tag.style = lay.Annotation.StyleLine
    tag.fmt = name
    tag.main_position = lay.Annotation.PositionP1
    view.insert_annotation(tag)

view.zoom_box(frame)
width, height = math.ceil(frame.width() * scale), math.ceil(frame.height() * scale)
Path(args.png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(args.png, width, height)
print(f"wrote {args.png} ({width} x {height})")
