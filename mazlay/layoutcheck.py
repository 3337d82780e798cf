import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .sky130 import layers, rules
from .units import GRID_NM, NM_PER_UM

CHECKS = ("ring closed", "dummies present", "centroids coincident", "top plates reached")
RING_KINDS = ("substrate", "nwell")

# a ring's contacts may leave no stretch longer than one contact pitch bare
CONTACT_GAP = round((rules.LICON_SIZE + rules.MCON_SPACE) * NM_PER_UM)

# neighbouring gates further apart than this start a new row
ROW_GAP = 2000

ENTRY_KEYS = {"rings", "rows", "supplies", "groups"}
MIM_KEYS = {"units", "plates"}


class LayoutCheckError(Exception):
    """The check cannot run: a file, cell, table entry or net is missing or garbled."""


@dataclass(frozen=True)
class Mim:
    """A MIM array's units, dummies included, with the nets of its top plates and of its dummies."""

    units: int
    plates: tuple[str, ...]
    dummy: str | None = None


@dataclass(frozen=True)
class Contents:
    """What a cell must contain, as its table entry states it."""

    rings: dict[str, int]
    rows: int
    supplies: tuple[str, ...]
    groups: tuple[tuple[str, ...], ...]
    mim: Mim | None = None


@dataclass
class Result:
    cell: str
    check: str
    state: str
    detail: str

    def __str__(self) -> str:
        return f"{self.cell}: {self.check}: {self.state}, {self.detail}"


@dataclass
class Transistor:
    polarity: str
    x: float
    y: float
    left: float
    right: float
    bottom: float
    top: float
    area: float
    gate: str
    source: str
    drain: str
    source_id: int
    drain_id: int

    @property
    def is_dummy(self) -> bool:
        return self.source_id == self.drain_id != -1

    def describe(self) -> str:
        return f"gate {self.gate}, source {self.source}, drain {self.drain} at ({um(self.x)}, {um(self.y)}) um"


@dataclass
class Unit:
    """One MIM capacitor, a merged capm shape, with the nets of its plates."""

    box: kdb.Box
    area: int
    rectangle: bool
    top_net: str
    top_id: int
    bottom_net: str
    bottom_id: int

    @property
    def x(self) -> float:
        return (self.box.left + self.box.right) / 2

    @property
    def y(self) -> float:
        return (self.box.bottom + self.box.top) / 2

    @property
    def is_dummy(self) -> bool:
        return self.top_id == self.bottom_id != -1

    def describe(self) -> str:
        return f"top plate {self.top_net}, bottom plate {self.bottom_net} at ({um(self.x)}, {um(self.y)}) um"


@dataclass
class Extraction:
    transistors: list[Transistor]
    nets: set[str]
    taps: dict[str, list[kdb.Polygon]] = field(default_factory=dict)
    contacts: list[kdb.Box] = field(default_factory=list)
    units: list[Unit] = field(default_factory=list)


def um(units: float) -> str:
    return f"{units / NM_PER_UM:.3f}"


def counted(number: int, noun: str, plural: str | None = None) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {plural or noun + 's'}"


def load_table(path) -> dict[str, Contents]:
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such table")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LayoutCheckError(f"{path}: not TOML: {error}") from error
    cells = data.get("cell")
    if set(data) != {"cell"} or not isinstance(cells, dict) or not cells:
        raise LayoutCheckError(f"{path}: the table must hold only [cell.NAME] entries")
    return {name: _contents(path, name, entry) for name, entry in cells.items()}


def _contents(path: Path, name: str, entry) -> Contents:
    where = f"{path}: cell {name}"
    if not isinstance(entry, dict) or set(entry) - {"mim"} != ENTRY_KEYS:
        keys = sorted(entry) if isinstance(entry, dict) else entry
        raise LayoutCheckError(f"{where}: needs exactly the keys {sorted(ENTRY_KEYS)}, and mim for a MIM array, has {keys}")
    rings = entry["rings"]
    if not isinstance(rings, dict) or any(
        kind not in RING_KINDS or isinstance(count, bool) or not isinstance(count, int) or count < 1
        for kind, count in rings.items()
    ):
        raise LayoutCheckError(f"{where}: rings must map substrate or nwell to a count of at least 1, has {rings!r}")
    rows = entry["rows"]
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 0:
        raise LayoutCheckError(f"{where}: rows must be a count, has {rows!r}")
    supplies = entry["supplies"]
    if not _names(supplies) or (rows and not supplies):
        raise LayoutCheckError(f"{where}: supplies must list net names, and at least one when the cell has rows")
    groups = entry["groups"]
    if not isinstance(groups, list) or any(not _names(group) or len(group) < 2 for group in groups):
        raise LayoutCheckError(f"{where}: groups must be lists of two or more net names, has {groups!r}")
    mim = _mim(where, entry["mim"]) if "mim" in entry else None
    return Contents(dict(rings), rows, tuple(supplies), tuple(tuple(group) for group in groups), mim)


def _mim(where: str, entry) -> Mim:
    if not isinstance(entry, dict) or not MIM_KEYS <= set(entry) <= MIM_KEYS | {"dummy"}:
        raise LayoutCheckError(f"{where}: mim needs the keys units and plates, and dummy for an array with dummies, has {entry!r}")
    units = entry["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise LayoutCheckError(f"{where}: mim units must be a count of at least 1, has {units!r}")
    plates = entry["plates"]
    if not _names(plates) or not plates:
        raise LayoutCheckError(f"{where}: mim plates must list one or more net names, has {plates!r}")
    dummy = entry.get("dummy")
    if "dummy" in entry and (not isinstance(dummy, str) or not dummy or dummy in plates):
        raise LayoutCheckError(f"{where}: mim dummy must name a net that is not a plate, has {dummy!r}")
    return Mim(units, tuple(plates), dummy)


def _names(value) -> bool:
    return isinstance(value, list) and all(isinstance(item, str) and item for item in value) and len(set(value)) == len(value)


def read_cell(path, name: str) -> kdb.Layout:
    """The GDS's layout with the named cell flattened; the layout owns the cell and must outlive its use."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not readable as GDS: {error}") from error
    if not layout.has_cell(name):
        raise LayoutCheckError(f"{path}: holds no cell {name}")
    layout.cell(name).flatten(-1, True)
    return layout


def trace(layout: kdb.Layout, name: str) -> tuple[kdb.LayoutToNetlist, dict[str, kdb.Region]]:
    """The extracted connectivity of a flat cell, and its conducting layers by name."""
    cell = layout.cell(name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def drawn(pair, label):
        return l2n.make_layer(layout.layer(*pair), label)

    diff = drawn(layers.DIFF, "diff")
    tap = drawn(layers.TAP, "tap")
    poly = drawn(layers.POLY, "poly")
    polyres = drawn(layers.POLYRES, "polyres")
    nwell = drawn(layers.NWELL, "nwell")
    nsdm = drawn(layers.NSDM, "nsdm")
    psdm = drawn(layers.PSDM, "psdm")
    licon = drawn(layers.LICON, "licon")
    li = drawn(layers.LI, "li")
    mcon = drawn(layers.MCON, "mcon")
    met1 = drawn(layers.MET1, "met1")
    via = drawn(layers.VIA, "via")
    met2 = drawn(layers.MET2, "met2")
    via2 = drawn(layers.VIA2, "via2")
    met3 = drawn(layers.MET3, "met3")
    via3 = drawn(layers.VIA3, "via3")
    met4 = drawn(layers.MET4, "met4")
    capm = drawn(layers.CAPM, "capm")
    metals = (
        (li, layers.LI, "li"), (met1, layers.MET1, "met1"), (met2, layers.MET2, "met2"),
        (met3, layers.MET3, "met3"), (met4, layers.MET4, "met4"),
    )
    texts = [l2n.make_text_layer(layout.layer(*layers.LABEL_OF[pair]), f"{label}_label") for _, pair, label in metals]

    # resistor bodies are cut out, so that the heads of a poly resistor stay two nets
    conductor = poly - polyres
    ngate = (poly & diff & nsdm) - nwell
    pgate = poly & diff & psdm & nwell
    nsd = (diff & nsdm) - nwell - poly
    psd = (diff & psdm & nwell) - poly
    # capm is the top plate, insulated from the metal3 below it, so a via3
    # on capm lands on the plate and only a via3 beside capm reaches metal3
    plate_via = via3 & capm
    metal_via = via3 - capm
    for region, label in (
        (conductor, "conductor"), (ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"), (psd, "psd"),
        (plate_via, "plate_via"), (metal_via, "metal_via"),
    ):
        l2n.register(region, label)

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": conductor})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd, "G": pgate, "P": conductor})

    for region in (nsd, psd, conductor, tap, licon, li, mcon, met1, via, met2, via2, met3, metal_via, capm, plate_via, met4):
        l2n.connect(region)
    for lower, upper in (
        (nsd, licon), (psd, licon), (conductor, licon), (tap, licon),
        (licon, li), (li, mcon), (mcon, met1), (met1, via), (via, met2), (met2, via2), (via2, met3),
        (met3, metal_via), (metal_via, met4), (capm, plate_via), (plate_via, met4),
    ):
        l2n.connect(lower, upper)
    for (metal, _, _), text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()
    regions = {
        "conductor": conductor, "li": li, "met1": met1, "met2": met2, "met3": met3, "met4": met4, "capm": capm,
    }
    return l2n, regions


def extract(layout: kdb.Layout, name: str) -> Extraction:
    """MOS devices, MIM units and named nets of a flat cell, from its drawn layers alone."""
    cell = layout.cell(name)
    l2n, regions = trace(layout, name)
    capm, met3 = regions["capm"], regions["met3"]

    circuit = l2n.netlist().circuit_by_name(name)
    transistors = []
    nets = set()
    if circuit is not None:
        nets = {net.name for net in circuit.each_net() if net.name}
        for device in circuit.each_device():
            transistors.append(_transistor(device))

    def shapes(pair) -> kdb.Region:
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*pair)))

    well = shapes(layers.NWELL)
    taps = {
        "substrate": list(((shapes(layers.TAP) & shapes(layers.PSDM)) - well).merged().each()),
        "nwell": list((shapes(layers.TAP) & shapes(layers.NSDM) & well).merged().each()),
    }
    contacts = [polygon.bbox() for polygon in shapes(layers.LICON).each()]
    units = [_unit(l2n, capm, met3, polygon) for polygon in shapes(layers.CAPM).merged().each()]
    return Extraction(transistors, nets, taps, contacts, units)


def _unit(l2n: kdb.LayoutToNetlist, capm: kdb.Region, met3: kdb.Region, polygon: kdb.Polygon) -> Unit:
    # the centre of a shape other than a rectangle may lie outside it, so probe inside its first trapezoid
    inside = polygon.decompose_trapezoids()[0].bbox().center()

    def net(region):
        found = l2n.probe_net(region, inside)
        return (found.name or f"unnamed net {found.cluster_id}", found.cluster_id) if found else ("no net", -1)

    top, top_id = net(capm)
    bottom, bottom_id = net(met3)
    return Unit(polygon.bbox(), polygon.area(), polygon.is_box(), top, top_id, bottom, bottom_id)


def _transistor(device: kdb.Device) -> Transistor:
    kind = device.device_class()

    def net(terminal: str):
        found = device.net_for_terminal(kind.terminal_id(terminal))
        return (found.name or f"unnamed net {found.cluster_id}", found.cluster_id) if found else ("no net", -1)

    width = device.parameter("W") * NM_PER_UM
    length = device.parameter("L") * NM_PER_UM
    x = round(device.trans.disp.x * NM_PER_UM * 2) / 2
    y = round(device.trans.disp.y * NM_PER_UM * 2) / 2
    gate, _ = net("G")
    source, source_id = net("S")
    drain, drain_id = net("D")
    return Transistor(
        "n" if kind.name == "NMOS" else "p", x, y, x - length / 2, x + length / 2, y - width / 2, y + width / 2,
        width * length, gate, source, drain, source_id, drain_id,
    )


def rows_of(transistors: list[Transistor]) -> list[list[Transistor]]:
    """Devices joined into rows, ordered left to right.

    Two devices of one polarity share a row when their gate spans overlap in y
    and no more than ROW_GAP lies between their gates in x.
    """
    rows: list[list[Transistor]] = []
    for device in sorted(transistors, key=lambda device: device.x):
        joined = [
            row for row in rows
            if any(
                other.polarity == device.polarity
                and other.bottom < device.top and device.bottom < other.top
                and device.left - other.right <= ROW_GAP
                for other in row
            )
        ]
        merged = [device]
        for row in joined:
            rows.remove(row)
            merged += row
        rows.append(sorted(merged, key=lambda device: device.x))
    return sorted(rows, key=lambda row: (row[0].y, row[0].x))


def check_rings(name: str, contents: Contents, found: Extraction) -> Result:
    check = "ring closed"
    closed: dict[str, list[kdb.Polygon]] = {kind: [] for kind in RING_KINDS}
    problems = []
    for kind in RING_KINDS:
        for polygon in found.taps[kind]:
            if polygon.holes() == 1:
                closed[kind].append(polygon)
            elif polygon.holes() > 1:
                problems.append(f"a {kind} tap with {polygon.holes()} holes at {polygon.bbox()} is not one ring")
    counts = {kind: len(rings) for kind, rings in closed.items() if rings}
    if not contents.rings and not counts and not problems:
        return Result(name, check, "not applicable", "the table lists no ring and none is drawn")
    for kind in RING_KINDS:
        if len(closed[kind]) != contents.rings.get(kind, 0):
            problems.append(f"{len(closed[kind])} closed {kind} rings, the table lists {contents.rings.get(kind, 0)}")

    widest = 0
    for kind, rings in closed.items():
        holes = [kdb.Polygon(list(ring.each_point_hole(0))) for ring in rings]
        polarity = "n" if kind == "substrate" else "p"
        outside = [
            device for device in found.transistors
            if device.polarity == polarity and contents.rings.get(kind)
            and not any(hole.inside(kdb.Point(round(device.x), round(device.y))) for hole in holes)
        ]
        if outside:
            problems.append(f"{len(outside)} {polarity}-channel devices lie outside every {kind} ring, the first with {outside[0].describe()}")
        for ring, hole in zip(rings, holes):
            gap, trouble = _contact_gap(ring, hole, found.contacts)
            widest = max(widest, gap)
            problems += trouble

    if problems:
        return Result(name, check, "fail", "; ".join(problems))
    listed = ", ".join(f"{count} {kind}" for kind, count in counts.items())
    return Result(name, check, "pass", f"{listed} closed, widest bare stretch between contacts {um(widest)} um")


def _contact_gap(ring: kdb.Polygon, hole: kdb.Polygon, contacts: list[kdb.Box]) -> tuple[int, list[str]]:
    """Widest stretch along any side of a rectangular ring that no contact covers."""
    outer = ring.bbox()
    inner = hole.bbox()
    if ring.num_points_hull() != 4 or hole.num_points() != 4:
        return 0, [f"the ring at {outer} is not a rectangular frame, which this check cannot follow"]
    inside = kdb.Region(contacts) & kdb.Region(ring)
    sides = {
        "bottom": (kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom), 0, inner.left, inner.right),
        "top": (kdb.Box(outer.left, inner.top, outer.right, outer.top), 0, inner.left, inner.right),
        "left": (kdb.Box(outer.left, outer.bottom, inner.left, outer.top), 1, inner.bottom, inner.top),
        "right": (kdb.Box(inner.right, outer.bottom, outer.right, outer.top), 1, inner.bottom, inner.top),
    }
    widest = 0
    trouble = []
    for side, (band, axis, start, end) in sides.items():
        spans = sorted(
            (box.left, box.right) if axis == 0 else (box.bottom, box.top)
            for box in (polygon.bbox() for polygon in inside.interacting(kdb.Region(band)).each())
        )
        if not spans:
            trouble.append(f"the {side} side of the ring at {outer} has no contact")
            continue
        reach = start
        bare = 0
        for low, high in spans:
            bare = max(bare, low - reach)
            reach = max(reach, high)
        bare = max(bare, end - reach)
        widest = max(widest, bare)
        if bare > CONTACT_GAP:
            trouble.append(f"the {side} side of the ring at {outer} has {um(bare)} um without a contact, more than {um(CONTACT_GAP)} um")
    return widest, trouble


def unit_lines(units: list[Unit], axis: int) -> list[list[Unit]]:
    """Units joined into rows (axis 0) or columns (axis 1), each ordered along its length.

    Units share a row when their y spans overlap and a column when their x
    spans overlap, directly or through other units.
    """
    def span(unit: Unit) -> tuple[int, int]:
        return (unit.box.bottom, unit.box.top) if axis == 0 else (unit.box.left, unit.box.right)

    lines: list[list[Unit]] = []
    reach = None
    for unit in sorted(units, key=span):
        low, high = span(unit)
        if reach is None or low >= reach:
            lines.append([])
            reach = high
        lines[-1].append(unit)
        reach = max(reach, high)
    return [sorted(line, key=lambda unit: unit.x if axis == 0 else unit.y) for line in lines]


def _irregular(units: list[Unit]) -> list[str]:
    return [f"the capm shape at {unit.box} is not a rectangle, which this check cannot follow" for unit in units if not unit.rectangle]


def _verdict(name: str, check: str, sides: list[tuple[str, str] | None]) -> Result:
    """One result from the MOS and the MIM side of a check: any failure fails, any pass passes."""
    sides = [side for side in sides if side]
    for state in ("fail", "pass"):
        details = [detail for found, detail in sides if found == state]
        if details:
            return Result(name, check, state, "; ".join(details))
    return Result(name, check, "not applicable", "; ".join(detail for _, detail in sides))


def check_dummies(name: str, contents: Contents, found: Extraction) -> Result:
    return _verdict(name, "dummies present", [_row_dummies(contents, found), _unit_dummies(contents, found)])


def _row_dummies(contents: Contents, found: Extraction) -> tuple[str, str]:
    rows = rows_of(found.transistors)
    if not contents.rows and not rows:
        return "not applicable", "the table lists no device row and none is drawn"
    if len(rows) != contents.rows:
        return "fail", f"{len(rows)} device rows found, the table lists {contents.rows}"
    problems = []
    for row in rows:
        where = f"row at y = {um(row[0].y)} um"
        if len(row) < 3:
            problems.append(f"{where} holds {len(row)} devices, too few for a dummy at each end and an active device")
            continue
        for end, device in (("left", row[0]), ("right", row[-1])):
            if device.gate not in contents.supplies:
                problems.append(f"{where}: the {end} end device ({device.describe()}) has its gate off the supplies {list(contents.supplies)}")
            elif not device.is_dummy:
                problems.append(f"{where}: the {end} end device ({device.describe()}) joins two nets")
    if problems:
        return "fail", "; ".join(problems)
    rows_found = "1 row ends" if len(rows) == 1 else f"{len(rows)} rows end"
    return "pass", f"{rows_found} in a dummy at both ends"


def _unit_dummies(contents: Contents, found: Extraction) -> tuple[str, str] | None:
    mim = contents.mim
    units = found.units
    if mim is None and not units:
        return None
    if mim is None:
        return "fail", f"{counted(len(units), 'capacitor unit')} found, the table lists no MIM array"
    dummies = [unit for unit in units if unit.is_dummy]
    if mim.dummy is None:
        if dummies:
            return "fail", f"{counted(len(dummies), 'unit')} with both plates on one net where the table lists no dummy, the first with {dummies[0].describe()}"
        return "not applicable", "the table lists no dummy for the MIM array and no unit is one"

    problems = _irregular(units)
    problems += [f"the dummy with {unit.describe()} is not on {mim.dummy}" for unit in dummies if unit.top_net != mim.dummy]
    held = {}
    for kind, axis, ends in (("row", 0, ("left", "right")), ("column", 1, ("bottom", "top"))):
        lines = [line for line in unit_lines(units, axis) if any(not unit.is_dummy for unit in line)]
        held[kind] = len(lines)
        for line in lines:
            where = f"the row at y = {um(line[0].y)} um" if kind == "row" else f"the column at x = {um(line[0].x)} um"
            for end, unit in zip(ends, (line[0], line[-1])):
                if not unit.is_dummy:
                    problems.append(f"{where}: the {end} end unit ({unit.describe()}) is not a dummy")
    if not held["row"]:
        problems.append("no unit is active")
    if problems:
        return "fail", "; ".join(problems)
    return "pass", f"{counted(held['row'], 'row')} and {counted(held['column'], 'column')} of active units end in a dummy at both ends"


def check_centroids(name: str, contents: Contents, found: Extraction) -> Result:
    check = "centroids coincident"
    if not contents.groups:
        return Result(name, check, "not applicable", "the table lists no matched group")
    _require_nets(name, "group", {net for group in contents.groups for net in group}, found)
    problems = []
    worst = 0.0
    rows = rows_of(found.transistors)
    active = [unit for unit in found.units if not unit.is_dummy]
    plates = {unit.top_net for unit in active}
    for group in contents.groups:
        on_plates = [net for net in group if net in plates]
        if not on_plates:
            members = _device_members(group, rows)
            if members is None:
                problems.append(f"no device row holds active devices on every one of {', '.join(group)}")
                continue
        elif len(on_plates) == len(group):
            units = {net: [unit for unit in active if unit.top_net == net] for net in group}
            irregular = _irregular([unit for net in group for unit in units[net]])
            if irregular:
                problems += irregular
                continue
            members = {net: [(unit.area, unit.x, unit.y) for unit in units[net]] for net in group}
        else:
            problems.append(f"the group {', '.join(group)} joins the MIM top plates {', '.join(on_plates)} with other nets")
            continue

        centres = {}
        for net, weighted in members.items():
            area = sum(weight for weight, _, _ in weighted)
            centres[net] = (
                sum(weight * x for weight, x, _ in weighted) / area,
                sum(weight * y for weight, _, y in weighted) / area,
            )
        first, *others = list(centres)
        for net in others:
            dx = centres[net][0] - centres[first][0]
            dy = centres[net][1] - centres[first][1]
            worst = max(worst, abs(dx), abs(dy))
            if abs(dx) >= GRID_NM or abs(dy) >= GRID_NM:
                problems.append(f"the centroid of {net} lies ({dx:+.1f}, {dy:+.1f}) nm from that of {first}")
    if problems:
        return Result(name, check, "fail", "; ".join(problems))
    groups = ", ".join("/".join(group) for group in contents.groups)
    return Result(name, check, "pass", f"{groups} agree to {worst:.1f} nm")


def _device_members(group: tuple[str, ...], rows: list[list[Transistor]]) -> dict[str, list[tuple[float, float, float]]] | None:
    """Gate area and centre of each active device on each net of the group, or None when no row holds the group whole."""
    # a net of the group may also reach devices outside the matched
    # rows, as a mirror's output reaches the device that it feeds
    matched = [
        row for row in rows
        if all(any(not device.is_dummy and net in (device.source, device.drain) for device in row) for net in group)
    ]
    if not matched:
        return None
    return {
        net: [
            (device.area, device.x, device.y) for row in matched for device in row
            if not device.is_dummy and net in (device.source, device.drain)
        ]
        for net in group
    }


def check_top_plates(name: str, contents: Contents, found: Extraction) -> Result:
    check = "top plates reached"
    mim = contents.mim
    units = found.units
    if mim is None and not units:
        return Result(name, check, "not applicable", "the table lists no MIM array and none is drawn")
    if mim is None:
        return Result(name, check, "fail", f"{counted(len(units), 'capacitor unit')} found, the table lists no MIM array")
    _require_nets(name, "MIM", set(mim.plates) | ({mim.dummy} if mim.dummy else set()), found)

    problems = _irregular(units)
    if len(units) != mim.units:
        problems.append(f"{counted(len(units), 'capacitor unit')} found, the table lists {mim.units}")
    floating = [unit for unit in units if unit.top_net not in found.nets]
    if floating:
        problems.append(f"{counted(len(floating), 'top plate')} on no labelled net, the first that of the unit with {floating[0].describe()}")
    reached = [unit for unit in units if unit.top_net in found.nets]
    active = [unit for unit in reached if not unit.is_dummy]
    dummies = [unit for unit in reached if unit.is_dummy]
    astray = [unit for unit in active if unit.top_net not in mim.plates]
    if astray:
        problems.append(f"{counted(len(astray), 'active unit')} off the plates {list(mim.plates)}, the first with {astray[0].describe()}")
    if mim.dummy is None and dummies:
        problems.append(f"{counted(len(dummies), 'unit')} with both plates on one net where the table lists no dummy, the first with {dummies[0].describe()}")
    elsewhere = [unit for unit in dummies if mim.dummy and unit.top_net != mim.dummy]
    if elsewhere:
        problems.append(f"{counted(len(elsewhere), 'dummy', 'dummies')} off {mim.dummy}, the first with {elsewhere[0].describe()}")
    empty = [net for net in mim.plates if not any(unit.top_net == net for unit in active)]
    if empty:
        problems.append(f"no active unit has its top plate on {', '.join(empty)}")
    if problems:
        return Result(name, check, "fail", "; ".join(problems))
    detail = f"{counted(len(units), 'top plate')} on labelled nets, {len(active)} active on {'/'.join(mim.plates)}"
    if mim.dummy:
        detail += f", {counted(len(dummies), 'dummy', 'dummies')} on {mim.dummy}"
    return Result(name, check, "pass", detail)


def _require_nets(name: str, kind: str, nets: set[str], found: Extraction) -> None:
    unknown = sorted(nets - found.nets)
    if unknown:
        raise LayoutCheckError(f"{name}: {kind} nets {unknown} match no net of the layout, whose nets are {sorted(found.nets)}")


def check_cell(gds, name: str, contents: Contents) -> list[Result]:
    layout = read_cell(gds, name)
    found = extract(layout, name)
    return [check(name, contents, found) for check in (check_rings, check_dummies, check_centroids, check_top_plates)]
