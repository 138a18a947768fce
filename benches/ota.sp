ota in its resonator: loop gain, open-loop gain and cmfb loop of both integrators

* gain_db is the open-loop differential gain vod/vid at 1 khz, taken at the
* pins of the ota whose own loop is broken, with every real load in place.

* series resistors as in the resonator: 285 and 210 ohm
.param rz1len=1.24 rz2len=0.58

* two integrators with their loads, pins brought out for the loop break
.subckt integrators vdd1 vdd2 vss vcm ib1 ib2 vrefp vrefn vinp vinn
+ g1p g1n p1p p1n g2p g2n p2p p2n o1p o1n o2p o2n yp yn
x1 vdd1 vss p1p p1n o1p o1n vcm ib1 ota
x2 vdd2 vss p2p p2n o2p o2n vcm ib2 ota

* first integrator, c1 with its series resistor
xc1p o1n z1p sky130_fd_pr__cap_mim_m3_1 w=89.44 l=89.44
xz1p z1p g1p vss sky130_fd_pr__res_high_po w=2.85 l={rz1len}
xc1n o1p z1n sky130_fd_pr__cap_mim_m3_1 w=89.44 l=89.44
xz1n z1n g1n vss sky130_fd_pr__res_high_po w=2.85 l={rz1len}

* second integrator
xc2p o2n z2p sky130_fd_pr__cap_mim_m3_1 w=89.44 l=89.44
xz2p z2p g2p vss sky130_fd_pr__res_high_po w=2.85 l={rz2len}
xc2n o2p z2n sky130_fd_pr__cap_mim_m3_1 w=89.44 l=89.44
xz2n z2n g2n vss sky130_fd_pr__res_high_po w=2.85 l={rz2len}

* r2 straight, rfb crossed, so the pair of integrators resonates
xr2p o1p g2p vss sky130_fd_pr__res_high_po w=0.35 l=39
xr2n o1n g2n vss sky130_fd_pr__res_high_po w=0.35 l=39
xrfbp o2p g1n vss sky130_fd_pr__res_high_po w=0.35 l=39
xrfbn o2n g1p vss sky130_fd_pr__res_high_po w=0.35 l=39

* input resistors
xrinp vinp g1p vss sky130_fd_pr__res_high_po w=0.35 l=84.5
xrinn vinn g1n vss sky130_fd_pr__res_high_po w=0.35 l=84.5

* fir dac units, two taps high and two low on each side
xd0p g1p vrefp vss sky130_fd_pr__res_high_po w=0.35 l=305
xd1p g1p vrefn vss sky130_fd_pr__res_high_po w=0.35 l=305
xd2p g1p vrefp vss sky130_fd_pr__res_high_po w=0.35 l=305
xd3p g1p vrefn vss sky130_fd_pr__res_high_po w=0.35 l=305
xd0n g1n vrefn vss sky130_fd_pr__res_high_po w=0.35 l=305
xd1n g1n vrefp vss sky130_fd_pr__res_high_po w=0.35 l=305
xd2n g1n vrefn vss sky130_fd_pr__res_high_po w=0.35 l=305
xd3n g1n vrefp vss sky130_fd_pr__res_high_po w=0.35 l=305

* trim switch parasitics
cg1p g1p vss 1p
cg1n g1n vss 1p
cg2p g2p vss 0.5p
cg2n g2n vss 0.5p

* node y with the fast-path dac and the comparator input
xrxp o1p yp vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xrxn o1n yn vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xfcp yp vcm_fc vss sky130_fd_pr__res_high_po w=0.35 l=10.3
xfcn yn vcm_fc vss sky130_fd_pr__res_high_po w=0.35 l=10.3
rfc vcm_fc vrefmid 1
xdivp vrefp vrefmid vss sky130_fd_pr__res_high_po w=0.35 l=1
xdivn vrefmid vrefn vss sky130_fd_pr__res_high_po w=0.35 l=1
cyp yp vss 50f
cyn yn vss 50f
.ends integrators

* one testbed: integrators with their own references, bias and vcm, so
* that the three copies below do not couple through shared nodes
.subckt testbed vdd vdd1 vdd2 vcm vcmin p1p p1n p2p p2n g1p g1n g2p g2n o1p o1n o2p o2n
xint vdd1 vdd2 0 vcmin ib1 ib2 vrefp vrefn vinp vinn
+ g1p g1n p1p p1n g2p g2n p2p p2n o1p o1n o2p o2n yp yn integrators

* references and input common mode through a source resistance
vrp refp 0 0.95
vrn refn 0 0.65
rrp refp vrefp 1k
rrn refn vrefn 1k
vin vin 0 0.8
rinp vin vinp 1k
rinn vin vinn 1k

* vcm from a high-impedance divider
xvcm1 vrefp vcm 0 sky130_fd_pr__res_high_po w=0.35 l=200
xvcm2 vcm vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=200

* bias current through a pfet mirror
ibias pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends testbed

vdd vdd 0 {vdd}

* copy a: first ota loop broken at its pins
xa vdd vdd vdd dva vcma ap1p ap1n ag2p ag2n ag1p ag1n ag2p ag2n ao1p ao1n ao2p ao2n testbed
rvcma dva vcma 1k
la1p ag1p ap1p 1g
la1n ag1n ap1n 1g
ca1p ap1p at1p 1
ca1n ap1n at1n 1
vta1p at1p 0 dc 0 ac 0.5
vta1n at1n 0 dc 0 ac -0.5

* copy b: second ota loop broken at its pins
xb vdd vdd vdd dvb vcmb bg1p bg1n bp2p bp2n bg1p bg1n bg2p bg2n bo1p bo1n bo2p bo2n testbed
rvcmb dvb vcmb 1k
lb2p bg2p bp2p 1g
lb2n bg2n bp2n 1g
cb2p bp2p bt2p 1
cb2n bp2n bt2n 1
vtb2p bt2p 0 dc 0 ac 0.5
vtb2n bt2n 0 dc 0 ac -0.5

* copy c: closed, common-mode test signal on vcm, supply current per ota
xc vdd vddc1 vddc2 dvc vcmc cg1p cg1n cg2p cg2n cg1p cg1n cg2p cg2n co1p co1n co2p co2n testbed
vcmac dvc vcmx dc 0 ac 1
rvcmc vcmx vcmc 1k
vddc1 vdd vddc1 0
vddc2 vdd vddc2 0

.control
set num_threads=1
op
print v(co1p) v(co1n) v(co2p) v(co2n) v(xc.ib1) v(xc.xint.x1.cms)
let idd_ota_ua = i(vddc1)*1e6
print idd_ota_ua
let idd_ota_ua = i(vddc2)*1e6
print idd_ota_ua

ac dec 40 100 1g

* loop gains, referred to the 1 v test signal across the broken pins
let t1 = -(v(ag1p)-v(ag1n))
let t2 = -(v(bg2p)-v(bg2n))
let a1 = v(ao1p)-v(ao1n)
let a2 = v(bo2p)-v(bo2n)

* The cmfb loop closes inside the cell and cannot be cut from here. Its loop
* gain is read at the error amplifier as the sensed common mode over the error
* voltage, which assumes the amplifier responds to the difference alone.
let c1 = v(xc.xint.x1.cms)/(v(vcmc)-v(xc.xint.x1.cms))
let c2 = v(xc.xint.x2.cms)/(v(vcmc)-v(xc.xint.x2.cms))
let pt1 = cph(t1)
let pt2 = cph(t2)
let pc1 = cph(c1)
let pc2 = cph(c2)

meas ac gain_db find vdb(a1) at=1k
meas ac gbw_hz when vdb(t1)=0 fall=last
meas ac pm_rad find pt1 when vdb(t1)=0 fall=last
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180+pm_rad*180/pi
meas ac cmgbw_hz when vdb(c1)=0 fall=1
meas ac cmpm_rad find pc1 when vdb(c1)=0 fall=1
let cmfb_pm_deg = 180+cmpm_rad*180/pi
print gain_db gbw_mhz pm_deg cmfb_pm_deg

meas ac gain_db find vdb(a2) at=1k
meas ac gbw_hz when vdb(t2)=0 fall=last
meas ac pm_rad find pt2 when vdb(t2)=0 fall=last
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180+pm_rad*180/pi
meas ac cmgbw_hz when vdb(c2)=0 fall=1
meas ac cmpm_rad find pc2 when vdb(c2)=0 fall=1
let cmfb_pm_deg = 180+cmpm_rad*180/pi
print gain_db gbw_mhz pm_deg cmfb_pm_deg
.endc
.end
