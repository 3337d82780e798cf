import argparse
import bisect
import math
import os
import random
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..sky130 import KitError
from ..sky130.devices import MOS
from ..units import format_length

DEVICES = tuple(MOS)
REFERENCE_WIDTH = 2.0  # um, one finger
FREQUENCY = 5e6
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
QUANTITIES = ("id", "gm", "gmb", "gds", "cgg", "cgd", "cdg", "noise")
FOLDER = Path("build") / "gmid"
COMMAND = "make gmid"


def steps(start: float, stop: float, step: float) -> tuple[float, ...]:
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 6) for index in range(count + 1))


# grid, in magnitudes for the pfet
# the steps hold ID, gm and gmb within 2 % at random points in saturation; the
# drain axis is finer up to 0.9 V, where the knee between the linear and the
# saturated region moves with VGS and bends every quantity
VGS_STEP = 0.03
VGS = steps(0.0, 1.98, VGS_STEP)
VDS = steps(0.0, 0.9, 0.045) + steps(1.02, 1.98, 0.12)
VSB = steps(0.0, 0.9, 0.15)
OPERATING = ("id", "gm", "gmbs", "gds")

# the process and temperature pairs of the TIA's and the OTA's locked corners
CORNERS = (("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", 125.0), ("ff", -40.0), ("sf", 27.0), ("fs", 27.0))


class TableError(ValueError):
    pass


# sweep
def temperature_token(temperature: float) -> str:
    """27 gives 27 and -40 gives m40, for file names."""
    text = format_length(abs(temperature))
    return f"m{text}" if temperature < 0 else text


def table_name(device: str, process: str, temperature: float) -> str:
    return f"{device}_{process}_{temperature_token(temperature)}"


def table_path(device: str, process: str, temperature: float, folder: Path = FOLDER) -> Path:
    return Path(folder) / f"{table_name(device, process, temperature)}.npz"


def polarity(device: str) -> int:
    return 1 if MOS[device].polarity == "n" else -1


def sweep_deck(device: str, process: str, temperature: float, length: float) -> str:
    """One length of the grid: a device for each VSB, swept over VDS and VGS.

    A 0 V source senses each drain and a 1 ohm CCVS turns its current into a
    voltage; the CCVS outputs in series make the noise output, so one .noise
    run gives every device's own drain noise current. The gate moves by 1 and
    the drain by j in one AC run, so each gate current's imaginary part over
    omega is cgg and its real part over omega is cgd. The drain current's
    imaginary part is omega times cdg, the gate's transcapacitance to the
    drain, plus gds.
    """
    model = MOS[device].model
    sign = polarity(device)
    last = len(VSB) - 1
    lines = [
        f"gm/ID sweep of {model} at l = {length} um, {process} at {temperature:g} C",
        ngspice.model_lines(process),
        ".options seed=1",
        f".temp {temperature:g}",
        "Vgate gate 0 0 ac 1",
        "Vdrain drain 0 0 ac 1 90",
        "Vinput input 0 0 ac 1",
    ]
    previous = "0"
    for index, vsb in enumerate(VSB):
        lines += [
            f"Vbulk{index} bulk{index} 0 {-sign * vsb:g}",
            f"Vgatesense{index} gate gate{index} 0",
            f"Vdrainsense{index} drain drain{index} 0",
            f"X{index} drain{index} gate{index} 0 bulk{index} {model} w={REFERENCE_WIDTH:g} l={length:g}",
            f"Hstack{index} stack{index} {previous} Vdrainsense{index} 1",
        ]
        previous = f"stack{index}"

    operating = " ".join(f"@m.x{index}.m{model}[{name}]" for index in range(len(VSB)) for name in OPERATING)
    noise = " ".join(f"onoise.m.x{index}.m{model}" for index in range(len(VSB)))
    currents = " ".join(f"i(vgatesense{index}) i(vdrainsense{index})" for index in range(len(VSB)))
    lines += [
        ".control",
        "set num_threads=1",
        "set appendwrite",
        "set wr_singlescale",
        f"let vgs_axis = vector({len(VGS)})",
        f"let vds_axis = vector({len(VDS)})",
    ]
    lines += [f"let vgs_axis[{index}] = {sign * value:g}" for index, value in enumerate(VGS)]
    lines += [f"let vds_axis[{index}] = {sign * value:g}" for index, value in enumerate(VDS)]
    lines += [
        "let column = 0",
        f"while column < {len(VDS)}",
        "alter Vdrain dc = vds_axis[column]",
        f"save {operating}",
        f"dc Vgate 0 {sign * VGS[-1]:g} {sign * VGS_STEP:g}",
        f"wrdata operating.txt {operating}",
        "destroy all",
        "delete all",
        "let row = 0",
        f"while row < {len(VGS)}",
        "alter Vgate dc = vgs_axis[row]",
        f"noise v(stack{last}) Vinput lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        f"print {noise}",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"print {currents}",
        "destroy all",
        "let row = row + 1",
        "end",
        "let column = column + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_length(device: str, process: str, temperature: float, length: float, folder: Path) -> dict[str, np.ndarray]:
    """The quantities per um of width at one length, each of shape (VGS, VDS, VSB)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    operating_file = folder / "operating.txt"
    operating_file.unlink(missing_ok=True)
    figures = ngspice.run_lines(sweep_deck(device, process, temperature, length), folder)

    model = MOS[device].model
    sign = polarity(device)
    count = len(VGS) * len(VDS)
    printed: dict[str, list] = {}
    for name, value in figures:
        printed.setdefault(name, []).append(value)

    def series(name: str, kind: type) -> np.ndarray:
        values = printed.get(name, [])
        if len(values) != count or not all(isinstance(value, kind) for value in values):
            raise ngspice.SimulationError(f"ngspice printed {name} {len(values)} times in {folder}, not {count} {kind.__name__} values")
        return np.array(values).reshape(len(VDS), len(VGS)).T

    # operating points from the dc sweeps
    try:
        operating = np.loadtxt(operating_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"no readable {operating_file}: {error}") from error
    columns = 1 + len(OPERATING) * len(VSB)
    if operating.shape != (count, columns):
        raise ngspice.SimulationError(f"{operating_file} holds {operating.shape[0]} rows of {operating.shape[1]}, not {count} of {columns}")
    swept = operating[:, 0].reshape(len(VDS), len(VGS))
    if not np.allclose(swept, sign * np.array(VGS), rtol=0, atol=1e-9):
        raise ngspice.SimulationError(f"the dc sweeps in {operating_file} do not follow the VGS axis")

    omega = 2 * math.pi * FREQUENCY
    arrays = {name: np.empty((len(VGS), len(VDS), len(VSB))) for name in QUANTITIES}
    for index in range(len(VSB)):
        for offset, name in enumerate(("id", "gm", "gmb", "gds")):
            column = operating[:, 1 + len(OPERATING) * index + offset].reshape(len(VDS), len(VGS)).T
            arrays[name][:, :, index] = np.abs(column) / REFERENCE_WIDTH
        arrays["noise"][:, :, index] = series(f"onoise.m.x{index}.m{model}", float) ** 2 / REFERENCE_WIDTH
        current = series(f"i(vgatesense{index})", complex)
        arrays["cgg"][:, :, index] = current.imag / omega / REFERENCE_WIDTH
        arrays["cgd"][:, :, index] = current.real / omega / REFERENCE_WIDTH
        drain = series(f"i(vdrainsense{index})", complex)
        arrays["cdg"][:, :, index] = (drain.imag / REFERENCE_WIDTH - arrays["gds"][:, :, index]) / omega
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise ngspice.SimulationError(f"ngspice gave a value of {name} that is not finite in {folder}")

    # the table now holds every figure, and the log and the data take several MB a length
    (folder / "run.log").unlink()
    operating_file.unlink()
    return arrays


def write_table(path: Path, device: str, process: str, temperature: float, lengths, arrays: dict[str, np.ndarray], version: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(
            handle,
            length=np.array(lengths, dtype=float),
            vgs=np.array(VGS),
            vds=np.array(VDS),
            vsb=np.array(VSB),
            reference_width=np.array(REFERENCE_WIDTH),
            frequency=np.array(FREQUENCY),
            device=np.array(device),
            process=np.array(process),
            temperature=np.array(float(temperature)),
            ngspice=np.array(version),
            **arrays,
        )
    os.replace(partial, path)


def build(corners, devices=DEVICES, folder: Path = FOLDER, jobs: int | None = None, lengths=LENGTHS) -> list[Path]:
    """Sweep every length of every table in one pool of workers, one ngspice run a length, and write one file a table."""
    folder = Path(folder)
    for process, temperature in corners:
        ngspice.check_process(process)
        if not math.isfinite(temperature):
            raise ValueError(f"temperature {temperature!r} is not a finite number")
    for device in devices:
        if device not in MOS:
            raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    version = ngspice.version()
    tables = [(device, process, temperature) for process, temperature in corners for device in devices]
    results: dict[tuple, list] = {table: [None] * len(lengths) for table in tables}

    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = {}
        for table in tables:
            for index, length in enumerate(lengths):
                run_folder = folder / "runs" / table_name(*table) / f"l{format_length(length)}"
                futures[pool.submit(sweep_length, *table, length, run_folder)] = (table, index)
        try:
            for future in as_completed(futures):
                table, index = futures[future]
                results[table][index] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    paths = []
    for table in tables:
        arrays = {name: np.stack([result[name] for result in results[table]]) for name in QUANTITIES}
        path = table_path(*table, folder)
        write_table(path, *table, lengths, arrays, version)
        paths.append(path)
    return paths


# lookup
@dataclass(frozen=True)
class Sized:
    """A point scaled to a device of `width` um: A, S, F and A^2/Hz."""

    width: float
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    noise: float


@dataclass(frozen=True)
class Point:
    """One bias point per um of width: A/um, S/um, F/um and A^2/Hz per um; magnitudes for the pfet.

    cdg is signed, the same way for both devices, so that gm plus j omega
    cdg is the drain current that a gate voltage drives into the drain.
    """

    length: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    noise: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.id if self.id > 0 else math.nan

    @property
    def id_w(self) -> float:
        return self.id

    @property
    def gm_gds(self) -> float:
        return self.gm / self.gds if self.gds > 0 else math.nan

    @property
    def ft(self) -> float:
        return self.gm / (2 * math.pi * self.cgg) if self.cgg > 0 else math.nan

    def scaled(self, width: float) -> Sized:
        """The device of `width` um, taking every quantity as proportional to the width."""
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
            raise TableError(f"width = {width!r} is not a positive number of um")
        return Sized(width, *(getattr(self, name) * width for name in QUANTITIES))


KEYS = ("length", "vgs", "vds", "vsb", "reference_width", "frequency", "device", "process", "temperature", "ngspice", *QUANTITIES)
EDGE = 1e-9  # a value this far past an axis end is taken as the end
BISECTIONS = 100


def bracket(axis: tuple[float, ...], value: float) -> tuple[int, float]:
    """The cell of an axis that holds the value and the value's fraction across it."""
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


class Table:
    """The gm/ID table of one device at one process corner and temperature."""

    def __init__(self, path: Path, contents: dict[str, np.ndarray]):
        self.path = Path(path)
        self.name = self.path.stem
        self.device = str(contents["device"])
        self.process = str(contents["process"])
        self.temperature = float(contents["temperature"])
        self.reference_width = float(contents["reference_width"])
        self.frequency = float(contents["frequency"])
        self.version = str(contents["ngspice"])
        self.lengths = contents["length"].astype(float)
        self.vgs = contents["vgs"].astype(float)
        self.vds = contents["vds"].astype(float)
        self.vsb = contents["vsb"].astype(float)
        self.axes = tuple(tuple(float(value) for value in axis) for axis in (self.lengths, self.vgs, self.vds, self.vsb))
        self.values = np.stack([contents[name].astype(float) for name in QUANTITIES], axis=-1)
        self.positive = self.values > 0
        self.logs = np.log(np.where(self.positive, self.values, 1.0))

    @classmethod
    def load(cls, device: str = "nfet_01v8", process: str = "tt", temperature: float = 27, folder: Path = FOLDER) -> "Table":
        path = table_path(device, process, temperature, folder)
        if not path.is_file():
            raise TableError(
                f"no gm/ID table {path}; `{COMMAND}` makes it, or "
                f"python -m mazlay gmid --device {device} --corners {process}:{temperature:g} --output {folder}"
            )
        try:
            with np.load(path, allow_pickle=False) as data:
                contents = {key: data[key] for key in data.files}
        except Exception as error:
            raise TableError(f"{path} is not a readable gm/ID table ({error}); remake it with `{COMMAND}`") from error
        missing = [key for key in KEYS if key not in contents]
        if missing:
            raise TableError(f"{path} holds no {', '.join(missing)}; remake it with `{COMMAND}`")
        check_contents(path, contents)
        found = (str(contents["device"]), str(contents["process"]), float(contents["temperature"]))
        if found != (device, process, float(temperature)):
            raise TableError(f"{path} holds {found[0]} at {found[1]} and {found[2]:g} C, not {device} at {process} and {temperature:g} C")
        return cls(path, contents)

    @property
    def length_min(self) -> float:
        return float(self.lengths[0])

    @property
    def length_max(self) -> float:
        return float(self.lengths[-1])

    @property
    def vgs_max(self) -> float:
        return float(self.vgs[-1])

    @property
    def vds_max(self) -> float:
        return float(self.vds[-1])

    @property
    def vsb_max(self) -> float:
        return float(self.vsb[-1])

    def check(self, name: str, value, axis: np.ndarray, unit: str) -> float:
        span = f"the table {self.name} covers {axis[0]:g} to {axis[-1]:g} {unit}"
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise TableError(f"{name} = {value!r} is not a number; {span}")
        value = float(value)
        if not math.isfinite(value):
            raise TableError(f"{name} = {value!r} is not a finite number; {span}")
        if value < axis[0] - EDGE or value > axis[-1] + EDGE:
            raise TableError(f"{name} = {value:g} {unit} is outside the table's range; {span}")
        return min(max(value, float(axis[0])), float(axis[-1]))

    def interpolate(self, length: float, vgs: float, vds: float, vsb: float) -> np.ndarray:
        """Multilinear in VGS, VDS and VSB and linear in length, on the logarithm wherever every neighbour is positive."""
        (gate, x), (drain, y), (bulk, z) = (bracket(axis, value) for axis, value in ((self.axes[1], vgs), (self.axes[2], vds), (self.axes[3], vsb)))
        weights = np.array([
            (1 - x) * (1 - y) * (1 - z), (1 - x) * (1 - y) * z, (1 - x) * y * (1 - z), (1 - x) * y * z,
            x * (1 - y) * (1 - z), x * (1 - y) * z, x * y * (1 - z), x * y * z,
        ])
        window = (slice(gate, gate + 2), slice(drain, drain + 2), slice(bulk, bulk + 2))

        slices = []
        index, fraction = bracket(self.axes[0], length)
        for offset, share in ((0, 1 - fraction), (1, fraction)):
            if offset and share == 0:
                continue
            selection = (index + offset, *window)
            count = len(QUANTITIES)
            linear = weights @ self.values[selection].reshape(8, count)
            logarithmic = np.exp(weights @ self.logs[selection].reshape(8, count))
            slices.append((share, np.where(self.positive[selection].reshape(8, count).all(axis=0), logarithmic, linear)))
        if len(slices) == 1:
            return slices[0][1]
        (first_share, first), (second_share, second) = slices
        linear = first_share * first + second_share * second
        both = (first > 0) & (second > 0)
        logarithmic = np.exp(first_share * np.log(np.where(both, first, 1.0)) + second_share * np.log(np.where(both, second, 1.0)))
        return np.where(both, logarithmic, linear)

    def point(self, length: float, vgs: float, vds: float, vsb: float) -> Point:
        length = self.check("length", length, self.lengths, "um")
        vgs = self.check("vgs", vgs, self.vgs, "V")
        vds = self.check("vds", vds, self.vds, "V")
        vsb = self.check("vsb", vsb, self.vsb, "V")
        return Point(length, vgs, vds, vsb, *(float(value) for value in self.interpolate(length, vgs, vds, vsb)))

    def at_gm_id(self, length: float, gm_id: float, vds: float, vsb: float) -> Point:
        """The point on the falling side of gm/ID, above its peak, whose gm/ID is the one asked for."""
        target = self.check_target("gm_id", gm_id)
        curve = self.curve(length, vds, vsb, lambda point: point.gm_id)
        finite = np.isfinite(curve)
        if not finite.any():
            raise TableError(f"no VGS gives a gm/ID at length {length:g} um, vds {vds:g} V and vsb {vsb:g} V")
        peak = int(np.nanargmax(np.where(finite, curve, -np.inf)))
        falling = curve[peak:]
        low, high = float(np.nanmin(falling)), float(curve[peak])
        if not low <= target <= high:
            raise TableError(
                f"gm_id = {target:g} 1/V is outside the range of {low:g} to {high:g} 1/V that VGS reaches "
                f"at length {length:g} um, vds {vds:g} V and vsb {vsb:g} V in the table {self.name}"
            )
        for index in range(peak, len(curve) - 1):
            if curve[index] >= target >= curve[index + 1]:
                return self.solve(length, vds, vsb, index, lambda point: point.gm_id - target, falling=True)
        raise TableError(f"gm_id = {target:g} 1/V falls in no cell of the VGS axis in the table {self.name}")

    def at_current_density(self, length: float, id_w: float, vds: float, vsb: float) -> Point:
        """The point whose ID/W in A/um is the one asked for, on the highest VGS that gives it."""
        target = self.check_target("id_w", id_w)
        curve = self.curve(length, vds, vsb, lambda point: point.id)
        low, high = float(curve.min()), float(curve.max())
        if not low <= target <= high:
            raise TableError(
                f"id_w = {target:g} A/um is outside the range of {low:g} to {high:g} A/um that VGS reaches "
                f"at length {length:g} um, vds {vds:g} V and vsb {vsb:g} V in the table {self.name}"
            )
        for index in range(len(curve) - 2, -1, -1):
            if curve[index] <= target <= curve[index + 1]:
                return self.solve(length, vds, vsb, index, lambda point: math.log(point.id / target) if point.id > 0 else -math.inf, falling=False)
        raise TableError(f"id_w = {target:g} A/um falls in no cell of the VGS axis in the table {self.name}")

    def check_target(self, name: str, value) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise TableError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise TableError(f"{name} = {value!r} is not a positive finite number")
        return float(value)

    def curve(self, length: float, vds: float, vsb: float, figure) -> np.ndarray:
        return np.array([figure(self.point(length, float(vgs), vds, vsb)) for vgs in self.vgs])

    def solve(self, length: float, vds: float, vsb: float, index: int, error, falling: bool) -> Point:
        """Bisection on VGS across one cell of the axis, where `error` changes sign."""
        low, high = float(self.vgs[index]), float(self.vgs[index + 1])
        best = None
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            point = self.point(length, middle, vds, vsb)
            miss = error(point)
            best = point
            if miss == 0 or high - low < 1e-12:
                break
            if (miss > 0) != falling:
                high = middle
            else:
                low = middle
        return best


def table_source(folder: Path = FOLDER):
    """Tables by device, process and temperature, each read once."""
    loaded = {}

    def tables(device: str, process: str, temperature: float) -> Table:
        key = (device, process, temperature)
        if key not in loaded:
            loaded[key] = Table.load(device, process, temperature, folder)
        return loaded[key]

    return tables


def check_contents(path: Path, contents: dict[str, np.ndarray]) -> None:
    axes = {}
    for name in ("length", "vgs", "vds", "vsb"):
        axis = contents[name]
        if axis.ndim != 1 or len(axis) < 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"the {name} axis of {path} is not a rising list of numbers; remake it with `{COMMAND}`")
        if name != "length" and len(axis) < 2:
            raise TableError(f"the {name} axis of {path} has a single value; remake it with `{COMMAND}`")
        axes[name] = len(axis)
    shape = (axes["length"], axes["vgs"], axes["vds"], axes["vsb"])
    for name in QUANTITIES:
        if contents[name].shape != shape:
            raise TableError(f"{name} in {path} has the shape {contents[name].shape}, not {shape}; remake it with `{COMMAND}`")
        if not np.all(np.isfinite(contents[name])):
            raise TableError(f"{name} in {path} holds a value that is not finite; remake it with `{COMMAND}`")


# command line
def corner(text: str) -> tuple[str, float]:
    process, _, temperature = text.partition(":")
    try:
        return process, float(temperature)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not of the form process:temperature, such as ss:-40") from None


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--corners", nargs="+", type=corner, metavar="PROCESS:TEMPERATURE", help="corners to sweep, such as tt:27 ss:-40, instead of the locked corners' five")
    parser.add_argument("--process", help="the process corner of a single table, tt when only --temperature is given")
    parser.add_argument("--temperature", type=float, help="its temperature in C, 27 when not given")
    parser.add_argument("--device", action="append", choices=DEVICES, help="a device instead of both")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time, one a length")
    parser.add_argument("--output", default=str(FOLDER), help="folder for the tables and for runs/")
    parser.add_argument("--bench", action="store_true", help="time 10,000 lookups in the typical nfet table against one ngspice operating point")


def operating_point_deck(process: str = "tt", temperature: float = 27, length: float = 0.5) -> str:
    model = MOS["nfet_01v8"].model
    return "\n".join([
        "one nfet_01v8 operating point",
        ngspice.model_lines(process),
        f".temp {temperature:g}",
        "Vgate gate 0 0.8",
        "Vdrain drain 0 0.9",
        "Vbulk bulk 0 -0.3",
        f"X0 drain gate 0 bulk {model} w={REFERENCE_WIDTH:g} l={length:g}",
        ".control",
        "set num_threads=1",
        "op",
        f"let current = @m.x0.m{model}[id]",
        "print current",
        ".endc",
        ".end",
        "",
    ])


def bench(folder: Path, count: int = 10000) -> str:
    table = Table.load("nfet_01v8", "tt", 27, folder)
    generator = random.Random(1)
    points = [
        (
            generator.uniform(table.length_min, table.length_max),
            generator.uniform(0.0, table.vgs_max),
            generator.uniform(0.0, table.vds_max),
            generator.uniform(0.0, table.vsb_max),
        )
        for _ in range(count)
    ]
    start = time.perf_counter()
    for point in points:
        table.point(*point)
    lookups = time.perf_counter() - start

    start = time.perf_counter()
    ngspice.run(operating_point_deck(), Path(folder) / "runs" / "bench")
    simulation = time.perf_counter() - start
    return (
        f"{lookups:8.3f} s  {count} table lookups\n{simulation:8.3f} s  one ngspice operating point\n"
        f"{lookups / simulation:8.2f}    times the operating point for the lookups"
    )


def command(arguments) -> int:
    try:
        if arguments.jobs < 1:
            raise ValueError(f"--jobs {arguments.jobs} is not a positive count")
        if arguments.bench:
            print(bench(Path(arguments.output)))
            return 0
        if arguments.corners and (arguments.process or arguments.temperature is not None):
            raise ValueError("give either --corners or --process and --temperature")
        if arguments.corners:
            corners = arguments.corners
        elif arguments.process or arguments.temperature is not None:
            corners = [(arguments.process or "tt", 27.0 if arguments.temperature is None else arguments.temperature)]
        else:
            corners = list(CORNERS)
        start = time.perf_counter()
        paths = build(corners, tuple(arguments.device or DEVICES), Path(arguments.output), arguments.jobs)
    except (TableError, ngspice.SimulationError, KitError, ValueError) as error:
        print(f"python -m mazlay gmid: error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    print(f"{time.perf_counter() - start:8.3f} s  {len(paths)} tables written to {arguments.output}")
    return 0
