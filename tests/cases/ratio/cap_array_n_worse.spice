* cap_array made up for the ratio bench tests: N side -0.21 %, P side +0.05 %
.subckt cap_array CS1P_TOP CS1P_BOT CS1N_TOP CS1N_BOT CS2P_TOP CS2P_BOT CS2N_TOP CS2N_BOT CI2P_TOP CI2P_BOT CI2N_TOP CI2N_BOT VCM
CCS1P CS1P_TOP CS1P_BOT 5000f
CCS2P CS2P_TOP CS2P_BOT 5000f
CCI2P CI2P_TOP CI2P_BOT 24987.506247f
CCS1N CS1N_TOP CS1N_BOT 5000f
CCS2N CS2N_TOP CS2N_BOT 5000f
CCI2N CI2N_TOP CI2N_BOT 25052.610482f

* Couplings to other nets and to the substrate, which the bench must not count
Cw0 CS1P_TOP CS2P_TOP 7f
Cw1 CS1P_TOP CI2P_BOT 3f
Cw2 CI2P_TOP VCM 200f
Cw3 CI2P_BOT substrate 220f
Cw4 CS1N_BOT CI2N_TOP 5f
Cw5 CS2N_TOP substrate 14f
Rsubstrate substrate 0 1m
.ends cap_array
