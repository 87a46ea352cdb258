# klayout -zz -r layout/png.py -rd gds=build/layout/vga_core.gds -rd png=doc/vga_core_layout.png
import klayout.db as db
import klayout.lay as lay

colours = {
    (1, 0): 0x40a040, (8, 0): 0x2060ff, (10, 0): 0xe0a000, (30, 0): 0x00b0b0,
    (50, 0): 0xc040c0, (67, 0): 0xff4040, (126, 0): 0x806040, (134, 0): 0x808080,
    (36, 0): 0xffa0a0, (28, 0): 0x40c0ff, (5, 0): 0xa00000,
}
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layout = view.active_cellview().layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = colours[key]
    props.frame_color = colours[key]
    props.dither_pattern = 1 if key in ((134, 0), (126, 0)) else 0
    props.transparent = key in ((134, 0), (126, 0))
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 600, 960)
