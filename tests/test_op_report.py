"""Operating-point report tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import op_report  # noqa: E402

LISTING = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xmn1p.nsg13_hv n.xdut.xmp2p.nsg13_hv
      model xdut.xmn1p:sg13g2_hv_ xdut.xmp2p:sg13g2_hv_
        ids            5.9e-05              -5.9e-05
        vds              0.451                -0.355
        vgs              0.798                -1.134
        vth              0.531                 0.869
       vdss              0.262                 0.260
         gm           0.000375              0.000340
        gds           2.72e-06              8.04e-06
"""


def test_margin_and_gm_over_id_of_each_device():
    lines = op_report.table(op_report.parse_devices(LISTING))
    print("\n".join(lines))
    mn1 = [line for line in lines if "xmn1p" in line][0].split()
    mp2 = [line for line in lines if "xmp2p" in line][0].split()
    assert mn1[1:] == ["59.00", "6.36", "0.451", "0.262", "0.189"]
    assert mp2[1:] == ["59.00", "5.76", "0.355", "0.260", "0.095"]


def test_listing_without_transistors_fails():
    with pytest.raises(op_report.ReportError):
        op_report.parse_devices(" Resistor: Simple linear resistor\n     device   rdm\n resistance  1000\n")


def test_garbled_row_fails():
    with pytest.raises(op_report.ReportError):
        op_report.parse_devices(LISTING.replace("0.262                 0.260", "0.262"))


def test_deck_without_the_cell_fails():
    with pytest.raises(op_report.ReportError):
        op_report.op_deck("* a deck\nr1 a 0 1k\n.control\nop\n.endc\n")


def listing(first, second):
    """A two-device listing whose drain-source voltages set the two margins."""
    return LISTING.replace("0.451                -0.355", f"{first}                -{second}")


def test_tightest_device_in_either_order():
    assert op_report.tightest(op_report.parse_devices(listing(0.40, 0.50)))[0] == "xmn1p"
    assert op_report.tightest(op_report.parse_devices(listing(0.50, 0.40)))[0] == "xmp2p"


def test_margin_just_past_the_limit():
    name, margin = op_report.tightest(op_report.parse_devices(listing(0.311, 0.50)))
    print(f"{name}: {margin * 1000:.1f} mV")
    assert margin < op_report.MINIMUM_MARGIN
    name, margin = op_report.tightest(op_report.parse_devices(listing(0.313, 0.50)))
    assert margin > op_report.MINIMUM_MARGIN


def test_no_conducting_device_fails():
    with pytest.raises(op_report.ReportError):
        op_report.tightest(op_report.parse_devices(LISTING.replace("5.9e-05", "1e-09")))


@pytest.mark.parametrize("text", ["ff,125,3.0", "ff,hot,3.0,wcs", "nokit,125,3.0,wcs", "ff,125,3.0,high", "ff,125,-3.0,wcs", ""])
def test_garbled_crossing_fails(text, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert op_report.main(["--crossing", text, "--out", "/nonexistent"]) == 2
    assert "crossing" in capsys.readouterr().err


def test_every_device_keeps_its_margin_at_every_corner_and_crossing(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert op_report.main(["--crossings", "--out", str(tmp_path)]) == 0
