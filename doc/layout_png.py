import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

from mazlay.sky130 import layers

LAYER_PROPERTIES = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers only, so that markers and implants do not hide the devices
SHOWN = {
    layers.NWELL, layers.DIFF, layers.TAP, layers.POLY, layers.POLYRES, layers.LICON, layers.LI,
    layers.MCON, layers.MET1, layers.VIA, layers.MET2, layers.VIA2, layers.MET3,
}


def draw(gds: Path, cell: str, png: Path, width: int) -> None:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    if not gds.is_file():
        raise SystemExit(f"there is no {gds}; make views writes it")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES))
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} holds no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    stamp(png, f"drawn by doc/layout_png.py from {gds}, cell {cell}")


def stamp(png: Path, text: str) -> None:
    """Put a tEXt comment chunk right after the PNG header chunk."""
    data = png.read_bytes()
    end = 8 + 4 + 4 + 13 + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    png.write_bytes(data[:end] + chunk + data[end:])


def main() -> None:
    parser = argparse.ArgumentParser(description="draw a cell of a GDS as a PNG with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels")
    arguments = parser.parse_args()
    draw(arguments.gds, arguments.cell, arguments.png, arguments.width)


if __name__ == "__main__":
    main()
