# ==============================================================================
# plot_layout.py  PNG of the routed trimreg GDS
# ==============================================================================
# klayout -zz -r flow/trimreg/plot_layout.py -rd gds=GDS [-rd out=PNG]
import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent.parent
PIXELS = 800
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
BOUNDARY = (235, 4)


def variable(name, default=None):
    value = globals().get(name, default)
    if value is None:
        sys.exit(f"plot_layout: pass -rd {name}=...")
    return value


gds = Path(variable("gds"))
out = Path(variable("out", str(ROOT / "doc" / "trimreg_layout.png")))
if not os.environ.get("FLOW_HOME"):
    sys.exit("plot_layout: FLOW_HOME is not set")
layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
if not gds.is_file():
    sys.exit(f"plot_layout: no GDS at {gds}")

# view
view = pya.LayoutView()
view.load_layout(str(gds), False)
view.load_layer_props(str(layers))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# local interconnect and metals only, to keep the PNG small
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    source = properties.source_layer, properties.source_datatype
    properties.visible = source in SHOWN or source == BOUNDARY
    properties.dither_pattern = 1 if source == BOUNDARY else 0
    properties.transparent = True
    layer.next()

view.zoom_fit()

# image
view.save_image_with_options(str(out), PIXELS, PIXELS, 0, 0, 0, pya.DBox(), False)
print(f"wrote {out}")
