import klayout.db as kdb
import pytest

from mazlay.draw import new_layout
from mazlay.primitives import GuardRing, Guarded, Mirror
from mazlay.sky130 import layers, rules
from mazlay.units import ParameterError
from refusals import assert_names

NAN = float("nan")

LEGAL = dict(kind="substrate", inner_width=2, inner_height=3, width=0.5)

CHAIN = {"tap": layers.TAP, "licon": layers.LICON, "li": layers.LI, "mcon": layers.MCON, "met1": layers.MET1}


def ring(**changes) -> GuardRing:
    return GuardRing(**{**LEGAL, **changes})


def mirror() -> Mirror:
    return Mirror("nfet_01v8", 0.84, 0.15, (1, 2))


# ring limits
@pytest.mark.parametrize(
    "field, value, bound",
    [
        ("inner_width", 0.625, "minimum of 0.63 um"),
        ("inner_width", 500.005, "maximum of 500.0 um"),
        ("inner_height", 0.625, "minimum of 0.63 um"),
        ("inner_height", 500.005, "maximum of 500.0 um"),
        ("width", 0.405, "minimum of 0.41 um"),
        ("width", 5.005, "maximum of 5.0 um"),
        ("kind", "pwell", "not one of substrate, nwell"),
        ("kind", "sub", "not one of substrate, nwell"),
        ("inner_width", "2", "must be a length in um"),
        ("inner_width", NAN, "finite length"),
        ("inner_height", -3, "minimum of 0.63 um"),
        ("inner_height", 3.002, "off the 5 nm grid"),
        ("width", True, "must be a length in um"),
        ("width", 0.502, "off the 5 nm grid"),
    ],
)
def test_ring_refused(field, value, bound):
    with pytest.raises(ParameterError) as caught:
        ring(**{field: value})
    assert_names(caught.value, "GuardRing", field, value, bound)


@pytest.mark.parametrize(
    "field, value",
    [
        ("inner_width", 0.63),
        ("inner_width", 500),
        ("inner_height", 0.63),
        ("inner_height", 500),
        ("width", 0.41),
        ("width", 5),
        ("kind", "nwell"),
    ],
)
def test_ring_inside_the_limits(field, value):
    assert getattr(ring(**{field: value}), field) == value


# guarded limits
@pytest.mark.parametrize(
    "inner, width, field, bound",
    [
        (mirror(), 0.405, "width", "minimum of 0.41 um"),
        (mirror(), 5.005, "width", "maximum of 5.0 um"),
        (mirror(), NAN, "width", "finite length"),
        (mirror(), "0.5", "width", "must be a length in um"),
        (GuardRing("substrate", 2, 2), 0.5, "inner", "must be a primitive with a body port"),
        ("mirror", 0.5, "inner", "must be a primitive with a body port"),
    ],
)
def test_guarded_refused(inner, width, field, bound):
    with pytest.raises(ParameterError) as caught:
        Guarded(inner, width)
    assert_names(caught.value, "Guarded", field, width if field == "width" else inner, bound)


def test_guarded_nested_refused():
    with pytest.raises(ParameterError, match="Guarded.inner"):
        Guarded(Guarded(mirror()))


@pytest.mark.parametrize("width", [0.41, 5])
def test_guarded_inside_the_limits(width):
    assert Guarded(mirror(), width).width == width


# drawing grid
def off_grid(item) -> list[str]:
    layout = new_layout()
    cell = item.draw(layout)
    found = []
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                continue
            box = shape.shape().bbox().transformed(shape.trans())
            if any(edge % 5 for edge in (box.left, box.bottom, box.right, box.top)):
                found.append(f"{layout.get_info(index)} {box}")
    return found


@pytest.mark.parametrize("item", [ring(width=0.41), ring(kind="nwell", inner_width=2.005), Guarded(mirror(), 0.5)])
def test_shapes_on_grid(item):
    assert off_grid(item) == []


@pytest.mark.parametrize("item", [ring(width=0.415), Guarded(mirror(), 0.505)])
def test_odd_width_on_grid(item):
    assert off_grid(item) == []


# connectivity
def connectivity(cell: kdb.Cell) -> tuple[list[str], list[int]]:
    """Net names of the tap to met1 chain with the met1 labels, and the hole count of each merged tap polygon."""
    layout = cell.layout()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    conductors = [extractor.make_layer(layout.layer(*pair), name) for name, pair in CHAIN.items()]
    labels = extractor.make_text_layer(layout.layer(*layers.MET1_LABEL), "labels")
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(conductors[-1])
    extractor.connect(conductors[-1], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    nets = [net.name for net in circuit.each_net()]
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.TAP))).merged()
    return nets, [polygon.holes() for polygon in tap.each()]


def written_ring(kind: str, folder) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(ring(kind=kind).write(folder)["gds"]))
    return layout


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_is_one_closed_net(kind, tmp_path):
    layout = written_ring(kind, tmp_path)
    nets, holes = connectivity(layout.top_cell())
    assert nets == ["B"]
    assert holes == [1]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_gapped_ring_is_caught(kind, tmp_path):
    layout = written_ring(kind, tmp_path)
    cell = layout.top_cell()
    gapped = layout.create_cell(f"{cell.name}_gap")
    gapped.copy_tree(cell)

    # cut the left side between two contacts
    tap = kdb.Region(gapped.shapes(layout.layer(*layers.TAP)))
    cuts = kdb.Region(gapped.shapes(layout.layer(*layers.LICON)))
    band = round(LEGAL["width"] * 1000)
    left = kdb.Box(tap.bbox().left, tap.bbox().bottom, tap.bbox().left + band, tap.bbox().top)
    bottoms = sorted({polygon.bbox().bottom for polygon in (cuts & kdb.Region(left)).each()})
    middle = bottoms[len(bottoms) // 2]
    gap = kdb.Region(kdb.Box(left.left - 100, middle - 140, left.right + 100, middle - 40))
    for pair in (layers.TAP, layers.LI, layers.MET1):
        shapes = gapped.shapes(layout.layer(*pair))
        kept = kdb.Region(shapes) - gap
        shapes.clear()
        shapes.insert(kept)

    # a ring cut once still forms one net, so only the missing hole shows the gap
    nets, holes = connectivity(gapped)
    assert nets == ["B"]
    assert holes == [0]


# contact spacing
def column_steps(item) -> list[int]:
    """Steps between the contacts of the left side, bottom row and top row included."""
    layout = new_layout()
    cell = item.draw(layout)
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.TAP))).bbox()
    band = round(item.width * 1000)
    cuts = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.LICON)))
    side = cuts & kdb.Region(kdb.Box(tap.left, tap.bottom, tap.left + band, tap.top))
    bottoms = sorted(polygon.bbox().bottom for polygon in side.each())
    return [upper - lower for lower, upper in zip(bottoms, bottoms[1:])]


@pytest.mark.parametrize(
    "item",
    [ring(width=0.41), ring(inner_height=0.63), ring(kind="nwell", inner_height=7.115, width=0.415), Guarded(mirror(), 0.41)],
)
def test_column_contacts_evenly_spread(item):
    steps = column_steps(item)
    pitch = round((rules.LICON_SIZE + rules.MCON_SPACE) * 1000)
    assert min(steps) >= pitch
    assert max(steps) - min(steps) <= 5
