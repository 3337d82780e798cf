import shutil

import pytest

from mazlay.sky130 import KitError, kit_root
from mazlay.sky130.cap_mim import (
    CARD_FILES, MAGIC, corner_name, magic_overlap, mismatch_sigma, read_card, unit_capacitance,
)


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """A copy of the files that the prediction reads, under a PDK_ROOT of its own."""
    root = kit_root()
    for part in [*CARD_FILES.values(), MAGIC]:
        target = tmp_path / "sky130A" / part
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / part, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "sky130A"


# hand figures: 2 fF/um2 over the drawn sides each widened by 0.15 um
def test_square_unit_against_a_hand_figure():
    assert unit_capacitance(11, 11, read_card()) == pytest.approx(2.0e-15 * 11.15 * 11.15, rel=1e-9)
    assert unit_capacitance(11, 11, read_card()) == pytest.approx(248.645e-15, rel=1e-6)


def test_oblong_unit_against_a_hand_figure():
    assert unit_capacitance(4, 6, read_card()) == pytest.approx(51.045e-15, rel=1e-6)


def test_smallest_unit_against_a_hand_figure():
    # the edge term is a quarter of the 1 um unit, so a card read without it misses by 30 %
    assert unit_capacitance(1, 1, read_card()) == pytest.approx(2.645e-15, rel=1e-6)


@pytest.mark.parametrize(
    "corner, area, offset",
    [("low", 1.78e-15, 0.055), ("nominal", 2.0e-15, 0.15), ("high", 2.23e-15, 0.245)],
)
def test_corner_cards(corner, area, offset):
    card = read_card(corner)
    assert card.area == pytest.approx(area, rel=1e-9)
    assert card.offset == pytest.approx(offset, rel=1e-9)


def test_corners_rise_from_low_to_high():
    values = [unit_capacitance(11, 11, read_card(corner)) for corner in ("low", "nominal", "high")]
    assert values == sorted(values)
    assert values[2] / values[1] == pytest.approx(1.134, abs=0.001)
    assert values[0] / values[1] == pytest.approx(0.875, abs=0.001)


def test_mismatch_against_a_hand_figure():
    assert mismatch_sigma(11, 11, 4, read_card()) == pytest.approx(0.0047 / 11.15 / 2, rel=1e-9)
    assert mismatch_sigma(11, 11, 1, read_card()) == pytest.approx(2 * mismatch_sigma(11, 11, 4, read_card()))


def test_magic_overlap_of_the_nominal_style():
    assert magic_overlap() == pytest.approx(84.03e-18, rel=1e-9)


@pytest.mark.parametrize("cap, corner", [("typ", "nominal"), ("low", "low"), ("high", "high")])
def test_signoff_corner_names(cap, corner):
    assert corner_name(cap) == corner


@pytest.mark.parametrize("cap", ["fast", "", "TYP"])
def test_unknown_corner_is_refused(cap):
    with pytest.raises(ValueError, match="no capacitor corner"):
        corner_name(cap)


def test_unknown_card_corner_is_refused():
    with pytest.raises(ValueError, match="no card corner"):
        read_card("typ")


def test_kit_not_on_this_machine():
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_copied_kit_reads_alike(copied_kit):
    assert unit_capacitance(11, 11, read_card()) == pytest.approx(248.645e-15, rel=1e-6)


def test_missing_parameter_file_fails(copied_kit):
    (copied_kit / CARD_FILES["high"]).unlink()
    with pytest.raises(KitError, match="no model file"):
        read_card("high")


def test_garbled_parameter_fails(copied_kit):
    path = copied_kit / CARD_FILES["nominal"]
    path.write_text(path.read_text().replace("sw_cap_mim_ca = {2e-15+corner_factor*0.0}", "sw_cap_mim_ca = 2e-15"))
    with pytest.raises(KitError, match="sw_cap_mim_ca"):
        read_card()


def test_changed_model_form_fails(copied_kit):
    path = copied_kit / CARD_FILES["model"]
    path.write_text(path.read_text().replace("wc = {w+sw_cap_mim_dw*1e6}", "wc = {w}", 1))
    with pytest.raises(KitError, match="no longer reads"):
        read_card()


def test_missing_mismatch_fails(copied_kit):
    path = copied_kit / CARD_FILES["mismatch"]
    path.write_text(path.read_text().replace("sw_mm_cmim", "sw_mm_other"))
    with pytest.raises(KitError, match="sw_mm_cmim"):
        read_card()


def test_missing_magic_overlap_fails(copied_kit):
    path = copied_kit / MAGIC
    path.write_text(path.read_text().replace("defaultoverlap     allm4 metal4 allm3 metal3 84.03", "", 1))
    with pytest.raises(KitError, match="not given once"):
        magic_overlap()
