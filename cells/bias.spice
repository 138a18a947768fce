.subckt bias VDD VSS IBIAS VREFP VREFN VCM IB1 IB2
* the strongarm comparator is clocked and needs no bias, so there is no icmp output

* input diode
* l=4 keeps the error from the vds difference between mirror sides below 2 percent
XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos diode branch
* lvt so that the diode drop leaves the nmos mirror in saturation at ss and 1.62 v
XN1 PG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ota bias outputs
XP1 IB1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 IB2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common mode divider
* 2 x 100 kohm draws 1.5 ua from the references
XR0 VREFP VCM VSS sky130_fd_pr__res_high_po w=0.5 l=154
XR1 VCM VREFN VSS sky130_fd_pr__res_high_po w=0.5 l=154
* 2 pf decoupling for the reset switch transients
XC0 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
