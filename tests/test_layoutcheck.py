import pytest

from layouts import PITCH, Sketch
from mazlay.__main__ import main, listed_cells
from mazlay.blocks import BLOCKS, RgcTia
from mazlay.cells import from_name
from mazlay.layoutcheck import (
    CONTACT_GAP, Contents, LayoutCheckError, check_cell, load_table, read_cell,
)
from mazlay.primitives import Guarded, Mirror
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


# inputs
def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(LayoutCheckError, match="no such GDS"):
        read_cell(tmp_path / "absent.gds", "absent")


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(LayoutCheckError, match="not readable as GDS"):
        read_cell(path, "garbled")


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
    ],
)
def test_garbled_table_entry_is_an_error(tmp_path, entry, message):
    path = tmp_path / "table.toml"
    path.write_text(f"[cell.sketch]\n{entry}")
    with pytest.raises(LayoutCheckError, match=message):
        load_table(path)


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
    assert "1 cells, 3 checks, 0 failed" in output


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
    assert [result.state for result in results] == ["pass"] * 3, [str(result) for result in results]


def test_table_entries_parse_as_cells():
    for name in load_table(TABLE):
        if name not in BLOCKS:
            assert from_name(name).name == name


def test_tia_passes_every_check(tmp_path):
    tia = RgcTia.from_record()
    tia.write(tmp_path)
    results = check_cell(tmp_path / "gds" / "rgc_tia.gds", tia.name, load_table(TABLE)[tia.name])
    assert [result.state for result in results] == ["pass"] * 3, [str(result) for result in results]
