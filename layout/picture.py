import pya

technology = pya.Technology.technology_by_name("sg13g2")
view = pya.LayoutView()
view.load_layout(globals()["gds"], True)
view.load_layer_props(technology.eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(globals()["png"], 900, 900, 0, 0, 0, pya.DBox(), False)
