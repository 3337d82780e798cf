from dataclasses import dataclass

import klayout.db as kdb

from ..draw import Canvas
from ..sky130 import layers, rules
from ..units import Micron, ParameterError, check_length, nm
from .base import Primitive

SIDES = ("L", "R")


def _rename(line: str, side: str) -> str:
    """An element line with its instance and every node suffixed by the side."""
    tokens = line.split()
    model = max(index for index, token in enumerate(tokens) if "=" not in token)
    nodes = [f"{token}_{side}" for token in tokens[1:model]]
    return " ".join([f"{tokens[0]}_{side}", *nodes, *tokens[model:]])


@dataclass(frozen=True)
class Beside(Primitive):
    """Two primitives side by side in one flat cell, each port suffixed _L or _R."""

    left: Primitive
    right: Primitive
    space: Micron = Micron(2.0)

    def __post_init__(self):
        owner = type(self).__name__
        for field in ("left", "right"):
            if not isinstance(getattr(self, field), Primitive) or isinstance(getattr(self, field), Beside):
                raise ParameterError(owner, field, getattr(self, field), "must be a primitive other than Beside")
        if self.left.name == self.right.name:
            raise ParameterError(owner, "right", self.right, "must differ from left, whose cell has the same name")
        # either side may end in an n-well
        check_length(owner, "space", self.space, rules.NWELL_SPACE, 50.0)

    @property
    def name(self) -> str:
        return f"beside_{self.left.name}__{self.right.name}"

    @property
    def ports(self) -> list[str]:
        return [f"{port}_{side}" for item, side in zip((self.left, self.right), SIDES) for port in item.ports]

    def elements(self) -> list[str]:
        return [_rename(line, side) for item, side in zip((self.left, self.right), SIDES) for line in item.elements()]

    def paint(self, canvas: Canvas) -> None:
        left = self.left.draw(canvas.layout)
        right = self.right.draw(canvas.layout)
        offset = left.bbox().width() + nm(self.space)
        middle = left.bbox().width() + nm(self.space) // 2
        canvas.place(left, -left.bbox().left, -left.bbox().bottom)
        canvas.place(right, offset - right.bbox().left, -right.bbox().bottom)
        canvas.flatten()
        for metal in layers.LABEL_OF.values():
            for shape in canvas.cell.shapes(canvas.layer(metal)).each():
                if shape.is_text():
                    side = SIDES[0] if shape.text.x < middle else SIDES[1]
                    shape.text = kdb.Text(f"{shape.text.string}_{side}", shape.text.trans)
