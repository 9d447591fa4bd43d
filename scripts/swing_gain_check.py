"""Second route for the swing bench's gain at zero output."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import swing  # noqa: E402
from trowelsize import limits, ngspice  # noqa: E402

DECK = ngspice.BENCHES / "swing.sp"
AC_DECK = ngspice.BENCHES / "ac.sp"

# The ac bench reads its gain at 10 Hz, near the open-loop pole, so the swing deck is read there too
READ_LINE = "set fread = 0.1"
CHECK_LINE = "set fread = 10"

# Agreement asked of the two routes, dB; a factor of 2 is 6 dB
TOLERANCE_DB = 0.5


class CheckError(RuntimeError):
    pass


def ten_hertz_deck(text):
    """The swing deck with its reading moved from 0.1 Hz to 10 Hz."""
    if text.count(READ_LINE) != 1:
        raise CheckError(f"the swing deck has no single line {READ_LINE!r}")
    return text.replace(READ_LINE, CHECK_LINE)


def compare(swing_db, ac_db, tolerance=TOLERANCE_DB):
    """The gap between the routes, failing when it exceeds the tolerance."""
    gap = swing_db - ac_db
    if abs(gap) > tolerance:
        raise CheckError(f"the swing bench reads {swing_db:.2f} dB at 10 Hz and the ac bench {ac_db:.2f} dB, {gap:+.2f} dB apart")
    return gap


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default="build/runs/swing_check")
    args = parser.parse_args(argv)
    corner = limits.load(limits.DEFAULT).corner(args.corner)

    try:
        # Run the swing deck read at 10 Hz
        print(f"swing deck at 10 Hz, corner {corner.name}")
        log = ngspice.solve(ten_hertz_deck(DECK.read_text()), DECK, corner, Path(args.runs) / corner.name)
        points = swing.parse_points(log)
        swing.check_points(points)
        swing_db = points[0.0][1]
        print(f"  gain at zero output, 10 Hz: {swing_db:.2f} dB")

        # Run the ac bench
        print(f"ac bench, corner {corner.name}")
        runs = ngspice.run_bench(AC_DECK, corners=[corner.name], jobs=1, cell="ota_fd", runs=args.runs)
        ac_db = runs[0].figures["dc_gain_db"]
        print(f"  dc_gain_db: {ac_db:.2f} dB")
        gap = compare(swing_db, ac_db)
    except (CheckError, swing.SwingError, ngspice.RunError, ngspice.ConfigError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"the routes agree within {TOLERANCE_DB} dB: {gap:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
