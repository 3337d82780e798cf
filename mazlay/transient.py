import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .operating import OperatingPointError, run_file

FILE = "tran.txt"
TIME, STEP, OUTPUT = "time", "v(step)", "v(out)"
BAND = 0.01
# an output that moves less than 1 mV, about a hundredth of the TIA's step, is
# taken not to answer the edge
MINIMUM_STEP = 1e-3


class TransientError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """An edge of the input: where it crosses half its swing, and the samples of the output that answer it.

    `start` is the last sample before the crossing at which the input still
    sits at its previous level, and `stop` the last sample before the next
    edge leaves its level, or the last sample of the run.
    """

    time: float
    rising: bool
    start: int
    stop: int


def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(text: str, source: str = "waveform file") -> dict[str, np.ndarray]:
    """The columns of an ngspice `wrdata` file written with wr_vecnames, by their names in lower case."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise TransientError(f"{source} is empty")
    names = [name.lower() for name in lines[0][1]]
    if any(is_number(name) for name in names):
        raise TransientError(f"{source}, line {lines[0][0]}: no column names, which wrdata writes only with wr_vecnames set")
    if len(set(names)) != len(names):
        raise TransientError(f"{source}, line {lines[0][0]}: a column name appears twice: {' '.join(names)}")

    rows = []
    for number, fields in lines[1:]:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise TransientError(f"{source}, line {number}: not {len(names)} numbers: {' '.join(fields)[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise TransientError(f"{source} holds fewer than two samples")
    return dict(zip(names, np.array(rows).T))


def waveforms(columns: dict[str, np.ndarray], source: str = "waveform file") -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, input step and output from the columns of a waveform file."""
    for name in (TIME, STEP, OUTPUT):
        if name not in columns:
            raise TransientError(f"{source} has no column {name}, only {', '.join(columns)}")
    time = columns[TIME]
    if not np.all(np.diff(time) > 0):
        raise TransientError(f"{source}: the time column does not rise at every sample")
    return time, columns[STEP], columns[OUTPUT]


def crossings(time: np.ndarray, values: np.ndarray, level: float) -> list[tuple[float, bool]]:
    """Every instant at which `values` crosses `level`, interpolated between samples, with True where it rises."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(above[index + 1])))
    return found


def input_edges(time: np.ndarray, step: np.ndarray) -> list[Edge]:
    """The edges of a square wave, each crossing half its swing, with the output samples that belong to each."""
    low, high = float(step.min()), float(step.max())
    swing = high - low
    if not swing > 0:
        raise TransientError("the input never steps")
    quiet = (np.abs(step - low) <= BAND * swing) | (np.abs(step - high) <= BAND * swing)

    found = crossings(time, step, (low + high) / 2)
    starts = []
    for instant, rising in found:
        before = np.flatnonzero(quiet & (time < instant))
        if before.size == 0:
            raise TransientError(f"the input is already moving before its edge at {instant * 1e9:.3f} ns")
        starts.append(int(before[-1]))
    stops = starts[1:] + [time.size - 1]
    return [Edge(instant, rising, start, stop) for (instant, rising), start, stop in zip(found, starts, stops)]


def output_step(output: np.ndarray, edge: Edge) -> tuple[float, float]:
    """The output at the edge's start and its change from there to the edge's stop, in volts."""
    initial = float(output[edge.start])
    change = float(output[edge.stop]) - initial
    if not abs(change) >= MINIMUM_STEP:
        raise TransientError(
            f"the output steps by {abs(change) * 1e3:.4g} mV after the edge at {edge.time * 1e9:.3f} ns, "
            f"less than the {MINIMUM_STEP * 1e3:g} mV that can be measured"
        )
    return initial, change


def rise_time(time: np.ndarray, fraction: np.ndarray) -> float:
    """The time from the first pass of 10 % of a step to the next pass of 90 %, the step running from 0 at the first sample to 1 at the last."""
    low = next(instant for instant, rising in crossings(time, fraction, 0.1) if rising)
    high = next(instant for instant, rising in crossings(time, fraction, 0.9) if rising and instant > low)
    return high - low


def settling_instant(time: np.ndarray, fraction: np.ndarray) -> float:
    """The instant after which a step, running from 0 at the first sample to 1 at the last, stays within 1 % of its end."""
    error = fraction - 1
    last = np.flatnonzero(np.abs(error) > BAND)[-1]
    boundary = math.copysign(BAND, error[last])
    share = (boundary - error[last]) / (error[last + 1] - error[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def response(time: np.ndarray, output: np.ndarray, edge: Edge) -> tuple[float, float]:
    """The output's 10 % to 90 % slope in V/s and its settling time in seconds from the edge to within 1 % of its step.

    An exponential tail that enters the band at t has shrunk a hundredfold
    more by 2t, so the output must stay inside the band for at least as long
    as it took to get there, or its final level is not yet known to much
    better than the band.
    """
    initial, change = output_step(output, edge)
    time = time[edge.start : edge.stop + 1]
    fraction = (output[edge.start : edge.stop + 1] - initial) / change
    slope = 0.8 * abs(change) / rise_time(time, fraction)

    settled = settling_instant(time, fraction)
    settle = settled - edge.time
    if not settle > 0:
        raise TransientError(f"the output settles no later than the edge at {edge.time * 1e9:.3f} ns, faster than the samples resolve")
    if settle > time[-1] - settled:
        raise TransientError(
            f"the output after the edge at {edge.time * 1e9:.3f} ns enters the 1 % band {settle * 1e9:.1f} ns after it "
            f"and stays only {(time[-1] - settled) * 1e9:.1f} ns before the next edge, too short to call it settled"
        )
    return slope, settle


def figures(time: np.ndarray, step: np.ndarray, output: np.ndarray) -> tuple[float, float]:
    """The least 10 % to 90 % slope in V/us and the greatest settling time in ns over every edge of the input."""
    edges = input_edges(time, step)
    for rising, name in ((True, "rising"), (False, "falling")):
        if not any(edge.rising == rising for edge in edges):
            raise TransientError(f"the input has no {name} edge")
    responses = [response(time, output, edge) for edge in edges]
    return min(slope for slope, _ in responses) * 1e-6, max(settle for _, settle in responses) * 1e9


def read_figures(path: Path) -> tuple[float, float]:
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"there is no waveform file {path}")
    return figures(*waveforms(read_columns(path.read_text(), str(path)), str(path)))


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.transient",
        description="Print slew, the least 10 % to 90 % output slope in V/us, and settle, the greatest settling time to 1 % in ns, over every edge of a square-wave input.",
    )
    parser.add_argument("file", nargs="?", help=f"the wrdata file of time, {STEP} and {OUTPUT}, by default {FILE} in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        slew, settle = read_figures(run_file(options.file, FILE))
    except (TransientError, OperatingPointError) as error:
        print(f"python3 -m mazlay.transient: error: {error}", file=sys.stderr)
        return 1

    print(f"slew = {slew:.6g}")
    print(f"settle = {settle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
