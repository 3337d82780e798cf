from pathlib import Path

import pytest

from mazlay import ngspice
from mazlay.blocks import RgcTia
from mazlay.comparison import _term, check_operating_point, compare, simulated_terms
from mazlay.sizing.numeric import ModelError
from mazlay.sizing.rgc.bias import PREDICTED, operating_point
from mazlay.sizing.rgc.record import RECORD, RgcSizing
from mazlay.sizing.rgc.report import REPORT, report, report_file
from mazlay.sizing.rgc.search import search, table_source
from mazlay.sizing.specification import locked_corners, requirements

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
LIMITS = ROOT / "signoff" / "tia.limits.toml"


@pytest.fixture(scope="module")
def tables():
    return table_source(TABLES)


@pytest.fixture(scope="module")
def corners():
    return locked_corners(LIMITS)


@pytest.fixture(scope="module")
def record():
    return RgcSizing.load(ROOT / RECORD)


@pytest.fixture(scope="module")
def comparison(tables, corners, record, tmp_path_factory):
    typical = next(corner for corner in corners if corner.name == "tt")
    return compare(record, typical, tables, tmp_path_factory.mktemp("compare"), ngspice.library_line("tt"), ngspice.run)


@pytest.fixture(scope="module")
def found(tables, corners):
    return search(tables, corners, requirements(LIMITS, PREDICTED))


def test_committed_record_is_the_sizing(found):
    assert found.best.sizing.to_toml() == (ROOT / RECORD).read_text()


def test_committed_report_is_the_sizing(found, tables, corners):
    text = report(found, tables, corners, requirements(LIMITS, PREDICTED))
    committed = (ROOT / REPORT).read_text()
    assert committed.splitlines()[0] == "# written by python -m mazlay size --write from the gm/ID tables"
    assert report_file(text) == committed


def test_nodeset_holds_the_typical_operating_point(found):
    point = next(prediction.point for prediction in found.best.predictions if prediction.corner.name == "tt")
    lines = point.nodeset(found.best.sizing.r1.segments, found.best.sizing.r2.segments)
    assert f"v(in)={point.v_in:.3f} " in lines
    assert f"v(ibias)={point.v_bias:.3f}\n" in lines
    assert f"v(xdut.g1)={{vdd-{point.vdd - point.v_gate:.3f}}} " in lines
    assert f"v(out)={{vdd-{point.vdd - point.v_out:.3f}}}\n" in lines


def test_nodeset_spreads_each_string_s_drop_over_its_junctions(found):
    point = next(prediction.point for prediction in found.best.predictions if prediction.corner.name == "tt")
    lines = point.nodeset(found.best.sizing.r1.segments, found.best.sizing.r2.segments).splitlines()
    r1 = next(line for line in lines if "xdut.xr1.t1" in line)
    assert r1.count("v(xdut.xr1.t") == found.best.sizing.r1.segments - 1
    assert f"v(xdut.xr1.t9)={{vdd-{(point.vdd - point.v_out) * 0.9:.4f}}}" in r1
    r2 = next(line for line in lines if "xdut.xr2.t1" in line).split()
    assert r2 == [".nodeset", f"v(xdut.xr2.t1)={{vdd-{(point.vdd - point.v_gate) / 3:.4f}}}", f"v(xdut.xr2.t2)={{vdd-{(point.vdd - point.v_gate) * 2 / 3:.4f}}}"]


def test_missing_tables(tmp_path, corners):
    with pytest.raises(ValueError, match="make gmid"):
        search(table_source(tmp_path), corners, requirements(LIMITS, PREDICTED))


def test_no_bias_without_room(tables, corners, record):
    # M4 needs more than 0.4 V across it to carry the reference
    with pytest.raises(ModelError, match="no M4 gate voltage that carries the reference between 0.000 V and 0.400 V"):
        operating_point(record, corners[0], tables, vdd=0.4)


# the models against ngspice at the typical corner
def test_bias_against_ngspice(comparison):
    simulated, predicted = comparison.simulated, comparison.sizing_model
    assert predicted["V(IN)"] == pytest.approx(simulated["V(IN)"], abs=5e-3)
    assert predicted["V(G1)"] == pytest.approx(simulated["V(G1)"], abs=5e-3)
    assert predicted["supply"] == pytest.approx(simulated["supply"], rel=0.02)


def test_sizing_model_noise_within_15_percent(comparison):
    assert comparison.sizing_model["noise.in_5meg"] == pytest.approx(comparison.simulated["noise.in_5meg"], rel=0.15)


def test_sizing_model_gain_and_bandwidth(comparison):
    assert comparison.sizing_model["ac.zt_10k"] == pytest.approx(comparison.simulated["ac.zt_10k"], abs=0.5)
    assert comparison.sizing_model["ac.bw_3db"] == pytest.approx(comparison.simulated["ac.bw_3db"], rel=0.10)


def test_a28_gain_within_half_a_decibel(comparison):
    assert comparison.thesis_model["ac.zt_10k"] == pytest.approx(comparison.simulated["ac.zt_10k"], abs=0.5)


def test_a28_bandwidth_within_10_percent(comparison):
    assert comparison.thesis_model["ac.bw_3db"] == pytest.approx(comparison.simulated["ac.bw_3db"], rel=0.10)


@pytest.mark.xfail(
    strict=True,
    reason="listed miss: the thesis noise sum A.38 reads 9.53 pA/sqrt(Hz) against ngspice's 3.73 on the committed "
    "sizing (2.55 times), because A.36 and A.37 refer M2 and R2 through the open-loop gain and A.32 and A.34 "
    "filter R1 and M1 with the whole transfer function",
)
def test_thesis_noise_within_15_percent(comparison):
    assert comparison.thesis_model["noise.in_5meg"] == pytest.approx(comparison.simulated["noise.in_5meg"], rel=0.15)


def test_terms_add_up_to_the_simulated_noise(comparison):
    total = sum(comparison.simulated["terms"].values()) ** 0.5 * 1e12
    assert total == pytest.approx(comparison.simulated["noise.in_5meg"], rel=0.01)


# reading ngspice's noise vectors
@pytest.mark.parametrize("vector, term", [
    ("onoise.m.xdut.xm1.x3.msky130_fd_pr__nfet_01v8", "M1"),
    ("onoise.m.xdut.xm1.x3.msky130_fd_pr__nfet_01v8.1overf", None),
    ("onoise.m.xdut.xm34.xref_2.msky130_fd_pr__nfet_01v8", "M4"),
    ("onoise.m.xdut.xm34.xout_0.msky130_fd_pr__nfet_01v8", "M3"),
    ("onoise_r.xdut.xr1.xr4.x0.rend1", "R1"),
    ("onoise_r.xdut.xr1.xr4.x0.rend1_thermal", None),
    ("onoise_r.xpair2.rthermal", "R2"),
    ("onoise_spectrum", None),
])
def test_noise_vector_terms(vector, term):
    assert _term(vector) == term


def test_missing_noise_term():
    values = {"zt_5meg": 1e4, "onoise.m.xdut.xm1.x0.msky130_fd_pr__nfet_01v8": 1e-8}
    with pytest.raises(ModelError, match="no noise for R1, M2, R2, M3, M4"):
        simulated_terms(values)


# the schematic from the committed record
def test_build_writes_the_schematic(tmp_path, record):
    from mazlay.__main__ import main

    assert main(["build", "--config", str(ROOT / "signoff" / "tia.toml"), "--output", str(tmp_path)]) == 0
    assert (tmp_path / "spice" / "rgc_tia.spice").read_text() == RgcTia(record).schematic()


def test_build_without_a_record(tmp_path, monkeypatch, capsys):
    from mazlay.__main__ import main

    monkeypatch.chdir(tmp_path)
    assert main(["build", "--config", str(ROOT / "signoff" / "tia.toml"), "--output", str(tmp_path)]) == 1
    assert "there is no sizing record views/rgc_tia.sizing.toml" in capsys.readouterr().err


# the comparison refuses a false operating point
SANE = "vdd = 1.8\nin = 0.63\nout = 1.7\nvdd#branch = -6e-5\n"


@pytest.mark.parametrize("supply, branches", [(60.61, 60.0), (60.0, 60.61), (59.39, 60.0)])
def test_supply_just_past_its_branches(tmp_path, supply, branches):
    (tmp_path / "operating.txt").write_text(SANE)
    with pytest.raises(ModelError, match="false solution drawing"):
        check_operating_point(tmp_path / "operating.txt", 1.8, supply, branches)


@pytest.mark.parametrize("supply, branches", [(60.59, 60.0), (60.0, 60.59)])
def test_supply_just_inside_its_branches(tmp_path, supply, branches):
    (tmp_path / "operating.txt").write_text(SANE)
    check_operating_point(tmp_path / "operating.txt", 1.8, supply, branches)


@pytest.mark.parametrize("line", ["g1 = 1.800002", "g1 = -0.000002", "xdut.xr2.t1 = 1.7e15"])
def test_node_just_outside_the_rails(tmp_path, line):
    (tmp_path / "operating.txt").write_text(SANE + line + "\n")
    with pytest.raises(ModelError, match="node .* V outside the rails"):
        check_operating_point(tmp_path / "operating.txt", 1.8, 60.0, 60.0)


def test_operating_point_missing_or_garbled(tmp_path):
    with pytest.raises(ModelError, match="no operating point file"):
        check_operating_point(tmp_path / "operating.txt", 1.8, 60.0, 60.0)
    (tmp_path / "operating.txt").write_text(SANE + "Error: no such vector\n")
    with pytest.raises(ModelError, match="line 5: not a vector and its value"):
        check_operating_point(tmp_path / "operating.txt", 1.8, 60.0, 60.0)
