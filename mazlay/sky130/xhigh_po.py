import math
import sys
from pathlib import Path

from . import KitError, kit_root
from ..units import Micron, Ohm, ParameterError, check_count, check_length, format_length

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

# the typical corner sets sw_poly_head_res to 1 and sw_polycd and the
# mismatch switches to 0, so the process and mismatch terms drop out; ngspice
# applies the heads' temperature coefficients but not the body's, so the heads
# are taken at 27 C and the body as it stands
TEMPERATURE = 27.0
LENGTH_MIN = 0.06  # shortest grid length with a positive leff

CARDS = Path("libs.tech") / "combined"
CARD_FILES = {
    "model": CARDS / "continuous" / "models_resistors.spice",
    "widths": CARDS / "rescap" / "sky130_fd_pr__model__res.model.spice",
    "resistor corner": CARDS / "continuous" / "parameters_res_nom.spice",
    "transistor corner": CARDS / "continuous" / "parameters_fet_tt.spice",
    "library": CARDS / "sky130.lib.spice",
}


def card_path(part: str = "model") -> Path:
    """A file of the kit's combined library that the prediction rests on."""
    if part not in CARD_FILES:
        raise ValueError(f"no card file {part!r}, only {', '.join(CARD_FILES)}")
    path = kit_root() / CARD_FILES[part]
    if not path.is_file():
        raise KitError(f"the kit has no model file {path}")
    return path


def width_token(width: float) -> str:
    """The width as the kit's subcircuit names write it: 1.41 gives 1p41."""
    return format_length(width)


def check_width(owner: str, width) -> Micron:
    if isinstance(width, bool) or not isinstance(width, (int, float)) or width not in WIDTHS:
        listed = ", ".join(str(choice) for choice in WIDTHS)
        raise ParameterError(owner, "width", width, f"not one of the kit's widths {listed} um")
    return Micron(float(width))


def effective_width(width: Micron) -> Micron:
    return Micron(width - WIDTH_OFFSET - CROWDING_SLOPE * max(CROWDING_WIDTH - width, 0.0))


def head_resistance(width: Micron) -> Ohm:
    """One of the two heads, at 27 C."""
    check_width("head_resistance", width)
    first, second = HEAD_TEMPERATURE_COEFFICIENTS
    rise = TEMPERATURE - HEAD_NOMINAL_TEMPERATURE
    return Ohm(HEAD_NUMERATOR / (effective_width(width) + HEAD_WIDTH_OFFSET) * (1 + first * rise + second * rise**2))


def body_resistance(width: Micron, length: Micron) -> Ohm:
    check_width("body_resistance", width)
    check_length("body_resistance", "length", length, LENGTH_MIN, math.inf)
    return Ohm(SHEET_RESISTANCE * (length - LENGTH_OFFSET) / effective_width(width))


def segment_resistance(width: Micron, length: Micron) -> Ohm:
    """One kit instance of body length `length`, its small-signal value at zero bias.

    The card multiplies the body by a voltage coefficient of its own voltage
    and one of the substrate's, both 1 at zero bias, so the value holds for a
    small current with B at the resistor's potential.
    """
    check_width("segment_resistance", width)
    check_length("segment_resistance", "length", length, LENGTH_MIN, math.inf)
    return Ohm(2 * head_resistance(width) + body_resistance(width, length))


def string_resistance(width: Micron, length: Micron, segments: int) -> Ohm:
    """Segments in series; the metal that joins them is neglected."""
    check_width("string_resistance", width)
    check_length("string_resistance", "length", length, LENGTH_MIN, math.inf)
    check_count("string_resistance", "segments", segments, 1, sys.maxsize)
    return Ohm(segments * segment_resistance(width, length))


def body_fraction(width: Micron, length: Micron) -> float:
    """The body's part of a segment, which is the part that ngspice leaves without thermal noise."""
    check_width("body_fraction", width)
    check_length("body_fraction", "length", length, LENGTH_MIN, math.inf)
    return body_resistance(width, length) / segment_resistance(width, length)
