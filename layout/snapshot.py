# ============================================================================
# snapshot.py    Writes the picture of the drawn core
# ============================================================================
# Writes doc/henspan_core.png from build/gds/pa_out.gds, pa_bias.gds and
# pa_dac.gds, stacked with pa_out on top, in the kit's layer colours.

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["pa_out", "pa_bias", "pa_dac"]
GAP    = 20.0
WIDTH  = 1000
HEIGHT = 900

# layers that show the floorplan, bottom first, with fill colour and stipple
SHOWN = [
    ((31, 0),  0xc8e6c9, 1),     # NWell
    ((1, 0),   0x2e7d32, 0),     # Activ
    ((5, 0),   0xc62828, 0),     # GatPoly
    ((8, 0),   0x1565c0, 1),     # Metal1
    ((10, 0),  0x6a1b9a, 1),     # Metal2
    ((30, 0),  0x00838f, 1),     # Metal3
    ((50, 0),  0x9e9d24, 1),     # Metal4
    ((67, 0),  0xef6c00, 1),     # Metal5
    ((36, 0),  0x4e342e, 2),     # MIM
    ((126, 0), 0x8d6e63, 2),     # TopMetal1
    ((134, 0), 0xffb300, 2),     # TopMetal2
]


def assemble(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("henspan_core")
    y = 0.0
    for name in BLOCKS:
        part = db.Layout()
        part.read(os.path.join(folder, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        y -= box.height()
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(db.DVector(-box.left, y - box.bottom))))
        y -= GAP
    return layout


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: snapshot.py GDS_FOLDER OUT.png")
    layout = assemble(argv[1])
    path = os.path.join(argv[1], "henspan_core.gds")
    layout.write(path)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, True)
    view.clear_layers()
    for (number, datatype), color, stipple in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (number, datatype)
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(argv[2], WIDTH, HEIGHT, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv)
