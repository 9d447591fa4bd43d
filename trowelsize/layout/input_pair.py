"""Input pair layout."""

import math

import klayout.db as db

from ..design import DesignError
from . import common

CELL = "input_pair"

# Kit rules, um
CONT = 0.16
CONT_SPACE = 0.18
GATE_CONT_ENCLOSURE = 0.07
VIA1 = 0.19
VIA1_SPACE = 0.22
VIA1_ENDCAP = 0.05
TRACK_MIN = 0.3

# Smallest ptap1 side, the PCell's Wmin
TAP_MIN = 0.78

# Drawn sizes, um
# HEAD_GAP keeps the gate buses 0.25 um off the ends of the PCell's Metal1
# strips, above M1.e's 0.22 um.
HEAD_GAP = 0.25
HEAD = 0.5
RING_GAP = 1.0
TRACK = 1.0


snap = common.snap


def rectangle(cell, layout, name, left, bottom, right, top):
    common.box(cell, layout, name, snap(left), snap(bottom), snap(right), snap(top))


def grow(bounds, amount):
    left, bottom, right, top = bounds
    return (left - amount, bottom - amount, right + amount, top + amount)


def microns(value):
    """PCell size string of a length in um, such as '10u'."""
    return f"{snap(value):.6g}u"


def place(cell, child, x, y):
    """Insert a cell with its origin at a point in um."""
    offset = db.Point(common.um(snap(x)), common.um(snap(y)))
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(offset)))


def boxes(layout, cell, name):
    """Shapes of one layer of a cell, left to right, as boxes in um."""
    shapes = cell.shapes(common.layer(layout, name)).each()
    return sorted((shape.dbox for shape in shapes if shape.is_box()), key=lambda box: (box.left, box.bottom))


def head_columns(length):
    """Cuts across a gate head, as many as both Cont and Via1 fit into the gate length."""
    contacts = common.cut_count(length, CONT, CONT_SPACE, GATE_CONT_ENCLOSURE)
    vias = common.cut_count(length, VIA1, VIA1_SPACE, VIA1_ENDCAP)
    columns = min(contacts, vias)
    if columns < 1:
        raise DesignError(f"gate length {length} um takes no Cont and Via1 on its head")
    return columns


def via_stack(layout, bottom, top, columns, rows):
    return common.pcell(layout, "via_stack", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
    })


class Row:
    """Gates and source-drain strips of the nmosHV row, left to right, in um."""

    def __init__(self, pair, layout):
        self.order = pair.finger_order()
        self.dummies = pair.dummy_gates_per_end
        self.gates = ["D"] * self.dummies + self.order + ["D"] * self.dummies
        self.length = pair.l_um
        self.width = pair.finger_w_um

        # Build one nmosHV with every gate, dummies included
        count = len(self.gates)
        self.device = common.pcell(layout, "nmosHV", {
            "w": microns(self.width * count), "l": microns(self.length), "ng": count,
        })

        # Read the fingers and strips the PCell drew
        self.poly = boxes(layout, self.device, "GatPoly")
        self.strips = boxes(layout, self.device, "Metal1")
        if len(self.poly) != count or len(self.strips) != count + 1:
            raise DesignError(
                f"nmosHV drew {len(self.poly)} gates and {len(self.strips)} strips for {count} fingers"
            )
        activ = self.device.dbbox_per_layer(common.layer(layout, "Activ"))
        self.left = activ.left
        self.right = activ.right
        self.centre = (activ.left + activ.right) / 2

        # Place A heads above the Activ, B heads below
        self.top_head = (self.width + HEAD_GAP, self.width + HEAD_GAP + HEAD)
        self.bottom_head = (-HEAD_GAP - HEAD, -HEAD_GAP)

    def gate_centre(self, index):
        return self.poly[index].center().x

    def strip_centre(self, index):
        return self.strips[index].center().x

    def strip_net(self, index):
        offset = index - self.dummies
        if offset <= 0 or offset >= len(self.order) or offset % 2 == 0:
            return "TAIL"
        return "DRP" if self.order[offset - 1] == "A" else "DRN"

    def centroid(self, side):
        centres = [self.gate_centre(index) for index, gate in enumerate(self.gates) if gate == side]
        return sum(centres) / len(centres)

    def core(self):
        return (self.left, self.bottom_head[0], self.right, self.top_head[1])

    def tracks(self):
        """Metal2 tracks over the Activ, bottom to top, mirrored about its middle."""
        width = min(TRACK, snap(self.width / 4 - 0.5))
        if width < TRACK_MIN:
            raise DesignError(f"finger width {self.width} um leaves no room for four Metal2 tracks")
        names = ("TAIL", "DRN", "DRP", "TAIL")
        rows = []
        for slot, name in enumerate(names):
            middle = self.width * (2 * slot + 1) / 8
            rows.append((name, middle - width / 2, middle + width / 2))
        return rows


def draw_row(cell, layout, row):
    place(cell, row.device, 0, 0)

    # Run each gate out to its heads
    # Active heads go up to Metal2, dummy heads stop on Metal1 for the ties.
    columns = head_columns(row.length)
    joined = via_stack(layout, "GatPoly", "Metal2", columns, 1)
    tied = via_stack(layout, "GatPoly", "Metal1", columns, 1)
    for index, gate in enumerate(row.gates):
        poly = row.poly[index]
        stack = tied if gate == "D" else joined
        if gate in "AD":
            rectangle(cell, layout, "GatPoly", poly.left, poly.top, poly.right, row.top_head[1])
            place(cell, stack, poly.center().x, sum(row.top_head) / 2)
        if gate in "BD":
            rectangle(cell, layout, "GatPoly", poly.left, row.bottom_head[0], poly.right, poly.bottom)
            place(cell, stack, poly.center().x, sum(row.bottom_head) / 2)
    return columns


def draw_gate_buses(cell, layout, row):
    """Join A heads to INP and B heads to INN over the same span of fingers."""
    first = row.poly[row.dummies].left
    last = row.poly[row.dummies + len(row.order) - 1].right
    for bottom, top in (row.top_head, row.bottom_head):
        rectangle(cell, layout, "Metal1", first, bottom, last, top)
        rectangle(cell, layout, "Metal2", first, bottom, last, top)


def draw_tracks(cell, layout, row):
    # Widen the PCell's strips only where a track takes them up
    _, low, high = row.tracks()[0]
    rows = common.cut_count(high - low, VIA1, VIA1_SPACE, VIA1_ENDCAP)
    stack = via_stack(layout, "Metal1", "Metal2", 1, rows)
    reach = stack.dbbox().width() / 2
    left = row.strip_centre(0) - reach
    right = row.strip_centre(len(row.strips) - 1) + reach
    count = 0
    for name, bottom, top in row.tracks():
        rectangle(cell, layout, "Metal2", left, bottom, right, top)

        # Land a via stack on each strip of this net
        for index in range(len(row.strips)):
            if row.strip_net(index) == name:
                place(cell, stack, row.strip_centre(index), (bottom + top) / 2)
                count += rows
    return count


def fit_ring(inner, width):
    """Widen the ring's inside so that each ptap1 side is a whole number of contact pitches longer than wide.

    The four ptap1 overlap at the corners. A side of that length centres its
    contacts as the ring width does, so the corner contacts of two sides fall
    on each other instead of overlapping in part.
    """
    if width < TAP_MIN:
        raise DesignError(f"guard ring width {width} um is under the ptap1 minimum of {TAP_MIN} um")

    # Read the contact pitch from a square ptap1 one ring width wide
    scratch = common.new_layout()
    probe = common.pcell(scratch, "ptap1", {"w": microns(width), "l": microns(width)})
    rows = sorted({round(box.bottom, 3) for box in boxes(scratch, probe, "Cont")})
    pitch = rows[1] - rows[0]

    # Grow each span to the next whole pitch, evenly on both sides
    left, bottom, right, top = inner
    spans = []
    for low, high in ((left, right), (bottom, top)):
        steps = math.ceil((high - low + width) / pitch - 1e-9)
        spans.append(snap(steps * pitch - width))
    extra_x = snap((spans[0] - (right - left)) / 2)
    extra_y = snap((spans[1] - (top - bottom)) / 2)
    return (left - extra_x, bottom - extra_y, left - extra_x + spans[0], bottom - extra_y + spans[1])


def draw_dummy_ties(cell, layout, row, ring_inner, ring_width):
    """Run the dummy heads at both ends out to the middle of the ring's sides."""
    reach = ring_width / 2
    ends = (
        (ring_inner[0] - reach, row.poly[row.dummies - 1].right),
        (row.poly[len(row.gates) - row.dummies].left, ring_inner[2] + reach),
    )
    for left, right in ends:
        for bottom, top in (row.top_head, row.bottom_head):
            rectangle(cell, layout, "Metal1", left, bottom, right, top)


def draw_guard_ring(cell, layout, inner, width):
    """Close a ptap ring tied to VSS from four ptap1 that overlap at the corners."""
    left, bottom, right, top = grow(inner, width)
    across = right - left
    tall = top - bottom

    # Lay the bands along the bottom and top, the sides up the full height
    band = common.pcell(layout, "ptap1", {"w": microns(across), "l": microns(width)})
    side = common.pcell(layout, "ptap1", {"w": microns(width), "l": microns(tall)})
    place(cell, band, left, bottom)
    place(cell, band, left, top - width)
    place(cell, side, left, bottom)
    place(cell, side, right - width, bottom)

    # Check that the corner contacts fall on each other
    ring = db.Region(db.Box(*[common.um(value) for value in (left, bottom, right, top)]))
    ring -= db.Region(db.Box(*[common.um(value) for value in inner]))
    cuts = db.Region(cell.begin_shapes_rec(common.layer(layout, "Cont"))).merged() & ring
    square = common.um(CONT)
    for cut in cuts.each():
        box = cut.bbox()
        if not cut.is_box() or box.width() != square or box.height() != square:
            where = box.center().to_dtype(layout.dbu)
            raise RuntimeError(f"guard ring contacts overlap in part at ({where.x:.3f}, {where.y:.3f}) um")

    common.label(cell, layout, "Metal1", "VSS", snap(left + width / 2), snap((bottom + top) / 2))
    print(f"  guard ring {across:.3f} x {tall:.3f} um, {width} um wide, {cuts.count()} contacts")


def label_ports(cell, layout, row):
    middle = snap(row.centre)
    common.label(cell, layout, "Metal2", "INP", middle, snap(sum(row.top_head) / 2))
    common.label(cell, layout, "Metal2", "INN", middle, snap(sum(row.bottom_head) / 2))
    labelled = set()
    for name, bottom, top in row.tracks():
        if name not in labelled:
            common.label(cell, layout, "Metal2", name, middle, snap((bottom + top) / 2))
            labelled.add(name)


def generate(point, target):
    pair = point.input_pair
    layout = common.new_layout()
    cell = layout.create_cell(CELL)
    row = Row(pair, layout)
    dummies = "dummy gate" if row.dummies == 1 else "dummy gates"
    print(f"  {len(row.order)} fingers {''.join(row.order)}, W {row.width} um, L {row.length} um, "
          f"{row.dummies} {dummies} at each end")

    # Check both centroids
    for side in "AB":
        error = row.centroid(side) - row.centre
        if abs(error) > 1e-6:
            raise DesignError(f"side {side} centroid is {error:.4f} um off the row centre")

    # Draw the row and its wiring
    columns = draw_row(cell, layout, row)
    draw_gate_buses(cell, layout, row)
    track_vias = draw_tracks(cell, layout, row)
    print(f"  nmosHV with ng {len(row.gates)}, {columns} Cont and {columns} Via1 on each active gate head, "
          f"{track_vias} Via1 on the tracks")

    # Tie the dummies and enclose the pair
    width = pair.guard_ring_w_um
    ring_inner = fit_ring(grow(row.core(), RING_GAP), width)
    draw_dummy_ties(cell, layout, row, ring_inner, width)
    draw_guard_ring(cell, layout, ring_inner, width)

    label_ports(cell, layout, row)
    common.write(layout, target)

    bounds = cell.dbbox()
    report = {
        "cell": CELL,
        "width_um": round(bounds.width(), 3),
        "height_um": round(bounds.height(), 3),
        "area_um2": round(bounds.width() * bounds.height(), 2),
        "finger_order": "".join(row.order),
        "gates": "".join(row.gates),
    }
    print(f"  {CELL} {report['width_um']} x {report['height_um']} um, {report['area_um2']} um2")
    return report
