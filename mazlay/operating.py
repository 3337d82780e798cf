import argparse
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
FILE = "op.txt"
RESOLUTION = 1e-6


class OperatingPointError(ValueError):
    pass


def node_voltages(text: str, source: str = "operating point") -> dict[str, float]:
    """Every node voltage in ngspice's `print all` of an operating point, names in lower case.

    Branch currents carry `#branch` in their names and are left out. The
    print must come straight after `op`, before any `let` adds a vector of
    another unit to the plot.
    """
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise OperatingPointError(f"{source}, line {number}: not a vector and its value: {line.strip()[:80]!r}")
        name = match[1].lower()
        if "#" not in name:
            voltages[name] = float(match[2])
    if not voltages:
        raise OperatingPointError(f"{source} holds no node voltage")
    return voltages


def rail_excess(voltages: dict[str, float], low: float, high: float) -> float:
    """How far the node furthest outside the rails lies beyond them, in volts; zero when every node is inside."""
    if not voltages:
        raise OperatingPointError("no node voltage to judge")
    if not high > low:
        raise OperatingPointError(f"the upper rail {high} V is not above the lower rail {low} V")
    excess = max(max(voltage - high, low - voltage) for voltage in voltages.values())
    return max(excess, 0.0)


def read_excess(path: Path, low: float, high: float) -> float:
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"there is no operating point file {path}")
    return rail_excess(node_voltages(path.read_text(), str(path)), low, high)


def run_file(given: str | None, name: str) -> Path:
    """The file named on the command line, or else the file `name` in the folder of signoff's run."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OperatingPointError("no file is given and SIGNOFF_DIR is not set")
    return Path(folder) / name


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.operating",
        description="Print rail_excess, the distance of a bench's furthest node outside 0 V and the supply.",
    )
    parser.add_argument("file", nargs="?", help=f"the print all of the bench's operating points, by default {FILE} in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="the upper rail in volts, by default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    try:
        vdd = options.vdd
        if vdd is None:
            text = os.environ.get("SIGNOFF_VDD", "")
            try:
                vdd = float(text)
            except ValueError:
                raise OperatingPointError(f"no upper rail: --vdd is not given and SIGNOFF_VDD is {text!r}") from None
        excess = read_excess(run_file(options.file, FILE), 0.0, vdd)
    except OperatingPointError as error:
        print(f"python3 -m mazlay.operating: error: {error}", file=sys.stderr)
        return 1

    # below a microvolt the figure is solver noise, and signoff reads a tiny
    # positive value in volts as one that lacks its prefix
    print(f"rail_excess = {excess:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
