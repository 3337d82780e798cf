from ..primitives.resistor import ResistorString
from ..sky130.xhigh_po import (
    BODY_FIRST_COEFFICIENT,
    BODY_NOMINAL_TEMPERATURE,
    BODY_SECOND_COEFFICIENT,
    HEAD_NOMINAL_TEMPERATURE,
    HEAD_PARAMETER,
    HEAD_TEMPERATURE_COEFFICIENTS,
    SHEET_PARAMETER,
    SHEET_RESISTANCE,
    body_resistance,
    head_resistance,
)


class Block:
    """The subcircuit and the schematic file that a block writes from its name, ports, parts and elements."""

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}", *self.elements(), ".ends"]
        return "\n".join(lines) + "\n"

    def schematic(self) -> str:
        """The block and every part's subcircuit, in one file that a deck can include."""
        text = f"* {self.name}, written by python -m mazlay build from the sizing record\n"
        for part in self.parts:
            text += "\n" + part.subckt()
        return text + "\n" + self.subckt()

    def drifted(self, name: str | None = None) -> str:
        """The schematic with every res_xhigh_po string as plain resistors that drift with temperature as the kit's card says.

        ngspice keeps the res_xhigh_po body at its tnom value at every
        temperature. Here each segment becomes its body and its two heads in
        series, written from the corner's own sheet and head parameters with
        the card's coefficients, so that ngspice applies the drift and one
        netlist serves every corner. The strings keep their instance and
        junction names, and the block is named `name`, by default its own.
        """
        name = name or self.name
        offset, slope = BODY_FIRST_COEFFICIENT
        head_first, head_second = HEAD_TEMPERATURE_COEFFICIENTS
        lines = [
            f"* {name}, {self.name} with the card's drift of its strings, written by python -m mazlay",
            "* from the sizing record for the drift study and never signed off",
            "",
            f".model {name}_body r tc1={{{offset:g}{slope:+g}*{SHEET_PARAMETER}}} tc2={BODY_SECOND_COEFFICIENT:g} tnom={BODY_NOMINAL_TEMPERATURE:g}",
            f".model {name}_head r tc1={head_first:g} tc2={head_second:g} tnom={HEAD_NOMINAL_TEMPERATURE:g}",
        ]
        strings = [part.name for part in self.parts if isinstance(part, ResistorString)]
        for part in self.parts:
            if part.name not in strings:
                lines += ["", part.subckt().rstrip("\n")]
                continue
            body = body_resistance(part.width, part.length, temperature=BODY_NOMINAL_TEMPERATURE) / SHEET_RESISTANCE
            heads = 2 * head_resistance(part.width, temperature=HEAD_NOMINAL_TEMPERATURE)
            lines += ["", f".subckt {part.name}_drift {' '.join(part.ports)}"]
            for index in range(1, part.segments + 1):
                lines += [
                    f"RBODY{index} T{index - 1} H{index} {name}_body r={{{SHEET_PARAMETER}*{body:.6g}}}",
                    f"RHEADS{index} H{index} T{index} {name}_head r={{{HEAD_PARAMETER}*{heads:.6g}}}",
                ]
            lines.append(".ends")
        lines += ["", f".subckt {name} {' '.join(self.ports)}"]
        for element in self.elements():
            *connections, cell = element.split()
            lines.append(" ".join([*connections, f"{cell}_drift" if cell in strings else cell]))
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def unique(items) -> list:
    """The items in their order, each once."""
    found = []
    for item in items:
        if item not in found:
            found.append(item)
    return found
