import math
from pathlib import Path

import numpy as np
import pytest

from mazlay import loop
from mazlay.blocks import FdOta
from mazlay.sizing.ota.record import RECORD
from mazlay.sky130.xhigh_po import string_resistance
from benches import ROOT, crossing, inline, run_bench, run_deck

CASES = ROOT / "tests" / "cases"
DIFF = ROOT / "benches" / "ota" / "diff.sp"
POWER_UP = ROOT / "benches" / "ota" / "power_up.sp"
LOAD = 5e-12


def stand_in(name: str) -> str:
    return (CASES / f"{name}.spice").read_text()


def loop_of(folder: Path) -> loop.LoopFigures:
    return loop.figures(*loop.read_loop(folder / "voltage.txt", folder / "current.txt"))


# 1000 with poles at 100 kHz and 100 MHz
def test_stand_in_loop_is_the_hand_loop(tmp_path):
    run_bench(tmp_path, DIFF, stand_in("ota_two_pole"), models=False, printing=False)
    found = loop_of(tmp_path)

    def gain(frequency: float) -> complex:
        return 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))

    ugf = crossing(lambda frequency: abs(gain(frequency)), 1e6, 1e9)
    assert found.dc_gain == pytest.approx(60.0, abs=0.01)
    assert found.ugf == pytest.approx(ugf, rel=0.01)
    assert found.pm == pytest.approx(180 + math.degrees(np.angle(gain(ugf))), abs=0.5)


def test_positive_feedback_gives_no_figure(tmp_path):
    run_bench(tmp_path, DIFF, stand_in("ota_positive"), models=False, printing=False)
    with pytest.raises(loop.LoopError, match="positive"):
        loop_of(tmp_path)


@pytest.fixture(scope="module")
def ota():
    return FdOta.from_record(ROOT / RECORD)


@pytest.fixture(scope="module")
def typical(tmp_path_factory, ota) -> Path:
    folder = tmp_path_factory.mktemp("diff")
    run_bench(folder, DIFF, ota.schematic(), printing=False)
    return folder


def side_gm(folder: Path, part: str, device: str, fingers: int) -> float:
    """gm of one side of a pair, from an op of the bench's own circuit; every finger of a side sits at one bias."""
    head, _, _ = (folder / "run.sp").read_text().partition(".control")
    deck = head + f".control\nop\nprint @m.xdut.{part}.xd1_0.msky130_fd_pr__{device}_01v8[gm]\n.endc\n.end\n"
    found = run_deck(folder / part, deck)
    return fingers * next(value for name, value in found.items() if name.endswith("[gm]"))


# the nulling string's zero sits near the second pole gm2 / CL and lifts the
# crossover above gm1 / (2 pi Cc). CL is the 5 pF load and the bypass across
# each sense string, whose tap is quiet for a differential signal. At tt the
# hand figure reads 11 % high, because it leaves out the devices' own
# capacitance at the outputs, and the crossover lies 11 % above gm1 / (2 pi Cc).
def test_crossover_is_the_hand_figure_from_the_operating_point(typical, ota):
    sizing = ota.sizing
    gm1 = side_gm(typical, "xpair", "nfet", sizing.pair.units * sizing.pair.fingers)
    gm2 = side_gm(typical, "xdrive", "pfet", sizing.drive.units * sizing.drive.fingers)
    miller = sizing.miller.capacitance()[0]
    nulling = string_resistance(sizing.nulling.width, sizing.nulling.length, sizing.nulling.segments)
    zero = 1 / (miller * (nulling - 1 / gm2))
    pole = gm2 / (LOAD + sizing.bypass.capacitance()[0])

    def magnitude(frequency: float) -> float:
        omega = 2 * math.pi * frequency
        return gm1 / (omega * miller) * abs(1 + 1j * omega / zero) / abs(1 + 1j * omega / pole)

    found = loop_of(typical)
    assert found.ugf == pytest.approx(crossing(magnitude, 1e6, 1e10), rel=0.15)
    assert 1.0 < found.ugf / (gm1 / (2 * math.pi * miller)) < 1.25


# the open-loop copy leaves the input gates off the outputs, so at tt it reads
# the crossover 4 % higher and the margin 1.6 degrees higher than the bench
def test_margin_agrees_with_an_open_loop_run(tmp_path, typical, ota):
    run_bench(tmp_path, CASES / "ota_open_loop.sp", ota.schematic(), printing=False)
    columns = loop.read_wrdata(tmp_path / "open.txt")
    open_loop = loop.figures(columns["frequency"], loop.complex_column(columns, "gain", "open.txt"))
    found = loop_of(typical)
    assert open_loop.dc_gain == pytest.approx(found.dc_gain, abs=0.1)
    assert open_loop.ugf == pytest.approx(found.ugf, rel=0.1)
    assert open_loop.pm == pytest.approx(found.pm, abs=4.0)


def offset_of(folder: Path, cells: str, bench: Path = DIFF, **options) -> float:
    """The diff bench's vos from its operating point alone; the deck stops before its ac analyses."""
    text = inline(bench)
    end = 'echo "vos = $&vos"'
    assert end in text
    folder.mkdir(parents=True, exist_ok=True)
    short = folder / "offset.sp"
    short.write_text(text[: text.index(end) + len(end)] + "\n.endc\n.end\n")
    return run_bench(folder, short, cells, printing=False, **options)["vos"]


# the stand-in's gain of 1000 reads a source in series with INP as its
# value times 1000 / 1001
@pytest.mark.parametrize("planted", [3e-3, -3e-3])
def test_offset_of_the_stand_in_is_the_planted_source(tmp_path, planted):
    cells = stand_in("ota_two_pole").replace("GFIRST VSS FIRST INP INN 1m", f"VOFFSET SHIFTED INP {planted}\nGFIRST VSS FIRST SHIFTED INN 1m")
    assert offset_of(tmp_path, cells, models=False) == pytest.approx(planted * 1e3 * 1000 / 1001, rel=1e-4)


# a source in series with the wire into INP adds its own value to the
# OTA's offset, which is near zero without mismatch
def test_offset_of_the_schematic_moves_with_a_source_in_series_with_inp(tmp_path, ota):
    cells = ota.schematic()
    bare = offset_of(tmp_path / "bare", cells)
    shifted_bench = tmp_path / "shifted.sp"
    text = inline(DIFF)
    assert "VPROBEN inp outn dc 0 ac 0" in text
    shifted_bench.write_text(text.replace("VPROBEN inp outn dc 0 ac 0", "VPROBEN inp outn dc 2m ac 0"))
    shifted = offset_of(tmp_path / "shifted", cells, bench=shifted_bench)
    assert abs(bare) < 0.05
    assert shifted - bare == pytest.approx(2.0, rel=0.01)
