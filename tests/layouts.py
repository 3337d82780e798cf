import klayout.db as kdb

from mazlay.draw import Canvas, new_layout
from mazlay.sky130 import layers

WIDTH = 1000
LENGTH = 500
PITCH = 2000
CONTACT = 170
UNIT = 2000
UNIT_PITCH = 3000


class Sketch:
    """Bare transistors, rings and MIM units for the layout checker's tests, in nanometres.

    The shapes carry only what extraction reads, so they are not clean in DRC.
    """

    def __init__(self, name: str = "sketch"):
        self.layout = new_layout()
        self.canvas = Canvas(self.layout, name)
        self.name = name

    def label(self, pair, text: str, x: int, y: int) -> None:
        self.canvas.cell.shapes(self.layout.layer(*pair)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def contact(self, x: int, y: int, net: str) -> None:
        self.canvas.box(layers.LICON, x, y, x + CONTACT, y + CONTACT)
        self.canvas.box(layers.LI, x - 40, y - 40, x + CONTACT + 40, y + CONTACT + 40)
        self.label(layers.LI_LABEL, net, x + CONTACT // 2, y + CONTACT // 2)

    def transistor(self, x: int, y: int, gate: str, source: str, drain: str, polarity: str = "n") -> None:
        """A transistor on its own diffusion, gate from x to x + LENGTH, channel from y to y + WIDTH."""
        box = self.canvas.box
        box(layers.DIFF, x - 600, y, x + LENGTH + 600, y + WIDTH)
        box(layers.NSDM if polarity == "n" else layers.PSDM, x - 700, y - 100, x + LENGTH + 700, y + WIDTH + 100)
        if polarity == "p":
            box(layers.NWELL, x - 900, y - 300, x + LENGTH + 900, y + WIDTH + 900)
        box(layers.POLY, x, y - 150, x + LENGTH, y + WIDTH + 600)
        middle = y + WIDTH // 2 - CONTACT // 2
        self.contact(x + LENGTH // 2 - CONTACT // 2, y + WIDTH + 350, gate)
        if source == drain:
            self.canvas.box(layers.LICON, x - 400, middle, x - 400 + CONTACT, middle + CONTACT)
            self.canvas.box(layers.LICON, x + LENGTH + 230, middle, x + LENGTH + 230 + CONTACT, middle + CONTACT)
            box(layers.LI, x - 440, y - 500, x - 190, middle + CONTACT + 40)
            box(layers.LI, x + LENGTH + 190, y - 500, x + LENGTH + 440, middle + CONTACT + 40)
            box(layers.LI, x - 440, y - 500, x + LENGTH + 440, y - 250)
            self.label(layers.LI_LABEL, source, x + LENGTH // 2, y - 375)
        else:
            self.contact(x - 400, middle, source)
            self.contact(x + LENGTH + 230, middle, drain)

    def row(
        self, roles: list[str], y: int = 0, shifts: dict[int, tuple[int, int]] | None = None, polarity: str = "n",
        sources: dict[int, str] | None = None,
    ) -> None:
        """A row of transistors at PITCH: 'dummy' is gate, source and drain on S, any other role is a drain net.

        sources puts the source of the transistor in a slot on another net than S.
        """
        shifts = shifts or {}
        sources = sources or {}
        for slot, role in enumerate(roles):
            dx, dy = shifts.get(slot, (0, 0))
            if role == "dummy":
                self.transistor(slot * PITCH + dx, y + dy, "S", "S", "S", polarity)
            else:
                self.transistor(slot * PITCH + dx, y + dy, "G", sources.get(slot, "S"), role, polarity)

    def ring(
        self, kind: str, left: int, bottom: int, right: int, top: int, band: int = 500,
        slit: int = 0, bare: int | None = None,
    ) -> None:
        """A tap ring with contacts every 360 nm; slit opens the left side, bare sets one stretch of the bottom row."""
        box = self.canvas.box
        for pair in [layers.TAP, layers.PSDM if kind == "substrate" else layers.NSDM]:
            box(pair, left - band, bottom - band, right + band, bottom)
            box(pair, left - band, top, right + band, top + band)
            box(pair, left - band, bottom + slit, left, top)
            box(pair, right, bottom, right + band, top)
        if kind == "nwell":
            box(layers.NWELL, left - band - 200, bottom - band - 200, right + band + 200, top + band + 200)
        across = (band - CONTACT) // 2
        step = 360
        span = (left - band + 100, right + band - 100)
        starts = list(range(span[0], span[1] - CONTACT + 1, step))
        if bare is not None:
            middle = len(starts) // 2
            starts = starts[: middle + 1] + [start + bare + CONTACT - step for start in starts[middle + 1 :]]
            starts = [start for start in starts if start + CONTACT <= span[1]]
        for x in starts:
            self.canvas.box(layers.LICON, x, bottom - band + across, x + CONTACT, bottom - band + across + CONTACT)
        for x in range(span[0], span[1] - CONTACT + 1, step):
            self.canvas.box(layers.LICON, x, top + across, x + CONTACT, top + across + CONTACT)
        for y in range(bottom - band + 100, top + band - 100 - CONTACT + 1, step):
            self.canvas.box(layers.LICON, left - band + across, y, left - band + across + CONTACT, y + CONTACT)
            self.canvas.box(layers.LICON, right + across, y, right + across + CONTACT, y + CONTACT)

    def capacitor(self, x: int, y: int, top: str, bottom: str, reached: bool = True) -> None:
        """A MIM unit of UNIT square at (x, y) with its bottom plate reaching 500 nm out on the left.

        A unit with both plates on one net is a dummy, its top plate tied down to metal3 on the left.
        """
        box = self.canvas.box
        box(layers.CAPM, x, y, x + UNIT, y + UNIT)
        box(layers.MET4, x, y, x + UNIT, y + UNIT)
        box(layers.MET3, x - 500, y - 140, x + UNIT + 140, y + UNIT + 140)
        if reached:
            box(layers.VIA3, x + 900, y + 900, x + 1100, y + 1100)
        self.label(layers.MET3_LABEL, bottom, x - 250, y + 200)
        if top == bottom:
            box(layers.MET4, x - 500, y, x, y + UNIT)
            box(layers.VIA3, x - 350, y + 900, x - 150, y + 1100)
        else:
            self.label(layers.MET4_LABEL, top, x + 200, y + 200)

    def capacitors(self, roles: list[str], y: int = 0, shifts: dict[int, tuple[int, int]] | None = None) -> None:
        """A row of MIM units at UNIT_PITCH: 'dummy' has both plates on DUMMY, any other role is a top plate over BOT."""
        shifts = shifts or {}
        for slot, role in enumerate(roles):
            dx, dy = shifts.get(slot, (0, 0))
            top, bottom = ("DUMMY", "DUMMY") if role == "dummy" else (role, "BOT")
            self.capacitor(slot * UNIT_PITCH + dx, y + dy, top, bottom)

    def write(self, folder) -> str:
        path = f"{folder}/{self.name}.gds"
        self.layout.write(path)
        return path


def unit_boxes(path, name: str) -> dict[tuple[int, int], kdb.Box]:
    """The capm rectangles of a drawn array by row and column, counted from the lower left unit."""
    layout = kdb.Layout()
    layout.read(str(path))
    boxes = [shape.box for shape in layout.cell(name).shapes(layout.layer(*layers.CAPM)).each()]
    lefts = sorted({box.left for box in boxes})
    bottoms = sorted({box.bottom for box in boxes})
    return {(bottoms.index(box.bottom), lefts.index(box.left)): box for box in boxes}


def erase(path, name: str, box: kdb.Box, pairs) -> None:
    """Delete the shapes of these layers that lie within the box, and write the GDS back."""
    layout = kdb.Layout(True)
    layout.read(str(path))
    cell = layout.cell(name)
    for pair in pairs:
        shapes = cell.shapes(layout.layer(*pair))
        for shape in [shape for shape in shapes.each_overlapping(box) if shape.bbox().inside(box)]:
            shapes.erase(shape)
    layout.write(str(path))
