import argparse
import math
import re
from pathlib import Path

import numpy as np
import pytest

from mazlay import ngspice
from mazlay.__main__ import main
from mazlay.ngspice import SimulationError
from mazlay.sizing import gmid
from mazlay.sizing.gmid import (
    DEVICES,
    FREQUENCY,
    QUANTITIES,
    REFERENCE_WIDTH,
    VDS,
    VGS,
    VSB,
    Table,
    TableError,
    add_arguments,
    build,
    corner,
    sweep_length,
    table_path,
    temperature_token,
)
from mazlay.sizing.specification import locked_corners
from mazlay.sky130.devices import MOS

LENGTHS = (0.15, 0.5, 4.0)
LOAD = 1.0  # ohm between the drain and its supply in the noise reference


@pytest.fixture(scope="module")
def folder(tmp_path_factory) -> Path:
    """Both typical tables at three lengths, swept by the product code."""
    folder = tmp_path_factory.mktemp("gmid")
    build([("tt", 27.0)], DEVICES, folder, jobs=3, lengths=LENGTHS)
    return folder


@pytest.fixture(scope="module")
def nfet(folder) -> Table:
    return Table.load("nfet_01v8", "tt", 27, folder)


@pytest.fixture(scope="module")
def pfet(folder) -> Table:
    return Table.load("pfet_01v8", "tt", 27, folder)


# direct ngspice reference
# each figure comes from a run of its own, because a lone short pfet at the
# ff corner reads about 1 % more current on every analysis after the first
def reference_deck(device: str, length: float, vgs: float, vds: float, vsb: float, control: list[str], load: float = 0.0) -> str:
    kind = MOS[device]
    sign = 1 if kind.polarity == "n" else -1
    drain = [f"Rload supply drain {load}", f"Vsupply supply 0 {sign * vds}"] if load else [f"Vdrain drain 0 {sign * vds}"]
    lines = [
        f"one {device} against the gm/ID table",
        ngspice.model_lines("tt"),
        ".temp 27",
        f"Vgate gate 0 {sign * vgs}",
        *drain,
        f"Vbulk bulk 0 {-sign * vsb}",
        "Vinput input 0 0 ac 1",
        f"X0 drain gate 0 bulk {kind.model} w={REFERENCE_WIDTH} l={length}",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference(device: str, length: float, vgs: float, vds: float, vsb: float, folder: Path) -> dict[str, float]:
    """The eight quantities per um of width from single-device runs: op, .noise with a 1 ohm load, and AC on the gate and then on the drain."""
    instance = f"@m.x0.m{MOS[device].model}"
    omega = 2 * math.pi * FREQUENCY
    point = (device, length, vgs, vds, vsb)

    operating = ngspice.run(reference_deck(*point, ["op", f"print {instance}[id] {instance}[gm] {instance}[gmbs] {instance}[gds]"]), folder / "op")
    noise = ngspice.run(
        reference_deck(*point, [f"noise v(drain) Vinput lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", f"print onoise.m.x0.m{MOS[device].model}"], load=LOAD),
        folder / "noise",
    )
    gate = ngspice.run(reference_deck(*point, ["alter Vgate acmag = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "print i(vgate) i(vdrain)"]), folder / "gate")
    drain = ngspice.run(reference_deck(*point, ["alter Vdrain acmag = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "print i(vgate)"]), folder / "drain")

    values = {
        "id": abs(operating[f"{instance}[id]"]),
        "gm": abs(operating[f"{instance}[gm]"]),
        "gmb": abs(operating[f"{instance}[gmbs]"]),
        "gds": abs(operating[f"{instance}[gds]"]),
        "noise": (noise[f"onoise.m.x0.m{MOS[device].model}"] / LOAD) ** 2,
        # i(vgate) flows out of the gate, so the signs turn
        "cgg": -gate["i(vgate)"].imag / omega,
        "cgd": drain["i(vgate)"].imag / omega,
        "cdg": -gate["i(vdrain)"].imag / omega,
    }
    return {name: value / REFERENCE_WIDTH for name, value in values.items()}


# lookup against ngspice, off the grid at VSB = 0.6 V
def test_nfet_point_off_the_grid(nfet, tmp_path):
    length, vgs, vds, vsb = 0.5, 0.815, 0.73, 0.6
    assert vgs not in VGS and vds not in VDS and vsb in VSB
    point = nfet.point(length, vgs, vds, vsb)
    direct = reference("nfet_01v8", length, vgs, vds, vsb, tmp_path)
    for name in ("id", "gm", "gds", "gmb", "noise", "cgg", "cgd", "cdg"):
        assert getattr(point, name) == pytest.approx(direct[name], rel=0.02), name


def test_pfet_point_off_the_grid(pfet, tmp_path):
    length, vsg, vsd, vbs = 0.5, 1.075, 0.77, 0.6
    assert vsg not in VGS and vsd not in VDS and vbs in VSB
    point = pfet.point(length, vsg, vsd, vbs)
    direct = reference("pfet_01v8", length, vsg, vsd, vbs, tmp_path)
    for name in ("id", "gm", "gds", "gmb", "noise", "cgg", "cgd", "cdg"):
        assert getattr(point, name) == pytest.approx(direct[name], rel=0.02), name


# the stacked noise run and the phase-shifted AC run against single-device runs
@pytest.mark.parametrize("device", DEVICES)
def test_grid_point_is_the_single_device(device, folder, tmp_path):
    table = Table.load(device, "tt", 27, folder)
    length, vgs, vds, vsb = 0.15, VGS[30], VDS[16], VSB[4]
    point = table.point(length, vgs, vds, vsb)
    direct = reference(device, length, vgs, vds, vsb, tmp_path)
    for name in ("id", "gm", "gmb", "gds"):
        assert getattr(point, name) == pytest.approx(direct[name], rel=1e-5), name
    # the device's own conductance keeps about gds times 1 ohm of the noise current from the load
    assert point.noise == pytest.approx(direct["noise"], rel=1e-3)
    assert point.cgg == pytest.approx(direct["cgg"], rel=1e-3)
    assert point.cgd == pytest.approx(direct["cgd"], rel=1e-3)
    assert point.cdg == pytest.approx(direct["cdg"], rel=1e-3)


def test_grid_point_is_stored_exactly(nfet):
    point = nfet.point(0.5, VGS[27], VDS[16], VSB[4])
    stored = nfet.values[1, 27, 16, 4]
    assert [getattr(point, name) for name in QUANTITIES] == pytest.approx(list(stored), rel=1e-12)


# derived figures and scaling
def test_derived_figures(nfet):
    point = nfet.point(0.5, 0.815, 0.73, 0.6)
    assert point.gm_id == point.gm / point.id
    assert point.id_w == point.id
    assert point.gm_gds == point.gm / point.gds
    assert point.ft == point.gm / (2 * math.pi * point.cgg)


def test_scaled_to_a_width(nfet):
    point = nfet.point(0.5, 0.815, 0.73, 0.6)
    device = point.scaled(8.0)
    assert device.width == 8.0
    for name in QUANTITIES:
        assert getattr(device, name) == pytest.approx(8.0 * getattr(point, name), rel=1e-12)


@pytest.mark.parametrize("width", [0, -2.0, math.nan, "2"])
def test_width_refused(nfet, width):
    with pytest.raises(TableError, match="width = .* is not a positive number of um"):
        nfet.point(0.5, 0.815, 0.73, 0.6).scaled(width)


# solving for VGS
@pytest.mark.parametrize("gm_id", [6.0, 12.0, 20.0])
def test_at_gm_id(nfet, gm_id):
    point = nfet.at_gm_id(0.5, gm_id, 0.9, 0.3)
    assert point.gm_id == pytest.approx(gm_id, rel=1e-3)
    assert (point.vds, point.vsb) == (0.9, 0.3)


def test_at_gm_id_pfet(pfet):
    assert pfet.at_gm_id(4.0, 15.0, 0.9, 0.0).gm_id == pytest.approx(15.0, rel=1e-3)


@pytest.mark.parametrize("id_w", [1e-8, 1e-6, 2e-5])
def test_at_current_density(nfet, id_w):
    point = nfet.at_current_density(0.5, id_w, 0.9, 0.3)
    assert point.id_w == pytest.approx(id_w, rel=1e-3)


def test_lower_gm_id_needs_more_gate_voltage(nfet):
    assert nfet.at_gm_id(0.5, 8.0, 0.9, 0.0).vgs > nfet.at_gm_id(0.5, 16.0, 0.9, 0.0).vgs


def test_more_current_needs_more_gate_voltage(nfet):
    assert nfet.at_current_density(0.5, 2e-6, 0.9, 0.0).vgs > nfet.at_current_density(0.5, 1e-6, 0.9, 0.0).vgs


def synthetic(current: list[float], transconductance: list[float]) -> Table:
    """A table of one length whose ID and gm follow the given values along VGS = 0, 0.5, 1 and 1.5 V."""
    shape = (1, 4, 2, 2)

    def along(values: list[float]) -> np.ndarray:
        return np.broadcast_to(np.array(values)[None, :, None, None], shape).copy()

    contents = {name: np.full(shape, 1e-15) for name in QUANTITIES}
    contents.update(
        id=along(current), gm=along(transconductance), length=np.array([0.5]), vgs=np.array([0.0, 0.5, 1.0, 1.5]),
        vds=np.array([0.0, 1.0]), vsb=np.array([0.0, 0.5]), reference_width=np.array(2.0), frequency=np.array(5e6),
        device=np.array("nfet_01v8"), process=np.array("tt"), temperature=np.array(27.0), ngspice=np.array("ngspice-45"),
    )
    return Table(Path("synthetic.npz"), contents)


# gm/ID of 10, 25, 15, 5 and of 5, 15, 25, 10 along VGS
@pytest.mark.parametrize("gm_id, low, high", [((10, 25, 15, 5), 0.5, 1.0), ((5, 15, 25, 10), 1.0, 1.5)])
def test_at_gm_id_takes_the_falling_side(gm_id, low, high):
    current = [1e-6, 2e-6, 4e-6, 8e-6]
    table = synthetic(current, [ratio * value for ratio, value in zip(gm_id, current)])
    point = table.at_gm_id(0.5, 20.0, 0.5, 0.0)
    assert low < point.vgs < high
    assert point.gm_id == pytest.approx(20.0, rel=1e-3)


# ID with a dip low and with a dip high along VGS
@pytest.mark.parametrize("current, low, high", [((1e-6, 5e-7, 2e-6, 4e-6), 0.5, 1.0), ((4e-6, 2e-6, 5e-7, 1e-6), 1.0, 1.5)])
def test_at_current_density_takes_the_highest_gate_voltage(current, low, high):
    table = synthetic(list(current), [1e-5] * 4)
    point = table.at_current_density(0.5, 8e-7, 0.5, 0.0)
    assert low < point.vgs < high
    assert point.id_w == pytest.approx(8e-7, rel=1e-3)


def test_gm_id_out_of_reach(nfet):
    with pytest.raises(TableError, match=r"gm_id = 40 1/V is outside the range of .* that VGS reaches"):
        nfet.at_gm_id(0.5, 40.0, 0.9, 0.3)


def test_current_density_out_of_reach(nfet):
    with pytest.raises(TableError, match=r"id_w = 0.01 A/um is outside the range of .* that VGS reaches"):
        nfet.at_current_density(0.5, 0.01, 0.9, 0.3)


def test_no_current_without_drain_voltage(nfet):
    with pytest.raises(TableError, match="id_w = 1e-06 A/um is outside the range of 0 to 0 A/um"):
        nfet.at_current_density(0.5, 1e-6, 0.0, 0.0)


@pytest.mark.parametrize("value", [0.0, -5.0, math.nan, math.inf, "12"])
def test_gm_id_refused(nfet, value):
    with pytest.raises(TableError, match="gm_id = .* is not a"):
        nfet.at_gm_id(0.5, value, 0.9, 0.3)


# refusals of the lookup
@pytest.mark.parametrize(
    "arguments, message",
    [
        ((0.1, 0.8, 0.9, 0.0), r"length = 0.1 um is outside the table's range; the table nfet_01v8_tt_27 covers 0.15 to 4 um"),
        ((5.0, 0.8, 0.9, 0.0), r"length = 5 um is outside the table's range; .* covers 0.15 to 4 um"),
        ((0.149, 0.8, 0.9, 0.0), r"length = 0.149 um is outside"),
        ((4.001, 0.8, 0.9, 0.0), r"length = 4.001 um is outside"),
        ((0.5, 0.8, 0.9, 1.0), r"vsb = 1 V is outside the table's range; .* covers 0 to 0.9 V"),
        ((0.5, 0.8, 0.9, -0.01), r"vsb = -0.01 V is outside"),
        ((0.5, 1.99, 0.9, 0.0), r"vgs = 1.99 V is outside the table's range; .* covers 0 to 1.98 V"),
        ((0.5, 0.8, 1.99, 0.0), r"vds = 1.99 V is outside the table's range; .* covers 0 to 1.98 V"),
        ((0.5, -0.001, 0.9, 0.0), r"vgs = -0.001 V is outside"),
        ((math.nan, 0.8, 0.9, 0.0), r"length = nan is not a finite number; .* covers 0.15 to 4 um"),
        ((0.5, math.nan, 0.9, 0.0), r"vgs = nan is not a finite number"),
        ((0.5, 0.8, math.nan, 0.0), r"vds = nan is not a finite number"),
        ((0.5, 0.8, 0.9, math.nan), r"vsb = nan is not a finite number"),
        ((0.5, "0.8", 0.9, 0.0), r"vgs = '0.8' is not a number"),
        ((0.5, 0.8, 0.9, None), r"vsb = None is not a number"),
    ],
)
def test_point_refused(nfet, arguments, message):
    with pytest.raises(TableError, match=message):
        nfet.point(*arguments)


def test_ends_of_the_axes(nfet):
    assert nfet.point(0.15, 0.0, 0.0, 0.0).id < 1e-30
    assert nfet.point(4.0, 1.98, 1.98, 0.9).id > 0


def test_table_error_is_a_value_error():
    assert issubclass(TableError, ValueError)


# a missing or garbled table
def test_missing_table(tmp_path):
    path = tmp_path / "nfet_01v8_ss_m40.npz"
    with pytest.raises(TableError, match=f"no gm/ID table {path}; `make gmid` makes it"):
        Table.load("nfet_01v8", "ss", -40, tmp_path)


def copy_without(source: Path, target: Path, drop: str, **changes) -> None:
    with np.load(source) as data:
        contents = {key: data[key] for key in data.files if key != drop}
    contents.update(changes)
    with open(target, "wb") as handle:
        np.savez(handle, **contents)


@pytest.mark.parametrize("name", ["gds", "noise", "vsb", "length", "ngspice"])
def test_table_without_an_array(folder, tmp_path, name):
    copy_without(table_path("nfet_01v8", "tt", 27, folder), table_path("nfet_01v8", "tt", 27, tmp_path), name)
    with pytest.raises(TableError, match=f"nfet_01v8_tt_27.npz holds no {name}; remake it with `make gmid`"):
        Table.load("nfet_01v8", "tt", 27, tmp_path)


def test_table_with_a_short_array(folder, tmp_path):
    source = table_path("nfet_01v8", "tt", 27, folder)
    with np.load(source) as data:
        short = data["gm"][:, :-1]
    copy_without(source, table_path("nfet_01v8", "tt", 27, tmp_path), "", gm=short)
    with pytest.raises(TableError, match=r"gm in .* has the shape \(3, 66, 30, 7\), not \(3, 67, 30, 7\)"):
        Table.load("nfet_01v8", "tt", 27, tmp_path)


def test_table_with_a_falling_axis(folder, tmp_path):
    source = table_path("nfet_01v8", "tt", 27, folder)
    copy_without(source, table_path("nfet_01v8", "tt", 27, tmp_path), "", length=np.array([0.15, 4.0, 0.5]))
    with pytest.raises(TableError, match="the length axis of .* is not a rising list"):
        Table.load("nfet_01v8", "tt", 27, tmp_path)


def test_table_of_another_corner(folder, tmp_path):
    source = table_path("nfet_01v8", "tt", 27, folder)
    copy_without(source, table_path("nfet_01v8", "ss", -40, tmp_path), "")
    with pytest.raises(TableError, match="holds nfet_01v8 at tt and 27 C, not nfet_01v8 at ss and -40 C"):
        Table.load("nfet_01v8", "ss", -40, tmp_path)


def test_table_that_is_not_a_table(tmp_path):
    table_path("pfet_01v8", "tt", 27, tmp_path).write_text("vgs vds vsb\n0 0 0\n")
    with pytest.raises(TableError, match="pfet_01v8_tt_27.npz is not a readable gm/ID table"):
        Table.load("pfet_01v8", "tt", 27, tmp_path)


def test_table_records_its_origin(nfet):
    assert (nfet.device, nfet.process, nfet.temperature) == ("nfet_01v8", "tt", 27.0)
    assert (nfet.reference_width, nfet.frequency) == (REFERENCE_WIDTH, FREQUENCY)
    assert nfet.version.startswith("ngspice-")
    assert list(nfet.lengths) == list(LENGTHS)


# names and options
@pytest.mark.parametrize("temperature, token", [(27, "27"), (-40, "m40"), (125, "125"), (27.5, "27p5")])
def test_temperature_token(temperature, token):
    assert temperature_token(temperature) == token


def test_corner_option():
    assert corner("ss:-40") == ("ss", -40.0)
    with pytest.raises(Exception, match="not of the form process:temperature"):
        corner("ss")


def test_command_line_parses_a_cold_corner():
    parser = argparse.ArgumentParser()
    add_arguments(parser)
    arguments = parser.parse_args(["--process", "ss", "--temperature", "-40", "--device", "pfet_01v8", "--jobs", "2"])
    assert (arguments.process, arguments.temperature, arguments.device, arguments.jobs) == ("ss", -40.0, ["pfet_01v8"], 2)
    assert parser.parse_args(["--corners", "tt:27", "ff:-40"]).corners == [("tt", 27.0), ("ff", -40.0)]


def test_sweep_corners_are_the_locked_ones():
    signoff = Path(__file__).resolve().parents[1] / "signoff"
    locked = set()
    for name in ("tia", "ota"):
        locked |= {(corner.process, corner.temperature) for corner in locked_corners(signoff / f"{name}.limits.toml")}
    assert sorted(gmid.CORNERS) == sorted(locked)


@pytest.mark.parametrize(
    "options, corners",
    [
        ([], list(gmid.CORNERS)),
        (["--process", "ss"], [("ss", 27.0)]),
        (["--temperature", "-40"], [("tt", -40.0)]),
        (["--corners", "ff:125", "tt:27"], [("ff", 125.0), ("tt", 27.0)]),
    ],
)
def test_command_line_corners(tmp_path, monkeypatch, options, corners):
    swept = []
    monkeypatch.setattr(gmid, "build", lambda corners, *rest: swept.append(corners) or [])
    assert main(["gmid", "--output", str(tmp_path), *options]) == 0
    assert swept == [corners]


@pytest.mark.parametrize(
    "options, message",
    [
        (["--corners", "tt:27", "--process", "ss"], "give either --corners or --process and --temperature"),
        (["--jobs", "0"], "--jobs 0 is not a positive count"),
        (["--process", "ll"], "process corner 'll' is not one of"),
        (["--bench"], "no gm/ID table .*nfet_01v8_tt_27.npz"),
    ],
)
def test_command_line_refused(tmp_path, capsys, options, message):
    assert main(["gmid", "--output", str(tmp_path), *options]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_sweep_of_a_process_outside_the_five(tmp_path):
    with pytest.raises(ValueError, match="process corner 'll' is not one of tt, ss, ff, sf, fs"):
        build([("ll", 27.0)], ("nfet_01v8",), tmp_path, jobs=1, lengths=(0.5,))


# a sweep whose output is short
def test_sweep_without_its_data_file(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_lines", lambda deck, folder: [("points", 1.0)])
    with pytest.raises(SimulationError, match="no readable .*operating.txt"):
        sweep_length("nfet_01v8", "tt", 27, 0.5, tmp_path)


def test_sweep_without_its_noise(tmp_path, monkeypatch):
    def fake(deck, folder):
        rows = [[vgs] + [1e-6] * 28 for _ in VDS for vgs in VGS]
        np.savetxt(folder / "operating.txt", rows)
        return [("i(vgatesense0)", complex(1e-8, 1e-7))]

    monkeypatch.setattr(ngspice, "run_lines", fake)
    with pytest.raises(SimulationError, match=f"ngspice printed onoise.m.x0.msky130_fd_pr__nfet_01v8 0 times in .*, not {len(VGS) * len(VDS)} float"):
        sweep_length("nfet_01v8", "tt", 27, 0.5, tmp_path)


def test_sweep_off_the_gate_axis(tmp_path, monkeypatch):
    def fake(deck, folder):
        rows = [[vgs + 0.001] + [1e-6] * 28 for _ in VDS for vgs in VGS]
        np.savetxt(folder / "operating.txt", rows)
        return [("points", 1.0)]

    monkeypatch.setattr(ngspice, "run_lines", fake)
    with pytest.raises(SimulationError, match="do not follow the VGS axis"):
        sweep_length("nfet_01v8", "tt", 27, 0.5, tmp_path)


# model lines against the whole library section
def test_model_lines_match_the_library(tmp_path):
    control = ["op", "print @m.x0.msky130_fd_pr__nfet_01v8[id] @m.x0.msky130_fd_pr__nfet_01v8[gm]"]
    fast = ngspice.run(reference_deck("nfet_01v8", 0.5, 0.8, 0.9, 0.3, control), tmp_path / "lines")
    deck = reference_deck("nfet_01v8", 0.5, 0.8, 0.9, 0.3, control).replace(ngspice.model_lines("tt"), ngspice.library_line("tt"))
    full = ngspice.run(deck, tmp_path / "library")
    assert fast == full
