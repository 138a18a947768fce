strongarm comparator testbench

Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vss vss 0 0

* clock through a kit buffer
Vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
Rclk clk_source clk_in 1k
Xbuf0 clk_in vss vss vlogic vlogic clk_b sky130_fd_sc_hd__inv_1
Xbuf1 clk_b vss vss vlogic vlogic clk sky130_fd_sc_hd__inv_2

* input common mode and difference
* cycles 1 to 12 alternate at +-1 mv and step the common mode 0.8, 0.7, 0.9 v
* from cycle 13 a ramp of 0.5 mv per cycle finds the trip point
Vcommon common 0 pwl(0 0.8 4.75u 0.8 4.751u 0.7 8.75u 0.7 8.751u 0.9 12.75u 0.9 12.751u 0.8)
Vdiff diff 0 pwl(0 1m 1.75u 1m 1.751u -1m 2.75u -1m 2.751u 1m 3.75u 1m 3.751u -1m
+ 4.75u -1m 4.751u 1m 5.75u 1m 5.751u -1m 6.75u -1m 6.751u 1m 7.75u 1m 7.751u -1m
+ 8.75u -1m 8.751u 1m 9.75u 1m 9.751u -1m 10.75u -1m 10.751u 1m 11.75u 1m 11.751u -1m
+ 12.75u -1m 12.751u -16m 76.75u 16m)
Binp inp_source 0 v = v(common) + v(diff)/2
Binn inn_source 0 v = v(common) - v(diff)/2
Rinp inp_source inp 11k
Rinn inn_source inn 11k
* node y also carries the poly-to-substrate capacitance of its sixteen fc units, about 0.3 pf a side
Cyp inp 0 0.3p
Cyn inn 0 0.3p

Xdut vdd vss clk inp inn q qb comparator

* tap register input
Xff clk q vlogic vss vss vlogic vlogic ff_q sky130_fd_sc_hd__dfrtn_1

* a 1 mv input is inside the default reltol of 1e-3 at 0.8 v, so tighten it
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 10n 77u

.control
set num_threads=1
run
let half = mean(v(vdd))/2

* decisions of cycles 1 to 12, odd cycles expect q high
let cmp_errors = 0
let n = 1
repeat 12
  let t_sample = n*1u + 400n
  meas tran q_sample find v(q) at=$&t_sample
  let expect_high = n - 2*floor(n/2)
  if (q_sample > half) ne (expect_high > 0.5)
    let cmp_errors = cmp_errors + 1
  end
  let n = n + 1
end

* delay from clock to q, q toggles in every cycle from 2 to 12
let cmp_delay = 0
let n = 2
repeat 11
  let t_start = n*1u - 100n
  meas tran q_delay trig v(clk) val=$&half rise=1 td=$&t_start targ v(q) val=$&half cross=1 td=$&t_start
  if q_delay > cmp_delay
    let cmp_delay = q_delay
  end
  let n = n + 1
end

* trip point on the ramp
meas tran t_trip when v(q)=$&half rise=1 td=13.2u
meas tran trip_diff find v(diff) at=$&t_trip

meas tran idd_amps avg i(Vdd) from=2u to=12u

* kickback seen at the comparator side of the 11 kohm source
let kick = v(inp_source) - v(inp)
meas tran kick_low min kick from=1.8u to=4.7u
meas tran kick_high max kick from=1.8u to=4.7u

let cmp_delay_ns = cmp_delay*1e9
let cmp_offset_mv = trip_diff*1e3 - 0.25
let cmp_idd_ua = -idd_amps*1e6
let cmp_kickback_mv = max(abs(kick_low), abs(kick_high))*1e3
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_errors = $&cmp_errors"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_idd_ua = $&cmp_idd_ua"
echo "cmp_kickback_mv = $&cmp_kickback_mv"
.endc
.end
