from dataclasses import dataclass
from pathlib import Path

from ..sizing.rgc.record import RECORD, RgcSizing


@dataclass(frozen=True)
class RgcTia:
    """The regulated-cascode transimpedance amplifier built from its sizing record."""

    sizing: RgcSizing

    name = "rgc_tia"
    ports = ["VDD", "VSS", "IN", "OUT", "IBIAS"]

    @classmethod
    def from_record(cls, path=RECORD) -> "RgcTia":
        return cls(RgcSizing.load(path))

    @property
    def parts(self) -> list:
        parts = []
        for part in (self.sizing.m1, self.sizing.m2, self.sizing.mirror, self.sizing.r1, self.sizing.r2):
            if part not in parts:
                parts.append(part)
        return parts

    def elements(self) -> list[str]:
        sizing = self.sizing
        return [
            f"XM1 OUT G1 IN VSS {sizing.m1.name}",
            f"XM2 G1 IN VSS VSS {sizing.m2.name}",
            f"XM34 IBIAS IN VSS VSS {sizing.mirror.name}",
            f"XR1 VDD OUT VSS {sizing.r1.name}",
            f"XR2 VDD G1 VSS {sizing.r2.name}",
        ]

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}", *self.elements(), ".ends"]
        return "\n".join(lines) + "\n"

    def schematic(self) -> str:
        """The block and every part's subcircuit, in one file that a deck can include."""
        text = f"* {self.name}, written by mazlay from its sizing record\n"
        for part in self.parts:
            text += "\n" + part.subckt()
        return text + "\n" + self.subckt()

    def write_schematic(self, folder) -> Path:
        path = Path(folder) / "spice" / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.schematic())
        return path
