import os
import sys

import klayout.lay as lay

WIDTH = 800
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")


def render(gds, png, width=WIDTH):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(box.width() / 100, box.width() / 100)
    height = round(width * box.height() / box.width())
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
