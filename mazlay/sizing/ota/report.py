import math
from pathlib import Path

from ...sky130.xhigh_po import string_resistance
from ..specification import Corner, Requirement, worst
from .model import OperatingPoint
from .search import Search

REPORT = Path("views") / "fd_ota.sizing.txt"


def _limit(row: Requirement) -> str:
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    return f"<= {row.maximum:g}"


def least_margin(margins: dict[str, float]) -> str:
    """The corner of least margin."""
    if not margins:
        raise ValueError("no margin to choose from")
    return min(margins, key=margins.get)


def _devices(point: OperatingPoint, sizing) -> list[tuple[str, object, float, object]]:
    """Each device's label, cell, gate width and bias; a mirror's width is its branch's, a pair's one side's."""
    bias = sizing.bias
    return [
        ("reference", bias, bias.w * bias.units[0], point.reference),
        ("tail", bias, bias.w * bias.units[1], point.tail),
        ("pair", sizing.pair, sizing.pair.w * sizing.pair.units, point.pair),
        ("loads", sizing.loads, sizing.loads.w * sizing.loads.units, point.loads),
        ("drive", sizing.drive, sizing.drive.w * sizing.drive.units, point.drive),
        ("sink", sizing.sink, sizing.sink.w * sizing.sink.units, point.sink),
        ("error tail", bias, bias.w * bias.units[2], point.error_tail),
        ("error", sizing.error, sizing.error.w * sizing.error.units, point.error),
        ("error load", sizing.error_load, sizing.error_load.w * sizing.error_load.units, point.error_load),
    ]


def report(found: Search, corners: list[Corner], rows: list[Requirement]) -> str:
    chosen = found.best
    sizing = chosen.sizing
    names = [prediction.corner.name for prediction in chosen.predictions]
    points = {prediction.corner.name: prediction.point for prediction in chosen.predictions}
    typical = next(prediction.point for prediction in chosen.predictions if prediction.corner.process == "tt")
    lines = [
        f"fd_ota sized from the gm/ID tables, {found.tried} candidates tried, {len(found.refused)} refused",
        "the sinks' current at every corner from an ngspice operating point of the bias mirror and the sinks alone",
        "",
    ]

    lines.append("every device at the typical corner, one side of each pair and the whole of each mirror branch")
    lines.append(f"{'part':11} {'cell':36} {'W um':>7} {'L um':>5} {'ID uA':>8} {'gm/ID':>6} {'VGS V':>6} {'VDS V':>6} {'VSB V':>6}")
    for label, cell, width, device in _devices(typical, sizing):
        lines.append(
            f"{label:11} {cell.name:36} {width:7.2f} {cell.l:5.2f} {device.current * 1e6:8.2f} {device.gm / device.current:6.2f} "
            f"{device.vgs:6.3f} {device.vds:6.3f} {device.vsb:6.3f}"
        )
    nulling = string_resistance(sizing.nulling.width, sizing.nulling.length, sizing.nulling.segments)
    sense = string_resistance(sizing.sense.width, sizing.sense.length, sizing.sense.segments)
    miller = sizing.miller.capacitance()[0]
    lines.append(f"start-up   {sizing.start.name}, gates on the bias line")
    lines.append(f"Miller     {sizing.miller.name}, {miller * 1e12:.3f} pF a side from {sizing.miller.units[0]} whole units")
    lines.append(f"nulling    {sizing.nulling.name}, {nulling:.0f} ohm")
    lines.append(f"sense      {sizing.sense.name}, {sense / 1e3:.1f} kohm each")
    bypass = sizing.bypass.capacitance()[0]
    gate = typical.error.cgg
    lines.append(f"bypass     {sizing.bypass.name}, {bypass * 1e12:.3f} pF across each sense string, "
                 f"{bypass / gate:.2f} times the error amplifier's gate")
    lines.append(f"           sense node: zero {1 / (2 * math.pi * sense * bypass) / 1e6:.2f} MHz, "
                 f"pole {1 / (2 * math.pi * sense * (bypass + gate / 4)) / 1e6:.2f} MHz")
    lines.append(f"bias {sizing.bias_current * 1e6:g} uA, tail {sizing.tail_current * 1e6:g} uA and error tail {sizing.error_current * 1e6:g} uA by the mirror's units")
    lines.append("")

    lines.append("bias at every corner, both outputs at VCM (V, and uA for the currents)")
    lines.append(f"{'':27} " + " ".join(f"{name:>12}" for name in names))
    for label, values in (
        ("pair VGS", [points[name].pair.vgs for name in names]),
        ("tail node", [points[name].v_tail for name in names]),
        ("tail 2 ID / gm", [points[name].tail.saturation for name in names]),
        ("first-stage outputs", [points[name].v_first for name in names]),
        ("CMO and CMI", [points[name].v_control for name in names]),
        ("error tail node", [points[name].v_error_tail for name in names]),
    ):
        lines.append(f"{label:27} " + " ".join(f"{value:12.3f}" for value in values))
    for label, values in (
        ("tail current", [points[name].tail.current * 1e6 for name in names]),
        ("second stage, one side", [points[name].sink.current * 1e6 for name in names]),
        ("supply current", [points[name].supply_current * 1e6 for name in names]),
    ):
        lines.append(f"{label:27} " + " ".join(f"{value:12.1f}" for value in values))
    lines.append("")

    margins = {name: points[name].tail_margin * 1e3 for name in names}
    error_margins = {name: points[name].error_tail_margin * 1e3 for name in names}
    lines.append("headroom: tail node less the tail's 2 ID / gm, with the pair's body on VSS (mV)")
    lines.append(f"{'input pair':27} " + " ".join(f"{margins[name]:12.1f}" for name in names) + f"  least at {least_margin(margins)}")
    lines.append(f"{'error amplifier':27} " + " ".join(f"{error_margins[name]:12.1f}" for name in names) + f"  least at {least_margin(error_margins)}")
    lines.append("")

    lines.append("predicted rows, with unity feedback and 5 pF on each output, and again with the strings' thermal drift")
    lines.append(f"{'row':18} {'limit':>8} " + " ".join(f"{name:>12}" for name in names) + "  worst")
    for row in rows:
        if row.samples:
            lines.append(f"{row.name:18} {_limit(row):>8}  not predicted; the model has no mismatch term")
            continue
        for label, kind in ((row.name, "figures"), ("  with drift", "drifted")):
            values = {prediction.corner.name: getattr(prediction, kind)[row.figure] for prediction in chosen.predictions}
            marks = " ".join(f"{values[name]:11.2f}{' ' if row.holds(values[name]) else '!'}" for name in names)
            lines.append(f"{label:18} {_limit(row):>8} {marks}  {worst(values, row)}")
    ratios = [prediction.sense_ratio for prediction in chosen.predictions]
    lines.append(f"{'sense / output R':27} " + " ".join(f"{value:12.1f}" for value in ratios))
    lines.append("! marks a value outside its limit")
    return "\n".join(lines) + "\n"


def report_file(text: str) -> str:
    return "# written by python -m mazlay size ota --write from the gm/ID tables\n" + text
