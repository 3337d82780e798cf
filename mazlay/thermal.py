import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
TOLERANCE = 0.05


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} is not a positive finite number")
    return float(value)


def current_density(resistance: float, celsius: float) -> float:
    """The thermal noise current of a resistor, 4kT/R under the root, in A per root hertz."""
    resistance = _positive("resistance", resistance)
    kelvin = _positive("temperature in kelvin", celsius + ZERO_CELSIUS)
    return math.sqrt(4 * BOLTZMANN * kelvin / resistance)


def restored(density: float, resistance: float, celsius: float, tolerance: float = TOLERANCE) -> bool:
    """Whether a simulated noise current density lies within `tolerance` of a resistor's thermal noise."""
    density = _positive("noise density", density)
    tolerance = _positive("tolerance", tolerance)
    return abs(density / current_density(resistance, celsius) - 1) <= tolerance
