"""Second simulations of ota_fd."""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trowelsize import ngspice, pdk, pelgrom  # noqa: E402

RUNS = Path("build/second")
DECKS = Path("scripts/second")
OPEN_LOOP = DECKS / "open_loop.sp"
OPEN_LOOP_ROWS = DECKS / "operating_point.toml"
OPPOINT = "oppoint.txt"
SIGNOFF_CONFIG = Path("signoff/cp_integrator.toml")
CELL = "ota_fd"
CORNER = "tt"
JOBS = 4
SAMPLES = 20
PARAMETER_FILE = "sg13g2_moshv_parm.lib"

# Tolerances of the comparisons
GAIN_DB = 1.0
NOISE_RATIO = 0.25
OFFSET_RATIO = 0.30
SIGNOFF_RELATIVE = 1e-4
ROUNDING = 1e-9

# In-band limits of the noise bench, Hz
BAND = (20.0, 20e3)

# Instances of each side of the first stage. A fingers drain into FOLDP, B fingers into FOLDN.
FINGERS = 8
SIDES = {
    "p": {
        "pair": [f"xdut.xpair.xma_{index}" for index in range(1, FINGERS + 1)],
        "fold_a": "xdut.xmp1ap",
        "fold_b": "xdut.xmp1bp",
        "sink": "xdut.xmn1p",
        "cascode_p": "xdut.xmp2p",
        "cascode_n": "xdut.xmn2p",
    },
    "n": {
        "pair": [f"xdut.xpair.xmb_{index}" for index in range(1, FINGERS + 1)],
        "fold_a": "xdut.xmp1an",
        "fold_b": "xdut.xmp1bn",
        "sink": "xdut.xmn1n",
        "cascode_p": "xdut.xmp2n",
        "cascode_n": "xdut.xmn2n",
    },
}

# Kit device of each role
ROLE_DEVICES = {
    "pair": "sg13_hv_nmos",
    "fold_a": "sg13_hv_pmos",
    "fold_b": "sg13_hv_pmos",
    "sink": "sg13_hv_nmos",
    "cascode_p": "sg13_hv_pmos",
    "cascode_n": "sg13_hv_nmos",
}

ROLE_NAMES = {
    "pair": "input pair XPAIR",
    "fold_a": "fold sources MP1AP/MP1AN",
    "fold_b": "fold sources MP1BP/MP1BN",
    "sink": "sinks MN1P/MN1N",
    "cascode_p": "cascodes MP2P/MP2N",
    "cascode_n": "cascodes MN2P/MN2N",
}

# Operating-point quantities each device must carry
NEEDED = ("ids", "gm", "gds", "w", "l", "sid", "sfl", "sfledge")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUMMARY_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
MISMATCH_LINE = re.compile(r"^(\w+) (\w+) mismatch: (.*)$")
NOMINAL_ITEM = re.compile(r"^(\w+)=(\S+)$")
MISMATCH_ITEM = re.compile(r"^(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")


class SecondError(ValueError):
    pass


def number(text, what):
    """A finite float from its printed text."""
    if not isinstance(text, str) or not NUMBER.fullmatch(text.strip()):
        raise SecondError(f"{what} is {text!r}, which is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise SecondError(f"{what} is {text!r}, which is not finite")
    return value


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SecondError(f"{what} is {value!r}, which is not a finite number")
    return float(value)


# Judge two figures

@dataclass(frozen=True)
class Comparison:
    """Two figures of one quantity, with the rule that judges them."""

    name: str
    first_label: str
    first: float
    second_label: str
    second: float
    rule: str
    tolerance: float
    unit: str = ""

    def __post_init__(self):
        finite(self.first, f"{self.name}: {self.first_label}")
        finite(self.second, f"{self.name}: {self.second_label}")
        finite(self.tolerance, f"{self.name}: the tolerance")
        if self.tolerance < 0:
            raise SecondError(f"{self.name}: the tolerance {self.tolerance!r} is negative")
        if self.rule not in ("difference", "ratio", "printed"):
            raise SecondError(f"{self.name}: unknown rule {self.rule!r}")
        if self.rule == "ratio" and not (self.first > 0 and self.second > 0):
            raise SecondError(f"{self.name}: a ratio needs two positive figures, got {self.first!r} and {self.second!r}")

    @property
    def deviation(self):
        if self.rule == "difference":
            return self.first - self.second
        if self.rule == "ratio":
            return self.first / self.second
        return abs(self.first - self.second)

    @property
    def passed(self):
        # Widen the tolerance by rounding alone, so that a figure exactly at it passes.
        # Without this, 13 against 10 at 30 % fails, since 13 / 10 - 1 rounds above 0.3.
        limit = self.tolerance * (1.0 + ROUNDING)
        if self.rule == "ratio":
            return abs(self.first / self.second - 1.0) <= limit
        return abs(self.first - self.second) <= limit

    def line(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.rule == "difference":
            middle = f"difference {self.deviation:+.4g}{unit}, tolerance {self.tolerance:g}{unit}"
        elif self.rule == "ratio":
            middle = f"ratio {self.deviation:.4f}, tolerance {self.tolerance:.0%}"
        else:
            middle = f"difference {self.deviation:.3g}{unit}, tolerance {self.tolerance:.3g}{unit}"
        verdict = "PASS" if self.passed else "FAIL"
        return (
            f"{self.name}: {self.first_label} {self.first:.6g}{unit}, {self.second_label} {self.second:.6g}{unit}, "
            f"{middle}, {verdict}"
        )


def half_unit(text):
    """Half a unit in the last digit of a printed number."""
    text = text.strip()
    number(text, "the printed figure")
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


def printed_tolerance(text, relative=SIGNOFF_RELATIVE):
    """Tolerance of a printed figure: 1e-4 of its value, or half its last digit where that is coarser."""
    value = number(text, "the printed figure")
    return max(relative * abs(value), half_unit(text))


def printed_comparison(name, runner_value, printed_text, unit=""):
    return Comparison(
        name=name,
        first_label="runner",
        first=runner_value,
        second_label="signoff",
        second=number(printed_text, f"{name} as signoff prints it"),
        rule="printed",
        tolerance=printed_tolerance(printed_text),
        unit=unit,
    )


# Read printed text

def parse_show(text):
    """Each device's rows of ngspice's 'show all', keyed by the device name as printed.

    ngspice cuts a device name to its column width, so a key may be the start of the name.
    A model row and other text rows are skipped; a numeric row must have one value a device.
    """
    devices = {}
    names = None
    block = None
    for number_of_line, raw in enumerate(text.splitlines(), start=1):
        words = raw.split()

        # End a block at a blank line or a title
        if not words:
            names = None
            continue
        if words[0] == "device":
            names = words[1:]
            if not names:
                raise SecondError(f"line {number_of_line}: a device row with no names")
            repeated = [name for name in names if name in devices]
            if repeated:
                raise SecondError(f"line {number_of_line}: device {repeated[0]} is printed twice")
            block = {name: {} for name in names}
            devices.update(block)
            continue
        if names is None or words[0] == "model":
            continue

        # Read a row of one value a device
        key, values = words[0], words[1:]
        if len(values) != len(names):
            raise SecondError(
                f"line {number_of_line}: row {key} has {len(values)} values for {len(names)} devices"
            )
        if not all(NUMBER.fullmatch(value) for value in values):
            if key in NEEDED:
                raise SecondError(f"line {number_of_line}: row {key} holds a value that is not a number")
            continue
        for name, value in zip(names, values):
            if key in block[name]:
                raise SecondError(f"line {number_of_line}: row {key} of {name} is printed twice")
            block[name][key] = number(value, f"line {number_of_line}: {key} of {name}")
    if not devices:
        raise SecondError("the operating point lists no device")
    return devices


def instance_name(path, device):
    """The kit model instance inside a device subcircuit, as ngspice names it."""
    return f"n.{path.lower()}.n{device}"


def lookup(devices, full_name, needed=NEEDED):
    """The rows of one device, found by the start of its name that ngspice printed."""
    matches = [name for name in devices if full_name.startswith(name)]
    if not matches:
        raise SecondError(f"the operating point has no device {full_name}")
    if len(matches) > 1:
        raise SecondError(f"the operating point has {len(matches)} devices that may be {full_name}: {', '.join(matches)}")
    rows = devices[matches[0]]
    missing = [key for key in needed if key not in rows]
    if missing:
        raise SecondError(f"{full_name} lacks {', '.join(missing)} in the operating point")
    return rows


def parse_signoff_nominal(text, bench, corner=CORNER):
    """The figures of signoff's 'BENCH CORNER: name=value, ...' line, as printed text."""
    found = None
    for line in text.splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if match and match[1] == bench and match[2] == corner:
            if found is not None:
                raise SecondError(f"signoff printed two lines for {bench} {corner}")
            found = match[3]
    if found is None:
        raise SecondError(f"signoff printed no line for {bench} {corner}")
    return _items(found, NOMINAL_ITEM, bench, lambda match: match[2])


def parse_signoff_mismatch(text, bench, corner=CORNER):
    """Low, high and sigma of each figure of signoff's 'BENCH CORNER mismatch:' line, as printed text."""
    found = None
    for line in text.splitlines():
        match = MISMATCH_LINE.match(line.strip())
        if match and match[1] == bench and match[2] == corner:
            if found is not None:
                raise SecondError(f"signoff printed two mismatch lines for {bench} {corner}")
            found = match[3]
    if found is None:
        raise SecondError(f"signoff printed no mismatch line for {bench} {corner}")
    return _items(found, MISMATCH_ITEM, bench, lambda match: (match[2], match[3], match[4]))


def _items(text, pattern, bench, value):
    items = {}
    for part in text.split(", "):
        match = pattern.match(part.strip())
        if match is None:
            raise SecondError(f"signoff's {bench} line holds {part!r}, which cannot be read")
        if match[1] in items:
            raise SecondError(f"signoff's {bench} line gives {match[1]} twice")
        texts = value(match)
        for piece in texts if isinstance(texts, tuple) else (texts,):
            number(piece, f"signoff's {bench} {match[1]}")
        items[match[1]] = texts
    return items


def flicker_exponents(path=None):
    """Flicker exponents efo and efedgeo of the hv models in the kit's parameter file."""
    path = Path(path) if path else pdk.model_dir() / PARAMETER_FILE
    if not path.is_file():
        raise SecondError(f"no model parameter file at {path}")
    models = {}
    current = None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        heading = re.match(r"^\.model\s+(\S+)", line, re.IGNORECASE)

        # Join a model's continuation lines, up to the next statement
        if heading:
            current = heading[1].lower()
            models[current] = line[heading.end():]
        elif line.startswith("+") and current:
            models[current] += " " + line[1:]
        elif line and not line.startswith("*"):
            current = None
    exponents = {}
    for device, model in (("sg13_hv_nmos", "sg13g2_hv_nmos_psp"), ("sg13_hv_pmos", "sg13g2_hv_pmos_psp")):
        if model not in models:
            raise SecondError(f"{path} has no model {model}")
        exponents[device] = {}
        for name in ("efo", "efedgeo"):
            match = re.search(rf"\b{name}\s*=\s*(\S+)", models[model], re.IGNORECASE)
            if match is None:
                raise SecondError(f"{path}: model {model} has no {name}")
            exponents[device][name] = number(match[1], f"{model} {name}")
    return exponents


# Work out the hand figures

@dataclass(frozen=True)
class NoiseSource:
    """A device's drain current noise at the first-stage output: white and flicker at 1 Hz."""

    name: str
    white: float
    flicker: float
    exponent: float
    attenuation: float = 1.0

    def __post_init__(self):
        for field in ("white", "flicker", "exponent", "attenuation"):
            value = finite(getattr(self, field), f"{self.name} {field}")
            if value < 0 or (field in ("exponent", "attenuation") and value == 0):
                raise SecondError(f"{self.name}: {field} is {value!r}")


def band_integral(exponent, low, high):
    """The integral of f^-exponent from low to high."""
    if not 0 < low < high:
        raise SecondError(f"the band {low!r} to {high!r} is not a band")
    if abs(exponent - 1.0) < 1e-12:
        return math.log(high / low)
    return (high ** (1.0 - exponent) - low ** (1.0 - exponent)) / (1.0 - exponent)


def source_power(source, low, high):
    """A source's current noise power in the band, A^2."""
    white = source.white * (high - low)
    flicker = source.flicker * band_integral(source.exponent, low, high)
    return (white + flicker) / source.attenuation**2


def input_noise(sides, low=BAND[0], high=BAND[1]):
    """Input-referred rms noise in the band, V, of sides given as (gm, [NoiseSource, ...])."""
    if not sides:
        raise SecondError("no sides to refer noise from")
    total = 0.0
    for gm, sources in sides:
        gm = finite(gm, "a side's gm")
        if gm <= 0:
            raise SecondError(f"a side's gm is {gm!r}")
        if not sources:
            raise SecondError("a side has no noise source")
        total += sum(source_power(source, low, high) for source in sources) / gm**2
    return math.sqrt(total)


def noise_shares(sides, low=BAND[0], high=BAND[1]):
    """Each role's part of the in-band input noise power, as a fraction."""
    powers = {}
    for gm, sources in sides:
        for source in sources:
            role = source.name.split()[1]
            powers[role] = powers.get(role, 0.0) + source_power(source, low, high) / gm**2
    total = sum(powers.values())
    return {role: power / total for role, power in powers.items()}


def input_density(sides, frequency):
    """Input-referred noise density at one frequency, V/sqrt(Hz)."""
    total = 0.0
    for gm, sources in sides:
        for source in sources:
            current = source.white + source.flicker / frequency**source.exponent
            total += current / source.attenuation**2 / gm**2
    return math.sqrt(total)


# Read the first stage

@dataclass(frozen=True)
class Side:
    gm_in: float
    rows: dict
    gains: dict


def first_stage(devices):
    """Each side's input gm, the rows of its devices and the gain of its cascodes."""
    sides = {}
    for side, members in SIDES.items():
        pair = [lookup(devices, instance_name(path, ROLE_DEVICES["pair"])) for path in members["pair"]]
        rows = {"pair": pair}
        for role in ("fold_a", "fold_b", "sink", "cascode_p", "cascode_n"):
            rows[role] = lookup(devices, instance_name(members[role], ROLE_DEVICES[role]))
        gm_in = sum(finger["gm"] for finger in pair)

        # Divide a cascode by its gain over the conductance at its source
        below_p = sum(finger["gds"] for finger in pair) + rows["fold_a"]["gds"] + rows["fold_b"]["gds"]
        below_n = rows["sink"]["gds"]
        gains = {
            "cascode_p": rows["cascode_p"]["gm"] / below_p,
            "cascode_n": rows["cascode_n"]["gm"] / below_n,
        }
        for role, gain in gains.items():
            if not gain > 1:
                raise SecondError(f"side {side}: {role} has a gain of {gain:.3g}, so it is no cascode")
        sides[side] = Side(gm_in, rows, gains)
    return sides


def noise_sides(stage, exponents):
    """The noise sources of each side of the first stage."""
    result = []
    for side, data in stage.items():
        sources = []
        for role, rows in data.rows.items():
            device = ROLE_DEVICES[role]
            attenuation = data.gains.get(role, 1.0)
            for index, row in enumerate(rows if isinstance(rows, list) else [rows]):
                name = f"{side} {role} {index + 1}" if isinstance(rows, list) else f"{side} {role}"
                sources.append(NoiseSource(name, row["sid"], row["sfl"], exponents[device]["efo"], attenuation))
                if row["sfledge"] > 0:
                    sources.append(
                        NoiseSource(f"{name} edge", 0.0, row["sfledge"], exponents[device]["efedgeo"], attenuation)
                    )
        result.append((data.gm_in, sources))
    return result


def mean(values):
    return sum(values) / len(values)


def offset_pairs(stage):
    """The matched pairs of the first stage, each side averaged, and the input gm."""
    pairs = []
    gm_in = mean([data.gm_in for data in stage.values()])
    for role in ROLE_DEVICES:
        if role == "pair":
            fingers = [data.rows["pair"] for data in stage.values()]
            pairs.append(
                pelgrom.Pair(
                    name=ROLE_NAMES[role],
                    device=ROLE_DEVICES[role],
                    width_um=fingers[0][0]["w"] / pelgrom.UM,
                    length_um=fingers[0][0]["l"] / pelgrom.UM,
                    fingers=len(fingers[0]),
                    drain_current=mean([sum(abs(finger["ids"]) for finger in side) for side in fingers]),
                    gm=mean([sum(finger["gm"] for finger in side) for side in fingers]),
                )
            )
            continue

        # Take a single instance whole, since the kit draws once an instance
        rows = [data.rows[role] for data in stage.values()]
        gain = mean([data.gains.get(role, 1.0) for data in stage.values()])
        pairs.append(
            pelgrom.Pair(
                name=ROLE_NAMES[role],
                device=ROLE_DEVICES[role],
                width_um=rows[0]["w"] / pelgrom.UM,
                length_um=rows[0]["l"] / pelgrom.UM,
                fingers=1,
                drain_current=mean([abs(row["ids"]) for row in rows]) / gain,
                gm=mean([row["gm"] for row in rows]) / gain,
            )
        )
    return pairs, gm_in


# Run the decks

def run(deck, samples=0, config=ngspice.CONFIG, jobs=JOBS):
    return ngspice.run_bench(
        deck, corners=[CORNER], samples=samples, jobs=jobs, cell=CELL, runs=RUNS, config=config
    )


def nominal(deck, config=ngspice.CONFIG, jobs=JOBS):
    runs = run(deck, 0, config, jobs)
    if len(runs) != 1:
        raise SecondError(f"{deck} gave {len(runs)} nominal runs")
    return runs[0]


class Session:
    """Runs shared by the comparisons, each made once."""

    def __init__(self, jobs):
        self.jobs = jobs
        self.cache = {}

    def get(self, key, make):
        if key not in self.cache:
            self.cache[key] = make()
        return self.cache[key]

    def bench(self, name):
        return self.get(name, lambda: nominal(Path("benches") / f"{name}.sp", jobs=self.jobs))

    def open_loop(self):
        return self.get("open_loop", lambda: nominal(OPEN_LOOP, OPEN_LOOP_ROWS, self.jobs))

    def offset_samples(self):
        return self.get("offset_samples", lambda: run(Path("benches/offset.sp"), SAMPLES, jobs=self.jobs))

    def stage(self):
        def make():
            path = self.open_loop().folder / OPPOINT
            if not path.is_file():
                raise SecondError(f"the open-loop run wrote no {path}")
            return first_stage(parse_show(path.read_text()))

        return self.get("stage", make)


def check_loop_gain(session):
    closed = session.bench("ac").figures["dc_gain_db"]
    open_loop = session.open_loop().figures["open_loop_gain_db"]
    return [Comparison("loop gain", "ac dc_gain_db", closed, "open-loop node gain", open_loop, "difference", GAIN_DB, "dB")]


def check_noise(session):
    figures = session.bench("noise").figures
    sides = noise_sides(session.stage(), flicker_exponents())

    # Show the white part for reference
    white = input_density(sides, 1e6) * 1e9
    print(f"noise: hand white density {white:.4g} nV/rtHz against the bench's white_nv {figures['white_nv']:.4g}")
    for role, share in noise_shares(sides).items():
        print(f"noise: {ROLE_NAMES[role]:28s} share {share:.1%} of the in-band power")
    hand = input_noise(sides) * 1e6
    return [Comparison("noise", "hand", hand, "bench vn_uvrms", figures["vn_uvrms"], "ratio", NOISE_RATIO, "uVrms")]


def check_offset(session):
    samples = session.offset_samples()
    values = [sample.figures["vos_mv"] for sample in samples]
    if len(values) != SAMPLES:
        raise SecondError(f"the offset Monte Carlo gave {len(values)} samples, not {SAMPLES}")
    sigma = statistics.stdev(values)

    # Estimate each pair's share
    pairs, gm_in = offset_pairs(session.stage())
    shares = pelgrom.offset_shares(pairs, gm_in)
    estimate = math.sqrt(sum(share.sigma_v**2 for share in shares)) * 1e3
    for share in shares:
        part = (share.sigma_v * 1e3 / estimate) ** 2
        print(
            f"offset: {share.name:28s} threshold {share.threshold_v * 1e3:.4f} mV, "
            f"current factor {share.current_factor_v * 1e3:.4f} mV, share {part:.1%} of the variance"
        )
    return [Comparison("offset", "Pelgrom", estimate, f"Monte Carlo sigma of {SAMPLES}", sigma, "ratio", OFFSET_RATIO, "mV")]


def signoff_output(bench, jobs=JOBS):
    """Run signoff sim on the schematic at tt and keep what it prints."""
    folder = RUNS / "signoff"
    command = ["signoff", "sim", str(SIGNOFF_CONFIG), bench, "--corner", CORNER, "--schematic"]
    command += ["-j", str(jobs), "--out", str(folder / bench)]
    print(f"signoff: {' '.join(command)}")
    if shutil.which("signoff") is None:
        raise SecondError("signoff is not on PATH, so its figures cannot be compared; install it or add its folder to PATH")
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise SecondError(f"signoff did not run: {error}") from error
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        quoted = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise SecondError(f"signoff sim {bench} exited with status {result.returncode}: {quoted[0]}")
    return result.stdout


def compare_nominal(bench, figures, text):
    printed = parse_signoff_nominal(text, bench)
    comparisons = []
    for name, value in figures.items():
        if name not in printed:
            raise SecondError(f"signoff printed no {bench}.{name}")
        comparisons.append(printed_comparison(f"signoff {bench}.{name}", value, printed[name]))
    return comparisons


def compare_mismatch(bench, samples, text):
    printed = parse_signoff_mismatch(text, bench)
    comparisons = []
    for name in samples[0].figures:
        if name not in printed:
            raise SecondError(f"signoff printed no {bench}.{name} statistics")
        values = [sample.figures[name] for sample in samples]
        low, high, sigma = printed[name]
        comparisons += [
            printed_comparison(f"signoff {bench}.{name} least", min(values), low),
            printed_comparison(f"signoff {bench}.{name} greatest", max(values), high),
            printed_comparison(f"signoff {bench}.{name} sigma", statistics.stdev(values), sigma),
        ]
    return comparisons


def check_signoff(session):
    comparisons = []
    for bench in ("ac", "noise"):
        comparisons += compare_nominal(bench, session.bench(bench).figures, signoff_output(bench, session.jobs))

    # The offset row holds 20 samples, so signoff runs the mismatch seeds at tt
    comparisons += compare_mismatch("offset", session.offset_samples(), signoff_output("offset", session.jobs))
    return comparisons


CHECKS = {
    "loop_gain": check_loop_gain,
    "noise": check_noise,
    "offset": check_offset,
    "signoff": check_signoff,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", choices=list(CHECKS), action="append", help="comparison to make, repeatable (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice processes at once")
    args = parser.parse_args(argv)

    # Work from the project root, where signoff and the runner expect to start
    os.chdir(ROOT)
    errors = (SecondError, ngspice.RunError, pelgrom.MismatchFileError, pdk.KitError, ValueError)
    return run_checks(CHECKS, args.check, Session(args.jobs), errors, "second simulations")


def run_checks(checks, chosen, argument, errors, title):
    """Run each chosen check, print its comparisons, and give the exit status; a check that cannot run fails."""
    failed = []
    for name in chosen or list(checks):
        print(f"== {name}")
        try:
            comparisons = checks[name](argument)
        except errors as error:
            print(f"{name}: cannot run: {error}, FAIL")
            failed.append(name)
            continue
        for comparison in comparisons:
            print(comparison.line())
        if not all(comparison.passed for comparison in comparisons):
            failed.append(name)

    print(f"{title}: {'FAIL ' + ', '.join(failed) if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
