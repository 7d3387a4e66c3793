# Renders a drawn cell's GDS to a small PNG for the docs (make png):
#   klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
# pya.LayoutView without a window; shown: n-well, diffusion and taps, poly, metal 1 to 4 and the MIM.
import pya

# (layer, datatype): fill colour, stipple (0 solid, 1 hollow, 2 dotted, 3 sparse)
STYLE = [((64, 20), 0xd8d8ff, 2), ((65, 20), 0x40b040, 0), ((65, 44), 0x90e090, 0),
         ((66, 20), 0xe03030, 0), ((68, 20), 0x4070ff, 1), ((69, 20), 0xc040c0, 1),
         ((70, 20), 0x20a0a0, 1), ((71, 20), 0xd0a000, 1), ((89, 44), 0x906030, 2)]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (l, d), col, dither in STYLE:
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/%d@1" % (l, d)
    lp.fill_color = col
    lp.frame_color = col
    lp.dither_pattern = dither
    lp.width = 1
    view.insert_layer(view.end_layers(), lp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 600)
