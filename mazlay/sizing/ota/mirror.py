from pathlib import Path

from ... import ngspice
from ...primitives import DiffPair, Mirror
from ..numeric import ModelError
from ..specification import Corner

# the first-stage tails' drains and the outputs at VCM, as in the benches
TAIL_NODE = 0.25
OUTPUT = 0.9


def _label(bias: Mirror, sink: DiffPair) -> str:
    return f"{bias.name}__{sink.name}"


def sink_deck(biases: list[Mirror], sinks: list[DiffPair], corner: Corner, bias_current: float) -> str:
    """Each bias mirror fed with the bias current, and every sink pair beside it with its gates on the reference and its drains at VCM."""
    lines = [
        f"second-stage sinks against their reference at {corner.name}",
        ngspice.model_lines(corner.process, corner.resistor),
        f".temp {corner.temperature:g}",
        f"VTAIL tail 0 {TAIL_NODE:g}",
        f"VOUTPUT output 0 {OUTPUT:g}",
    ]
    for part in [*biases, *sinks]:
        lines.append(part.subckt().rstrip("\n"))
    measures = []
    for index, bias in enumerate(biases):
        lines += [f"IREFERENCE{index} 0 reference{index} {bias_current:g}", f"XBIAS{index} reference{index} tail tail 0 0 {bias.name}"]
        for number, sink in enumerate(sinks):
            sense = f"VSENSE{index}_{number}"
            lines += [f"{sense} output drain{index}_{number} 0", f"XSINK{index}_{number} drain{index}_{number} drain{index}_{number} reference{index} reference{index} 0 0 {sink.name}"]
            measures += [f"let {_label(bias, sink)} = i({sense.lower()}) / 2", f"print {_label(bias, sink)}"]
    return "\n".join([*lines, ".control", "op", *measures, ".endc", ".end"]) + "\n"


def sink_currents(biases: list[Mirror], sinks: list[DiffPair], corners: list[Corner], bias_current: float, folder) -> dict[tuple[str, str, str], float]:
    """One side's current of every sink pair with every bias mirror at every corner, by corner, bias and sink name.

    The gm/ID tables are swept at 2 um fingers, and a finger of another
    width carries another current at the same VGS, so a mirror whose
    branches differ in finger width and length is read from an ngspice
    operating point of its own cells instead.
    """
    found = {}
    for corner in corners:
        figures = ngspice.run(sink_deck(biases, sinks, corner, bias_current), Path(folder) / corner.name)
        for bias in biases:
            for sink in sinks:
                label = _label(bias, sink).lower()
                if label not in figures:
                    raise ModelError(f"the sink run at {corner.name} printed no current for {sink.name} beside {bias.name}")
                current = figures[label]
                if not isinstance(current, float) or not current > 0:
                    raise ModelError(f"the sink run at {corner.name} gave {sink.name} beside {bias.name} a current of {current!r}")
                found[(corner.name, bias.name, sink.name)] = current
    return found
