import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from mazlay.cells import configured_cells, from_name
from mazlay.primitives import GuardRing, Guarded, Mirror
from mazlay.sky130.devices import MOS
from mazlay.units import ParameterError

ROOT = Path(__file__).resolve().parents[1]

MIRROR = dict(device="nfet_01v8", w=2, l=1, units=(1, 4), fingers=2, dummies=1)
RING = dict(kind="substrate", inner_width=2, inner_height=3, width=0.5)


def mirror(**changes) -> Mirror:
    return Mirror(**{**MIRROR, **changes})


def ring(**changes) -> GuardRing:
    return GuardRing(**{**RING, **changes})


# equal and unequal names
@pytest.mark.parametrize(
    "first, second",
    [
        (mirror(), mirror()),
        (mirror(w=2.0, l=1.0), mirror(w=2, l=1)),
        (mirror(units=[1, 4]), mirror(units=(1, 4))),
        (ring(), ring(width=0.50)),
        (Guarded(mirror()), Guarded(mirror(), 0.5)),
    ],
)
def test_equal_names(first, second):
    assert first == second
    assert first.name == second.name


@pytest.mark.parametrize(
    "first, second",
    [
        (mirror(l=1), mirror(l=1.005)),
        (mirror(units=(1, 4)), mirror(units=(4, 1))),
        (mirror(units=(1, 4)), mirror(units=(1, 4, 4))),
        (mirror(fingers=2), mirror(fingers=4)),
        (mirror(dummies=1), mirror(dummies=2)),
        (mirror(w=2), mirror(w=2.01)),
        (mirror(device="nfet_01v8"), mirror(device="pfet_01v8")),
        (ring(kind="substrate"), ring(kind="nwell")),
        (ring(width=0.5), ring(width=0.505)),
        (ring(inner_width=2, inner_height=3), ring(inner_width=3, inner_height=2)),
        (Guarded(mirror(), 0.5), Guarded(mirror(), 0.41)),
        (Guarded(mirror()), mirror()),
    ],
)
def test_unequal_names(first, second):
    assert first.name != second.name
    assert second.name != first.name
    assert from_name(first.name) == first
    assert from_name(second.name) == second


@pytest.mark.parametrize(
    "item",
    [
        mirror(),
        mirror(device="pfet_01v8", w=0.84, l=0.15, units=(1, 2), dummies=4),
        mirror(w=0.42, units=(2, 4, 4, 8), fingers=1),
        mirror(w=160, l=20, units=(16, 16), fingers=16),
        ring(),
        ring(kind="nwell", inner_width=500, inner_height=0.63, width=5),
        Guarded(mirror(device="pfet_01v8"), 0.41),
    ],
)
def test_name_round_trip(item):
    parsed = from_name(item.name)
    assert parsed == item
    assert type(parsed) is type(item)
    assert parsed.name == item.name


# garbled names
@pytest.mark.parametrize(
    "name",
    [
        "",
        "ring",
        "cap_w2_l1",
        "mirror_nfet_w2_l1_u1x4_f2",
        "mirror_nfet_w1p2p3_l1_u1x4_f2_d1",
        "mirror_nfet_w2_l1_u1x4_f2_d1_",
        "mirror_nokit_w2_l1_u1x4_f2_d1",
        "mirror_nfet_w2_l1_u1x1_f2_d1",
        "mirror_nfet_w2_l1_u4_f2_d1",
        "ring_pwell_2x3_w0p5",
        "ring_sub_2x3",
        "ring_sub_2x3_w0p5_ring0p5",
        "mirror_nfet_w2_l1_u1x4_f2_d1_ring0p5_ring0p5",
        "mirror_nfet_w2_l1_u1x4_f2_d1_ring0p1",
    ],
)
def test_garbled_name(name):
    with pytest.raises(ValueError):
        from_name(name)


def test_unknown_device_token():
    with pytest.raises(ValueError, match="no device 'nokit'"):
        from_name("mirror_nokit_w2_l1_u1x4_f2_d1")


def test_device_tokens_are_unique():
    tokens = [kind.token for kind in MOS.values()]
    assert len(set(tokens)) == len(tokens)


def test_shared_device_token(monkeypatch):
    monkeypatch.setitem(MOS, "nfet_01v8_copy", replace(MOS["nfet_01v8"], name="nfet_01v8_copy"))
    with pytest.raises(ValueError, match="nfet_01v8, nfet_01v8_copy share the token 'nfet'"):
        from_name("mirror_nfet_w2_l1_u1x4_f2_d1")


def test_unknown_ring_kind():
    with pytest.raises(ValueError, match="no ring kind 'pwell'"):
        from_name("ring_pwell_2x3_w0p5")


def test_name_out_of_limits():
    with pytest.raises(ParameterError, match="Mirror.l"):
        from_name("mirror_nfet_w2_l0p1_u1x4_f2_d1")


@pytest.mark.parametrize(
    "name",
    [
        "mirror_nfet_w2p0_l1_u1x4_f2_d1",
        "mirror_nfet_w2_l01_u1x4_f2_d1",
        "mirror_nfet_w2_l1_u01x4_f02_d1",
        "ring_sub_2x3_w0p50",
    ],
)
def test_name_not_canonical(name):
    with pytest.raises(ValueError):
        from_name(name)


# configured cells and the build command
def test_configured_cells(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text(
        '[library]\ncells = ["a", "b"]\nlayout = "gds/{cell}.gds"\n\n'
        '[[cell]]\nname = "b"\nlayout = ""\n\n[[cell]]\nname = "c"\n\n'
        '[[cell]]\nname = "d"\nlayout = "d.gds"\n'
    )
    assert configured_cells(config) == ["a", "c", "d"]


def test_configured_cells_without_layout(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\ncells = ["a"]\n\n[[cell]]\nname = "b"\n')
    assert configured_cells(config) == []


def build(tmp_path, cells: str):
    config = tmp_path / "lib.toml"
    config.write_text(f'[library]\ncells = {cells}\nlayout = "out/gds/{{cell}}.gds"\n')
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    command = [sys.executable, "-m", "mazlay", "build", "--config", str(config), "--output", str(tmp_path / "out")]
    return subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)


def test_build_writes_views(tmp_path):
    names = ["mirror_nfet_w0p84_l0p15_u1x2_f2_d1", "ring_nwell_2x3_w0p5"]
    result = build(tmp_path, f'["{names[0]}", "{names[1]}"]')
    assert result.returncode == 0, result.stderr
    written = sorted(path.relative_to(tmp_path / "out").as_posix() for path in (tmp_path / "out").rglob("*.*"))
    assert written == sorted(f"{kind}/{name}.{kind}" for kind in ("gds", "lef", "spice") for name in names)


def test_build_without_cells(tmp_path):
    result = build(tmp_path, "[]")
    assert result.returncode != 0
    assert "no cells are listed" in result.stderr
    assert not (tmp_path / "out").exists()


def test_build_unparsable_name(tmp_path):
    result = build(tmp_path, '["mirror_nfet_w1p2p3_l1_u1x4_f2_d1"]')
    assert result.returncode != 0
    assert "mirror_nfet_w1p2p3_l1_u1x4_f2_d1" in result.stderr
