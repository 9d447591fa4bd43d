"""Operating point of each ota_fd device at the locked corners and at crossings."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import second_simulations  # noqa: E402
from trowelsize import limits, ngspice  # noqa: E402

QUANTITIES = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gds")

# Saturation margin every conducting device keeps, V (issue of the PMOS cascode at ff and 125 C)
MINIMUM_MARGIN = 0.05

# Crossings outside the locked corners that the OTA must also hold
CROSSINGS = ("ss,-40,3.0,typ", "ss,-40,3.0,bcs", "ff,125,3.0,wcs", "ss,125,3.0,bcs", "ff,-40,3.6,wcs")

# Devices below this current are off or in triode by design (switches, nulling devices)
CONDUCTING = 1e-7


class ReportError(RuntimeError):
    pass


def op_deck(bench_text):
    """The noise bench's circuit with a control block that only solves and lists the devices."""
    head = bench_text.split(".control")[0]
    if "xdut" not in head:
        raise ReportError("the bench has no xdut instance")
    return head + ".control\nset num_threads=1\noption sparse\nop\nshow all > devices.txt\n.endc\n.end\n"


def parse_devices(text):
    """{device: {quantity: value}} of the transistors in a 'show all' listing."""
    try:
        rows = second_simulations.parse_show(text)
    except second_simulations.SecondError as error:
        raise ReportError(str(error)) from error
    devices = {name: row for name, row in rows.items() if set(QUANTITIES) <= set(row)}
    if not devices:
        raise ReportError("the listing holds no transistor")
    return devices


def label(name):
    return name.replace("n.xdut.", "").split(".nsg13")[0]


def margins(devices):
    """{device: |Vds| - Vdsat} of every conducting device."""
    found = {label(name): abs(row["vds"]) - row["vdss"] for name, row in devices.items() if abs(row["ids"]) >= CONDUCTING}
    if not found:
        raise ReportError("no device conducts")
    return found


def tightest(devices):
    """The conducting device with the least saturation margin, and that margin."""
    found = margins(devices)
    name = min(sorted(found), key=found.get)
    return name, found[name]


def table(devices):
    lines = [f"  {'device':10} {'ids uA':>8} {'gm/Id':>6} {'vds':>6} {'vdsat':>6} {'margin':>7}"]
    for name, row in sorted(devices.items()):
        current = abs(row["ids"])
        if current < CONDUCTING:
            continue
        margin = abs(row["vds"]) - row["vdss"]
        lines.append(f"  {label(name):10} {current * 1e6:8.2f} {row['gm'] / current:6.2f} {abs(row['vds']):6.3f} {row['vdss']:6.3f} {margin:7.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: all, unless --crossing is given)")
    parser.add_argument("--crossing", action="append", help="PROCESS,TEMP,VDD,PASSIVES, such as ff,125,3.0,wcs; repeatable")
    parser.add_argument("--crossings", action="store_true", help=f"add every crossing of the OTA's list: {' '.join(CROSSINGS)}")
    parser.add_argument("--out", default="build/op_report")
    args = parser.parse_args(argv)

    # Choose the corners
    try:
        table_of_limits = limits.load(limits.DEFAULT)
        chosen = [table_of_limits.corner(name) for name in args.corner or ()]
        if not args.corner and not args.crossing:
            chosen = list(table_of_limits.corners.values())
        chosen += [limits.crossing(text) for text in (args.crossing or []) + (list(CROSSINGS) if args.crossings else [])]
    except limits.LimitsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    bench = Path("benches/noise.sp")
    short = []
    for corner in chosen:
        name = corner.name
        folder = Path(args.out) / name

        # Solve and list the devices
        try:
            ngspice.solve(op_deck(bench.read_text()), bench, corner, folder, outputs=("devices.txt",))
        except ngspice.RunError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        devices = parse_devices((folder / "devices.txt").read_text())
        print(f"{name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, passives {corner.cap}")
        print("\n".join(table(devices)))

        # Name the tightest device
        device, margin = tightest(devices)
        print(f"  tightest: {device} with {margin * 1000:.0f} mV of saturation margin")
        if margin < MINIMUM_MARGIN:
            short.append(f"{name} ({device}, {margin * 1000:.0f} mV)")

    if short:
        print(f"FAIL: below {MINIMUM_MARGIN * 1000:.0f} mV of saturation margin at {', '.join(short)}")
        return 1
    print(f"every conducting device keeps {MINIMUM_MARGIN * 1000:.0f} mV of saturation margin or more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
