"""Picture of the drawn core"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "mautrim_core.gds"
PNG = ROOT / "doc" / "layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH_PX = 800

# Drawing layers only: implants, markers and labels hide the devices at this size.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}


def main():
    if not GDS.is_file():
        print(f"Error: no {GDS.relative_to(ROOT)}; run make gds first")
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"Error: no layer properties at {LAYER_PROPERTIES}")
        return 1

    # load the core with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # hide everything but the drawing layers
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()

    # write a small picture with the top cell's name and size in its metadata
    box = view.cellview(0).cell.dbbox()
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(str(PNG), WIDTH_PX, height_px, 0, 0, 0, db.DBox(), True)
    print(f"layout_png: wrote {PNG.relative_to(ROOT)} ({WIDTH_PX} x {height_px} px) of a "
          f"{box.width():.1f} um x {box.height():.1f} um core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
