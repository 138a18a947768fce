.subckt dac_array DP0 DP1 DP2 DP3 DN0 DN1 DN2 DN3 VGP VGN YP YN VSS

* every unit is res_high_po w=0.69 l=648.6, 306 kohm at 27 c; w=0.69 keeps the unit sigma near 0.1%

* fir taps, weights +1 -1 +1 -1 by the crossing of the ends
XRF0P DP0 VGN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF0N DN0 VGP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF1P DP1 VGP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF1N DN1 VGN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF2P DP2 VGN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF2N DN2 VGP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF3P DP3 VGP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRF3N DN3 VGN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6

* fast path tap 0, seven units
XRC0P0 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0P1 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0P2 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0P3 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0P4 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0P5 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0P6 DP0 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N0 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N1 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N2 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N3 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N4 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N5 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC0N6 DN0 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6

* fast path tap 1, five units, crossed
XRC1P0 DP1 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1P1 DP1 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1P2 DP1 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1P3 DP1 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1P4 DP1 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1N0 DN1 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1N1 DN1 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1N2 DN1 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1N3 DN1 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC1N4 DN1 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6

* fast path tap 2, three units
XRC2P0 DP2 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC2P1 DP2 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC2P2 DP2 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC2N0 DN2 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC2N1 DN2 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC2N2 DN2 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6

* fast path tap 3, one unit, crossed
XRC3P0 DP3 YN VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRC3N0 DN3 YP VSS sky130_fd_pr__res_high_po w=0.69 l=648.6

* dummies at the array edges
XRD0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD5 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD6 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
XRD7 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=648.6
.ends
