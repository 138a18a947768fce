.subckt capbank VSS A B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7

* fixed part, 4 x 2.82 pF
XCF0 A B sky130_fd_pr__cap_mim_m3_1 w=36.9 l=36.9 ; 11.3 pF sets the lowest c at 0.71 of nominal
XCF1 A B sky130_fd_pr__cap_mim_m3_1 w=36.9 l=36.9
XCF2 A B sky130_fd_pr__cap_mim_m3_1 w=36.9 l=36.9
XCF3 A B sky130_fd_pr__cap_mim_m3_1 w=36.9 l=36.9

* binary bank, lsb 43 fF (0.27% of 16 pF)
XC0 A N0 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XC1 A N1 sky130_fd_pr__cap_mim_m3_1 w=6.43 l=6.43
XC2 A N2 sky130_fd_pr__cap_mim_m3_1 w=9.10 l=9.10
XC3 A N3 sky130_fd_pr__cap_mim_m3_1 w=12.87 l=12.87
XC4 A N4 sky130_fd_pr__cap_mim_m3_1 w=18.20 l=18.20
XC5 A N5 sky130_fd_pr__cap_mim_m3_1 w=25.74 l=25.74
XC6 A N6 sky130_fd_pr__cap_mim_m3_1 w=36.40 l=36.40
XC7 A N7 sky130_fd_pr__cap_mim_m3_1 w=51.48 l=51.48

* switches on the virtual-ground side, w scaled with c for ron*c below 0.6 ns at ss 0 c 1.62 v
* the five small bits are wider than the scaling gives because narrow switches lose more than their width
XS0 N0 TRIM0 B VSS sky130_fd_pr__nfet_01v8_lvt w=2.40 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XS1 N1 TRIM1 B VSS sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 N2 TRIM2 B VSS sky130_fd_pr__nfet_01v8_lvt w=4.50 l=0.15 ad=1.30 as=1.30 pd=9.58 ps=9.58
XS3 N3 TRIM3 B VSS sky130_fd_pr__nfet_01v8_lvt w=7.50 l=0.15 ad=2.17 as=2.17 pd=15.58 ps=15.58
XS4 N4 TRIM4 B VSS sky130_fd_pr__nfet_01v8_lvt w=13.50 l=0.15 ad=3.91 as=3.91 pd=27.58 ps=27.58
XS5 N5 TRIM5 B VSS sky130_fd_pr__nfet_01v8_lvt w=24.58 l=0.15 ad=7.13 as=7.13 pd=49.73 ps=49.73
XS6 N6 TRIM6 B VSS sky130_fd_pr__nfet_01v8_lvt w=49.15 l=0.15 ad=14.25 as=14.25 pd=98.88 ps=98.88
XS7 N7 TRIM7 B VSS sky130_fd_pr__nfet_01v8_lvt w=98.30 l=0.15 ad=28.51 as=28.51 pd=197.19 ps=197.19
.ends
