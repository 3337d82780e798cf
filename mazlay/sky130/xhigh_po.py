import math
import sys
from pathlib import Path

from . import kit_file
from ..units import Micron, Ohm, ParameterError, check_count, check_length, format_length, snap

# the prediction follows the combined library's card, which is the one that
# signoff simulates; the older card that the legacy library loads reads about
# 17 % higher

# card sky130_fd_pr__res_xhigh_po, typical corner
SHEET_RESISTANCE = 2000.0  # sw_sky130_fd_pr__res_xhigh_po_rs at the nominal resistor corner, ohm per square
LENGTH_OFFSET = 0.0592  # leff = l - 0.0592, um
WIDTH_OFFSET = 0.056  # weff = w - 0.056 + 2 * sw_polycd, um
CROWDING_SLOPE = 0.0672  # rhead0 and rbody0 take 0.0672 * max(0.69 - w, 0) off weff
CROWDING_WIDTH = 0.69
HEAD_NUMERATOR = 188.2  # rhead0 = 188.2 / (weff - crowding + 1.41), ohm um
HEAD_WIDTH_OFFSET = 1.41
HEAD_TEMPERATURE_COEFFICIENTS = (-4.3e-4, -1.3e-5)  # tc1 and tc2 of .model reshead
HEAD_NOMINAL_TEMPERATURE = 25.0  # tnom of .model reshead, C
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # w of sky130_fd_pr__res_xhigh_po_0p35 and its four siblings

# resistor corners, named as signoff's configurations name res; the ss and
# ff transistor corners move sw_polycd by 5.5e-9, which the card adds to a
# width in um, so the transistor corner leaves the segment alone
CORNERS = ("low", "nominal", "high")
SHEET_RESISTANCES = {"low": 1700.0, "nominal": SHEET_RESISTANCE, "high": 2300.0}  # sw_sky130_fd_pr__res_xhigh_po_rs, ohm per square
HEAD_FACTORS = {"low": 0.875, "nominal": 1.0, "high": 1.125}  # sw_poly_head_res
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_PARAMETER = "sw_poly_head_res"

# body drift
BODY_FIRST_COEFFICIENT = (-1.47e-3, -5e-7)  # tc1 of .model resbody = -1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs, per K
BODY_SECOND_COEFFICIENT = 2.7e-6  # tc2 of .model resbody, per K squared
BODY_NOMINAL_TEMPERATURE = 25.0  # tnom of .model resbody, C

# the typical corner sets sw_poly_head_res to 1 and sw_polycd and the
# mismatch switches to 0, so the process and mismatch terms drop out; ngspice
# applies the heads' temperature coefficients but not the body's, so the heads
# are taken at 27 C and the body as it stands
TEMPERATURE = 27.0
LENGTH_MIN = 0.06  # shortest grid length with a positive leff

# temperatures outside the span of the specifications' corners are refused,
# so that the quadratic drift is never taken beyond the points checked
TEMPERATURE_MIN = -40.0
TEMPERATURE_MAX = 125.0

CARDS = Path("libs.tech") / "combined"
CARD_FILES = {
    "model": CARDS / "continuous" / "models_resistors.spice",
    "widths": CARDS / "rescap" / "sky130_fd_pr__model__res.model.spice",
    "resistor corner": CARDS / "continuous" / "parameters_res_nom.spice",
    "low resistor corner": CARDS / "continuous" / "parameters_res_low.spice",
    "high resistor corner": CARDS / "continuous" / "parameters_res_high.spice",
    "transistor corner": CARDS / "continuous" / "parameters_fet_tt.spice",
    "library": CARDS / "sky130.lib.spice",
}


def card_path(part: str = "model") -> Path:
    """A file of the kit's combined library that the prediction rests on."""
    return kit_file(CARD_FILES, part)


def width_token(width: float) -> str:
    """The width as the kit's subcircuit names write it: 1.41 gives 1p41."""
    return format_length(width)


def check_width(owner: str, width) -> Micron:
    if isinstance(width, bool) or not isinstance(width, (int, float)) or width not in WIDTHS:
        listed = ", ".join(str(choice) for choice in WIDTHS)
        raise ParameterError(owner, "width", width, f"not one of the kit's widths {listed} um")
    return Micron(float(width))


def check_corner(owner: str, corner) -> str:
    if not isinstance(corner, str) or corner not in CORNERS:
        raise ParameterError(owner, "corner", corner, f"not one of the resistor corners {', '.join(CORNERS)}")
    return corner


def check_temperature(owner: str, temperature) -> float:
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)):
        raise ParameterError(owner, "temperature", temperature, "must be a temperature in C")
    if not math.isfinite(temperature):
        raise ParameterError(owner, "temperature", temperature, "must be a finite temperature in C")
    if temperature < TEMPERATURE_MIN:
        raise ParameterError(owner, "temperature", temperature, f"below the minimum of {TEMPERATURE_MIN} C")
    if temperature > TEMPERATURE_MAX:
        raise ParameterError(owner, "temperature", temperature, f"above the maximum of {TEMPERATURE_MAX} C")
    return float(temperature)


def check_drift(owner: str, drift) -> bool:
    if not isinstance(drift, bool):
        raise ParameterError(owner, "drift", drift, "must be True or False")
    return drift


def effective_width(width: Micron) -> Micron:
    return Micron(width - WIDTH_OFFSET - CROWDING_SLOPE * max(CROWDING_WIDTH - width, 0.0))


def body_temperature_coefficients(corner: str = "nominal") -> tuple[float, float]:
    """tc1 and tc2 of the body, the first of which follows the corner's sheet resistance."""
    check_corner("body_temperature_coefficients", corner)
    offset, slope = BODY_FIRST_COEFFICIENT
    return offset + slope * SHEET_RESISTANCES[corner], BODY_SECOND_COEFFICIENT


def head_resistance(width: Micron, *, corner: str = "nominal", temperature: float = TEMPERATURE) -> Ohm:
    """One of the two heads, which drift the same in ngspice as in silicon."""
    check_width("head_resistance", width)
    check_corner("head_resistance", corner)
    check_temperature("head_resistance", temperature)
    first, second = HEAD_TEMPERATURE_COEFFICIENTS
    rise = temperature - HEAD_NOMINAL_TEMPERATURE
    drift = 1 + first * rise + second * rise**2
    return Ohm(HEAD_NUMERATOR / (effective_width(width) + HEAD_WIDTH_OFFSET) * HEAD_FACTORS[corner] * drift)


def body_resistance(
    width: Micron, length: Micron, *, corner: str = "nominal", temperature: float = TEMPERATURE, drift: bool = False
) -> Ohm:
    """The body between the heads, as ngspice simulates it, or with `drift` as silicon shows it.

    ngspice leaves the body at its tnom value at every temperature, because
    the card writes it as an expression of its own voltage, and such a
    resistor takes no temperature coefficients from its model.
    """
    check_width("body_resistance", width)
    check_length("body_resistance", "length", length, LENGTH_MIN, math.inf)
    check_corner("body_resistance", corner)
    check_temperature("body_resistance", temperature)
    check_drift("body_resistance", drift)
    body = SHEET_RESISTANCES[corner] * (length - LENGTH_OFFSET) / effective_width(width)
    if drift:
        first, second = body_temperature_coefficients(corner)
        rise = temperature - BODY_NOMINAL_TEMPERATURE
        body *= 1 + first * rise + second * rise**2
    return Ohm(body)


def segment_resistance(
    width: Micron, length: Micron, *, corner: str = "nominal", temperature: float = TEMPERATURE, drift: bool = False
) -> Ohm:
    """One kit instance of body length `length`, its small-signal value at zero bias.

    The card multiplies the body by a voltage coefficient of its own voltage
    and one of the substrate's, both 1 at zero bias, so the value holds for a
    small current with B at the resistor's potential.
    """
    check_width("segment_resistance", width)
    check_length("segment_resistance", "length", length, LENGTH_MIN, math.inf)
    check_corner("segment_resistance", corner)
    check_temperature("segment_resistance", temperature)
    check_drift("segment_resistance", drift)
    heads = 2 * head_resistance(width, corner=corner, temperature=temperature)
    return Ohm(heads + body_resistance(width, length, corner=corner, temperature=temperature, drift=drift))


def string_resistance(
    width: Micron,
    length: Micron,
    segments: int,
    *,
    corner: str = "nominal",
    temperature: float = TEMPERATURE,
    drift: bool = False,
) -> Ohm:
    """Segments in series; the metal that joins them is neglected."""
    check_width("string_resistance", width)
    check_length("string_resistance", "length", length, LENGTH_MIN, math.inf)
    check_count("string_resistance", "segments", segments, 1, sys.maxsize)
    check_corner("string_resistance", corner)
    check_temperature("string_resistance", temperature)
    check_drift("string_resistance", drift)
    return Ohm(segments * segment_resistance(width, length, corner=corner, temperature=temperature, drift=drift))


def body_fraction(width: Micron, length: Micron, *, corner: str = "nominal", temperature: float = TEMPERATURE) -> float:
    """The body's part of a segment, which is the part that ngspice leaves without thermal noise."""
    check_width("body_fraction", width)
    check_length("body_fraction", "length", length, LENGTH_MIN, math.inf)
    check_corner("body_fraction", corner)
    check_temperature("body_fraction", temperature)
    body = body_resistance(width, length, corner=corner, temperature=temperature)
    return body / segment_resistance(width, length, corner=corner, temperature=temperature)


def segment_length(width: Micron, resistance: Ohm, *, shortest: Micron, longest: Micron) -> Micron:
    """The grid length whose nominal segment at 27 C comes nearest to `resistance`.

    The caller passes the string's length limits, because the module that
    holds them imports this one.
    """
    owner = "segment_length"
    check_width(owner, width)
    check_length(owner, "shortest", shortest, LENGTH_MIN, math.inf)
    check_length(owner, "longest", longest, shortest, math.inf)
    if isinstance(resistance, bool) or not isinstance(resistance, (int, float)):
        raise ParameterError(owner, "resistance", resistance, "must be a resistance in ohm")
    if not math.isfinite(resistance) or resistance <= 0:
        raise ParameterError(owner, "resistance", resistance, "must be a positive finite resistance in ohm")

    least = segment_resistance(width, shortest)
    if resistance < least:
        raise ParameterError(owner, "resistance", resistance, f"below the {least:.2f} ohm of the shortest body, {shortest} um")
    greatest = segment_resistance(width, longest)
    if resistance > greatest:
        raise ParameterError(owner, "resistance", resistance, f"above the {greatest:.2f} ohm of the longest body, {longest} um")

    # the segment rises linearly with length, so the nearest grid length gives the nearest value
    body = resistance - 2 * head_resistance(width)
    return snap(LENGTH_OFFSET + body * effective_width(width) / SHEET_RESISTANCE)
