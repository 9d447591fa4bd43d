"""Post command that fails."""

import sys

sys.exit("the waveform file is missing")
