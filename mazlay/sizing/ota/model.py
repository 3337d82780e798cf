import math
from dataclasses import dataclass

import numpy as np

from ...sky130.xhigh_po import string_resistance
from ..gmid import Point, Table
from ..numeric import ModelError, root
from ..specification import Corner
from .record import OtaSizing

COMMON_MODE = 0.9
LOAD_CAPACITANCE = 5e-12
FREQUENCIES = np.logspace(1, 10, 361)

# the figures that predict() gives, by the specification's names
PREDICTED = ("diff.dc_gain", "diff.ugf", "diff.pm")


class HeadroomError(ModelError):
    pass


@dataclass(frozen=True)
class Device:
    """A part's device on one side at its bias: its current, its terminal voltages and its small-signal values."""

    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float

    @property
    def saturation(self) -> float:
        """2 ID / gm, the drain voltage that the device needs to stay saturated."""
        return 2 * self.current / self.gm


def _width(pair) -> float:
    """Gate width of one side of a pair."""
    return pair.units * pair.w


def _device(table: Table, length: float, width: float, vgs: float, vds: float, vsb: float) -> Device:
    point = table.point(length, vgs, vds, vsb)
    return _scaled(point, width)


def _scaled(point: Point, width: float) -> Device:
    sized = point.scaled(width)
    return Device(sized.id, point.vgs, point.vds, point.vsb, sized.gm, sized.gds, sized.cgg, sized.cgd, sized.cdg)


def _at_current(table: Table, length: float, width: float, current: float, vds: float, vsb: float) -> Device:
    return _scaled(table.at_current_density(length, current / width, vds, vsb), width)


def diode(table: Table, length: float, width: float, current: float) -> Device:
    """A diode-connected device, whose drain sits at its gate."""
    vds = 0.6
    for _ in range(4):
        device = _at_current(table, length, width, current, vds, 0.0)
        vds = device.vgs
    return device


@dataclass(frozen=True)
class OperatingPoint:
    """The OTA's bias at one corner with both outputs at VCM, every device taken from the gm/ID tables."""

    corner: Corner
    vdd: float
    reference: Device
    tail: Device
    pair: Device
    loads: Device
    drive: Device
    sink: Device
    error_tail: Device
    error: Device
    error_load: Device
    v_bias: float
    v_tail: float
    v_first: float
    v_error_tail: float
    v_control: float
    bias_current: float

    @property
    def tail_margin(self) -> float:
        """How far the input pair's tail sits above the drain voltage that keeps it saturated."""
        return self.v_tail - self.tail.saturation

    @property
    def error_tail_margin(self) -> float:
        return self.v_error_tail - self.error_tail.saturation

    @property
    def supply_current(self) -> float:
        return self.bias_current + self.tail.current + self.error_tail.current + 2 * self.sink.current


def _tail_and_pair(nfet: Table, sizing: OtaSizing, v_bias: float, tail_units: int, pair, v_drain, what: str):
    """The tail node at which the tail's current flows through the pair with its gates at VCM."""
    bias = sizing.bias
    tail_width = tail_units * bias.w

    def tail(v_tail: float) -> Device:
        return _device(nfet, bias.l, tail_width, v_bias, v_tail, 0.0)

    def side(v_tail: float) -> Device:
        return _at_current(nfet, pair.l, _width(pair), tail(v_tail).current / 2, max(v_drain(v_tail) - v_tail, 0.05), v_tail)

    def surplus(v_tail: float) -> float:
        return COMMON_MODE - v_tail - side(v_tail).vgs

    v_tail = root(surplus, 0.02, COMMON_MODE - 0.2, what)
    return v_tail, tail(v_tail), side(v_tail)


def operating_point(sizing: OtaSizing, corner: Corner, tables, sink_current: float) -> OperatingPoint:
    """The bias at the corner, with one sink's current as ngspice gives it for the sinks' own cells."""
    nfet = tables("nfet_01v8", corner.process, corner.temperature)
    pfet = tables("pfet_01v8", corner.process, corner.temperature)
    vdd = corner.vdd
    bias = sizing.bias
    reference_units, tail_units, error_units = bias.units

    reference = diode(nfet, bias.l, reference_units * bias.w, sizing.bias_current)
    v_bias = reference.vgs

    sink = _at_current(nfet, sizing.sink.l, _width(sizing.sink), sink_current, COMMON_MODE, 0.0)
    drive = _at_current(pfet, sizing.drive.l, _width(sizing.drive), sink.current, vdd - COMMON_MODE, 0.0)
    v_first = vdd - drive.vgs

    v_tail, tail, pair = _tail_and_pair(nfet, sizing, v_bias, tail_units, sizing.pair, lambda v: v_first, "tail voltage that balances the input pair")
    loads = _at_current(pfet, sizing.loads.l, _width(sizing.loads), pair.current, vdd - v_first, 0.0)
    v_control = vdd - loads.vgs

    error_load = diode(pfet, sizing.error_load.l, _width(sizing.error_load), 0.5 * sizing.error_current)
    v_error_tail, error_tail, error = _tail_and_pair(
        nfet, sizing, v_bias, error_units, sizing.error, lambda v: vdd - error_load.vgs, "tail voltage that balances the error amplifier",
    )
    error_load = diode(pfet, sizing.error_load.l, _width(sizing.error_load), error.current)
    return OperatingPoint(
        corner, vdd, reference, tail, pair, loads, drive, sink, error_tail, error, error_load,
        v_bias, v_tail, v_first, v_error_tail, v_control, sizing.bias_current,
    )


def passive_corner(corner: Corner) -> str:
    """The resistor corner, which the locked corners move together with the capacitor corner."""
    return corner.resistor


def loop_gain(sizing: OtaSizing, point: OperatingPoint, frequencies: np.ndarray = FREQUENCIES, drift: bool = False) -> np.ndarray:
    """The differential half circuit's loop gain with unity feedback, broken at the input gate.

    X is the first-stage output, Z the node between the nulling string and
    the Miller capacitor, and O the output. The input gate of the other side
    loads O, and each gate-drain capacitance joins its two nodes. Each gate
    drives its drain through gm and its transcapacitance cdg. The input
    pair's fT is only a few times the crossover, so the intrinsic part of
    its cdg makes its current lag there by several degrees. With `drift`
    the strings drift with temperature as the kit's card says.
    """
    passives = passive_corner(point.corner)
    temperature = point.corner.temperature
    nulling = string_resistance(sizing.nulling.width, sizing.nulling.length, sizing.nulling.segments, corner=passives, temperature=temperature, drift=drift)
    sense = string_resistance(sizing.sense.width, sizing.sense.length, sizing.sense.segments, corner=passives, temperature=temperature, drift=drift)
    miller = sizing.miller.capacitance(passives)[0]
    pair, loads, drive, sink = point.pair, point.loads, point.drive, point.sink

    g1 = pair.gds + loads.gds
    g2 = drive.gds + sink.gds + 1 / sense
    c1 = (drive.cgg - drive.cgd) + loads.cgd
    # the sense tap is quiet for a differential signal, so each bypass loads its output to ground
    c2 = LOAD_CAPACITANCE + sink.cgd + pair.cgg + sizing.bypass.capacitance(passives)[0]
    s = 2j * math.pi * np.asarray(frequencies)
    zero = np.zeros_like(s)
    conductance = np.full_like(s, 1 / nulling)
    matrix = np.stack([
        np.stack([g1 + s * (c1 + drive.cgd + pair.cgd) + conductance, -conductance, -s * drive.cgd], axis=-1),
        np.stack([-conductance, conductance + s * miller, -s * miller], axis=-1),
        np.stack([drive.gm + s * drive.cdg, -s * miller, g2 + s * (c2 + miller + drive.cgd)], axis=-1),
    ], axis=-2)
    source = np.stack([-pair.gm - s * pair.cdg, zero, zero], axis=-1)
    return np.linalg.solve(matrix, source[..., None])[..., 2, 0]


@dataclass(frozen=True)
class Prediction:
    """One corner's figures with the strings as ngspice simulates them, and with their drift as the kit's card says."""

    corner: Corner
    point: OperatingPoint
    figures: dict[str, float]
    drifted: dict[str, float]
    sense_ratio: float


def biased(sizing: OtaSizing, corners: list[Corner], tables, sink_currents: dict) -> list[OperatingPoint]:
    """The bias at every corner; a tail of either pair out of saturation at any corner refuses the sizing.

    `sink_currents` holds one sink's current by corner, bias and sink name,
    as mirror.sink_currents gives it.
    """
    points, short = [], []
    for corner in corners:
        key = (corner.name, sizing.bias.name, sizing.sink.name)
        if key not in sink_currents:
            raise ModelError(f"no sink current of {sizing.sink.name} beside {sizing.bias.name} at {corner.name}")
        try:
            point = operating_point(sizing, corner, tables, sink_currents[key])
        except ModelError as error:
            raise HeadroomError(f"{sizing.pair.name} at {corner.name}: {error}") from None
        points.append(point)
        for label, margin in (("the input pair's", point.tail_margin), ("the error amplifier's", point.error_tail_margin)):
            if margin <= 0:
                short.append(f"{label} at {corner.name} by {-margin * 1e3:.1f} mV")
    if short:
        raise HeadroomError(f"{sizing.pair.name} leaves a tail out of saturation: {', '.join(short)}")
    return points


def check_headroom(sizing: OtaSizing, corners: list[Corner], tables, sink_currents: dict) -> dict[str, float]:
    """The input pair's tail margin at every corner, refusing the sizing as biased() does."""
    return {point.corner.name: point.tail_margin for point in biased(sizing, corners, tables, sink_currents)}
