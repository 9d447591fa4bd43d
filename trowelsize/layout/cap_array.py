"""Capacitor array layout."""

import json
import math

import klayout.db as db

from .. import pdk
from ..design import GROUPS, DesignError
from . import common

CELL = "cap_array"
GRID = common.GRID

# The kit's Magic deck keeps Via4 0.81 um from MIM (MIM.i, "Via4 cannot contact
# MiM cap bottom plate"). The KLayout deck has no such rule; the array keeps it.
MIM_I = 0.81

# Collector tracks of the upper side from the array outward, per plate band,
# inner band first. VCM tracks are shields, so every plate net has a shield on
# each side, except where CS1 and CS2 top plates (one node in the integrator)
# run side by side. The lower side takes the same order with P and N exchanged,
# so each net of a pair runs once in each place. The bottom-plate band lies
# next to the array, so that no bottom-plate exit crosses a top-plate track.
BANDS = ("BOT", "TOP")
TRACKS = {
    "BOT": ("CI2P", "VCM", "CS1P", "VCM", "CS2P", "VCM", "CS2N", "VCM", "CS1N", "VCM", "CI2N"),
    "TOP": ("VCM", "CS1P", "CS2P", "VCM", "CS2N", "CS1N", "VCM", "CI2P", "VCM", "CI2N"),
}

# Joiner columns from the array outward, in the order of the tracks. A VCM
# column that no track claims is a bare shield, so that the joiners at both
# ends of a band see the same neighbours.
JOINERS = {
    "BOT": ("VCM",) + TRACKS["BOT"] + ("VCM",),
    "TOP": TRACKS["TOP"] + ("VCM",),
}

# Plate nets on the middle node or a virtual ground in some phase: the top
# plates, and CS2's bottom plates in phase 2. Their capacitance to VCM lowers
# the gain or the feedback factor, so shields keep this many track spaces from
# their tracks and joiners, which divides its side-wall part by about as many.
SENSITIVE = {"TOP": set(GROUPS), "BOT": {"CS2P", "CS2N"}}
SHIELD_SPACES = 2

# Track and joiner metals of each band, and the side its joiners take
METALS = {"TOP": ("Metal4", "Metal3", -1), "BOT": ("Metal3", "Metal4", 1)}


def exchanged(name):
    """The same group on the other side of the differential pair."""
    if name in GROUPS:
        return name[:-1] + {"P": "N", "N": "P"}[name[-1]]
    return name


class Rules:
    """Kit rule values by name (TM1.a, M5.f, V4.c1), from the KLayout deck's rule table."""

    FAMILIES = {"M3": "Mn", "M4": "Mn", "M5": "Mn", "V3": "Vn", "V4": "Vn", "MIM": "Mim"}

    def __init__(self):
        decks = pdk.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
        path = decks / "sg13g2_tech_default.json"
        self.table = json.loads(path.read_text())["drc_rules"]

    def __call__(self, name):
        layer, rule = name.split(".", 1)
        key = f"{self.FAMILIES.get(layer, layer)}_{rule}"
        if key not in self.table:
            raise pdk.KitError(f"the kit's rule table has no {name} ({key})")
        return float(self.table[key])

    def metal_space(self, metal, width, run):
        """Spacing rule of a metal line of this width beside another over this run."""
        if width > self(f"{metal}.f_w") and run > self(f"{metal}.f_cr"):
            return f"{metal}.f", self(f"{metal}.f")
        if width > self(f"{metal}.e_w") and run > self(f"{metal}.e_cr"):
            return f"{metal}.e", self(f"{metal}.e")
        return f"{metal}.b", self(f"{metal}.b")


snap = common.snap


def binding(candidates):
    """Largest of named candidate values, rounded up to an even number of grid steps."""
    name, value = max(candidates, key=lambda item: item[1])
    return name, math.ceil(value / (2 * GRID) - 1e-9) * 2 * GRID


def unit_shapes(layout, unit):
    """MIM, Metal5 and TopMetal1 extents of the cmim PCell, in um."""
    extents = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        region = db.Region(unit.begin_shapes_rec(common.layer(layout, name)))
        if region.is_empty():
            raise pdk.KitError(f"the cmim PCell draws no {name}")
        box = region.bbox()
        extents[name] = tuple(value * common.DBU for value in (box.left, box.bottom, box.right, box.top))
    return extents


class Plan:
    """Grid, pitches and band levels of the array, all in um."""

    def __init__(self, array, rules, shapes):
        self.array = array
        self.rules = rules
        self.rings = array.dummy_rings
        self.columns = array.columns + 2 * self.rings
        self.rows = array.rows + 2 * self.rings
        self.grid = array.grid()

        # Measure the unit
        mim, metal5, topmetal1 = shapes["MIM"], shapes["Metal5"], shapes["TopMetal1"]
        self.origin = (mim[0], mim[1])
        self.width = mim[2] - mim[0]
        self.height = mim[3] - mim[1]
        overhangs = (mim[0] - metal5[0], mim[1] - metal5[1], metal5[2] - mim[2], metal5[3] - mim[3])
        insets = (topmetal1[0] - mim[0], topmetal1[1] - mim[1], mim[2] - topmetal1[2], mim[3] - topmetal1[3])
        if min(overhangs) < rules("MIM.c") - 1e-9:
            raise pdk.KitError(f"the cmim PCell's Metal5 overhang {min(overhangs)} um is below MIM.c")
        self.overhang = max(overhangs)
        self.inset = min(insets)
        self.plate = self.width + 2 * self.overhang
        if self.plate >= rules("Slt.c") or self.height + 2 * self.overhang >= rules("Slt.c"):
            raise DesignError(f"a {self.plate:.2f} um Metal5 plate needs slits (Slt.c); the array draws none")

        # Size the exit wires and the collector tracks
        self.exit = rules("TM1.a")
        self.wire = max(2 * rules(f"{via}.a") + rules(f"{via}.b") + 2 * rules(f"{via}.c1") for via in ("V3", "V4"))
        self.pad = max(self.wire, rules("TV1.a") + 2 * rules("TV1.c"))
        plate_rule, plate_space = rules.metal_space("M5", self.plate, self.height)
        wire_rule, wire_space = rules.metal_space("M5", self.exit, self.exit)
        track_rule, track_space = max(
            (rules.metal_space(metal, self.wire, 10 * self.wire) for metal in ("M3", "M4")),
            key=lambda item: item[1],
        )
        # Set the channel between columns and the gap between rows
        self.channel_rule, self.channel = binding(
            [
                ("TM1.a + 2 TM1.b - 2 TopMetal1 inset", self.exit + 2 * rules("TM1.b") - 2 * self.inset),
                (f"exit + 2 {plate_rule} + 2 Metal5 overhang", self.exit + 2 * plate_space + 2 * self.overhang),
                ("MIM.b", rules("MIM.b")),
            ]
        )
        self.gap_rule, self.gap = binding(
            [
                (f"{plate_rule} + 2 Metal5 overhang", plate_space + 2 * self.overhang),
                ("TM1.b - 2 TopMetal1 inset", rules("TM1.b") - 2 * self.inset),
                ("TV1.a + 2 MIM.d", rules("TV1.a") + 2 * rules("MIM.d")),
                ("MIM.b", rules("MIM.b")),
            ]
        )
        self.pitch_x = self.width + self.channel
        self.pitch_y = self.height + self.gap
        self.centre_x = ((self.columns - 1) * self.pitch_x + self.width) / 2
        self.centre_y = ((self.rows - 1) * self.pitch_y + self.height) / 2
        self.wire_rule = wire_rule
        self.track_rule = track_rule

        # Stack the dummy tabs and exit jogs above the ring
        ring_top = (self.rows - 1) * self.pitch_y + self.height
        self.via_row = ring_top + max(rules("MIM.d"), MIM_I)
        self.tab_metal5 = self.via_row + rules("TV1.a") + rules("TV1.c")
        self.tab_topmetal1 = self.via_row + rules("TV1.a") + rules("TV1.d")
        self.jog_bottom = self.tab_metal5 + plate_space
        self.jog_top = self.jog_bottom + self.exit
        self.shift = self.exit + wire_space
        self.track_pitch = self.wire + track_space
        self.track_space = track_space

        # Size the shields, which need one Via3 at each end
        self.shield_rule, self.shield = binding([("V3.a + 2 V3.c1", rules("V3.a") + 2 * rules("V3.c1"))])
        self.shield_space_rule, self.shield_space = self.space(self.shield, self.wire)

        # Stack the bands and set out their joiners
        self.slots = {}
        self.joiner_slots = {}
        self.joiner_index = {}
        self.bare_shields = {}
        self.band_edges = {}
        edge = self.jog_top + wire_space + (self.pad - self.wire) / 2
        for band in BANDS:
            self.slots[band] = self.lay_out(band, TRACKS[band])
            self.joiner_slots[band] = self.lay_out(band, JOINERS[band])
            self.joiner_index[band], self.bare_shields[band] = self.claim(band)
            self.band_edges[band] = (edge, edge + self.slots[band][-1][2])
            edge += self.slots[band][-1][2] + track_space

    def space(self, *widths):
        """Named spacing rule between Metal3 or Metal4 tracks of these widths."""
        return max(
            (self.rules.metal_space(metal, max(widths), 10 * self.wire) for metal in ("M3", "M4")),
            key=lambda item: item[1],
        )

    def lay_out(self, band, order):
        """Each track or joiner of a band as (name, bottom, top), in um from the band's inner edge."""
        slots = []
        edge = 0.0
        for index, name in enumerate(order):
            width = self.shield if name == "VCM" else self.wire
            if index:
                pair = {name, slots[-1][0]}
                gap = self.space(width, slots[-1][2] - slots[-1][1])[1]
                if "VCM" in pair and pair & SENSITIVE[band]:
                    gap *= SHIELD_SPACES
                edge += gap
            slots.append((name, edge, edge + width))
            edge += width
        return slots

    def claim(self, band):
        """Joiner column of each track, and the bare shield columns left over."""
        columns = {}
        free = list(enumerate(JOINERS[band]))
        for index, name in enumerate(TRACKS[band]):
            while free and free[0][1] != name and free[0][1] == "VCM":
                free.pop(0)
            if not free or free[0][1] != name:
                raise DesignError(f"cap_array: the {band} joiners {JOINERS[band]} do not follow its tracks")
            columns[index] = free.pop(0)[0]
        bare = [column for column, name in enumerate(JOINERS[band]) if column not in columns.values()]
        if any(JOINERS[band][column] != "VCM" for column in bare):
            raise DesignError(f"cap_array: the {band} joiners {JOINERS[band]} do not follow its tracks")
        return columns, bare

    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        """Bottom of a grid row's MIM; row 0 is the top ring row."""
        return (self.rows - 1 - row) * self.pitch_y

    def channel_centre(self, column):
        """Centre of the channel to the right of a grid column."""
        return self.x(column) + self.width + self.channel / 2

    def order(self, band, flip):
        """Track order of a band on the upper side, or on the lower side if flip."""
        if flip:
            return tuple(exchanged(name) for name in TRACKS[band])
        return TRACKS[band]

    def track(self, band, index):
        """Bottom and top of a band's track index, in um on the drawn side."""
        _, bottom, top = self.slots[band][index]
        start = self.band_edges[band][0]
        return start + bottom, start + top

    def column(self, band, index):
        """Left and right of the joiner of a band's track index."""
        return self.joiner(band, self.joiner_index[band][index])

    def joiner(self, band, column):
        """Left and right of a band's joiner column."""
        _, bottom, top = self.joiner_slots[band][column]
        _, _, side = METALS[band]
        outline = self.outline()

        # Leave a track space from the dummy plates unless a shield comes first
        clearance = 0.0 if JOINERS[band][0] == "VCM" else self.track_space
        if side < 0:
            return outline[0] - clearance - top, outline[0] - clearance - bottom
        return outline[2] + clearance + bottom, outline[2] + clearance + top

    def group(self, row, column):
        """Group at a grid position, or None for a dummy."""
        active_row, active_column = row - self.rings, column - self.rings
        if 0 <= active_row < self.array.rows and 0 <= active_column < self.array.columns:
            return self.grid[active_row][active_column]
        return None

    def units(self):
        """Every unit position, row by row, with its group (None for a dummy)."""
        for row in range(self.rows):
            for column in range(self.columns):
                yield row, column, self.group(row, column)

    def outline(self):
        """Metal5 extent of the unit grid."""
        return (
            -self.overhang,
            -self.overhang,
            self.x(self.columns - 1) + self.width + self.overhang,
            self.y(0) + self.height + self.overhang,
        )


class Canvas:
    """Shapes by layer, drawn on the top side or mirrored onto the bottom side."""

    def __init__(self, layout, cell, mirror):
        self.layout = layout
        self.cell = cell
        self.mirror = mirror
        self.regions = {}
        self.flip = False

    def rect(self, name, left, bottom, right, top):
        if self.flip:
            bottom, top = self.mirror - top, self.mirror - bottom
        box = db.Box(common.um(snap(left)), common.um(snap(bottom)), common.um(snap(right)), common.um(snap(top)))
        self.regions.setdefault(name, db.Region()).insert(box)

    def cuts(self, name, size, space, margin, left, bottom, right, top):
        """Fill a rectangle, less a margin, with a centred array of square cuts."""
        corners = common.cut_array(name, size, space, margin, left, bottom, right, top)
        for x, y in corners:
            self.rect(name, x, y, x + size, y + size)
        return len(corners)

    def text(self, metal, name, x, y):
        if self.flip:
            y = self.mirror - y
        common.label(self.cell, self.layout, metal, name, snap(x), snap(y))

    def commit(self):
        for name, region in self.regions.items():
            self.cell.shapes(common.layer(self.layout, name)).insert(region.merged())


def place_units(plan, top, unit):
    """Place one cmim PCell at every grid position."""
    placed = {}
    for row, column, group in plan.units():
        corner = db.Vector(common.um(plan.x(column) - plan.origin[0]), common.um(plan.y(row) - plan.origin[1]))
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(corner)))
        placed[group] = placed.get(group, 0) + 1
    return placed


def strip(canvas, plan, column, first_row, last_row):
    """Merge the plates of a run of units in one column: Metal5 below, TopMetal1 over."""
    left, right = plan.x(column), plan.x(column) + plan.width
    bottom, top = plan.y(last_row), plan.y(first_row) + plan.height
    canvas.rect("Metal5", left - plan.overhang, bottom - plan.overhang, right + plan.overhang, top + plan.overhang)
    canvas.rect("TopMetal1", left + plan.inset, bottom + plan.inset, right - plan.inset, top - plan.inset)


def tie_gaps(canvas, plan, column, first_row, last_row):
    """Tie TopMetal1 to Metal5 with TopVia1 rows in the gaps of a dummy strip."""
    rules = plan.rules
    left = plan.x(column) + plan.inset + rules("TV1.d")
    right = plan.x(column) + plan.width - plan.inset - rules("TV1.d")
    for row in range(first_row, last_row):
        middle = (plan.y(row + 1) + plan.height + plan.y(row)) / 2
        bottom, top = middle - rules("TV1.a") / 2, middle + rules("TV1.a") / 2
        canvas.cuts("TopVia1", rules("TV1.a"), rules("TV1.b"), 0, left, bottom, right, top)


def draw_plates(canvas, plan):
    """Merge each half-column and each dummy strip."""
    array, rings = plan.array, plan.rings
    half = array.half_rows

    # Merge the active half-columns
    for column in range(rings, rings + array.columns):
        strip(canvas, plan, column, rings, rings + half - 1)
        strip(canvas, plan, column, rings + half, rings + array.rows - 1)

    # Merge the dummy strips and tie their plates
    runs = []
    for column in range(plan.columns):
        if column < rings or column >= rings + array.columns:
            runs.append((column, 0, plan.rows - 1))
        else:
            runs.append((column, 0, rings - 1))
            runs.append((column, plan.rows - rings, plan.rows - 1))
    for column, first_row, last_row in runs:
        strip(canvas, plan, column, first_row, last_row)
        tie_gaps(canvas, plan, column, first_row, last_row)
    return len(runs)


def draw_ring_edge(canvas, plan):
    """Extend the outer ring row into tabs with TopVia1 and Via4 onto the VCM strap."""
    rules = plan.rules
    ring_top = plan.y(0) + plan.height
    row_top = plan.via_row + rules("TV1.a")
    for column in range(plan.columns):
        left, right = plan.x(column), plan.x(column) + plan.width
        canvas.rect("Metal5", left - plan.overhang, ring_top, right + plan.overhang, plan.tab_metal5)
        canvas.rect("TopMetal1", left + plan.inset, ring_top - plan.inset, right - plan.inset, plan.tab_topmetal1)

        # Stack TopVia1 over Via4 along the tab
        inner_left = left + plan.inset + rules("TV1.d")
        inner_right = right - plan.inset - rules("TV1.d")
        canvas.cuts("TopVia1", rules("TV1.a"), rules("TV1.b"), 0, inner_left, plan.via_row, inner_right, row_top)
        canvas.cuts("Via4", rules("V4.a"), rules("V4.b"), rules("V4.c1"), inner_left, plan.via_row, inner_right, row_top)
    canvas.rect("Metal4", 0, plan.via_row, plan.x(plan.columns - 1) + plan.width, row_top)


def draw_exit(canvas, plan, column, group):
    """Lead one half-column's plates out through the channel on its right."""
    rules = plan.rules
    left = plan.x(column)
    end = plan.y(plan.rings) + plan.height
    centre = plan.channel_centre(column)
    half = plan.exit / 2
    jog = end - plan.inset - plan.exit

    # Draw the top-plate exit and drop it onto its Metal4 collector
    low, high = plan.track("TOP", plan.order("TOP", canvas.flip).index(group))
    track = (low + high) / 2
    cut = rules("TV1.a") / 2
    inner = half - rules("TV1.d")
    canvas.rect("TopMetal1", left + plan.width - plan.inset - plan.exit, jog, centre + half, end - plan.inset)
    canvas.rect("TopMetal1", centre - half, jog, centre + half, track + cut + rules("TV1.d"))
    canvas.rect("Metal5", centre - half, track - plan.pad / 2, centre + half, track + plan.pad / 2)
    canvas.cuts("TopVia1", rules("TV1.a"), rules("TV1.b"), 0, centre - inner, track - cut, centre + inner, track + cut)
    canvas.cuts("Via4", rules("V4.a"), rules("V4.b"), rules("V4.c1"), centre - half, low, centre + half, high)

    # Draw the bottom-plate exit, step it aside and drop it onto its Metal3 collector
    low, high = plan.track("BOT", plan.order("BOT", canvas.flip).index(group))
    aside = centre + plan.shift
    canvas.rect("Metal5", left + plan.width, jog, centre + half, end + plan.overhang)
    canvas.rect("Metal5", centre - half, jog, centre + half, plan.jog_top)
    canvas.rect("Metal5", centre - half, plan.jog_bottom, aside + half, plan.jog_top)
    canvas.rect("Metal5", aside - half, plan.jog_bottom, aside + half, high)
    canvas.rect("Metal4", aside - half, low, aside + half, high)
    canvas.cuts("Via4", rules("V4.a"), rules("V4.b"), rules("V4.c1"), aside - half, low, aside + half, high)
    canvas.cuts("Via3", rules("V3.a"), rules("V3.b"), rules("V3.c1"), aside - half, low, aside + half, high)
    return centre


def draw_collectors(canvas, plan, exits):
    """Run each plate net and each shield of both bands along its track to its joiner.

    Returns the joiner of every track as (band, upper-side index) with its metal,
    left, right and the outer edge of the track on this side.
    """
    rules = plan.rules
    joiners = {}
    for band in BANDS:
        metal, joiner_metal, side = METALS[band]
        order = plan.order(band, canvas.flip)
        upper = plan.order(band, False)

        # Find each net's reach
        reach = {}
        for name in order:
            if name in GROUPS:
                centres = exits[name]
                if not centres:
                    raise DesignError(f"cap_array: {name} has no half-column on this side")
                if side < 0:
                    reach[name] = max(centres) + plan.exit / 2
                else:
                    reach[name] = min(centres) + plan.shift - plan.exit / 2
        farthest = max(reach.values()) if side < 0 else min(reach.values())

        # Run each track to its joiner, shields as far as the farthest net
        for index, name in enumerate(order):
            claimed = upper.index(name) if name in GROUPS else index
            left, right = plan.column(band, claimed)
            low, high = plan.track(band, index)
            end = reach.get(name, farthest)
            canvas.rect(metal, min(left, end), low, max(right, end), high)
            canvas.cuts("Via3", rules("V3.a"), rules("V3.b"), rules("V3.c1"), left, low, right, high)
            net = f"{name}_{band}" if name in GROUPS else None
            joiners[(band, claimed)] = (joiner_metal, left, right, high, net)
    return joiners


def draw_joiners(canvas, plan, upper, lower):
    """Join each track's upper and lower collectors, label the plate nets and draw the bare shields."""
    for key, (metal, left, right, top, net) in upper.items():
        bottom = lower[key][3]
        canvas.rect(metal, left, 2 * plan.centre_y - bottom, right, top)
        if net:
            canvas.text(metal, net, (left + right) / 2, plan.centre_y)
    for band in BANDS:
        top = plan.band_edges[band][1]
        for column in plan.bare_shields[band]:
            left, right = plan.joiner(band, column)
            canvas.rect(METALS[band][1], left, 2 * plan.centre_y - top, right, top)


def tie_shields(canvas, plan):
    """Tie the shield joiners to the VCM strap.

    Metal4 shield tracks have Metal3 joiners on the left, which the strap,
    carried on along its row, reaches with Via3. Metal3 shield tracks have
    Metal4 joiners on the right, which the Metal4 joiners of the plate nets
    fence in, so a Metal3 jumper under the strap reaches them.
    """
    rules = plan.rules
    bottom, top = plan.via_row, plan.via_row + rules("TV1.a")
    strap_right = plan.x(plan.columns - 1) + plan.width
    for band in BANDS:
        _, _, side = METALS[band]
        shields = [plan.joiner_index[band][index] for index, name in enumerate(TRACKS[band]) if name == "VCM"]
        columns = [plan.joiner(band, column) for column in shields + plan.bare_shields[band]]
        if not columns:
            continue

        # Reach the shield joiners
        if side < 0:
            canvas.rect("Metal4", min(left for left, _ in columns), bottom, 0, top)
        else:
            tie = (strap_right - plan.wire, strap_right)
            canvas.rect("Metal3", tie[0], bottom, max(right for _, right in columns), top)
            columns.append(tie)
        for left, right in columns:
            canvas.cuts("Via3", rules("V3.a"), rules("V3.b"), rules("V3.c1"), left, bottom, right, top)


def group_map(plan):
    lines = []
    for row in range(plan.rows):
        names = [plan.group(row, column) or "VCM" for column in range(plan.columns)]
        lines.append(" ".join(f"{name:<4}" for name in names).rstrip())
    return lines


def floor_plan(plan, cell_box):
    outline = plan.outline()
    outline_w, outline_h = outline[2] - outline[0], outline[3] - outline[1]
    cell_w, cell_h = cell_box[2] - cell_box[0], cell_box[3] - cell_box[1]
    return {
        "unit_um": [round(plan.width, 3), round(plan.height, 3)],
        "unit_metal5_um": round(plan.plate, 3),
        "pitch_x_um": round(plan.pitch_x, 3),
        "pitch_y_um": round(plan.pitch_y, 3),
        "channel_x_um": round(plan.channel, 3),
        "channel_x_rule": plan.channel_rule,
        "gap_y_um": round(plan.gap, 3),
        "gap_y_rule": plan.gap_rule,
        "topmetal1_channel_um": round(plan.channel + 2 * plan.inset, 3),
        "metal5_channel_um": round(plan.channel - 2 * plan.overhang, 3),
        "exit_width_um": round(plan.exit, 3),
        "exit_metal5_shift_um": round(plan.shift, 3),
        "exit_metal5_shift_rule": f"TM1.a + {plan.wire_rule}",
        "track_width_um": round(plan.wire, 3),
        "track_pitch_um": round(plan.track_pitch, 3),
        "track_space_rule": plan.track_rule,
        "shield_width_um": round(plan.shield, 3),
        "shield_width_rule": plan.shield_rule,
        "shield_space_um": round(plan.shield_space, 3),
        "shield_space_rule": plan.shield_space_rule,
        "sensitive_space_um": round(SHIELD_SPACES * plan.shield_space, 3),
        "sensitive_space_rule": f"{SHIELD_SPACES} {plan.shield_space_rule}",
        "sensitive_nets": sorted(f"{name}_{band}" for band in BANDS for name in SENSITIVE[band]),
        "bands": [
            {
                "plate": band,
                "metal": METALS[band][0],
                "joiner_metal": METALS[band][1],
                "joiners": "left" if METALS[band][2] < 0 else "right",
                "upper": list(plan.order(band, False)),
                "lower": list(plan.order(band, True)),
                "joiner_order": list(JOINERS[band]),
                "height_um": round(plan.band_edges[band][1] - plan.band_edges[band][0], 3),
                "joiner_width_um": round(plan.joiner_slots[band][-1][2], 3),
            }
            for band in BANDS
        ],
        "grid": [plan.columns, plan.rows],
        "active_grid": [plan.array.columns, plan.array.rows],
        "dummy_rings": plan.rings,
        "group_map": group_map(plan),
        "array_outline_um": [round(value, 3) for value in outline],
        "array_size_um": [round(outline_w, 3), round(outline_h, 3)],
        "array_area_um2": round(outline_w * outline_h, 1),
        "cell_bbox_um": [round(value, 3) for value in cell_box],
        "cell_size_um": [round(cell_w, 3), round(cell_h, 3)],
        "cell_area_um2": round(cell_w * cell_h, 1),
    }


def print_floor_plan(report):
    unit_w, unit_h = report["unit_um"]
    columns, rows = report["grid"]
    print("cap_array floor plan")
    print(f"  unit          {unit_w:.2f} x {unit_h:.2f} um MIM, {report['unit_metal5_um']:.2f} um Metal5 plate")
    print(f"  pitch         {report['pitch_x_um']:.2f} um across, {report['pitch_y_um']:.2f} um down")
    print(f"  channel       {report['channel_x_um']:.2f} um MIM to MIM, set by {report['channel_x_rule']}")
    print(
        f"                TopMetal1 {report['topmetal1_channel_um']:.2f} um, "
        f"Metal5 {report['metal5_channel_um']:.2f} um wide"
    )
    print(f"  row gap       {report['gap_y_um']:.2f} um MIM to MIM, set by {report['gap_y_rule']}")
    print(
        f"  exits         {report['exit_width_um']:.2f} um TopMetal1 over Metal5, Metal5 stepped "
        f"{report['exit_metal5_shift_um']:.2f} um aside ({report['exit_metal5_shift_rule']})"
    )
    print(
        f"  collectors    {report['track_width_um']:.2f} um tracks at {report['track_pitch_um']:.2f} um pitch "
        f"({report['track_space_rule']})"
    )
    print(
        f"  shields       {report['shield_width_um']:.2f} um VCM tracks ({report['shield_width_rule']}), "
        f"{report['shield_space_um']:.2f} um from a track ({report['shield_space_rule']})"
    )
    print(
        f"                {report['sensitive_space_um']:.2f} um ({report['sensitive_space_rule']}) from the "
        f"middle-node and virtual-ground nets: {' '.join(report['sensitive_nets'])}"
    )
    for place, band in enumerate(report["bands"]):
        where = "inner" if place == 0 else "outer"
        print(
            f"  {band['plate']} band      {where}, {band['metal']} tracks over {band['height_um']:.2f} um, "
            f"{band['joiner_metal']} joiners over {band['joiner_width_um']:.2f} um on the {band['joiners']}"
        )
        print(f"    upper side  outward {' '.join(band['upper'])}")
        print(f"    lower side  outward {' '.join(band['lower'])}")
        print(f"    joiners     outward {' '.join(band['joiner_order'])}")
    print("  shield ties   VCM strap carried on in Metal4 to the left, Metal3 jumper under it to the right, Via3")
    active_columns, active_rows = report["active_grid"]
    rings = report["dummy_rings"]
    print(f"  grid          {columns} x {rows} units ({active_columns} x {active_rows} active, dummy rings {rings})")
    print("  group map, row 0 at the top:")
    for line in report["group_map"]:
        print(f"    {line}")
    outline_w, outline_h = report["array_size_um"]
    cell_w, cell_h = report["cell_size_um"]
    area = report["array_area_um2"]
    print(f"  array outline {outline_w:.2f} x {outline_h:.2f} um, {area:.0f} um2 (unit Metal5 plates)")
    print(f"  cell bbox     {cell_w:.2f} x {cell_h:.2f} um, {report['cell_area_um2']:.0f} um2")


def generate(point, target):
    array = point.cap_array
    for band in BANDS:
        nets = [name for name in TRACKS[band] if name != "VCM"]
        if sorted(nets) != sorted(GROUPS):
            raise DesignError(f"cap_array: the {band} collector order {TRACKS[band]} does not list the groups {GROUPS}")
    rules = Rules()
    layout = common.new_layout()
    top = layout.create_cell(CELL)
    unit = common.pcell(layout, "cmim", {"w": f"{point.unit_cap.w_um}u", "l": f"{point.unit_cap.l_um}u"})
    plan = Plan(array, rules, unit_shapes(layout, unit))
    canvas = Canvas(layout, top, 2 * plan.centre_y)

    # Place the units
    placed = place_units(plan, top, unit)

    # Merge plates and tie the dummies
    strips = draw_plates(canvas, plan)

    # Draw the upper side, then the lower side as its mirror image
    joiners = []
    for flip, halves in ((False, array.upper_halves), (True, array.lower_halves())):
        canvas.flip = flip
        draw_ring_edge(canvas, plan)
        tie_shields(canvas, plan)
        exits = {group: [] for group in GROUPS}
        for column, group in enumerate(halves):
            exits[group].append(draw_exit(canvas, plan, plan.rings + column, group))
        joiners.append(draw_collectors(canvas, plan, exits))
    canvas.flip = False

    # Join the sides and label the ports
    draw_joiners(canvas, plan, *joiners)
    canvas.text("Metal4", "VCM", plan.centre_x, plan.via_row + rules("TV1.a") / 2)
    canvas.commit()

    # Report the floor plan
    bbox = top.dbbox()
    report = floor_plan(plan, (bbox.left, bbox.bottom, bbox.right, bbox.top))
    report["units"] = {group or "VCM": count for group, count in placed.items()}
    report["dummy_strips"] = strips
    print_floor_plan(report)

    common.write(layout, target)
    return report
