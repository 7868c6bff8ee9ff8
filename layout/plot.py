import os
import sys

import klayout.lay as lay

# CHANNEL PICTURE
# Writes doc/channel_layout.png from build/gds/channel.gds, which layout/channel.py makes.
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "channel.gds")
if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run layout/channel.py first")

view = lay.LayoutView()
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "channel_layout.png"), 1000, 450)
