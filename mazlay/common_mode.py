import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .loop import LoopError, LoopFigures, figures, read_loop
from .operating import OperatingPointError, rail_excess, run_folder
from .transient import TransientError, read_columns

VOLTAGE, CURRENT, STEP = "voltage.txt", "current.txt", "step.txt"
COPIES = ("real", "held", "inner")
INNER_FREQUENCY = 10.0
TIME, CONTROL, SUPPLY = "time", "v(cmor)", "v(vdd)"

# the step enters the probe source at this time and must move CMO by at
# least this much, or the loop did not see it
STEP_TIME = 0.2e-6
LEAST_MOVE = 1e-3

# a run that jumps past a nulling string's negative resistance ends far
# outside the rails
RAIL = 0.01

# CMO must stay this close to its final value over the run's last tenth,
# or the run ended before the loop settled
SETTLED = 0.01


class CommonModeError(ValueError):
    pass


@dataclass(frozen=True)
class CommonMode:
    combined: LoopFigures
    held: LoopFigures
    inner_gain: float


def combined(held: np.ndarray, real: np.ndarray) -> np.ndarray:
    """The loop whose characteristic equation is the closed loop's, from the return ratio with the inputs held and on the real wiring.

    With the inner loop's gain A_i = 1 - T_held / T_real, the closed loop
    solves 1 + T_held - A_i = 0, so L = T_held - 1 + T_held / T_real.
    """
    if np.any(real == 0):
        raise CommonModeError("the return ratio on the real wiring is zero at some frequency")
    return held - 1 + held / real


def inner_gain(frequency: np.ndarray, inner: np.ndarray) -> float:
    """The positive inner loop's gain at 10 Hz, from the in-phase return ratio in the feedback wires with CMI held.

    The return ratio is positive for negative feedback, so a positive inner
    loop reads as its negative.
    """
    if not np.isclose(frequency[0], INNER_FREQUENCY, rtol=1e-6):
        raise CommonModeError(f"the sweep starts at {frequency[0]:g} Hz, and the inner gain is read at {INNER_FREQUENCY:g} Hz")
    return float(-inner[0].real)


def loops(frequency: np.ndarray, real: np.ndarray, held: np.ndarray, inner: np.ndarray) -> CommonMode:
    try:
        found = figures(frequency, combined(held, real))
    except LoopError as error:
        raise CommonModeError(f"the combined loop: {error}") from None
    try:
        diagnostic = figures(frequency, held)
    except LoopError as error:
        raise CommonModeError(f"the loop with the inputs held: {error}") from None
    return CommonMode(found, diagnostic, inner_gain(frequency, inner))


def read_loops(voltage: Path, current: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency and the three copies' return ratios from the voltage and current injections' files."""
    ratios = {}
    try:
        for copy in COPIES:
            frequency, ratios[copy] = read_loop(voltage, current, f"{copy}_")
    except LoopError as error:
        raise CommonModeError(str(error)) from None
    return frequency, ratios


def overshoot(time: np.ndarray, control: np.ndarray, start: float = STEP_TIME) -> float:
    """CMO's excursion past its final value after the step, in percent of its settled move; zero when it never passes."""
    if len(time) != len(control) or len(time) < 3:
        raise CommonModeError(f"{len(time)} times against {len(control)} values of CMO")
    if not np.all(np.diff(time) > 0):
        raise CommonModeError("the time column does not rise at every sample")
    if not np.all(np.isfinite(control)):
        raise CommonModeError("CMO is not finite at every sample")
    before = np.flatnonzero(time <= start)
    if not len(before) or time[-1] <= start:
        raise CommonModeError(f"the run does not span the step at {start * 1e6:g} us")
    initial, final = float(control[before[-1]]), float(control[-1])
    move = final - initial
    if abs(move) < LEAST_MOVE:
        raise CommonModeError(f"the step moved CMO by {move * 1e3:.3f} mV, less than {LEAST_MOVE * 1e3:g} mV")

    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    wander = float(np.max(np.abs(control[tail] - final)))
    if wander > SETTLED * abs(move):
        raise CommonModeError(f"CMO still moves by {wander * 1e3:.3f} mV over the run's last tenth, so it has not settled")

    after = control[time > start]
    beyond = (after - final) * np.sign(move)
    return float(max(0.0, beyond.max()) / abs(move) * 100)


def read_step(path: Path) -> float:
    """The step's overshoot, failing a run whose end point lies outside the rails."""
    path = Path(path)
    if not path.is_file():
        raise CommonModeError(f"there is no step file {path}")
    try:
        columns = read_columns(path.read_text(), str(path))
    except TransientError as error:
        raise CommonModeError(str(error)) from None
    for name in (TIME, CONTROL, SUPPLY):
        if name not in columns:
            raise CommonModeError(f"{path} has no column {name}, only {', '.join(columns)}")
    ends = {name: float(values[-1]) for name, values in columns.items() if name != TIME}
    excess = rail_excess(ends, 0.0, float(columns[SUPPLY][-1]))
    if excess > RAIL:
        raise CommonModeError(f"{path}: a recorded node ends {excess:.4g} V outside 0 V and the supply")
    return overshoot(columns[TIME], columns[CONTROL])


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m mazlay.common_mode",
        description="Print pm and ugf of the common-mode loop that the unity-feedback wiring closes, held_pm with the inputs held, "
        "inner_gain at 10 Hz and step_overshoot in percent.",
    )
    parser.add_argument("--voltage", default=VOLTAGE, help=f"the voltage injections' wrdata file, by default {VOLTAGE} in $SIGNOFF_DIR")
    parser.add_argument("--current", default=CURRENT, help=f"the current injections' wrdata file, by default {CURRENT} in $SIGNOFF_DIR")
    parser.add_argument("--step", default=STEP, help=f"the step's wrdata file, by default {STEP} in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        frequency, ratios = read_loops(run_folder(options.voltage), run_folder(options.current))
        found = loops(frequency, ratios["real"], ratios["held"], ratios["inner"])
        step = read_step(run_folder(options.step))
    except (CommonModeError, OperatingPointError) as error:
        print(f"python3 -m mazlay.common_mode: error: {error}", file=sys.stderr)
        return 1

    print(f"pm = {found.combined.pm:.3f}")
    print(f"ugf = {found.combined.ugf / 1e6:.4f}")
    print(f"held_pm = {found.held.pm:.3f}")
    print(f"inner_gain = {found.inner_gain:.4f}")
    print(f"step_overshoot = {step:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
