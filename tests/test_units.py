import pytest

from mazlay.draw import ceil_grid, fit, floor_grid, least_length
from mazlay.units import ParameterError, check_count, check_length, format_length, nm, on_grid, parse_length, snap


# grid
@pytest.mark.parametrize("length, units", [(0.15, 150), (2, 2000), (0.005, 5), (-0.27, -270), (500.0, 500000)])
def test_nm(length, units):
    assert nm(length) == units


@pytest.mark.parametrize("length", [0.152, 0.0001, 1.0025])
def test_nm_off_grid(length):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        nm(length)


@pytest.mark.parametrize("length, expected", [(0.15, True), (0.155, True), (20.0, True), (0.152, False), (0.1501, False)])
def test_on_grid(length, expected):
    assert on_grid(length) is expected


@pytest.mark.parametrize("length, snapped", [(0.152, 0.15), (0.153, 0.155), (0.15, 0.15), (1.9999, 2.0)])
def test_snap(length, snapped):
    assert snap(length) == pytest.approx(snapped, abs=1e-12)
    assert on_grid(snap(length))


# name tokens
@pytest.mark.parametrize("length, token", [(0.15, "0p15"), (2.0, "2"), (2, "2"), (10, "10"), (0.005, "0p005"), (20.005, "20p005"), (500, "500")])
def test_length_token(length, token):
    assert format_length(length) == token
    assert parse_length(token) == length


def test_length_token_round_trip():
    for units in range(5, 25001, 5):
        length = units / 1000
        assert parse_length(format_length(length)) == length


@pytest.mark.parametrize("token", ["", "1p2p3", "0.15", "-1", "1e3", "p"])
def test_garbled_length_token(token):
    with pytest.raises(ValueError):
        parse_length(token)


# drawing arithmetic
def test_grid_rounding():
    assert (floor_grid(367), ceil_grid(361), floor_grid(365), ceil_grid(365)) == (365, 365, 365, 365)


@pytest.mark.parametrize(
    "span, size, space, expected",
    [
        (300, 170, 170, (1, 65)),
        (170, 170, 170, (1, 0)),
        (169, 170, 170, (0, 0)),
        (510, 170, 170, (2, 0)),
        (1000, 170, 190, (3, 55)),
        (700, 170, 190, (2, 85)),
        (705, 170, 190, (2, 85)),
    ],
)
def test_fit(span, size, space, expected):
    assert fit(span, size, space) == expected


def test_least_length():
    assert least_length(0.083, 230) == 365
    assert least_length(0.0561, 170) == 330
    assert least_length(0.083, 230) * 230 >= 83000


# parameter errors
def test_parameter_error_fields():
    error = ParameterError("Mirror", "l", 0.145, "below the minimum of 0.15 um")
    assert isinstance(error, ValueError)
    assert (error.owner, error.field, error.value, error.bound) == ("Mirror", "l", 0.145, "below the minimum of 0.15 um")
    assert str(error) == "Mirror.l = 0.145: below the minimum of 0.15 um"


def test_check_length_returns_float():
    assert check_length("Part", "x", 2, 0.15, 20) == 2.0
    assert isinstance(check_length("Part", "x", 2, 0.15, 20), float)


@pytest.mark.parametrize("value", [1.5, "3", None, False])
def test_check_count_refused(value):
    with pytest.raises(ParameterError, match="Part.n"):
        check_count("Part", "n", value, 1, 4)


@pytest.mark.parametrize("token", ["p5", "5p", "0p150", "02"])
def test_length_token_not_canonical(token):
    with pytest.raises(ValueError):
        parse_length(token)
