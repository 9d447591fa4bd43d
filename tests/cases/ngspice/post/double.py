"""Doubled midpoint of the post test deck."""

import os
import re
import sys
from pathlib import Path

folder = Path(os.environ["SIGNOFF_DIR"])
match = re.search(r"(?m)^vout_mv = (\S+)", (folder / "run.log").read_text())
if not match:
    sys.exit("no vout_mv in run.log")

# Check the corner variables that signoff gives a post
for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"):
    if not os.environ.get(name):
        sys.exit(f"{name} is not set")
print(f"corner {os.environ['SIGNOFF_CORNER']} at {os.environ['SIGNOFF_VDD']} V")
print(f"doubled_mv = {2 * float(match[1]):.6g}")
