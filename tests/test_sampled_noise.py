"""Sampled-noise formula against ngspice."""

import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from trowelsize import pdk
from trowelsize.budget import sampled_ota_noise_v2

CASES = Path(__file__).resolve().parent / "cases" / "sampled_noise"
DECK = CASES / "switched_rc.sp"
SAMPLE_FILE = "samples.txt"

# Oversampling ratio of the in-band comparison
OSR = 8

# Limit on simulated over formula
# The source is trrandom, which repeats for a fixed rndseed (trnoise does not
# in ngspice-45), so the figures are the same on every run. With seed 7 the
# variance ratio is 0.973 and the in-band ratio 0.984; seeds 1 to 4 gave
# variance ratios of 0.965 to 0.990. The limit leaves room for the sampling
# spread of another seed, and a formula off by pi/2 lands near 1.5 or 0.62.
TOLERANCE = 0.15

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
COLUMN = re.compile(r"v\(out\d+\)")


class NgspiceError(RuntimeError):
    pass


class SampleFileError(ValueError):
    pass


def deck_numbers(text, names):
    """Values of names set to plain numbers on the deck's .param lines."""
    numbers = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            match = NUMBER.fullmatch(value)
            if match:
                numbers[name.lower()] = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)

    # Refuse a deck without one of them
    missing = [name for name in names if name not in numbers]
    if missing:
        raise ValueError(f"no plain .param value for {', '.join(missing)}")
    return {name: numbers[name] for name in names}


def run_deck(folder, deck):
    """Run deck with ngspice in folder beside the kit's .spiceinit, raising on any error."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FileNotFoundError("ngspice is not on PATH")
    pdk.check_kit_selected()

    # Write the deck and the kit's .spiceinit
    folder = Path(folder)
    (folder / deck.name).write_text(deck.read_text())
    pdk.copy_spiceinit(folder)

    # Run in batch mode
    print(f"running ngspice -b {deck.name} in {folder}")
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False
    )

    # Collect each error line with the line after it
    # ngspice exits with status 0 after an error inside the control block.
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    errors = [
        " ".join(lines[index : index + 2])
        for index, line in enumerate(lines)
        if line.lower().startswith("error")
    ]
    if result.returncode != 0 or errors:
        report = "\n".join(errors or lines[-5:])
        raise NgspiceError(
            f"ngspice failed on {deck.name} with status {result.returncode}:\n{report}"
        )
    return result


def read_samples(path, periods):
    """Held samples of a wrdata file, one row a period and one column a channel."""
    path = Path(path)
    if not path.is_file():
        raise SampleFileError(f"ngspice wrote no sample file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SampleFileError(f"{path.name} is empty")

    # Check the header
    header = lines[0]
    columns = header[1:]
    if header[0] != "time" or not columns or not all(COLUMN.fullmatch(name) for name in columns):
        raise SampleFileError(
            f"{path.name} starts with {' '.join(header)!r}, not time and v(outN) columns"
        )

    # Read the rows
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise SampleFileError(
                f"{path.name} line {number} has {len(words)} fields, not {len(header)}"
            )
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            message = f"{path.name} line {number} holds text where numbers belong"
            raise SampleFileError(message) from None
    if len(rows) != periods:
        raise SampleFileError(f"{path.name} has {len(rows)} samples a channel, not {periods}")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise SampleFileError(f"{path.name} holds a value that is not finite")

    # Check one sample a period
    steps = np.diff(table[:, 0])
    if len(steps) and (steps.min() <= 0.0 or steps.max() - steps.min() > 1e-4 * steps.mean()):
        raise SampleFileError(f"{path.name} times are not evenly spaced")
    return table[:, 1:]


def inband_power(samples, osr):
    """Periodogram power from 0 to fs/(2 osr) of each column, averaged over the columns."""
    count = samples.shape[0]
    edge, rest = divmod(count, 2 * osr)
    if rest or edge == 0:
        raise ValueError(f"{count} samples do not split into bands of 1/{2 * osr}")
    spectrum = np.abs(np.fft.rfft(samples, axis=0)) ** 2 / count**2

    # Weigh bins of both signs, half a bin at each band edge
    weights = np.full(edge + 1, 2.0)
    weights[0] = 1.0
    weights[edge] = 1.0
    return float((weights @ spectrum[: edge + 1]).mean())


def within(simulated, formula, tolerance):
    """True when simulated is within tolerance of formula, as a ratio."""
    return abs(simulated / formula - 1.0) <= tolerance


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    numbers = deck_numbers(DECK.read_text(), ["na", "nt", "fp", "periods"])
    folder = tmp_path_factory.mktemp("sampled_noise")

    # Run the switched RC
    start = time.perf_counter()
    run_deck(folder, DECK)
    print(f"ngspice finished in {time.perf_counter() - start:.1f} s")

    # Read the held samples
    samples = read_samples(folder / SAMPLE_FILE, int(numbers["periods"]))
    print(f"read {samples.shape[0]} periods of {samples.shape[1]} channels, {samples.size} samples")
    density = 2.0 * numbers["na"] ** 2 * numbers["nt"]
    product = numbers["fp"] * numbers["nt"]
    print(f"density {density:.4g} V^2/Hz, fp {numbers['fp']:.4g} Hz, fp nt {product:.3g}")
    return {"samples": samples, "density": density, "fp": numbers["fp"]}


def formula_v2(simulation, osr):
    return sampled_ota_noise_v2(simulation["density"], 1.0, simulation["fp"], osr)


def test_held_sample_variance_matches_formula_at_osr_1(simulation):
    simulated = float(simulation["samples"].var())
    formula = formula_v2(simulation, 1)
    print(
        f"variance simulated {simulated:.5g} V^2, formula {formula:.5g} V^2, "
        f"ratio {simulated / formula:.4f}"
    )
    assert within(simulated, formula, TOLERANCE)


def test_inband_power_matches_formula_at_osr(simulation):
    simulated = inband_power(simulation["samples"], OSR)
    formula = formula_v2(simulation, OSR)
    print(
        f"in-band power at OSR {OSR} simulated {simulated:.5g} V^2, formula {formula:.5g} V^2, "
        f"ratio {simulated / formula:.4f}"
    )
    assert within(simulated, formula, TOLERANCE)


def test_limits_reject_formula_errors(simulation):
    variance = float(simulation["samples"].var())
    inband = inband_power(simulation["samples"], OSR)
    errors = {
        "factor 2 over": 2.0,
        "factor 2 under": 0.5,
        "pi/2 missing, noise bandwidth taken as fp": 2.0 / math.pi,
        "pi/2 applied twice": math.pi / 2.0,
    }

    # Scale the right formula by each error
    for name, factor in errors.items():
        wrong_variance = factor * formula_v2(simulation, 1)
        wrong_inband = factor * formula_v2(simulation, OSR)
        print(
            f"{name}: variance ratio {variance / wrong_variance:.3f}, "
            f"in-band ratio {inband / wrong_inband:.3f}"
        )
        assert not within(variance, wrong_variance, TOLERANCE), name
        assert not within(inband, wrong_inband, TOLERANCE), name


def test_inband_power_of_known_sequences():
    count = 64
    index = np.arange(count)

    # Check a constant, cosines inside, at and past the band edge, and Parseval
    constant = np.ones((count, 1))
    inside = np.cos(2 * np.pi * 2 * index / count)[:, None]
    at_edge = np.cos(2 * np.pi * 4 * index / count)[:, None]
    outside = np.cos(2 * np.pi * 5 * index / count)[:, None]
    noise = np.random.default_rng(3).standard_normal((count, 2))
    assert inband_power(constant, 8) == pytest.approx(1.0)
    assert inband_power(inside, 8) == pytest.approx(0.5)
    assert inband_power(at_edge, 8) == pytest.approx(0.25)
    assert inband_power(outside, 8) == pytest.approx(0.0, abs=1e-20)
    assert inband_power(noise, 1) == pytest.approx(float(np.mean(noise**2)))


def test_inband_power_refuses_a_count_not_split_evenly():
    with pytest.raises(ValueError, match="do not split"):
        inband_power(np.ones((72, 1)), 8)
    with pytest.raises(ValueError, match="do not split"):
        inband_power(np.ones((8, 1)), 8)


def test_within_just_past_each_limit():
    assert within(1.0 + TOLERANCE - 0.001, 1.0, TOLERANCE)
    assert within(1.0 - TOLERANCE + 0.001, 1.0, TOLERANCE)
    assert not within(1.0 + TOLERANCE + 0.001, 1.0, TOLERANCE)
    assert not within(1.0 - TOLERANCE - 0.001, 1.0, TOLERANCE)


def test_deck_numbers_read_scale_suffixes_and_refuse_a_missing_name():
    text = ".param na=1 nt=1n fp=10meg c=1p\n.param r={1/(twopi*fp*c)} periods=640\n"
    numbers = deck_numbers(text, ["na", "nt", "fp", "periods"])
    assert numbers["na"] == 1.0
    assert numbers["nt"] == pytest.approx(1e-9)
    assert numbers["fp"] == pytest.approx(1e7)
    assert numbers["periods"] == 640.0
    with pytest.raises(ValueError, match="value for r$"):
        deck_numbers(text, ["r"])


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(SampleFileError, match="no sample file"):
        read_samples(tmp_path / SAMPLE_FILE, 2)


GOOD_HEADER = " time            v(out1)         v(out2)\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("1e-7 0.1 0.2\n2e-7 0.3 0.4\n", "not time"),
        (" time v(mid1)\n1e-7 0.1\n2e-7 0.2\n", "not time"),
        (GOOD_HEADER + "1e-7 0.1 0.2\n2e-7 0.3\n", "line 3 has 2 fields"),
        (GOOD_HEADER + "1e-7 0.1 0.2\n2e-7 0.3 abc\n", "text where numbers"),
        (GOOD_HEADER + "1e-7 0.1 0.2\n2e-7 0.3 nan\n", "not finite"),
        (GOOD_HEADER + "1e-7 0.1 0.2\n", "1 samples a channel, not 2"),
        (GOOD_HEADER + "1e-7 0.1 0.2\n2e-7 0.3 0.4\n3e-7 0.5 0.6\n", "3 samples a channel, not 2"),
        (GOOD_HEADER + "2e-7 0.1 0.2\n1e-7 0.3 0.4\n", "not evenly spaced"),
    ],
)
def test_garbled_sample_file_fails(tmp_path, text, message):
    path = tmp_path / SAMPLE_FILE
    path.write_text(text)
    with pytest.raises(SampleFileError, match=message):
        read_samples(path, 2)


def test_unevenly_spaced_times_fail(tmp_path):
    path = tmp_path / SAMPLE_FILE
    path.write_text(GOOD_HEADER + "1e-7 0.1 0.2\n2e-7 0.3 0.4\n4e-7 0.5 0.6\n")
    with pytest.raises(SampleFileError, match="not evenly spaced"):
        read_samples(path, 3)


def test_well_formed_sample_file_reads(tmp_path):
    path = tmp_path / SAMPLE_FILE
    path.write_text(GOOD_HEADER + " 1e-7 0.1 0.2\n 2e-7 0.3 0.4\n 3e-7 0.5 0.6\n")
    samples = read_samples(path, 3)
    assert samples.tolist() == [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]]


def test_wrong_kit_name_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.KitError, match="nokit"):
        run_deck(tmp_path, DECK)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="ngspice"):
        run_deck(tmp_path, DECK)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(NgspiceError, match="strack mid out clock"):
        run_deck(tmp_path, CASES / "broken_switch.sp")
    assert not (tmp_path / SAMPLE_FILE).exists()


def test_ngspice_error_with_status_zero_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no such vector"):
        run_deck(tmp_path, CASES / "missing_vector.sp")
