"""Measured OTA noise and loop figures for the budget, and the phase-2 network they were measured in."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "scripts"))

import op_report  # noqa: E402
import second_simulations  # noqa: E402
from trowelsize import limits, ngspice, pdk  # noqa: E402

RESULTS = ROOT / "results" / "ota_fd_noise.toml"
AC_BENCH = ROOT / "benches" / "ac.sp"
RUNS = Path("build/ota_noise_results")
CORNERS = ("tt", "ss_hot")
FIGURES = {"noise": ("vn_uvrms", "white_nv", "density_1k_nv", "density_20k_nv"), "ac": ("ugf_mhz", "beta", "pm_deg")}
COMMAND = "python scripts/ota_noise_results.py"

# Figures of each corner beside the benches': the phase-2 beta where the network is capacitive, the
# corner's MIM factor, and the supply and output-stage currents at the noise bench's operating point
OWN_FIGURES = ("beta_100k", "mim_factor", "supply_ua", "output_ua")
NOISE_BENCH = ROOT / "benches" / "noise.sp"

# Output-stage PMOS devices, whose drain current is the output stage's quiescent current a side
OUTPUT_DEVICES = ("xmpop", "xmpon")

# Square cap_cmim sides of the ac bench's phase-2 network, one side: Ci2, and Cs1 and Cs2 in series (Cs/4)
NETWORK = {"ci2_pf": "ci2_w", "cs_series_pf": "cs_series_w"}
SIDE = re.compile(r"\b(\w+)\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)u\b")

# MIM area capacitance of each passive corner over cap_typ's: the kit's cornerCAP.lib sets cap_carea to
# 1.5E-15 in cap_typ, 0.9*1.5E-15 in cap_bcs and 1.1*1.5E-15 in cap_wcs
MIM_FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# The ac bench reads beta at 10 Hz, where the network is not a capacitive divider: the 1 GH servo
# inductor on each virtual ground acts as -1/(w^2 L) = -0.25 pF, and the OTA's input admittance there
# has a conductance and a Miller rise (0.65 pF at tt and 0.90 pF at ss_hot against 0.29 pF and 0.27 pF
# from 1 kHz to 10 MHz). The beta that gives the OTA's input capacitance is read at 100 kHz instead,
# where both have gone, and must agree with 10 kHz and 1 MHz to FLAT.
CAPACITIVE_CONTROL = """.control
set num_threads=1
option klu
op
alter vprobep acmag=1
alter vproben acmag=-1
ac dec 1 10k 1meg
let beta_net = mag(v(inn,inp)/v(yp,yn))
let beta_10k = beta_net[0]
let beta_100k = beta_net[1]
let beta_1meg = beta_net[2]
echo "beta_10k = $&beta_10k"
echo "beta_100k = $&beta_100k"
echo "beta_1meg = $&beta_1meg"
.endc
.end
"""
FLAT = 1e-5


def network(text):
    """{ci2_pf, cs_series_pf} of the ac bench's text, at the kit's nominal MIM capacitance per area."""
    found = {}
    for line in text.splitlines():
        if not line.strip().lower().startswith(".param"):
            continue
        for name, value in SIDE.findall(line):
            if name in found:
                raise ValueError(f"the ac bench sets {name} twice")
            found[name] = float(value)
    values = {}
    for key, param in NETWORK.items():
        if param not in found:
            raise ValueError(f"the ac bench sets no {param} in um")
        values[key] = found[param] ** 2 * pdk.MIM_CSPEC * 1e12
    return values


def mim_factor(cap):
    if cap not in MIM_FACTORS:
        raise ValueError(f"no MIM factor for passive corner {cap!r}")
    return MIM_FACTORS[cap]


def capacitive_beta(corner, runs=RUNS):
    """The ac bench's phase-2 beta at 100 kHz, checked flat from 10 kHz to 1 MHz."""
    head = AC_BENCH.read_text().split(".control")[0]
    log = ngspice.solve(head + CAPACITIVE_CONTROL, AC_BENCH, corner, Path(runs) / corner.name)
    betas = ngspice.read_figures(log, ("beta_10k", "beta_100k", "beta_1meg"))
    if max(betas.values()) / min(betas.values()) - 1 > FLAT:
        raise ValueError(f"corner {corner.name}: beta is not flat from 10 kHz to 1 MHz: {betas}")
    return betas["beta_100k"]


def stage_currents(text):
    """Supply current and output-stage current, uA, from a 'show all' listing of the noise bench."""
    try:
        rows = second_simulations.parse_show(text)
    except second_simulations.SecondError as error:
        raise ValueError(str(error)) from error
    supply = rows.get("vdd", {}).get("i")
    if supply is None:
        raise ValueError("the listing holds no current of vdd")
    output = [abs(row["ids"]) for name, row in rows.items() if op_report.label(name) in OUTPUT_DEVICES and "ids" in row]
    if len(output) != len(OUTPUT_DEVICES):
        raise ValueError(f"the listing holds {len(output)} of the output devices {', '.join(OUTPUT_DEVICES)}")
    return -supply * 1e6, sum(output) * 1e6


def currents(corner, runs=RUNS):
    """Supply and output-stage currents of the noise bench's operating point at one corner, uA."""
    folder = Path(runs) / f"{corner.name}_op"
    ngspice.solve(op_report.op_deck(NOISE_BENCH.read_text()), NOISE_BENCH, corner, folder, outputs=("devices.txt",))
    return stage_currents((folder / "devices.txt").read_text())


def results_text(figures, net):
    """The results file for {corner: {figure: value}} and the network, each figure printed to five digits."""
    lines = [
        f"# Generated by {COMMAND}; do not edit.",
        "# The ota_fd schematic's noise and ac benches at each corner, nominal, read by trowelsize budget.",
        "# beta is the ac bench's phase-2 beta at 10 Hz, where its 1 GH servo inductors and the OTA's",
        "# low-frequency input admittance act. beta_100k is the same network's at 100 kHz, where it is a",
        "# capacitive divider, so the OTA's input capacitance per side is",
        "#   C_in = mim_factor * (ci2_pf / beta_100k - ci2_pf - cs_series_pf)",
        "# with [network] at the kit's 1.5 fF/um2 (cap_typ; the kit's 40 aF/um edge term is left out, which",
        "# puts C_in 0.004 pF high) and mim_factor the corner's cap_carea over cap_typ's.",
        f'run = "{COMMAND}"',
        "",
        "# Phase-2 network of benches/ac.sp, one side, pF: Ci2, and Cs1 and Cs2 in series (Cs/4)",
        "[network]",
    ]
    for key in NETWORK:
        value = net.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"the network lacks {key}")
        lines.append(f"{key} = {value:.5g}")
    for corner in CORNERS:
        if corner not in figures:
            raise ValueError(f"no figures for corner {corner}")
        lines += ["", f"[corner.{corner}]"]
        for names in (*FIGURES.values(), OWN_FIGURES):
            for name in names:
                value = figures[corner].get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ValueError(f"corner {corner} lacks {name}")
                lines.append(f"{name} = {value:.5g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(RESULTS))
    args = parser.parse_args(argv)

    # Run both benches at both corners
    figures = {corner: {} for corner in CORNERS}
    try:
        net = network(AC_BENCH.read_text())
        for bench in FIGURES:
            runs = ngspice.run_bench(ROOT / "benches" / f"{bench}.sp", corners=list(CORNERS), jobs=args.jobs, cell="ota_fd")
            for run in runs:
                figures[run.corner.name].update({name: run.figures[name] for name in FIGURES[bench]})

        # Read the capacitive beta of the same network, and name the corner's MIM factor
        table = limits.load(limits.DEFAULT)
        for name in CORNERS:
            corner = table.corner(name)
            figures[name]["beta_100k"] = capacitive_beta(corner)
            figures[name]["mim_factor"] = mim_factor(corner.cap)
            figures[name]["supply_ua"], figures[name]["output_ua"] = currents(corner)
            print(f"{name}: beta_100k = {figures[name]['beta_100k']:.6g}, mim_factor = {figures[name]['mim_factor']:g}, supply {figures[name]['supply_ua']:.1f} uA, output stage {figures[name]['output_ua']:.1f} uA")
    except (ngspice.RunError, ngspice.FigureError, limits.LimitsError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the results
    Path(args.out).write_text(results_text(figures, net))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
