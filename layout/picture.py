# ----------------------------------------------------------------
# picture.py  doc/cmult_layout.png from the drawn GDS
# ----------------------------------------------------------------
# Run after `make layout`, with KLayout's Python:
#     $PYTHON_EXE layout/picture.py
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "cmult.gds"
PNG = ROOT / "doc" / "cmult_layout.png"
HEIGHT = 900

# ---- layers drawn, bottom up: GDS layer, datatype, colour ----------
LAYERS = [
    (64, 18, 0x806040, "dnwell"),
    (64, 20, 0x406080, "nwell"),
    (65, 20, 0x40a040, "diffusion"),
    (66, 20, 0xd04040, "poly"),
    (67, 20, 0xa080c0, "li"),
    (68, 20, 0x4060e0, "metal1"),
    (69, 20, 0xe0a020, "metal2"),
    (70, 20, 0x20c0c0, "metal3"),
    (89, 44, 0xe040e0, "capm"),
    (71, 20, 0xc0c0c0, "metal4"),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name.startswith("metal") or name == "capm" else 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    width = max(200, int(HEIGHT * box.width() / box.height()))
    view.resize(width, HEIGHT)
    view.zoom_box(box)
    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), width, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}, {width} x {HEIGHT} px")


if __name__ == "__main__":
    main()
