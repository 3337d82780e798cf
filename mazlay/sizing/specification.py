import tomllib
from dataclasses import dataclass
from pathlib import Path

from .numeric import ModelError

ZERO_CELSIUS = 273.15


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    resistor: str = "nominal"

    @property
    def kelvin(self) -> float:
        return self.temperature + ZERO_CELSIUS


@dataclass(frozen=True)
class Requirement:
    """A binding row of the specification whose figure a sizing model predicts."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int = 0
    vdd: float | None = None

    def margin(self, value: float) -> float:
        """Relative distance inside the limit, negative outside; dB rows count as ratios of magnitude."""
        limit = self.minimum if self.minimum is not None else self.maximum
        if self.unit.startswith("dB"):
            ratio = 10 ** ((value - limit) / 20)
        else:
            ratio = value / limit
        return ratio - 1 if self.minimum is not None else 1 / ratio - 1

    def holds(self, value: float) -> bool:
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)


def _limits(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"there is no specification {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None


def locked_corners(path) -> list[Corner]:
    corners = []
    for entry in _limits(path).get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "nominal")))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    if not corners:
        raise ModelError(f"{path} names no corner")
    return corners


def requirements(path, figures, stretch: bool = False) -> list[Requirement]:
    """The binding rows whose figure is one of those given, in the specification's order, and the stretch rows too when asked."""
    rows = []
    for entry in _limits(path).get("spec", []):
        if (entry.get("stretch") and not stretch) or entry.get("figure") not in figures:
            continue
        rows.append(Requirement(
            entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
            entry.get("samples", 0), entry.get("at", {}).get("vdd"),
        ))
    if not rows:
        raise ModelError(f"{path} has no {'' if stretch else 'binding '}row that the sizing model predicts")
    return rows


def supply_vdd(rows: list[Requirement], figure: str = "supply.idd") -> float:
    """The one supply voltage at which the rows of the supply current are judged."""
    supplies = {row.vdd for row in rows if row.figure == figure and row.vdd is not None}
    if len(supplies) != 1:
        raise ModelError(f"the supply rows name {len(supplies)} supply voltages, not one")
    return supplies.pop()


def worst(values: dict[str, float], requirement: Requirement) -> str:
    """The corner whose value lies least inside the requirement's limit."""
    if not values:
        raise ModelError(f"no value to judge for {requirement.name}")
    return min(values, key=lambda corner: requirement.margin(values[corner]))


def largest(values: dict[str, float]) -> str:
    if not values:
        raise ModelError("no value to choose from")
    return max(values, key=values.get)
