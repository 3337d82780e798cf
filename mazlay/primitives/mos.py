from dataclasses import dataclass
from decimal import Decimal

import klayout.db as kdb

from ..draw import LI_END, LICON, MCON, MET1_END, MET1_SIDE, MET1_SPACE, Canvas, fit, least_length, tap_contacts
from ..sky130 import layers, rules
from ..sky130.devices import MOS
from ..units import Micron, ParameterError, check_choice, check_count, check_length, format_length, nm, on_grid
from .base import Primitive


def centred_slots(pairs: tuple[int, ...]) -> list[int]:
    """Branch of each drain-sharing finger pair along the row, as a palindrome.

    Every branch keeps half of its pairs on each side of the centre, spread
    evenly, and the one branch with an odd pair count takes the middle slot.
    """
    half = []
    for branch, count in enumerate(pairs):
        for step in range(count // 2):
            half.append(((step + 0.5) / (count // 2), branch))
    left = [branch for _, branch in sorted(half)]
    middle = [branch for branch, count in enumerate(pairs) if count % 2]
    return left + middle + left[::-1]


def check_size(owner: str, kind, w, l, fingers: int) -> None:
    """The gate length, and the width split into fingers that the kit and the grid allow."""
    check_length(owner, "l", l, kind.length_min, kind.length_max)
    check_length(owner, "w", w, kind.finger_width_min * fingers, kind.finger_width_max * fingers)
    if not on_grid(w / fingers):
        raise ParameterError(owner, "w", w, f"split into {fingers} fingers it leaves them off the 5 nm grid")


@dataclass(frozen=True)
class _Columns:
    """x of the strips and gates along a row of vertical gates, in nm, strip 0 at x = 0."""

    gate_length: int
    strip: int = LICON + 2 * nm(rules.LICON_SPACE_GATE)

    @property
    def pitch(self) -> int:
        return self.strip + self.gate_length

    def contact_x(self, index: int) -> int:
        return index * self.pitch + (self.strip - LICON) // 2

    def gate_x(self, index: int) -> int:
        return index * self.pitch + self.strip

    def diffusion(self, strips: int) -> tuple[int, int]:
        """Left and right edge of a diffusion that holds strips 0 to strips - 1 and the gates between them."""
        edge = nm(rules.DIFF_ENCLOSE_LICON_ONE_WAY)
        extend = nm(rules.DIFF_EXTEND_GATE)
        left = min(self.contact_x(0) - edge, self.gate_x(0) - extend)
        right = max(self.contact_x(strips - 1) + LICON + edge, self.gate_x(strips - 2) + self.gate_length + extend)
        return left, right

    def strip_widths(self, strips: int) -> list[int]:
        """Drawn width of each strip of that diffusion between its gates, or between a gate and the diffusion's end."""
        left, right = self.diffusion(strips)
        starts = [left] + [self.gate_x(index) + self.gate_length for index in range(strips - 1)]
        ends = [self.gate_x(index) for index in range(strips - 1)] + [right]
        return [end - start for start, end in zip(starts, ends)]


def _fingers(columns: _Columns, roles: list, width: int, gates: range) -> list[tuple]:
    """Drain role and junction terms of each of these gates along one diffusion whose strips have these roles.

    A strip's area and perimeter, the gate edge included as the kit's
    permod = 1 cards expect, are split equally among the gates beside it. The
    terms are in um² and um, the units of the kit's scale option.
    """
    shares = []
    for index, strip in enumerate(columns.strip_widths(len(roles))):
        sharing = 1 if index in (0, len(roles) - 1) else 2
        shares.append((Decimal(strip * width) / sharing / 10**6, Decimal(2 * strip + 2 * width) / sharing / 1000))

    fingers = []
    for gate in gates:
        drain, source = (gate, gate + 1) if roles[gate] != "S" else (gate + 1, gate)
        (drain_area, drain_perimeter), (source_area, source_perimeter) = shares[drain], shares[source]
        terms = " ".join(
            f"{key}={value.normalize():f}"
            for key, value in (("AD", drain_area), ("AS", source_area), ("PD", drain_perimeter), ("PS", source_perimeter))
        )
        fingers.append((roles[drain], terms))
    return fingers


def _strip_stack(width: int) -> tuple[int, int, int, int, int, int, int]:
    """Heights in a source or drain strip over a diffusion of this width.

    They are the licon row count, the licon column's bottom and top, the mcon
    count, the mcon column's bottom, and the bottom and top of the strip's
    metal1.
    """
    edge = nm(rules.DIFF_ENCLOSE_LICON_ONE_WAY)
    rows, offset = fit(width - 2 * edge, LICON, nm(rules.LICON_SPACE))
    licon_bottom = edge + offset
    licon_top = licon_bottom + rows * LICON + (rows - 1) * nm(rules.LICON_SPACE)
    cuts, cut_offset = fit(licon_top - licon_bottom, MCON, nm(rules.MCON_SPACE))
    mcon_bottom = licon_bottom + cut_offset
    mcon_top = mcon_bottom + cuts * MCON + (cuts - 1) * nm(rules.MCON_SPACE)
    m1_bottom = mcon_bottom - MET1_END
    m1_width = MCON + 2 * MET1_SIDE
    m1_top = max(mcon_top + MET1_END, m1_bottom + least_length(rules.MET1_AREA, m1_width))
    return rows, licon_bottom, licon_top, cuts, mcon_bottom, m1_bottom, m1_top


@dataclass(frozen=True)
class Transistors(Primitive):
    """The device, the width and the length that every transistor primitive starts from; each adds its own fingers."""

    device: str
    w: Micron
    l: Micron

    @property
    def finger_width(self) -> Micron:
        return Micron(round(self.w / self.fingers, 3))

    @property
    def body_kind(self) -> str:
        return "substrate" if MOS[self.device].polarity == "n" else "nwell"


@dataclass(frozen=True)
class Mirror(Transistors):
    """Current mirror in one row: branch 0 is the diode-connected reference."""

    units: tuple[int, ...]
    fingers: int = 2
    dummies: int = 1

    def __post_init__(self):
        owner = type(self).__name__
        check_choice(owner, "device", self.device, MOS)
        kind = MOS[self.device]
        check_count(owner, "fingers", self.fingers, 1, 16)
        check_count(owner, "dummies", self.dummies, 1, 4)
        if not isinstance(self.units, (tuple, list)) or not 2 <= len(self.units) <= 4:
            raise ParameterError(owner, "units", self.units, "must list 2 to 4 branch unit counts")
        object.__setattr__(self, "units", tuple(self.units))
        for count in self.units:
            check_count(owner, "units", count, 1, 16)
        check_size(owner, kind, self.w, self.l, self.fingers)
        for branch, count in enumerate(self.units):
            if count * self.fingers % 2:
                raise ParameterError(
                    owner, "fingers", self.fingers,
                    f"branch {branch} has an odd finger count ({count} x {self.fingers}); fingers share drains in pairs",
                )
        odd = [branch for branch, pairs in enumerate(self.pairs) if pairs % 2]
        if len(odd) > 1:
            raise ParameterError(
                owner, "units", self.units,
                f"branches {odd} have odd pair counts with {self.fingers} fingers, so their centroids cannot coincide",
            )

    @property
    def pairs(self) -> tuple[int, ...]:
        return tuple(count * self.fingers // 2 for count in self.units)

    @property
    def name(self) -> str:
        ratio = "x".join(str(count) for count in self.units)
        return (
            f"mirror_{MOS[self.device].token}_w{format_length(self.w)}_l{format_length(self.l)}"
            f"_u{ratio}_f{self.fingers}_d{self.dummies}"
        )

    @property
    def branch_ports(self) -> list[str]:
        if len(self.units) == 2:
            return ["REF", "OUT"]
        return ["REF"] + [f"OUT{index}" for index in range(1, len(self.units))]

    @property
    def ports(self) -> list[str]:
        return self.branch_ports + ["S", "B"]

    def elements(self) -> list[str]:
        model = MOS[self.device].model
        fingers = _row_fingers(self)
        lines = []
        for port in self.branch_ports:
            own = [terms for drain, terms in fingers if drain == port]
            for finger, terms in enumerate(own):
                lines.append(f"X{port}_{finger} {port} REF S B {model} W={self.finger_width:g} L={self.l:g} {terms}")
        return lines

    def paint(self, canvas: Canvas) -> None:
        _draw_row(canvas, self)


@dataclass(frozen=True)
class Row(Transistors):
    """One transistor as fingers in a row, its gates brought out on their own bus."""

    fingers: int = 4
    dummies: int = 1

    def __post_init__(self):
        owner = type(self).__name__
        check_choice(owner, "device", self.device, MOS)
        kind = MOS[self.device]
        # the gate contacts sit over the inner source strips, which one pair lacks
        check_count(owner, "fingers", self.fingers, 4, 32)
        check_count(owner, "dummies", self.dummies, 1, 4)
        if self.fingers % 2:
            raise ParameterError(owner, "fingers", self.fingers, "must be even; fingers share drains in pairs")
        check_size(owner, kind, self.w, self.l, self.fingers)

    @property
    def pairs(self) -> tuple[int, ...]:
        return (0, self.fingers // 2)

    @property
    def name(self) -> str:
        return f"row_{MOS[self.device].token}_w{format_length(self.w)}_l{format_length(self.l)}_f{self.fingers}_d{self.dummies}"

    @property
    def branch_ports(self) -> list[str]:
        return ["G", "D"]

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    def elements(self) -> list[str]:
        model = MOS[self.device].model
        return [
            f"X{finger} D G S B {model} W={self.finger_width:g} L={self.l:g} {terms}"
            for finger, (_, terms) in enumerate(_row_fingers(self))
        ]

    def paint(self, canvas: Canvas) -> None:
        _draw_row(canvas, self)


def _row_roles(mirror: "Mirror | Row") -> list[str]:
    """Port of each strip along the row, the dummies' strips included, with S on every source strip."""
    slots = centred_slots(mirror.pairs)
    dummies = mirror.dummies
    roles = ["S"] * (2 * len(slots) + 1 + 2 * dummies)
    for slot, branch in enumerate(slots):
        roles[dummies + 2 * slot + 1] = mirror.branch_ports[branch]
    return roles


def _row_fingers(mirror: "Mirror | Row") -> list[tuple[str, str]]:
    """Drain port and junction terms of every active finger, from left to right."""
    roles = _row_roles(mirror)
    active_gates = range(mirror.dummies, len(roles) - 1 - mirror.dummies)
    return _fingers(_Columns(nm(mirror.l)), roles, nm(mirror.finger_width), active_gates)


# a row is drawn as a mirror whose first bus carries the gates and no drains
def _draw_row(canvas: Canvas, mirror: "Mirror | Row") -> None:
    kind = MOS[mirror.device]
    n_type = kind.polarity == "n"
    gate_length = nm(mirror.l)
    width = nm(mirror.finger_width)
    columns = _Columns(gate_length)
    strip, pitch = columns.strip, columns.pitch
    contact_x, gate_x = columns.contact_x, columns.gate_x
    assert pitch >= nm(rules.LI_WIDTH) + nm(rules.LI_SPACE)
    assert pitch >= MCON + 2 * MET1_SIDE + MET1_SPACE

    # strip roles
    role = _row_roles(mirror)
    dummies = mirror.dummies
    strips = len(role)
    active = strips - 2 * dummies
    ports = mirror.branch_ports
    gates = strips - 1
    first_active_gate = dummies
    last_active_gate = gates - 1 - dummies

    # diffusion and its contacts
    diff_left, diff_right = columns.diffusion(strips)
    canvas.box(layers.DIFF, diff_left, 0, diff_right, width)
    rows, licon_bottom, licon_top, cuts, mcon_bottom, strip_m1_bottom, strip_m1_top = _strip_stack(width)

    # gate contact row and buses above the row
    contact_space = nm(rules.POLY_LICON_SPACE_DIFF if n_type else rules.POLY_LICON_SPACE_PDIFF)
    gate_contact = width + contact_space
    strap_bottom = gate_contact - nm(rules.POLY_ENCLOSE_LICON_ONE_WAY)
    strap_top = gate_contact + LICON + nm(rules.POLY_ENCLOSE_LICON_ONE_WAY)
    bus_height = MCON + 2 * MET1_SIDE
    bus_bottom = [gate_contact - MET1_SIDE]
    for _ in ports[1:]:
        bus_bottom.append(bus_bottom[-1] + bus_height + MET1_SPACE)
    assert bus_bottom[0] - strip_m1_top >= MET1_SPACE
    bus_left = contact_x(dummies) - MET1_END
    bus_right = contact_x(dummies + active - 1) + LICON + MET1_END

    # source bus and tap strip below the row
    source_top = strip_m1_bottom - MET1_SPACE
    source_bottom = source_top - bus_height
    tap_enclose = nm(rules.TAP_ENCLOSE_LICON_ONE_WAY)
    tap_height = LICON + 2 * tap_enclose
    tap_bottom = min(
        source_bottom - MET1_SPACE - MET1_SIDE - LICON - tap_enclose,
        -nm(rules.DIFF_SPACE) - tap_height,
    )
    tap_top = tap_bottom + tap_height

    for index in range(strips):
        x = contact_x(index)
        for row in range(rows):
            y = licon_bottom + row * (LICON + nm(rules.LICON_SPACE))
            canvas.box(layers.LICON, x, y, x + LICON, y + LICON)
        for cut in range(cuts):
            y = mcon_bottom + cut * (MCON + nm(rules.MCON_SPACE))
            canvas.box(layers.MCON, x, y, x + LICON, y + MCON)
        li_top = licon_top + LI_END
        if role[index] != "S":
            branch = ports.index(role[index])
            li_top = bus_bottom[branch] + MET1_SIDE + MCON
            canvas.box(layers.MCON, x, li_top - MCON, x + LICON, li_top)
        elif index in (0, strips - 1):
            li_top = gate_contact + LICON
        canvas.box(layers.LI, x, licon_bottom - LI_END, x + LICON, li_top)
        m1_bottom = source_bottom if role[index] == "S" else strip_m1_bottom
        canvas.box(layers.MET1, x - MET1_SIDE, m1_bottom, x + LICON + MET1_SIDE, strip_m1_top)

    # gates and their straps
    for index in range(gates):
        x = gate_x(index)
        canvas.box(layers.POLY, x, -nm(rules.POLY_ENDCAP), x + gate_length, strap_top)
    canvas.box(layers.POLY, gate_x(first_active_gate), strap_bottom, gate_x(last_active_gate) + gate_length, strap_top)
    left_end = contact_x(0) - nm(rules.POLY_ENCLOSE_LICON_ONE_WAY)
    canvas.box(layers.POLY, left_end, strap_bottom, gate_x(dummies - 1) + gate_length, strap_top)
    right_end = contact_x(strips - 1) + LICON + nm(rules.POLY_ENCLOSE_LICON_ONE_WAY)
    canvas.box(layers.POLY, gate_x(last_active_gate + 1), strap_bottom, right_end, strap_top)

    # gate contacts: active ones over the inner source strips, dummies over the outer strips
    gate_contacts = [index for index in range(dummies + 2, dummies + active - 2, 2)]
    for index in gate_contacts + [0, strips - 1]:
        x = contact_x(index)
        canvas.box(layers.LICON, x, gate_contact, x + LICON, gate_contact + LICON)
        canvas.box(layers.LI, x - LI_END, gate_contact, x + LICON + LI_END, gate_contact + LICON)
    for index in gate_contacts:
        x = contact_x(index)
        canvas.box(layers.MCON, x, gate_contact, x + LICON, gate_contact + MCON)
    npc_enclose = nm(rules.NPC_ENCLOSE_POLY_LICON)
    canvas.box(
        layers.NPC, contact_x(0) - npc_enclose, gate_contact - npc_enclose,
        contact_x(strips - 1) + LICON + npc_enclose, gate_contact + LICON + npc_enclose,
    )

    # buses
    for branch, port in enumerate(ports):
        bus = canvas.box(layers.MET1, bus_left, bus_bottom[branch], bus_right, bus_bottom[branch] + bus_height)
        canvas.pin(layers.MET1, port, bus)
    source = canvas.box(layers.MET1, contact_x(0) - MET1_SIDE, source_bottom, contact_x(strips - 1) + LICON + MET1_SIDE, source_top)
    canvas.pin(layers.MET1, "S", source)

    # body tap strip
    canvas.box(layers.TAP, diff_left, tap_bottom, diff_right, tap_top)
    tap_contact = tap_bottom + tap_enclose
    first, last = tap_contacts(canvas.box, diff_left, diff_right, tap_contact)
    body = canvas.box(layers.MET1, first - MET1_END, tap_contact - MET1_SIDE, last + MET1_END, tap_contact + LICON + MET1_SIDE)
    canvas.pin(layers.MET1, "B", body)

    # implants and well
    implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
    tap_implant_top = tap_top + implant
    row_implant = layers.NSDM if n_type else layers.PSDM
    tap_implant = layers.PSDM if n_type else layers.NSDM
    canvas.box(row_implant, diff_left - implant, tap_implant_top, diff_right + implant, width + implant)
    canvas.box(tap_implant, diff_left - implant, tap_bottom - implant, diff_right + implant, tap_implant_top)
    if not n_type:
        well = nm(rules.NWELL_ENCLOSE_PDIFF)
        canvas.box(layers.NWELL, diff_left - well, tap_bottom - well, diff_right + well, width + well)


def pair_slots(pairs: int) -> list[int]:
    """Side of each drain-sharing finger pair along the first row; the second row is its swap.

    An even pair count per side gives a palindrome. An odd count cannot, so one
    pair of each side takes the middle, and the swapped second row still brings
    the two sides' centroids together.
    """
    even = pairs - pairs % 2
    slots = centred_slots((even, even))
    middle = len(slots) // 2
    return slots[:middle] + [0, 1] * (pairs % 2) + slots[middle:]


@dataclass(frozen=True)
class DiffPair(Transistors):
    """Differential pair in two rows, the upper row the lower one with its sides swapped."""

    units: int
    fingers: int = 2
    dummies: int = 1

    def __post_init__(self):
        owner = type(self).__name__
        check_choice(owner, "device", self.device, MOS)
        kind = MOS[self.device]
        check_count(owner, "units", self.units, 2, 16)
        check_count(owner, "fingers", self.fingers, 1, 16)
        check_count(owner, "dummies", self.dummies, 1, 4)
        check_size(owner, kind, self.w, self.l, self.fingers)
        if self.units % 2:
            raise ParameterError(owner, "units", self.units, "must be even, so that each row holds half of each side")
        if self.units // 2 * self.fingers % 2:
            raise ParameterError(
                owner, "fingers", self.fingers,
                f"each row holds an odd finger count of each side ({self.units // 2} x {self.fingers}); fingers share drains in pairs",
            )

    @property
    def pairs(self) -> int:
        """Drain-sharing finger pairs of each side in each row."""
        return self.units * self.fingers // 4

    @property
    def name(self) -> str:
        return (
            f"diffpair_{MOS[self.device].token}_w{format_length(self.w)}_l{format_length(self.l)}"
            f"_u{self.units}_f{self.fingers}_d{self.dummies}"
        )

    @property
    def ports(self) -> list[str]:
        return ["D1", "D2", "G1", "G2", "S", "B"]

    def elements(self) -> list[str]:
        model = MOS[self.device].model
        columns = _Columns(nm(self.l))
        lower = pair_slots(self.pairs)
        fingers = []
        for sides in (lower, [1 - side for side in lower]):
            roles = _pair_roles(sides)
            fingers += _fingers(columns, roles, nm(self.finger_width), range(len(roles) - 1))
        lines = []
        for side, (drain, gate) in enumerate((("D1", "G1"), ("D2", "G2"))):
            own = [terms for owner, terms in fingers if owner == side]
            for finger, terms in enumerate(own):
                lines.append(f"X{drain}_{finger} {drain} {gate} S B {model} W={self.finger_width:g} L={self.l:g} {terms}")
        return lines

    def paint(self, canvas: Canvas) -> None:
        _draw_pair(canvas, self)


def _pair_roles(sides: list[int]) -> list:
    """Side of each drain strip along one row of the pair, with S on every source strip."""
    roles = ["S"] * (2 * len(sides) + 1)
    for slot, side in enumerate(sides):
        roles[2 * slot + 1] = side
    return roles


class _Flip:
    """A row's own frame: its diffusion spans y = 0 to its width, and its outer buses lie below y = 0."""

    def __init__(self, canvas: Canvas, base: int, sign: int):
        self.canvas = canvas
        self.base = base
        self.sign = sign

    def y(self, local: int) -> int:
        return self.base + self.sign * local

    def box(self, pair, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        return self.canvas.box(pair, x0, self.y(y0), x1, self.y(y1))


def _draw_pair(canvas: Canvas, pair: DiffPair) -> None:
    kind = MOS[pair.device]
    n_type = kind.polarity == "n"
    gate_length = nm(pair.l)
    width = nm(pair.finger_width)
    columns = _Columns(gate_length)
    strip, pitch = columns.strip, columns.pitch
    contact_x, gate_x = columns.contact_x, columns.gate_x
    poly_end = nm(rules.POLY_ENCLOSE_LICON_ONE_WAY)
    edge = nm(rules.DIFF_ENCLOSE_LICON_ONE_WAY)
    extend = nm(rules.DIFF_EXTEND_GATE)
    bus_height = MCON + 2 * MET1_SIDE
    bus_pitch = bus_height + MET1_SPACE
    assert pitch >= MCON + 2 * MET1_SIDE + MET1_SPACE

    # strips and gates along a row, the same x in both rows
    slots = pair_slots(pair.pairs)
    active = 2 * len(slots) + 1

    active_left, active_right = columns.diffusion(active)

    # the dummies stand on their own diffusion, every terminal on B, so that LVS drops them
    island_left = active_right + nm(rules.DIFF_SPACE)
    island_contacts = [island_left + edge + index * pitch for index in range(pair.dummies + 1)]
    island_gates = [x + LICON + (strip - LICON) // 2 for x in island_contacts[:-1]]
    island_right = max(island_contacts[-1] + LICON + edge, island_gates[-1] + gate_length + extend)
    mirror_sum = active_left + active_right

    def both_ends(left: int, right: int) -> list[tuple[int, int]]:
        return [(left, right), (mirror_sum - right, mirror_sum - left)]

    # diffusion contacts in the row's own frame
    rows, licon_bottom, licon_top, cuts, mcon_bottom, strip_m1_bottom, strip_m1_top = _strip_stack(width)

    # gate contacts and buses outside the row: source, near gate, far gate, body
    contact_space = nm(rules.POLY_LICON_SPACE_DIFF if n_type else rules.POLY_LICON_SPACE_PDIFF)
    gate_contact = -contact_space - LICON
    strap_bottom = gate_contact - poly_end
    strap_top = gate_contact + LICON + poly_end
    source_top = strip_m1_bottom - MET1_SPACE
    source_bottom = source_top - bus_height
    gate_bus = {"near": source_bottom - bus_pitch, "far": source_bottom - 2 * bus_pitch}
    tap_enclose = nm(rules.TAP_ENCLOSE_LICON_ONE_WAY)
    tap_contact = gate_bus["far"] - MET1_SPACE - MET1_SIDE - LICON
    tap_bottom = tap_contact - tap_enclose
    tap_top = tap_contact + LICON + tap_enclose

    # drain buses between the rows, near and far from each row
    drain_bus = {"near": strip_m1_top + MET1_SPACE, "far": strip_m1_top + MET1_SPACE + bus_pitch}
    upper_base = 2 * (drain_bus["far"] + bus_height) + MET1_SPACE
    lower = _Flip(canvas, 0, 1)
    upper = _Flip(canvas, upper_base, -1)

    # joins and columns beside the rows
    drain_left = contact_x(1) - MET1_END
    drain_right = contact_x(active - 2) + LICON + MET1_END
    d1_join = (drain_left - MET1_SPACE - bus_height, drain_left - MET1_SPACE)
    d2_join = (drain_right + MET1_SPACE, drain_right + MET1_SPACE + bus_height)
    left_edge, right_edge = mirror_sum - island_right, island_right
    source_columns = [(left_edge - bus_height, left_edge), (right_edge, right_edge + bus_height)]
    g1_column = (source_columns[0][0] - MET1_SPACE - bus_height, source_columns[0][0] - MET1_SPACE)
    g2_column = (source_columns[1][1] + MET1_SPACE, source_columns[1][1] + MET1_SPACE + bus_height)
    cell_left, cell_right = g1_column[0], g2_column[1]

    def draw_row(frame: _Flip, sides: list[int], drain_level: dict, gate_level: dict) -> None:
        roles = _pair_roles(sides)

        # diffusion and its contacts
        frame.box(layers.DIFF, active_left, 0, active_right, width)
        for left, right in both_ends(island_left, island_right):
            frame.box(layers.DIFF, left, 0, right, width)
        for index in range(active):
            x = contact_x(index)
            for row in range(rows):
                y = licon_bottom + row * (LICON + nm(rules.LICON_SPACE))
                frame.box(layers.LICON, x, y, x + LICON, y + LICON)
            for cut in range(cuts):
                y = mcon_bottom + cut * (MCON + nm(rules.MCON_SPACE))
                frame.box(layers.MCON, x, y, x + LICON, y + MCON)
            if roles[index] == "S":
                frame.box(layers.LI, x, licon_bottom - LI_END, x + LICON, licon_top + LI_END)
                frame.box(layers.MET1, x - MET1_SIDE, source_bottom, x + LICON + MET1_SIDE, strip_m1_top)
            else:
                li_top = drain_bus[drain_level[roles[index]]] + MET1_SIDE + MCON
                frame.box(layers.MCON, x, li_top - MCON, x + LICON, li_top)
                frame.box(layers.LI, x, licon_bottom - LI_END, x + LICON, li_top)
                frame.box(layers.MET1, x - MET1_SIDE, strip_m1_bottom, x + LICON + MET1_SIDE, strip_m1_top)

        # gates, one poly strap for each pair, contacted over its drain
        for index in range(active - 1):
            x = gate_x(index)
            frame.box(layers.POLY, x, strap_bottom, x + gate_length, width + nm(rules.POLY_ENDCAP))
        for slot, side in enumerate(sides):
            frame.box(layers.POLY, gate_x(2 * slot), strap_bottom, gate_x(2 * slot + 1) + gate_length, strap_top)
            x = contact_x(2 * slot + 1)
            bus = gate_bus[gate_level[side]]
            frame.box(layers.LICON, x, gate_contact, x + LICON, gate_contact + LICON)
            frame.box(layers.LI, x - LI_END, gate_contact, x + LICON + LI_END, gate_contact + LICON)
            frame.box(layers.LI, x, bus + MET1_SIDE, x + LICON, gate_contact + LICON)
            frame.box(layers.MCON, x, bus + MET1_SIDE, x + LICON, bus + MET1_SIDE + MCON)

        # dummies: gates strapped and contacted over the outer strip, every strip dropped on li to the tap
        for x in island_gates:
            for left, right in both_ends(x, x + gate_length):
                frame.box(layers.POLY, left, strap_bottom, right, width + nm(rules.POLY_ENDCAP))
        for left, right in both_ends(island_gates[0], island_contacts[-1] + LICON + poly_end):
            frame.box(layers.POLY, left, strap_bottom, right, strap_top)
        for left, right in both_ends(island_contacts[-1], island_contacts[-1] + LICON):
            frame.box(layers.LICON, left, gate_contact, right, gate_contact + LICON)
        for x in island_contacts:
            for left, right in both_ends(x, x + LICON):
                for row in range(rows):
                    y = licon_bottom + row * (LICON + nm(rules.LICON_SPACE))
                    frame.box(layers.LICON, left, y, right, y + LICON)
                frame.box(layers.LI, left, tap_contact, right, licon_top + LI_END)

        npc_enclose = nm(rules.NPC_ENCLOSE_POLY_LICON)
        npc_right = island_contacts[-1] + LICON + npc_enclose
        frame.box(layers.NPC, mirror_sum - npc_right, gate_contact - npc_enclose, npc_right, gate_contact + LICON + npc_enclose)

        # body tap strip and its bus across the whole cell
        frame.box(layers.TAP, cell_left, tap_bottom, cell_right, tap_top)
        tap_contacts(frame.box, cell_left, cell_right, tap_contact)
        body = frame.box(layers.MET1, cell_left, tap_contact - MET1_SIDE, cell_right, tap_contact + LICON + MET1_SIDE)
        canvas.pin(layers.MET1, "B", body)

        # implant of the tap strip
        implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
        tap_implant = layers.PSDM if n_type else layers.NSDM
        frame.box(tap_implant, cell_left - implant, tap_bottom - implant, cell_right + implant, tap_top + implant)

    # rows, the upper one with its sides swapped
    draw_row(lower, slots, {0: "near", 1: "far"}, {0: "far", 1: "near"})
    draw_row(upper, [1 - side for side in slots], {0: "far", 1: "near"}, {0: "near", 1: "far"})

    # source buses and the columns that join them
    source_left, source_right = source_columns[0][0], source_columns[1][1]
    source = lower.box(layers.MET1, source_left, source_bottom, source_right, source_top)
    upper.box(layers.MET1, source_left, source_bottom, source_right, source_top)
    canvas.pin(layers.MET1, "S", source)
    for left, right in source_columns:
        canvas.box(layers.MET1, left, lower.y(source_bottom), right, upper.y(source_bottom))

    # gate buses: G1 far below the lower row and near above the upper one, G2 the other way
    near, far = gate_bus["near"], gate_bus["far"]
    g1 = lower.box(layers.MET1, cell_left, far, cell_right, far + bus_height)
    lower.box(layers.MET1, g1_column[1] + MET1_SPACE, near, cell_right, near + bus_height)
    upper.box(layers.MET1, cell_left, near, g2_column[0] - MET1_SPACE, near + bus_height)
    g2 = upper.box(layers.MET1, cell_left, far, cell_right, far + bus_height)
    canvas.pin(layers.MET1, "G1", g1)
    canvas.pin(layers.MET1, "G2", g2)
    canvas.box(layers.MET1, g1_column[0], lower.y(far), g1_column[1], upper.y(near))
    canvas.box(layers.MET1, g2_column[0], lower.y(near), g2_column[1], upper.y(far))

    # drain buses: D1 near the lower row and far from the upper one, D2 the other way
    near, far = drain_bus["near"], drain_bus["far"]
    d1 = lower.box(layers.MET1, d1_join[0], near, drain_right, near + bus_height)
    lower.box(layers.MET1, drain_left, far, d2_join[1], far + bus_height)
    upper.box(layers.MET1, d1_join[0], far, drain_right, far + bus_height)
    d2 = upper.box(layers.MET1, drain_left, near, d2_join[1], near + bus_height)
    canvas.pin(layers.MET1, "D1", d1)
    canvas.pin(layers.MET1, "D2", d2)
    canvas.box(layers.MET1, d1_join[0], lower.y(near), d1_join[1], upper.y(far))
    canvas.box(layers.MET1, d2_join[0], lower.y(far), d2_join[1], upper.y(near))

    # implant of both rows, and the well
    implant = nm(rules.IMPLANT_ENCLOSE_DIFF)
    row_implant = layers.NSDM if n_type else layers.PSDM
    canvas.box(row_implant, left_edge - implant, lower.y(-implant), right_edge + implant, upper.y(-implant))
    if not n_type:
        well = nm(rules.NWELL_ENCLOSE_NTAP)
        canvas.box(layers.NWELL, cell_left - well, lower.y(tap_bottom - well), cell_right + well, upper.y(tap_bottom - well))
