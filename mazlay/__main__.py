import argparse
import sys
import time
from pathlib import Path

from .blocks import BLOCKS
from .cells import configured_blocks, configured_cells, from_name
from .layoutcheck import LayoutCheckError, check_cell, load_table
from .sizing import gmid as gmid_tables
from .sizing import rgc
from .views import write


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
    names = listed_cells(arguments.config)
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
    # a block whose layout is not drawn yet still gets its schematic
    for name in blocks:
        try:
            path = BLOCKS[name]().write_schematic(arguments.output)
        except ValueError as error:
            print(f"python -m mazlay build: {error}", file=sys.stderr)
            return 1
        print(f"{'':10}{name} schematic written to {path}")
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


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mazlay")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of every cell that the signoff configurations list")
    command.add_argument("--config", action="append", default=[], help="a configuration instead of all of signoff/*.toml")
    command.add_argument("--output", default="build", help="folder for gds/, spice/ and lef/")
    command.add_argument("--times", action="store_true", help="print the time taken by each cell")
    command.set_defaults(run=build)
    command = commands.add_parser("check", help="prove rings, dummies and centroids on the built GDS of every listed cell")
    command.add_argument("cells", nargs="*", help="cell names instead of every cell that the configurations list")
    command.add_argument("--config", action="append", default=[], help="a configuration instead of all of signoff/*.toml")
    command.add_argument("--gds", default="build/gds", help="folder that holds NAME.gds")
    command.add_argument("--table", default="tests/cases/layout_contents.toml", help="what each cell must contain")
    command.set_defaults(run=check)
    command = commands.add_parser("size", help="size the regulated-cascode TIA from the gm/ID tables and print its predicted rows")
    rgc.add_arguments(command)
    command.set_defaults(run=rgc.command)
    command = commands.add_parser("gmid", help="sweep the gm/ID tables, or time their lookups against ngspice")
    gmid_tables.add_arguments(command)
    command.set_defaults(run=gmid_tables.command)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
