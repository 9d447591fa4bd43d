"""Labelled plate nets survive extraction."""

import re
import shutil
import subprocess
from pathlib import Path

from trowelsize import design

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cp_integrator.toml"


def expected_units():
    """Units on each plate net, from the design point."""
    point = design.load(ROOT / "designs" / "cp_integrator.toml")
    array = point.cap_array
    units = {}
    for group, count in array.units.items():
        units[f"{group}_TOP"] = count
        units[f"{group}_BOT"] = count
    ring = array.dummy_rings
    units["VCM"] = (array.rows + 2 * ring) * (array.columns + 2 * ring) - array.rows * array.columns
    return units


def test_extracted_cap_array_keeps_plate_net_names():
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert (ROOT / "build" / "gds" / "cap_array.gds").is_file(), "build/gds/cap_array.gds is missing; run make layout"

    # Extract the array
    print("running signoff extract on cap_array")
    run = subprocess.run(
        ["signoff", "extract", CONFIG, "cap_array"], cwd=ROOT, capture_output=True, text=True
    )
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0, "signoff extract failed"
    netlist = (ROOT / "build" / "extracted" / "cap_array.spice").read_text()

    # Check the subcircuit ports
    header = re.search(r"^\.subckt\s+cap_array\s+(.*)$", netlist, re.M | re.I)
    assert header, "no cap_array subcircuit in the extracted netlist"
    ports = header.group(1).split()
    print(f"extracted ports: {' '.join(ports)}")
    assert ports == list(expected_units())

    # Count the units on each labelled net
    devices = [line.split() for line in netlist.splitlines() if line.upper().startswith("X")]
    for net, count in expected_units().items():
        users = [words for words in devices if net in words[1:3]]
        print(f"{net}: {len(users)} units, {count} expected")
        assert len(users) == count, f"{net} reaches {len(users)} units, not {count}"
