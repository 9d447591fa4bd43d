"""Figures of the ota_fd swing bench."""

import os
import re
import sys
from pathlib import Path

# Held differential outputs that the deck steps through, V
TARGETS = (0.0, 0.4, -0.4, 0.8, -0.8, 1.2, -1.2, 1.6, -1.6, 2.0, -2.0, 2.2, -2.2, 2.4, -2.4)

# Gain drop that ends the range, dB
DROP_DB = 6.0

# Point where the budget's state scaling reads the drop, V
BUDGET_SWING_V = 1.2

# Operating-point rules (design review rows R3 and R13)
CM_LIMIT_MV = 10.0
HOLD_LIMIT_MV = 10.0
SERVO_LIMIT = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^swing point\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


class SwingError(RuntimeError):
    pass


def parse_points(text):
    """{target: (held V, gain dB, cm error mV, servo gain)} from the deck's 'swing point' lines."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("swing point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise SwingError(f"unparsed point line: {line.strip()!r}")
        target, held, gain, cm, servo = (float(word) for word in match.groups())
        if target in points:
            raise SwingError(f"the point at {target:g} V is printed twice")
        points[target] = (held, gain, cm, servo)

    # Check every target is there and nothing else
    missing = [f"{target:g}" for target in TARGETS if target not in points]
    if missing:
        raise SwingError(f"the log lacks the point(s) at {', '.join(missing)} V")
    extra = [f"{target:g}" for target in points if target not in TARGETS]
    if extra:
        raise SwingError(f"the log holds unexpected point(s) at {', '.join(extra)} V")
    return points


def check_points(points):
    """Fail on a point whose operating point breaks a rule; return the worst CM and hold errors."""
    for target, (held, _, cm, servo) in sorted(points.items()):
        hold = 1000 * (held - target)
        if abs(cm) > CM_LIMIT_MV:
            raise SwingError(f"the run is void: cm_error_mv = {cm:g} mV at {target:g} V lies outside +-{CM_LIMIT_MV:g} mV (Design review findings, row R3)")
        if abs(hold) > HOLD_LIMIT_MV:
            raise SwingError(f"the run is void: the DM servo holds {held:g} V against {target:g} V, {hold:g} mV off (Design review findings, row R3)")
        if not 0 <= servo <= SERVO_LIMIT:
            raise SwingError(f"the run is void: the DM servo's loop gain is {servo:g} at {target:g} V, over {SERVO_LIMIT:g} (Design review findings, row R13)")
    cm_worst = max((point[2] for point in points.values()), key=abs)
    hold_worst = max((1000 * (point[0] - target) for target, point in points.items()), key=abs)
    return cm_worst, hold_worst


def crossing(side):
    """Magnitude where the drop first reaches DROP_DB, interpolated, or None; side is [(|V|, drop dB)] from zero."""
    for (v0, d0), (v1, d1) in zip(side, side[1:]):
        if d1 >= DROP_DB:
            return v0 + (DROP_DB - d0) * (v1 - v0) / (d1 - d0)
    return None


def figures(points):
    """The bench's figures from its checked points."""
    gain0 = points[0.0][1]
    sides = {}
    for sign in (1, -1):
        side = sorted((abs(held), gain0 - gain) for target, (held, gain, _, _) in points.items() if sign * target > 0)
        sides[sign] = [(0.0, 0.0)] + side
    found = {sign: crossing(side) for sign, side in sides.items()}
    largest = {sign: side[-1][0] for sign, side in sides.items()}
    reached = [found[sign] for sign in found if found[sign] is not None]

    # Fall back on the largest point swept when neither side falls by 6 dB
    limit = min(reached) if reached else min(largest.values())
    drop = max(gain0 - points[BUDGET_SWING_V][1], gain0 - points[-BUDGET_SWING_V][1])
    return {
        "gain0_db": gain0,
        "range_6db_v": limit,
        "range_6db_pos_v": found[1] if found[1] is not None else largest[1],
        "range_6db_neg_v": -(found[-1] if found[-1] is not None else largest[-1]),
        "range_6db_reached": 1.0 if reached else 0.0,
        "gain_1v2_drop_db": drop,
        "points": float(len(points)),
    }


def measure(text):
    """Figures and the operating-point figures of one run's log."""
    points = parse_points(text)
    cm_worst, hold_worst = check_points(points)
    found = figures(points)
    found["cm_error_mv"] = cm_worst
    found["dm_hold_error_mv"] = hold_worst
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SwingError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise SwingError(f"no deck log at {log}")
        found = measure(log.read_text(errors="replace"))
    except SwingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Say when the range is only the largest point swept
    if not found["range_6db_reached"]:
        print(f"note: the gain fell by less than {DROP_DB:g} dB on both sides, so range_6db_v is the largest point swept")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
