# Layout picture for the datasheet: $PYTHON_EXE layout/plot_layout.py [GDS] [PNG]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hpf_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/hpf_core_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()

# pins, cuts and texts hidden
for layer in view.each_layer():
    if layer.source_datatype != 0 or layer.source_layer in (6, 19, 29, 49, 66, 125):
        layer.visible = False
view.set_config("text-visible", "false")

view.zoom_fit()
view.save_image(png, 720, 990)
print(png, os.path.getsize(png), "bytes")
