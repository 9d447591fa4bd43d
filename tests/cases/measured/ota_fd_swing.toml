# Test input: swing figures in the form scripts/swing_results.py writes.
command = "python scripts/swing_results.py"

[corner.tt]
range_6db_v = 2.0

[corner.ss_hot]
range_6db_v = 1.8

[corner.ss_cold]
range_6db_v = 2.1
