comparator input offset by successive approximation, loaded as in the modulator

Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vss vss 0 0

* clock through kit inverters, rising at 0.2 and 1.2 us
Vclk clk_source 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
Rclk clk_source clk_in 1k
Xbuf0 clk_in vss vss vlogic vlogic clk_b sky130_fd_sc_hd__inv_1
Xbuf1 clk_b vss vss vlogic vlogic clk sky130_fd_sc_hd__inv_2

* the first decision is held low by -50 mV, so every trial starts from the same latch state
* the second decision takes the trial difference set by alter
Vtrial trial 0 dc 0
Vgate gate 0 pwl(0 0 0.7u 0 0.71u 1)
Bdiff diff 0 v = v(gate)*v(trial) - (1 - v(gate))*0.05
Binp inp_source 0 v = 0.8 + v(diff)/2
Binn inn_source 0 v = 0.8 - v(diff)/2

* node y source resistance and the capacitance of its fast-path units
Rinp inp_source inp 11k
Rinn inn_source inn 11k
Cyp inp 0 0.3p
Cyn inn 0 0.3p

Xdut vdd vss clk inp inn q qb comparator
Xff clk q vlogic vss vss vlogic vlogic ff_q sky130_fd_sc_hd__dfrtn_1

* steps of 62.5 uV at 0.8 v are far inside the default reltol of 1e-3, so tighten it
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 noinit

.control
set num_threads=1
save v(q) v(vdd)

* trip point, the difference at which q turns high
* eleven halvings of +-64 mV leave a 62.5 uV interval
let low = -64m
let high = 64m
repeat 11
  let middle = (low + high)/2
  alter vtrial dc = $&middle
  tran 20n 1.45u
  let half = mean(v(vdd))/2
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  destroy
end

let cmp_offset_mv = (low + high)/2*1e3
let cmp_offset_abs_mv = abs(cmp_offset_mv)
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_offset_abs_mv = $&cmp_offset_abs_mv"
.endc
.end
