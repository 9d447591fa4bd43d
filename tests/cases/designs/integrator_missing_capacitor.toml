# Charge-pump integrator design point

[design]
name = "cp_integrator"
status = "provisional"
basis = "budget table of the architecture, until trowelsize budget replaces these values"

# Unit MIM capacitor, 0.5 pF at the kit's 1.5 fF/um2
[unit_cap]
w_um = 18.26
l_um = 18.26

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

# OTA ota_fd, hv devices; w is the total width over ng fingers, all in um.
# The output stage that is signed off is output_stage; the other renders too.
[ota]
output_stage = "AB"

# Devices of both output stages
[ota.devices]
MB0 = {w = 16.0, l = 4.0, ng = 1}
MBN1 = {w = 16.0, l = 4.0, ng = 1}
MBP1 = {w = 16.0, l = 4.0, ng = 1}
MBN2S = {w = 16.0, l = 4.0, ng = 1}
MBN2 = {w = 1.6, l = 4.0, ng = 1}
MBP2S = {w = 16.0, l = 4.0, ng = 1}
MBP2 = {w = 3.6, l = 4.0, ng = 1}
MBRS = {w = 16.0, l = 4.0, ng = 1}
MBR = {w = 4.0, l = 4.0, ng = 1}
MT = {w = 192.0, l = 4.0, ng = 12}
MP1A = {w = 64.0, l = 4.0, ng = 4}
MP1B = {w = 64.0, l = 2.0, ng = 8}
MP2 = {w = 60.0, l = 1.0, ng = 6}
MN2 = {w = 20.0, l = 1.0, ng = 2}
MN1 = {w = 96.0, l = 4.0, ng = 6}
MC = {w = 12.0, l = 4.0, ng = 3}
MPD = {w = 24.0, l = 2.0, ng = 3}
INV1P = {w = 2.0, l = 0.5, ng = 1}
INV1N = {w = 1.0, l = 0.5, ng = 1}
INV2P = {w = 2.0, l = 0.5, ng = 1}
INV2N = {w = 1.0, l = 0.5, ng = 1}
SWN = {w = 1.0, l = 0.5, ng = 1}
SWP = {w = 2.0, l = 0.5, ng = 1}

# CMFB sense and refresh capacitors, cap_cmim
[ota.capacitors]
CS = {w = 18.26, l = 18.26}
CR = {w = 12.91, l = 12.91}

# Class-AB output stage
[ota.class_ab.devices]
MABNS = {w = 16.0, l = 4.0, ng = 1}
MABNF = {w = 2.0, l = 1.0, ng = 1}
MABNO = {w = 2.0, l = 1.0, ng = 1}
MABPS = {w = 16.0, l = 4.0, ng = 1}
MABPF = {w = 8.0, l = 1.0, ng = 1}
MABPO = {w = 8.0, l = 1.0, ng = 1}
MFN = {w = 6.0, l = 1.0, ng = 3}
MFP = {w = 24.0, l = 1.0, ng = 3}
MPO = {w = 88.0, l = 1.0, ng = 11}
MNO = {w = 22.0, l = 1.0, ng = 11}
RZP = {w = 11.0, l = 1.0, ng = 1}
RZN = {w = 4.5, l = 1.0, ng = 1}

[ota.class_ab.capacitors]
CC = {w = 44.72, l = 44.72}

# Class-A output stage
[ota.class_a.devices]
MBOS = {w = 16.0, l = 4.0, ng = 1}
MBO = {w = 2.0, l = 1.0, ng = 1}
MPO = {w = 280.0, l = 1.0, ng = 35}
MNO = {w = 70.0, l = 1.0, ng = 35}
RZP = {w = 11.0, l = 1.0, ng = 1}

[ota.class_a.capacitors]
CC = {w = 63.25, l = 63.25}

# Integrator switches, DAC and clock logic around ota_fd and cap_array, hv
# devices; w is the total width over ng fingers, all in um. Each switch is
# drawn once a side.
[integrator.devices]
SIN1N = {w = 20.0, l = 0.45, ng = 2}
SIN1P = {w = 40.0, l = 0.45, ng = 4}
SCM1 = {w = 40.0, l = 0.45, ng = 4}
SCM2 = {w = 40.0, l = 0.45, ng = 4}
SBS = {w = 20.0, l = 0.45, ng = 2}
SVGN = {w = 40.0, l = 0.45, ng = 4}
SVGP = {w = 80.0, l = 0.45, ng = 8}
SSEN = {w = 40.0, l = 0.45, ng = 4}
SSEP = {w = 80.0, l = 0.45, ng = 8}
SREFN = {w = 20.0, l = 0.45, ng = 2}
SREFP = {w = 40.0, l = 0.45, ng = 4}
SZN = {w = 40.0, l = 0.45, ng = 4}
SZP = {w = 80.0, l = 0.45, ng = 8}
BDIS = {w = 4.0, l = 0.45, ng = 1}
BIN = {w = 4.0, l = 0.45, ng = 1}
BLINK = {w = 2.0, l = 0.45, ng = 1}
BOFF = {w = 4.0, l = 0.45, ng = 1}
BCAS = {w = 4.0, l = 0.45, ng = 1}
BCHG = {w = 4.0, l = 0.45, ng = 1}
BPASS = {w = 4.0, l = 0.45, ng = 1}
BHOLD = {w = 1.0, l = 0.45, ng = 1}
INVN = {w = 4.0, l = 0.45, ng = 1}
INVP = {w = 8.0, l = 0.45, ng = 1}
DLYN = {w = 1.0, l = 1.0, ng = 1}
DLYP = {w = 2.0, l = 1.0, ng = 1}
NANDN = {w = 8.0, l = 0.45, ng = 1}
NANDP = {w = 8.0, l = 0.45, ng = 1}
NORN = {w = 2.0, l = 0.45, ng = 1}
NORP = {w = 4.0, l = 0.45, ng = 1}

# Boost capacitor of the bootstrapped Cs2 input switch, cap_cmim, one a side
[integrator.capacitors]
