#!/usr/bin/env python3
"""Pump core layout picture"""

import sys

import klayout.lay as lay

# Render the whole hierarchy with the kit's layer colours.
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
view.load_layer_props(sys.argv[3])
view.zoom_fit()
view.save_image(sys.argv[2], 900, 600)
print(f"wrote {sys.argv[2]}")
