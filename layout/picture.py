# Layout picture

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

gds, png = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/channel.gds", "doc/channel_layout.png")

# Draw every layer in the kit's colours, without fill stipples or cell frames, so the arrays and rows stay readable
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

print(f"picture: {gds} to {png}")
view.save_image(png, 700, 900)
