import argparse
import os
import struct
import zlib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from mazlay.blocks import BLOCKS
from mazlay.draw import new_layout
from mazlay.sky130 import layers

LAYER_PROPERTIES = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers only, so that markers and implants do not hide the devices
SHOWN = {
    layers.NWELL, layers.DIFF, layers.TAP, layers.POLY, layers.POLYRES, layers.LICON, layers.LI,
    layers.MCON, layers.MET1, layers.VIA, layers.MET2, layers.VIA2, layers.MET3,
}

# row labels go on layers that the kit leaves unused, and only into the view
LETTERING = (1000, 0)
BACKING = (1000, 1)

# label sizes in um
LINE_HEIGHT = 1.2
MARGIN = 0.2


@dataclass(frozen=True)
class Label:
    text: str
    box: kdb.Box


def lettering(text: str, dbu: float) -> kdb.Region:
    generator = kdb.TextGenerator.default_generator()
    return generator.text(text, dbu, LINE_HEIGHT / generator.dheight())


def place_labels(rows: dict[str, kdb.Box], dbu: float) -> list[Label]:
    """A label for each row at the middle of its box, and for the ring round them at the right end of its bottom side."""
    labels = []
    for name, row in rows.items():
        size = lettering(name, dbu).bbox()
        others = [other for other_name, other in rows.items() if other_name != name]
        if others and all(other.inside(row) for other in others):
            left, bottom = row.right - 2 * size.height() - size.width(), row.bottom
        else:
            left, bottom = row.center().x - size.width() // 2, row.center().y - size.height() // 2
        labels.append(Label(name, kdb.Box(left, bottom, left + size.width(), bottom + size.height())))
    return labels


def add_labels(view: lay.LayoutView, layout: kdb.Layout, cell: kdb.Cell, labels: list[Label]) -> None:
    margin = round(MARGIN / layout.dbu)
    for label in labels:
        glyphs = lettering(label.text, layout.dbu)
        cell.shapes(layout.layer(*BACKING)).insert(label.box.enlarged(margin, margin))
        cell.shapes(layout.layer(*LETTERING)).insert(glyphs.moved(label.box.p1 - glyphs.bbox().p1))

    # the view paints its layers in list order, so the labels go last
    for pair, fill, frame in ((BACKING, 0xffffff, 0x404040), (LETTERING, 0x000000, 0x000000)):
        node = lay.LayerPropertiesNode()
        node.source = f"{pair[0]}/{pair[1]}@1"
        node.fill_color, node.frame_color, node.dither_pattern = fill, frame, 0
        view.insert_layer(view.end_layers(), node)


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
    top = layout.cell(cell)
    view.select_cell(top.cell_index(), index)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    labelled = ""
    if cell in BLOCKS:
        block = BLOCKS[cell]()
        drawn = new_layout()
        if block.draw(drawn).bbox() != top.bbox():
            raise SystemExit(f"{gds} was drawn from another floorplan than the committed record's; make views draws it again")
        add_labels(view, layout, top, place_labels(block.rows(), layout.dbu))
        labelled = ", rows labelled from the block's floorplan"
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    stamp(png, f"drawn by doc/layout_png.py from {gds}, cell {cell}{labelled}")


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
