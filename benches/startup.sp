start-up of the two integrators from a supply ramp and from every node at 0 V
.include ../cells/resonator.spice
.include ../cells/giabandpassfir.spice
.param supply={vdd} period=1u
.include fixtures/edge_steps.cir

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
* -6 dbfs tone, so that the loop converts once reset is released
VINP sinp 0 SIN(0.8 0.075 251.302k)
VINN sinn 0 SIN(0.8 -0.075 251.302k)
RINPA sinp inpa 1k
RINNA sinn inna 1k
RINPB sinp inpb 1k
RINNB sinn innb 1k
VCLK sclk 0 PULSE(0 {supply} 1u 200p 200p 499.8n 1u)
RCLK sclk clk 50
VRST srst 0 PWL(0 0 16u 0 16.002u {supply})
RRST srst rst_n 1k
VHI shi 0 {supply}
RHI shi hi 1k

* trim code 178, the typical one
XA vdda 0 vrefp vrefn ibiasa inpa inna clk rst_n 0 hi 0 0 hi hi 0 hi 0 douta giabandpassfir
XB vddb 0 vrefp vrefn ibiasb inpb innb clk rst_n 0 hi 0 0 hi hi 0 hi 0 doutb giabandpassfir
CDA douta 0 20f
CDB doutb 0 20f

.control
save v(xa.xcore.x1p) v(xa.xcore.x1n) v(xa.xcore.xres.x2p) v(xa.xcore.xres.x2n) v(xa.xcore.vcm)
+ v(xb.xcore.x1p) v(xb.xcore.x1n) v(xb.xcore.xres.x2p) v(xb.xcore.xres.x2n) v(xb.xcore.vcm) v(rst_n)
+ v(douta) v(xa.xcore.tap0) v(xa.xcore.tap1) v(xa.xcore.tap2) v(xa.xcore.tap3)
+ v(xa.xcore.tapb0) v(xa.xcore.tapb1) v(xa.xcore.tapb2) v(xa.xcore.tapb3)
+ v(doutb) v(xb.xcore.tap0) v(xb.xcore.tap1) v(xb.xcore.tap2) v(xb.xcore.tap3)
+ v(xb.xcore.tapb0) v(xb.xcore.tapb1) v(xb.xcore.tapb2) v(xb.xcore.tapb3)
tran 5n 30u 0 50n uic

* the register of each copy, for benches/startup_register.py
wrdata register_a.txt v(douta) v(xa.xcore.tap0) v(xa.xcore.tap1) v(xa.xcore.tap2) v(xa.xcore.tap3)
+ v(xa.xcore.tapb0) v(xa.xcore.tapb1) v(xa.xcore.tapb2) v(xa.xcore.tapb3)
wrdata register_b.txt v(doutb) v(xb.xcore.tap0) v(xb.xcore.tap1) v(xb.xcore.tap2) v(xb.xcore.tap3)
+ v(xb.xcore.tapb0) v(xb.xcore.tapb1) v(xb.xcore.tapb2) v(xb.xcore.tapb3)

* reset is released at 16 us; each ota's output common mode is read after it
let cm1a = (v(xa.xcore.x1p) + v(xa.xcore.x1n)) / 2 - v(xa.xcore.vcm)
let cm2a = (v(xa.xcore.xres.x2p) + v(xa.xcore.xres.x2n)) / 2 - v(xa.xcore.vcm)
let cm1b = (v(xb.xcore.x1p) + v(xb.xcore.x1n)) / 2 - v(xb.xcore.vcm)
let cm2b = (v(xb.xcore.xres.x2p) + v(xb.xcore.xres.x2n)) / 2 - v(xb.xcore.vcm)
let dm1a = v(xa.xcore.x1p) - v(xa.xcore.x1n)
let dm2a = v(xa.xcore.xres.x2p) - v(xa.xcore.xres.x2n)
let dm1b = v(xb.xcore.x1p) - v(xb.xcore.x1n)
let dm2b = v(xb.xcore.xres.x2p) - v(xb.xcore.xres.x2n)
foreach at 16.5u 20u 30u
  foreach node cm1a cm2a cm1b cm2b
    meas tran error find $node at=$at
    let error = abs(error)
    echo "cm_error_v = $&error"
  end
  foreach node dm1a dm2a dm1b dm2b
    meas tran diff find $node at=$at
    echo "diff_out_v = $&diff"
  end
end
.endc
.end
