import math
from dataclasses import dataclass, replace
from pathlib import Path

from ...primitives import Mirror, ResistorString, Row
from ...primitives.resistor import LENGTH_MIN as STRING_LENGTH_MIN
from ...sky130.xhigh_po import segment_length, string_resistance
from ...units import snap
from ..gmid import Table
from ..gmid import table_source as gmid_tables
from ..numeric import ModelError, geometric_bisection
from ..specification import Corner, Requirement, largest, supply_vdd
from .bias import Prediction, operating_point, predict
from .models import gain_db
from .record import R1_SEGMENTS, RgcSizing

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
    return geometric_bisection(lambda value: (function(value) > 0) == (f_low > 0), low, high)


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


def table_source(folder: Path):
    """Tables of the nfet by process and temperature, each read once."""
    tables = gmid_tables(folder)
    return lambda process, temperature: tables(DEVICE, process, temperature)
