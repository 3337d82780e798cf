from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import views
from ..draw import MET1_PAD, MET3_PAD, Canvas, floor_grid, new_layout
from ..primitives.ring import draw_ring
from ..sizing.rgc.record import RECORD, RgcSizing
from ..sky130 import layers, rules
from ..units import Micron, nm
from ..sky130.xhigh_po import body_fraction
from .base import Block, unique

# gap between neighbouring primitives, and the substrate ring's width
ROW_SPACE = Micron(0.5)
RING_WIDTH = Micron(0.5)
PIN_LENGTH = nm(1.0)


@dataclass(frozen=True)
class RgcTia(Block):
    """The regulated-cascode transimpedance amplifier built from its sizing record."""

    sizing: RgcSizing

    name = "rgc_tia"
    ports = ["VDD", "VSS", "IN", "OUT", "IBIAS"]

    @classmethod
    def from_record(cls, path=RECORD) -> "RgcTia":
        return cls(RgcSizing.load(path))

    @property
    def parts(self) -> list:
        return unique((self.sizing.m1, self.sizing.m2, self.sizing.mirror, self.sizing.r1, self.sizing.r2))

    def elements(self) -> list[str]:
        sizing = self.sizing
        return [
            f"XM1 OUT G1 IN VSS {sizing.m1.name}",
            f"XM2 G1 IN VSS VSS {sizing.m2.name}",
            f"XM34 IBIAS IN VSS VSS {sizing.mirror.name}",
            f"XR1 VDD OUT VSS {sizing.r1.name}",
            f"XR2 VDD G1 VSS {sizing.r2.name}",
        ]

    def strings(self) -> str:
        """R1 and R2 again under names of their own, for the noise bench to measure.

        Each comes with the body's part of its value and the current that it
        carries at the typical corner.
        """
        text = "* written by python -m mazlay build from the sizing record\n"
        for label, string, current in (
            ("r1", self.sizing.r1, self.sizing.bias_current),
            ("r2", self.sizing.r2, self.sizing.m2_current),
        ):
            fraction = body_fraction(string.width, string.length)
            text += f"\n.param {label}_fraction={fraction:.4f} {label}_current={current:.4g}\n"
            text += string.subckt(f"{self.name}_{label}")
        return text

    def draw(self, layout: kdb.Layout) -> kdb.Cell:
        """The block as one flat cell of the layout, its lower left corner at the origin."""
        return self._floorplan(layout).canvas.cell

    def rows(self) -> dict[str, kdb.Box]:
        """Each row's name and box in the drawn cell, and the substrate ring's."""
        return self._floorplan(new_layout()).rows()

    def _floorplan(self, layout: kdb.Layout) -> "_Floorplan":
        floorplan = _Floorplan(Canvas(layout, self.name), self)
        floorplan.draw()
        floorplan.to_origin()
        return floorplan

    def lef(self, cell: kdb.Cell) -> str:
        return "# written by python -m mazlay build from the sizing record\n" + views.lef_macro(cell, self.ports)

    def write(self, folder) -> dict[str, Path]:
        """GDS, schematic and LEF under folder/gds, folder/spice and folder/lef, and the strings' copies beside the schematic."""
        paths = views.write(self, folder, self.schematic())
        self._write_strings(paths["spice"])
        return paths

    def write_schematic(self, folder) -> Path:
        path = Path(folder) / "spice" / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.schematic())
        self._write_strings(path)
        return path

    def _write_strings(self, schematic: Path) -> None:
        schematic.with_suffix(".strings.spice").write_text(self.strings())


class _Part:
    """A primitive drawn into the block's layout, placed at most once, with its met1 port boxes."""

    def __init__(self, canvas: Canvas, item):
        self.canvas = canvas
        self.item = item
        self.cell = item.draw(canvas.layout)
        self.extent = self.cell.bbox()
        self.width = self.extent.width()
        self.height = self.extent.height()
        self.local = {}
        for port, metals in views.port_shapes(self.cell).items():
            boxes = metals.get(layers.MET1, [])
            if len(boxes) != 1 or len(metals) != 1:
                raise ValueError(f"{item.name}: port {port} is not one met1 shape")
            self.local[port] = boxes[0]
        self.trans = kdb.Trans()

    def place(self, x: int, y: int, flip: bool = False) -> None:
        """Put the cell's lower left corner at (x, y), mirrored top to bottom when flip is set."""
        self.trans = kdb.Trans(kdb.Trans.M0, x, y + self.height) if flip else kdb.Trans(x, y)
        self.canvas.cell.insert(kdb.CellInstArray(self.cell.cell_index(), self.trans))

    def port(self, name: str) -> kdb.Box:
        return self.trans * self.local[name]

    def box(self) -> kdb.Box:
        return self.trans * self.extent


def _centre(low: int, high: int) -> int:
    return floor_grid((low + high) // 2)


class _Floorplan:
    """Rows stacked from the bottom: the M3/M4 mirror, M2, M1, then R1 beside R2 turned upside down.

    Nets run between the rows on metal3 spines, one for each of IBIAS, IN,
    G1, OUT and VDD, with stacked vias down to the primitives' met1 buses.
    A bus with another bus right above it has no room for a via pad, so
    such a bus is extended past its end and takes its via there.
    """

    def __init__(self, canvas: Canvas, tia: RgcTia):
        self.canvas = canvas
        sizing = tia.sizing
        self.mirror = _Part(canvas, sizing.mirror)
        self.m2 = _Part(canvas, sizing.m2)
        self.m1 = _Part(canvas, sizing.m1)
        self.r1 = _Part(canvas, sizing.r1)
        self.r2 = _Part(canvas, sizing.r2)
        self.r1_end = f"T{self.r1.item.segments}"
        self.r2_end = f"T{self.r2.item.segments}"
        self.space = nm(ROW_SPACE)
        self.half_pad = MET1_PAD // 2
        self.beyond_end = nm(rules.MET1_SPACE) + self.half_pad
        self.shift = kdb.Trans()

    def draw(self) -> None:
        mirror_y, m2_y, m1_y, top_y = self._row_bottoms()
        self._place_strings(m1_y, top_y)
        self._place_input(mirror_y, m2_y)
        self._check_columns()
        self._flatten()
        stacks = self._stacks()
        self._supply_trunk()
        self._ring()
        spines = self._spines(stacks)
        self._pins(spines)
        self._check_spines(spines)

    def to_origin(self) -> None:
        box = self.canvas.cell.bbox()
        self.shift = kdb.Trans(-box.left, -box.bottom)
        self.canvas.to_origin()

    def rows(self) -> dict[str, kdb.Box]:
        """Each row's name and box in the drawn cell, R1 and R2 side by side, and the ring round them all."""
        boxes = {
            "M3/M4 mirror": self.mirror.box(),
            "M2": self.m2.box(),
            "M1": self.m1.box(),
            "R1": self.r1.box(),
            "R2": self.r2.box(),
            "substrate ring": self.ring,
        }
        return {name: self.shift * box for name, box in boxes.items()}

    def _row_bottoms(self) -> tuple[int, int, int, int]:
        """The bottoms of the mirror's row, M2's, M1's and the strings'."""
        mirror_y = 0
        m2_y = mirror_y + self.mirror.height + self.space
        m1_y = m2_y + self.m2.height + self.space
        top_y = m1_y + self.m1.height + self.space
        return mirror_y, m2_y, m1_y, top_y

    def _place_strings(self, m1_y: int, top_y: int) -> None:
        """R1 at the top left, M1 under R1's output head, and R2 under the G1 column just past the end of M1's gate bus."""
        half_pad, beyond_end = self.half_pad, self.beyond_end
        self.r1.place(0, top_y)
        self.out_x = _centre(self.r1.local[self.r1_end].left, self.r1.local[self.r1_end].right)
        m1_gate, m1_drain = self.m1.local["G"], self.m1.local["D"]
        r2_end = self.r2.local[self.r2_end]
        r2_end_x = _centre(r2_end.left, r2_end.right)

        # both strings' urpm reaches their cells' edges
        strings_apart = max(self.space, nm(rules.URPM_SPACE))
        m1_x = max(
            self.r1.width + strings_apart + r2_end_x - m1_gate.right - beyond_end,
            self.out_x - m1_drain.right + half_pad,
        )
        if self.out_x + half_pad > m1_x + m1_drain.right or self.out_x - half_pad < m1_x + m1_drain.left:
            raise ValueError("R1's output head lies beyond M1's drain bus")
        self.m1.place(m1_x, m1_y)
        self.g1_x = m1_x + m1_gate.right + beyond_end
        self.r2.place(self.g1_x - r2_end_x, top_y, flip=True)
        t0 = self.r1.port("T0")
        self.vdd_x = _centre(t0.left, t0.right)

    def _place_input(self, mirror_y: int, m2_y: int) -> None:
        """The mirror at the bottom, and M2 with its gate bus starting just past the IN column."""
        self.mirror.place(0, mirror_y)
        reference = self.mirror.port("REF")
        self.bias_x = reference.left - self.beyond_end
        self.in_x = max(
            self.m1.port("S").left + self.half_pad,
            self.mirror.port("OUT").left + self.half_pad,
            self.bias_x + MET3_PAD + nm(rules.MET3_SPACE),
        )
        m2_x = self.in_x - self.m2.local["G"].left + self.beyond_end
        self.m2.place(m2_x, m2_y)

    def _check_columns(self) -> None:
        for name, x, bus in (
            ("IN", self.in_x, self.mirror.port("OUT")),
            ("IN", self.in_x, self.m1.port("S")),
            ("G1", self.g1_x, self.m2.port("D")),
        ):
            if not bus.left + self.half_pad <= x <= bus.right - self.half_pad:
                raise ValueError(f"the {name} spine at x = {x} nm misses the bus {bus}")

    def _flatten(self) -> None:
        """Flatten the parts into the block's cell and drop their pins and labels."""
        canvas = self.canvas
        canvas.flatten()
        for metal in layers.PIN_OF:
            canvas.cell.shapes(canvas.layer(layers.PIN_OF[metal])).clear()
            canvas.cell.shapes(canvas.layer(layers.LABEL_OF[metal])).clear()

    def _stacks(self) -> dict[str, list[tuple[int, int]]]:
        """Draw the vias from met1 up to each spine, a bus with room above taking its pad there."""
        canvas, half_pad = self.canvas, self.half_pad

        def above(bus: kdb.Box) -> int:
            return bus.bottom + half_pad

        def extend(bus: kdb.Box, x: int) -> int:
            canvas.box(layers.MET1, min(x - half_pad, bus.left), bus.bottom, max(x + half_pad, bus.right), bus.top)
            return above(bus)

        m1_source_y = self.m1.port("S").top - half_pad
        if m1_source_y - half_pad - self.m1.port("B").top < nm(rules.MET1_SPACE):
            raise ValueError("M1's source bus has no room for a via pad")
        in_x, g1_x, out_x = self.in_x, self.g1_x, self.out_x
        t0 = self.r1.port("T0")
        r1_end = self.r1.port(self.r1_end)
        r2_end = self.r2.port(self.r2_end)
        stacks = {
            "IBIAS": [(self.bias_x, extend(self.mirror.port("REF"), self.bias_x))],
            "IN": [(in_x, above(self.mirror.port("OUT"))), (in_x, extend(self.m2.port("G"), in_x)), (in_x, m1_source_y)],
            "G1": [(g1_x, above(self.m2.port("D"))), (g1_x, extend(self.m1.port("G"), g1_x)), (g1_x, _centre(r2_end.bottom, r2_end.top))],
            "OUT": [(out_x, above(self.m1.port("D"))), (out_x, _centre(r1_end.bottom, r1_end.top))],
            "VDD": [(self.vdd_x, _centre(t0.bottom, t0.top))],
        }
        for points in stacks.values():
            for x, y in points:
                canvas.stack(x, y)
        return stacks

    def _supply_trunk(self) -> None:
        """Join R2's supply head to the VDD spine on metal2."""
        canvas = self.canvas
        supply = self.r2.port("T0")
        trunk_y = _centre(supply.bottom, supply.top)
        supply_x = _centre(supply.left, supply.right)
        canvas.via(supply_x, trunk_y)
        canvas.via2(self.vdd_x, trunk_y)
        half = MET3_PAD // 2
        canvas.box(layers.MET2, self.vdd_x - half, trunk_y - half, supply_x + half, trunk_y + half)

    def _ring(self) -> None:
        """Draw the substrate ring round everything drawn so far and join every VSS bus to it on met1."""
        canvas = self.canvas
        content = canvas.cell.bbox()
        clearance = nm(rules.IMPLANT_SPACE) + nm(rules.IMPLANT_ENCLOSE_DIFF)
        left, bottom = content.left - clearance, content.bottom - clearance
        right, top = content.right + clearance, content.top + clearance
        band = nm(RING_WIDTH)
        side = draw_ring(canvas, "substrate", left, bottom, right, top, band)
        self.ring = kdb.Box(left - band, bottom - band, right + band, top + band)
        canvas.pin(layers.MET1, "VSS", side)
        for bus, sides in (
            (self.mirror.port("S"), "both"), (self.mirror.port("B"), "both"),
            (self.m2.port("S"), "both"), (self.m2.port("B"), "both"),
            (self.m1.port("B"), "both"), (self.r1.port("B"), "left"), (self.r2.port("B"), "right"),
        ):
            if sides in ("both", "left"):
                canvas.box(layers.MET1, left, bus.bottom, bus.left, bus.top)
            if sides in ("both", "right"):
                canvas.box(layers.MET1, bus.right, bus.bottom, right, bus.top)

    def _spines(self, stacks: dict) -> dict[str, tuple[int, int, int]]:
        """Draw each net's metal3 spine over its vias, the ports' ones running out to the cell's edge."""
        half = MET3_PAD // 2
        edge = self.canvas.cell.bbox()
        spines = {
            "IBIAS": (self.bias_x, edge.bottom, stacks["IBIAS"][-1][1] + half),
            "IN": (self.in_x, edge.bottom, stacks["IN"][-1][1] + half),
            "G1": (self.g1_x, stacks["G1"][0][1] - half, stacks["G1"][-1][1] + half),
            "OUT": (self.out_x, stacks["OUT"][0][1] - half, edge.top),
            "VDD": (self.vdd_x, stacks["VDD"][0][1] - half, edge.top),
        }
        for x, low, high in spines.values():
            self.canvas.box(layers.MET3, x - half, low, x + half, high)
        return spines

    def _pins(self, spines: dict) -> None:
        """Pin each port at its spine's end on the cell's edge, and label G1, which is no port."""
        canvas = self.canvas
        half = MET3_PAD // 2
        edge = canvas.cell.bbox()
        for net, (x, low, high) in spines.items():
            spine = kdb.Box(x - half, low, x + half, high)
            if net == "G1":
                canvas.label(layers.MET3, net, spine)
                continue
            end = spine.bottom if low == edge.bottom else spine.top - PIN_LENGTH
            canvas.pin(layers.MET3, net, kdb.Box(spine.left, end, spine.right, end + PIN_LENGTH))

    @staticmethod
    def _check_spines(spines: dict) -> None:
        least = MET3_PAD + nm(rules.MET3_SPACE)
        nets = list(spines)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                x, low, high = spines[first]
                other, other_low, other_high = spines[second]
                if low < other_high and other_low < high and abs(x - other) < least:
                    raise ValueError(f"the {first} and {second} spines are closer than {least} nm")
