start-up of the two integrators from a supply ramp and from outputs at 0 V
.include ../cells/resonator.spice
.include ../cells/giabandpassfir.spice
.param supply={vdd} steady=0 running=0 ramp=5u release=16u period=1u tone=251302 amplitude=0.1504 phase=0
.param bit0=0 bit1=1 bit2=1 bit3=0 bit4=1 bit5=0 bit6=1 bit7=0
.include fixtures/sources.cir
XDUT vdd 0 vrefp vrefn ibias inp inn clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 dout giabandpassfir

.control
save v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.xres.x2p) v(xdut.xcore.xres.x2n) v(xdut.xcore.vcm)

* supply ramp with bias and references already on
tran 5n 15.9u
meas tran x1p find v(xdut.xcore.x1p) at=15.9u
meas tran x1n find v(xdut.xcore.x1n) at=15.9u
meas tran x2p find v(xdut.xcore.xres.x2p) at=15.9u
meas tran x2n find v(xdut.xcore.xres.x2n) at=15.9u
meas tran vcm find v(xdut.xcore.vcm) at=15.9u
let error1 = abs((x1p + x1n) / 2 - vcm)
let error2 = abs((x2p + x2n) / 2 - vcm)
echo "cm_error_v = $&error1"
echo "cm_error_v = $&error2"

* supply up, every node including both integrator outputs starting at 0 V
alterparam steady=1
reset
tran 5n 15.9u uic
meas tran x1p find v(xdut.xcore.x1p) at=15.9u
meas tran x1n find v(xdut.xcore.x1n) at=15.9u
meas tran x2p find v(xdut.xcore.xres.x2p) at=15.9u
meas tran x2n find v(xdut.xcore.xres.x2n) at=15.9u
meas tran vcm find v(xdut.xcore.vcm) at=15.9u
let error1 = abs((x1p + x1n) / 2 - vcm)
let error2 = abs((x2p + x2n) / 2 - vcm)
echo "cm_error_v = $&error1"
echo "cm_error_v = $&error2"
.endc
.end
