import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from mazlay.cells import from_name
from mazlay.draw import new_layout
from mazlay.layoutcheck import read_cell
from mazlay.primitives import MimArray
from mazlay.primitives.mim import GAP_X, GAP_Y, centred_plan
from mazlay.sky130 import layers, rules
from mazlay.units import ParameterError, nm
from mazlay.views import port_shapes
from refusals import assert_names

NAN = float("nan")

LEGAL = dict(width=11, length=11, rows=2, columns=4, units=(4, 4), dummies=True)
FAULT = Path(__file__).parent / "faults" / "mim_space.patch"


def array(**changes) -> MimArray:
    return MimArray(**{**LEGAL, **changes})


def refusal(**changes) -> ParameterError:
    with pytest.raises(ParameterError) as caught:
        array(**changes)
    return caught.value


def shapes(cell: kdb.Cell, pair) -> list[kdb.Box]:
    region = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


# limits just past and just inside
@pytest.mark.parametrize(
    "changes, field, value, bound",
    [
        (dict(width=0.995), "width", 0.995, "minimum of 1.0 um"),
        (dict(width=50.005), "width", 50.005, "maximum of 50.0 um"),
        (dict(length=0.995), "length", 0.995, "minimum of 1.0 um"),
        (dict(length=50.005), "length", 50.005, "maximum of 50.0 um"),
        (dict(width=20.005, length=1), "width", 20.005, "20 times the length (capm.6)"),
        (dict(width=1, length=20.005), "length", 20.005, "20 times the width (capm.6)"),
        (dict(rows=0), "rows", 0, "minimum of 1"),
        (dict(rows=17), "rows", 17, "maximum of 16"),
        (dict(columns=0), "columns", 0, "minimum of 1"),
        (dict(columns=17), "columns", 17, "maximum of 16"),
        (dict(units=(0, 8)), "units", 0, "minimum of 1"),
        (dict(units=(4, 5)), "units", (4, 5), "add up to the 8 places of 2 x 4"),
        (dict(units=(4, 3)), "units", (4, 3), "add up to the 8 places of 2 x 4"),
        (dict(rows=1, columns=2, units=(1, 1)), "units", (1, 1), "two odd counts"),
        (dict(units=(3, 5)), "units", (3, 5), "two odd counts"),
        (dict(units=()), "units", (), "one or two terminals"),
        (dict(units=(2, 2, 4)), "units", (2, 2, 4), "one or two terminals"),
    ],
)
def test_past_a_limit(changes, field, value, bound):
    assert_names(refusal(**changes), "MimArray", field, value, bound)


@pytest.mark.parametrize(
    "changes",
    [
        dict(width=1, length=1, rows=1, columns=1, units=(1,), dummies=False),
        dict(width=50, length=50),
        dict(width=20, length=1),
        dict(width=1, length=20),
        dict(rows=16, columns=16, units=(128, 128)),
        dict(rows=3, columns=3, units=(1, 8)),
        dict(rows=3, columns=5, units=(7, 8)),
        dict(rows=1, columns=4, units=(2, 2)),
        dict(units=(2, 6)),
        dict(units=[4, 4]),
    ],
)
def test_inside_the_limits(changes):
    item = array(**changes)
    assert item.units == tuple(changes.get("units", LEGAL["units"]))


@pytest.mark.parametrize(
    "changes, field",
    [
        (dict(width="11"), "width"),
        (dict(width=NAN), "width"),
        (dict(length=None), "length"),
        (dict(length=11.002), "length"),
        (dict(rows=2.0), "rows"),
        (dict(columns=True), "columns"),
        (dict(units="4x4"), "units"),
        (dict(units=(4.0, 4)), "units"),
        (dict(dummies=1), "dummies"),
    ],
)
def test_garbled_value(changes, field):
    assert refusal(**changes).field == field


@pytest.mark.parametrize(
    "item",
    [
        array(),
        array(width=1, length=1, rows=1, columns=1, units=(1,), dummies=False),
        array(width=4, length=6, rows=3, columns=5, units=(7, 8)),
        array(width=2.5, length=1.05, rows=3, columns=3, units=(9,), dummies=False),
    ],
)
def test_name_parses_back(item):
    assert from_name(item.name) == item


def test_names_of_the_grid():
    assert array().name == "mim_w11_l11_r2_c4_u4x4_d1"
    assert array(width=1, length=1, rows=1, columns=1, units=(1,), dummies=False).name == "mim_w1_l1_r1_c1_u1_d0"


@pytest.mark.parametrize(
    "rows, columns, units",
    [(2, 4, (4, 4)), (3, 5, (7, 8)), (3, 5, (8, 7)), (3, 3, (1, 8)), (1, 4, (2, 2)), (4, 4, (2, 14)), (2, 3, (2, 4))],
)
def test_plan_shares_the_centre(rows, columns, units):
    plan = centred_plan(rows, columns, units)
    assert sorted(plan) == [(row, column) for row in range(rows) for column in range(columns)]
    for terminal, count in enumerate(units):
        places = [place for place, owner in plan.items() if owner == terminal]
        assert len(places) == count
        assert sum(row for row, _ in places) * 2 == count * (rows - 1)
        assert sum(column for _, column in places) * 2 == count * (columns - 1)


def test_equal_counts_make_a_checkerboard():
    plan = centred_plan(2, 4, (4, 4))
    assert all(plan[(row, column)] == (row + column) % 2 for row, column in plan)


def test_subcircuit_repeats_each_unit():
    lines = array().subckt().splitlines()
    assert lines[0] == ".subckt mim_w11_l11_r2_c4_u4x4_d1 TOP1 BOT1 TOP2 BOT2 DUMMY"
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == 8 + 16
    assert sum(line.startswith("XC1_") and " TOP1 BOT1 " in line for line in units) == 4
    assert sum(line.startswith("XC2_") and " TOP2 BOT2 " in line for line in units) == 4
    assert sum(" DUMMY DUMMY " in line for line in units) == 16
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 W=11 L=11") for line in units)
    assert not any(" m=" in line.lower() for line in lines)


def test_units_lie_on_a_regular_grid():
    layout = new_layout()
    cell = array().draw(layout)
    units = shapes(cell, layers.CAPM)
    assert len(units) == 4 * 6
    assert {(box.width(), box.height()) for box in units} == {(11000, 11000)}
    xs = sorted({box.left for box in units})
    ys = sorted({box.bottom for box in units})
    assert {later - earlier for earlier, later in zip(xs, xs[1:])} == {11000 + GAP_X}
    assert {later - earlier for earlier, later in zip(ys, ys[1:])} == {11000 + GAP_Y}


def drawn_units(folder: Path) -> tuple[kdb.Layout, kdb.Cell]:
    item = array()
    layout = read_cell(item.write(folder)["gds"], item.name)
    return layout, layout.cell(item.name)


def least_gaps(cell: kdb.Cell) -> dict[str, int]:
    """Least space between neighbouring capm units across columns (x) and across rows (y), in nm."""
    units = shapes(cell, layers.CAPM)
    gaps = {"x": [], "y": []}
    for first in units:
        for second in units:
            if first.right <= second.left and first.top > second.bottom and second.top > first.bottom:
                gaps["x"].append(second.left - first.right)
            if first.top <= second.bottom and first.right > second.left and second.right > first.left:
                gaps["y"].append(second.bottom - first.top)
    return {axis: min(found) for axis, found in gaps.items()}


def under_capm_spacing(cell: kdb.Cell) -> list[str]:
    return [axis for axis, gap in least_gaps(cell).items() if gap < nm(rules.CAPM_SPACE)]


def move_second_line(layout: kdb.Layout, cell: kdb.Cell, axis: str, gap: int) -> None:
    """Move the second column (x) or row (y) of capm units towards the first until they stand gap nm apart."""
    shift = least_gaps(cell)[axis] - gap
    second = sorted({box.left if axis == "x" else box.bottom for box in shapes(cell, layers.CAPM)})[1]
    for shape in list(cell.shapes(layout.layer(*layers.CAPM)).each()):
        edge = shape.bbox().left if axis == "x" else shape.bbox().bottom
        if edge == second:
            shape.transform(kdb.Trans(-shift, 0) if axis == "x" else kdb.Trans(0, -shift))


def test_drawn_units_keep_the_capm_spacing(tmp_path):
    _, cell = drawn_units(tmp_path)
    assert under_capm_spacing(cell) == [], least_gaps(cell)


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shortfall, caught", [(0, False), (5, True)])
def test_units_moved_to_the_capm_spacing(tmp_path, axis, shortfall, caught):
    layout, cell = drawn_units(tmp_path)
    move_second_line(layout, cell, axis, nm(rules.CAPM_SPACE) - shortfall)
    assert least_gaps(cell)[axis] == nm(rules.CAPM_SPACE) - shortfall
    assert under_capm_spacing(cell) == ([axis] if caught else [])


def test_bottom_plates_keep_their_spacing():
    layout = new_layout()
    cell = array(width=4, length=6, rows=3, columns=5, units=(7, 8)).draw(layout)
    plates = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.MET3))).merged()
    assert plates.count() == 15 + 1
    space = nm(rules.CAPM_PLATE_SPACE)
    assert plates.space_check(space).is_empty()
    assert not plates.space_check(space + 5).is_empty()


def test_pins_of_each_port():
    layout = new_layout()
    cell = array().draw(layout)
    found = port_shapes(cell)
    assert sorted(found) == ["BOT1", "BOT2", "DUMMY", "TOP1", "TOP2"]
    assert list(found["TOP1"]) == [layers.MET4] and list(found["TOP2"]) == [layers.MET4]
    assert list(found["BOT1"]) == [layers.MET2] and list(found["BOT2"]) == [layers.MET2]
    assert list(found["DUMMY"]) == [layers.MET3]
    bottom = cell.bbox().bottom
    for port in ("TOP1", "TOP2", "BOT1", "BOT2"):
        assert min(box.bottom for boxes in found[port].values() for box in boxes) == bottom


def test_single_unit_has_no_dummy_port():
    item = array(width=1, length=1, rows=1, columns=1, units=(1,), dummies=False)
    assert item.ports == ["TOP1", "BOT1"]
    layout = new_layout()
    cell = item.draw(layout)
    assert len(shapes(cell, layers.CAPM)) == 1
    assert sorted(port_shapes(cell)) == ["BOT1", "TOP1"]


def test_capacitance_of_each_terminal():
    assert array().capacitance() == pytest.approx((994.58e-15, 994.58e-15), rel=1e-5)
    high, low = array(units=(2, 6)).capacitance("high"), array(units=(2, 6)).capacitance("low")
    assert high[1] == pytest.approx(3 * high[0]) and low[1] == pytest.approx(3 * low[0])
    assert high[0] > low[0]


def test_fault_patch_cuts_the_capm_spacing_alone(tmp_path):
    root = Path(__file__).parent.parent
    assert FAULT.read_text().startswith("deliberate test bug")
    shutil.copytree(root / "mazlay", tmp_path / "mazlay", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    script = f"from mazlay.cells import from_name; from_name({array().name!r}).write({str(tmp_path / 'build')!r})"
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(tmp_path)}, check=True)

    layout = read_cell(tmp_path / "build" / "gds" / f"{array().name}.gds", array().name)
    faulty = layout.cell(array().name)
    _, good = drawn_units(tmp_path / "good")
    assert least_gaps(faulty)["x"] == 800
    assert under_capm_spacing(faulty) == ["x"]
    for layer in (layers.MET3, layers.VIA3, layers.MET4):
        drawn = [kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))) for cell in (good, faulty)]
        assert (drawn[0] ^ drawn[1]).is_empty(), layer
