import re
from pathlib import Path

import klayout.db as kdb
import pytest

from mazlay.cells import configured_cells, from_name
from mazlay.draw import new_layout
from mazlay.primitives import DiffPair, Mirror, Row
from mazlay.sky130 import layers

ROOT = Path(__file__).resolve().parents[1]
TERMS = ("AD", "AS", "PD", "PS")

# an inner strip is a licon with its space to the gate on each side, and an end
# strip the space to the gate, the licon and the diffusion's enclosure beyond it
LICON = 0.17
LICON_SPACE_GATE = 0.055
DIFF_ENCLOSE_LICON = 0.06
INNER = LICON + 2 * LICON_SPACE_GATE
OUTER = LICON_SPACE_GATE + LICON + DIFF_ENCLOSE_LICON


def junctions(line: str) -> dict[str, float]:
    words = dict(word.split("=") for word in line.split() if "=" in word)
    return {key: float(words[key]) for key in TERMS}


def finger_lines(item) -> list[str]:
    return [line for line in item.elements() if re.search(r" sky130_fd_pr__[np]fet_01v8 ", line)]


def line_of(item, instance: str) -> str:
    return next(line for line in item.elements() if line.split()[0] == instance)


# hand calculation
def test_pair_end_finger():
    item = DiffPair("nfet_01v8", w=2, l=0.5, units=4)
    width = 1.0
    expected = {
        "AD": INNER * width / 2,
        "AS": OUTER * width,
        "PD": (2 * INNER + 2 * width) / 2,
        "PS": 2 * OUTER + 2 * width,
    }
    assert junctions(line_of(item, "XD1_0")) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx({"AD": 0.14, "AS": 0.285, "PD": 1.28, "PS": 2.57})


@pytest.mark.parametrize(
    "item, instance, width",
    [
        (Row("nfet_01v8", w=8, l=0.5, fingers=4), "X1", 2.0),
        (Mirror("nfet_01v8", w=2, l=1, units=(1, 4)), "XOUT_3", 1.0),
    ],
)
def test_row_inner_finger(item, instance, width):
    share = {"A": INNER * width / 2, "P": (2 * INNER + 2 * width) / 2}
    expected = {key: share[key[0]] for key in TERMS}
    assert junctions(line_of(item, instance)) == pytest.approx(expected, abs=1e-9)


def test_printed_exactly():
    line = line_of(DiffPair("nfet_01v8", w=3.03, l=1, units=4, fingers=3, dummies=2), "XD1_0")
    assert line.endswith(" W=1.01 L=1 AD=0.1414 AS=0.28785 PD=1.29 PS=2.59")


# every finger of the grid
@pytest.mark.parametrize("name", configured_cells(ROOT / "signoff" / "primitives.toml"))
def test_grid_fingers_carry_junctions(name):
    for line in finger_lines(from_name(name)):
        words = dict(word.split("=") for word in line.split() if "=" in word)
        for key in TERMS:
            assert re.fullmatch(r"(0|[1-9]\d*)(\.\d*[1-9])?", words.get(key, "")), line
            assert float(words[key]) > 0, line


# against the drawn strips
def drawn_strips(item) -> list[kdb.Polygon]:
    """Source and drain strips of the drawn cell, the diffusion less its gates, from left to right."""
    layout = new_layout()
    cell = item.draw(layout)
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF))).merged()
    gates = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY)))
    return sorted((diffusion - gates).merged().each(), key=lambda strip: (strip.bbox().bottom, strip.bbox().left))


@pytest.mark.parametrize(
    "item",
    [
        Row("nfet_01v8", w=8, l=0.5, fingers=4),
        Row("pfet_01v8", w=4, l=1, fingers=4, dummies=2),
        Mirror("nfet_01v8", w=2, l=1, units=(1, 4)),
        Mirror("pfet_01v8", w=1.01, l=0.155, units=(2, 4), fingers=1, dummies=3),
    ],
)
def test_row_matches_drawing(item):
    strips = drawn_strips(item)[item.dummies:-item.dummies]
    assert len({(strip.area(), strip.perimeter()) for strip in strips}) == 1
    area, perimeter = strips[0].area() / 1e6, strips[0].perimeter() / 1e3
    expected = {"AD": area / 2, "AS": area / 2, "PD": perimeter / 2, "PS": perimeter / 2}
    for line in finger_lines(item):
        assert junctions(line) == pytest.approx(expected, abs=1e-9), line


# the pair's dummies stand on their own diffusion, so the fingers share out every active strip
@pytest.mark.parametrize(
    "item",
    [
        DiffPair("nfet_01v8", w=2, l=0.5, units=4),
        DiffPair("nfet_01v8", w=0.84, l=0.15, units=2),
        DiffPair("pfet_01v8", w=1.26, l=0.15, units=4, fingers=3, dummies=4),
    ],
)
def test_pair_matches_drawing(item):
    layout = new_layout()
    cell = item.draw(layout)
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF))).merged()
    centre = diffusion.bbox().center().x
    active = kdb.Region([polygon for polygon in diffusion.each() if polygon.bbox().left < centre < polygon.bbox().right])
    gates = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY)))
    strips = list((active - gates).merged().each())
    fingers = [junctions(line) for line in finger_lines(item)]
    assert sum(finger["AD"] + finger["AS"] for finger in fingers) == pytest.approx(sum(strip.area() for strip in strips) / 1e6)
    assert sum(finger["PD"] + finger["PS"] for finger in fingers) == pytest.approx(sum(strip.perimeter() for strip in strips) / 1e3)
