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


def kit_file(files: dict[str, Path], part: str, kind: str = "model file") -> Path:
    """The file that a table of the kit's files lists under part, which must exist on this machine."""
    if part not in files:
        raise ValueError(f"no card file {part!r}, only {', '.join(files)}")
    path = kit_root() / files[part]
    if not path.is_file():
        raise KitError(f"the kit has no {kind} {path}")
    return path
