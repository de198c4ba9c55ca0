* gaibias beta-multiplier reference

.subckt gaibias_reference vdd vss vbn vbp vbpc

* nmos pair, K = 4, from one unit size so that both lie in one model bin
* m1 at an inversion coefficient near 5 keeps the trim range
xm1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_0 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_3 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* m1 and m2 cascodes see one vbnc, so a shift of vbnc cancels in the ratio
xm1c vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* m2 cascode, long enough to keep its threshold away from the short-channel roll-off
xm2c vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets about 5 uA a branch at typical, 10 uA at the outputs at code 8
xr nr vss vss sky130_fd_pr__res_high_po w=1.41 l=67.5

* pmos mirror, 16 trim units a side, so the trim mirror sees the same bin
xm4_0 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_1 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_2 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_3 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_4 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_5 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_6 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_7 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_8 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_9 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_10 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_11 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_12 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_13 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_14 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm4_15 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_0 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_1 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_2 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_3 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_4 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_5 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_6 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_7 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_8 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_9 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_10 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_11 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_12 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_13 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_14 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
xm3_15 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.8 nf=1 ad=0.696 as=0.696 pd=6.38 ps=6.38
* low-voltage cascodes, so m3, m4 and the trim units share one drain voltage
xm4c vbp vbpc n4 vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1.2 nf=16 ad=5.568 as=5.568 pd=51.04 ps=51.04
xm3c vbn vbpc n3 vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1.2 nf=16 ad=5.568 as=5.568 pd=51.04 ps=51.04

* nmos cascode bias, fed from vbp
xmbp1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=1.8 nf=8 ad=2.784 as=2.784 pd=24.52 ps=24.52
* weak diode sets m1 and m2 drains 0.2 to 0.4 V above their sources
xmbn1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=7.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode bias, mirrored from the nmos one
xmbn2 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak diode leaves the mirror units 0.2 to 0.35 V of drain voltage
xmbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends
