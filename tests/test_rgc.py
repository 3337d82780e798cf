import math
from dataclasses import replace
from pathlib import Path

import pytest

from mazlay.blocks import RgcTia
from mazlay.primitives import Mirror, ResistorString, Row
from mazlay.sizing.numeric import ModelError
from mazlay.sizing.rgc.models import BOLTZMANN, Device, SizingModel, ThesisModel, gain_db, two_pole
from mazlay.sizing.rgc.record import RgcSizing
from mazlay.sizing.rgc.search import r1_window
from mazlay.sizing.specification import Corner, Requirement

ROOT = Path(__file__).resolve().parents[1]

THESIS = dict(gm1=150e-6, ro1=200e3, gm2=400e-6, ro2=100e3, gm3=50e-6, R1=10e3, R2=15e3, C_IN=10e-12, C_OUT=2e-12)


def thesis(**changes) -> ThesisModel:
    return ThesisModel(**{**THESIS, **changes})


def device(**changes) -> Device:
    values = dict(gm=150e-6, gmb=30e-6, gds=5e-6, cgg=20e-15, cgd=5e-15, noise=1e-24)
    return Device(**{**values, **changes})


def sizing(**changes) -> SizingModel:
    values = dict(
        m1=device(), m2=device(gm=400e-6, gds=10e-6), m3=device(gm=50e-6, gds=1e-6), m4=device(gm=50e-6, gds=1e-6),
        R1=10e3, R2=15e3, source_capacitance=10e-12, load_capacitance=2e-12,
    )
    return SizingModel(**{**values, **changes})


# thesis model by hand
def test_thesis_gain_term():
    # R2 || ro2 = 13.04 kohm, so gm2 (R2 || ro2) = 5.217 and A = 1 + 30 + 30 * 5.217
    assert thesis().A == pytest.approx(187.52, rel=1e-4)
    assert thesis().Gm == pytest.approx(150e-6 * 6.2174, rel=1e-4)


def test_thesis_transimpedance_at_dc_is_r1():
    assert abs(thesis().transimpedance(0)) == pytest.approx(10e3, rel=1e-12)


def test_thesis_magnitude_is_a28_squared():
    model = thesis()
    for frequency in (1e4, 1e6, 5e6, 3e7):
        assert model.magnitude_squared(frequency) == pytest.approx(abs(model.transimpedance(frequency)) ** 2, rel=1e-12)


def test_thesis_bandwidth_of_a_lone_output_pole():
    # with a huge A the input pole leaves, and the band ends at 1 / (2 pi R1 C_OUT) = 7.958 MHz
    model = thesis(gm2=1.0)
    assert model.bandwidth() == pytest.approx(7.9577e6, rel=1e-3)


def test_thesis_noise_at_low_frequency():
    # near DC |i_in / v_out|^2 is 1 / R1^2, so each term takes its plain form
    model = thesis()
    four_kt = 4 * BOLTZMANN * 300.15
    terms = model.noise_terms(1.0)
    parallel = 15e3 * 100e3 / 115e3
    assert terms["R1"] == pytest.approx(four_kt / 10e3, rel=1e-6)
    assert terms["M1"] == pytest.approx(four_kt * 2 / 3 * 150e-6, rel=1e-6)
    assert terms["M3"] == pytest.approx(four_kt * 2 / 3 * 50e-6, rel=1e-12)
    assert terms["M2"] == pytest.approx(four_kt * 2 / 3 * 400e-6 * (parallel * 150e-6) ** 2, rel=1e-6)
    assert terms["R2"] == pytest.approx(four_kt / 15e3 * (parallel * 150e-6) ** 2, rel=1e-6)


def test_thesis_noise_at_5_mhz():
    # |i_in / v_out|^2 from A.30 at 5 MHz by hand: the output pole alone gives
    # 1 + (2 pi 5e6 2e-12 1e4)^2 = 1.3948, the input pole 1 + (2 pi 5e6 10e-12 210e3 / 187.52)^2 = 1.1238
    model = thesis()
    four_kt = 4 * BOLTZMANN * 300.15
    inverse = 1.3948 * 1.1238 / 10e3**2
    assert model.noise_terms()["R1"] == pytest.approx(four_kt * 10e3 * inverse, rel=1e-3)
    assert model.input_noise() == pytest.approx(math.sqrt(sum(model.noise_terms().values())), rel=1e-12)


# sizing model by hand
def test_sizing_gain_term_carries_the_body_effect():
    model = sizing()
    second = 400e-6 * (100e3 * 15e3 / 115e3)
    assert model.second_stage == pytest.approx(second, rel=1e-9)
    assert model.Gm == pytest.approx(150e-6 * (1 + second) + 30e-6, rel=1e-9)
    assert model.A == pytest.approx(1 + model.Gm * 200e3, rel=1e-12)


def test_sizing_transimpedance_at_dc():
    # M3's output conductance beside C_IN takes its share: R1 A / (A + gds3 (ro1 + R1))
    model = sizing()
    expected = 10e3 * model.A / (model.A + 1e-6 * 210e3)
    assert abs(model.transimpedance(0)) == pytest.approx(expected, rel=1e-12)
    equal = sizing(m3=device(gm=50e-6, gds=5e-6))
    assert abs(equal.transimpedance(0)) == pytest.approx(10e3 * equal.A / (1 + equal.A + 10e3 * 5e-6), rel=1e-12)


def test_sizing_adds_device_capacitance():
    model = sizing()
    assert model.input_capacitance == pytest.approx(10e-12 + 20e-15 + 15e-15, rel=1e-12)
    assert model.output_capacitance == pytest.approx(2e-12 + 5e-15, rel=1e-12)


def test_sizing_noise_terms_by_hand():
    model = sizing()
    omega = 2 * math.pi * 5e6
    four_kt = 4 * BOLTZMANN * 300.15
    conductance = model.A / 200e3
    through = (1e-6**2 + (omega * model.input_capacitance) ** 2) / conductance**2
    gate = (150e-6 * (100e3 * 15e3 / 115e3)) ** 2
    terms = model.noise_terms()
    assert terms["M1"] == pytest.approx(1e-24 * through, rel=1e-9)
    assert terms["M2"] == pytest.approx(1e-24 * gate * through, rel=1e-9)
    assert terms["R2"] == pytest.approx(four_kt / 15e3 * gate * through, rel=1e-9)
    assert terms["M3"] == 1e-24
    assert terms["M4"] == pytest.approx(1e-24 / (1 + (omega * 40e-15 / 50e-6) ** 2), rel=1e-9)
    assert terms["R1"] == pytest.approx(four_kt / 10e3 * ((1 + 1e-6 / conductance) ** 2 + (omega * model.input_capacitance / conductance) ** 2), rel=1e-9)


def test_noise_of_m2_falls_with_its_transconductance():
    assert sizing(m2=device(gm=800e-6, gds=10e-6)).noise_terms()["M2"] < sizing().noise_terms()["M2"]


def test_two_pole_at_its_poles():
    # both poles at 1 MHz give half the magnitude there, and a lone pole gives 1 / sqrt(2)
    A, ro1, R1 = 100.0, 1e5, 1e4
    C_IN = A / (2 * math.pi * 1e6 * (ro1 + R1))
    C_OUT = 1 / (2 * math.pi * 1e6 * R1)
    assert abs(two_pole(1e6, A, ro1, R1, C_IN, C_OUT)) == pytest.approx(R1 / 2, rel=1e-12)
    assert abs(two_pole(1e6, A, ro1, R1, C_IN * 1e-9, C_OUT)) == pytest.approx(R1 / math.sqrt(2), rel=1e-6)


# refusals
@pytest.mark.parametrize("field, value, words", [
    ("R1", -10e3, "R1 = -10000.0 must be positive"),
    ("R2", 0, "R2 = 0 must be positive"),
    ("C_IN", 0, "C_IN = 0 must be positive"),
    ("C_OUT", float("nan"), "C_OUT = nan is not a finite number"),
    ("gm1", "150u", "gm1 = '150u' is not a finite number"),
])
def test_thesis_refuses(field, value, words):
    with pytest.raises(ModelError, match=words.replace("(", r"\(")):
        thesis(**{field: value})


@pytest.mark.parametrize("field, value, words", [
    ("R1", -1.0, "R1 = -1.0 must be positive"),
    ("source_capacitance", 0.0, "source_capacitance = 0.0 must be positive"),
    ("load_capacitance", -2e-12, "load_capacitance = -2e-12 must be positive"),
])
def test_sizing_refuses(field, value, words):
    with pytest.raises(ModelError, match=words):
        sizing(**{field: value})


@pytest.mark.parametrize("field, value, words", [
    ("gm", 0.0, "gm = 0.0 must be positive"),
    ("gmb", -1e-6, "gmb = -1e-06 must not be negative"),
    ("cgg", 0.0, "cgg = 0.0 must be positive"),
    ("noise", float("inf"), "noise = inf is not a finite number"),
])
def test_device_refuses(field, value, words):
    with pytest.raises(ModelError, match=words):
        device(**{field: value})


# the sizing record
SIZING = RgcSizing(
    Row("nfet_01v8", 8.0, 0.5, 4), Row("nfet_01v8", 16.0, 1.0, 8), Mirror("nfet_01v8", 8.0, 4.0, (1, 1), 4),
    ResistorString(1.41, 0.68, 10), ResistorString(1.41, 2.7, 4), 10e-6, 31.5e-6,
)


def test_sizing_record_round_trip():
    text = SIZING.to_toml()
    assert text.startswith("# written by python -m mazlay size")
    assert RgcSizing.from_toml(text) == SIZING


@pytest.mark.parametrize("text, words", [
    ('bias_current = 1e-05\n', "missing"),
    (SIZING.to_toml() + 'spare = 1\n', "unknown \\['spare'\\]"),
    (SIZING.to_toml().replace("row_nfet_w8_l0p5_f4_d1", "row_nfet_w8_l0p5_f5_d1"), "must be even"),
    (SIZING.to_toml().replace("rstring_w1p41_l0p68_s10", "rstring_w1p41_l0p68_s9"), "R1 has 9 segments"),
    (SIZING.to_toml().replace("mirror_nfet_w8_l4_u1x1_f4_d1", "mirror_nfet_w8_l4_u1x3_f4_d1"), "M3 and M4 are 1 : 1"),
    ("m1 = ", "sizing record"),
])
def test_garbled_sizing_record(text, words):
    with pytest.raises(ModelError, match=words):
        RgcSizing.from_toml(text)


def test_missing_sizing_record(tmp_path):
    with pytest.raises(ModelError, match="python -m mazlay size --write makes it"):
        RgcSizing.load(tmp_path / "rgc_tia.toml")


def test_schematic_repeats_instances():
    text = RgcTia(SIZING).schematic()
    assert " m=" not in text.lower()
    assert ".subckt rgc_tia VDD VSS IN OUT IBIAS\n" in text
    assert "XM1 OUT G1 IN VSS row_nfet_w8_l0p5_f4_d1\n" in text
    assert "XM34 IBIAS IN VSS VSS mirror_nfet_w8_l4_u1x1_f4_d1\n" in text
    assert text.count(".subckt") == 6


# R1's window picks the highest least value and the lowest greatest value
class _Point:
    def __init__(self, model):
        self._model = model

    def model(self):
        return self._model


class _Prediction:
    def __init__(self, name, model):
        self.corner = Corner(name, "tt", 1.8, 27.0, "nominal")
        self.point = _Point(model)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_takes_the_binding_corner(order):
    rows = [Requirement("zt_10k", "ac.zt_10k", 77, None, "dBΩ"), Requirement("bw_3db", "ac.bw_3db", 5, None, "MHz")]
    # the weak corner has a low Gm, which needs more R1 for the gain and allows less for the band
    strong = _Prediction("strong", sizing())
    weak = _Prediction("weak", sizing(m2=device(gm=250e-6, gds=10e-6)))
    predictions = [(strong, weak)[index] for index in order]
    window = r1_window(SIZING, predictions, rows, drift=False)
    assert (window.gain_corner, window.bandwidth_corner) == ("weak", "weak")
    alone = r1_window(SIZING, [strong], rows, drift=False)
    assert window.least > alone.least and window.greatest < alone.greatest
    # at the least value the gain sits on 77 dB
    model = weak.point.model()
    assert gain_db(replace(model, R1=window.least)) == pytest.approx(77, abs=1e-6)
