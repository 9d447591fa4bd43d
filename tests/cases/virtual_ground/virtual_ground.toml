# Test input: virtual-ground figures in the form scripts/virtual_ground_results.py writes.
run = "python scripts/virtual_ground_results.py"

[corner.tt]
switch_pf = 0.1724
switch_op_pf = 0.1724
ota_input_pf = 0.2899
ota_input_gate_pf = 0.24746
c_vg_pf = 0.4623

[corner.ss_hot]
switch_pf = 0.16778
switch_op_pf = 0.16778
ota_input_pf = 0.27595
ota_input_gate_pf = 0.23405
c_vg_pf = 0.44373

[corner.ss_cold]
switch_pf = 0.17007
switch_op_pf = 0.17007

[corner.ff_cold]
switch_pf = 0.17686
switch_op_pf = 0.17686
