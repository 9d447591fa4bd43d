"""Design point reader tests."""

from pathlib import Path

import pytest

from trowelsize import design

CASES = Path(__file__).parent / "cases" / "designs"


def test_good_point_reads():
    point = design.load(CASES / "good.toml")
    print(f"read {point.name}: {point.cap_array.columns} x {point.cap_array.rows} units")
    assert point.cap_array.columns == 8
    assert point.cap_array.rows == 8
    assert abs(point.unit_cap.farads - 0.5e-12) < 0.001e-12


def test_grid_is_point_symmetric():
    array = design.load(CASES / "good.toml").cap_array
    grid = array.grid()
    for row in range(array.rows):
        for column in range(array.columns):
            assert grid[row][column] == grid[array.rows - 1 - row][array.columns - 1 - column]


def test_grid_counts_match_units():
    array = design.load(CASES / "good.toml").cap_array
    cells = [group for row in array.grid() for group in row]
    for group, count in array.units.items():
        assert cells.count(group) == count


def test_finger_order_is_abba():
    pair = design.load(CASES / "good.toml").input_pair
    order = "".join(pair.finger_order())
    print(f"finger order {order}")
    assert order == "AABBBBAAAABBBBAA"
    for side in "AB":
        places = [index for index, name in enumerate(order) if name == side]
        assert sum(places) / len(places) == (len(order) - 1) / 2


def test_shortest_channel_is_accepted():
    assert design.load(CASES / "edge_channel.toml").input_pair.l_um == 0.45


@pytest.mark.parametrize(
    "name, words",
    [
        ("garbled.toml", "garbled"),
        ("no_unit_cap.toml", "missing table [unit_cap]"),
        ("count_mismatch.toml", "CI2P"),
        ("unknown_group.toml", "groups must be"),
        ("bad_half_plan.toml", "half-columns"),
        ("short_channel.toml", "outside the hv nmos model"),
        ("narrow_finger.toml", "outside the hv nmos model"),
        ("text_width.toml", "must be a number"),
        ("odd_fingers.toml", "multiples of 4"),
        ("missing.toml", "no design point"),
        ("ota_missing_device.toml", "missing MP2"),
        ("ota_short_channel.toml", "ota.devices.MN1"),
        ("ota_narrow_finger.toml", "ota.devices.MT"),
        ("ota_unknown_stage.toml", "output_stage must be one of"),
        ("ota_missing_capacitor.toml", "capacitors must be CS, CR"),
    ],
)
def test_bad_point_fails(name, words):
    print(f"reading {name}")
    with pytest.raises(design.DesignError) as error:
        design.load(CASES / name)
    if words != "garbled":
        assert words in str(error.value)


def test_ota_sizes_of_each_stage():
    point = design.load(CASES / "good.toml")
    for stage in design.OTA_STAGES:
        devices, capacitors = point.ota.sizes(stage)
        print(f"class {stage}: {len(devices)} devices, {len(capacitors)} capacitors")
        assert "MPO" in devices and "CC" in capacitors
    assert point.ota.sizes("AB")[0]["MPO"] != point.ota.sizes("A")[0]["MPO"]


def test_integrator_sizes_read():
    point = design.load(CASES / "good.toml")
    devices = point.integrator.devices
    print(f"read {len(devices)} integrator devices and {list(point.integrator.capacitors)}")
    assert devices["SBS"].w == 20.0 and devices["SBS"].ng == 2
    assert point.integrator.capacitors["CB"].w == 18.26


@pytest.mark.parametrize(
    "case, words",
    [
        ("integrator_missing_device.toml", "missing BHOLD"),
        ("integrator_short_channel.toml", "outside the sg13_hv_nmos model"),
        ("integrator_missing_capacitor.toml", "capacitors must be CB"),
    ],
)
def test_integrator_refusals(case, words):
    with pytest.raises(design.DesignError) as caught:
        design.load(CASES / case)
    print(f"{case} refused: {caught.value}")
    assert words in str(caught.value)
