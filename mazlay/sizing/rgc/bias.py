from dataclasses import dataclass

from ...sky130.xhigh_po import string_resistance
from ..numeric import root
from ..specification import Corner
from .models import LOAD_CAPACITANCE, NOISE_FREQUENCY, SOURCE_CAPACITANCE, Device, SizingModel, small_signal_figures

# the figures that predict() gives, by the specification's names
PREDICTED = ("ac.zt_10k", "ac.bw_3db", "noise.in_5meg", "supply.idd")


@dataclass(frozen=True)
class OperatingPoint:
    """The TIA's bias at one corner and supply, with each device's small-signal values."""

    corner: Corner
    vdd: float
    v_in: float
    v_gate: float
    v_out: float
    v_bias: float
    m1: Device
    m2: Device
    m3: Device
    m4: Device
    R1: float
    R2: float
    bias_current: float

    @property
    def supply_current(self) -> float:
        return self.bias_current + self.m1.current + self.m2.current

    def model(self) -> SizingModel:
        return SizingModel(
            self.m1, self.m2, self.m3, self.m4, self.R1, self.R2,
            SOURCE_CAPACITANCE, LOAD_CAPACITANCE, self.corner.kelvin, NOISE_FREQUENCY,
        )

    def nodeset(self, r1_segments: int, r2_segments: int) -> str:
        """`.nodeset` lines at this point for a deck that names its nets after the TIA's ports and the TIA XDUT.

        IN and IBIAS are held at their distance from VSS, and M1's gate and
        OUT at their drop below the deck's supply parameter. The junctions of
        R1 and R2 are spread evenly over each string's drop. The lines steer
        only a deck at this point's own corner. From the typical corner's
        lines, Newton at ss, -40 C and 1.62 V can run away in a string.
        """
        lines = [
            f".nodeset v(in)={self.v_in:.3f} v(ibias)={self.v_bias:.3f}",
            f".nodeset v(xdut.g1)={{vdd-{self.vdd - self.v_gate:.3f}}} v(out)={{vdd-{self.vdd - self.v_out:.3f}}}",
        ]
        for label, segments, low in (("xr1", r1_segments, self.v_out), ("xr2", r2_segments, self.v_gate)):
            drop = self.vdd - low
            junctions = [f"v(xdut.{label}.t{index})={{vdd-{drop * index / segments:.4f}}}" for index in range(1, segments)]
            if junctions:
                lines.append(".nodeset " + " ".join(junctions))
        return "\n".join(lines) + "\n"


def _device(table, row, vgs: float, vds: float, vsb: float) -> Device:
    sized = table.point(row.l, vgs, vds, vsb).scaled(row.w)
    return Device(sized.gm, sized.gmb, sized.gds, sized.cgg, sized.cgd, sized.noise, sized.id)


def _current(table, row, vgs: float, vds: float, vsb: float) -> float:
    if vgs <= 0 or vds <= 0:
        return 0.0
    return table.point(row.l, vgs, vds, vsb).id * row.w


def resistances(sizing, corner: Corner, drift: bool = False) -> tuple[float, float]:
    """R1 and R2 at the corner, as ngspice simulates them, or with the body's drift that ngspice leaves out."""
    return tuple(
        string_resistance(string.width, string.length, string.segments, corner=corner.resistor, temperature=corner.temperature, drift=drift)
        for string in (sizing.r1, sizing.r2)
    )


def operating_point(sizing, corner: Corner, tables, vdd: float | None = None, drift: bool = False) -> OperatingPoint:
    """Solve the bias of a sizing record from the tables.

    M4 carries the reference and M3 mirrors it into IN. For a trial V(IN),
    M2 and R2 set M1's gate, and V(IN) is found where M1 takes exactly M3's
    current. M1's source sits at V(IN), so it is looked up at VSB = V(IN).
    """
    vdd = corner.vdd if vdd is None else vdd
    table = tables(corner.process, corner.temperature)
    R1, R2 = resistances(sizing, corner, drift)
    mirror, m1, m2 = sizing.mirror, sizing.m1, sizing.m2
    top = min(vdd, table.vgs_max)

    v_bias = root(lambda v: _current(table, mirror, v, v, 0.0) - sizing.bias_current, 0.0, top, "M4 gate voltage that carries the reference")

    def gate(v_in: float) -> float:
        return root(lambda v: _current(table, m2, v_in, v, 0.0) - (vdd - v) / R2, 0.0, vdd, "M1 gate voltage")

    def surplus(v_in: float) -> float:
        sink = _current(table, mirror, v_bias, v_in, 0.0)
        v_out = vdd - sink * R1
        return _current(table, m1, gate(v_in) - v_in, v_out - v_in, v_in) - sink

    v_in = root(surplus, 0.0, table.vsb_max, "input voltage at which M1 takes M3's current")
    v_gate = gate(v_in)
    m3 = _device(table, mirror, v_bias, v_in, 0.0)
    v_out = vdd - m3.current * R1
    return OperatingPoint(
        corner=corner, vdd=vdd, v_in=v_in, v_gate=v_gate, v_out=v_out, v_bias=v_bias,
        m1=_device(table, m1, v_gate - v_in, v_out - v_in, v_in),
        m2=_device(table, m2, v_in, v_gate, 0.0),
        m3=m3,
        m4=_device(table, mirror, v_bias, v_bias, 0.0),
        R1=R1, R2=R2, bias_current=sizing.bias_current,
    )


@dataclass(frozen=True)
class Prediction:
    """The figures that the sizing model predicts at one corner, in the specification's units."""

    corner: Corner
    point: OperatingPoint
    supply_point: OperatingPoint
    figures: dict


def predict(sizing, corner: Corner, tables, supply_vdd: float, drift: bool = False) -> Prediction:
    point = operating_point(sizing, corner, tables, drift=drift)
    supply_point = operating_point(sizing, corner, tables, vdd=supply_vdd, drift=drift)
    figures = small_signal_figures(point.model()) | {"supply.idd": supply_point.supply_current * 1e6}
    return Prediction(corner, point, supply_point, figures)
