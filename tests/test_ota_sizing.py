from dataclasses import replace
from pathlib import Path

import pytest

from mazlay import loop
from mazlay.blocks import FdOta
from mazlay.primitives import DiffPair, MimArray
from mazlay.sizing.numeric import ModelError
from mazlay.sizing.ota.mirror import sink_currents
from mazlay.sizing.ota.model import PREDICTED, HeadroomError, Prediction, check_headroom, operating_point
from mazlay.sizing.ota.record import RECORD, OtaSizing
from mazlay.sizing.ota.report import REPORT, least_margin, report, report_file
from mazlay.sizing.gmid import table_source
from mazlay.sizing.ota.search import BYPASS_RATIO, BYPASS_SIDES, MARGINS, _margins, bypass_for, search
from mazlay.sizing.specification import locked_corners, requirements
from benches import ROOT, run_bench

LIMITS = ROOT / "signoff" / "ota.limits.toml"
DIFF = ROOT / "benches" / "ota" / "diff.sp"
DIFF_DRIFT = ROOT / "benches" / "ota" / "diff_drift.sp"


@pytest.fixture(scope="module")
def tables():
    return table_source(ROOT / "build" / "gmid")


@pytest.fixture(scope="module")
def corners():
    return locked_corners(LIMITS)


@pytest.fixture(scope="module")
def rows():
    return requirements(LIMITS, PREDICTED, stretch=True)


@pytest.fixture(scope="module")
def found(tables, corners, rows, tmp_path_factory):
    return search(tables, corners, rows, tmp_path_factory.mktemp("sinks"))


@pytest.fixture(scope="module")
def sizing():
    return OtaSizing.load(ROOT / RECORD)


@pytest.fixture(scope="module")
def currents(sizing, corners, tmp_path_factory):
    return sink_currents([sizing.bias], [sizing.sink], corners, sizing.bias_current, tmp_path_factory.mktemp("committed_sinks"))


def test_committed_record_is_the_sizing(found):
    assert found.best.sizing.to_toml() == (ROOT / RECORD).read_text()


def test_committed_report_is_the_sizing(found, corners, rows):
    committed = (ROOT / REPORT).read_text()
    assert committed.splitlines()[0] == "# written by python -m mazlay size ota --write from the gm/ID tables"
    assert report_file(report(found, corners, rows)) == committed


def test_record_refuses_a_part_of_the_wrong_kind(sizing):
    with pytest.raises(ModelError, match="pair is a pfet_01v8"):
        replace(sizing, pair=DiffPair("pfet_01v8", sizing.pair.w, sizing.pair.l, sizing.pair.units, sizing.pair.fingers))
    with pytest.raises(ModelError, match="missing \\['miller'\\]"):
        OtaSizing.from_toml("\n".join(line for line in sizing.to_toml().splitlines() if not line.startswith("miller")))
    with pytest.raises(ModelError, match="sizing record"):
        OtaSizing.from_toml("pair = ")


@pytest.mark.parametrize("margins, corner", [({"tt": 0.12, "ss_cold": 0.09}, "ss_cold"), ({"tt": 0.09, "ss_cold": 0.12}, "tt")])
def test_least_margin_in_both_orders(margins, corner):
    assert least_margin(margins) == corner


def test_least_margin_of_nothing_fails():
    with pytest.raises(ValueError):
        least_margin({})


def narrowed(sizing: OtaSizing, part: str, width: float) -> OtaSizing:
    return replace(sizing, **{part: replace(getattr(sizing, part), w=width)})


# a narrower pair needs more VGS for its current, which its tail pays
@pytest.mark.parametrize("part, margin, owner", [
    ("pair", "tail_margin", "the input pair's"),
    ("error", "error_tail_margin", "the error amplifier's"),
])
def test_headroom_refuses_a_pair_just_past_the_limit(sizing, corners, tables, currents, part, margin, owner):
    slow_cold = [corner for corner in corners if corner.name == "ss_cold"]
    sink = currents[("ss_cold", sizing.bias.name, sizing.sink.name)]

    def left(width: float) -> float:
        return getattr(operating_point(narrowed(sizing, part, width), slow_cold[0], tables, sink), margin)

    narrow, wide = 1.0, getattr(sizing, part).w
    assert left(narrow) < 0 < left(wide)
    for _ in range(12):
        middle = round((narrow + wide) / 2 / 0.1) * 0.1
        if middle in (narrow, wide):
            break
        narrow, wide = (middle, wide) if left(middle) < 0 else (narrow, middle)
    check_headroom(narrowed(sizing, part, round(wide, 1)), slow_cold, tables, currents)
    with pytest.raises(HeadroomError, match=f"{owner} at ss_cold"):
        check_headroom(narrowed(sizing, part, round(narrow, 1)), corners, tables, currents)


def test_committed_pair_keeps_the_tail_saturated_everywhere(sizing, corners, tables, currents):
    margins = check_headroom(sizing, corners, tables, currents)
    assert set(margins) == {corner.name for corner in corners}
    assert min(margins.values()) > 0.05


def op_value(folder: Path, name: str) -> float:
    for line in (folder / "op.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"the op has no {name}")


# the sinks' current comes from an ngspice run of the bias mirror and the
# sinks alone, so the supply agrees with the whole OTA's bench
def test_predicted_bias_agrees_with_ngspice_at_the_typical_corner(tmp_path, sizing, corners, tables, currents):
    run_bench(tmp_path, DIFF, FdOta(sizing).schematic(), printing=False)
    sink = currents[("tt", sizing.bias.name, sizing.sink.name)]
    predicted = operating_point(sizing, next(corner for corner in corners if corner.name == "tt"), tables, sink)
    assert predicted.v_tail == pytest.approx(op_value(tmp_path, "xdut.tail"), abs=0.015)
    assert predicted.v_first == pytest.approx(op_value(tmp_path, "xdut.x1"), abs=0.05)
    assert predicted.v_control == pytest.approx(op_value(tmp_path, "cm"), abs=0.05)
    supply = -op_value(tmp_path, "vdd#branch")
    assert predicted.supply_current == pytest.approx(supply, rel=0.02)


def test_record_refuses_unequal_bypass_terminals(sizing):
    with pytest.raises(ModelError, match="bypass array has units \\(2, 6\\)"):
        replace(sizing, bypass=MimArray(8.0, 8.0, rows=2, columns=4, units=(2, 6)))


# the 10 um units of 2 x 2 give 0.4121 pF a side at the nominal corner, the
# 9 um units 0.3349 pF
@pytest.mark.parametrize("gate, side", [(0.334e-12, 9.0), (0.336e-12, 10.0), (0.411e-12, 10.0), (0.413e-12, 11.0)])
def test_bypass_is_the_smallest_that_holds_the_ratio(gate, side):
    assert bypass_for(gate / BYPASS_RATIO).width == side


def test_bypass_beyond_the_largest_unit_is_refused():
    largest = MimArray(BYPASS_SIDES[-1], BYPASS_SIDES[-1], rows=2, columns=2, units=(2, 2)).capacitance()[0]
    assert bypass_for(largest / BYPASS_RATIO).width == BYPASS_SIDES[-1]
    with pytest.raises(ModelError, match="no bypass"):
        bypass_for(largest * 1.001 / BYPASS_RATIO)


def test_bypass_spans_each_sense_string(sizing):
    element = next(line for line in FdOta(sizing).elements() if line.startswith("XBYPASS"))
    assert element.split() == ["XBYPASS", "SENSE", "OUTP", "SENSE", "OUTN", "VSS", sizing.bypass.name]
    sense = [line.split()[1:3] for line in FdOta(sizing).elements() if line.startswith("XSENSE")]
    assert sorted(sense) == [["OUTN", "SENSE"], ["OUTP", "SENSE"]]


def prediction(corner, pm: float, drifted_pm: float) -> Prediction:
    figures = {"diff.dc_gain": 70.0, "diff.ugf": 80.0}
    return Prediction(corner, None, {**figures, "diff.pm": pm}, {**figures, "diff.pm": drifted_pm}, 30.0)


@pytest.mark.parametrize("pm, drifted_pm", [(75.0, 62.0), (62.0, 75.0)])
def test_margin_takes_the_lower_of_the_plain_and_the_drifted_figure(rows, corners, pm, drifted_pm):
    margins = _margins([prediction(corners[0], pm, drifted_pm), prediction(corners[1], 80.0, 80.0)], rows)
    assert margins["pm_diff"] == pytest.approx(62.0 - 60.0 - MARGINS["diff.pm"])


# the model reads the margin above ngspice most at ss_cold, which the
# search's margin covers, and little at ss_hot, where the committed sizing's
# margin binds
@pytest.mark.parametrize("name, high", [("ss_cold", MARGINS["diff.pm"]), ("ss_hot", 4.0)])
def test_predicted_margin_with_the_drift_against_the_drift_bench(tmp_path, found, corners, name, high):
    corner = next(corner for corner in corners if corner.name == name)
    cells = FdOta(found.best.sizing).drifted("fd_ota_drift")
    run_bench(tmp_path, DIFF_DRIFT, cells, process=corner.process, passives=corner.resistor, temperature=corner.temperature, vdd=corner.vdd, printing=False)
    measured = loop.figures(*loop.read_loop(tmp_path / "voltage.txt", tmp_path / "current.txt")).pm
    predicted = next(item for item in found.best.predictions if item.corner.name == name).drifted["diff.pm"]
    assert 0.0 < predicted - measured < high
