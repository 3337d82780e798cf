import pytest

from mazlay.primitives import DiffPair, Mirror
from mazlay.sizing.numeric import ModelError
from mazlay.sizing.ota import mirror
from mazlay.sizing.ota.model import biased
from mazlay.sizing.ota.record import RECORD, OtaSizing
from mazlay.sizing.gmid import table_source
from mazlay.sizing.specification import locked_corners
from benches import ROOT

LIMITS = ROOT / "signoff" / "ota.limits.toml"
BIAS = Mirror("nfet_01v8", 15.2, 1.0, (2, 6, 6), 4)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in locked_corners(LIMITS)}


# sinks of the reference's own fingers carry the reference's current times
# their finger count over its eight, and their drains at 0.9 V, above the
# diode's 0.63 V, add a few percent
@pytest.mark.parametrize("units", [2, 4])
def test_sink_of_the_reference_s_fingers_follows_the_finger_count(tmp_path, corners, units):
    sink = DiffPair("nfet_01v8", 15.2, 1.0, units, 4)
    found = mirror.sink_currents([BIAS], [sink], [corners["tt"]], 20e-6, tmp_path)
    assert 1.0 < found[("tt", BIAS.name, sink.name)] / (20e-6 * units / 2) < 1.05


def test_unequal_sinks_keep_their_own_currents_in_both_orders(tmp_path, corners):
    small = DiffPair("nfet_01v8", 40.0, 0.5, 8, 4)
    large = DiffPair("nfet_01v8", 40.0, 0.5, 16, 4)
    first = mirror.sink_currents([BIAS], [small, large], [corners["ss_cold"]], 20e-6, tmp_path / "first")
    second = mirror.sink_currents([BIAS], [large, small], [corners["ss_cold"]], 20e-6, tmp_path / "second")
    for found in (first, second):
        assert found[("ss_cold", BIAS.name, large.name)] == pytest.approx(2 * found[("ss_cold", BIAS.name, small.name)], rel=0.01)
    assert first == pytest.approx(second)


# the tables are swept at 2 um fingers and read the committed sinks' 10 um
# fingers well below what ngspice gives them
def test_committed_sinks_carry_more_than_the_tables_read(tmp_path, corners):
    sizing = OtaSizing.load(ROOT / RECORD)
    found = mirror.sink_currents([sizing.bias], [sizing.sink], [corners["ss_cold"]], sizing.bias_current, tmp_path)
    nfet = table_source(ROOT / "build" / "gmid")("nfet_01v8", "ss", -40.0)
    reference = nfet.at_current_density(sizing.bias.l, sizing.bias_current / (sizing.bias.units[0] * sizing.bias.w), 0.6, 0.0)
    read = nfet.point(sizing.sink.l, reference.vgs, 0.9, 0.0).id * sizing.sink.units * sizing.sink.w
    assert found[("ss_cold", sizing.bias.name, sizing.sink.name)] > 1.15 * read


@pytest.mark.parametrize("printed, message", [
    ({}, "printed no current"),
    ({"other = 1": 1.0}, "printed no current"),
    ("negative", "a current of"),
])
def test_missing_or_garbled_current_fails(tmp_path, corners, monkeypatch, printed, message):
    sink = DiffPair("nfet_01v8", 40.0, 0.5, 8, 4)
    label = f"{BIAS.name}__{sink.name}".lower()
    figures = {label: -1e-4} if printed == "negative" else printed
    monkeypatch.setattr(mirror.ngspice, "run", lambda deck, folder: figures)
    with pytest.raises(ModelError, match=message):
        mirror.sink_currents([BIAS], [sink], [corners["tt"]], 20e-6, tmp_path)


def test_bias_without_the_sink_s_current_fails(corners):
    sizing = OtaSizing.load(ROOT / RECORD)
    tables = table_source(ROOT / "build" / "gmid")
    with pytest.raises(ModelError, match="no sink current"):
        biased(sizing, [corners["tt"]], tables, {})
