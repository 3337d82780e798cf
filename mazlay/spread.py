import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(.*\S) sample (\d+)$")
RUN = re.compile(r"^(.*\S)_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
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


def _printed(path: Path, figure: str) -> list[str]:
    if not path.is_file():
        return []
    return [line.split("=", 1)[1].strip() for line in path.read_text(errors="replace").splitlines()
            if re.match(rf"^{re.escape(figure)}\s*=", line)]


def read_runs(folder: Path, figures: list[str], complete: str) -> tuple[list[Sampled], dict[str, list[int]]]:
    """Each figure in every mismatch sample's run folder of one bench of a signoff sim run, and the samples that gave none.

    signoff leaves a sampled row out of values.csv once any of its runs
    failed, so the spread of the others is read from the runs themselves.
    A run counts only when ngspice printed no error and its post printed
    `complete`, as signoff counts it; any other run is listed as void.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"there is no run folder {folder}")
    groups: dict[tuple[str, str], Sampled] = {}
    void: dict[str, list[int]] = {}
    runs = sorted((match[1], int(match[2]), path) for path in folder.iterdir() if (match := RUN.match(path.name)) and path.is_dir())
    if not runs:
        raise SpreadError(f"{folder} holds no mismatch sample's run")
    for where, sample, path in runs:
        log = path / "run.log"
        if not log.is_file():
            raise SpreadError(f"{path} has no run.log")
        errors = any(line.startswith("Error") for line in log.read_text(errors="replace").splitlines())
        if errors or len(_printed(path / "post.log", complete)) != 1:
            void.setdefault(where, []).append(sample)
            continue
        for figure in figures:
            found = _printed(log, figure) + _printed(path / "post.log", figure)
            if len(found) != 1:
                raise SpreadError(f"{path} prints {figure} {len(found)} times, not once")
            if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
                raise SpreadError(f"{path}: {figure} = {found[0][:40]!r} is not a finite number")
            groups.setdefault((figure, where), Sampled(figure, where, "", {})).values[sample] = float(found[0])
    return list(groups.values()), void


def select(groups: list[Sampled], rows: list[str] | None = None, samples: int | None = None) -> list[Sampled]:
    """The groups of the named rows, in the order of the file, each holding samples 1 to `samples` when that is given.

    A run that signoff voided leaves no value, so a sample that is missing
    fails here rather than narrowing the spread unseen.
    """
    if rows is not None:
        missing = [row for row in rows if not any(group.row == row for group in groups)]
        if missing:
            raise SpreadError(f"no mismatch samples of row {missing[0]}")
        groups = [group for group in groups if group.row in rows]
    if samples is not None:
        if samples < 2:
            raise SpreadError(f"{samples} samples are asked for, and a deviation needs 2 or more")
        for group in groups:
            absent = [sample for sample in range(1, samples + 1) if sample not in group.values]
            if absent:
                raise SpreadError(f"{group.row} at {group.where}: sample {absent[0]} of {samples} has no value, "
                                  f"{len(absent)} in all")
            extra = sorted(sample for sample in group.values if sample > samples)
            if extra:
                raise SpreadError(f"{group.row} at {group.where}: sample {extra[0]} lies past the {samples} asked for")
    return groups


def table(groups: list[Sampled]) -> str:
    lines = [COLUMNS]
    for group in groups:
        try:
            found = spread(list(group.values.values()))
        except SpreadError as error:
            raise SpreadError(f"{group.row} at {group.where}: {error}") from None
        # the least and greatest keep every digit of the samples, so that a
        # datasheet that rounds them rounds the stored value once
        derived = [f"{number:.5g}" for number in (found.mean, found.sigma, found.low, found.high)]
        lines.append([group.row, group.where, group.unit, str(found.count), *derived[:2], f"{found.least:.10g}", f"{found.greatest:.10g}", *derived[2:]])

    widths = [max(len(line[column]) for line in lines) for column in range(len(COLUMNS))]
    # text columns to the left, numbers to the right
    return "\n".join(
        "  ".join(field.ljust(width) if column < 3 else field.rjust(width) for column, (field, width) in enumerate(zip(line, widths))).rstrip()
        for line in lines
    )


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.spread",
        description="Print the spread of each figure over its mismatch samples in signoff's values.csv, or in the run folders of one bench.",
    )
    parser.add_argument("file", help="the spec/values.csv of a signoff sim run, or its spec/BENCH folder of runs")
    parser.add_argument("--figures", help="with a folder of runs, the figures to read, with commas between them")
    parser.add_argument("--complete", help="with a folder of runs, the figure that the post prints last, which a complete run holds")
    parser.add_argument("--rows", help="only these rows, with commas between them")
    parser.add_argument("--samples", type=int, help="fail unless every row holds a value for each of samples 1 to this")
    options = parser.parse_args(arguments)

    try:
        rows = None if options.rows is None else [row for row in options.rows.split(",") if row]
        if rows == []:
            raise SpreadError("--rows names no row")
        void = {}
        if Path(options.file).is_dir():
            figures = [figure for figure in (options.figures or "").split(",") if figure]
            if not figures or not options.complete:
                raise SpreadError("a folder of runs needs --figures and --complete")
            groups, void = read_runs(Path(options.file), figures, options.complete)
        else:
            groups = read_samples(Path(options.file))
        text = table(select(groups, rows, options.samples))
        for where, samples in void.items():
            text += f"\nvoid at {where}: sample{'s' * (len(samples) > 1)} {', '.join(map(str, samples))}"
    except SpreadError as error:
        print(f"python3 -m mazlay.spread: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
