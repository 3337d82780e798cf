import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from mazlay.blocks import RgcTia
from mazlay import ngspice
from mazlay.ngspice import SimulationError
from mazlay.operating import (
    OperatingPointError,
    analysis_voltages,
    main,
    node_voltages,
    rail_excess,
    read_excess,
    shift,
    transient_voltages,
)
from mazlay.sizing.rgc.bias import operating_point
from mazlay.sizing.rgc.record import RECORD
from mazlay.sizing.rgc.search import table_source
from mazlay.sizing.specification import locked_corners
import sample_case
from benches import run_bench, run_deck, run_post

ROOT = Path(__file__).resolve().parents[1]
SUPPLY_BENCH = ROOT / "benches" / "tia" / "supply.sp"
OLD_SEQUENCE = ROOT / "tests" / "faults" / "ac_klu_no_reset.patch"


# reading the print of an operating point
def test_node_voltages_leave_out_branch_currents():
    text = "ibias = 7.9e-01\nvdd = 1.98\nvdd#branch = -7.1e-05\n\nXDUT.G1 = 1.3\n"
    assert node_voltages(text) == {"ibias": 0.79, "vdd": 1.98, "xdut.g1": 1.3}


@pytest.mark.parametrize("text, words", [
    ("", "holds no node voltage"),
    ("vdd#branch = -7e-05\n", "holds no node voltage"),
    ("vdd = 1.8\nout = \n", "line 2: not a vector and its value"),
    ("vdd = 1.8\nError: no such vector g1\n", "line 2: not a vector and its value"),
    ("vdd = 1.8\nout = 1.7,0.2\n", "line 2: not a vector and its value"),
])
def test_garbled_print(text, words):
    with pytest.raises(OperatingPointError, match=words):
        node_voltages(text)


# the distance outside the rails
def test_every_node_inside():
    assert rail_excess({"vdd": 1.8, "in": 0.63, "gnd": 0.0}, 0.0, 1.8) == 0.0


@pytest.mark.parametrize("voltages, excess", [
    ({"a": 2.0, "b": -0.3}, 0.3),
    ({"b": -0.3, "a": 2.0}, 0.3),
    ({"a": 2.3, "b": -0.1}, 0.5),
    ({"b": -0.1, "a": 2.3}, 0.5),
    ({"a": 1.0, "b": 1.7e15}, 1.7e15 - 1.8),
])
def test_furthest_node_counts(voltages, excess):
    assert rail_excess(voltages, 0.0, 1.8) == pytest.approx(excess)


def test_rails_the_wrong_way_round():
    with pytest.raises(OperatingPointError, match="not above the lower rail"):
        rail_excess({"a": 1.0}, 1.8, 0.0)
    with pytest.raises(OperatingPointError, match="no node voltage"):
        rail_excess({}, 0.0, 1.8)


# the post-processing command that signoff runs
def run_main(arguments, capsys) -> tuple[int, str, str]:
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "op.txt").write_text("vdd = 1.98\ng1 = 1.9800012345\nvdd#branch = -7e-05\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert run_main([], capsys)[:2] == (0, "rail_excess = 0.000001\n")


def test_command_prints_solver_noise_as_zero(tmp_path, capsys):
    (tmp_path / "op.txt").write_text("vdd = 1.8\nin = -4e-07\n")
    assert run_main([str(tmp_path / "op.txt"), "--vdd", "1.8"], capsys)[:2] == (0, "rail_excess = 0.000000\n")


def test_command_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    status, out, err = run_main([str(tmp_path / "op.txt")], capsys)
    assert (status, out) == (1, "")
    assert "no upper rail: --vdd is not given and SIGNOFF_VDD is ''" in err

    monkeypatch.setenv("SIGNOFF_VDD", "1.8 V")
    assert "SIGNOFF_VDD is '1.8 V'" in run_main([str(tmp_path / "op.txt")], capsys)[2]

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert "no file is given and SIGNOFF_DIR is not set" in run_main([], capsys)[2]

    status, out, err = run_main([str(tmp_path / "op.txt")], capsys)
    assert (status, out) == (1, "")
    assert "there is no operating point file" in err

    (tmp_path / "op.txt").write_text("vdd = 1.8\nfatal: singular matrix\n")
    status, out, err = run_main([str(tmp_path / "op.txt")], capsys)
    assert (status, out) == (1, "")
    assert "line 2: not a vector and its value" in err


# the schematic's benches at a locked corner
AC_BENCH = ROOT / "benches" / "tia" / "ac.sp"


def locked(name: str):
    return next(corner for corner in locked_corners(ROOT / "signoff" / "tia.limits.toml") if corner.name == name)


def run_schematic_bench(folder: Path, bench: Path, corner, vdd: float, steered: bool, steering: str = "", sample: int | None = None) -> dict[str, float]:
    schematic = RgcTia.from_record(ROOT / RECORD).write_schematic(folder)
    options = dict(process=corner.process, passives=corner.resistor, temperature=corner.temperature, vdd=vdd, steered=steered, sample=sample)
    return run_bench(folder, bench, f'.include "{schematic}"\n{steering}', **options)


# ngspice's false solution at the slow, hot corner
@pytest.fixture(scope="module")
def slow_hot():
    return locked("ss_hot")


def run_supply_bench(folder: Path, corner, vdd: float, steered: bool) -> tuple[float, float]:
    idd = run_schematic_bench(folder, SUPPLY_BENCH, corner, vdd, steered)["idd"]
    return idd, read_excess(folder / "op.txt", 0.0, vdd)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_steered_supply_bench_finds_the_physical_solution(tmp_path, slow_hot, vdd):
    idd, excess = run_supply_bench(tmp_path, slow_hot, vdd, steered=True)
    predicted = operating_point(RgcTia.from_record(ROOT / RECORD).sizing, slow_hot, table_source(ROOT / "build" / "gmid"), vdd=vdd)
    assert idd == pytest.approx(predicted.supply_current * 1e6, rel=0.02)
    assert excess < 1e-6


@pytest.mark.parametrize("vdd", [
    1.62,
    pytest.param(1.98, marks=pytest.mark.xfail(
        strict=True,
        reason="listed miss: since every finger carries its junctions, ngspice's own start finds the physical "
        "71.6 uA at 1.98 V, and the false solution turns up at 1.62 V instead",
    )),
])
def test_unsteered_supply_bench_finds_a_false_solution(tmp_path, slow_hot, vdd):
    idd, excess = run_supply_bench(tmp_path, slow_hot, vdd, steered=False)
    assert idd > 1000
    assert excess > 1e12


# the mismatch sample that once stopped the ac bench at the slow, cold corner
@pytest.fixture(scope="module")
def slow_cold():
    return locked("ss_cold")


def test_stepped_ac_bench_runs_sample_3_at_the_slow_cold_corner_without_an_error(tmp_path, slow_cold):
    figures = run_schematic_bench(tmp_path, AC_BENCH, slow_cold, slow_cold.vdd, steered=True, sample=3)
    assert "Starting source stepping" in (tmp_path / "run.log").read_text()
    assert figures["zt_10k"] == pytest.approx(81.439, abs=0.01)
    assert read_excess(tmp_path / "op.txt", 0.0, slow_cold.vdd) < 1e-6


def test_typical_nodeset_stops_sample_3_at_the_slow_cold_corner(tmp_path, slow_cold):
    sizing = RgcTia.from_record(ROOT / RECORD).sizing
    point = operating_point(sizing, locked("tt"), table_source(ROOT / "build" / "gmid"))
    steering = point.nodeset(sizing.r1.segments, sizing.r2.segments)
    with pytest.raises(SimulationError, match=r"out of range for \^"):
        run_schematic_bench(tmp_path, AC_BENCH, slow_cold, slow_cold.vdd, steered=False, steering=steering, sample=3)


# an analysis's own operating point
AC_POINT = "AC Operating Point\nvdd = 1.8\nin = 6.4e-01\nvdd#branch = -7e-05\n"
LOG = """Circuit: rgc_tia output slope
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
in                                     0.63095
xdut.g1                                1.35893
vdd#branch                        -4.94796e-05


No. of Data Rows : 10520
"""


def test_analysis_point_reads_below_its_plot_name():
    assert analysis_voltages(AC_POINT) == {"vdd": 1.8, "in": 0.64}
    assert analysis_voltages(AC_POINT.replace("AC ", "NOISE ")) == {"vdd": 1.8, "in": 0.64}


@pytest.mark.parametrize("text, words", [
    ("Operating Point\nvdd = 1.8\n", "names no analysis's operating point"),
    ("vdd = 1.8\nin = 0.64\n", "names no analysis's operating point"),
    ("", "names no analysis's operating point"),
    ("AC Operating Point\n", "holds no node voltage"),
    ("AC Operating Point\nvdd = 1.8\nError: no such vector\n", "line 3: not a vector and its value"),
])
def test_garbled_analysis_point(text, words):
    with pytest.raises(OperatingPointError, match=words):
        analysis_voltages(text)


def test_transient_point_reads_the_log():
    assert transient_voltages(LOG) == {"vdd": 1.8, "in": 0.63095, "xdut.g1": 1.35893}


@pytest.mark.parametrize("text, words", [
    ("Circuit: a tran\nNo. of Data Rows : 10\n", "holds 0 initial transient solutions"),
    (LOG + LOG, "holds 2 initial transient solutions"),
    (LOG.replace("Node                                   Voltage", "Name  Value"), "no Node and Voltage heading"),
    (LOG.replace("0.63095", "0.63095 V"), "not a node and its voltage"),
    (LOG.replace("in                                     0.63095\n", "in\n"), "not a node and its voltage"),
])
def test_garbled_transient_point(text, words):
    with pytest.raises(OperatingPointError, match=words):
        transient_voltages(text)


@pytest.mark.parametrize("guarded, solved, greatest", [
    ({"a": 1.0, "b": 0.5}, {"a": 1.0002, "b": 0.4}, 0.1),
    ({"a": 1.0, "b": 0.5}, {"a": 0.9, "b": 0.5002}, 0.1),
    ({"a": 1.0, "b": 0.5}, {"a": 1.0, "b": 0.5}, 0.0),
    ({"a": 1.0, "b": -0.954}, {"a": 1.0, "b": 1.44}, 2.394),
])
def test_shift_is_the_greatest_difference(guarded, solved, greatest):
    assert shift(guarded, solved) == pytest.approx(greatest)
    assert shift(solved, guarded) == pytest.approx(greatest)


def test_shift_needs_the_same_nodes():
    with pytest.raises(OperatingPointError, match="has no node b of the guarded operating point"):
        shift({"a": 1.0, "b": 0.5}, {"a": 1.0})
    with pytest.raises(OperatingPointError, match="has a node c that the guarded operating point lacks"):
        shift({"a": 1.0}, {"a": 1.0, "c": 0.2})


def test_command_compares_every_later_analysis(tmp_path, monkeypatch, capsys):
    (tmp_path / "op.txt").write_text("vdd = 1.8\nin = 0.64\n")
    (tmp_path / "ac.op.txt").write_text("AC Operating Point\nvdd = 1.8\nin = 0.645\n")
    (tmp_path / "run.log").write_text(LOG.replace("0.63095", "0.65001").replace("xdut.g1                                1.35893\n", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run_main(["op.txt", "ac.op.txt"], capsys)[:2] == (0, "rail_excess = 0.000000\nop_shift = 5.000\n")
    assert run_main(["op.txt", "ac.op.txt", "run.log"], capsys)[:2] == (0, "rail_excess = 0.000000\nop_shift = 10.010\n")
    assert run_main(["op.txt", "run.log", "ac.op.txt"], capsys)[:2] == (0, "rail_excess = 0.000000\nop_shift = 10.010\n")


def test_command_judges_the_rails_of_the_analysis_point_too(tmp_path, capsys):
    (tmp_path / "op.txt").write_text("vdd = 1.8\nin = 0.64\n")
    (tmp_path / "ac.op.txt").write_text("AC Operating Point\nvdd = 1.8\nin = -0.954\n")
    status, out, _ = run_main([str(tmp_path / "op.txt"), str(tmp_path / "ac.op.txt"), "--vdd", "1.8"], capsys)
    assert (status, out) == (0, "rail_excess = 0.954000\nop_shift = 1594.000\n")


def test_command_fails_on_a_missing_or_garbled_analysis_point(tmp_path, monkeypatch, capsys):
    (tmp_path / "op.txt").write_text("vdd = 1.8\nin = 0.64\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status, out, err = run_main(["op.txt", "ac.op.txt"], capsys)
    assert (status, out) == (1, "")
    assert "there is no operating point file" in err and "ac.op.txt" in err

    (tmp_path / "ac.op.txt").write_text("Operating Point\nvdd = 1.8\nin = 0.64\n")
    status, out, err = run_main(["op.txt", "ac.op.txt"], capsys)
    assert (status, out) == (1, "")
    assert "names no analysis's operating point" in err

    (tmp_path / "ac.op.txt").write_text("AC Operating Point\nvdd = 1.8\n")
    status, out, err = run_main(["op.txt", "ac.op.txt"], capsys)
    assert (status, out) == (1, "")
    assert "has no node in of the guarded operating point" in err

    monkeypatch.delenv("SIGNOFF_DIR")
    status, out, err = run_main(["op.txt"], capsys)
    assert (status, out) == (1, "")
    assert "op.txt is not an absolute path and SIGNOFF_DIR is not set" in err


# the ac bench on a stand-in with two solutions, one chosen by a nodeset
BISTABLE = ROOT / "tests" / "cases" / "tia_bistable.spice"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "tia.toml").read_text())["spec"]}
SHIFT_LIMIT = ROWS["ac_analysis_point"]["max"]
RAIL_LIMIT = ROWS["ac_operating_point"]["max"]


def bistable_bench(folder: Path, bench_text: str, start: float) -> dict[str, float]:
    bench = folder / "ac.sp"
    bench.write_text(bench_text)
    cells = BISTABLE.read_text() + f"\n.param start={start}\n.nodeset v(out)={{start}}\n"
    run_bench(folder, bench, cells, models=False, steered=False)
    return run_post(folder, ["-m", "mazlay.operating", "op.txt", "ac.op.txt"], 1.8)


@pytest.mark.parametrize("start", [0.4, 1.4])
def test_ac_bench_runs_on_the_guarded_point_of_a_bistable_stand_in(tmp_path, start):
    figures = bistable_bench(tmp_path, AC_BENCH.read_text(), start)
    assert figures["op_shift"] == 0
    assert node_voltages((tmp_path / "op.txt").read_text())["out"] == pytest.approx(start, abs=0.01)


@pytest.mark.parametrize("start, planted", [(0.4, 1.4), (1.4, 0.4)])
def test_guard_fails_where_the_analysis_lands_on_another_point(tmp_path, start, planted):
    text = AC_BENCH.read_text()
    planted_copy = text.replace("reset\nac dec", f"alterparam start = {planted}\nreset\nac dec")
    assert planted_copy != text
    figures = bistable_bench(tmp_path, planted_copy, start)
    assert figures["op_shift"] == pytest.approx(1000, rel=0.01)
    assert figures["op_shift"] > SHIFT_LIMIT
    assert figures["rail_excess"] == 0


# two mismatch samples at ss_cold that once gave no figure
def run_case(folder: Path, deck: str) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / sample_case.MODELS).write_text(ngspice.model_lines(sample_case.PROCESS, sample_case.PASSIVES) + "\n")
    shutil.copy(sample_case.CASE / sample_case.NETLIST, folder)
    return run_deck(folder, deck)


def guard(folder: Path) -> dict[str, float]:
    return run_post(folder, ["-m", "mazlay.operating", "op.txt", "ac.op.txt"], sample_case.VDD)


def old_bench(folder: Path) -> Path:
    copy = folder / "copy"
    (copy / "benches" / "tia").mkdir(parents=True)
    shutil.copy(AC_BENCH, copy / "benches" / "tia")
    subprocess.run(["git", "apply", str(OLD_SEQUENCE)], cwd=copy, check=True, capture_output=True)
    return copy / "benches" / "tia" / "ac.sp"


@pytest.mark.parametrize("sample", sample_case.SAMPLES)
def test_committed_case_is_the_bench_as_its_generator_writes_it(sample):
    assert (sample_case.CASE / sample_case.deck_name(sample)).read_text() == sample_case.case_deck(sample)


# the sample's own draw, 0.08 dB above the corner without mismatch in sample 11
@pytest.mark.parametrize("sample, zt_10k, bw_3db", [(11, 81.62, 6.19), (102, 81.59, 6.20)])
def test_sample_runs_its_ac_on_the_guarded_point(tmp_path, sample, zt_10k, bw_3db):
    figures = run_case(tmp_path, (sample_case.CASE / sample_case.deck_name(sample)).read_text())
    assert figures["bw_3db"] == pytest.approx(bw_3db, rel=0.02)
    assert figures["zt_10k"] == pytest.approx(zt_10k, abs=0.01)
    assert guard(tmp_path) == {"rail_excess": 0.0, "op_shift": 0.0}


def test_guard_fails_sample_11_on_the_old_sequence(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(SimulationError, match="bw_hz"):
        run_case(folder, sample_case.case_deck(11, old_bench(tmp_path)))
    figures = guard(folder)
    assert figures["op_shift"] > SHIFT_LIMIT
    assert node_voltages((folder / "op.txt").read_text())["xdut.g1"] == pytest.approx(1.44, abs=0.01)
    assert analysis_voltages((folder / "ac.op.txt").read_text())["xdut.g1"] == pytest.approx(-0.954, abs=0.01)


# the op lands on a false point and the ac, solved again from it, on the
# physical one, so the figures look right while both guards fail
def test_guards_fail_sample_102_on_the_old_sequence(tmp_path):
    folder = tmp_path / "run"
    figures = run_case(folder, sample_case.case_deck(102, old_bench(tmp_path)))
    assert figures["zt_10k"] == pytest.approx(81.59, abs=0.01)
    guarded = guard(folder)
    assert guarded["rail_excess"] > RAIL_LIMIT
    assert guarded["op_shift"] > SHIFT_LIMIT
    assert node_voltages((folder / "op.txt").read_text())["xdut.g1"] == pytest.approx(-0.956, abs=0.01)
    assert analysis_voltages((folder / "ac.op.txt").read_text())["xdut.g1"] == pytest.approx(1.44, abs=0.01)


def test_old_sequence_patch_says_it_is_deliberate():
    assert OLD_SEQUENCE.read_text().startswith("deliberate test bug:")
