import argparse
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
TABLE_LINE = re.compile(rf"^\s*(\S+)\s+({NUMBER})\s*$")
PLOT = re.compile(r"^(\S+) Operating Point$")
TRANSIENT = "Initial Transient Solution"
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
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    return read_lines(lines, LINE, source, "a vector and its value")


def read_lines(lines: list[tuple[int, str]], pattern: re.Pattern, source: str, form: str) -> dict[str, float]:
    voltages = {}
    for number, line in lines:
        match = pattern.match(line)
        if not match:
            raise OperatingPointError(f"{source}, line {number}: not {form}: {line.strip()[:80]!r}")
        name = match[1].lower()
        if "#" not in name:
            voltages[name] = float(match[2])
    if not voltages:
        raise OperatingPointError(f"{source} holds no node voltage")
    return voltages


def analysis_voltages(text: str, source: str = "analysis") -> dict[str, float]:
    """The node voltages of the operating point that an ac or noise analysis solved for itself.

    With `.option keepopinfo` ngspice keeps that solution as a plot of its
    own, named after the analysis, such as `AC Operating Point`. The bench
    writes the plot's name on the first line and its `print all` below. A
    plot named plain `Operating Point` is an `op` of the bench's own, which
    is what `setplot previous` reaches when keepopinfo is missing.
    """
    name, _, rest = text.partition("\n")
    match = PLOT.match(name.strip())
    if not match:
        raise OperatingPointError(f"{source}, line 1: {name.strip()[:80]!r} names no analysis's operating point")
    return node_voltages("\n" + rest, source)


def transient_voltages(text: str, source: str = "log") -> dict[str, float]:
    """The node voltages of the one initial transient solution that ngspice's log of a tran holds."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == TRANSIENT]
    if len(starts) != 1:
        raise OperatingPointError(f"{source} holds {len(starts)} initial transient solutions, not one")

    heading = [number for number in range(starts[0] + 1, min(starts[0] + 7, len(lines))) if lines[number].split() == ["Node", "Voltage"]]
    if not heading or heading[0] + 1 >= len(lines) or not set(lines[heading[0] + 1].split()) <= {"----", "-------"}:
        raise OperatingPointError(f"{source}: the initial transient solution has no Node and Voltage heading")

    table = []
    for number in range(heading[0] + 2, len(lines)):
        if not lines[number].strip():
            break
        table.append((number + 1, lines[number]))
    return read_lines(table, TABLE_LINE, source, "a node and its voltage")


def rail_excess(voltages: dict[str, float], low: float, high: float) -> float:
    """How far the node furthest outside the rails lies beyond them, in volts; zero when every node is inside."""
    if not voltages:
        raise OperatingPointError("no node voltage to judge")
    if not high > low:
        raise OperatingPointError(f"the upper rail {high} V is not above the lower rail {low} V")
    excess = max(max(voltage - high, low - voltage) for voltage in voltages.values())
    return max(excess, 0.0)


def shift(guarded: dict[str, float], solved: dict[str, float], source: str = "analysis") -> float:
    """The greatest difference in volts between a node of the guarded operating point and the same node of another solution."""
    missing = sorted(guarded.keys() - solved.keys())
    if missing:
        raise OperatingPointError(f"{source} has no node {missing[0]} of the guarded operating point")
    extra = sorted(solved.keys() - guarded.keys())
    if extra:
        raise OperatingPointError(f"{source} has a node {extra[0]} that the guarded operating point lacks")
    return max(abs(solved[name] - guarded[name]) for name in guarded)


def read_point(path: Path, guarded: bool) -> dict[str, float]:
    """The guarded `op`'s print, or else an analysis's own operating point: its plot's print, or ngspice's log of a tran."""
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"there is no operating point file {path}")
    text = path.read_text()
    if guarded:
        return node_voltages(text, str(path))
    if path.suffix == ".log":
        return transient_voltages(text, str(path))
    return analysis_voltages(text, str(path))


def read_excess(path: Path, low: float, high: float) -> float:
    return rail_excess(read_point(path, guarded=True), low, high)


def run_file(given: str | None, name: str) -> Path:
    """The file named on the command line, or else the file `name` in the folder of signoff's run."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OperatingPointError("no file is given and SIGNOFF_DIR is not set")
    return Path(folder) / name


def run_folder(name: str) -> Path:
    """A file of signoff's run folder by its name; an absolute path stays as it is."""
    if Path(name).is_absolute():
        return Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OperatingPointError(f"{name} is not an absolute path and SIGNOFF_DIR is not set")
    return Path(folder) / name


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.operating",
        description="Print rail_excess, the distance of a bench's furthest node outside 0 V and the supply, "
        "and op_shift, the greatest distance in mV between the guarded operating point and that of any later analysis.",
    )
    parser.add_argument("files", nargs="*", metavar="file", help=f"the print all of the guarded op, by default {FILE}, then the "
                        "operating point of each later analysis: its plot's print, or the run's log for a tran; "
                        "a name without a folder is read in $SIGNOFF_DIR")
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

        paths = [run_folder(name) for name in options.files] or [run_file(None, FILE)]
        guarded = read_point(paths[0], guarded=True)
        excess = rail_excess(guarded, 0.0, vdd)
        shifts = []
        for path in paths[1:]:
            solved = read_point(path, guarded=False)
            excess = max(excess, rail_excess(solved, 0.0, vdd))
            shifts.append(shift(guarded, solved, str(path)))
    except OperatingPointError as error:
        print(f"python3 -m mazlay.operating: error: {error}", file=sys.stderr)
        return 1

    # below a microvolt the figure is solver noise, and signoff reads a tiny
    # positive value in volts as one that lacks its prefix
    print(f"rail_excess = {excess:.6f}")
    if shifts:
        print(f"op_shift = {max(shifts) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
