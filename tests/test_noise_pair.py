from pathlib import Path

import pytest

from mazlay import ngspice
from mazlay.primitives import ResistorString
from mazlay.sky130.xhigh_po import body_fraction, string_resistance
from mazlay.thermal import current_density, restored
from test_xhigh_po import figure, kit_library

ROOT = Path(__file__).parents[1]
PAIR = ROOT / "benches" / "common" / "noise_pair.sp"

CELSIUS = 27

R1 = ResistorString(1.41, 0.68, 10)
FRACTION = body_fraction(R1.width, R1.length)


# the pair's resistance starts far from the string's value, so a pair that
# alterparam did not reach reads about three times too noisy
def noise_deck(library: Path) -> str:
    return f"""lone R1 string with and without its noise-only pair
.lib "{library}" tt
.include "{PAIR}"
{R1.subckt()}
.options seed=1
.temp 27
.param string_value=1k
.param fraction={FRACTION:.6f}

ITEST 0 p0 dc 1u ac 1
XPAIRED p0 0 0 {R1.name}
XPAIR p0 0 noise_pair resistance={{string_value}} fraction={{fraction}}

IBARE 0 b0 dc 1u ac 1
XBARE b0 0 0 {R1.name}

VALONE alone 0 1
XALONE alone 0 noise_pair resistance={{string_value}} fraction={{fraction}}

.control
set num_threads=1
set numdgt=10
op
let measured = v(p0) / 1u
alterparam string_value = $&measured
reset
op
let string_ohm = v(p0) / 1u
let pair_ohm = @r.xpair.rthermal[resistance]
let pair_current = i(valone)
print string_ohm pair_ohm pair_current
noise v(p0) ITEST lin 1 5meg 5meg
let paired_noise = inoise_spectrum
print paired_noise
noise v(b0) IBARE lin 1 5meg 5meg
let bare_noise = inoise_spectrum
print bare_noise
.endc
.end
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory) -> dict[str, float]:
    return ngspice.run(noise_deck(kit_library()), tmp_path_factory.mktemp("noise_pair"))


def hand_noise(resistance: float) -> float:
    return current_density(resistance, CELSIUS)


def test_string_is_the_r1_cell(figures):
    assert figure(figures, "string_ohm") == pytest.approx(string_resistance(R1.width, R1.length, R1.segments), rel=0.005)


# alterparam receives the value with six significant digits
def test_pair_takes_the_measured_value(figures):
    assert figure(figures, "pair_ohm") == pytest.approx(figure(figures, "string_ohm") / FRACTION, rel=1e-5)


def test_string_with_its_pair(figures):
    assert restored(figure(figures, "paired_noise"), figure(figures, "string_ohm"), CELSIUS)


@pytest.mark.parametrize("factor", [1.051, 0.949])
def test_pair_just_outside_five_percent_fails(figures, factor):
    resistance = figure(figures, "string_ohm")
    assert restored(hand_noise(resistance) * 1.049, resistance, CELSIUS)
    assert not restored(hand_noise(resistance) * factor, resistance, CELSIUS)


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -10530.0, "10530"])
def test_missing_string_value_fails(figures, value):
    with pytest.raises(ValueError, match="resistance"):
        restored(figure(figures, "paired_noise"), value, CELSIUS)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), 0.0])
def test_missing_noise_fails(value):
    with pytest.raises(ValueError, match="noise density"):
        restored(value, 10530.0, CELSIUS)


def test_bare_string_lacks_most_of_the_noise_power(figures):
    power = figure(figures, "bare_noise") ** 2
    assert 0 <= power < 0.2 * hand_noise(figure(figures, "string_ohm")) ** 2


@pytest.mark.xfail(strict=True, reason="the heads of the combined library's card are plain resistors with thermal noise, 36 % of the density at R1's point")
def test_bare_string_is_noiseless(figures):
    assert 0 <= figure(figures, "bare_noise") < 0.2 * hand_noise(figure(figures, "string_ohm"))


def test_bare_string_carries_only_the_heads_noise(figures):
    resistance = figure(figures, "string_ohm")
    heads = resistance * (1 - FRACTION)
    assert figure(figures, "bare_noise") == pytest.approx(hand_noise(heads) * heads / resistance, rel=0.05)


def test_pair_alone_carries_no_current(figures):
    assert abs(figure(figures, "pair_current")) < 1e-9 / figure(figures, "pair_ohm")


# 4 * 1.380649e-23 * 300.15 / 10530.42 = 1.57412e-24 A^2/Hz
def test_hand_value():
    assert hand_noise(10530.42) == pytest.approx(1.25464e-12, rel=1e-5)


def test_celsius_is_not_taken_for_kelvin():
    assert current_density(10e3, 127) / current_density(10e3, 27) == pytest.approx((400.15 / 300.15) ** 0.5, rel=1e-9)
