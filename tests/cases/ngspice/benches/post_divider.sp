* post_divider: divider midpoint, doubled by a post command
* Figures: vout_mv doubled_mv
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/divider.spice
.param vdd=3.3

vsupply top 0 {vdd}
xdivider top mid 0 divider

.control
op
let vout_mv = v(mid)*1000
echo "vout_mv = $&vout_mv"
.endc
.end
