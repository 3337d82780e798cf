import math
import re
from pathlib import Path

import pytest

from mazlay import ngspice
from mazlay.ngspice import SimulationError
from mazlay.primitives.resistor import LENGTH_MAX, LENGTH_MIN
from mazlay.sky130 import KitError, kit_root
from mazlay.sky130.xhigh_po import (
    BODY_FIRST_COEFFICIENT,
    BODY_NOMINAL_TEMPERATURE,
    BODY_SECOND_COEFFICIENT,
    CARDS,
    CORNERS,
    CROWDING_SLOPE,
    CROWDING_WIDTH,
    HEAD_FACTORS,
    HEAD_NOMINAL_TEMPERATURE,
    HEAD_NUMERATOR,
    HEAD_TEMPERATURE_COEFFICIENTS,
    HEAD_WIDTH_OFFSET,
    LENGTH_OFFSET,
    SHEET_RESISTANCE,
    SHEET_RESISTANCES,
    WIDTH_OFFSET,
    WIDTHS,
    body_fraction,
    body_resistance,
    body_temperature_coefficients,
    card_path,
    head_resistance,
    segment_length,
    segment_resistance,
    string_resistance,
    width_token,
)
from mazlay.units import ParameterError, parse_length
from refusals import assert_names

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "primitives" / "resistor.sp"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")


def read_card(path: Path) -> str:
    if not path.is_file():
        pytest.fail(f"no kit file {path}")
    return path.read_text()


def statements(text: str) -> list[str]:
    """Card lines without comments, with continuation lines joined."""
    joined: list[str] = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text: str, name: str) -> str:
    match = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text)
    if not match:
        pytest.fail(f"the card file defines no subcircuit {name}")
    return match[0]


def parameters(text: str, card: str = ".param") -> dict[str, str]:
    found = {}
    for statement in statements(text):
        if statement.lower().startswith(card):
            found.update((name.lower(), value) for name, value in PAIR.findall(statement[len(card) :]))
    return found


def parameter(text: str, name: str, where: str, card: str = ".param") -> str:
    found = parameters(text, card)
    if name.lower() not in found:
        pytest.fail(f"{where} sets no parameter {name}")
    return found[name.lower()]


def numbers(expression: str, form: str) -> tuple[float, ...]:
    """The numbers that stand where the form has a #, in an expression that is the form otherwise."""
    pattern = "".join(f"({NUMBER})" if part == "#" else re.escape(part) for part in re.split("(#)", form))
    match = re.fullmatch(pattern, expression.replace(" ", ""))
    if not match:
        pytest.fail(f"{expression} is not of the form {form}")
    return tuple(float(value) for value in match.groups())


def nominal(expression: str) -> float:
    """A corner parameter {a+corner_factor*b} at corner_factor = 1."""
    return sum(numbers(expression, "{#+corner_factor*#}"))


def figure(values: dict[str, float], name: str) -> float:
    if name not in values or not math.isfinite(values[name]):
        pytest.fail(f"ngspice printed no figure {name}")
    return values[name]


def kit_library() -> Path:
    """The combined library, which signoff simulates."""
    return card_path("library")


# constants against the kit's card
@pytest.fixture(scope="module")
def card() -> str:
    return subcircuit(read_card(card_path("model")), "sky130_fd_pr__res_xhigh_po")


def test_sheet_resistance_is_the_nominal_corners():
    corner = read_card(card_path("resistor corner"))
    assert nominal(parameter(corner, "sw_sky130_fd_pr__res_xhigh_po_rs", "the nominal resistor corner")) == SHEET_RESISTANCE


def test_effective_length_and_width(card):
    assert numbers(parameter(card, "leff", "the card"), "{l-#}") == (LENGTH_OFFSET,)
    assert numbers(parameter(card, "weff", "the card"), "{w-#+2*sw_polycd}") == (WIDTH_OFFSET,)


def test_head_is_the_cards(card):
    form = "{#/(weff-#*max(#-w,0)+#)}"
    assert numbers(parameter(card, "rhead0", "the card"), form) == (HEAD_NUMERATOR, CROWDING_SLOPE, CROWDING_WIDTH, HEAD_WIDTH_OFFSET)


def test_body_is_the_cards(card):
    form = "{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-#*max(#-w,0))}"
    assert numbers(parameter(card, "rbody0", "the card"), form) == (CROWDING_SLOPE, CROWDING_WIDTH)


def test_head_temperature_coefficients(card):
    model = ".model reshead r"
    first = float(parameter(card, "tc1", "reshead", model))
    second = float(parameter(card, "tc2", "reshead", model))
    assert (first, second) == HEAD_TEMPERATURE_COEFFICIENTS
    assert float(parameter(card, "tnom", "reshead", model)) == HEAD_NOMINAL_TEMPERATURE


def test_card_puts_two_heads_around_the_body(card):
    resistors = [statement.split()[:4] for statement in statements(card) if statement.lower().startswith("r")]
    assert resistors == [["rend1", "r0", "t1", "reshead"], ["rend2", "t2", "r1", "reshead"], ["rbody", "t1", "t2", "resbody"]]
    found = parameters(card)
    assert found["rhead"].replace(" ", "").startswith("{rhead0*sw_poly_head_res*(1+")
    assert found["rbody"].replace(" ", "").startswith("{rbody0*(1+")
    assert "MC_MM_SWITCH" in found["rhead"] and "MC_MM_SWITCH" in found["rbody"]


def test_typical_corner_leaves_out_process_and_mismatch_terms():
    library = read_card(kit_library())
    typical = library[library.index("\n.lib tt\n") : library.index("\n.endl", library.index("\n.lib tt\n"))]
    for name, value in (("corner_factor", 1), ("mc_mm_switch", 0), ("mc_pr_switch", 0)):
        assert float(parameter(typical, name, "the typical corner")) == value
    assert "continuous/parameters_res_nom.spice" in typical
    assert "continuous/parameters_fet_tt.spice" in typical
    resistor = read_card(card_path("resistor corner"))
    assert nominal(parameter(resistor, "sw_poly_head_res", "the nominal resistor corner")) == 1
    transistor = read_card(card_path("transistor corner"))
    assert nominal(parameter(transistor, "sw_polycd", "the typical transistor corner")) == 0


@pytest.mark.parametrize("width", WIDTHS)
def test_width_subcircuit(width):
    name = f"sky130_fd_pr__res_xhigh_po_{width_token(width)}"
    block = subcircuit(read_card(card_path("widths")), name)
    calls = [statement for statement in statements(block) if statement.lower().startswith("x")]
    assert len(calls) == 1 and calls[0].split()[4] == "sky130_fd_pr__res_xhigh_po"
    assert float(dict(PAIR.findall(calls[0]))["w"]) == width
    assert "l=l" in calls[0].replace(" ", "")


def test_widths_are_the_kits():
    text = read_card(card_path("widths"))
    tokens = set(re.findall(r"(?m)^\.subckt\s+sky130_fd_pr__res_xhigh_po_(\w+)\s", text))
    assert tokens == {width_token(width) for width in WIDTHS}


# resistor corners against the kit's card
@pytest.mark.parametrize("corner, part", [("low", "low resistor corner"), ("nominal", "resistor corner"), ("high", "high resistor corner")])
def test_corner_constants_are_the_cards(corner, part):
    text = read_card(card_path(part))
    where = f"the {corner} resistor corner"
    assert nominal(parameter(text, "sw_sky130_fd_pr__res_xhigh_po_rs", where)) == SHEET_RESISTANCES[corner]
    assert nominal(parameter(text, "sw_poly_head_res", where)) == HEAD_FACTORS[corner]


def test_corners_move_body_and_heads_apart():
    assert SHEET_RESISTANCES["low"] / SHEET_RESISTANCE == pytest.approx(0.85, rel=1e-12)
    assert SHEET_RESISTANCES["high"] / SHEET_RESISTANCE == pytest.approx(1.15, rel=1e-12)
    assert (HEAD_FACTORS["low"], HEAD_FACTORS["high"]) == (0.875, 1.125)


def test_body_temperature_coefficients_are_the_cards(card):
    model = ".model resbody r"
    offset, slope = BODY_FIRST_COEFFICIENT
    assert numbers(parameter(card, "tc1", "resbody", model), "{#-#*sw_sky130_fd_pr__res_xhigh_po_rs}") == (offset, -slope)
    assert float(parameter(card, "tc2", "resbody", model)) == BODY_SECOND_COEFFICIENT
    assert float(parameter(card, "tnom", "resbody", model)) == BODY_NOMINAL_TEMPERATURE


@pytest.mark.parametrize("corner, first", [("low", -2.32e-3), ("nominal", -2.47e-3), ("high", -2.62e-3)])
def test_body_coefficient_follows_the_sheet(corner, first):
    assert body_temperature_coefficients(corner) == pytest.approx((first, 2.7e-6), rel=1e-9)


@pytest.mark.parametrize("rescap", ["res_low__cap_low", "res_typical__cap_typical", "res_high__cap_high"])
def test_rescap_files_leave_the_card_alone(card, rescap):
    switches = {name.lower() for name in re.findall(r"\bsw_\w+", card)}
    folder = kit_root() / CARDS / "rescap"
    for suffix in ("", "__lin"):
        assert not switches & set(parameters(read_card(folder / f"{rescap}{suffix}.spice")))
    includes = re.findall(r'(?m)^\.include\s+"([^"]+)"', read_card(folder / f"{rescap}.spice"))
    assert includes == [card_path("widths").name]


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_transistor_corners_leave_the_width_alone(process):
    text = read_card(kit_root() / CARDS / "continuous" / f"parameters_fet_{process}.spice")
    shift = 2 * nominal(parameter(text, "sw_polycd", f"the {process} transistor corner"))
    assert abs(shift) < 1e-6 * min(WIDTHS)


# a missing or garbled card
def test_missing_card_file(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no kit file"):
        read_card(tmp_path / "models_resistors.spice")


def test_missing_subcircuit():
    with pytest.raises(pytest.fail.Exception, match="no subcircuit sky130_fd_pr__res_xhigh_po"):
        subcircuit(".subckt sky130_fd_pr__res_high_po r0 r1 b\n.ends sky130_fd_pr__res_high_po\n", "sky130_fd_pr__res_xhigh_po")


def test_missing_card_parameter():
    with pytest.raises(pytest.fail.Exception, match="sets no parameter rhead0"):
        parameter(".param leff = {l-0.0592}\n+ weff = {w-0.056+2*sw_polycd}\n", "rhead0", "the card")


def test_parameter_in_a_comment_is_missing():
    with pytest.raises(pytest.fail.Exception, match="sets no parameter leff"):
        parameter("* .param leff = {l-0.0592}\n.param w = 1\n", "leff", "the card")


def test_parameter_after_an_inline_comment():
    text = ".param leff = {l-0.0592}\n+ sub1 = 1.2 ;  y-axis offset\n+ weff = {w-0.056+2*sw_polycd}\n"
    assert parameter(text, "sub1", "the card") == "1.2"
    assert parameter(text, "weff", "the card") == "{w-0.056+2*sw_polycd}"


@pytest.mark.parametrize(
    "expression, form",
    [
        ("{188.2/(weff+1.41)}", "{#/(weff-#*max(#-w,0)+#)}"),
        ("{188.2/(weff-0.0672*max(0.69-w,0))}", "{#/(weff-#*max(#-w,0)+#)}"),
        ("{l+0.0592}", "{l-#}"),
        ("{2000.0+corner_factor*}", "{#+corner_factor*#}"),
        ("2000.0", "{#+corner_factor*#}"),
    ],
)
def test_garbled_expression(expression, form):
    with pytest.raises(pytest.fail.Exception, match="not of the form"):
        numbers(expression, form)


def test_expression_with_spaces():
    assert numbers("{ 188.2 / (weff - 0.0672*max(0.69-w,0) + 1.41) }", "{#/(weff-#*max(#-w,0)+#)}") == (188.2, 0.0672, 0.69, 1.41)


# hand calculation at R1's point
def test_segment_by_hand():
    effective = 1.41 - 0.056  # 1.354 um, no crowding above 0.69 um
    head = 188.2 / (effective + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 2**2)  # 68.028 ohm at 27 C
    body = 2000.0 * (0.68 - 0.0592) / effective  # 916.99 ohm
    assert head == pytest.approx(68.028, abs=0.001)
    assert body == pytest.approx(916.99, abs=0.01)
    assert head_resistance(1.41) == pytest.approx(68.028, rel=0.01)
    assert body_resistance(1.41, 0.68) == pytest.approx(916.99, rel=0.01)
    assert segment_resistance(1.41, 0.68) == pytest.approx(1053.04, rel=0.01)
    assert string_resistance(1.41, 0.68, 10) == pytest.approx(10530.4, rel=0.01)
    assert body_fraction(1.41, 0.68) == pytest.approx(916.99 / 1053.04, rel=0.01)


def test_crowding_below_0p69():
    assert body_resistance(0.35, 2.5) == pytest.approx(2000.0 * (2.5 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34), rel=1e-12)
    assert body_resistance(0.69, 2.5) == pytest.approx(2000.0 * (2.5 - 0.0592) / (0.69 - 0.056), rel=1e-12)


def test_string_is_segments_in_series():
    assert string_resistance(0.69, 2.5, 3) == pytest.approx(3 * segment_resistance(0.69, 2.5), rel=1e-12)


def test_segment_by_hand_at_the_low_corner_hot():
    effective = 1.41 - 0.056
    head = 188.2 / (effective + 1.41) * 0.875 * (1 - 4.3e-4 * 100 - 1.3e-5 * 100**2)  # 49.271 ohm at 125 C
    body = 1700.0 * (0.68 - 0.0592) / effective  # 779.44 ohm, at every temperature in ngspice
    first = -1.47e-3 - 5e-7 * 1700.0  # -2.32e-3 per K
    drifted = body * (1 + first * 100 + 2.7e-6 * 100**2)  # 619.65 ohm
    assert head == pytest.approx(49.271, abs=0.001)
    assert body == pytest.approx(779.44, abs=0.01)
    assert drifted == pytest.approx(619.65, abs=0.01)
    assert head_resistance(1.41, corner="low", temperature=125) == pytest.approx(49.271, rel=1e-4)
    assert segment_resistance(1.41, 0.68, corner="low", temperature=125) == pytest.approx(877.98, rel=1e-4)
    assert segment_resistance(1.41, 0.68, corner="low", temperature=125, drift=True) == pytest.approx(718.20, rel=1e-4)


def test_drift_vanishes_at_the_bodys_tnom():
    for corner in CORNERS:
        still = body_resistance(1.41, 0.68, corner=corner, temperature=25)
        assert body_resistance(1.41, 0.68, corner=corner, temperature=25, drift=True) == pytest.approx(still, rel=1e-12)


def test_body_without_drift_ignores_temperature():
    values = {body_resistance(0.35, 2.5, corner="high", temperature=temperature) for temperature in (-40, 27, 125)}
    assert len(values) == 1


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_corners_in_order(temperature):
    for drift in (False, True):
        low, typical, high = (segment_resistance(1.41, 0.68, corner=corner, temperature=temperature, drift=drift) for corner in CORNERS)
        assert low < typical < high


def test_string_at_a_corner_is_segments_in_series():
    options = {"corner": "high", "temperature": -40.0, "drift": True}
    assert string_resistance(1.41, 0.68, 10, **options) == pytest.approx(10 * segment_resistance(1.41, 0.68, **options), rel=1e-12)


def test_body_fraction_at_a_corner():
    fraction = body_fraction(1.41, 0.68, corner="low", temperature=125)
    assert fraction == pytest.approx(779.44 / 877.98, rel=1e-4)


# ngspice at the typical corner
POINTS = {"wide": (1.41, 0.575), "narrow": (0.35, 2.5)}


def segment_deck(library: Path, title: str = "one res_xhigh_po segment at two widths") -> str:
    lines = [title, f'.lib "{library}" tt', ".options seed=1", ".temp 27"]
    for name, (width, length) in POINTS.items():
        lines += [f"I{name} 0 {name} 1u", f"X{name} {name} 0 0 sky130_fd_pr__res_xhigh_po_{width_token(width)} L={length}"]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let {name}_ohm = v({name}) / 1u" for name in POINTS]
    lines += [f"print {name}_ohm" for name in POINTS]
    return "\n".join([*lines, ".endc", ".end", ""])


def test_segment_against_ngspice(tmp_path):
    values = ngspice.run(segment_deck(kit_library()), tmp_path)
    for name, (width, length) in POINTS.items():
        assert figure(values, f"{name}_ohm") == pytest.approx(segment_resistance(width, length), rel=0.005)


def test_segment_deck_titled_with_the_word_error(tmp_path):
    values = ngspice.run(segment_deck(kit_library(), title="error budget of one res_xhigh_po segment"), tmp_path)
    for name, (width, length) in POINTS.items():
        assert figure(values, f"{name}_ohm") == pytest.approx(segment_resistance(width, length), rel=0.005)


def test_segment_deck_printing_a_missing_vector(tmp_path):
    deck = segment_deck(kit_library()).replace("\n.endc\n", "\nprint middle_ohm\n.endc\n")
    with pytest.raises(SimulationError, match="vector middle_ohm is not available"):
        ngspice.run(deck, tmp_path)


@pytest.mark.xfail(
    strict=True,
    reason="the legacy library in libs.tech/ngspice loads the libs.ref card, which gives 1048.0 ohm where the combined "
    "library that signoff simulates gives 897.9 ohm at 1.41 um by 0.575 um",
)
def test_segment_against_the_legacy_library(tmp_path):
    legacy = kit_root() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    values = ngspice.run(segment_deck(legacy), tmp_path)
    for name, (width, length) in POINTS.items():
        assert figure(values, f"{name}_ohm") == pytest.approx(segment_resistance(width, length), rel=0.005)


def test_figure_missing():
    with pytest.raises(pytest.fail.Exception, match="no figure error"):
        figure({"resistance": 8979.5}, "error")
    with pytest.raises(pytest.fail.Exception, match="no figure error"):
        figure({"error": math.nan}, "error")


# the body's voltage coefficient
def voltage_factor(card: str, width: float, length: float, volts: float) -> float:
    """The card's factor on the body's resistance at a voltage across the body, with the substrate term left at its zero-bias value."""
    bp2, bq2, bp22, bp23 = (float(parameter(card, name, "the card")) for name in ("bp2", "bq2", "bp22", "bp23"))
    leff = length - LENGTH_OFFSET
    efac = 1 / leff * (1 + bp22 / width + bp23 * min(0.2, leff - 0.5) * math.log(leff / width))
    return 1 - bp2 + bp2 * math.sqrt(1 + (bq2 * volts * efac) ** 2)


@pytest.mark.parametrize("length, volts", [(0.675, 5.75), (3.34, 25.8)])
def test_body_resistance_turns_negative_by_hand(card, length, volts):
    assert voltage_factor(card, 1.41, length, volts - 0.05) > 0
    assert voltage_factor(card, 1.41, length, volts + 0.05) < 0


def test_body_resistance_falls_with_its_voltage_in_ngspice(card, tmp_path):
    lines = ["one of R1's segments at 1 mA and at 20 mA", ngspice.model_lines("tt"), ".options seed=1", ".temp 27"]
    lines += ["I1 0 t0 1m", "X1 t0 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=0.675"]
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for label, current in (("low", "1m"), ("high", "20m")):
        lines += [f"alter I1 dc = {current}", "op", f"let {label}_volts = v(x1.x0.t1) - v(x1.x0.t2)", f"print {label}_volts"]
    values = ngspice.run("\n".join([*lines, ".endc", ".end", ""]), tmp_path)
    low, high = figure(values, "low_volts"), figure(values, "high_volts")
    simulated = (high / 20e-3) / (low / 1e-3)
    assert simulated == pytest.approx(voltage_factor(card, 1.41, 0.675, high) / voltage_factor(card, 1.41, 0.675, low), rel=0.01)
    assert simulated < 0.3


# ngspice at the resistor corners
def corner_deck(corner: str, temperature: float) -> str:
    """One segment of R1 under the model lines of a resistor corner, with typical transistors."""
    lines = [f"one res_xhigh_po segment at the {corner} resistor corner, {temperature:g} C", ngspice.model_lines("tt", corner)]
    lines += [".options seed=1", f".temp {temperature:g}"]
    lines += ["I1 0 t0 1u", "X1 t0 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=0.68"]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", "let segment_ohm = v(t0) / 1u", "print segment_ohm"]
    return "\n".join([*lines, ".endc", ".end", ""])


@pytest.mark.parametrize("corner, temperature", [("low", 125.0), ("high", -40.0)])
def test_corner_segment_against_ngspice(tmp_path, corner, temperature):
    value = figure(ngspice.run(corner_deck(corner, temperature), tmp_path), "segment_ohm")
    assert value == pytest.approx(segment_resistance(1.41, 0.68, corner=corner, temperature=temperature), rel=0.005)

    # the body keeps its value in ngspice, about 18 % off the drifted one here
    drifted = segment_resistance(1.41, 0.68, corner=corner, temperature=temperature, drift=True)
    assert value != pytest.approx(drifted, rel=0.1)


# the inverse
STRING_LIMITS = {"shortest": LENGTH_MIN, "longest": LENGTH_MAX}


def test_length_round_trip():
    assert segment_length(1.41, segment_resistance(1.41, 0.68), **STRING_LIMITS) == 0.68


@pytest.mark.parametrize("width", WIDTHS)
@pytest.mark.parametrize("length", [LENGTH_MIN, 0.68, 2.505, 37.005, LENGTH_MAX])
def test_length_round_trip_every_width(width, length):
    assert segment_length(width, segment_resistance(width, length), **STRING_LIMITS) == length


@pytest.mark.parametrize("share, length", [(-0.6, 0.675), (-0.4, 0.68), (0.4, 0.68), (0.6, 0.685)])
def test_length_nearest(share, length):
    step = segment_resistance(1.41, 0.685) - segment_resistance(1.41, 0.68)
    assert segment_length(1.41, segment_resistance(1.41, 0.68) + share * step, **STRING_LIMITS) == length


@pytest.mark.parametrize(
    "resistance, bound",
    [
        (801.92, "below the 801.93 ohm of the shortest body, 0.51 um"),
        (147759.11, "above the 147759.10 ohm of the longest body, 100.0 um"),
        (0, "positive finite resistance"),
        (-1053.0, "positive finite resistance"),
        (math.nan, "positive finite resistance"),
        (math.inf, "positive finite resistance"),
        ("1053", "resistance in ohm"),
        (True, "resistance in ohm"),
        (None, "resistance in ohm"),
    ],
)
def test_length_refused(resistance, bound):
    with pytest.raises(ParameterError) as caught:
        segment_length(1.41, resistance, **STRING_LIMITS)
    assert_names(caught.value, "segment_length", "resistance", resistance, bound)


@pytest.mark.parametrize(
    "limits, field, bound",
    [
        ({"shortest": 0.055, "longest": 100.0}, "shortest", "below the minimum of 0.06 um"),
        ({"shortest": 0.5125, "longest": 100.0}, "shortest", "off the 5 nm grid"),
        ({"shortest": 0.68, "longest": 0.675}, "longest", "below the minimum of 0.68 um"),
        ({"shortest": 0.51, "longest": math.inf}, "longest", "finite"),
    ],
)
def test_length_limits_refused(limits, field, bound):
    with pytest.raises(ParameterError) as caught:
        segment_length(1.41, 1053.0, **limits)
    assert_names(caught.value, "segment_length", field, limits[field], bound)


def test_length_of_a_width_not_in_the_kit():
    with pytest.raises(ParameterError) as caught:
        segment_length(1.4, 1053.0, **STRING_LIMITS)
    assert_names(caught.value, "segment_length", "width", 1.4, "not one of the kit's widths")


# the bench's prediction
def deck_prediction(text: str) -> tuple[float, tuple[float, float, int]]:
    value = re.search(rf"(?m)^\.param\s+predicted\s*=\s*({NUMBER})\s*$", text)
    cell = re.search(r"(?m)^XDUT\s.*\srstring_w(\w+?)_l(\w+?)_s(\d+)\s*$", text)
    if not value or not cell:
        pytest.fail("the deck holds no .param predicted or no XDUT of a string")
    return float(value[1]), (parse_length(cell[1]), parse_length(cell[2]), int(cell[3]))


def test_bench_holds_the_prediction():
    predicted, (width, length, segments) = deck_prediction(BENCH.read_text())
    assert (width, length, segments) == (1.41, 0.68, 10)
    assert predicted == pytest.approx(string_resistance(width, length, segments), rel=1e-4)


def test_bench_prediction_just_past_the_tolerance():
    predicted = string_resistance(1.41, 0.68, 10)
    text = f".param predicted = {predicted * 1.00011:.3f}\nXDUT t0 0 0 rstring_w1p41_l0p68_s10\n"
    value, point = deck_prediction(text)
    assert value != pytest.approx(string_resistance(*point), rel=1e-4)


def test_bench_without_prediction():
    with pytest.raises(pytest.fail.Exception, match="no .param predicted"):
        deck_prediction("XDUT t0 0 0 rstring_w1p41_l0p68_s10\n")


# refusals
@pytest.mark.parametrize("width", [1.4, 1.42, 0.7, 5.74, 0, -1.41, math.nan, "1.41", True, None])
def test_width_not_in_the_kit(width):
    with pytest.raises(ParameterError) as caught:
        segment_resistance(width, 0.575)
    assert_names(caught.value, "segment_resistance", "width", width, "not one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um")


@pytest.mark.parametrize("width", WIDTHS)
def test_every_kit_width(width):
    assert segment_resistance(width, 0.06) > 2 * head_resistance(width)


@pytest.mark.parametrize(
    "length, bound",
    [(0.055, "minimum of 0.06 um"), (0, "minimum of 0.06 um"), (0.5775, "off the 5 nm grid"), (math.nan, "finite"), ("0.575", "length in um")],
)
def test_length_refused(length, bound):
    with pytest.raises(ParameterError) as caught:
        string_resistance(1.41, length, 10)
    assert_names(caught.value, "string_resistance", "length", length, bound)


@pytest.mark.parametrize("segments, bound", [(0, "minimum of 1"), (-1, "minimum of 1"), (2.0, "whole number"), (True, "whole number")])
def test_segments_refused(segments, bound):
    with pytest.raises(ParameterError) as caught:
        string_resistance(1.41, 0.575, segments)
    assert_names(caught.value, "string_resistance", "segments", segments, bound)


def test_one_segment():
    assert string_resistance(1.41, 0.575, 1) == segment_resistance(1.41, 0.575)


@pytest.mark.parametrize(
    "function, arguments",
    [
        (head_resistance, (1.41,)),
        (body_resistance, (1.41, 0.68)),
        (segment_resistance, (1.41, 0.68)),
        (string_resistance, (1.41, 0.68, 10)),
        (body_fraction, (1.41, 0.68)),
    ],
)
def test_corner_that_does_not_exist(function, arguments):
    with pytest.raises(ParameterError) as caught:
        function(*arguments, corner="medium")
    assert_names(caught.value, function.__name__, "corner", "medium", "not one of the resistor corners low, nominal, high")


@pytest.mark.parametrize("corner", ["Low", "typical", "", None, 1])
def test_corner_garbled(corner):
    with pytest.raises(ParameterError) as caught:
        segment_resistance(1.41, 0.68, corner=corner)
    assert_names(caught.value, "segment_resistance", "corner", corner, "not one of the resistor corners")


def test_body_coefficients_of_a_corner_that_does_not_exist():
    with pytest.raises(ParameterError) as caught:
        body_temperature_coefficients("medium")
    assert_names(caught.value, "body_temperature_coefficients", "corner", "medium", "not one of the resistor corners")


@pytest.mark.parametrize(
    "temperature, bound",
    [
        (-40.01, "below the minimum of -40.0 C"),
        (125.01, "above the maximum of 125.0 C"),
        (math.nan, "finite temperature"),
        (-math.inf, "finite temperature"),
        ("27", "temperature in C"),
        (True, "temperature in C"),
        (None, "temperature in C"),
    ],
)
def test_temperature_refused(temperature, bound):
    with pytest.raises(ParameterError) as caught:
        string_resistance(1.41, 0.68, 10, temperature=temperature)
    assert_names(caught.value, "string_resistance", "temperature", temperature, bound)


@pytest.mark.parametrize("temperature", [-40, 125])
def test_temperature_at_the_limits(temperature):
    assert segment_resistance(1.41, 0.68, temperature=temperature, drift=True) > 0


@pytest.mark.parametrize("drift", [1, 0, "yes", None])
def test_drift_refused(drift):
    with pytest.raises(ParameterError) as caught:
        body_resistance(1.41, 0.68, drift=drift)
    assert_names(caught.value, "body_resistance", "drift", drift, "must be True or False")


# a missing kit
def test_card_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        card_path()


def test_card_under_a_root_with_only_nokit(monkeypatch, tmp_path):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"kit 'sky130A' is not installed under {tmp_path}"):
        card_path("widths")


def test_kit_without_the_card(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no model file .*combined/continuous/models_resistors.spice"):
        card_path()


def test_unknown_card_part():
    with pytest.raises(ValueError, match="no card file 'base'"):
        card_path("base")
