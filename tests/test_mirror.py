import math

import pytest

from mazlay.primitives import Mirror
from mazlay.primitives.mos import centred_slots
from mazlay.sky130 import KitError, kit_root
from mazlay.units import ParameterError
from refusals import assert_names

NAN = float("nan")

LEGAL = dict(device="nfet_01v8", w=2, l=1, units=(1, 4), fingers=2, dummies=1)


def mirror(**changes) -> Mirror:
    return Mirror(**{**LEGAL, **changes})


def refusal(**changes) -> ParameterError:
    with pytest.raises(ParameterError) as caught:
        mirror(**changes)
    return caught.value


# limits just past and just inside
@pytest.mark.parametrize(
    "changes, field, value, bound",
    [
        (dict(l=0.145), "l", 0.145, "minimum of 0.15 um"),
        (dict(l=20.005), "l", 20.005, "maximum of 20.0 um"),
        (dict(w=0.835), "w", 0.835, "minimum of 0.84 um"),
        (dict(w=20.005), "w", 20.005, "maximum of 20.0 um"),
        (dict(w=0.415, fingers=1, units=(2, 4)), "w", 0.415, "minimum of 0.42 um"),
        (dict(w=10.005, fingers=1, units=(2, 4)), "w", 10.005, "maximum of 10.0 um"),
        (dict(w=6.715, fingers=16), "w", 6.715, "minimum of 6.72 um"),
        (dict(w=160.005, fingers=16), "w", 160.005, "maximum of 160.0 um"),
        (dict(fingers=0), "fingers", 0, "minimum of 1"),
        (dict(fingers=17), "fingers", 17, "maximum of 16"),
        (dict(dummies=0), "dummies", 0, "minimum of 1"),
        (dict(dummies=5), "dummies", 5, "maximum of 4"),
        (dict(units=(0, 4)), "units", 0, "minimum of 1"),
        (dict(units=(2, 17)), "units", 17, "maximum of 16"),
        (dict(units=(1,)), "units", (1,), "2 to 4 branch"),
        (dict(units=(1, 2, 2, 2, 2)), "units", (1, 2, 2, 2, 2), "2 to 4 branch"),
    ],
)
def test_past_a_limit(changes, field, value, bound):
    assert_names(refusal(**changes), "Mirror", field, value, bound)


@pytest.mark.parametrize(
    "changes",
    [
        dict(l=0.15),
        dict(l=20),
        dict(w=0.84),
        dict(w=20),
        dict(w=0.42, fingers=1, units=(2, 4)),
        dict(w=10, fingers=1, units=(2, 4)),
        dict(w=6.72, fingers=16),
        dict(w=160, fingers=16),
        dict(w=16, fingers=16),
        dict(dummies=1),
        dict(dummies=4),
        dict(units=(1, 16)),
        dict(units=(16, 16)),
        dict(units=(1, 2, 2, 2)),
    ],
)
def test_inside_the_limits(changes):
    item = mirror(**changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


# garbled values
@pytest.mark.parametrize(
    "field, value, bound",
    [
        ("l", "1", "must be a length in um"),
        ("l", NAN, "finite length"),
        ("l", math.inf, "finite length"),
        ("l", -0.15, "minimum of 0.15 um"),
        ("l", 0.152, "off the 5 nm grid"),
        ("l", True, "must be a length in um"),
        ("w", "2", "must be a length in um"),
        ("w", NAN, "finite length"),
        ("w", -2, "minimum of 0.84 um"),
        ("w", 2.002, "off the 5 nm grid"),
        ("w", 1.265, "split into 2 fingers"),
        ("fingers", True, "whole number"),
        ("fingers", 2.0, "whole number"),
        ("fingers", "2", "whole number"),
        ("dummies", True, "whole number"),
        ("dummies", -1, "minimum of 1"),
        ("device", "nokit", "not one of nfet_01v8, pfet_01v8"),
    ],
)
def test_garbled_value(field, value, bound):
    assert_names(refusal(**{field: value}), "Mirror", field, value, bound)


@pytest.mark.parametrize(
    "units, value, bound",
    [
        ((1, True), True, "whole number"),
        ((1, 2.0), 2.0, "whole number"),
        ("1x4", "1x4", "2 to 4 branch"),
        (None, None, "2 to 4 branch"),
    ],
)
def test_garbled_units(units, value, bound):
    assert_names(refusal(units=units), "Mirror", "units", value, bound)


def test_unhashable_device():
    assert_names(refusal(device=["nfet_01v8"]), "Mirror", "device", ["nfet_01v8"], "not one of")


# centroid refusals
@pytest.mark.parametrize(
    "units, fingers, field, bound",
    [
        ((1, 1), 1, "fingers", "branch 0 has an odd finger count"),
        ((2, 3), 1, "fingers", "branch 1 has an odd finger count"),
        ((1, 1), 2, "units", "branches [0, 1] have odd pair counts"),
        ((1, 3), 2, "units", "branches [0, 1] have odd pair counts"),
        ((1, 2, 3), 2, "units", "branches [0, 2] have odd pair counts"),
    ],
)
def test_centroid_refused(units, fingers, field, bound):
    error = refusal(units=units, fingers=fingers, w=round(0.42 * fingers, 3))
    assert_names(error, "Mirror", field, units if field == "units" else fingers, bound)


@pytest.mark.parametrize("units, fingers", [((1, 2), 2), ((1, 1), 4), ((1, 4), 2), ((4, 1), 2), ((2, 4), 1)])
def test_centroid_legal(units, fingers):
    assert mirror(units=units, fingers=fingers, w=round(0.42 * fingers, 3)).units == units


@pytest.mark.parametrize("pairs", [(1, 4), (2, 2), (2, 8), (1, 2), (4, 1, 2), (2, 3, 6)])
def test_centred_slots(pairs):
    slots = centred_slots(pairs)
    centre = (len(slots) - 1) / 2
    assert len(slots) == sum(pairs)
    for branch, count in enumerate(pairs):
        places = [index for index, owner in enumerate(slots) if owner == branch]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)


def test_units_list_becomes_tuple():
    assert mirror(units=[1, 4]).units == (1, 4)


# kit on this machine
def test_kit_not_installed():
    with pytest.raises(KitError):
        kit_root("nokit")


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_kit_under_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_root() == tmp_path / "sky130A"
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")
