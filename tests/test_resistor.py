import math
import re

import klayout.db as kdb
import pytest

from mazlay.cells import from_name
from mazlay.draw import new_layout
from mazlay.primitives import Guarded, ResistorString
from mazlay.sky130 import layers
from mazlay.sky130.xhigh_po import string_resistance
from mazlay.units import ParameterError
from refusals import assert_names

NAN = float("nan")

LEGAL = dict(width=1.41, length=0.68, segments=10, taps=())

CHAIN = {
    "tap": layers.TAP, "poly": layers.POLY, "licon": layers.LICON,
    "li": layers.LI, "mcon": layers.MCON, "met1": layers.MET1,
}


def string(**changes) -> ResistorString:
    return ResistorString(**{**LEGAL, **changes})


def refusal(**changes) -> ParameterError:
    with pytest.raises(ParameterError) as caught:
        string(**changes)
    return caught.value


# limits just past and just inside
@pytest.mark.parametrize(
    "changes, field, value, bound",
    [
        (dict(length=0.505), "length", 0.505, "minimum of 0.51 um"),
        (dict(length=100.005), "length", 100.005, "maximum of 100.0 um"),
        (dict(segments=0), "segments", 0, "minimum of 1"),
        (dict(segments=33), "segments", 33, "maximum of 32"),
        (dict(taps=(0,)), "taps", 0, "minimum of 1"),
        (dict(taps=(10,)), "taps", 10, "maximum of 9"),
        (dict(segments=1, taps=(1,)), "taps", 1, "maximum of 0"),
    ],
)
def test_past_a_limit(changes, field, value, bound):
    assert_names(refusal(**changes), "ResistorString", field, value, bound)


@pytest.mark.parametrize(
    "changes",
    [
        dict(length=0.51),
        dict(length=100),
        dict(segments=1),
        dict(segments=32),
        dict(taps=(1,)),
        dict(taps=(9,)),
        dict(taps=tuple(range(1, 10))),
        dict(segments=32, taps=(31,)),
    ],
)
def test_inside_the_limits(changes):
    item = string(**changes)
    for field, value in changes.items():
        assert getattr(item, field) == value


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_width(width):
    item = string(width=width)
    assert item.width == width
    assert item.model == f"sky130_fd_pr__res_xhigh_po_{str(width).replace('.', 'p')}"


@pytest.mark.parametrize("width", [0.34, 0.36, 0.5, 1.4, 1.42, 2, 5.74, 0.0, -1.41])
def test_width_not_in_the_set(width):
    error = refusal(width=width)
    assert_names(error, "ResistorString", "width", width, "not one of")
    assert "0.35, 0.69, 1.41, 2.85, 5.73" in error.bound


# garbled values
@pytest.mark.parametrize(
    "field, value, bound",
    [
        ("width", "1.41", "not one of"),
        ("width", True, "not one of"),
        ("width", NAN, "not one of"),
        ("width", None, "not one of"),
        ("length", "0.575", "must be a length in um"),
        ("length", NAN, "finite length"),
        ("length", math.inf, "finite length"),
        ("length", True, "must be a length in um"),
        ("length", -0.575, "minimum of 0.51 um"),
        ("length", 0.577, "off the 5 nm grid"),
        ("segments", True, "whole number"),
        ("segments", 10.0, "whole number"),
        ("segments", "10", "whole number"),
        ("segments", -1, "minimum of 1"),
        ("taps", "3x5", "must list junction indices"),
        ("taps", 3, "must list junction indices"),
        ("taps", None, "must list junction indices"),
    ],
)
def test_garbled_value(field, value, bound):
    assert_names(refusal(**{field: value}), "ResistorString", field, value, bound)


@pytest.mark.parametrize(
    "taps, value, bound",
    [
        ((5, 3), (5, 3), "must rise strictly"),
        ((3, 3), (3, 3), "must rise strictly"),
        ((2, 7, 4), (2, 7, 4), "must rise strictly"),
        ((3, 0), 0, "minimum of 1"),
        ((3, 10), 10, "maximum of 9"),
        ((2.0,), 2.0, "whole number"),
        (("3",), "3", "whole number"),
        ((True,), True, "whole number"),
        ((3, None), None, "whole number"),
    ],
)
def test_garbled_taps(taps, value, bound):
    assert_names(refusal(taps=taps), "ResistorString", "taps", value, bound)


def test_taps_list_becomes_tuple():
    assert string(taps=[3, 5]).taps == (3, 5)


# names
@pytest.mark.parametrize(
    "item, name",
    [
        (string(), "rstring_w1p41_l0p68_s10"),
        (string(taps=(3, 5)), "rstring_w1p41_l0p68_s10_t3x5"),
        (string(width=0.35, length=0.51, segments=1), "rstring_w0p35_l0p51_s1"),
        (string(width=5.73, length=100, segments=32, taps=(31,)), "rstring_w5p73_l100_s32_t31"),
        (Guarded(string(length=2.505, segments=4)), "rstring_w1p41_l2p505_s4_ring0p5"),
    ],
)
def test_name(item, name):
    assert item.name == name
    assert from_name(name) == item


@pytest.mark.parametrize(
    "first, second",
    [
        (string(), string()),
        (string(length=0.680), string(length=0.68)),
        (string(taps=[3, 5]), string(taps=(3, 5))),
    ],
)
def test_equal_names(first, second):
    assert first == second
    assert first.name == second.name


@pytest.mark.parametrize(
    "first, second",
    [
        (string(length=0.68), string(length=0.685)),
        (string(width=1.41), string(width=2.85)),
        (string(segments=10), string(segments=9)),
        (string(taps=()), string(taps=(3,))),
        (string(taps=(3,)), string(taps=(3, 5))),
        (string(segments=13, taps=(1, 2)), string(segments=13, taps=(12,))),
    ],
)
def test_unequal_names(first, second):
    assert first.name != second.name
    assert from_name(first.name) == first
    assert from_name(second.name) == second


@pytest.mark.parametrize(
    "name",
    [
        "rstring_w1p41_l0p68_s010",
        "rstring_w1p41_l0p68_s10_t03",
        "rstring_w1p410_l0p68_s10",
        "rstring_w1p41_l0p680_s10",
        "rstring_w1p41_l0p68_s10_t",
        "rstring_w1p41_l0p68_s10_t3x",
        "rstring_w1p41_l0p68_s10_t5x3",
        "rstring_w1p41_l0p68_s10_t3x3",
        "rstring_w1p41_l0p68",
        "rstring_w1p4_l0p68_s10",
        "rstring_w1p41_l0p5_s10",
        "rstring_w1p41_l0p68_s33",
        "rstring_w1p41_l0p68_s10_ring0p5_ring0p5",
    ],
)
def test_name_refused(name):
    with pytest.raises(ValueError):
        from_name(name)


# ports and subcircuit
@pytest.mark.parametrize(
    "item, ports",
    [
        (string(), ["T0", "T10", "B"]),
        (string(taps=(3, 5)), ["T0", "T3", "T5", "T10", "B"]),
        (string(segments=1), ["T0", "T1", "B"]),
        (string(segments=4, taps=(1, 2, 3)), ["T0", "T1", "T2", "T3", "T4", "B"]),
    ],
)
def test_ports(item, ports):
    assert item.ports == ports
    assert Guarded(item).ports == ports


def test_body_kind():
    assert string().body_kind == "substrate"


def test_subckt():
    assert string(width=0.35, length=2.005, segments=3, taps=(1,)).subckt() == (
        ".subckt rstring_w0p35_l2p005_s3_t1 T0 T1 T3 B\n"
        "XR1 T0 T1 B sky130_fd_pr__res_xhigh_po_0p35 L=2.005\n"
        "XR2 T1 T2 B sky130_fd_pr__res_xhigh_po_0p35 L=2.005\n"
        "XR3 T2 T3 B sky130_fd_pr__res_xhigh_po_0p35 L=2.005\n"
        "XD0 B B B sky130_fd_pr__res_xhigh_po_0p35 L=2.005\n"
        "XD1 B B B sky130_fd_pr__res_xhigh_po_0p35 L=2.005\n"
        ".ends\n"
    )


def test_subckt_has_no_multiplier():
    text = string(taps=(3, 5)).subckt().lower()
    assert not re.search(r"\bm\s*=", text)
    assert len(re.findall(r"^xr\d+ ", text, re.M)) == 10


# resistance
def test_resistance_is_the_prediction():
    item = string(width=2.85, length=3.5, segments=7)
    assert item.resistance() == string_resistance(2.85, 3.5, 7)


@pytest.mark.parametrize(
    "item, target",
    [
        (string(), 10_500),
        (string(length=2.505, segments=4), 15_000),
    ],
)
def test_tia_resistors(item, target):
    assert item.resistance() == pytest.approx(target, rel=0.01)


# drawn views
def written(item, folder) -> tuple[kdb.Layout, str]:
    paths = item.write(folder)
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    return layout, paths["lef"].read_text()


def region(layout: kdb.Layout, pair) -> kdb.Region:
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).merged()


@pytest.mark.parametrize(
    "item",
    [
        string(),
        string(taps=(3, 5)),
        string(width=0.35, length=0.51, segments=1),
        Guarded(string(width=5.73, length=2.005, segments=3, taps=(1, 2))),
    ],
)
def test_lef_pins_are_the_ports(item, tmp_path):
    _, lef = written(item, tmp_path)
    assert re.findall(r"^  PIN (\S+)$", lef, re.M) == item.ports


@pytest.mark.parametrize(
    "item",
    [
        string(),
        string(width=0.35, length=0.51, segments=1),
        string(width=5.73, length=2.005, segments=3, taps=(1, 2)),
        string(width=0.69, length=100, segments=2),
        Guarded(string(width=2.85, length=1.235, segments=4)),
    ],
)
def test_drawn_body_length(item, tmp_path):
    layout, _ = written(item, tmp_path)
    inner = getattr(item, "inner", item)
    bodies = list(region(layout, layers.POLYRES).each())
    assert len(bodies) == inner.segments + 2
    for body in bodies:
        assert body.is_box()
        assert body.bbox().height() == round(inner.length * 1000)
        assert body.bbox().width() == round(inner.width * 1000)


def test_body_length_of_a_wrong_drawing_is_caught(tmp_path):
    layout, _ = written(string(), tmp_path)
    shapes = layout.top_cell().shapes(layout.layer(*layers.POLYRES))
    first = next(iter(shapes.each()))
    shapes.replace(first, first.box.enlarged(0, 5))
    heights = {body.bbox().height() for body in region(layout, layers.POLYRES).each()}
    assert heights == {680, 690}


def body_strips(layout: kdb.Layout) -> list[kdb.Box]:
    cell = layout.top_cell()
    labels = kdb.Texts(cell.begin_shapes_rec(layout.layer(*layers.MET1_LABEL)))
    centres = [text.bbox().center() for text in labels.each() if text.string == "B"]
    pins = [polygon.bbox() for polygon in region(layout, layers.MET1_PIN).each()]
    return sorted((box for box in pins if any(box.contains(centre) for centre in centres)), key=lambda box: box.bottom)


def test_body_pin_spans_the_cell(tmp_path):
    layout, _ = written(string(), tmp_path)
    extent = layout.top_cell().bbox()
    [strip] = body_strips(layout)
    assert (strip.left, strip.right) == (extent.left, extent.right)
    band = kdb.Region(kdb.Box(extent.left, strip.bottom, extent.right, strip.top))
    assert (region(layout, layers.MET1) & band).area() == band.area()


def test_ring_joins_the_body_pin(tmp_path):
    layout, _ = written(Guarded(string(length=2.505, segments=4)), tmp_path)
    ring, strip = body_strips(layout)
    assert ring.top < strip.bottom
    band = kdb.Region(kdb.Box(ring.left, strip.bottom, ring.right, strip.top))
    assert (region(layout, layers.MET1) & band).area() == band.area()


def nets(item) -> tuple[int, list[str]]:
    """Count of nets in the tap, head and metal chain, and the labelled ones; POLYRES cuts the bars."""
    layout = new_layout()
    cell = item.draw(layout)
    heads = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY))) - kdb.Region(
        cell.begin_shapes_rec(layout.layer(*layers.POLYRES))
    )
    scratch = layout.layer(1, 0)
    cell.shapes(scratch).insert(heads)
    chain = dict(CHAIN, poly=(1, 0))
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    conductors = [extractor.make_layer(layout.layer(*pair), name) for name, pair in chain.items()]
    labels = extractor.make_text_layer(layout.layer(*layers.MET1_LABEL), "labels")
    for name in ("tap", "poly", "li", "met1"):
        extractor.connect(conductors[list(chain).index(name)])
    for lower, upper in (("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        extractor.connect(conductors[list(chain).index(lower)], conductors[list(chain).index(upper)])
    extractor.connect(conductors[-1], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    found = list(circuit.each_net())
    return len(found), sorted(net.name for net in found if net.name)


@pytest.mark.parametrize(
    "item",
    [string(), string(taps=(3, 5)), string(segments=1), string(width=5.73, length=2.005, segments=3, taps=(1, 2))],
)
def test_junctions_are_separate_nets(item):
    count, named = nets(item)
    assert count == item.segments + 2
    assert named == sorted(item.ports)


# drawing grid
@pytest.mark.parametrize("item", [string(width=2.85, length=1.235, segments=3, taps=(2,)), Guarded(string(), 0.415)])
def test_shapes_on_grid(item):
    layout = new_layout()
    cell = item.draw(layout)
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                continue
            box = shape.shape().bbox().transformed(shape.trans())
            edges = (box.left, box.bottom, box.right, box.top)
            assert not any(edge % 5 for edge in edges), (layout.get_info(index), box)
