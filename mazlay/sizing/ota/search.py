from dataclasses import dataclass

from ...loop import LoopError, figures
from ...primitives import DiffPair, MimArray, Mirror, ResistorString
from ...sky130.xhigh_po import string_resistance
from ..gmid import Table
from ..numeric import ModelError
from ..specification import Corner, Requirement
from . import mirror
from .model import FREQUENCIES, Prediction, biased, diode, loop_gain, passive_corner
from .record import OtaSizing

# sizing choices, each looked up in the tables at the typical corner
BIAS_CURRENT = 20e-6
BIAS_LENGTH = 1.0
BIAS_GM_ID = 18.0  # low enough in VGS that every tail keeps about 0.1 V above its saturation
UNIT_CURRENT = 10e-6  # one unit of the bias mirror
REFERENCE_UNITS = 2
PAIR_LENGTH = 1.0
PAIR_GM_ID = 20.0

LOAD_LENGTH = 1.0  # long enough that the loads' threshold mismatch leaves the offset row room
LOAD_GM_ID = 10.0
DRIVE_LENGTH = 0.25
DRIVE_GM_ID = 12.0
DRIVE_UNITS = 8
SINK_LENGTH = 0.5
SINK_WIDTH = 40.0  # four fingers of the widest 10 um
START = DiffPair("nfet_01v8", 2.0, 1.0, 2, 2)
SENSE = ResistorString(0.35, 15.0, 2)
SENSE_RATIO = 20.0  # the sense strings against the second stage's output resistance
NULLING_WIDTH = 1.41
MILLER_ROWS, MILLER_COLUMNS, MILLER_UNITS = 2, 4, (4, 4)

# each sense string is bypassed by a capacitor, so that the error
# amplifier's gate puts no pole near the common-mode loop's crossover. The
# pair's source follows the sense side by about half, so the tap sees about
# half the gate's capacitance, and a bypass of the whole gate capacitance
# puts the tap's pole within a quarter of the bypass's zero.
BYPASS_RATIO = 1.0
BYPASS_SIDES = tuple(float(side) for side in range(5, 16))

# what the search tries. Eight tail units are left out: three sizings with
# them gave no operating point in 1.5 % to 1.8 % of 2100 mismatch samples,
# against 1.0 % and 1.1 % for two sizings with six.
TAIL_UNITS = (4, 6)
SINK_UNITS = (8, 10, 12, 14, 16)
MILLER_SIDES = (11.0, 12.0, 13.0, 14.0)
NULLING_LENGTHS = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)

# the model leaves out the junction capacitances and reads the input pair's
# 6.8 um fingers from the 2 um tables. On ten sizings it read the phase
# margin 1.4 to 3.9 degrees above ngspice at six corners and 3.7 to 7.1
# above at ss_cold, the crossover never above ngspice, and the gain 0.4 dB
# to 1.1 dB below it.
MARGINS = {"diff.dc_gain": 3.0, "diff.ugf": 2.5, "diff.pm": 7.0}


def _round_width(width: float, fingers: int) -> float:
    """A width whose fingers lie on the 0.05 um steps that the primitives and the tables share."""
    step = 0.05 * fingers
    return round(max(step, round(width / step) * step), 3)


def _density(table: Table, length: float, gm_id: float, vds: float = 0.45, vsb: float = 0.0) -> float:
    return table.at_gm_id(length, gm_id, vds, vsb).id


@dataclass(frozen=True)
class Candidate:
    sizing: OtaSizing
    predictions: tuple[Prediction, ...]
    margins: dict[str, float]

    @property
    def supply_current(self) -> float:
        return max(prediction.point.supply_current for prediction in self.predictions)


@dataclass(frozen=True)
class Search:
    best: Candidate
    tried: int
    refused: tuple[str, ...]


def bias_mirror(tables, tail_units: int) -> Mirror:
    """The reference diode and both tails, whose width is taken from the tables at the typical corner.

    The error amplifier's tail equals the input pair's, and its diodes are
    the loads' own cell, so that CMO carries the loads' current and keeps
    its pole well above the common-mode loop's crossover.
    """
    nfet = tables("nfet_01v8", "tt", 27.0)
    bias_width = _round_width(UNIT_CURRENT / _density(nfet, BIAS_LENGTH, BIAS_GM_ID, vds=0.6), 4)
    return Mirror("nfet_01v8", bias_width, BIAS_LENGTH, (REFERENCE_UNITS, tail_units, tail_units), 4)


def sink_pair(sink_units: int) -> DiffPair:
    return DiffPair("nfet_01v8", SINK_WIDTH, SINK_LENGTH, sink_units, 4)


def build(tables, tail_units: int, sink_units: int, nulling_length: float, miller_side: float) -> OtaSizing:
    """The sizing for one point of the search, every width taken from the tables at the typical corner."""
    nfet = tables("nfet_01v8", "tt", 27.0)
    pfet = tables("pfet_01v8", "tt", 27.0)
    bias = bias_mirror(tables, tail_units)
    side = tail_units * UNIT_CURRENT / 2
    pair_width = _round_width(side / _density(nfet, PAIR_LENGTH, PAIR_GM_ID, vsb=0.3) / tail_units, 2)
    pair = DiffPair("nfet_01v8", pair_width, PAIR_LENGTH, tail_units, 2)
    error_gate = nfet.at_gm_id(PAIR_LENGTH, PAIR_GM_ID, 0.45, 0.3).scaled(tail_units * pair_width).cgg
    finger = _round_width(side / 4 / _density(pfet, LOAD_LENGTH, LOAD_GM_ID, vds=0.9), 1)
    loads = DiffPair("pfet_01v8", 2 * finger, LOAD_LENGTH, 2, 2)

    # the drive is sized for the sinks' current as the tables read it, which
    # ngspice puts about a fifth higher, so it runs below DRIVE_GM_ID
    sink = sink_pair(sink_units)
    reference = diode(nfet, BIAS_LENGTH, REFERENCE_UNITS * bias.w, BIAS_CURRENT)
    sink_current = nfet.point(SINK_LENGTH, reference.vgs, 0.9, 0.0).id * sink_units * SINK_WIDTH
    drive_width = _round_width(sink_current / _density(pfet, DRIVE_LENGTH, DRIVE_GM_ID, vds=0.9) / DRIVE_UNITS, 4)
    return OtaSizing(
        pair=pair,
        start=START,
        loads=loads,
        bias=bias,
        drive=DiffPair("pfet_01v8", drive_width, DRIVE_LENGTH, DRIVE_UNITS, 4),
        sink=sink,
        error=pair,
        error_load=loads,
        sense=SENSE,
        nulling=ResistorString(NULLING_WIDTH, nulling_length, 1),
        miller=MimArray(miller_side, miller_side, rows=MILLER_ROWS, columns=MILLER_COLUMNS, units=MILLER_UNITS),
        bypass=bypass_for(error_gate),
        bias_current=BIAS_CURRENT,
    )


def bypass_for(gate_capacitance: float) -> MimArray:
    """The smallest two-by-two array of square units whose capacitance a side, at the nominal corner, is BYPASS_RATIO times the gate's."""
    for side in BYPASS_SIDES:
        array = MimArray(side, side, rows=2, columns=2, units=(2, 2))
        if array.capacitance()[0] >= BYPASS_RATIO * gate_capacitance:
            return array
    raise ModelError(f"no bypass of up to {BYPASS_SIDES[-1]:g} um units reaches {BYPASS_RATIO:g} times {gate_capacitance * 1e15:.1f} fF")


def _margins(predictions: list[Prediction], rows: list[Requirement]) -> dict[str, float]:
    """Each row's least distance inside its limit over the corners, with and without the strings' drift, less the model's margin, in the row's unit."""
    found = {}
    for row in rows:
        if row.samples:
            continue
        values = [figures[row.figure] for prediction in predictions for figures in (prediction.figures, prediction.drifted)]
        if row.minimum is not None:
            found[row.name] = min(values) - row.minimum - MARGINS[row.figure]
        else:
            found[row.name] = row.maximum - max(values) - MARGINS[row.figure]
    return found


def evaluate(sizing: OtaSizing, corners: list[Corner], tables, rows: list[Requirement], sink_currents: dict, points=None) -> Candidate:
    """Every corner's predicted figures, refusing a tail out of saturation or sense strings too small; `points` reuses the bias."""
    if points is None:
        points = biased(sizing, corners, tables, sink_currents)
    predictions = []
    for corner, point in zip(corners, points):
        found = []
        for drift in (False, True):
            try:
                loop = figures(FREQUENCIES, loop_gain(sizing, point, drift=drift))
            except LoopError as error:
                raise ModelError(f"the predicted loop at {corner.name}{' with the drift' if drift else ''}: {error}") from None
            found.append({"diff.dc_gain": loop.dc_gain, "diff.ugf": loop.ugf / 1e6, "diff.pm": loop.pm})
        sense = string_resistance(sizing.sense.width, sizing.sense.length, sizing.sense.segments, corner=passive_corner(corner), temperature=corner.temperature)
        ratio = sense * (point.drive.gds + point.sink.gds)
        if ratio < SENSE_RATIO:
            raise ModelError(f"the sense strings are {ratio:.1f} times the second stage's output resistance at {corner.name}, below {SENSE_RATIO:g}")
        predictions.append(Prediction(corner, point, *found, ratio))
    return Candidate(sizing, tuple(predictions), _margins(predictions, rows))


def search(tables, corners: list[Corner], rows: list[Requirement], folder) -> Search:
    """The candidate of least supply current whose every predicted row holds with the model's margin at every corner.

    The sinks' currents come from ngspice runs in `folder`, one a corner.
    The Miller capacitor and the nulling string carry no bias current, so
    each tail and sink pair is biased once and only its loop is solved again
    for each of them.
    """
    biases = [bias_mirror(tables, units) for units in TAIL_UNITS]
    sink_currents = mirror.sink_currents(biases, [sink_pair(units) for units in SINK_UNITS], corners, BIAS_CURRENT, folder)
    tried, refused, passing = 0, [], []
    for tail_units in TAIL_UNITS:
        for sink_units in SINK_UNITS:
            points = None
            for side in MILLER_SIDES:
                for length in NULLING_LENGTHS:
                    tried += 1
                    label = f"tail {tail_units}, sink {sink_units}, Miller {side:g} um, nulling {length:g} um"
                    try:
                        sizing = build(tables, tail_units, sink_units, length, side)
                        if points is None:
                            points = biased(sizing, corners, tables, sink_currents)
                        candidate = evaluate(sizing, corners, tables, rows, sink_currents, points)
                    except (ModelError, ValueError) as error:
                        refused.append(f"{label}: {error}")
                        continue
                    if all(margin >= 0 for margin in candidate.margins.values()):
                        passing.append(candidate)
    if not passing:
        raise ModelError(f"none of {tried} candidates holds every row with the model's margin; {len(refused)} refused")
    best = min(passing, key=lambda candidate: (round(candidate.supply_current * 1e6), -min(candidate.margins.values())))
    return Search(best, tried, tuple(refused))
