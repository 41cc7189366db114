# KLayout macro: a small PNG of a routed block (klayout -zz -r demo/render_png.py
#   -rd gds=BLOCK.gds -rd lyp=<kit sg13g2.lyp> -rd out=PNG -rd width=PIXELS).
# Layers drawn with the kit's layer properties; the picture is for reports/demo.md.
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
w = int(width)
box = view.active_cellview().cell.dbbox()
h = max(1, int(w * box.height() / box.width()))
view.save_image(out, w, h)
print(f"render_png: wrote {out} ({w} x {h})")
