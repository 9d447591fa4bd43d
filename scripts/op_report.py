"""Operating point of each ota_fd device at the locked corners."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import second_simulations  # noqa: E402
from trowelsize import limits, ngspice  # noqa: E402

QUANTITIES = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gds")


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


def table(devices):
    lines = [f"  {'device':10} {'ids uA':>8} {'gm/Id':>6} {'vds':>6} {'vdsat':>6} {'margin':>7}"]
    for name, row in sorted(devices.items()):
        current = abs(row["ids"])
        if current < 1e-7:
            continue
        margin = abs(row["vds"]) - row["vdss"]
        label = name.replace("n.xdut.", "").split(".nsg13")[0]
        lines.append(f"  {label:10} {current * 1e6:8.2f} {row['gm'] / current:6.2f} {abs(row['vds']):6.3f} {row['vdss']:6.3f} {margin:7.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: all)")
    parser.add_argument("--out", default="build/op_report")
    args = parser.parse_args(argv)

    table_of_limits = limits.load(limits.DEFAULT)
    bench = Path("benches/noise.sp")
    for name in args.corner or list(table_of_limits.corners):
        corner = table_of_limits.corner(name)
        folder = Path(args.out) / name

        # Solve and list the devices
        try:
            ngspice.solve(op_deck(bench.read_text()), bench, corner, folder, outputs=("devices.txt",))
        except ngspice.RunError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")
        print("\n".join(table(parse_devices((folder / "devices.txt").read_text()))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
