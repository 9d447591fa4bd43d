"""Pelgrom offset estimate against hand calculations."""

import math
import re
from pathlib import Path

import pytest

from trowelsize import pdk, pelgrom
from compare import check, refuse

CASES = Path(__file__).parent / "cases" / "pelgrom"
MV = 1e-3
US = 1e-6
UA = 1e-6


@pytest.fixture(scope="module")
def kit():
    return pelgrom.kit_mismatch()


def input_pair(**changes):
    sizes = dict(name="input", device="sg13_hv_nmos", width_um=10.0, length_um=1.0, fingers=8,
                 drain_current=59 * UA, gm=800 * US)
    sizes.update(changes)
    return pelgrom.Pair(**sizes)


def test_reads_the_kit_file(kit):
    for device, sigmas in kit.items():
        print(f"{device}: " + ", ".join(f"{quantity} {value:g}" for quantity, value in sigmas.items()))
    assert sorted(kit) == ["sg13_hv_nmos", "sg13_hv_pmos"]
    check("nmos delvto (V um)", kit["sg13_hv_nmos"]["delvto"], 0.007, rel=1e-12)
    check("nmos factuo (um)", kit["sg13_hv_nmos"]["factuo"], 0.005, rel=1e-12)
    check("nmos dw (m)", kit["sg13_hv_nmos"]["dw"], 3e-9, rel=1e-12)
    check("nmos dl (m)", kit["sg13_hv_nmos"]["dl"], 3e-9, rel=1e-12)
    check("pmos delvto (V um)", kit["sg13_hv_pmos"]["delvto"], 0.0045, rel=1e-12)
    check("pmos factuo (um)", kit["sg13_hv_pmos"]["factuo"], 0.004, rel=1e-12)
    check("pmos dw (m)", kit["sg13_hv_pmos"]["dw"], 3e-9, rel=1e-12)
    check("pmos dl (m)", kit["sg13_hv_pmos"]["dl"], 3e-9, rel=1e-12)


def test_kit_draws_match_the_estimate():
    text = (pdk.model_dir() / "sg13g2_moshv_mod_mismatch.lib").read_text()

    # Check each device draws the four quantities and no others
    for device, prefix in pelgrom.DEVICES.items():
        used = set(re.findall(rf"{prefix}_(\w+?)_mm", text))
        print(f"{device} draws {', '.join(sorted(used))}")
        assert used == set(pelgrom.QUANTITIES)

        # Check the area scaling and the absolute width and length draws
        for quantity, nominal in (("delvto", 0), ("factuo", 1)):
            draws = re.findall(rf"{quantity}='agauss\(([^,]+), {prefix}_{quantity}_mm/sqrt\(m\*l\*w\*1e12\), ", text)
            print(f"{device} {quantity}: {len(draws)} draws scaled by sqrt(m l w)")
            assert draws and all(float(value) == nominal for value in draws)
        for quantity in ("w", "l"):
            draws = re.findall(rf"\+ {quantity}='agauss\({quantity}, {prefix}_d{quantity}_mm, ", text)
            print(f"{device} {quantity}: {len(draws)} absolute draws")
            assert draws


def test_reads_suffixes_and_continuations():
    kit = pelgrom.kit_mismatch(CASES / "suffixes.lib")
    print(kit)
    check("nmos delvto from 7m", kit["sg13_hv_nmos"]["delvto"], 0.007, rel=1e-12)
    check("nmos dw from 3n", kit["sg13_hv_nmos"]["dw"], 3e-9, rel=1e-12)
    check("nmos dl from a continued line", kit["sg13_hv_nmos"]["dl"], 4e-9, rel=1e-12)
    check("pmos dl", kit["sg13_hv_pmos"]["dl"], 2e-9, rel=1e-12)


def test_reads_every_suffix():
    # Read each of f, p, u, m, k, meg, g and t, in either case; M is milli, as in SPICE
    kit = pelgrom.kit_mismatch(CASES / "every_suffix.lib")
    print(kit)
    check("nmos delvto from 7e-6k", kit["sg13_hv_nmos"]["delvto"], 0.007, rel=1e-12)
    check("nmos factuo from 5e-9Meg", kit["sg13_hv_nmos"]["factuo"], 0.005, rel=1e-12)
    check("nmos dw from 3e-18G", kit["sg13_hv_nmos"]["dw"], 3e-9, rel=1e-12)
    check("nmos dl from 3e-21t", kit["sg13_hv_nmos"]["dl"], 3e-9, rel=1e-12)
    check("pmos delvto from 4500u", kit["sg13_hv_pmos"]["delvto"], 0.0045, rel=1e-12)
    check("pmos factuo from 4M", kit["sg13_hv_pmos"]["factuo"], 0.004, rel=1e-12)
    check("pmos dw from 3000p", kit["sg13_hv_pmos"]["dw"], 3e-9, rel=1e-12)
    check("pmos dl from 3000000F", kit["sg13_hv_pmos"]["dl"], 3e-9, rel=1e-12)


# Bad files and the place each message names
BAD_FILES = {
    "absent.lib": "no mismatch file at",
    "missing_parameter.lib": "missing_parameter.lib: no parameter sg13g2_hv_pmos_dl_mm",
    "garbled_number.lib": "garbled_number.lib:2: sg13g2_hv_nmos_delvto_mm is not a number",
    "garbled_line.lib": "garbled_line.lib:10: cannot read",
    "stray_line.lib": "stray_line.lib:6: not a .param line",
    "expression.lib": "expression.lib:2: sg13g2_hv_nmos_delvto_mm is not a number",
    "repeated.lib": "repeated.lib:6: sg13g2_hv_nmos_delvto_mm is given twice",
    "negative.lib": "negative.lib:3: sg13g2_hv_nmos_factuo_mm must be a positive sigma",
    "leading_continuation.lib": "leading_continuation.lib:1: continuation with nothing to continue",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_refuses_bad_files(case):
    assert case == "absent.lib" or (CASES / case).is_file()
    with pytest.raises(pelgrom.MismatchFileError) as caught:
        pelgrom.kit_mismatch(CASES / case)
    print(f"{case} refused: {caught.value}")
    assert BAD_FILES[case] in str(caught.value)


def test_input_pair_alone(kit):
    # sigma(Vt) of a side: 7 mV / sqrt(8 x 10 x 1) = 0.78262 mV
    # differential: 1.41421 x 0.78262 mV = 1.10680 mV
    # a finger's mobility: 0.005 / sqrt(10) = 1.58114e-3
    # a finger's dW/W = 3e-9 / 10e-6 = 3.0e-4, dL/L = 3e-9 / 1e-6 = 3.0e-3
    # a finger's dbeta/beta: sqrt(2.5e-6 + 9e-8 + 9e-6) = 3.40441e-3
    # a side's dbeta/beta: 3.40441e-3 / sqrt(8) = 1.20364e-3
    # at the input: 59e-6 x 1.20364e-3 / 0.8e-3 x 1.41421 = 0.125538 mV
    # together: sqrt(1.10680^2 + 0.125538^2) mV = 1.11390 mV
    hand_threshold = 7 * MV / math.sqrt(80) * math.sqrt(2)
    hand_current = 59 * UA * math.sqrt(0.005**2 / 10 + 3e-4**2 + 3e-3**2) / math.sqrt(8) / (800 * US) * math.sqrt(2)
    check("written-out threshold term (V)", hand_threshold, 1.10680e-3, rel=1e-5)
    check("written-out current-factor term (V)", hand_current, 0.125538e-3, rel=1e-5)

    pair = input_pair()
    threshold, current_factor = pelgrom.side_sigmas(pair, kit)
    check("one side's sigma(Vt) (V)", threshold, 0.78262e-3, rel=0.01)
    check("one side's sigma(dbeta/beta)", current_factor, 1.20364e-3, rel=0.01)

    share = pelgrom.pair_share(pair, 800 * US, kit)
    check("input pair threshold term (V)", share.threshold_v, 1.10680e-3, rel=0.01)
    check("input pair current-factor term (V)", share.current_factor_v, 0.125538e-3, rel=0.01)
    check("input pair offset sigma (V)", pelgrom.offset_sigma([pair], 800 * US, kit), 1.11390e-3, rel=0.01)


def test_load_that_does_not_dominate(kit):
    # sg13_hv_pmos, 4 fingers of 5 um x 2 um a side, 59 uA, gm 0.4 mS against gm_in 0.8 mS
    # sigma(Vt) of a side: 4.5 mV / sqrt(40) = 0.711512 mV
    # at the input: 1.41421 x 0.711512 mV x 0.4 / 0.8 = 0.503115 mV
    # a finger's dbeta/beta: sqrt(0.004^2 / 10 + (3e-9 / 5e-6)^2 + (3e-9 / 2e-6)^2) = 2.05183e-3
    # at the input: 59e-6 x 2.05183e-3 / sqrt(4) / 0.8e-3 x 1.41421 = 0.107001 mV
    # load: sqrt(0.503115^2 + 0.107001^2) mV = 0.514368 mV
    # total: sqrt(1.11390^2 + 0.514368^2) mV = 1.22693 mV
    load = pelgrom.Pair("load", "sg13_hv_pmos", 5.0, 2.0, 4, 59 * UA, 400 * US)
    pairs = [input_pair(), load]
    shares = {share.name: share for share in pelgrom.offset_shares(pairs, 800 * US, kit)}
    check("load threshold term (V)", shares["load"].threshold_v, 0.503115e-3, rel=0.01)
    check("load current-factor term (V)", shares["load"].current_factor_v, 0.107001e-3, rel=0.01)
    check("load share (V)", shares["load"].sigma_v, 0.514368e-3, rel=0.01)
    check("input and load offset sigma (V)", pelgrom.offset_sigma(pairs, 800 * US, kit), 1.22693e-3, rel=0.01)
    assert pelgrom.largest_share(pairs, 800 * US, kit).name == "input"


def test_load_that_dominates(kit):
    # sg13_hv_pmos, 1 finger of 2 um x 1 um a side, 59 uA, gm 0.6 mS against gm_in 0.8 mS
    # sigma(Vt) of a side: 4.5 mV / sqrt(2) = 3.18198 mV
    # at the input: 1.41421 x 3.18198 mV x 0.6 / 0.8 = 3.37500 mV
    # a finger's dbeta/beta: sqrt(0.004^2 / 2 + (3e-9 / 2e-6)^2 + (3e-9 / 1e-6)^2) = 4.38748e-3
    # at the input: 59e-6 x 4.38748e-3 / 0.8e-3 x 1.41421 = 0.457607 mV
    # load: sqrt(3.37500^2 + 0.457607^2) mV = 3.40588 mV
    # total: sqrt(1.11390^2 + 3.40588^2) mV = 3.58341 mV
    load = pelgrom.Pair("load", "sg13_hv_pmos", 2.0, 1.0, 1, 59 * UA, 600 * US)
    pairs = [input_pair(), load]
    shares = {share.name: share for share in pelgrom.offset_shares(pairs, 800 * US, kit)}
    check("load threshold term (V)", shares["load"].threshold_v, 3.37500e-3, rel=0.01)
    check("load current-factor term (V)", shares["load"].current_factor_v, 0.457607e-3, rel=0.01)
    check("load share (V)", shares["load"].sigma_v, 3.40588e-3, rel=0.01)
    check("input and load offset sigma (V)", pelgrom.offset_sigma(pairs, 800 * US, kit), 3.58341e-3, rel=0.01)
    assert pelgrom.largest_share(pairs, 800 * US, kit).name == "load"


def test_largest_share_in_either_order(kit):
    # Put the load a little above the input pair, about 1.137 mV against 1.114 mV
    load = pelgrom.Pair("load", "sg13_hv_pmos", 5.0, 1.0, 2, 59 * UA, 440 * US)
    forward = [input_pair(), load]
    backward = [load, input_pair()]
    for order in (forward, backward):
        shares = pelgrom.offset_shares(order, 800 * US, kit)
        print(", ".join(f"{share.name} {share.sigma_v / MV:.4f} mV" for share in shares))
        assert pelgrom.largest_share(order, 800 * US, kit).name == "load"

    # Lower the load's gm to put it a little below, about 1.040 mV
    load = pelgrom.Pair("load", "sg13_hv_pmos", 5.0, 1.0, 2, 59 * UA, 400 * US)
    for order in ([input_pair(), load], [load, input_pair()]):
        shares = pelgrom.offset_shares(order, 800 * US, kit)
        print(", ".join(f"{share.name} {share.sigma_v / MV:.4f} mV" for share in shares))
        assert pelgrom.largest_share(order, 800 * US, kit).name == "input"

    # Keep the total independent of the order
    check("total in reverse order (V)", pelgrom.offset_sigma(backward, 800 * US, kit),
          pelgrom.offset_sigma(forward, 800 * US, kit), rel=1e-12)


def test_sizes_just_inside_the_limits(kit):
    print("one finger, 1 nm sizes and a tiny gm_in are accepted")
    pair = input_pair(width_um=1e-3, length_um=1e-3, fingers=1)
    assert pelgrom.offset_sigma([pair], 1e-12, kit) > 0


@pytest.mark.parametrize("field, value", [
    ("width_um", 0.0),
    ("width_um", -10.0),
    ("length_um", 0.0),
    ("length_um", -1.0),
    ("fingers", 0),
    ("fingers", -8),
    ("fingers", 1.5),
    ("fingers", True),
    ("drain_current", 0.0),
    ("gm", -800 * US),
    ("width_um", math.nan),
    ("length_um", "1"),
    ("device", "sg13_lv_nmos"),
    ("device", None),
    ("name", ""),
])
def test_refuses_bad_pairs(field, value):
    refuse(input_pair, **{field: value})
    print(f"  {field} = {value!r}")


def test_refuses_bad_estimates(kit):
    refuse(pelgrom.offset_sigma, [input_pair()], 0.0, kit)
    refuse(pelgrom.offset_sigma, [input_pair()], -800 * US, kit)
    refuse(pelgrom.offset_sigma, [input_pair()], None, kit)
    refuse(pelgrom.offset_sigma, [], 800 * US, kit)
    refuse(pelgrom.offset_sigma, [input_pair(), input_pair()], 800 * US, kit)
    refuse(pelgrom.largest_share, [], 800 * US, kit)

    # Refuse a kit without the pair's device or with a quantity missing
    refuse(pelgrom.offset_sigma, [input_pair()], 800 * US, {"sg13_hv_pmos": kit["sg13_hv_pmos"]})
    partial = {device: dict(sigmas) for device, sigmas in kit.items()}
    del partial["sg13_hv_nmos"]["dl"]
    refuse(pelgrom.offset_sigma, [input_pair()], 800 * US, partial)
