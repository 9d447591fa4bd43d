"""Second simulations of the integrator."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "scripts"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import op_report  # noqa: E402
from second_simulations import Comparison, SecondError, number, run_checks  # noqa: E402
from trowelsize import design, ngspice, pdk, rawfile, transient  # noqa: E402

RUNS = Path("build/second")
DESIGN = Path("designs/cp_integrator.toml")
EXTRACTED = Path("build/extracted/cap_array.spice")
RATIO_DECK = Path("benches/ratio.sp")
ARRAY = "cap_array"
CORNER = "tt"
JOBS = 1

# Tolerance of the ratio comparison, in the unit of error_pct (%)
RATIO_PCT = 0.01

# Settling: the decks, the band of the settling row, and the tolerance on the settling time
AC_DECK = Path("benches/ac.sp")
SETTLE_DECK = Path("benches/settle.sp")
NOISE_DECK = Path("benches/noise.sp")
OTA = Path("cells/ota_fd.spice")
SIGNOFF_CONFIG = Path("signoff/cp_integrator.toml")
SETTLE_BAND = 2e-4
SETTLE_RATIO = 0.30

# Span over which the slew rate is read, s
SLEW_SPAN = 1e-9

# Supply current: tolerance against the sum of the OTA's bias currents
CURRENT_RATIO = 0.10

# Linearity: the decks, the DAC level's distance from VCM, the middle node's sweep and the
# tolerance on both gain errors, in the unit of the figures (%)
LINEARITY_DECK = Path("benches/linearity.sp")
MIDDLE_DECK = Path("scripts/second/middle_node.sp")
LINEARITY_CONFIG = Path("signoff/cp_integrator.toml")
DAC_REFERENCE_V = 1.2
MIDDLE_SPAN_V = 0.6
MIDDLE_POINTS = 5
LINEARITY_PCT = 0.1
MIDDLE_LINE = re.compile(r"^middle ([pn]) (\S+) V (\S+) fF$")

# Kit files and section that hold the MIM constants at tt
CAP_CORNERS = "cornerCAP.lib"
CAP_SECTION = "cap_typ"
CAP_MODELS = "capacitors_mod.lib"

GROUPS = ("CS1P", "CS1N", "CS2P", "CS2N", "CI2P", "CI2N")
SIDES = {"p": ("CS1P", "CS2P", "CI2P"), "n": ("CS1N", "CS2N", "CI2N")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SETTING = re.compile(r"^(\w+)=(\S+)$")
MIM_SETTINGS = {"w", "l", "m"}


def spice_value(text, what):
    """A number as SPICE writes it, with an optional scale suffix."""
    match = VALUE.match(text.strip())
    if match is None:
        raise SecondError(f"{what} is {text!r}, which is not a SPICE number")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return number(match[1], what) * scale


# Read the kit's MIM model

@dataclass(frozen=True)
class MimModel:
    """cmim_core: area capacitance in F/um2 and edge capacitance in F/um."""

    area: float
    edge: float

    def capacitance(self, width_um, length_um):
        return self.area * width_um * length_um + self.edge * 2 * (width_um + length_um)


def section_text(text, section, path):
    """The lines between '.LIB section' and its '.ENDL'."""
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if match is None:
        raise SecondError(f"{path} has no section {section}")
    return match[1]


def mim_model(folder=None):
    """The area capacitance of the tt section and cmim_core's edge capacitance, from the kit."""
    folder = Path(folder) if folder else pdk.model_dir()
    corners, models = folder / CAP_CORNERS, folder / CAP_MODELS
    for path in (corners, models):
        if not path.is_file():
            raise SecondError(f"no kit file at {path}")

    # Take cap_carea from the tt section
    section = section_text(corners.read_text(), CAP_SECTION, corners)
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section)
    if area is None:
        raise SecondError(f"{corners}: section {CAP_SECTION} sets no cap_carea")

    # Take CJSW from the cmim_core model, and check its area term is cap_carea
    model = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$", models.read_text())
    if model is None:
        raise SecondError(f"{models} has no cmim_core model")
    if not re.search(r"(?i)\bCJ\s*=\s*cap_carea\b", model[1]):
        raise SecondError(f"{models}: cmim_core does not take CJ from cap_carea")
    edge = re.search(r"(?i)\bCJSW\s*=\s*(\S+)", model[1])
    if edge is None:
        raise SecondError(f"{models}: cmim_core has no CJSW")
    return MimModel(
        area=spice_value(area[1], f"{CAP_SECTION} cap_carea"),
        edge=spice_value(edge[1], "cmim_core CJSW"),
    )


# Read the extracted array

@dataclass
class GroupSum:
    """One group's capacitance between its plate nets: MIM units and wiring."""

    units: int = 0
    mim: float = 0.0
    wiring: float = 0.0

    @property
    def total(self):
        return self.mim + self.wiring


def statements(text):
    """The netlist's statements with continuation lines joined, each with its first line number."""
    joined = []
    for number_of_line, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SecondError(f"line {number_of_line}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number_of_line, line))
    return joined


def group_sums(text, model, cell=ARRAY):
    """Each group's capacitance between its two plate nets in the extracted cell, in F."""
    plates = {}
    for group in GROUPS:
        plates[frozenset((f"{group}_TOP", f"{group}_BOT"))] = group
    sums = {group: GroupSum() for group in GROUPS}
    inside = False
    found = False

    for number_of_line, line in statements(text):
        words = line.split()
        card = words[0].lower()

        # Enter and leave the cell
        if card == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise SecondError(f"line {number_of_line}: a subcircuit other than {cell}: {line}")
            if found:
                raise SecondError(f"line {number_of_line}: {cell} is defined twice")
            ports = set(words[2:])
            missing = [net for pair in plates for net in sorted(pair) if net not in ports]
            if missing:
                raise SecondError(f"line {number_of_line}: {cell} lacks the ports {', '.join(missing)}")
            inside = found = True
            continue
        if card == ".ends":
            inside = False
            continue
        if card == ".end":
            continue
        if not inside:
            raise SecondError(f"line {number_of_line}: a statement outside {cell}: {line}")

        # Add a MIM unit between the plate nets of a group
        if card.startswith("x"):
            if len(words) < 4 or words[3] != "cap_cmim":
                raise SecondError(f"line {number_of_line}: an instance that is no cap_cmim: {line}")
            settings = {}
            for word in words[4:]:
                setting = SETTING.match(word)
                if setting is None or setting[1].lower() not in MIM_SETTINGS:
                    raise SecondError(f"line {number_of_line}: cannot read {word!r} of a cap_cmim")
                settings[setting[1].lower()] = spice_value(setting[2], f"line {number_of_line} {setting[1]}")
            if "w" not in settings or "l" not in settings:
                raise SecondError(f"line {number_of_line}: a cap_cmim without w and l")
            group = plates.get(frozenset(words[1:3]))
            if group is None:
                continue
            count = settings.get("m", 1.0)
            if count != int(count) or count < 1:
                raise SecondError(f"line {number_of_line}: m={count:g} is no unit count")
            unit = model.capacitance(settings["w"] / 1e-6, settings["l"] / 1e-6)
            sums[group].units += int(count)
            sums[group].mim += count * unit
            continue

        # Add a wiring capacitor between the plate nets of a group
        if card.startswith("c"):
            if len(words) != 4:
                raise SecondError(f"line {number_of_line}: a capacitor that is not 'name a b value': {line}")
            value = spice_value(words[3], f"line {number_of_line} {words[0]}")
            group = plates.get(frozenset(words[1:3]))
            if group is not None:
                sums[group].wiring += value
            continue

        # Pass a resistor that joins no group's two plates
        if card.startswith("r"):
            if len(words) < 4:
                raise SecondError(f"line {number_of_line}: a resistor that is not 'name a b value': {line}")
            if frozenset(words[1:3]) in plates:
                raise SecondError(f"line {number_of_line}: a resistor between the plates of a group: {line}")
            continue
        raise SecondError(f"line {number_of_line}: cannot read {line!r}")

    if not found:
        raise SecondError(f"the netlist holds no {cell} subcircuit")
    empty = [group for group, total in sums.items() if total.units == 0]
    if empty:
        raise SecondError(f"no MIM unit joins the plate nets of {', '.join(empty)}")
    return sums


# Work out the ratio error

def design_ratio(path=DESIGN):
    """(CS1P + CS2P)/(2 CI2P) of the design point's unit counts, the same for the N side."""
    units = design.load(path).cap_array.units
    for side in SIDES.values():
        if [units[group] for group in side] != [units[group] for group in SIDES["p"]]:
            raise SecondError(f"{path}: the two sides have different unit counts")
    return (units["CS1P"] + units["CS2P"]) / (2 * units["CI2P"])


def side_errors(capacitances, ratio):
    """Each side's ratio error in %, from the group capacitances."""
    if not ratio > 0:
        raise SecondError(f"the design ratio is {ratio!r}")
    errors = {}
    for side, (first, second, integrating) in SIDES.items():
        if not capacitances[integrating] > 0:
            raise SecondError(f"{integrating} has no capacitance")
        realised = (capacitances[first] + capacitances[second]) / (2 * capacitances[integrating])
        errors[side] = (realised / ratio - 1) * 100
    return errors


def worse_side(errors):
    """The error of larger magnitude, with its sign; P on a tie, as the bench does."""
    return errors["p"] if abs(errors["p"]) >= abs(errors["n"]) else errors["n"]


def ratio_comparisons(bench, hand, tolerance=RATIO_PCT):
    """The bench's error figures against the hand ones, each within the tolerance."""
    names = {"error_p_pct": hand["p"], "error_n_pct": hand["n"], "error_pct": worse_side(hand)}
    comparisons = []
    for name, value in names.items():
        if name not in bench:
            raise SecondError(f"the ratio bench printed no {name}")
        comparisons.append(Comparison(f"ratio {name}", "bench", bench[name], "hand", value, "difference", tolerance, "%"))
    return comparisons


# Settling of one integration against a single pole

@dataclass(frozen=True)
class Travel:
    """The output's path in the measured phase 2: from its far point after the DAC edge to the end."""

    start_s: float
    far_s: float
    distance_v: float
    step_v: float
    slew_v_per_s: float


def travel(time, difference, start, end):
    """Far point, distance to the final value and slew rate of the differential output after start."""
    transient.check_time(time)
    final = transient.average(time, difference, end - 20e-9, end)
    initial = transient.interpolate(time, difference, start)
    times, points = transient.window(time, difference, start, end)
    far = max(range(len(points)), key=lambda index: abs(points[index] - final))
    distance = abs(points[far] - final)
    if distance < 1e-6:
        raise SecondError("the output does not move in the measured phase")

    # Take the steepest slope over spans of SLEW_SPAN after the far point; the DAC edge's own jump lies before it
    rate, ahead = 0.0, far
    for index in range(far, len(points)):
        ahead = max(ahead, index)
        while ahead < len(points) - 1 and times[ahead] - times[index] < SLEW_SPAN:
            ahead += 1
        if times[ahead] - times[index] < SLEW_SPAN:
            break
        rate = max(rate, abs(points[ahead] - points[index]) / (times[ahead] - times[index]))
    if not rate > 0:
        raise SecondError("the output has no slope after its far point")
    return Travel(start, times[far], distance, final - initial, rate)


def single_pole_time(path, tau, band=SETTLE_BAND):
    """Settling time from start to within band of the step: slewing above SR tau, then one pole."""
    if not tau > 0 or not path.slew_v_per_s > 0:
        raise SecondError(f"tau {tau!r} and slew rate {path.slew_v_per_s!r} must be positive")
    linear = path.slew_v_per_s * tau
    target = band * abs(path.step_v)
    if path.distance_v <= linear:
        return path.far_s - path.start_s + tau * math.log(path.distance_v / target)
    return path.far_s - path.start_s + (path.distance_v - linear) / path.slew_v_per_s + tau * math.log(linear / target)


def check_settling(args):
    print(f"settling: running {AC_DECK} on ota_fd and {SETTLE_DECK} on cp_integrator at {CORNER}")
    loop = ngspice.run_bench(AC_DECK, corners=[CORNER], jobs=args.jobs, runs=RUNS, config=SIGNOFF_CONFIG)[0].figures
    settle = ngspice.run_bench(SETTLE_DECK, corners=[CORNER], jobs=args.jobs, runs=RUNS, config=SIGNOFF_CONFIG)[0]
    tau = 1 / (2 * math.pi * loop["ugf_mhz"] * 1e6)

    # Read the measured phase from the run's waveforms
    waves = rawfile.read(settle.folder / "settle.raw")
    time = waves["time"]
    difference = [p - n for p, n in zip(waves["v(voutp)"], waves["v(voutn)"])]
    start = settle.figures["integrate_ns"] * 1e-9
    path = travel(time, difference, start, time[-1])
    estimate = single_pole_time(path, tau)
    print(
        f"settling: loop {loop['ugf_mhz']:.3g} MHz at beta {loop['beta']:.3f}, tau {tau * 1e9:.3f} ns; "
        f"far point {(path.far_s - start) * 1e9:.2f} ns, {path.distance_v:.4f} V from the final value, "
        f"step {path.step_v:.4f} V, slew rate {path.slew_v_per_s * 1e-6:.2f} V/us"
    )
    print(f"settling: error at half a period {settle.figures['error_pct']:.5g} %, settled to 0.02 % after {settle.figures['settle_ns']:.2f} ns")
    return [Comparison("settling time to 0.02 %", "bench", settle.figures["settle_ns"], "single pole", estimate * 1e9, "ratio", SETTLE_RATIO, "ns")]


# Supply current against the OTA's bias

def supply_devices(text):
    """Instance names of ota_fd's PMOS whose source is VDD, the branches that draw the supply current."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("X") and words[5] == "sg13_hv_pmos" and words[3] == "VDD":
            names.append(words[0].lower())
    if not names:
        raise SecondError("ota_fd has no PMOS with its source on VDD")
    return names


def branch_sum(devices, names):
    """Summed |ids| of the named devices in an operating-point listing."""
    total = 0.0
    for name in names:
        found = [row for key, row in devices.items() if key.split(".")[-2:-1] == [name] or f".{name}." in key]
        if len(found) != 1:
            raise SecondError(f"the operating point lists {len(found)} devices for {name}")
        total += abs(found[0]["ids"])
    return total


def check_current(args):
    corner = ngspice.limits_module.load(ngspice.limits_module.DEFAULT).corner(CORNER)
    folder = RUNS / "current"

    # Solve ota_fd's operating point in the noise bench and list its devices
    ngspice.solve(op_report.op_deck(NOISE_DECK.read_text()), NOISE_DECK, corner, folder, outputs=("devices.txt",))
    devices = op_report.parse_devices((folder / "devices.txt").read_text())
    names = supply_devices(OTA.read_text())
    bias = branch_sum(devices, names) + 10e-6
    print(f"current: {len(names)} branches from VDD carry {(bias - 10e-6) * 1e6:.1f} uA, with IBIAS {bias * 1e6:.1f} uA")

    # Measure the integrator's mean supply current
    settle = ngspice.run_bench(SETTLE_DECK, corners=[CORNER], jobs=args.jobs, runs=RUNS, config=SIGNOFF_CONFIG)[0]
    return [Comparison("supply current", "bench", settle.figures["idd_ma"], "bias sum", bias * 1e3, "ratio", CURRENT_RATIO, "mA")]
# Realised gains of the charge pump with the middle node's capacitance

@dataclass(frozen=True)
class Side:
    """One side's capacitances in F: Cs1, Cs2, the middle node in phase 2 at VCM, the Cs2 top
    plate's own after phase 1, and the middle node's capacitance over its swing as (V, F) pairs."""

    cs1: float
    cs2: float
    middle: float
    top2: float
    sweep: tuple


def middle_sweeps(text):
    """The middle node's capacitance over its swing on each side, from the deck's table lines."""
    sweeps = {"p": [], "n": []}
    for line in text.splitlines():
        if not line.startswith("middle "):
            continue
        match = MIDDLE_LINE.match(line.strip())
        if match is None:
            raise SecondError(f"cannot read the sweep line {line.strip()!r}")
        level = number(match[2], f"the level of {line.strip()!r}")
        capacitance = number(match[3], f"the capacitance of {line.strip()!r}") * 1e-15
        if not capacitance > 0:
            raise SecondError(f"the sweep line {line.strip()!r} gives no positive capacitance")
        sweeps[match[1]].append((level, capacitance))
    for side, points in sweeps.items():
        if len(points) < MIDDLE_POINTS:
            raise SecondError(f"side {side} has {len(points)} sweep points, fewer than {MIDDLE_POINTS}")
        levels = [level for level, _ in points]
        if levels != sorted(set(levels)):
            raise SecondError(f"side {side}: the sweep levels do not rise")
    return {side: tuple(points) for side, points in sweeps.items()}


def middle_charge(sweep, start, delta):
    """The charge in C that the middle node's capacitance takes from start to start + delta, trapezoids on the sweep."""
    low, high = sorted((start, start + delta))
    first, last = sweep[0][0], sweep[-1][0]
    if low < first - 1e-9 or high > last + 1e-9:
        raise SecondError(f"{low:.4f} V to {high:.4f} V lies outside the sweep, {first:.4f} V to {last:.4f} V")
    low, high = max(low, first), min(high, last)

    def capacitance(level):
        place = next(index for index in range(1, len(sweep)) if sweep[index][0] >= level)
        (v0, c0), (v1, c1) = sweep[place - 1], sweep[place]
        return c0 + (level - v0) / (v1 - v0) * (c1 - c0)

    # Add the trapezoids between the sweep's levels
    levels = [low] + [level for level, _ in sweep if low < level < high] + [high]
    charge = sum((v1 - v0) * (capacitance(v0) + capacitance(v1)) / 2 for v0, v1 in zip(levels, levels[1:]))
    return charge if delta >= 0 else -charge


def middle_step(side, vcm, dac):
    """The middle node's move in phase 2 at zero input and a DAC level dac from VCM:
    (Cs1 + Cs2) dM + Q(dM) = Cs1 dac, solved by bisection. Q has the sign of dM, so dM lies
    between zero and the move without C_mid."""
    low, high = sorted((0.0, side.cs1 * dac / (side.cs1 + side.cs2)))

    def excess(move):
        return (side.cs1 + side.cs2) * move + middle_charge(side.sweep, vcm, move) - side.cs1 * dac

    if excess(low) > 0 or excess(high) < 0:
        raise SecondError(f"no middle-node move from {low:+.4f} V to {high:+.4f} V balances the charge")
    for _ in range(80):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def hand_gains(sides, vcm, reference=DAC_REFERENCE_V):
    """Input and DAC gain errors in % by hand, with the small-signal DAC error beside them.

    Phase 1 leaves Cs1's top plate at VCM and Cs2's at VIN, so only the Cs2 top plate's own
    capacitance carries the input into the middle node. In phase 2 the node holds
    Cs1 (M - Vdac) + Cs2 (M - VCM) + C_mid M, and Cs2 delivers Cs2 (VIN - M). Per side:
    input gain 2 Cs2 (2 Cs1 + C_mid - C_top2) / ((Cs1 + Cs2)(Cs1 + Cs2 + C_mid)),
    DAC gain 4 Cs1 Cs2 / ((Cs1 + Cs2)(Cs1 + Cs2 + C_mid)) for small levels.
    The schematic's Ci2 is exactly three times Cs1 + Cs2, so both are against the design ratio.
    """
    inputs, dacs, small = [], [], []
    for name, side in sides.items():
        total = side.cs1 + side.cs2
        inputs.append(2 * side.cs2 * (2 * side.cs1 + side.middle - side.top2) / (total * (total + side.middle)))
        small.append(4 * side.cs1 * side.cs2 / (total * (total + side.middle)))

        # Take the DAC levels at full size, where the series switch's PMOS turns off below 1.35 V
        for sign in (1, -1):
            move = middle_step(side, vcm, sign * reference)
            dacs.append(side.cs2 * move / (total / 2 * sign * reference / 2))
            print(f"linearity: side {name}, DAC {sign:+d}: middle node moves {move:+.6f} V")
    return {
        "gain_error_pct": (sum(inputs) / len(inputs) - 1) * 100,
        "dac_gain_error_pct": (sum(dacs) / len(dacs) - 1) * 100,
        "dac_small_signal_pct": (sum(small) / len(small) - 1) * 100,
    }


def linearity_sides(figures, sweeps):
    """Each side's capacitances from the middle-node deck's figures, in F."""
    sides = {}
    for side in ("p", "n"):
        names = (f"cs1{side}_ff", f"cs2{side}_ff", f"mid_{side}_ff", f"top2_{side}_ff")
        missing = [name for name in names if name not in figures]
        if missing:
            raise SecondError(f"the middle-node deck printed no {', '.join(missing)}")
        values = [figures[name] * 1e-15 for name in names]
        if not all(value > 0 for value in values):
            raise SecondError(f"side {side}: a capacitance that is not positive, {values}")
        sides[side] = Side(*values, sweeps[side])
    return sides


def linearity_comparisons(bench, hand, tolerance=LINEARITY_PCT):
    comparisons = []
    for name in ("gain_error_pct", "dac_gain_error_pct"):
        if name not in bench:
            raise SecondError(f"the linearity bench printed no {name}")
        comparisons.append(Comparison(f"linearity {name}", "bench", bench[name], "hand", hand[name], "difference", tolerance, "%"))
    return comparisons


def check_linearity(args):
    print(f"linearity: running {MIDDLE_DECK} and {LINEARITY_DECK} on cp_integrator at {CORNER}")
    middle = ngspice.run_bench(MIDDLE_DECK, corners=[CORNER], jobs=1, runs=RUNS, config=LINEARITY_CONFIG)[0]
    sides = linearity_sides(middle.figures, middle_sweeps((middle.folder / "run.log").read_text()))
    for name, side in sides.items():
        print(
            f"linearity: side {name}: Cs1 {side.cs1 * 1e15:.3f} fF, Cs2 {side.cs2 * 1e15:.3f} fF, "
            f"C_mid {side.middle * 1e15:.3f} fF in phase 2, Cs2 top plate {side.top2 * 1e15:.3f} fF after phase 1"
        )
    hand = hand_gains(sides, middle.figures["vcm_v"])
    print(
        f"linearity: hand gain error {hand['gain_error_pct']:.4f} %, DAC gain error {hand['dac_gain_error_pct']:.4f} % "
        f"({hand['dac_small_signal_pct']:.4f} % with C_mid at VCM alone)"
    )
    bench = ngspice.run_bench(LINEARITY_DECK, corners=[CORNER], jobs=1, runs=RUNS, config=LINEARITY_CONFIG)[0].figures
    return linearity_comparisons(bench, hand)


# Run the checks

def check_ratio(args):
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise SecondError(f"no extracted netlist at {netlist}; run make layout and signoff extract signoff/cp_integrator.toml {ARRAY}")

    # Sum each group by hand
    model = mim_model()
    print(f"ratio: cmim_core {model.area * 1e15:g} fF/um2 and {model.edge * 1e18:g} aF/um, from the kit's {CAP_SECTION}")
    sums = group_sums(netlist.read_text(), model)
    ratio = design_ratio()
    for group, total in sums.items():
        print(
            f"ratio: {group} {total.units} units {total.mim * 1e15:.3f} fF, "
            f"wiring {total.wiring * 1e15:.3f} fF, sum {total.total * 1e15:.3f} fF"
        )
    hand = side_errors({group: total.total for group, total in sums.items()}, ratio)

    # Run the bench at tt without mismatch on the same netlist
    print(f"ratio: running {RATIO_DECK} at {CORNER} on {netlist}")
    runs = ngspice.run_bench(RATIO_DECK, corners=[CORNER], jobs=args.jobs, cell=ARRAY, netlist=netlist, runs=RUNS)
    if len(runs) != 1:
        raise SecondError(f"{RATIO_DECK} gave {len(runs)} nominal runs")
    bench = runs[0].figures
    for group in GROUPS:
        name = f"{group.lower()}_ff"
        print(f"ratio: {group} bench {bench[name]:.6g} fF, hand {sums[group].total * 1e15:.6g} fF")
    return ratio_comparisons(bench, hand)


CHECKS = {
    "ratio": check_ratio,
    "settling": check_settling,
    "current": check_current,
    "linearity": check_linearity,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", choices=list(CHECKS), action="append", help="comparison to make, repeatable (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice processes at once")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted cap_array netlist")
    args = parser.parse_args(argv)

    # Work from the project root, where the runner expects to start
    os.chdir(ROOT)
    errors = (SecondError, ngspice.RunError, pdk.KitError, ValueError, OSError)
    return run_checks(CHECKS, args.check, args, errors, "second simulations of the integrator")


if __name__ == "__main__":
    sys.exit(main())
