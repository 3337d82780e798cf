import pytest

from mazlay.cells import from_name
from mazlay.draw import new_layout
from mazlay.layoutcheck import extract
from mazlay.primitives import Guarded, Row
from mazlay.units import ParameterError
from refusals import assert_names

LEGAL = dict(device="nfet_01v8", w=8, l=0.5, fingers=4, dummies=1)


def row(**changes) -> Row:
    return Row(**{**LEGAL, **changes})


def refusal(**changes) -> ParameterError:
    with pytest.raises(ParameterError) as caught:
        row(**changes)
    return caught.value


# limits just past and just inside
@pytest.mark.parametrize(
    "changes, field, value, bound",
    [
        (dict(fingers=2, w=4), "fingers", 2, "minimum of 4"),
        (dict(fingers=34), "fingers", 34, "maximum of 32"),
        (dict(fingers=5, w=10), "fingers", 5, "must be even"),
        (dict(w=1.675), "w", 1.675, "minimum of 1.68 um"),
        (dict(w=40.005), "w", 40.005, "maximum of 40.0 um"),
        (dict(w=8.01), "w", 8.01, "off the 5 nm grid"),
        (dict(l=0.145), "l", 0.145, "minimum of 0.15 um"),
        (dict(dummies=0), "dummies", 0, "minimum of 1"),
        (dict(dummies=5), "dummies", 5, "maximum of 4"),
        (dict(device="nokit_01v8"), "device", "nokit_01v8", "not one of"),
    ],
)
def test_past_a_limit(changes, field, value, bound):
    assert_names(refusal(**changes), "Row", field, value, bound)


@pytest.mark.parametrize("changes", [dict(fingers=4, w=1.68), dict(fingers=32, w=320), dict(w=40), dict(dummies=4), dict(device="pfet_01v8")])
def test_inside_the_limits(changes):
    item = row(**changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


def test_odd_split_off_the_grid():
    assert_names(refusal(w=8, fingers=6), "Row", "w", 8, "leaves them off the 5 nm grid")


def test_name_parses_back():
    item = row()
    assert item.name == "row_nfet_w8_l0p5_f4_d1"
    assert from_name(item.name) == item
    assert from_name("row_pfet_w4_l1_f4_d2_ring0p5") == Guarded(Row("pfet_01v8", 4, 1, 4, 2), 0.5)


def test_schematic_repeats_fingers():
    text = row().subckt()
    assert text.splitlines()[0] == ".subckt row_nfet_w8_l0p5_f4_d1 D G S B"
    assert text.count("X") == 4
    assert "X3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.5" in text
    assert " m=" not in text.lower()


# drawn row, read back by extraction
@pytest.mark.parametrize("item", [row(), row(fingers=6, w=6, dummies=2), row(device="pfet_01v8", fingers=8, w=16)])
def test_drawn_terminals(item):
    layout = new_layout()
    cell = item.draw(layout)
    found = extract(layout, cell.name)
    active = [transistor for transistor in found.transistors if not transistor.is_dummy]
    dummies = [transistor for transistor in found.transistors if transistor.is_dummy]
    assert len(active) == item.fingers
    assert len(dummies) == 2 * item.dummies
    assert {transistor.gate for transistor in active} == {"G"}
    assert {frozenset((transistor.source, transistor.drain)) for transistor in active} == {frozenset(("S", "D"))}
    assert {transistor.gate for transistor in dummies} == {"S"}
