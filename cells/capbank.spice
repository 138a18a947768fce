.subckt capbank VSS A B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8

* each mim lists its top plate first (b or the switch node), as the kit's extraction
* gives it: the bottom plate (met3) is on a, which the ota drives through rz, so the
* virtual ground sees the top plate and the switches alone

* fixed part, 4 x 2.55 pF
* 10.2 pF with the switches' parasitics sets the lowest c at 0.66 of nominal, so the
* bank reaches poly high against diffusion low at the high-passive corners
XCF0 B A sky130_fd_pr__cap_mim_m3_1 w=35.56 l=35.56
XCF1 B A sky130_fd_pr__cap_mim_m3_1 w=35.56 l=35.56
XCF2 B A sky130_fd_pr__cap_mim_m3_1 w=35.56 l=35.56
XCF3 B A sky130_fd_pr__cap_mim_m3_1 w=35.56 l=35.56

* binary bank, lsb 30 fF (0.19% of 16 pF), nine bits up to 1.6 of nominal
* The t-networks move about twice as hard as a lone poly resistor when poly and
* diffusion part, so the bank spans 2.4:1 where the lone resistors needed 1.9:1.
XC0 N0 A sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XC1 N1 A sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XC2 N2 A sky130_fd_pr__cap_mim_m3_1 w=7.60 l=7.60
XC3 N3 A sky130_fd_pr__cap_mim_m3_1 w=10.80 l=10.80
XC4 N4 A sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
XC5 N5 A sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
XC6 N6 A sky130_fd_pr__cap_mim_m3_1 w=30.83 l=30.83
XC7 N7 A sky130_fd_pr__cap_mim_m3_1 w=43.67 l=43.67
XC8 N8 A sky130_fd_pr__cap_mim_m3_1 w=61.82 l=61.82

* switches on the virtual-ground side, w scaled with c for ron*c near 0.5 ns at ss 0 c 1.62 v
* the five small bits are wider than the scaling gives because narrow switches lose more than their width
* drawn in fingers of 38.4 um at most (s7 two, s8 four), so the extracted core adds few devices
XS0 N0 TRIM0 B VSS sky130_fd_pr__nfet_01v8_lvt w=2.40 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XS1 N1 TRIM1 B VSS sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 N2 TRIM2 B VSS sky130_fd_pr__nfet_01v8_lvt w=4.50 l=0.15 ad=1.30 as=1.30 pd=9.58 ps=9.58
XS3 N3 TRIM3 B VSS sky130_fd_pr__nfet_01v8_lvt w=7.50 l=0.15 ad=2.17 as=2.17 pd=15.58 ps=15.58
XS4 N4 TRIM4 B VSS sky130_fd_pr__nfet_01v8_lvt w=13.50 l=0.15 ad=3.91 as=3.91 pd=27.58 ps=27.58
XS5 N5 TRIM5 B VSS sky130_fd_pr__nfet_01v8_lvt w=19.20 l=0.15 ad=5.57 as=5.57 pd=38.98 ps=38.98
XS6 N6 TRIM6 B VSS sky130_fd_pr__nfet_01v8_lvt w=38.40 l=0.15 ad=11.14 as=11.14 pd=77.38 ps=77.38
XS7 N7 TRIM7 B VSS sky130_fd_pr__nfet_01v8_lvt w=76.80 l=0.15 ad=22.27 as=22.27 pd=154.18 ps=154.18
XS8 N8 TRIM8 B VSS sky130_fd_pr__nfet_01v8_lvt w=153.60 l=0.15 ad=44.54 as=44.54 pd=307.78 ps=307.78
.ends
