resistor drift from 27 c to 0 c and 70 c, resonator pairs and the single res_high_po resistors beside them

* 0.1 V across each resistor at the 0.8 V common mode of the circuit, body at vss
VA a 0 0.85
VB b 0 0.75

* r2 and rfb pairs, as in the resonator cell
VR2 a r2a 0
XR2X r2a r2m 0 sky130_fd_pr__res_xhigh_po w=2.85 l=14.45
XR2H r2m b 0 sky130_fd_pr__res_high_po w=0.69 l=61.33
VRFB a rfba 0
XRFBX rfba rfbm 0 sky130_fd_pr__res_xhigh_po w=2.85 l=14.45
XRFBH rfbm b 0 sky130_fd_pr__res_high_po w=0.69 l=61.33

* rz of each integrator and rx, res_high_po alone
VRZ1 a rz1 0
XRZ1 rz1 b 0 sky130_fd_pr__res_high_po w=2.85 l=1.24
VRZ2 a rz2 0
XRZ2 rz2 b 0 sky130_fd_pr__res_high_po w=2.85 l=0.58
VRX a rx 0
XRX rx b 0 sky130_fd_pr__res_high_po w=0.69 l=58.3

.control
dc temp 0 70 1

let r2 = 0.1 / i(vr2)
let rfb = 0.1 / i(vrfb)
let rz1 = 0.1 / i(vrz1)
let rz2 = 0.1 / i(vrz2)
let rx = 0.1 / i(vrx)
let r2_kohm = r2[27] / 1e3
let rfb_kohm = rfb[27] / 1e3
echo "r2_kohm = $&r2_kohm"
echo "rfb_kohm = $&rfb_kohm"

* signed drift of each resistor from its value at 27 c
let d = 100 * (r2 / r2[27] - 1)
let r2_drift_0c_pct = d[0]
let r2_drift_70c_pct = d[70]
let d = 100 * (rfb / rfb[27] - 1)
let rfb_drift_0c_pct = d[0]
let rfb_drift_70c_pct = d[70]
let d = 100 * (rz1 / rz1[27] - 1)
let rz1_drift_0c_pct = d[0]
let rz1_drift_70c_pct = d[70]
let d = 100 * (rz2 / rz2[27] - 1)
let rz2_drift_0c_pct = d[0]
let rz2_drift_70c_pct = d[70]
let d = 100 * (rx / rx[27] - 1)
let rx_drift_0c_pct = d[0]
let rx_drift_70c_pct = d[70]
echo "r2_drift_0c_pct = $&r2_drift_0c_pct"
echo "r2_drift_70c_pct = $&r2_drift_70c_pct"
echo "rfb_drift_0c_pct = $&rfb_drift_0c_pct"
echo "rfb_drift_70c_pct = $&rfb_drift_70c_pct"
echo "rz1_drift_0c_pct = $&rz1_drift_0c_pct"
echo "rz1_drift_70c_pct = $&rz1_drift_70c_pct"
echo "rz2_drift_0c_pct = $&rz2_drift_0c_pct"
echo "rz2_drift_70c_pct = $&rz2_drift_70c_pct"
echo "rx_drift_0c_pct = $&rx_drift_0c_pct"
echo "rx_drift_70c_pct = $&rx_drift_70c_pct"

* main path against the fast path at y goes as rfb/rx
let g = (rfb / rx) / (rfb[27] / rx[27])
let main_gain_0c_pct = 100 * (g[0] - 1)
let main_gain_70c_pct = 100 * (g[70] - 1)
echo "main_gain_0c_pct = $&main_gain_0c_pct"
echo "main_gain_70c_pct = $&main_gain_70c_pct"

* drift of either pair at either end, judged
let worst = abs(r2_drift_0c_pct)
echo "pair_drift_pct = $&worst"
let worst = abs(r2_drift_70c_pct)
echo "pair_drift_pct = $&worst"
let worst = abs(rfb_drift_0c_pct)
echo "pair_drift_pct = $&worst"
let worst = abs(rfb_drift_70c_pct)
echo "pair_drift_pct = $&worst"
.endc
.end
