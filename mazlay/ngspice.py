import os
import re
import shutil
import subprocess
from pathlib import Path

from .sky130 import KitError, kit_root

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nominal": "nom", "low": "low", "high": "high"}  # file suffix of each res and cap corner
RESCAP = {"nominal": "typical", "low": "low", "high": "high"}
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
START_UP = Path("libs.tech") / "combined" / "spinit"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\S+) = ({NUMBER})(?:\s*,\s*({NUMBER}))?\s*$")
# ngspice only warns when print meets a vector that does not exist, and the
# figure is then missing without an error, so that warning counts as one
ERROR = re.compile(r"\berror\b|no such command|is not available or has zero length", re.IGNORECASE)

# glibc hands the top of the heap back to the system whenever ngspice frees
# an analysis's buffers, and the page faults of the next analysis double the
# time of a loop of small analyses, so the trim threshold is raised
ENVIRONMENT = {"MALLOC_TRIM_THRESHOLD_": str(1 << 30)}


class SimulationError(RuntimeError):
    pass


def program() -> str:
    found = shutil.which("ngspice")
    if found is None:
        raise SimulationError("ngspice is not on PATH")
    return found


def run_lines(deck: str, folder: Path, printing: bool = True) -> list[tuple[str, float | complex]]:
    """Every `name = number` line that the deck prints, in order, names in lower case.

    A complex vector prints as `name = real,imaginary` and gives a complex
    value. The deck goes to folder/run.sp and the output to folder/run.log.
    ngspice starts from the kit's own start-up file, so that it runs in the
    kit's compatibility mode as signoff does. A deck that prints nothing
    fails, unless `printing` is false for one that only writes files.
    """
    command = program()
    start_up = start_up_path().read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(start_up)
    environment = ENVIRONMENT | os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())}
    result = subprocess.run([command, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    # ngspice repeats the title after "Circuit: " and above every printed table
    title = deck.splitlines()[0].strip() if deck.strip() else ""
    figures, errors = [], []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match[2]) if match[3] is None else complex(float(match[2]), float(match[3]))
            figures.append((match[1].lower(), value))
        elif ERROR.search(line) and line.removeprefix("Circuit: ").strip() != title:
            errors.append(line.strip())

    if result.returncode != 0:
        reason = "; ".join(errors[:3]) or output.strip()[-400:]
        raise SimulationError(f"ngspice exited with status {result.returncode} in {folder}: {reason}")
    if errors:
        raise SimulationError(f"ngspice reported an error in {folder}: {'; '.join(errors[:3])}")
    if printing and not figures:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return figures


def run(deck: str, folder: Path, printing: bool = True) -> dict[str, float | complex]:
    """Run a deck in batch mode in its own folder and return every `name = number` that it prints; a name printed twice keeps its last value."""
    return dict(run_lines(deck, folder, printing))


def version() -> str:
    """The version line of the ngspice on PATH, such as `ngspice-45 : Circuit level simulation program`."""
    result = subprocess.run([program(), "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+.*", line)
        if match:
            return match[0].strip()
    raise SimulationError(f"ngspice -v printed no version line: {result.stdout.strip()[:200]!r}")


def library_path() -> Path:
    path = kit_root() / LIBRARY
    if not path.is_file():
        raise KitError(f"the kit has no combined library {path}")
    return path


def start_up_path() -> Path:
    """The kit's ngspice start-up file, which selects the compatibility mode that its models are written for."""
    path = kit_root() / START_UP
    if not path.is_file():
        raise KitError(f"the kit has no ngspice start-up file {path}")
    return path


def check_process(process: str) -> str:
    if process not in PROCESSES:
        raise ValueError(f"process corner {process!r} is not one of {', '.join(PROCESSES)}")
    return process


def library_line(process: str) -> str:
    """The `.lib` line of the combined library for a process corner, with every model of the kit."""
    check_process(process)
    return f'.lib "{library_path()}" {process}'


def model_lines(process: str, passives: str = "nominal") -> str:
    """The corner's parameters and continuous model files from the combined library, as `.param` and `.include` lines.

    The legacy discrete fets that the corner's section also loads take about
    five seconds to read and hold none of the continuous devices, so they are
    left out. The fets read the same either way. The resistor and capacitor
    files, which hold the res_xhigh_po widths, stay, and take their low or
    high corner together, as signoff's corners give them.
    """
    check_process(process)
    if passives not in PASSIVES:
        raise ValueError(f"passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    path = library_path()
    text = path.read_text()
    section = re.search(rf"(?ms)^\.lib\s+{process}\s*$(.*?)^\.endl\s+{process}\s*$", text)
    if not section:
        raise KitError(f"{path} has no section .lib {process}")
    lines = []
    for line in section[1].splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            lines.append(line)
        include = re.fullmatch(r"\.include\s+\"?((?:continuous|rescap)/[^\"\s]+)\"?", line, re.IGNORECASE)
        if include:
            name = re.sub(r"parameters_(res|cap)_nom\.spice$", rf"parameters_\1_{PASSIVES[passives]}.spice", include[1])
            name = name.replace("res_typical__cap_typical", f"res_{RESCAP[passives]}__cap_{RESCAP[passives]}")
            if name != include[1] and not (path.parent / name).is_file():
                raise KitError(f"the kit has no model file {path.parent / name}")
            lines.append(f'.include "{path.parent / name}"')
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"the section .lib {process} of {path} includes no continuous model file")
    return "\n".join(lines)
