import math

import numpy as np
import pytest

from mazlay.transient import BAND, MINIMUM_STEP, TransientError, figures, main, read_columns, waveforms
from benches import ROOT, run_bench, run_post

TRAN = ROOT / "benches" / "tia" / "tran.sp"
STAND_IN = ROOT / "tests" / "cases" / "tia_slewing.spice"

SAMPLE = 1e-9
RISE, FALL, STOP = 1e-6, 11e-6, 21e-6
# each input edge crosses half its swing halfway between two samples
RISE_EDGE, FALL_EDGE = RISE + SAMPLE / 2, FALL + SAMPLE / 2
STEP = 0.1


def exponential(tau: float, change: float = STEP):
    return lambda elapsed: change * -np.expm1(-np.maximum(elapsed, 0) / tau)


def ramp(slope: float, change: float = STEP):
    return lambda elapsed: np.clip(slope * elapsed, 0, change)


def square_wave(rising, falling) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, an input that rises at RISE and falls at FALL in one sample each, and an output of 0.5 V plus each edge's response."""
    time = np.arange(round(STOP / SAMPLE) + 1) * SAMPLE
    step = np.clip((time - RISE) / SAMPLE, 0, 1) - np.clip((time - FALL) / SAMPLE, 0, 1)
    output = 0.5 + rising(time - RISE_EDGE) - falling(time - FALL_EDGE)
    return time, step, output


def wrdata(time, step, output) -> str:
    rows = [f" {a:.8e}  {b:.8e}  {c:.8e} " for a, b, c in zip(time, step, output)]
    return "\n".join([" time            v(step)         v(out)         ", *rows]) + "\n"


def single_pole_slew(tau: float) -> float:
    # a single pole takes ln 9 time constants, about 2.2, from 10 % to 90 %
    return 0.8 * STEP / (math.log(9) * tau) * 1e-6


# slope and settling of known shapes
def test_ramp_gives_its_slope():
    slew, settle = figures(*square_wave(ramp(2e6), ramp(2e6)))
    assert slew == pytest.approx(2.0, rel=1e-6)
    assert settle == pytest.approx(0.99 * STEP / 2e6 * 1e9, rel=1e-6)


def test_single_pole_step():
    slew, settle = figures(*square_wave(exponential(50e-9), exponential(50e-9)))
    assert slew == pytest.approx(single_pole_slew(50e-9), rel=1e-3)
    assert settle == pytest.approx(50 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("rising, falling, slew, settle", [
    (exponential(80e-9), exponential(50e-9), single_pole_slew(80e-9), 80 * math.log(100)),
    (exponential(50e-9), exponential(80e-9), single_pole_slew(80e-9), 80 * math.log(100)),
    (ramp(1e6), exponential(30e-9), 1.0, 30 * math.log(100)),
    (exponential(30e-9), ramp(1e6), 1.0, 30 * math.log(100)),
], ids=["rising slower", "falling slower", "rising shallower, falling longer", "falling shallower, rising longer"])
def test_worst_edge_counts(rising, falling, slew, settle):
    assert figures(*square_wave(rising, falling)) == (pytest.approx(slew, rel=1e-3), pytest.approx(settle, rel=1e-3))


# the 1 % band
@pytest.mark.parametrize("height, settle", [
    (0.99 * BAND, 50 * math.log(100)),
    (1.01 * BAND, (RISE + 2e-6 - RISE_EDGE) * 1e9),
], ids=["just inside", "just outside"])
def test_late_excursion(height, settle):
    time, step, output = square_wave(exponential(50e-9), exponential(50e-9))
    output[round((RISE + 2e-6) / SAMPLE)] += height * STEP
    assert figures(time, step, output)[1] == pytest.approx(settle, abs=0.1)


# the output must then stay inside the band for at least as long as it took to enter it
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_settling_in_the_second_half_of_the_edge(share):
    settle = share * (FALL - RISE_EDGE) / 2
    waveform = square_wave(ramp((1 - BAND) * STEP / settle), exponential(50e-9))
    if share < 1:
        assert figures(*waveform)[1] == pytest.approx(settle * 1e9, rel=1e-6)
    else:
        with pytest.raises(TransientError, match="too short to call it settled"):
            figures(*waveform)


def test_output_that_never_settles():
    with pytest.raises(TransientError, match="too short to call it settled"):
        figures(*square_wave(exponential(3e-6), exponential(50e-9)))


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_smallest_output_step(share):
    change = share * MINIMUM_STEP
    waveform = square_wave(exponential(50e-9, change), exponential(50e-9, change))
    if share > 1:
        assert figures(*waveform)[0] == pytest.approx(single_pole_slew(50e-9) * change / STEP, rel=1e-3)
    else:
        with pytest.raises(TransientError, match="less than the 1 mV that can be measured"):
            figures(*waveform)


# inputs that give no figure
def test_output_ahead_of_its_input():
    time, step, output = square_wave(exponential(50e-9), exponential(50e-9))
    start = round(RISE / SAMPLE)
    step[start : start + 11] = np.linspace(0, 1, 11)
    output[start + 1 : round(FALL / SAMPLE) + 1] = 0.5 + STEP
    with pytest.raises(TransientError, match="settles no later than the edge"):
        figures(time, step, output)


def test_input_without_both_edges():
    time, step, output = square_wave(exponential(50e-9), exponential(50e-9))
    with pytest.raises(TransientError, match="no falling edge"):
        figures(time[:10000], step[:10000], output[:10000])
    with pytest.raises(TransientError, match="no rising edge"):
        figures(time[5000:], step[5000:], output[5000:])
    with pytest.raises(TransientError, match="never steps"):
        figures(time, np.zeros_like(time), output)


def test_columns_by_name():
    columns = read_columns(" time v(step) V(OUT) extra\n0 0 1.5 9\n1e-9 1 1.6 9\n")
    assert list(columns) == ["time", "v(step)", "v(out)", "extra"]
    assert columns["v(out)"].tolist() == [1.5, 1.6]


@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    (" time v(step) v(out)\n0 0 1.5\n", "fewer than two samples"),
    (" time v(step) v(out)\n0 0 1.5\n1e-9 1 \n", "line 3: not 3 numbers"),
    (" time v(step) v(out)\n0 0 1.5\n1e-9 1 1.6 1.7\n", "line 3: not 3 numbers"),
    (" time v(step) v(out)\n0 0 1.5\n1e-9 1 1.6v\n", "line 3: not 3 numbers"),
    (" time v(step) v(out)\n0 0 1.5\n1e-9 1 nan\n", "line 3: not 3 numbers"),
    ("0 0 1.5\n1e-9 1 1.6\n", "line 1: no column names"),
    (" time v(out) v(out)\n0 0 1.5\n1e-9 1 1.6\n", "a column name appears twice"),
])
def test_garbled_file(text, words):
    with pytest.raises(TransientError, match=words):
        read_columns(text)


@pytest.mark.parametrize("text, words", [
    (" time v(step) v(in)\n0 0 1.5\n1e-9 1 1.6\n", "no column v[(]out[)]"),
    (" v(step) v(out)\n0 1.5\n1 1.6\n", "no column time"),
    (" time v(step) v(out)\n0 0 1.5\n0 1 1.6\n", "does not rise at every sample"),
])
def test_missing_column(text, words):
    with pytest.raises(TransientError, match=words):
        waveforms(read_columns(text))


# the post-processing command that signoff runs
def run_main(arguments, capsys) -> tuple[int, str, str]:
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    waveform = square_wave(exponential(80e-9), exponential(50e-9))
    (tmp_path / "tran.txt").write_text(wrdata(*waveform))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_main([], capsys)
    assert (status, err) == (0, "")
    names, values = zip(*(line.split(" = ") for line in out.splitlines()))
    assert names == ("slew", "settle")
    assert [float(value) for value in values] == pytest.approx(figures(*waveform), rel=1e-5)


@pytest.mark.parametrize("text, words", [
    (None, "there is no waveform file"),
    ("", "is empty"),
    (" time v(step) v(out)\n0 0 1.5\nError: no such vector v(out)\n", "line 3: not 3 numbers"),
    (" time v(step)\n0 0\n1e-9 1\n", "no column v(out)"),
    (wrdata(*square_wave(exponential(3e-6), exponential(50e-9))), "too short to call it settled"),
])
def test_command_fails_without_a_figure(tmp_path, capsys, text, words):
    if text is not None:
        (tmp_path / "tran.txt").write_text(text)
    status, out, err = run_main([str(tmp_path / "tran.txt")], capsys)
    assert (status, out) == (1, "")
    assert words in err


def test_command_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run_main([], capsys)
    assert (status, out) == (1, "")
    assert "no file is given and SIGNOFF_DIR is not set" in err


# the bench on a stand-in whose slopes are known
@pytest.mark.parametrize("rise_current, fall_current", [(2e-6, 3e-6), (3e-6, 2e-6)], ids=["rising slower", "falling slower"])
def test_bench_on_a_slewing_stand_in(tmp_path, rise_current, fall_current):
    cells = STAND_IN.read_text() + f"\n.param rise_current={rise_current:g} fall_current={fall_current:g}\n"

    assert run_bench(tmp_path, TRAN, cells, printing=False, models=False, steered=False) == {}

    assert run_post(tmp_path, ["-m", "mazlay.operating", "op.txt", "run.log"], 1.8) == {"rail_excess": 0.0, "op_shift": 0.0}
    result = run_post(tmp_path, ["-m", "mazlay.transient"], 1.8)
    least, load, swing = min(rise_current, fall_current), 2e-12, 1.0
    assert result["slew"] == pytest.approx(least / load * 1e-6, rel=0.01)
    assert result["settle"] == pytest.approx((1 - BAND) * swing * load / least * 1e9, rel=0.01)
