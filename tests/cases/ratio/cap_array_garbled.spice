* cap_array made up for the ratio bench tests: VCM left off the port list
.subckt cap_array CS1P_TOP CS1P_BOT CS1N_TOP CS1N_BOT CS2P_TOP CS2P_BOT CS2N_TOP CS2N_BOT CI2P_TOP CI2P_BOT CI2N_TOP CI2N_BOT
CCS1P CS1P_TOP CS1P_BOT 5000f
CCS2P CS2P_TOP CS2P_BOT 5000f
CCI2P CI2P_TOP CI2P_BOT 25000f
CCS1N CS1N_TOP CS1N_BOT 5000f
CCS2N CS2N_TOP CS2N_BOT 5000f
CCI2N CI2N_TOP CI2N_BOT 25000f
.ends cap_array
