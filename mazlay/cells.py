import re
import tomllib
from pathlib import Path

from .primitives import Beside, DiffPair, GuardRing, Guarded, MimArray, Mirror, ResistorString, Row
from .sky130.devices import MOS
from .units import parse_length
from .primitives.ring import KINDS

LENGTH = r"(\d+(?:p\d+)?)"
MIRROR = re.compile(rf"mirror_([a-z]+)_w{LENGTH}_l{LENGTH}_u(\d+(?:x\d+)+)_f(\d+)_d(\d+)")
DIFFPAIR = re.compile(rf"diffpair_([a-z]+)_w{LENGTH}_l{LENGTH}_u(\d+)_f(\d+)_d(\d+)")
ROW = re.compile(rf"row_([a-z]+)_w{LENGTH}_l{LENGTH}_f(\d+)_d(\d+)")
RSTRING = re.compile(rf"rstring_w{LENGTH}_l{LENGTH}_s(\d+)(?:_t(\d+(?:x\d+)*))?")
MIM = re.compile(rf"mim_w{LENGTH}_l{LENGTH}_r(\d+)_c(\d+)_u(\d+(?:x\d+)?)_d([01])")
RING = re.compile(rf"ring_([a-z]+)_{LENGTH}x{LENGTH}_w{LENGTH}")
GUARDED = re.compile(rf"(.+)_ring{LENGTH}")
BESIDE = re.compile(r"beside_(.+?)__(.+)")


def from_name(name: str):
    """The primitive whose cell name this is; names are built from parameters, so they parse back."""
    item = _parse(name)
    if item.name != name:
        raise ValueError(f"{name}: not written as mazlay writes it, which is {item.name}")
    return item


def _device(name: str, token: str) -> str:
    devices = [device for device, kind in MOS.items() if kind.token == token]
    if not devices:
        raise ValueError(f"{name}: no device {token!r}")
    if len(devices) > 1:
        raise ValueError(f"{name}: the devices {', '.join(devices)} share the token {token!r}")
    return devices[0]


def _parse(name: str):
    if match := BESIDE.fullmatch(name):
        return Beside(_parse(match[1]), _parse(match[2]))
    if match := GUARDED.fullmatch(name):
        return Guarded(_parse(match[1]), parse_length(match[2]))
    if match := MIRROR.fullmatch(name):
        units = tuple(int(count) for count in match[4].split("x"))
        return Mirror(_device(name, match[1]), parse_length(match[2]), parse_length(match[3]), units, int(match[5]), int(match[6]))
    if match := DIFFPAIR.fullmatch(name):
        return DiffPair(_device(name, match[1]), parse_length(match[2]), parse_length(match[3]), int(match[4]), int(match[5]), int(match[6]))
    if match := ROW.fullmatch(name):
        return Row(_device(name, match[1]), parse_length(match[2]), parse_length(match[3]), int(match[4]), int(match[5]))
    if match := RSTRING.fullmatch(name):
        taps = tuple(int(tap) for tap in match[4].split("x")) if match[4] else ()
        return ResistorString(parse_length(match[1]), parse_length(match[2]), int(match[3]), taps)
    if match := MIM.fullmatch(name):
        units = tuple(int(count) for count in match[5].split("x"))
        return MimArray(parse_length(match[1]), parse_length(match[2]), int(match[3]), int(match[4]), units, match[6] == "1")
    if match := RING.fullmatch(name):
        kinds = [kind for kind, token in KINDS.items() if token == match[1]]
        if not kinds:
            raise ValueError(f"{name}: no ring kind {match[1]!r}")
        return GuardRing(kinds[0], parse_length(match[2]), parse_length(match[3]), parse_length(match[4]))
    raise ValueError(f"{name}: not a mazlay cell name")


def configured_cells(configuration: Path) -> list[str]:
    """Cell names that a signoff configuration lists with a layout; a cell given layout = "" is not drawn yet."""
    data = tomllib.loads(Path(configuration).read_text())
    library = data.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    for cell in data.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"], library.get("layout", "")))
    return [name for name, layout in layouts.items() if layout]


def configured_blocks(configuration: Path) -> list[str]:
    """Every [[cell]] that a signoff configuration names, drawn or not; blocks are listed this way."""
    data = tomllib.loads(Path(configuration).read_text())
    return [cell["name"] for cell in data.get("cell", [])]
