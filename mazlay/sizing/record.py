import tomllib

from ..cells import from_name
from .numeric import ModelError


def record_fields(text: str, source: str, parts: tuple[str, ...], numbers: tuple[str, ...]) -> dict:
    """A sizing record's fields: each part built from its cell name, each number as written; a missing or unknown field refuses it."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{source}: {error}") from None
    fields = (*parts, *numbers)
    missing = [field for field in fields if field not in data]
    unknown = sorted(set(data) - set(fields))
    if missing or unknown:
        raise ModelError(f"{source}: missing {missing}, unknown {unknown}")
    try:
        found = {field: from_name(data[field]) for field in parts}
    except (TypeError, ValueError) as error:
        raise ModelError(f"{source}: {error}") from None
    return found | {field: data[field] for field in numbers}
