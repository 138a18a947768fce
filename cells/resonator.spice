.subckt resonator VDD VSS RST_N VGP VGN X1P X1N VCM IB1 IB2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7

* first integrator
XOTA1 VDD VSS VGP VGN X1P X1N VCM IB1 ota
XRZ1P X1N Z1P VSS sky130_fd_pr__res_high_po w=2.85 l=1.24 ; 285 ohm, cancels the ota1 excess phase less the lead of the rest of the loop
XRZ1N X1P Z1N VSS sky130_fd_pr__res_high_po w=2.85 l=1.24
XC1P VSS Z1P VGP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 capbank
XC1N VSS Z1N VGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 capbank

* second integrator
* r2*c2 = 1/w0 with 16 pF. each resistor is a series pair, 39.8 kohm at 27 c, so that f0 holds
* after the static trim: the res_xhigh_po part (26%) cancels the +514 ppm/K of res_high_po by its
* body tc1 of -1.47e-3, which leaves +0.2% at 0 c and at 70 c. note that ngspice drops that tc1
* in the kit's combined models (a behavioural body with its tc on the .model card), so the
* sign-off benches see the pair drift as its res_high_po part alone. the pair was sized in the
* kit's libs.tech/ngspice models, which apply it. res_xhigh_po sits on the driven end
XR2PX X1P R2P VSS sky130_fd_pr__res_xhigh_po w=2.85 l=14.45 ; 10.3 kohm, w=2.85 for 0.5% mismatch
XR2PH R2P VG2P VSS sky130_fd_pr__res_high_po w=0.69 l=61.33 ; 29.5 kohm
XR2NX X1N R2N VSS sky130_fd_pr__res_xhigh_po w=2.85 l=14.45
XR2NH R2N VG2N VSS sky130_fd_pr__res_high_po w=0.69 l=61.33
XOTA2 VDD VSS VG2P VG2N X2P X2N VCM IB2 ota
XRZ2P X2N Z2P VSS sky130_fd_pr__res_high_po w=2.85 l=0.58 ; 210 ohm, likewise for ota2
XRZ2N X2P Z2N VSS sky130_fd_pr__res_high_po w=2.85 l=0.58
XC2P VSS Z2P VG2P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 capbank
XC2N VSS Z2N VG2N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 capbank

* feedback, crossed so the two integrators ring
* rfb*c1 = 1/w0, the same pair as r2
XRFBPX X2P RFBP VSS sky130_fd_pr__res_xhigh_po w=2.85 l=14.45
XRFBPH RFBP VGN VSS sky130_fd_pr__res_high_po w=0.69 l=61.33
XRFBNX X2N RFBN VSS sky130_fd_pr__res_xhigh_po w=2.85 l=14.45
XRFBNH RFBN VGP VSS sky130_fd_pr__res_high_po w=0.69 l=61.33

* reset
* without it both integrators can start with their outputs at vss and hold each other's
* input pair off for over 100 us at ss 0 c. the switches short each integrating capacitor,
* so both otas settle in unity gain with their outputs and virtual grounds at vcm through
* the cmfb. switches from the virtual grounds to vcm as well were tried, and pulled vcm
* 120 mV high at ff because the cmfb then sensed its own reference.
XRSTINV RST_N VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_2
XS1 X1P RST VGN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 X1N RST VGP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 X2P RST VG2N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 X2N RST VG2P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
CWG2P VG2P VSS 30f
CWG2N VG2N VSS 30f
CWX2P X2P VSS 40f
CWX2N X2N VSS 40f
.ends
