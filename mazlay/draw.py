import klayout.db as kdb

from .sky130 import layers, rules
from .units import GRID_NM, nm

# contact stack, in nm
LICON = nm(rules.LICON_SIZE)
MCON = nm(rules.MCON_SIZE)
MET1_SIDE = nm(rules.MET1_ENCLOSE_MCON)
MET1_END = nm(rules.MET1_ENCLOSE_MCON_ONE_WAY)
MET1_SPACE = nm(rules.MET1_SPACE)
LI_END = nm(rules.LI_ENCLOSE_LICON_ONE_WAY)

# via stack from metal1 to metal3, in nm
VIA = nm(rules.VIA_SIZE)
VIA2 = nm(rules.VIA2_SIZE)
MET1_PAD = VIA + 2 * nm(rules.MET1_ENCLOSE_VIA_ONE_WAY)
MET2_PAD = max(VIA + 2 * nm(rules.MET2_ENCLOSE_VIA_ONE_WAY), VIA2 + 2 * nm(rules.MET2_ENCLOSE_VIA2_ONE_WAY))
MET3_PAD = max(VIA2 + 2 * nm(rules.MET3_ENCLOSE_VIA2), nm(rules.MET3_WIDTH))


def floor_grid(units: int) -> int:
    return units // GRID_NM * GRID_NM


def ceil_grid(units: int) -> int:
    return -(-units // GRID_NM) * GRID_NM


def least_length(area_um2: float, width: int) -> int:
    """Shortest grid length that gives a shape of this width the area."""
    return ceil_grid(-(-round(area_um2 * 1e6) // width))


def fit(span: int, size: int, space: int) -> tuple[int, int]:
    """How many cuts of a size fit in a span, and the grid offset that centres them."""
    if span < size:
        return 0, 0
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    return count, floor_grid((span - used) // 2)


def tap_contacts(box, left: int, right: int, bottom: int) -> tuple[int, int]:
    """Stacked licon and mcon cuts along a tap strip, joined on li1, with the span of the cuts.

    box draws a rectangle, so that a caller may pass a mirrored frame's.
    """
    space = nm(rules.MCON_SPACE)
    enclose = nm(rules.TAP_ENCLOSE_LICON_ONE_WAY)
    count, offset = fit(right - left - 2 * enclose, LICON, space)
    first = left + enclose + offset
    for index in range(count):
        x = first + index * (LICON + space)
        box(layers.LICON, x, bottom, x + LICON, bottom + LICON)
        box(layers.MCON, x, bottom, x + LICON, bottom + MCON)
    last = first + (count - 1) * (LICON + space) + LICON
    box(layers.LI, first - LI_END, bottom, last + LI_END, bottom + LICON)
    return first, last


class Canvas:
    """Shapes of one cell, in integer nanometres."""

    def __init__(self, layout: kdb.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, pair: tuple[int, int]) -> int:
        return self.layout.layer(*pair)

    def box(self, pair, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        shape = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(pair)).insert(shape)
        return shape

    def cuts(self, pair, x0: int, y0: int, x1: int, y1: int, size: int, space: int) -> list[kdb.Box]:
        """An array of square cuts centred in a box; an empty list when none fits."""
        columns, dx = fit(x1 - x0, size, space)
        rows, dy = fit(y1 - y0, size, space)
        placed = []
        for column in range(columns):
            for row in range(rows):
                left = x0 + dx + column * (size + space)
                bottom = y0 + dy + row * (size + space)
                placed.append(self.box(pair, left, bottom, left + size, bottom + size))
        return placed

    def via(self, x: int, y: int) -> None:
        """A via from metal1 to metal2 centred on the point, with square pads on both metals."""
        for pair, size in ((layers.MET1, MET1_PAD), (layers.VIA, VIA), (layers.MET2, MET2_PAD)):
            self.box(pair, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def stack(self, x: int, y: int) -> None:
        """Vias from metal1 to metal3 stacked on the point; the caller's metal3 must cover the via2 pad."""
        self.via(x, y)
        self.via2(x, y)

    def via2(self, x: int, y: int) -> None:
        for pair, size in ((layers.MET2, MET2_PAD), (layers.VIA2, VIA2), (layers.MET3, MET3_PAD)):
            self.box(pair, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pin(self, metal, text: str, box: kdb.Box) -> None:
        self.cell.shapes(self.layer(layers.PIN_OF[metal])).insert(box)
        self.label(metal, text, box)

    def label(self, metal, text: str, box: kdb.Box) -> None:
        """A net name at the middle of a shape, without a pin."""
        x = floor_grid((box.left + box.right) // 2)
        y = floor_grid((box.bottom + box.top) // 2)
        self.cell.shapes(self.layer(layers.LABEL_OF[metal])).insert(kdb.Text(text, kdb.Trans(x, y)))

    def place(self, child: kdb.Cell, x: int, y: int) -> None:
        self.cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))

    def flatten(self) -> None:
        self.cell.flatten(-1, True)

    def to_origin(self) -> None:
        """Move every shape so that the bounding box starts at the origin."""
        box = self.cell.bbox()
        self.cell.transform(kdb.Trans(-box.left, -box.bottom))


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
