.subckt dac_array DP0 DP1 DP2 DP3 DN0 DN1 DN2 DN3 VGP VGN YP YN VSS

* every unit is a dac_unit of four res_high_po segments

* fir taps, weights +1 -1 +1 -1 by the crossing of the ends
XUF0P DP0 VGN VSS dac_unit
XUF0N DN0 VGP VSS dac_unit
XUF1P DP1 VGP VSS dac_unit
XUF1N DN1 VGN VSS dac_unit
XUF2P DP2 VGN VSS dac_unit
XUF2N DN2 VGP VSS dac_unit
XUF3P DP3 VGP VSS dac_unit
XUF3N DN3 VGN VSS dac_unit

* fast path tap 0, seven units
XUC0P0 DP0 YP VSS dac_unit
XUC0P1 DP0 YP VSS dac_unit
XUC0P2 DP0 YP VSS dac_unit
XUC0P3 DP0 YP VSS dac_unit
XUC0P4 DP0 YP VSS dac_unit
XUC0P5 DP0 YP VSS dac_unit
XUC0P6 DP0 YP VSS dac_unit
XUC0N0 DN0 YN VSS dac_unit
XUC0N1 DN0 YN VSS dac_unit
XUC0N2 DN0 YN VSS dac_unit
XUC0N3 DN0 YN VSS dac_unit
XUC0N4 DN0 YN VSS dac_unit
XUC0N5 DN0 YN VSS dac_unit
XUC0N6 DN0 YN VSS dac_unit

* fast path tap 1, five units, crossed
XUC1P0 DP1 YN VSS dac_unit
XUC1P1 DP1 YN VSS dac_unit
XUC1P2 DP1 YN VSS dac_unit
XUC1P3 DP1 YN VSS dac_unit
XUC1P4 DP1 YN VSS dac_unit
XUC1N0 DN1 YP VSS dac_unit
XUC1N1 DN1 YP VSS dac_unit
XUC1N2 DN1 YP VSS dac_unit
XUC1N3 DN1 YP VSS dac_unit
XUC1N4 DN1 YP VSS dac_unit

* fast path tap 2, three units
XUC2P0 DP2 YP VSS dac_unit
XUC2P1 DP2 YP VSS dac_unit
XUC2P2 DP2 YP VSS dac_unit
XUC2N0 DN2 YN VSS dac_unit
XUC2N1 DN2 YN VSS dac_unit
XUC2N2 DN2 YN VSS dac_unit

* fast path tap 3, one unit, crossed
XUC3P0 DP3 YN VSS dac_unit
XUC3N0 DN3 YP VSS dac_unit

* dummies tied to vss, two columns at each end of the unit row and a row of short segments above and below
XRD0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=161.3 m=4
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=4 m=328
.ends

* 306 kohm at tt and 27 c, with l=161.3 and not 648.6/4 because every segment adds a contact head
.subckt dac_unit A B VSS
XR0 A S1 VSS sky130_fd_pr__res_high_po w=0.69 l=161.3
XR1 S1 S2 VSS sky130_fd_pr__res_high_po w=0.69 l=161.3
XR2 S2 S3 VSS sky130_fd_pr__res_high_po w=0.69 l=161.3
XR3 S3 B VSS sky130_fd_pr__res_high_po w=0.69 l=161.3
.ends
