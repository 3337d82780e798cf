import importlib.util
from itertools import combinations
from pathlib import Path

import klayout.db as kdb
import pytest

from mazlay.blocks import RgcTia
from mazlay.draw import new_layout
from mazlay.sky130 import layers

LAYOUT_PNG = Path(__file__).parents[1] / "doc" / "layout_png.py"


def load(path: Path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figure = load(LAYOUT_PNG)


@pytest.fixture(scope="module")
def tia():
    return RgcTia.from_record()


@pytest.fixture(scope="module")
def rows(tia):
    return tia.rows()


@pytest.fixture(scope="module")
def labels(rows):
    return figure.place_labels(rows, new_layout().dbu)


def labels_on(rows: dict, labels: list) -> dict[str, int]:
    """How many labels name each row and sit on it, and on no row inside it."""
    counts = {}
    for name, row in rows.items():
        inner = [other for other_name, other in rows.items() if other_name != name and other.inside(row)]
        counts[name] = sum(
            label.text == name and label.box.inside(row) and not any(box.contains(label.box.center()) for box in inner)
            for label in labels
        )
    return counts


def test_every_row_has_one_label(rows, labels):
    assert labels_on(rows, labels) == {name: 1 for name in rows}
    assert sorted(label.text for label in labels) == sorted(rows)


def test_a_missing_or_repeated_label_is_counted(rows, labels):
    for index, label in enumerate(labels):
        assert labels_on(rows, labels[:index] + labels[index + 1:])[label.text] == 0
        assert labels_on(rows, labels + [label])[label.text] == 2


def test_labels_lie_apart_inside_the_cell(tia, labels):
    layout = new_layout()
    cell = tia.draw(layout).bbox()
    margin = round(figure.MARGIN / layout.dbu)
    backings = [label.box.enlarged(margin, margin) for label in labels]
    for first, second in combinations(range(len(labels)), 2):
        assert not backings[first].overlaps(backings[second]), (labels[first].text, labels[second].text)
    for label in labels:
        assert label.box.inside(cell), label.text


def test_rows_match_the_drawing(tia, rows):
    # each string has a dummy bar at both sides
    layout = new_layout()
    cell = tia.draw(layout)
    bodies = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.POLYRES)))
    for name, string in (("R1", tia.sizing.r1), ("R2", tia.sizing.r2)):
        inside = bodies.inside(kdb.Region(rows[name]))
        assert inside.count() == string.segments + 2, name
    [ring] = [name for name, box in rows.items() if all(other.inside(box) for other in rows.values())]
    parts = [box for name, box in rows.items() if name != ring]
    for first, second in combinations(parts, 2):
        assert not first.overlaps(second)
