# Wenlo layout picture
# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 1000)
print(f"layout picture written to {png}")
