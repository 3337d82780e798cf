import pytest

from mazlay import ngspice
from mazlay.__main__ import main
from mazlay.blocks import RgcTia
from mazlay.sizing.rgc.record import RECORD
from mazlay.sky130.xhigh_po import string_resistance
from benches import ROOT


@pytest.fixture(scope="module")
def tia():
    return RgcTia.from_record(ROOT / RECORD)


def string_deck(tia, corner: str, celsius: float) -> str:
    return "\n".join([
        "R1 and R2 of the drift study fed with 10 uA each",
        tia.drifted(corner),
        f".temp {celsius:g}",
        "IONE 0 one 10u",
        f"XONE one 0 0 {tia.sizing.r1.name}_drift",
        "ITWO 0 two 10u",
        f"XTWO two 0 0 {tia.sizing.r2.name}_drift",
        ".control",
        "op",
        "let r1_ohm = v(one) / 10u",
        "let r2_ohm = v(two) / 10u",
        'echo "r1_ohm = $&r1_ohm"',
        'echo "r2_ohm = $&r2_ohm"',
        ".endc",
        ".end",
    ])


# ngspice must apply the coefficients about the card's tnom of 25 C, not its own 27 C
@pytest.mark.parametrize("corner, celsius", [("low", 125), ("high", -40), ("nominal", 25)])
def test_drifted_strings_follow_the_card(tmp_path, tia, corner, celsius):
    figures = ngspice.run(string_deck(tia, corner, celsius), tmp_path)
    for label, string in (("r1", tia.sizing.r1), ("r2", tia.sizing.r2)):
        predicted = string_resistance(string.width, string.length, string.segments, corner=corner, temperature=celsius, drift=True)
        assert figures[f"{label}_ohm"] == pytest.approx(predicted, rel=1e-4)


def test_drift_moves_r1_the_card_s_way(tmp_path, tia):
    hot = ngspice.run(string_deck(tia, "low", 125), tmp_path / "hot")["r1_ohm"]
    cold = ngspice.run(string_deck(tia, "low", -40), tmp_path / "cold")["r1_ohm"]
    at_tnom = string_resistance(tia.sizing.r1.width, tia.sizing.r1.length, tia.sizing.r1.segments, corner="low", temperature=25, drift=True)
    assert hot < 0.85 * at_tnom
    assert cold > 1.1 * at_tnom


def test_drifted_netlist_keeps_the_instances_and_junctions(tia):
    text = tia.drifted("low")
    assert f"XR1 VDD OUT VSS {tia.sizing.r1.name}_drift" in text
    assert f"XR2 VDD G1 VSS {tia.sizing.r2.name}_drift" in text
    assert "sky130_fd_pr__res_xhigh_po" not in text
    assert f"RHEADS{tia.sizing.r1.segments} H{tia.sizing.r1.segments} T{tia.sizing.r1.segments} " in text


def test_unknown_resistor_corner_is_refused(tia):
    with pytest.raises(ValueError, match="corner"):
        tia.drifted("warm")


def test_drift_command_refuses_a_corner_that_the_specification_lacks(tmp_path, capsys):
    assert main(["drift", "ss_warm", "--output", str(tmp_path)]) == 1
    assert "has no corner ss_warm" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_drift_command_takes_each_corner_s_resistors(tmp_path):
    assert main(["drift", "ss_cold", "ss_hot", "--output", str(tmp_path)]) == 0
    assert "at the high resistor corner" in (tmp_path / "rgc_tia.drift_ss_cold.spice").read_text()
    assert "at the low resistor corner" in (tmp_path / "rgc_tia.drift_ss_hot.spice").read_text()
