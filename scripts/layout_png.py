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

# device outlines, each named at its top left corner
for name, (x0, y0, x1, y1) in devices.items():
    outline = lay.Annotation()
    outline.p1, outline.p2 = db.DPoint(x0, y0), db.DPoint(x1, y1)
    outline.style = lay.Annotation.StyleLine
    outline.outline = lay.Annotation.OutlineBox
    outline.fmt, outline.fmt_x, outline.fmt_y = "", "", ""
    view.insert_annotation(outline)
    tag = lay.Annotation()
    tag.p1 = tag.p2 = db.DPoint(x0, y1)
    tag.style = lay.Annotation.StyleLine
    tag.fmt = name
    tag.main_position = lay.Annotation.PositionP1
    tag.main_xalign, tag.main_yalign = lay.Annotation.AlignLeft, lay.Annotation.AlignBottom
    view.insert_annotation(tag)

# scale bar under the cell, a round length near a fifth of its width
box = view.active_cellview().cell.dbbox()
target = box.width() / 5
length = max(step for step in (1, 2, 5, 10, 20, 50, 100, 200, 500) if step <= max(target, 1))
margin = box.height() * 0.06
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, box.bottom - margin)
bar.p2 = db.DPoint(box.left + length, box.bottom - margin)
bar.style = lay.Annotation.StyleRuler
bar.fmt = f"{length} um"
view.insert_annotation(bar)

view.zoom_box(db.DBox(box.left - margin, box.bottom - 2.5 * margin, box.right + margin, box.top + 1.5 * margin))
span_x, span_y = box.width() + 2 * margin, box.height() + 4 * margin
scale = args.size / max(span_x, span_y)
width, height = math.ceil(span_x * scale), math.ceil(span_y * scale)
Path(args.png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(args.png, width, height)
print(f"wrote {args.png} ({width} x {height})")
