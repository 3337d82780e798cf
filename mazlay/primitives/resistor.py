from dataclasses import dataclass

import klayout.db as kdb

from ..draw import LI_END, LICON, MCON, MET1_END, MET1_SIDE, Canvas, fit, tap_contacts
from ..sky130 import layers, rules
from ..sky130.xhigh_po import check_width, string_resistance, width_token
from ..units import Micron, Ohm, ParameterError, check_count, check_length, format_length, nm
from .base import Primitive

# magic reads 0.08 um of each end of the body into the head beside it, and
# what is left must still meet the resistor's minimum width, so the shortest
# body is 0.51 um, just above the 0.50 um of the kit's own Magic generator
LENGTH_MIN = round(rules.RESISTOR_WIDTH + 2 * rules.POLY_ENCLOSE_LICON_ONE_WAY, 3)
LENGTH_MAX = 100.0
SEGMENTS_MAX = 32


@dataclass(frozen=True)
class ResistorString(Primitive):
    """res_xhigh_po segments in series, with junctions brought out as taps."""

    width: Micron
    length: Micron
    segments: int = 1
    taps: tuple[int, ...] = ()

    def __post_init__(self):
        owner = type(self).__name__
        check_width(owner, self.width)
        check_length(owner, "length", self.length, LENGTH_MIN, LENGTH_MAX)
        check_count(owner, "segments", self.segments, 1, SEGMENTS_MAX)
        if not isinstance(self.taps, (tuple, list)):
            raise ParameterError(owner, "taps", self.taps, "must list junction indices")
        object.__setattr__(self, "taps", tuple(self.taps))
        for tap in self.taps:
            check_count(owner, "taps", tap, 1, self.segments - 1)
        if any(later <= earlier for earlier, later in zip(self.taps, self.taps[1:])):
            raise ParameterError(owner, "taps", self.taps, "must rise strictly, each junction once")

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__res_xhigh_po_{width_token(self.width)}"

    @property
    def name(self) -> str:
        name = f"rstring_w{format_length(self.width)}_l{format_length(self.length)}_s{self.segments}"
        if self.taps:
            name += "_t" + "x".join(str(tap) for tap in self.taps)
        return name

    @property
    def ports(self) -> list[str]:
        return ["T0", *(f"T{tap}" for tap in self.taps), f"T{self.segments}", "B"]

    @property
    def body_kind(self) -> str:
        return "substrate"

    def resistance(self) -> Ohm:
        return string_resistance(self.width, self.length, self.segments)

    def elements(self) -> list[str]:
        lines = [
            f"XR{index} T{index - 1} T{index} B {self.model} L={self.length:g}"
            for index in range(1, self.segments + 1)
        ]
        # the dummy bars are whole devices to Magic, with both heads on B
        lines += [f"XD{side} B B B {self.model} L={self.length:g}" for side in (0, 1)]
        return lines

    def paint(self, canvas: Canvas) -> None:
        _draw_string(canvas, self)


def _draw_string(canvas: Canvas, string: ResistorString) -> None:
    width = nm(string.width)
    body = nm(string.length)
    gap = nm(rules.POLY_RESISTOR_SPACE)
    pitch = width + gap
    bars = string.segments + 2
    cut = nm(rules.XPC_CONTACT_WIDTH_LI) - 2 * LI_END
    cut_length = nm(rules.XPC_CONTACT_LENGTH)
    border = nm(rules.POLY_ENCLOSE_LICON_ONE_WAY)
    head = cut_length + border

    cut_space = nm(rules.XPC_CONTACT_SPACE)
    columns, offset = fit(width - 2 * border, cut, cut_space)

    # the head that Magic sees takes in 0.08 um of the body as well
    assert head + border >= nm(rules.XPC_EXTEND_RESISTOR)
    assert columns >= 1

    def left(bar: int) -> int:
        return bar * pitch

    # bars, with the body between the inner edges of the head contacts
    for bar in range(bars):
        x = left(bar)
        canvas.box(layers.POLY, x, -head, x + width, body + head)
        canvas.box(layers.POLYRES, x, 0, x + width, body)
        for column in range(columns):
            cut_left = x + border + offset + column * (cut + cut_space)
            canvas.box(layers.LICON, cut_left, -cut_length, cut_left + cut, 0)
            canvas.box(layers.LICON, cut_left, body, cut_left + cut, body + cut_length)

    # heads on li and metal1, each end's neighbours joined in turn
    bottom_head = (-head, LI_END)
    top_head = (body - LI_END, body + head)

    def head_metal(first: int, last: int, span: tuple[int, int]) -> kdb.Box:
        low, high = span
        right = left(last) + width
        canvas.box(layers.LI, left(first), low, right, high)
        canvas.cuts(
            layers.MCON, left(first) + MET1_END, low + MET1_END, right - MET1_END, high - MET1_END, MCON, nm(rules.MCON_SPACE),
        )
        return canvas.box(layers.MET1, left(first), low, right, high)

    canvas.pin(layers.MET1, "T0", head_metal(1, 1, bottom_head))
    for junction in range(1, string.segments):
        span = top_head if junction % 2 else bottom_head
        metal = head_metal(junction, junction + 1, span)
        if junction in string.taps:
            canvas.pin(layers.MET1, f"T{junction}", metal)
    last = string.segments
    canvas.pin(layers.MET1, f"T{last}", head_metal(last, last, top_head if last % 2 else bottom_head))

    # body tap strip below the bars
    tap_enclose = nm(rules.TAP_ENCLOSE_LICON_ONE_WAY)
    tap_top = -head - nm(rules.POLY_RESISTOR_SPACE)
    tap_bottom = tap_top - LICON - 2 * tap_enclose
    strip_left, strip_right = left(0), left(bars - 1) + width
    canvas.box(layers.TAP, strip_left, tap_bottom, strip_right, tap_top)
    tap_contact = tap_bottom + tap_enclose
    tap_contacts(canvas.box, strip_left, strip_right, tap_contact)
    strip_bottom, strip_top = tap_contact - MET1_SIDE, tap_contact + LICON + MET1_SIDE

    # dummy bars, both heads on metal1 down to the strip
    for bar in (0, bars - 1):
        head_metal(bar, bar, bottom_head)
        head_metal(bar, bar, top_head)
        canvas.box(layers.MET1, left(bar), strip_bottom, left(bar) + width, body + head)

    # implants and markers
    urpm = nm(rules.URPM_ENCLOSE_RESISTOR)
    canvas.box(layers.URPM, strip_left - urpm, -head - urpm, strip_right + urpm, body + head + urpm)
    npc = nm(rules.NPC_ENCLOSE_RESISTOR)
    canvas.box(layers.NPC, strip_left - npc, -head - npc, strip_right + npc, body + head + npc)
    implant = max(nm(rules.IMPLANT_ENCLOSE_DIFF), nm(rules.PSDM_ENCLOSE_RESISTOR))
    canvas.box(
        layers.PSDM, strip_left - implant, tap_bottom - nm(rules.IMPLANT_ENCLOSE_DIFF),
        strip_right + implant, body + head + nm(rules.PSDM_ENCLOSE_RESISTOR),
    )
    assert min(strip_right - strip_left, body + 2 * head) + 2 * urpm >= nm(rules.URPM_WIDTH)

    # the body pin runs the whole width, so that a ring can join it from either side
    extent = canvas.cell.bbox()
    strip = canvas.box(layers.MET1, extent.left, strip_bottom, extent.right, strip_top)
    canvas.pin(layers.MET1, "B", strip)
