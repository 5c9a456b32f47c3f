import klayout.db as db
import klayout.lay as lay

# ARGUMENTS
# Passed with klayout -rd: gds, png and the kit's layer properties lyp.
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
