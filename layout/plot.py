import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()

box = view.box()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
