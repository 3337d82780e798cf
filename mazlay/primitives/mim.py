from dataclasses import dataclass

import klayout.db as kdb

from ..draw import MET2_PAD, VIA2, Canvas
from ..sky130 import layers, rules
from ..sky130.cap_mim import read_card, unit_capacitance
from ..units import Farad, Micron, ParameterError, check_count, check_length, format_length, nm
from .base import Primitive

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# neither bound comes from the kit, whose card has no size bins, nor from
# the routing, which draws the same at any size. both are the array's own.
UNIT_MAX = 50.0
GRID_MAX = 16

# bottom plates, in nm
MARGIN = nm(rules.MET3_ENCLOSE_CAPM)
LANE = nm(rules.CAPM_SPACE_VIA2) + VIA2 + nm(rules.MET3_ENCLOSE_VIA2)
PLATE_SPACE = nm(rules.CAPM_PLATE_SPACE)

# top plates, in nm
VIA3 = nm(rules.VIA3_SIZE)
VIA3_INSET = nm(rules.CAPM_ENCLOSE_VIA3)
MET4_CLEAR = max(nm(rules.MET4_WIDE_SPACE), nm(rules.MET4_SPACE))
TIE = nm(rules.CAPM_SPACE_VIA3) + VIA3 + nm(rules.MET4_ENCLOSE_VIA3)
FRAME_OUTSIDE = nm(rules.CAPM_SPACE_VIA3) + VIA3 + nm(rules.MET3_ENCLOSE_VIA3_ONE_WAY)

# a unit's bottom plate carries its via2 in a lane on its left, so the gap
# across columns is wider than the gap across rows; each gap must also hold
# one top-plate wire on metal4 clear of both pads
GAP_X = max(
    LANE + PLATE_SPACE + MARGIN, LANE + nm(rules.CAPM_SPACE_MET3),
    nm(rules.CAPM_SPACE), 2 * MET4_CLEAR + nm(rules.MET4_WIDTH),
)
GAP_Y = max(
    2 * MARGIN + PLATE_SPACE, MARGIN + nm(rules.CAPM_SPACE_MET3),
    nm(rules.CAPM_SPACE), 2 * MET4_CLEAR + nm(rules.MET4_WIDTH),
)

# metal2 buses of the bottom plates
BUS = MET2_PAD
MET2_SPACE = nm(rules.MET2_SPACE)
VIA2_OFFSET = nm(rules.CAPM_SPACE_VIA2) + VIA2 // 2


def centred_plan(rows: int, columns: int, units: tuple[int, ...]) -> dict[tuple[int, int], int]:
    """Terminal of each active unit by (row, column), symmetric about the array's centre.

    A unit and its mirror through the centre always share a terminal, so every
    terminal's centroid is the centre. The pairs are handed out in raster
    order to the terminal furthest from its count, which gives a checkerboard
    for equal counts; a centre unit goes to the terminal with the odd count.
    """
    places = [(row, column) for row in range(rows) for column in range(columns)]
    plan = {}
    left = list(units)
    if rows % 2 and columns % 2:
        odd = next(terminal for terminal, count in enumerate(units) if count % 2)
        plan[(rows // 2, columns // 2)] = odd
        left[odd] -= 1
    for place in places:
        if place in plan:
            continue
        terminal = max(range(len(units)), key=lambda index: (left[index] / units[index], -index))
        plan[place] = plan[(rows - 1 - place[0], columns - 1 - place[1])] = terminal
        left[terminal] -= 2
    return plan


@dataclass(frozen=True)
class MimArray(Primitive):
    """cap_mim_m3_1 units in a grid, one or two terminals interleaved about a common centre, with a ring of dummies."""

    width: Micron
    length: Micron
    rows: int = 1
    columns: int = 1
    units: tuple[int, ...] = (1,)
    dummies: bool = True

    def __post_init__(self):
        owner = type(self).__name__
        check_length(owner, "width", self.width, rules.CAPM_WIDTH, UNIT_MAX)
        check_length(owner, "length", self.length, rules.CAPM_WIDTH, UNIT_MAX)
        for field, long, short in (("width", self.width, self.length), ("length", self.length, self.width)):
            if long > rules.CAPM_ASPECT_MAX * short:
                other = "length" if field == "width" else "width"
                raise ParameterError(owner, field, long, f"above {rules.CAPM_ASPECT_MAX:g} times the {other} (capm.6)")
        check_count(owner, "rows", self.rows, 1, GRID_MAX)
        check_count(owner, "columns", self.columns, 1, GRID_MAX)
        if not isinstance(self.units, (tuple, list)) or not 1 <= len(self.units) <= 2:
            raise ParameterError(owner, "units", self.units, "must list the units of one or two terminals")
        object.__setattr__(self, "units", tuple(self.units))
        places = self.rows * self.columns
        for count in self.units:
            check_count(owner, "units", count, 1, places)
        if sum(self.units) != places:
            raise ParameterError(owner, "units", self.units, f"must add up to the {places} places of {self.rows} x {self.columns}")
        if len(self.units) == 2 and all(count % 2 for count in self.units):
            raise ParameterError(owner, "units", self.units, "two odd counts cannot share a centre without a centre unit")
        if not isinstance(self.dummies, bool):
            raise ParameterError(owner, "dummies", self.dummies, "must be True or False")

    @property
    def name(self) -> str:
        units = "x".join(str(count) for count in self.units)
        return (
            f"mim_w{format_length(self.width)}_l{format_length(self.length)}_r{self.rows}_c{self.columns}"
            f"_u{units}_d{int(self.dummies)}"
        )

    @property
    def ports(self) -> list[str]:
        ports = [name for terminal in range(len(self.units)) for name in (f"TOP{terminal + 1}", f"BOT{terminal + 1}")]
        return ports + ["DUMMY"] if self.dummies else ports

    def capacitance(self, corner: str = "nominal") -> tuple[Farad, ...]:
        """Each terminal's capacitance by the kit's card at a capacitor corner: low, nominal or high."""
        unit = unit_capacitance(self.width, self.length, read_card(corner))
        return tuple(Farad(count * unit) for count in self.units)

    def plan(self) -> dict[tuple[int, int], int]:
        return centred_plan(self.rows, self.columns, self.units)

    def dummy_places(self) -> list[tuple[int, int]]:
        if not self.dummies:
            return []
        return [
            (row, column)
            for row in range(-1, self.rows + 1)
            for column in range(-1, self.columns + 1)
            if row in (-1, self.rows) or column in (-1, self.columns)
        ]

    def elements(self) -> list[str]:
        size = f"W={self.width:g} L={self.length:g}"
        lines = [
            f"XC{terminal + 1}_{index} TOP{terminal + 1} BOT{terminal + 1} {MODEL} {size}"
            for terminal, count in enumerate(self.units)
            for index in range(1, count + 1)
        ]
        # a dummy's plates are both on DUMMY, so it adds nothing but a shorted device
        lines += [f"XD{index} DUMMY DUMMY {MODEL} {size}" for index in range(1, len(self.dummy_places()) + 1)]
        return lines

    def paint(self, canvas: Canvas) -> None:
        _draw_array(canvas, self)


def _draw_array(canvas: Canvas, array: MimArray) -> None:
    width, length = nm(array.width), nm(array.length)
    pitch_x, pitch_y = width + GAP_X, length + GAP_Y
    plan = array.plan()
    right_end = (array.columns - 1) * pitch_x + width

    def corner(place: tuple[int, int]) -> tuple[int, int]:
        return place[1] * pitch_x, place[0] * pitch_y

    # capacitor units, the top plate of each reached through via3 on metal4
    for place in list(plan) + array.dummy_places():
        x, y = corner(place)
        canvas.box(layers.CAPM, x, y, x + width, y + length)
        canvas.box(layers.MET4, x, y, x + width, y + length)
        canvas.cuts(
            layers.VIA3, x + VIA3_INSET, y + VIA3_INSET, x + width - VIA3_INSET, y + length - VIA3_INSET,
            VIA3, nm(rules.VIA3_SPACE),
        )

    # bottom plates, each with one via2 in its lane at its terminal's bus
    bus_y = {0: BUS // 2, 1: length - BUS // 2}
    reach: dict[tuple[int, int], list[int]] = {}
    for place, terminal in plan.items():
        x, y = corner(place)
        canvas.box(layers.MET3, x - LANE, y - MARGIN, x + width + MARGIN, y + length + MARGIN)
        centre_x, centre_y = x - VIA2_OFFSET, y + bus_y[terminal]
        canvas.box(layers.VIA2, centre_x - VIA2 // 2, centre_y - VIA2 // 2, centre_x + VIA2 // 2, centre_y + VIA2 // 2)
        reach.setdefault((place[0], terminal), []).append(centre_x)

    # where the pins leave the array
    bottom = -pitch_y - FRAME_OUTSIDE if array.dummies else -GAP_Y + MET4_CLEAR
    met2_left = (-VIA2_OFFSET - BUS // 2 - MET2_SPACE - BUS, -VIA2_OFFSET - BUS // 2 - MET2_SPACE)
    met2_right = (right_end + MET4_CLEAR, right_end + MET4_CLEAR + BUS)
    met4_left = (-GAP_X + MET4_CLEAR, -MET4_CLEAR)
    met4_right = (right_end + MET4_CLEAR, right_end + GAP_X - MET4_CLEAR)

    # metal2 buses along each row, to a trunk on the left for BOT1's
    # plates and on the right for BOT2's
    highest_bus = {0: bottom, 1: bottom}
    for (row, terminal), xs in reach.items():
        y = row * pitch_y + bus_y[terminal]
        low, high = y - BUS // 2, y + BUS // 2
        if terminal == 0:
            canvas.box(layers.MET2, met2_left[0], low, max(xs) + BUS // 2, high)
        else:
            canvas.box(layers.MET2, min(xs) - BUS // 2, low, met2_right[1], high)
        highest_bus[terminal] = max(highest_bus[terminal], high)
    trunks = {0: met2_left, 1: met2_right}
    for terminal in range(len(array.units)):
        _trunk(canvas, layers.MET2, f"BOT{terminal + 1}", trunks[terminal], bottom, highest_bus[terminal])

    # metal4 buses in the gaps between rows: TOP1 in the odd gaps and TOP2
    # in the even ones, each unit joined to the gap above or below it so that
    # no two terminals ever cross
    gaps = {0: [], 1: []}
    for place, terminal in plan.items():
        x, y = corner(place)
        row = place[0]
        if (row + terminal) % 2 == 0:
            canvas.box(layers.MET4, x, y + length, x + width, y + length + MET4_CLEAR)
            gap = row + 1
        else:
            canvas.box(layers.MET4, x, y - MET4_CLEAR, x + width, y)
            gap = row
        if gap not in gaps[terminal]:
            gaps[terminal].append(gap)
    trunks = {0: met4_left, 1: met4_right}
    for terminal, used in gaps.items():
        if not used:
            continue
        highest = bottom
        for gap in used:
            low, high = gap * pitch_y - GAP_Y + MET4_CLEAR, gap * pitch_y - MET4_CLEAR
            if terminal == 0:
                canvas.box(layers.MET4, met4_left[0], low, right_end, high)
            else:
                canvas.box(layers.MET4, 0, low, met4_right[1], high)
            highest = max(highest, high)
        _trunk(canvas, layers.MET4, f"TOP{terminal + 1}", trunks[terminal], bottom, highest)

    if array.dummies:
        _draw_dummy_frame(canvas, array, pitch_x, pitch_y)


def _trunk(canvas: Canvas, metal, port: str, span: tuple[int, int], bottom: int, top: int) -> None:
    """A vertical trunk from the cell's bottom edge, with its port's pin on a square at that edge."""
    left, right = span
    canvas.box(metal, left, bottom, right, top)
    canvas.pin(metal, port, kdb.Box(left, bottom, right, bottom + right - left))


def _draw_dummy_frame(canvas: Canvas, array: MimArray, pitch_x: int, pitch_y: int) -> None:
    """One metal3 frame under every dummy, and each dummy's top plate tied down to it on its outer side."""
    width, length = nm(array.width), nm(array.length)
    rows, columns = array.rows, array.columns
    outer = kdb.Box(
        -pitch_x - FRAME_OUTSIDE, -pitch_y - FRAME_OUTSIDE,
        columns * pitch_x + width + FRAME_OUTSIDE, rows * pitch_y + length + FRAME_OUTSIDE,
    )
    inner = kdb.Box(-GAP_X + MARGIN, -GAP_Y + MARGIN, columns * pitch_x - MARGIN, rows * pitch_y - MARGIN)
    canvas.box(layers.MET3, outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.box(layers.MET3, outer.left, inner.top, outer.right, outer.top)
    canvas.box(layers.MET3, outer.left, inner.bottom, inner.left, inner.top)
    canvas.box(layers.MET3, inner.right, inner.bottom, outer.right, inner.top)
    corner = canvas.box(
        layers.MET3, outer.left, outer.bottom, outer.left + FRAME_OUTSIDE, outer.bottom + FRAME_OUTSIDE,
    )
    canvas.pin(layers.MET3, "DUMMY", corner)

    near, far = nm(rules.CAPM_SPACE_VIA3), nm(rules.CAPM_SPACE_VIA3) + VIA3
    space = nm(rules.VIA3_SPACE)
    for row, column in array.dummy_places():
        x, y = column * pitch_x, row * pitch_y
        if row == -1:
            canvas.box(layers.MET4, x, y - TIE, x + width, y)
            canvas.cuts(layers.VIA3, x + VIA3_INSET, y - far, x + width - VIA3_INSET, y - near, VIA3, space)
        elif row == rows:
            canvas.box(layers.MET4, x, y + length, x + width, y + length + TIE)
            canvas.cuts(layers.VIA3, x + VIA3_INSET, y + length + near, x + width - VIA3_INSET, y + length + far, VIA3, space)
        elif column == -1:
            canvas.box(layers.MET4, x - TIE, y, x, y + length)
            canvas.cuts(layers.VIA3, x - far, y + VIA3_INSET, x - near, y + length - VIA3_INSET, VIA3, space)
        else:
            canvas.box(layers.MET4, x + width, y, x + width + TIE, y + length)
            canvas.cuts(layers.VIA3, x + width + near, y + VIA3_INSET, x + width + far, y + length - VIA3_INSET, VIA3, space)
