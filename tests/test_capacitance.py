import pytest

from mazlay.capacitance import CapacitanceError, figures, main, read_measured
from mazlay.cells import from_name
from mazlay.sky130.cap_mim import magic_overlap, read_card, unit_capacitance

CELL = "mim_w11_l11_r2_c4_u4x4_d1"


def predicted_terminal() -> float:
    return 4 * (unit_capacitance(11, 11, read_card()) + magic_overlap() * 121)


def write(tmp_path, text: str):
    path = tmp_path / "capacitance.txt"
    path.write_text(text)
    return path


def test_reads_both_terminals(tmp_path):
    path = write(tmp_path, "capacitance_1 = 1.0402e-12\ncapacitance_2 = 1.0400e-12\n")
    assert read_measured(path, 2) == {1: 1.0402e-12, 2: 1.0400e-12}


@pytest.mark.parametrize(
    "text, message",
    [
        ("capacitance_1 = 1.04e-12\n", "no capacitance for terminal 2"),
        ("capacitance_1 = 1.04e-12\ncapacitance_2 = 1.04e-12\ncapacitance_3 = 1e-12\n", "no terminal '3'"),
        ("capacitance_1 = 1.04e-12\ncapacitance_2 = -1.04e-12\n", "not a positive capacitance"),
        ("capacitance_1 = 0\ncapacitance_2 = 1.04e-12\n", "not a positive capacitance"),
        ("capacitance_1 = 1.04e-12\ncapacitance_2 1.04e-12\n", "line 2"),
        ("capacitance_1 = 1.04e-12\nvoltage = 1\n", "line 2"),
        ("capacitance_x = 1.04e-12\n", "no terminal 'x'"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(CapacitanceError, match=message):
        read_measured(write(tmp_path, text), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="no capacitance file"):
        read_measured(tmp_path / "capacitance.txt", 2)


def test_prediction_adds_the_overlap_to_the_card():
    value = predicted_terminal()
    lines = dict(figures(from_name(CELL), {1: value, 2: value}, "typ"))
    assert lines["card_1"] == pytest.approx(994.58, abs=0.01)
    assert lines["predicted_1"] == pytest.approx(994.58 + 4 * 121 * 0.08403, abs=0.01)
    assert lines["error_1"] == pytest.approx(0, abs=1e-9)
    assert lines["card_error_1"] == pytest.approx(100 * 4 * 121 * 0.08403 / 994.58, rel=1e-4)
    assert lines["difference"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second, sign", [(1.01, 1.0, 1), (1.0, 1.01, -1)])
def test_difference_keeps_its_sense(first, second, sign):
    value = predicted_terminal()
    lines = dict(figures(from_name(CELL), {1: first * value, 2: second * value}, "typ"))
    assert lines["difference"] == pytest.approx(100 * (first / second - 1), rel=1e-9)
    assert lines["difference"] * sign > 0.9
    assert (lines["error_1"] > lines["error_2"]) == (first > second)


def test_unequal_terminals_are_compared_by_unit():
    item = from_name("mim_w4_l6_r3_c5_u7x8_d1")
    lines = dict(figures(item, {1: 7e-14, 2: 8e-14}, "typ"))
    assert lines["difference"] == pytest.approx(0, abs=1e-9)


def test_corner_moves_the_prediction():
    value = predicted_terminal()
    high = dict(figures(from_name(CELL), {1: value, 2: value}, "high"))
    low = dict(figures(from_name(CELL), {1: value, 2: value}, "low"))
    assert low["error_1"] > 0 > high["error_1"]


def test_command_prints_the_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    path = write(tmp_path, "capacitance_1 = 1.0402e-12\ncapacitance_2 = 1.0400e-12\n")
    assert main([CELL, str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["capacitance_1"]) == pytest.approx(1040.2)
    assert {"error_1", "error_2", "difference"} <= set(printed)


@pytest.mark.parametrize(
    "arguments, environment, message",
    [
        (["mirror_nfet_w2_l1_u1x4_f2_d1"], {"SIGNOFF_CAP": "typ"}, "not a MIM array"),
        ([CELL], {}, "SIGNOFF_CAP is not set"),
        ([CELL, "--cap", "fast"], {}, "no capacitor corner"),
        (["mim_w11_l11_r2_c4_u4x4"], {"SIGNOFF_CAP": "typ"}, "not a mazlay cell name"),
    ],
)
def test_command_fails_without_what_it_needs(tmp_path, capsys, monkeypatch, arguments, environment, message):
    monkeypatch.delenv("SIGNOFF_CAP", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    path = write(tmp_path, "capacitance_1 = 1.0402e-12\ncapacitance_2 = 1.0400e-12\n")
    assert main([*arguments[:1], str(path), *arguments[1:]]) == 1
    assert message in capsys.readouterr().err


def test_command_fails_without_a_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([CELL]) == 1
    assert "no capacitance file" in capsys.readouterr().err
