from pathlib import Path

import pytest

from mazlay.sizing.numeric import ModelError
from mazlay.sizing.rgc.bias import PREDICTED
from mazlay.sizing.specification import Corner, Requirement, largest, locked_corners, requirements, supply_vdd, worst

ROOT = Path(__file__).resolve().parents[1]


# corners and rows of the specification
def test_locked_corners_are_the_specifications():
    corners = {corner.name: corner for corner in locked_corners(ROOT / "signoff" / "tia.limits.toml")}
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_hot_low", "ff_cold_high", "ff_hot_high"]
    assert corners["tt"] == Corner("tt", "tt", 1.8, 27.0, "nominal")
    assert corners["ss_cold"] == Corner("ss_cold", "ss", 1.62, -40.0, "high")


def test_requirements_are_the_binding_rows():
    rows = {row.name: row for row in requirements(ROOT / "signoff" / "tia.limits.toml", PREDICTED)}
    assert list(rows) == ["zt_10k", "zt_10k_mismatch", "bw_3db", "bw_3db_mismatch", "noise_5m", "noise_5m_mismatch", "idd", "idd_mismatch"]
    assert (rows["noise_5m"].maximum, rows["noise_5m"].minimum) == (5, None)
    assert rows["idd"].vdd == 1.98
    assert rows["bw_3db_mismatch"].samples == 20


def test_stretch_rows_only_when_asked():
    path = ROOT / "signoff" / "ota.limits.toml"
    figures = ("diff.dc_gain", "diff.ugf", "diff.pm", "diff.vos")
    with pytest.raises(ModelError, match="no binding row"):
        requirements(path, figures)
    rows = {row.name: row for row in requirements(path, figures, stretch=True)}
    assert list(rows) == ["dc_gain", "ugf", "pm_diff", "offset_mismatch"]
    assert (rows["pm_diff"].minimum, rows["offset_mismatch"].maximum, rows["offset_mismatch"].samples) == (60, 5, 20)


def test_missing_specification(tmp_path):
    with pytest.raises(ModelError, match="there is no specification"):
        locked_corners(tmp_path / "tia.limits.toml")


def test_garbled_specification(tmp_path):
    path = tmp_path / "tia.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = \n')
    with pytest.raises(ModelError, match="tia.limits.toml"):
        locked_corners(path)
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(ModelError, match="corner tt lacks or garbles 'vdd'"):
        locked_corners(path)


def test_specification_without_predicted_rows(tmp_path):
    path = tmp_path / "tia.limits.toml"
    path.write_text('[[spec]]\nname = "slew"\nfigure = "tran.slew"\nmin = 1\n')
    with pytest.raises(ModelError, match="no binding row"):
        requirements(path, PREDICTED)


def test_margin_senses():
    gain = Requirement("zt_10k", "ac.zt_10k", 77, None, "dBΩ")
    noise = Requirement("noise_5m", "noise.in_5meg", None, 5, "pA/√Hz")
    assert gain.margin(83.0206) == pytest.approx(1.0, rel=1e-4)
    assert gain.margin(77) == 0
    assert noise.margin(2.5) == pytest.approx(1.0)
    assert noise.margin(10) == pytest.approx(-0.5)
    assert noise.holds(5) and not noise.holds(5.001)
    assert gain.holds(77) and not gain.holds(76.999)


# the worst and the largest, in both orders
@pytest.mark.parametrize("values, expected", [
    ({"ss_cold": 78.0, "ff_hot_high": 80.0}, "ss_cold"),
    ({"ff_hot_high": 80.0, "ss_cold": 78.0}, "ss_cold"),
])
def test_worst_of_a_minimum(values, expected):
    assert worst(values, Requirement("zt_10k", "ac.zt_10k", 77, None, "dBΩ")) == expected


@pytest.mark.parametrize("values, expected", [
    ({"ss_hot": 4.1, "tt": 3.6}, "ss_hot"),
    ({"tt": 3.6, "ss_hot": 4.1}, "ss_hot"),
])
def test_worst_of_a_maximum(values, expected):
    assert worst(values, Requirement("noise_5m", "noise.in_5meg", None, 5, "pA/√Hz")) == expected


@pytest.mark.parametrize("values, expected", [
    ({"tt": 30e-6, "ff_hot_high": 61e-6}, "ff_hot_high"),
    ({"ff_hot_high": 61e-6, "tt": 30e-6}, "ff_hot_high"),
])
def test_largest_current(values, expected):
    assert largest(values) == expected


def test_nothing_to_choose():
    with pytest.raises(ModelError, match="no value"):
        largest({})
    with pytest.raises(ModelError, match="no value to judge for idd"):
        worst({}, Requirement("idd", "supply.idd", None, 100, "µA"))


def test_requirements_of_other_figures():
    rows = requirements(ROOT / "signoff" / "tia.limits.toml", ("supply.idd",))
    assert [row.name for row in rows] == ["idd", "idd_mismatch"]


# the supply of the supply-current rows
def test_one_supply():
    rows = [Requirement("idd", "supply.idd", None, 100, "µA", vdd=1.98), Requirement("idd_mismatch", "supply.idd", None, 100, "µA", 20, 1.98)]
    assert supply_vdd(rows) == 1.98


@pytest.mark.parametrize("supplies", [(1.98, 1.8), (1.8, 1.98)])
def test_two_supplies(supplies):
    rows = [Requirement(f"idd{index}", "supply.idd", None, 100, "µA", vdd=vdd) for index, vdd in enumerate(supplies)]
    with pytest.raises(ModelError, match="2 supply voltages"):
        supply_vdd(rows)


def test_no_supply():
    with pytest.raises(ModelError, match="0 supply voltages"):
        supply_vdd([Requirement("idd", "supply.idd", None, 100, "µA")])

