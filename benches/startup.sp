start-up of the two integrators from a supply ramp and from every node at 0 V
.include ../cells/resonator.spice
.include ../cells/giabandpassfir.spice
.param supply={vdd}

* a: supply ramp with bias and references already on
* b: supply on from the start, every node of the circuit starting at 0 V
VRAMP vramp 0 PWL(0 0 5u {supply})
RRAMP vramp vdda 0.5
VON von 0 {supply}
RON von vddb 0.5

VREFP refp 0 0.95
RREFP refp vrefp 100
VREFN refn 0 0.65
RREFN refn vrefn 100
IBIASA 0 ibiasa 10u
IBIASB 0 ibiasb 10u
VIN vin 0 0.8
RINPA vin inpa 1k
RINNA vin inna 1k
RINPB vin inpb 1k
RINNB vin innb 1k
VCLK sclk 0 PULSE(0 {supply} 1u 200p 200p 499.8n 1u)
RCLK sclk clk 50
VRST srst 0 PWL(0 0 16u 0 16.002u {supply})
RRST srst rst_n 1k
VHI shi 0 {supply}
RHI shi hi 1k

* trim code 117, the typical one
XA vdda 0 vrefp vrefn ibiasa inpa inna clk rst_n hi 0 hi 0 hi hi hi 0 douta giabandpassfir
XB vddb 0 vrefp vrefn ibiasb inpb innb clk rst_n hi 0 hi 0 hi hi hi 0 doutb giabandpassfir
CDA douta 0 20f
CDB doutb 0 20f

.control
save v(xa.xcore.x1p) v(xa.xcore.x1n) v(xa.xcore.xres.x2p) v(xa.xcore.xres.x2n) v(xa.xcore.vcm)
+ v(xb.xcore.x1p) v(xb.xcore.x1n) v(xb.xcore.xres.x2p) v(xb.xcore.xres.x2n) v(xb.xcore.vcm)
tran 5n 15.9u 0 50n uic
meas tran ax1p find v(xa.xcore.x1p) at=15.9u
meas tran ax1n find v(xa.xcore.x1n) at=15.9u
meas tran ax2p find v(xa.xcore.xres.x2p) at=15.9u
meas tran ax2n find v(xa.xcore.xres.x2n) at=15.9u
meas tran avcm find v(xa.xcore.vcm) at=15.9u
meas tran bx1p find v(xb.xcore.x1p) at=15.9u
meas tran bx1n find v(xb.xcore.x1n) at=15.9u
meas tran bx2p find v(xb.xcore.xres.x2p) at=15.9u
meas tran bx2n find v(xb.xcore.xres.x2n) at=15.9u
meas tran bvcm find v(xb.xcore.vcm) at=15.9u
let error1 = abs((ax1p + ax1n) / 2 - avcm)
let error2 = abs((ax2p + ax2n) / 2 - avcm)
let error3 = abs((bx1p + bx1n) / 2 - bvcm)
let error4 = abs((bx2p + bx2n) / 2 - bvcm)
echo "cm_error_v = $&error1"
echo "cm_error_v = $&error2"
echo "cm_error_v = $&error3"
echo "cm_error_v = $&error4"
.endc
.end
