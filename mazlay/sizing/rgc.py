import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .. import ngspice
from ..cells import from_name
from ..primitives import Mirror, ResistorString, Row
from ..primitives.resistor import LENGTH_MIN as STRING_LENGTH_MIN
from ..sky130 import KitError
from ..sky130.xhigh_po import segment_length, string_resistance
from ..units import snap
from .gmid import Table

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
THESIS_TEMPERATURE = 300.15
NOISE_FREQUENCY = 5e6
GAIN_FREQUENCY = 1e4
R1_SEGMENTS = 10
SOURCE_CAPACITANCE = 10e-12
LOAD_CAPACITANCE = 2e-12
LIMITS = Path("signoff") / "tia.limits.toml"
RECORD = Path("views") / "rgc_tia.sizing.toml"
NODESET = Path("views") / "rgc_tia.nodeset.spice"
PREDICTED = ("ac.zt_10k", "ac.bw_3db", "noise.in_5meg", "supply.idd")

# sizing choices
DEVICE = "nfet_01v8"
FINGER_WIDTH = 2.0  # the gm/ID tables' reference width, so fingers match the table
FINGER_MIN = 0.42
STRING_WIDTH = 1.41
STRING_LENGTH_LONGEST = 5.0
SEGMENTS_MAX = 16
INPUT_ESTIMATE = 0.63  # V(IN) before the bias is solved
M2_CURRENT_START = 30e-6
M2_ITERATIONS = 3
# the supply current allowed at its largest corner with R2's drift, a margin inside the 100 uA row
SUPPLY_TARGET = 90e-6

# frequency search of the bandwidth, by count
SEARCH_LOW = 1e3
SEARCH_HIGH = 1e11
SEARCH_STEPS = 400
BISECTIONS = 60
ROOT_STEPS = 100
VOLTAGE_RESOLUTION = 1e-9


class ModelError(ValueError):
    """A model was given a value that it cannot take, or found no answer."""


def parallel(first: float, second: float) -> float:
    return first * second / (first + second)


def _positive(owner: str, **values: float) -> None:
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{owner}: {name} = {value!r} is not a finite number")
        if value <= 0:
            raise ModelError(f"{owner}: {name} = {value!r} must be positive")


def _not_negative(owner: str, **values: float) -> None:
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{owner}: {name} = {value!r} is not a finite number")
        if value < 0:
            raise ModelError(f"{owner}: {name} = {value!r} must not be negative")


def two_pole(frequency: float, A: float, ro1: float, R1: float, C_IN: float, C_OUT: float, g_IN: float = 0.0) -> complex:
    """Equation A.28 of the thesis, with an optional conductance g_IN beside C_IN."""
    s = 2j * math.pi * frequency
    return A * R1 / ((A + (g_IN + s * C_IN) * (ro1 + R1)) * (s * C_OUT * R1 + 1))


def bandwidth(transimpedance, reference: float = GAIN_FREQUENCY) -> float:
    """First frequency above the reference at which the magnitude is 3 dB below its value there."""
    target = abs(transimpedance(reference)) / math.sqrt(2)
    ratio = (SEARCH_HIGH / reference) ** (1 / SEARCH_STEPS)
    low = reference
    for _ in range(SEARCH_STEPS):
        high = low * ratio
        if abs(transimpedance(high)) <= target:
            break
        low = high
    else:
        raise ModelError(f"the transimpedance stays within 3 dB of its {reference:g} Hz value up to {SEARCH_HIGH:g} Hz")
    return _geometric_bisection(lambda frequency: abs(transimpedance(frequency)) > target, low, high)


def _geometric_bisection(below, low: float, high: float) -> float:
    """The edge between low, where below holds, and high, where it does not, halved on a log scale."""
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass(frozen=True)
class ThesisModel:
    """The regulated cascode of Appendix A.2 in the thesis's symbols, as written there.

    Resistances are in ohm, conductances in siemens, capacitances in farad,
    T in kelvin. Cin is the transducer's capacitance and Cout the load.
    """

    gm1: float
    ro1: float
    gm2: float
    ro2: float
    gm3: float
    R1: float
    R2: float
    C_IN: float
    C_OUT: float
    gamma_n: float = 2 / 3
    T: float = THESIS_TEMPERATURE

    def __post_init__(self):
        _positive(
            type(self).__name__, gm1=self.gm1, ro1=self.ro1, gm2=self.gm2, ro2=self.ro2, gm3=self.gm3,
            R1=self.R1, R2=self.R2, C_IN=self.C_IN, C_OUT=self.C_OUT, gamma_n=self.gamma_n, T=self.T,
        )

    @property
    def A(self) -> float:
        """Equation A.31."""
        return 1 + self.gm1 * self.ro1 + self.gm1 * self.ro1 * self.gm2 * parallel(self.ro2, self.R2)

    @property
    def Gm(self) -> float:
        return self.gm1 + self.gm1 * self.gm2 * parallel(self.ro2, self.R2)

    def transimpedance(self, frequency: float) -> complex:
        """Equation A.28."""
        return two_pole(frequency, self.A, self.ro1, self.R1, self.C_IN, self.C_OUT)

    def magnitude_squared(self, frequency: float) -> float:
        """Equation A.30."""
        omega = 2 * math.pi * frequency
        A, R1 = self.A, self.R1
        quartic = (omega**2 * (self.ro1 + R1) * self.C_IN * R1 * self.C_OUT) ** 2
        quadratic = omega**2 * ((self.ro1 + R1) ** 2 * self.C_IN**2 + self.C_OUT**2 * R1**2 * A**2)
        return A**2 * R1**2 / (quartic + quadratic + A**2)

    def noise_terms(self, frequency: float = NOISE_FREQUENCY) -> dict[str, float]:
        """Equations A.32 to A.37, each term of the input noise current in A^2/Hz."""
        four_kt = 4 * BOLTZMANN * self.T
        inverse = 1 / self.magnitude_squared(frequency)
        referred = parallel(self.R2, self.ro2) ** 2 * (self.gm1 * self.R1) ** 2 * inverse
        return {
            "R1": four_kt * self.R1 * inverse,
            "M1": four_kt * self.gamma_n * self.gm1 * self.R1**2 * inverse,
            "M3": four_kt * self.gamma_n * self.gm3,
            "M2": four_kt * self.gamma_n * self.gm2 * referred,
            "R2": four_kt / self.R2 * referred,
        }

    def input_noise(self, frequency: float = NOISE_FREQUENCY) -> float:
        """Equation A.38, as a density in A/sqrt(Hz)."""
        return math.sqrt(sum(self.noise_terms(frequency).values()))

    def bandwidth(self) -> float:
        return bandwidth(self.transimpedance)


@dataclass(frozen=True)
class Device:
    """One transistor's small-signal values at its operating point; noise is its drain current density in A^2/Hz."""

    gm: float
    gmb: float
    gds: float
    cgg: float
    cgd: float
    noise: float
    current: float = 0.0

    def __post_init__(self):
        _positive(type(self).__name__, gm=self.gm, gds=self.gds, cgg=self.cgg, noise=self.noise)
        _not_negative(type(self).__name__, gmb=self.gmb, current=self.current)
        if not math.isfinite(self.cgd):
            raise ModelError(f"{type(self).__name__}: cgd = {self.cgd!r} is not a finite number")


@dataclass(frozen=True)
class SizingModel:
    """The loop-aware model that the sizing uses.

    It keeps the shape of equation A.28, with M1's body effect in Gm, M3's
    output conductance beside C_IN, and the devices' own capacitance added at
    IN and OUT. The noise of M2 and R2 sets
    a voltage at M1's gate, so it is referred to the input through the input
    capacitance, like M1's own noise. M4's noise reaches IN through the
    mirror. Every transistor's density, flicker included, comes from the
    gm/ID tables at the noise frequency.
    """

    m1: Device
    m2: Device
    m3: Device
    m4: Device
    R1: float
    R2: float
    source_capacitance: float
    load_capacitance: float
    temperature: float = THESIS_TEMPERATURE
    frequency: float = NOISE_FREQUENCY

    def __post_init__(self):
        _positive(
            type(self).__name__, R1=self.R1, R2=self.R2, source_capacitance=self.source_capacitance,
            load_capacitance=self.load_capacitance, temperature=self.temperature, frequency=self.frequency,
        )

    @property
    def ro1(self) -> float:
        return 1 / self.m1.gds

    @property
    def second_stage(self) -> float:
        """Gain from IN to M1's gate, gm2 (ro2 || R2)."""
        return self.m2.gm * parallel(1 / self.m2.gds, self.R2)

    @property
    def Gm(self) -> float:
        return self.m1.gm * (1 + self.second_stage) + self.m1.gmb

    @property
    def A(self) -> float:
        return 1 + self.Gm * self.ro1

    @property
    def input_capacitance(self) -> float:
        # M1's source side is taken as its cgg less cgd, and junctions are left out
        return self.source_capacitance + self.m2.cgg + self.m1.cgg - self.m1.cgd

    @property
    def output_capacitance(self) -> float:
        return self.load_capacitance + self.m1.cgd

    def transimpedance(self, frequency: float) -> complex:
        return two_pole(frequency, self.A, self.ro1, self.R1, self.input_capacitance, self.output_capacitance, self.m3.gds)

    def bandwidth(self) -> float:
        return bandwidth(self.transimpedance)

    def input_pole(self) -> float:
        return (self.A + self.m3.gds * (self.ro1 + self.R1)) / (2 * math.pi * self.input_capacitance * (self.ro1 + self.R1))

    def output_pole(self) -> float:
        return 1 / (2 * math.pi * self.output_capacitance * self.R1)

    def noise_terms(self) -> dict[str, float]:
        """Each term of the input noise current at the tables' frequency, in A^2/Hz."""
        four_kt = 4 * BOLTZMANN * self.temperature
        omega = 2 * math.pi * self.frequency
        admittance = self.m3.gds + 1j * omega * self.input_capacitance
        conductance = self.A / self.ro1
        through_input = abs(admittance / conductance) ** 2
        to_gate = (self.m1.gm * parallel(1 / self.m2.gds, self.R2)) ** 2
        mirror = abs(self.m3.gm / (self.m4.gm + 1j * omega * (self.m3.cgg + self.m4.cgg))) ** 2
        return {
            "R1": four_kt / self.R1 * abs((admittance + conductance) / conductance) ** 2,
            "M1": self.m1.noise * through_input,
            "M2": self.m2.noise * to_gate * through_input,
            "R2": four_kt / self.R2 * to_gate * through_input,
            "M3": self.m3.noise,
            "M4": self.m4.noise * mirror,
        }

    def input_noise(self) -> float:
        """Input noise current density in A/sqrt(Hz)."""
        return math.sqrt(sum(self.noise_terms().values()))


@dataclass(frozen=True)
class RgcSizing:
    """The regulated cascode's devices: M1 and M2 as rows, M3 and M4 as one mirror (M4 the reference), R1 and R2 as strings."""

    m1: Row
    m2: Row
    mirror: Mirror
    r1: ResistorString
    r2: ResistorString
    bias_current: float = 10e-6
    m2_current: float = 30e-6

    def __post_init__(self):
        owner = type(self).__name__
        for field, kind in (("m1", Row), ("m2", Row), ("mirror", Mirror), ("r1", ResistorString), ("r2", ResistorString)):
            if not isinstance(getattr(self, field), kind):
                raise ModelError(f"{owner}: {field} = {getattr(self, field)!r} is not a {kind.__name__}")
        if self.mirror.units != (1, 1):
            raise ModelError(f"{owner}: the mirror's units are {self.mirror.units}, and M3 and M4 are 1 : 1")
        if self.r1.segments != R1_SEGMENTS:
            raise ModelError(f"{owner}: R1 has {self.r1.segments} segments, not {R1_SEGMENTS}")
        _positive(owner, bias_current=self.bias_current, m2_current=self.m2_current)

    def to_toml(self) -> str:
        lines = [
            "# written by python -m mazlay size from the gm/ID tables",
            f"bias_current = {self.bias_current:.6g}",
            f"m2_current = {self.m2_current:.6g}",
        ]
        lines += [f'{field} = "{getattr(self, field).name}"' for field in ("m1", "m2", "mirror", "r1", "r2")]
        return "\n".join(lines) + "\n"

    @classmethod
    def from_toml(cls, text: str, source: str = "sizing record") -> "RgcSizing":
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise ModelError(f"{source}: {error}") from None
        fields = ("m1", "m2", "mirror", "r1", "r2", "bias_current", "m2_current")
        missing = [field for field in fields if field not in data]
        unknown = sorted(set(data) - set(fields))
        if missing or unknown:
            raise ModelError(f"{source}: missing {missing}, unknown {unknown}")
        try:
            parts = {field: from_name(data[field]) for field in fields[:5]}
        except (TypeError, ValueError) as error:
            raise ModelError(f"{source}: {error}") from None
        return cls(**parts, bias_current=data["bias_current"], m2_current=data["m2_current"])

    @classmethod
    def load(cls, path) -> "RgcSizing":
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"there is no sizing record {path}; python -m mazlay size --write makes it")
        return cls.from_toml(path.read_text(), str(path))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    resistor: str = "nominal"

    @property
    def kelvin(self) -> float:
        return self.temperature + ZERO_CELSIUS


@dataclass(frozen=True)
class Requirement:
    """A binding row of the specification whose figure the sizing model predicts."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int = 0
    vdd: float | None = None

    def margin(self, value: float) -> float:
        """Relative distance inside the limit, negative outside; dB rows count as ratios of magnitude."""
        limit = self.minimum if self.minimum is not None else self.maximum
        if self.unit.startswith("dB"):
            ratio = 10 ** ((value - limit) / 20)
        else:
            ratio = value / limit
        return ratio - 1 if self.minimum is not None else 1 / ratio - 1

    def holds(self, value: float) -> bool:
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)


def _limits(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"there is no specification {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None


def locked_corners(path=LIMITS) -> list[Corner]:
    corners = []
    for entry in _limits(path).get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "nominal")))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    if not corners:
        raise ModelError(f"{path} names no corner")
    return corners


def requirements(path=LIMITS) -> list[Requirement]:
    """The binding rows whose figures the model predicts, in the specification's order."""
    rows = []
    for entry in _limits(path).get("spec", []):
        if entry.get("stretch") or entry.get("figure") not in PREDICTED:
            continue
        rows.append(Requirement(
            entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
            entry.get("samples", 0), entry.get("at", {}).get("vdd"),
        ))
    if not rows:
        raise ModelError(f"{path} has no binding row that the sizing model predicts")
    return rows


def worst(values: dict[str, float], requirement: Requirement) -> str:
    """The corner whose value lies least inside the requirement's limit."""
    if not values:
        raise ModelError(f"no value to judge for {requirement.name}")
    return min(values, key=lambda corner: requirement.margin(values[corner]))


def largest(values: dict[str, float]) -> str:
    if not values:
        raise ModelError("no value to choose from")
    return max(values, key=values.get)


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

    def nodeset(self) -> str:
        """`.nodeset` lines for a bench that names its nets after the TIA's ports and the TIA XDUT.

        IN and IBIAS are held at their distance from VSS, and M1's gate and
        OUT at their drop below the bench's supply parameter, so that one
        set steers every corner and supply.
        """
        return (
            f".nodeset v(in)={self.v_in:.3f} v(ibias)={self.v_bias:.3f}\n"
            f".nodeset v(xdut.g1)={{vdd-{self.vdd - self.v_gate:.3f}}} v(out)={{vdd-{self.vdd - self.v_out:.3f}}}\n"
        )


def _root(function, low: float, high: float, what: str) -> float:
    """The one sign change of a monotonic function between low and high, by regula falsi in the Illinois form."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no {what} between {low:.3f} V and {high:.3f} V")
    side, previous = 0, math.inf
    for _ in range(ROOT_STEPS):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if abs(middle - previous) < VOLTAGE_RESOLUTION:
            return middle
        previous = middle
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        if f_middle == 0:
            return middle
    raise ModelError(f"the {what} did not settle to {VOLTAGE_RESOLUTION} V in {ROOT_STEPS} steps")


def _device(table, row, vgs: float, vds: float, vsb: float) -> Device:
    sized = table.point(row.l, vgs, vds, vsb).scaled(row.w)
    return Device(sized.gm, sized.gmb, sized.gds, sized.cgg, sized.cgd, sized.noise, sized.id)


def _current(table, row, vgs: float, vds: float, vsb: float) -> float:
    if vgs <= 0 or vds <= 0:
        return 0.0
    return table.point(row.l, vgs, vds, vsb).id * row.w


def resistances(sizing: RgcSizing, corner: Corner, drift: bool = False) -> tuple[float, float]:
    """R1 and R2 at the corner, as ngspice simulates them, or with the body's drift that ngspice leaves out."""
    return tuple(
        string_resistance(string.width, string.length, string.segments, corner=corner.resistor, temperature=corner.temperature, drift=drift)
        for string in (sizing.r1, sizing.r2)
    )


def operating_point(sizing: RgcSizing, corner: Corner, tables, vdd: float | None = None, drift: bool = False) -> OperatingPoint:
    """Solve the bias from the tables.

    M4 carries the reference and M3 mirrors it into IN. For a trial V(IN),
    M2 and R2 set M1's gate, and V(IN) is found where M1 takes exactly M3's
    current. M1's source sits at V(IN), so it is looked up at VSB = V(IN).
    """
    vdd = corner.vdd if vdd is None else vdd
    table = tables(corner.process, corner.temperature)
    R1, R2 = resistances(sizing, corner, drift)
    mirror, m1, m2 = sizing.mirror, sizing.m1, sizing.m2
    top = min(vdd, table.vgs_max)

    v_bias = _root(lambda v: _current(table, mirror, v, v, 0.0) - sizing.bias_current, 0.0, top, "M4 gate voltage that carries the reference")

    def gate(v_in: float) -> float:
        return _root(lambda v: _current(table, m2, v_in, v, 0.0) - (vdd - v) / R2, 0.0, vdd, "M1 gate voltage")

    def surplus(v_in: float) -> float:
        sink = _current(table, mirror, v_bias, v_in, 0.0)
        v_out = vdd - sink * R1
        return _current(table, m1, gate(v_in) - v_in, v_out - v_in, v_in) - sink

    v_in = _root(surplus, 0.0, table.vsb_max, "input voltage at which M1 takes M3's current")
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


def predict(sizing: RgcSizing, corner: Corner, tables, supply_vdd: float, drift: bool = False) -> Prediction:
    point = operating_point(sizing, corner, tables, drift=drift)
    supply_point = operating_point(sizing, corner, tables, vdd=supply_vdd, drift=drift)
    figures = small_signal_figures(point.model()) | {"supply.idd": supply_point.supply_current * 1e6}
    return Prediction(corner, point, supply_point, figures)


def gain_db(model) -> float:
    return 20 * math.log10(abs(model.transimpedance(GAIN_FREQUENCY)))


def small_signal_figures(model) -> dict:
    """The ac and noise figures of either model, in the specification's units."""
    return {
        "ac.zt_10k": gain_db(model),
        "ac.bw_3db": model.bandwidth() / 1e6,
        "noise.in_5meg": model.input_noise() * 1e12,
        "terms": model.noise_terms(),
    }


def supply_vdd(rows: list[Requirement]) -> float:
    supplies = {row.vdd for row in rows if row.figure == "supply.idd" and row.vdd is not None}
    if len(supplies) != 1:
        raise ModelError(f"the supply rows name {len(supplies)} supply voltages, not one")
    return supplies.pop()


@dataclass(frozen=True)
class Window:
    """The nominal R1 between the least value that holds the gain and the greatest that holds the bandwidth."""

    least: float
    greatest: float
    gain_corner: str
    bandwidth_corner: str

    @property
    def empty(self) -> bool:
        return self.least > self.greatest


def r1_window(sizing: RgcSizing, predictions: list[Prediction], rows: list[Requirement], drift: bool) -> Window:
    """Scale R1 alone, at each corner's bias, until the gain or the bandwidth row sits on its limit."""
    gain = next(row for row in rows if row.figure == "ac.zt_10k" and not row.samples)
    band = next(row for row in rows if row.figure == "ac.bw_3db" and not row.samples)
    nominal = string_resistance(sizing.r1.width, sizing.r1.length, sizing.r1.segments)
    least, greatest = {}, {}
    for prediction in predictions:
        corner = prediction.corner
        factor = string_resistance(sizing.r1.width, sizing.r1.length, sizing.r1.segments, corner=corner.resistor, temperature=corner.temperature, drift=drift) / nominal
        base = prediction.point.model()
        least[corner.name] = _scale_root(lambda value: gain_db(replace(base, R1=value * factor)) - gain.minimum)
        greatest[corner.name] = _scale_root(lambda value: replace(base, R1=value * factor).bandwidth() / 1e6 - band.minimum)
    gain_corner = max(least, key=least.get)
    band_corner = min(greatest, key=greatest.get)
    return Window(least[gain_corner], greatest[band_corner], gain_corner, band_corner)


def _scale_root(function, low: float = 1e3, high: float = 1e5) -> float:
    f_low, f_high = function(low), function(high)
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no R1 between {low:g} and {high:g} ohm puts the row on its limit")
    return _geometric_bisection(lambda value: (function(value) > 0) == (f_low > 0), low, high)


@dataclass(frozen=True)
class Choice:
    """The free choices of one candidate: each device's length and gm/ID at the typical corner, and R1's segment."""

    mirror_length: float
    mirror_gm_id: float
    m1_length: float
    m1_gm_id: float
    m2_length: float
    m2_gm_id: float
    r1_length: float = 0.68


@dataclass(frozen=True)
class Design:
    choice: Choice
    sizing: RgcSizing
    predictions: list
    score: float
    m2_corner: str


def _fingers(width: float, step: int, least: int) -> tuple[int, float]:
    """A finger count, a multiple of step, that keeps each finger near the tables' reference width."""
    fingers = max(least, step * round(width / (step * FINGER_WIDTH)))
    finger = max(FINGER_MIN, snap(width / fingers))
    return fingers, round(finger * fingers, 3)


def _row(width: float, length: float) -> Row:
    fingers, width = _fingers(width, 2, 4)
    return Row(DEVICE, width, length, fingers)


def _mirror(width: float, length: float) -> Mirror:
    # both branches of a 1 : 1 mirror take the same pair count, which must be even to share the centre
    fingers, width = _fingers(width, 4, 4)
    return Mirror(DEVICE, width, length, (1, 1), fingers)


def _string(resistance: float, width: float = STRING_WIDTH) -> ResistorString:
    for segments in range(1, SEGMENTS_MAX + 1):
        try:
            length = segment_length(width, resistance / segments, shortest=STRING_LENGTH_MIN, longest=STRING_LENGTH_LONGEST)
        except ValueError:
            continue
        return ResistorString(width, length, segments)
    raise ModelError(f"no string of width {width} um reaches {resistance:.0f} ohm")


def design(choice: Choice, tables, corners: list[Corner], rows: list[Requirement], bias_current: float = 10e-6) -> Design:
    """Size every device from the tables at the typical corner, then set M2's current where it is largest."""
    typical = next(corner for corner in corners if corner.process == "tt")
    table = tables(typical.process, typical.temperature)
    supply = supply_vdd(rows)

    mirror_point = table.at_gm_id(choice.mirror_length, choice.mirror_gm_id, INPUT_ESTIMATE, 0.0)
    mirror = _mirror(bias_current / mirror_point.id_w, choice.mirror_length)
    m1_point = table.at_gm_id(choice.m1_length, choice.m1_gm_id, typical.vdd - INPUT_ESTIMATE, INPUT_ESTIMATE)
    m1 = _row(bias_current / m1_point.id_w, choice.m1_length)
    r1 = ResistorString(STRING_WIDTH, choice.r1_length, R1_SEGMENTS)
    m2_point = table.at_gm_id(choice.m2_length, choice.m2_gm_id, typical.vdd - INPUT_ESTIMATE, 0.0)

    current = M2_CURRENT_START
    for _ in range(M2_ITERATIONS):
        m2 = _row(current / m2_point.id_w, choice.m2_length)
        drop = typical.vdd - m1_point.vgs - m2_point.vgs
        if drop <= 0:
            raise ModelError(f"VGS1 {m1_point.vgs:.3f} V and VGS2 {m2_point.vgs:.3f} V leave no room for R2 at {typical.vdd} V")
        sizing = RgcSizing(m1, m2, mirror, r1, _string(drop / current), bias_current, current)
        peaks = {corner.name: operating_point(sizing, corner, tables, vdd=supply, drift=True) for corner in corners}
        corner = largest({name: point.m2.current for name, point in peaks.items()})
        allowed = SUPPLY_TARGET - peaks[corner].supply_current + peaks[corner].m2.current
        current *= allowed / peaks[corner].m2.current

    predictions = [predict(sizing, corner, tables, supply) for corner in corners]
    margins = [row.margin(prediction.figures[row.figure]) for row in rows if not row.samples for prediction in predictions]
    return Design(choice, sizing, predictions, min(margins), corner)


MIRROR_CHOICES = [(length, gm_id) for length in (1.0, 2.0, 4.0) for gm_id in (4.0, 5.0, 6.0, 8.0)]
LOOP_CHOICES = [
    (m1_length, m1_gm_id, m2_length, m2_gm_id)
    for m1_length in (0.5, 1.0) for m1_gm_id in (12.0, 16.0, 20.0)
    for m2_length in (0.5, 1.0, 2.0) for m2_gm_id in (10.0, 14.0, 18.0)
]
FIRST_LOOP = (0.5, 16.0, 1.0, 14.0)


@dataclass(frozen=True)
class Search:
    best: Design
    tried: int
    refused: list


def search(tables, corners: list[Corner], rows: list[Requirement]) -> Search:
    """Pick the mirror, then M1 and M2, then centre R1 in its window; each step keeps the largest least margin."""
    tried, refused = 0, []
    for corner in corners:
        tables(corner.process, corner.temperature)

    def best_of(choices: list[Choice]) -> Design:
        nonlocal tried
        found = None
        for choice in choices:
            tried += 1
            try:
                candidate = design(choice, tables, corners, rows)
            except (ModelError, ValueError) as error:
                refused.append((choice, str(error)))
                continue
            if found is None or candidate.score > found.score:
                found = candidate
        if found is None:
            raise ModelError(f"no candidate of {len(choices)} could be sized; the first refusal: {refused[-len(choices)][1]}")
        return found

    first = best_of([Choice(length, gm_id, *FIRST_LOOP) for length, gm_id in MIRROR_CHOICES])
    mirror = (first.choice.mirror_length, first.choice.mirror_gm_id)
    second = best_of([Choice(*mirror, *loop) for loop in LOOP_CHOICES])
    window = r1_window(second.sizing, second.predictions, rows, drift=False)
    if window.empty:
        return Search(second, tried, refused)
    centre = math.sqrt(window.least * window.greatest) / R1_SEGMENTS
    length = segment_length(STRING_WIDTH, centre, shortest=STRING_LENGTH_MIN, longest=STRING_LENGTH_LONGEST)
    final = best_of([replace(second.choice, r1_length=length)])
    return Search(final, tried, refused)


UNITS = {"ac.zt_10k": "dBΩ", "ac.bw_3db": "MHz", "noise.in_5meg": "pA/√Hz", "supply.idd": "µA"}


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


def nodeset_file(chosen: Design) -> str:
    typical = next(prediction for prediction in chosen.predictions if prediction.corner.process == "tt")
    return (
        "* written by python -m mazlay size from the gm/ID tables, the operating point that the\n"
        "* sizing model predicts at the typical corner, for the TIA's benches to start from\n"
        + typical.point.nodeset()
    )


def table_source(folder: Path):
    """Tables of the nfet by process and temperature, each read once."""
    loaded = {}

    def tables(process: str, temperature: float):
        key = (process, temperature)
        if key not in loaded:
            loaded[key] = Table.load(DEVICE, process, temperature, folder)
        return loaded[key]

    return tables


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--tables", default=str(Path("build") / "gmid"), help="folder of the gm/ID tables")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification whose corners and rows the sizing meets")
    parser.add_argument("--write", nargs="?", const=str(RECORD), metavar="PATH", help=f"write the sizing record, to {RECORD} when no path is given, and the benches' nodeset beside it")
    parser.add_argument("--compare", action="store_true", help="run ngspice .ac and .noise on the sizing at the typical corner against both models")
    parser.add_argument("--output", default=str(Path("build") / "sizing"), help="folder for the comparison's run")


def command(arguments) -> int:
    # compare builds on this module, so it is imported here
    from .compare import compare, table

    try:
        tables = table_source(Path(arguments.tables))
        corners = locked_corners(arguments.limits)
        rows = requirements(arguments.limits)
        found = search(tables, corners, rows)
        print(report(found, tables, corners, rows), end="")
        if arguments.write:
            path = Path(arguments.write)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(found.best.sizing.to_toml())
            steering = path.parent / NODESET.name
            steering.write_text(nodeset_file(found.best))
            print(f"\nsizing record written to {path}, the benches' nodeset to {steering}")
        if arguments.compare:
            typical = next(corner for corner in corners if corner.process == "tt")
            result = compare(found.best.sizing, typical, tables, Path(arguments.output), ngspice.library_line(typical.process), ngspice.run)
            print(f"\nngspice against the models at the typical corner, run in {arguments.output}")
            print(table(result), end="")
    except (ModelError, ValueError, KitError, ngspice.SimulationError) as error:
        print(f"python -m mazlay size: error: {error}", file=sys.stderr)
        return 1
    return 0
