import re

import klayout.db as kdb
import pytest

from mazlay import views
from mazlay.draw import new_layout
from mazlay.primitives import GuardRing, Guarded, Mirror
from mazlay.sky130 import layers

ITEMS = {
    "nfet": Mirror("nfet_01v8", 2, 1, (1, 4)),
    "pfet": Mirror("pfet_01v8", 0.84, 0.15, (1, 2, 2), dummies=2),
    "ring": GuardRing("nwell", 2, 3),
    "guarded_nfet": Guarded(Mirror("nfet_01v8", 0.84, 0.15, (1, 2))),
    "guarded_pfet": Guarded(Mirror("pfet_01v8", 8, 4, (1, 1), fingers=4), 0.41),
}

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}


@pytest.fixture(scope="module", params=list(ITEMS))
def written(request, tmp_path_factory):
    item = ITEMS[request.param]
    return item, item.write(tmp_path_factory.mktemp(request.param))


def devices(item) -> list[list[str]]:
    """Model, width and length of each finger that the netlist should hold."""
    inner = item.inner if isinstance(item, Guarded) else item
    if isinstance(inner, GuardRing):
        return []
    finger = [MODELS[inner.device], f"W={inner.w / inner.fingers:g}", f"L={inner.l:g}"]
    return [finger] * (sum(inner.units) * inner.fingers)


# gds
def test_gds_top_cell(written):
    item, paths = written
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    assert [cell.name for cell in layout.top_cells()] == [item.name]
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_gds_port_labels(written):
    item, paths = written
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    labels = kdb.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*layers.MET1_LABEL)))
    assert {text.string for text in labels.each()} == set(item.ports)


# spice
def test_spice_subckt(written):
    item, paths = written
    lines = [line for line in paths["spice"].read_text().splitlines() if line and not line.startswith("*")]
    assert [line for line in lines if line.lower().startswith(".subckt")] == [f".subckt {item.name} {' '.join(item.ports)}"]
    assert lines[0].split()[2:] == item.ports
    assert lines[-1] == ".ends"


def test_spice_one_line_per_finger(written):
    item, paths = written
    text = paths["spice"].read_text()
    assert "m=" not in text.lower()
    elements = [line for line in text.splitlines() if line.startswith("X")]
    assert [line.split()[5:8] for line in elements] == devices(item)
    assert len({line.split()[0] for line in elements}) == len(elements)


# lef
def test_lef_macro(written):
    item, paths = written
    text = paths["lef"].read_text()
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    box = layout.top_cell().bbox()
    assert f"MACRO {item.name}\n" in text
    assert f"  SIZE {box.width() / 1000:.3f} BY {box.height() / 1000:.3f} ;" in text
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == item.ports
    assert "\n  OBS\n" in text
    assert text.rstrip().endswith("END LIBRARY")


# pin and label faults
@pytest.fixture
def layout():
    return new_layout()


def hand_cell(layout, *shapes) -> kdb.Cell:
    cell = layout.create_cell("hand")
    for pair, shape in shapes:
        cell.shapes(layout.layer(*pair)).insert(shape)
    return cell


def pin(left, bottom, right, top):
    return layers.MET1_PIN, kdb.Box(left, bottom, right, top)


def metal(left, bottom, right, top):
    return layers.MET1, kdb.Box(left, bottom, right, top)


def label(text, x, y):
    return layers.MET1_LABEL, kdb.Text(text, kdb.Trans(x, y))


def test_port_shapes_named(layout):
    cell = hand_cell(layout, metal(0, 0, 500, 200), pin(0, 0, 500, 200), label("A", 250, 100), label("A", 400, 100))
    found = views.port_shapes(cell)
    assert found == {"A": {layers.MET1: [kdb.Box(0, 0, 500, 200)]}}


def test_pin_without_label(layout):
    cell = hand_cell(layout, pin(0, 0, 500, 200), label("A", 900, 100))
    with pytest.raises(ValueError, match=r"carries labels \[\]"):
        views.port_shapes(cell)


def test_pin_with_two_labels(layout):
    cell = hand_cell(layout, pin(0, 0, 500, 200), label("A", 100, 100), label("B", 400, 100))
    with pytest.raises(ValueError, match=r"carries labels \['A', 'B'\]"):
        views.port_shapes(cell)


def test_lef_port_without_pin(layout):
    cell = hand_cell(layout, metal(0, 0, 500, 200), pin(0, 0, 500, 200), label("A", 250, 100))
    with pytest.raises(ValueError, match=r"ports without pins \['B'\]"):
        views.lef_macro(cell, ["A", "B"])


def test_lef_pin_without_port(layout):
    cell = hand_cell(layout, pin(0, 0, 500, 200), label("A", 250, 100), pin(0, 400, 500, 600), label("B", 250, 500))
    with pytest.raises(ValueError, match=r"pins without ports \['B'\]"):
        views.lef_macro(cell, ["A"])


def test_lef_off_origin(layout):
    cell = hand_cell(layout, pin(100, 0, 600, 200), label("A", 350, 100))
    with pytest.raises(ValueError, match="does not start at the origin"):
        views.lef_macro(cell, ["A"])


def test_lef_hand_cell(layout):
    cell = hand_cell(layout, metal(0, 0, 500, 600), pin(0, 0, 500, 200), label("A", 250, 100))
    text = views.lef_macro(cell, ["A"])
    assert "  SIZE 0.500 BY 0.600 ;" in text
    assert "        RECT 0.000 0.000 0.500 0.200 ;" in text
    assert "      RECT 0.000 0.200 0.500 0.600 ;" in text
