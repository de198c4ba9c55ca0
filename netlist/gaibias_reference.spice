* gaibias beta-multiplier reference
* Typed out by scripts/mirror_netlists.py; edit the script, not this file.

.subckt gaibias_reference vdd vss en vbn vbp vbpc

* enable inverter for the clamps, 0.5 um long because an off 0.84 by
* 0.15 um pfet_01v8 leaks 146 nA at fast_hot and a 0.5 um one 0.4 pA
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second inverter for the pfet clamps, so that they switch at the
* enable inverter's threshold with the nfet clamps and the injector's
* nor; the enable inverter's sizes keep its off nfet at 24 pA and its
* off pfet at 0.4 pA at fast_hot
xenbufp enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenbufn enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* m1, four 6 um by 6 um units: inversion coefficient near 3 at 10 uA,
* 144 um2 against threshold mismatch
xm1_0 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_2 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1_3 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* m2, sixteen units, K = 4
xm2_0 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_1 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_2 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_3 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_4 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_5 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_6 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_7 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_8 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_9 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_10 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_11 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_12 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_13 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_14 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2_15 n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sets 10 uA a branch at typical, 10.2 uA at the outputs at code 8
xr nr vss vss sky130_fd_pr__res_high_po w=2.85 l=59.6

* m1 and m2 cascodes, one 4 um finger per 2.5 uA like the bias diode
xm1c_0 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_1 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_2 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_3 vbn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_0 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_1 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_2 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c_3 vbp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, one trim unit per 0.31 uA, long for a low gm/I against
* the lvt device's threshold mismatch
xm3_0 n3_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_1 n3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_2 n3_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_3 n3_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_4 n3_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_5 n3_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_6 n3_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_7 n3_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_8 n3_8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_9 n3_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_10 n3_10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_11 n3_11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_12 n3_12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_13 n3_13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_14 n3_14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_15 n3_15 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_16 n3_16 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_17 n3_17 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_18 n3_18 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_19 n3_19 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_20 n3_20 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_21 n3_21 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_22 n3_22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_23 n3_23 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_24 n3_24 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_25 n3_25 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_26 n3_26 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_27 n3_27 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_28 n3_28 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_29 n3_29 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_30 n3_30 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3_31 n3_31 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_0 n4_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_1 n4_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_2 n4_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_3 n4_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_4 n4_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_5 n4_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_6 n4_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_7 n4_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_8 n4_8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_9 n4_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_10 n4_10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_11 n4_11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_12 n4_12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_13 n4_13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_14 n4_14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_15 n4_15 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_16 n4_16 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_17 n4_17 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_18 n4_18 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_19 n4_19 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_20 n4_20 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_21 n4_21 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_22 n4_22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_23 n4_23 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_24 n4_24 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_25 n4_25 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_26 n4_26 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_27 n4_27 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_28 n4_28 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_29 n4_29 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_30 n4_30 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4_31 n4_31 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* low-voltage cascodes, one per unit as in the trim mirror
xm3c_0 vbn vbpc n3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_1 vbn vbpc n3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_2 vbn vbpc n3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_3 vbn vbpc n3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_4 vbn vbpc n3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_5 vbn vbpc n3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_6 vbn vbpc n3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_7 vbn vbpc n3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_8 vbn vbpc n3_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_9 vbn vbpc n3_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_10 vbn vbpc n3_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_11 vbn vbpc n3_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_12 vbn vbpc n3_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_13 vbn vbpc n3_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_14 vbn vbpc n3_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_15 vbn vbpc n3_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_16 vbn vbpc n3_16 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_17 vbn vbpc n3_17 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_18 vbn vbpc n3_18 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_19 vbn vbpc n3_19 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_20 vbn vbpc n3_20 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_21 vbn vbpc n3_21 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_22 vbn vbpc n3_22 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_23 vbn vbpc n3_23 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_24 vbn vbpc n3_24 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_25 vbn vbpc n3_25 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_26 vbn vbpc n3_26 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_27 vbn vbpc n3_27 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_28 vbn vbpc n3_28 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_29 vbn vbpc n3_29 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_30 vbn vbpc n3_30 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm3c_31 vbn vbpc n3_31 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_0 vbp vbpc n4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_1 vbp vbpc n4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_2 vbp vbpc n4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_3 vbp vbpc n4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_4 vbp vbpc n4_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_5 vbp vbpc n4_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_6 vbp vbpc n4_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_7 vbp vbpc n4_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_8 vbp vbpc n4_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_9 vbp vbpc n4_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_10 vbp vbpc n4_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_11 vbp vbpc n4_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_12 vbp vbpc n4_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_13 vbp vbpc n4_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_14 vbp vbpc n4_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_15 vbp vbpc n4_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_16 vbp vbpc n4_16 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_17 vbp vbpc n4_17 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_18 vbp vbpc n4_18 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_19 vbp vbpc n4_19 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_20 vbp vbpc n4_20 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_21 vbp vbpc n4_21 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_22 vbp vbpc n4_22 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_23 vbp vbpc n4_23 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_24 vbp vbpc n4_24 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_25 vbp vbpc n4_25 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_26 vbp vbpc n4_26 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_27 vbp vbpc n4_27 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_28 vbp vbpc n4_28 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_29 vbp vbpc n4_29 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_30 vbp vbpc n4_30 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xm4c_31 vbp vbpc n4_31 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* cascode bias current, eight units from vbp
* Each cascode bias is a diode at its cascodes' density over a resistor.
* The resistor drop goes as I R, which tracks the overdrive of every
* device biased by this constant-gm loop, so the margin above Vdsat holds
* from slow_cold to fast_hot.
xmbp_0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_7 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* nmos cascode bias, m1 drain at about 0.22 V at typical
xmbn1 vbnc vbnc sbn1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn1 sbn1 vss vss sky130_fd_pr__res_high_po w=0.69 l=180

* copy of the nmos bias current for the pmos bias
xmbn2 vbpc vbnc sbn2 vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn2 sbn2 vss vss sky130_fd_pr__res_high_po w=0.69 l=180

* pmos cascode bias, unit drains at about 0.33 V below vdd at typical
xmbpc_0 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_1 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_2 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_3 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_4 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_5 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_6 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_7 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xrbp vdd sbp vss sky130_fd_pr__res_high_po w=0.69 l=330

* power-down clamps
* vbp to vdd, 1 um long because a 0.15 um pfet_01v8 leaks 15 nA at
* fast_hot; leaks 8 pA into vbp there with en high, nearly all drain
* junction, and lifts the node within 1 us
xclampvbp vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbpc to vdd, 1 um long because a 0.15 um pfet_01v8 leaks 15 nA at
* fast_hot; leaks 8 pA into vbpc there with en high, nearly all drain
* junction, and lifts the node within 1 us
xclampvbpc vbpc enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbn to vss, 1 um long like the pull-ups; leaks 23 pA from vbn
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbnc to vss, 1 um long like the pull-ups; leaks 23 pA from vbnc
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvbnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
