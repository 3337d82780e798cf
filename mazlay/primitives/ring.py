from dataclasses import dataclass

import klayout.db as kdb

from ..draw import Canvas, fit, floor_grid
from ..sky130 import layers, rules
from ..units import Micron, ParameterError, check_choice, check_length, format_length, nm
from ..views import port_shapes
from .base import Primitive

KINDS = {"substrate": "sub", "nwell": "nwell"}

# a ring's width must leave licon.7's enclosure on both sides of its contacts
RING_WIDTH_MIN = round(rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON_ONE_WAY, 3)


@dataclass(frozen=True)
class GuardRing(Primitive):
    """Closed tap ring around an inner box whose lower left corner is the origin."""

    kind: str
    inner_width: Micron
    inner_height: Micron
    width: Micron = Micron(0.5)

    def __post_init__(self):
        owner = type(self).__name__
        check_choice(owner, "kind", self.kind, KINDS)
        # the implant ring's opening must stay wider than the implant spacing rule
        least = round(2 * rules.IMPLANT_ENCLOSE_DIFF + rules.IMPLANT_SPACE, 3)
        check_length(owner, "inner_width", self.inner_width, least, 500.0)
        check_length(owner, "inner_height", self.inner_height, least, 500.0)
        check_length(owner, "width", self.width, RING_WIDTH_MIN, 5.0)

    @property
    def name(self) -> str:
        return (
            f"ring_{KINDS[self.kind]}_{format_length(self.inner_width)}x{format_length(self.inner_height)}"
            f"_w{format_length(self.width)}"
        )

    @property
    def ports(self) -> list[str]:
        return ["B"]

    def elements(self) -> list[str]:
        return []

    def paint(self, canvas: Canvas) -> None:
        side = draw_ring(canvas, self.kind, 0, 0, nm(self.inner_width), nm(self.inner_height), nm(self.width))
        canvas.pin(layers.MET1, "B", side)


def _frame(canvas: Canvas, pair, left: int, bottom: int, right: int, top: int, band: int) -> None:
    canvas.box(pair, left - band, bottom - band, right + band, bottom)
    canvas.box(pair, left - band, top, right + band, top + band)
    canvas.box(pair, left - band, bottom, left, top)
    canvas.box(pair, right, bottom, right + band, top)


def draw_ring(canvas: Canvas, kind: str, left: int, bottom: int, right: int, top: int, band: int) -> kdb.Box:
    """Draw a ring around the box and return the bottom side's metal, which carries the pin."""
    cut = nm(rules.LICON_SIZE)
    space = nm(rules.MCON_SPACE)
    implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
    across = floor_grid((band - cut) // 2)
    for pair in (layers.TAP, layers.LI, layers.MET1):
        _frame(canvas, pair, left, bottom, right, top, band)
    _frame(
        canvas, layers.PSDM if kind == "substrate" else layers.NSDM,
        left + implant, bottom + implant, right - implant, top - implant, band + 2 * implant,
    )
    if kind == "nwell":
        well = nm(rules.NWELL_ENCLOSE_NTAP)
        canvas.box(layers.NWELL, left - band - well, bottom - band - well, right + band + well, top + band + well)

    # contacts: rows along the full top and bottom, columns between them
    pitch = cut + space
    row_start = left - band + nm(rules.TAP_ENCLOSE_LICON_ONE_WAY)
    row_end = right + band - nm(rules.TAP_ENCLOSE_LICON_ONE_WAY)
    row_count, row_offset = fit(row_end - row_start, cut, space)
    low, high = bottom - band + across, top + across
    places = [(row_start + row_offset + index * pitch, y) for y in (low, high) for index in range(row_count)]

    # spread the column's spare length over all its gaps, so that no gap is
    # much wider than the pitch
    intervals = (high - low) // pitch
    places += [
        (x, low + floor_grid(index * (high - low) // intervals))
        for x in (left - band + across, right + across)
        for index in range(1, intervals)
    ]
    for x, y in places:
        canvas.box(layers.LICON, x, y, x + cut, y + cut)
        canvas.box(layers.MCON, x, y, x + cut, y + cut)
    return kdb.Box(left - band, bottom - band, right + band, bottom)


@dataclass(frozen=True)
class Guarded(Primitive):
    """A primitive inside the guard ring of its body, the ring joined to its B port."""

    inner: Primitive
    width: Micron = Micron(0.5)

    def __post_init__(self):
        owner = type(self).__name__
        if not hasattr(self.inner, "body_kind"):
            raise ParameterError(owner, "inner", self.inner, "must be a primitive with a body port")
        check_length(owner, "width", self.width, RING_WIDTH_MIN, 5.0)

    @property
    def name(self) -> str:
        return f"{self.inner.name}_ring{format_length(self.width)}"

    @property
    def ports(self) -> list[str]:
        return self.inner.ports

    def elements(self) -> list[str]:
        return self.inner.elements()

    def paint(self, canvas: Canvas) -> None:
        child = self.inner.draw(canvas.layout)
        box = child.bbox()
        canvas.place(child, 0, 0)
        clearance = nm(rules.IMPLANT_SPACE) + nm(rules.IMPLANT_ENCLOSE_DIFF)
        left, bottom = box.left - clearance, box.bottom - clearance
        right, top = box.right + clearance, box.top + clearance
        side = draw_ring(canvas, self.inner.body_kind, left, bottom, right, top, nm(self.width))
        canvas.pin(layers.MET1, "B", side)
        for body in port_shapes(child)["B"][layers.MET1]:
            canvas.box(layers.MET1, left, body.bottom, body.left, body.top)
            canvas.box(layers.MET1, body.right, body.bottom, right, body.top)
        canvas.flatten()
