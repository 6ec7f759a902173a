# Run from the project root: klayout -zz -r layout/lo_mixer_png.py
import pya

view = pya.LayoutView()
view.load_layout("build/layout/lo_mixer.gds", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/lo_mixer_layout.png", 900, 640)
