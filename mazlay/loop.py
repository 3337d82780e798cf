import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .operating import OperatingPointError, run_folder
from .transient import TransientError, read_columns

VOLTAGE, CURRENT = "voltage.txt", "current.txt"
FREQUENCY = "frequency"

# below the crossover no left-half-plane zero lifts the phase by 90 degrees,
# and no loop without an inner peak lifts the magnitude above its start
MAGNITUDE_RISE = 1.0
PHASE_RISE = 90.0


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopFigures:
    dc_gain: float
    ugf: float
    pm: float


def wrapped(degrees: float) -> float:
    """An angle brought into (-180, 180]."""
    return degrees - 360.0 * math.ceil((degrees - 180.0) / 360.0)


def return_ratio(vo: np.ndarray, vi: np.ndarray, iy: np.ndarray, ix: np.ndarray) -> np.ndarray:
    """Middlebrook's loop gain from a voltage and a current injection at one break.

    vo and vi are the voltages on the output and input sides of the voltage
    probe, iy the current from the output side into the break and ix the
    current from the break into the input side. The loop gain is positive at
    low frequency for negative feedback.
    """
    voltage = -vo / vi
    current = -iy / ix
    return (voltage * current - 1) / (voltage + current + 2)


def figures(frequency: np.ndarray, gain: np.ndarray) -> LoopFigures:
    """Gain at the first frequency in dB, crossover in Hz and phase margin in degrees of a loop gain.

    Below the crossover the magnitude may not rise more than 1 dB above its
    first value, nor the phase by more than 90 degrees above its lowest value
    so far, because either comes from a pole in the right half plane or an
    underdamped loop inside, and the margin is then not defined.
    """
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise LoopError(f"{len(frequency)} frequencies against {len(gain)} loop gains")
    if not np.all(np.diff(frequency) > 0):
        raise LoopError("the frequencies do not rise at every point")
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite at every frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = magnitude[0]
    if start <= 0:
        raise LoopError(f"the loop gain is {start:.2f} dB at {frequency[0]:g} Hz, so it has no crossover")
    if gain[0].real <= 0:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, so the feedback is positive there")
    below = np.flatnonzero(magnitude < 0)
    if not len(below):
        raise LoopError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    cross = int(below[0])

    inside = slice(0, cross + 1)
    rise = magnitude[inside] - start
    if rise.max() > MAGNITUDE_RISE:
        peak = int(np.argmax(rise))
        raise LoopError(f"the magnitude rises {rise[peak]:.2f} dB above its {frequency[0]:g} Hz value at {frequency[peak]:.4g} Hz, below the crossover")
    advance = phase[inside] - np.minimum.accumulate(phase[inside])
    if advance.max() > PHASE_RISE:
        peak = int(np.argmax(advance))
        raise LoopError(f"the phase rises {advance[peak]:.1f} degrees at {frequency[peak]:.4g} Hz, below the crossover")

    # the crossover between the two points around it, linear in log frequency
    low, high = cross - 1, cross
    fraction = magnitude[low] / (magnitude[low] - magnitude[high])
    span = math.log10(frequency[high] / frequency[low])
    ugf = frequency[low] * 10 ** (fraction * span)
    crossing = phase[low] + fraction * (phase[high] - phase[low])
    return LoopFigures(float(start), float(ugf), wrapped(180.0 + float(crossing)))


def complex_column(columns: dict[str, np.ndarray], name: str, source: str) -> np.ndarray:
    """A complex vector that wrdata writes as two columns under one name."""
    names = list(columns)
    if name not in columns:
        raise LoopError(f"{source} has no column {name}, only {', '.join(names)}")
    index = names.index(name)
    if index + 1 >= len(names) or not names[index + 1].startswith(name):
        raise LoopError(f"{source}: the column {name} has no imaginary part beside it")
    return columns[name] + 1j * columns[names[index + 1]]


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise LoopError(f"there is no injection file {path}")
    text = path.read_text()
    header, _, rest = text.partition("\n")
    # wrdata names a complex vector's imaginary column as it names the real one
    seen: dict[str, int] = {}
    names = []
    for name in header.split():
        count = seen.get(name.lower(), 0)
        seen[name.lower()] = count + 1
        names.append(name if not count else f"{name}_imaginary")
    try:
        return read_columns(" ".join(names) + "\n" + rest, str(path))
    except TransientError as error:
        raise LoopError(str(error)) from None


def read_loop(voltage: Path, current: Path, prefix: str = "") -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain from the voltage and current injections' files of one bench run.

    A bench that breaks several loops in one run names each loop's columns
    with its own prefix.
    """
    first = read_wrdata(voltage)
    second = read_wrdata(current)
    if FREQUENCY not in first:
        raise LoopError(f"{voltage} has no column {FREQUENCY}")
    frequency = first[FREQUENCY]
    if FREQUENCY not in second or len(second[FREQUENCY]) != len(frequency) or not np.allclose(second[FREQUENCY], frequency):
        raise LoopError(f"{voltage} and {current} are not on the same frequencies")
    gain = return_ratio(
        complex_column(first, f"{prefix}vo", str(voltage)),
        complex_column(first, f"{prefix}vi", str(voltage)),
        complex_column(second, f"{prefix}iy", str(current)),
        complex_column(second, f"{prefix}ix", str(current)),
    )
    return frequency, gain


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.loop",
        description="Print dc_gain in dB, ugf in MHz and pm in degrees of a loop gain measured by a voltage and a current injection.",
    )
    parser.add_argument("--voltage", default=VOLTAGE, help=f"the voltage injection's wrdata file, by default {VOLTAGE} in $SIGNOFF_DIR")
    parser.add_argument("--current", default=CURRENT, help=f"the current injection's wrdata file, by default {CURRENT} in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        loop = figures(*read_loop(run_folder(options.voltage), run_folder(options.current)))
    except (LoopError, OperatingPointError) as error:
        print(f"python3 -m mazlay.loop: error: {error}", file=sys.stderr)
        return 1

    print(f"dc_gain = {loop.dc_gain:.4f}")
    print(f"ugf = {loop.ugf / 1e6:.4f}")
    print(f"pm = {loop.pm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
