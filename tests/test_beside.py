import klayout.db as kdb
import pytest

from mazlay.cells import from_name
from mazlay.draw import new_layout
from mazlay.primitives import Beside, GuardRing, Guarded, Mirror
from mazlay.sky130 import layers
from mazlay.units import ParameterError
from mazlay.views import port_shapes
from refusals import assert_names

NFET = Guarded(Mirror("nfet_01v8", 2.0, 1.0, (1, 4)))
PFET = Guarded(Mirror("pfet_01v8", 2.0, 1.0, (1, 4)))


def test_name_parses_back():
    item = Beside(NFET, PFET)
    assert item.name == f"beside_{NFET.name}__{PFET.name}"
    assert from_name(item.name) == item


def test_order_matters():
    assert Beside(NFET, PFET).name != Beside(PFET, NFET).name


def test_ports_carry_their_side():
    assert Beside(NFET, PFET).ports == [
        "REF_L", "OUT_L", "S_L", "B_L", "REF_R", "OUT_R", "S_R", "B_R",
    ]


def test_elements_are_renamed_on_each_side():
    lines = Beside(NFET, PFET).elements()
    assert len(lines) == len(NFET.elements()) + len(PFET.elements())
    assert lines[0] == "XREF_0_L REF_L REF_L S_L B_L sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.14 AS=0.14 PD=1.28 PS=1.28"
    assert lines[-1].startswith("XOUT_7_R OUT_R REF_R S_R B_R sky130_fd_pr__pfet_01v8 ")
    names = [line.split()[0] for line in lines]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize(
    "field, value, bound",
    [
        ("right", NFET, "must differ from left"),
        ("left", "mirror", "must be a primitive other than Beside"),
        ("right", Beside(NFET, PFET), "must be a primitive other than Beside"),
        ("space", 1.265, "minimum of 1.27 um"),
        ("space", 50.005, "maximum of 50.0 um"),
        ("space", 2.002, "off the 5 nm grid"),
    ],
)
def test_refused(field, value, bound):
    fields = dict(left=NFET, right=PFET, space=2.0)
    fields[field] = value
    with pytest.raises(ParameterError) as caught:
        Beside(**fields)
    assert_names(caught.value, "Beside", field, value, bound)


def test_drawing_keeps_both_halves_apart():
    layout = new_layout()
    cell = Beside(NFET, PFET).draw(layout)
    pins = port_shapes(cell)
    assert sorted(pins) == sorted(Beside(NFET, PFET).ports)
    left_edge = max(box.right for port in ("REF_L", "OUT_L", "S_L", "B_L") for boxes in pins[port].values() for box in boxes)
    right_edge = min(box.left for port in ("REF_R", "OUT_R", "S_R", "B_R") for boxes in pins[port].values() for box in boxes)
    assert right_edge - left_edge >= 2000
    assert cell.bbox().left == 0 and cell.bbox().bottom == 0
    assert cell.child_instances() == 0
    taps = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.TAP))).merged()
    assert sum(1 for polygon in taps.each() if polygon.holes() == 1) == 2


def test_ring_alone_has_no_elements():
    item = Beside(GuardRing("substrate", 2, 3), GuardRing("nwell", 2, 3))
    assert item.elements() == []
    assert item.ports == ["B_L", "B_R"]
