* cap_array whose CI2N units are missing
.subckt cap_array CS1P_TOP CS1P_BOT CS1N_TOP CS1N_BOT CS2P_TOP CS2P_BOT CS2N_TOP CS2N_BOT CI2P_TOP CI2P_BOT CI2N_TOP CI2N_BOT VCM
X0 CS1P_TOP CS1P_BOT cap_cmim l=10u w=10u
X1 CS2P_TOP CS2P_BOT cap_cmim l=10u w=10u
X2 CI2P_TOP CI2P_BOT cap_cmim l=10u w=10u m=4
X3 CI2P_BOT CI2P_TOP cap_cmim
+ l=10u w=10u m=2
X4 CS1N_TOP CS1N_BOT cap_cmim l=10u w=10u
X5 CS2N_TOP CS2N_BOT cap_cmim l=10u w=10u
X7 VCM VCM cap_cmim l=10u w=10u
Cw0 CS1P_BOT CS1P_TOP 2f
Cw1 CI2P_TOP CI2P_BOT 1.2e-14
Cw2 CI2N_BOT CI2N_TOP 6f
Cw3 CS1P_TOP CI2P_TOP 50f
Cw4 CS2N_BOT untied_substrate 40f
Cw5 CI2N_TOP VCM 200f
Rsubstrate untied_substrate 0 1m
.ends
