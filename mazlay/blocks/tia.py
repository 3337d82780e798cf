from dataclasses import dataclass
from pathlib import Path

from ..sizing.rgc.record import RECORD, RgcSizing
from ..sky130.xhigh_po import (
    BODY_NOMINAL_TEMPERATURE,
    HEAD_NOMINAL_TEMPERATURE,
    HEAD_TEMPERATURE_COEFFICIENTS,
    body_fraction,
    body_resistance,
    body_temperature_coefficients,
    check_corner,
    head_resistance,
)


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

    def elements(self, r1: str | None = None, r2: str | None = None) -> list[str]:
        """The block's instances, with R1 and R2 taken from the cells named `r1` and `r2` where given."""
        sizing = self.sizing
        return [
            f"XM1 OUT G1 IN VSS {sizing.m1.name}",
            f"XM2 G1 IN VSS VSS {sizing.m2.name}",
            f"XM34 IBIAS IN VSS VSS {sizing.mirror.name}",
            f"XR1 VDD OUT VSS {r1 or sizing.r1.name}",
            f"XR2 VDD G1 VSS {r2 or sizing.r2.name}",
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

    def drifted(self, corner: str) -> str:
        """The schematic with R1 and R2 as plain resistors that drift with temperature as the kit's card says.

        ngspice keeps the res_xhigh_po body at its tnom value at every
        temperature. Here each segment becomes its body and its two heads in
        series, each at its value at tnom at the resistor corner `corner`,
        with the card's coefficients, so that ngspice applies the drift. The
        strings keep their instance and junction names.
        """
        check_corner("RgcTia.drifted", corner)
        first, second = body_temperature_coefficients(corner)
        head_first, head_second = HEAD_TEMPERATURE_COEFFICIENTS
        lines = [
            f"* {self.name} with the card's drift of R1 and R2 at the {corner} resistor corner,",
            "* written by python -m mazlay drift for the drift study and never signed off",
            "",
            f".model {self.name}_body r tc1={first:.6g} tc2={second:.6g} tnom={BODY_NOMINAL_TEMPERATURE:g}",
            f".model {self.name}_head r tc1={head_first:.6g} tc2={head_second:.6g} tnom={HEAD_NOMINAL_TEMPERATURE:g}",
        ]
        strings = (self.sizing.r1, self.sizing.r2)
        for part in self.parts:
            if part not in strings:
                lines += ["", part.subckt().rstrip("\n")]
                continue
            body = body_resistance(part.width, part.length, corner=corner, temperature=BODY_NOMINAL_TEMPERATURE)
            heads = 2 * head_resistance(part.width, corner=corner, temperature=HEAD_NOMINAL_TEMPERATURE)
            lines += ["", f".subckt {part.name}_drift {' '.join(part.ports)}"]
            for index in range(1, part.segments + 1):
                lines += [
                    f"RBODY{index} T{index - 1} H{index} {self.name}_body r={body:.6g}",
                    f"RHEADS{index} H{index} T{index} {self.name}_head r={heads:.6g}",
                ]
            lines.append(".ends")
        elements = self.elements(r1=f"{self.sizing.r1.name}_drift", r2=f"{self.sizing.r2.name}_drift")
        lines += ["", f".subckt {self.name} {' '.join(self.ports)}", *elements, ".ends"]
        return "\n".join(lines) + "\n"

    def write_schematic(self, folder) -> Path:
        path = Path(folder) / "spice" / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.schematic())
        path.with_suffix(".strings.spice").write_text(self.strings())
        return path
