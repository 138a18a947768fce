tap driver testbench

Vdd vdd 0 {vdd}
Vss vss 0 0

* references
Vrefp refp_source 0 0.95
Vrefn refn_source 0 0.65
Rrefp refp_source vrefp 1k
Rrefn refn_source vrefn 1k

* data at 500 khz through a kit inverter
Vdata data_source 0 pulse(0 {vdd} 0.5u 1n 1n 999n 2u)
Rdata data_source data_in 1k
Xinv data_in vss vss vdd vdd d sky130_fd_sc_hd__inv_1

Xdut vdd vss vrefp vrefn d out tap_driver units=8

* eight fir units to the virtual ground
Vground vground 0 0.8
XR0 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR1 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR2 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR3 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR4 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR5 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR6 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6
XR7 out vground vss sky130_fd_pr__res_high_po w=0.69 l=647.6

.tran 0.2n 6u

.control
set num_threads=1
run
let high_error = v(vrefp) - v(out)
let low_error = v(out) - v(vrefn)

* d rises at 3.5 us and falls at 4.5 us
meas tran high_error_v find high_error at=4.49u
meas tran low_error_v find low_error at=5.49u
meas tran t_high when high_error=1m fall=last from=3.5u to=4.49u
meas tran t_low when low_error=1m fall=last from=4.5u to=5.49u
meas tran idd_amps avg i(Vdd) from=2u to=6u

let drv_high_err_mv = high_error_v*1e3
let drv_low_err_mv = low_error_v*1e3
let settle_high = (t_high - 3.5u)*1e9
let settle_low = (t_low - 4.5u)*1e9
let drv_settle_ns = max(settle_high, settle_low)
let drv_idd_ua = -idd_amps*1e6
echo "drv_high_err_mv = $&drv_high_err_mv"
echo "drv_low_err_mv = $&drv_low_err_mv"
echo "drv_settle_ns = $&drv_settle_ns"
echo "drv_idd_ua = $&drv_idd_ua"
.endc
.end
