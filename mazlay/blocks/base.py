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


def unique(items) -> list:
    """The items in their order, each once."""
    found = []
    for item in items:
        if item not in found:
            found.append(item)
    return found
