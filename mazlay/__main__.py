import argparse
import sys
import time
from pathlib import Path

from . import ngspice
from .blocks import BLOCKS, RgcTia
from .cells import configured_blocks, configured_cells, from_name
from .comparison import compare, table
from .layoutcheck import LayoutCheckError, check_cell, load_table
from .sizing import gmid as gmid_tables
from .sizing.numeric import ModelError
from .sizing.ota import model as ota_model
from .sizing.ota import record as ota_record
from .sizing.ota import report as ota_report
from .sizing.ota import search as ota_search
from .sizing.rgc.bias import PREDICTED
from .sizing.rgc.record import RECORD
from .sizing.rgc.report import REPORT, report, report_file
from .sizing.rgc.search import search, table_source
from .sizing.specification import locked_corners, requirements
from .sky130 import KitError
from .views import write

LIMITS = Path("signoff") / "tia.limits.toml"
OTA_LIMITS = Path("signoff") / "ota.limits.toml"
# --write without a path writes the block's own record
DEFAULT = "default"


def configurations(paths: list[str]) -> list[Path]:
    if paths:
        return [Path(path) for path in paths]
    return sorted(path for path in Path("signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def listed_cells(paths: list[str]) -> list[str]:
    """Every cell that the configurations list with a layout, each once, in the order listed."""
    names = []
    for configuration in configurations(paths):
        names += [name for name in configured_cells(configuration) if name not in names]
    return names


def build(arguments) -> int:
    names = [name for name in listed_cells(arguments.config) if name not in BLOCKS]
    blocks = []
    for configuration in configurations(arguments.config):
        blocks += [name for name in configured_blocks(configuration) if name in BLOCKS and name not in blocks]
    if not names and not blocks:
        print("no cells are listed", file=sys.stderr)
        return 1
    items = []
    for name in names:
        try:
            items.append(from_name(name))
        except ValueError as error:
            print(f"python -m mazlay build: {error}", file=sys.stderr)
            return 1
    start = time.perf_counter()
    for name, item in zip(names, items):
        began = time.perf_counter()
        write(item, arguments.output)
        if arguments.times:
            print(f"{time.perf_counter() - began:8.3f} s  {name}")
    total = time.perf_counter() - start
    print(f"{total:8.3f} s  {len(names)} cells written to {arguments.output}")
    for name in blocks:
        began = time.perf_counter()
        try:
            BLOCKS[name]().write(arguments.output)
        except ValueError as error:
            print(f"python -m mazlay build: {error}", file=sys.stderr)
            return 1
        print(f"{time.perf_counter() - began:8.3f} s  {name} written to {arguments.output}")
    return 0


def check(arguments) -> int:
    names = listed_cells(arguments.config)
    try:
        table = load_table(arguments.table)
        stale = sorted(set(table) - set(names))
        if stale and not arguments.cells:
            raise LayoutCheckError(f"{arguments.table} lists cells that no configuration builds: {', '.join(stale)}")
        chosen = arguments.cells or names
        if not chosen:
            raise LayoutCheckError("no cells are listed")
        missing = [name for name in chosen if name not in table]
        if missing:
            raise LayoutCheckError(f"{arguments.table} has no entry for {', '.join(missing)}")
        results = []
        for name in chosen:
            results += check_cell(Path(arguments.gds) / f"{name}.gds", name, table[name])
    except LayoutCheckError as error:
        print(f"python -m mazlay check: error: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result)
    failed = [result for result in results if result.state == "fail"]
    print(f"{len(chosen)} cells, {len(results)} checks, {len(failed)} failed")
    return 1 if failed else 0


def drift(arguments) -> int:
    try:
        tia = RgcTia.from_record(arguments.record)
        folder = Path(arguments.output)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{tia.name}.drift.spice"
        path.write_text(tia.drifted())
        print(f"{tia.name} with the card's drift of R1 and R2 written to {path}")
    except (ValueError, OSError) as error:
        print(f"python -m mazlay drift: error: {error}", file=sys.stderr)
        return 1
    return 0


def size(arguments) -> int:
    if arguments.block == "ota":
        return size_ota(arguments)
    try:
        tables = table_source(Path(arguments.tables))
        limits = arguments.limits or LIMITS
        corners = locked_corners(limits)
        rows = requirements(limits, PREDICTED)
        found = search(tables, corners, rows)
        text = report(found, tables, corners, rows)
        print(text, end="")
        if arguments.write:
            path = Path(RECORD if arguments.write == DEFAULT else arguments.write)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(found.best.sizing.to_toml())
            copy = path.parent / REPORT.name
            copy.write_text(report_file(text))
            print(f"\nsizing record written to {path}, this report to {copy}")
        if arguments.compare:
            typical = next(corner for corner in corners if corner.process == "tt")
            result = compare(found.best.sizing, typical, tables, Path(arguments.output), ngspice.library_line(typical.process), ngspice.run)
            print(f"\nngspice against the models at the typical corner, run in {arguments.output}")
            print(table(result), end="")
    except (ModelError, ValueError, KitError, ngspice.SimulationError) as error:
        print(f"python -m mazlay size: error: {error}", file=sys.stderr)
        return 1
    return 0


def size_ota(arguments) -> int:
    if arguments.compare:
        print("python -m mazlay size ota: error: --compare runs the TIA's models only", file=sys.stderr)
        return 1
    try:
        tables = gmid_tables.table_source(Path(arguments.tables))
        limits = arguments.limits or OTA_LIMITS
        corners = locked_corners(limits)
        rows = requirements(limits, ota_model.PREDICTED, stretch=True)
        found = ota_search.search(tables, corners, rows, Path(arguments.output) / "ota_sinks")
        text = ota_report.report(found, corners, rows)
        print(text, end="")
        if arguments.write:
            path = Path(ota_record.RECORD if arguments.write == DEFAULT else arguments.write)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(found.best.sizing.to_toml())
            copy = path.parent / ota_report.REPORT.name
            copy.write_text(ota_report.report_file(text))
            print(f"\nsizing record written to {path}, this report to {copy}")
    except (ModelError, ValueError, KitError) as error:
        print(f"python -m mazlay size ota: error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mazlay")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of every cell that the signoff configurations list")
    command.add_argument("--config", action="append", default=[], help="a configuration instead of all of signoff/*.toml")
    command.add_argument("--output", default="build", help="folder for gds/, spice/ and lef/")
    command.add_argument("--times", action="store_true", help="print the time taken by each cell")
    command.set_defaults(run=build)
    command = commands.add_parser("check", help="prove rings, dummies, centroids and MIM top plates on the built GDS of every listed cell")
    command.add_argument("cells", nargs="*", help="cell names instead of every cell that the configurations list")
    command.add_argument("--config", action="append", default=[], help="a configuration instead of all of signoff/*.toml")
    command.add_argument("--gds", default="build/gds", help="folder that holds NAME.gds")
    command.add_argument("--table", default="tests/cases/layout_contents.toml", help="what each cell must contain")
    command.set_defaults(run=check)
    command = commands.add_parser("size", help="size a block from the gm/ID tables and print its predicted rows at every corner")
    command.add_argument("block", nargs="?", choices=("tia", "ota"), default="tia", help="the regulated-cascode TIA, the default, or the OTA")
    command.add_argument("--tables", default=str(Path("build") / "gmid"), help="folder of the gm/ID tables")
    command.add_argument("--limits", help=f"the specification whose corners and rows the sizing meets, by default {LIMITS} or {OTA_LIMITS}")
    command.add_argument(
        "--write", nargs="?", const=DEFAULT, metavar="PATH",
        help=f"write the sizing record, to {RECORD} or {ota_record.RECORD} when no path is given, and the report beside it",
    )
    command.add_argument("--compare", action="store_true", help="run ngspice .ac and .noise on the TIA's sizing at the typical corner against both models")
    command.add_argument("--output", default=str(Path("build") / "sizing"), help="folder for the comparison's run")
    command.set_defaults(run=size)
    command = commands.add_parser("drift", help="write the TIA's schematic with R1 and R2 drifting as the kit's card says, for the drift study")
    command.add_argument("--record", default=str(RECORD), help="the sizing record")
    command.add_argument("--output", default=str(Path("build") / "drift"), help="folder for the netlists")
    command.set_defaults(run=drift)
    command = commands.add_parser("gmid", help="sweep the gm/ID tables, or time their lookups against ngspice")
    gmid_tables.add_arguments(command)
    command.set_defaults(run=gmid_tables.command)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
