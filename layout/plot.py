# Draws the PNG of a drawn cell with the kit's layer colours. Run by
# `make layout-plots`, i.e. for each cell:
#   klayout -zz -r layout/plot.py -rd gds=build/layout/rcg.gds \
#       -rd png=doc/plots/core_rcg.png
# (doc/plots/core_rcg.png and core_tia.png were drawn by that command.)
import os
import pya

# the kit: PDK_ROOT must be set
lyp = os.path.join(os.environ["PDK_ROOT"],
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, lyp, True)
view.max_hier()
it = view.begin_layers()
while not it.at_end():   # the cell boundary would hatch over everything
    lp = it.current()
    if lp.source_layer == 235:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 900)
