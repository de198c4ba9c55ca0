* gaibias pmos mirror and trim mirror
* Typed out by scripts/mirror_netlists.py; edit the script, not this file.

.subckt gaibias_trim vdd vss en vbn vbp vbnc vbpc trim0 trim1 trim2 trim3 vbias vcas

* The reference's pmos mirror (m3, m4) and its cascode-bias sources share
* one array with the trim units, so that m4 and every trim group have a
* common centroid. Units are all one size, each its own instance, so that
* each draws its own mismatch. A switched group's gates go to vbp through
* a transmission gate when its bit is high and to vdd when it is low, and
* its drains stay on vbias, so no switch drop ever reaches a unit.
* Gate units have half the width and feed the cascode generator's gate
* device. They need no cascode, since vcas sets only the output cascodes.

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

* bit inverters, active-high pins, as long as the enable inverter
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference mirror, one trim unit per 0.31 uA, long for a low gm/I
* against the lvt device's threshold mismatch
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

* low-voltage cascodes, one per unit as in the trim groups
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

* cascode bias current, eight units from vbp into the reference's
* nmos cascode-bias diode
xmbp_0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbp_7 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* pmos cascode bias, a diode at the cascodes' density over a resistor,
* unit drains at about 0.33 V below vdd at typical
xmbpc_0 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_1 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_2 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_3 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_4 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_5 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_6 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmbpc_7 vbpc vbpc sbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
* drawn as 9 segments in series, with the total of one 330 um resistor
xrbp_0 vdd nrbp1 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_1 nrbp1 nrbp2 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_2 nrbp2 nrbp3 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_3 nrbp3 nrbp4 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_4 nrbp4 nrbp5 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_5 nrbp5 nrbp6 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_6 nrbp6 nrbp7 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_7 nrbp7 nrbp8 vss sky130_fd_pr__res_high_po w=0.69 l=35.675
xrbp_8 nrbp8 sbp vss sky130_fd_pr__res_high_po w=0.69 l=35.675

* fixed units, code 0 at 24 of 32
xurn_0 urn_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_0 vbias vbpc urn_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_1 urn_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_1 vbias vbpc urn_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_2 urn_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_2 vbias vbpc urn_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_3 urn_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_3 vbias vbpc urn_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_4 urn_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_4 vbias vbpc urn_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_5 urn_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_5 vbias vbpc urn_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_6 urn_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_6 vbias vbpc urn_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_7 urn_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_7 vbias vbpc urn_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_8 urn_8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_8 vbias vbpc urn_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_9 urn_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_9 vbias vbpc urn_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_10 urn_10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_10 vbias vbpc urn_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_11 urn_11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_11 vbias vbpc urn_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_12 urn_12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_12 vbias vbpc urn_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_13 urn_13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_13 vbias vbpc urn_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_14 urn_14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_14 vbias vbpc urn_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_15 urn_15 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_15 vbias vbpc urn_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_16 urn_16 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_16 vbias vbpc urn_16 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_17 urn_17 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_17 vbias vbpc urn_17 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_18 urn_18 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_18 vbias vbpc urn_18 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_19 urn_19 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_19 vbias vbpc urn_19 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_20 urn_20 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_20 vbias vbpc urn_20 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_21 urn_21 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_21 vbias vbpc urn_21 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_22 urn_22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_22 vbias vbpc urn_22 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xurn_23 urn_23 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcrn_23 vbias vbpc urn_23 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xugn_0 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_1 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_2 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_3 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_4 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_5 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_6 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_7 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_8 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_9 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_10 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_11 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_12 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_13 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_14 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_15 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_16 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_17 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_18 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_19 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_20 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_21 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_22 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xugn_23 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim0, 1 unit
* lvt nfet passes vbp alone at slow_cold, where vbp sits near 0.7 V
xtn0 g0 trim0 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* standard pfet, since an off lvt one leaked 99 nA into vbp at fs,
* 125 C and 1.62 V; 0.84 um wide for fs, where the nfet is weakest
xtp0 g0 trimb0 vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up, 0.5 um long so that its leakage through an on gate is pA
xoff0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xur0_0 ur0_0 g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr0_0 vbias vbpc ur0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xug0_0 vcas g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim1, 2 units
* lvt nfet passes vbp alone at slow_cold, where vbp sits near 0.7 V
xtn1 g1 trim1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* standard pfet, since an off lvt one leaked 99 nA into vbp at fs,
* 125 C and 1.62 V; 0.84 um wide for fs, where the nfet is weakest
xtp1 g1 trimb1 vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up, 0.5 um long so that its leakage through an on gate is pA
xoff1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xur1_0 ur1_0 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr1_0 vbias vbpc ur1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur1_1 ur1_1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr1_1 vbias vbpc ur1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xug1_0 vcas g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug1_1 vcas g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim2, 4 units
* lvt nfet passes vbp alone at slow_cold, where vbp sits near 0.7 V
xtn2 g2 trim2 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* standard pfet, since an off lvt one leaked 99 nA into vbp at fs,
* 125 C and 1.62 V; 0.84 um wide for fs, where the nfet is weakest
xtp2 g2 trimb2 vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up, 0.5 um long so that its leakage through an on gate is pA
xoff2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xur2_0 ur2_0 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr2_0 vbias vbpc ur2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur2_1 ur2_1 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr2_1 vbias vbpc ur2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur2_2 ur2_2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr2_2 vbias vbpc ur2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur2_3 ur2_3 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr2_3 vbias vbpc ur2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xug2_0 vcas g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug2_1 vcas g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug2_2 vcas g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug2_3 vcas g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* trim3, 8 units
* lvt nfet passes vbp alone at slow_cold, where vbp sits near 0.7 V
xtn3 g3 trim3 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* standard pfet, since an off lvt one leaked 99 nA into vbp at fs,
* 125 C and 1.62 V; 0.84 um wide for fs, where the nfet is weakest
xtp3 g3 trimb3 vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up, 0.5 um long so that its leakage through an on gate is pA
xoff3 g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xur3_0 ur3_0 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_0 vbias vbpc ur3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_1 ur3_1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_1 vbias vbpc ur3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_2 ur3_2 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_2 vbias vbpc ur3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_3 ur3_3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_3 vbias vbpc ur3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_4 ur3_4 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_4 vbias vbpc ur3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_5 ur3_5 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_5 vbias vbpc ur3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_6 ur3_6 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_6 vbias vbpc ur3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xur3_7 ur3_7 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcr3_7 vbias vbpc ur3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xug3_0 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_1 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_2 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_3 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_4 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_5 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_6 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xug3_7 vcas g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=12 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* vbias and vcas decoupling
* nfet gates with drain, source and body on vss, 6.4 to 6.8 fF/um2 at
* vbias and 7.5 fF/um2 at vcas over the corners. vcas takes 4 pF, because
* the gate units' current ripple and the drawn wiring couple the supply
* into it, and vcas ripple reaches the output gates through the bottoms'
* drain overlap, which set psr_1mhz at fs, 125 C and 1.62 V. vbias takes
* 11.5 pF, so that vcas (5.6 pF with the cascode gates) stays below half
* of vbias and leads it at start-up; otherwise the replica node runs
* ahead of its cascode and the outputs overshoot.
xdecapvcas_0 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdecapvcas_1 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdecapvcas_2 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdecapvcas_3 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdecapvbias_0 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_1 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_2 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_3 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_4 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_5 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_6 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
xdecapvbias_7 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=19 l=11.5 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58

* power-down clamps
* vbp to vdd, 1 um long because a 0.15 um pfet_01v8 leaks 15 nA at
* fast_hot; leaks 8 pA into vbp there with en high, nearly all drain
* junction, and lifts the node within 1 us
xclampvbp vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbpc to vdd, 1 um long because a 0.15 um pfet_01v8 leaks 15 nA at
* fast_hot; leaks 8 pA into vbpc there with en high, nearly all drain
* junction, and lifts the node within 1 us
xclampvbpc vbpc enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbias to vss, 1 um long like the pull-ups; leaks 23 pA from vbias
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvbias vbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vcas to vss, 1 um long like the pull-ups; leaks 23 pA from vcas
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
