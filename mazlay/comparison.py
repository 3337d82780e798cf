import math
from dataclasses import dataclass
from pathlib import Path

from .blocks import RgcTia
from .operating import RESOLUTION, OperatingPointError, read_excess
from .sizing.numeric import ModelError
from .sizing.rgc.bias import operating_point
from .sizing.rgc.models import (
    GAIN_FREQUENCY, LOAD_CAPACITANCE, NOISE_FREQUENCY, SOURCE_CAPACITANCE, ThesisModel, small_signal_figures,
)
from .sizing.rgc.record import RgcSizing
from .sizing.specification import Corner
from .sky130.xhigh_po import body_fraction

PAIR = Path(__file__).resolve().parents[1] / "benches" / "common" / "noise_pair.sp"
INSTANCE = "msky130_fd_pr__nfet_01v8"
TERMS = ("R1", "M1", "M2", "R2", "M3", "M4")

# the junctions' leakage is nanoamperes against tens of microamperes
BALANCE = 0.01

# the noise-only pairs start at 1 Mohm, so a pair that alterparam missed
# reads far too quiet, and the deck prints both values for a check
DECK = """rgc_tia at the typical corner against the sizing models
{library}
.include "{schematic}"
.include "{pair}"
.temp {temperature}
.param r1_value=1meg r2_value=1meg vdd={vdd}
VDD vdd 0 {vdd}
IBIAS vdd ibias dc {bias}
IIN 0 in dc 0 ac 1
CIN in 0 {source}
COUT out 0 {load}
XDUT vdd 0 in out ibias rgc_tia
XPAIR1 vdd out noise_pair resistance={{r1_value}} fraction={r1_fraction:.6f}
XPAIR2 vdd xdut.g1 noise_pair resistance={{r2_value}} fraction={r2_fraction:.6f}
* start from the model's operating point, since the res_xhigh_po card lets ngspice settle on false solutions
{nodeset}
.control
set num_threads=1
set numdgt=8
op
let m1_current = {m1_current}
let m2_current = {m2_current}
let r1_measured = (v(vdd) - v(out)) / m1_current
let r2_measured = (v(vdd) - v(xdut.g1)) / m2_current
alterparam r1_value = $&r1_measured
alterparam r2_value = $&r2_measured
reset
op
print all > operating.txt
let m1_current = {m1_current}
let m2_current = {m2_current}
let branches_ua = ({bias} + m1_current + m2_current) * 1e6
let r1_ohm = (v(vdd) - v(out)) / m1_current
let r2_ohm = (v(vdd) - v(xdut.g1)) / m2_current
let pair1_ohm = @r.xpair1.rthermal[resistance] * {r1_fraction:.6f}
let pair2_ohm = @r.xpair2.rthermal[resistance] * {r2_fraction:.6f}
let v_in = v(in)
let v_gate = v(xdut.g1)
let v_out = v(out)
let supply_ua = -i(vdd) * 1e6
print r1_ohm r2_ohm pair1_ohm pair2_ohm v_in v_gate v_out supply_ua branches_ua
ac dec 100 1k 1g
meas ac zt_10k find vdb(out) at={gain_frequency}
let edge = zt_10k - 3
meas ac bw_hz when vdb(out)=edge fall=1
meas ac zt_5meg find vm(out) at={noise_frequency}
print zt_10k bw_hz zt_5meg
noise v(out) IIN lin 1 {noise_frequency} {noise_frequency} 1
print inoise_spectrum onoise_spectrum
print all
.endc
.end
"""


@dataclass(frozen=True)
class Comparison:
    """ngspice, the sizing model and the thesis model on one sizing at the typical corner."""

    simulated: dict
    sizing_model: dict
    thesis_model: dict


def _finger_sum(part: str, fingers: int) -> str:
    # the fingers are equal and share every terminal, and ngspice refuses a long sum of device values
    return f"{fingers} * @m.xdut.{part}.x0.{INSTANCE}[id]"


def deck(sizing: RgcSizing, corner: Corner, schematic: Path, library: str, nodeset: str) -> str:
    return DECK.format(
        library=library, schematic=schematic, pair=PAIR, nodeset=nodeset, temperature=corner.temperature, vdd=corner.vdd,
        bias=sizing.bias_current, source=SOURCE_CAPACITANCE, load=LOAD_CAPACITANCE,
        r1_fraction=body_fraction(sizing.r1.width, sizing.r1.length),
        r2_fraction=body_fraction(sizing.r2.width, sizing.r2.length),
        m1_current=_finger_sum("xm1", sizing.m1.fingers), m2_current=_finger_sum("xm2", sizing.m2.fingers),
        gain_frequency=GAIN_FREQUENCY, noise_frequency=NOISE_FREQUENCY,
    )


def _term(vector: str) -> str | None:
    """The model term that an ngspice noise vector belongs to, for each device's total only.

    ngspice names a transistor's total onoise.m.PATH and a resistor's
    onoise_r.PATH, and gives their parts further suffixes.
    """
    if vector.startswith("onoise.m."):
        name = vector.removeprefix("onoise.m.")
        if not name.endswith(INSTANCE):
            return None
        for prefix, term in (("xdut.xm1.", "M1"), ("xdut.xm2.", "M2"), ("xdut.xm34.xout_", "M3"), ("xdut.xm34.xref_", "M4")):
            if name.startswith(prefix):
                return term
        return None
    if vector.startswith("onoise_r.") and not vector.endswith(("_thermal", "_1overf")):
        name = vector.removeprefix("onoise_r.")
        for prefixes, term in ((("xdut.xr1.", "xpair1."), "R1"), (("xdut.xr2.", "xpair2."), "R2")):
            if name.startswith(prefixes):
                return term
    return None


def simulated_terms(values: dict) -> dict:
    """Each term of the simulated input noise in A^2/Hz, from the devices' output noise over |Zt| at 5 MHz."""
    gain = values["zt_5meg"]
    terms = dict.fromkeys(TERMS, 0.0)
    for name, value in values.items():
        if term := _term(name):
            terms[term] += (value / gain) ** 2
    missing = [term for term, value in terms.items() if value == 0]
    if missing:
        raise ModelError(f"ngspice printed no noise for {', '.join(missing)}")
    return terms


def check_operating_point(path: Path, vdd: float, supply: float, branches: float) -> None:
    """Refuse a false ngspice solution: a node outside the rails, or supply current that the devices' channels do not carry."""
    try:
        excess = read_excess(path, 0.0, vdd)
    except OperatingPointError as error:
        raise ModelError(str(error)) from None
    if excess > RESOLUTION:
        raise ModelError(f"ngspice settled on a false solution with a node {excess:.3g} V outside the rails")
    if not abs(supply / branches - 1) <= BALANCE:
        raise ModelError(
            f"ngspice settled on a false solution drawing {supply:.4g} µA where the bias and the channels of M1 and M2 carry {branches:.4g} µA"
        )


def compare(sizing: RgcSizing, corner: Corner, tables, folder: Path, library: str, run) -> Comparison:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = RgcTia(sizing).write_schematic(folder).resolve()
    point = operating_point(sizing, corner, tables)
    values = run(deck(sizing, corner, schematic, library, point.nodeset(sizing.r1.segments, sizing.r2.segments)), folder)
    for name in ("r1_ohm", "pair1_ohm", "r2_ohm", "pair2_ohm", "supply_ua", "branches_ua"):
        if name not in values:
            raise ModelError(f"ngspice printed no {name}")
    check_operating_point(folder / "operating.txt", corner.vdd, values["supply_ua"], values["branches_ua"])
    for string, pair in (("r1_ohm", "pair1_ohm"), ("r2_ohm", "pair2_ohm")):
        if abs(values[pair] / values[string] - 1) > 1e-3:
            raise ModelError(f"the noise-only pair holds {values[pair]:.1f} ohm against the string's {values[string]:.1f} ohm")
    terms = simulated_terms(values)
    simulated = {
        "ac.zt_10k": values["zt_10k"], "ac.bw_3db": values["bw_hz"] / 1e6,
        "noise.in_5meg": values["inoise_spectrum"] * 1e12, "terms": terms,
        "R1": values["r1_ohm"], "R2": values["r2_ohm"], "V(IN)": values["v_in"], "V(G1)": values["v_gate"],
        "V(OUT)": values["v_out"], "supply": values["supply_ua"],
    }

    predicted = small_signal_figures(point.model()) | {
        "R1": point.R1, "R2": point.R2, "V(IN)": point.v_in, "V(G1)": point.v_gate, "V(OUT)": point.v_out,
        "supply": point.supply_current * 1e6,
    }

    thesis = ThesisModel(
        gm1=point.m1.gm, ro1=1 / point.m1.gds, gm2=point.m2.gm, ro2=1 / point.m2.gds, gm3=point.m3.gm,
        R1=point.R1, R2=point.R2, C_IN=SOURCE_CAPACITANCE, C_OUT=LOAD_CAPACITANCE, T=corner.kelvin,
    )
    return Comparison(simulated, predicted, small_signal_figures(thesis))


def table(comparison: Comparison) -> str:
    simulated, predicted, written = comparison.simulated, comparison.sizing_model, comparison.thesis_model
    lines = [f"{'figure':22} {'ngspice':>10} {'sizing model':>13} {'ratio':>7} {'thesis':>10} {'ratio':>7}"]
    for name, unit in (("ac.zt_10k", "dBΩ"), ("ac.bw_3db", "MHz"), ("noise.in_5meg", "pA/√Hz")):
        lines.append(
            f"{name + ' (' + unit + ')':22} {simulated[name]:10.3f} {predicted[name]:13.3f} {_ratio(predicted[name], simulated[name], unit)}"
            f" {written[name]:10.3f} {_ratio(written[name], simulated[name], unit)}"
        )
    for term in TERMS:
        value = math.sqrt(simulated["terms"][term]) * 1e12
        model = math.sqrt(predicted["terms"][term]) * 1e12
        thesis = written["terms"].get(term)
        thesis_text = f"{math.sqrt(thesis) * 1e12:10.3f} {_ratio(math.sqrt(thesis) * 1e12, value, '')}" if thesis is not None else f"{'not in A.38':>18}"
        lines.append(f"{term + ' (pA/√Hz)':22} {value:10.3f} {model:13.3f} {_ratio(model, value, '')} {thesis_text}")
    for name in ("R1", "R2", "V(IN)", "V(G1)", "V(OUT)", "supply"):
        lines.append(f"{name:22} {simulated[name]:10.4g} {predicted[name]:13.4g} {_ratio(predicted[name], simulated[name], '')}")
    return "\n".join(lines) + "\n"


def _ratio(value: float, reference: float, unit: str) -> str:
    if unit.startswith("dB"):
        return f"{value - reference:+6.2f}dB"
    return f"{value / reference:7.3f}"
