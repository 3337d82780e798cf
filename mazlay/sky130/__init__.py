import os
from pathlib import Path

KIT = "sky130A"


class KitError(RuntimeError):
    pass


def kit_root(name: str = KIT) -> Path:
    """The kit's folder under PDK_ROOT, which must exist on this machine."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {name!r} is not installed under {root}")
    return path
