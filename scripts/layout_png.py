#-------------------------------------------------------------------------------
# layout_png.py   picture of the drawn cells for the documents
#-------------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module, after make layout:
#   $PYTHON_EXE scripts/layout_png.py build/layout doc/drawn_cells.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS   = ["sw_in_1", "sw_in_4", "sw_in_16", "sw_cm_1", "sw_cm_4", "sw_cm_16",
           "sw_top", "ls_hv"]
GAP_UM  = 3.0
TEXT    = (63, 0)
WIDTH   = 1600
HEIGHT  = 320
LAYERS  = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(folder, png):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_cells")
    text_layer = layout.layer(*TEXT)

    # Cells in a row on a common bottom edge, each named below
    x = 0.0
    for name in CELLS:
        layout.read(os.path.join(folder, name + ".gds"))
        cell = layout.cell(name)
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        label = db.DText(name, db.DTrans(x + box.width() / 2, -1.5))
        label.halign = db.HAlign.HAlignCenter
        label.size = 1.2
        top.shapes(text_layer).insert(label)
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "drawn_cells"
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
