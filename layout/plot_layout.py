# Generates doc/<cell>_layout.png from build/gds/<cell>.gds (make plots).
import os
import sys

USAGE = "usage: plot_layout.py CELL.gds OUT.png"


def main(argv):
    if len(argv) != 3:
        sys.exit(USAGE)
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout {gds}; run make layout")
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"plot_layout: no layer colours at {colours}")

    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    width = 1200
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv)
