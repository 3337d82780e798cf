from pathlib import Path

import klayout.db as kdb

from .. import views
from ..draw import Canvas


class Primitive:
    """Views that every primitive derives the same way from its name, ports, elements and drawing."""

    def draw(self, layout: kdb.Layout) -> kdb.Cell:
        """The primitive as a new cell of the layout, its lower left corner at the origin."""
        canvas = Canvas(layout, self.name)
        self.paint(canvas)
        canvas.to_origin()
        return canvas.cell

    def subckt(self, name: str | None = None) -> str:
        """The subcircuit under the primitive's own name, or under `name` for a copy that must not clash with it."""
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}", *self.elements(), ".ends"]
        return "\n".join(lines) + "\n"

    def lef(self, cell: kdb.Cell) -> str:
        return views.lef_macro(cell, self.ports)

    def write(self, folder) -> dict[str, Path]:
        return views.write(self, folder)
