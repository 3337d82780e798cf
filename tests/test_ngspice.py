import pytest

from mazlay import ngspice
from mazlay.ngspice import SimulationError


# ngspice runner
def test_runner_reads_real_and_complex_figures(tmp_path):
    deck = "two figures\nV1 a 0 dc 1 ac 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprint i(v1)\nac lin 1 1k 1k\nprint i(v1)\n.endc\n.end\n"
    lines = ngspice.run_lines(deck, tmp_path)
    assert lines == [("i(v1)", pytest.approx(-0.5)), ("i(v1)", pytest.approx(complex(-0.5, 0)))]
    assert ngspice.run(deck, tmp_path) == {"i(v1)": pytest.approx(complex(-0.5, 0))}


def test_runner_title_with_the_word_error(tmp_path):
    deck = "error budget\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path) == {"v(a)": 1.0}


def test_runner_title_with_the_word_error_above_a_table(tmp_path):
    deck = "error budget\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\ndc V1 0 1 0.5\nprint v(a)\nop\nprint v(a)\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path) == {"v(a)": 1.0}
    assert "                                  error budget" in (tmp_path / "run.log").read_text()


def test_runner_error_line(tmp_path):
    deck = "a missing plot\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprint v(a)\nsetplot nothere\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice reported an error in .*: Error: no such plot named nothere"):
        ngspice.run(deck, tmp_path)


def test_runner_missing_vector(tmp_path):
    deck = "a missing vector\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprint v(a)\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice reported an error in .*: .*vector nowhere is not available"):
        ngspice.run(deck, tmp_path)


def test_runner_unknown_command(tmp_path):
    deck = "a typing slip\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprint v(a)\nprnt v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="prnt: no such command"):
        ngspice.run(deck, tmp_path)


def test_runner_no_figure(tmp_path):
    deck = "no figure\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice printed no figure in"):
        ngspice.run(deck, tmp_path)


def test_runner_takes_a_deck_that_only_writes_a_file(tmp_path):
    deck = "writes a file\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprint all > op.txt\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path, printing=False) == {}
    assert (tmp_path / "op.txt").read_text().splitlines()[0] == "a = 1.000000e+00"


def test_runner_still_fails_an_error_of_a_deck_that_prints_nothing(tmp_path):
    deck = "prints nothing\nV1 a 0 1\nR1 a 0 2\n.control\nset num_threads=1\nop\nprnt v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="prnt: no such command"):
        ngspice.run(deck, tmp_path, printing=False)


def test_runner_exit_status(tmp_path):
    deck = "garbled\nX1 a 0 no_such_cell\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice exited with status 1 in"):
        ngspice.run(deck, tmp_path)


def test_runner_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run("title\n.end\n", tmp_path)


def test_runner_keeps_deck_and_log(tmp_path):
    ngspice.run("kept\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n", tmp_path / "run")
    assert (tmp_path / "run" / "run.sp").read_text().startswith("kept")
    assert "v(a) = 1" in (tmp_path / "run" / "run.log").read_text()


# the kit's compatibility mode
def test_runner_starts_in_the_kit_s_mode(tmp_path):
    ngspice.run("mode\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n", tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.start_up_path().read_text()
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()
    assert "Compatibility modes selected: hs a" in (tmp_path / "run.log").read_text()


def test_runner_ignores_the_caller_s_start_up_folder(tmp_path, monkeypatch):
    (tmp_path / "caller").mkdir()
    (tmp_path / "caller" / ".spiceinit").write_text("set ngbehavior=lt\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "caller"))
    ngspice.run("mode\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n", tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "Compatibility modes selected: hs a" in log
    assert "lt" not in log.split("Compatibility modes selected:")[1].splitlines()[0]


def test_kit_without_its_start_up_file(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.KitError, match="no ngspice start-up file .*combined/spinit"):
        ngspice.run("title\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()


# corners of the kit's library
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_model_lines_of_each_corner(process):
    lines = ngspice.model_lines(process)
    assert f"continuous/parameters_fet_{process}.spice" in lines
    assert "continuous/models_fet.spice" in lines
    assert "corners/" not in lines
    assert ngspice.library_line(process).endswith(f"sky130.lib.spice\" {process}")


@pytest.mark.parametrize("process", ["ll", "tt_mm", "TT", ""])
def test_corner_outside_the_five(process):
    with pytest.raises(ValueError, match=f"process corner {process!r} is not one of tt, ss, ff, sf, fs"):
        ngspice.model_lines(process)
    with pytest.raises(ValueError, match=f"process corner {process!r}"):
        ngspice.library_line(process)


def test_corner_under_a_root_with_only_nokit(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.KitError, match="kit 'sky130A' is not installed"):
        ngspice.model_lines("tt")


def test_kit_without_the_library(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.KitError, match="no combined library .*combined/sky130.lib.spice"):
        ngspice.library_line("tt")


def test_library_without_the_section(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib ss\n.include continuous/models_fet.spice\n.endl ss\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.KitError, match="has no section .lib tt"):
        ngspice.model_lines("tt")
    assert ngspice.model_lines("ss") == f'.include "{library.parent / "continuous/models_fet.spice"}"'


def test_version():
    assert ngspice.version().startswith("ngspice-")


@pytest.mark.parametrize("passives, suffix, rescap", [("low", "low", "low"), ("nominal", "nom", "typical"), ("high", "high", "high")])
def test_model_lines_of_each_passive_corner(passives, suffix, rescap):
    lines = ngspice.model_lines("ss", passives)
    assert f"continuous/parameters_res_{suffix}.spice" in lines
    assert f"continuous/parameters_cap_{suffix}.spice" in lines
    assert f"rescap/res_{rescap}__cap_{rescap}.spice" in lines
    assert f"rescap/res_{rescap}__cap_{rescap}__lin.spice" in lines
    assert lines.count("parameters_res_") == lines.count("parameters_cap_") == 1
    assert lines.count("rescap/") == 2


@pytest.mark.parametrize("passives", ["nom", "LOW", "", "typical"])
def test_passive_corner_outside_the_three(passives):
    with pytest.raises(ValueError, match=f"passive corner {passives!r} is not one of nominal, low, high"):
        ngspice.model_lines("tt", passives)


def test_library_without_the_passive_corner(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include continuous/parameters_res_nom.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.KitError, match="no model file .*parameters_res_low.spice"):
        ngspice.model_lines("tt", "low")
