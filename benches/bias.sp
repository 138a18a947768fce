bias mirror and common mode testbench

Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0

* bias current with a finite source resistance
Iin 0 ibias_source 10u
Rshunt ibias_source 0 50meg
Rin ibias_source ibias 1k

* references
Vrefp refp_source 0 0.95
Vrefn refn_source 0 0.65
Rrefp refp_source vrefp 1k
Rrefn refn_source vrefn 1k

Xdut vdd vss ibias vrefp vrefn vcm ib1 ib2 bias

* ota bias diodes
Vsense1 ib1 load1 0
Vsense2 ib2 load2 0
Xload1 load1 load1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2 load2 load2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 0.1u 100u

.control
run
meas tran ib1_amps avg i(Vsense1) from=80u to=100u
meas tran ib2_amps avg i(Vsense2) from=80u to=100u
meas tran vcm_v avg v(vcm) from=80u to=100u
meas tran idd_amps avg i(Vdd) from=80u to=100u
meas tran vib1 avg v(ib1) from=80u to=100u
let ib1_ua = ib1_amps*1e6
let ib2_ua = ib2_amps*1e6
let bias_idd_ua = -idd_amps*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vcm_v = $&vcm_v"
echo "bias_idd_ua = $&bias_idd_ua"
echo "ib1_node_v = $&vib1"
.endc
.end
