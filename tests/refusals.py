from mazlay.units import ParameterError


def assert_names(error: ParameterError, owner: str, field: str, value, bound: str) -> None:
    assert (error.owner, error.field) == (owner, field)
    assert repr(error.value) == repr(value)
    assert bound in error.bound
    assert f"{owner}.{field} = {value!r}" in str(error)
    assert bound in str(error)
