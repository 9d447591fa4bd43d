"""Centroid and guard-ring proof."""

import math
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from . import design
from . import pdk

ARRAY_CELL = "cap_array"
PAIR_CELL = "input_pair"
DUMMY_NET = "VCM"
RING_NET = "VSS"
TOP_SUFFIX = "_TOP"
BOTTOM_SUFFIX = "_BOT"

CENTROID_LIMIT_UM = Fraction(1, 10)
CONTACT_REACH_UM = Fraction(3, 2)

# Metal and via stack from Metal1 up, each layer joined to the next
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# The circle around each contact is a polygon inside the true circle, so
# the reach it grants falls short by under 4 nm and never exceeds the limit.
CIRCLE_SIDES = 64

# Faults named one by one before the rest are only counted
LISTED_FAULTS = 6

# Step between sampled points of the ring's centre line, in database units,
# for the farthest-distance figure only; the verdict is drawn from the shapes.
# Every point of the line lies within half a step of a sample, and the
# distance to the nearest contact changes no faster than the position, so
# the sampled largest distance plus half a step bounds the true one.
SAMPLE_STEP = 20

# Eight places around a unit, one pitch away, as (name, columns, rows)
SIDES = (
    ("bottom left", -1, -1),
    ("left", -1, 0),
    ("top left", -1, 1),
    ("bottom", 0, -1),
    ("top", 0, 1),
    ("bottom right", 1, -1),
    ("right", 1, 0),
    ("top right", 1, 1),
)


class LayoutCheckError(Exception):
    """A check that failed or could not run, with its plain reason."""


@dataclass(frozen=True)
class Unit:
    polygon: db.Polygon
    x: Fraction
    y: Fraction
    group: str

    @property
    def active(self):
        return self.group != DUMMY_NET


@dataclass
class ArrayResult:
    units: list
    centre: tuple
    counts: dict
    offsets: dict
    worst: str
    pitch_um: tuple
    faults: list

    @property
    def passed(self):
        return not self.faults


@dataclass
class RingResult:
    devices: int
    contacts: int
    width_um: float
    farthest_um: float
    step_um: float


def main(point, gds_dir):
    gds_dir = Path(gds_dir)
    passed = True

    # Run each check, each to its own verdict
    for name, check in (("centroid", check_centroid), ("guard ring", check_guard_ring)):
        try:
            summary = check(point, gds_dir)
        except LayoutCheckError as error:
            print(f"FAIL {name}: {error}", flush=True)
            passed = False
        else:
            print(f"PASS {name}: {summary}", flush=True)

    print(f"check-layout {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


def check_centroid(point, gds_dir):
    result = measure_array(point, Path(gds_dir) / f"{ARRAY_CELL}.gds")

    # Print one line per group
    for group, offset in result.offsets.items():
        print(f"  {group:<6} {result.counts[group]:>3} units  centroid offset {offset:.4f} um", flush=True)

    worst = result.worst
    if not result.passed:
        raise LayoutCheckError(_join(result.faults) + f" (worst group {worst}, {result.offsets[worst]:.4f} um)")
    active = sum(result.counts.values())
    pitch = " x ".join(f"{value:.3f}" for value in result.pitch_um)
    play = " x ".join(
        f"{(value - size) / 2:.3f}" for value, size in zip(result.pitch_um, (point.unit_cap.w_um, point.unit_cap.l_um))
    )
    return (
        f"{len(result.units)} units at a pitch of {pitch} um, {active} active, "
        f"each with a unit one pitch away on all eight sides within {play} um, worst group {worst} "
        f"{result.offsets[worst]:.4f} um from the array centre (limit {float(CENTROID_LIMIT_UM)} um)"
    )


def check_guard_ring(point, gds_dir):
    result = measure_ring(point, Path(gds_dir) / f"{PAIR_CELL}.gds")
    return (
        f"{result.devices} devices inside a closed ring {result.width_um:.3f} um wide, "
        f"{result.contacts} contacts, centre line at most {result.farthest_um:.3f} um from a contact "
        f"(sampled every {result.step_um:.3f} um and raised by half a step, limit {float(CONTACT_REACH_UM)} um), "
        f"Metal1 on {RING_NET}"
    )


def measure_array(point, path):
    """Read the units of the array, their groups and each group's centroid."""
    layout, cell = _read(path, ARRAY_CELL)
    scale = _dbu(layout)
    print(f"centroid: reading {ARRAY_CELL} from {path}", flush=True)

    # Collect the labels of the top cell, then flatten
    labels = _labels(layout, cell)
    cell.flatten(True)

    # Find the units
    mim = db.Region(cell.begin_shapes_rec(_layer(layout, "MIM"))).merged()
    if mim.is_empty():
        raise LayoutCheckError(f"{ARRAY_CELL} has no unit capacitor (no MIM shape on {_spelled('MIM')})")

    # Trace each unit's plates to the labels
    extraction, regions = _extract(layout, cell, with_mim=True)
    names = _net_labels(extraction, regions, labels)
    expected = [group for group in design.GROUPS if point.cap_array.units.get(group, 0) > 0]
    faults = _label_faults(labels, expected)
    units = []
    for polygon in mim.each():
        group, fault = _unit_group(polygon, extraction, regions, names, expected, scale)
        if fault:
            faults.append(fault)
            continue
        box = polygon.bbox()
        units.append(Unit(polygon, Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), group))
    faults += _size_faults(units, point, scale)
    if faults:
        raise LayoutCheckError(_join(faults))

    # Check that every group of the design point is drawn
    counts = {group: sum(1 for unit in units if unit.group == group) for group in expected}
    missing = [group for group in expected if counts[group] == 0]
    if missing:
        raise LayoutCheckError(f"no unit of group {', '.join(missing)} in {ARRAY_CELL}")

    # Measure each centroid from the centre of the active units. Dummies stay out of
    # the reference, since a dummy moved outward would otherwise shift every group.
    whole = db.Box()
    for unit in units:
        if unit.active:
            whole += unit.polygon.bbox()
    centre_x = Fraction(whole.left + whole.right, 2)
    centre_y = Fraction(whole.bottom + whole.top, 2)
    squares = {}
    for group in expected:
        members = [unit for unit in units if unit.group == group]
        dx = sum(unit.x for unit in members) / len(members) - centre_x
        dy = sum(unit.y for unit in members) / len(members) - centre_y
        squares[group] = (dx * dx + dy * dy) * scale * scale
    offsets = {group: math.sqrt(square) for group, square in squares.items()}

    # Pick the worst group in the fixed group order, so ties and read order do not matter
    worst = max(expected, key=lambda group: squares[group])
    limit = CENTROID_LIMIT_UM * CENTROID_LIMIT_UM
    faults = [
        f"{group} centroid {offsets[group]:.4f} um from the array centre, limit {float(CENTROID_LIMIT_UM)} um"
        for group in expected
        if squares[group] > limit
    ]

    # Check the counts against the design point
    for group in expected:
        if counts[group] != point.cap_array.units[group]:
            faults.append(f"{group} has {counts[group]} units, the design point has {point.cap_array.units[group]}")

    pitch = _pitches(units)
    faults += _edge_faults(units, pitch, scale)
    centre = (float(centre_x * scale), float(centre_y * scale))
    pitch_um = tuple(None if value is None else float(value * scale) for value in pitch)
    return ArrayResult(units, centre, counts, offsets, worst, pitch_um, faults)


def _size_faults(units, point, scale):
    """Units that are not the design point's unit rectangle, since each counts alike in its centroid."""
    width = round(point.unit_cap.w_um / scale)
    height = round(point.unit_cap.l_um / scale)
    faults = []
    for unit in units:
        box = unit.polygon.bbox()
        if unit.polygon.is_box() and (box.width(), box.height()) == (width, height):
            continue
        shape = f"{float(box.width() * scale):.3f} x {float(box.height() * scale):.3f} um" if unit.polygon.is_box() else "not a rectangle"
        faults.append(
            f"unit at ({float(unit.x * scale):.3f}, {float(unit.y * scale):.3f}) um is {shape}, "
            f"the design point's unit is {point.unit_cap.w_um:.3f} x {point.unit_cap.l_um:.3f} um"
        )
    return faults


def measure_ring(point, path):
    """Find the closed ptap ring around the input devices and prove its contacts and tie."""
    layout, cell = _read(path, PAIR_CELL)
    scale = _dbu(layout)
    print(f"guard ring: reading {PAIR_CELL} from {path}", flush=True)

    labels = _labels(layout, cell)
    cell.flatten(True)

    def region(name):
        return db.Region(cell.begin_shapes_rec(_layer(layout, name))).merged()

    # Find the input devices
    activ = region("Activ")
    gates = (region("GatPoly") & activ).merged()
    if gates.is_empty():
        raise LayoutCheckError(f"{PAIR_CELL} has no input device (no GatPoly over Activ)")
    devices = gates.count()

    # Find the Activ and pSD loop that holds every device
    ring_area = (activ & region("pSD")).merged()
    if ring_area.is_empty():
        raise LayoutCheckError(f"no guard ring in {PAIR_CELL}, no Activ has pSD over it")
    loops = [polygon for polygon in ring_area.each() if polygon.holes() > 0]
    if not loops:
        raise LayoutCheckError("the guard ring has a gap, its Activ with pSD forms no closed loop")
    ring = _enclosing_loop(loops, gates)
    if ring is None:
        outside = _outside_devices(loops, gates)
        first = outside.bbox().center()
        raise LayoutCheckError(
            f"{outside.count()} of {devices} input devices lie outside the guard ring, "
            f"the first at ({_um(first.x, scale):.3f}, {_um(first.y, scale):.3f}) um"
        )
    ring_region = db.Region(ring)

    # Check the Metal1 loop over the ring
    metal1 = region("Metal1")
    covered = (ring_region & metal1).merged()
    if covered.is_empty():
        raise LayoutCheckError("the guard ring has no Metal1 over it")
    metal_loop = _enclosing_loop([polygon for polygon in covered.each() if polygon.holes() > 0], gates)
    if metal_loop is None:
        raise LayoutCheckError("the Metal1 over the guard ring has a gap and forms no closed loop around the devices")

    # Check the contacts along the centre line
    contacts = region("Cont").inside(covered)
    if contacts.is_empty():
        raise LayoutCheckError("the guard ring has no contact on both its Activ and its Metal1")
    width = 2 * ring.area() / ring.perimeter()
    centre_line = _centre_line(ring, width)
    reach = _reach(contacts, CONTACT_REACH_UM / scale)
    gaps = (centre_line - reach).merged()
    if not gaps.is_empty():
        longest = max(gaps.each(), key=lambda edge: edge.length())
        where = longest.bbox().center()
        raise LayoutCheckError(
            f"{_um(gaps.length(), scale):.3f} um of the guard ring's centre line is farther than "
            f"{float(CONTACT_REACH_UM)} um from a contact, the longest stretch "
            f"{_um(longest.length(), scale):.3f} um at ({_um(where.x, scale):.3f}, {_um(where.y, scale):.3f}) um"
        )

    # Trace the ring's Metal1 to a VSS label
    extraction, regions = _extract(layout, cell, with_mim=False)
    names = _net_labels(extraction, regions, labels)
    net = extraction.probe_net(regions["Metal1"], _inner_point(metal_loop))
    reached = names.get(_net_key(net), set()) if net is not None else set()
    if RING_NET not in reached:
        found = f"it reaches {', '.join(sorted(reached))}" if reached else "it reaches no label"
        raise LayoutCheckError(f"the guard ring's Metal1 reaches no {RING_NET} label, {found}")

    # Raise the sampled figure by half a step and round it up to a database unit, so it is never below the truth
    farthest = math.ceil(_farthest(centre_line, contacts, CONTACT_REACH_UM / scale) + SAMPLE_STEP / 2)
    return RingResult(devices, contacts.count(), _um(width, scale), _um(farthest, scale), _um(SAMPLE_STEP, scale))


def _read(path, name):
    if not path.is_file():
        raise LayoutCheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise LayoutCheckError(f"{path} has no cell {name}")
    return layout, cell


def _dbu(layout):
    # Keep the database unit exact, so a limit of 0.1 um is 100 units and not a rounded float
    return Fraction(repr(layout.dbu))


def _um(value, scale):
    return float(value * scale)


def _layer(layout, name):
    number, datatype = pdk.LAYERS[name]
    return layout.layer(number, datatype)


def _spelled(name):
    number, datatype = pdk.LAYERS[name]
    return f"{number}/{datatype}"


def _join(faults):
    named = faults[:LISTED_FAULTS]
    text = "; ".join(named)
    if len(faults) > len(named):
        text += f"; and {len(faults) - len(named)} more"
    return text


def _labels(layout, cell):
    """Texts of the cell itself on each metal's text layer, as (name, metal, point)."""
    found = []
    for metal in METALS:
        for shape in cell.shapes(_layer(layout, f"{metal}.text")).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text_pos))
    return found


def _extract(layout, cell, with_mim):
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = (("MIM", "Vmim") if with_mim else ()) + STACK
    regions = {name: extraction.make_layer(_layer(layout, name), name) for name in layers}

    # Join each layer to itself and to the next one up
    for name in layers:
        extraction.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extraction.connect(regions[lower], regions[upper])
    if with_mim:
        extraction.connect(regions["MIM"], regions["Vmim"])
        extraction.connect(regions["Vmim"], regions["TopMetal1"])

    extraction.extract_netlist()
    return extraction, regions


def _net_key(net):
    return (net.circuit().cell_index, net.cluster_id)


def _net_labels(extraction, regions, labels):
    names = {}
    for name, metal, position in labels:
        net = extraction.probe_net(regions[metal], position)
        if net is not None:
            names.setdefault(_net_key(net), set()).add(name)
    return names


def _label_group(name, suffix):
    return name[: -len(suffix)] if name.endswith(suffix) else None


def _label_faults(labels, expected):
    """Name every group label of the top cell whose group is not in the design point."""
    faults = []
    for name in sorted({name for name, _, _ in labels}):
        for suffix in (TOP_SUFFIX, BOTTOM_SUFFIX):
            group = _label_group(name, suffix)
            if group is None:
                continue
            if group not in design.GROUPS:
                faults.append(f"label {name} names no group")
            elif group not in expected:
                faults.append(f"label {name} names group {group}, which the design point does not use")
    return faults


def _unit_group(polygon, extraction, regions, names, expected, scale):
    """Return (group, None) for a unit, or (None, reason) if its plates do not name one group."""
    centre = polygon.bbox().center()
    where = f"unit at ({_um(centre.x, scale):.3f}, {_um(centre.y, scale):.3f}) um"

    # Trace the top plate through Vmim
    top_net = extraction.probe_net(regions["MIM"], _inner_point(polygon))
    top_labels = names.get(_net_key(top_net), set()) if top_net is not None else set()

    # Trace the bottom plate, each piece of Metal5 under the MIM
    under = regions["Metal5"] & db.Region(polygon)
    bottom_nets = {}
    for piece in under.merged().each():
        net = extraction.probe_net(regions["Metal5"], _inner_point(piece))
        if net is not None:
            bottom_nets[_net_key(net)] = net
    if not bottom_nets:
        return None, f"{where} has no Metal5 bottom plate"
    if len(bottom_nets) > 1:
        return None, f"{where} has a bottom plate split over {len(bottom_nets)} nets"
    bottom_key = next(iter(bottom_nets))
    bottom_labels = names.get(bottom_key, set())

    # Allow one net for both plates only on a dummy
    if top_net is not None and _net_key(top_net) == bottom_key and bottom_labels != {DUMMY_NET}:
        return None, f"{where} has its top and bottom plates shorted"

    # Read one name from each plate
    plates = []
    for side, found, suffix in (("top", top_labels, TOP_SUFFIX), ("bottom", bottom_labels, BOTTOM_SUFFIX)):
        if not found:
            return None, f"{where} has a {side} plate that reaches no label"
        if len(found) > 1:
            return None, f"{where} has a {side} plate that carries {', '.join(sorted(found))}"
        name = next(iter(found))
        if name == DUMMY_NET:
            plates.append(DUMMY_NET)
            continue
        group = _label_group(name, suffix)
        other = BOTTOM_SUFFIX if suffix == TOP_SUFFIX else TOP_SUFFIX
        if group is None and name.endswith(other):
            return None, f"{where} has label {name} on its {side} plate, which belongs on the other plate"
        if group is None or group not in design.GROUPS:
            return None, f"{where} has label {name} on its {side} plate, which names no group"
        if group not in expected:
            return None, f"{where} belongs to group {group}, which the design point does not use"
        plates.append(group)

    if plates[0] != plates[1]:
        top_name, bottom_name = next(iter(top_labels)), next(iter(bottom_labels))
        return None, f"{where} has plates that disagree, top {top_name} and bottom {bottom_name}"
    return plates[0], None


def _pitches(units):
    """Pitch of the array along x and along y, None along an axis where no two units sit side by side."""
    box = units[0].polygon.bbox()
    across_x = [(unit.x, unit.y) for unit in units]
    across_y = [(unit.y, unit.x) for unit in units]
    return _axis_pitch(across_x, box.height()), _axis_pitch(across_y, box.width())


def _axis_pitch(centres, size):
    """Most common distance from a unit to the nearest unit ahead of it in its row, the shorter on a tie.

    Centres are (along, across), and a unit counts as in the row when its
    centre lies less than half the unit size across from it.
    """
    distances = Counter()
    for along, across in centres:
        ahead = [other - along for other, beside in centres if other > along and 2 * abs(beside - across) < size]
        if ahead:
            distances[min(ahead)] += 1
    if not distances:
        return None
    return max(distances, key=lambda distance: (distances[distance], -distance))


def _edge_faults(units, pitch, scale):
    """Name every active unit without another unit one pitch away on each of its eight sides.

    A neighbour may sit up to half the space between units from its place,
    along each axis, so an active unit fails once a dummy beside it is
    pulled away by more than half the space.
    """
    box = units[0].polygon.bbox()
    pitch_x, pitch_y = pitch
    reach_x = (pitch_x - box.width()) / 2 if pitch_x is not None else 0
    reach_y = (pitch_y - box.height()) / 2 if pitch_y is not None else 0

    def occupied(x, y):
        return any(abs(unit.x - x) <= reach_x and abs(unit.y - y) <= reach_y for unit in units)

    faults = []
    for unit in sorted(units, key=lambda unit: (unit.y, unit.x)):
        if not unit.active:
            continue

        # Look for a unit at each of the eight places around this one
        missing = []
        for name, columns, rows in SIDES:
            if (columns and pitch_x is None) or (rows and pitch_y is None):
                missing.append(name)
                continue
            x = unit.x + columns * (pitch_x or 0)
            y = unit.y + rows * (pitch_y or 0)
            if not occupied(x, y):
                missing.append(name)

        if missing:
            sides = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
            faults.append(
                f"active unit of {unit.group} at ({_um(unit.x, scale):.3f}, {_um(unit.y, scale):.3f}) um "
                f"is on the array edge, with no unit one pitch away at its {sides}"
            )
    return faults


def _inner_point(polygon):
    """A point inside a polygon, the mean corner of its largest convex piece."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda part: part.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def _holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def _enclosing_loop(loops, gates):
    """The smallest loop whose holes hold every gate, or None."""
    for loop in sorted(loops, key=lambda polygon: (polygon.area(), polygon.bbox().left, polygon.bbox().bottom)):
        if gates.not_inside(_holes(loop)).is_empty():
            return loop
    return None


def _outside_devices(loops, gates):
    """Gates outside the holes of the loop that holds the most of them."""
    best = min(loops, key=lambda loop: gates.not_inside(_holes(loop)).count())
    return gates.not_inside(_holes(best))


def _centre_line(ring, width):
    """Edges halfway across the ring, drawn as each hole grown by half the mean width.

    The mean width 2 x area / perimeter is exact for a ring of even width,
    and the grown hole then runs along the middle of every side.
    """
    half = int(round(width / 2))
    return _holes(ring).sized(half).edges()


def _circle(radius):
    # Round the corners toward the centre, so the polygon lies inside the circle
    points = []
    for index in range(CIRCLE_SIDES):
        angle = 2 * math.pi * index / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def _reach(contacts, radius):
    """Everything within the radius of a contact, from the Minkowski sum with a circle."""
    return contacts.minkowski_sum(_circle(float(radius))).merged()


def _farthest(centre_line, contacts, reach):
    """Largest distance from a sampled point of the centre line to its nearest contact, samples at most a step apart."""
    boxes = [polygon.bbox() for polygon in contacts.each()]

    # Sort the contacts into square buckets one reach wide
    size = int(reach)
    buckets = {}
    for box in boxes:
        for column in range(box.left // size, box.right // size + 1):
            for row in range(box.bottom // size, box.top // size + 1):
                buckets.setdefault((column, row), []).append(box)

    farthest = 0.0
    for edge in centre_line.each():
        steps = max(1, math.ceil(edge.length() / SAMPLE_STEP))
        for step in range(steps + 1):
            x = edge.p1.x + (edge.p2.x - edge.p1.x) * step / steps
            y = edge.p1.y + (edge.p2.y - edge.p1.y) * step / steps

            # Look in the nine buckets around the point, which hold every contact within reach
            column, row = int(x // size), int(y // size)
            near = [
                box
                for dx in (-1, 0, 1)
                for dy in (-1, 0, 1)
                for box in buckets.get((column + dx, row + dy), ())
            ]
            farthest = max(farthest, min(_box_distance(box, x, y) for box in (near or boxes)))
    return farthest


def _box_distance(box, x, y):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)
