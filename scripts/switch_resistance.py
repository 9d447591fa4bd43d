"""On-resistance of the integrator's switches over their node range."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trowelsize import design, limits, ngspice, pdk  # noqa: E402

DESIGN = Path("designs/cp_integrator.toml")
RUNS = Path("build/switch_resistance")
CORNERS = ("tt", "ss_hot", "ss_cold")
STEPS = 24

# Gate drive of the bootstrapped switch above its input: the least boost_v of the settle
# bench in the signoff run of this release, at ss_hot
BOOST_V = 2.48

RON = re.compile(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$")


class SwitchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Switch:
    """One switch: its devices (design-point names), the node range it must pass, and its gate."""

    name: str
    devices: tuple
    low: float
    high: float
    boosted: bool = False


SWITCHES = (
    Switch("Cs1 input (VIN to Cs1 bottom)", ("SIN1N", "SIN1P"), 1.05, 2.25),
    Switch("Cs2 input, bootstrapped", ("SBS",), 1.05, 2.25, boosted=True),
    Switch("VCM on the Cs1 top plate", ("SCM1",), 1.65, 1.65),
    Switch("VCM on the Cs2 bottom plate", ("SCM2",), 1.65, 1.65),
    Switch("virtual-ground side, kicked", ("SVGN", "SVGP"), 0.65, 2.65),
    Switch("series, middle node", ("SSEN", "SSEP"), 1.05, 2.25),
    Switch("DAC to VREFP", ("SREFP",), 2.85, 2.85),
    Switch("DAC to VREFN", ("SREFN",), 0.45, 0.45),
    Switch("DAC to VCM", ("SZN", "SZP"), 1.65, 1.65),
)


def deck(switch, point):
    """A deck that holds both terminals at one node voltage, 1 mV apart, and sweeps that voltage."""
    lines = [f"* switch_resistance: {switch.name}", ".lib cornerMOShv.lib mos_tt", ".param vdd=3.3"]
    lines += ["vdd vdd 0 {vdd}", "vnode a 0 1.65", "vdrop a b 1m"]
    if switch.boosted:
        lines += ["egate follow 0 a 0 1", f"vboost boosted follow {BOOST_V}"]
    for name in switch.devices:
        device = point.integrator.devices[name]
        kind = next(kind for kind, names in design.INTEGRATOR_DEVICES.items() if name in names)
        if switch.boosted:
            gate, bulk = "boosted", "0"
        elif kind == "sg13_hv_nmos":
            gate, bulk = "vdd", "0"
        else:
            gate, bulk = "0", "vdd"
        lines.append(f"x{name.lower()} b {gate} a {bulk} {kind} w={device.w}u l={device.l}u ng={device.ng}")
    # Sweep a fixed node over 10 mV, since ngspice prints a one-point sweep in another form
    high = switch.high if switch.high > switch.low else switch.low + 0.01
    step = (high - switch.low) / STEPS
    stop = high + step / 2
    lines += [
        ".control",
        "set num_threads=1",
        f"dc vnode {switch.low} {stop} {step}",
        "let ron = 1m/abs(i(vdrop))",
        "print ron > ron.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def worst(text):
    """The largest on-resistance and its node voltage from ngspice's print of v-sweep and ron."""
    rows = []
    for line in text.splitlines():
        match = RON.match(line)
        if match:
            try:
                rows.append((float(match[1]), float(match[2])))
            except ValueError as error:
                raise SwitchError(f"garbled row {line.strip()!r}") from error
    if not rows:
        raise SwitchError("no resistance rows")
    voltage, resistance = max(rows, key=lambda row: row[1])
    return resistance, voltage


def run(switch, point, corner, folder):
    try:
        ngspice.solve(deck(switch, point), Path("deck.sp"), corner, folder, outputs=("ron.txt",))
    except ngspice.RunError as error:
        raise SwitchError(str(error)) from error
    return worst((Path(folder) / "ron.txt").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help=f"corner (default: {' '.join(CORNERS)})")
    parser.add_argument("--out", default=str(RUNS))
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    point = design.load(DESIGN)
    table = limits.load(limits.DEFAULT)
    corners = [table.corner(name) for name in args.corner or CORNERS]
    print(f"largest on-resistance over each switch's node range, Ohm, at the node voltage in V; boost {BOOST_V} V")
    print(f"  {'switch':34} " + " ".join(f"{corner.name:>16}" for corner in corners))
    try:
        for index, switch in enumerate(SWITCHES):
            cells = []
            for corner in corners:
                resistance, voltage = run(switch, point, corner, Path(args.out) / f"switch{index}" / corner.name)
                cells.append(f"{resistance:8.0f} at {voltage:4.2f}")
            print(f"  {switch.name:34} " + " ".join(f"{cell:>16}" for cell in cells))
    except (SwitchError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
