"""Limits and crossing tests."""

import pytest

from trowelsize import limits


def test_crossing_reads_each_field():
    corner = limits.crossing("ff,125,3.0,wcs")
    print(corner)
    assert (corner.process, corner.temp, corner.vdd, corner.cap, corner.res) == ("ff", 125.0, 3.0, "wcs", "wcs")
    assert corner.name == "ff_125C_3V_wcs"


def test_cold_crossing_name_has_no_minus_sign():
    assert limits.crossing("ss, -40, 3.0, typ").name == "ss_m40C_3V_typ"


@pytest.mark.parametrize(
    "text",
    ["ff,125,3.0", "ff,125,3.0,wcs,extra", "nokit,125,3.0,wcs", "ff,hot,3.0,wcs", "ff,125,3.0,high", "ff,176,3.0,wcs", "ff,125,0,wcs", ""],
)
def test_garbled_crossing_fails(text):
    with pytest.raises(limits.LimitsError):
        limits.crossing(text)


def test_temperature_just_inside_and_past_the_range():
    assert limits.crossing("tt,175,3.3,typ").temp == 175
    with pytest.raises(limits.LimitsError):
        limits.crossing("tt,175.1,3.3,typ")
