import os
import pathlib
import sys

import klayout.lay as lay

LAYOUT = pathlib.Path("build/gds/alyto_core.gds")
OUTPUT = pathlib.Path("doc/core_layout.png")
PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawn layers worth seeing at the whole cell's scale; the rest clutter it
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (86, 20)}


def main():
    source = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else LAYOUT
    target = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else OUTPUT
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = visible
        view.set_layer_properties(iterator, node)
        iterator.next()

    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 1000, 1280)


if __name__ == "__main__":
    main()
