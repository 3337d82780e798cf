from dataclasses import dataclass
from pathlib import Path

from ...primitives import DiffPair, MimArray, Mirror, ResistorString
from ..numeric import ModelError, positive
from ..record import record_fields

RECORD = Path("views") / "fd_ota.sizing.toml"

PARTS = {
    "pair": (DiffPair, "n"),
    "start": (DiffPair, "n"),
    "loads": (DiffPair, "p"),
    "bias": (Mirror, "n"),
    "drive": (DiffPair, "p"),
    "sink": (DiffPair, "n"),
    "error": (DiffPair, "n"),
    "error_load": (DiffPair, "p"),
    "sense": (ResistorString, ""),
    "nulling": (ResistorString, ""),
    "miller": (MimArray, ""),
    "bypass": (MimArray, ""),
}


@dataclass(frozen=True)
class OtaSizing:
    """The OTA's parts: each matched couple is one common-centroid pair, and the bias mirror feeds both tails."""

    pair: DiffPair
    start: DiffPair
    loads: DiffPair
    bias: Mirror
    drive: DiffPair
    sink: DiffPair
    error: DiffPair
    error_load: DiffPair
    sense: ResistorString
    nulling: ResistorString
    miller: MimArray
    bypass: MimArray
    bias_current: float = 20e-6

    def __post_init__(self):
        owner = type(self).__name__
        for field, (kind, polarity) in PARTS.items():
            part = getattr(self, field)
            if not isinstance(part, kind):
                raise ModelError(f"{owner}: {field} = {part!r} is not a {kind.__name__}")
            if polarity and not part.device.startswith(f"{polarity}fet"):
                raise ModelError(f"{owner}: {field} is a {part.device}, and it must be an {polarity}fet")
        if len(self.bias.units) != 3:
            raise ModelError(f"{owner}: the bias mirror has units {self.bias.units}, and it needs the reference and two tails")
        for field, label in (("miller", "Miller"), ("bypass", "bypass")):
            units = getattr(self, field).units
            if len(units) != 2 or units[0] != units[1]:
                raise ModelError(f"{owner}: the {label} array has units {units}, and it needs two equal terminals")
        positive(owner, bias_current=self.bias_current)

    @property
    def tail_current(self) -> float:
        """The input pair's tail as the bias mirror's unit ratio sets it."""
        return self.bias_current * self.bias.units[1] / self.bias.units[0]

    @property
    def error_current(self) -> float:
        return self.bias_current * self.bias.units[2] / self.bias.units[0]

    def to_toml(self) -> str:
        lines = ["# written by python -m mazlay size ota from the gm/ID tables", f"bias_current = {self.bias_current:.6g}"]
        lines += [f'{field} = "{getattr(self, field).name}"' for field in PARTS]
        return "\n".join(lines) + "\n"

    @classmethod
    def from_toml(cls, text: str, source: str = "sizing record") -> "OtaSizing":
        return cls(**record_fields(text, source, tuple(PARTS), ("bias_current",)))

    @classmethod
    def load(cls, path) -> "OtaSizing":
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"there is no sizing record {path}; python -m mazlay size ota --write makes it")
        return cls.from_toml(path.read_text(), str(path))
