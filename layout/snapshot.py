# ------------------------------------------------------------------
# snapshot.py  PNG of a layout with the kit's layer colours
# ------------------------------------------------------------------
# klayout -zz -r layout/snapshot.py -rd source=IN.gds -rd target=OUT.png -rd height=1000

import os

import pya

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)

pixels_high = int(height)
pixels_wide = max(1, int(round(pixels_high * box.width() / box.height())))
view.save_image(target, pixels_wide, pixels_high)
print(f"snapshot: {target}, {pixels_wide} x {pixels_high} pixels")
