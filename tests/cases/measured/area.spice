* Test input: two transistors, one MIM plate and an instance without sizes
.subckt area_case A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=10.0u l=2.0u ng=2
XM2 A B VDD VDD sg13_hv_pmos w=5u l=1u ng=1
XC1 A B cap_cmim w=10.0u l=10.0u
XSUB A B other_cell
.ends area_case
