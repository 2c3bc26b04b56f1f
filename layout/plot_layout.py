# Layout picture from GDS
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Drawing layers only, without the implants and blocks that hide the devices under them
SHOWN_PURPOSES = {0, 25}
HIDDEN = {(7, 0), (14, 0), (46, 21), (63, 0), (111, 0)}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS PNG WIDTH_PIXELS")
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"plot_layout: {LAYER_PROPERTIES} is missing")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Hide blocking and marker layers
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        if key in HIDDEN or key[1] not in SHOWN_PURPOSES:
            node.visible = False
            view.set_layer_properties(iterator, node)
        iterator.next()

    # Draw at the requested width, keeping the aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} has an empty top cell")
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)
    print(f"plot_layout: generated {png} from {gds} ({layout.top_cell().name}, "
          f"{box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
