"""Pictures of the drawn cells"""

import json
import os
import pathlib
import struct
import sys
import tempfile
import zlib

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# cell, picture, width in pixels
CELLS = (
    ("mautrim_core", "layout_core.png", 1000),
    ("mautrim_trimdac", "layout_trimdac.png", 700),
    ("mautrim_divider", "layout_divider.png", 600),
    ("mautrim", "layout_macro.png", 900),
)
RENDER_SCALE = 2

# Drawing layers only: implants, markers and labels hide the devices at this size.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}
LABEL_TYPE = 5


def tag(path, text):
    """Add a tEXt comment after the PNG's header chunk, so the picture names its generator."""
    data = path.read_bytes()
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    payload = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload + struct.pack(">I", zlib.crc32(b"tEXt" + payload))
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def render(gds, width_px, target):
    """The cell's drawing layers in the kit's colours, and its bounding box in um."""
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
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

    # draw exactly the bounding box, so pixels map onto um
    box = view.cellview(0).cell.dbbox()
    height_px = round(width_px * box.height() / box.width())
    view.save_image_with_options(str(target), width_px, height_px, 0, 0, 0, box, False)
    return box


def pins(gds):
    """Port labels of the top cell as (text, x, y)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_TYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
            elif shape.is_box() and shape.property("text") is not None:
                center = shape.dbox.center()
                found.append((shape.property("text"), center.x, center.y))
    return found


def picture(cell, name, width_px):
    gds = GDS_DIR / f"{cell}.gds"
    marks_file = gds.with_suffix(".marks.json")
    for path in (gds, marks_file):
        if not path.is_file():
            raise FileNotFoundError(f"no {path.relative_to(ROOT)}; run make gds first")
    marks = json.loads(marks_file.read_text())
    labels = pins(gds)
    if not labels:
        raise ValueError(f"{cell} has no port labels")

    # render the drawing, then name its devices and ports over it
    with tempfile.TemporaryDirectory() as folder:
        drawing = pathlib.Path(folder) / "drawing.png"
        box = render(gds, width_px * RENDER_SCALE, drawing)
        image = mpimg.imread(drawing)
    dpi = 100
    figure = plt.figure(figsize=(width_px / dpi, width_px / dpi * box.height() / box.width()), dpi=dpi)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.axis("off")
    for mark in marks:
        axes.text(mark["x"], mark["y"], mark["text"], ha="center", va="center", fontsize=9, weight="bold",
                  bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "alpha": 0.85, "linewidth": 0})
    # keep each port's name inside the picture, against the edge that it sits on, and spread the
    # names along their edge where pins sit closer than a name's height
    edge = 0.05 * min(box.width(), box.height())
    spacing = 14 * box.width() / width_px
    placed = []
    for text, x, y in labels:
        horizontal = "left" if x - box.left < edge else "right" if box.right - x < edge else "center"
        vertical = "bottom" if y - box.bottom < edge else "top" if box.top - y < edge else "center"
        placed.append([text, x, y, x, y, horizontal, vertical])
    groups = {}
    for item in placed:
        if item[5] != "center":
            groups.setdefault((item[5], item[6]), (4, []))[1].append(item)
        elif item[6] != "center":
            groups.setdefault((item[5], item[6]), (3, []))[1].append(item)
    for index, items in groups.values():
        items.sort(key=lambda item: item[index])
        for previous, item in zip(items, items[1:]):
            item[index] = max(item[index], previous[index] + spacing)
    for text, x, y, label_x, label_y, horizontal, vertical in placed:
        upright = horizontal == "center" and vertical != "center"
        if (label_x, label_y) != (x, y):
            axes.plot([x, label_x], [y, label_y], color="#1f4e9e", linewidth=0.8)
        axes.text(label_x, label_y, text, ha=horizontal, va=vertical, rotation=90 if upright else 0, fontsize=8,
                  color="white",
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "#1f4e9e", "alpha": 0.9, "linewidth": 0})
    target = ROOT / "doc" / name
    figure.savefig(target, dpi=dpi)
    plt.close(figure)

    # keep the picture small with a palette of 64 colours
    Image.open(target).convert("RGB").quantize(64).save(target, optimize=True)
    tag(target, f"Generated by doc/layout_png.py (make layout-png) from build/gds/{cell}.gds")
    print(f"layout_png: wrote {target.relative_to(ROOT)} of {cell}, {box.width():.1f} um x {box.height():.1f} um, "
          f"{len(marks)} devices and {len(labels)} ports named")


def main():
    if not LAYER_PROPERTIES.is_file():
        print(f"Error: no layer properties at {LAYER_PROPERTIES}")
        return 1
    try:
        for cell, name, width_px in CELLS:
            picture(cell, name, width_px)
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
