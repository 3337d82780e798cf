from pathlib import Path

import pytest

from mazlay.blocks import RgcTia
from mazlay.ngspice import SimulationError
from mazlay.operating import OperatingPointError, main, node_voltages, rail_excess, read_excess
from mazlay.sizing.rgc.bias import operating_point
from mazlay.sizing.rgc.record import RECORD
from mazlay.sizing.rgc.search import table_source
from mazlay.sizing.specification import locked_corners
from benches import run_bench

ROOT = Path(__file__).resolve().parents[1]
SUPPLY_BENCH = ROOT / "benches" / "tia" / "supply.sp"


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
