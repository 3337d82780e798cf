import klayout.db as kdb
import pytest

from layouts import PITCH, UNIT_PITCH, Sketch, erase, unit_boxes
from mazlay.__main__ import main, listed_cells
from mazlay.blocks import BLOCKS, RgcTia
from mazlay.cells import from_name
from mazlay.layoutcheck import (
    CONTACT_GAP, Contents, LayoutCheckError, Mim, Unit, check_cell, load_table, read_cell, unit_lines,
)
from mazlay.primitives import Guarded, MimArray, Mirror
from mazlay.sky130 import layers
from mazlay.views import write

ROW = ["dummy", "A", "B", "B", "A", "dummy"]
PAIR = Contents(rings={}, rows=1, supplies=("S",), groups=(("A", "B"),))
TABLE = "tests/cases/layout_contents.toml"


def verdicts(tmp_path, sketch: Sketch, contents: Contents) -> dict[str, tuple[str, str]]:
    path = sketch.write(tmp_path)
    return {result.check: (result.state, result.detail) for result in check_cell(path, sketch.name, contents)}


def ringed(**ring) -> Sketch:
    sketch = Sketch()
    sketch.row(ROW, y=2000)
    sketch.ring("substrate", -2000, 0, 12000, 5000, **ring)
    return sketch


RINGED = Contents(rings={"substrate": 1}, rows=1, supplies=("S",), groups=(("A", "B"),))


# rings
def test_closed_ring_passes(tmp_path):
    state, detail = verdicts(tmp_path, ringed(), RINGED)["ring closed"]
    assert state == "pass", detail
    assert "1 substrate closed" in detail


def test_gap_of_one_grid_step_fails(tmp_path):
    state, detail = verdicts(tmp_path, ringed(slit=5), RINGED)["ring closed"]
    assert state == "fail"
    assert "0 closed substrate rings, the table lists 1" in detail


@pytest.mark.parametrize("bare, state", [(CONTACT_GAP + 5, "fail"), (CONTACT_GAP - 5, "pass"), (CONTACT_GAP, "pass")])
def test_contacts_missing_over_the_pitch(tmp_path, bare, state):
    found, detail = verdicts(tmp_path, ringed(bare=bare), RINGED)["ring closed"]
    assert found == state, detail


def test_widest_stretch_is_reported(tmp_path):
    _, detail = verdicts(tmp_path, ringed(bare=300), RINGED)["ring closed"]
    assert "0.300 um" in detail


def test_device_outside_its_ring_fails(tmp_path):
    sketch = ringed()
    sketch.transistor(20000, 2000, "S", "S", "S")
    state, detail = verdicts(tmp_path, sketch, Contents({"substrate": 1}, 2, ("S",), (("A", "B"),)))["ring closed"]
    assert state == "fail"
    assert "1 n-channel devices lie outside every substrate ring" in detail


def test_ring_where_the_table_lists_none_fails(tmp_path):
    state, detail = verdicts(tmp_path, ringed(), PAIR)["ring closed"]
    assert state == "fail"
    assert "the table lists 0" in detail


def test_no_ring_is_not_applicable(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    state, detail = verdicts(tmp_path, sketch, PAIR)["ring closed"]
    assert state == "not applicable"
    assert "lists no ring" in detail


@pytest.mark.parametrize("gapped", ["substrate", "nwell"])
def test_one_gapped_ring_of_two_fails(tmp_path, gapped):
    sketch = Sketch()
    sketch.row(ROW, y=2000)
    sketch.row(ROW, y=2000 + 20000, polarity="p")
    sketch.ring("substrate", -2000, 0, 12000, 5000, slit=5 if gapped == "substrate" else 0)
    sketch.ring("nwell", -2000, 19000, 12000, 25000, slit=5 if gapped == "nwell" else 0)
    contents = Contents({"substrate": 1, "nwell": 1}, 2, ("S",), (("A", "B"),))
    state, detail = verdicts(tmp_path, sketch, contents)["ring closed"]
    assert state == "fail"
    assert f"0 closed {gapped} rings, the table lists 1" in detail


# dummies
def test_row_with_both_dummies_passes(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    assert verdicts(tmp_path, sketch, PAIR)["dummies present"][0] == "pass"


@pytest.mark.parametrize("roles, end", [(ROW[1:], "left"), (ROW[:-1], "right")])
def test_missing_dummy_fails(tmp_path, roles, end):
    sketch = Sketch()
    sketch.row(roles)
    state, detail = verdicts(tmp_path, sketch, PAIR)["dummies present"]
    assert state == "fail"
    assert f"the {end} end device" in detail


def test_dummy_joining_two_nets_fails(tmp_path):
    sketch = Sketch()
    sketch.row(ROW[1:], shifts={})
    sketch.transistor(-PITCH, 0, "S", "S", "X")
    state, detail = verdicts(tmp_path, sketch, PAIR)["dummies present"]
    assert state == "fail"
    assert "the left end device (gate S, source S, drain X" in detail or "source X, drain S" in detail
    assert "joins two nets" in detail


def test_dummy_gate_off_the_supplies_fails(tmp_path):
    sketch = Sketch()
    sketch.row(ROW[:-1])
    sketch.transistor(5 * PITCH, 0, "G", "S", "S")
    state, detail = verdicts(tmp_path, sketch, PAIR)["dummies present"]
    assert state == "fail"
    assert "right end device" in detail and "gate off the supplies" in detail


def test_row_count_differs_from_the_table(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    sketch.row(ROW, y=5000)
    state, detail = verdicts(tmp_path, sketch, PAIR)["dummies present"]
    assert state == "fail"
    assert "2 device rows found, the table lists 1" in detail


# centroids
@pytest.mark.parametrize("slot", [4, 2], ids=["offset on A", "offset on B"])
@pytest.mark.parametrize("axis", [0, 1], ids=["x", "y"])
@pytest.mark.parametrize("shift, state", [(10, "fail"), (5, "pass"), (0, "pass")])
def test_centroid_offset(tmp_path, slot, axis, shift, state):
    # one of two devices moved by twice the step moves its member's centroid by one grid step
    sketch = Sketch()
    sketch.row(ROW, shifts={slot: (shift, 0) if axis == 0 else (0, shift)})
    found, detail = verdicts(tmp_path, sketch, PAIR)["centroids coincident"]
    assert found == state, detail


@pytest.mark.parametrize("moved", ["B", "C"])
def test_worst_member_of_three_is_found(tmp_path, moved):
    sketch = Sketch()
    roles = ["dummy", "A", "B", "C", "C", "B", "A", "dummy"]
    slot = roles.index(moved)
    sketch.row(roles, shifts={slot: (10, 0)})
    contents = Contents({}, 1, ("S",), (("A", "B", "C"),))
    state, detail = verdicts(tmp_path, sketch, contents)["centroids coincident"]
    assert state == "fail"
    assert f"the centroid of {moved} lies (+5.0, +0.0) nm" in detail


def test_group_net_on_another_row_is_left_out(tmp_path):
    # as a mirror's output also reaches the source of the device that it feeds
    sketch = Sketch()
    sketch.row(ROW)
    sketch.row(["dummy", "X", "X", "dummy"], y=5000, sources={1: "A", 2: "A"})
    state, detail = verdicts(tmp_path, sketch, Contents({}, 2, ("S", "A"), (("A", "B"),)))["centroids coincident"]
    assert state == "pass", detail


def test_group_split_over_two_rows_fails(tmp_path):
    sketch = Sketch()
    sketch.row(["dummy", "A", "A", "dummy"])
    sketch.row(["dummy", "B", "B", "dummy"], y=5000)
    state, detail = verdicts(tmp_path, sketch, Contents({}, 2, ("S",), (("A", "B"),)))["centroids coincident"]
    assert state == "fail"
    assert "no device row holds active devices on every one of A, B" in detail


def test_unknown_group_net_is_an_error(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    with pytest.raises(LayoutCheckError, match=r"group nets \['Z'\] match no net"):
        verdicts(tmp_path, sketch, Contents({}, 1, ("S",), (("A", "Z"),)))


def test_no_group_is_not_applicable(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    state, detail = verdicts(tmp_path, sketch, Contents({}, 1, ("S",), ()))["centroids coincident"]
    assert state == "not applicable"


# MIM arrays
ARRAY = MimArray(2, 2, rows=2, columns=2, units=(2, 2))
ARRAY_CONTENTS = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(16, ("TOP1", "TOP2"), "DUMMY"))
CAPACITORS = ["dummy", "TOP1", "TOP2", "TOP2", "TOP1", "dummy"]
PLATES = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(18, ("TOP1", "TOP2"), "DUMMY"))
MIM_CELLS = {
    "mim_w1_l1_r1_c1_u1_d0": ["not applicable", "not applicable", "not applicable", "pass"],
    "mim_w11_l11_r2_c4_u4x4_d1": ["not applicable", "pass", "pass", "pass"],
    "mim_w4_l6_r3_c5_u7x8_d1": ["not applicable", "pass", "pass", "pass"],
}


def array_verdicts(path, contents: Contents = ARRAY_CONTENTS) -> dict[str, tuple[str, str]]:
    return {result.check: (result.state, result.detail) for result in check_cell(path, ARRAY.name, contents)}


@pytest.fixture
def array_gds(tmp_path):
    write(ARRAY, tmp_path)
    return tmp_path / "gds" / f"{ARRAY.name}.gds"


def capacitor_row(roles=CAPACITORS, shifts=None) -> Sketch:
    """The roles in a row between two rows of dummies."""
    sketch = Sketch()
    sketch.capacitors(["dummy"] * len(roles), y=-UNIT_PITCH)
    sketch.capacitors(roles, shifts=shifts)
    sketch.capacitors(["dummy"] * len(roles), y=UNIT_PITCH)
    return sketch


@pytest.mark.parametrize("name", sorted(MIM_CELLS))
def test_mim_cell_passes(tmp_path, name):
    write(from_name(name), tmp_path)
    results = check_cell(tmp_path / "gds" / f"{name}.gds", name, load_table(TABLE)[name])
    assert [result.state for result in results] == MIM_CELLS[name], [str(result) for result in results]


def test_drawn_array_passes(array_gds):
    found = array_verdicts(array_gds)
    assert found["dummies present"] == ("pass", "2 rows and 2 columns of active units end in a dummy at both ends")
    assert found["centroids coincident"] == ("pass", "TOP1/TOP2 agree to 0.0 nm")
    assert found["top plates reached"] == ("pass", "16 top plates on labelled nets, 4 active on TOP1/TOP2, 12 dummies on DUMMY")


# places in the 4 x 4 grid of the drawn array, dummies included
@pytest.mark.parametrize(
    "place, line, end",
    [((1, 0), "row", "left"), ((1, 3), "row", "right"), ((0, 1), "column", "bottom"), ((3, 2), "column", "top")],
)
def test_removed_dummy_fails(array_gds, place, line, end):
    erase(array_gds, ARRAY.name, unit_boxes(array_gds, ARRAY.name)[place], [layers.CAPM, layers.VIA3])
    found = array_verdicts(array_gds)
    state, detail = found["dummies present"]
    assert state == "fail"
    assert f"the {line} at" in detail and f"the {end} end unit (top plate TOP" in detail and "is not a dummy" in detail
    assert found["top plates reached"][0] == "fail"


def test_removed_corner_dummy_fails_on_the_count(array_gds):
    # a corner dummy ends no row or column that holds an active unit
    erase(array_gds, ARRAY.name, unit_boxes(array_gds, ARRAY.name)[(0, 0)], [layers.CAPM, layers.VIA3])
    found = array_verdicts(array_gds)
    assert found["dummies present"][0] == "pass"
    state, detail = found["top plates reached"]
    assert state == "fail"
    assert "15 capacitor units found, the table lists 16" in detail


@pytest.mark.parametrize("place, role", [((1, 1), "active"), ((1, 0), "dummy")])
def test_unreached_top_plate_fails(array_gds, place, role):
    box = unit_boxes(array_gds, ARRAY.name)[place]
    erase(array_gds, ARRAY.name, box, [layers.VIA3])
    found = array_verdicts(array_gds)
    state, detail = found["top plates reached"]
    assert state == "fail"
    assert "1 top plate on no labelled net, the first that of the unit with top plate unnamed net" in detail
    # a dummy whose top plate floats no longer joins its plates
    assert found["dummies present"][0] == ("fail" if role == "dummy" else "pass")


@pytest.mark.parametrize("units", [15, 17])
def test_unit_count_differs_from_the_table(array_gds, units):
    contents = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(units, ("TOP1", "TOP2"), "DUMMY"))
    state, detail = array_verdicts(array_gds, contents)["top plates reached"]
    assert state == "fail"
    assert f"16 capacitor units found, the table lists {units}" in detail


def test_dummies_where_the_table_lists_none_fail(array_gds):
    contents = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(16, ("TOP1", "TOP2")))
    found = array_verdicts(array_gds, contents)
    for check in ("dummies present", "top plates reached"):
        state, detail = found[check]
        assert state == "fail"
        assert "12 units with both plates on one net where the table lists no dummy" in detail


def test_unknown_mim_net_is_an_error(array_gds):
    contents = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(16, ("TOP1", "TOP2"), "GROUND"))
    with pytest.raises(LayoutCheckError, match=r"MIM nets \['GROUND'\] match no net"):
        array_verdicts(array_gds, contents)


def test_capacitor_row_passes(tmp_path):
    found = verdicts(tmp_path, capacitor_row(), PLATES)
    assert found["dummies present"][0] == "pass", found
    assert found["centroids coincident"] == ("pass", "TOP1/TOP2 agree to 0.0 nm")
    assert found["top plates reached"][0] == "pass", found


def test_centroids_one_pitch_apart_fail(tmp_path):
    sketch = capacitor_row(["dummy", "TOP1", "TOP2", "TOP1", "TOP2", "dummy"])
    state, detail = verdicts(tmp_path, sketch, PLATES)["centroids coincident"]
    assert state == "fail"
    assert f"the centroid of TOP2 lies (+{UNIT_PITCH:.1f}, +0.0) nm from that of TOP1" in detail


@pytest.mark.parametrize("slot", [4, 2], ids=["offset on TOP1", "offset on TOP2"])
@pytest.mark.parametrize("axis", [0, 1], ids=["x", "y"])
@pytest.mark.parametrize("shift, state", [(10, "fail"), (5, "pass"), (0, "pass")])
def test_unit_centroid_offset(tmp_path, slot, axis, shift, state):
    # one of two units moved by twice the step moves its net's centroid by one grid step
    sketch = capacitor_row(shifts={slot: (shift, 0) if axis == 0 else (0, shift)})
    found, detail = verdicts(tmp_path, sketch, PLATES)["centroids coincident"]
    assert found == state, detail


@pytest.mark.parametrize("shift", [(4, 2), (2, 4)], ids=["wider in x", "wider in y"])
def test_worst_unit_offset_is_reported(tmp_path, shift):
    sketch = capacitor_row(shifts={2: shift})
    assert verdicts(tmp_path, sketch, PLATES)["centroids coincident"] == ("pass", "TOP1/TOP2 agree to 2.0 nm")


@pytest.mark.parametrize("moved", ["TOP2", "TOP3"])
def test_worst_plate_of_three_is_found(tmp_path, moved):
    roles = ["dummy", "TOP1", "TOP2", "TOP3", "TOP3", "TOP2", "TOP1", "dummy"]
    sketch = capacitor_row(roles, shifts={roles.index(moved): (10, 0)})
    contents = Contents({}, 0, (), (("TOP1", "TOP2", "TOP3"),), Mim(24, ("TOP1", "TOP2", "TOP3"), "DUMMY"))
    state, detail = verdicts(tmp_path, sketch, contents)["centroids coincident"]
    assert state == "fail"
    assert f"the centroid of {moved} lies (+5.0, +0.0) nm" in detail


def test_group_of_plates_and_drains_fails(tmp_path):
    sketch = capacitor_row()
    sketch.row(ROW, y=10000)
    contents = Contents({}, 1, ("S",), (("A", "TOP1"),), PLATES.mim)
    state, detail = verdicts(tmp_path, sketch, contents)["centroids coincident"]
    assert state == "fail"
    assert "the group A, TOP1 joins the MIM top plates TOP1 with other nets" in detail


def test_array_beside_a_row_checks_both(tmp_path):
    sketch = capacitor_row()
    sketch.row(ROW, y=10000)
    contents = Contents({}, 1, ("S",), (("A", "B"), ("TOP1", "TOP2")), PLATES.mim)
    found = verdicts(tmp_path, sketch, contents)
    assert found["dummies present"] == (
        "pass", "1 row ends in a dummy at both ends; 1 row and 4 columns of active units end in a dummy at both ends",
    )
    assert found["centroids coincident"] == ("pass", "A/B, TOP1/TOP2 agree to 0.0 nm")


def test_dummy_on_another_net_fails(tmp_path):
    sketch = capacitor_row(CAPACITORS[:-1])
    sketch.capacitor(5 * UNIT_PITCH, 0, "SPARE", "SPARE")
    found = verdicts(tmp_path, sketch, PLATES)
    assert found["dummies present"][0] == "fail"
    assert "the dummy with top plate SPARE, bottom plate SPARE at (16.000, 1.000) um is not on DUMMY" in found["dummies present"][1]
    state, detail = found["top plates reached"]
    assert state == "fail"
    assert "1 dummy off DUMMY, the first with top plate SPARE" in detail


def test_active_unit_off_the_plates_fails(tmp_path):
    sketch = capacitor_row(["dummy", "TOP1", "TOP2", "TOP3", "TOP2", "TOP1", "dummy"])
    contents = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(21, ("TOP1", "TOP2"), "DUMMY"))
    state, detail = verdicts(tmp_path, sketch, contents)["top plates reached"]
    assert state == "fail"
    assert "1 active unit off the plates ['TOP1', 'TOP2'], the first with top plate TOP3" in detail


def test_plate_without_an_active_unit_fails(tmp_path):
    sketch = capacitor_row()
    sketch.capacitor(0, 10000, "TOP3", "BOT", reached=False)
    contents = Contents({}, 0, (), (("TOP1", "TOP2"),), Mim(19, ("TOP1", "TOP2", "TOP3"), "DUMMY"))
    state, detail = verdicts(tmp_path, sketch, contents)["top plates reached"]
    assert state == "fail"
    assert "no active unit has its top plate on TOP3" in detail


def test_capacitors_absent_from_the_table_fail(tmp_path):
    found = verdicts(tmp_path, capacitor_row(), Contents({}, 0, (), ()))
    for check in ("dummies present", "top plates reached"):
        assert found[check] == ("fail", "18 capacitor units found, the table lists no MIM array")


def test_array_listed_but_not_drawn_is_an_error(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    with pytest.raises(LayoutCheckError, match=r"MIM nets \['DUMMY', 'TOP1', 'TOP2'\] match no net"):
        verdicts(tmp_path, sketch, Contents({}, 1, ("S",), (("A", "B"),), PLATES.mim))


def test_no_capacitor_is_not_applicable(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    found = verdicts(tmp_path, sketch, PAIR)
    assert found["top plates reached"] == ("not applicable", "the table lists no MIM array and none is drawn")
    assert found["dummies present"] == ("pass", "1 row ends in a dummy at both ends")


def unit(left: int, bottom: int, right: int, top: int) -> Unit:
    return Unit(kdb.Box(left, bottom, right, top), (right - left) * (top - bottom), True, "TOP", 1, "BOT", 2)


@pytest.mark.parametrize("tall_first", [True, False])
def test_units_join_a_row_through_a_taller_unit(tall_first):
    # the short units overlap the tall one but not each other
    tall = unit(0, 0, 1000, 3000)
    short = [unit(2000, 0, 3000, 1000), unit(4000, 2000, 5000, 3000)]
    units = [tall, *short] if tall_first else [*short, tall]
    rows = unit_lines(units, 0)
    assert len(rows) == 1
    assert [member.x for member in rows[0]] == [500, 2500, 4500]
    assert len(unit_lines(units, 1)) == 3


# inputs
def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(LayoutCheckError, match="no such GDS"):
        read_cell(tmp_path / "absent.gds", "absent")


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(LayoutCheckError, match="not readable as GDS"):
        read_cell(path, "garbled")


@pytest.mark.parametrize("content", [None, b"not a stream file"], ids=["missing", "garbled"])
def test_unreadable_array_gds_is_an_error(tmp_path, content):
    path = tmp_path / f"{ARRAY.name}.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(LayoutCheckError, match="no such GDS" if content is None else "not readable as GDS"):
        check_cell(path, ARRAY.name, ARRAY_CONTENTS)


def test_missing_cell_is_an_error(tmp_path):
    sketch = Sketch()
    sketch.row(ROW)
    path = sketch.write(tmp_path)
    with pytest.raises(LayoutCheckError, match="holds no cell other"):
        read_cell(path, "other")


ENTRY = 'rings = {}\nrows = 1\nsupplies = ["S"]\ngroups = [["A", "B"]]\n'


@pytest.mark.parametrize(
    "entry, message",
    [
        (ENTRY.replace("rows = 1\n", ""), "needs exactly the keys"),
        (ENTRY + "ring = 1\n", "needs exactly the keys"),
        (ENTRY.replace("rings = {}", "rings = {pwell = 1}"), "rings must map substrate or nwell"),
        (ENTRY.replace("rings = {}", "rings = {substrate = 0}"), "rings must map substrate or nwell"),
        (ENTRY.replace("rows = 1", 'rows = "1"'), "rows must be a count"),
        (ENTRY.replace("rows = 1", "rows = -1"), "rows must be a count"),
        (ENTRY.replace('supplies = ["S"]', "supplies = []"), "at least one when the cell has rows"),
        (ENTRY.replace('[["A", "B"]]', '[["A"]]'), "groups must be lists of two or more"),
        (ENTRY.replace('[["A", "B"]]', '["A", "B"]'), "groups must be lists of two or more"),
        (ENTRY.replace('[["A", "B"]]', '[["A", "A"]]'), "groups must be lists of two or more"),
        (ENTRY + 'mim = {plates = ["T"]}\n', "mim needs the keys units and plates"),
        (ENTRY + 'mim = {units = 2, plates = ["T"], dummies = "D"}\n', "mim needs the keys units and plates"),
        (ENTRY + "mim = 2\n", "mim needs the keys units and plates"),
        (ENTRY + 'mim = {units = 0, plates = ["T"]}\n', "mim units must be a count"),
        (ENTRY + 'mim = {units = "2", plates = ["T"]}\n', "mim units must be a count"),
        (ENTRY + 'mim = {units = true, plates = ["T"]}\n', "mim units must be a count"),
        (ENTRY + "mim = {units = 2, plates = []}\n", "mim plates must list"),
        (ENTRY + 'mim = {units = 2, plates = "T"}\n', "mim plates must list"),
        (ENTRY + 'mim = {units = 2, plates = ["T", "T"]}\n', "mim plates must list"),
        (ENTRY + 'mim = {units = 2, plates = ["T"], dummy = ""}\n', "mim dummy must name a net"),
        (ENTRY + 'mim = {units = 2, plates = ["T"], dummy = ["D"]}\n', "mim dummy must name a net"),
        (ENTRY + 'mim = {units = 2, plates = ["T"], dummy = "T"}\n', "mim dummy must name a net"),
    ],
)
def test_garbled_table_entry_is_an_error(tmp_path, entry, message):
    path = tmp_path / "table.toml"
    path.write_text(f"[cell.sketch]\n{entry}")
    with pytest.raises(LayoutCheckError, match=message):
        load_table(path)


def test_mim_entry_is_read(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(f'[cell.sketch]\n{ENTRY}mim = {{units = 6, dummy = "DUMMY", plates = ["TOP1", "TOP2"]}}\n[cell.bare]\n{ENTRY}')
    table = load_table(path)
    assert table["sketch"].mim == Mim(6, ("TOP1", "TOP2"), "DUMMY")
    assert table["bare"].mim is None


@pytest.mark.parametrize("text", ["", "[cell.sketch\n", "[other]\nx = 1\n"])
def test_garbled_table_is_an_error(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(LayoutCheckError):
        load_table(path)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(LayoutCheckError, match="no such table"):
        load_table(tmp_path / "absent.toml")


# command
def run_check(tmp_path, capsys, *extra) -> tuple[int, str]:
    sketch = Sketch()
    sketch.row(ROW)
    sketch.write(tmp_path)
    table = tmp_path / "table.toml"
    if not table.exists():
        table.write_text(f"[cell.sketch]\n{ENTRY}")
    status = main(["check", "--gds", str(tmp_path), "--table", str(table), *extra])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def test_command_passes_a_listed_cell(tmp_path, capsys):
    status, output = run_check(tmp_path, capsys, "sketch")
    assert status == 0, output
    assert "1 cells, 4 checks, 0 failed" in output


def test_command_refuses_a_cell_absent_from_the_table(tmp_path, capsys):
    status, output = run_check(tmp_path, capsys, "sketch", "other")
    assert status == 2
    assert "has no entry for other" in output


def test_command_fails_a_failing_check(tmp_path, capsys):
    (tmp_path / "table.toml").write_text(f"[cell.sketch]\n{ENTRY.replace('rows = 1', 'rows = 2')}")
    status, output = run_check(tmp_path, capsys, "sketch")
    assert status == 1
    assert "sketch: dummies present: fail" in output


def test_command_refuses_a_stale_table_entry(tmp_path, capsys):
    (tmp_path / "table.toml").write_text(f"[cell.sketch]\n{ENTRY}\n[cell.gone]\n{ENTRY}")
    status, output = run_check(tmp_path, capsys, "--config", "signoff/primitives.toml")
    assert status == 2
    assert "lists cells that no configuration builds: gone, sketch" in output


# the project's table and cells
def test_table_covers_every_configured_cell():
    table = load_table(TABLE)
    assert sorted(table) == sorted(listed_cells([]))


def test_guarded_mirror_passes_every_check(tmp_path):
    item = Guarded(Mirror("nfet_01v8", 2.0, 1.0, (1, 4)))
    write(item, tmp_path)
    table = load_table(TABLE)
    results = check_cell(tmp_path / "gds" / f"{item.name}.gds", item.name, table[item.name])
    assert [result.state for result in results] == ["pass"] * 3 + ["not applicable"], [str(result) for result in results]


def test_table_entries_parse_as_cells():
    for name in load_table(TABLE):
        if name not in BLOCKS:
            assert from_name(name).name == name


def test_tia_passes_every_check(tmp_path):
    tia = RgcTia.from_record()
    tia.write(tmp_path)
    results = check_cell(tmp_path / "gds" / "rgc_tia.gds", tia.name, load_table(TABLE)[tia.name])
    assert [result.state for result in results] == ["pass"] * 3 + ["not applicable"], [str(result) for result in results]
