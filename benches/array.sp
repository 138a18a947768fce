dac unit array tap weight testbench

* references through their source resistance
Vrefp refp_source 0 0.95
Rrefp refp_source vrefp 100
Vrefn refn_source 0 0.65
Rrefn refn_source vrefn 100

* virtual grounds and comparator inputs held at vcm
Vvgp vgp 0 0.8
Vvgn vgn 0 0.8
Vyp yp 0 0.8
Vyn yn 0 0.8

* tap states, +1 puts the p end at vrefp and the n end at vrefn
.param t0=1 t1=1 t2=1 t3=1

* driver switches, 700 ohm for each unit on the end (8, 6, 4, 2 units)
.param on=700 off=1e12
Rp0p dp0 vrefp {t0 > 0 ? on/8 : off}
Rp0n dp0 vrefn {t0 > 0 ? off : on/8}
Rn0p dn0 vrefp {t0 > 0 ? off : on/8}
Rn0n dn0 vrefn {t0 > 0 ? on/8 : off}
Rp1p dp1 vrefp {t1 > 0 ? on/6 : off}
Rp1n dp1 vrefn {t1 > 0 ? off : on/6}
Rn1p dn1 vrefp {t1 > 0 ? off : on/6}
Rn1n dn1 vrefn {t1 > 0 ? on/6 : off}
Rp2p dp2 vrefp {t2 > 0 ? on/4 : off}
Rp2n dp2 vrefn {t2 > 0 ? off : on/4}
Rn2p dn2 vrefp {t2 > 0 ? off : on/4}
Rn2n dn2 vrefn {t2 > 0 ? on/4 : off}
Rp3p dp3 vrefp {t3 > 0 ? on/2 : off}
Rp3n dp3 vrefn {t3 > 0 ? off : on/2}
Rn3p dn3 vrefp {t3 > 0 ? off : on/2}
Rn3n dn3 vrefn {t3 > 0 ? on/2 : off}

Xdut dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vgp vgn yp yn 0 dac_array

.control
set num_threads=1

* fir taps read vgn minus vgp and fast-path taps yp minus yn, which gives the design signs
op
let fir_all = i(vvgn) - i(vvgp)
let fast_all = i(vyp) - i(vyn)
set fir_base = "$&fir_all"
set fast_base = "$&fast_all"

* mean unit resistance from the reference currents, 20 units on each reference
* every end on one reference sits at the same voltage because the switches scale with their units
let unit_all = 20*(v(dp0) - v(dn0))/(i(vrefn) - i(vrefp))
set unit_mean = "$&unit_all"

* each tap flipped alone; half the change is its share
alterparam t0=-1
reset
op
let fir_share = ($fir_base - i(vvgn) + i(vvgp))/2
let fast_share = ($fast_base - i(vyp) + i(vyn))/2
set fir0 = "$&fir_share"
set fast0 = "$&fast_share"
alterparam t0=1

alterparam t1=-1
reset
op
let fir_share = ($fir_base - i(vvgn) + i(vvgp))/2
let fast_share = ($fast_base - i(vyp) + i(vyn))/2
set fir1 = "$&fir_share"
set fast1 = "$&fast_share"
alterparam t1=1

alterparam t2=-1
reset
op
let fir_share = ($fir_base - i(vvgn) + i(vvgp))/2
let fast_share = ($fast_base - i(vyp) + i(vyn))/2
set fir2 = "$&fir_share"
set fast2 = "$&fast_share"
alterparam t2=1

alterparam t3=-1
reset
op
let fir_share = ($fir_base - i(vvgn) + i(vvgp))/2
let fast_share = ($fast_base - i(vyp) + i(vyn))/2
set fir3 = "$&fir_share"
set fast3 = "$&fast_share"

* normalisation: one unit is a pair of resistors, one on each end, as in a fir tap
* its current is the sum of the eight tap magnitudes over 20 pairs (4 fir, 7 + 5 + 3 + 1 fast path),
* the mean of all 40 resistors, so a shift common to the array cancels
let pair = (abs($fir0) + abs($fir1) + abs($fir2) + abs($fir3) + abs($fast0) + abs($fast1) + abs($fast2) + abs($fast3))/20
let weight_fir0 = $fir0/pair
let weight_fir1 = $fir1/pair
let weight_fir2 = $fir2/pair
let weight_fir3 = $fir3/pair
let weight_fast0 = $fast0/pair
let weight_fast1 = $fast1/pair
let weight_fast2 = $fast2/pair
let weight_fast3 = $fast3/pair

let error_fir = max(max(abs(weight_fir0 - 1), abs(weight_fir1 + 1)), max(abs(weight_fir2 - 1), abs(weight_fir3 + 1)))
let error_fast = max(max(abs(weight_fast0/7 - 1), abs(weight_fast1/5 + 1)), max(abs(weight_fast2/3 - 1), abs(weight_fast3 + 1)))
let tap_error_pct = 100*max(error_fir, error_fast)
let unit_kohm = $unit_mean/1e3

print weight_fir0
print weight_fir1
print weight_fir2
print weight_fir3
print weight_fast0
print weight_fast1
print weight_fast2
print weight_fast3
print unit_kohm
print tap_error_pct
.endc

.end
