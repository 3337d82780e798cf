import numpy as np
import pytest

from mazlay.power_up import BAND, PowerUpError, figures, main, settling

TIME = np.arange(101) * 1e-6
VDD, VCM = 1.8, 0.9


def error(end: float = 0.0, last_outside: int | None = None) -> np.ndarray:
    """An output's distance from VCM, 30 mV up to and including the sample last_outside and end after it."""
    values = np.full_like(TIME, end)
    if last_outside is not None:
        values[: last_outside + 1] = 3 * BAND
    return values


def columns(outp: np.ndarray, outn: np.ndarray, **others) -> dict[str, np.ndarray]:
    """A run's columns with outp above and outn below VCM by the given errors, and other nodes held at a value each."""
    waveforms = {"time": TIME, "v(vdd)": np.full_like(TIME, VDD), "v(vcm)": np.full_like(TIME, VCM), "v(outp)": VCM + outp, "v(outn)": VCM - outn}
    return waveforms | {name: np.full_like(TIME, value) for name, value in others.items()}


def settled() -> dict[str, np.ndarray]:
    return columns(error(), error())


# settling
@pytest.mark.parametrize("values, settle", [
    (error(last_outside=40), TIME[41]),
    (np.r_[np.zeros(40), -1.01 * BAND, np.zeros(60)], TIME[41]),
    (np.full_like(TIME, 0.99 * BAND), TIME[0]),
    (np.r_[np.zeros(100), 1.01 * BAND], TIME[-1]),
], ids=["leaves the band last at sample 40", "below the band once", "inside throughout", "outside at the last sample"])
def test_settling(values, settle):
    assert settling(TIME, values) == settle


# the worse output
@pytest.mark.parametrize("outp, outn", [
    ((0.003, 60), (0.001, 30)),
    ((0.001, 30), (0.003, 60)),
    ((0.003, 30), (0.001, 60)),
    ((0.001, 60), (0.003, 30)),
], ids=["outp worse", "outn worse", "outp further, outn later", "outn further, outp later"])
def test_worse_output_counts(outp, outn):
    found = figures(columns(error(*outp), error(*outn)))
    assert found.distance == pytest.approx(0.003)
    assert found.settle == TIME[61]


# rail excess at the end
@pytest.mark.parametrize("end, excess", [(VDD + 0.005, 0.005), (-0.02, 0.02), (VDD, 0.0), (0.0, 0.0), (1.2, 0.0)])
def test_rail_excess(end, excess):
    assert figures(columns(error(), error(), **{"v(xdut.tail)": end})).rail_excess == pytest.approx(excess, abs=1e-12)


# inputs that give no figure
@pytest.mark.parametrize("drop, words", [("v(outn)", "no column v[(]outn[)]"), ("v(vdd)", "no column v[(]vdd[)]"), ("time", "no column time")])
def test_missing_column(drop, words):
    waveforms = settled()
    del waveforms[drop]
    with pytest.raises(PowerUpError, match=words):
        figures(waveforms)


def test_time_that_does_not_rise():
    waveforms = settled() | {"time": np.r_[TIME[:50], TIME[49:-1]]}
    with pytest.raises(PowerUpError, match="does not rise"):
        figures(waveforms)


# the signoff command
def wrdata(waveforms: dict[str, np.ndarray]) -> str:
    rows = [" ".join(f"{value: .8e}" for value in row) for row in zip(*waveforms.values())]
    return "\n".join([" " + " ".join(f"{name:<15}" for name in waveforms), *rows]) + "\n"


def run_main(arguments, capsys) -> tuple[int, str, str]:
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "power.txt").write_text(wrdata(columns(error(0.002, 70), error(-0.001, 20), **{"v(xdut.x1)": VDD + 0.004})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_main([], capsys)
    assert (status, err) == (0, "")
    names, values = zip(*(line.split(" = ") for line in out.splitlines()))
    assert names == ("distance", "settle", "rail_excess")
    assert [float(value) for value in values] == pytest.approx([2.0, 71.0, 0.004], rel=1e-6)


@pytest.mark.parametrize("text, words", [
    (None, "there is no waveform file"),
    (wrdata(settled()) + "Error: no such vector v(outn)\n", "not 5 numbers"),
    (wrdata({name: values for name, values in settled().items() if name != "v(vcm)"}), "no column v(vcm)"),
    (wrdata(settled() | {"time": TIME[::-1]}), "does not rise"),
], ids=["missing file", "garbled line", "missing column", "falling time"])
def test_command_fails_without_a_figure(tmp_path, capsys, text, words):
    if text is not None:
        (tmp_path / "power.txt").write_text(text)
    status, out, err = run_main([str(tmp_path / "power.txt")], capsys)
    assert (status, out) == (1, "")
    assert words in err
