import argparse
import sys
import time
from pathlib import Path

from .cells import configured_cells, from_name
from .views import write


def configurations(paths: list[str]) -> list[Path]:
    if paths:
        return [Path(path) for path in paths]
    return sorted(path for path in Path("signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def build(arguments) -> int:
    names = []
    for configuration in configurations(arguments.config):
        names += [name for name in configured_cells(configuration) if name not in names]
    if not names:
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
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mazlay")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of every cell that the signoff configurations list")
    command.add_argument("--config", action="append", default=[], help="a configuration instead of all of signoff/*.toml")
    command.add_argument("--output", default="build", help="folder for gds/, spice/ and lef/")
    command.add_argument("--times", action="store_true", help="print the time taken by each cell")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
