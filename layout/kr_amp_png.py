# Generates doc/kr_amp_layout.png, the picture of the drawn kr_amp, from build/gds/kr_amp.gds.
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "kr_amp.gds")
PNG = os.path.join(ROOT, "doc", "kr_amp_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 480, 1160)
print(f"kr_amp_png: {PNG}")
