"""Picture of the macro layout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "scoria_buffer.gds"
PNG = ROOT / "doc" / "layout.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

WIDTH = 1000
MAX_BYTES = 300_000

# Layers left out of the picture: marker, boundary and implant layers that
# cover whole devices and hide the wiring under them
HIDDEN = {(235, 4), (93, 44), (94, 20), (125, 44), (81, 4), (64, 16), (64, 59)}


def main() -> int:
    if not GDS.is_file():
        print(f"error: {GDS} is missing, run make layout first", file=sys.stderr)
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"error: layer properties {LAYER_PROPERTIES} are missing", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours
    print(f"reading {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide the covering layers and layers with no shapes
    layout = view.active_cellview().layout()
    used = set()
    top = view.active_cellview().cell
    for index in layout.layer_indexes():
        if not top.bbox_per_layer(index).empty():
            info = layout.get_info(index)
            used.add((info.layer, info.datatype))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in used and key not in HIDDEN
        view.set_layer_properties(layer, properties)
        layer.next()

    # Render the whole cell at a fixed width
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(PNG), WIDTH, height)

    size = PNG.stat().st_size
    print(f"wrote {PNG.relative_to(ROOT)}, {WIDTH} x {height} pixels, {size // 1000} kB")
    if size > MAX_BYTES:
        print(f"error: {PNG.name} is over {MAX_BYTES // 1000} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
