import math
from pathlib import Path

from ...sky130.xhigh_po import string_resistance
from ..specification import Corner, Requirement, supply_vdd, worst
from .bias import operating_point, predict
from .search import Search, r1_window

REPORT = Path("views") / "rgc_tia.sizing.txt"


def _limit(row: Requirement) -> str:
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    return f"<= {row.maximum:g}"


def report(found: Search, tables, corners: list[Corner], rows: list[Requirement]) -> str:
    chosen = found.best
    sizing = chosen.sizing
    typical = next(prediction for prediction in chosen.predictions if prediction.corner.process == "tt")
    point = typical.point
    lines = [f"rgc_tia sized from the gm/ID tables, {found.tried} candidates tried, {len(found.refused)} refused", ""]

    lines.append(f"{'part':6} {'cell':34} {'W um':>7} {'L um':>6} {'fingers':>7} {'ID uA':>7} {'gm/ID':>6}")
    for part, cell, device in (("M1", sizing.m1, point.m1), ("M2", sizing.m2, point.m2), ("M3", sizing.mirror, point.m3), ("M4", sizing.mirror, point.m4)):
        lines.append(f"{part:6} {cell.name:34} {cell.w:7.2f} {cell.l:6.2f} {cell.fingers:7d} {device.current * 1e6:7.2f} {device.gm / device.current:6.2f}")
    for part, string in (("R1", sizing.r1), ("R2", sizing.r2)):
        value = string_resistance(string.width, string.length, string.segments)
        lines.append(f"{part:6} {string.name:34} {value / 1e3:7.2f} kΩ nominal, {string.segments} segments of {string.length:g} um")
    lines.append(f"bias {sizing.bias_current * 1e6:g} µA, M2 {sizing.m2_current * 1e6:.1f} µA at the typical corner, set at {chosen.m2_corner}")
    lines.append(f"V(IN) {point.v_in:.3f} V, M1 gate {point.v_gate:.3f} V, OUT {point.v_out:.3f} V, Gm {point.model().Gm * 1e3:.3f} mS at the typical corner")
    lines.append("")

    names = [prediction.corner.name for prediction in chosen.predictions]
    lines.append("predicted rows, resistors as ngspice simulates them")
    lines.append(f"{'row':18} {'limit':>8} " + " ".join(f"{name:>12}" for name in names) + "  worst")
    for row in rows:
        if row.samples:
            value = typical.figures[row.figure]
            lines.append(f"{row.name:18} {_limit(row):>8} {value:12.2f}  typical corner only; the model has no mismatch term")
            continue
        values = {prediction.corner.name: prediction.figures[row.figure] for prediction in chosen.predictions}
        marks = " ".join(f"{values[name]:11.2f}{' ' if row.holds(values[name]) else '!'}" for name in names)
        lines.append(f"{row.name:18} {_limit(row):>8} {marks}  {worst(values, row)}")
    models = [prediction.point.model() for prediction in chosen.predictions]
    for label, values in (
        ("input pole MHz", [model.input_pole() / 1e6 for model in models]),
        ("output pole MHz", [model.output_pole() / 1e6 for model in models]),
        ("M2 current µA", [prediction.point.m2.current * 1e6 for prediction in chosen.predictions]),
    ):
        lines.append(f"{label:27} " + " ".join(f"{value:11.2f} " for value in values).rstrip())
    lines.append("area               <= 2500  not predicted; it is measured on the layout")
    lines.append("! marks a value outside its limit")
    lines.append("")

    supply = supply_vdd(rows)
    drifted = {corner.name: operating_point(sizing, corner, tables, vdd=supply, drift=True) for corner in corners}
    lines.append(f"supply current at {supply} V with the card's drift of R1 and R2 (µA)")
    lines.append(" ".join(f"{name} {drifted[name].supply_current * 1e6:.1f}" for name in names))
    lines.append("")

    lines.append("R1 window, nominal value at the typical corner")
    for drift, words in ((False, "as ngspice simulates it"), (True, "with the card's drift of the body")):
        predictions = chosen.predictions if not drift else [predict(sizing, corner, tables, supply, drift=True) for corner in corners]
        window = r1_window(sizing, predictions, rows, drift)
        state = "empty" if window.empty else "open"
        lines.append(
            f"{words:34} {window.least / 1e3:6.2f} kΩ ({window.gain_corner}) to {window.greatest / 1e3:6.2f} kΩ ({window.bandwidth_corner}), {state}"
        )
    lines.append("")

    terms = point.model().noise_terms()
    lines.append("noise terms at the typical corner and 5 MHz (pA/√Hz)")
    lines.append(" ".join(f"{name} {math.sqrt(value) * 1e12:.2f}" for name, value in terms.items()))
    return "\n".join(lines) + "\n"


def report_file(text: str) -> str:
    return "# written by python -m mazlay size --write from the gm/ID tables\n" + text
