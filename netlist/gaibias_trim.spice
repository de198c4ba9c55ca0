* gaibias trim mirror
* Typed out by scripts/mirror_netlists.py; edit the script, not this file.

.subckt gaibias_trim vdd vss en vbp vbpc trim0 trim1 trim2 trim3 vbias vcas

* Units are the reference mirror's unit, each its own instance, so that
* each draws its own mismatch. A switched group's gates go to vbp through
* a transmission gate when its bit is high and to vdd when it is low, and
* its drains stay on vbias, so no switch drop ever reaches a unit.
* Gate units have half the width and feed the cascode generator's gate
* device. They need no cascode, since vcas sets only the output cascodes.

* enable inverter for the clamps, 0.5 um long because an off 0.84 by
* 0.15 um pfet_01v8 leaks 146 nA at fast_hot and a 0.5 um one 0.4 pA
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit inverters, active-high pins, as long as the enable inverter
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* vbias and 7.5 fF/um2 at vcas over the corners. vcas takes 2 pF, because
* the gate units' drains in the vdd n-well couple the supply into it, and
* vcas ripple reaches the outputs through the cascodes' source nodes near
* 100 MHz. vbias takes 6 pF, so that vcas (3.6 pF with the cascode gates)
* stays below half of vbias and leads it at start-up; otherwise the
* replica node runs ahead of its cascode and the outputs overshoot.
xdecapvcas_0 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdecapvcas_1 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdecapvcas_2 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdecapvcas_3 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdecapvbias_0 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_1 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_2 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_3 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_4 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_5 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_6 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecapvbias_7 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=11.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down clamps
* vbias to vss, 1 um long like the pull-ups; leaks 23 pA from vbias
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvbias vbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vcas to vss, 1 um long like the pull-ups; leaks 23 pA from vcas
* at fast_hot with en high, a third of it drain junction, and pulls the
* node down within 1 us
xclampvcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
