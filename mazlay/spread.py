import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(.*\S) sample (\d+)$")
COLUMNS = ["Row", "Where", "Unit", "Samples", "Mean", "Sigma", "Least", "Greatest", "Mean − 3σ", "Mean + 3σ"]


class SpreadError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma


@dataclass
class Sampled:
    row: str
    where: str
    unit: str
    values: dict[int, float]


def spread(values: list[float]) -> Spread:
    """Mean, sample standard deviation (n − 1), least and greatest of one figure's mismatch samples."""
    count = len(values)
    if count < 2:
        raise SpreadError(f"{count} sample{'s' * (count != 1)}, and a deviation needs 2 or more")
    if not all(math.isfinite(value) for value in values):
        raise SpreadError("a sample is not a finite number")

    # divide before summing, so that values near the largest float do not overflow the sum
    mean = math.fsum(value / count for value in values)
    deviations = [value - mean for value in values]
    scale = max(abs(deviation) for deviation in deviations)
    sigma = 0.0
    if scale > 0:
        sigma = scale * math.sqrt(math.fsum((deviation / scale) ** 2 for deviation in deviations) / (count - 1))

    result = Spread(count, mean, sigma, min(values), max(values))
    if not all(math.isfinite(number) for number in (result.mean, result.sigma, result.low, result.high)):
        raise SpreadError("the mean or the deviation does not fit a float")
    return result


def read_samples(path: Path) -> list[Sampled]:
    """The mismatch samples of every sampled row of signoff's values.csv, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"there is no values file {path}")
    try:
        lines = list(csv.reader(path.read_text(encoding="utf-8").splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SpreadError(f"{path}: cannot be read: {error}") from None
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "nothing"
        raise SpreadError(f"{path}: the header is {found!r}, not {','.join(HEADER)!r}")

    groups: dict[tuple[str, str], Sampled] = {}
    units: dict[str, str] = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or not fields[0] or not fields[1]:
            raise SpreadError(f"{path}, line {number}: not a row, a place, a value, a unit and a netlist: {','.join(fields)[:80]!r}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise SpreadError(f"{path}, line {number}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path}, line {number}: the value {text!r} is not a finite number")

        match = SAMPLE.match(where)
        if not match:
            continue
        if units.setdefault(row, unit) != unit:
            raise SpreadError(f"{path}, line {number}: row {row} is in {unit!r} here and in {units[row]!r} before")
        group = groups.setdefault((row, match[1]), Sampled(row, match[1], unit, {}))
        sample = int(match[2])
        if sample in group.values:
            raise SpreadError(f"{path}, line {number}: {row} holds a second value at {where}, and the spread takes one a sample")
        group.values[sample] = value

    if not groups:
        raise SpreadError(f"{path} holds no row with mismatch samples")
    return list(groups.values())


def table(groups: list[Sampled]) -> str:
    lines = [COLUMNS]
    for group in groups:
        try:
            found = spread(list(group.values.values()))
        except SpreadError as error:
            raise SpreadError(f"{group.row} at {group.where}: {error}") from None
        numbers = (found.mean, found.sigma, found.least, found.greatest, found.low, found.high)
        lines.append([group.row, group.where, group.unit, str(found.count), *(f"{number:.5g}" for number in numbers)])

    widths = [max(len(line[column]) for line in lines) for column in range(len(COLUMNS))]
    # text columns to the left, numbers to the right
    return "\n".join(
        "  ".join(field.ljust(width) if column < 3 else field.rjust(width) for column, (field, width) in enumerate(zip(line, widths))).rstrip()
        for line in lines
    )


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.spread",
        description="Print the spread of each figure over its mismatch samples in signoff's values.csv.",
    )
    parser.add_argument("file", help="the spec/values.csv of a signoff sim run")
    options = parser.parse_args(arguments)

    try:
        text = table(read_samples(Path(options.file)))
    except SpreadError as error:
        print(f"python3 -m mazlay.spread: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
