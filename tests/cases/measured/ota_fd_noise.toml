# Test input: measured OTA figures in the form scripts/ota_noise_results.py writes.
run = "python scripts/ota_noise_results.py"

[corner.ss_hot]
vn_uvrms = 12.0
white_nv = 12.5
density_1k_nv = 125.0
density_20k_nv = 33.0
ugf_mhz = 12.5
beta = 0.89
beta_100k = 0.9
pm_deg = 45.0
supply_ua = 640.0
output_ua = 240.0
