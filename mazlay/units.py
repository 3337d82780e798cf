import math
import re
from typing import NewType

Micron = NewType("Micron", float)
Ohm = NewType("Ohm", float)
Farad = NewType("Farad", float)
Ampere = NewType("Ampere", float)
Volt = NewType("Volt", float)

GRID_NM = 5
NM_PER_UM = 1000


class ParameterError(ValueError):
    """A primitive's field lies outside what the kit or the generator allows."""

    def __init__(self, owner: str, field: str, value, bound: str):
        self.owner = owner
        self.field = field
        self.value = value
        self.bound = bound
        super().__init__(f"{owner}.{field} = {value!r}: {bound}")


def nm(length: Micron) -> int:
    """Database units of a length that already lies on the grid."""
    units = round(length * NM_PER_UM)
    if units % GRID_NM or abs(units - length * NM_PER_UM) > 1e-6:
        raise ValueError(f"{length} um is off the {GRID_NM} nm grid")
    return units


def on_grid(length: float) -> bool:
    units = length * NM_PER_UM
    return abs(units - round(units)) < 1e-6 and round(units) % GRID_NM == 0


def snap(length: float) -> Micron:
    """Nearest grid point, for values computed outside the drawing code."""
    return Micron(round(length * NM_PER_UM / GRID_NM) * GRID_NM / NM_PER_UM)


def check_length(owner: str, field: str, value, low: float, high: float) -> Micron:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(owner, field, value, "must be a length in um")
    if math.isnan(value) or math.isinf(value):
        raise ParameterError(owner, field, value, "must be a finite length in um")
    if value < low:
        raise ParameterError(owner, field, value, f"below the minimum of {low} um")
    if value > high:
        raise ParameterError(owner, field, value, f"above the maximum of {high} um")
    if not on_grid(value):
        raise ParameterError(owner, field, value, f"off the {GRID_NM} nm grid")
    return Micron(float(value))


def check_count(owner: str, field: str, value, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(owner, field, value, "must be a whole number")
    if value < low:
        raise ParameterError(owner, field, value, f"below the minimum of {low}")
    if value > high:
        raise ParameterError(owner, field, value, f"above the maximum of {high}")
    return value


def check_choice(owner: str, field: str, value, choices) -> str:
    if not isinstance(value, str) or value not in choices:
        listed = ", ".join(str(choice) for choice in choices)
        raise ParameterError(owner, field, value, f"not one of {listed}")
    return value


def format_length(value: Micron) -> str:
    """Cell-name token of a length: 0.15 gives 0p15, 2.0 gives 2."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def parse_length(token: str) -> Micron:
    """Inverse of format_length, which accepts only the tokens that format_length writes."""
    if not re.fullmatch(r"(0|[1-9]\d*)(p\d{0,2}[1-9])?", token):
        raise ValueError(f"not a length token: {token!r}")
    return Micron(float(token.replace("p", ".")))
