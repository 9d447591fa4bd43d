"""Input pair layout."""

import klayout.db as db

from ..design import DesignError
from . import common

CELL = "input_pair"

# Kit rules, um
CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
CONT_GATE_SPACE = 0.11
GATE_ENDCAP = 0.18
VIA1 = 0.19
VIA1_SPACE = 0.22
VIA1_ENCLOSURE = 0.05
PSD_ENCLOSURE = 0.03
TRACK_MIN = 0.3

# Drawn sizes, um
# A 0.54 um diffusion carries a 0.34 um Metal1 strip, wide enough to land Via1.
# HEAD_GAP keeps the gate buses 0.25 um off the strip ends, above M1.e's 0.22 um.
DIFFUSION = 0.54
STRIP = 0.34
HEAD_GAP = 0.25
HEAD = 0.5
OXIDE_MARGIN = 0.5
RING_GAP = 1.0
TRACK = 1.0


snap = common.snap


def rectangle(cell, layout, name, left, bottom, right, top):
    common.box(cell, layout, name, snap(left), snap(bottom), snap(right), snap(top))


def grow(bounds, amount):
    left, bottom, right, top = bounds
    return (left - amount, bottom - amount, right + amount, top + amount)


def fill(cell, layout, name, size, space, enclosure, bounds):
    """Fill a rectangle with a centred array of square cuts and return the count."""
    corners = common.cut_array(name, size, space, enclosure, *bounds)
    for x, y in corners:
        rectangle(cell, layout, name, x, y, x + size, y + size)
    return len(corners)


def contacts(cell, layout, *bounds):
    return fill(cell, layout, "Cont", CONT, CONT_SPACE, CONT_ENCLOSURE, bounds)


def vias(cell, layout, *bounds):
    return fill(cell, layout, "Via1", VIA1, VIA1_SPACE, VIA1_ENCLOSURE, bounds)


def ring(cell, layout, name, outer, inner):
    polygon = db.Polygon(db.Box(*[common.um(snap(value)) for value in outer]))
    polygon.insert_hole(db.Box(*[common.um(snap(value)) for value in inner]))
    cell.shapes(common.layer(layout, name)).insert(polygon)


class Row:
    """Gates and diffusions of the finger row, left to right, in um."""

    def __init__(self, pair):
        self.order = pair.finger_order()
        self.dummies = pair.dummy_gates_per_end
        self.gates = ["D"] * self.dummies + self.order + ["D"] * self.dummies
        self.length = pair.l_um
        self.width = pair.finger_w_um
        self.pitch = self.length + DIFFUSION
        self.right = len(self.gates) * self.pitch + DIFFUSION
        self.centre = self.right / 2

        # Place A heads above the Activ, B heads below
        self.top_head = (self.width + HEAD_GAP, self.width + HEAD_GAP + HEAD)
        self.bottom_head = (-HEAD_GAP - HEAD, -HEAD_GAP)

    def gate_left(self, index):
        return DIFFUSION + index * self.pitch

    def gate_centre(self, index):
        return self.gate_left(index) + self.length / 2

    def diffusion_centre(self, index):
        return index * self.pitch + DIFFUSION / 2

    def diffusion_net(self, index):
        offset = index - self.dummies
        if offset <= 0 or offset >= len(self.order) or offset % 2 == 0:
            return "TAIL"
        return "DRP" if self.order[offset - 1] == "A" else "DRN"

    def centroid(self, side):
        centres = [self.gate_centre(index) for index, gate in enumerate(self.gates) if gate == side]
        return sum(centres) / len(centres)

    def core(self):
        return (0, self.bottom_head[0], self.right, self.top_head[1])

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
    rectangle(cell, layout, "Activ", 0, 0, row.right, row.width)

    # Draw gates and their contact heads
    for index, gate in enumerate(row.gates):
        left = row.gate_left(index)
        right = left + row.length
        bottom = row.bottom_head[0] if gate in "BD" else -GATE_ENDCAP
        top = row.top_head[1] if gate in "AD" else row.width + GATE_ENDCAP
        rectangle(cell, layout, "GatPoly", left, bottom, right, top)
        if gate in "AD":
            contacts(cell, layout, left, row.top_head[0], right, row.top_head[1])
        if gate in "BD":
            contacts(cell, layout, left, row.bottom_head[0], right, row.bottom_head[1])

    # Contact diffusions under Metal1 strips
    for index in range(len(row.gates) + 1):
        centre = row.diffusion_centre(index)
        reach = DIFFUSION / 2 - CONT_GATE_SPACE + CONT_ENCLOSURE
        contacts(cell, layout, centre - reach, 0, centre + reach, row.width)
        rectangle(cell, layout, "Metal1", centre - STRIP / 2, 0, centre + STRIP / 2, row.width)


def draw_gate_buses(cell, layout, row):
    """Join A heads to INP and B heads to INN over the same span of fingers."""
    first = row.gate_left(row.dummies)
    last = row.gate_left(row.dummies + len(row.order) - 1) + row.length
    count = 0
    for bottom, top in (row.top_head, row.bottom_head):
        rectangle(cell, layout, "Metal1", first, bottom, last, top)
        rectangle(cell, layout, "Metal2", first, bottom, last, top)
        count += vias(cell, layout, first, bottom, last, top)
    return count


def draw_tracks(cell, layout, row):
    left = row.diffusion_centre(0) - STRIP / 2
    right = row.diffusion_centre(len(row.gates)) + STRIP / 2
    count = 0
    for name, bottom, top in row.tracks():
        rectangle(cell, layout, "Metal2", left, bottom, right, top)

        # Drop Via1 onto the strips of this net
        for index in range(len(row.gates) + 1):
            if row.diffusion_net(index) == name:
                centre = row.diffusion_centre(index)
                count += vias(cell, layout, centre - STRIP / 2, bottom, centre + STRIP / 2, top)
    return count


def draw_dummy_ties(cell, layout, row, ring_inner):
    """Run the dummy heads at both ends out to the ring's inner edge."""
    ends = (
        (ring_inner[0], row.gate_left(row.dummies - 1) + row.length),
        (row.gate_left(len(row.gates) - row.dummies), ring_inner[2]),
    )
    for left, right in ends:
        for bottom, top in (row.top_head, row.bottom_head):
            rectangle(cell, layout, "Metal1", left, bottom, right, top)


def draw_guard_ring(cell, layout, inner, width):
    """Draw the closed ptap ring tied to VSS: Activ, pSD, contacts all round and Metal1."""
    outer = grow(inner, width)
    ring(cell, layout, "Activ", outer, inner)
    ring(cell, layout, "pSD", grow(outer, PSD_ENCLOSURE), grow(inner, -PSD_ENCLOSURE))
    ring(cell, layout, "Metal1", outer, inner)

    # Contact top and bottom bands, then the sides
    left, bottom, right, top = outer
    count = contacts(cell, layout, left, inner[3], right, top)
    count += contacts(cell, layout, left, bottom, right, inner[1])
    gap = CONT_SPACE - CONT_ENCLOSURE
    count += contacts(cell, layout, left, inner[1] + gap, inner[0], inner[3] - gap)
    count += contacts(cell, layout, inner[2], inner[1] + gap, right, inner[3] - gap)

    common.label(cell, layout, "Metal1", "VSS", snap((left + inner[0]) / 2), snap((bottom + top) / 2))
    print(f"  guard ring {right - left:.3f} x {top - bottom:.3f} um, {width} um wide, {count} contacts")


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
    row = Row(pair)
    layout = common.new_layout()
    cell = layout.create_cell(CELL)
    dummies = "dummy gate" if row.dummies == 1 else "dummy gates"
    print(f"  {len(row.order)} fingers {''.join(row.order)}, W {row.width} um, L {row.length} um, "
          f"{row.dummies} {dummies} at each end")

    # Check both centroids
    for side in "AB":
        error = row.centroid(side) - row.centre
        if abs(error) > 1e-6:
            raise DesignError(f"side {side} centroid is {error:.4f} um off the row centre")

    # Draw the row and its wiring
    draw_row(cell, layout, row)
    gate_vias = draw_gate_buses(cell, layout, row)
    track_vias = draw_tracks(cell, layout, row)
    print(f"  {gate_vias} Via1 on the gate buses, {track_vias} on the tracks")

    # Cover the row with thick oxide
    rectangle(cell, layout, "ThickGateOx", *grow(row.core(), OXIDE_MARGIN))

    # Tie the dummies and enclose the pair
    ring_inner = grow(row.core(), RING_GAP)
    draw_dummy_ties(cell, layout, row, ring_inner)
    draw_guard_ring(cell, layout, ring_inner, pair.guard_ring_w_um)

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
