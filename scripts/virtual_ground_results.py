"""The design point's own virtual-ground capacitance, per side (design review row R12).

C_vg is the OTA's input capacitance plus the phase-2 virtual-ground transmission gate (XSVGPN and
XSVGPP of cp_integrator), which is on in phase 2 and ties the series Cs plate to the virtual ground.
Each figure comes by two routes, and the script fails and writes nothing when they disagree.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "scripts"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import op_report  # noqa: E402
import second_simulations  # noqa: E402
from trowelsize import budget, design, limits, ngspice  # noqa: E402

RESULTS = Path("results/virtual_ground.toml")
MEASURED = Path("results/ota_fd_noise.toml")
DESIGN = Path("designs/cp_integrator.toml")
NOISE_BENCH = Path("benches/noise.sp")
RUNS = Path("build/virtual_ground")
COMMAND = "python scripts/virtual_ground_results.py"

# Corners of the OTA's figures, those of results/ota_fd_noise.toml
OTA_CORNERS = ("tt", "ss_hot")
SWITCH_FIGURES = ("switch_pf", "switch_op_pf")
OTA_FIGURES = ("ota_input_pf", "ota_input_gate_pf", "c_vg_pf")

# Common mode of the virtual ground, V
VCM = 1.65

# The switch's capacitance is read at 1 MHz. With both channel terminals on one source the current
# is the charging current of the channel-node capacitance, in series only with the channel and the
# gate and bulk resistances (a few hundred ohms), whose corner with 0.2 pF lies near 1 GHz: at 1 MHz
# they change |I| by about (wRC)^2 = 1e-7. Conductances (gmin, junction leakage, under 1e-11 S) are
# below 1e-5 of wC there. The deck also reads 100 kHz and 10 MHz and FLAT requires all three to agree.
FREQUENCIES = {"100k": 100e3, "1meg": 1e6, "10meg": 10e6}
READ_AT = "1meg"
FLAT = 1e-3

# Tolerance of the switch's two routes, as the larger over the smaller, less 1. The AC current and the
# operating point's capacitances come from the same model charges, so they agree within 5e-6 at each
# locked corner, the six digits ngspice prints; 1 % still catches a missing term (the smallest, cjd
# of XSVGPN, is 1.5 % of the sum).
SWITCH_TOLERANCE = 0.01

# Tolerance of the OTA input's two routes. The gate route sums cgg (cgs + cgd + cgb) and the overlap
# capacitances cgsol and cgdol of the eight INP fingers, each to a grounded node. It leaves out the
# Miller part through the gate-drain capacitances (mostly the overlap cgdol, 0.028 pF), which the fold
# node's differential swing of 1.3 times the gate's adds once more, and it has no share of the kit's
# MIM edge term, which the beta route's network leaves out and so counts into C_in (0.004 pF). The
# beta route comes out 17 % above the gate route at tt and 18 % at ss_hot; 25 % passes that and fails
# a factor of 2.
OTA_TOLERANCE = 0.25

# Allowance for rounding, so that a pair exactly at its tolerance passes
ROUNDING = 1e-9

# Operating-point rows the routes sum. ngspice prints PSP's cxx = dQx/dVx and cxy = -dQx/dVy, so with
# both channel terminals moved together d(Qs + Qd)/dV = css + cdd - csd - cds (cds and csd are negative
# at Vds = 0). The junctions (cjs, cjd) and the gate overlaps (cgsol, cgdol) stand apart from them.
SWITCH_ROWS = ("css", "cdd", "csd", "cds", "cjs", "cjd", "cgsol", "cgdol")
GATE_ROWS = ("cgg", "cgsol", "cgdol")

SWITCH_DECK = """* virtual-ground transmission gate of cp_integrator, on, its channel terminals on one AC source
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
vdd vdd 0 {{vdd}}
vphi2 phi2 0 {{vdd}}
vphi2b phi2b 0 0
vch ch 0 dc {vcm} ac 1
xsvgpn ch phi2 ch 0 sg13_hv_nmos w={n.w:g}u l={n.l:g}u ng={n.ng}
xsvgpp ch phi2b ch vdd sg13_hv_pmos w={p.w:g}u l={p.l:g}u ng={p.ng}
.control
set num_threads=1
op
show all > devices.txt
ac dec 1 100k 10meg
let current = mag(i(vch))
let i_100k = current[0]
let i_1meg = current[1]
let i_10meg = current[2]
echo "i_100k = $&i_100k"
echo "i_1meg = $&i_1meg"
echo "i_10meg = $&i_10meg"
.endc
.end
"""


class VirtualGroundError(ValueError):
    pass


# Arithmetic

def capacitance_pf(current, frequency):
    """C = |I|/(2 pi f) in pF, for a 1 V AC source."""
    if not (current > 0 and frequency > 0):
        raise VirtualGroundError(f"no capacitance from {current!r} A at {frequency!r} Hz")
    return current / (2 * math.pi * frequency) * 1e12


def ota_input_pf(beta, ci2_pf, cs_series_pf, mim_factor):
    """The OTA's input capacitance per side from the phase-2 beta: f (Ci2/beta - Ci2 - Cs/4)."""
    if not 0 < beta < 1:
        raise VirtualGroundError(f"beta {beta!r} lies outside 0 to 1")
    return mim_factor * (ci2_pf / beta - ci2_pf - cs_series_pf)


def agree(first, second, tolerance):
    """Whether two positive figures agree: the larger over the smaller, less 1, within the tolerance."""
    if not (first > 0 and second > 0):
        raise VirtualGroundError(f"a comparison needs two positive figures, got {first!r} and {second!r}")
    return max(first, second) / min(first, second) - 1 <= tolerance * (1 + ROUNDING)


def comparison_line(name, first, second, tolerance):
    verdict = "PASS" if agree(first, second, tolerance) else "FAIL"
    ratio = max(first, second) / min(first, second)
    return f"{name}: {first:.5g} pF against {second:.5g} pF, ratio {ratio:.4f}, tolerance {tolerance:.0%}, {verdict}"


def _rows(devices, full_name, needed):
    try:
        return second_simulations.lookup(devices, full_name, needed)
    except second_simulations.SecondError as error:
        raise VirtualGroundError(str(error)) from error


def switch_op_pf(devices):
    """Channel-node capacitance of the gate's two devices, pF, from a 'show all' listing."""
    total = 0.0
    for path, kind in (("xsvgpn", "sg13_hv_nmos"), ("xsvgpp", "sg13_hv_pmos")):
        row = _rows(devices, second_simulations.instance_name(path, kind), SWITCH_ROWS)
        total += row["css"] + row["cdd"] - row["csd"] - row["cds"] + row["cjs"] + row["cjd"] + row["cgsol"] + row["cgdol"]
    return total * 1e12


def gate_pf(devices):
    """Gate capacitance of the input pair's INP fingers, pF, from a 'show all' listing of the OTA."""
    total = 0.0
    for path in second_simulations.SIDES["p"]["pair"]:
        row = _rows(devices, second_simulations.instance_name(path, "sg13_hv_nmos"), GATE_ROWS)
        total += sum(row[key] for key in GATE_ROWS)
    return total * 1e12


def parse_listing(text):
    try:
        return second_simulations.parse_show(text)
    except second_simulations.SecondError as error:
        raise VirtualGroundError(str(error)) from error


# Files

def _figure(table, name, where):
    value = table.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VirtualGroundError(f"{where} {name} is {value!r}, which is not a number")
    return float(value)


def _read_toml(path):
    try:
        return budget.read_results(path)
    except ValueError as error:
        raise VirtualGroundError(str(error)) from error


def _corner_table(data, path, corner):
    try:
        return budget.corner_table(data, path, corner)
    except ValueError as error:
        raise VirtualGroundError(str(error)) from error


def measured_ota(path, corner):
    """beta_100k, mim_factor and the network of results/ota_fd_noise.toml at one corner."""
    data = _read_toml(path)
    network = data.get("network")
    if not isinstance(network, dict):
        raise VirtualGroundError(f"{path} has no [network]")
    table = _corner_table(data, path, corner)
    return {
        "beta": _figure(table, "beta_100k", f"{path} {corner}"),
        "mim_factor": _figure(table, "mim_factor", f"{path} {corner}"),
        "ci2_pf": _figure(network, "ci2_pf", f"{path} network"),
        "cs_series_pf": _figure(network, "cs_series_pf", f"{path} network"),
    }


def load(path, corner):
    """One corner's figures of results/virtual_ground.toml; C_vg and the OTA's only at tt and ss_hot."""
    data = _read_toml(path)
    table = _corner_table(data, path, corner)
    names = SWITCH_FIGURES + (OTA_FIGURES if corner in OTA_CORNERS else ())
    return {name: _figure(table, name, f"{path} {corner}") for name in names}


def results_text(figures, corners, sizes):
    """The results file for {corner: {figure: value}} at the given corners, each figure to five digits."""
    lines = [
        f"# Generated by {COMMAND}; do not edit.",
        "# Virtual-ground capacitance of the design point, one side, pF (design review row R12):",
        f"# c_vg_pf = ota_input_pf + switch_pf. The switch is XSVGPN {sizes['SVGN']} and XSVGPP {sizes['SVGP']},",
        "# on, both channel terminals at VCM: switch_pf from an AC run at 1 MHz, switch_op_pf from the",
        "# operating point's capacitances. ota_input_pf from beta_100k and the network of",
        "# results/ota_fd_noise.toml, ota_input_gate_pf from the INP fingers' cgg and overlaps in the noise",
        "# bench's operating point (no Miller part). The MIM model has no substrate parasitic, so the Cs2",
        "# bottom plate adds none, and the phase-1 switch XSCM2P on that plate is left out.",
        f'run = "{COMMAND}"',
    ]
    for corner in corners:
        if corner not in figures:
            raise VirtualGroundError(f"no figures for corner {corner}")
        lines += ["", f"[corner.{corner}]"]
        for name in SWITCH_FIGURES + (OTA_FIGURES if corner in OTA_CORNERS else ()):
            value = figures[corner].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VirtualGroundError(f"corner {corner} lacks {name}")
            lines.append(f"{name} = {value:.5g}")
    return "\n".join(lines) + "\n"


# Runs

def switch_figures(corner, devices, runs=RUNS):
    """switch_pf and switch_op_pf at one corner, from one run of the switch deck."""
    folder = Path(runs) / "switch" / corner.name
    deck = SWITCH_DECK.format(vcm=VCM, n=devices["SVGN"], p=devices["SVGP"])
    log = ngspice.solve(deck, folder / "switch.sp", corner, folder, outputs=("devices.txt",))
    currents = ngspice.read_figures(log, tuple(f"i_{key}" for key in FREQUENCIES))
    found = {key: capacitance_pf(currents[f"i_{key}"], frequency) for key, frequency in FREQUENCIES.items()}
    if max(found.values()) / min(found.values()) - 1 > FLAT:
        raise VirtualGroundError(f"corner {corner.name}: the switch's capacitance is not flat from 100 kHz to 10 MHz: {found}")
    listing = parse_listing((folder / "devices.txt").read_text())
    return {"switch_pf": found[READ_AT], "switch_op_pf": switch_op_pf(listing)}


def gate_figure(corner, runs=RUNS):
    """ota_input_gate_pf at one corner, from the noise bench's operating point."""
    folder = Path(runs) / "ota" / corner.name
    try:
        deck = op_report.op_deck(NOISE_BENCH.read_text())
    except op_report.ReportError as error:
        raise VirtualGroundError(str(error)) from error
    ngspice.solve(deck, NOISE_BENCH, corner, folder, outputs=("devices.txt",))
    return gate_pf(parse_listing((folder / "devices.txt").read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default=str(RESULTS))
    args = parser.parse_args(argv)

    figures = {}
    lines = []
    failed = False
    try:
        table = limits.load(limits.DEFAULT)
        devices = design.load(DESIGN).integrator.devices
        corners = list(table.corners)
        for name in corners:
            corner = table.corner(name)
            found = switch_figures(corner, devices)

            # The OTA's input and C_vg where the OTA was measured
            if name in OTA_CORNERS:
                measured = measured_ota(MEASURED, name)
                found["ota_input_pf"] = ota_input_pf(**measured)
                found["ota_input_gate_pf"] = gate_figure(corner)
                found["c_vg_pf"] = found["ota_input_pf"] + found["switch_pf"]

            # Compare the routes
            checks = [("switch", "switch_pf", "switch_op_pf", SWITCH_TOLERANCE)]
            if name in OTA_CORNERS:
                checks.append(("ota input", "ota_input_pf", "ota_input_gate_pf", OTA_TOLERANCE))
            for label, first, second, tolerance in checks:
                lines.append(f"{name} {comparison_line(label, found[first], found[second], tolerance)}")
                failed |= not agree(found[first], found[second], tolerance)
            if "c_vg_pf" in found:
                lines.append(f"{name} c_vg: {found['c_vg_pf']:.4g} pF")
            figures[name] = found
    except (ngspice.RunError, ngspice.FigureError, limits.LimitsError, design.DesignError, VirtualGroundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failed:
        print(f"FAIL: a second route disagrees; {args.out} is left as it was")
        return 1

    # Write the results
    sizes = {key: f"w={devices[key].w:g}u l={devices[key].l:g}u ng={devices[key].ng}" for key in ("SVGN", "SVGP")}
    Path(args.out).write_text(results_text(figures, corners, sizes))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
