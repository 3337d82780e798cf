import argparse
import os
import sys
from pathlib import Path

from .cells import from_name
from .operating import LINE, run_file
from .primitives import MimArray
from .sky130 import KitError
from .sky130.cap_mim import corner_name, magic_overlap

FILE = "capacitance.txt"


class CapacitanceError(ValueError):
    pass


def read_measured(path: Path, terminals: int) -> dict[int, float]:
    """Capacitance in F of each terminal, as the bench prints capacitance_1, capacitance_2."""
    if not path.is_file():
        raise CapacitanceError(f"there is no capacitance file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match or not match[1].lower().startswith("capacitance_"):
            raise CapacitanceError(f"{path}, line {number}: not a capacitance and its value: {line.strip()[:80]!r}")
        terminal = match[1].lower().removeprefix("capacitance_")
        if not terminal.isdigit() or not 1 <= int(terminal) <= terminals:
            raise CapacitanceError(f"{path}, line {number}: no terminal {terminal!r} in an array of {terminals}")
        values[int(terminal)] = float(match[2])
    missing = [terminal for terminal in range(1, terminals + 1) if terminal not in values]
    if missing:
        raise CapacitanceError(f"{path} gives no capacitance for terminal {missing[0]}")
    for terminal, value in values.items():
        if not value > 0:
            raise CapacitanceError(f"{path}: terminal {terminal} reads {value} F, not a positive capacitance")
    return values


def figures(array: MimArray, measured: dict[int, float], cap: str) -> list[tuple[str, float]]:
    """Each terminal against the card and against the card with Magic's overlap, and the two terminals' per-unit difference."""
    cards = array.capacitance(corner_name(cap))
    overlap = magic_overlap() * array.width * array.length
    lines = []
    for terminal, (count, card) in enumerate(zip(array.units, cards), 1):
        value = measured[terminal]
        predicted = card + count * overlap
        lines += [
            (f"capacitance_{terminal}", value * 1e15),
            (f"card_{terminal}", card * 1e15),
            (f"predicted_{terminal}", predicted * 1e15),
            (f"error_{terminal}", 100 * (value / predicted - 1)),
            (f"card_error_{terminal}", 100 * (value / card - 1)),
        ]
    if len(array.units) == 2:
        first, second = (measured[terminal] / count for terminal, count in enumerate(array.units, 1))
        lines.append(("difference", 100 * (first / second - 1)))
    return lines


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.capacitance",
        description="Print a MIM array's measured capacitance against mazlay's prediction from the kit's card.",
    )
    parser.add_argument("cell", help="the MIM array's cell name")
    parser.add_argument("file", nargs="?", help=f"the bench's capacitances, by default {FILE} in $SIGNOFF_DIR")
    parser.add_argument("--cap", help="capacitor corner low, typ or high, by default $SIGNOFF_CAP")
    options = parser.parse_args(arguments)

    try:
        array = from_name(options.cell)
        if not isinstance(array, MimArray):
            raise CapacitanceError(f"{options.cell} is not a MIM array")
        cap = options.cap or os.environ.get("SIGNOFF_CAP", "")
        if not cap:
            raise CapacitanceError("no capacitor corner: --cap is not given and SIGNOFF_CAP is not set")
        measured = read_measured(run_file(options.file, FILE), len(array.units))
        lines = figures(array, measured, cap)
    except (ValueError, KitError) as error:
        print(f"python3 -m mazlay.capacitance: error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
