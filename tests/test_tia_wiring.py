import functools
import subprocess
from dataclasses import dataclass

import pytest

from mazlay.blocks import RgcTia
from mazlay.sizing.rgc.record import RECORD
from benches import ROOT

EXTRACT = ["signoff", "extract", "signoff/tia.toml", "rgc_tia"]
EXTRACTED = ROOT / "build" / "extracted" / "rgc_tia.spice"

# nominal variant of the extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech,
# area in aF/um² and fringe in aF/um
AREA = {"poly": 106.13, "li": 36.99, "metal1": 25.78, "metal2": 17.5, "metal3": 12.37}
FRINGE = {"poly": 55.27, "li": 40.70, "metal1": 40.57, "metal2": 37.76, "metal3": 40.99}

# defaultsidewall of metal1, in aF/um and um
SIDEWALL = 44.0
SIDEWALL_OFFSET = 0.25

# wide enough for a hand estimate, narrow enough to catch a factor of 2
LEAST_RATIO = 0.7
MOST_RATIO = 1.4


@dataclass(frozen=True)
class Shape:
    """Drawn shapes of one size, in um, each taken as lying over bare substrate.

    The fringe runs along the whole outline unless edge gives the part of it
    that faces open field, as where a gate end meets its channel or strap.
    """

    layer: str
    length: float
    width: float
    count: int = 1
    edge: float | None = None

    def attofarads(self) -> float:
        edge = 2 * (self.length + self.width) if self.edge is None else self.edge
        return self.count * (AREA[self.layer] * self.length * self.width + FRINGE[self.layer] * edge)


@dataclass(frozen=True)
class Beside:
    """A metal1 bus running beside another net's bus, in um.

    The pair couples by SIDEWALL * length / (spacing + SIDEWALL_OFFSET), the
    form in which Magic applies the defaultsidewall line, on top of the full
    fringe to substrate of both buses.
    """

    length: float
    spacing: float

    def attofarads(self) -> float:
        return SIDEWALL * self.length / (self.spacing + SIDEWALL_OFFSET)


IN_SHAPES = [
    # mirror OUT bus and drain strips
    Shape("metal1", 34.53, 0.23),
    Shape("li", 2.135, 0.17, count=2),
    Shape("metal1", 1.01, 0.23, count=2),
    # M2 gate bus, run out to the spine, and gate poly beyond the channels
    Shape("metal1", 28.91, 0.23),
    Shape("poly", 27.88, 0.33, edge=2 * 27.88 + 2 * 0.33 - 22 * 1.0),
    Shape("poly", 1.0, 0.13, count=22, edge=1.0 + 2 * 0.13),
    Shape("poly", 1.0, 0.11, count=22, edge=2 * 0.11),
    # M1 source bus and strips
    Shape("metal1", 20.71, 0.23),
    Shape("metal1", 1.51, 0.23, count=10),
    Shape("li", 1.69, 0.17, count=8),
    Shape("li", 2.145, 0.17, count=2),
    # M1 dummy gates beyond their channels
    Shape("poly", 1.305, 0.33, count=2, edge=2 * (1.305 + 0.33) - 1.0),
    Shape("poly", 1.0, 0.13, count=2, edge=1.0 + 2 * 0.13),
    Shape("poly", 1.0, 0.11, count=2, edge=2 * 0.11),
    # spine and pads; the metal3 pads lie inside the spine
    Shape("metal3", 9.665, 0.33),
    Shape("metal1", 0.32, 0.32, count=3),
    Shape("metal2", 0.37, 0.37, count=3),
]

IN_BESIDE = [
    # mirror OUT bus above REF, on IBIAS
    Beside(34.53, 0.14),
    # M2 gate bus below its drain bus, on g1
    Beside(28.45, 0.14),
    # M1 source bus above M1's body bus, on VSS
    Beside(20.71, 0.245),
]

G1_SHAPES = [
    # M2 drain bus and drain strips
    Shape("metal1", 28.45, 0.23),
    Shape("li", 2.755, 0.17, count=11),
    Shape("metal1", 1.73, 0.23, count=11),
    # M1 gate bus, run out to the spine, and gate poly beyond the channels
    Shape("metal1", 18.67, 0.23),
    Shape("poly", 17.64, 0.33, edge=2 * 17.64 + 2 * 0.33 - 14 * 1.0),
    Shape("poly", 1.0, 0.13, count=14, edge=1.0 + 2 * 0.13),
    Shape("poly", 1.0, 0.11, count=14, edge=2 * 0.11),
    # R2's head at T3
    Shape("li", 2.16, 1.41),
    Shape("metal1", 2.16, 1.41),
    # spine and pads
    Shape("metal3", 6.125, 0.33),
    Shape("metal1", 0.32, 0.32, count=3),
    Shape("metal2", 0.37, 0.37, count=3),
]

G1_BESIDE = [
    # M2 drain bus above its gate bus, on IN
    Beside(28.45, 0.14),
    # M1 gate bus below its drain bus, on OUT
    Beside(18.21, 0.14),
]

ESTIMATES = {"IN": (IN_SHAPES, IN_BESIDE), "g1": (G1_SHAPES, G1_BESIDE)}


def estimate(net: str) -> float:
    """The hand estimate of a net's wiring capacitance, in farads."""
    shapes, beside = ESTIMATES[net]
    attofarads = sum(shape.attofarads() for shape in shapes) + sum(pair.attofarads() for pair in beside)
    return attofarads * 1e-18


def net_capacitance(netlist: str, net: str) -> float:
    """Farads of every capacitor from a piece of the net, named NET or NET__something, to another node.

    A capacitor between two pieces of the net counts nothing. Node names
    compare without case, as in SPICE.
    """
    own = net.casefold()

    def on_net(node: str) -> bool:
        node = node.casefold()
        return node == own or node.startswith(own + "__")

    total = 0.0
    found = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ValueError(f"cannot read the capacitor line {line!r}")
        _, first, second, value = fields
        try:
            farads = float(value)
        except ValueError:
            raise ValueError(f"cannot read the value of the capacitor line {line!r}") from None
        if on_net(first) != on_net(second):
            total += farads
            found = True
    if not found:
        raise ValueError(f"no capacitor joins net {net} to another node")
    return total


# a failed extraction is not cached, so each test that needs it fails on its own
@functools.cache
def extracted_netlist() -> str:
    RgcTia.from_record(ROOT / RECORD).write(ROOT / "build")
    EXTRACTED.unlink(missing_ok=True)
    command = " ".join(EXTRACT)
    try:
        result = subprocess.run(EXTRACT, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail("the signoff command is not on the PATH")
    assert result.returncode == 0, f"{command} failed:\n{result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"{command} wrote no {EXTRACTED.relative_to(ROOT)}"
    return EXTRACTED.read_text()


@pytest.mark.parametrize("net", ["IN", "g1"])
def test_extracted_wiring_is_near_the_hand_estimate(net):
    extracted = net_capacitance(extracted_netlist(), net)
    ratio = extracted / estimate(net)
    assert LEAST_RATIO <= ratio <= MOST_RATIO, (
        f"{net}: extracted {extracted * 1e15:.2f} fF, hand estimate {estimate(net) * 1e15:.2f} fF, ratio {ratio:.2f}"
    )


@pytest.mark.parametrize("line", ["Cw1 IN__label2xt19 VSS 2.7e-15f", "Cw1 IN__label2xt19 VSS"])
def test_unread_capacitor_line_fails(line):
    with pytest.raises(ValueError, match="Cw1"):
        net_capacitance(f"Cw0 IN VSS 1e-15\n{line}\n", "IN")


def test_net_without_capacitor_fails():
    with pytest.raises(ValueError, match="g1"):
        net_capacitance("Cw0 IN VSS 1e-15\nCw1 IN__label2xn26 OUT 2e-16\n", "g1")


def test_capacitor_order_leaves_the_sum():
    unequal = ["Cw0 IN__label2xt19 VSS 4e-15", "Cw1 OUT IN 1.5e-15"]
    same_net = "Cw2 IN__label2xn26 IN 9e-15"
    forward = "\n".join([*unequal, same_net])
    backward = "\n".join([same_net, *reversed(unequal)])
    assert net_capacitance(forward, "IN") == pytest.approx(5.5e-15)
    assert net_capacitance(backward, "IN") == pytest.approx(5.5e-15)
