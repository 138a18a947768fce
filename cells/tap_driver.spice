.subckt tap_driver VDD VSS VREFP VREFN D OUT units=1

* gate drive, a few ns into the switch gates
XP0 DB D VDD VDD sky130_fd_pr__pfet_01v8 w={units*1} l=0.15 ad={0.29*units*1} as={0.29*units*1} pd={2*(units*1+0.29)} ps={2*(units*1+0.29)}
XN0 DB D VSS VSS sky130_fd_pr__nfet_01v8 w={units*0.5} l=0.15 ad={0.29*units*0.5} as={0.29*units*0.5} pd={2*(units*0.5+0.29)} ps={2*(units*0.5+0.29)}

* output switches
* the pull-up well sits at vrefp to remove the body effect, since at ss and 0 c the gate has only 0.95 v
* widths give about 700 ohm per unit at ss, 0.35 mv of error on a 306 kohm unit
XP1 OUT DB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w={units*16} l=0.35 ad={0.29*units*16} as={0.29*units*16} pd={2*(units*16+0.29)} ps={2*(units*16+0.29)}
XN1 OUT DB VREFN VSS sky130_fd_pr__nfet_01v8_lvt w={units*3} l=0.15 ad={0.29*units*3} as={0.29*units*3} pd={2*(units*3+0.29)} ps={2*(units*3+0.29)}
.ends
