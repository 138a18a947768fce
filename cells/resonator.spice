.subckt resonator VDD VSS RST_N VGP VGN X1P X1N VCM IB1 IB2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8

* first integrator
* Rz is a poly part in series with a metal part. The input pair's gm falls about as
* 1/T, so the OTA lag rises with temperature, and the metal's +3200 ppm/K makes the
* lead follow it. At 0.2 um the metal also moves more than the networks over the
* passive corners, which follows the MIM Miller capacitors. Q stays positive (lossy)
* everywhere, so a held bitstream below the usable range cannot grow into a tone.
XOTA1 VDD VSS VGP VGN X1P X1N VCM IB1 ota
XRZ1P X1N M1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.19 ; 140 ohm
XRZ1N X1P M1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.19
RZ1P M1P Z1P sky130_fd_pr__res_generic_m1 w=0.2 l=287 ; 221 ohm met1
RZ1N M1N Z1N sky130_fd_pr__res_generic_m1 w=0.2 l=287
XC1P VSS Z1P VGP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank
XC1N VSS Z1N VGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank

* second integrator
* r2 as a t-network, 39.8 kohm differential transresistance, r2*c2 = 1/w0 with 16 pF
* The bridge's +1422 ppm/K against the arms' +514 gives the cross term a negative
* coefficient. The resistors alone cancel near k = ra/rs = 1.2, and k sits at 1.37
* to take out the otas' own drift in place as well.
XR2AP X1P J2P VSS sky130_fd_pr__res_high_po w=0.69 l=16.35 ; 8.2 kohm arm
XR2AN X1N J2N VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2BP J2P VG2P VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2BN J2N VG2N VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2S J2P J2N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24.95 ; 6.0 kohm bridge, k = 1.37 centred on the drift of f0 in place
XOTA2 VDD VSS VG2P VG2N X2P X2N VCM IB2 ota
* rz likewise, poly and metal in the same ratio as ota1's
XRZ2P X2N M2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.63 ; 108 ohm
XRZ2N X2P M2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.63
RZ2P M2P Z2P sky130_fd_pr__res_generic_m1 w=0.2 l=220 ; 169 ohm met1
RZ2N M2N Z2N sky130_fd_pr__res_generic_m1 w=0.2 l=220
XC2P VSS Z2P VG2P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank
XC2N VSS Z2N VG2N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank

* feedback, crossed so the two integrators ring
* rfb, the same t-network, rfb*c1 = 1/w0
XRFBAP X2P JFP VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBAN X2N JFN VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBBP JFP VGN VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBBN JFN VGP VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBS JFP JFN VSS sky130_fd_pr__res_generic_nd w=0.5 l=24.95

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
