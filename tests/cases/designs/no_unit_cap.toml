# Charge-pump integrator design point

[design]
name = "cp_integrator"
status = "provisional"
basis = "budget table of the architecture, until trowelsize budget replaces these values"

# Unit MIM capacitor, 0.5 pF at the kit's 1.5 fF/um2

# Units per group, one side each
[cap_array.units]
CS1P = 8
CS1N = 8
CS2P = 8
CS2N = 8
CI2P = 16
CI2N = 16

# Upper half-column of each array column, left to right. The lower half of
# column c holds the group of upper half 7 - c, so every group is point
# symmetric about the array centre.
[cap_array]
upper_halves = ["CI2P", "CS1P", "CS2P", "CI2P", "CI2N", "CS2N", "CS1N", "CI2N"]
dummy_rings = 1

# Input pair of ota_fd, sg13_hv_nmos
[input_pair]
finger_w_um = 10.0
l_um = 1.0
fingers_per_side = 8
pattern = "ABBA"
dummy_gates_per_end = 2
guard_ring_w_um = 1.0
