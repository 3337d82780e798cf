import functools
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from mazlay.blocks import RgcTia
from mazlay.draw import new_layout
from mazlay.layoutcheck import LayoutCheckError, read_cell, trace
from mazlay.sizing.rgc.record import RECORD
from mazlay.sky130 import layers
from benches import ROOT

EXTRACT = ["signoff", "extract", "signoff/tia.toml", "rgc_tia"]
EXTRACTED = ROOT / "build" / "extracted" / "rgc_tia.spice"

# extract section of the sky130A Magic technology, style ngspice, nominal
# variant: defaultareacap in aF/um² and defaultperimeter in aF/um
AREA = {"poly": 106.13, "li": 36.99, "metal1": 25.78, "metal2": 17.5, "metal3": 12.37}
FRINGE = {"poly": 55.27, "li": 40.70, "metal1": 40.57, "metal2": 37.76, "metal3": 40.99}
TRACED = {"poly": "conductor", "li": "li", "metal1": "met1", "metal2": "met2", "metal3": "met3"}

# the same section's defaultsidewall line of metal1, in aF/um and um, and
# its sidehalo, the furthest that Magic looks for a facing edge, in um
SIDEWALL = 44.0
SIDEWALL_OFFSET = 0.25
SIDEHALO = 8.0

# wide enough for a hand estimate, narrow enough to catch a factor of 2
LEAST_RATIO = 0.7
MOST_RATIO = 1.4


@dataclass(frozen=True)
class Wiring:
    """One net's drawn wire, in um² and um, each layer taken as lying over bare substrate.

    The fringe runs along the outline of the wire on each layer. The metal1
    edges that face another net's metal1, with no shape in between, couple
    to it by SIDEWALL * length / (spacing + SIDEWALL_OFFSET), the form in
    which Magic applies the defaultsidewall line, on top of the full fringe.
    """

    area: dict[str, float]
    outline: dict[str, float]
    beside: list[tuple[float, float]]

    def attofarads(self) -> float:
        own = sum(AREA[layer] * self.area[layer] + FRINGE[layer] * self.outline[layer] for layer in AREA)
        coupled = sum(SIDEWALL * length / (spacing + SIDEWALL_OFFSET) for length, spacing in self.beside)
        return own + coupled


def drawn_wiring(gds: Path, cell_name: str, net: str) -> Wiring:
    """The wire of the net whose label reads `net`, without case, in a cell of a GDS file.

    Gate poly over diffusion belongs to the transistor, and poly under urpm
    to the resistor, so neither counts, nor does the outline where a gate
    meets its channel. A net that is not labelled, or that has no wire on
    one of the layers of AREA, fails.
    """
    layout = read_cell(gds, cell_name)
    cell = layout.cell(cell_name)
    l2n, regions = trace(layout, cell_name)
    stack = {layer: regions[name] for layer, name in TRACED.items()}

    def flat(pair) -> kdb.Region:
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()

    # the labelled net
    circuit = l2n.netlist().circuit_by_name(cell_name)
    nets = [item for item in circuit.each_net() if (item.name or "").casefold() == net.casefold()] if circuit else []
    if len(nets) != 1:
        raise ValueError(f"{gds} has {len(nets)} nets labelled {net}, not one")

    # area and outline by layer
    diff, urpm = flat(layers.DIFF), flat(layers.URPM)
    gates = (flat(layers.POLY) & diff).edges()
    area, outline = {}, {}
    for layer in AREA:
        wire = l2n.shapes_of_net(nets[0], stack[layer], True).merged()
        if layer == "poly":
            wire = (wire - diff - urpm).merged()
            edges = wire.edges() - gates
        else:
            edges = wire.edges()
        if wire.is_empty():
            raise ValueError(f"net {net} has no wire on {layer}")
        area[layer] = wire.area() / 1e6
        outline[layer] = edges.length() / 1e3

    # metal1 edges facing another net's, any metal1 in between shielding them
    own = l2n.shapes_of_net(nets[0], stack["metal1"], True).merged().edges()
    facing = flat(layers.MET1).space_check(round(SIDEHALO * 1e3), False, kdb.Metrics.Projection, None, None, None, True)

    def on_net(edge: kdb.Edge) -> bool:
        return not (kdb.Edges([edge]) & own).is_empty()

    beside = [
        (pair.first.length() / 1e3, pair.distance() / 1e3)
        for pair in facing.each()
        if on_net(pair.first) != on_net(pair.second)
    ]
    return Wiring(area, outline, beside)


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
def extracted() -> tuple[str, Path]:
    """The extracted netlist of the TIA, and the GDS that it was extracted from."""
    gds = RgcTia.from_record(ROOT / RECORD).write(ROOT / "build")["gds"]
    EXTRACTED.unlink(missing_ok=True)
    command = " ".join(EXTRACT)
    try:
        result = subprocess.run(EXTRACT, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail("the signoff command is not on the PATH")
    assert result.returncode == 0, f"{command} failed:\n{result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"{command} wrote no {EXTRACTED.relative_to(ROOT)}"
    return EXTRACTED.read_text(), gds


@pytest.mark.parametrize("net", ["IN", "g1"])
def test_extracted_wiring_is_near_the_hand_estimate(net):
    netlist, gds = extracted()
    extracted_farads = net_capacitance(netlist, net)
    estimate = drawn_wiring(gds, RgcTia.name, net).attofarads() * 1e-18
    ratio = extracted_farads / estimate
    assert LEAST_RATIO <= ratio <= MOST_RATIO, (
        f"{net}: extracted {extracted_farads * 1e15:.2f} fF, hand estimate {estimate * 1e15:.2f} fF, ratio {ratio:.2f}"
    )


def labelled_metal3(folder: Path, label: str) -> Path:
    """A GDS of one metal3 wire that carries the label, and nothing below it."""
    layout = new_layout()
    cell = layout.create_cell(RgcTia.name)
    wire = kdb.Box(0, 0, 330, 5000)
    cell.shapes(layout.layer(*layers.MET3)).insert(wire)
    cell.shapes(layout.layer(*layers.MET3_LABEL)).insert(kdb.Text(label, kdb.Trans(wire.center().x, wire.center().y)))
    path = folder / "wire.gds"
    layout.write(str(path))
    return path


def test_net_without_wire_on_a_layer_fails(tmp_path):
    with pytest.raises(ValueError, match="IN has no wire on poly"):
        drawn_wiring(labelled_metal3(tmp_path, "IN"), RgcTia.name, "IN")


def test_net_without_label_fails(tmp_path):
    with pytest.raises(ValueError, match="0 nets labelled IN"):
        drawn_wiring(labelled_metal3(tmp_path, "OUT"), RgcTia.name, "IN")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02 not a stream")
    with pytest.raises(LayoutCheckError, match="not readable"):
        drawn_wiring(path, RgcTia.name, "IN")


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
