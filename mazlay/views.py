from pathlib import Path

import klayout.db as kdb

from .draw import new_layout
from .sky130 import layers

METALS = (layers.LI, layers.MET1, layers.MET2, layers.MET3, layers.MET4)


def _um(units: int) -> str:
    return f"{units / 1000:.3f}"


def _rect(box: kdb.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _rectangles(region: kdb.Region) -> list[kdb.Box]:
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if kdb.Polygon(box).area() != piece.area():
                raise ValueError(f"non-rectangular metal at {box}")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def port_shapes(cell: kdb.Cell) -> dict[str, dict[tuple, list[kdb.Box]]]:
    """Pin shapes of the cell by port name and metal, each named by the label inside it."""
    layout = cell.layout()
    found: dict[str, dict[tuple, list[kdb.Box]]] = {}
    for metal in METALS:
        pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.PIN_OF[metal])))
        labels = kdb.Texts(cell.begin_shapes_rec(layout.layer(*layers.LABEL_OF[metal])))
        for box in _rectangles(pins):
            names = {text.string for text in labels.each() if box.contains(text.bbox().center())}
            if len(names) != 1:
                raise ValueError(f"pin shape {box} on {layers.LEF_NAMES[metal]} carries labels {sorted(names)}")
            found.setdefault(names.pop(), {}).setdefault(metal, []).append(box)
    return found


def lef_macro(cell: kdb.Cell, ports: list[str]) -> str:
    layout = cell.layout()
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name} does not start at the origin")
    shapes = port_shapes(cell)
    missing = [port for port in ports if port not in shapes]
    extra = sorted(set(shapes) - set(ports))
    if missing or extra:
        raise ValueError(f"{cell.name}: ports without pins {missing}, pins without ports {extra}")
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
    ]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for metal, boxes in shapes[port].items():
            lines.append(f"      LAYER {layers.LEF_NAMES[metal]} ;")
            lines += [f"        {_rect(pin)}" for pin in boxes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*metal)))
        pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.PIN_OF[metal])))
        rest = _rectangles(drawn - pins)
        if rest:
            lines.append(f"    LAYER {layers.LEF_NAMES[metal]} ;")
            lines += [f"      {_rect(piece)}" for piece in rest]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def spice(item) -> str:
    return f"* {item.name}, written by mazlay from its parameters\n" + item.subckt()


def write(item, folder, netlist: str | None = None) -> dict[str, Path]:
    """Write the item's GDS, SPICE and LEF views under folder/gds, folder/spice and folder/lef.

    The SPICE view is the item's own subcircuit unless a whole netlist is given.
    """
    folder = Path(folder)
    paths = {kind: folder / kind / f"{item.name}.{kind}" for kind in ("gds", "spice", "lef")}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    cell = item.draw(layout)
    layout.write(str(paths["gds"]))
    paths["spice"].write_text(netlist or spice(item))
    paths["lef"].write_text(item.lef(cell))
    return paths
