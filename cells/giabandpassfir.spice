.subckt giabandpassfir VDD VSS VREFP VREFN IBIAS INP INN CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 DOUT
XCORE VDD VSS VREFP VREFN IBIAS INP INN CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 Q Q DOUT giabandpassfir_core
.ends

* the loop is closed above, so that a bench can drive D on its own
.subckt giabandpassfir_core VDD VSS VREFP VREFN IBIAS INP INN CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 D Q DOUT

XBIAS VDD VSS IBIAS VREFP VREFN VCM IB1 IB2 bias

XRES VDD VSS RST_N VGP VGN X1P X1N VCM IB1 IB2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 resonator
XFRONT INP INN VGP VGN X1P X1N YP YN VSS front_resistors

XCMP VDD VSS CLK YP YN Q QB comparator

XTAPS VDD VSS CLK D RST_N DOUT TAP0 TAP1 TAP2 TAP3 TAPB0 TAPB1 TAPB2 TAPB3 taps

* drivers, sized by the units on each end (one fir unit plus 7, 5, 3, 1 fast-path units)
XDRV0P VDD VSS VREFP VREFN TAP0 DP0 tap_driver units=8
XDRV0N VDD VSS VREFP VREFN TAPB0 DN0 tap_driver units=8
XDRV1P VDD VSS VREFP VREFN TAP1 DP1 tap_driver units=6
XDRV1N VDD VSS VREFP VREFN TAPB1 DN1 tap_driver units=6
XDRV2P VDD VSS VREFP VREFN TAP2 DP2 tap_driver units=4
XDRV2N VDD VSS VREFP VREFN TAPB2 DN2 tap_driver units=4
XDRV3P VDD VSS VREFP VREFN TAP3 DP3 tap_driver units=2
XDRV3N VDD VSS VREFP VREFN TAPB3 DN3 tap_driver units=2

XDAC DP0 DP1 DP2 DP3 DN0 DN1 DN2 DN3 VGP VGN YP YN VSS dac_array

* wire loads of the schematic nets
* the array's own tracks are extracted with it; these are the routes to the otas,
* the comparator and the drivers
CWGP VGP VSS 30f
CWGN VGN VSS 30f
CWXP X1P VSS 40f
CWXN X1N VSS 40f
CWYP YP VSS 15f
CWYN YN VSS 15f
CWQ Q VSS 5f
CWDP0 DP0 VSS 10f
CWDN0 DN0 VSS 10f
CWDP1 DP1 VSS 10f
CWDN1 DN1 VSS 10f
CWDP2 DP2 VSS 10f
CWDN2 DN2 VSS 10f
CWDP3 DP3 VSS 10f
CWDN3 DN3 VSS 10f
CWT0 TAP0 VSS 10f
CWT1 TAP1 VSS 10f
CWT2 TAP2 VSS 10f
CWT3 TAP3 VSS 10f
CWB0 TAPB0 VSS 10f
CWB1 TAPB1 VSS 10f
CWB2 TAPB2 VSS 10f
CWB3 TAPB3 VSS 10f
CWCM VCM VSS 50f
.ends

* rin and rx, apart so that the offset bench holds the same devices
.subckt front_resistors INP INN VGP VGN X1P X1N YP YN VSS

* input resistors, rdac/sinc(1/4) so the nrz attenuation at fs/4 is matched
XRINP INP VGP VSS sky130_fd_pr__res_high_po w=0.69 l=179.4 ; 85 kohm
XRINN INN VGN VSS sky130_fd_pr__res_high_po w=0.69 l=179.4

* resonator to comparator input, crossed for y = -k0*x1 with k0 < 0
XRXP X1N YP VSS sky130_fd_pr__res_high_po w=0.69 l=58.3 ; 28 kohm, fc unit = rx/0.092
XRXN X1P YN VSS sky130_fd_pr__res_high_po w=0.69 l=58.3
.ends
