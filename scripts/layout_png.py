"""Draw a built GDS to a PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/gds/pindra_amp.gds")
parser.add_argument("png", nargs="?", default="doc/pindra_amp_layout.png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

gds = Path(args.gds)
if not gds.exists():
    raise SystemExit(f"{gds} does not exist: build it with `make -f mk/layout.mk layout`")
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# the implant, marker and well layers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (64, 20), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

box = view.active_cellview().cell.dbbox()
height = int(args.width * box.height() / box.width())
Path(args.png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(args.png, args.width, height)
print(f"wrote {args.png} ({args.width} x {height})")
