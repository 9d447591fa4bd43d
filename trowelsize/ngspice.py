"""Batch ngspice runner."""

import math
import os
import re
import shutil
import statistics
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import limits as limits_module
from . import pdk
from .limits import Corner

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/runs")
BENCHES = Path("benches")
CONFIG = Path("signoff/cp_integrator.toml")

# Seed of a nominal run, whose models carry no mismatch
NOMINAL_SEED = 1

# Figures of the operating-point rule: the sides their rows must bound, the floor of a figure
# whose row gives a max alone, the unit and the design review row they follow
OPERATING_POINT = {
    "cm_error_mv": (("min", "max"), None, "mV", "R3"),
    "dm_error_mv": (("min", "max"), None, "mV", "R3"),
    "dm_servo_gain": (("max",), 0.0, "", "R13"),
}

THREAD_NOTE = "* Added by trowelsize: one solver thread a process, since the pool runs one process a worker"
THREAD_LINE = "set num_threads=1"

FIGURES_LINE = re.compile(r"^\*\s*Figures:(.*)$")
NAME = re.compile(r"\w+")
FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LIB = re.compile(r"^\s*\.lib\s+(\"[^\"]*\"|'[^']*'|\S+)\s+(\S+)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\"[^\"]*\"|'[^']*'|\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\b", re.IGNORECASE)
VDD = re.compile(r"\bvdd\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", re.IGNORECASE)

# Lines a deck leaves to the runner
OWN_SETTINGS = {
    ".temp": re.compile(r"^\s*\.temp\b", re.IGNORECASE),
    "a seed option": re.compile(r"^\s*\.options?\b.*\b(?:rnd)?seed\s*=", re.IGNORECASE),
    "setseed": re.compile(r"^\s*setseed\b", re.IGNORECASE),
    "set rndseed": re.compile(r"^\s*set\s+rndseed\b", re.IGNORECASE),
}

# Log lines that void a run
ERROR_START = re.compile(r"^(?:Error|ERROR|error|Fatal)\b")
ERROR_TEXT = (
    "simulation(s) aborted",
    "timestep too small",
    "singular matrix",
    "no such vector",
    "is not available or has zero length",
    "unable to open",
    "iteration limit reached",
    "transient op finished",
    "undefined parameter",
    "could not find",
    "source stepping failed",
)
FAILED_MEASURE = re.compile(r"\bmeas(?:ure)?\b.*\bfailed!", re.IGNORECASE)
TITLE_ECHO = "Circuit: "
GMIN_FAILED = "gmin stepping failed"
STEPPING_COMPLETED = ("gmin stepping completed", "source stepping completed")

# Error lines quoted in a message
QUOTED_LINES = 8


class RunError(RuntimeError):
    """A run that gives no figures, naming its deck, corner, sample and folder."""

    def __init__(self, problem, deck, corner, sample, folder):
        self.problem = problem
        self.deck = Path(deck)
        self.corner = corner
        self.sample = sample
        self.folder = Path(folder)
        which = f"sample {sample}" if sample else "nominal"
        super().__init__(f"{self.deck}, corner {corner}, {which}, run folder {self.folder}: {problem}")


class DeckError(ValueError):
    pass


class FigureError(ValueError):
    pass


class ConfigError(ValueError):
    pass


@dataclass
class Job:
    bench: str
    deck: Path
    corner: Corner
    sample: int | None
    seed: int
    folder: Path
    figures: tuple = ()
    bounds: dict = field(default_factory=dict)
    environment: dict = field(default_factory=dict)
    post: str | None = None

    @property
    def label(self):
        return f"{self.bench} {self.corner.name}" + (f" sample {self.sample}" if self.sample else "")

    def fail(self, problem):
        return RunError(problem, self.deck, self.corner.name, self.sample, self.folder)


@dataclass
class Run:
    bench: str
    corner: Corner
    sample: int | None
    seed: int
    folder: Path
    figures: dict
    seconds: float

    @property
    def label(self):
        return f"{self.bench} {self.corner.name}" + (f" sample {self.sample}" if self.sample else "")


@dataclass(frozen=True)
class Statistic:
    corner: str
    figure: str
    samples: int
    mean: float
    sigma: float | None = None

    @property
    def low(self):
        return None if self.sigma is None else self.mean - 3 * self.sigma

    @property
    def high(self):
        return None if self.sigma is None else self.mean + 3 * self.sigma


def figure_names(text):
    """Names on the deck's one '* Figures:' line."""
    found = [match[1] for match in map(FIGURES_LINE.match, text.splitlines()) if match]
    if not found:
        raise DeckError("the deck has no '* Figures:' line")
    if len(found) > 1:
        raise DeckError("the deck has more than one '* Figures:' line")

    # Check the names
    names = found[0].split()
    if not names:
        raise DeckError("the '* Figures:' line names no figure")
    for name in names:
        if not NAME.fullmatch(name):
            raise DeckError(f"the '* Figures:' line holds {name!r}, which is not a figure name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DeckError(f"the '* Figures:' line names {', '.join(repeated)} twice")
    return tuple(names)


def _bare(word):
    return word.strip("\"'")


def prepare_deck(text, source, corner, seed, mismatch=False, cell=None, netlist=None):
    """The deck set to a corner, with absolute includes and the runner's temperature and seed."""
    lines = text.splitlines()
    if not lines:
        raise DeckError("the deck is empty")
    title, body = lines[0], lines[1:]
    folder = Path(source).resolve().parent

    # Refuse settings the runner owns
    for number, line in enumerate(body, start=2):
        for what, pattern in OWN_SETTINGS.items():
            if pattern.match(line):
                raise DeckError(f"line {number} sets {what}, which the runner sets: {line.strip()}")

    # Choose the kit sections
    sections = pdk.sections(corner.process, corner.cap, corner.res, mismatch)
    models = pdk.model_dir().resolve()
    target = Path(netlist).resolve() if netlist else None
    cell_file = f"{cell}.spice" if cell else None

    # Rewrite the libraries, includes and supply
    prepared = []
    supplies = 0
    cell_includes = 0
    for line in body:
        lib = LIB.match(line)
        include = INCLUDE.match(line)
        if lib and Path(_bare(lib[1])).name in sections:
            name = Path(_bare(lib[1])).name
            line = f".lib {models / name} {sections[name]}"
        elif include:
            path = Path(_bare(include[1]))
            if cell_file and path.name == cell_file:
                cell_includes += 1
                if target:
                    path = target
            line = f".include {path if path.is_absolute() else (folder / path).resolve()}"
        elif PARAM.match(line) and VDD.search(line):
            supplies += len(VDD.findall(line))
            line = VDD.sub(f"vdd={corner.vdd:g}", line)
        prepared.append(line)

    # Check the supply and the cell
    if supplies == 0:
        raise DeckError("the deck has no .param vdd=... line")
    if supplies > 1:
        raise DeckError(f"the deck sets vdd {supplies} times")
    if cell_file and not cell_includes:
        raise DeckError(f"the deck does not include {cell_file}")

    head = [title, f".temp {corner.temp:g}", f".option seed={seed}"]
    return "\n".join(head + prepared) + "\n"


def operating_point_limits(bench, path=CONFIG):
    """Bounds of the bench's operating-point figures from the configuration's own [[spec]] rows."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error

    # Collect the rows of the rule's figures
    bounds = {}
    for entry in data.get("spec", []):
        figure = entry.get("figure")
        name = figure.split(".", 1)[1] if isinstance(figure, str) and figure.startswith(f"{bench}.") else None
        if name not in OPERATING_POINT:
            continue
        if name in bounds:
            raise ConfigError(f"{path}: two [[spec]] rows for {figure}")
        sides, floor, _, _ = OPERATING_POINT[name]
        found = {"min": floor, "max": math.inf}
        for side in sides:
            value = entry.get(side)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ConfigError(f"{path}: the [[spec]] row for {figure} has no numeric {side}")
            found[side] = float(value)
        low, high = found["min"], found["max"]
        if low >= high:
            raise ConfigError(f"{path}: the [[spec]] row for {figure} has min {low:g} not below max {high:g}")
        bounds[name] = (low, high)
    return bounds


def bench_bounds(bench, figures, config):
    """Operating-point bounds of the figures a deck prints, failing when a row is missing."""
    needed = [name for name in OPERATING_POINT if name in figures]
    if not needed:
        return {}
    bounds = operating_point_limits(bench, config)
    for name in needed:
        if name not in bounds:
            raise ConfigError(f'{config} has no [[spec]] row with figure = "{bench}.{name}"')
    return {name: bounds[name] for name in needed}


def bench_post(bench, path=CONFIG):
    """The post command of the configuration's [[bench]] entry for a bench, or None.

    A run without a configuration has no post; a deck whose figures come from one then fails
    for the figures its log lacks.
    """
    path = Path(path)
    if not path.is_file():
        return None
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    entries = [entry for entry in data.get("bench", []) if entry.get("name") == bench]
    if len(entries) > 1:
        raise ConfigError(f"{path}: two [[bench]] entries named {bench}")
    post = entries[0].get("post") if entries else None
    if post is not None and (not isinstance(post, str) or not post.strip()):
        raise ConfigError(f"{path}: the post of bench {bench} is {post!r}")
    return post


def post_environment(job):
    """The variables that signoff gives a bench's post command."""
    corner = job.corner
    told = {
        "corner": corner.name, "process": corner.process, "vdd": f"{corner.vdd:g}", "temp": f"{corner.temp:g}",
        "res": corner.res, "cap": corner.cap, "seed": str(job.seed) if job.sample else "", "dir": str(job.folder.resolve()),
    }
    environment = dict(job.environment)
    environment.update({f"SIGNOFF_{name.upper()}": value or "" for name, value in told.items()})
    return environment


def log_errors(text):
    """Distinct lines of an ngspice log that void the run, in the order they come."""
    found = []
    pending = None
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()

        # Skip the echo of the deck's title, whose words are not messages
        if line.startswith(TITLE_ECHO):
            continue
        if ERROR_START.match(line) or FAILED_MEASURE.search(line) or any(part in lower for part in ERROR_TEXT):
            if line not in found:
                found.append(line)

        # Follow a failed gmin step to the next step that converged
        if GMIN_FAILED in lower:
            pending = line
        elif any(part in lower for part in STEPPING_COMPLETED):
            pending = None
    if pending:
        found.append(f"{pending} (no later step converged)")
    return found


def read_figures(text, names):
    """Each named figure's value from its one 'name = number' line of the log."""
    lookup = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        name = lookup.get(match[1].lower()) if match else None
        if name is None:
            continue
        if name in found:
            raise FigureError(f"{name} is printed twice")

        # Take the first word after '='
        words = match[2].split()
        if not words:
            raise FigureError(f"{name} is printed without a value")
        if not NUMBER.fullmatch(words[0]):
            raise FigureError(f"{name} is printed as {words[0]!r}, which is not a number")
        value = float(words[0])
        if not math.isfinite(value):
            raise FigureError(f"{name} is printed as {words[0]!r}, which is not finite")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"the log lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def check_operating_point(figures, bounds):
    """Fail when an operating-point figure lies outside its row's bounds."""
    for name, (low, high) in bounds.items():
        value = figures[name]
        if low <= value <= high:
            continue
        sides, _, unit, row = OPERATING_POINT[name]
        unit = f" {unit}" if unit else ""
        if "min" in sides:
            where = f"lies outside {low:g} to {high:g}{unit}"
        elif value > high:
            where = f"exceeds {high:g}{unit}"
        else:
            where = "is negative, which a magnitude never is"
        raise FigureError(f"the run is void: {name} = {value:g}{unit} {where} (Design review findings, row {row})")


def run_folder(runs, bench, corner, sample):
    folder = Path(runs) / bench / corner.name
    return folder / f"sample_{sample:03d}" if sample else folder


def empty_folder(folder, nominal):
    """Create an empty run folder; a nominal folder keeps its sample folders, which are other runs."""
    folder.mkdir(parents=True, exist_ok=True)
    for child in folder.iterdir():
        if nominal and child.is_dir() and child.name.startswith("sample_"):
            continue
        if child.is_dir() and not child.is_symlink():
            shutil.rmtree(child)
        else:
            child.unlink()


def prepare(deck, corner, sample=None, runs=RUNS, cell=None, netlist=None, config=CONFIG):
    """Write one run's folder: the prepared deck and the kit's .spiceinit."""
    deck = Path(deck)
    bench = deck.stem
    folder = run_folder(runs, bench, corner, sample)
    job = Job(bench, deck, corner, sample, sample or NOMINAL_SEED, folder)
    try:
        empty_folder(folder, nominal=not sample)

        # Check the kit and ngspice
        pdk.check_kit_selected()
        pdk.kit_root()
        if not pdk.spiceinit().is_file():
            raise pdk.KitError(f"the kit has no .spiceinit at {pdk.spiceinit()}")
        if shutil.which("ngspice") is None:
            raise pdk.KitError("ngspice is not on PATH")
        job.environment = dict(os.environ)
        job.environment.update(OMP_NUM_THREADS="1", PDK=pdk.KIT, PDK_ROOT=str(pdk.kit_root().parent.resolve()))

        # Read the deck
        if not deck.is_file():
            raise DeckError("no such deck")
        text = deck.read_text()
        job.figures = figure_names(text)
        job.bounds = bench_bounds(bench, job.figures, config)
        job.post = bench_post(bench, config)
        if netlist and not Path(netlist).is_file():
            raise DeckError(f"no netlist at {netlist}")

        # Write the deck and the .spiceinit
        prepared = prepare_deck(text, deck, corner, job.seed, bool(sample), cell, netlist)
        (folder / "deck.sp").write_text(prepared)
        init = pdk.copy_spiceinit(folder)
        settings = init.read_text()
        ending = "" if settings.endswith("\n") else "\n"
        init.write_text(f"{settings}{ending}\n{THREAD_NOTE}\n{THREAD_LINE}\n")
    except (DeckError, ConfigError, pdk.KitError, OSError) as error:
        raise job.fail(str(error)) from error
    return job


def execute(job):
    """Run ngspice on a prepared folder and read the figures of its log."""
    log = job.folder / "run.log"
    start = time.perf_counter()
    try:
        # spicelib's NGspiceSimulator.run takes a working folder and returns the exit status, but has no
        # environment argument and adds -o, -r and an ngbehavior switch of its own, so subprocess runs it.
        with log.open("w") as output:
            result = subprocess.run(
                [shutil.which("ngspice") or "ngspice", "-b", "deck.sp"],
                cwd=job.folder,
                env=job.environment,
                stdin=subprocess.DEVNULL,
                stdout=output,
                stderr=subprocess.STDOUT,
                check=False,
            )
        text = log.read_text(errors="replace")
    except OSError as error:
        raise job.fail(f"ngspice did not run: {error}") from error
    seconds = time.perf_counter() - start

    # Refuse a failed run
    errors = log_errors(text)
    quoted = "".join(f"\n  {line}" for line in errors[:QUOTED_LINES])
    if result.returncode != 0:
        raise job.fail(f"ngspice exited with status {result.returncode}, see run.log{quoted}")
    if errors:
        raise job.fail(f"ngspice reported {len(errors)} error line(s) in run.log{quoted}")

    # Run the bench's post command, as signoff does, from the project root
    if job.post:
        try:
            done = subprocess.run(
                ["bash", "-e", "-o", "pipefail", "-c", job.post],
                cwd=ROOT,
                env=post_environment(job),
                stdin=subprocess.DEVNULL,
                capture_output=True,
                text=True,
                check=False,
            )
        except OSError as error:
            raise job.fail(f"the post command did not run: {error}") from error
        (job.folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise job.fail(f"the post command exited with status {done.returncode}, see post.log: {last}")
        text = f"{text}\n{done.stdout}"
        seconds = time.perf_counter() - start
    try:
        figures = read_figures(text, job.figures)
        check_operating_point(figures, job.bounds)
    except FigureError as error:
        raise job.fail(str(error)) from error
    return Run(job.bench, job.corner, job.sample, job.seed, job.folder, figures, seconds)


def solve(text, source, corner, folder, outputs=()):
    """Run a deck without figures once in its own folder, failing on any error line or missing output file."""
    folder = Path(folder)

    # Empty the folder, so that an output a former run left cannot stand in for this run's
    empty_folder(folder, nominal=False)
    (folder / "deck.sp").write_text(prepare_deck(text, source, corner, NOMINAL_SEED))
    pdk.copy_spiceinit(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=pdk.KIT)
    done = subprocess.run(
        [shutil.which("ngspice") or "ngspice", "-b", "deck.sp"],
        cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, check=False,
    )
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = log_errors(log)
    missing = [name for name in outputs if not (folder / name).is_file()]
    if done.returncode or problems or missing:
        reason = problems[0] if problems else (f"no {', '.join(missing)}" if missing else f"status {done.returncode}")
        raise RunError(f"ngspice failed: {reason}", source, corner.name, None, folder)
    return log


def run_line(count, total, run):
    values = " ".join(f"{name}={value:.6g}" for name, value in run.figures.items())
    return f"[{count}/{total}] {run.label}  {values}  {run.seconds:.1f} s"


def run_bench(
    deck,
    corners=None,
    crossings=(),
    samples=0,
    jobs=None,
    cell=None,
    netlist=None,
    runs=RUNS,
    limits=limits_module.DEFAULT,
    config=CONFIG,
    report=print,
):
    """Run a deck at each corner, nominal or over seeds 1 to samples, in a pool of ngspice processes.

    Crossings (PROCESS,TEMP,VDD,PASSIVES) run beside the named corners; with neither, every locked
    corner runs.
    """
    deck = Path(deck)
    bench = deck.stem
    table = limits_module.load(limits)
    chosen = [table.corner(name) for name in corners or ()]
    chosen += [limits_module.crossing(text) for text in crossings]
    if not chosen:
        chosen = list(table.corners.values())

    # Check the counts
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0 or samples == 1:
        raise ValueError(f"samples is {samples!r}; give 0 for a nominal run or at least 2 for a sigma")
    if jobs is None:
        jobs = os.cpu_count() or 1
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs is {jobs!r}; give at least one worker")
    if netlist and not cell:
        raise ValueError("a netlist override needs the cell whose include it replaces")

    # Prepare every run
    plan = [
        prepare(deck, corner, sample, runs, cell, netlist, config)
        for corner in chosen
        for sample in (range(1, samples + 1) if samples else [None])
    ]
    total = len(plan)
    report(f"{bench}: {total} runs on {min(jobs, total)} workers, folders under {Path(runs) / bench}")

    # Run the pool
    start = time.perf_counter()
    results = []
    failure = None
    finished = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, job): job for job in plan}
        for future in as_completed(futures):
            if future.cancelled():
                continue
            finished += 1
            job = futures[future]
            try:
                run = future.result()
            except RunError as error:
                report(f"[{finished}/{total}] {job.label}  failed: {error.problem.splitlines()[0]}")
                if failure is None:
                    failure = error
                    for other in futures:
                        other.cancel()
                continue
            results.append(run)
            report(run_line(finished, total, run))
    wall = time.perf_counter() - start

    if failure is not None:
        report(f"{bench}: stopped after a failed run, {finished} of {total} runs finished in {wall:.1f} s wall")
        raise failure
    report(f"{bench}: {total} runs in {wall:.1f} s wall")
    order = {corner.name: index for index, corner in enumerate(chosen)}
    return sorted(results, key=lambda run: (order[run.corner.name], run.sample or 0))


def summary(runs):
    """Each corner's figures: the value of a nominal run, or the mean and sigma of its samples."""
    if not runs:
        raise ValueError("no runs to summarise")
    corners = {}
    for run in runs:
        corners.setdefault(run.corner.name, []).append(run)

    rows = []
    for name, group in corners.items():
        sampled = [run for run in group if run.sample]
        if sampled and len(sampled) != len(group):
            raise ValueError(f"corner {name} mixes a nominal run with samples")
        if not sampled and len(group) > 1:
            raise ValueError(f"corner {name} has {len(group)} nominal runs")
        if sampled and len(sampled) < 2:
            raise ValueError(f"corner {name} has one sample; a sigma needs two")

        # Summarise each figure
        for figure in group[0].figures:
            values = [run.figures[figure] for run in group]
            if not sampled:
                rows.append(Statistic(name, figure, 0, values[0]))
            else:
                rows.append(Statistic(name, figure, len(values), statistics.fmean(values), statistics.stdev(values)))
    return rows


def summary_text(rows):
    """The summary as a table of fixed columns, with the sample columns when any corner has samples."""
    if not any(row.sigma is not None for row in rows):
        lines = [f"{'corner':10} {'figure':16} {'value':>12}"]
        lines += [f"{row.corner:10} {row.figure:16} {row.mean:12.6g}" for row in rows]
        return "\n".join(lines)

    # Mark a nominal row's empty sample columns
    lines = [f"{'corner':10} {'figure':16} {'n':>3} {'mean':>12} {'sigma':>12} {'mean-3s':>12} {'mean+3s':>12}"]
    for row in rows:
        cells = [row.sigma, row.low, row.high]
        text = " ".join("{:>12}".format("-") if cell is None else f"{cell:12.6g}" for cell in cells)
        lines.append(f"{row.corner:10} {row.figure:16} {row.samples:3d} {row.mean:12.6g} {text}")
    return "\n".join(lines)


def worst(runs, figure):
    """The run whose figure has the largest magnitude."""
    if not runs:
        raise ValueError(f"no runs to pick the worst {figure} from")
    for run in runs:
        if figure not in run.figures:
            raise ValueError(f"{run.label} has no figure {figure}")
    return max(runs, key=lambda run: abs(run.figures[figure]))
