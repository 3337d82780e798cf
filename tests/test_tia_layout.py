import klayout.db as kdb
import pytest

from mazlay.blocks import RgcTia
from mazlay.blocks.tia import RING_WIDTH, ROW_SPACE, _Floorplan
from mazlay.draw import new_layout
from mazlay.sky130 import layers, rules
from mazlay.views import port_shapes

EDGES = {"IN": "bottom", "IBIAS": "bottom", "VSS": "bottom", "OUT": "top", "VDD": "top"}


@pytest.fixture(scope="module")
def tia():
    return RgcTia.from_record()


@pytest.fixture(scope="module")
def written(tia, tmp_path_factory):
    paths = tia.write(tmp_path_factory.mktemp("tia"))
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    return paths, layout


def size(item) -> tuple[float, float]:
    layout = new_layout()
    box = item.draw(layout).bbox()
    return box.width() / 1000, box.height() / 1000


def test_one_flat_cell(written):
    _, layout = written
    assert [cell.name for cell in layout.each_cell()] == ["rgc_tia"]
    assert layout.top_cell().child_cells() == 0


def test_ports_are_pins_at_the_edges(tia, written):
    _, layout = written
    cell = layout.top_cell()
    box = cell.bbox()
    shapes = port_shapes(cell)
    assert sorted(shapes) == sorted(tia.ports)
    for port, metals in shapes.items():
        assert list(metals) == [layers.MET1 if port == "VSS" else layers.MET3], port
        [pin] = metals[list(metals)[0]]
        if port == "VSS":
            # the ring's bottom side, inside the ring's implant
            margin = round(rules.IMPLANT_ENCLOSE_DIFF * 1000)
            assert (pin.left, pin.bottom, pin.right) == (margin, margin, box.right - margin)
            continue
        edge = box.bottom if EDGES[port] == "bottom" else box.top
        assert edge in (pin.bottom, pin.top), port


def test_g1_is_labelled_without_a_pin(written):
    _, layout = written
    labels = kdb.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*layers.MET3_LABEL)))
    assert sorted(text.string for text in labels.each()) == ["G1", "IBIAS", "IN", "OUT", "VDD"]


def test_r1_is_ten_equal_segments(tia, written):
    _, layout = written
    bodies = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layers.POLYRES)))
    lengths = sorted(round(body.bbox().height() / 1000, 3) for body in bodies.each())
    # each string has a dummy bar at both sides
    r1, r2 = tia.sizing.r1, tia.sizing.r2
    assert lengths.count(r1.length) == r1.segments + 2 == 12
    assert lengths.count(r2.length) == r2.segments + 2
    assert len(lengths) == r1.segments + r2.segments + 4


def test_area_matches_hand_calculation(tia, written):
    # the mirror is the widest row, and R2 is the taller of the two strings
    _, layout = written
    sizing = tia.sizing
    mirror, m2, m1, r1, r2 = (size(item) for item in (sizing.mirror, sizing.m2, sizing.m1, sizing.r1, sizing.r2))
    assert mirror[0] > max(m2[0], m1[0], r1[0] + r2[0])
    ring = rules.IMPLANT_SPACE + rules.IMPLANT_ENCLOSE_DIFF + RING_WIDTH + rules.IMPLANT_ENCLOSE_DIFF
    width = mirror[0] + 2 * ring
    height = mirror[1] + m2[1] + m1[1] + max(r1[1], r2[1]) + 3 * ROW_SPACE + 2 * ring
    box = layout.top_cell().bbox()
    assert box.width() * box.height() / 1e6 == pytest.approx(width * height, rel=1e-4)
    assert width * height == pytest.approx(1027.4, abs=0.05)


def test_lef_names_the_five_pins(tia, written):
    paths, _ = written
    text = paths["lef"].read_text()
    assert text.startswith("# written by python -m mazlay build")
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == tia.ports


@pytest.mark.parametrize("apart, fails", [(625, True), (630, False)])
def test_spines_closer_than_metal3_allows_fail(apart, fails):
    # 0.33 um of spine and 0.3 um of space between two spines that share a height
    spines = {"IN": (0, 0, 5000), "G1": (apart, 4000, 9000)}
    if fails:
        with pytest.raises(ValueError, match="the IN and G1 spines are closer than 630 nm"):
            _Floorplan._check_spines(spines)
    else:
        _Floorplan._check_spines(spines)


def test_spines_at_different_heights_may_share_a_column():
    _Floorplan._check_spines({"IBIAS": (0, 0, 3000), "VDD": (100, 3000, 9000)})
