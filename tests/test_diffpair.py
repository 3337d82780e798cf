import math
import re

import klayout.db as kdb
import pytest

from mazlay.cells import from_name
from mazlay.draw import new_layout
from mazlay.primitives import DiffPair, Guarded
from mazlay.primitives.mos import pair_slots
from mazlay.sky130 import layers
from mazlay.units import ParameterError
from mazlay.views import port_shapes
from refusals import assert_names

NAN = float("nan")

LEGAL = dict(device="nfet_01v8", w=2, l=0.5, units=4, fingers=2, dummies=1)


def pair(**changes) -> DiffPair:
    return DiffPair(**{**LEGAL, **changes})


def refusal(**changes) -> ParameterError:
    with pytest.raises(ParameterError) as caught:
        pair(**changes)
    return caught.value


# limits just past and just inside
@pytest.mark.parametrize(
    "changes, field, value, bound",
    [
        (dict(l=0.145), "l", 0.145, "minimum of 0.15 um"),
        (dict(l=20.005), "l", 20.005, "maximum of 20.0 um"),
        (dict(w=0.835), "w", 0.835, "minimum of 0.84 um"),
        (dict(w=20.005), "w", 20.005, "maximum of 20.0 um"),
        (dict(w=0.415, fingers=1), "w", 0.415, "minimum of 0.42 um"),
        (dict(w=10.005, fingers=1), "w", 10.005, "maximum of 10.0 um"),
        (dict(w=6.715, fingers=16), "w", 6.715, "minimum of 6.72 um"),
        (dict(w=160.005, fingers=16), "w", 160.005, "maximum of 160.0 um"),
        (dict(units=1), "units", 1, "minimum of 2"),
        (dict(units=17), "units", 17, "maximum of 16"),
        (dict(units=18), "units", 18, "maximum of 16"),
        (dict(fingers=0), "fingers", 0, "minimum of 1"),
        (dict(fingers=17), "fingers", 17, "maximum of 16"),
        (dict(dummies=0), "dummies", 0, "minimum of 1"),
        (dict(dummies=5), "dummies", 5, "maximum of 4"),
    ],
)
def test_past_a_limit(changes, field, value, bound):
    assert_names(refusal(**changes), "DiffPair", field, value, bound)


@pytest.mark.parametrize(
    "changes",
    [
        dict(l=0.15),
        dict(l=20),
        dict(w=0.84),
        dict(w=20),
        dict(w=0.42, fingers=1),
        dict(w=10, fingers=1),
        dict(w=6.72, fingers=16),
        dict(w=160, fingers=16),
        dict(units=2),
        dict(units=16),
        dict(fingers=1),
        dict(fingers=16, w=16),
        dict(dummies=1),
        dict(dummies=4),
    ],
)
def test_inside_the_limits(changes):
    item = pair(**changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


# garbled values
@pytest.mark.parametrize(
    "field, value, bound",
    [
        ("l", "0.5", "must be a length in um"),
        ("l", NAN, "finite length"),
        ("l", math.inf, "finite length"),
        ("l", -0.5, "minimum of 0.15 um"),
        ("l", 0.502, "off the 5 nm grid"),
        ("l", True, "must be a length in um"),
        ("w", "2", "must be a length in um"),
        ("w", NAN, "finite length"),
        ("w", -2, "minimum of 0.84 um"),
        ("w", 2.002, "off the 5 nm grid"),
        ("w", 1.265, "split into 2 fingers"),
        ("units", True, "whole number"),
        ("units", 4.0, "whole number"),
        ("units", "4", "whole number"),
        ("units", (2, 2), "whole number"),
        ("units", None, "whole number"),
        ("fingers", True, "whole number"),
        ("fingers", 2.0, "whole number"),
        ("dummies", "1", "whole number"),
        ("dummies", -1, "minimum of 1"),
        ("device", "nokit", "not one of nfet_01v8, pfet_01v8"),
        ("device", "NFET_01V8", "not one of nfet_01v8, pfet_01v8"),
    ],
)
def test_garbled_value(field, value, bound):
    assert_names(refusal(**{field: value}), "DiffPair", field, value, bound)


def test_unhashable_device():
    assert_names(refusal(device=["nfet_01v8"]), "DiffPair", "device", ["nfet_01v8"], "not one of")


# centroid refusals
@pytest.mark.parametrize("units", [3, 5, 15])
def test_odd_units_refused(units):
    assert_names(refusal(units=units), "DiffPair", "units", units, "must be even")


@pytest.mark.parametrize("units, fingers", [(2, 1), (2, 3), (6, 1), (10, 5), (2, 15)])
def test_finger_without_partner_refused(units, fingers):
    error = refusal(units=units, fingers=fingers, w=round(0.42 * fingers, 3))
    assert_names(error, "DiffPair", "fingers", fingers, f"({units // 2} x {fingers}); fingers share drains in pairs")


@pytest.mark.parametrize("units, fingers", [(4, 1), (4, 3), (2, 2), (6, 2), (2, 6), (16, 16), (12, 1)])
def test_centroid_legal(units, fingers):
    item = pair(units=units, fingers=fingers, w=round(0.42 * fingers, 3))
    assert item.pairs * 4 == units * fingers


# row order
@pytest.mark.parametrize("pairs", range(1, 9))
def test_rows_share_a_centroid(pairs):
    lower = pair_slots(pairs)
    upper = [1 - side for side in lower]
    assert len(lower) == 2 * pairs
    for side in (0, 1):
        assert lower.count(side) == pairs
        places = [index for row in (lower, upper) for index, owner in enumerate(row) if owner == side]
        assert sum(places) / len(places) == pytest.approx((len(lower) - 1) / 2)


@pytest.mark.parametrize("pairs", [2, 4, 6, 8])
def test_even_rows_are_palindromes(pairs):
    row = pair_slots(pairs)
    assert row == row[::-1]


def test_first_rows():
    assert pair_slots(1) == [0, 1]
    assert pair_slots(2) == [0, 1, 1, 0]
    assert pair_slots(3) == [0, 1, 0, 1, 1, 0]


# names
@pytest.mark.parametrize(
    "first, second",
    [
        (pair(), pair()),
        (pair(w=2.0, l=0.50), pair(w=2, l=0.5)),
        (Guarded(pair()), Guarded(pair(), 0.5)),
    ],
)
def test_equal_names(first, second):
    assert first == second
    assert first.name == second.name


@pytest.mark.parametrize(
    "first, second",
    [
        (pair(l=0.5), pair(l=0.505)),
        (pair(w=2), pair(w=2.01)),
        (pair(units=4), pair(units=6)),
        (pair(fingers=2), pair(fingers=4, w=4)),
        (pair(dummies=1), pair(dummies=2)),
        (pair(device="nfet_01v8"), pair(device="pfet_01v8")),
        (Guarded(pair()), pair()),
    ],
)
def test_unequal_names(first, second):
    assert first.name != second.name
    assert from_name(first.name) == first
    assert from_name(second.name) == second


@pytest.mark.parametrize(
    "item, name",
    [
        (pair(), "diffpair_nfet_w2_l0p5_u4_f2_d1"),
        (pair(device="pfet_01v8", w=0.84, l=0.15, units=2), "diffpair_pfet_w0p84_l0p15_u2_f2_d1"),
        (pair(w=160, l=20, units=16, fingers=16, dummies=4), "diffpair_nfet_w160_l20_u16_f16_d4"),
        (Guarded(pair(w=1.01, l=0.155, units=6), 0.415), "diffpair_nfet_w1p01_l0p155_u6_f2_d1_ring0p415"),
    ],
)
def test_name_round_trip(item, name):
    assert item.name == name
    parsed = from_name(name)
    assert parsed == item
    assert type(parsed) is type(item)


@pytest.mark.parametrize(
    "name",
    [
        "diffpair",
        "diffpair_nfet_w2_l0p5_u4_f2",
        "diffpair_nfet_w2_l0p5_u4x4_f2_d1",
        "diffpair_nfet_w2_l0p5_u4_f2_d1_",
        "diffpair_nfet_w2p0_l0p5_u4_f2_d1",
        "diffpair_nfet_w2_l0p50_u4_f2_d1",
        "diffpair_nfet_w2_l0p5_u04_f2_d1",
        "diffpair_nfet_w2_l0p5_u4_f02_d1",
        "diffpair_nfet_w2_l0p5_u4_f2_d01",
        "diffpair_nfet_w2_l0p5_u4_f2_d1_ring0p5_ring0p5",
        "diffpair_nfet_w2_l0p5_u-4_f2_d1",
    ],
)
def test_garbled_name(name):
    with pytest.raises(ValueError):
        from_name(name)


def test_unknown_device_token():
    with pytest.raises(ValueError, match="no device 'nokit'"):
        from_name("diffpair_nokit_w2_l0p5_u4_f2_d1")


@pytest.mark.parametrize(
    "name, field",
    [
        ("diffpair_nfet_w2_l0p5_u3_f2_d1", "DiffPair.units"),
        ("diffpair_nfet_w0p42_l0p5_u2_f1_d1", "DiffPair.fingers"),
        ("diffpair_nfet_w2_l0p1_u4_f2_d1", "DiffPair.l"),
    ],
)
def test_name_refused_by_the_fields(name, field):
    with pytest.raises(ParameterError, match=field):
        from_name(name)


# ports and subcircuit
def test_ports():
    assert pair().ports == ["D1", "D2", "G1", "G2", "S", "B"]
    assert Guarded(pair()).ports == ["D1", "D2", "G1", "G2", "S", "B"]


@pytest.mark.parametrize("device, body", [("nfet_01v8", "substrate"), ("pfet_01v8", "nwell")])
def test_body_kind(device, body):
    assert pair(device=device).body_kind == body


# rows A B and B A put one end finger of each side in each row
def test_subckt_text():
    text = pair(w=0.84, l=0.15, units=2).subckt()
    model = "sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"
    inner = "AD=0.0588 AS=0.0588 PD=0.7 PS=0.7"
    outer = "AD=0.0588 AS=0.1197 PD=0.7 PS=1.41"
    assert text.splitlines() == [
        ".subckt diffpair_nfet_w0p84_l0p15_u2_f2_d1 D1 D2 G1 G2 S B",
        f"XD1_0 D1 G1 S B {model} {outer}",
        f"XD1_1 D1 G1 S B {model} {inner}",
        f"XD1_2 D1 G1 S B {model} {inner}",
        f"XD1_3 D1 G1 S B {model} {outer}",
        f"XD2_0 D2 G2 S B {model} {inner}",
        f"XD2_1 D2 G2 S B {model} {outer}",
        f"XD2_2 D2 G2 S B {model} {outer}",
        f"XD2_3 D2 G2 S B {model} {inner}",
        ".ends",
    ]


@pytest.mark.parametrize("device, model", [("nfet_01v8", "sky130_fd_pr__nfet_01v8"), ("pfet_01v8", "sky130_fd_pr__pfet_01v8")])
def test_subckt_one_instance_per_finger(device, model):
    item = pair(device=device, w=3.03, l=1, units=4, fingers=3, dummies=2)
    text = item.subckt()
    assert "m=" not in text.lower()
    elements = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(elements) == 2 * 4 * 3
    assert len({words[0] for words in elements}) == len(elements)
    assert {tuple(words[5:8]) for words in elements} == {(model, "W=1.01", "L=1")}
    assert sorted({tuple(words[1:5]) for words in elements}) == [("D1", "G1", "S", "B"), ("D2", "G2", "S", "B")]


# drawn views
DRAWN = {
    "smallest": pair(w=0.84, l=0.15, units=2),
    "odd_pairs": pair(device="pfet_01v8", w=1.26, l=0.15, units=4, fingers=3, dummies=4),
    "guarded": Guarded(pair(device="pfet_01v8"), 0.41),
}


@pytest.fixture(scope="module", params=list(DRAWN))
def written(request, tmp_path_factory):
    item = DRAWN[request.param]
    paths = item.write(tmp_path_factory.mktemp(request.param))
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    return item, paths, layout


def test_drawn_cell(written):
    item, _, layout = written
    assert [cell.name for cell in layout.top_cells()] == [item.name]
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_lef_pins_are_the_ports(written):
    item, paths, layout = written
    text = paths["lef"].read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == item.ports
    assert set(port_shapes(layout.top_cell())) == set(item.ports)


def test_spice_view(written):
    item, paths, _ = written
    assert paths["spice"].read_text().endswith(item.subckt())


def test_body_buses_reach_both_edges():
    layout = new_layout()
    cell = DRAWN["smallest"].draw(layout)
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.MET1))).merged()
    left, right = metal.bbox().left, metal.bbox().right
    bodies = port_shapes(cell)["B"][layers.MET1]
    assert len(bodies) == 2
    for body in bodies:
        assert (body.left, body.right) == (left, right)
        band = kdb.Region(kdb.Box(left, body.bottom, right, body.top))
        assert ((metal & band) ^ kdb.Region(body)).is_empty()
