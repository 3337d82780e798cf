import pytest

from mazlay import ngspice
from mazlay.__main__ import main
from mazlay.blocks import FdOta, RgcTia
from mazlay.sizing.ota.record import RECORD as OTA_RECORD
from mazlay.sizing.rgc.record import RECORD
from mazlay.sky130.xhigh_po import string_resistance
from benches import ROOT


@pytest.fixture(scope="module")
def tia():
    return RgcTia.from_record(ROOT / RECORD)


@pytest.fixture(scope="module")
def ota():
    return FdOta.from_record(ROOT / OTA_RECORD)


def kit_strings(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("X") and "sky130_fd_pr__res_xhigh_po" in line]


def strings(block) -> dict:
    if isinstance(block, RgcTia):
        return {"r1": block.sizing.r1, "r2": block.sizing.r2}
    return {"nulling": block.sizing.nulling, "sense": block.sizing.sense}


def string_deck(block, corner: str, celsius: float, process: str = "tt") -> str:
    """Each string of the block's drift netlist fed alone with 10 uA at the corner's own parameters."""
    lines = [f"the strings of {block.name}'s drift netlist fed with 10 uA each", ngspice.model_lines(process, corner), block.drifted(), f".temp {celsius:g}"]
    measures = []
    for label, string in strings(block).items():
        lines += [f"I{label} 0 {label} 10u", f"X{label} {label} 0 0 {string.name}_drift"]
        measures += [f"let {label}_ohm = v({label}) / 10u", f'echo "{label}_ohm = ${label}_ohm"'.replace("$", "$&")]
    return "\n".join([*lines, ".control", "op", *measures, ".endc", ".end"])


# ngspice must apply the coefficients about the card's tnom of 25 C, not its
# own 27 C, and one netlist serves every corner, so each corner's own sheet
# and head parameters must reach it
@pytest.mark.parametrize("block", ["tia", "ota"])
@pytest.mark.parametrize("corner, celsius, process", [("low", 125, "ss"), ("high", -40, "ss"), ("nominal", 25, "tt")])
def test_drifted_strings_follow_the_card(tmp_path, request, block, corner, celsius, process):
    block = request.getfixturevalue(block)
    figures = ngspice.run(string_deck(block, corner, celsius, process), tmp_path)
    for label, string in strings(block).items():
        predicted = string_resistance(string.width, string.length, string.segments, corner=corner, temperature=celsius, drift=True)
        assert figures[f"{label}_ohm"] == pytest.approx(predicted, rel=1e-4)


def test_drift_moves_r1_the_card_s_way(tmp_path, tia):
    hot = ngspice.run(string_deck(tia, "low", 125), tmp_path / "hot")["r1_ohm"]
    cold = ngspice.run(string_deck(tia, "low", -40), tmp_path / "cold")["r1_ohm"]
    at_tnom = string_resistance(tia.sizing.r1.width, tia.sizing.r1.length, tia.sizing.r1.segments, corner="low", temperature=25, drift=True)
    assert hot < 0.85 * at_tnom
    assert cold > 1.1 * at_tnom


def test_drifted_netlist_keeps_the_instances_and_junctions(tia):
    text = tia.drifted()
    assert f"XR1 VDD OUT VSS {tia.sizing.r1.name}_drift" in text
    assert f"XR2 VDD G1 VSS {tia.sizing.r2.name}_drift" in text
    assert kit_strings(text) == []
    assert f"RHEADS{tia.sizing.r1.segments} H{tia.sizing.r1.segments} T{tia.sizing.r1.segments} " in text


def test_ota_drift_copy_replaces_only_the_strings(ota):
    lines = ota.drifted("fd_ota_drift").splitlines()
    top = lines[lines.index(".subckt fd_ota_drift VDD VSS INP INN OUTP OUTN VCM IBIAS CMO CMI") + 1:]
    top = top[:top.index(".ends")]
    originals = ota.elements()
    assert len(top) == len(originals)
    replaced = 0
    for drifted, original in zip(top, originals):
        if original.split()[-1] in (ota.sizing.nulling.name, ota.sizing.sense.name):
            assert drifted == original + "_drift"
            replaced += 1
        else:
            assert drifted == original
    assert replaced == 4
    assert kit_strings("\n".join(lines)) == []
    assert kit_strings(ota.schematic())


def test_drift_command_writes_the_study_netlist(tmp_path):
    assert main(["drift", "--output", str(tmp_path)]) == 0
    assert ".subckt rgc_tia VDD VSS IN OUT IBIAS" in (tmp_path / "rgc_tia.drift.spice").read_text()


def test_drift_command_refuses_a_missing_record(tmp_path, capsys):
    assert main(["drift", "--record", str(tmp_path / "none.toml"), "--output", str(tmp_path / "out")]) == 1
    assert "python -m mazlay drift: error" in capsys.readouterr().err
    assert not (tmp_path / "out" / "rgc_tia.drift.spice").exists()
