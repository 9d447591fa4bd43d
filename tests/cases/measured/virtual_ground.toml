# Test input: virtual-ground capacitance in the form scripts/virtual_ground_results.py writes.
run = "python scripts/virtual_ground_results.py"

[corner.ss_hot]
c_vg_pf = 0.8
