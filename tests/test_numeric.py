import math

import pytest

from mazlay.sizing import numeric
from mazlay.sizing.numeric import ModelError, bandwidth, geometric_bisection, parallel, root


# the 3 dB edge
def test_bandwidth_of_two_equal_poles():
    # two equal real poles at p end the band at p sqrt(sqrt(2) - 1) = 0.6436 p
    pole = 1e7
    time = 1 / (2 * math.pi * pole)
    assert bandwidth(lambda f: 1 / (1 + 2j * math.pi * f * time) ** 2, 1e4) == pytest.approx(0.64359 * pole, rel=1e-4)


def test_bandwidth_that_never_ends():
    with pytest.raises(ModelError, match="stays within 3 dB"):
        bandwidth(lambda frequency: 1.0, 1e4)


@pytest.mark.parametrize("reference", [1e4, 1e5])
def test_bandwidth_is_judged_against_its_reference(reference):
    # a lone pole p falls 3 dB below its value at f0 at p sqrt(1 + 2 (f0 / p)^2)
    pole = 1e6
    found = bandwidth(lambda frequency: 1 / (1 + 1j * frequency / pole), reference)
    assert found == pytest.approx(pole * math.sqrt(1 + 2 * (reference / pole) ** 2), rel=1e-6)


def test_geometric_bisection_edge():
    assert geometric_bisection(lambda value: value < 3e4, 1e3, 1e5) == pytest.approx(3e4, rel=1e-9)


# the bias root
def test_root_of_a_line():
    assert root(lambda volts: volts - 0.4, 0.0, 1.8, "line") == pytest.approx(0.4, abs=1e-9)


def test_root_of_a_diode():
    # an exponential is where plain regula falsi stalls on one end
    thermal = 0.02585
    found = root(lambda volts: 1e-15 * math.expm1(volts / thermal) - 1e-5, 0.0, 1.8, "diode voltage")
    assert found == pytest.approx(thermal * math.log1p(1e10), abs=1e-8)


@pytest.mark.parametrize("low, high", [(0.0, 0.3), (0.5, 1.8)])
def test_root_without_a_sign_change(low, high):
    with pytest.raises(ModelError, match=f"no line voltage between {low:.3f} V and {high:.3f} V"):
        root(lambda volts: volts - 0.4, low, high, "line voltage")


@pytest.mark.parametrize("low, high", [(0.4, 1.8), (0.0, 0.4)])
def test_root_on_an_end(low, high):
    assert root(lambda volts: volts - 0.4, low, high, "line") == 0.4


def test_root_that_does_not_settle(monkeypatch):
    monkeypatch.setattr(numeric, "ROOT_STEPS", 3)
    with pytest.raises(ModelError, match="the diode voltage did not settle to 1e-09 V in 3 steps"):
        root(lambda volts: 1e-15 * math.expm1(volts / 0.02585) - 1e-5, 0.0, 1.8, "diode voltage")


def test_parallel():
    assert parallel(10e3, 15e3) == pytest.approx(6e3)
