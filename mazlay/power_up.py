import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .operating import OperatingPointError, rail_excess, run_file
from .transient import TransientError, read_columns

FILE = "power.txt"
TIME, SUPPLY, REFERENCE = "time", "v(vdd)", "v(vcm)"
OUTPUTS = ("v(outp)", "v(outn)")
BAND = 0.01


class PowerUpError(ValueError):
    pass


@dataclass(frozen=True)
class PowerUp:
    distance: float
    settle: float
    rail_excess: float


def settling(time: np.ndarray, error: np.ndarray, band: float = BAND) -> float:
    """The time after which the error stays within the band; the run's end when its last sample lies outside."""
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside):
        return float(time[0])
    last = int(outside[-1])
    if last == len(time) - 1:
        return float(time[-1])
    return float(time[last + 1])


def figures(columns: dict[str, np.ndarray], source: str = "waveform file") -> PowerUp:
    """Distance of the outputs from VCM at the run's end, the later settling of the two, and the end point's rail excess."""
    for name in (TIME, SUPPLY, REFERENCE, *OUTPUTS):
        if name not in columns:
            raise PowerUpError(f"{source} has no column {name}, only {', '.join(columns)}")
    time = columns[TIME]
    if not np.all(np.diff(time) > 0):
        raise PowerUpError(f"{source}: the time column does not rise at every sample")
    reference = columns[REFERENCE]
    errors = [columns[name] - reference for name in OUTPUTS]
    distance = max(abs(float(error[-1])) for error in errors)
    settle = max(settling(time, error) for error in errors)
    ends = {name: float(values[-1]) for name, values in columns.items() if name != TIME}
    return PowerUp(distance, settle, rail_excess(ends, 0.0, float(columns[SUPPLY][-1])))


def read_figures(path: Path) -> PowerUp:
    path = Path(path)
    if not path.is_file():
        raise PowerUpError(f"there is no waveform file {path}")
    try:
        columns = read_columns(path.read_text(), str(path))
    except TransientError as error:
        raise PowerUpError(str(error)) from None
    return figures(columns, str(path))


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.power_up",
        description="Print distance, the greater distance in mV of the two outputs from VCM at the run's end, settle, the time in us "
        "after which both stay within 10 mV of it, and rail_excess, the distance in V of the furthest recorded node outside 0 V and "
        "the supply at the run's end.",
    )
    parser.add_argument("file", nargs="?", help=f"the wrdata file, by default {FILE} in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        found = read_figures(run_file(options.file, FILE))
    except (PowerUpError, OperatingPointError) as error:
        print(f"python3 -m mazlay.power_up: error: {error}", file=sys.stderr)
        return 1

    print(f"distance = {found.distance * 1e3:.4f}")
    print(f"settle = {found.settle * 1e6:.4f}")
    print(f"rail_excess = {found.rail_excess:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
