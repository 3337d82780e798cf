import math
from pathlib import Path

import numpy as np
import pytest

from mazlay.loop import LoopError, figures, main, return_ratio, wrapped

# ac dec 40 10 10g
FREQUENCY = 10 * 10 ** (np.arange(9 * 40 + 1) / 40)
GAIN, FIRST_POLE = 1e4, 1e3


def two_pole(second_pole: float):
    return lambda frequency: GAIN / ((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / second_pole))


def pair(frequency, natural: float, damping: float):
    """The factor 1 + 2 damping s / w + (s / w)^2 at s = j 2 pi frequency, with w = 2 pi natural.

    A negative damping puts the pair in the right half plane.
    """
    ratio = frequency / natural
    return 1 - ratio**2 + 2j * damping * ratio


def unity_crossing(gain, low: float = FIRST_POLE, high: float = 1e10) -> float:
    """The frequency at which the loop gain's magnitude passes 1, by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def hand_figures(gain, phase) -> tuple[float, float]:
    """Crossover and phase margin of a loop gain whose phase in degrees is given in closed form."""
    crossover = unity_crossing(gain)
    return crossover, 180 + phase(crossover)


def in_decades(decades, values) -> np.ndarray:
    """Values on the sweep, interpolated linearly in log frequency between the given decades."""
    return np.interp(np.log10(FREQUENCY), decades, values)


def from_bode(magnitude, phase) -> np.ndarray:
    """A loop gain from its magnitude in dB and its phase in degrees."""
    return 10 ** (np.asarray(magnitude) / 20) * np.exp(1j * np.radians(phase))


# loops of known margin
@pytest.mark.parametrize("pole", [2e6, 5e6, 30e6])
def test_two_pole_loop(pole):
    gain = two_pole(pole)
    crossover, margin = hand_figures(gain, lambda frequency: -math.degrees(math.atan(frequency / FIRST_POLE) + math.atan(frequency / pole)))
    found = figures(FREQUENCY, gain(FREQUENCY))
    assert found.dc_gain == pytest.approx(80, abs=0.01)
    assert found.ugf == pytest.approx(crossover, rel=0.01)
    assert found.pm == pytest.approx(margin, abs=0.5)


def test_two_pole_loop_with_its_second_pole_at_the_crossover_has_45_degrees():
    # the second pole takes 3 dB at its own frequency, so it meets the crossover at GAIN * FIRST_POLE / sqrt 2
    gain = two_pole(GAIN * FIRST_POLE / math.sqrt(2))
    assert figures(FREQUENCY, gain(FREQUENCY)).pm == pytest.approx(45, abs=0.5)


def test_left_half_plane_zero_after_two_poles_passes():
    zero, pole = 300e3, 30e3

    def gain(frequency):
        return GAIN * (1 + 1j * frequency / zero) / ((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / pole))

    def phase(frequency):
        return math.degrees(math.atan(frequency / zero) - math.atan(frequency / FIRST_POLE) - math.atan(frequency / pole))

    crossover, margin = hand_figures(gain, phase)
    found = figures(FREQUENCY, gain(FREQUENCY))
    assert (found.ugf, found.pm) == (pytest.approx(crossover, rel=0.01), pytest.approx(margin, abs=0.5))


# loops without a margin
@pytest.mark.parametrize("gain, words", [
    (lambda frequency: GAIN / ((1 + 1j * frequency / FIRST_POLE) * pair(frequency, 100e3, -0.05)), "phase rises"),
    (lambda frequency: two_pole(5e6)(frequency) / pair(frequency, 100e3, -0.05), "phase rises"),
    (lambda frequency: GAIN / (pair(frequency, 100, 0.1) * (1 + 1j * frequency / FIRST_POLE)), "magnitude rises"),
], ids=["right-half-plane pair", "good loop times a right-half-plane pair", "underdamped left-half-plane pair"])
def test_loop_without_a_margin(gain, words):
    with pytest.raises(LoopError, match=words):
        figures(FREQUENCY, gain(FREQUENCY))


@pytest.mark.xfail(strict=True, reason="a single real right-half-plane pole lifts the phase by less than 90 degrees, "
                   "so figures() gives a margin of about 129 degrees for a loop whose closed loop has a pole at +13 Mrad/s")
def test_single_right_half_plane_pole():
    gain = GAIN / ((1 - 1j * FREQUENCY / FIRST_POLE) * (1 + 1j * FREQUENCY / 3e6) ** 3)
    with pytest.raises(LoopError):
        figures(FREQUENCY, gain)


# wrapping the margin
@pytest.mark.parametrize("degrees, reads", [(387, 27), (180, 180), (-180, 180), (-181, 179), (541, -179), (-5, -5)])
def test_wrapped(degrees, reads):
    assert wrapped(degrees) == pytest.approx(reads, abs=1e-9)


@pytest.mark.parametrize("lag, margin", [(185, -5), (513, 27)], ids=["just past -180", "past -360"])
def test_margin_of_a_loop_with_a_delay(lag, margin):
    crossover = unity_crossing(lambda frequency: GAIN / (1 + 1j * frequency / FIRST_POLE))
    delay = (lag - math.degrees(math.atan(crossover / FIRST_POLE))) / (360 * crossover)
    gain = GAIN / (1 + 1j * FREQUENCY / FIRST_POLE) * np.exp(-2j * np.pi * FREQUENCY * delay)
    assert figures(FREQUENCY, gain).pm == pytest.approx(margin, abs=0.5)


# double injection
def probes(forward_gain, output_impedance):
    """vo, vi, iy and ix of both injections on an amplifier with the given forward gain and output impedance.

    The input impedance is 1. The voltage injection holds vi - vo at 1, and the
    current injection drives 1 into the break.
    """
    vi = 1 / (1 + forward_gain + output_impedance)
    vo = vi - 1
    ix = 1 / (1 + (1 + forward_gain) / output_impedance)
    return vo, vi, -ix * (1 + forward_gain) / output_impedance, ix


@pytest.mark.parametrize("forward_gain, output_impedance", [
    (1e3 * np.exp(-0.3j), 0.2 + 0.1j),
    (50 - 80j, 3 - 2j),
    (np.array([2e4, 300 - 400j, 20 - 50j]), np.array([0.1, 1 + 1j, 4j])),
])
def test_return_ratio(forward_gain, output_impedance):
    vo, vi, iy, ix = probes(forward_gain, output_impedance)
    expected = forward_gain / (1 + output_impedance)
    assert np.allclose(return_ratio(vo, vi, iy, ix), expected, rtol=1e-9)

    swapped = return_ratio(vi, vo, iy, ix) / expected
    assert np.all((abs(swapped) > 2) | (abs(swapped) < 0.5) | (swapped.real < 0))


# rise below the crossover
@pytest.mark.parametrize("rise", [0.95, 1.05])
def test_magnitude_rise(rise):
    gain = from_bode(in_decades([1, 3, 4, 10], [60, 60 + rise, 60, -60]), np.full_like(FREQUENCY, -45))
    if rise < 1:
        assert figures(FREQUENCY, gain).pm == pytest.approx(135)
    else:
        with pytest.raises(LoopError, match="magnitude rises 1.05 dB"):
            figures(FREQUENCY, gain)


@pytest.mark.parametrize("rise", [89, 91])
def test_phase_rise(rise):
    gain = from_bode(in_decades([1, 10], [60, -60]), in_decades([1, 3, 4, 10], [0, -120, -120 + rise, -160]))
    if rise < 90:
        figures(FREQUENCY, gain)
    else:
        with pytest.raises(LoopError, match="phase rises 91.0 degrees"):
            figures(FREQUENCY, gain)


# inputs that give no figure
def falling(start=60.0, end=-60.0, phase=-45.0):
    """A loop gain at one phase whose magnitude falls from start to end in dB, linearly in log frequency."""
    return from_bode(in_decades([1, 10], [start, end]), np.full_like(FREQUENCY, phase))


def with_nan():
    gain = falling()
    gain[100] = np.nan
    return gain


@pytest.mark.parametrize("frequency, gain, words", [
    (FREQUENCY, falling(start=0), "0.00 dB at 10 Hz, so it has no crossover"),
    (FREQUENCY, falling(start=-3), "so it has no crossover"),
    (FREQUENCY, falling(end=1), "stays above 0 dB"),
    (FREQUENCY, falling(phase=180), "the feedback is positive"),
    (FREQUENCY, falling(phase=95), "the feedback is positive"),
    (np.r_[FREQUENCY[:10], FREQUENCY[9:-1]], falling(), "do not rise"),
    (FREQUENCY[::-1], falling(), "do not rise"),
    (FREQUENCY, with_nan(), "not finite"),
    (FREQUENCY[:1], falling()[:1], "1 frequencies"),
], ids=["0 dB", "below 0 dB", "never below 0 dB", "positive feedback", "phase past 90", "repeated frequency", "falling frequencies", "nan", "one point"])
def test_no_figure(frequency, gain, words):
    with pytest.raises(LoopError, match=words):
        figures(frequency, gain)


# the signoff command
def wrdata(path: Path, frequency, vectors: dict, imaginary: bool = True):
    """A file as wrdata writes it with wr_singlescale and wr_vecnames, each complex vector in two columns under its name."""
    names, columns = ["frequency"], [frequency]
    for name, values in vectors.items():
        names += [name, name] if imaginary else [name]
        columns += [values.real, values.imag] if imaginary else [values.real]
    rows = [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join([" " + " ".join(f"{name:<15}" for name in names), *rows]) + "\n")


def bench_probes(frequency):
    # scale the forward gain by 1.3 so that, against an output impedance of 0.3, the return ratio is two_pole(5e6) itself
    return probes(two_pole(5e6)(frequency) * 1.3, 0.3)


def voltage_file(folder: Path, frequency=FREQUENCY, imaginary=True):
    vo, vi, _, _ = bench_probes(frequency)
    wrdata(folder / "voltage.txt", frequency, {"vo": vo, "vi": vi}, imaginary)


def current_file(folder: Path, frequency=FREQUENCY):
    _, _, iy, ix = bench_probes(frequency)
    wrdata(folder / "current.txt", frequency, {"iy": iy, "ix": ix})


def append_line(path: Path, line: str):
    path.write_text(path.read_text() + line + "\n")


def rename_column(path: Path, old: str, new: str):
    path.write_text(path.read_text().replace(old, new, 1))


def injection_files(folder: Path):
    voltage_file(folder)
    current_file(folder)


def run_main(arguments, capsys) -> tuple[int, str, str]:
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    injection_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_main([], capsys)
    assert (status, err) == (0, "")
    names, values = zip(*(line.split(" = ") for line in out.splitlines()))
    assert names == ("dc_gain", "ugf", "pm")
    found = figures(FREQUENCY, two_pole(5e6)(FREQUENCY))
    assert [float(value) for value in values] == pytest.approx([found.dc_gain, found.ugf / 1e6, found.pm], rel=1e-4)


@pytest.mark.parametrize("spoil, words", [
    (lambda folder: (folder / "current.txt").unlink(), "there is no injection file"),
    (lambda folder: append_line(folder / "current.txt", "Error: no such vector ix"), "not 5 numbers"),
    (lambda folder: current_file(folder, FREQUENCY * 1.01), "are not on the same frequencies"),
    (lambda folder: current_file(folder, FREQUENCY[:-1]), "are not on the same frequencies"),
    (lambda folder: voltage_file(folder, imaginary=False), "the column vo has no imaginary part"),
    (lambda folder: rename_column(folder / "voltage.txt", "frequency", "f"), "has no column frequency"),
], ids=["missing current.txt", "garbled line", "other frequencies", "fewer frequencies", "no imaginary part", "no frequency column"])
def test_command_fails_without_a_figure(tmp_path, capsys, spoil, words):
    injection_files(tmp_path)
    spoil(tmp_path)
    status, out, err = run_main(["--voltage", str(tmp_path / "voltage.txt"), "--current", str(tmp_path / "current.txt")], capsys)
    assert (status, out) == (1, "")
    assert words in err
