import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import KitError, kit_file

# the prediction follows the combined library's card, which is the one that
# signoff simulates; it has an area coefficient and an edge offset that
# widens both sides, where the older library's card has separate area and
# perimeter coefficients

CARDS = Path("libs.tech") / "combined" / "continuous"
CARD_FILES = {
    "model": CARDS / "models_capacitors.spice",
    "mismatch": CARDS / "models_global.spice",
    "low": CARDS / "parameters_cap_low.spice",
    "nominal": CARDS / "parameters_cap_nom.spice",
    "high": CARDS / "parameters_cap_high.spice",
}
MAGIC = Path("libs.tech") / "magic" / "sky130A.tech"

# capacitor corners as signoff's runs name them in SIGNOFF_CAP
CORNERS = {"low": "low", "typ": "nominal", "nominal": "nominal", "high": "high"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the card's subcircuit, as the prediction assumes it reads
MODEL_FORMS = (
    "wc={w+sw_cap_mim_dw*1e6}",
    "lc={l+sw_cap_mim_dw*1e6}",
    "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*mc_mm_switch*agauss(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}",
    "c1c0c1c={carea}",
)


@dataclass(frozen=True)
class Card:
    area: float       # sw_cap_mim_ca, F per um2
    offset: float     # sw_cap_mim_dw, added to each side, um
    mismatch: float   # sw_mm_cmim, relative sigma of a 1 um2 unit


def card_path(part: str) -> Path:
    return kit_file(CARD_FILES, part)


def corner_name(cap: str) -> str:
    """The card's corner for a capacitor corner as signoff names it."""
    if cap not in CORNERS:
        raise ValueError(f"no capacitor corner {cap!r}, only {', '.join(CORNERS)}")
    return CORNERS[cap]


def _corner_parameter(text: str, name: str, source: Path) -> float:
    """A corner parameter written as {nominal+corner_factor*shift}, at corner_factor = 1 and without process spread."""
    pattern = rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise KitError(f"{source}: {name} is not written once as {{nominal+corner_factor*shift}}")
    nominal, shift = found[0]
    return float(nominal) + float(shift)


def check_model(text: str, source: Path) -> None:
    match = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{source}: no subcircuit sky130_fd_pr__cap_mim_m3_1")
    joined = re.sub(r"\n\s*\+", " ", match[1]).replace(".param", "")
    body = re.sub(r"\s+", "", joined).lower()
    missing = [form for form in MODEL_FORMS if form not in body]
    if missing:
        raise KitError(f"{source}: sky130_fd_pr__cap_mim_m3_1 no longer reads {missing[0]}")


def read_card(corner: str = "nominal") -> Card:
    if corner not in CORNERS.values():
        raise ValueError(f"no card corner {corner!r}, only low, nominal and high")
    model = card_path("model")
    check_model(model.read_text(), model)
    parameters = card_path(corner)
    text = parameters.read_text()
    area = _corner_parameter(text, "sw_cap_mim_ca", parameters)
    offset = _corner_parameter(text, "sw_cap_mim_dw", parameters) * 1e6
    spread = card_path("mismatch")
    found = re.findall(rf"^\+\s*sw_mm_cmim\s*=\s*({NUMBER})", spread.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise KitError(f"{spread}: sw_mm_cmim is not given once")
    return Card(area, offset, float(found[0]))


def unit_capacitance(width: float, length: float, card: Card) -> float:
    """Capacitance in F of one unit whose capm is width by length um."""
    return card.area * (width + card.offset) * (length + card.offset)


def mismatch_sigma(width: float, length: float, units: int, card: Card) -> float:
    """Relative standard deviation of a terminal of equal units, each drawn on its own."""
    return card.mismatch / math.sqrt((width + card.offset) * (length + card.offset) * units)


def magic_overlap() -> float:
    """Metal4 over metal3 capacitance in F per um2 that Magic's nominal extraction style gives.

    Magic keeps capm on a plane of its own, outside the order of planes that
    shield one metal from another, so it also counts this between a unit's
    top and bottom plates over the whole capm area.
    """
    path = kit_file({"magic": MAGIC}, "magic", "Magic technology file")
    text = path.read_text()
    start = text.find("\nextract\n")
    if start < 0:
        raise KitError(f"{path}: no extract section")
    blocks = re.findall(r"^\s*variants \(\),\(orig\),\(si\)\s*$(.*?)(?=^\s*variants )", text[start:], re.MULTILINE | re.DOTALL)
    if not blocks:
        raise KitError(f"{path}: no nominal variant in the extract section")
    line = rf"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+({NUMBER})\s*$"
    found = [value for block in blocks for value in re.findall(line, block, re.MULTILINE)]
    if len(found) != 1:
        raise KitError(f"{path}: the nominal metal4 over metal3 overlap is not given once")
    return float(found[0]) * 1e-18
