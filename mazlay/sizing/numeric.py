import math

# frequency search of a bandwidth, by count
SEARCH_HIGH = 1e11
SEARCH_STEPS = 400
BISECTIONS = 60

# bias solve, by count
ROOT_STEPS = 100
VOLTAGE_RESOLUTION = 1e-9


class ModelError(ValueError):
    """A model was given a value that it cannot take, or found no answer."""


def parallel(first: float, second: float) -> float:
    return first * second / (first + second)


def positive(owner: str, **values: float) -> None:
    for name, value in values.items():
        finite(owner, **{name: value})
        if value <= 0:
            raise ModelError(f"{owner}: {name} = {value!r} must be positive")


def not_negative(owner: str, **values: float) -> None:
    for name, value in values.items():
        finite(owner, **{name: value})
        if value < 0:
            raise ModelError(f"{owner}: {name} = {value!r} must not be negative")


def finite(owner: str, **values: float) -> None:
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{owner}: {name} = {value!r} is not a finite number")


def bandwidth(response, reference: float) -> float:
    """First frequency above the reference at which the magnitude is 3 dB below its value there."""
    target = abs(response(reference)) / math.sqrt(2)
    ratio = (SEARCH_HIGH / reference) ** (1 / SEARCH_STEPS)
    low = reference
    for _ in range(SEARCH_STEPS):
        high = low * ratio
        if abs(response(high)) <= target:
            break
        low = high
    else:
        raise ModelError(f"the response stays within 3 dB of its {reference:g} Hz value up to {SEARCH_HIGH:g} Hz")
    return geometric_bisection(lambda frequency: abs(response(frequency)) > target, low, high)


def geometric_bisection(below, low: float, high: float) -> float:
    """The edge between low, where below holds, and high, where it does not, halved on a log scale."""
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def root(function, low: float, high: float, what: str) -> float:
    """The one sign change of a monotonic function of a voltage between low and high, by regula falsi in the Illinois form."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no {what} between {low:.3f} V and {high:.3f} V")
    # a short step counts as settled only once both ends have moved, because
    # a steep convex function holds one end still while the steps shrink
    side, previous, moved = 0, math.inf, set()
    for _ in range(ROOT_STEPS):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if abs(middle - previous) < VOLTAGE_RESOLUTION and len(moved) == 2:
            return middle
        previous = middle
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
            moved.add(side)
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
            moved.add(side)
        if f_middle == 0:
            return middle
    raise ModelError(f"the {what} did not settle to {VOLTAGE_RESOLUTION} V in {ROOT_STEPS} steps")
