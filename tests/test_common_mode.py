import math
from pathlib import Path

import numpy as np
import pytest

from mazlay import common_mode
from mazlay.common_mode import CommonModeError
from mazlay.loop import wrapped
from mazlay.blocks import FdOta
from mazlay.sizing.ota.record import RECORD
from benches import ROOT, crossing, run_bench, run_post

CASES = ROOT / "tests" / "cases"
CM = ROOT / "benches" / "ota" / "cm.sp"
POST = ["-m", "mazlay.common_mode"]
HOLD = "LHOLD cmoi cmii 1g\nCHOLD cmii 0 1"
FREQUENCIES = np.logspace(1, 10, 361)

# the stand-in's loops
HELD_GAIN, HELD_POLES = 1000.0, (20e3, 20e6)
INNER_GAIN, INNER_POLE = 50.0, 200e3


def held(frequency):
    s = 1j * np.asarray(frequency)
    return HELD_GAIN / ((1 + s / HELD_POLES[0]) * (1 + s / HELD_POLES[1]))


def inner(frequency):
    return INNER_GAIN / (1 + 1j * np.asarray(frequency) / INNER_POLE)


def hand_margin(gain) -> tuple[float, float]:
    """Crossover, and the phase margin there wrapped into (-180, 180]."""
    frequency = crossing(lambda frequency: abs(gain(frequency)), 1e3, 1e9)
    return frequency, wrapped(180 + math.degrees(np.angle(gain(frequency))))


def polynomial(roots_of_one: list[float], gain: float = 1.0) -> np.polynomial.Polynomial:
    """gain times the product of (1 + s / 2 pi f) over the frequencies, in s."""
    result = np.polynomial.Polynomial([gain])
    for frequency in roots_of_one:
        result = result * np.polynomial.Polynomial([1.0, 1 / (2 * math.pi * frequency)])
    return result


def hand_overshoot() -> float:
    """CMO's step from the probe source, -T_held / (1 + T_held - A_i), by the residues of its poles."""
    inner_pole = polynomial([INNER_POLE])
    numerator = -HELD_GAIN * inner_pole
    held_poles = polynomial(list(HELD_POLES))
    denominator = held_poles * inner_pole + HELD_GAIN * inner_pole - INNER_GAIN * held_poles
    poles = denominator.roots()
    derivative = denominator.deriv()
    final = numerator(0) / denominator(0)
    time = np.linspace(0, 5e-6, 200001)
    response = np.full(time.shape, final, dtype=complex)
    for pole in poles:
        response += numerator(pole) / (pole * derivative(pole)) * np.exp(pole * time)
    response = response.real
    return float(max(0.0, ((response - final) * np.sign(final)).max()) / abs(final) * 100)


def test_combined_loop_is_the_closed_loop():
    real = held(FREQUENCIES) / (1 - inner(FREQUENCIES))
    assert np.allclose(common_mode.combined(held(FREQUENCIES), real), held(FREQUENCIES) - inner(FREQUENCIES), rtol=1e-12, atol=1e-12)


# the inner loop taken as negative would read T_held + A_i, 27 degrees higher
def test_inner_loop_taken_as_negative_reads_another_margin():
    right = common_mode.figures(FREQUENCIES, common_mode.combined(held(FREQUENCIES), held(FREQUENCIES) / (1 - inner(FREQUENCIES))))
    wrong = common_mode.figures(FREQUENCIES, common_mode.combined(held(FREQUENCIES), held(FREQUENCIES) / (1 + inner(FREQUENCIES))))
    _, margin = hand_margin(lambda frequency: held(frequency) - inner(frequency))
    assert right.pm == pytest.approx(margin, abs=0.1)
    assert wrong.pm - right.pm > 20


def test_zero_real_loop_is_refused():
    real = held(FREQUENCIES) / (1 - inner(FREQUENCIES))
    real[5] = 0
    with pytest.raises(CommonModeError, match="zero"):
        common_mode.combined(held(FREQUENCIES), real)


def test_inner_gain_is_read_at_10_hz():
    assert common_mode.inner_gain(FREQUENCIES, -inner(FREQUENCIES)) == pytest.approx(INNER_GAIN, rel=1e-6)
    with pytest.raises(CommonModeError, match="starts at 20 Hz"):
        common_mode.inner_gain(2 * FREQUENCIES, -inner(FREQUENCIES))


# a resonance of quality 10 at 50 kHz lifts the magnitude 11 dB above its start
def test_loop_with_a_peak_fails():
    s = 1j * FREQUENCIES / 50e3
    peaked = held(FREQUENCIES) / (1 + s / 10 + s**2)
    with pytest.raises(CommonModeError, match="rises"):
        common_mode.loops(FREQUENCIES, peaked / (1 - inner(FREQUENCIES)), peaked, -inner(FREQUENCIES))


def second_order(damping: float, move: float = -0.01, start: float = common_mode.STEP_TIME):
    time = np.linspace(0, 2.2e-6, 22001)
    omega = 2 * math.pi * 20e6
    after = np.clip(time - start, 0, None)
    natural = omega * math.sqrt(1 - damping**2)
    shape = 1 - np.exp(-damping * omega * after) * (np.cos(natural * after) + damping / math.sqrt(1 - damping**2) * np.sin(natural * after))
    return time, 0.7 + move * shape


@pytest.mark.parametrize("damping", [0.3, 0.6])
@pytest.mark.parametrize("move", [-0.01, 0.01])
def test_overshoot_of_a_second_order_step(damping, move):
    time, control = second_order(damping, move)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert common_mode.overshoot(time, control) == pytest.approx(expected, rel=1e-3)


# two excursions past the final value, the larger first and then last
@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_overshoot_is_the_greatest_excursion(first, second):
    time = np.linspace(0, 2.2e-6, 2201)
    control = np.full(time.shape, 0.7)
    control[time > 0.2e-6] = 0.69
    control[(time > 0.3e-6) & (time < 0.35e-6)] = 0.69 - first
    control[(time > 0.5e-6) & (time < 0.55e-6)] = 0.69 - second
    assert common_mode.overshoot(time, control) == pytest.approx(20.0, rel=1e-9)


def test_step_that_never_passes_reads_zero():
    time = np.linspace(0, 2.2e-6, 2201)
    control = 0.7 - 0.01 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 50e-9))
    assert common_mode.overshoot(time, control) == 0.0


def test_step_just_above_the_least_move_is_read():
    time, control = second_order(0.6, move=-1.01e-3)
    assert common_mode.overshoot(time, control) > 0


def test_step_just_below_the_least_move_fails():
    time, control = second_order(0.6, move=-0.99e-3)
    with pytest.raises(CommonModeError, match="moved CMO by"):
        common_mode.overshoot(time, control)


def test_unsettled_step_fails():
    time, control = second_order(0.01)
    with pytest.raises(CommonModeError, match="not settled"):
        common_mode.overshoot(time, control)


def test_run_that_ends_before_the_step_fails():
    time, control = second_order(0.6)
    keep = time < 0.1e-6
    with pytest.raises(CommonModeError, match="does not span"):
        common_mode.overshoot(time[keep], control[keep])


def write_step(path: Path, end: float = 0.9, supply: float = 1.8) -> None:
    time, control = second_order(0.6)
    lines = [" time v(cmor) v(outpr) v(vdd)"]
    lines += [f" {t:.9e} {c:.9e} {0.9:.9e} {supply:.9e}" for t, c in zip(time, control)]
    lines[-1] = f" {time[-1]:.9e} {control[-1]:.9e} {end:.9e} {supply:.9e}"
    path.write_text("\n".join(lines) + "\n")


def test_step_file_is_read(tmp_path):
    write_step(tmp_path / "step.txt")
    expected = 100 * math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    assert common_mode.read_step(tmp_path / "step.txt") == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("end, fails", [(1.809, False), (1.811, True), (-0.009, False), (-0.011, True)])
def test_step_end_point_outside_the_rails_fails(tmp_path, end, fails):
    write_step(tmp_path / "step.txt", end=end)
    if fails:
        with pytest.raises(CommonModeError, match="outside"):
            common_mode.read_step(tmp_path / "step.txt")
    else:
        common_mode.read_step(tmp_path / "step.txt")


def test_step_file_missing_or_garbled(tmp_path):
    with pytest.raises(CommonModeError, match="no step file"):
        common_mode.read_step(tmp_path / "step.txt")
    write_step(tmp_path / "step.txt")
    text = (tmp_path / "step.txt").read_text()
    (tmp_path / "step.txt").write_text(text.replace("v(cmor)", "v(cmo)"))
    with pytest.raises(CommonModeError, match="no column v\\(cmor\\)"):
        common_mode.read_step(tmp_path / "step.txt")
    lines = text.splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(CommonModeError):
        common_mode.read_step(tmp_path / "step.txt")


def test_command_fails_without_its_files(tmp_path, capsys):
    status = common_mode.main([f"--voltage={tmp_path / 'voltage.txt'}", f"--current={tmp_path / 'current.txt'}", f"--step={tmp_path / 'step.txt'}"])
    assert status == 1
    assert "no injection file" in capsys.readouterr().err


@pytest.fixture(scope="module")
def two_loops(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("two_loops")
    run_bench(folder, CM, (CASES / "ota_two_loops.spice").read_text(), models=False, printing=False)
    return folder


def test_stand_in_figures_are_the_hand_figures(two_loops):
    found = run_post(two_loops, POST, vdd=1.8)
    ugf, margin = hand_margin(lambda frequency: held(frequency) - inner(frequency))
    _, held_margin = hand_margin(held)
    assert found["pm"] == pytest.approx(margin, abs=0.3)
    assert found["ugf"] * 1e6 == pytest.approx(ugf, rel=0.01)
    assert found["held_pm"] == pytest.approx(held_margin, abs=0.3)
    assert found["inner_gain"] == pytest.approx(INNER_GAIN, rel=1e-3)
    assert found["step_overshoot"] == pytest.approx(hand_overshoot(), rel=0.02)


# with CMO joined to CMI the error amplifier's loop closes around the inner
# one, which then reads A_i / (1 + T_held), about a twentieth here. The
# hold's elements stay, hung off CMI where they change nothing, because the
# bench alters them before its step.
def test_inner_gain_with_cmo_joined_to_cmi_reads_the_closed_loop(tmp_path):
    deck = CM.read_text()
    assert HOLD in deck
    joined = tmp_path / "joined.sp"
    joined.write_text(deck.replace(HOLD, "VJOIN cmoi cmii 0\nLHOLD cmii spare 1g\nCHOLD spare 0 1"))
    run_bench(tmp_path, joined, (CASES / "ota_two_loops.spice").read_text(), models=False, printing=False)
    frequency, ratios = common_mode.read_loops(tmp_path / "voltage.txt", tmp_path / "current.txt")
    reading = common_mode.inner_gain(frequency, ratios["inner"])
    expected = (inner(10.0) / (1 + held(10.0))).real
    assert reading == pytest.approx(expected, rel=1e-3)
    assert reading < 1


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("cm")
    run_bench(folder, CM, FdOta.from_record(ROOT / RECORD).schematic(), printing=False)
    return folder


# two independent readings of the inner loop: the in-phase injection with
# CMI held, and 1 - T_held / T_real from the two breaks at CMO and CMI
def test_inner_gain_agrees_with_the_two_breaks(schematic):
    frequency, ratios = common_mode.read_loops(schematic / "voltage.txt", schematic / "current.txt")
    from_breaks = (1 - ratios["held"][0] / ratios["real"][0]).real
    assert common_mode.inner_gain(frequency, ratios["inner"]) == pytest.approx(from_breaks, rel=0.01)
    assert from_breaks > 1


def test_schematic_figures_at_the_typical_corner(schematic):
    found = run_post(schematic, POST, vdd=1.8)
    assert found["pm"] >= 45
    assert found["held_pm"] > found["pm"]
