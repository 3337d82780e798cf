import math
from pathlib import Path

import pytest

from mazlay.blocks import RgcTia
from mazlay.sizing.rgc.bias import predict
from mazlay.sizing.rgc.record import RECORD
from mazlay.sizing.rgc.search import table_source
from mazlay.sizing.specification import locked_corners
from mazlay.sky130.xhigh_po import body_fraction
from benches import ROOT, STEERING, run_bench

CASES = ROOT / "tests" / "cases"
AC = ROOT / "benches" / "tia" / "ac.sp"
NOISE = ROOT / "benches" / "tia" / "noise.sp"
PSRR = ROOT / "benches" / "tia" / "psrr.sp"
LIMITS = ROOT / "signoff" / "tia.limits.toml"

# the bench takes 3 dB, which is a power ratio of 10^0.3 rather than 2
THREE_DB = 10**0.3


def stand_in(name: str) -> str:
    return (CASES / f"{name}.spice").read_text()


@pytest.fixture(scope="module")
def tia():
    return RgcTia.from_record(ROOT / RECORD)


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in locked_corners(LIMITS) if corner.name == "tt")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, tia) -> str:
    path = tia.write_schematic(tmp_path_factory.mktemp("schematic"))
    return f'.include "{path}"'


# one pole of 10 kOhm with 2 pF
def test_first_order_bandwidth_is_the_hand_pole(tmp_path):
    figures = run_bench(tmp_path, AC, stand_in("tia_first_order"), models=False, steered=False)
    pole = 1 / (2 * math.pi * 10e3 * 2e-12)
    assert figures["zt_10k"] == pytest.approx(80.0, abs=0.01)
    assert figures["bw_3db"] * 1e6 == pytest.approx(pole * math.sqrt(THREE_DB - 1), rel=1e-3)
    assert figures["peaking"] == 0


# two poles at 5 MHz with a quality factor of 1
def test_second_order_bandwidth_and_peaking_are_the_hand_values(tmp_path):
    figures = run_bench(tmp_path, AC, stand_in("tia_second_order"), models=False, steered=False)
    ratio = math.sqrt((1 + math.sqrt(4 * THREE_DB - 3)) / 2)
    assert figures["bw_3db"] * 1e6 == pytest.approx(5e6 * ratio, rel=1e-3)
    assert figures["peaking"] == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)


# with CIN cut to 10 fF the input pole moves far out, and the output pole of
# R1 with 2 pF sets the bandwidth; M1's drain and R1's plates add about 13 fF
def test_output_pole_sets_the_bandwidth_once_the_input_pole_is_gone(tmp_path, schematic):
    bench = tmp_path / "ac.sp"
    text = AC.read_text()
    assert "CIN in 0 10p" in text
    bench.write_text(text.replace("CIN in 0 10p", "CIN in 0 10f").replace(".include views/", f".include {ROOT}/views/"))
    figures = run_bench(tmp_path / "run", bench, schematic)
    r1 = 10 ** (figures["zt_10k"] / 20)
    pole = 1 / (2 * math.pi * r1 * 2e-12)
    assert figures["bw_3db"] * 1e6 == pytest.approx(pole * math.sqrt(THREE_DB - 1), rel=0.02)


def test_supply_rejection_of_a_hundredth(tmp_path):
    figures = run_bench(tmp_path, PSRR, stand_in("tia_divider"), models=False, steered=False)
    assert figures["psrr_100k"] == pytest.approx(40.0, abs=0.01)


@pytest.fixture(scope="module")
def noise(tmp_path_factory, schematic) -> dict[str, float]:
    return run_bench(tmp_path_factory.mktemp("noise"), NOISE, schematic)


def test_noise_bench_measures_both_strings(noise, tia):
    assert noise["r1_ohm"] == pytest.approx(tia.sizing.r1.resistance(), rel=0.01)
    assert noise["r2_ohm"] == pytest.approx(tia.sizing.r2.resistance(), rel=0.01)


# alterparam passes six significant digits
def test_noise_pairs_take_the_measured_values(noise, tia):
    for label, string in (("r1", tia.sizing.r1), ("r2", tia.sizing.r2)):
        fraction = round(body_fraction(string.width, string.length), 4)
        assert noise[f"{label}_pair"] == pytest.approx(noise[f"{label}_ohm"] / fraction, rel=1e-5)


def test_noise_bench_agrees_with_the_sizing_model(noise, tia, typical):
    predicted = predict(tia.sizing, typical, table_source(ROOT / "build" / "gmid"), supply_vdd=1.98)
    assert noise["in_5meg"] == pytest.approx(predicted.figures["noise.in_5meg"], rel=0.05)


def test_committed_strings_are_the_record(tia):
    assert tia.strings() == (ROOT / "views" / "rgc_tia.strings.spice").read_text()
    assert f".param r2_fraction={body_fraction(tia.sizing.r2.width, tia.sizing.r2.length):.4f} r2_current=2.95e-05\n" in tia.strings()


# the operating point
def test_every_bench_ramps_its_sources_from_zero():
    assert ".option noopiter gminsteps=0" in (ROOT / STEERING).read_text().splitlines()
    benches = sorted((ROOT / "benches" / "tia").glob("*.sp"))
    assert [bench.name for bench in benches] == ["ac.sp", "noise.sp", "psrr.sp", "supply.sp", "tran.sp"]
    for bench in benches:
        lines = bench.read_text().splitlines()
        assert f".include {STEERING}" in lines, bench.name
        assert not any(line.lower().startswith(".nodeset") for line in lines), bench.name
