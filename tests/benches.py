import math
import os
import re
import subprocess
import sys
from pathlib import Path

from mazlay import ngspice

ROOT = Path(__file__).parents[1]
STEERING = "benches/common/source_stepping.sp"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
FIGURE = re.compile(r"^(\S+) = (\S+)$")
# meas pads its name and may add the point where it found the value
MEASURED = re.compile(r"^(\w+)\s+=\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)(?:\s+at=.*)?$")


def inline(path: Path, steered: bool = True) -> str:
    """A bench's text with each include that names a project file read in, as signoff does."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match[1] == STEERING and not steered:
            continue
        if match and (ROOT / match[1]).is_file():
            lines.append(inline(ROOT / match[1], steered))
        else:
            lines.append(line)
    return "\n".join(lines)


def bench_deck(
    bench: Path,
    cells: str,
    *,
    process: str = "tt",
    passives: str = "nominal",
    temperature: float = 27,
    vdd: float = 1.8,
    models: bool = True,
    steered: bool = True,
    sample: int | None = None,
) -> str:
    """A bench under a header like the one signoff writes, with `cells` in place of the cells signoff supplies.

    With `steered` false the bench reaches its operating point by ngspice's
    own start instead of its source stepping. A `sample` draws that mismatch
    sample, with signoff's seed for it.
    """
    title, body = inline(bench, steered).split("\n", 1)
    header = [
        ngspice.model_lines(process, passives) if models else "",
        ".param MC_MM_SWITCH=1" if sample is not None else "",
        f".options seed={sample or 1}",
        f".temp {temperature:g}",
        f".param vdd={vdd}",
        cells,
    ]
    return "\n".join([title, *header, body])


def crossing(magnitude, low: float, high: float) -> float:
    """The frequency between low and high at which a falling magnitude passes 1, by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def run_bench(folder: Path, bench: Path, cells: str, printing: bool = True, **options) -> dict[str, float]:
    """A bench run through mazlay's runner, which starts ngspice in the kit's mode as signoff does."""
    return run_deck(folder, bench_deck(bench, cells, **options), printing)


def run_deck(folder: Path, deck: str, printing: bool = True) -> dict[str, float]:
    """A whole deck run through mazlay's runner; what it prints and what its measures found."""
    figures = ngspice.run(deck, folder, printing)
    for line in (folder / "run.log").read_text().splitlines():
        match = MEASURED.match(line.strip())
        if match:
            figures.setdefault(match[1].lower(), float(match[2]))
    return figures


def run_post(folder: Path, command: list[str], vdd: float) -> dict[str, float]:
    """A bench's post-processing command in the run's folder, with the variables that signoff sets; its figures."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures
