import os
import re
import subprocess
import sys
from pathlib import Path

from mazlay import ngspice
from mazlay.sky130 import kit_root

ROOT = Path(__file__).parents[1]
NODESET = "views/rgc_tia.nodeset.spice"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
FIGURE = re.compile(r"^(\S+) = (\S+)$")
# meas pads its name and may add the point where it found the value
MEASURED = re.compile(r"^(\w+)\s+=\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)(?:\s+at=.*)?$")


def inline(path: Path, steered: bool = True) -> str:
    """A bench's text with each include that names a project file read in, as signoff does."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match[1] == NODESET and not steered:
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
) -> str:
    """A bench under a header like the one signoff writes, with `cells` in place of the cells signoff supplies.

    ngspice stops at a nodeset on a net that it does not find, so a
    stand-in that lacks the TIA's inner nets runs with `steered` false.
    """
    title, body = inline(bench, steered).split("\n", 1)
    header = [
        ngspice.model_lines(process, passives) if models else "",
        ".options seed=1",
        f".temp {temperature:g}",
        f".param vdd={vdd}",
        cells,
    ]
    return "\n".join([title, *header, body])


def run_bench(folder: Path, bench: Path, cells: str, printing: bool = True, **options) -> dict[str, float]:
    """A bench run under the kit's start-up file, as signoff runs it; ngspice then only warns of a nodeset on a missing net."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((kit_root() / "libs.tech" / "combined" / "spinit").read_text())
    figures = ngspice.run(bench_deck(bench, cells, **options), folder, printing)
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
