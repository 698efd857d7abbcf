"""Draw the routed sastune_logic from the flow's final GDS into a small PNG.

Run with the Python that has klayout ($PYTHON_EXE):
    $PYTHON_EXE flow/plot_layout.py build/flow/results/asap7/sastune/base/6_final.gds doc/flow_layout.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# metal layers of the asap7 GDS (layer/datatype 0), drawn bottom to top
METALS = [("M2", 20, "#4060ff"), ("M3", 30, "#20b040"), ("M4", 40, "#e08020"),
          ("M5", 50, "#c030c0"), ("M6", 60, "#d02020"), ("M7", 70, "#20a0c0")]
SIZE = 560


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py FINAL.gds OUT.png")
    source, target = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.clear_layers()
    for name, number, color in METALS:
        layer = lay.LayerPropertiesNode()
        layer.source = "%d/0@1" % number
        layer.name = name
        layer.fill_color = int(color[1:], 16)
        layer.frame_color = int(color[1:], 16)
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    top = view.cellview(index).cell
    box = top.dbbox()
    print("%s: %.1f x %.1f um" % (top.name, box.width(), box.height()))
    view.save_image_with_options(target, SIZE, SIZE, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
