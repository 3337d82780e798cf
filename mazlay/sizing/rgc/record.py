from dataclasses import dataclass
from pathlib import Path

from ...primitives import Mirror, ResistorString, Row
from ..numeric import ModelError, positive
from ..record import record_fields

RECORD = Path("views") / "rgc_tia.sizing.toml"
R1_SEGMENTS = 10


@dataclass(frozen=True)
class RgcSizing:
    """The regulated cascode's devices: M1 and M2 as rows, M3 and M4 as one mirror (M4 the reference), R1 and R2 as strings."""

    m1: Row
    m2: Row
    mirror: Mirror
    r1: ResistorString
    r2: ResistorString
    bias_current: float = 10e-6
    m2_current: float = 30e-6

    def __post_init__(self):
        owner = type(self).__name__
        for field, kind in (("m1", Row), ("m2", Row), ("mirror", Mirror), ("r1", ResistorString), ("r2", ResistorString)):
            if not isinstance(getattr(self, field), kind):
                raise ModelError(f"{owner}: {field} = {getattr(self, field)!r} is not a {kind.__name__}")
        if self.mirror.units != (1, 1):
            raise ModelError(f"{owner}: the mirror's units are {self.mirror.units}, and M3 and M4 are 1 : 1")
        if self.r1.segments != R1_SEGMENTS:
            raise ModelError(f"{owner}: R1 has {self.r1.segments} segments, not {R1_SEGMENTS}")
        positive(owner, bias_current=self.bias_current, m2_current=self.m2_current)

    def to_toml(self) -> str:
        lines = [
            "# written by python -m mazlay size from the gm/ID tables",
            f"bias_current = {self.bias_current:.6g}",
            f"m2_current = {self.m2_current:.6g}",
        ]
        lines += [f'{field} = "{getattr(self, field).name}"' for field in ("m1", "m2", "mirror", "r1", "r2")]
        return "\n".join(lines) + "\n"

    @classmethod
    def from_toml(cls, text: str, source: str = "sizing record") -> "RgcSizing":
        return cls(**record_fields(text, source, ("m1", "m2", "mirror", "r1", "r2"), ("bias_current", "m2_current")))

    @classmethod
    def load(cls, path) -> "RgcSizing":
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"there is no sizing record {path}; python -m mazlay size --write makes it")
        return cls.from_toml(path.read_text(), str(path))
