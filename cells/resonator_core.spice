* resonator_core: the resonator's passive core, the leaf that is drawn
* (scripts/draw_resonator_core.py). The four trim banks, r2 and rfb as t-networks and
* the rfb crossing. The otas, rz and the reset switches stay in the resonator parent,
* so rz can be tuned without a new drawing.
* Each bank's a side (bottom plate, met3) is driven by its ota output through rz; its
* b side (top plate and switches) is the virtual ground. capbank comes from
* cells/capbank.spice.

.subckt resonator_core VSS VGP VGN Z1P Z1N X1P X1N VG2P VG2N Z2P Z2N X2P X2N
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8

* first integrator's banks
XC1P VSS Z1P VGP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank
XC1N VSS Z1N VGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank

* r2 as a t-network, 39.8 kohm differential transresistance, r2*c2 = 1/w0 with 16 pF
* The bridge's +1422 ppm/K against the arms' +514 gives the cross term a negative
* coefficient. The resistors alone cancel near k = ra/rs = 1.2, and k sits at 1.37
* to take out the otas' own drift in place as well.
XR2AP X1P J2P VSS sky130_fd_pr__res_high_po w=0.69 l=16.35 ; 8.2 kohm arm, one drawn segment
XR2AN X1N J2N VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2BP J2P VG2P VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2BN J2N VG2N VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2S J2P J2N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24.95 ; 6.0 kohm bridge, k = 1.37 centred on the drift of f0 in place

* second integrator's banks
XC2P VSS Z2P VG2P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank
XC2N VSS Z2N VG2N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 capbank

* feedback, crossed so the two integrators ring
* rfb, the same t-network, rfb*c1 = 1/w0
XRFBAP X2P JFP VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBAN X2N JFN VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBBP JFP VGN VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBBN JFN VGP VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XRFBS JFP JFN VSS sky130_fd_pr__res_generic_nd w=0.5 l=24.95
.ends
