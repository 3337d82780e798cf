import math
from dataclasses import dataclass

from ..numeric import bandwidth, finite, not_negative, parallel, positive

BOLTZMANN = 1.380649e-23
THESIS_TEMPERATURE = 300.15
NOISE_FREQUENCY = 5e6
GAIN_FREQUENCY = 1e4
SOURCE_CAPACITANCE = 10e-12
LOAD_CAPACITANCE = 2e-12


def two_pole(frequency: float, A: float, ro1: float, R1: float, C_IN: float, C_OUT: float, g_IN: float = 0.0) -> complex:
    """Equation A.28 of the thesis, with an optional conductance g_IN beside C_IN."""
    s = 2j * math.pi * frequency
    return A * R1 / ((A + (g_IN + s * C_IN) * (ro1 + R1)) * (s * C_OUT * R1 + 1))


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
        positive(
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
        return bandwidth(self.transimpedance, GAIN_FREQUENCY)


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
        positive(type(self).__name__, gm=self.gm, gds=self.gds, cgg=self.cgg, noise=self.noise)
        not_negative(type(self).__name__, gmb=self.gmb, current=self.current)
        finite(type(self).__name__, cgd=self.cgd)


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
        positive(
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
        return bandwidth(self.transimpedance, GAIN_FREQUENCY)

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
