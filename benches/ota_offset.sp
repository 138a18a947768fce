ota input offsets and the share of the second that reaches node y

Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Vmid mid 0 0.8
I1 vdd ib1 10u
I2 vdd ib2 10u

* both otas in unity gain, as the reset switches connect them
x1 vdd 0 g1p g1n g1n g1p vcm ib1 ota
x2 vdd 0 g2p g2n g2n g2p vcm ib2 ota

* At dc no current flows in r2, so x1 equals the second virtual ground. Rx is
* driven from there, crossed as in the core, into the fast-path units, whose
* drivers average the mid reference.
xrxp g2n yp 0 sky130_fd_pr__res_high_po w=0.69 l=58.3
xrxn g2p yn 0 sky130_fd_pr__res_high_po w=0.69 l=58.3
xdac mid mid mid mid mid mid mid mid mid mid yp yn 0 dac_array

.control
op
let ota1_offset_mv = (v(g1p) - v(g1n))*1e3
let ota2_offset_mv = (v(g2p) - v(g2n))*1e3
let y_offset_mv = (v(yp) - v(yn))*1e3
let y_offset_abs_mv = abs(y_offset_mv)
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
echo "y_offset_mv = $&y_offset_mv"
echo "y_offset_abs_mv = $&y_offset_abs_mv"
.endc
.end
