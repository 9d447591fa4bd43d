* cap_array made up for the ratio bench tests: the CI2P units are missing
.subckt cap_array CS1P_TOP CS1P_BOT CS1N_TOP CS1N_BOT CS2P_TOP CS2P_BOT CS2N_TOP CS2N_BOT CI2P_TOP CI2P_BOT CI2N_TOP CI2N_BOT VCM
CCS1P CS1P_TOP CS1P_BOT 5000f
CCS2P CS2P_TOP CS2P_BOT 5000f
CCS1N CS1N_TOP CS1N_BOT 5000f
CCS2N CS2N_TOP CS2N_BOT 5000f
CCI2N CI2N_TOP CI2N_BOT 25000f
Rtie CI2P_TOP VCM 1k
Rbottom CI2P_BOT VCM 1k
.ends cap_array
