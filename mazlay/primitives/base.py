from pathlib import Path

import klayout.db as kdb

from .. import views


class Primitive:
    """Views that every primitive derives the same way from its name, ports, elements and drawing."""

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}", *self.elements(), ".ends"]
        return "\n".join(lines) + "\n"

    def lef(self, cell: kdb.Cell) -> str:
        return views.lef_macro(cell, self.ports)

    def write(self, folder) -> dict[str, Path]:
        return views.write(self, folder)
