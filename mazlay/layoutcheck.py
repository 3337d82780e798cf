import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .sky130 import layers, rules
from .units import GRID_NM, NM_PER_UM

CHECKS = ("ring closed", "dummies present", "centroids coincident")
RING_KINDS = ("substrate", "nwell")

# a ring's contacts may leave no stretch longer than one contact pitch bare
CONTACT_GAP = round((rules.LICON_SIZE + rules.MCON_SPACE) * NM_PER_UM)

# neighbouring gates further apart than this start a new row
ROW_GAP = 2000

ENTRY_KEYS = {"rings", "rows", "supplies", "groups"}


class LayoutCheckError(Exception):
    """The check cannot run: a file, cell, table entry or net is missing or garbled."""


@dataclass(frozen=True)
class Contents:
    """What a cell must contain, as its table entry states it."""

    rings: dict[str, int]
    rows: int
    supplies: tuple[str, ...]
    groups: tuple[tuple[str, ...], ...]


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
class Extraction:
    transistors: list[Transistor]
    nets: set[str]
    taps: dict[str, list[kdb.Polygon]] = field(default_factory=dict)
    contacts: list[kdb.Box] = field(default_factory=list)


def um(units: float) -> str:
    return f"{units / NM_PER_UM:.3f}"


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
    if not isinstance(entry, dict) or set(entry) != ENTRY_KEYS:
        keys = sorted(entry) if isinstance(entry, dict) else entry
        raise LayoutCheckError(f"{where}: needs exactly the keys {sorted(ENTRY_KEYS)}, has {keys}")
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
    return Contents(dict(rings), rows, tuple(supplies), tuple(tuple(group) for group in groups))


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


def extract(layout: kdb.Layout, name: str) -> Extraction:
    """MOS devices and named nets of a flat cell, from its drawn layers alone."""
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
    metals = ((li, layers.LI, "li"), (met1, layers.MET1, "met1"), (met2, layers.MET2, "met2"), (met3, layers.MET3, "met3"))
    texts = [l2n.make_text_layer(layout.layer(*layers.LABEL_OF[pair]), f"{label}_label") for _, pair, label in metals]

    # resistor bodies are cut out, so that the heads of a poly resistor stay two nets
    conductor = poly - polyres
    ngate = (poly & diff & nsdm) - nwell
    pgate = poly & diff & psdm & nwell
    nsd = (diff & nsdm) - nwell - poly
    psd = (diff & psdm & nwell) - poly
    for region, label in ((conductor, "conductor"), (ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"), (psd, "psd")):
        l2n.register(region, label)

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": conductor})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd, "G": pgate, "P": conductor})

    for region in (nsd, psd, conductor, tap, licon, li, mcon, met1, via, met2, via2, met3):
        l2n.connect(region)
    for lower, upper in (
        (nsd, licon), (psd, licon), (conductor, licon), (tap, licon),
        (licon, li), (li, mcon), (mcon, met1), (met1, via), (via, met2), (met2, via2), (via2, met3),
    ):
        l2n.connect(lower, upper)
    for (metal, _, _), text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()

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
    return Extraction(transistors, nets, taps, contacts)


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


def check_dummies(name: str, contents: Contents, found: Extraction) -> Result:
    check = "dummies present"
    rows = rows_of(found.transistors)
    if not contents.rows and not rows:
        return Result(name, check, "not applicable", "the table lists no device row and none is drawn")
    if len(rows) != contents.rows:
        return Result(name, check, "fail", f"{len(rows)} device rows found, the table lists {contents.rows}")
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
        return Result(name, check, "fail", "; ".join(problems))
    rows_found = "1 row ends" if len(rows) == 1 else f"{len(rows)} rows end"
    return Result(name, check, "pass", f"{rows_found} in a dummy at both ends")


def check_centroids(name: str, contents: Contents, found: Extraction) -> Result:
    check = "centroids coincident"
    if not contents.groups:
        return Result(name, check, "not applicable", "the table lists no matched group")
    unknown = sorted({net for group in contents.groups for net in group} - found.nets)
    if unknown:
        raise LayoutCheckError(f"{name}: group nets {unknown} match no net of the layout, whose nets are {sorted(found.nets)}")
    problems = []
    worst = 0.0
    rows = rows_of(found.transistors)
    for group in contents.groups:
        # a net of the group may also reach devices outside the matched
        # rows, as a mirror's output reaches the device that it feeds
        matched = [
            row for row in rows
            if all(any(not device.is_dummy and net in (device.source, device.drain) for device in row) for net in group)
        ]
        if not matched:
            problems.append(f"no device row holds active devices on every one of {', '.join(group)}")
            continue
        centres = {}
        for net in group:
            members = [
                device for row in matched for device in row
                if not device.is_dummy and net in (device.source, device.drain)
            ]
            area = sum(device.area for device in members)
            centres[net] = (
                sum(device.area * device.x for device in members) / area,
                sum(device.area * device.y for device in members) / area,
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


def check_cell(gds, name: str, contents: Contents) -> list[Result]:
    layout = read_cell(gds, name)
    found = extract(layout, name)
    return [check(name, contents, found) for check in (check_rings, check_dummies, check_centroids)]
